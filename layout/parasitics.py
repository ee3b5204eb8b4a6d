"""Extracted capacitance of rq_qvco's RF nets, and its device counts before and after merging."""
import sys

from merge_fingers import NetlistError, parse_value

# each row: a node of core I's P half, its Q twin, its N twin, and the N twin's Q twin
ROWS = ([("IP", "QP", "IN", "QN"), ("GIP", "GQP", "GIN", "GQN"), ("SIP", "SQP", "SIN", "SQN"),
         ("MIP", "MQP", "MIN", "MQN")]
        + [(f"BAI{k}", f"BAQ{k}", f"BBI{k}", f"BBQ{k}") for k in range(3)]
        + [(f"KAI{k}", f"KAQ{k}", f"KBI{k}", f"KBQ{k}") for k in range(3)]
        + [(f"VIP{k}", f"VQP{k}", f"VIN{k}", f"VQN{k}") for k in range(1, 5)]
        + [(f"TIP{g}", f"TQP{g}", f"TIN{g}", f"TQN{g}") for g in ("B0", "B1", "B2", "A0", "A1", "A2", "A3")])


def c_lines(path):
    """(net, net, F) of every C line, nets in upper case: internal nets are lower case in the
    extraction and ports upper case, so two spellings of one name fail."""
    try:
        text = open(path).read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None
    spelled = {}
    lines = []
    for lineno, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) != 4:
            raise NetlistError(f"line {lineno}: cannot parse: {line.rstrip()!r}")
        try:
            value = parse_value(tokens[3])
        except ValueError:
            raise NetlistError(f"line {lineno}: bad capacitance: {line.rstrip()!r}") from None
        for net in tokens[1:3]:
            if spelled.setdefault(net.upper(), net) != net:
                raise NetlistError(f"nets {spelled[net.upper()]!r} and {net!r} differ only in case")
        lines.append((tokens[1].upper(), tokens[2].upper(), value))
    return lines


def net_caps(path):
    """Total capacitance in F of every net that a C line touches, by upper-case name."""
    caps = {}
    for a, b, value in c_lines(path):
        for net in {a, b}:
            caps[net] = caps.get(net, 0.0) + value
    return caps


def count_devices(path):
    try:
        text = open(path).read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None
    return sum(1 for line in text.splitlines() if line.split()[:1] and line.split()[0][0] in "Xx")


def table(caps):
    """Rows of (node, I, Q, Q - I, N twin, I, Q, Q - I, N - P in I, N - P in Q), in fF."""
    rows = []
    for names in ROWS:
        missing = [n for n in names if n not in caps]
        if missing:
            raise NetlistError(f"no capacitance on {', '.join(missing)}")
        ip, qp, in_, qn = (caps[n] * 1e15 for n in names)
        rows.append((names[0], ip, qp, qp - ip, names[2], in_, qn, qn - in_, in_ - ip, qn - qp))
    return rows


def report(extracted, merged):
    caps = net_caps(extracted)
    lines = ["rq_qvco: extracted capacitance of each RF net to all nets, fF "
             "(Q is core Q's twin, N the other half's)",
             f"rq_qvco: {'node':<5} {'I':>7} {'Q':>7} {'Q-I':>6}   {'node':<5} {'I':>7} {'Q':>7} "
             f"{'Q-I':>6}   {'N-P I':>6} {'N-P Q':>6}"]
    for p, ip, qp, dp, n, in_, qn, dn, pn_i, pn_q in table(caps):
        lines.append(f"rq_qvco: {p:<5} {ip:7.1f} {qp:7.1f} {dp:+6.1f}   {n:<5} {in_:7.1f} {qn:7.1f} "
                     f"{dn:+6.1f}   {pn_i:+6.1f} {pn_q:+6.1f}")
    lines.append(f"rq_qvco: devices: {count_devices(merged)} merged, "
                 f"{count_devices(extracted)} as Magic extracts them")
    return lines


def schematic_nets(path):
    """Nets of the schematic's subcircuit in the order they first appear, ports first, upper case."""
    try:
        text = open(path).read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None
    nets = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].lower() == ".ends":
            continue
        if tokens[0].lower() == ".subckt":
            words = tokens[2:]
        elif tokens[0][0] in "Xx":
            words = [t for t in tokens[1:] if "=" not in t][:-1]
        else:
            continue
        nets += [w.upper() for w in words if w.upper() not in nets]
    return nets


# nets that carry no RF swing: supplies, biases with their decoupling, codes and the control
# voltage; a coupling to one of them loads the other net as a capacitor to VSS would
QUIET = {"VDD", "VSS", "VCTRL", "NB_TAIL", "VB_VAR", "VPTAT", "EN", "ENB", "VGB", "VHALF", "VBV2", "VBV3",
         "VPT2", "NTF", "NTF1", "NTF2", "VGT", "HOLD", "B0", "B1", "B2", "BN0", "BN1", "BN2", "BD0", "BD1",
         "BD2", "BM0", "BM1", "BM2"} | {f"{n}{k}" for n in ("A", "AN", "AD") for k in range(4)}
COUPLED_F = 5e-15


def pair_caps(path):
    """Extracted capacitance in F between each pair of nets, by sorted upper-case names."""
    pairs = {}
    for a, b, value in c_lines(path):
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def wire_loads(pairs, nets, quiet=QUIET, coupled=COUPLED_F):
    """{(net, other): F} of the schematic's wire loads: a coupling of at least `coupled` between
    two RF nets stays between them, and every other coupling loads each of its RF nets, or each
    of its nets where both are quiet, to VSS (other is VSS). Every net of the schematic but the
    supplies must have some extracted capacitance."""
    loads = {}
    for (a, b), value in pairs.items():
        if a not in quiet and b not in quiet and value >= coupled:
            loads[(a, b)] = loads.get((a, b), 0.0) + value
            continue
        for net in (a, b):
            if net in ("VDD", "VSS") or (net in quiet and not (a in quiet and b in quiet)):
                continue
            loads[(net, "VSS")] = loads.get((net, "VSS"), 0.0) + value
    touched = {net for pair in pairs for net in pair}
    missing = [net for net in nets if net not in ("VDD", "VSS") and net not in touched]
    if missing:
        raise NetlistError(f"no capacitance extracted on {', '.join(missing)}")
    return loads


def wire_load_lines(loads, nets):
    """CW lines in the schematic's net order, to VSS first, in fF rounded to 0.1 fF."""
    order = {net: index for index, net in enumerate(nets)}
    for pair in loads:
        unknown = [net for net in pair if net not in order]
        if unknown:
            raise NetlistError(f"{', '.join(unknown)} is not a net of the schematic")
    keys = sorted(loads, key=lambda pair: (pair[1] != "VSS", order[pair[0]], order[pair[1]]))
    return [f"CW{number} {a} {b} {loads[(a, b)] * 1e15:.1f}f" for number, (a, b) in enumerate(keys, start=1)]


def main(argv):
    if len(argv) == 4 and argv[1] == "--wire-loads":
        try:
            nets = schematic_nets(argv[3])
            lines = wire_load_lines(wire_loads(pair_caps(argv[2]), nets), nets)
        except NetlistError as err:
            print(f"parasitics: {err}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if len(argv) != 3:
        print("usage: parasitics.py EXTRACTED.spice MERGED.spice, or --wire-loads EXTRACTED.spice SCHEMATIC.spice",
              file=sys.stderr)
        return 2
    try:
        lines = report(argv[1], argv[2])
    except NetlistError as err:
        print(f"parasitics: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
