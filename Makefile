# HIMQO

CONFIG := signoff/himqo.toml
CORNER ?= tt

.PHONY: all loop loop-whole test unit signoff behavioural bench plots clean

all: loop

# The sign-off loop bench at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Whole loop on transistors at tt, outside CI (over an hour)
loop-whole:
	tclsh scripts/loop.tcl tt whole dir=build/loop/whole

# Unit tests of the measurement code, then the whole sign-off
test: unit signoff

unit:
	tclsh tests/run.tcl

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
	python3 scripts/plot_loop.py build/loop/whole doc/plots/lock_tt.png \
	    "HIMQO whole loop on transistors at tt (schematic, make loop-whole)"

clean:
	rm -rf build
