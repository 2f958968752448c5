* ============================================================================
* startup.sp  Enable to 90 % of the running swing
* ============================================================================
* Starts from the DC operating point with en low. A 1 mV differential
* imbalance decays in well under a nanosecond, long before the core has gain,
* so a seeded random current across the tank keeps it present throughout.
* Its rms was sized for 1 mV rms across the tank with the core disabled.

.include $ROOT/benches/fixture.sp
.csparam vddc = {vdd}
.param kick_a = 0
.param en_ns  = 1

* imbalance, 10 ps steps
inoise   tn  tp  dc 0 trrandom(2 10p 0 56u 0)

.control
set num_threads=1
save tp tn en

* most varactor capacitance
let vtmost = vddc - 0.15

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
  reset

  tran 5p 50n 0 5p
  let vd = v(tp) - v(tn)
  let vdabs = abs(vd)
  meas tran t_enable when v(en)=0.5*vddc rise=1
  meas tran late_max max vd from=45n to=50n
  meas tran late_min min vd from=45n to=50n
  meas tran early_max max vd from=40n to=45n
  meas tran early_min min vd from=40n to=45n
  let amplitude = (late_max - late_min)/2
  let settled = abs((early_max - early_min)/2 - amplitude) lt 0.05*amplitude
  let threshold = 0.9*amplitude
  meas tran t_reach when vdabs=threshold rise=1
  let t_start = (t_reach - t_enable)*1e9
  let final_mvpp = 2*amplitude*1000
  echo "final_mvpp = $&final_mvpp"

  * envelope ripple over the last 10 ns, from 1 ns windows
  let env_high = 0
  let env_low  = 1000
  let env_sum  = 0
  let window = 0
  while window lt 10
    let from_t = 40e-9 + window*1e-9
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

  * A run that never settles, or settles below the swing limit, has not
  * started, so it reports a start-up time far past any limit.
  if settled = 0
    echo "startup: swing still moving at 50 ns"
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
