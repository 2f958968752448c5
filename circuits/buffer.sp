* ============================================================================
* buffer.sp  AC-coupled self-biased tank buffer
* ============================================================================

.subckt buffer inp inn outp outn en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Xenp     enb    en     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   ; drives four small switch gates
Xenn     enb    en     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
Xcc_p    gate_p inp               cap_cmim     w=10u   l=10u          ; 150 fF, about 6x the gate node for the small swing at the band bottoms
Xrfb_p   gate_p fb_p   vss        rppd         w=0.5u  l=20u  b=1     ; 21 kohm, bias settles in under 5 ns and the high-pass stays below 0.5 GHz
Xsn_p    fb_p   en     mid_p  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; feedback switch, passes mid-rail at every corner
Xsp_p    fb_p   enb    mid_p  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
Xpd_p    gate_p enb    vss    vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   ; disabled gate parked low, no trip-point current
Xp1_p    mid_p  gate_p vdd    vdd sg13_lv_pmos w=16u   l=0.13u ng=16  ; gain stage, its input C offsets part of the core's pushing
Xn1_p    mid_p  gate_p vss    vss sg13_lv_nmos w=8u    l=0.13u ng=8
Xp2_p    outp   mid_p  vdd    vdd sg13_lv_pmos w=7.7u  l=0.13u ng=7   ; 20 fF driver, cut from 13.2u for the power margin
Xn2_p    outp   mid_p  vss    vss sg13_lv_nmos w=3.5u  l=0.13u ng=3   ; p/n ratio 10% above stage 1 to centre the output

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
Xcc_n    gate_n inn               cap_cmim     w=10u   l=10u
Xrfb_n   gate_n fb_n   vss        rppd         w=0.5u  l=20u  b=1
Xsn_n    fb_n   en     mid_n  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xsp_n    fb_n   enb    mid_n  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
Xpd_n    gate_n enb    vss    vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xp1_n    mid_n  gate_n vdd    vdd sg13_lv_pmos w=16u   l=0.13u ng=16
Xn1_n    mid_n  gate_n vss    vss sg13_lv_nmos w=8u    l=0.13u ng=8
Xp2_n    outn   mid_n  vdd    vdd sg13_lv_pmos w=7.7u  l=0.13u ng=7
Xn2_n    outn   mid_n  vss    vss sg13_lv_nmos w=3.5u  l=0.13u ng=3

.ends buffer
