# Rotor-stack

Rotor-stack is an integer-N charge-pump PLL on IHP SG13G2 that gives the PHY of a stacked-memory interface a full-rate clock of 2.5, 3.0, 3.5 or 4.0 GHz from a 125 MHz reference. The oscillator is a three-stage npn13G2 interpolating ring with sixteen bands of switched cap_cmim. A V-to-I converter splits a fixed tail current between each stage's signal pair and its cross-coupled pair, so the swing holds while the delay tunes and K_VCO stays proportional to the frequency in every band. Every analog block is a hand-written ngspice subcircuit on the kit's devices, one block a file under `netlist/`, joined by `netlist/pll.sp`. The control logic is synthesisable SystemVerilog under `rtl/`, and the Python package `rotor` holds an edge-by-edge model of the loop (block parameters, plant, linear loop, noise and sequencer, one file each) whose parameters are measured on the transistor blocks at each corner. The PHY team installs it with pip and drives it from its own cocotb benches (`examples/phy_bench/`).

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

The ring is drawn (`layout/ring.py`), and every bench of the models configuration simulates its C-only extraction; the other blocks are schematics. The ring rows below come from the extracted ring, the model rows from the loop model fed with block parameters measured on the extracted ring and the other schematics at the same corner, and the loop rows from the loop bench around the extracted ring. The figures come from `signoff sim` runs of this tree at each corner (bench named in the last column), which a clean-clone landing check repeats. The loop bench runs the specification's two-run form at every corner: a settling run of 1.2 us with the transistor receivers, detector, pump and filter around a behavioural ring and divider fitted to the extracted ring, and ten reference cycles of the whole transistor loop started at the locked vctrl with a 200 ps phase error.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 1.833 | 1.478 | 2.263 | bench ring, extracted |
| range_high, range_high_drawn (GHz) | at least 4.0 | 5.584 | 4.447 | 6.930 | bench ring, extracted |
| band_overlap (%) | at least 20 | 62.0 | 63.6 | 62.8 | bench ring, extracted |
| bandwidth_low, bandwidth_high (MHz) | 2 to 5 | 3.60, 4.41 | 3.47, 4.20 | 3.19, 4.30 | bench model, extracted ring |
| phase_margin (deg) | at least 55 | 57.9 | 57.1 | 57.3 | bench model, extracted ring |
| jitter (ps rms) | at most 10 | 5.50 | 6.08 | 5.26 | bench model, extracted ring, estimate |
| lock_time (us) | at most 8 | 7.42 | 7.48 | 7.33 | bench model, extracted ring, with the V-to-I's start-up |
| startup_offset (mV), the design's own row | at most 2 | 0.66 | 0.50 | 0.96 | bench model, start-up run, schematic |
| reference_spur (dBc) | at most -32 | -57.2 | -57.8 | -57.1 | bench pump, nominal, extracted ring in the gain run |
| static_phase_error (ps), 20 samples | at most 100 | 11.4 to 54.5 | 14.2 to 68.3 | 10.7 to 64.6 | bench pump, mismatch |
| duty_cycle (%), 20 samples | 45 to 55 | 49.0 to 50.9 | 49.2 to 51.0 | 48.9 to 50.8 | bench buffer, mismatch, schematic |
| lock_typical, lock_every_corner | 1 | 1 | 1 | 1 | bench loop, two-run form, extracted ring |
| power (mW) | at most 16 | 14.71 | | | bench loop, transistor run, extracted ring |
| power_stretch (mW) | at most 10 | 14.71, missed | | | bench loop, transistor run, extracted ring |
| model_settling (%) | at most 20 | 8.9 | 7.8 | 11.4 | bench loop, model against settling run, extracted ring |
| model_peak (%) | at most 20 | 15.0 | 7.5 | 22.8, missed | bench loop, model against settling run, extracted ring |
| logic_cases, logic_bench, logic_reset | at least 6, 0, 0 | 31, 0, 0 | | | bench logic, Icarus, extracted ring's plant |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns, at least 0 ns | 0, 0.2535, 0.1065 | | | bench flow, stock OpenROAD flow, routed with extracted parasitics |

The drawn ring is 158.5 by 62.5 um (9906 um2), passes the kit's DRC with no error and matches its schematic in LVS, and carries about 39 fF of wiring a node, for which its fixed capacitor went from 55 to 32 fF; its own configuration `signoff/ring.toml` signs it off with SIGNOFF PASS. The pump table was chosen again from the extracted ring's block parameters at the three corners and at both crossings of passives against transistors, where the model rows now hold too. The pump's trim state is a kernel of one value a reference cycle, measured at every pump, so the planted pump fault is caught again. The control logic goes through the kit's stock OpenROAD flow with no routing or antenna violation and positive slack at both corners (1493 cells, 25032 um2 at 70% utilization), with its fb_div4 domain released by a reset synchroniser of its own, and it keeps a locked band through a power-down at an unchanged rate, so the power-down case locks again in the same band. model_peak is missed at fast by 2.8 points and stands in `signoff/pending`. Every row of the specification holds at the four crossings of every block in the runs of this tree, but for the pump bench at slow and -40 C, which solves 19 of its 20 mismatch samples there and stands in `signoff/pending`, so `doc/crossings.rst` is still the table generated before the V-to-I's present reference. The estimated area is 0.256 mm2 (drawn ring, estimates of the other analog blocks from their devices, and the logic's die) against the architecture's 0.07 mm2, and the estimated power by block adds up to the loop bench's power at tt (datasheet, sections 9 and 10). The vdd-fed shares of the V-to-I push the ring by +0.40 MHz a mV at slow and 4.0 GHz against a budget of 0.1. The V-to-I's reference is 73 uA into 7.8 kohm behind a start-up bypass that opens 0.62 to 1.22 us after the release of pd, so vref_f is within 1 mV of its operating point when the band search starts at 1.536 us, and the model's lock from power-up carries that start-up as measured at each corner (design notes, section 44). The block figures, the model's figures by rate and source, the control logic and the loop runs are given in `doc/datasheet.rst` (section 18 for the drawn ring), and the design failures met on the way in `doc/failures.rst`.

## 2. Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk` here), Python 3.11 with numpy, scipy, threadpoolctl, pytest, matplotlib, cocotb 2.1 and gdstk, Icarus Verilog, Verilator and Yosys with `read_slang`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool and the project does not ship it. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Where ngspice, the PDK, Verilator, Yosys and `signoff` are in place, two commands in the repository's root do the rest of the set-up on a fresh machine:

```
make setup
make test
```

`make setup` installs Icarus Verilog with apt where it is missing and the pip packages with the project itself (`pip install --user -e ".[bench]"`, so the installed package is this tree), then runs the main job, the loop model's lock from power-up at 2.5, 3.0, 3.5 and 4.0 GHz at tt (`python3 -m rotor`). `make test` runs pytest and then the example cocotb bench of `examples/phy_bench/` from a clean install, in a fresh temporary folder with a venv of its own (`examples/clean_install.py`). The example step adds 25 to 28 CPU seconds and about 26 s of wall time with an empty pip cache, about half of it for the venv and pip's download and install of numpy, scipy and cocotb (clean clone with an empty HOME). The landing check runs the same `make test`.

The loop model is the Python package `rotor` (`pyproject.toml`), which installs the plant files of every corner with it (`rotor/plants/`). A PHY team installs it with `pip install` on this repository and drives it from its own cocotb benches as `examples/phy_bench/README.md` describes.

One bench runs at one corner with `make BENCH CORNER=tt`, where BENCH is ring, pump, buffer, cml, tspc, model or loop (`CORNER=slow` or `fast` for the others). `make logic` runs the cocotb bench of the control logic around the model, `make lint` runs Verilator and Yosys on it, `make loop-full CORNER=tt` runs the whole transistor loop for 0.6 us (33 CPU minutes at tt), `make plant-cases` measures the model's block parameters at the three corners and both crossings into the package's plant files, `make pump-table` chooses the pump table from them, `make temperature-hold` runs the model through a temperature ramp, `make pump-hold` repeats the pump's static and spur runs at the highest vctrl of that ramp, `make crossings` runs every block bench once at the four crossings (slow and -40 C, fast, 125 C and low supplies, rc_slow, rc_fast) and writes `doc/crossings.rst` (116.6 CPU minutes), `make model-plots` draws the model's plots, `make tables` regenerates the sizing tables, `make flow` takes the control logic through the stock OpenROAD flow into `build/flow` (4.8 CPU minutes), `make deliverables` writes the PHY mode table and start-up timing (`doc/phy_modes.rst`) from the plant files and the logic's registers, `make layout` draws the ring into `build/gds/ring.gds` (`make layout-plot` redraws its picture), `make area` estimates the area of each analog block from its devices, calibrated on the drawn ring, `make power CORNER=tt` splits the loop bench's transistor run by block (after `make loop`, 2 to 3 CPU minutes), and `make signoff` runs the whole sign-off. `bash .ci/run` is the landing check.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, `pll.sp` joining them |
| `netlist/behavioural/` | behavioural ring and dividers for the two-run form of the loop bench, never in the product loop |
| `bench/` | ngspice decks of the block benches and their post scripts, the model and loop benches, the logic bench, and the table and plot generators |
| `rotor/` | measurement library, netlist reader, the packaged loop model (block parameters, plant, linear loop, noise, sequencer and the user's run) with the plant files of every corner in `rotor/plants/`, the loop constants and the reader of the logic's package and registers |
| `examples/` | the PHY team's cocotb bench around the installed model (`phy_bench/`) and its clean-install run |
| `flow/` | stock OpenROAD flow of the control logic: configuration, SDC and the reader of its reports |
| `layout/` | gdstk drawing of the ring (`ring.py`) and the generator of its picture |
| `rtl/` | control logic, one module a file, and its lint notes |
| `tables/` | gm/ID and npn13G2 sizing tables, generated by `bench/tables.py` |
| `signoff/` | sign-off configuration, the locked limits and `pending`, the list of what is not met or not built |
| `doc/` | design review, design failures, datasheet, PHY modes and start-up timing (generated) and plots |
| `tests/` | tests of the measurements and the model, the cocotb bench of the logic (`tests/logic/`), the planted faults (`tests/faults/`), and their inputs in `tests/cases/` |
