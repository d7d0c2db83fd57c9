# ------------------------------------------------------------------
# Makefile   build, benches and tests of atiwakeclock
# ------------------------------------------------------------------

CONFIG  := signoff/atiwakeclock.toml
CORNER  ?= tt_0v70_25c
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

BLOCK_BENCHES := ring dtc dtc_step mmd pfd cp cp_switch cp_code0 cp_start bias bbpd bbpd_lock bbpd_near dac model
CORNERS       := tt_0v70_25c ss_0v665_125c ff_0v735_m40c

comma := ,
space := $(subst ,, )

.PHONY: build test loop loop-full loop-behavioural model-params model-crossings wake-state plots signoff clean \
        $(BLOCK_BENCHES)

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

RTL   := $(sort $(wildcard rtl/*.sv))
MODEL := $(addprefix model/,model_params.sv bias.sv ring.sv mmd.sv dtc.sv pfd.sv cp.sv lpf.sv bbpd.sv dac.sv \
           atiwakeclock_model.sv)

build: build/cosim/loop_logic.vvp build/cosim/settle_logic.vvp build/rtl/atiwakeclock_logic.vvp \
       build/model/atiwakeclock_model.vvp

build/cosim/%.vvp: benches/cosim/%.sv rtl/accumulator.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s $* $^

build/rtl/atiwakeclock_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s atiwakeclock_logic $^

build/model/atiwakeclock_model.vvp: $(MODEL) $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s atiwakeclock_model $^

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

# Parameter step of the model bench at each corner, kept as model/params.
# The rows bandwidth_ss_cold (-40 C) and relock_ss_cold with
# relock_phase_ss_cold (-40 C at 0.70 and 0.735 V) add three runs at each
# corner, whose files are not kept.
# signoff reports the model rows as not measured in this step, so its exit
# status is not used. A corner whose bench failed leaves no params.txt, and
# the copy then stops the target.
model-params:
	mkdir -p model/params
	for corner in $(CORNERS); do \
		ATIWAKE_MODEL=params $(SIM) model --corner $$corner --out build/model_params/$$corner; \
		cp build/model_params/$$corner/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done

# Model bench at every crossing of process, supply and temperature, each
# corner with its own passives: 27 runs of 1,600 to 1,900 s of CPU, two at a
# time with four model workers each. The log keeps every run's figures.
model-crossings:
	mkdir -p build
	$(SIM) model --corner $(subst $(space),$(comma),$(CORNERS)) --at vdd=0.665,0.7,0.735 --at temp=-40,25,125 \
		-j 2 --out build/model_crossings > build/model_crossings.log 2>&1; status=$$?; \
		grep '^row\|^model ' build/model_crossings.log; exit $$status

# Wake bench at each corner side by side, its start state kept as
# model/params/wake_CORNER.txt for the model's relock. A run whose
# state_current figure is 0 still writes its state file, so the exit
# status of signoff is not used. A run with a failure writes none, and the copy
# then stops the target.
wake-state:
	mkdir -p model/params build/wake_state
	for corner in $(CORNERS); do \
		$(SIM) wake --corner $$corner --out build/wake_state/$$corner > build/wake_state/$$corner.log 2>&1 & \
	done; wait
	for corner in $(CORNERS); do \
		cp build/wake_state/$$corner/spec/wake/$$corner/wake_$$corner.txt model/params/wake_$$corner.txt || exit 1; \
	done

# ------------------------------------------------------------------
# Plots from the last bench runs at tt
# ------------------------------------------------------------------

plots:
	$(PYTHON) scripts/plot_ring.py
	$(PYTHON) scripts/plot_lock.py --waves build/loop/spec/loop/tt_0v70_25c/settle/waves.txt \
		--title "Settling run (behavioural ring and MMD), N = 18.4, tt_0v70_25c, schematic"
	$(PYTHON) scripts/plot_wake.py --traces build/wake_state/tt_0v70_25c/spec/wake/tt_0v70_25c/wake_traces.txt

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
