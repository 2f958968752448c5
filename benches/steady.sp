* ============================================================================
* steady.sp  Steady oscillation with every pin static
* ============================================================================
* Starts from the DC operating point with en low. en rises at 1 ns, a 0.5 mA
* pulse of 60 ps across the tank at that edge starts the oscillation, and
* from then on every pin is static. Every mode runs at both ends of its
* band: code 0 with vtune 0.15 V (least capacitance) and code 7 with vtune
* 0.15 V below vdd (most capacitance).
*
* Over the 100 ns from 30 ns after the edge, the bench counts each fall of
* bstoff through vdd/2, which is the start-up boost turning on, and takes
* the frequency in 2 ns windows, each from five periods of v(tp) - v(tn)
* after the window's start. It prints the count, the span of the window
* frequencies, the largest distance of a window from their mean and the
* largest step between neighbouring windows, with the highest level that
* the boost's vbn sense node reached. The run ends 5 ns after the last
* window opens, so that its five periods fit at the bottom of the series
* band, down to about 1.66 GHz.
* steady_mode = 0 to 3 runs that mode alone (series, primary, secondary,
* parallel), so that the rows can split the run by mode.

.include $ROOT/benches/fixture.sp
.csparam vddc   = {vdd}
.param kick_a   = 0
.param en_ns    = 1
.param seed_a   = 0.5m
.param t_end_ns = 134
.param steady_mode = -1
.csparam modec  = {steady_mode}
.csparam enc    = {en_ns*1n}
.csparam tendc  = {t_end_ns*1n}

* the start, a charge pulse at the en edge
iseed    tn  tp  pulse(0 {seed_a} {en_ns*1n} 10p 10p 60p 1)

.control
set num_threads=1
save tp tn xdut.vbn xdut.xbias.bstoff xdut.xbias.vlow

let t_endv  = tendc
let t_from  = enc + 30e-9
let n_win   = 50
let t_to    = t_from + n_win*2e-9
let vtleast = 0.15
let vtmost  = vddc - 0.15

compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0
compose codelist values 0 7

let case = 0
let case_end = 8
if modec ge 0
  let case = 2*modec
  let case_end = case + 2
end
while case lt case_end
  let mode = floor(case/2)
  let end  = case - 2*mode
  let s1 = sw1list[mode]
  let s2 = sw2list[mode]
  let s3 = sw3list[mode]
  let c  = codelist[end]
  let vt = vtleast
  if end = 1
    let vt = vtmost
  end
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3
  alterparam code = $&c
  alterparam vtune_v = $&vt
  reset
  tran 5p $&t_endv 0 5p
  let vd = v(tp) - v(tn)

  * falls of bstoff through vdd/2 inside the window
  let hi   = v(xdut.xbias.bstoff) gt vddc/2
  let last = length(hi) - 1
  let fell = (hi[0,last-1] - hi[1,last]) gt 0.5
  let inw  = (time[1,last] gt t_from)*(time[1,last] le t_to)
  let falls = floor(mean(fell*inw)*length(inw) + 0.5)
  echo "case = $&case mode = $&mode code = $&c vtune = $&vt"
  echo "boost_falls = $&falls"
  meas tran vlow_high max v(xdut.xbias.vlow) from=$&t_from to=$&t_to
  meas tran vbn_mean avg v(xdut.vbn) from=$&t_from to=$&t_to
  echo "vlow_max_v = $&vlow_high"
  echo "vbn_mean_v = $&vbn_mean"

  * frequency in 2 ns windows, five periods from each window's start
  let fwin = vector(n_win)
  let w = 0
  while w lt n_win
    let from_t = t_from + w*2e-9
    meas tran ta when vd=0 rise=1 from=$&from_t
    meas tran tb when vd=0 rise=6 from=$&from_t
    let fwin[w] = 5/(tb - ta)
    let w = w + 1
  end
  let f_mean = mean(fwin)
  let f_span = (vecmax(fwin) - vecmin(fwin))/1e6
  let f_dev  = vecmax(abs(fwin - f_mean))/f_mean*100
  let f_jump = vecmax(abs(fwin[1,n_win-1] - fwin[0,n_win-2]))/1e6
  let f_mean_ghz = f_mean/1e9
  echo "freq_mean_ghz = $&f_mean_ghz"
  echo "freq_span_mhz = $&f_span"
  echo "freq_step_pct = $&f_dev"
  echo "freq_jump_mhz = $&f_jump"
  destroy all
  let case = case + 1
end
.endc
.end
