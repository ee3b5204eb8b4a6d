* phase-integrator oscillator and dividers

* The oscillator, rq_div2 and rq_div16 of one corner as a single phase integrator whose output is
* the divided clock. The deck defines tuning(v), the preset band's measured f(VCTRL) in Hz, and
* passes the rest as parameters. Edges come from the integrated phase through a steep tanh, so the
* time step follows the reference's edges and not the 3.2 GHz tank. Never part of the product.

.subckt rq_phase_integrator VDD VSS VCTRL DIVCK
+ fnom=3.2e9 ratio=32 delay=0.82e-9 dynamic=1 tau=1e-12 start=0 cvctrl=3.26e-12 steep=100

* varactor channels on VCTRL, the fitted load beside C2
CVAR VCTRL VSS {cvctrl}

* varactor bias pole: a VCTRL step moves the frequency by the share dynamic at once, the rest
* with tau
BSLOW SLOWIN VSS V = V(VCTRL)
RSLOW SLOWIN SLOW 1k
CSLOW SLOW VSS {tau / 1k}

* oscillator frequency in GHz
BFREQ FREQ VSS V = 1e-9 * tuning({dynamic} * V(VCTRL) + (1 - {dynamic}) * V(SLOW))
RFREQ FREQ VSS 1meg

* excess phase in divided cycles: (f - fnom) / ratio integrated on 1 nF
* Only the excess is integrated, so the node stays within a few cycles and ngspice's voltage
* tolerance (1 uV) is 10 fs of phase, where the whole phase would reach hundreds of volts.
BPHASE VSS PH I = 1e-9 * (1e9 * V(FREQ) - {fnom}) / {ratio}
CPHASE PH VSS 1n
RPHASE PH VSS 1e15

* divided clock: rising edge where the delayed phase crosses a whole cycle
* The divider's delay is the phase the oscillator gains over it, (f / ratio) delay; its constant
* part fnom delay / ratio is in start, the time of a rising edge at zero excess phase.
BOUT DRIVE VSS V = 0.5 * V(VDD) * (1 + tanh({steep} * sin(2 * pi * ({fnom} / {ratio} * (time - {start})
+ + V(PH) - (1e9 * V(FREQ) - {fnom}) * {delay} / {ratio}))))
* edge node, 25 ps
* A 1 pF node puts the edge's charge far above ngspice's charge tolerance (10 fC), so the time
* step shrinks to resolve each edge; on the 20 fF of DIVCK alone the edge would be sampled coarsely.
REDGE DRIVE EDGE 25
CEDGE EDGE VSS 1p
* last TSPC inverter's output resistance (1.68 um / 0.84 um)
BDIV OUT VSS V = V(EDGE)
ROUT OUT DIVCK 1.5k
.ends rq_phase_integrator
