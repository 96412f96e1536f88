# HIMQO

CONFIG := signoff/himqo.toml
CORNER ?= tt

.PHONY: all loop test unit signoff behavioural bench plots clean

all: loop

# Closed loop on transistors at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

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
	python3 scripts/plot_loop.py build/signoff/himqo.sim.loop/spec/loop/tt doc/plots/lock_tt.png

clean:
	rm -rf build
