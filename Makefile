# Rhizo-Quad

PYTHON ?= python3
CONFIG := signoff/rhizo_quad.toml
STAND_INS := rq_bias,rq_coil,rq_qvco,rq_buf,rq_div2,rq_divdummy,rq_div16,rq_pfd,rq_cp,rq_lpf,rq_vmon

.PHONY: check deps test signoff pending lock behavioural bench logic flow crossings drawing layout cells amp \
	reset-minimum

# The drawn core's sign-off (DRC, LVS, extraction, its row and its layout fault) on two cores and
# pytest run beside the loop's sign-off, which needs the layout too; their logs print when all
# three are done, and any of them failing fails the check
DRAWN := signoff/rq_qvco.toml
DRAWN_CORES := 2
check: deps layout cells
	@mkdir -p build
	@rm -f build/pytest.status build/drawn.status; \
	( $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	( signoff run $(DRAWN) -j $(DRAWN_CORES) > build/drawn.log 2>&1; echo $$? > build/drawn.status ) & \
	status=0; signoff run $(CONFIG) || status=$$?; \
	wait; \
	echo "--- signoff run $(DRAWN)"; cat build/drawn.log; \
	echo "--- pytest"; cat build/pytest.log; \
	drawn=$$(cat build/drawn.status 2>/dev/null || echo missing); \
	tests=$$(cat build/pytest.status 2>/dev/null || echo missing); \
	echo "--- signoff/pending"; cat signoff/pending; \
	if [ "$$drawn" != 0 ]; then echo "check: signoff run $(DRAWN) exit $$drawn"; exit 1; fi; \
	if [ "$$tests" != 0 ]; then echo "check: pytest exit $$tests"; exit 1; fi; \
	exit $$status

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

test: layout cells
	$(PYTHON) -m pytest -q tests

# every check at every corner; only SIGNOFF PASS is signed off
signoff: layout cells
	@mkdir -p build
	@status=0; signoff run $(DRAWN) -j $(DRAWN_CORES) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# the whole closed loop on transistors at typical with the drawn core's merged extraction, the
# model from its start (parameters from the model bench at typical, on the same extraction), and
# its plot
lock: layout cells
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/lock_model || \
		echo "lock: the model bench left rows unmet or unmeasured; the loop uses the parameters it wrote"
	$(PYTHON) benches/lock.py --folder build/lock --drawn rq_qvco=build/extracted/rq_qvco_merged.spice \
		--model build/lock_model/spec/model/tt/params_tt.json
	$(PYTHON) benches/plot_lock.py build/lock/lock.dat doc/plots/lock_tt.png

# the same loop with every cell as behaviour, outside sign-off
behavioural: cells
	$(PYTHON) benches/lock.py --stand-in $(STAND_INS) --folder build/behavioural --model tests/cases/model_params_tt.json

# one bench at one corner: make bench BENCH=qvco_tune CORNER=tt
BENCH ?= qvco_tune
CORNER ?= tt
bench: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the shortest RESET_B pulse that clears a kit flip-flop as laid out with its clock high, at the
# points of process, supply and temperature where rq_pfd's margin is read, by hand
RESET_POINTS := tt:1.8:27 tt:1.71:-40 ss:1.71:-40 ss:1.71:125 ss:1.89:-40 ff:1.89:-40 ff:1.89:125 ff:1.71:125
reset-minimum: cells
	$(PYTHON) benches/reset_minimum.py $(RESET_POINTS)

# rq_amp alone at every corner over eight mismatch samples: threshold, delay, current, settling
amp: cells
	signoff sim $(CONFIG) amp --corner tt,ss,ff --samples 8 -j 2 --out build/amp

# the logic's cases against the model, and its reset test
logic:
	$(PYTHON) benches/logic.py --folder build/logic/bench

# the logic through OpenROAD from a clean build/flow on two cores, and its routed figures
flow:
	$(PYTHON) benches/flow.py

# the block benches at the corner crossings, by hand and never in CI
CROSSINGS := crossings/rhizo_quad_crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
crossings: cells
	@status=0; \
	signoff sim $(CROSSINGS) qvco_tune pfd pump div vmon --corner $(CROSSING_CORNERS) \
		--samples 0 -j 1 --out build/crossings/blocks || status=$$?; \
	signoff sim $(CROSSINGS) qvco_quad --corner $(CROSSING_CORNERS) \
		--samples 2 -j 1 --out build/crossings/quad || status=$$?; \
	exit $$status

# rq_qvco's drawing from the kit's device generators, in batch Magic: build/layout/rq_qvco.mag
# and .gds (the folder is cleared first, as generated cells are named by a hash), Magic's log in
# build/layout/magic.log with only its rq_qvco: lines shown, and the schematic without its
# estimated wire loads (CWn), which the drawn core is judged against. A DRC error fails it, and so
# does a script error, after which Magic still exits 0 but prints no DRC count. The
# layout fault's build remakes this alone, since its extraction cannot match the schematic.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
drawing:
	rm -rf build/layout
	mkdir -p build/layout
	@status=0; \
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/make_layout.tcl > build/layout/magic.log 2>&1 \
		|| status=$$?; \
	grep '^rq_qvco:' build/layout/magic.log; \
	if [ $$status != 0 ]; then echo "layout: magic exit $$status (build/layout/magic.log)"; exit 1; fi; \
	grep -q '^rq_qvco: Magic DRC errors' build/layout/magic.log || \
		{ echo "layout: the script stopped before the DRC count (build/layout/magic.log)"; exit 1; }
	grep -v '^CW[0-9]* ' spice/rq_qvco.spice > build/layout/rq_qvco_nowires.spice

# the drawing, then Magic's extraction through signoff (build/extracted/rq_qvco.spice), its
# fingers merged into build/extracted/rq_qvco_merged.spice, which the configurations' `extracted`
# names, and the RF nets' capacitance. signoff hands back the merged netlist for a configuration
# with `extracted` set, so Magic's own comes through a copy of the configuration without it. A
# failed extraction or merge fails the make.
layout: drawing
	rm -f build/extracted/rq_qvco.spice build/extracted/rq_qvco_merged.spice
	grep -v '^extracted = ' $(DRAWN) > build/layout/rq_qvco_magic.toml
	signoff extract build/layout/rq_qvco_magic.toml rq_qvco
	$(PYTHON) layout/merge_fingers.py build/extracted/rq_qvco.spice build/extracted/rq_qvco_merged.spice \
		build/layout/rq_qvco_nowires.spice
	$(PYTHON) layout/parasitics.py build/extracted/rq_qvco.spice build/extracted/rq_qvco_merged.spice

# the kit's standard cells that the design uses, each extracted from its layout for capacitance
# (junction areas and wiring) into build/extracted/kit_cells.spice, which every simulation includes
# ahead of the cells so that ngspice keeps these definitions and ignores the kit's plain SPICE
cells:
	$(PYTHON) layout/kit_cells.py
