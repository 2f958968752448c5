* varactor bench: differential C and Q at 4 GHz against vtune
* ============================================================================
* varactor.sp  Varactor capacitance and Q across the tuning range
* ============================================================================

* tank nodes at 0.6 V common mode, differential drive
VTP  tp    0  dc 0.6  ac  0.5  sin(0.6  0.3 4e9)
VTN  tn    0  dc 0.6  ac -0.5  sin(0.6 -0.3 4e9)
VTU  vtune 0  dc 0.6
VDD  vdd   0  dc {vdd}

X1 tp tn vtune vdd 0 varactor

.option method=gear reltol=1e-4

.control
set num_threads=1
set names = ( v015 v030 v045 v060 v075 v090 vtop )

op
let vt = v(vdd) - 0.15
set vtop = "$&vt"
echo "vtop_v = $vtop"

* small signal, 10 mV sweep for the extremes
set cmin = 1e9
set cmax = -1e9
set qmin = 1e9
set vt = 0.15
while $vt lt $vtop + 0.005
  alter VTU dc = $vt
  ac lin 1 4e9 4e9
  let yd = -i(VTP)/(v(tp) - v(tn))
  let cs = 1e15*imag(yd)/(2*pi*4e9)
  let qs = imag(yd)/real(yd)
  if cs lt $cmin
    set cmin = "$&cs"
  end
  if cs gt $cmax
    set cmax = "$&cs"
  end
  if qs lt $qmin
    set qmin = "$&qs"
  end
  let nv = $vt + 0.01
  set vt = "$&nv"
end
let crange = $cmax - $cmin
echo "c_min_ff = $cmin"
echo "c_max_ff = $cmax"
echo "c_range_ff = $&crange"
echo "q_min = $qmin"

* small signal at the named steps
set k = 1
foreach vt 0.15 0.30 0.45 0.60 0.75 0.90 $vtop
  alter VTU dc = $vt
  ac lin 1 4e9 4e9
  let yd = -i(VTP)/(v(tp) - v(tn))
  let cs = 1e15*imag(yd)/(2*pi*4e9)
  let qs = imag(yd)/real(yd)
  echo "c_{$names[$k]}_ff = $&cs"
  echo "q_{$names[$k]} = $&qs"
  let kk = $k + 1
  set k = "$&kk"
end

* large signal, 0.3 V per node, fundamental current over voltage
* The gate bias settles in about 130 ns, but the operating point already
* holds the gate at vss, so 1 ns of drive before the 4-period window is enough.
set k = 1
set lmin = 1e9
set lmax = -1e9
foreach vt 0.15 0.30 0.45 0.60 0.75 0.90 $vtop
  alter VTU dc = $vt
  tran 1p 2n 0 1p
  linearize
  let isin = -i(VTP)*sin(2*pi*4e9*time)
  let icos = -i(VTP)*cos(2*pi*4e9*time)
  meas tran ia integ isin from=1n to=2n
  meas tran ib integ icos from=1n to=2n
  let cl = 1e15*(2*ib/1n)/(0.6*2*pi*4e9)
  let ql = ib/ia
  echo "cls_{$names[$k]}_ff = $&cl"
  echo "qls_{$names[$k]} = $&ql"
  if cl lt $lmin
    set lmin = "$&cl"
  end
  if cl gt $lmax
    set lmax = "$&cl"
  end
  let kk = $k + 1
  set k = "$&kk"
end
let lrange = $lmax - $lmin
echo "cls_min_ff = $lmin"
echo "cls_max_ff = $lmax"
echo "cls_range_ff = $&lrange"

* gate oxide at the top of the range, 0.5 V per node
alter VTU dc = $vtop
alter @VTP[sin] = [ 0.6  0.5 4e9 ]
alter @VTN[sin] = [ 0.6 -0.5 4e9 ]
tran 1p 2n 0 1p
let vox = v(vtune) - v(x1.gp)
meas tran vox_peak_v max vox from=1n to=2n
meas tran vox_low_v  min vox from=1n to=2n
.endc

.end
