* ============================================================================
* bank.sp  Capacitance, Q, DC levels and ratings of the bank
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bits
* ----------------------------------------------------------------------------
.csparam vddc = {vdd}
vvdd vdd 0 dc {vdd}
vb0  b0  0 dc 0
vb1  b1  0 dc 0
vb2  b2  0 dc 0

* ----------------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------------
* Two opposite-phase sources around the 0.6 V common mode act as the balun.
* The sine terms are for the ratings transient and are zero during AC.
vp tp 0 dc 0.6 ac 0.5 0   sin(0.6 0 2.7g)
vn tn 0 dc 0.6 ac 0.5 180 sin(0.6 0 2.7g)

* The core is drawn, so its parts' schematics are included here.
.include $ROOT/circuits/bank.sp
xbank tp tn b0 b1 b2 vdd 0 bank

.option method=gear reltol=1e-4

.control
set num_threads=1
let twopi = 2*pi

* ----------------------------------------------------------------------------
* Capacitance and Q, every code
* ----------------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7
  let k0 = $code - 2*floor($code/2)
  let k1 = floor($code/2) - 2*floor($code/4)
  let k2 = floor($code/4)
  let v0 = k0*vddc
  let v1 = k1*vddc
  let v2 = k2*vddc
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  * Three points, because ngspice returns only the start frequency for lin 2.
  ac lin 3 2g 4g
  let y  = -(i(vp) - i(vn))/2
  let c  = imag(y)/(twopi*frequency)*1e15
  let q  = imag(y)/real(y)
  let c2 = c[0]
  let c4 = c[2]
  let q2 = q[0]
  let q4 = q[2]
  echo "c_code{$code}_ff = $&c2"
  echo "c_code{$code}_4g_ff = $&c4"
  echo "q_code{$code}_2g = $&q2"
  echo "q_code{$code}_4g = $&q4"
  destroy all
end

* ----------------------------------------------------------------------------
* DC levels and static current
* ----------------------------------------------------------------------------
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
op
let plates = vector(6)
let plates[0] = v(xbank.a0)
let plates[1] = v(xbank.b0p)
let plates[2] = v(xbank.a1)
let plates[3] = v(xbank.b1p)
let plates[4] = v(xbank.a2)
let plates[5] = v(xbank.b2p)
let vpl    = mean(plates)
let vplmin = vecmin(plates)
let vplmax = vecmax(plates)
let ioff   = -i(vvdd)*1e6
echo "vplate_off_v = $&vpl"
echo "vplate_off_min_v = $&vplmin"
echo "vplate_off_max_v = $&vplmax"
echo "i_static_code0_ua = $&ioff"
set ioffv = "$&ioff"

alter vb0 dc = $&vddc
alter vb1 dc = $&vddc
alter vb2 dc = $&vddc
op
let plates = vector(6)
let plates[0] = v(xbank.a0)
let plates[1] = v(xbank.b0p)
let plates[2] = v(xbank.a1)
let plates[3] = v(xbank.b1p)
let plates[4] = v(xbank.a2)
let plates[5] = v(xbank.b2p)
let vplon = vecmax(abs(plates))
let ion   = -i(vvdd)*1e6
let istat = $ioffv
if ion gt istat
  let istat = ion
end
echo "vplate_on_v = $&vplon"
echo "i_static_code7_ua = $&ion"
echo "i_static_ua = $&istat"

* ----------------------------------------------------------------------------
* Ratings, code 0 and code 7 at 2 Vpp differential, 2.7 GHz
* ----------------------------------------------------------------------------
alter @vp[sin] = [ 0.6  0.5 2.7g ]
alter @vn[sin] = [ 0.6 -0.5 2.7g ]
foreach code 0 7
  let k = floor($code/4)
  let vb = k*vddc
  alter vb0 dc = $&vb
  alter vb1 dc = $&vb
  alter vb2 dc = $&vb
  tran 2p 6n 2n
  let vgd = vector(3)
  let vgs = vector(3)
  let vdb = vector(6)
  let vgd[0] = vecmax(abs(v(xbank.g0) - v(xbank.a0)))
  let vgd[1] = vecmax(abs(v(xbank.g1) - v(xbank.a1)))
  let vgd[2] = vecmax(abs(v(xbank.g2) - v(xbank.a2)))
  let vgs[0] = vecmax(abs(v(xbank.g0) - v(xbank.b0p)))
  let vgs[1] = vecmax(abs(v(xbank.g1) - v(xbank.b1p)))
  let vgs[2] = vecmax(abs(v(xbank.g2) - v(xbank.b2p)))
  let vdb[0] = vecmax(abs(v(xbank.a0)))
  let vdb[1] = vecmax(abs(v(xbank.b0p)))
  let vdb[2] = vecmax(abs(v(xbank.a1)))
  let vdb[3] = vecmax(abs(v(xbank.b1p)))
  let vdb[4] = vecmax(abs(v(xbank.a2)))
  let vdb[5] = vecmax(abs(v(xbank.b2p)))
  let low = vector(6)
  let low[0] = vecmin(v(xbank.a0))
  let low[1] = vecmin(v(xbank.b0p))
  let low[2] = vecmin(v(xbank.a1))
  let low[3] = vecmin(v(xbank.b1p))
  let low[4] = vecmin(v(xbank.a2))
  let low[5] = vecmin(v(xbank.b2p))
  let vpmin = vecmin(low)
  let vgd = vecmax(vgd)
  let vgs = vecmax(vgs)
  let vdb = vecmax(vdb)
  let vlv = vgd
  if vgs gt vlv
    let vlv = vgs
  end
  if vdb gt vlv
    let vlv = vdb
  end
  echo "v_gd_max_code{$code}_v = $&vgd"
  echo "v_gs_max_code{$code}_v = $&vgs"
  echo "v_db_max_code{$code}_v = $&vdb"
  echo "v_plate_min_code{$code}_v = $&vpmin"
  if $code = 0
    echo "v_lv_max_v = $&vlv"
  end
  echo "v_lv_max_code{$code}_v = $&vlv"
  destroy all
end
.endc
.end
