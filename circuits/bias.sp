* ============================================================================
* bias.sp  Replica bias that holds the core's mean current
* ============================================================================
* The replica is one eighth of a core NMOS, split in two halves coupled from
* tp and tn. Its gates are fed from vfb, which the top level joins to vbn, so
* the loop sets the mean replica current, swing included, to the iref copy. The replica caps are half the
* scaled value, so the replica sees half the core's gate swing and the core's
* mean current rises somewhat with swing. With the full scaled swing the
* envelope pulsed hard at ss_cold. At the slow corners a boost adds current
* into vbn, so the loop holds the replica higher where the core is weakest.

.subckt bias iref en tp tn vbn vfb vdd vss

* enable inverter
xmie    enb  en    vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only
xpie    enb  en    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; logic only

* reference input and x2 copy
xmref   iref iref  sref vss  sg13_lv_nmos  w=4u     l=1u     ng=2   ; 50 uA diode, long for matching
xmcopy  mcd  iref  scop vss  sg13_lv_nmos  w=8u     l=1u     ng=4   ; 100 uA
xrsref  sref vss   vss       rppd          w=0.5u   l=8u     b=0    ; 4.2 kohm, 0.2 V, a fifth of the copy's noise current
xrscop  scop vss   vss       rppd          w=0.5u   l=8u     b=0    m=2  ; half of xrsref, two of its units drawn around it
xmcen   pg   en    mcd  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; opens the copy when disabled

* pmos mirror, x2.9 into the replica
* Each mirror finger has its own degeneration unit, so xrsdio, xrssrc and
* xrsthr are written as parallel units in the finger counts.
xpdio   pg   pg    sdio vdd  sg13_lv_pmos  w=32u    l=0.5u   ng=8   ; 100 uA diode, low overdrive for headroom at 1.08 V
xpsrc   vbn  pg    ssrc vdd  sg13_lv_pmos  w=92u    l=0.5u   ng=23  ; 288 uA into the replica, saturated down to 0.35 V, scaled with the replica's 6 um
xrsdio  vdd  sdio  vss       rppd          w=0.5u   l=13u    b=0    m=8  ; 0.84 kohm, 84 mV, half of the mirror's noise current, one unit a finger
xrssrc  vdd  ssrc  vss       rppd          w=0.5u   l=13u    b=0    m=23 ; xrsdio over the mirror ratio
xpoff   pg   en    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; holds the mirror off when disabled

* slow-corner boost
* The sense NMOS sits on pg, one PMOS Vsg below vdd, so what it can sink
* falls with supply and slow process as the core's headroom does. The part
* of the threshold current it cannot sink goes x7.5 into vbn: about 110 uA
* at ss_hot and 145 uA at ss_cold, under 1 uA at tt and a few uA at ff_hot.
xpthr   thr  pg    sthr vdd  sg13_lv_pmos  w=8u     l=0.5u   ng=2   ; 25 uA threshold
xrsthr  vdd  sthr  vss       rppd          w=0.5u   l=13u    b=0    m=2  ; the mirror's 84 mV
xmsw    thr  en    sen  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; opens the sense when disabled
xmsen   sen  pg    vss  vss  sg13_lv_nmos  w=2.4u   l=1u     ng=1   ; can sink 1.5 x the threshold at tt, 0.3 to 0.5 x at ss, with pg 84 mV lower
xmex    thr  thr   vss  vss  sg13_lv_nmos  w=2u     l=1u     ng=1   ; takes the shortfall, off at tt
xmbo    pb   thr   vss  vss  sg13_lv_nmos  w=5u     l=1u     ng=1   ; shortfall x2.5
xpbd    pb   pb    vdd  vdd  sg13_lv_pmos  w=8u     l=0.5u   ng=2   ; diode for xpbo
xpbo    vbn  pb    vdd  vdd  sg13_lv_pmos  w=24u    l=0.5u   ng=6   ; x3 into vbn, saturated down to 0.4 V

* replica, one eighth of xmn1 in xcore, split across the two tank nodes
* Drawn in the core's 2 um finger at l = 0.13 um for tracking. The 6.5 um
* of the earlier sizing had 2.17 um fingers, so the replica lost 8 % of its
* width and xpsrc the same share, which keeps its current density and vbn.
* Each half senses one node. In the primary and secondary modes the tank
* is unbalanced and its common mode carries the fundamental, so a replica on
* one node alone pulsed the envelope; the two halves cancel that part.
xmrepp  vbn  grepp vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   ; 144 uA, the core's 2 um finger, xmn1 over 17.3 with xpsrc scaled alike
xmrepn  vbn  grepn vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   ; as xmrepp
xcrepp  tp   grepp           cap_cmim      w=4.2u   l=4.2u          ; 27 fF, half of one sixteenth of the core coupling cap
xcrepn  tn   grepn           cap_cmim      w=4.2u   l=4.2u          ; as xcrepp
xrrepp  vfb  grepp vss       rppd          w=0.5u   l=15u    b=0    ; about 8 kohm, 0.3 ns with the replica gate
xrrepn  vfb  grepn vss       rppd          w=0.5u   l=15u    b=0    ; as xrrepp

* start-up boost
* From en until the core has gain, a PMOS switch charges vbn and the core
* gates. The core has gain once vbn is up and the tank common mode has come
* down to where the core PMOS conduct. The common mode falls through the
* core NMOS, whose gate coupling caps draw their charge from vbn as it
* falls. Two senses hold the boost on. One compares the common mode with a
* PMOS threshold below vdd, as the core PMOS do. The other compares vbn with
* an NMOS threshold at the core's length. A short disable leaves the common
* mode part-way down while vbn and the core gates have been pulled low, so
* the first sense alone would read that state as arrived. The vbn sense acts
* once an enable: en low sets it, and once vbn has crossed its threshold it
* holds itself off until en falls again. The loop may run vbn below that
* threshold, at 1.32 V and -40 C, so in steady oscillation the sense is
* latched off and only the common-mode sense can turn the boost on.
xrcmp   tp   tcm   vss       rppd          w=0.5u   l=25u    b=0    ; about 13 kohm, 26 kohm across the tank, swing moved by under 0.1 %
xrcmn   tn   tcm   vss       rppd          w=0.5u   l=25u    b=0    ; as xrcmp, the two average the tank nodes
xpcm    cmok tcm   vdd  vdd  sg13_lv_pmos  w=8u     l=0.26u  ng=4   ; sense, wide so that it outweighs xmcs a little above the running common mode, long for less leakage with en low
xmcs    cmok iref  vss  vss  sg13_lv_nmos  w=0.5u   l=8u     ng=1   ; 3 to 4 uA from the reference diode's gate, holds cmok low until the sense conducts
xpvs    vlow vss   vdd  vdd  sg13_lv_pmos  w=0.5u   l=8u     ng=1   ; 1.2 to 2.6 uA load of the sense, always on
xmvs    vlow vbn   vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; the core's finger and length; outweighs xpvs above 0.30 V at ff_hot to 0.50 V at ss_cold, which the boost drives vbn past after each en edge
xmvk    cmok vlow  vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; outweighs xpcm, so the boost stays on while vbn is low whatever the common mode
xpvr    vlow en    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; logic only, sets vlow high with en low, so every en edge starts the boost
xmil    vlowb vlow vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only
xpil    vlowb vlow vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; logic only
xmvl    vlow vlowb svl  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; holds vlow low once it has fallen, many times xpvs's 2.6 uA, so vbn below xmvs's threshold does not restart the boost
xmve    svl  en    vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only, lets go of the hold with en low so that xpvr sets vlow
xmdi1   cmokb cmok vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only
xpdi1   cmokb cmok vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; logic only
xmdi2   bstoff cmokb sdi vss sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only
xmdi3   sdi  en    vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; logic only
xpdi2   bstoff cmokb vdd vdd sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; logic only
xpdi3   bstoff en  vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ; with en low both boost switches are off, so the wide pair leaks as a stack
xpbst1  bst  enb   vdd  vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; on while enabled
xpbst2  vbn  bstoff bst vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; on until the common mode arrives, vbn near 0.8 V 2 ns after en at ss_hot

* vbn filter and clamp
xcvbn   vbn  vss             cap_cmim      w=4.2u   l=4.2u          ; 27 fF, vbn is loaded mainly by the core gates through their feeds
xnoff   vbn  enb   vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; pulls vbn low when disabled

.ends bias
