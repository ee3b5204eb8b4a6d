Design review
=============

The plan was reviewed before any circuit was designed. The reviewers got only the
specification, its limits and the plan, and reported faults that they could show with a case.
The table keeps each finding, the fix that the plan now carries, and the test or run that covers
it. "Built" says whether that test or run exists in this repository and runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - Tank DC is VDD. DC-coupled into the buffers' and the divider's NMOS pairs, the pair's
       output cannot fall low enough and the inverters never switch.
     - high
     - Every tank-side input (four buffers, divider, dummy) is MIM-coupled with its gate bias
       from rq_bias (VB_BUF, VB_DIV).
     - div rows, driven at VDD DC with the tank's swing; qvco_quad out_err_deg; lock_typical
     - yes
   * - R2
     - Varactor gate on the tank and S/D on VCTRL put the C-V centre 0.2 V above VMID, so the
       loop rails or locks where Kvco is 250 to 360 MHz/V.
     - high
     - Varactors MIM-coupled, gate bias from an nfet_01v8 replica (VB_VAR), two or three slices
       about 0.3 V apart.
     - qvco_tune prints f(VMID) in each band and Kvco along the window; model bandwidth
     - yes
   * - R3
     - Recomputed as a third-order loop with the PFD's half-period delay, the planned values
       peak 2.1 to 2.2 dB at ff.
     - high
     - Icp 70 uA, R 20 kOhm, C1 50 pF, C2 1 pF plus the measured VCTRL capacitance.
     - model bw_mhz and peaking_db at ss and ff; a model test at both Kvco ends
     - yes
   * - R4
     - The loop deck's start differs from the model's: the oscillator grows from rest, the
       dividers start anywhere and the pump runs before the first divided edge.
     - high
     - The settling run presets band and VCTRL, starts the divided clock 0.2 ns late, settles
       one R C1, delays the reference by 0.5 ns and runs four R C1 more; the model runs from the
       settling run's measured pre-step phase and frequency offset.
     - loop wander_ps; the phase-error extraction test with a known offset and frequency error;
       agree_pct once the model exists
     - yes
   * - R5
     - Lock judged on per-window counts reads a loop railed 0.2 to 0.5 % off as locked.
     - high
     - Lock from D, the divided count minus the reference count since TRACK, never cleared.
     - logic bench cases beyond reach and a 1 ms locked case
     - yes
   * - R6
     - With CS across the sources, tank loss and the MIM corner set phi; a fixed CS gives two
       modes cold or too little start-up gain hot.
     - high
     - Part of CS is an nfet_01v8 MOS capacitor biased from VPTAT; phi, m and start-up time are
       printed at every corner.
     - qvco_quad coupling_margin at ss and ff; qvco_modes
     - yes (phi 30 to 40 deg over the three corners)
   * - R7
     - Eight starts set only by tank voltages never start at +-90 degrees, so a core where the
       wrong mode is stable still scores 8 of 8.
     - high
     - Starts by the phase of Q against I, 0 to 315 degrees, set by tank voltages and coil
       currents at 0.3 V with the tails on.
     - qvco_modes i_leads_q; the known-answer test with the quadrature coupling reversed
     - yes
   * - R8
     - 2 mA a device at 125 C needs about 7.6 pF a tank node, far above the 2.18 pF that still
       reaches 3.62 GHz.
     - high
     - 2.5 mA a device, bank and varactor Q of 50 or more, a capacitance list a tank node.
     - qvco_tune f_high_ghz; qvco_modes start-up at ss; loop power_mw
     - yes
   * - R9
     - VMID at VDD/2 leaves too little reach below it at 1.71 V; a part locked cold drifts out of
       reach by 125 C; a count threshold cannot tell a reachable target from an unreachable one.
     - medium
     - VMID at the window's centre; rq_vmon flags VCTRL outside 0.5 V to VDD - 0.45 V; one band hop
       in TRACK, then cal_fail.
     - model lock_us at ss and ff; logic bench cases between bands and beyond reach
     - yes
   * - R10
     - The overlap moves with the corner, 33 % planned becomes 22 to 24 % at ss.
     - medium
     - Bank step against varactor span 0.5 at tt (step 3 %, span 6 %).
     - qvco_tune overlap_pct at ss
     - yes
   * - R11
     - Model and loop both characterise the blocks; the loop run passes the default 30 minutes.
     - medium
     - Each characterises only what it needs (the loop skips the noise runs); the loop rows
       run in the two-run form, with the transistor run's presets beside the settling run.
     - CI run time and the per-run logs
     - yes
   * - R12
     - Out-of-range cases at 95 or 105 MHz are within reach at tt, so calibration succeeds.
     - medium
     - cal_fail means the target is out of the oscillator's reach; cases at 80 and 125 MHz.
     - logic failed_cases and cases
     - yes
   * - R13
     - A ripple budget of 10 mV gives -39.8 dBc at 200 MHz/V and 98 MHz.
     - low
     - Ripple at fref of 5 mV peak or less.
     - pump spur_dbc at ff
     - yes

Second review
-------------

A second reading of the plan and the specification gave three more cases. None was simulated
when it was raised. The shortest run that could show each was then made, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - S1
     - At tt and 100 MHz the PFD, free during the search, can start TRACK with the divided clock
       0.7 cycle early. The pump pulls VCTRL below 0.5 V for about 100 ns, VLO hops the band and
       the loop ends in a false cal_fail. Held in part: benches/acquire.py on transistors at tt
       (band 2 held at VMID, fref 101.68 MHz so that f(VMID) is 0.19 % high, the divided clock
       7 ns early) gave VCTRL down to 0.459 V and VLO high for 43 ns in all, and high at four
       consecutive reference edges, enough to pass a two-flop synchroniser.
     - high
     - rq_ctrl acts on VLO or VHI in TRACK only after 64 consecutive reference cycles. The
       cold-start co-simulation runs from starting phases of both signs with the filter's fast
       VCTRL transient modelled.
     - logic bench; model lock_us from several starting phases
     - yes
   * - S2
     - At ss and 1.71 V, calibrated at 125 C with the target 1.9 % above f(VMID), the loop has
       0.2 to 0.5 % of reach left and VHI trips after 14 to 32 C of cooling. Held in mirror
       image: qvco_tune at ss and 1.71 V with the temperature at 27 and 125 C gave f(VMID) of
       band 1 as 3.2266 and 3.1985 GHz, so the oscillator falls 0.88 % when heated, not when
       cooled. A part calibrated cold with the target 1.9 % above f(VMID) has about 1 % of reach
       left toward VHI, which about 110 C of heating uses up.
     - high
     - VB_VAR gets a temperature slope that cancels the drift, and reach is budgeted to the
       monitor's thresholds at 1.71 V.
     - a model case calibrating at each temperature extreme and holding lock to the other
     - model case: yes (logic bench); VB_VAR slope: built in rq_bias, its target falling 0.41 mV/K
       from 27 C. At the lock points, 10 K hotter, the oscillator moves -18, -18 and +21 ppm/K at
       tt, ss and ff with VCTRL held (hand oscillator deck, schematic) and the model bench reads
       its freq_tc at every corner in the whole sign-off (Rhizo-Quad design notes, Design figures at the lock point); before the slope it was -60,
       -70 and -14. One slope from rq_bias cannot match the corners' -0.99, -0.91 and -0.27 mV/K,
       so ff is over-corrected
   * - S3
     - The lock-time budget leaves out the lock detector. Four 256-cycle windows add 10.4 us, so
       locked rises near 19.2 us, or 21.9 us after one band correction. Held by arithmetic
       (1024 cycles at 98 MHz are 10.45 us); nothing to simulate until the logic exists.
     - medium
     - lock_us ends when locked rises with the phase error settled; the detector uses four
       128-cycle windows; the budget includes it and one band correction.
     - model lock_us, co-simulated with rq_ctrl
     - yes

Revision after the first loop
-----------------------------

The first loop was measured on the schematic at three corners and read at a second design
review. Each finding below was worked through with the measured figures, and the plan carries
its fix. A further reading of the revised plan, by a reviewer who had no part in it, added L11
to L15. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - L1
     - The varactor channels put 3.26 pF on VCTRL beside C2. With 20 kOhm, 50 pF and 77 uA the
       third pole falls to the crossover, and Kvco 331 MHz/V gives 3.3 dB of peaking.
     - high
     - R 10 kOhm, C1 100 pF, C2 1 pF, Icp 130 uA at the default pump code; Rref made of the
       filter's resistor units.
     - model peaking_db and bw_mhz at every corner; the model's test at both Kvco ends
     - yes
   * - L2
     - Bandwidth follows Kvco at the lock point, which ran 156 to 331 MHz/V along the window.
     - high
     - Flatter Kvco over VMID +-0.3 V: three AC-coupled slices (two biased 0.13 VB_VAR apart, one
       of low-threshold devices).
     - model bw_mhz at the lock point (row) and at VMID +-0.3 V (printed); qvco_tune's Kvco
     - yes: four slices replaced the three (T1); over VMID +-0.3 V the slope is 193 to 307
       MHz/V at tt and ss and 149 to 233 at ff (signoff/pending: kvco_window)
   * - L3
     - HOLD tied VCTRL to VMID through 20 kOhm and VMID's 4.7 kOhm: after 0.2 us VCTRL was still
       150 mV low and the search could pick the wrong band.
     - medium
     - A VMID follower in rq_cp precharges both filter nodes while HOLD is high; rq_ctrl holds
       64 reference cycles before the search.
     - model hold_tau_ns (measured on transistors) and lock_us with the RTL
     - yes
   * - L4
     - An off bank switch saw about 2.4 V gate to drain, past the 1.95 V to which the kit states
       its 1.8 V models.
     - high
     - Off switches biased at half the supply, core gate bias 0.90 VDD, fewer tail units on B2.
     - device_stress (qvco_tune stress_v)
     - yes
   * - L5
     - The varactor bias resistors (about 40 kOhm) were the largest phase-noise source.
     - medium
     - 9.6 kOhm bias resistors with 0.42 pF coupling capacitors.
     - qvco_pn by source; model jitter_ps by source
     - yes
   * - L6
     - The loop rows measured a settling tail, not lock, and each corner took about 60 CPU minutes.
     - high
     - Two-run form at every corner: the settling run on a fitted phase integrator and ten
       reference cycles on transistors started in lock; the whole transistor loop is `make lock`.
     - lock_typical, lock_corners, lock_frequency, lock_count, lock_sign, model_agreement
     - yes
   * - L7
     - VB_VAR cannot reach VMID plus the replica's Vgs at 1.71 V and -40 C.
     - medium
     - A replica of lower threshold or less body effect, or VMID that follows the replica.
     - crossings (qvco_tune at ss, 1.71 V, -40 C); benches/bias.sp by hand
     - partly: a two-stage amplifier takes VB_VAR within 6 mV of VDD, and the replica's source
       sits 51 mV below VMID there instead of 64; three more changes inside rq_bias were tried
       and not kept (doc/failures.md, signoff/pending: review_l7_vb_var)
   * - L8
     - rq_vmon's thresholds were fixed fractions of VDD and had no hysteresis.
     - low
     - Thresholds at 0.5 V and VDD - 0.45 V at every supply with hysteresis; rq_ctrl counts 64
       consecutive cycles.
     - the vmon bench; the logic bench's case with VCTRL held at a threshold
     - yes
   * - L9
     - The spur was read at zero offset and with Kvco taken about VMID.
     - medium
     - DIV offset by the net charge's phase before the measured cycles; Kvco at the lock point.
     - pump spur_dbc
     - yes
   * - L10
     - Bench hygiene: an absolute include path, a private .spiceinit, fixed band codes for f_low
       and f_high, oscillator benches without the filter's load, no known-answer test of the
       phase-noise scale.
     - medium
     - Kit paths from $PDK_ROOT, signoff's .spiceinit kept, min and max over every band with an
       order check, rq_lpf on VCTRL, a known-answer test of the phase-noise scale.
     - the benches' own tests
     - yes
   * - L11
     - A larger bias resistor puts its pole inside the loop, where the loop sees a smaller Kvco,
       and slows the gates during the band search.
     - high
     - Bias resistors of a few kOhm, pole at least ten times the crossover; the model takes Kvco
       from a VCTRL step as well as the static curve.
     - model bw_mhz and peaking_db with the step's ratio and pole; qvco_tune's step
     - yes (slice Q of 50 not met at tt, see signoff/pending)
   * - L12
     - correction_sign started 30 ps late reads -1 on a healthy loop at ss once the pump's
       mismatch passes 9.6 %.
     - medium
     - The transistor run starts 100 ps later than the settling run's locked offset.
     - lock_sign
     - yes, by a thin margin at ss and ff (+21.9 and +25.1 fC of net charge; Rhizo-Quad design notes, Margin of lock_sign)
   * - L13
     - The flow timed the logic at 100 MHz while the reference reaches 102 MHz and the
       out-of-range case runs at 125 MHz.
     - low
     - clk_ref and div_clk at 8 ns; only the synchronisers cut.
     - flow_setup, flow_hold
     - yes (flow/constraint.sdc; 1.388 and 0.092 ns)
   * - L14
     - On reference loss only locked was cleared, and the pump drove VCTRL to a rail.
     - medium
     - The watchdog turns the pump off with HOLD on, so VCTRL returns to VMID.
     - the logic bench's reference-loss case
     - yes
   * - L15
     - A third pole four times above the crossover cannot be had with 10 kOhm and the measured
       VCTRL load.
     - low
     - Phase margin of 50 degrees or more and peaking of 1.5 dB or less at every corner at the
       default pump code.
     - model phase_margin_deg and peaking_db
     - yes

Review of every corner and the first drawn core
-----------------------------------------------

Four reviewers read the built design (cells, benches, model, logic and layout) and ran cases of
their own: the model swept over the whole reference range with each corner's measured
parameters, rq_ctrl in Icarus against the model, the drawn core's extraction with parts of its
parasitics removed, and the buffers and varactors alone on the kit's mismatch. A fifth reviewer
then read only the specification, the limits and the revised plan and added T16 to T20. The
limits gained the rows named under "Covered by". "Built" says whether that row's bench or test
exists and runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - T1
     - Swept over 98 to 102 MHz, the bandwidth falls to 0.90 MHz at ff near 98.5 MHz (band 4 locks
       0.25 V below VMID, where Kvco is 50 MHz/V), and with the band that rq_ctrl picks to
       1.31 MHz at tt and ff at 102 MHz. The slices' large-signal C-V centres sit at about
       VMID - 0.1, + 0.1 and + 0.28 V.
     - high
     - Four equal slices on one ladder, centred on the running tank at about VMID - 0.3, - 0.1,
       + 0.1 and + 0.3 V; the model bench sweeps the reference with the band rq_ctrl picks.
     - bandwidth_span_low, bandwidth_span_high, peaking_span
     - yes; the slices peak at VMID - 0.40, - 0.25, + 0.15 and + 0.30 V, the lower two further
       out since each curve's tail runs 0.4 V longer upwards
   * - T2
     - The watchdog reads the parity of a reference toggle once a divided cycle. With the edges
       aligned within 1 ps for 200 us, ref_lost rose 61 times and locked fell 3 times.
     - high
     - A Gray count of reference edges into the divided-clock domain, with a one-period
       datapath-only delay in place of the false path.
     - logic bench, aligned edges for 200 us
     - yes: aligned_edges_200us and watchdog_aligned_and_offset pass (no loss
       flagged in 200 us of edges within 1 ps)
   * - T3
     - Lock is declared on an open loop. With the pump dead, ss at 102 MHz runs 0.086 % off and
       locked rises at 14.04 us, since the drift count is cleared on every violation. A dead
       divider reports cal_fail.
     - high
     - D since TRACK never cleared, with a phase-window bit from the PFD, and a status bit of its
       own for a divided clock that never arrives.
     - logic bench, dead pump and dead divider
     - yes: PHOK in rq_pfd (trips at 1.05, 1.52 and 0.75 ns at tt, ss and ff);
       dead_pump_near_band, dead_pump_100mhz and dead_divider pass
   * - T4
     - model_agreement compares the model with the settling run, whose oscillator and dividers
       are the model's own fitted curves. The model with its pump current scaled by 0.7 still
       scores 17.7 % at ff.
     - high
     - Twin transistor runs from one preset, on time and 100 ps late, side by side for at least
       30 reference cycles; the model runs the same step from the same preset.
     - model_agreement (reworded)
     - yes: twin runs of 30 cycles in benches/twins.py; agree_pct in the
       README's whole run
   * - T5
     - lock_sign reads the tanks' start. Its +248.8 fC at tt exceeds the 127 fC that ten full
       corrections can give, and KLU in place of Sparse moves ss to -147 fC.
     - high
     - The twin runs of T4, with the pump's output current integrated, late run less on-time run,
       over the first ten cycles.
     - lock_sign (reworded), lock_correction
     - yes: the pump's output current through a 0 V source; correction_sign
       and correction_share in the README's whole run
   * - T6
     - The logic bench runs on a typed-in parameter file marked provisional (varactor pole 3 MHz
       against 24 measured, HOLD 60 ns against 15.5), so at 102 MHz it picks another band.
     - medium
     - Parameters written by a model bench run, committed with their generator and the run
       named, at 98, 100 and 102 MHz.
     - logic_bench
     - yes: tests/cases/params_tt.json, written by the model bench at tt on
       f7eeeed; cases at 98, 100 and 102 MHz
   * - T7
     - The extracted core stops oscillating at ss (0.317 to 0.059 V pp between 5 and 28 ns) and
       runs 10.8 % slow at tt. Bank plates, varactor gates, sources and core gates carry 74 to
       300 fF each against 2 to 10 fF estimated, because each RF node's bias resistor and
       capacitors sit rows apart.
     - high
     - Floorplan by RF path, each tank half one column with its bias resistors beside its RF
       nodes; qvco_alone runs at least 30 ns and reads the late swing.
     - drawn_swing, drawn_tune_high
     - yes: the core swings steadily at every corner (0.244 V a side at ss, still under
       drawn_swing's 0.35 V until the amplitude code lands) and reaches 3.429 GHz at ss
   * - T8
     - The layout script holds a channel router, row packers and a strap generator, which cause
       T7 and T9.
     - high
     - One tank-half column drawn with explicit coordinates and placed four times mirrored;
       bias straps drawn by hand.
     - layout/rq_qvco.tcl
     - yes
   * - T9
     - The drawn core is 0.81 deg out of quadrature with nominal devices (schematic 0.115).
       Unpaired bias trunks cross the tank tracks on one side (QP 6.5 fF to VHALF, IP none), and
       N nodes are 20 to 25 fF heavier than P. About 0.15 deg per fF of I/Q imbalance.
     - medium
     - Unpaired nets twinned or shielded away from the tank wiring, equal P and N spans, I/Q
       difference under 2 fF a tank node.
     - drawn_quad
     - yes: I and Q differ by 0.3 fF at most a tank node; 0.034 deg at tt
   * - T10
     - The outputs' quadrature error, 5.5 to 7.6 deg worst of 8, is rq_buf's. Its PMOS mirror
       gives 83 % of 1.63 ps sigma per buffer, and the decision sits on a single-ended
       high-impedance node.
     - high
     - Resistor-loaded CML stages, then complementary inverter chains with weak cross-coupling;
       aim at 1 ps 3 sigma before trim.
     - out_quad_stretch at the corner's lock band
     - no
   * - T11
     - The tank amplitude is not held. It is 0.15 V a side at ss in its lock band, 0.58 at tt and
       0.84 at ff, so the buffers and the divider starve at ss and device_stress has 34 mV left
       at ff.
     - high
     - Amplitude held at every band and corner (see T18).
     - tank_swing, device_stress; the div bench at rq_amp's threshold and at 0.35 V a side
     - yes
   * - T12
     - NB_TAIL reaches 80 tail units a side unfiltered, 1.51 nA/rtHz a side at 1 MHz against
       0.152 from the tails, and the phase-noise estimate treats NB_TAIL and VPTAT as quiet.
     - medium
     - An RC filter of about 0.2 MOhm and 10 pF with a start-up bypass; longer tail units;
       NB_TAIL and VPTAT through measured pushing gains.
     - jitter (reworded), pn_stretch
     - yes: the filter (bypassed while HOLD is high) and l = 1 tail units; the model bench's
       twin runs give both pushing gains and its jitter estimate prints both sources. The
       reworded jitter row's other sources wait for T13
   * - T13
     - The jitter estimate leaves out the dividers, the PFD's flip-flops, the buffers and the
       bias nodes, and extends the QVCO's 1 MHz figure as 1/f^2.
     - medium
     - Every source over 10 kHz to 100 MHz, the edge jitter of each divider stage and buffer, at
       the CMOS outputs, with kicks at 200 steps a cycle.
     - jitter (reworded)
     - yes: pump and PFD, reference buffer, rq_div2, each TSPC stage, the
       QVCO's whole spectrum, the bias nodes and one output buffer; 0.79 ps at
       tt (model bench in the whole run of .ci/run named in the README)
   * - T14
     - qvco_quad reads at 16 to 20 ns, before the buffers' coupling nodes settle at ss, and
       reads band 011 only.
     - medium
     - Read after those nodes settle, in band 011 and in the corner's lock band.
     - quad_error, out_quad_stretch
     - no
   * - T15
     - rq_buf has no enable. With the QVCO off, each buffer draws 0.76 mA and its output level is
       undefined under mismatch.
     - medium
     - An enable that turns the buffer off and holds its output low.
     - a buffer bench case with the QVCO off
     - no
   * - T16
     - Keeping the band whose f(VMID) lies below the target drives lock points up to VHI, 0.17 V
       past the top slice at ff, where Kvco falls to about 65 to 95 MHz/V.
     - high
     - Keep the nearer f(VMID) with four symmetric slices; bank step at most about 3 % at every
       corner; the overlap measured again.
     - bandwidth_span_low, bandwidth_span_high, peaking_span, lock_time
     - yes
   * - T17
     - "No net change of D" has no room for the +-1 of the Gray crossing, so the model never
       locked in 20 us; a level PHOK sampled on clk_ref misses reference-leading errors.
     - high
     - D within +-1, sampled on clk_ref's falling edge, with PHOK latched once a cycle; lol when
       D moves by 2 or PHOK fails in two windows running.
     - logic bench, a case whose offset drifts through zero
     - yes: offset_through_zero and phok_fails_once_and_twice pass
   * - T18
     - A continuous amplitude loop behind the tail filter settles in 5 to 15 us, past the
       sequence and every bench, and a start value large enough for ss takes ff past
       device_stress.
     - high
     - A 4-bit tail-unit code set by rq_ctrl's binary search on a clocked comparator (rq_amp),
       frozen in TRACK; benches preset the code.
     - tank_swing, device_stress, lock_time; the logic bench's amplitude cases; qvco_tune's
       startup_gain
     - yes; the start-up gain at ss stays under 1.45 (signoff/pending, startup_gain)
   * - T19
     - device_stress is read inside the window only, but the pump parks VCTRL near a rail in
       cal_fail, on reference loss and with a dead divider, where the varactor's gate to channel
       reaches about 2.1 V at ff.
     - medium
     - Every state that does not track turns the pump off with HOLD on; qvco_tune prints the
       stress with VCTRL at the pump's rails.
     - device_stress, logic bench
     - partly: every state that does not track rests VCTRL at VMID (dead
       divider and reference loss cases); qvco_tune prints stress_rails_v, 2.075 V
       at ff, over 1.95 V (signoff/pending, review_t19_rails)
   * - T20
     - The twin runs as one deck take 23.5 to 31.5 minutes, past the 25-minute cap, and a
       divider or tank preset spoils the difference.
     - medium
     - Two concurrent processes; the 100 ps made by advancing the reference source; the preset
       frequency error under 0.1 %.
     - CI time, lock_sign, lock_correction, model_agreement
     - yes: two processes, on time and late, beside the settling run; about 17.5
       minutes a corner for the whole loop bench on the loaded CI machine
   * - T21
     - With the kit's cells as laid out, RESET_B's 0.24 to 0.47 ns misses dfrtp_1's minimum and
       the PFD refires.
     - high
     - RESET_B held until a delayed copy of the request ends; benches use the cells as laid out.
     - pfd_pulses
     - yes
