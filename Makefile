# ==============================================================================
# Makefile                                   Benches, tables, tests and the loop
# ==============================================================================

CONFIG  := signoff/rotor.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

.PHONY: all test tables ring pump buffer cml tspc loop loop-full logic lint signoff corners plots clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) bench/tables.py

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

# Whole transistor loop for 0.6 us, 45 CPU minutes at tt
loop-full:
	$(SIM) loop_full --corner $(CORNER)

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

plots:
	$(SIM) ring --corner tt
	$(PYTHON) bench/plot_tuning.py build/signoff/rotor.sim.ring/spec/ring/tt
	$(SIM) loop_full --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/rotor.sim.loop_full/spec/loop_full/tt doc/plots/lock_transient_tt.png \
	  "Lock after a 200 ps step, whole transistor loop, tt, bench loop_full"

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
