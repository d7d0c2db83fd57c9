# ------------------------------------------------------------------
# Makefile   build, benches and tests of atiwakeclock
# ------------------------------------------------------------------

CONFIG  := signoff/atiwakeclock.toml
CORNER  ?= tt_0v70_25c
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

BLOCK_BENCHES := ring dtc dtc_step mmd pfd cp cp_switch bbpd dac

.PHONY: build test loop loop-full loop-behavioural plots signoff clean $(BLOCK_BENCHES)

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

build: build/cosim/loop_logic.vvp build/cosim/settle_logic.vvp

build/cosim/%.vvp: benches/cosim/%.sv rtl/accumulator.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s $* $^

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------

$(BLOCK_BENCHES):
	$(SIM) $@ --corner $(CORNER)

loop:
	$(SIM) loop --corner $(CORNER) --out build/loop

# Whole transistor loop from the phase step, about an hour of CPU
loop-full:
	ATIWAKE_LOOP=full $(SIM) loop --corner tt_0v70_25c --out build/loop_full

loop-behavioural: build
	$(PYTHON) benches/loop_behavioural.py

# ------------------------------------------------------------------
# Plots from the last bench runs at tt
# ------------------------------------------------------------------

plots:
	$(PYTHON) scripts/plot_ring.py
	$(PYTHON) scripts/plot_lock.py --waves build/loop/spec/loop/tt_0v70_25c/settle/waves.txt \
		--title "Settling run (behavioural ring and MMD), N = 18.4, tt_0v70_25c, schematic"

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
