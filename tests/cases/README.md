# Test cases

## 1. Measurement library

The `measure_*` files feed the reader tests of `rotor/measure.py`.

`measure_wrdata_rc.txt` and `measure_wrdata_rc_named.txt` are genuine ngspice
output. They were written by ngspice-45 from `measure_wrdata_rc.sp`, a 1 kohm,
1 pF RC driven by a 1 V step at 1 ns, with

    cd tests/cases && ngspice -b measure_wrdata_rc.sp

The first holds `v(in)` and `v(out)` in the default layout, with the time column
repeated before each vector. The second was written with `wr_singlescale` and
`wr_vecnames` set, so it has one time column and a header line.

The other files were written by hand and must all be rejected by the reader.

| file | content |
|---|---|
| `measure_paired.txt` | six good rows of two vectors, the reference for the damaged copies |
| `measure_empty.txt` | an empty file |
| `measure_truncated.txt` | the last row cut short, as left by an aborted run |
| `measure_nonnumeric.txt` | one field with a stray letter (`3.0000000q-01`) |
| `measure_nan.txt` | one field reading `nan` |
| `measure_one_row.txt` | a single data row |
| `measure_log.txt` | an ngspice log in place of data |

The files named post_* are hand-written netlists and wrdata files for the tests of the bench post scripts in tests/test_posts.py.

`post_cpu_stat.txt` is the `/proc/PID/stat` line of an ngspice-45 process,
copied by a deck's `shell` line, with its user, system and child times set by
hand to 31874, 152, 4000 and 900 clock ticks. The other `post_cpu_stat_*`
files are damaged copies (another process, cut short, written twice, empty,
a letter in the user time) that the reader must reject. The pump post reads
them through the same reader.

The folders `cpu_run` and `cpu_garbled` are small copies of a sign-off run
folder, with run logs that print `cpu_seconds` or `cpu_minutes` as the deck
and command benches do (one log with no figure, one with a word for a
number), for the table of CPU minutes by bench.

## 2. Loop model

The measured block parameters of each corner are installed with the package
under `rotor/plants/`, where `rotor/plants/README.md` describes them.

`model_synthetic.json` was written by hand for `tests/test_model.py`. Its
band curves are straight lines 6.6% apart, its pump gives 3.75 uA a code step
on both sides with no static error, and its filter is exactly 10 kohm, 35 pF
and 1.75 pF, so the tests can compare the model with closed forms. Its
V-to-I has settled at the release of pd, so its start-up offset is zero.
`model_garbled.json` is the same kind of file cut off after its first lines,
and must be refused.

## 3. Loop bench

The `loop_*` files were written by hand for `tests/test_loop.py`. `loop_run.txt`
and its `_drive` companion are a short two-run record with a known answer, and
the `_garbled`, `_short` and `_no_drive` copies are damaged versions that the
loop bench must reject. `loop_clock_edges.sp` is an ngspice deck that checks the
shape of the behavioural clock edges.

## 4. Control logic

The `logic_pkg_*.sv` files are hand-written package fragments for the reader of
`tests/test_logic_constants.py`: a small good package, and cut, empty and
garbled copies that must be rejected.

## 5. Netlist reader

`netlist_garbled.sp` holds an instance line that lost its cell name, which
`rotor/netlist.py` must reject. The reader's other cases are the `post_cml_*`
and `post_tspc_*` netlists.

## 6. Ring end runs

`post_ring_ends.txt` is the band list that the ring testbench writes for its
runs at vctrl of 0 V and vdd, one band for each rate. The copies with `_short`,
`_garbled` and `_headless` lack a rate, hold a fractional band and lack the
header line, and must be rejected.

`post_ring_bias.txt` holds the pump bias current and the filter resistor that
the ring testbench reads at its operating point. The copies with `_nan` and
`_short` must be rejected.

## 7. Divider chain rates

`post_cml_rates.txt` lists the four input rates of the divider chain, the
first and last measured on the ring in the same deck. The copies with
`_short`, `_garbled`, `_order` and `_fixed` lack a rate, hold a stray letter,
put the ring's bottom above 2.5 GHz and change a fixed rate, and must be
rejected.

## 8. ngspice runner

`ngspice_stand_in.py` takes the place of ngspice in the tests of
`rotor/ngspice.py`. It reads the deck named last on its command line and obeys
its comment lines of the form `* stand-in ACTION ARGUMENT`:

| action | effect |
|---|---|
| `write NAME` | writes a two-row data file NAME |
| `say TEXT` | prints TEXT to the log |
| `sleep SECONDS` | waits without using CPU |
| `spin SECONDS` | uses CPU until its process time reaches SECONDS |
| `exit CODE` | exits with CODE after the other actions |

Each run leaves its start and end times in `DECK.times`, from which the tests
read how many runs were going at once.

`loop_bias_op.txt` is the ib_pump line that the loop bench's operating point of
the bias prints, 18.66 uA at tt. The copies with `_reversed`, `_garbled` and
`_no_current` hold the current with its sign swapped, a stray letter and no
current line, and must be rejected.

## 9. Flow reports

The files under `flow/` were written by hand in the layout of the stock flow's
reports and feed `tests/test_flow_metrics.py`. The set in `flow/known` gives a
known answer, listed in the next table. Each file in `flow/garbled` spoils one
field of its namesake and must be rejected.

| file | content | figure read |
|---|---|---|
| `rotor_slack.rpt` | setup and hold slack at slow and fast | 0.3 ns at slow (hold), 0.2 ns at fast (setup) |
| `6_finish.rpt` | total power of each corner | 1.5 mW at slow, 3.0 mW at fast |
| `5_2_route.json` | 3 routing DRC errors, 2 antenna nets | 5 violations |
| `6_report.json` | cells, cell area and core area | 1200, 20000.5 um2, 50000.25 um2 |

The garbled copies hold a slack with a letter O for a zero, a power field of
dashes, a file cut off in the middle, and a cell count of N/A.

## 10. Area estimate

The netlists under `area/` were written by hand for `tests/test_area.py`.
`known.sp` holds one device of each kind, with a sum of 223 um2 worked by hand
for an npn13G2 of 50 um2 and an inverter cell of 5 um2. `top.sp` holds one
block of each kind under a `pll` top. The other files hold one device that
the reader must refuse: a kit cell with no size, a MOS without its drain area,
a plain resistor, a garbled value and m= on a subcircuit.

## 11. Block power

The files under `power/` were written by hand for `tests/test_power.py`.
`power.txt` holds 40 ns of supply currents in the layout of ngspice's wrdata
with `wr_vecnames`: 1 mA drawn from vdd throughout and 2 mA from vcc in the
first half of every 8 ns, so 1.2 and 1.5 mW. `power_short.txt` stops at 20 ns.
`pll.sp` and `cells.sp` are a top level of two blocks whose supply pins are
split, and `pll_swapped.sp` gives one block vcc on its vdd pin, which must be
refused. `command.log` carries the loop figures that the run reads, and
`command_no_power.log` lacks the power.

## 12. Crossing tables

The files under `crossings/` are figure logs of sign-off runs of this project,
copied unchanged, and feed `tests/test_crossings_table.py`. The tests copy them
into a run tree of every bench and crossing, with 20 copies of each sample
log, and change single figures there.

| file | run it was copied from |
|---|---|
| `ring_post.log` | bench ring at slow, extracted ring |
| `cml_post.log` | bench cml at fast, 125 C and low supplies |
| `tspc_post.log` | bench tspc at slow and -40 C |
| `buffer_sample.log` | bench buffer at slow, sample 12 |
| `pump_post.log` | bench pump at slow, nominal |
| `pump_sample.log` | bench pump at slow, sample 12 |
| `model_command.log` | bench model at slow, extracted ring |
