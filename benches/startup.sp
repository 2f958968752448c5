* ============================================================================
* startup.sp  Enable to 90 % of the running swing, from a 1 mV imbalance
* ============================================================================
* Starts from the DC operating point with en low. At the en edge an 80 ps
* current pulse across the tank leaves a 1 mV differential imbalance, and
* nothing else seeds the tank. In each mode a run to 0.4 ns after the edge
* with a trial pulse first scales the pulse, so that the peak differential
* voltage it leaves is 1 mV.
*
* The final swing is the mean peak-to-peak of v(tp) - v(tn) over the four
* 1 ns windows at the end of the run. The start-up time runs from en to the
* end of the last 1 ns window, stepped by 0.1 ns, whose peak-to-peak is
* below 90 % of the final swing: from then on the swing stays at or above
* 90 % of its final value.

.include $ROOT/benches/fixture.sp
.csparam vddc  = {vdd}
.param kick_a  = 0
.param en_ns   = 1
.param seed_a  = 0
.param t_end_ns = 70
.csparam enc   = {en_ns*1n}
.csparam tendc = {t_end_ns*1n}

* the imbalance, a charge pulse at the en edge
iseed    tn  tp  pulse(0 {seed_a} {en_ns*1n} 10p 10p 60p 1)

.control
set num_threads=1
save tp tn en xdut.vbn

* most varactor capacitance
let vtmost = vddc - 0.15
let t_en   = enc
let t_endv = tendc
let t_cal  = t_en + 0.4e-9

compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0

let mode = 0
while mode lt 4
  let s1 = sw1list[mode]
  let s2 = sw2list[mode]
  let s3 = sw3list[mode]
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3
  alterparam code = 7
  alterparam vtune_v = $&vtmost

  * trial pulse of 1 mA, scaled to a 1 mV peak
  alterparam seed_a = 1m
  reset
  tran 1p $&t_cal 0 1p
  let vd = v(tp) - v(tn)
  meas tran cal_peak max vd from=$&t_en to=$&t_cal
  let seed = 1e-3*1e-3/cal_peak
  alterparam seed_a = $&seed
  destroy all
  reset

  tran 5p $&t_endv 0 5p
  let vd = v(tp) - v(tn)
  meas tran imbalance max vd from=$&t_en to=$&t_cal
  let imbalance_mv = imbalance*1000
  echo "imbalance_mv = $&imbalance_mv"
  let t_probe = t_en + 4e-9
  meas tran vbn_4ns find v(xdut.vbn) at=$&t_probe
  meas tran cm_4ns find v(tp) at=$&t_probe

  * final swing, mean of the last four 1 ns windows
  let pp_sum = 0
  let window = 0
  while window lt 4
    let from_t = t_endv - (4 - window)*1e-9
    let to_t   = from_t + 1e-9
    meas tran win_max max vd from=$&from_t to=$&to_t
    meas tran win_min min vd from=$&from_t to=$&to_t
    let pp_sum = pp_sum + win_max - win_min
    let window = window + 1
  end
  let final_pp = pp_sum/4
  let final_mvpp = final_pp*1000
  echo "final_mvpp = $&final_mvpp"

  * settled: the swing over the 5 ns before the last 5 ns within 5 %
  let from_t = t_endv - 10e-9
  let mid_t  = t_endv - 5e-9
  meas tran early_max max vd from=$&from_t to=$&mid_t
  meas tran early_min min vd from=$&from_t to=$&mid_t
  meas tran late_max max vd from=$&mid_t to=$&t_endv
  meas tran late_min min vd from=$&mid_t to=$&t_endv
  let late_pp = late_max - late_min
  let settled = abs(early_max - early_min - late_pp) lt 0.05*late_pp

  * envelope ripple over the last 10 ns, from 1 ns windows
  let env_high = 0
  let env_low  = 1000
  let env_sum  = 0
  let window = 0
  while window lt 10
    let from_t = t_endv - 10e-9 + window*1e-9
    let to_t   = from_t + 1e-9
    meas tran win_max max vd from=$&from_t to=$&to_t
    meas tran win_min min vd from=$&from_t to=$&to_t
    let env = win_max - win_min
    let env_sum = env_sum + env
    if env gt env_high
      let env_high = env
    end
    if env lt env_low
      let env_low = env
    end
    let window = window + 1
  end
  let ripple = (env_high - env_low)/(env_sum/10)*100
  echo "envelope_ripple_pct = $&ripple"

  * last 1 ns window below 90 %, searched back from the end
  let threshold = 0.9*final_pp
  let to_t = t_endv
  let t_stay = t_en
  let found = 0
  while found = 0
    let from_t = to_t - 1e-9
    if from_t lt t_en
      let found = 1
    else
      meas tran win_max max vd from=$&from_t to=$&to_t
      meas tran win_min min vd from=$&from_t to=$&to_t
      if win_max - win_min lt threshold
        let t_stay = to_t
        let found = 1
      end
      let to_t = to_t - 0.1e-9
    end
  end
  let t_start = (t_stay - t_en)*1e9

  * A run that never settles, or settles below the swing limit, has not
  * started, so it reports a start-up time far past any limit.
  if settled = 0
    echo "startup: swing still moving at the end of the run"
    let t_start = 1000
  end
  if final_mvpp lt 400
    echo "startup: final swing below 400 mVpp"
    let t_start = 1000
  end
  echo "t_start_ns = $&t_start"
  destroy all
  let mode = mode + 1
end
.endc
.end
