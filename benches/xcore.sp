* ============================================================================
* xcore.sp  Operating point, gm and capacitance of the core
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The bias and its reference run from their own supply, so vvdd carries
* the core pair alone.
vvdd   vdd   0 dc {vdd}
vbench vddb  0 dc {vdd}

* ----------------------------------------------------------------------------
* Tank, primary mode
* ----------------------------------------------------------------------------
.include $ROOT/circuits/transformer.sp

* The core is drawn, so its parts' schematics are included here.
.include $ROOT/circuits/tswitch.sp
.include $ROOT/circuits/xcore.sp

vsw1 sw1 0 dc 0
vsw2 sw2 0 dc {vhv}
vsw3 sw3 0 dc {vhv}

xwindings t1 t2 t3 t4 transformer
xswitches t1 t2 t3 t4 sw1 sw2 sw3 0 tswitch

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
iref  vddb iref dc 50u
rref  vddb iref 1meg
xbias iref vddb t1 t4 vbn vbn vddb 0 bias

* ----------------------------------------------------------------------------
* Core and drive
* ----------------------------------------------------------------------------
* The feed chokes close the DC loop through the tank, so the core sets its
* own common mode, and open it at RF. The drive then reaches the core alone
* through the blocking caps, in antiphase for 1 V differential.
xcore tp tn vbn vdd 0 xcore

lfeedp tp t1 1m
lfeedn tn t4 1m
cblkp  tp dp 1u
cblkn  tn dn 1u
vdp    dp 0 dc 0 ac 0.5 0
vdn    dn 0 dc 0 ac 0.5 180

.control
set num_threads=1
let twopi = 2*pi

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let icore = -i(vvdd)*1e3
let vcm   = (v(tp) + v(tn))/2
let vbias = v(vbn)
let gmn   = @n.xcore.xmn1.nsg13_lv_nmos[gm]*1e3
let gmp   = @n.xcore.xmp1.nsg13_lv_pmos[gm]*1e3
let idn   = @n.xcore.xmn1.nsg13_lv_nmos[ids]*1e3
let gmid  = gmn/idn
echo "i_core_ma = $&icore"
echo "v_cm_v = $&vcm"
echo "vbn_v = $&vbias"
echo "gm_n_op_ms = $&gmn"
echo "gm_p_op_ms = $&gmp"
echo "gm_id_n = $&gmid"

* ----------------------------------------------------------------------------
* Differential admittance, 3 to 5 GHz
* ----------------------------------------------------------------------------
* Three points, because ngspice returns only the start frequency for lin 2.
ac lin 3 3g 5g
let ydiff = (i(vdn) - i(vdp))/2
let gm    = -2*real(ydiff)*1e3
let c     = imag(ydiff)/(twopi*frequency)*1e15
let gm3   = gm[0]
let gm5   = gm[2]
let c3    = c[0]
let c5    = c[2]
echo "gm_sum_ms = $&gm3"
echo "gm_sum_5g_ms = $&gm5"
echo "c_diff_ff = $&c3"
echo "c_diff_5g_ff = $&c5"
.endc
.end
