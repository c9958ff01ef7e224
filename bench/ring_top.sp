Ring oscillator top band with V-to-I, bias and tap loads
* ==============================================================================
* ring_top.sp                      Top of band 0, the drawn ring's fastest run
* ==============================================================================

.include bench/ring_circuit.sp

.save v(o1p) v(o1n) v(o3p) v(o3n) i(vccr)

* ------------------------------------------------------------------------------
* Band 0 at the top of the tuning range
* ------------------------------------------------------------------------------
* The same run as the band sweep's code 0 at 0.84 V, with its step limit and
* length, so both benches read the same figure from it.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code  = 0
alterparam vtune = 0.84
alterparam top   = 0
reset
if $temp < 100
  option gminsteps=0
end

let f_guess = 5e9
let t_max   = 1 / (70 * f_guess)
let t_stop  = 1e-9 + 5 / f_guess
tran 0.5p $&t_stop 0 $&t_max
wrdata ring_0_0.84.txt v(o1p) v(o1n) v(o3p) v(o3n) i(vccr)

* CPU time of this ngspice process, for the post script
shell 'cat /proc/$$/stat > ring_cpu.txt'
.endc

.end
