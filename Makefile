# ==============================================================================
# Makefile                                   Benches, tables, tests and the loop
# ==============================================================================

CONFIG  := signoff/rotor.toml
CORNER  ?= tt
WORST   ?= fast
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

.PHONY: all setup test tables layout layout-plot area power ring-drawn ring pump buffer cml tspc loop loop-full logic lint flow model model-tt plant-cases pump-table temperature-hold pump-hold model-plots deliverables signoff corners crossings plots clean

all: test

# ------------------------------------------------------------------------------
# Set-up and tests
# ------------------------------------------------------------------------------

# pip packages and the project itself into the user's site-packages, Icarus
# where it is missing, then the model's lock at every rate
setup:
	command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	$(PYTHON) -m pip install --user --quiet --disable-pip-version-check -e ".[bench]"
	$(PYTHON) -m rotor

# pytest, then the example bench from a clean install in a fresh folder
test:
	$(PYTHON) -m pytest -q tests
	$(PYTHON) examples/clean_install.py

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) bench/tables.py

# ------------------------------------------------------------------------------
# Drawn ring
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/ring.py

layout-plot: layout
	$(PYTHON) layout/plot_ring.py

# Area of each analog block from its devices, calibrated on the drawn ring
area: layout
	$(PYTHON) bench/area.py

# Top band of the extracted ring at one corner
ring-drawn: layout
	signoff sim signoff/ring.toml ring --corner $(CORNER)

# ------------------------------------------------------------------------------
# Block benches, one corner (make ring CORNER=slow)
# ------------------------------------------------------------------------------

ring pump buffer cml tspc:
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Closed transistor loop at 3.5 GHz
# ------------------------------------------------------------------------------

loop:
	$(SIM) loop --corner $(CORNER)

# Supply power of each block, from the loop bench's transistor run at the
# same corner split by block (make loop first), 2 to 3 CPU minutes
LOOP_RUN ?= build/signoff/rotor.sim.loop/spec/loop/$(CORNER)

power:
	$(PYTHON) bench/power.py $(LOOP_RUN) build/power/$(CORNER)

# Whole transistor loop for 0.6 us, 33 CPU minutes at tt
loop-full:
	$(SIM) loop_full --corner $(CORNER)

# ------------------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------------------

model:
	$(SIM) model --corner $(CORNER) --samples 0

# Model bench at tt alone, the pump fault's command. Its CPU minutes go on a
# line of their own, where the landing check's table finds them.
model-tt:
	$(SIM) model --corner tt --samples 0 --out build/signoff/model_tt_check; status=$$?; \
	  grep -h "^cpu_minutes" build/signoff/model_tt_check/spec/model/tt/command.log; exit $$status

# Measured block parameters of each corner, installed with the package, for
# the logic bench's plant and the example bench, and of the two crossings of
# passives against transistors for the pump table. A corner whose model
# figures fail still leaves its parameters.json, which is copied when the
# file itself is sound.
CROSSINGS := signoff/crossings/rotor.toml
PLANTS    := tt slow fast rc_slow rc_fast

plant-cases:
	for corner in $(PLANTS); do \
	  config=$(CONFIG); case $$corner in rc_*) config=$(CROSSINGS) ;; esac; \
	  signoff sim $$config model --corner $$corner --samples 0 --out build/signoff/model_$$corner; \
	  $(PYTHON) bench/plant_cases.py $$config build/signoff/model_$$corner/spec/model/$$corner/parameters.json \
	    rotor/plants/plant_$$corner.json $$corner || exit 1; \
	done

# Pump code for each band from the plant cases, for rotor/constants.py
pump-table:
	$(PYTHON) bench/pump_table.py $(foreach corner,$(PLANTS),rotor/plants/plant_$(corner).json)

# Band curves of each corner at both temperature ends, then a model run locked
# at 4.0 GHz through a ramp from -40 to 125 C and back, counting the relocks
temperature-hold:
	for corner in tt slow fast; do \
	  for temp in -40 125; do \
	    ROTOR_MODEL_BANDS=1 $(SIM) model --corner $$corner --samples 0 --at temp=$$temp \
	      --out build/signoff/bands_$${corner}_$$temp; \
	  done; \
	  $(PYTHON) bench/temperature_hold.py rotor/plants/plant_$$corner.json \
	    build/signoff/bands_$${corner}_-40/spec/model/$${corner}_temp_-40.0/bands.json \
	    build/signoff/bands_$${corner}_125/spec/model/$${corner}_temp_125.0/bands.json || exit 1; \
	done

# Pump static and spur runs at the highest vctrl of the temperature hold at
# each corner (corner:volts)
HOLD_VCTRL := tt:0.828 slow:0.853 fast:0.776

pump-hold:
	for pair in $(HOLD_VCTRL); do \
	  corner=$${pair%%:*}; level=$${pair##*:}; \
	  $(SIM) pump --corner $$corner --samples 0 --at vhold=$$level --out build/signoff/pump_hold_static_$$corner || exit 1; \
	  $(SIM) pump --corner $$corner --samples 0 --at vstart=$$level --out build/signoff/pump_hold_spur_$$corner || exit 1; \
	done

# Phase noise by source at the worst corner and the lock from power-up at tt
model-plots:
	$(PYTHON) bench/plot_model.py noise rotor/plants/plant_$(WORST).json doc/plots/model_phase_noise_$(WORST).png
	$(PYTHON) bench/plot_model.py lock rotor/plants/plant_tt.json doc/plots/model_lock_tt.png

# PHY mode table and start-up timing from the plant cases and the logic's
# register map
deliverables:
	$(PYTHON) bench/deliverables.py

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

RTL := rtl/rotor_pkg.sv rtl/rotor_sync.sv rtl/rotor_gray_count.sv rtl/rotor_meter.sv \
       rtl/rotor_lock.sv rtl/rotor_watchdog.sv rtl/rotor_regs.sv rtl/rotor_seq.sv \
       rtl/rotor_ctrl.sv

# cocotb cases around the loop model and the reset test, in Icarus
logic:
	$(PYTHON) bench/logic.py

# Yosys prints its warnings as lines that begin with "Warning:", and slang
# counts its own in the build line.
lint:
	verilator --lint-only -Wall --top-module rotor_ctrl rtl/rotor_ctrl.vlt $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang $(RTL) --top rotor_ctrl; synth -top rotor_ctrl; check -assert"
	grep -q 'Build succeeded: 0 errors, 0 warnings' build/lint/yosys.log
	! grep -n '^Warning' build/lint/yosys.log

# Stock ORFS flow on ihp-sg13g2 in build/flow, and its figures
flow:
	$(PYTHON) flow/metrics.py

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------

# Every block bench at the three corners, one after another.
corners:
	for corner in tt slow fast; do \
	  for bench in ring pump buffer cml tspc; do \
	    $(SIM) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Each block's shortest bench once at every crossing of the specification's
# ranges (signoff/crossings/rotor.toml), each into its own folder, and then
# the datasheet's crossing tables. make -j 3 crossings runs three at a time.
# signoff sim also exits 1 on a missed row, so a run stops the target only
# when the table can't read every figure it needs from it.
CROSSING_NAMES   := slow_cold fast_hot rc_slow rc_fast
CROSSING_BENCHES := tspc cml buffer ring model pump
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),crossing-$(bench)-$(crossing)))
CROSSING_SAMPLES := pump buffer
SAMPLES          := 20

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	$(PYTHON) bench/crossings_table.py build/signoff doc/crossings.rst

$(CROSSING_RUNS): layout
	@bench=$(word 2,$(subst -, ,$@)); crossing=$(word 3,$(subst -, ,$@)); \
	samples="--samples 0"; case " $(CROSSING_SAMPLES) " in *" $$bench "*) samples="--samples $(SAMPLES)" ;; esac; \
	echo "signoff sim $(CROSSINGS) $$bench --corner $$crossing $$samples -j 1"; \
	signoff sim $(CROSSINGS) $$bench --corner $$crossing $$samples -j 1 --out build/signoff/crossing_$${bench}_$$crossing; \
	$(PYTHON) bench/crossings_table.py build/signoff --check $$bench $$crossing

plots:
	$(SIM) ring --corner tt
	$(PYTHON) bench/plot_tuning.py build/signoff/rotor.sim.ring/spec/ring/tt
	$(SIM) loop_full --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/rotor.sim.loop_full/spec/loop_full/tt doc/plots/lock_transient_tt.png \
	  "200 ps step, whole transistor loop, drawn ring, tt (loop_full)"

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
