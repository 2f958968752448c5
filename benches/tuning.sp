* ============================================================================
* tuning.sp  Tank resonance and code overlap by AC analysis
* ============================================================================

.include $ROOT/benches/fixture.sp
.csparam vddc = {vdd}

* differential test current, 1 A into tp and out of tn
* The common mode is left free, so the core loads the tank as it does in
* operation. The admittance across the tank is then 1/(v(tp) - v(tn)).
idrive   tn  tp  dc 0  ac 1

.control
set num_threads=1
save tp tn

* enabled from the start, no kick
alterparam en_ns  = 0
alterparam kick_a = 0

* series, primary, secondary, parallel
compose sw1list values 0 0 1 1
compose sw2list values 0 1 0 1
compose sw3list values 1 1 1 0

* tuning ends, most varactor capacitance first
let vtune_end    = vector(2)
let vtune_end[0] = vddc - 0.15
let vtune_end[1] = 0.15

* one slot per mode, code and end, at mode*16 + code*2 + end
let f_res = vector(64)
let valid = vector(64)*0

* ----------------------------------------------------------------------------
* Resonance of every mode, code and tuning end
* ----------------------------------------------------------------------------
* The 1 to 10 GHz sweep spans every band with room for the corners. A second
* resonance, or a series resonance of the admittance, in it would show as
* one more crossing of Im(Y) and void the run. Im(Y) is close to linear over
* one 5 MHz step, so linear interpolation is good to about 10 kHz.
let mode = 0
foreach modename series primary secondary parallel
  let s1 = sw1list[mode]
  let s2 = sw2list[mode]
  let s3 = sw3list[mode]
  alterparam sw1_on = $&s1
  alterparam sw2_on = $&s2
  alterparam sw3_on = $&s3

  foreach code 0 1 2 3 4 5 6 7
    let end = 0
    while end lt 2
      let vt = vtune_end[end]
      alterparam code    = $code
      alterparam vtune_v = $&vt
      reset

      ac lin 1801 1g 10g
      let f     = real(frequency)
      let b     = imag(1/(v(tp) - v(tn)))
      let last  = length(f) - 1
      let above = b gt 0
      let flip  = abs(above[1,last] - above[0,last-1])
      let crossings = mean(flip)*length(flip)

      let slot = mode*16 + $code*2 + end
      echo "$modename code $code vtune $&vt V"
      if crossings = 1
        let k = floor(mean(flip*vector(last))*last + 0.5)
        let f_ghz = (f[k] - b[k]*(f[k+1] - f[k])/(b[k+1] - b[k]))/1e9
        let f_res[slot] = f_ghz
        let valid[slot] = 1
        echo "f_res_ghz = $&f_ghz"
      else
        echo "Error: $&crossings crossings of Im(Y) from 1 to 10 GHz, not one"
      end
      destroy all
      let end = end + 1
    end
  end
  let mode = mode + 1
end

* ----------------------------------------------------------------------------
* Overlap of adjacent codes
* ----------------------------------------------------------------------------
* Top of code k+1 (least capacitance) less the bottom of code k (most).
let mode = 0
foreach modename series primary secondary parallel
  let lower = 0
  while lower lt 7
    let top    = mode*16 + (lower + 1)*2 + 1
    let bottom = mode*16 + lower*2
    if valid[top]*valid[bottom] = 1
      let overlap = (f_res[top] - f_res[bottom])*1000
      echo "code_overlap_mhz = $&overlap"
    else
      echo "Error: no $modename overlap of codes $&lower and the next, a resonance is missing"
    end
    let lower = lower + 1
  end
  let mode = mode + 1
end
.endc
.end
