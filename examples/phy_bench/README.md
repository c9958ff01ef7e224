# PHY bench of the Rotor-stack control logic

This cocotb testbench runs the control logic `rotor_ctrl` in Icarus Verilog around the loop model of the installed package `rotor`. Each reference cycle, the model takes the logic's band, pump code, preset, hold, modulus and power-down outputs (`Plant.follow`), runs the loop to the end of the cycle, and returns the fb_div4 edges and the detector's in_window, which the testbench drives back into the logic. The block parameters come from the plant file of one corner, measured on the transistor blocks and installed with the package.

## 1. Checks

One test runs for each rate. It resets the logic, clears pd with the rate code in the control register, and waits for lock from power-up. The checks are given in the next table.

| Check | Limit |
|---|---|
| lock asserted after the release of pd | within 8 us (the specification's lock time) |
| lock held | 128 reference cycles after it is asserted |

Each test logs the lock time and the band the logic kept, beside the lock time and band of the package's own model of the sequence (`rotor.lock`), which runs the same search without the RTL. The model's lock time is the later of its lock flag and the settling of its phase, and reads about 1 us later than the RTL's flag (7.27 to 7.42 us against 6.27 to 6.40 us at tt), because the model's sequence waits for two fb_div4 count windows after the release where the logic's meter already runs. At 3.0 GHz and tt the logic keeps band 8 where the model keeps band 7. The two bands' fine counts lie close to the same distance from the target, so the quantised count decides by the ring's starting phase, and both bands hold the rate.

## 2. Running it

The bench needs Python 3.10 or later, Icarus Verilog, and the files of this folder in a folder of their own. The RTL is not installed with the package, so `ROTOR_RTL` must name the `rtl/` folder of a Rotor-stack checkout:

```
python3 -m venv venv
venv/bin/pip install PATH_TO_ROTOR_STACK cocotb==2.1.0
ROTOR_RTL=PATH_TO_ROTOR_STACK/rtl venv/bin/python run.py
```

`run.py` builds the nine RTL files with `iverilog -g2012`, runs `test_lock.py`, and prints the number of tests passed and failed. It exits with 1 when a test fails. `ROTOR_CORNER` picks another plant file (tt by default, or slow, fast, rc_slow and rc_fast).

Note that importing the plant holds BLAS to one thread in the whole process, because OpenBLAS's threads made the plant's small matrix exponentials about a thousand times slower on a loaded machine.

## 3. Package interface

The names used here are the package's public interface.

| Name | Use |
|---|---|
| `rotor.load_plant(corner_or_path)` | block parameters of a corner, or of a plant file written by the model bench |
| `rotor.Plant(parameters)` | edge-by-edge loop: `follow(...)` takes the logic's outputs, `advance(t_end, ref_edges)` returns the fb_div4 rising edges, `in_window` is the detector's window |
| `rotor.lock(plant, rate_ghz, supply_noise, reference_jitter, band)` | model run from power-up at one rate, giving lock, lock time, phase error and jitter |
| `rotor.constants` | the loop constants of the logic, such as `MODULUS` and `T_REF` |

`rotor.lock` takes the supply noise as white noise on vdd and on vcc, uncorrelated (V/sqrt(Hz)), and the reference jitter as the white jitter of each reference edge (s rms). A missing or garbled plant file, a rate other than 2.5, 3.0, 3.5 or 4.0 GHz, a band outside 0 to 15, and a negative noise or jitter are refused with an error that names the file or the argument. Jitter is integrated from 100 kHz to 62.5 MHz and is given at 4.0 GHz only, in the band whose ring and V-to-I noise the model bench measured. The same run for every rate is printed by `python3 -m rotor CORNER`.
