# Plant files

The files named `plant_CORNER.json` hold the measured block parameters of the
loop at each corner (tt, slow, fast, and the crossings of passives against
transistors rc_slow and rc_fast), as bench `model` writes them to
`parameters.json`. They are generated with `make plant-cases`, which runs the
bench at each corner and copies its file through `bench/plant_cases.py`, and
each names that command under `generated_by`. They are installed with the
package, and `rotor.load_plant` reads them by corner. The logic bench, the
example bench, the pump table and the model's plots use them as the
parameters of the plant.
