==========================
Auric-tank design notes
==========================

Each note records a design failure met while sizing the first cut, its
cause and the fix. Figures name the bench and corner that produced them.
Runs were made on the schematic with ``signoff sim signoff/auric_tank.toml
BENCH --corner CORNER --samples 0``, or with the whole ``signoff run``
where a note says so. Trials outside the benches were plain ngspice decks
built from the same circuits and fixture, and were not kept.

1 Varactor range short of the code step
=======================================

The first varactor (115 single-finger sg13_lv_pmos cells a side, l =
0.17 um, 2.65 pF coupling caps) gave about 72 fF of differential range
against a bank step of about 100 fF. The tuning bench at tt then gave
every one of its 28 code overlaps negative, from -143 MHz (parallel,
codes 0 and 1) to -28 MHz (series, codes 6 and 7).

The range cannot be bought with channel length without losing Q. The
varactor block bench at tt gave the trade below at 4 GHz.

===========  ==========  ====================
l (um)       Q           range (fF, diff.)
===========  ==========  ====================
0.17         23.5        70
0.20         13.4        93
0.25         8           122
0.35         4.3         190
===========  ==========  ====================

The fix keeps l = 0.17 um and raises the cell count, first to 230 and
then to 300 a side, with the coupling caps scaled to 6.7 pF so that the
division ratio stays. The bank unit went from 230 fF to 180 fF and then
to 200 fF a side. The varactor bench now gives 192 fF of range at tt
(301 to 493 fF) with a least Q of 26.6, and the tuning bench gives code
overlaps of at least 61 MHz at every corner. The least capacitance is
well over the 130 fF budget, which the band top could afford.

2 Gate resistance of the RF MOS model
=====================================

The kit's RF MOS model adds its gate resistance once per instance, not
per finger. A multi-finger varactor instance therefore showed a Q well
below that of the same area drawn as single fingers. Each varactor side
is written as one single-finger device with m, so that every cell has
its own gate resistance. The m copies share one mismatch draw, which is
accepted for a tuning element.

3 Start-up held back by the gate feed
=====================================

With 4 kohm gate feeds in the core and a 1 pF vbn capacitor, the startup
bench at tt reached a settled swing in the series mode only (24.4 ns).
The other three modes printed no settled swing at 50 ns. The NMOS gates
are coupled to the opposite tank node, so the tank's common-mode descent
from near vdd to its running level pulled the gates down with it, and
the 4 kohm feed restored them only in about 20 ns. The vbn node also
slewed, because 200 uA had to charge 1 pF and the gate caps behind the
feeds.

The feeds were cut to 500 ohm (0.5 ns with the gate node) and the vbn
capacitor to 27 fF, so that vbn is loaded mainly by the core gates
through their feeds. The feeds load the tank by about 1.5 kohm
differential, a few percent of the lowest Rp.

Even so, the mirror must move about 2 pC into the core coupling caps at
the en edge, because the tank side of each cap falls by about 0.55 V
while its gate side rises by about 0.6 V. At ss_hot the secondary and
parallel modes then took 30.7 and 31.4 ns. A start-up boost was added to
the bias. A PMOS pair from vdd to vbn conducts from the en edge until a
copy of en delayed by about 1.5 ns (20 kohm and 75 fF, two inverters)
arrives, and it is off in both steady states. The whole sign-off run
then gave 10.4 to 12.3 ns at tt and 17.0 to 27.4 ns at ss_hot.

4 Replica mirror out of headroom at ss_cold
===========================================

The PMOS mirror of the bias had l = 1 um and an overdrive near 0.3 V.
At ss_cold (1.08 V, -40 C) its output device, with vbn at 0.71 V, sat in
triode and delivered 162 uA instead of 200 uA, and the core power at
ss_cold fell to 2.4 to 3.7 mW in the coverage bench. The mirror was
rebuilt at l = 0.5 um with four times the width, which brings the
overdrive to about 0.1 V. The copy then delivered 222 uA of its 233 uA
target at ss_cold (DC operating point).

5 Core loop gain too low at the band bottoms
============================================

At ss_hot the coverage bench found no oscillation in the secondary and
parallel modes at code 7 with most varactor capacitance (11 mVpp and
0.5 mVpp), and 377 mVpp in the primary mode. The core pair, at 48 um
and 96 um, ran at a gm/Id near 9 and gave about 25 mS in all at tt. An
AC run of the tank with the core replaced by a common-mode holder gave
about 11 mS of tank loss in the parallel mode at ss_hot.

The core was widened in steps to 104 um (NMOS) and 200 um (PMOS), with
the coupling caps and the replica scaled with it, and the replica
current raised from 200 uA to 288 uA. At 300 uA the power row at tt
gave 8.05 mW, which is why the current stops there. The xcore bench now gives 37.6 mS
at tt and 31.4 mS at ss_hot at the operating point. A wider core
(128 um and 208 um) pulsed the envelope at tt (section 7), and wider
switches cost mode overlap (section 8), so neither was kept.

6 Lossy junctions of the HV switches
====================================

The tswitch bench gives a differential tank Q at 4 GHz of only 3.0 to
4.2 in the four modes at tt, against about 8 for the windings alone, and
one tank node in the primary and secondary modes carries about 9 mS to
vss. A single 640 um sg13_hv_nmos with source and drain driven together
gave 4.7 mS and 162 fF at 4 GHz, a Q below 1. The kit's HV model carries
a bulk resistance of 0.002 ng/w (about 100 ohm here) in series with the
junctions, even with rfmode = 0, so the loss grows with the finger
count. The same device at ng = 8 gave 3.0 mS and 374 fF, at ng = 4
1.9 mS and 424 fF. Fewer fingers lower the loss but reveal the junction
capacitance that the bulk resistance hid.

The drawn switch extracts as one device per finger at ng = 1, whose
bulk resistance is 0.002/w each, so the ng form understated the tank
capacitance (101 to 242 fF differential against a real 148 to 338 fF per
mode) and overstated its loss. The fix writes each switch as the
extraction gives it, one kit line with m = finger count and the
per-finger diffusion geometry, and resizes the three switches at l =
0.6 um (Transformer switch geometry, sections 5 and 6). Their Q with the tank tuned to 4 GHz is now
5.13 to 5.29 at tt. The bench's own Q at 4 GHz stays at 3.10 to 4.49,
because it also falls with the switch capacitance, and no width reached
5 on that figure.

7 Envelope pulsing in the replica loop
======================================

With the replica on tp alone, the startup bench showed a steady envelope
that still pulsed in the primary and parallel modes. At ss_hot, primary
mode, code 7, it swung between about 0.3 and 1.5 Vpp with a period near
9 ns. Trials at that point showed that it was not set by the bias time
constants alone. It stayed with the replica made four times less
sensitive to swing, with the vbn capacitor at 0.1 pF or 1 pF, with the
switch gate and varactor bias resistors cut tenfold, and with an ideal
capacitor in place of the bank. With vbn held by an ideal source at its
running level (0.54 V) the core did not start at all, so the running
point lay in class C, where the envelope gain to vbn is very high. In
the unbalanced primary and secondary modes the tank common mode carries
the fundamental, which a replica on one node turns into a large error.

The replica was split into two halves, one coupled from each tank node,
which removed the pulsing at tt. At ss_cold the envelope still pulsed
(6 ns period, 0.95 to 1.41 Vpp in the secondary mode) until the gate
feeds were cut to 500 ohm and the vbn capacitor to 27 fF. With the
core at 104 um it pulsed again at ss_cold, between 0.7 and 1.6 Vpp.
The replica caps were then halved, so that the replica sees half the
core's gate swing and the core's mean current rises somewhat with
swing. The startup bench prints envelope_ripple_pct over its last 10 ns
beside each start-up time. The whole sign-off run gave at most 1.2 % at
tt, 4.3 % at ss_hot and 0.5 % at ff_hot, but 37 % and 52 % in the
secondary and parallel modes at ss_cold, where the parallel mode has no
settled swing.

Replica caps at a third of the scaled value settled every mode at
ss_cold (ripple 1 % or less), but the mean current then grew more with
swing and the power row at tt gave 8.6 mW. Lowering the replica current
to 250 uA to recover the power brought the pulsing back at ss_cold, and
a 275 uA replica at 40 % sensitivity missed the start-up row at ss_hot
(32.8 ns) and the power row (8.06 mW). The present sizes keep every row
at tt and leave the ss_cold start-up open.

8 Mode overlap against switch width and swing
=============================================

With S1 and S2 at 960 um the whole sign-off run gave a secondary to
parallel overlap of 25 MHz at tt and -124 MHz at ff_hot. In the
secondary and primary modes both on switches load one tank node, so
their capacitance narrows those modes' capacitance ratio. S1 and S2 went
back to 640 um. The ff_hot overlaps stay the weakest, because the swing
is largest there (up to 2.4 Vpp) and the large-signal capacitance of
the varactor and the junctions at the least-capacitance end rises with
swing, which lowers each band's top.

9 Bench error in the tuning direction
=====================================

The first coverage and startup decks took vtune = 0.15 V as the most
varactor capacitance. The varactor's source, drain and well sit on
vtune with the gates held near vss, so its capacitance rises with vtune.
The decks now take vdd - 0.15 V as most capacitance and 0.15 V as least.

10 Buffer swing at the band ends
================================

With 200 mVpp a side at its input, the first buffer reached only 60 %
of vdd at 5.3 GHz at tt in its block bench, and 19 % at ss_cold. An
earlier version with an enable NMOS in series with each first stage had
less drive still. In the whole oscillator the tank swing is much larger
than that drive, and the function bench meets 90 % at every corner. The
coverage bench, which prints out_swing_pct at the band ends as well,
gives its lowest figure at ss_hot in the parallel mode at code 7 with
most varactor capacitance, where the tank swing is lowest.

The buffer bench now sweeps 2, 4, 5 and 6 GHz at 600 mVpp differential
and judges each output over two halves of its window. A self-biased
inverter sits at its trip point, which at ss_cold lies near threshold.
A scratch deck gave a fanout-of-one gain-bandwidth of 4.4 GHz at
ss_cold, 6.8 GHz at ss_hot and 12.8 GHz at tt, so each stage has a gain
near 1 at 6 GHz at the slow corners. A resized buffer (180 fF coupling,
4.6 kohm bias, l = 0.2 um first-stage NMOS) reached 95 % at 6 GHz at
tt and 96.9 % at ss_hot with 0.71 Vpp at 4 GHz, against 69.5 % for the
present buffer, but took 1.25 mW at tt against 0.95 mW and 40.5 fF of
input capacitance against 27.6 fF. The power row leaves no room for
the extra 0.3 mW, so the present buffer stays. At 600 mVpp neither
buffer reaches 90 % above about 4 GHz at the slow corners.

11 Start-up control run
=======================

The startup bench keeps a seeded random current across the tank, sized
for 1 mV rms with the core disabled. With the final circuits, 56 uA rms
in 10 ps steps gave 0.93 to 1.04 mV rms across the four modes at tt,
code 7, most varactor capacitance. The same bench was run once at tt
without that source, as a plain ngspice deck built from the same
circuits. The oscillator still started, from the solver's residue and
the asymmetry of the unbalanced modes, in 14.1 to 19.6 ns, against 10.4
to 12.4 ns in the same deck with the source at 44 uA rms, an earlier
sizing that gave 0.73 to 0.81 mV rms. A start-up time from such a
run depends on numerical noise. The bench has since dropped the source
for the specified imbalance at the en edge (section 36).

12 Band top after the per-finger switches
=========================================

With the switches in their per-finger form the coverage bench at tt gave
an f_max of 4.875 GHz, because the real switch capacitance adds 31 to
178 fF differential per mode (Transformer switch geometry, section 8).
The mode overlaps grew to 175 MHz or more at tt, which left room to give
capacitance back. The trials below were run with ``signoff sim
signoff/auric_tank.toml coverage`` on scratch copies of the project
(f_max at tt and ff_hot, least mode overlap, least band-bottom swing and
buffer output at ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 46 11 11 11 21

   * - Change
     - f_max tt (GHz)
     - f_max ff_hot (GHz)
     - overlap (MHz)
     - ss_hot band bottom
   * - core pair and replica scaled to 0.75 at 3.9 mA
     - 5.11
     - not run
     - not read
     - three modes do not start
   * - switches at 480, 320 and 320 um
     - 5.03
     - not run
     - not read
     - 214 mVpp, 31 % of vdd
   * - wiring estimate 30 fF a node, varactor 260 cells on 9 pF
     - 5.01
     - not run
     - 224 at tt
     - 616 mVpp, 84 %
   * - as above with the PMOS pair at 170 um
     - 5.11
     - not run
     - 273 at tt
     - 588 mVpp, 71 %
   * - as above with a 180 fF bank unit and 234 varactor cells
     - 5.18
     - 5.09
     - 33 at ff_hot
     - 775 mVpp, 89 %
   * - as above with 150 fF buffer coupling caps (kept)
     - 5.18
     - not run
     - 204 at tt
     - 766 mVpp, 100 %

The first cut's 100 fF per tank node of estimated wiring was replaced by
30 fF, computed from the process specification (section 2.17) for a
TopMetal2 run from the core edge to the varactor, buffer and bias. The
wiring inside the core is extracted once the core is drawn. The kept
sizes give an f_max of at least 5.09 GHz and a mode overlap of at least
33 MHz over the four corners on the schematic. A lower replica current
(263 uA) brought the power at tt to 7.50 mW but cut the secondary band
bottom at ss_hot to 547 mVpp and its buffer output to 82 %, so the
288 uA replica stays.

13 Top of the band with the core drawn
======================================

Magic writes every switch and pair finger as its own device with its
own diffusion areas, which the schematic now copies for the switches.
The first drawing extracted 316 fF and 306 fF of wiring on tp and tn,
about 210 fF differential in the parallel mode. The second drawing cut
that to 266 fF and 215 fF (about 188 fF differential) by moving the tank
buses in beside the pair and shortening the bank lanes (Auric-tank core
layout, section 3). The drawn core's coverage deck at tt then gave an
f_max of 4.745 GHz against 5.18 GHz on the schematic, so the row
f_max_drawn stays open. Most of the remaining wiring sits inside the
pair and switch cells, and the next levers are a folded switch row, so
that tp and tn meet over the pair, and fewer pair rows on the tank
metals.

One top-of-band transient of the extracted core took about 150 s of CPU
(``signoff sim signoff/auric_core.toml coverage --corner tt``), against
about 8 s on the schematic, because the extracted netlist holds about
600 single-finger devices. The drawn core's configuration therefore runs
that one case only, and the models configuration still simulates the
core's schematic.

14 Envelope loop in steady oscillation
======================================

The loop bench now also steps iref by 5 % in steady oscillation at both
band ends of every mode and reads the phase margin from the overshoot of
the per-period core current (Auric-tank replica loop notes, section 2).
On the first cut it gave 0 deg at ss_cold (a limit cycle in the
secondary and parallel modes at code 7) and at ss_hot, where the AC part
had given 113 deg. With the present tank it gives the figures below
(``signoff sim signoff/auric_tank.toml loop --corner CORNER``).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Corner
     - AC (deg)
     - step (deg)
     - worst case
   * - tt
     - 115.0
     - 55.8
     - secondary, code 7, 12.5 % overshoot
   * - ss_cold
     - 115.3
     - 0
     - secondary, code 7, 351 uA of ripple before the step
   * - ss_hot
     - 115.5
     - 0
     - primary, secondary and parallel at code 7, 40 to 48 uA of ripple
   * - ff_hot
     - 113.7
     - 69.8
     - secondary, code 0, 1.6 % overshoot

The core runs in class C at the slow corners. With vbn held by an ideal
source the swing is bistable, and the replica can move vbn only as fast
as it drives the core gates through their feeds. Two rounds of trials on
the replica feeds, its sensitivity, the mirror current and RC networks
on vbn are recorded in the replica loop notes (sections 5 and 7). Replica
feeds of about 2 kohm settled every code 7 case at ss_cold (63 to 71 deg
in single-case decks) but raised the core current at tt from 5.34 to
6.32 mA, about 1.2 mW over the power row. A third round, with the core
extracted, added a boost that feeds vbn only where the reference mirror's
headroom shows slow process or low supply, and raised the mirror from 288
to 313 uA. It meets the row at every corner (Auric-tank replica loop
notes, section 8). The startup row is still met at
ss_cold (at most 15.0 ns), but its secondary-mode envelope ripples by
36 %.

15 Crossings of the ranges
==========================

The block benches and the coverage bench were run once at the crossings
below (``make crossings`` with the coverage bench added,
``signoff sim benches/crossings.toml BENCH --samples 0``), outside the
sign-off run. The table gives the figures that bear on the rows.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 14 14

   * - Crossing
     - f_max (GHz)
     - f_min (GHz)
     - mode overlap (MHz)
     - swing (mVpp)
     - buffer output (%)
     - xcore gm (mS)
   * - ss, 1.32 V, -40 C, wcs
     - 5.242
     - 2.052
     - 271
     - 1900
     - 108.4
     - 38.4
   * - ff, 1.08 V, 85 C, bcs
     - 5.105
     - 2.044
     - 72
     - 1197
     - 104.5
     - 33.1
   * - ff, 1.32 V, -40 C, bcs
     - 5.129
     - 2.124
     - 69
     - 2210
     - 104.9
     - 41.9
   * - ff, 1.32 V, 85 C, wcs
     - 5.059
     - 1.941
     - 170
     - 1447
     - 102.9
     - 38.6
   * - ss, 1.08 V, 85 C, bcs
     - 5.223
     - 2.061
     - 198
     - 904
     - 102.5
     - 28.4

Every row that the coverage bench feeds holds at each crossing. The
power at ss, 1.32 V and -40 C reaches 8.81 mW, which no row judges,
because the power row holds at typical only. The buffer bench's fixed
600 mVpp drive gives only 44.5 % at 6 GHz at ss, 85 C with bcs
passives, but the tank swing there is at least 904 mVpp, and the buffer
output in the whole oscillator is 102.5 %. The tank switches keep a
q_tank of 3.9 to 7.3 in the modes read and the varactor a least Q of 22.6 across the
crossings.

16 Core simulated extracted
===========================

Both configurations now simulate the core as extracted from its layout.
Magic writes each drawn finger as its own device (604 of them), and one
top-of-band transient of that netlist took about 150 s. ``make pex``
therefore extracts the core with ``signoff extract`` and writes each set
of fingers that share their nets, model, w and l once, with m equal to the
finger count and the mean of their diffusion areas and perimeters
(layout/merge_fingers.py, 36 instances). The junctions, the HV model's
per-finger bulk resistance and the kit's mismatch, which scales as
1/sqrt(m w l), stay those of the drawn fingers, and the capacitors pass
through unchanged. Sign-off matches the merged netlist against the
schematic before it simulates it. The top-of-band case of the drawn core
(``signoff sim signoff/auric_core.toml coverage --corner tt``) gave
4.7448 GHz from both netlists, in 23 s of wall time from the merged one.

The drawn core misses the top of the band. The coverage bench at tt with
the core extracted (``signoff sim signoff/auric_tank.toml coverage
--corner tt --samples 0``) gave the band ends below. The power row holds
at 7.44 mW, and the buffer output at both band ends is 105.6 % or more.

The band ends are listed below in GHz.

=========  =========  =========
Mode       Bottom     Top
=========  =========  =========
series     1.977      2.547
primary    2.434      3.079
secondary  3.030      3.844
parallel   3.840      4.745
=========  =========  =========

f_max misses by 255 MHz, and the secondary and parallel modes overlap by
4.1 MHz against 30 MHz. In the parallel mode tp with t3 and tn with t2
are one node each, and the extraction adds 85 fF between them (43 fF
inside the pair, 41 fF across the S3 straps) and about 227 fF and 189 fF
from each to the other nets, about 188 fF differential in all. Both
misses are listed in signoff/pending.

The planted circuit fault of the first cut took the first NMOS coupling
cap from the same tank side. That cap is now drawn, so a patch to its
schematic no longer changes what is simulated and only fails LVS. The
circuit fault is now in the bias, which is still a schematic: the
reference copy's enable switch driven from enb, so that the mirror
carries no current while enabled. With it, the function bench at tt
found no oscillation (``signoff sim signoff/auric_tank.toml function
--corner tt``, on a patched copy).

The ratings bench also powers the oscillator up in each mode setting in
the order that the datasheet gives (vdd over 10 ns with en low, en at
12 ns, the switch pins to vhv from 15 ns). At ff_hot the largest gate to
channel voltage of a switch during power-up was 1.86 V, against 2.88 V in
steady oscillation (``signoff sim signoff/auric_tank.toml ratings
--corner ff_hot --samples 0``).

17 Top of the band with the core extracted
==========================================

Three changes brought back the rows that the extracted core had missed
(section 16). Each was run on the tank that the previous one left.

1. The varactor was rebuilt on long cells. Its least capacitance is
   mostly overlap and fringe, which goes with the cell width, while its
   range goes with the gate area. At l = 0.35 um, 39 cells of 2 um a side
   gave 91.8 fF least and 225.9 fF most differential capacitance at tt,
   against 244.5 and 409.9 fF from 234 cells at l = 0.17 um, for the same
   code overlap (``signoff sim signoff/auric_tank.toml varactor --corner
   tt``). Its least Q at 4 GHz fell from 25.3 to 4.8, but the least swing
   at ss_hot rose, because the tank lost more capacitance than it gained
   loss. The coverage bench at tt then gave 5.068 GHz.
2. The core layout was redrawn for less tank wiring (Auric-tank core
   layout, section 6). The parallel-mode differential wiring fell from
   188 fF to 137 fF, at the cost of the S3 strap resistance (1.22 ohm).
3. With the replica bias of section 14, the mode overlap at ff_hot was
   -81.7 MHz, between the secondary top at 4.024 GHz and the parallel
   bottom at 4.106 GHz. The swing of up to 2.4 Vpp there drives the
   varactor through much of its curve, which narrows each mode's range.
   The bank unit was raised from 180 to 214 fF and the varactor to 46
   cells a side to keep the code overlap.

The coverage bench on the final circuit gave the figures below
(``signoff sim signoff/auric_tank.toml coverage --corner CORNER
--samples 0``).

=========  ===========  ===========  ==================  ===========
Corner     f_max (GHz)  f_min (GHz)  mode overlap (MHz)  power (mW)
=========  ===========  ===========  ==================  ===========
tt         5.127        2.016        221.2               7.85
ss_cold    5.160        2.012        304.7               6.97
ss_hot     5.083        1.896        294.7               7.06
ff_hot     5.061        2.028        54.2                10.0
=========  ===========  ===========  ==================  ===========

The code overlap at ss_hot, its worst corner before, was 38.0 MHz
(``signoff sim signoff/auric_tank.toml tuning --corner ss_hot``). The
startup bench gave 12.2 ns at ss_cold and 17.1 ns at ss_hot, and the loop
bench 66.0 deg at ss_cold, 63.4 deg at ss_hot and 55.5 deg at tt. The power row holds at tt
only. DRC and LVS of the redrawn core pass (``signoff run
signoff/auric_core.toml --only drc,lvs``, core.area_um2 = 38493).

The crossings of section 15 were run again on the final circuit, with the
core extracted (``make crossings``, 2026-12-23). The figures below bear on
the rows.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 14 14

   * - Crossing
     - f_max (GHz)
     - f_min (GHz)
     - mode overlap (MHz)
     - swing (mVpp)
     - buffer output (%)
     - power (mW)
   * - ss, 1.32 V, -40 C, wcs
     - 5.157
     - 2.008
     - 294
     - 1782
     - 108.2
     - 8.74
   * - ff, 1.08 V, 85 C, bcs
     - 5.073
     - 2.019
     - 87
     - 1196
     - 104.5
     - 7.27
   * - ff, 1.32 V, -40 C, bcs
     - 5.102
     - 2.102
     - 89
     - 2097
     - 104.8
     - 9.88
   * - ff, 1.32 V, 85 C, wcs
     - 5.026
     - 1.905
     - 201
     - 1386
     - 102.7
     - 10.64
   * - ss, 1.08 V, 85 C, bcs
     - 5.116
     - 2.025
     - 142
     - 1142
     - 107.2
     - 7.10

Every row that the coverage bench feeds holds at each crossing. The power
row holds at typical only, and the fast crossings draw up to 10.64 mW.
The varactor's least Q at 4 GHz across vtune is 4.6 to 5.0 at the
crossings.

18 Band search in the layout flow
=================================

The first routed run of the band search took 4 min 42 s in detailed
routing, of which most went on one Metal3 spacing violation between the
clk_div pin and VDD at the left die edge. Pins on the left and right
edges land beside the via stacks from the Metal1 followpins to the ring.
With the pins kept to the top and bottom edges (PLACE_PINS_ARGS) the
router ended clean after four passes.

The flow's KLayout deck as the stock flow runs it gave 15 markers, every
one a density rule (Activ, GatPoly, Metal1 to Metal5 and both top
metals). A block 236 um wide meets those only inside a filled chip, so the
flow script runs the deck with its density rules off. The deck then
gives no marker.

The first testbench run left the whole count unknown. rst_n was low from
time zero, so the reset synchronisers saw no falling edge, and the
divided clock had no edge while the switch outputs were unknown. The
testbench now lowers rst_n 1 ns after time zero, which resets both
domains at once as a level reset would.

19 The model against the transistors
====================================

The model (python/auric_tank/model.py) takes the whole oscillator's AC
sweep at its operating point as the tank, with the varactor at
mid-tuning, and adds the large-signal change of the pair and of the
varactor from their block simulations. The figures below are from
``make map`` (the model bench at the four corners).

The first pair block held the tank common mode at the operating point
with two sources. The PMOS and NMOS halves then carry different currents,
and the mean current through vdd rose from 4.9 mA to 8.1 mA at 0.6 V of
drive, so the model's swing sat at its vdd clamp (2400 mVpp against
1725 to 2054 mVpp on transistors at tt). The pair is now driven through a
floating common-mode node with 1 pF to ground, which forces the PMOS and
NMOS currents to match as the tank does. The model's swing at code 4 is
then 3 to 7 % below the transistors at every corner and 1 to 2 % above at
ff_hot.
With the bias of section 24 the pair's drive at 1.5 V stopped with a
timestep too small at ss_cold, so each leg of the drive now has 1 ohm in
series, which moves the drive by under 0.5 %.

Past about vdd of peak drive the pair's mean current falls steeply, and
at ss_cold, ss_hot and ff_hot the fixed-point iteration for the swing
rang and did not settle in 40 steps, which stopped the bench. The swing
is now found by bisection between the smallest drive and vdd.

With the pair driven at 4 GHz in every mode, the series mode at ff_hot
came out 2.05 % above the transistors (2.2740 against 2.2283 GHz). The
pair's large-signal capacitance change depends on frequency through its
gate coupling: at ff_hot and 1.09 V of peak drive it is 17 fF at 4 GHz
and 33 fF at 2.25 GHz. Each mode's pair is now driven at that mode's
centre from the sweep, and that case is 1.32 %. The worst case moved to
the secondary mode at ss_cold, -1.93 % (3.3951 against 3.4618 GHz), the
mode whose tank common mode carries the fundamental, which the pair block's
fixed 1 pF common-mode load does not follow. The row holds there with
0.07 % of margin.

The phase-noise estimate uses the noise of the whole oscillator at its
operating point, with the pair's small-signal gm, so it is pessimistic
for a core whose devices spend part of each cycle switched off. The
core's feed resistors make noise in .noise: 3 to 12 % of the total at
each mode's centre. The worst estimate is -111.75 dBc/Hz (secondary, ss_hot),
inside the -105 dBc/Hz row and the -110 dBc/Hz stretch row.

A planted fault with the core's feed resistors at a tenth of their value
(50 ohm, 20 um wide) was tried first, on a scratch copy with the extracted
netlist edited and the schematic to match, at tt. The transistor swing fell
from 2054 to 885 mVpp in the series mode, but the model's swing fell only
to 1528 mVpp, and the phase-noise estimate moved by about 3 dB, to
-111.9 dBc/Hz, so no row failed. The current-limited swing does not see a
loss of gate drive. The planted fault kept is a varactor coupling cap a
tenth of its size, which takes codes 0 and 1 out of overlap in oscillation
(-9.0 to 0.8 MHz at tt).

The code overlap in oscillation is now run on every adjacent code pair of
every mode. For codes c and c + 1 it is f(c + 1) at the least varactor
capacitance (vtune = 0.15 V) less f(c) at the most (vtune = vdd - 0.15 V),
so each mode runs codes 0 to 6 at the top of vtune and codes 1 to 7 at
the bottom. With code 4 at mid-tuning, plain and with a push into vbn,
that is 64 transients at each corner, each the 15 ns run of before with
the frequency over whole cycles from 8 ns. A larger maximum step saved
no CPU time (the step is held by the truncation error) and moved the
frequency by up to 5.6 MHz. A 12 ns run read from 8 ns differed by up to
1.25 MHz at tt and ss_cold, because the frequency still drifts after the
swing has settled: the varactor pumps vtune during start-up through the
bench's 10 kohm, and vtune takes about 8 ns to return. The 15 ns run is
kept. On the circuit of section 17 the tightest pair was series codes 3
and 4, 33.0 MHz at tt and 22.2 MHz at ss_hot, where the row failed (model
24.3 and 14.6 MHz). The circuit was then changed (section 23). The
planted fault gave -30.5 MHz at tt (parallel codes 3 and 4) on that
circuit.

The frequency at 15 ns is not yet the steady state. Start-up moves each
varactor gate's mean about 90 mV above vss, and the 40 kohm feeds with
the 9 pF coupling caps take about 0.4 us to return it. In an 800 ns run
at tt the secondary mode at code 4 and mid-tuning fell from 3.4299 GHz
(the 15 ns run) to 3.4103 GHz at 780 ns, still falling by about
1.4 MHz per 100 ns, and code 0 at the top of vtune from 3.8702 to
3.8666 GHz. Every 15 ns transient of the project reads high by this
much.

The phase-noise estimate now adds the FM of the nodes that tune the tank.
Low-frequency noise at the offset on the varactor gates and on vbn is
taken from .noise of the whole oscillator at each mode's centre, and the
FM term below is added in power to the Leeson estimate::

    S_f = sum (df/dX_i)^2 S_i

    L_FM(fm) = S_f / (2 fm^2)

A gate moves its own side as vtune would, with the sign reversed, and
each side holds half the tank's varactor capacitance, so df/dV of a gate
is -1/2 df/dvtune from the model's map, and the two gates together move
the frequency by -df/dvtune times their mean. The gates are not
independent. Their noise is mostly the tank's common mode above the
feeds' corner, which vbn drives (the gates' mean is -0.9 correlated with
vbn), and that path is already in vbn's own term below. The gates
therefore count only the part of their mean's noise that vbn does not
explain, S (1 - rho^2), with rho from the noise of the mean plus vbn,
read through noiseless bench VCVSs.

In oscillation the replica loop holds vbn within a few mV of where it
was, so a frequency shift divided by the shift of vbn is at the mercy of
the frequency's measurement error, and such a figure changed sign
between corners. vbn's term is therefore taken as a current. A 50 uA
push into vbn from the bench in oscillation gives df/dI, and vbn's noise
voltage over vbn's impedance at the offset (an AC run at the operating
point) gives the noise current that causes it. A 50 uA push moves the
frequency by 0.3 to 8 MHz, well above the run's measurement error. df/dI
is -162 to +72 MHz/mA, with either sign between modes and corners and
the largest magnitude in the secondary and parallel modes at ff_hot, and
vbn's impedance at 1 MHz is about 310 to 320 ohm.

The table below gives the terms at 1 MHz on the final circuit from ``make
map`` (the model bench at the four corners).

=======  =========  =============  ==============  ============  ===========  ==============
Corner   Mode       Tank (dBc/Hz)  Gates (dBc/Hz)  vbn (dBc/Hz)  FM (dBc/Hz)  Total (dBc/Hz)
=======  =========  =============  ==============  ============  ===========  ==============
tt       series     -113.25        -120.46         -123.56       -118.73      -112.17
tt       primary    -114.21        -119.30         -124.60       -118.18      -112.75
tt       secondary  -113.95        -117.29         -110.77       -109.90      -108.46
tt       parallel   -114.55        -115.61         -112.77       -110.95      -109.38
ss_cold  series     -115.28        -122.64         -118.39       -117.01      -113.05
ss_cold  primary    -116.17        -121.33         -115.76       -114.70      -112.36
ss_cold  secondary  -115.87        -119.29         -107.53       -107.25      -106.69
ss_cold  parallel   -116.13        -117.40         -126.20       -116.86      -113.47
ss_hot   series     -108.79        -117.91         -110.45       -109.74      -106.23
ss_hot   primary    -110.90        -117.41         -115.22       -113.17      -108.88
ss_hot   secondary  -110.77        -115.45         -118.62       -113.74      -108.99
ss_hot   parallel   -111.50        -113.82         -116.80       -112.05      -108.75
ff_hot   series     -112.05        -119.67         -121.37       -117.42      -110.95
ff_hot   primary    -113.22        -118.53         -114.13       -112.78      -109.98
ff_hot   secondary  -113.12        -116.54         -107.03       -106.57      -105.70
ff_hot   parallel   -113.75        -114.88         -106.18       -105.63      -105.01
=======  =========  =============  ==============  ============  ===========  ==============

The FM column holds the gates and vbn. vbn's term sets the worst case in
the secondary and parallel modes at ff_hot, where the tank's own term is
near -114 dBc/Hz (section 24). Both stretch rows miss. A larger gate feed
would not pay: only each gate's own part falls as 1/R, and an 8 kohm feed
(corner above 1 MHz) left the estimate within 0.3 dB of the 40 kohm one
(a trial run of the model bench at ff_hot).

The bench runs its decks in a pool of a quarter of the usable cores (at
least one, MODEL_BENCH_JOBS overrides it), since sign-off runs four
corners side by side. One corner took 648 s of ngspice user time at tt
(2 at once) and 488 s at ss_hot (1 at once), with no single deck over
80 s.

20 Band search on the model's table
===================================

On the model's table from ``make map`` the band search first missed 7 of
216 targets. It picks the band whose mid-range count lies nearest the
target, but mid-tuning sits 20 to 40 MHz above the bottom of a band and
100 to 150 MHz below its top at ff_hot, and near the centre at ss_cold,
so the nearest mid-range band does not always hold the target. The search
now counts the chosen band with vtune parked at each end and moves one
band down or up if the target lies outside (Auric-tank start-up band
search, section 3.1). With one count of margin at the ends every target
is held, the least by 2.7 MHz.

A target held 2.7 MHz from the end of its band leaves little room for the
drift with temperature after the search, about 0.5 to 1.3 MHz/K in the
model's map. On the same table 18 of the 216 targets were held by less
than 12 MHz, because a neighbouring band that held the target by more was
never compared. The search now counts every band at its top, and at its
bottom where the top lies above the target, and keeps the band with the
largest distance from the target to its nearer end (Auric-tank start-up
band search, section 3.1). Every target is then held within a count of
the most central band, the least by 6.6 MHz at the middle of the 13.3 MHz
overlap of secondary code 0 and parallel code 7 at ff_hot, and 5 of the
216 by less than 12 MHz, each at the middle of an overlap (``signoff sim
signoff/auric_tank.toml search --corner tt --samples 0``).

A further hazard was met while running ``make map`` and ``make map-time``
in two checkouts at once: the kit's PCell library writes a scratch file
under /tmp (rfnmos_code_pre.py) while loading, and one of the two layout
builds stopped with FileNotFoundError. Layout builds are run one at a
time.

21 Loss budget of the tank
==========================

The tank's loss at each mode's centre (code 4, vtune at vdd/2) is split
by block in the table below. It comes from benches/loss_budget.sp, run
with ``signoff sim signoff/auric_tank.toml loss_budget --corner tt
--samples 0`` and with ``--corner ss_hot``. A 1 A differential AC current
drives the whole oscillator at its operating point, and a 0 V probe sits
in every tank terminal of every block (tp, tn, and t2 and t3 for the
windings and the switches). A block's conductance is the power that it
takes through these terminals over half the squared differential
voltage, so the blocks add up to the real part of the admittance between
tp and tn. The pair's own gain, gm times the gate voltage of each of its
four devices at the operating point, is taken out of the pair, and the
loss G is the real part of the admittance without it. Every value is
read at the resonance of the whole, where the imaginary part of that
admittance is zero, and Q is f0 dB/df / (2 G) there.

The core is extracted in one piece, so the pair with its gate feeds, the
switches and the bank are the schematics of xcore, tswitch and bank. They
are driven by ideal copies of every pin voltage of the extracted core in
the same sweep, so they sit at its operating point and load nothing.
What the extracted core takes beyond its three schematics, through the
parasitic capacitance on its inner nets, is listed as extraction. The
split is small-signal. In oscillation the pair's devices switch and the
varactor's capacitance follows the swing, which the model bench takes
into account and this deck does not.

The shares in percent of G are listed below.

======  =========  ========  ======  ====  ========  ========  ====  ====  ========  ======  =======  ==========  =====
Corner  Mode       f0 (GHz)  G (mS)  Q     Windings  Switches  Pair  Bank  Varactor  Buffer  Replica  Extraction  Total
======  =========  ========  ======  ====  ========  ========  ====  ====  ========  ======  =======  ==========  =====
tt      series     2.173     10.50   1.49  35.6      36.0      19.1  1.5   2.8       0.9     0.3      3.8         100.0
tt      primary    2.760     10.87   2.17  41.7      28.0      18.7  2.3   4.2       1.1     0.3      3.8         100.0
tt      secondary  3.400     10.87   2.73  42.3      23.7      19.1  3.4   6.2       1.3     0.3      3.8         100.0
tt      parallel   4.342     11.09   3.53  39.2      22.3      18.4  5.2   9.3       1.5     0.3      3.8         100.0
ss_hot  series     2.007     13.12   0.99  35.9      40.3      16.4  1.6   2.1       0.6     0.2      2.9         100.0
ss_hot  primary    2.638     13.09   1.65  42.5      30.6      16.6  2.8   3.4       0.8     0.3      3.0         100.0
ss_hot  secondary  3.288     13.18   2.13  43.2      26.6      16.8  4.3   5.0       0.9     0.3      3.0         100.0
ss_hot  parallel   4.241     13.45   2.84  40.5      24.8      16.2  6.8   7.5       1.0     0.3      3.1         100.0
======  =========  ========  ======  ====  ========  ========  ====  ====  ========  ======  =======  ==========  =====

The windings take 36 to 43 % of the loss, and the switches 22 to 40 %, the
most in the series mode, where S3 at half its former width carries the
whole tank current (section 23). The pair's own loss (output conductance,
junctions and gate feeds) is 16 to 19 %, and the bank and the varactor
grow towards the parallel mode to 5 to 9 % each. The buffer and the
replica take under 2 % together. The table is from the final circuit.
Each run took about 6 s of CPU time.

22 Restart after a mode change
==============================

The band search walks the switch settings one place at a time and waits
1.28 us at each place before it counts (Auric-tank start-up band search,
sections 3.2 and 3.3), and its testbench stops the oscillator for 200 ns
after every change. The modewalk bench runs that path on the whole
oscillator, with the core extracted, at code 4 and mid-tuning. The switch
pins step through the fixture's 1 kohm sources with 100 ps edges along
011, 001, 101, 100, 110 and back, in four runs of two steps each
(walk_leg 0 to 3). Each run starts in its first setting from the
fixture's kick. A mode is held 80 ns, the secondary mode 160 ns and the
passing setting 100 for 60 ns, and a seeded noise current keeps the noise
floor of the startup bench.

The restart time runs from the middle of the pin edge to the end of the
last 0.5 ns window whose peak-to-peak swing lies below 90 % of the final
swing, which is the swing over the last 2 ns of the hold. Only a step into
one of the four modes gets a restart time, because the search counts only
there and its wait starts at that step. The passing setting prints its
swing alone. A setting that stops can never read as a fast restart. A mode
that ends its hold below 400 mVpp, or still moving by more than 2 % over
10 ns, reads 1000 ns. A mode entered from a setting that ended its hold
neither settled nor below 50 mVpp also reads 1000 ns, because its restart
would then depend on the hold. A mode entered from a stopped setting
regrows from the noise floor, as it would after the search's wait.

The restart times of every step are listed below (``signoff sim
signoff/auric_tank.toml modewalk --corner CORNER --samples 0 -j 2 --out
build/walk-CORNER``).

====================  ======  =======  ======  ======
Step                  tt      ss_cold  ss_hot  ff_hot
====================  ======  =======  ======  ======
011 to 001            15.5    15.0     16.5    15.5
001 to 101            40.5    33.5     52.0    38.0
101 to 100 to 110     10.0    10.0     16.5    9.0
110 to 100 to 101     7.0     0.0      8.0     0.0
101 to 001            34.0    35.5     37.5    33.5
001 to 011            14.5    0.0      0.0     0.0
====================  ======  =======  ======  ======

The final swings of the same runs, in mVpp, are listed below, with the
lowest where a setting was held in more than one run.

=========  ======  =======  ======  ======
Setting    tt      ss_cold  ss_hot  ff_hot
=========  ======  =======  ======  ======
011        1710    1803     1381    1798
001        2050    1992     1665    2182
101        1597    1742     1266    1683
100        1493    1688     1125    1561
110        1755    1834     1381    1813
=========  ======  =======  ======  ======

The passing setting 100 keeps oscillating at every corner. The slow
steps are those between the series and secondary modes, where sw1
changes. Into the secondary mode the swing falls to 207 to 841 mVpp
14 to 17 ns after the step before it regrows, and its last 5 % takes
about 100 ns. Into the series mode it falls to 663 to 1077 mVpp 26 to
28 ns after the step. A trial at tt with every setting held only 15 ns
(a copy of the first run's deck) showed that collapse falling just after
the step into 100, at 210 mVpp, so a walk faster than the restart sees
the oscillation dip in the passing setting. The first version of the
bench held the secondary mode 80 ns and allowed 5 % of movement, and read
44.5 ns at ss_hot with the swing still 5 % short of its final value.

The longest restart is 52.0 ns (ss_hot, series to secondary). The
testbench's 200 ns stop lies about four times above it, and the search's
1.28 us settle wait far above both.

The bench runs with trtol at 30 in place of 7. At tt the first and third
runs with trtol at 7 gave 41.5 and 7.0 ns against 40.5 and 7.0 ns, with
every swing within 0.3 % (the same command with ``--corner tt --at
walk_trtol=7 --at walk_leg=0,2 --out build/walk-tt-fine2``). A longer
maximum step gains nothing, because the truncation error sets the step.
One run with 5 ps and 20 ps maximum steps took 60,657 and 60,426 points
in the same CPU time. Each run takes 63 to 121 s of ngspice CPU, and the
four corners 24.2 minutes in all.

23 Varactor plates, gate rating and code overlap in oscillation
===============================================================

The varactor's coupling capacitors are not drawn yet, but each carries a
Metal5 bottom plate on its tank node. The top level now counts it beside
the wiring estimate, from the extraction rules' highest area coefficient
(7.8 aF/um2) and 53 aF/um of edge, which is 63 fF on each tank node for
the 77.4 um plates. With the plates counted, the circuit of section 17
missed two rows at ff_hot. The top of the band fell to 4.990 GHz (5.008
at ss_hot, 5.052 at tt), and the parallel mode overlapped the secondary
by only 28.7 MHz (``signoff sim signoff/auric_core.toml coverage`` and
``signoff sim signoff/auric_tank.toml coverage``, each with ``--corner``
and ``--samples 0``).

Every adjacent code pair in oscillation (the model bench's transistor
runs, section 19) showed the same pattern in every mode and corner. The
carry steps 1 to 2, 3 to 4 and 5 to 6 overlapped 15 to 25 MHz less than
their neighbours, and series codes 3 and 4 overlapped by 19.0 MHz at
ss_cold. The AC overlaps of the tuning bench show the same pattern, so it
is the bank and not the swing. The drawn bits switch more capacitance
than their share of units, the most in bit 2. The large swing narrows
the varactor's range by a further 20 to 27 MHz against the AC figures at
ss_cold.

Three changes were tried in turn, each on scratch decks of one pair or
one mode's seven pairs, run through ``signoff sim`` on a copy of the
project, with an ideal source on the varactor gate bias where a bias is
named. The decks were not kept.

1. A smaller coupling capacitor (6 pF) takes 17 fF of plate off each
   node but needs 2.6 fF more least capacitance at equal range. The net
   gain is about 0.3 % in frequency, too little to be worth the gate
   noise of a smaller node, so it was not taken.
2. A fixed gate bias above vss moves the varactor's threshold into the
   middle of the tuning range. At ff_hot the top of the band rose by 30
   and 46 MHz for 0.15 and 0.3 V, and series codes 3 and 4 overlapped by
   41.8 MHz at 0.2 V against 26.2 MHz at 0 V. At ss_cold the same pair
   fell from 19.0 MHz to 11.6 and 1.9 MHz at 0.05 and 0.1 V, because the
   varactor there needs all of vtune to reach inversion. The bias must
   therefore follow the threshold.
3. S3 at half its width. S3 carries the tank current only in the series
   mode, which has swing to spare, and its off capacitance lies across
   the tank in the parallel mode. With 22 fingers the top of the band
   rose to 5.119 GHz at ff_hot and 5.145 GHz at ss_hot, and the lower
   series swing gave series codes 3 and 4 at ss_cold 25.0 MHz. The
   series band fell by about 80 MHz, which its 165 MHz overlap with the
   primary mode absorbs.

The varactor gates are now fed from a chain of one PMOS and two NMOS
diodes below vdd into a 400 um rppd, filtered by 5 pF. The chain sits in
weak inversion and tracks the threshold, so vgb is 0.013 V at ss_cold,
0.075 V at ss_hot, 0.122 V at tt and 0.27 V at ff_hot (operating points of
the chain alone). It draws under 1.5 uA. Bits 0 and 1 of the bank have
wider units (226 and 217 fF against 214 fF) so that the carry steps match
the others, which brought series codes 3 and 4 at ss_cold to 32.1 MHz.

The results of the final circuit are given below. The top of the band,
the mode overlap and the ratings come from ``signoff sim
signoff/auric_tank.toml coverage`` and ``ratings`` with ``--corner`` and
``--samples 0``. The code overlaps come from the model bench at the four
corners (``signoff sim signoff/auric_tank.toml model --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4``).

==========================================  =====  =======  ======  ======
Figure                                      tt     ss_cold  ss_hot  ff_hot
==========================================  =====  =======  ======  ======
top of the band (GHz)                       5.207  5.225    5.152   5.166
least mode overlap (MHz)                    207.2  266.0    263.1   71.5
least code overlap in oscillation (MHz)     50.4   31.3     37.1    59.8
largest sg13_lv voltage (V)                                         1.562
==========================================  =====  =======  ======  ======

The top of the band keeps 1.0 % over 5.10 GHz at ss_hot and 3.0 % over
the specification's 5.0 GHz. The varactor gate to channel voltage at the
top of vtune is now inside the 1.65 V rating at ff_hot, and the ratings
bench runs both ends of vtune in every switch setting.

24 Noise of vbn and the phase-noise row
=======================================

With its FM terms (section 19) the phase-noise estimate of the circuit of
section 23 was -103.85 dBc/Hz at ff_hot in the parallel mode, outside the
specification's -105 dBc/Hz. Nearly all of it was vbn's noise, which
moves the core current and so the frequency by about -150 MHz per mA
pushed into vbn in the parallel mode. The noise of vbn at 1 MHz was
17.1 nV/rtHz. Split by device with .noise at ff_hot (parallel mode, a
scratch deck), the PMOS mirror's diode gave 28 %, the reference diode and
its copy 30 %, the two replica halves 32 %, nearly all of it flicker
noise, and the mirror's output device 8 %.

Three changes were tried, each judged by the model bench at ff_hot
(``signoff sim signoff/auric_tank.toml model --corner ff_hot --samples
0``).

1. A 200 kHz low-pass (400 kohm, 2 pF) in the gate of the mirror's
   output device, bypassed for 20 ns after en rises. The noise of vbn
   rose to 18.5 nV/rtHz, because the filter's own resistor, at 16 nV/rtHz
   on the gate at 1 MHz, is as noisy as what it removes, and the bypass
   was too weak at ss_hot for the oscillator to start. Taken out.
2. Source resistors of 40 mV on the PMOS mirror and 0.1 V on the
   reference diode and its copy. The noise of vbn fell to 14.8 nV/rtHz
   and the estimate to -104.84 dBc/Hz.
3. Source resistors of 84 mV on the PMOS mirror and 0.2 V on the
   reference pair. The threshold source of the slow-corner boost gets the
   same 84 mV, and its sense device is widened from 1.6 to 2.4 um, since
   pg now sits 84 mV lower (3.6 um took the start-up at ss_hot to 27.7 ns,
   and 2.8 um failed the loop bench at ss_cold). The estimate is
   -105.01 dBc/Hz at ff_hot (``make map``). The
   power at tt fell from 7.80 to 7.55 mW and the start-up at ss_hot rose
   from 17.9 to 21.8 ns (``coverage`` and ``startup`` at tt and ss_hot).

A 500 kohm and 5 pF filter on the varactor gate bias was tried at the
same time. It took 0.3 dB off the gates' term, but the gates' bias then
relaxed after start-up with a time constant of several microseconds, and
the per-period core current drifted by 7 to 8 uA over the loop period
before the step of the loop bench at ss_cold. The loop bench counts that
as an unsettled case, 0 deg, so the filter was taken out, which gave
63.3 deg (``signoff sim signoff/auric_tank.toml loop --corner ss_cold
--samples 0``).

The row is met, with 0.01 dB to spare at ff_hot, which is listed as a
finding (phase_noise_margin). The two replica halves now make half of
vbn's noise, as flicker noise of their 6.5 um by 0.13 um gates, which
are drawn as the core's NMOS unit for tracking. A larger replica at the
same ratio costs current, and a longer one no longer tracks the core.

25 Power over mismatch and the buffer's share of the pushing
=============================================================

The power row kept 5.6 % at tt (7.55 mW), but the worst of the ten
fixed-seed mismatch samples drew 7.72 mW, under the 5 % that the design
aims to keep (7.6 mW). The replica holds the core current and the phase
noise has little to spare, so the buffer, whose power does not set the
core's, was cut. The block bench gives it 0.95 mW at 5 GHz at tt.

The variants below were run on scratch copies of the project with only
circuits/buffer.sp changed, by ``signoff sim signoff/auric_tank.toml
coverage`` at tt and ss_hot and ``model`` at ff_hot, each with
``--samples 0``. B, C and D ran on the core extraction of the previous
strap drawing, the others on the present one (Auric-tank core layout,
section 4), which by itself moved the phase noise at ff_hot by 0.06 dB
(D against D2). Stage sizes are the PMOS and NMOS widths in um. The
output is the least band end output at ss_hot, L the phase noise at
1 MHz at ff_hot, and df/dI the parallel mode's frequency change per mA
into vbn at ff_hot.

=======  =======  =========  ==========  ==========  ==========  ==============
Variant  Stage 1  Stage 2    P, tt (mW)  Output (%)  L (dBc/Hz)  df/dI (MHz/mA)
=======  =======  =========  ==========  ==========  ==========  ==============
before   16 / 8   13.2 / 6   7.551       99.96       -105.01     -161.8
B        12 / 6   9.9 / 4.5  7.381       94.34       -104.76     -167.9
C        14 / 7   11 / 5     7.448       97.97       -104.99     -162.1
D        16 / 8   9.9 / 4.5  7.438                   -105.15     -158.0
D2       16 / 8   9.9 / 4.5                          -105.09     -159.5
E        16 / 8   8.8 / 4    7.394       101.00      -105.10     -159.3
F        16 / 8   7.7 / 3.5  7.361       99.90       -105.30     -154.4
G        20 / 10  8.8 / 4    7.458                   -105.47     -150.3
H        20 / 10  7.7 / 3.5  7.425       102.40      -105.52     -149.0
I        18 / 9   7.7 / 3.5  7.392                   -105.21     -156.4
=======  =======  =========  ==========  ==========  ==========  ==============

The first cut scaled both stages (B) and missed the phase-noise row at
ff_hot by 0.24 dB. The first stage's input capacitance, seen through the
150 fF coupling capacitor, falls as the swing grows, because the inverter
spends less of each period in its high-gain region. That offsets part of
the core's pushing, whose capacitance rises with the swing, so a smaller
first stage raised df/dI and the FM term of vbn with it. A smaller second
stage lowers the first stage's load and worked the other way. F keeps the
first stage and cuts the driver to 7.7 and 3.5 um. H would gain a further
0.2 dB for 0.06 mW, but I, between them, came out 0.1 dB worse than F,
so the estimate scatters by about 0.2 dB between neighbouring sizes
(df/dI is the difference of two 15 ns transients), and H was not taken.

With F the power at tt is 7.36 mW and 7.53 mW in the worst mismatch
sample (sample 7, ``coverage --corner tt --samples 10``), 5.9 % under the
row. The function rows over mismatch give at least 105.8 %, the band end
output at least 99.9 % (ss_hot), and the phase noise -105.30 dBc/Hz at
ff_hot (``make map``).

The loop bench wires the blocks itself, because its break sits between
the bias mirror and the replica feed, and it had left out the varactor
plate capacitors that the top level carries (section 23). With the strap
change alone, one ss_cold case failed its settling test (7.9 uA of ripple
before the step against 7.7 uA allowed), and with F as well another
ended 12.9 % off its final value against 10 %. Both come from a slow
creep of the per-period core current, about 20 uA over the first 40 ns
in the series mode at code 0, as the varactor gates relax through their
40 kohm feeds, against step responses of 30 to 40 uA at ss_cold. With the
plates in the bench the least margin at ss_cold is 61.2 deg, but the
primary mode at code 0 shows 18.1 % of ripple before the step against
the test's 20 %. The bench now prints the ripple and end error of every
case.


34 Varactor range after extraction
==================================

Drawn and extracted with 46 cells a side, the varactor gave 18.6 MHz of
code overlap at ss_hot against 30, where its schematic gave 30.8. The
extracted cells take the kit's post-layout model (pre_layout = 0), which
gives 9 % less range. The fix was 53 cells a side, in the schematic and the
layout alike, which gives 34.1 MHz (auric_varactor, 2026-12-24).

35 Replica bias drawn
=====================

With the bias drawn, power_bias_drawn read 8.37 mW at tt against 8. The
drawn wiring on each replica gate (4.5 fF) lowers the swing the replica
senses, so the loop raises the core current. Growing the replica caps from
4.2 to 5.2 um gave 7.58 mW, but the loop bench then found the envelope
squegging at code 7 (bias_stability 0 deg at tt and ss_cold). The caps are
back at 4.2 um (48.3 deg at tt, 62.5 deg at ss_cold) and the power row is
open in signoff/pending.


36 Start-up from an imbalance at the en edge
============================================

The startup bench kept a seeded random current across the tank for the
whole run, which held about 1 mV rms across it whenever the core had
gain. It now applies the specified stimulus and nothing else: an 80 ps
current pulse at the en edge, scaled in each mode by a short trial run so
that it leaves a 1 mV peak across the tank. The start-up time now ends
with the last 1 ns window whose peak-to-peak is under 90 % of the settled
swing, so a dip of the envelope after its first overshoot counts. With
the bias of section 35 the bench gave 36.5 to 43.6 ns at ss_hot and 20.2
to 26.8 ns at tt, and 32.6 to 43.0 ns at tt with 1.08 V and 85 C
(``signoff sim signoff/auric_tank.toml startup``, on the schematics of
the bias, varactor and buffer).

At ss_hot the core had no net gain for 10 to 15 ns after en. The start-up
boost, a PMOS switch into vbn for about 2 ns set by an RC delay, ended
while the tank common mode still sat near vdd (1.05 V with vbn at 0.49 V,
4 ns after en). The common mode can only fall through the core NMOS, and
as it falls their gates draw the charge of the 870 fF coupling caps from
vbn, which the mirror alone fed at about 0.4 mA. The common mode reached
its running 0.45 V about 14 ns after en, and by then the imbalance had
rung down to a few microvolts.

The boost now ends on the common mode itself. Two 13 kohm resistors
average the tank nodes into tcm, a sense PMOS compares tcm with a PMOS
threshold below vdd, as the core PMOS do, and a 3 to 4 uA pull-down from
the reference gate holds the boost on until the sense conducts. The boost
switches are four times wider (32 um), so vbn is near 0.8 V 2 ns after
en at ss_hot, and the common mode arrives within 4 ns of en at every
corner. A NAND of en and the sense holds both boost switches off with en
low, because the wider pair had raised the current with en low from 9.69
to 9.82 uA at ff_hot in scratch decks. With the NAND and a sense at
l = 0.26 um the same deck gave 9.70 uA.

A boost of fixed length was tried first in scratch decks of the
secondary mode, with the delay cap 4 and 8 times larger. It gave 31.0 and
25.2 ns at ss_hot, but at tt it stayed on for some 5 ns after the common
mode had settled, and the swing dipped when it ended.

With the common-mode boost the start-up time is 2.2 to 25.1 ns over the
four corners and 14.3 to 17.8 ns at tt with 1.08 V and 85 C. It is 4.0
to 17.3 ns over 10 mismatch samples at tt. The longest case, ss_hot in
the parallel mode, is set by the envelope: in a scratch deck of that
case the swing first reached 90 % about 18 ns after en, overshot by 14 %
and dipped below 90 % once more as the replica loop settled.


37 Start-up after a short disable
=================================

The startup bench starts only from the DC operating point with en low,
where the tank common mode sits near vdd. The reenable bench runs the
oscillator from that state, takes en low at 30 ns for 5 or 10 ns, and
raises it again with a 1 mV imbalance at the second edge and nothing
else. On the extracted macro at ss_hot it gave 29.6 to 35.6 ns from the
second edge against 30 (``signoff sim signoff/auric_macro.toml reenable
--corner ss_hot``), and 30.6 to 31.8 ns at tt with 1.08 V and 85 C in
the parallel mode (scratch deck of the same bench). With the bias as
its schematic the oscillator configuration gave 13.2 to 17.4 ns at
ss_hot: there the boost fired after the 10 ns disable and not after the
5 ns one, which still started in 17.4 ns. Why the schematic and the
extracted bias part so far was not traced.

A short disable pulls vbn and the core gates to ground through xnoff,
but the tank common mode only climbs from 0.46 V to 0.63 to 0.69 V
before en returns, against about 1.05 V in the disabled steady state.
The common-mode sense reads that as arrived, so the boost does not fire.
vbn then rises through the mirror alone (0.32 V 4 ns after the edge,
0.60 V at 10 ns), the common mode climbs to 0.80 V as the gates charge
through their coupling caps and falls to its running level only about
14 ns after the edge. The imbalance rings down to about 1 uV before the
core has gain.

The boost now also stays on while vbn is below an NMOS threshold at the
core's length. xmvs, one 2 um finger at l = 0.13 um, pulls vlow down
against a 1.2 to 2.6 uA load (xpvs); with vlow high xmvk pulls cmok low
and holds the boost on whatever the common mode. The sense trips at
0.30 V at ff_hot, 0.40 V at tt and ss_hot and 0.50 V at ss_cold, 0.09
to 0.21 V under the running vbn (0.44 to 0.62 V), from a DC sweep of
the pair at each of the four corners. At 1.32 V and -40 C the running
vbn lies under it in some modes, which section 38 mends. A 1 um sense, 0.05 V under the running vbn at
tt, gave the same start-up times in scratch decks and was not taken.

Three tries, each on the parallel mode of the extracted macro in
scratch decks unless named:

1. The sense's load gated by enb. With en low vlow floated, to 1.66 V
   at ff_hot and -0.48 V at ss_hot, and at ss_hot it took about 4 ns to
   come up after the edge: 34.3 ns after 5 ns of disable.
2. The load always on, with the devices added to the extracted netlist
   as lines: 12.8 to 13.1 ns at ss_hot. Drawn, vlow runs beside vbn
   (12.9 fF of its 32.6 fF), and vbn falling with en low pulled vlow
   down, so at the edge vlow sat at 0.1 V and the boost again waited:
   29.8 to 36.0 ns on the extracted macro (``signoff sim
   signoff/auric_macro.toml reenable --corner ss_hot``).
3. A logic-sized PMOS (xpvr) sets vlow high while en is low, so every en
   edge starts the boost, whatever the time with en low has left. On the
   extracted macro, 10.8 to 11.1 ns at ss_hot after 2, 5 and 10 ns of
   disable, and 3.4 to 5.7 ns at tt with 1.08 V and 85 C.

With the fix, in the parallel mode at ss_hot after 10 ns of disable,
the boost is on from 0.9 to 4.75 ns after the second edge and vbn is at
0.82 V 4 ns after it (scratch deck of the extracted macro). From the disabled steady state the start-up times barely moved:
17.8 to 24.9 ns at ss_hot against 18.4 to 25.1 before (``signoff sim
signoff/auric_tank.toml startup --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``). The current with en low is 9.69 uA at ff_hot against
9.68 (``disabled``, same form). The sense's load draws 1.2 to 2.6 uA
while enabled.

38 Boost firing in steady oscillation at 1.32 V and -40 C
=========================================================

The vbn sense of section 37 compared vbn with a fixed NMOS threshold the
whole time en was high. At -40 C that threshold rises, while at 1.32 V
the replica loop runs vbn lower, so in steady oscillation the sense read
the running core as a core without gain. vlow charged through xpvs, xmvk
pulled cmok low, bstoff fell and the boost drove vbn up; once vbn was
above the threshold vlow fell again, the loop pulled vbn back and the
cycle began again. The four sign-off corners join -40 C only with
1.08 V, where the running vbn lies above the threshold, and no bench ran
steady oscillation at the cold, high-supply crossing.

The steady bench (benches/steady.sp) starts each mode at both ends of
its band from the disabled state with a 0.5 mA, 60 ps pulse at the en
edge, holds every pin static, and over the 100 ns from 30 ns after the
edge counts the falls of bstoff through vdd/2 and takes the frequency in
2 ns windows. The rows steady_boost_off (no fall) and
steady_frequency_jump (at most 10 MHz between neighbouring windows, the
search's least margin) run it at typical, slow and fast process at
1.32 V, -40 C and vhv 3.6 V. Before the change both missed (``signoff sim
signoff/auric_tank.toml steady --corner tt,ss_cold,ff_hot --samples 0
--at vdd=1.32 --at temp=-40 --at vhv=3.6 --at steady_mode=0,1,2,3``,
on the circuit of c848631): every case at code 0 with vtune 0.15 V, 12
of the 24, gave 16 to 28 falls, where vbn ran at 0.38 to 0.54 V, with
steps of up to 64.1 MHz (ss, secondary mode). The cases at code 7 with
vtune high, where vbn runs higher, gave none. The count includes the
chatter of bstoff within one firing.

The fix makes the vbn sense act once an enable. An inverter (xmil, xpil)
drives vlowb from vlow, and xmvl, in series with xmve on en, holds vlow
at vss once it has fallen. With en low xmve lets go and xpvr sets vlow
high, so every en edge starts the boost as before. In steady oscillation
only the common-mode sense can turn the boost on, as before section 37.
One attempt, this one, was made. A lower threshold (a wider xmvs or a
weaker xpvs) was weighed and not tried: it would have to lie under the
running vbn at 1.32 V and -40 C at ff (0.36 V in these runs) with room
for mismatch, while the threshold and the running vbn move apart in
opposite directions with temperature and supply.

With the fix (``signoff sim`` as above with ``--at temp=-40,85``, and
with ``--at vdd=1.08 --at vhv=3.0 --at temp=-40,85``, the two commands
of ``make steady``):

- 1.32 V, -40 and 85 C, tt, ss and ff, 48 cases: no fall, steps of at
  most 1.51 MHz (ss, 85 C, secondary mode), vlow at most 18.5 mV over
  the 100 ns.
- 1.08 V, -40 and 85 C, tt, ss and ff, 48 cases: no fall, steps of at
  most 1.52 MHz (ss, 85 C, series mode), vlow at most 15.9 mV.
- three fixed-seed mismatch samples at tt, 1.32 V, -40 C, in the series
  and parallel modes at both band ends (``--samples 3``): no fall, steps
  of at most 1.01 MHz, vlow at most 14.9 mV.
- the extracted macro at tt and ss, 1.32 V, -40 C, series and parallel
  modes at both band ends (scratch bench of the macro's configuration
  with the steady deck and the macro's net names): no fall, steps of at
  most 1.04 MHz, vlow at most 25.4 mV.

vlow stays far under the NMOS threshold of xmil, which it would have to
pass before the hold lets go, and the hold (xmvl and xmve, each 0.5 um at
l = 0.13 um) sinks many times the 2.6 uA of xpvs, so a shift of the
threshold by mismatch does not reach it.

The frequency still drifts by up to 43.9 MHz over the 100 ns (ss, 1.08 V,
85 C, secondary mode), with steps under 1.6 MHz. The en edge moves the
varactor gates through their 9 pF coupling caps and the 40 kohm feeds
bring them back over about 360 ns: in the parallel mode at code 0, tt,
1.32 V and -40 C, the gate gp rose from -0.35 to -0.29 V between 30 and
108 ns after the edge, and the frequency from 5000.3 MHz at 36 ns to
5018.6 MHz at 108 ns (scratch run of the steady deck printing each
window).

Start-up did not move at ss_hot with the schematic bias: 17.8 to 24.9 ns
from the disabled state and 10.9 to 14.4 ns after a short disable
(``signoff sim signoff/auric_tank.toml startup reenable --corner
ss_hot``). On the extracted macro, after a short disable, 7.4 to 11.3 ns
at ss_hot and 4.6 to 5.6 ns at tt with 1.08 V and 85 C (``signoff run
signoff/auric_macro.toml``), against 7.2 to 11.1 and at most 5.7 before.
With en low the oscillator draws 9.69 uA at ff_hot, as before
(``disabled``). With the bias drawn the power at tt is 8.2823 mW against
8.2816 before. A first drawing that took vlowb up into a second channel
needed one more Metal4 vertical and gave 8.291 mW through longer replica
gate tracks (Auric-tank core layout, section 9).
