* ============================================================================
* bank.sp  Three-bit binary switched MIM capacitor bank
* ============================================================================
.subckt bank tp tn b0 b1 b2 vdd vss

* ----------------------------------------------------------------------------
* Mid-supply reference
* ----------------------------------------------------------------------------
* Two 100 kohm legs hold vmid at vdd/2 for 6 uA. Nothing draws DC from vmid.
xrmidhi vdd  vmid vss rppd w=0.5u l=16u b=11   $ 100 kohm, sets the static current
xrmidlo vmid vss  vss rppd w=0.5u l=16u b=11   $ matched to the upper leg

* ----------------------------------------------------------------------------
* Bit 0, one unit
* ----------------------------------------------------------------------------
* Drawn, each bit switches more capacitance than its share of units, and
* more so the larger bits, so the carry steps 1 to 2, 3 to 4 and 5 to 6 were
* up to 12 fF larger than the others and took the code overlap in
* oscillation to 19 MHz at ss_cold. Bits 0 and 1 have wider units to match.
* control
xinv0an bn0 b0  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0ap bn0 b0  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xinv0bn g0  bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0bp g0  bn0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* plate driver
* d0 follows vmid when the bit is off. When it is on the gate pull-downs
* hold the plates at vss and d0 follows them through the feed resistors.
xtg0n   vmid bn0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ no DC load, minimum size
xtg0p   vmid g0  d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrp0a   a0 d0 vss rppd w=0.5u l=12u b=7                     $ 54 kohm, code 0 Q above 35 at 2 GHz
xrp0b   b0p d0 vss rppd w=0.5u l=12u b=7

* capacitors
xc0a    tp a0  cap_cmim w=12.57u l=11.9u                    $ 226 fF, the 214 fF unit trimmed up so that steps 1 to 2 and 3 to 4 match the others
xc0b    tn b0p cap_cmim w=12.57u l=11.9u

* switch
xsw0    a0 g0 b0p vss sg13_lv_nmos w=40u l=0.13u ng=16      $ Q near 40 at 2 GHz, Coff keeps code 0 under 80 fF
xpd0a   a0  g0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     $ plate DC only
xpd0b   b0p g0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bit 1, two units
* ----------------------------------------------------------------------------
* control
xinv1an bn1 b1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1ap bn1 b1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xinv1bn g1  bn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1bp g1  bn1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* plate driver
xtg1n   vmid bn1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg1p   vmid g1  d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrp1a   a1 d1 vss rppd w=0.5u l=12u b=7
xrp1b   b1p d1 vss rppd w=0.5u l=12u b=7

* capacitors
xc1a1   tp a1  cap_cmim w=12.07u l=11.9u                    $ 217 fF, trimmed up for the step 3 to 4
xc1a2   tp a1  cap_cmim w=12.07u l=11.9u
xc1b1   tn b1p cap_cmim w=12.07u l=11.9u
xc1b2   tn b1p cap_cmim w=12.07u l=11.9u

* switch
xsw1    a1 g1 b1p vss sg13_lv_nmos w=80u l=0.13u ng=32      $ twice bit 0
xpd1a   a1  g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpd1b   b1p g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bit 2, four units
* ----------------------------------------------------------------------------
* control
xinv2an bn2 b2  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2ap bn2 b2  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xinv2bn g2  bn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2bp g2  bn2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* plate driver
xtg2n   vmid bn2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg2p   vmid g2  d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrp2a   a2 d2 vss rppd w=0.5u l=12u b=7
xrp2b   b2p d2 vss rppd w=0.5u l=12u b=7

* capacitors
xc2a1   tp a2  cap_cmim w=11.9u l=11.9u                     $ 214 fF unit, sets the mode overlap with bits 0 and 1
xc2a2   tp a2  cap_cmim w=11.9u l=11.9u
xc2a3   tp a2  cap_cmim w=11.9u l=11.9u
xc2a4   tp a2  cap_cmim w=11.9u l=11.9u
xc2b1   tn b2p cap_cmim w=11.9u l=11.9u
xc2b2   tn b2p cap_cmim w=11.9u l=11.9u
xc2b3   tn b2p cap_cmim w=11.9u l=11.9u
xc2b4   tn b2p cap_cmim w=11.9u l=11.9u

* switch
xsw2    a2 g2 b2p vss sg13_lv_nmos w=160u l=0.13u ng=64     $ four times bit 0
xpd2a   a2  g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpd2b   b2p g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends bank
