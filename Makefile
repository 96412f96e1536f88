# HIMQO

CONFIG := signoff/himqo.toml
CORNER ?= tt

.PHONY: all loop blocks logic loop-whole test unit signoff behavioural bench plots clean

all: loop

# The sign-off loop bench at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The blocks bench and the model at one corner
blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# The logic bench, reset test and lint
logic:
	tclsh scripts/logic.tcl

# Whole loop on transistors at one corner, outside CI (over an hour)
loop-whole:
	tclsh scripts/pll.tcl whole $(CORNER) dir=build/pll/whole/$(CORNER)

# Unit tests of the measurement code and the model, then the whole sign-off
test: unit signoff

unit:
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# Behavioural loop for sizing the filter
behavioural:
	tclsh scripts/runbench.tcl loop_behavioural tt

# One block bench: make bench BENCH=osc CORNER=ss
bench:
	tclsh scripts/runbench.tcl $(BENCH) $(CORNER)

# Plots from the last runs
plots:
	python3 scripts/plot_loop.py build/pll/whole/tt doc/plots/lock_tt.png \
	    "HIMQO whole loop on transistors at tt (schematic, make loop-whole)"

clean:
	rm -rf build
