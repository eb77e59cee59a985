# Durix build and checks

PYTHON ?= python3
SCHEMATICS := $(wildcard xschem/cells/*.sch)
NETLISTS := $(patsubst xschem/cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CORNER ?= tt
OPENVAF ?= openvaf
IVERILOG ?= iverilog
CONTROLLER ?= $(wildcard rtl/*.sv)
VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VERILOG_A))
MODEL_LOGIC := model/durix_model.sv model/sequence.sv $(CONTROLLER)

.PHONY: all netlists model logic test signoff check loop loop-halfstep loop-start150 loop-wire2x loop-wake wire2x oscillator-step oscillator-halfstep model-halfstep standby bias-startup characterise cycles-halfstep ring-noise noise noise-plot flow layout-plot phases phases-halfstep drift crossings divider-halfstep prescaler-halfstep noise-halfstep pfd-halfstep pump-halfstep hold-clamp hold-restart hold-restart-long hold-restart-halfstep clean

all: netlists model logic

netlists: $(NETLISTS)

logic: build/logic/durix_ctrl.vvp

build/logic/durix_ctrl.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/netlist/%.spice: xschem/cells/%.sch $(wildcard xschem/cells/*.sym) $(wildcard xschem/symbols/*.sym) tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# Behavioural model: Verilog-A devices and the logic for d_cosim
model: $(OSDI) build/model/durix_model.vvp

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

build/model/durix_model.vvp: $(MODEL_LOGIC)
	@mkdir -p build/model
	$(IVERILOG) -g2012 -o $@ $(MODEL_LOGIC)

test: netlists model
	$(PYTHON) -m pytest -q tests

# One worker for every run of the spec phase (38 of them), so that every bench starts at once, the loop with
# doubled wire load among them, although it comes last in row order. The benches other than the transistor
# loops run at low priority (signoff/durix.toml) and fill the cores that the loops leave.
SIGNOFF_JOBS ?= 38

signoff: netlists model
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config -j $(SIGNOFF_JOBS)"; signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; done

check: all test signoff

loop: netlists
	signoff sim signoff/durix.toml loop --corner $(CORNER)

# Same loop with the maximum time step halved, to show that its figures have converged
loop-halfstep: netlists
	DURIX_LOOP_STEP=1e-12 signoff sim signoff/durix.toml loop --corner $(CORNER) --at wire=1.5e-16

# Loop started over 150 ps off in phase, settling long enough for the tail of the filter's zero from there
loop-start150: netlists
	DURIX_LOOP_START=165 DURIX_LOOP_SETTLE=360e-9 signoff sim signoff/durix.toml loop --corner $(CORNER) --at wire=1.5e-16 \
		--out build/signoff/loop-start150

# Loop with doubled wire loads at the corners that CI leaves out. It settles for 300 ns, because the tail
# of the filter's zero is slowest at ss, where R and C are 20 % high and the static offset is largest.
WIRE2X_CORNERS ?= ss,ff

loop-wire2x: netlists
	DURIX_LOOP_SETTLE=300e-9 signoff sim signoff/durix.toml loop --corner $(WIRE2X_CORNERS) --at wire=3e-16 \
		--out build/signoff/loop-wire2x

# Oscillator and PFD with doubled wire loads at every corner, one simulation at a time
WIRE2X_OUT := build/signoff/wire2x

# Run both benches even when a row is missed, then fail if either one missed
wire2x: netlists
	@status=0; \
	signoff sim signoff/durix.toml oscillator --corner tt,ss,ff --at wire=3e-16 -j 1 --out $(WIRE2X_OUT)/oscillator || status=1; \
	signoff sim signoff/durix.toml pfd --corner tt,ss,ff --at wire=3e-16 -j 1 --out $(WIRE2X_OUT)/pfd || status=1; \
	exit $$status

# Oscillator frequency at its fastest point with the time step halved, at every corner (not in CI)
oscillator-step: netlists
	signoff sim signoff/durix.toml oscillator_step --corner tt,ss,ff -j 1 --out build/signoff/oscillator-step

# Oscillator bench at half its 2 ps maximum time step, at every corner (not in CI)
oscillator-halfstep: netlists
	DURIX_OSCILLATOR_STEP=1e-12 signoff sim signoff/durix.toml oscillator --corner tt,ss,ff -j 1 --out build/signoff/oscillator-halfstep

# Whole loop from lock through standby and wake, with the controller's release sequence
loop-wake: netlists
	signoff sim signoff/durix.toml loop_wake --corner $(CORNER)

# Model bench with the closed-loop model's maximum time step halved
model-halfstep: netlists model
	DURIX_MODEL_STEP=2e-12 signoff sim signoff/durix.toml model --corner $(CORNER)

# Divider releases at half their maximum time step (the survey keeps 2 ps)
divider-halfstep: netlists
	DURIX_DIVIDER_STEP=1.5e-12 signoff sim signoff/durix.toml divider --corner $(CORNER) --out build/signoff/divider-halfstep

prescaler-halfstep: netlists
	DURIX_PRESCALER_STEP=0.5e-12 signoff sim signoff/durix.toml prescaler --corner $(CORNER) --out build/signoff/prescaler-halfstep

noise-halfstep: netlists
	DURIX_NOISE_STEP=1e-12 signoff sim signoff/durix.toml noise --corner ss --out build/signoff/noise-halfstep

pfd-halfstep: netlists
	DURIX_PFD_STEP=0.75e-12 signoff sim signoff/durix.toml pfd --corner tt,ss,ff -j 1 --out build/signoff/pfd-halfstep

pump-halfstep: netlists
	DURIX_PUMP_STEP=2.5e-12 signoff sim signoff/durix.toml pump --corner tt,ss,ff -j 1 --out build/signoff/pump-halfstep

# Bias settling from a supply ramp against the controller's bias wait (not in CI)
bias-startup: netlists
	signoff sim signoff/durix.toml bias_startup --corner tt,ss,ff -j 1 --out build/signoff/bias-startup

# Longest standby for which relock holds, from the model at every corner (not in CI)
standby: netlists model
	signoff sim signoff/durix.toml standby --corner tt,ss,ff -j 1 --out build/signoff/standby

phases: netlists
	signoff sim signoff/durix.toml phases --corner $(CORNER)

# Same seeds with the maximum time step halved, to show that the spacing figure has converged
phases-halfstep: netlists
	DURIX_PHASES_STEP=1e-12 signoff sim signoff/durix.toml phases --corner $(CORNER)

# Temperature span held by a calibrated band
drift: netlists
	signoff sim signoff/durix.toml drift --corner $(CORNER)

characterise: netlists model
	signoff sim signoff/durix.toml characterise --corner $(CORNER)

# Same characterisation with the transistor cycles' maximum time step halved
cycles-halfstep: netlists model
	DURIX_CYCLES_STEP=1e-12 signoff sim signoff/durix.toml characterise --corner $(CORNER)

ring-noise: netlists
	signoff sim signoff/durix.toml ring_noise --corner $(CORNER)

# Jitter estimate at ss, then its phase noise by source
NOISE_RECORD := build/signoff/durix.sim.noise/spec/noise/ss/phase_noise.csv

noise: netlists
	signoff sim signoff/durix.toml noise --corner ss
	$(MAKE) noise-plot

noise-plot:
	@test -f $(NOISE_RECORD) || { echo "$(NOISE_RECORD) is missing: run make noise"; exit 1; }
	$(PYTHON) tools/plots.py phase_noise $(NOISE_RECORD) doc/plots/phase_noise_ss.png \
		--label "noise bench, ss, 4.0 GHz, schematic (estimate from device noise and simulated sensitivities)"

# Controller through ORFS on asap7, into build/flow
flow:
	sh flow/run.sh

# Picture of the routed controller, from the flow's GDS
layout-plot:
	$${PYTHON_EXE:-python3} tools/layout_plot.py

# Crossings of the corners: ss cold (A), ff hot at low supply (B), ss with low R and C (C),
# ff with high R and C (D). Each --at takes one name, because a comma in it starts a sweep.
CROSSING_A := --corner ss --at temp=-40
CROSSING_B := --corner ff --at temp=125 --at vdd=0.665
CROSSING_C := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_D := --corner ff --at rscale=1.2 --at cscale=1.2
CROSSINGS ?= A B C D
CROSSING_BENCHES ?= pump pfd prescaler oscillator model
CROSSING_CORES ?= 2
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing-$(crossing)-$(bench)))

crossings: netlists model
	$(MAKE) -k -j $(CROSSING_CORES) $(CROSSING_RUNS)

crossing-%:
	@mkdir -p build/signoff/crossings
	signoff sim signoff/durix.toml $(word 2,$(subst -, ,$*)) $(CROSSING_$(word 1,$(subst -, ,$*))) -j 1 \
		--out build/signoff/crossings/$* > build/signoff/crossings/$*.log 2>&1 || \
		{ echo "crossing $*: failed, see build/signoff/crossings/$*.log"; exit 1; }
	@echo "crossing $*: done"; tail -n 3 build/signoff/crossings/$*.log

# HOLD clamp settling at slow and cold, and at ss
hold-restart: netlists
	signoff sim signoff/durix.toml hold_restart --corner tt,ss,ff -j 1 --out build/signoff/hold-restart

# First search window at half the 3 ps step, to show that the count has converged
hold-restart-halfstep: netlists
	DURIX_HOLD_RESTART_STEP=1.5e-12 signoff sim signoff/durix.toml hold_restart --corner $(CORNER) \
		--out build/signoff/hold-restart-halfstep

# First two search windows at 2 ps from each rail, about an hour of CPU a corner
hold-restart-long: netlists
	DURIX_HOLD_RESTART_STEP=2e-12 DURIX_HOLD_RESTART_WINDOWS=2 signoff sim signoff/durix.toml hold_restart \
		--corner tt,ss,ff -j 1 --out build/signoff/hold-restart-long

hold-clamp: netlists
	$(MAKE) -k -j $(CROSSING_CORES) crossing-A-hold_clamp crossing-ss-hold_clamp

CROSSING_ss := --corner ss

clean:
	rm -rf build
