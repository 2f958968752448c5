* ============================================================================
* loop.sp  Phase margin of the replica bias loop
* ============================================================================
* Two measurements share this deck and both print pm_deg.
*
* Small signal. The loop is broken at vbreak, between the bias mirror output
* (vbn, which drives the core) and the replica feed (vfb), and measured by
* Middlebrook's double injection, a voltage through vbreak and then 1 A into
* vfb, so the loading of both sides is kept. With i(vbreak) flowing from vbn
* to vfb, Tv = -v(vbn)/v(vfb), Ti = -i/(1 + i) and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). The core is linearised at its DC point,
* where it is an unstable oscillator, so its tank may show in T above 2 GHz.
* Every downward unity crossing up to 20 GHz is taken and the worst margin
* kept. A case with no crossing, or with positive feedback at low frequency,
* voids the small-signal part, which then prints pm_deg = 0 so that the row
* fails rather than resting on the step part alone. This linearised loop
* holds no swing, so it cannot see the envelope path from the tank through
* the replica.
*
* Large signal. With the loop closed and the oscillator running, iref steps
* by 5 % and the core supply current, averaged over each carrier period
* between rising zero crossings of tp - tn, is followed for four loop periods.

.include $ROOT/circuits/transformer.sp
.csparam vddc = {vdd}
.csparam t_step = {step_ns*1n}

.param sw1_on  = 0
.param sw2_on  = 1
.param sw3_on  = 1
.param code    = 4
.param vtune_v = {vdd/2}
.param kick_a  = 0.5m
.param step_a  = 2.5u
.param step_ns = 28

* ----------------------------------------------------------------------------
* Sources, as in the fixture
* ----------------------------------------------------------------------------
vsupply  vsupply  0        {vdd}
rsupply  vsupply  vdd      0.1
vhvsrc   vhvsrc   0        {vhv}

rsw1     sw1src   sw1      1k
rsw2     sw2src   sw2      1k
rsw3     sw3src   sw3      1k
vsw1     sw1src   0        {sw1_on*vhv}
vsw2     sw2src   0        {sw2_on*vhv}
vsw3     sw3src   0        {sw3_on*vhv}
rb0      b0src    b0       1k
rb1      b1src    b1       1k
rb2      b2src    b2       1k
vb0      b0src    0        {vdd*(code-2*floor(code/2))}
vb1      b1src    0        {vdd*(floor(code/2)-2*floor(code/4))}
vb2      b2src    0        {vdd*floor(code/4)}
rvtune   vtunesrc vtune    10k
vvtune   vtunesrc 0        {vtune_v}

ren      ensrc    en       1k
ven      ensrc    0        {vdd}

* reference current, 1 Mohm output resistance, 100 ps step
virefsup irefsup  0        {vdd}
iiref    irefsup  iref     50u
rirefout irefsup  iref     1meg
istep    irefsup  iref     pulse(0 {step_a} {step_ns*1n} 100p 100p 1 2)

* differential kick across the tank
ikick    tn       tp       pulse(0 {kick_a} 50p 20p 20p 100p 1)

* ----------------------------------------------------------------------------
* Oscillator, wired as auric_tank with the loop broken
* ----------------------------------------------------------------------------
* vsense carries the core pair's supply current alone.
vsense   vdd      vddcore  dc 0
xcore         tp  tn  t2  t3  vbn  sw1  sw2  sw3  b0  b1  b2  vddcore  0  core
xtransformer  tp  t2  t3  tn  transformer
xbias         iref  en  tp  tn  vbn  vfb  vdd  0  bias
vbreak        vbn  vfb  dc 0 ac 0
xvaractor     tp  tn  vtune  vdd  0  varactor
xbuffer       tp  tn  outp  outn  en  vdd  0  buffer

* estimated wiring, as in auric_tank
cwtp     tp       0        30f
cwtn     tn       0        30f
cwtank   tp       tn       10f
cwt2     t2       0        20f
cwt3     t3       0        20f
cwvbn    vbn      0        20f

* varactor coupling-cap plates, as in auric_tank
cplatep  tp       0        {7.8e-6*77.4u*77.4u + 53e-12*4*77.4u}
cplaten  tn       0        {7.8e-6*77.4u*77.4u + 53e-12*4*77.4u}

* divider inputs and their wire
cloadp   outp     0        20f
cloadn   outn     0        20f

* current injection into the load side
iinj     0        vfb      dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save vbn vfb vbreak#branch tp tn vsense#branch

* series, primary, secondary, parallel, each at both bank ends
compose sw1list  values 0 0 0 0 1 1 1 1
compose sw2list  values 0 0 1 1 0 0 1 1
compose sw3list  values 1 1 1 1 1 1 0 0
compose codelist values 0 7 0 7 0 7 0 7
let cases = length(codelist)

* ============================================================================
* Small signal, Middlebrook double injection
* ============================================================================
let pm_worst  = 1000
let ugf_worst = 0
let dc_worst  = 0
let voided    = 0

let case = 0
while case lt cases
  let s1 = sw1list[case]
  let s2 = sw2list[case]
  let s3 = sw3list[case]
  let cd = codelist[case]
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3
  alterparam code   = $&cd
  reset

  * voltage injection
  alter vbreak acmag=1
  alter iinj acmag=0
  ac dec 100 100 20g
  let tv = -v(vbn)/v(vfb)
  set vplot = $curplot

  * current injection
  alter vbreak acmag=0
  alter iinj acmag=1
  ac dec 100 100 20g
  let ibreak = vbreak#branch
  let ti = -ibreak/(1 + ibreak)

  let tvc = {$vplot}.tv
  let t = (tvc*ti - 1)/(tvc + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let lf = log10(real(frequency))

  * every downward unity crossing, worst margin kept
  let points = length(tdb)
  let crossings = 0
  let pm_case = 1000
  let ugf_case = 0
  let k = 0
  while k lt points - 1
    if tdb[k] ge 0
      if tdb[k+1] lt 0
        let r = tdb[k]/(tdb[k] - tdb[k+1])
        let ugf = 10^(lf[k] + r*(lf[k+1] - lf[k]))
        let pm = 180 + tph[k] + r*(tph[k+1] - tph[k])
        while pm gt 180
          let pm = pm - 360
        end
        while pm le -180
          let pm = pm + 360
        end
        if pm lt pm_case
          let pm_case = pm
          let ugf_case = ugf/1e6
        end
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end

  let dc_db = tdb[0]
  let dc_phase = tph[0]
  if crossings gt 0
    echo "loop: sw $&s1 $&s2 $&s3 code $&cd, pm $&pm_case deg at $&ugf_case MHz, low-frequency gain $&dc_db dB, $&crossings crossing(s)"
    if pm_case lt pm_worst
      let pm_worst[0]  = pm_case
      let ugf_worst[0] = ugf_case
      let dc_worst[0]  = dc_db
    end
  else
    echo "loop: sw $&s1 $&s2 $&s3 code $&cd, no unity crossing, low-frequency gain $&dc_db dB"
    let voided[0] = 1
  end

  * negative feedback must give T near 0 deg at low frequency
  if abs(dc_phase) gt 45
    echo "loop: sw $&s1 $&s2 $&s3 code $&cd, low-frequency phase $&dc_phase deg, not negative feedback"
    let voided[0] = 1
  end

  destroy all
  let case = case + 1
end

if voided = 0
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_worst"
  echo "dc_gain_db = $&dc_worst"
else
  echo "loop: small-signal part voided"
  echo "pm_deg = 0"
end

* ============================================================================
* Large signal, iref step in steady oscillation
* ============================================================================
* Each case starts enabled from its operating point and the kick sets it
* running. The loop period is taken as 7 ns, above the 6.5 ns envelope
* pulsing period of the first cut, and the step comes four loop periods
* after the kick. A case passes the settling test when the
* per-period mean core current moves by less than 20 % of the step response
* over the loop period before the step, and stays within 10 % of it from its
* final value (the mean over the last loop period) throughout that last
* loop period. A limit cycle, a response that does not settle, or no step
* response at all gives the case a margin of 0.
*
* The overshoot OS of the per-period mean maps onto the phase margin of a
* second-order loop:
*   zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2)
*   PM   = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
* With no overshoot, zeta = 1 is taken (76.3 deg), the least margin that
* shows none.
let vtune_most  = vddc - 0.15
let vtune_least = 0.15
let t_loop = 7e-9
let t_end  = t_step + 4*t_loop
let t_pre  = t_step - t_loop

let step_worst = 1000
let case = 0
while case lt cases
  let s1 = sw1list[case]
  let s2 = sw2list[case]
  let s3 = sw3list[case]
  let cd = codelist[case]
  if cd = 7
    let vt = vtune_most
  else
    let vt = vtune_least
  end
  alterparam sw1_on  = $&s1
  alterparam sw2_on  = $&s2
  alterparam sw3_on  = $&s3
  alterparam code    = $&cd
  alterparam vtune_v = $&vt
  reset

  * The averages run on a 0.25 ps grid. On the solver's own 5 ps points a
  * period's ends fall between samples, which put a beat of about 1 % on the
  * per-period mean. Nothing before t_pre is kept, which more than halves
  * the measures' work on that grid.
  tran 0.25p $&t_end $&t_pre 5p
  let vd = v(tp) - v(tn)
  let icore = vsense#branch
  linearize vd icore
  let pm_case = 0
  let os_pct = 0

  meas tran vd_high max vd from=$&t_pre to=$&t_step > /dev/null
  meas tran vd_low  min vd from=$&t_pre to=$&t_step > /dev/null
  let swing = vd_high - vd_low
  if swing lt 0.2
    echo "loop_step: sw $&s1 $&s2 $&s3 code $&cd, not oscillating before the step ($&swing Vpp)"
  else

    * carrier periods from one loop period before the step
    meas tran t_first when vd=0 rise=1  td=$&t_pre > /dev/null
    meas tran t_tenth when vd=0 rise=11 td=$&t_pre > /dev/null
    let t_carrier = (t_tenth - t_first)/10
    let periods = floor((t_end - t_first)/t_carrier) - 2
    let mean_i = vector(periods)*0
    let mid_t  = vector(periods)*0
    let t_from = t_first
    let j = 0
    while j lt periods
      let rise = j + 2
      meas tran t_to when vd=0 rise=$&rise td=$&t_pre > /dev/null
      meas tran i_period avg icore from=$&t_from to=$&t_to > /dev/null
      let mean_i[j] = i_period
      let mid_t[j]  = (t_from + t_to)/2
      let t_from = t_to
      let j = j + 1
    end

    * before the step and over the last loop period
    let pre_sum = 0
    let pre_count = 0
    let pre_high = -1
    let pre_low = 1
    let end_sum = 0
    let end_count = 0
    let j = 0
    while j lt periods
      if mid_t[j] lt t_step
        let pre_sum = pre_sum + mean_i[j]
        let pre_count = pre_count + 1
        if mean_i[j] gt pre_high
          let pre_high = mean_i[j]
        end
        if mean_i[j] lt pre_low
          let pre_low = mean_i[j]
        end
      end
      if mid_t[j] gt t_end - t_loop
        let end_sum = end_sum + mean_i[j]
        let end_count = end_count + 1
      end
      let j = j + 1
    end
    let i_before = pre_sum/pre_count
    let i_final = end_sum/end_count
    let response = i_final - i_before

    let peak = i_before
    let end_error = 0
    let j = 0
    while j lt periods
      if mid_t[j] gt t_step
        if mean_i[j] gt peak
          let peak = mean_i[j]
        end
      end
      if mid_t[j] gt t_end - t_loop
        if abs(mean_i[j] - i_final) gt end_error
          let end_error = abs(mean_i[j] - i_final)
        end
      end
      let j = j + 1
    end

    let ripple_ua = (pre_high - pre_low)*1e6
    let response_ua = response*1e6
    if response le 0
      echo "loop_step: sw $&s1 $&s2 $&s3 code $&cd, no rise after the step ($&response_ua uA, $&ripple_ua uA ripple before it)"
    else
      let os = (peak - i_final)/response
      let os_pct = os*100
      if pre_high - pre_low ge 0.2*response
        echo "loop_step: sw $&s1 $&s2 $&s3 code $&cd, not settled before the step ($&ripple_ua uA ripple, $&response_ua uA step response)"
      else
        if end_error ge 0.1*response
          let end_pct = end_error/response*100
          echo "loop_step: sw $&s1 $&s2 $&s3 code $&cd, not settled after four loop periods ($&end_pct % off its final value)"
        else
          if os gt 0
            let lnos = ln(os)
            let zeta = -lnos/sqrt(pi^2 + lnos^2)
          else
            let zeta = 1
          end
          let pm_case = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
        end
      end
      let i_ma = i_before*1e3
      let ripple_pct = ripple_ua/response_ua*100
      let end_pct = end_error/response*100
      echo "loop_step: sw $&s1 $&s2 $&s3 code $&cd, core $&i_ma mA, step response $&response_ua uA, ripple before $&ripple_pct %, end error $&end_pct %, overshoot $&os_pct %, pm $&pm_case deg"
    end
  end

  if pm_case lt step_worst
    let step_worst[0] = pm_case
  end
  destroy all
  let case = case + 1
end

echo "pm_deg = $&step_worst"
.endc
.end
