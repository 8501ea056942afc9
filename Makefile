# Titlo: build the netlists, run the main job, run the tests and the sign-off.
#   make         netlists, then the whole circuit at tt (frequency, LO swing, supply current)
#   make test    Python tests, then `signoff run` on every configuration in signoff/
#   make logic   the control register's benches: its Icarus bench (logic_sim), then the stock
#                OpenROAD flow and its timing at slow and fast corners (logic_flow)
#   make gen     retype the generated files (varactor, bank, the benches' noise burst) from their
#                scripts
#   records too long for CI, written down in docs/records.md with their runs:
#   make convergence   the top bench at 10, 5 and 2.5 ps, at tt and ff_hot (design review R-7)
#   make crossings     each block's shortest bench at the crossings of the specification's ranges
#   make sweeps        every band at both tuning ends and full tuning curves, at each corner
#   make montecarlo    the bias trim on 100 mismatch samples at tt, band 8 (R-6)
#   make trimcrossings the production trim at the two crossings farthest from band 8
# Both `make` and `make test` first install what is missing (make deps).

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := titlo_pair titlo_feed titlo_tail titlo_var titlo_bank titlo_buf titlo_det
NETLISTS := $(CELLS:%=build/sch/%.spice)
# LVS netlists of the drawn cells whose schematic marks an estimate lvs_ignore=short (titlo_var's
# n-well resistance): xschem writes them with lvs_ignore set, the estimate's ends joined.
LVS_NETLISTS := build/sch/lvs/titlo_var.spice
CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RECORDS  := records/titlo.records.toml

.PHONY: all deps netlists main test pytest signoff logic gen clean convergence crossings sweeps montecarlo trimcrossings layout

all: deps netlists main

deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy pytest matplotlib klayout
	@for t in xschem ngspice magic signoff iverilog vvp; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -f "$(XSCHEMRC)" || { echo "PDK_ROOT does not hold sky130A's xschemrc"; exit 1; }

netlists: $(NETLISTS) $(LVS_NETLISTS)

# xschem needs $HOME/.xschem; 'set undo_type memory' lets several run at once.
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/sch -N $*.spice $< >build/sch/$*.xschem.log 2>&1 || { cat build/sch/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/sch/lvs/%.spice: cells/%.sch
	@mkdir -p build/sch/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/sch/lvs -N $*.spice $< >build/sch/lvs/$*.xschem.log 2>&1 || { cat build/sch/lvs/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Drawn cells (layout/titlo.tcl, one Magic script): build/layout/CELL.mag, its generated device
# cells, and CELL.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/titlo_pair.mag build/layout/titlo_bank.mag build/layout/titlo_var.mag build/layout/titlo_tail.mag build/layout/titlo_core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/titlo.tcl >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@for c in titlo_pair titlo_bank titlo_var titlo_tail titlo_core; do test -f build/layout/$$c.mag || { cat build/layout/magic.log; echo "no build/layout/$$c.mag"; exit 1; }; done

main: netlists
	signoff sim signoff/titlo.toml top --corner tt

test: deps netlists layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations (a few minutes each, mostly one core) start when the whole
# circuit's run reaches its planted faults (signoff makes build/signoff/titlo/faults then), whose
# three runs leave most cores idle; each one's output is printed whole after it.
BLOCK_CONFIGS := $(filter-out signoff/titlo.toml,$(SIGNOFF_CONFIGS))
signoff: netlists layout
	@mkdir -p build/signoff-logs; rm -rf build/signoff/titlo/faults; rc=0; pids=""; \
	signoff run signoff/titlo.toml & main=$$!; \
	while kill -0 $$main 2>/dev/null && [ ! -d build/signoff/titlo/faults ]; do sleep 5; done; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); ( signoff run $$c >build/signoff-logs/$$n.log 2>&1 ) & pids="$$pids $$!:$$n"; \
	done; \
	wait $$main || rc=1; \
	for p in $$pids; do \
	  wait $${p%%:*} || rc=1; echo "== signoff run of $${p#*:}"; cat build/signoff-logs/$${p#*:}.log; \
	done; exit $$rc

# The control register (rtl/titlo_ctrl.sv): the self-checking bench in Icarus, then the flow
# (benches/logic_flow.sh, about 1.5 minutes). Neither needs the netlists.
logic:
	signoff sim signoff/titlo.toml logic_sim
	signoff sim signoff/titlo.toml logic_flow

gen:
	$(PYTHON) cells/gen/gen_var.py cells/titlo_var.sch
	$(PYTHON) cells/gen/gen_bank.py cells/titlo_bank.sch
	$(PYTHON) benches/gen/noise_burst.py benches/noise_burst.sp

# Records (not run by CI). Each prints its figures; build/signoff/ keeps the runs.
convergence: deps netlists
	signoff sim $(RECORDS) convergence --corner tt
	signoff sim $(RECORDS) convergence --corner ff_hot

# Each corner's whole output (signoff prints a summary) is kept in build/records/sweeps_CORNER.log:
# every signoff sim of a bench empties that bench's folder first.
sweeps: deps netlists
	@mkdir -p build/records
	@for c in tt ss_cold ff_hot; do \
	  signoff sim $(RECORDS) sweeps --corner $$c || exit 1; \
	  cp build/signoff/titlo.records.sim.sweeps/spec/sweeps/$$c/command.log build/records/sweeps_$$c.log; \
	done

# 100 mismatch samples of the bias trim at tt, band 8 (R-6): some 5 core-hours.
montecarlo: deps netlists
	@mkdir -p build/records
	@signoff sim $(RECORDS) biastrim --corner tt --samples 100 >build/records/montecarlo.log 2>&1; rc=$$?; cat build/records/montecarlo.log; exit $$rc

# The production trim (the trim bench) at ss -40 C 1.98 V and ff 85 C 1.62 V, the passives with
# their transistors: the records' rows amp_error_trim_crossings and lo_swing_trim_crossings, about
# 40 core-minutes.
trimcrossings: deps netlists
	@mkdir -p build/records
	@signoff sim $(RECORDS) trim --corner ss_cold_hv,ff_hot_lv >build/records/trimcrossings.log 2>&1; rc=$$?; cat build/records/trimcrossings.log; exit $$rc

# Each block's shortest bench at every crossing corner: one stream a bench (a bench's runs share
# its build folder, so its corners run one after another), the streams side by side.
CROSS_CORNERS := ss_cold_hv ss_hot_lv ff_cold_hv ff_hot_lv tt_rc_high tt_rc_low
CROSS_BENCHES := top var_cv bank_cv buf_swing det_step tail_ladder
crossings: deps netlists
	@mkdir -p build/records
	@for b in $(CROSS_BENCHES); do \
	  ( for c in $(CROSS_CORNERS); do \
	      signoff sim $(RECORDS) $$b --corner $$c 2>&1 | grep -E '^(row|$$b )' || echo "$$b $$c: FAILED TO RUN"; \
	    done > build/records/crossings_$$b.log ) & \
	done; wait; cat build/records/crossings_*.log

clean:
	rm -rf build
