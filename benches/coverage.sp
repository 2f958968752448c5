* ============================================================================
* coverage.sp  Band ends, swing and power of every mode
* ============================================================================

.include $ROOT/benches/fixture.sp
.csparam vddc = {vdd}

.control
set num_threads=1
save tp tn outp outn vsupply#branch

* series, primary, secondary, parallel, from low to high frequency
compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0

* varactor capacitance rises with vtune
let vtune_most  = vddc - 0.15
let vtune_least = 0.15

let f_low  = vector(4)
let f_high = vector(4)

let mode = 0
while mode lt 4
  let s1 = sw1list[mode]
  let s2 = sw2list[mode]
  let s3 = sw3list[mode]
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3

  let end = 0
  while end lt 2
    let run_case = 1
    if $?top_only
      let run_case = 0
      if mode = 3
        if end = 1
          let run_case = 1
        end
      end
    end
    if run_case = 1
      if end = 0
        alterparam code = 7
        let vt = vtune_most
      else
        alterparam code = 0
        let vt = vtune_least
      end
      alterparam vtune_v = $&vt
      reset

      tran 5p 15n 0 5p
      let vd = v(tp) - v(tn)
      meas tran t_first when vd=0 rise=1 td=8n
      meas tran t_last  when vd=0 rise=11 td=8n
      meas tran vd_max  max vd from=11n to=15n
      meas tran vd_min  min vd from=11n to=15n
      meas tran i_avg   avg vsupply#branch from=9n to=15n
      meas tran outp_max max outp from=11n to=15n
      meas tran outp_min min outp from=11n to=15n
      meas tran outn_max max outn from=11n to=15n
      meas tran outn_min min outn from=11n to=15n
      let f_ghz = 10/(t_last - t_first)/1e9
      let swing = (vd_max - vd_min)*1000
      let power = -i_avg*vddc*1000
      echo "f_ghz = $&f_ghz"
      echo "swing_mvpp = $&swing"
      echo "p_mw = $&power"
      let pct_p = (outp_max - outp_min)/vddc*100
      let pct_n = (outn_max - outn_min)/vddc*100
      echo "out_swing_pct = $&pct_p"
      echo "out_swing_pct = $&pct_n"
      if end = 0
        let f_low[mode] = f_ghz
      else
        let f_high[mode] = f_ghz
      end
      destroy all
    end
    let end = end + 1
  end
  let mode = mode + 1
end

* band edges and overlaps
let fmax = f_high[3]
echo "f_max_ghz = $&fmax"
if $?top_only = 0
  let fmin = f_low[0]
  echo "f_min_ghz = $&fmin"
  let pair = 0
  while pair lt 3
    let overlap = (f_high[pair] - f_low[pair+1])*1000
    echo "mode_overlap_mhz = $&overlap"
    let pair = pair + 1
  end
end
.endc
.end
