* ============================================================================
* varactor.sp  Inversion-mode PMOS varactor pair on the tuning pin
* ============================================================================
.subckt varactor tp tn vtune vdd vss

* coupling capacitors
* The bottom plate faces the tank, where its substrate parasitic is one more
* fixed tank capacitance, and the top plate faces the high-impedance gate.
* Each is two halves, because the kit allows at most 5625 um2 of MIM in one
* device.
XCP1 gp tp cap_cmim w=38.7u l=77.4u   ; 9 pF with XCP2, about 18x the most Cv, 6 pF costs 2.6 fF more least C at equal range
XCP2 gp tp cap_cmim w=38.7u l=77.4u
XCN1 gn tn cap_cmim w=38.7u l=77.4u   ; as XCP1 and XCP2
XCN2 gn tn cap_cmim w=38.7u l=77.4u

* varactors, source, drain and well on vtune
* The kit RF model charges its gate resistance RGO once per instance, not per
* finger, so each side is written as single-finger cells (m) with their own
* gate contact. The cells of one side share a mismatch draw on purpose.
* Overlap and fringe, the bulk of the least capacitance, go with the cell
* width, and the range goes with the gate area, so long cells give the same
* range for less least capacitance, at a lower Q near threshold.
* Drawn and extracted, the cells take the kit's post-layout model
* (pre_layout = 0), which gives 9 % less range than the schematic's, so 53
* cells a side hold the code overlap that 46 gave as a schematic.
XMP vtune gp vtune vtune sg13_lv_pmos w=2u l=0.35u ng=1 m=53 rfmode=1   ; l=0.35u halves the least C per fF of range, Q near 5 at threshold, 2 um as good as wider
XMN vtune gn vtune vtune sg13_lv_pmos w=2u l=0.35u ng=1 m=53 rfmode=1   ; 53 cells give one 214 fF bank step plus the code overlap when drawn

* gate bias
* Three diodes below vdd set vgb near vss at slow process and cold, where the
* varactor needs all of vtune to reach inversion, and near 0.27 V at fast
* process and hot, where it holds the gate oxide inside its rating at the
* top of vtune and takes the least capacitance further into depletion.
xpgb  gb1  gb1  vdd  vdd  sg13_lv_pmos  w=1u  l=1u  ng=1   ; tracks the varactor threshold
xngb1 gb1  gb1  gb2  vss  sg13_lv_nmos  w=1u  l=1u  ng=1
xngb2 gb2  gb2  vgb  vss  sg13_lv_nmos  w=1u  l=1u  ng=1
xrgb  vgb  vss  vss       rppd          w=0.5u l=49.365u b=7   ; 400 um in eight legs, under 1.5 uA at ff_hot, diodes in weak inversion
xcgb  vgb  vss            cap_cmim      w=58u  l=58u       ; 5 pF, holds vgb against the gates' swing

* gate feeds
XRP gp vgb vss rppd w=0.5u l=19u b=3  ; 40 kohm, a sixth of the loss at least vtune, 80 kohm adds 1.7 fF
XRN gn vgb vss rppd w=0.5u l=19u b=3  ; as XRP

.ends varactor
