* ============================================================================
* reenable.sp  Enable again after a short disable, to 90 % of the running swing
* ============================================================================
* Starts from the DC operating point with en low. en rises at 1 ns with a
* 1 mV differential imbalance, the oscillator runs until 30 ns, en falls
* there and rises again 5 or 10 ns later, with the same imbalance at that
* edge and nothing else seeding the tank. What the time with en low leaves
* behind (the tank common mode part-way back to vdd, vbn and the core gates
* pulled low, the ring of the tank) is the state this bench starts from.
* In each mode a run to 0.4 ns after the first edge with a trial pulse
* scales the pulse, so that the peak differential voltage it leaves from
* the disabled state is 1 mV.
*
* The start-up time is counted from the second edge, as in the startup
* bench: the final swing is the mean peak-to-peak of v(tp) - v(tn) over the
* four 1 ns windows at the end of the run, 50 ns after the second edge, and
* the start-up time runs to the end of the last 1 ns window, stepped by
* 0.1 ns, whose peak-to-peak is below 90 % of it.

.include $ROOT/benches/fixture.sp
.csparam vddc  = {vdd}
.param kick_a  = 0
.param en_ns   = 1
.param seed_a  = 0
.param seed2_a = 0
.param off_at_ns = 30
.param off_ns  = 5
.param en_off_ns  = {off_at_ns}
.param en_back_ns = {off_at_ns + off_ns}
.csparam enc   = {en_ns*1n}
.csparam offatc = {off_at_ns*1n}

* the imbalance, a charge pulse at each rising en edge
iseed1   tn  tp  pulse(0 {seed_a} {en_ns*1n} 10p 10p 60p 1)
iseed2   tn  tp  pulse(0 {seed2_a} {(off_at_ns + off_ns)*1n} 10p 10p 60p 1)

.control
set num_threads=1
save tp tn en xdut.vbn

* most varactor capacitance
let vtmost = vddc - 0.15
let t_en   = enc
let t_off  = offatc
let t_cal  = t_en + 0.4e-9

compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0
compose offlist values 5 10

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

  * trial pulse of 1 mA from the disabled state, scaled to a 1 mV peak
  alterparam seed_a = 1m
  alterparam seed2_a = 0
  alterparam off_ns = 5
  reset
  tran 1p $&t_cal 0 1p
  let vd = v(tp) - v(tn)
  meas tran cal_peak max vd from=$&t_en to=$&t_cal
  let seed = 1e-3*1e-3/cal_peak
  set seed_val = $&seed
  destroy all

  let run = 0
  while run lt 2
    let off = offlist[run]
    let t_back = t_off + off*1e-9
    let t_endv = t_back + 50e-9
    alterparam seed_a = $seed_val
    alterparam seed2_a = $seed_val
    alterparam off_ns = $&off
    reset
    echo "mode $&mode, en low for $&off ns"
    tran 5p $&t_endv 0 5p
    let vd = v(tp) - v(tn)

    * what the disable leaves at the second edge
    let t_pre = t_back - 0.5e-9
    meas tran ring_max max vd from=$&t_pre to=$&t_back
    meas tran ring_min min vd from=$&t_pre to=$&t_back
    let ring_mvpp = (ring_max - ring_min)*1000
    echo "ring_mvpp = $&ring_mvpp"
    meas tran vbn_back find v(xdut.vbn) at=$&t_back
    meas tran cm_back find v(tp) at=$&t_back
    let t_probe = t_back + 4e-9
    meas tran vbn_4ns find v(xdut.vbn) at=$&t_probe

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

    * last 1 ns window below 90 %, searched back from the end
    let threshold = 0.9*final_pp
    let to_t = t_endv
    let t_stay = t_back
    let found = 0
    while found = 0
      let from_t = to_t - 1e-9
      if from_t lt t_back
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
    let t_start = (t_stay - t_back)*1e9

    * A run that never settles, or settles below the swing limit, has not
    * started, so it reports a start-up time far past any limit.
    if settled = 0
      echo "reenable: swing still moving at the end of the run"
      let t_start = 1000
    end
    if final_mvpp lt 400
      echo "reenable: final swing below 400 mVpp"
      let t_start = 1000
    end
    echo "t_start_ns = $&t_start"
    destroy all
    let run = run + 1
  end
  let mode = mode + 1
end
.endc
.end
