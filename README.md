# Rotor-stack

Rotor-stack is an integer-N charge-pump PLL on IHP SG13G2 that gives the PHY of a stacked-memory interface a full-rate clock of 2.5, 3.0, 3.5 or 4.0 GHz from a 125 MHz reference. The oscillator is a three-stage npn13G2 interpolating ring with sixteen bands of switched cap_cmim. A V-to-I converter splits a fixed tail current between each stage's signal pair and its cross-coupled pair, so the swing holds while the delay tunes and K_VCO stays proportional to the frequency in every band. Every analog block is a hand-written ngspice subcircuit on the kit's devices, one block a file under `netlist/`, joined by `netlist/pll.sp`. The control logic is synthesisable SystemVerilog under `rtl/`, and `rotor/model.py` is an edge-by-edge Python model of the loop whose parameters are measured on the transistor blocks at each corner.

```
ref_in -> receiver -> PFD -> pump -> filter -> V-to-I -> ring [vcc] -> buffer [vcc] -> clk_p, clk_n
                       ^                                   |  ^band
                       |                                   v  |
                     fb_clk <- TSPC /5..8 <- CML-to-CMOS <- CML /2 <- CML /2 [vcc]
                       |
                       +-> TSPC /4 -> fb_div4 -> control logic (rtl/rotor_ctrl.sv)
bias (beta multiplier with start-up) feeds pump, V-to-I, CML tails, tap load and buffer.
```

## 1. Results

Every figure below is from the schematic with estimated wire loads, taken from the landing check's `signoff run signoff/rotor.toml` (SIGNOFF OPEN, 7 of 22 rows met, every other row listed in `signoff/pending`). Nothing comes from the loop model or from an extracted layout yet, because neither is built. The loop bench runs the specification's two-run form at every corner, because the whole transistor loop did not finish 0.6 us within 40 minutes at tt. The settling run puts the transistor receiver, detector, pump, filter and bias around a behavioural ring and dividers fitted to the transistor ring at that corner. The transistor run is the whole loop on transistors for ten reference cycles, started at the searched band and vctrl with a 200 ps phase error.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 1.862 | 1.598 | 2.221 | bench ring |
| range_high (GHz) | at least 4.0 | 5.608 | 4.565 | 7.006 | bench ring |
| band_overlap (%) | at least 20 | 68.3 | 63.4 | 73.8 | bench ring |
| reference_spur (dBc) | at most -32 | -49.1 | -50.6 | -48.5 | bench pump, nominal |
| static_phase_error (ps), nominal | at most 100 | 19.8 | 57.9 | 38.3 | bench pump |
| static_phase_error (ps), 20 samples | at most 100 | 10.3 to 100.7, **missed** | 25.0 to 156.4, **missed** | 12.2 to 137.3, **missed** | bench pump, mismatch |
| duty_cycle (%), 20 samples | 45 to 55 | 49.2 to 51.1 | 49.3 to 50.9 | 49.2 to 51.0 | bench buffer, mismatch |
| lock_typical | 1 | 1 | | | bench loop, two-run form (bench loop_full, whole transistor loop: 1) |
| lock_every_corner | 1 | 1 | 1 | **0** | bench loop, two-run form |
| power (mW) | at most 16 | 12.88 | | | bench loop, transistor run |
| power_stretch (mW) | at most 10 | 12.88, missed | | | bench loop, transistor run |
| bandwidth, phase margin, jitter, lock time | | not built | | | loop model |
| model_settling, model_peak | within 20% | not built | | | loop model |
| logic and flow rows | | not built | | | control logic |

The whole transistor loop was also run once at tt for 0.6 us outside CI (bench `loop_full`, schematic, 45 CPU minutes). It locks from the 200 ps error with every fb edge of the last 32 reference cycles within 14.8 ps and no slip, settles to within 20 ps of its final error of +6.5 ps in 93.3 ns with 19.5 ps of overshoot, and draws 12.88 mW. The lock transient plot is from that run.

In the two-run form at tt the loop locks on band 5 with vctrl at 0.557 V. The settling run settles to within 20 ps of its final error in 91.6 ns with 18.7 ps of overshoot, and the transistor run takes the 200 ps error to -32.6 ps in ten cycles with vctrl moving the right way. At slow the loop locks on band 2 and the transistor run draws 13.6 mW. At fast the settling run ends with fb 52.7 ps ahead of the reference, outside the 50 ps lock window, and the ten-cycle transistor run corrects the wrong way (vctrl rises 62 mV while fb leads), so the row lock_every_corner is missed there. The block figures, the crossings and the loop runs are given in `doc/datasheet.rst`, and the design failures met on the way in `doc/failures.rst`.

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## 2. Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk` here), Python 3.11 with numpy, pytest, matplotlib and cocotb 2.1, Icarus Verilog, Verilator and Yosys with `read_slang`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool and the project does not ship it. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The tests run with:

```
python3 -m pytest -q tests
```

One bench runs at one corner with `make BENCH CORNER=tt`, where BENCH is ring, pump, buffer, cml, tspc, model or loop (`CORNER=slow` or `fast` for the others). `make logic` runs the cocotb bench of the control logic around the model, `make lint` runs Verilator and Yosys on it, `make loop-full CORNER=tt` runs the whole transistor loop for 0.6 us (45 CPU minutes at tt), `make plant-cases` measures the model's block parameters at the three corners for the logic bench, `make pump-table` chooses the pump table from them, `make temperature-hold` runs the model through a temperature ramp, `make model-plots` draws the model's plots, `make tables` regenerates the sizing tables and `make signoff` runs the whole sign-off. `bash .ci/run` is the landing check.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, `pll.sp` joining them |
| `netlist/behavioural/` | behavioural ring and dividers for the two-run form of the loop bench, never in the product loop |
| `bench/` | ngspice decks of the block benches and their post scripts, the model and loop benches, the logic bench, and the table and plot generators |
| `rotor/` | measurement library, netlist reader, loop model and the loop constants |
| `rtl/` | control logic, one module a file, and its lint notes |
| `tables/` | gm/ID and npn13G2 sizing tables, generated by `bench/tables.py` |
| `signoff/` | sign-off configuration, the locked limits and `pending`, the list of what is not met or not built |
| `doc/` | design review, design failures, datasheet and plots |
| `tests/` | tests of the measurements and the model, the cocotb bench of the logic (`tests/logic/`), the planted faults (`tests/faults/`), and their inputs in `tests/cases/` |
