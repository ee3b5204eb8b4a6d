"""Loop parameters"""

import dataclasses
import json
import math
import numbers

# bias nodes that push the oscillator, each rq_bias's noise on it with its gain to frequency: the
# varactor slices' mean gate, the tail reference's filtered node and the PTAT tap
BIAS_NOISE_KEYS = ("vb_var", "nb_tail", "vptat")
# noise keys that are not the oscillator's own sources at 1 MHz
LOOP_NOISE_KEYS = ("pump_a2_hz", "divider_pfd_dbc", "reference") + BIAS_NOISE_KEYS
BIAS_NODE_KEYS = {"offsets_hz", "density_v2_hz", "gain_hz_v"}

# pump trim codes (TRIM1 TRIM0) as a share of the default code's current
TRIM_SCALE = {0: 0.8, 1: 1.0, 2: 1.2, 3: 1.4}
DEFAULT_TRIM = 1

# one amplitude code for each band code, 4 bits each
AMP_BANDS = 8
AMP_CODE_MAX = 15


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


def _reference(value):
    """The reference's phase noise: crystal points (offset Hz, dBc/Hz) and the buffer's floor."""
    name = "noise.reference"
    if not isinstance(value, dict) or set(value) != {"crystal", "buffer_dbc"}:
        raise ValueError(f"{name}: needs exactly 'crystal' and 'buffer_dbc'")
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
    return {"crystal": tuple(crystal), "buffer_dbc": _number(f"{name}.buffer_dbc", value["buffer_dbc"], high=0.0)}


def _bias_node(key, value):
    """rq_bias's noise on a bias node: its density (V^2/Hz) at rising offsets (Hz) and the gain
    from the node's voltage to the oscillator's frequency (Hz/V)."""
    name = f"noise.{key}"
    if not isinstance(value, dict) or set(value) != BIAS_NODE_KEYS:
        raise ValueError(f"{name}: needs exactly {', '.join(sorted(BIAS_NODE_KEYS))}")
    offsets, density = value["offsets_hz"], value["density_v2_hz"]
    if not isinstance(offsets, (list, tuple)) or not isinstance(density, (list, tuple)):
        raise ValueError(f"{name}: offsets and density are not lists")
    if len(offsets) != len(density) or len(offsets) < 2:
        raise ValueError(f"{name}: {len(offsets)} offsets and {len(density)} densities, need two or more of each")
    offsets = tuple(_number(f"{name}.offsets_hz", f, low=0.0, low_open=True) for f in offsets)
    density = tuple(_number(f"{name}.density_v2_hz", d, low=0.0, low_open=True, high=1e-6) for d in density)
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"{name}.offsets_hz: offsets do not rise")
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

    pump_a2_hz is the pump's output current noise density while both currents flow; the
    model weights it by the share of each reference period that the reset pulse takes. vb_var,
    nb_tail and vptat are rq_bias's noise on the mean of the varactor slices' gates, on the tail
    reference's filtered node and on the PTAT tap, each with the gain from that voltage to
    frequency.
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
        missing = [key for key in LOOP_NOISE_KEYS if key not in self.noise]
        if missing:
            raise ValueError(f"noise: {', '.join(missing)} missing")
        noise = {
            "pump_a2_hz": _number("noise.pump_a2_hz", self.noise["pump_a2_hz"], low=0.0, high=1e-15),
            "divider_pfd_dbc": _number("noise.divider_pfd_dbc", self.noise["divider_pfd_dbc"], high=0.0),
            "reference": _reference(self.noise["reference"]),
        }
        noise.update({key: _bias_node(key, self.noise[key]) for key in BIAS_NOISE_KEYS})
        oscillator = [key for key in self.noise if key not in LOOP_NOISE_KEYS]
        if not oscillator:
            raise ValueError("noise: no oscillator source (dBc/Hz at 1 MHz) given")
        for key in oscillator:
            if not isinstance(key, str) or not key:
                raise ValueError(f"noise: source name {key!r} is not text")
            noise[key] = _number(f"noise.{key}", self.noise[key], high=0.0)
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
        """The QVCO's own noise sources, name -> dBc/Hz at 1 MHz."""
        return {key: value for key, value in self.noise.items() if key not in LOOP_NOISE_KEYS}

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
            reference = self.noise["reference"]
            data["noise"]["reference"] = {"crystal": [list(p) for p in reference["crystal"]],
                                          "buffer_dbc": reference["buffer_dbc"]}
            for source in BIAS_NOISE_KEYS:
                data["noise"][source] = {key: list(value) if isinstance(value, tuple) else value
                                         for key, value in self.noise[source].items()}
        if math.isinf(self.varactor_pole):
            data["varactor_pole"] = "inf"
        return data

    def to_json(self, path):
        """Write the parameters as JSON."""
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")
