* ============================================================================
* tswitch.sp  Y11 and node loading of the switched tank, every mode
* ============================================================================

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
.include $ROOT/circuits/transformer.sp

* The core is drawn, so its parts' schematics are included here.
.include $ROOT/circuits/tswitch.sp

.csparam vhvc = {vhv}
vsw1 sw1 0 dc 0
vsw2 sw2 0 dc 0
vsw3 sw3 0 dc 0

xwindings tp t2 t3 tn transformer
xswitches tp t2 t3 tn sw1 sw2 sw3 0 tswitch

* Reference: the same windings, with 1 uohm links where the mode closes a switch
xreference rp r2 r3 rn transformer
rref1 rp r3 1e12
rref2 r2 rn 1e12
rref3 r2 r3 1e12

* ----------------------------------------------------------------------------
* Port
* ----------------------------------------------------------------------------
* Both nodes sit at vdd/2, near the tank common mode, so every switch source is
* where it is in the oscillator. tn is AC ground for Y11 and is driven with
* tp, in phase or in antiphase, for the figures at 4 GHz.
vport tp 0 dc {vdd/2} ac 1
vtn   tn 0 dc {vdd/2} ac 0
vrp   rp 0 dc {vdd/2} ac 1
vrn   rn 0 dc {vdd/2} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let twopi = 2*pi

* Modes in the order of the code sw1 sw2 sw3
set modes = ( series primary secondary parallel )
let index = 0
foreach code 1 3 5 6
  let index = index + 1
  set mode = $modes[$&index]
  let v1 = floor($code/4)*vhvc
  let v2 = (floor($code/2) - 2*floor($code/4))*vhvc
  let v3 = ($code - 2*floor($code/2))*vhvc
  alter vsw1 dc = $&v1
  alter vsw2 dc = $&v2
  alter vsw3 dc = $&v3
  let r1 = 1e-6 + (1 - v1/vhvc)*1e12
  let r2 = 1e-6 + (1 - v2/vhvc)*1e12
  let r3 = 1e-6 + (1 - v3/vhvc)*1e12
  alter rref1 = $&r1
  alter rref2 = $&r2
  alter rref3 = $&r3

* ----------------------------------------------------------------------------
* Y11 between tp and tn
* ----------------------------------------------------------------------------
  alter @vtn[acmag] = 0
  ac lin 101 1g 6g
  let y11 = -i(vport)
  wrdata y11_{$mode}.txt y11
  destroy all

* ----------------------------------------------------------------------------
* Node loading to vss and balanced drive, 4 GHz
* ----------------------------------------------------------------------------
* With both nodes driven together no current crosses the tank, so each
* source carries only its own node's shunt admittance.
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 0
  ac lin 3 3g 5g
  let ytp = -i(vport)
  let ytn = -i(vtn)
  let ctp = imag(ytp[1])/(twopi*4e9)*1e15
  let ctn = imag(ytn[1])/(twopi*4e9)*1e15
  let gtp = real(ytp[1])*1e3
  let gtn = real(ytn[1])*1e3
  echo "c_tp_{$mode}_ff = $&ctp"
  echo "c_tn_{$mode}_ff = $&ctn"
  echo "g_tp_{$mode}_ms = $&gtp"
  echo "g_tn_{$mode}_ms = $&gtn"
  destroy all

* Antiphase drive, as the core drives the tank, for comparison with Y11.
* q_diff is the Q of the switched windings at 4 GHz, so it also falls with
* the switch capacitance that the bank would otherwise supply. q_tank is the
* Q once a lossless capacitor tunes the tank to 4 GHz, from the slope of the
* admittance, and c_diff is the switch loading against the reference.
  alter @vtn[acphase] = 180
  alter @vrn[acmag] = 1
  alter @vrn[acphase] = 180
  ac lin 3 3.96g 4.04g
  let ydiff = (i(vtn) - i(vport))/4
  let yref = (i(vrn) - i(vrp))/4
  let zdiff = 1/ydiff[1]
  let leq = imag(zdiff)/(twopi*4e9)*1e9
  let q = imag(zdiff)/real(zdiff)
  echo "leq_{$mode}_diff_4g_nh = $&leq"
  echo "q_{$mode}_diff_4g = $&q"

  let ctune = -imag(ydiff[1])/(twopi*4e9)
  let slope = (imag(ydiff[2]) - imag(ydiff[0]))/(twopi*0.08e9)
  let qtank = twopi*4e9*(slope + ctune)/(2*real(ydiff[1]))
  let cdiff = (imag(ydiff[1]) - imag(yref[1]))/(twopi*4e9)*1e15
  echo "q_{$mode}_tank_4g = $&qtank"
  echo "c_{$mode}_diff_ff = $&cdiff"
  alter @vrn[acmag] = 0
  alter @vrn[acphase] = 0
  destroy all
end
.endc
.end
