"""rq_ctrl cases against the loop model"""

import dataclasses
import math
import random

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.measure import amplitude
from harness import Cosim, band_frequency, load_params
from model.edges import Loop, pair_edges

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
NO_AUTO_RELOCK = RESET_CTRL & ~0b10
# status: no divided clock
NO_DIVIDED = 1 << 6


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


class Rises:
    """Counts the rising edges of a signal from now on."""

    def __init__(self, signal):
        self.count = 0
        self.signal = signal
        cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await RisingEdge(self.signal)
            self.count += 1


async def lose_reference(dut, auto_relock):
    """Reference lost while locked: the divided-clock domain clears locked within 16 divided cycles,
    turns the pump off with HOLD on and VCTRL goes to VMID; once the reference is back, the sequence
    searches the band again and locks."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    if not auto_relock:
        await cosim.write(CTRL, NO_AUTO_RELOCK)
    lost = Rises(dut.dut.ref_lost)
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
    assert lost.count == 1, f"the watchdog's flag rose {lost.count} times"
    assert edges <= LOSS_DIVIDED_EDGES, f"locked fell after {edges} divided edges"
    assert hold and not pump, "pump not off with HOLD on when locked fell"
    assert controls.hold and not controls.cp_en, "pump not off with HOLD on"
    assert controls.lol, "lol not raised"
    assert abs(cosim.loop.vctrl - params.vmid) < 0.02, f"VCTRL {cosim.loop.vctrl:.3f} V, not back at VMID"

    # reference back: searches again from the start-up band and locks
    cosim.loop.set_reference(present=True)
    back = cosim.loop.t
    relocked = await cosim.run(LOCK_CYCLES + 200, until=lambda c: c.controls.locked)
    assert relocked, f"no lock after the reference came back: {cosim.describe()}"
    assert cosim.ever(lambda c: c.hold and c.band == 0, after=back), "no new search"
    assert cosim.controls.amp == params.amp_codes[cosim.controls.band], "amplitude code not searched again"
    dut._log.info("locked again %.2f us after the reference came back", (cosim.loop.t - back) * 1e6)


@cocotb.test()
async def reference_loss(dut):
    """Reference lost while locked, with auto_relock: locked low within 16 divided cycles, pump off,
    VCTRL to VMID, a new search once it is back."""
    await lose_reference(dut, auto_relock=True)


@cocotb.test()
async def reference_loss_without_auto_relock(dut):
    """The same with auto_relock cleared: the returning reference is searched for all the same."""
    await lose_reference(dut, auto_relock=False)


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


async def chosen_band_search(dut, fref):
    """After the band search, HOLD on and the pump off for the four 10-cycle steps from 1000 in the
    chosen band; TRACK starts at amp_codes[band]; the code stays as the VCO state left it through
    the band search."""
    cosim, (vco, search, track) = await calibrated(dut, fref=fref)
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
async def amp_search_chosen_band(dut):
    """The amplitude search in the band chosen at 100 MHz."""
    await chosen_band_search(dut, 100e6)


@cocotb.test()
async def amp_search_chosen_band_98mhz(dut):
    """The amplitude search in the band chosen at 98 MHz."""
    await chosen_band_search(dut, 98e6)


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


# the review's open loop: the pump dead and the band's f(VMID) 0.086 % from the target (T3)
DEAD_PUMP_ERROR = 0.00086
DEAD_PUMP_CYCLES = 3000


async def dead_pump(dut, params):
    """Never locked with the pump's switches dead; no cal_fail and no lol either, since nothing
    tells an open loop from a slow acquisition but the lock detector."""
    cosim = Cosim(dut, params, cold_loop(params))
    cosim.pump_dead = True
    await cosim.start()
    cosim.release()
    tracking = await cosim.run(LOCK_CYCLES, until=lambda c: c.controls.cp_en)
    assert tracking, f"never reached TRACK: {cosim.describe()}"
    track = cosim.loop.t
    await cosim.run(DEAD_PUMP_CYCLES)
    target = params.ratio * params.fref
    error = cosim.loop.frequency / target - 1
    low = sum(1 for t, level in cosim.phok_changes if t >= track and not level)
    dut._log.info("pump dead: %.4f %% off at the end, PHOK fell %d times over %d cycles of TRACK, %s",
                  100 * error, low, DEAD_PUMP_CYCLES, cosim.describe())
    assert not cosim.ever(lambda c: c.locked), "locked rose on an open loop"
    assert not cosim.ever(lambda c: c.cal_fail or c.lol), "cal_fail or lol rose"


@cocotb.test()
async def dead_pump_near_band(dut):
    """The pump dead with the target 0.086 % above the 100 MHz band's f(VMID): never locked."""
    params = load_params()
    band = nearest_band(params, 100e6)
    target = band_frequency(params, band, params.vmid) * (1 + DEAD_PUMP_ERROR)
    dut._log.info("band %d, target %.4f GHz, fref %.4f MHz", band, target / 1e9, target / params.ratio / 1e6)
    await dead_pump(dut, at_reference(params, target / params.ratio))


@cocotb.test()
async def dead_pump_100mhz(dut):
    """The pump dead at 100 MHz: never locked."""
    await dead_pump(dut, at_reference(load_params(), 100e6))


async def no_divided_clock(dut, cosim):
    """The status bit of a divided clock that never arrives, with the pump off, HOLD on, VCTRL at
    VMID, and neither cal_fail nor locked."""
    flagged = await cosim.run(FAIL_CYCLES, until=lambda c: not c.controls.cp_en and c.controls.hold
                              and c.loop.t > c.released_at + c.cycles(200))
    assert flagged, f"pump still on: {cosim.describe()}"
    await cosim.run(300)
    status = await cosim.register(STATUS)
    controls = cosim.controls
    dut._log.info("status %#04x, %s", status, cosim.describe())
    assert status & NO_DIVIDED, "no status bit for the missing divided clock"
    assert controls.hold and not controls.cp_en, "pump on or HOLD off"
    assert not controls.cal_fail, "a missing divided clock reported as cal_fail"
    assert abs(cosim.loop.vctrl - cosim.params.vmid) < 0.02, f"VCTRL {cosim.loop.vctrl:.3f} V, not at VMID"
    return status


@cocotb.test()
async def dead_divider(dut):
    """No divided edge from the start: its own status bit, the pump off with HOLD on, never locked."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    cosim.loop.inject_slip(-10 ** 9)
    await cosim.start()
    cosim.release()
    cosim.released_at = cosim.loop.t
    await no_divided_clock(dut, cosim)
    assert not cosim.div_edges, "divided edges arrived"
    assert not cosim.ever(lambda c: c.locked or c.lol), "locked or lol rose"


@cocotb.test()
async def divider_dies_locked(dut):
    """The divided clock stops while locked: lol, then the status bit, the pump off with HOLD on."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    cosim.loop.inject_slip(-10 ** 9)
    cosim.released_at = cosim.loop.t
    await no_divided_clock(dut, cosim)
    assert cosim.controls.lol and not cosim.controls.locked, "lol low or locked high"


# edges aligned within a picosecond (T2): 200 us from the moment the phase has settled under half a
# picosecond, each divided edge played 1 ps early, on time or 1 ps late at random
ALIGNED_CYCLES = 20000
ALIGNED_PS = 0.5e-12
ALIGN_LIMIT_CYCLES = 20000


@cocotb.test()
async def aligned_edges_200us(dut):
    """Divided edges within 1 ps of the reference, in either order, for 200 us: the watchdog's flag
    never rises, locked never falls, lol never rises and D does not move. The pump's two currents
    are made equal and its leakage nil, so that the loop settles with the edges aligned."""
    params = dataclasses.replace(load_params(), leak=0.0)
    params = dataclasses.replace(params, icp_down=params.icp_up)
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)

    # run until the model's phase error is under half a picosecond
    def aligned(c):
        return abs(c.div_edges[-1] - c.ref_edges[-1]) < ALIGNED_PS
    settled = await cosim.run(ALIGN_LIMIT_CYCLES, until=aligned)
    assert settled, f"phase error still {(cosim.div_edges[-1] - cosim.ref_edges[-1]) * 1e12:.3f} ps"

    began = cosim.loop.t
    first_ref, first_div = len(cosim.played_ref_ps), len(cosim.played_div_ps)
    lost = Rises(dut.dut.ref_lost)
    last_d = await cosim.register(LAST_D)
    cosim.div_dither = random.Random(5)
    await cosim.run(ALIGNED_CYCLES)
    cosim.div_dither = None

    refs = np.asarray(cosim.played_ref_ps[first_ref:])
    divs = np.asarray(cosim.played_div_ps[first_div:])
    after = np.clip(np.searchsorted(refs, divs), 0, len(refs) - 1)
    before = np.clip(after - 1, 0, len(refs) - 1)
    offsets = np.where(np.abs(divs - refs[before]) < np.abs(divs - refs[after]), divs - refs[before],
                       divs - refs[after])
    early, same, late = int(np.sum(offsets < 0)), int(np.sum(offsets == 0)), int(np.sum(offsets > 0))
    final_d = await cosim.register(LAST_D)
    dut._log.info("%d divided edges over 200 us: %d a picosecond early, %d on the reference edge, %d a picosecond "
                  "late, largest offset %d ps; the watchdog's flag rose %d times; last D %d then %d",
                  len(divs), early, same, late, int(np.max(np.abs(offsets))), lost.count, last_d, final_d)
    assert np.max(np.abs(offsets)) <= 1, "an edge more than 1 ps from the reference"
    assert min(early, late) >= ALIGNED_CYCLES // 10, "the edges did not come in both orders"
    assert lost.count == 0, f"the watchdog's flag rose {lost.count} times"
    assert not cosim.ever(lambda c: not c.locked or c.lol, after=began), "locked fell or lol rose"
    assert final_d == last_d, "D moved"


# a leakage ramp that moves the locked offset from one side of the reference edge to the other
DRIFT_OFFSET_S = 0.5e-9
DRIFT_STEPS = 100
DRIFT_STEP_CYCLES = 100


@cocotb.test()
async def offset_through_zero(dut):
    """Locked, the divided edge drifts from 0.5 ns after the reference edge to 0.5 ns before it,
    as the pump's leakage ramps over 100 us: locked holds, no lol, D does not move."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    began = cosim.loop.t
    first = len(cosim.div_edges)
    last_d = await cosim.register(LAST_D)

    # leakage for an offset: the pump makes up leak x Tref in every cycle
    full = DRIFT_OFFSET_S * params.icp * params.fref
    for step in range(DRIFT_STEPS + 1):
        leak = full * (2 * step / DRIFT_STEPS - 1)
        cosim.loop.params = dataclasses.replace(params, leak=leak)
        await cosim.run(DRIFT_STEP_CYCLES)
    cosim.loop.params = params

    times, errors = pair_edges(cosim.ref_edges, cosim.div_edges[first:], cosim.period)
    final_d = await cosim.register(LAST_D)
    phok_low = sum(1 for t, level in cosim.phok_changes if t >= began and not level)
    dut._log.info("offset from %+.1f to %+.1f ps, PHOK fell %d times, last D %d then %d, %s", errors[:50].mean() * 1e12,
                  errors[-50:].mean() * 1e12, phok_low, last_d, final_d, cosim.describe())
    assert errors.max() > 0.3e-9 and errors.min() < -0.3e-9, "the offset did not cross zero by 0.3 ns each way"
    assert not cosim.ever(lambda c: not c.locked or c.lol, after=began), "locked fell or lol rose"
    assert final_d == last_d, "D moved"


async def reference_kick(cosim, late):
    """Delay one reference edge by late seconds: UP or DN is long in that cycle alone."""
    cosim.loop.step_reference_phase(late)
    await cosim.run(1)
    cosim.loop.step_reference_phase(-late)


KICK_S = 1.5e-9


@cocotb.test()
async def phok_fails_once_and_twice(dut):
    """Locked, one reference edge 1.5 ns late makes PHOK fail in one cycle: no lol. One such edge in
    each of two windows running gives lol and a new search."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    await cosim.cold_start(LOCK_CYCLES)
    window = 128 * cosim.period

    # one failure, then three quiet windows
    began = cosim.loop.t
    await reference_kick(cosim, KICK_S)
    await cosim.run(3 * 128)
    once = sum(1 for t, level in cosim.phok_changes if t >= began and not level)
    dut._log.info("one late edge: PHOK fell %d times, %s", once, cosim.describe())
    assert once == 1, f"PHOK fell {once} times"
    assert not cosim.ever(lambda c: not c.locked or c.lol, after=began), "a single PHOK failure lost lock"

    # two failures 1.5 windows apart: in two windows running whatever the windows' phase
    began = cosim.loop.t
    await reference_kick(cosim, KICK_S)
    await cosim.run(int(1.5 * 128))
    await reference_kick(cosim, KICK_S)
    lost = await cosim.run(8, until=lambda c: c.controls.lol)
    dut._log.info("two late edges %.2f us apart: lol %d, %s", 1.5 * window * 1e6, int(lost), cosim.describe())
    assert lost, "no lol after PHOK failed in two windows running"
    assert not cosim.controls.locked, "locked still high with lol"


# the watchdog alone, on clocks played directly: aligned, 1 ps either side at random, offset, and a
# divided clock 40 % fast
WATCH_CYCLES = 1000
WATCH_PERIOD_PS = 10000


async def play_clocks(dut, ref_at, div_at):
    """Tick the clocks at the given times (ps from now, each list rising)."""
    now = int(get_sim_time("ps"))
    events = sorted([(now + t, 0) for t in ref_at] + [(now + t, 1) for t in div_at])
    for at, kind in events:
        step = at - int(get_sim_time("ps"))
        if step > 0:
            await Timer(step, unit="ps")
        tick = dut.ref_tick if kind == 0 else dut.div_tick
        tick.value = 1 - int(tick.value)


@cocotb.test()
async def watchdog_aligned_and_offset(dut):
    """The Gray watchdog on played clocks: no loss flagged with the edges aligned, 1 ps apart in
    random order, 300 ps either way, half a period apart, or the divided clock 40 % fast; with the
    reference stopped, the flag rises within 16 divided edges and falls once it is back."""
    dut.rst_n.value = 0
    dut.ref_high_ps.value = WATCH_PERIOD_PS // 2
    for name in ("phok", "vlo", "vhi", "amphi", "wr"):
        getattr(dut, name).value = 0
    await Timer(10, unit="ns")
    dut.rst_n.value = 1
    lost = Rises(dut.dut.ref_lost)
    dither = random.Random(9)
    cases = [("aligned", WATCH_PERIOD_PS, lambda k: 0), ("1 ps either way", WATCH_PERIOD_PS,
             lambda k: dither.choice((-1, 1))), ("300 ps late", WATCH_PERIOD_PS, lambda k: 300),
             ("300 ps early", WATCH_PERIOD_PS, lambda k: -300), ("half a period", WATCH_PERIOD_PS, lambda k: 5000),
             ("40 % fast", int(WATCH_PERIOD_PS / 1.4), lambda k: 0)]
    for name, div_period, shift in cases:
        refs = [WATCH_PERIOD_PS * (k + 1) for k in range(WATCH_CYCLES)]
        divs = [div_period * (k + 1) + shift(k) for k in range(int(WATCH_CYCLES * WATCH_PERIOD_PS / div_period))]
        await play_clocks(dut, refs, divs)
        dut._log.info("%s: the watchdog's flag rose %d times over %d reference cycles", name, lost.count, WATCH_CYCLES)
        assert lost.count == 0, f"{name}: the reference read as lost"

        # reference stopped: count the divided edges after the last reference edge until the flag rises
        edges = sum(1 for edge in divs if edge > refs[-1])
        while not int(dut.dut.ref_lost.value):
            await play_clocks(dut, [], [div_period])
            await Timer(1, unit="ps")
            edges += 1
            assert edges <= 2 * LOSS_DIVIDED_EDGES, f"{name}: no loss flagged"
        dut._log.info("%s: reference stopped, flagged at divided edge %d", name, edges)
        assert edges == LOSS_DIVIDED_EDGES, f"{name}: flagged at divided edge {edges}"

        # reference back: the flag falls
        await play_clocks(dut, [WATCH_PERIOD_PS * (k + 1) for k in range(20)],
                          [WATCH_PERIOD_PS * (k + 1) + 500 for k in range(20)])
        assert not int(dut.dut.ref_lost.value), f"{name}: the flag stayed up with the reference back"
        lost.count = 0
