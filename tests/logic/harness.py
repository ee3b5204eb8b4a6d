"""rq_ctrl against the loop model"""

import dataclasses
import os
import pathlib

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.cosim import PARAMS, settled_time
from model.edges import PhaseWindow, pair_edges
from model.params import Params

@dataclasses.dataclass(frozen=True)
class Controls:
    bias_en: bool
    vco_en: bool
    band: int
    hold: bool
    cp_en: bool
    cp_trim: int
    locked: bool
    cal_fail: bool
    lol: bool
    amp: int

    @classmethod
    def unpack(cls, word):
        return cls(
            amp=word >> 12 & 15,
            bias_en=bool(word >> 11 & 1),
            vco_en=bool(word >> 10 & 1),
            band=word >> 7 & 7,
            hold=bool(word >> 6 & 1),
            cp_en=bool(word >> 5 & 1),
            cp_trim=word >> 3 & 3,
            locked=bool(word >> 2 & 1),
            cal_fail=bool(word >> 1 & 1),
            lol=bool(word & 1),
        )


def load_params():
    """Parameters named by RQ_PARAMS, or the logic bench's set."""
    return Params.from_json(os.environ.get("RQ_PARAMS", str(PARAMS)))


def band_frequency(params, band, vctrl):
    """Oscillator frequency of a band at a control voltage, from its measured curve."""
    volts, hertz = params.bands[band]
    return float(np.interp(vctrl, volts, hertz))


class Cosim:
    """Plays the model's edges into the harness and feeds rq_ctrl's outputs back."""

    def __init__(self, dut, params, loop):
        self.dut = dut
        self.params = params
        self.loop = loop
        self.period = 1.0 / params.fref
        self.origin_ps = int(get_sim_time("ps"))
        self.ref_edges = []
        self.div_edges = []
        self.changes = []
        self.samples_t = []
        self.samples_vctrl = []
        self.samples_vlo = []
        self.samples_vhi = []
        self.hooks = []
        self.ref_level = 0
        self.div_level = 0
        self.inputs = (None, None, None)
        self.controls = None
        self.released_at = None
        # the code at or below the detector's threshold in each band; a case may move them
        self.amp_codes = list(params.amp_codes)
        # None for the oscillator's own amplitude, or a function of (cosim, controls) for AMPHI
        self.amphi_source = None
        # PHOK from the model's UP and DN, and its changes as (time, level)
        self.phase_window = PhaseWindow(params.reset_pulse)
        self.phok_changes = []
        # faults and stimuli a case may set: the pump's switches dead, and a random shift of each
        # divided edge as played (a random.Random, whole picoseconds from -1 to +1)
        self.pump_dead = False
        self.div_dither = None
        self.played_ref_ps = []
        self.played_div_ps = []
        self.half_period_ps = None

    async def start(self):
        """Asserts reset with every input low; model time 0 is the end of this."""
        self.dut.rst_n.value = 0
        self.dut.phok.value = int(self.phase_window.level)
        self._clock_shape()
        self.dut.vlo.value = 0
        self.dut.vhi.value = 0
        self.dut.amphi.value = 0
        self.dut.wr.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        await Timer(1, unit="ns")
        self.origin_ps = int(get_sim_time("ps"))
        self.read_controls()

    # time in model seconds
    def now(self):
        return (int(get_sim_time("ps")) - self.origin_ps) * 1e-12

    def to_ps(self, seconds):
        return self.origin_ps + int(round(seconds * 1e12))

    def cycles(self, count):
        return count * self.period

    def _clock_shape(self):
        """clk_ref high for half the reference's period, as from the reference buffer."""
        half = int(round(0.5e12 / self.loop.fref))
        if half != self.half_period_ps:
            self.dut.ref_high_ps.value = half
            self.half_period_ps = half

    def release(self):
        self.dut.rst_n.value = 1

    def assert_reset(self):
        self.dut.rst_n.value = 0

    async def write(self, address, data):
        """A register write, with the model running.

        wr is held for two chunks: an edge played at a chunk's end can be taken before or
        after inputs written at the same instant, and a write is harmless twice."""
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.wr.value = 1
        await self.run(2)
        self.dut.wr.value = 0
        await self.run(2)

    def read_controls(self):
        word = int(self.dut.controls.value)
        controls = Controls.unpack(word)
        if controls != self.controls:
            self.changes.append((self.loop.t, controls))
            self.controls = controls
        return controls

    async def register(self, address):
        """Value of a register, read between two model chunks."""
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        return int(self.dut.rdata.value)

    def _apply(self, controls):
        self.loop.set_controls(
            band=controls.band,
            hold=controls.hold,
            cp_on=controls.cp_en and not self.pump_dead,
            vco_on=controls.vco_en,
            bias_on=controls.bias_en,
            trim=controls.cp_trim,
        )
        # The monitor's and the detector's outputs pass once a chunk: the synchronisers sample them
        # once a cycle too, and the swing settles at a new code well within a reference cycle.
        inputs = (bool(self.loop.vlo), bool(self.loop.vhi), bool(self.amphi(controls)))
        if inputs != self.inputs:
            self.dut.vlo.value = int(inputs[0])
            self.dut.vhi.value = int(inputs[1])
            self.dut.amphi.value = int(inputs[2])
            self.inputs = inputs

    def amphi(self, controls):
        """The detector's output: the swing rises with the code, and amp_codes[band] is the largest
        code at or below the threshold."""
        if self.amphi_source is not None:
            return self.amphi_source(self, controls)
        return controls.vco_en and controls.amp > self.amp_codes[controls.band]

    async def _play(self, ref, div, phok):
        played = [(self.to_ps(t), 0, None) for t in ref]
        for t in div:
            shift = self.div_dither.choice((-1, 0, 1)) if self.div_dither is not None else 0
            played.append((self.to_ps(t) + shift, 1, None))
        played += [(self.to_ps(t), 2, level) for t, level in phok]
        for at, kind, level in sorted(played, key=lambda event: event[:2]):
            step = at - int(get_sim_time("ps"))
            if step > 0:
                await Timer(step, unit="ps")
            if kind == 0:
                self.ref_level ^= 1
                self.dut.ref_tick.value = self.ref_level
                self.played_ref_ps.append(at)
            elif kind == 1:
                self.div_level ^= 1
                self.dut.div_tick.value = self.div_level
                self.played_div_ps.append(at)
            else:
                self.dut.phok.value = int(level)
        self.ref_edges.extend(ref)
        self.div_edges.extend(div)
        self.phok_changes.extend(phok)

    async def run(self, cycles, until=None):
        """Run for a number of nominal reference cycles, or until until(self) is true."""
        t_end = self.loop.t + self.cycles(cycles)
        while self.loop.t < t_end - 1e-15:
            controls = self.read_controls()
            for hook in self.hooks:
                hook(self, controls)
            self._apply(controls)
            self._clock_shape()
            t_next = min(self.loop.t + self.period, t_end)
            ref, div = self.loop.advance(t_next)
            phok = self.phase_window.feed(ref, div, t_next)
            self.samples_t.append(self.loop.t)
            self.samples_vctrl.append(self.loop.vctrl)
            self.samples_vlo.append(bool(self.loop.vlo))
            self.samples_vhi.append(bool(self.loop.vhi))
            await self._play(ref, div, phok)
            if until is not None and until(self):
                return True
        self.read_controls()
        return False

    # views of the record
    def first_time(self, predicate, after=0.0):
        """Model time of the first recorded output change after which predicate holds."""
        for t, controls in self.changes:
            if t >= after and predicate(controls):
                return t
        return None

    def ever(self, predicate, after=0.0):
        return self.first_time(predicate, after) is not None

    def vctrl_between(self, start, stop):
        t = np.asarray(self.samples_t)
        v = np.asarray(self.samples_vctrl)
        return v[(t >= start) & (t <= stop)]

    async def cold_start(self, limit_cycles, settle_cycles=256):
        """Reset released at once; runs until locked, then on until the phase error has settled.

        Returns (locked time, settled time) from the release, in seconds; raises when the
        loop does not lock within limit_cycles."""
        await self.start()
        await self.run(4)
        self.release()
        start = self.loop.t
        self.released_at = start
        done = await self.run(limit_cycles, until=lambda cosim: cosim.controls.locked)
        if not done:
            raise AssertionError(f"not locked within {limit_cycles} reference cycles: {self.describe()}")
        locked_at = self.first_time(lambda c: c.locked, after=start)
        await self.run(settle_cycles)
        track_at = self.first_time(lambda c: c.cp_en, after=start)
        ref = np.asarray(self.ref_edges)
        times, errors = pair_edges(ref[ref > track_at], self.div_edges, self.period)
        settled = settled_time(times, errors)
        return locked_at - start, settled - start

    def describe(self):
        c = self.controls
        return (
            f"t {self.loop.t * 1e6:.2f} us, band {c.band}, hold {int(c.hold)}, pump {int(c.cp_en)}, "
            f"amp {c.amp:04b}, locked {int(c.locked)}, lol {int(c.lol)}, cal_fail {int(c.cal_fail)}, "
            f"vctrl {self.loop.vctrl:.3f} V"
        )
