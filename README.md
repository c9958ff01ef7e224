# Rotor-stack

Rotor-stack is an integer-N charge-pump PLL on IHP SG13G2 that gives the PHY of a stacked-memory interface a full-rate clock of 2.5, 3.0, 3.5 or 4.0 GHz from a 125 MHz reference. The oscillator is a three-stage npn13G2 interpolating ring with sixteen bands of switched cap_cmim. A V-to-I converter splits a fixed tail current between each stage's signal pair and its cross-coupled pair, so the swing holds while the delay tunes and K_VCO stays proportional to the frequency in every band. Every analog block is a hand-written ngspice subcircuit on the kit's devices, one block a file under `netlist/`, joined by `netlist/pll.sp`. The control logic is synthesisable SystemVerilog under `rtl/`, and `rotor/model.py` is an edge-by-edge Python model of the loop whose parameters are measured on the transistor blocks at each corner.

```
ref_in -> receiver -> PFD -> pump -> filter -> V-to-I -> ring [vcc] -> buffer [vcc] -> clk_p, clk_n
                       ^                                   |  ^band
                       |                                   v  |
                     fb_clk <- TSPC /5..8 <- CML-to-CMOS <- CML /2 <- CML /2 [vcc]
                       |
                       +-> TSPC /4 -> fb_div4 -> control logic (rtl/rotor_ctrl.sv)
bias (delta-V_BE core on rsil, with start-up) feeds pump, V-to-I, CML tails, tap load and buffer.
```

## 1. Results

The figures below come from a clean-clone run of the landing check (`signoff run signoff/rotor.toml`, SIGNOFF OPEN, 18 of 22 rows met, every other row listed in `signoff/pending`). Block and loop figures are from the schematic with estimated wire loads, and the bandwidth, phase margin, jitter and lock time are from the loop model fed with block parameters measured on the schematic at the same corner. Nothing comes from an extracted layout yet. The loop bench runs the specification's two-run form at every corner: a settling run of 1.2 us with the transistor receivers, detector, pump and filter around a behavioural ring and divider fitted to the transistor ring, and ten reference cycles of the whole transistor loop started at the locked vctrl with a 200 ps phase error.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 1.911 | 1.531 | 2.378 | bench ring |
| range_high (GHz) | at least 4.0 | 5.793 | 4.537 | 7.314 | bench ring |
| band_overlap (%) | at least 20 | 68.1 | 69.4 | 68.9 | bench ring |
| bandwidth_low, bandwidth_high (MHz) | 2 to 5 | 3.28, 4.56 | 3.53, 4.24 | 3.31, 4.33 | bench model |
| phase_margin (deg) | at least 55 | 57.8 | 57.0 | 58.1 | bench model |
| jitter (ps rms) | at most 10 | 5.77 | 6.34 | 5.50 | bench model, estimate |
| lock_time (us) | at most 8 | 7.33 | 7.42 | 7.35 | bench model |
| reference_spur (dBc) | at most -32 | -57.0 | -57.3 | -56.9 | bench pump, nominal |
| static_phase_error (ps), 20 samples | at most 100 | 11.4 to 54.2 | 14.2 to 68.3 | 10.7 to 64.6 | bench pump, mismatch |
| duty_cycle (%), 20 samples | 45 to 55 | 49.0 to 50.9 | 49.2 to 51.0 | 48.9 to 50.8 | bench buffer, mismatch |
| lock_typical, lock_every_corner | 1 | 1 | 1 | 1 | bench loop, two-run form |
| power (mW) | at most 16 | 14.75 | | | bench loop, transistor run |
| power_stretch (mW) | at most 10 | 14.75, missed | | | bench loop, transistor run |
| model_settling (%) | at most 20 | 13.6 | 2.1 | 7.3 | bench loop, model against settling run |
| model_peak (%) | at most 20 | 16.8 | 7.2 | 20.6, missed | bench loop, model against settling run |
| logic_cases, logic_bench, logic_reset | at least 6, 0, 0 | 29, 0, 0 | | | bench logic, Icarus |
| flow rows | | not built | | | OpenROAD flow |

Every mismatch sample of the static phase error is within 68.3 ps since the pump's dump node gained a slow trim path. The V-to-I's bias and reference are filtered far below the loop bandwidth, so the jitter is 5.5 to 6.3 ps and the 8 ps stretch row is met at every corner, and the reference no longer follows vdd, though the vdd-fed shares still push the ring by +0.38 MHz a mV at slow and 4.0 GHz against a budget of 0.1. The loop bench drives the pump table's code for the band its search keeps, as the logic does, and a loss of lock goes back through the preset's wait. The model's trim state is now fitted to the charge of every cycle, and the model's overshoot is 20.6% short of the settling run's at fast, so model_peak stands in `signoff/pending`. The last clean-clone landing check took 123.5 CPU minutes and 19.5 minutes on eight cores, within its budget of 150 and 30. The planted pump fault no longer reaches a model row, because the model bench refuses to fit the faulted pump's ringing trim path, and it stands in `signoff/pending`. The block figures, the model's figures by rate and source, the control logic and the loop runs are given in `doc/datasheet.rst`, and the design failures met on the way in `doc/failures.rst`.

## 2. Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk` here), Python 3.11 with numpy, pytest, matplotlib, cocotb 2.1 and gdstk, Icarus Verilog, Verilator and Yosys with `read_slang`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool and the project does not ship it. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The tests run with:

```
python3 -m pytest -q tests
```

One bench runs at one corner with `make BENCH CORNER=tt`, where BENCH is ring, pump, buffer, cml, tspc, model or loop (`CORNER=slow` or `fast` for the others). `make logic` runs the cocotb bench of the control logic around the model, `make lint` runs Verilator and Yosys on it, `make loop-full CORNER=tt` runs the whole transistor loop for 0.6 us (45 CPU minutes at tt), `make plant-cases` measures the model's block parameters at the three corners for the logic bench, `make pump-table` chooses the pump table from them, `make temperature-hold` runs the model through a temperature ramp, `make pump-hold` repeats the pump's static and spur runs at the highest vctrl of that ramp, `make model-plots` draws the model's plots, `make tables` regenerates the sizing tables, `make layout` draws the ring into `build/gds/ring.gds` (`make layout-plot` redraws its picture), and `make signoff` runs the whole sign-off. `bash .ci/run` is the landing check.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, `pll.sp` joining them |
| `netlist/behavioural/` | behavioural ring and dividers for the two-run form of the loop bench, never in the product loop |
| `bench/` | ngspice decks of the block benches and their post scripts, the model and loop benches, the logic bench, and the table and plot generators |
| `rotor/` | measurement library, netlist reader, loop model and the loop constants |
| `layout/` | gdstk drawing of the ring (`ring.py`) and the generator of its picture |
| `rtl/` | control logic, one module a file, and its lint notes |
| `tables/` | gm/ID and npn13G2 sizing tables, generated by `bench/tables.py` |
| `signoff/` | sign-off configuration, the locked limits and `pending`, the list of what is not met or not built |
| `doc/` | design review, design failures, datasheet and plots |
| `tests/` | tests of the measurements and the model, the cocotb bench of the logic (`tests/logic/`), the planted faults (`tests/faults/`), and their inputs in `tests/cases/` |
