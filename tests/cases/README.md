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
