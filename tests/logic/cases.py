"""rq_ctrl cases against the loop model"""

import dataclasses
import math
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly

from benches.measure import amplitude
from harness import Cosim, band_frequency, load_params
from model.edges import Loop

# the specification's lock time
LOCK_TIME_S = 20e-6

# pass limits, in reference cycles
LOCK_CYCLES = 2500
FAIL_CYCLES = 3000
LOSS_DIVIDED_EDGES = 16
LOL_CYCLES = 8

# register map
CTRL, STATUS, LAST_D, AMP = 0, 1, 2, 3
RESET_CTRL = 0b01_100_0_1_1


def at_reference(params, fref):
    return dataclasses.replace(params, fref=fref)


def at_low_supply(params, vdd=1.71):
    """The parameter set moved to a lower supply.

    The pump current is k VDD / Rref, so it scales with VDD. The window's top is VDD - 0.45 V,
    so it moves with VDD, and VMID with the window's centre. The varactors' bias follows VMID,
    so every tuning curve moves with it."""
    window_high = params.window_high - (params.vdd - vdd)
    shift = -0.5 * (params.vdd - vdd)
    vmid = params.vmid + shift
    bands = {code: (tuple(v + shift for v in volts), hertz) for code, (volts, hertz) in params.bands.items()}
    scale = vdd / params.vdd
    return dataclasses.replace(
        params, vdd=vdd, vmid=vmid, window_high=window_high, bands=bands,
        icp_up=params.icp_up * scale, icp_down=params.icp_down * scale,
    )


def nearest_band_miss(params, band):
    """How much farther (fraction of the target) the band's f(VMID) lies than the nearest band's."""
    target = params.ratio * params.fref
    misses = {code: abs(band_frequency(params, code, params.vmid) / target - 1) for code in params.bands}
    return misses[band] - min(misses.values())


def reach(params, band):
    """Lowest and highest frequency of a band over the monitor's window."""
    ends = [band_frequency(params, band, params.window_low), band_frequency(params, band, params.window_high)]
    return min(ends), max(ends)


def cold_loop(params):
    """The loop from power-up: filter discharged, oscillator in the search's first band."""
    return Loop(params, band=4, vctrl=0.0)


async def lock_case(dut, params, name):
    """Cold start: locked with the phase settled within the specification's lock time, no cal_fail
    or lol, VCTRL inside the window, and the band nearest the target within two fine counts."""
    cosim = Cosim(dut, params, cold_loop(params))
    locked, settled = await cosim.cold_start(LOCK_CYCLES)
    controls = cosim.controls
    dut._log.info("%s: locked %.2f us, settled %.2f us, %s", name, locked * 1e6, settled * 1e6, cosim.describe())
    assert max(locked, settled) <= LOCK_TIME_S, "lock took longer than the specification's lock time"
    assert not cosim.ever(lambda c: c.cal_fail or c.lol), "cal_fail or lol rose"
    assert controls.locked, "locked fell after rising"
    assert params.window_low < cosim.loop.vctrl < params.window_high, "VCTRL outside the window"
    miss = nearest_band_miss(params, controls.band)
    assert miss <= 2 / 256, f"band {controls.band} is {miss:.2%} farther from the target than the nearest"
    return cosim


@cocotb.test()
async def lock_100mhz(dut):
    """Locks at 100 MHz with the band nearest the target."""
    await lock_case(dut, at_reference(load_params(), 100e6), "100 MHz")


@cocotb.test()
async def lock_98mhz(dut):
    """Locks at 98 MHz."""
    await lock_case(dut, at_reference(load_params(), 98e6), "98 MHz")


@cocotb.test()
async def lock_102mhz(dut):
    """Locks at 102 MHz."""
    await lock_case(dut, at_reference(load_params(), 102e6), "102 MHz")


@cocotb.test()
async def between_bands_1v71(dut):
    """At 1.71 V a target midway between two bands' f(VMID) locks on one of them."""
    params = at_low_supply(load_params())
    centres = {code: band_frequency(params, code, params.vmid) for code in params.bands}
    pairs = [(code, code + 1) for code in range(len(centres) - 1)]
    middle = {pair: math.sqrt(centres[pair[0]] * centres[pair[1]]) for pair in pairs}
    pair = min(pairs, key=lambda p: abs(middle[p] - 3.2e9))
    params = at_reference(params, middle[pair] / params.ratio)
    dut._log.info("bands %s, fref %.3f MHz", pair, params.fref / 1e6)
    cosim = await lock_case(dut, params, "between bands at 1.71 V")
    assert cosim.controls.band in pair, f"band {cosim.controls.band}, not one of {pair}"


# how far inside a band's reach the edge cases put the target: two counts of the search's
# 256-cycle window on each band's error, four between the two bands' errors
EDGE_MARGIN = 2 / 256
# how far from VMID an edge case may lock
EDGE_VCTRL_V = 0.3


def nearest_band(params, fref):
    """The band whose f(VMID) lies nearest ratio x fref."""
    target = params.ratio * fref
    return min(params.bands, key=lambda code: abs(math.log(band_frequency(params, code, params.vmid) / target)))


def reach_edges(params, band):
    """Lowest and highest target of a band's reach in the search: the geometric midpoints of its
    f(VMID) and its neighbours' (None past the end of the range)."""
    centre = band_frequency(params, band, params.vmid)
    edges = []
    for neighbour in (band + 1, band - 1):
        if neighbour in params.bands:
            edges.append(math.sqrt(centre * band_frequency(params, neighbour, params.vmid)))
        else:
            edges.append(None)
    return tuple(edges)


async def reach_edge_case(dut, side):
    """Cold start with the target just inside one edge of the reach of the band that locks at
    100 MHz: that band, VCTRL within VMID +- 0.3 V."""
    params = load_params()
    band = nearest_band(params, 100e6)
    low, high = reach_edges(params, band)
    assert low and high, f"band {band} lies at the end of the range"
    target = high * (1 - EDGE_MARGIN) if side == "upper" else low * (1 + EDGE_MARGIN)
    params = at_reference(params, target / params.ratio)
    dut._log.info("band %d reaches %.4f to %.4f GHz; target %.4f GHz, fref %.4f MHz", band, low / 1e9, high / 1e9,
                  target / 1e9, params.fref / 1e6)
    cosim = await lock_case(dut, params, f"band {band}'s {side} edge")
    vctrl = cosim.loop.vctrl
    assert cosim.controls.band == band, f"band {cosim.controls.band}, not {band}"
    assert abs(vctrl - params.vmid) <= EDGE_VCTRL_V, f"VCTRL {vctrl:.3f} V, {vctrl - params.vmid:+.3f} V from VMID"


@cocotb.test()
async def reach_upper_edge(dut):
    """The target 2/256 below the geometric midpoint of the 100 MHz band's f(VMID) and the next
    band up's locks in the 100 MHz band. The search keeps the band of the smaller count error
    over 256 reference cycles; 2/256 inside moves each band's error by two counts, four between
    the two, where the edges' places in the windows can move the difference by less than two."""
    await reach_edge_case(dut, "upper")


@cocotb.test()
async def reach_lower_edge(dut):
    """The target 2/256 above the geometric midpoint of the 100 MHz band's f(VMID) and the next
    band down's locks in the 100 MHz band, by the same margin of the 256-cycle count."""
    await reach_edge_case(dut, "lower")


async def calibration_fails(dut, fref, end_band):
    """cal_fail within the limit with locked never high, in the band at the end of the range,
    with the pump off, HOLD on and VCTRL back at VMID."""
    params = at_reference(load_params(), fref)
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.start()
    cosim.release()
    failed = await cosim.run(FAIL_CYCLES, until=lambda c: c.controls.cal_fail)
    assert failed, f"no cal_fail within {FAIL_CYCLES} cycles: {cosim.describe()}"
    failed_at = cosim.loop.t
    await cosim.run(200)
    controls = cosim.controls
    dut._log.info("%.3f MHz: cal_fail at %.2f us, %s", fref / 1e6, failed_at * 1e6, cosim.describe())
    assert not cosim.ever(lambda c: c.locked), "locked rose"
    assert controls.band == end_band, f"band {controls.band}, expected the end of the range {end_band}"
    assert controls.hold and not controls.cp_en, "pump left running after cal_fail"
    assert abs(cosim.loop.vctrl - params.vmid) < 0.02, "VCTRL not back at VMID"


@cocotb.test()
async def out_of_range_80mhz(dut):
    """80 MHz lies below every band: cal_fail in the lowest band, pump off."""
    await calibration_fails(dut, 80e6, 7)


@cocotb.test()
async def out_of_range_125mhz(dut):
    """125 MHz lies above every band: cal_fail in the highest band, pump off."""
    await calibration_fails(dut, 125e6, 0)


@cocotb.test()
async def beyond_reach_high(dut):
    """A target 0.5 % above the highest band's top never locks and ends in cal_fail."""
    params = load_params()
    await calibration_fails(dut, 1.005 * reach(params, 0)[1] / params.ratio, 0)


@cocotb.test()
async def just_beyond_reach_high(dut):
    """A target 0.1 % above the highest band's top never locks and ends in cal_fail."""
    params = load_params()
    await calibration_fails(dut, 1.001 * reach(params, 0)[1] / params.ratio, 0)


@cocotb.test()
async def beyond_reach_low(dut):
    """A target 0.5 % below the lowest band's bottom never locks and ends in cal_fail."""
    params = load_params()
    await calibration_fails(dut, 0.995 * reach(params, 7)[0] / params.ratio, 7)


@cocotb.test()
async def reference_loss(dut):
    """Reference lost while locked: locked low within 16 divided cycles, pump off, VCTRL to VMID."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    fell = []

    async def watch():
        await FallingEdge(dut.locked)
        await ReadOnly()
        fell.append((cosim.now(), int(dut.hold.value), int(dut.cp_en.value)))

    cocotb.start_soon(watch())
    cosim.loop.set_reference(present=False)
    last_ref = cosim.ref_edges[-1]
    await cosim.run(300)
    assert fell, "locked did not fall"
    fell_at, hold, pump = fell[0]
    edges = sum(1 for t in cosim.div_edges if last_ref < t <= fell_at)
    controls = cosim.controls
    dut._log.info("locked fell %d divided edges after the last reference edge, %s", edges, cosim.describe())
    assert edges <= LOSS_DIVIDED_EDGES, f"locked fell after {edges} divided edges"
    assert hold and not pump, "pump not off with HOLD on when locked fell"
    assert controls.hold and not controls.cp_en, "pump not off with HOLD on"
    assert controls.lol, "lol not raised"
    assert abs(cosim.loop.vctrl - params.vmid) < 0.02, f"VCTRL {cosim.loop.vctrl:.3f} V, not back at VMID"

    # reference back: searches again and locks
    cosim.loop.set_reference(present=True)
    back = cosim.loop.t
    relocked = await cosim.run(LOCK_CYCLES + 200, until=lambda c: c.controls.locked)
    assert relocked, f"no lock after the reference came back: {cosim.describe()}"
    assert cosim.ever(lambda c: c.hold, after=back), "no new search"
    assert cosim.controls.amp == params.amp_codes[cosim.controls.band], "amplitude code not searched again"
    dut._log.info("locked again %.2f us after the reference came back", (cosim.loop.t - back) * 1e6)


@cocotb.test()
async def slip_relock(dut):
    """Two slipped cycles raise lol, and auto_relock searches and locks again."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    slipped = cosim.loop.t
    cosim.loop.inject_slip(2)
    raised = await cosim.run(LOL_CYCLES, until=lambda c: c.controls.lol)
    assert raised, f"lol not raised within {LOL_CYCLES} cycles"
    assert not cosim.controls.locked, "locked still high with lol"
    dut._log.info("lol %.0f ns after the slip", (cosim.loop.t - slipped) * 1e9)
    relocked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert relocked, f"no lock after the slip: {cosim.describe()}"
    assert cosim.ever(lambda c: c.hold and not c.cp_en, after=slipped), "no new search"
    assert cosim.controls.lol, "lol not held after the new lock"
    dut._log.info("locked again %.2f us after the slip", (cosim.loop.t - slipped) * 1e6)


@cocotb.test()
async def band_correction(dut):
    """Without auto_relock, a reference moved beyond the band's reach takes one band step and
    locks again; a second move beyond the new band's reach ends in cal_fail."""
    params = at_reference(load_params(), 100e6)
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    await cosim.write(CTRL, RESET_CTRL & ~0b10)
    band = cosim.controls.band
    assert band > 0, "no band above the calibrated one"

    # just above the band's reach, inside the next band's window
    target = 0.5 * (reach(params, band)[1] + reach(params, band - 1)[1])
    assert target > reach(params, band)[1], "the next band does not reach past this one"
    moved = cosim.loop.t
    cosim.loop.set_reference(target / params.ratio)
    lost = await cosim.run(FAIL_CYCLES, until=lambda c: c.controls.lol)
    assert lost, f"no lol after the move: {cosim.describe()}"
    relocked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert relocked, f"no lock after the band step: {cosim.describe()}"
    assert cosim.controls.band == band - 1, f"band {cosim.controls.band} after the step, not {band - 1}"
    assert cosim.controls.amp == params.amp_codes[band - 1], f"amplitude code {cosim.controls.amp} after the step"
    assert cosim.controls.lol and not cosim.ever(lambda c: c.cal_fail), "lol low or cal_fail"
    dut._log.info("band %d to %d, locked again %.2f us after the move", band, band - 1, (cosim.loop.t - moved) * 1e6)

    # beyond the new band's reach: the step is spent
    moved = cosim.loop.t
    cosim.loop.set_reference(1.01 * reach(params, band - 1)[1] / params.ratio)
    failed = await cosim.run(FAIL_CYCLES, until=lambda c: c.controls.cal_fail)
    assert failed, f"no cal_fail after the second move: {cosim.describe()}"
    await cosim.run(100)
    controls = cosim.controls
    assert controls.band == band - 1 and controls.hold and not controls.cp_en, "second step, or pump on"
    dut._log.info("cal_fail %.2f us after the second move, %s", (cosim.loop.t - moved) * 1e6, cosim.describe())


@cocotb.test()
async def reset_mid_search(dut):
    """Reset during the search returns every output to its reset value; the next start locks."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.start()
    cosim.release()
    start = cosim.loop.t
    # the search's second trial band: the start-up band 0 and the first trial band 4 come before it
    searching = await cosim.run(600, until=lambda c: c.controls.band not in (0, 4))
    assert searching, "the search never changed band"
    cosim.assert_reset()
    await cosim.run(3)
    controls = cosim.controls
    expected = (False, False, 4, False, False, 1, False, False, False, amplitude.START_CODE)
    assert dataclasses.astuple(controls) == expected, f"outputs in reset {controls}"
    assert await cosim.register(CTRL) == RESET_CTRL, "ctrl not at its reset value"
    dut._log.info("reset %.2f us into the start", (cosim.loop.t - start) * 1e6)
    cosim.release()
    released = cosim.loop.t
    locked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert locked, f"no lock after the reset: {cosim.describe()}"
    dut._log.info("locked %.2f us after the second release", (cosim.loop.t - released) * 1e6)


@cocotb.test()
async def vctrl_at_threshold(dut):
    """VCTRL held at the low threshold makes VLO chatter; runs shorter than 64 cycles do nothing."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.start()
    cosim.release()
    tracking = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.cp_en)
    assert tracking, "never reached TRACK"
    band = cosim.controls.band

    # Hold VCTRL at the threshold with the comparator's input noise, since the model is noiseless.
    noise = random.Random(1)
    cosim.hooks.append(lambda c, _: c.loop.force_vctrl(params.window_low + noise.gauss(0, params.hysteresis)))
    first = len(cosim.samples_vlo)
    await cosim.run(1500)
    cosim.hooks.clear()
    cosim.loop.force_vctrl(None)
    vlo = np.asarray(cosim.samples_vlo[first:], dtype=int)
    rises = int(np.sum(np.diff(vlo) == 1))
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate(([0], vlo, [0])))))[::2]
    longest = int(runs.max()) if len(runs) else 0
    dut._log.info("VLO rose %d times, longest run %d cycles", rises, longest)
    assert rises >= 20, "VLO did not chatter"
    assert longest < 60, f"the stimulus held VLO for {longest} cycles"
    assert cosim.controls.band == band and not cosim.ever(lambda c: c.cal_fail), "acted on chatter"

    released = cosim.loop.t
    locked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert locked, f"no lock after the threshold: {cosim.describe()}"
    assert cosim.controls.band == band, "band moved"
    dut._log.info("locked %.2f us after release", (cosim.loop.t - released) * 1e6)


async def starting_phase(dut, lead):
    """Starts TRACK with the divided clock lead reference cycles early (negative: late)."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    period = cosim.period
    stepped = []

    def step(c, controls):
        if controls.cp_en and not stepped:
            # move the reference so its next edge comes lead periods after the next divided edge
            next_div = c.div_edges[-1] + (c.div_edges[-1] - c.div_edges[-2])
            next_ref = c.ref_edges[-1] + period
            shift = (next_div + lead * period - next_ref) % period
            c.loop.step_reference_phase(shift)
            stepped.append(c.loop.t)

    cosim.hooks.append(step)
    locked, settled = await cosim.cold_start(LOCK_CYCLES)
    track = stepped[0]
    window = cosim.vctrl_between(track, track + 64 * period)
    times = np.asarray(cosim.samples_t)
    first = (times >= track) & (times <= track + 64 * period)
    vlo = int(np.sum(np.asarray(cosim.samples_vlo)[first]))
    vhi = int(np.sum(np.asarray(cosim.samples_vhi)[first]))
    dut._log.info(
        "lead %+.1f cycle: in the first 64 cycles VCTRL %.3f to %.3f V (once a cycle), VLO high %d cycles, "
        "VHI high %d cycles; locked %.2f us, %s",
        lead, window.min(), window.max(), vlo, vhi, locked * 1e6, cosim.describe(),
    )
    track_band = [c.band for t, c in cosim.changes if t >= track][0]
    assert cosim.controls.band == track_band, "band stepped after TRACK began"
    assert not cosim.ever(lambda c: c.cal_fail or c.lol), "cal_fail or lol rose"


@cocotb.test()
async def start_phase_early(dut):
    """TRACK begins with the divided clock 0.7 cycle early: no band step, lock."""
    await starting_phase(dut, 0.7)


@cocotb.test()
async def start_phase_late(dut):
    """TRACK begins with the divided clock 0.7 cycle late: no band step, lock."""
    await starting_phase(dut, -0.7)


async def temperature_ramp(dut, start, end):
    params = load_params()
    loop = cold_loop(params)
    loop.set_temperature(start)
    cosim = Cosim(dut, params, loop)
    await cosim.cold_start(LOCK_CYCLES)
    band = cosim.controls.band
    began = cosim.loop.t

    # one kelvin every 64 cycles
    steps = int(abs(end - start))
    direction = math.copysign(1.0, end - start)
    for k in range(1, steps + 1):
        cosim.loop.set_temperature(start + direction * k)
        await cosim.run(64)
        if not cosim.controls.locked:
            break
    await cosim.run(256)
    vctrl = cosim.vctrl_between(began, cosim.loop.t)
    dut._log.info(
        "%+.0f to %+.0f C: VCTRL %.3f to %.3f V, %s", start, end, vctrl.min(), vctrl.max(), cosim.describe()
    )
    assert not cosim.ever(lambda c: not c.locked or c.lol or c.cal_fail, after=began), "lock lost on the ramp"
    assert cosim.controls.band == band, "band moved"


@cocotb.test()
async def temperature_cold_to_hot(dut):
    """Calibrated at -40 C, holds lock on a ramp to 125 C."""
    await temperature_ramp(dut, -40.0, 125.0)


@cocotb.test()
async def temperature_hot_to_cold(dut):
    """Calibrated at 125 C, holds lock on a ramp to -40 C."""
    await temperature_ramp(dut, 125.0, -40.0)


@cocotb.test()
async def registers(dut):
    """ctrl reads back, status ignores writes, override and disable act on the outputs."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    assert await cosim.register(CTRL) == RESET_CTRL, "ctrl reset value"
    status = await cosim.register(STATUS)
    assert status == (cosim.controls.band << 3 | 1), f"status {status:#04x} while locked"
    last_d = await cosim.register(LAST_D)
    dut._log.info("status %#04x, last D %d", status, last_d - 256 if last_d > 127 else last_d)

    await cosim.write(STATUS, 0x00)
    assert await cosim.register(STATUS) == status, "status took a write"

    # override the band: a new band and pump code, search skipped
    override = 0b10_110_1_1_1
    await cosim.write(CTRL, override)
    assert await cosim.register(CTRL) == override, "ctrl read back"
    assert cosim.controls.band == 6 and cosim.controls.cp_trim == 2, "override not on the outputs"

    await cosim.write(CTRL, 0x00)
    controls = cosim.controls
    assert not (controls.bias_en or controls.vco_en or controls.cp_en or controls.locked), "disable"


@cocotb.test()
async def locked_1ms(dut):
    """1 ms locked with no lol; D stays where lock found it."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    began = cosim.loop.t
    first = await cosim.register(LAST_D)
    await cosim.run(100000)
    last = await cosim.register(LAST_D)
    dut._log.info("1 ms locked: last D %d then %d, %s", first, last, cosim.describe())
    assert not cosim.ever(lambda c: not c.locked or c.lol, after=began), "lock lost"
    assert abs(((last - first + 128) % 256) - 128) <= 1, "D moved"


# the amplitude calibration's timing, in reference cycles, and the slack a chunked record allows
AMP_START_CYCLES = 16
AMP_STEP_CYCLES = 10
PRECHARGE_CYCLES = 64
RECORD_CYCLES = 1.5


def swing_of(code):
    """A swing that rises with the code, for the benches' search (V)."""
    return 0.3 + 0.02 * code


def expected_trace(code):
    """The codes on A[3:0] while the search runs against a detector whose threshold lies between
    code and code + 1: each trial, then the result, with repeats merged."""
    found, trials = amplitude.search(swing_of, swing_of(code + 0.5))
    assert found == code, f"the benches' search reaches {found}, not {code}"
    return merged([trial for trial, _ in trials] + [found])


def merged(values):
    return [value for k, value in enumerate(values) if k == 0 or value != values[k - 1]]


def amp_trace(cosim, start, stop):
    """The amplitude codes recorded from start (a recorded change) up to stop, with repeats merged."""
    return merged([c.amp for t, c in cosim.changes if start <= t < stop])


def sequence_times(cosim):
    """Model times of the oscillator's start, the band search's first band and TRACK."""
    start = cosim.released_at
    vco = cosim.first_time(lambda c: c.vco_en, after=start)
    search = cosim.first_time(lambda c: c.band != 0, after=vco)
    track = cosim.first_time(lambda c: c.cp_en, after=search)
    assert None not in (vco, search, track), f"oscillator {vco}, search {search}, TRACK {track}"
    return vco, search, track


async def calibrated(dut, amphi_source=None, fref=100e6):
    """Cold start to lock with the amplitude detector of the model, or amphi_source."""
    params = at_reference(load_params(), fref)
    cosim = Cosim(dut, params, cold_loop(params))
    cosim.amphi_source = amphi_source
    locked, _ = await cosim.cold_start(LOCK_CYCLES)
    vco, search, track = sequence_times(cosim)
    dut._log.info("oscillator on at %.2f us, band search %.2f us, TRACK %.2f us, locked %.2f us, %s",
                  (vco - cosim.released_at) * 1e6, (search - cosim.released_at) * 1e6,
                  (track - cosim.released_at) * 1e6, locked * 1e6, cosim.describe())
    return cosim, (vco, search, track)


@cocotb.test()
async def amp_search_start_up(dut):
    """In the VCO state the oscillator runs in band 000 and the search, from 1000 after 16 cycles,
    ten cycles a bit, reaches amp_codes[0] inside the state's 64 cycles."""
    cosim, (vco, search, _) = await calibrated(dut)
    period = cosim.period
    code = cosim.params.amp_codes[0]
    bands = {c.band for t, c in cosim.changes if vco <= t < search}
    trace = amp_trace(cosim, vco, search)
    first_step = cosim.first_time(lambda c: c.amp != amplitude.START_CODE, after=vco)
    last_step = max(t for t, c in cosim.changes if vco <= t < search)
    dut._log.info("VCO state: bands %s, codes %s over %.1f cycles, first step at %.1f cycles, last at %.1f",
                  sorted(bands), trace, (search - vco) / period, (first_step - vco) / period,
                  (last_step - vco) / period)
    assert bands == {0}, f"bands {sorted(bands)} in the VCO state, not 000 alone"
    assert trace == expected_trace(code), f"codes {trace}, not {expected_trace(code)}"
    assert abs((search - vco) / period - PRECHARGE_CYCLES) <= RECORD_CYCLES, "the VCO state's length moved"
    assert abs((first_step - vco) / period - (AMP_START_CYCLES + AMP_STEP_CYCLES - 1)) <= RECORD_CYCLES, \
        "the first step's end is not 16 + 10 cycles into the state"
    assert (last_step - vco) / period <= AMP_START_CYCLES + 4 * AMP_STEP_CYCLES + RECORD_CYCLES, "search too long"


@cocotb.test()
async def amp_search_chosen_band(dut):
    """After the band search, HOLD on and the pump off for the four 10-cycle steps from 1000 in the
    chosen band; TRACK starts at amp_codes[band]; the code stays as the VCO state left it through
    the band search."""
    cosim, (vco, search, track) = await calibrated(dut)
    period = cosim.period
    band = [c.band for t, c in cosim.changes if t >= track][0]
    start_up, code = cosim.params.amp_codes[0], cosim.params.amp_codes[band]
    assert code != start_up, f"band {band} shares its code {code} with band 000: the case cannot tell them apart"
    amp_start = cosim.first_time(lambda c: c.amp == amplitude.START_CODE, after=search)
    searching = {c.amp for t, c in cosim.changes if search <= t < amp_start}
    held = [c for t, c in cosim.changes if amp_start <= t < track]
    trace = amp_trace(cosim, amp_start, track + period / 2)
    dut._log.info("band %d: codes %s during the band search, then %s over %.1f cycles to TRACK", band,
                  sorted(searching), trace, (track - amp_start) / period)
    assert searching == {start_up}, f"codes {sorted(searching)} during the band search, not {start_up}"
    assert all(c.band == band and c.hold and not c.cp_en for c in held), "band, HOLD or pump moved in the AMP state"
    assert trace == expected_trace(code), f"codes {trace}, not {expected_trace(code)}"
    assert abs((track - amp_start) / period - 4 * AMP_STEP_CYCLES) <= RECORD_CYCLES, "the AMP state is not 40 cycles"


@cocotb.test()
async def amp_frozen_track_locked(dut):
    """AMPHI toggling at random once TRACK starts moves the code neither in TRACK nor in LOCKED."""
    noise = random.Random(3)
    toggles = []

    def toggling(cosim, controls):
        if not controls.cp_en:
            return controls.vco_en and controls.amp > cosim.amp_codes[controls.band]
        toggles.append(noise.random() < 0.5)
        return toggles[-1]

    cosim, (_, _, track) = await calibrated(dut, toggling)
    await cosim.run(1000)
    band = cosim.controls.band
    codes = {c.amp for t, c in cosim.changes if t >= track}
    flips = int(np.sum(np.diff(np.asarray(toggles, dtype=int)) != 0))
    dut._log.info("AMPHI flipped %d times over %d cycles of TRACK and LOCKED; codes %s", flips, len(toggles),
                  sorted(codes))
    assert flips >= 100, "AMPHI did not toggle"
    assert codes == {cosim.params.amp_codes[band]}, f"codes {sorted(codes)} in TRACK and LOCKED"
    assert not cosim.ever(lambda c: not c.locked, after=cosim.first_time(lambda c: c.locked)), "lock lost"


@cocotb.test()
async def amp_relock(dut):
    """Codes the tank has drifted from (three lower in every band) stay frozen while locked; a
    slip's relock searches them again from 1000, in band 000 and in the chosen band."""
    cosim, _ = await calibrated(dut)
    band = cosim.controls.band
    old = cosim.controls.amp
    cosim.amp_codes = [max(code - 3, 0) for code in cosim.params.amp_codes]
    await cosim.run(300)
    assert cosim.controls.amp == old and cosim.controls.locked, "the code moved while locked"
    slipped = cosim.loop.t
    cosim.loop.inject_slip(2)
    lost = await cosim.run(LOL_CYCLES, until=lambda c: c.controls.lol)
    assert lost, "no lol after the slip"
    relocked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert relocked, f"no lock after the slip: {cosim.describe()}"
    search = cosim.first_time(lambda c: c.band != 0 and c.hold, after=cosim.first_time(lambda c: c.band == 0,
                                                                                        after=slipped))
    start_up = [c.amp for t, c in cosim.changes if slipped <= t < search]
    final = cosim.controls
    dut._log.info("band %d: code %d frozen while locked; after the slip codes %s in band 000, then band %d at %d, %s",
                  band, old, merged(start_up), final.band, final.amp, cosim.describe())
    assert merged(start_up)[-len(expected_trace(cosim.amp_codes[0])):] == expected_trace(cosim.amp_codes[0]), \
        "the start-up search did not run again from 1000 to the new code"
    assert final.amp == cosim.amp_codes[final.band] != cosim.params.amp_codes[final.band], "not the new code"


@cocotb.test()
async def amp_register(dut):
    """Register 3 reads the code on A[3:0]: 1000 from reset, the calibrated code when locked; a write
    to it changes nothing."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.start()
    await cosim.run(2)
    in_reset = await cosim.register(AMP)
    cosim.release()
    cosim.released_at = cosim.loop.t
    locked = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.locked)
    assert locked, f"no lock: {cosim.describe()}"
    read = await cosim.register(AMP)
    await cosim.write(AMP, 0xff)
    after_write = await cosim.register(AMP)
    band = cosim.controls.band
    dut._log.info("register 3 reads %#04x in reset, %#04x locked in band %d, %#04x after a write", in_reset, read,
                  band, after_write)
    assert in_reset == amplitude.START_CODE, f"{in_reset:#04x} in reset"
    assert read == cosim.controls.amp == params.amp_codes[band], f"{read:#04x} against A[3:0] {cosim.controls.amp}"
    assert after_write == read and cosim.controls.amp == read, "a write moved the code"
    assert await cosim.register(CTRL) == RESET_CTRL, "the write reached ctrl"


async def amphi_stuck(dut, level, code):
    """AMPHI stuck: every search ends at code, and the sequence still locks."""
    cosim, (vco, search, track) = await calibrated(dut, lambda cosim, controls: level)
    start_up = [c.amp for t, c in cosim.changes if t < search][-1]
    dut._log.info("AMPHI stuck %s: code %d after the VCO state, %d in TRACK and LOCKED", "high" if level else "low",
                  start_up, cosim.controls.amp)
    assert start_up == code, f"code {start_up} after the VCO state"
    assert {c.amp for t, c in cosim.changes if t >= track} == {code}, "code in TRACK and LOCKED"
    assert cosim.controls.locked and not cosim.ever(lambda c: c.cal_fail or c.lol), "the sequence did not lock"


@cocotb.test()
async def amphi_stuck_high(dut):
    """AMPHI stuck high: code 0000, and the sequence locks."""
    await amphi_stuck(dut, True, 0b0000)


@cocotb.test()
async def amphi_stuck_low(dut):
    """AMPHI stuck low: code 1111, and the sequence locks."""
    await amphi_stuck(dut, False, 0b1111)
