RC step response for wrdata reader tests
* ==============================================================================
* measure_wrdata_rc.sp                 RC step response for wrdata reader tests
* ==============================================================================

vin   in  0    pulse(0 1 1n 20p 20p 20n 40n)
rload in  out  1k
cload out 0    1p

.control
set num_threads=1
tran 20p 6n 0 50p
wrdata measure_wrdata_rc.txt v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata measure_wrdata_rc_named.txt v(in) v(out)
.endc

.end
