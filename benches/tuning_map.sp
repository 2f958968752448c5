* ============================================================================
* tuning_map.sp  Frequency and swing over every mode, code and vtune
* ============================================================================

.include $ROOT/benches/fixture.sp

* map slice, -1 takes every mode or code
.param map_mode = -1
.param map_code = -1

.csparam vddc       = {vdd}
.csparam slice_mode = {map_mode}
.csparam slice_code = {map_code}

.control
set num_threads=1
save tp tn

* series, primary, secondary, parallel
compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0

* 21 tuning voltages, 0.15 V to vdd - 0.15 V
let vtune_low  = 0.15
let vtune_step = (vddc - 0.3)/20

let mode = 0
foreach modename series primary secondary parallel
  let take_mode = (slice_mode lt 0) | (slice_mode eq mode)
  if take_mode
    let s1 = sw1list[mode]
    let s2 = sw2list[mode]
    let s3 = sw3list[mode]
    alterparam sw1_on = $&s1
    alterparam sw2_on = $&s2
    alterparam sw3_on = $&s3

    foreach code 0 1 2 3 4 5 6 7
      let take_code = (slice_code lt 0) | (slice_code eq $code)
      if take_code
        let step = 0
        while step le 20
          let vt = vtune_low + step*vtune_step
          echo "$modename code $code vtune $&vt V"
          alterparam code    = $code
          alterparam vtune_v = $&vt
          reset

          tran 5p 15n 0 5p
          let vd = v(tp) - v(tn)
          meas tran vd_max max vd from=11n to=15n
          meas tran vd_min min vd from=11n to=15n
          let swing = (vd_max - vd_min)*1000

          * A point that stops oscillating leaves the crossing measures
          * unset, so they are preset and listed in the bench's may_fail.
          let t_first = 0
          let t_last  = 0
          meas tran t_first when vd=0 rise=1 td=8n
          meas tran t_last  when vd=0 rise=11 td=8n
          if t_last gt t_first
            let f_ghz = 10/(t_last - t_first)/1e9
            echo "f_ghz = $&f_ghz"
          else
            echo "no oscillation: fewer than 11 rising zero crossings from 8 to 15 ns"
          end
          echo "swing_mvpp = $&swing"

          destroy all
          let step = step + 1
        end
      end
    end
  end
  let mode = mode + 1
end
.endc
.end
