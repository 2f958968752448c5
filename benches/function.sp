* ============================================================================
* function.sp  Buffer output swing at code 4 and mid-tuning
* ============================================================================

.include $ROOT/benches/fixture.sp
.csparam vddc = {vdd}

.control
set num_threads=1
save tp tn outp outn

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
  alterparam code = 4
  reset

  tran 5p 15n 0 5p
  let vd = v(tp) - v(tn)
  meas tran t_first when vd=0 rise=1 td=8n
  meas tran t_last  when vd=0 rise=11 td=8n
  meas tran vd_max max vd from=10n to=15n
  meas tran vd_min min vd from=10n to=15n
  meas tran outp_max max outp from=10n to=15n
  meas tran outp_min min outp from=10n to=15n
  meas tran outn_max max outn from=10n to=15n
  meas tran outn_min min outn from=10n to=15n
  let f_ghz = 10/(t_last - t_first)/1e9
  let pct_p = (outp_max - outp_min)/vddc*100
  let pct_n = (outn_max - outn_min)/vddc*100
  let swing = (vd_max - vd_min)*1000
  echo "f_ghz = $&f_ghz"
  echo "swing_mvpp = $&swing"
  echo "out_swing_pct = $&pct_p"
  echo "out_swing_pct = $&pct_n"
  destroy all
  let mode = mode + 1
end
.endc
.end
