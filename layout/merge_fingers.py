"""Merge the fingers of Magic's flat extraction into devices with m."""
import sys

# Magic writes these for every finger of a MOS device, and l= w= for a MIM unit
MOS_PARAMS = ("ad", "pd", "as", "ps", "w", "l")
MIM_PARAMS = ("l", "w")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix (1.9044k, 3.6689e-16, 405.70999)."""
    low = text.lower()
    for suffix in ("meg",) + tuple(s for s in SCALE if s != "meg"):
        if low.endswith(suffix) and low[:-len(suffix)]:
            try:
                return float(low[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None


def fmt(x):
    return f"{x:.9g}"


def is_mos(model):
    return model.startswith("sky130_fd_pr__nfet_") or model.startswith("sky130_fd_pr__pfet_")


def is_resistor(model):
    return model.startswith("sky130_fd_pr__res_")


def split_instance(line, lineno):
    """Name, nets, model and parameters of an X line; the model is the last token before the
    first name=value."""
    tokens = line.split()
    first = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if first < 3:
        raise NetlistError(f"line {lineno}: no nets and model: {line.rstrip()!r}")
    params = {}
    for t in tokens[first:]:
        key, sep, value = t.partition("=")
        if not sep or not key or not value or key.lower() in params:
            raise NetlistError(f"line {lineno}: bad parameter {t!r}: {line.rstrip()!r}")
        try:
            params[key.lower()] = parse_value(value)
        except ValueError:
            raise NetlistError(f"line {lineno}: bad value {t!r}: {line.rstrip()!r}") from None
    return tokens[0], tokens[1:first - 1], tokens[first - 1], params


def expect(params, names, line, lineno):
    if sorted(params) != sorted(names):
        raise NetlistError(f"line {lineno}: parameters {sorted(params)} where "
                           f"{sorted(names)} were expected: {line.rstrip()!r}")


def read(path):
    """Lines of the netlist as (kind, text, device): kind is 'keep', 'mos' or 'mim'."""
    try:
        text = open(path).read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None
    items = []
    subckts = 0
    for lineno, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if not tokens or head.startswith("*"):
            items.append(("keep", line, None))
        elif head == ".subckt" and len(tokens) >= 2:
            subckts += 1
            items.append(("keep", line, None))
        elif head == ".ends":
            items.append(("keep", line, None))
        elif head.startswith("c") and len(tokens) == 4:
            try:
                parse_value(tokens[3])
            except ValueError:
                raise NetlistError(f"line {lineno}: bad capacitance: {line.rstrip()!r}") from None
            items.append(("keep", line, None))
        elif head.startswith("x"):
            name, nets, model, params = split_instance(line, lineno)
            if is_mos(model):
                if len(nets) != 4:
                    raise NetlistError(f"line {lineno}: a MOS device needs d g s b: {line.rstrip()!r}")
                expect(params, MOS_PARAMS, line, lineno)
                items.append(("mos", line, dict(name=name, nets=nets, model=model, **params)))
            elif model == MIM_MODEL:
                if len(nets) != 2:
                    raise NetlistError(f"line {lineno}: a MIM needs top and bottom: {line.rstrip()!r}")
                expect(params, MIM_PARAMS, line, lineno)
                items.append(("mim", line, dict(name=name, nets=nets, model=model, **params)))
            elif is_resistor(model):
                if len(nets) != 3:
                    raise NetlistError(f"line {lineno}: a resistor needs 3 nets: {line.rstrip()!r}")
                expect(params, ("w", "l"), line, lineno)
                items.append(("keep", line, None))
            else:
                raise NetlistError(f"line {lineno}: unknown device {model!r}: {line.rstrip()!r}")
        else:
            raise NetlistError(f"line {lineno}: cannot parse: {line.rstrip()!r}")
    if subckts != 1:
        raise NetlistError(f"{path}: {subckts} .subckt lines, one expected")
    return items


def mos_key(dev):
    d, g, s, b = dev["nets"]
    return (dev["model"], dev["w"], dev["l"], g, b, frozenset((d, s)))


def schematic_orientations(path):
    """{(model, w, l, gate, {drain, source}): (drain, source)} of the schematic's MOS devices, nets in
    upper case, so that a merged device keeps the schematic's drain and source."""
    try:
        text = open(path).read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None
    found = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        words = [t for t in tokens if "=" not in t]
        if len(words) != 6 or not is_mos(words[5]):
            continue
        _, _, _, params = split_instance(line, lineno)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{path}:{lineno}: a MOS device without w and l: {line.rstrip()!r}")
        d, g, s = (net.upper() for net in words[1:4])
        key = (words[5], params["w"], params["l"], g, frozenset((d, s)))
        if found.setdefault(key, (d, s)) != (d, s):
            raise NetlistError(f"{path}:{lineno}: devices on the same nets drawn both ways round: {line.rstrip()!r}")
    return found


def orientation(fingers, schematic=None):
    """(drain, source) of a group: the schematic's where it has the device, else the way most of
    its fingers are drawn; on a tie, the drain is the net whose name sorts first."""
    d, g, s, _ = fingers[0]["nets"]
    if schematic is not None:
        upper = {net.upper(): net for net in (d, s)}
        first = fingers[0]
        found = schematic.get((first["model"], first["w"], first["l"], g.upper(), frozenset(upper)))
        if found is not None:
            return upper[found[0]], upper[found[1]]
    counts = {}
    for f in fingers:
        d, _, s, _ = f["nets"]
        counts[(d, s)] = counts.get((d, s), 0) + 1
    return max(counts, key=lambda ds: (counts[ds], ds[1] > ds[0]))


def merge_mos(fingers, schematic=None):
    """One device for same-net, same-size fingers.

    The kit's MOS subcircuits take ad, as, pd and ps per finger, and ngspice multiplies the
    device by m: an AC run at 1 MHz of an nfet_01v8 w=5 l=0.5 with its drain at 0.9 V (tt) gave
    a drain capacitance of 11.40 fF with ad=10 m=1 and 22.80 fF with ad=10 m=2, exactly twice, and
    2 x 1.93 fF with ad=0 m=2 against 1.93 fF at m=1; mult=2 alone left 11.40 fF. So the merged
    device carries each total divided by its finger count, and m times that is the sum. The model
    counts a junction's perimeter less the gate's width w (pd=30 added 2.5 times what pd=15 added
    at w=5) and no less than zero (pd=2.5 added nothing), so the merged perimeter equals the sum
    of its fingers' exactly when none of them is below w; fingers that share their diffusion with
    a neighbour and get pd or ps of 0 from Magic are the exception (the MOS capacitors)."""
    drain, source = orientation(fingers, schematic)
    n = len(fingers)
    total = dict(ad=0.0, pd=0.0, **{"as": 0.0}, ps=0.0)
    for f in fingers:
        d, _, s, _ = f["nets"]
        # swap a finger drawn the other way round back, with its areas and perimeters
        if (d, s) == (drain, source):
            ad, pd, as_, ps = f["ad"], f["pd"], f["as"], f["ps"]
        else:
            ad, pd, as_, ps = f["as"], f["ps"], f["ad"], f["pd"]
        total["ad"] += ad
        total["pd"] += pd
        total["as"] += as_
        total["ps"] += ps
    first = fingers[0]
    _, gate, _, bulk = first["nets"]
    parts = [first["name"], drain, gate, source, bulk, first["model"]]
    parts += [f"{k}={fmt(total[k] / n)}" for k in ("ad", "pd", "as", "ps")]
    parts += [f"w={fmt(first['w'])}", f"l={fmt(first['l'])}"]
    if n > 1:
        parts += [f"mult={n}", f"m={n}"]
    return " ".join(parts)


def merge_mim(units):
    first = units[0]
    parts = [first["name"], *first["nets"], first["model"],
             f"l={fmt(first['l'])}", f"w={fmt(first['w'])}"]
    if len(units) > 1:
        parts += [f"mult={len(units)}", f"m={len(units)}"]
    return " ".join(parts)


def merge(items, schematic=None):
    """Lines of the merged netlist: each group where its first finger stood, the rest as read."""
    groups = {}
    for kind, _, dev in items:
        if kind == "mos":
            groups.setdefault(("mos",) + mos_key(dev), []).append(dev)
        elif kind == "mim":
            groups.setdefault(("mim", dev["model"], dev["w"], dev["l"], *dev["nets"]), []).append(dev)
    out = []
    for kind, line, dev in items:
        if kind == "keep":
            out.append(line)
            continue
        key = (("mos",) + mos_key(dev) if kind == "mos"
               else ("mim", dev["model"], dev["w"], dev["l"], *dev["nets"]))
        group = groups[key]
        if group[0] is dev:
            out.append(merge_mos(group, schematic) if kind == "mos" else merge_mim(group))
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]", file=sys.stderr)
        return 2
    try:
        items = read(argv[1])
        schematic = schematic_orientations(argv[3]) if len(argv) == 4 else None
    except NetlistError as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    lines = merge(items, schematic)
    # say where the devices came from, under Magic's own title
    lines.insert(1, "* same-net, same-size fingers merged into devices with m by layout/merge_fingers.py")
    with open(argv[2], "w") as out:
        out.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
