* ============================================================================
* tswitch.sp  Thick-oxide switches that set the transformer mode
* ============================================================================
* Each switch is written as the drawn fingers extract: one kit device per
* finger (ng = 1, w = finger width, m = finger count) with the per-finger
* diffusion area and perimeter of a row of shared fingers. Drain is the net
* with interior diffusions only, source holds both row ends. Written with ng
* instead, the model hides most of the junction and channel capacitance
* behind its bulk resistance, which the extracted fingers do not have.
*
* l = 0.6 um, because the kit rates the HV-NMOS gate at 3.3 V only from
* that length, and the on gates sit at vhv less the tank common mode.
*
* Each gate is fed through about 21 kohm of rppd, so that it follows its
* channel at the oscillation frequency. The gate corner lies below 10 MHz
* for every switch, and the static pins need no faster time constant.

.subckt tswitch t1 t2 t3 t4 sw1 sw2 sw3 vss

* S1, primary top to secondary top
xs1   t1  g1  t3  vss  sg13_hv_nmos  w=10u  l=0.6u  ng=1  m=68  ad=1.9p  as=1.944p  pd=10.38u  ps=10.68u  ; carries the secondary-mode tank current against 4.4 ohm of winding
xrg1  sw1 g1  vss      rppd          w=0.5u l=40u   b=0                                                   ; about 21 kohm

* S2, primary end to secondary end
xs2   t2  g2  t4  vss  sg13_hv_nmos  w=10u  l=0.6u  ng=1  m=36  ad=1.9p  as=1.983p  pd=10.38u  ps=10.95u  ; primary-mode current; its off capacitance sits across the tank in the secondary mode
xrg2  sw2 g2  vss      rppd          w=0.5u l=40u   b=0                                                   ; about 21 kohm

* S3, primary end to secondary top
xs3   t2  g3  t3  vss  sg13_hv_nmos  w=10u  l=0.6u  ng=1  m=22  ad=1.9p  as=1.968p  pd=10.38u  ps=10.85u  ; half of S1's width: the series mode has swing to spare, and the off capacitance sits across the parallel band top
xrg3  sw3 g3  vss      rppd          w=0.5u l=40u   b=0                                                   ; about 21 kohm

.ends tswitch
