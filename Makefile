# HIMQO

CONFIG := signoff/himqo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Show each bench's progress on the console as it runs, and share one set of
# ngspice slots with the copies of the project that signoff makes for its faults
RUN := sh scripts/progress.sh
export HIMQO_SLOTS := $(CURDIR)/build/slots

.PHONY: all loop tuning blocks logic tables slips loop-neighbour loop-whole ledger quadrature trim duty test unit signoff behavioural bench plots clean layout bank bank-drc
.PHONY: noise noise-check plot-noise speed-probe

all: loop

# The sign-off loop bench at one corner
loop: layout
	$(RUN) signoff sim $(CONFIG) loop --corner $(CORNER)

# The tuning bench's coverage at one corner
tuning: layout
	$(RUN) signoff sim $(CONFIG) tuning --corner $(CORNER)

# The blocks bench and the model at one corner
blocks: layout
	$(RUN) signoff sim $(CONFIG) blocks --corner $(CORNER)

# The logic bench, reset test and lint
logic:
	tclsh scripts/logic.tcl

# Tuning tables of the logic bench on the extracted bank, tt, ss and ff (about 15 minutes, three ngspice)
tables: layout
	pids=""; for corner in tt ss ff; do tclsh scripts/tuning_table.tcl $$corner dir=build/tables/$$corner & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# The logic bench on copies of rtl/ with each planted slip and the logic fault
slips:
	tclsh scripts/logic.tcl slips

# The loop bench started from the search's checked neighbour band with fb early, outside CI
loop-neighbour: layout
	LOOP_START=neighbour $(RUN) signoff sim $(CONFIG) loop --corner $(CORNER)

# Whole loop on transistors at one corner, outside CI (over an hour)
loop-whole:
	tclsh scripts/pll.tcl whole $(CORNER) dir=build/pll/whole/$(CORNER)

# I/Q error under mismatch with the trim search, at tt and ss
quadrature: layout
	$(RUN) signoff sim $(CONFIG) quadrature --corner tt,ss

# Sensitivity, trim range and step, and operating limits at one corner
trim: layout
	$(RUN) signoff sim $(CONFIG) trim --corner $(CORNER)

# Output buffers' duty under mismatch at one corner
duty: layout
	$(RUN) signoff sim $(CONFIG) duty --corner $(CORNER)

# The drawn bank, the unit tests, the bank's own DRC check, then every configuration
test: layout unit bank-drc signoff

unit:
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# Every configuration, the CPU ledger, then each table's rows not met, last so that
# a log's tail names them
signoff: layout
	cat signoff/pending
	status=0; for config in $(CONFIGS); do $(RUN) signoff run $$config || status=1; done; \
	python3 scripts/cpu_ledger.py build/signoff || status=1; \
	for table in build/signoff/*/spec/table.md; do \
	  echo "rows not met in $$table:"; awk -F'|' 'NR > 2 && $$(NF-1) !~ /^ *(met|measured)( |$$)/' $$table; \
	done; exit $$status

# CPU ledger of the last sign-off run, from the benches' logs
ledger:
	python3 scripts/cpu_ledger.py build/signoff

# The speed probe beside a ledger: the last sign-off's search run of band 17 at tt, three
# times alone; run it on an idle machine
speed-probe:
	bash scripts/speed_probe.sh

# Behavioural loop for sizing the filter
behavioural:
	tclsh scripts/runbench.tcl loop_behavioural tt

# One block bench: make bench BENCH=osc CORNER=ss
bench:
	tclsh scripts/runbench.tcl $(BENCH) $(CORNER)

# The drawn bank and its netlist with wire and via resistance
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Run a Magic script with its own lines in a log of build/layout; its progress and
# verdict lines and any error reach the console
magic_logged = log=build/layout/magic_$(basename $(notdir $(1))).log; \
	echo "layout: magic $(1), log in $$log"; \
	$(MAGIC) $(1) > $$log 2>&1; status=$$?; \
	grep -E '^(progress|bank_drc|Error|error)' $$log; \
	if [ $$status -ne 0 ]; then tail -20 $$log; fi; exit $$status

layout:
	@mkdir -p build/layout
	@$(call magic_logged,layout/bank.tcl)
	@$(call magic_logged,scripts/bank_extract.tcl)
	python3 scripts/bank_reduce.py build/layout/bank_rc_full.spice build/layout/bank_rc.spice
	python3 scripts/bank_reduce.py --merge-fingers build/layout/bank_rc_full.spice build/layout/bank_rc_merged.spice

# Sign-off of the drawn bank alone
bank: layout
	$(RUN) signoff run signoff/bank.toml

# Magic's full rules on the bank, with the kit deck's varactor marker judged apart
bank-drc: layout
	@$(call magic_logged,scripts/bank_drc.tcl)

# Plots from the last runs, and of the drawn bank
plots: layout
	python3 scripts/plot_loop.py build/pll/whole/tt doc/plots/lock_tt.png \
	    "HIMQO whole loop on transistors at tt (schematic, make loop-whole)"
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bank.gds doc/plots/bank_layout.png

clean:
	rm -rf build

# The noise bench at one corner, then its cross-check with seeded noise at tt (outside CI, about 30 CPU-minutes)
NOISE_DIR := build/signoff/himqo.sim.noise/spec/noise/tt
noise: layout
	$(RUN) signoff sim $(CONFIG) noise --corner $(CORNER)

noise-check: layout
	$(RUN) signoff sim $(CONFIG) noise --corner tt
	tclsh scripts/noise.tcl check tt dir=$(NOISE_DIR)

# Closed-loop phase noise by source at tt, from the bench's last run at tt
plot-noise:
	python3 scripts/plot_noise.py $(NOISE_DIR)/spectra.json doc/plots/phase_noise_tt.png \
	    "HIMQO phase noise by source at tt, closed loop (model, noise bench)"
