* ============================================================================
* xcore.sp  Tail-less complementary cross-coupled pair
* ============================================================================
* The PMOS pair is cross-coupled at DC and sets the tank common mode at one
* Vsg below vdd. The NMOS gates are AC-coupled from the opposite tank node and
* fed from vbn, so the replica bias, not the common mode, sets the current.

.subckt xcore tp tn vbn vdd vss

* pmos pair
xmp1   tp   tn   vdd  vdd  sg13_lv_pmos  w=168u   l=0.13u  ng=84   ; common-mode headroom at 1.08 V, narrowed for the band top
xmp2   tn   tp   vdd  vdd  sg13_lv_pmos  w=168u   l=0.13u  ng=84   ; as xmp1

* nmos pair
xmn1   tp   gn1  vss  vss  sg13_lv_nmos  w=104u   l=0.13u  ng=52   ; 2.3 mA mean, moderate inversion
xmn2   tn   gn2  vss  vss  sg13_lv_nmos  w=104u   l=0.13u  ng=52   ; as xmn1

* gate coupling, four times the NMOS gate capacitance
xcc1   tn   gn1            cap_cmim      w=24u    l=24u            ; 870 fF, 80 % of the swing reaches the gate
xcc2   tp   gn2            cap_cmim      w=24u    l=24u            ; as xcc1

* gate feed from vbn
xrf1   vbn  gn1  vss       rppd          w=2u     l=3.5u   b=0     ; about 500 ohm, 0.5 ns with the gate node, 1.5 kohm across the tank
xrf2   vbn  gn2  vss       rppd          w=2u     l=3.5u   b=0     ; as xrf1

.ends xcore
