Ring oscillator band sweep with V-to-I, bias and tap loads
* ==============================================================================
* ring.sp                          Ring band and tuning sweep testbench
* ==============================================================================

.include bench/ring_circuit.sp

* ------------------------------------------------------------------------------
* Kept vectors
* ------------------------------------------------------------------------------
* Only these are stored, so every vector that the control block reads, measures
* or writes must be listed here. A vector left out fails the line that uses it.

.save v(o1p) v(o1n) v(o3p) v(o3n) i(vccr)
.save v(vdd) v(vcc) v(tune) v(vctrl) v(tail_l) v(b3)
.save v(xring.x1.emitter_s) v(xring.x1.xbp.bottom0) v(xring.x1.xbp.bottom3)
.save v(xv2i.source_a) v(xv2i.pgate_vcc)
.save i(vipump) i(vrf)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each run is 1 ns of start-up and then periods of a rough guess for the
* band, 5 at the ends of the tuning range and at the vctrl end runs and 4
* inside it. The ring runs at no less than 0.67 of the guess at slow, so every
* run keeps 3 rising crossings. The step limit is 1/70 of the rough period,
* so the fast corner still gets 50 steps a period at the top of band 0.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "code vtune tail switch bottom pair pair_drain steer floor mirror cascode" > ring_summary.txt
compose rates values 2.5e9 3.0e9 3.5e9 4.0e9
let f_mid = vector(16) * 0
let f_top = 7e9 / (1 + 0.1 * vector(16))
let ends  = vector(16) * 0
let ends[0]  = 1
let ends[15] = 1
let picks = vector(4) * 0
let f_v0  = vector(16) * 0
let f_v1  = vector(16) * 0
let f_v2  = vector(16) * 0
let f_v3  = vector(16) * 0
let f_v4  = vector(16) * 0
let supply = vector(2) * 0
let push_vtune = vector(4) * 0
let push_step  = 5e-3
compose volts values 0.30 0.435 0.57 0.705 0.84

* Vectors made after the first analysis belong to its plot and are lost at
* the next one, so the operating point comes after those above.
op
let i_pump   = i(vipump)
let r_filter = -1 / i(vrf)
let supply[0] = v(vdd)
let supply[1] = v(vcc)
echo "i_pump r_filter" > ring_bias.txt
echo "$&i_pump $&r_filter" >> ring_bias.txt

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vt 0.84 0.30 0.435 0.57 0.705
    alterparam code  = $code
    alterparam vtune = $vt
    alterparam top   = 0
    reset

    * Source stepping reaches the same operating point as gmin stepping in 300
    * iterations against 600 to 2500, but fails at 125 C.
    if $temp < 100
      option gminsteps=0
    end

    * The band range and overlap are read at 0.30 and 0.84 V, with the step
    * limit of the rough guess. The points inside take 50 steps a period at
    * the band's top, as found in its 0.84 V run.
    let f_guess = 5e9 / (1 + 0.1 * $code)
    let t_max   = 1 / (50 * f_top[$code])
    let periods = 4
    if $vt = 0.30
      let t_max   = 1 / (70 * f_guess)
      let periods = 5
    end
    if $vt = 0.84
      let t_max   = 1 / (70 * f_guess)
      let periods = 5
    end
    let t_stop  = 1e-9 + periods / f_guess
    tran 0.5p $&t_stop 0 $&t_max

    let mos_tail   = vecmax(abs(v(xring.x1.emitter_s)))
    let mos_switch = vecmax(abs(v(b3) - v(xring.x1.xbp.bottom3)))
    let mos_bottom = vecmax(abs(v(xring.x1.xbp.bottom0)))
    let mos_pair   = vecmax(abs(v(xv2i.source_a) - v(vctrl)))
    let mos_pair_d = vecmax(abs(v(xv2i.source_a) - v(tail_l)))
    let mos_steer  = vecmax(abs(v(vcc) - v(xv2i.source_a)))
    let mos_floor  = vecmax(abs(v(vdd) - v(tail_l)))
    let mos_mirror = vecmax(abs(v(vcc) - v(xv2i.pgate_vcc)))
    let mos_casc   = vecmax(abs(v(xv2i.pgate_vcc)))
    echo "$code $vt $&mos_tail $&mos_switch $&mos_bottom $&mos_pair $&mos_pair_d $&mos_steer $&mos_floor $&mos_mirror $&mos_casc" >> ring_summary.txt
    wrdata ring_{$code}_{$vt}.txt v(o1p) v(o1n) v(o3p) v(o3n) i(vccr)

    * A failed meas keeps an old value, so both times start invalid here.
    * Without a top frequency the inner points keep the guess's step limit.
    let t_first = -1
    let t_last  = -1
    meas tran t_first when v(o1p)=v(o1n) rise=1 from=1n
    meas tran t_last  when v(o1p)=v(o1n) rise=3 from=1n
    let f_run = 0
    if t_last > t_first
      if t_first > 0
        let f_run = 2 / (t_last - t_first)
      end
    end
    if $vt = 0.84
      if f_run > 0
        let f_top[$code] = f_run
      end
    end
    if $vt = 0.30
      let f_v0[$code] = f_run
    end
    if $vt = 0.435
      let f_v1[$code] = f_run
    end
    if $vt = 0.57
      let f_mid[$code] = f_run
      let f_v2[$code] = f_run
    end
    if $vt = 0.705
      let f_v3[$code] = f_run
    end
    if $vt = 0.84
      let f_v4[$code] = f_run
    end
  end
end

* band nearest each rate at mid-range vctrl
echo "rate code" > ring_ends.txt
let k = 0
while k < length(rates)
  let best  = 0
  let distance = 1e12
  let c = 0
  while c < 16
    if f_mid[c] > 0
      if abs(f_mid[c] - rates[k]) < distance
        let distance = abs(f_mid[c] - rates[k])
        let best  = c
      end
    end
    let c = c + 1
  end
  let ends[best] = 1
  let picks[k] = best
  let rate = rates[k]
  echo "$&rate $&best" >> ring_ends.txt
  let k = k + 1
end

* vctrl at 0 V and at vdd, where a stuck pump leaves it
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ends[$code] > 0
    foreach side 0 1
      alterparam code  = $code
      alterparam vtune = 0
      alterparam top   = $side
      reset
      if $temp < 100
        option gminsteps=0
      end

      let f_guess = 5e9 / (1 + 0.1 * $code)
      let t_max   = 1 / (70 * f_guess)
      let t_stop  = 1e-9 + 5 / f_guess
      tran 0.5p $&t_stop 0 $&t_max

      let mos_tail   = vecmax(abs(v(xring.x1.emitter_s)))
      let mos_switch = vecmax(abs(v(b3) - v(xring.x1.xbp.bottom3)))
      let mos_bottom = vecmax(abs(v(xring.x1.xbp.bottom0)))
      let mos_pair   = vecmax(abs(v(xv2i.source_a) - v(vctrl)))
      let mos_pair_d = vecmax(abs(v(xv2i.source_a) - v(tail_l)))
      let mos_steer  = vecmax(abs(v(vcc) - v(xv2i.source_a)))
      let mos_floor  = vecmax(abs(v(vdd) - v(tail_l)))
      let mos_mirror = vecmax(abs(v(vcc) - v(xv2i.pgate_vcc)))
      let mos_casc   = vecmax(abs(v(xv2i.pgate_vcc)))
      let v_end      = v(tune)[0]
      echo "$code $&v_end $&mos_tail $&mos_switch $&mos_bottom $&mos_pair $&mos_pair_d $&mos_steer $&mos_floor $&mos_mirror $&mos_casc" >> ring_summary.txt
      wrdata ring_end_{$code}_{$side}.txt v(o1p) v(o1n) v(o3p) v(o3n) i(vccr)
    end
  end
end

* ------------------------------------------------------------------------------
* Supply pushing
* ------------------------------------------------------------------------------
* The bands picked for 3.5 and 4.0 GHz run at the vctrl that puts them on their
* rate, read off their sweep points, with vctrl held there while each rail
* steps by push_step either side. Every other source stays at its corner, and
* the band bits follow vdd as the logic drives them. A band that misses its
* rate is left unrun, so the post script fails.

echo "rate code vtune step" > ring_push.txt
foreach k 2 3
  let rate = rates[$k]
  let c = picks[$k]
  let f_curve = vector(5)
  let f_curve[0] = f_v0[c]
  let f_curve[1] = f_v1[c]
  let f_curve[2] = f_v2[c]
  let f_curve[3] = f_v3[c]
  let f_curve[4] = f_v4[c]
  let push_vtune[$k] = -1
  let s = 0
  while s < 4
    if f_curve[s] <= rate
      if f_curve[s + 1] >= rate
        if push_vtune[$k] < 0
          let push_vtune[$k] = volts[s] + (rate - f_curve[s]) * (volts[s + 1] - volts[s]) / (f_curve[s + 1] - f_curve[s])
        end
      end
    end
    let s = s + 1
  end
  let v_push = push_vtune[$k]
  echo "$&rate $&c $&v_push $&push_step" >> ring_push.txt

  if push_vtune[$k] > 0
    foreach rail 0 1
      foreach sign 1 -1
        set side = up
        if $sign < 0
          set side = down
        end
        let v_vdd = supply[0]
        let v_vcc = supply[1]
        set rail_name = vdd
        if $rail = 0
          let v_vdd = supply[0] + $sign * push_step
        else
          set rail_name = vcc
          let v_vcc = supply[1] + $sign * push_step
        end
        let c = picks[$k]
        let v_push = push_vtune[$k]
        alterparam code  = $&c
        alterparam vtune = $&v_push
        alterparam top   = 0
        alterparam vdd   = $&v_vdd
        alterparam vcc   = $&v_vcc
        reset
        if $temp < 100
          option gminsteps=0
        end

        * Gmin stepping for a step of either rail at every temperature. At ss
        * and -40 C source stepping fails there, and ngspice's transient
        * fallback then leaves the ring 2% fast in both runs.
        option gminsteps=1
        let t_max  = 1 / (70 * rates[$k])
        let t_stop = 1e-9 + 5 / rates[$k]
        tran 0.5p $&t_stop 0 $&t_max
        wrdata ring_push_{$k}_{$rail_name}_{$side}.txt v(o1p) v(o1n) v(vdd) v(vcc) v(vctrl)
      end
    end
  end
end
let v_vdd = supply[0]
let v_vcc = supply[1]
alterparam vdd = $&v_vdd
alterparam vcc = $&v_vcc

* CPU time of this ngspice process, for the post script
shell 'cat /proc/$$/stat > ring_cpu.txt'
.endc

.end
