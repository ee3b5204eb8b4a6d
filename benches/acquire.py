# Acquisition from a phase offset

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import loopdeck, waveform  # noqa: E402
from measure.corner import Corner  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import Params  # noqa: E402


def longest_high_run(t, level, edges, threshold):
    """Most consecutive edges at which a signal sampled high, as a synchroniser sees it."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise ValueError("no sampling edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("sampling edges outside the waveform")
    sampled = np.interp(edges, t, level) > threshold
    best = current = 0
    for high in sampled:
        current = current + 1 if high else 0
        best = max(best, current)
    return best


def main():
    parser = argparse.ArgumentParser(description="start TRACK with the divided clock early")
    parser.add_argument("--early-ns", type=float, default=7.0, help="divided clock ahead of REF")
    parser.add_argument("--stop-us", type=float, default=0.4)
    parser.add_argument("--band", type=int, help="band code held from the search (default: tuned)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/acquire"))
    parser.add_argument("--model", required=True, help="the model bench's parameters (JSON), for the amplitude codes")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner()
    print(f"acquire: corner {corner.name}, divided clock {arguments.early_ns:g} ns early", flush=True)

    # tune, or take the search's band with VCTRL left at VMID by HOLD
    body = loopdeck.netlist(corner, set())
    codes = list(Params.from_json(arguments.model).amp_codes)
    if arguments.band is None:
        band, vctrl, kvco, final, _ = loopdeck.tune(corner, body, folder, codes=codes)
    else:
        band = arguments.band
        vctrl = loopdeck.operating_point(corner, body, band, 0, folder, codes=codes)["xpll.vmid"]
        final = loopdeck.pre_run(corner, body, band, vctrl, folder, f"band{band}_vmid", codes=codes)
        print(f"acquire: band {band} at VMID runs {final[0] / corner.target - 1:+.2%} from 32 fref")

    # start with the reference late
    op = loopdeck.operating_point(corner, body, band, 1, folder, codes=codes, vctrl=vctrl)
    _, amplitude, div_edges, buffer_delay, _, _ = final
    ic_lines, coil_current = loopdeck.initial_conditions(op, corner, vctrl, amplitude)
    end = arguments.stop_us * 1e-6
    first = div_edges[0] - buffer_delay + arguments.early_ns * 1e-9
    reference = loopdeck.reference_source(corner, first, end)
    step = corner.tvco / loopdeck.STEPS_PER_CYCLE
    vectors = "v(xpll.refi) v(divck) v(xpll.vctrl) v(vlo) v(vhi)"
    analysis = (f"save {vectors}\ntran {step:.4e} {end:.4e} 0 {step:.4e} uic\n"
                f"wrdata acquire.dat {vectors}")
    loopdeck.run(loopdeck.deck(corner, body, band, 1, reference, analysis, ic_lines, coil_current, codes=codes),
             "acquire", folder)

    # read the monitor as the reference domain samples it
    data = waveform.read_wrdata(folder / "acquire.dat", ["refi", "divck", "vctrl", "vlo", "vhi"])
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], corner.vdd / 2, "rise")
    vlo = data["vlo"][1]
    high = vlo > corner.vdd / 2
    print(f"vctrl_min_v = {data['vctrl'][1].min():.4f}")
    print(f"vlo_high_ns = {np.trapezoid(high.astype(float), t) * 1e9:.2f}")
    print(f"vlo_sampled_cycles = {longest_high_run(t, vlo, ref_edges, corner.vdd / 2)}")
    print(f"vhi_sampled_cycles = {longest_high_run(t, data['vhi'][1], ref_edges, corner.vdd / 2)}")


if __name__ == "__main__":
    main()
