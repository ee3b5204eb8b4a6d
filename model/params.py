"""Loop parameters"""

import dataclasses
import json
import math
import numbers

# bias nodes that push the oscillator, each rq_bias's noise on it with its gain to frequency: the
# varactor slices' mean gate, the tail reference's filtered node and the PTAT tap
BIAS_NOISE_KEYS = ("vb_var", "nb_tail", "vptat")
BIAS_NODE_KEYS = {"offsets_hz", "density_v2_hz", "gain_hz_v"}
# every noise entry of a measured set
NOISE_KEYS = {"qvco", "pump", "edges", "reference"} | set(BIAS_NOISE_KEYS)
QVCO_KEYS = {"offsets_hz", "dbc_hz"}
PUMP_STATE_KEYS = {"white_a2_hz", "flicker_a2_hz"}
EDGE_KEYS = {"side", "rate_hz", "white_s2", "offsets_hz", "flicker_s2_hz"}
EDGE_SIDES = ("reference", "output")

# pump trim codes (TRIM1 TRIM0) as a share of the default code's current
TRIM_SCALE = {0: 0.8, 1: 1.0, 2: 1.2, 3: 1.4}
DEFAULT_TRIM = 1

# one amplitude code for each band code, 4 bits each
AMP_BANDS = 8
AMP_CODE_MAX = 15


def plain(value):
    """Tuples as lists, all the way down, for JSON."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    return value


def _number(name, value, *, low=None, high=None, low_open=False, allow_inf=False):
    """A real number in range, or ValueError naming the field."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not allow_inf):
        raise ValueError(f"{name}: {value!r} is not finite")
    if low is not None and (value < low or (low_open and value == low)):
        raise ValueError(f"{name}: {value!r} is below its physical range (> {low})")
    if high is not None and value > high:
        raise ValueError(f"{name}: {value!r} is above its physical range (<= {high})")
    return value


def _curve(name, points):
    """A tuning curve ((vctrl...), (frequency...)) with vctrl rising, or ValueError."""
    if not isinstance(points, (list, tuple)) or len(points) != 2:
        raise ValueError(f"{name}: needs a pair (vctrl points, frequency points)")
    vctrl, frequency = points
    if not isinstance(vctrl, (list, tuple)) or not isinstance(frequency, (list, tuple)):
        raise ValueError(f"{name}: points are not lists")
    if len(vctrl) != len(frequency) or len(vctrl) < 2:
        raise ValueError(f"{name}: {len(vctrl)} vctrl and {len(frequency)} frequency points, need two or more of each")
    vctrl = tuple(_number(f"{name} vctrl", v) for v in vctrl)
    frequency = tuple(_number(f"{name} frequency", f, low=0.0, low_open=True) for f in frequency)
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise ValueError(f"{name}: vctrl points do not rise")
    return vctrl, frequency


def _offsets(name, offsets):
    """Rising positive offsets (Hz), two or more."""
    if not isinstance(offsets, (list, tuple)) or len(offsets) < 2:
        raise ValueError(f"{name}: needs two or more offsets")
    offsets = tuple(_number(name, f, low=0.0, low_open=True) for f in offsets)
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"{name}: offsets do not rise")
    return offsets


def _values(name, values, count, **limits):
    """count numbers, each in range."""
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ValueError(f"{name}: needs {count} values, one for each offset")
    return tuple(_number(name, value, **limits) for value in values)


def _reference(value):
    """The reference crystal's phase noise: points (offset Hz, dBc/Hz)."""
    name = "noise.reference"
    if not isinstance(value, dict) or set(value) != {"crystal"}:
        raise ValueError(f"{name}: needs exactly 'crystal'")
    points = value["crystal"]
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ValueError(f"{name}.crystal: needs two or more (offset, dBc/Hz) points")
    crystal = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise ValueError(f"{name}.crystal: {point!r} is not an (offset, dBc/Hz) pair")
        crystal.append((_number(f"{name}.crystal offset", point[0], low=0.0, low_open=True),
                        _number(f"{name}.crystal level", point[1], high=0.0)))
    if any(b[0] <= a[0] for a, b in zip(crystal, crystal[1:])):
        raise ValueError(f"{name}.crystal: offsets do not rise")
    return {"crystal": tuple(crystal)}


def _qvco(value):
    """The QVCO's free-running phase noise of each source group (dBc/Hz) at rising offsets."""
    name = "noise.qvco"
    if not isinstance(value, dict) or not value:
        raise ValueError(f"{name}: needs a dict of source group -> spectrum")
    groups = {}
    for group, entry in value.items():
        where = f"{name}.{group}"
        if not isinstance(group, str) or not group:
            raise ValueError(f"{name}: group name {group!r} is not text")
        if not isinstance(entry, dict) or set(entry) != QVCO_KEYS:
            raise ValueError(f"{where}: needs exactly {', '.join(sorted(QVCO_KEYS))}")
        offsets = _offsets(f"{where}.offsets_hz", entry["offsets_hz"])
        groups[group] = {"offsets_hz": offsets,
                         "dbc_hz": _values(f"{where}.dbc_hz", entry["dbc_hz"], len(offsets), high=0.0)}
    return groups


def _pump(value):
    """The pump's output noise current with both currents on and with both off: white density
    (A^2/Hz) and the flicker part at rising offsets."""
    name = "noise.pump"
    if not isinstance(value, dict) or set(value) != {"offsets_hz", "on", "off"}:
        raise ValueError(f"{name}: needs exactly offsets_hz, on and off")
    offsets = _offsets(f"{name}.offsets_hz", value["offsets_hz"])
    pump = {"offsets_hz": offsets}
    for state in ("on", "off"):
        entry = value[state]
        where = f"{name}.{state}"
        if not isinstance(entry, dict) or set(entry) != PUMP_STATE_KEYS:
            raise ValueError(f"{where}: needs exactly {', '.join(sorted(PUMP_STATE_KEYS))}")
        pump[state] = {"white_a2_hz": _number(f"{where}.white_a2_hz", entry["white_a2_hz"], low=0.0, high=1e-15),
                       "flicker_a2_hz": _values(f"{where}.flicker_a2_hz", entry["flicker_a2_hz"], len(offsets),
                                                low=0.0, high=1e-12)}
    return pump


def _edges(value):
    """Edge jitter of each stage: the side where it acts, the rate of its edges, the white
    variance of one edge (s^2) and the flicker part as a timing density (s^2/Hz) at offsets."""
    name = "noise.edges"
    if not isinstance(value, dict) or not value:
        raise ValueError(f"{name}: needs a dict of stage -> edge jitter")
    edges = {}
    for stage, entry in value.items():
        where = f"{name}.{stage}"
        if not isinstance(stage, str) or not stage:
            raise ValueError(f"{name}: stage name {stage!r} is not text")
        if not isinstance(entry, dict) or set(entry) != EDGE_KEYS:
            raise ValueError(f"{where}: needs exactly {', '.join(sorted(EDGE_KEYS))}")
        if entry["side"] not in EDGE_SIDES:
            raise ValueError(f"{where}.side: {entry['side']!r} is not one of {', '.join(EDGE_SIDES)}")
        offsets = _offsets(f"{where}.offsets_hz", entry["offsets_hz"])
        edges[stage] = {"side": entry["side"],
                        "rate_hz": _number(f"{where}.rate_hz", entry["rate_hz"], low=0.0, low_open=True),
                        "white_s2": _number(f"{where}.white_s2", entry["white_s2"], low=0.0, high=1e-20),
                        "offsets_hz": offsets,
                        "flicker_s2_hz": _values(f"{where}.flicker_s2_hz", entry["flicker_s2_hz"], len(offsets),
                                                 low=0.0, high=1e-20)}
    return edges


def _bias_node(key, value):
    """rq_bias's noise on a bias node: its density (V^2/Hz) at rising offsets (Hz) and the gain
    from the node's voltage to the oscillator's frequency (Hz/V)."""
    name = f"noise.{key}"
    if not isinstance(value, dict) or set(value) != BIAS_NODE_KEYS:
        raise ValueError(f"{name}: needs exactly {', '.join(sorted(BIAS_NODE_KEYS))}")
    offsets = _offsets(f"{name}.offsets_hz", value["offsets_hz"])
    density = _values(f"{name}.density_v2_hz", value["density_v2_hz"], len(offsets), low=0.0, low_open=True,
                      high=1e-6)
    gain = _number(f"{name}.gain_hz_v", value["gain_hz_v"], low=-1e11, high=1e11)
    if gain == 0:
        raise ValueError(f"{name}.gain_hz_v: zero gain")
    return {"offsets_hz": offsets, "density_v2_hz": density, "gain_hz_v": gain}


def _amp_codes(value):
    """The amplitude code of each band, a tuple of AMP_BANDS integers 0..AMP_CODE_MAX, or ValueError."""
    name = "amp_codes"
    if not isinstance(value, (list, tuple)) or len(value) != AMP_BANDS:
        raise ValueError(f"{name}: {value!r} is not a list of {AMP_BANDS} codes, one for each band")
    for band, code in enumerate(value):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= AMP_CODE_MAX:
            raise ValueError(f"{name}[{band}]: {code!r} is not a code 0..{AMP_CODE_MAX}")
    return tuple(int(code) for code in value)


@dataclasses.dataclass(frozen=True)
class Params:
    """The loop's measured parameters at one corner, SI units.

    noise holds every jitter source that the model bench measured, or nothing (the loop bench's
    set): the QVCO's free-running phase noise by source group; the pump's output noise current
    with both currents on and with both off, which the model weights by the share of each
    reference period that the reset pulse takes; the edge jitter of each stage (the reference
    buffer, the PFD, each divider stage, an output buffer); the reference crystal; and rq_bias's
    noise on the varactor slices' mean gate, the tail reference's filtered node and the PTAT tap,
    each with the gain from that voltage to frequency.
    Tuning curves are at the oscillator, at temperature temp. amp_codes[band] is the amplitude
    code that the calibration reaches in that band at the corner: the largest code whose swing is
    at or below the detector's threshold.
    """

    corner: str
    vdd: float
    temp: float
    fref: float
    ratio: int
    icp_up: float
    icp_down: float
    leak: float
    reset_pulse: float
    div_delay: float
    r: float
    c1: float
    c2: float
    cvctrl: float
    vmid: float
    window_low: float
    window_high: float
    hysteresis: float
    hold_tau: float
    bands: dict
    kvco_dynamic_ratio: float
    varactor_pole: float
    freq_tc: float
    noise: dict
    amp_codes: tuple
    source: str = ""

    def __post_init__(self):
        def put(name, value):
            object.__setattr__(self, name, value)

        # scalars
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner: {self.corner!r} is not a name")
        if not isinstance(self.source, str):
            raise ValueError(f"source: {self.source!r} is not text")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, numbers.Integral) or self.ratio < 1:
            raise ValueError(f"ratio: {self.ratio!r} is not a positive integer")
        put("ratio", int(self.ratio))
        put("vdd", _number("vdd", self.vdd, low=0.0, low_open=True, high=5.0))
        put("temp", _number("temp", self.temp, low=-273.15, low_open=True, high=400.0))
        put("fref", _number("fref", self.fref, low=0.0, low_open=True))
        period = 1.0 / self.fref
        put("icp_up", _number("icp_up", self.icp_up, low=0.0, low_open=True))
        put("icp_down", _number("icp_down", self.icp_down, low=0.0, low_open=True))
        put("leak", _number("leak", self.leak))
        put("reset_pulse", _number("reset_pulse", self.reset_pulse, low=0.0, high=0.5 * period))
        put("div_delay", _number("div_delay", self.div_delay, low=0.0, high=period))
        put("r", _number("r", self.r, low=0.0, low_open=True))
        put("c1", _number("c1", self.c1, low=0.0, low_open=True))
        put("c2", _number("c2", self.c2, low=0.0))
        put("cvctrl", _number("cvctrl", self.cvctrl, low=0.0))
        put("vmid", _number("vmid", self.vmid, low=0.0, low_open=True, high=self.vdd))
        put("window_low", _number("window_low", self.window_low, low=0.0, low_open=True, high=self.vmid))
        put("window_high", _number("window_high", self.window_high, low=self.vmid, high=self.vdd))
        put("hysteresis", _number("hysteresis", self.hysteresis, low=0.0,
                                  high=0.5 * (self.window_high - self.window_low)))
        put("hold_tau", _number("hold_tau", self.hold_tau, low=0.0, low_open=True))
        put("kvco_dynamic_ratio", _number("kvco_dynamic_ratio", self.kvco_dynamic_ratio,
                                          low=0.0, low_open=True, high=1.5))
        put("varactor_pole", _number("varactor_pole", self.varactor_pole, low=0.0, low_open=True, allow_inf=True))
        put("freq_tc", _number("freq_tc", self.freq_tc, low=-0.01, high=0.01))
        put("amp_codes", _amp_codes(self.amp_codes))

        # tuning curves, one per band code
        if not isinstance(self.bands, dict) or not self.bands:
            raise ValueError("bands: needs a dict of band code -> tuning curve")
        bands = {}
        for code, points in self.bands.items():
            try:
                number = int(code)
            except (TypeError, ValueError):
                raise ValueError(f"bands: code {code!r} is not an integer") from None
            if isinstance(code, (bool, float)) or str(number) != str(code).strip() or not 0 <= number <= 7:
                raise ValueError(f"bands: code {code!r} is not 0 to 7")
            if number in bands:
                raise ValueError(f"bands: code {number} twice")
            bands[number] = _curve(f"bands[{number}]", points)
        slopes = {math.copysign(1.0, f[-1] - f[0]) for _, f in bands.values()}
        for code, (_, frequency) in bands.items():
            steps = [b - a for a, b in zip(frequency, frequency[1:])]
            if not (all(s > 0 for s in steps) or all(s < 0 for s in steps)):
                raise ValueError(f"bands[{code}]: frequency is not monotonic in vctrl")
        if len(slopes) != 1:
            raise ValueError("bands: some curves rise and some fall with vctrl")
        put("bands", dict(sorted(bands.items())))

        # noise sources; an empty dict marks a set measured without them (the loop bench's)
        if not isinstance(self.noise, dict):
            raise ValueError("noise: needs a dict of source -> figure")
        if not self.noise:
            put("noise", {})
            return
        missing = sorted(NOISE_KEYS - set(self.noise))
        if missing:
            raise ValueError(f"noise: {', '.join(missing)} missing")
        extra = sorted(map(str, set(self.noise) - NOISE_KEYS))
        if extra:
            raise ValueError(f"noise: {', '.join(extra)}: not a noise source")
        noise = {"qvco": _qvco(self.noise["qvco"]), "pump": _pump(self.noise["pump"]),
                 "edges": _edges(self.noise["edges"]), "reference": _reference(self.noise["reference"])}
        noise.update({key: _bias_node(key, self.noise[key]) for key in BIAS_NOISE_KEYS})
        put("noise", noise)

    # derived figures
    @property
    def icp(self):
        """Pump current of the linear loop, the mean of up and down."""
        return 0.5 * (self.icp_up + self.icp_down)

    @property
    def c_vctrl_node(self):
        """Everything on VCTRL beside the series branch: C2 and the oscillator's load."""
        return self.c2 + self.cvctrl

    @property
    def oscillator_sources(self):
        """The QVCO's own source groups, name -> free-running spectrum."""
        return dict(self.noise.get("qvco", {}))

    @property
    def rising(self):
        """True when the oscillator's frequency rises with VCTRL."""
        vctrl, frequency = next(iter(self.bands.values()))
        return frequency[-1] > frequency[0]

    # reading and writing
    @classmethod
    def from_dict(cls, data):
        """Params from a dict; every field required, nothing extra."""
        if not isinstance(data, dict):
            raise ValueError("parameters: not a dict")
        names = [field.name for field in dataclasses.fields(cls)]
        required = [name for name in names if name != "source"]
        missing = [name for name in required if name not in data]
        if missing:
            raise ValueError(f"{', '.join(missing)}: missing")
        extra = [name for name in data if name not in names]
        if extra:
            raise ValueError(f"{', '.join(map(str, extra))}: not a parameter")
        values = dict(data)
        if values["varactor_pole"] in ("inf", "Infinity"):
            values["varactor_pole"] = math.inf
        return cls(**values)

    @classmethod
    def from_json(cls, path):
        """Params from a JSON file written by to_json."""
        with open(path, encoding="utf-8") as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data)

    def to_dict(self):
        """A plain dict that from_dict reads back."""
        data = dataclasses.asdict(self)
        data["bands"] = {str(code): [list(v), list(f)] for code, (v, f) in self.bands.items()}
        data["amp_codes"] = list(self.amp_codes)
        if self.noise:
            data["noise"] = plain(self.noise)
        if math.isinf(self.varactor_pole):
            data["varactor_pole"] = "inf"
        return data

    def to_json(self, path):
        """Write the parameters as JSON."""
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")
