* ============================================================================
* varactor.sp  Inversion-mode PMOS varactor pair on the tuning pin
* ============================================================================
.subckt varactor tp tn vtune vss

* coupling capacitors
* The bottom plate faces the tank, where its substrate parasitic is one more
* fixed tank capacitance, and the top plate faces the high-impedance gate.
XCP gp tp cap_cmim w=77.4u l=77.4u   ; 9 pF, about 10x Cv so that little of the ratio is lost
XCN gn tn cap_cmim w=77.4u l=77.4u   ; as XCP

* varactors, source, drain and well on vtune
* The kit RF model charges its gate resistance RGO once per instance, not per
* finger, so each side is 234 single-finger cells (m) with their own gate
* contact. The cells of one side share a mismatch draw on purpose.
XMP vtune gp vtune vtune sg13_lv_pmos w=1u l=0.17u ng=1 m=234 rfmode=1   ; l=0.17u keeps Q above 20 through threshold
XMN vtune gn vtune vtune sg13_lv_pmos w=1u l=0.17u ng=1 m=234 rfmode=1   ; 234 cells give one bank step plus the code overlap

* gate bias from vss
XRP gp vss vss rppd w=0.5u l=19u b=3  ; 40 kohm, bias-path Q near 300 at 4 GHz
XRN gn vss vss rppd w=0.5u l=19u b=3  ; 40 kohm, bias-path Q near 300 at 4 GHz

.ends varactor
