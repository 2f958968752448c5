=========================
Auric-tank core layout
=========================

The drawn core holds the cross-coupled pairs, the three transformer
switches and the capacitor bank with its control (circuits/core.sp).
layout/core.py draws it with klayout.db and the kit's PCells from the
size table at its head, and ``make layout`` writes build/core.gds and
doc/core_layout.png. The cell is 151.2 um wide and 222.8 um tall
(33,690 um\ :sup:`2`, figure core.area_um2 of the sign-off run of
2026-12-24 on a clean clone). The
switch row sets the width, because S1 alone is 68 fingers of 0.98 um
pitch. The bank unit was raised from 10.9 um to 11.9 um (214 fF) after the
wiring trials of section 6, for the mode overlap at ff_hot. The wiring
figures of sections 3 and 6 were read before that change, and their f_max
figures were simulated with the earlier varactor of 234 short cells.

.. figure:: core_layout.png
   :width: 50 %

   The core as drawn by ``make layout`` (layout/snapshot.py), tank ports
   at the top.

1 Floorplan
===========

The pairs, coupling capacitors and bank are mirror-symmetric about the
vertical centre line, with tp on the left and tn on the right. The
blocks are stacked as listed below, from the top edge down.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Placement
   * - Tank ports
     - TopMetal2 pads tp, t3, t2, tn on the top edge, each over its
       switch spine (4 um wide, 6 um tall).
   * - Transformer switches
     - S1, S3 and S2 in one row, each a single nmosHV cell of 10 um
       fingers at l = 0.6 um. S1 and S3 share the t3 spine and S3 and S2
       the t2 spine. A ptap ladder runs above and below the row and under
       every spine. The three 40 um gate feeds stand vertically outside
       the outer spines.
   * - PMOS pair
     - 4-finger units alternating xmp1, xmp2 along rows of 14 (3 rows),
       in one NWell with an ntap strip under every row and at both row
       ends. A tied dummy closes each row. Each unit's gate bar is tied
       inside the unit to the other half's drain stripe, so the PMOS rows
       carry no gate lines.
   * - NMOS pair
     - The same unit grid in substrate (2 rows), inside a ptap ring, with
       a ptap strip under every row and two Metal2 gate lines above it out
       to the gn columns.
   * - Coupling capacitors
     - xcc2 (tp to gn2) on the tp side and xcc1 (tn to gn1) on the tn
       side, with the rppd gate feeds beside them and vbn on Metal3 below.
   * - Bank
     - Unit capacitors under the inner tank buses, bit 0 at the top,
       seven a side. Each bit's switch sits on the centre line between its
       two groups, with a ptap strip under it.
   * - Bank control
     - One row of small devices under a channel of Metal3 tracks, with the
       plate feeds and the vmid divider above. Metal2 lanes just outside
       the inner buses carry a, bp, g, vdd and vss up to the blocks.

The outer spines of tp and tn sit at x = -80.2 um and +80.2 um, at the
ends of the switch row. A 3 um TopMetal2 link under the row brings each
net in to its inner bus, a 3 um TopMetal2 line at x = -28.5 um (tp) and
+28.5 um (tn), 5 um clear of the pair grid and clear of the widest bank
switch.
The inner bus lands by TopVia2 on the TopMetal1 plates of the bank
units and on a 3 um TopMetal1 tab from each coupling capacitor.

In the pairs, 0.21 um Metal2 drain stripes run along each row at the two
ends of the fingers (tp at the bottom, tn at the top), from the first to
the last active unit, so they no longer cross the dummies. Metal3 risers
join the rows: tp on units 2 and 8 of each row (counted from 0 at the
left) and tn on the mirror units 11 and 5, so a tp riser stands three
units from the nearest tn riser. Each riser runs only from its net's
lowest stripe to its highest.
Only the two lowest PMOS rows carry a Metal4 strap (tp on the first, tn
on the second), which ends at its net's far riser and climbs to TopMetal2
at the inner bus. The other rows reach the tank through the risers.

In the PMOS rows each unit's gate bar reaches the other half's stripe
inside the unit, over the unit's first source column: on Metal2 up to the
top stripe (xmp1 units, gate tn) or on Metal3 down to the bottom stripe
(xmp2 units, gate tp). The PMOS gates are tank nets, so the Metal2 gate
lines of the previous drawing (0.8 um apart, tp beside tn, along every
row) are gone. Every unit's gate bar is 0.45 um of poly, with its
contacts and Metal1 0.32 um above the active.

S1 and S2 drains and sources use one strap each, 3.9 um of Metal2 to
TopMetal2, 2.0 um apart. S3 is off in the parallel mode and in the
series mode its path is in series with 10.7 ohm of winding, so its
straps are Metal2 and Metal3 only, 2.4 um wide and 5.0 um apart, because
across that gap they couple t2 to t3. The straps leave on opposite sides
into 4 um spines stacked up to TopMetal2, so no strap crosses the other
net. The switch gate bars are
poly and Metal1 only, with no Metal2 along the lowest strap, and each
gate feed lands on the near end of its bar.

Every port is labelled on its metal with datatype 25 in the top cell,
as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - tp, t3, t2, tn
     - TopMetal2
     - Pads on the top edge
   * - sw1, sw2, sw3
     - Metal2
     - Upper pin of each switch gate feed
   * - vbn
     - Metal3
     - Line under the coupling capacitors
   * - b0, b1, b2, vdd, vss
     - Metal3
     - Control channel tracks at the bottom

Every placement is computed from the size table, including the inner
bus position. A change of pair width, coupling capacitor or bank unit
moves the blocks and buses with no other edit.

2 Verification
==============

The checks below pass on the committed script. The commands were run
from the worktree root after ``make layout``.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Check
     - Command
     - Result
   * - DRC
     - ``signoff run signoff/auric_core.toml --only drc,lvs``
     - 0 errors in the kit's KLayout deck (each deck part on one thread)
   * - LVS
     - same run
     - match, core.area_um2 = 37284 before the bank unit was raised to
       11.9 um, 38493 after
   * - Extraction
     - ``signoff extract signoff/auric_core.toml core``
     - build/extracted/core.spice
   * - Planted fault
     - ``signoff run signoff/auric_core.toml --only lvs,faults``
     - pmos_gates_on_own_drain caught by lvs

The wall times of these runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Step
     - Wall time
   * - DRC
     - 9 s
   * - LVS
     - 4 s
   * - Faults (one patch, rebuilt and matched)
     - 12 s
   * - Extraction (signoff extract)
     - 3 s

Magic writes every finger as its own device with explicit ad, as, pd
and ps, as the switch schematic is written. The bent rppd keep the
PCell's l and b (``l=12u w=0.5u b=7 ps=0.18u``). The poly bodies of the
resistors appear as small floating nets that carry only capacitance.

3 Extracted tank capacitance
============================

The extraction (parasitics = "c") gives the wiring capacitance on the
tank nets listed below, from build/pex/core.spice after ``make pex``.
The earlier drawing is the script before the previous one at its own
sizes (20 um switch fingers at l = 0.45 um, 200 um PMOS pair, 11.5 um
bank unit), extracted in a scratch copy. The previous drawing is commit
066f67b at the present sizes. The device columns and gate poly of the
kit's cells are part of these figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Net or pair
     - Earlier drawing
     - Previous drawing
     - Present drawing
   * - tp, total
     - 316 fF
     - 266 fF
     - 220 fF
   * - tn, total
     - 306 fF
     - 215 fF
     - 178 fF
   * - t2, total
     - 158 fF
     - 134 fF
     - 105 fF
   * - t3, total
     - 157 fF
     - 168 fF
     - 146 fF
   * - tp to tn
     - 57 fF
     - 43 fF
     - 22 fF
   * - t2 to t3 (across S3)
     - 41 fF
     - 41 fF
     - 27 fF
   * - tp to t3 (across S1)
     - 74 fF
     - 61 fF
     - 61 fF
   * - tn to t2 (across S2)
     - 74 fF
     - 38 fF
     - 37 fF
   * - tp to vdd, tn to vdd
     - 68 fF, 59 fF
     - 53 fF, 47 fF
     - 43 fF, 40 fF
   * - tp to vss, tn to vss
     - 74 fF, 75 fF
     - 58 fF, 57 fF
     - 53 fF, 52 fF
   * - t3 to vss, t2 to vss
     - 18 fF, 13 fF
     - 29 fF, 15 fF
     - 22 fF, 13 fF
   * - tp, t3 to the S1 gate
     - 20 fF, 16 fF
     - 32 fF, 22 fF
     - 25 fF, 22 fF
   * - t2, t3 to the S3 gate
     - 11 fF, 8 fF
     - 24 fF, 15 fF
     - 15 fF, 13 fF
   * - tn, t2 to the S2 gate
     - 17 fF, 19 fF
     - 13 fF, 17 fF
     - 12 fF, 13 fF

In the parallel mode S1 and S2 are on, so tp and t3 are one node (A) and
tn and t2 the other (B), with S3 off across them. Counting the two sides'
capacitance to other nets in series, C_diff = C_AB + C_A C_B / (C_A +
C_B), the wiring adds 137 fF differential, against 188 fF for the
previous drawing and 209 fF for the earlier one. In the present drawing
C_AB is 49 fF (tp to tn 22, t2 to t3 27), C_A 194 fF (vss 75, vdd 43,
S1 gate 47, S3 gate 16, the rest coupling-capacitor gates and bank plates)
and C_B 160 fF (vss 65, vdd 40, S2 gate 25, S3 gate 15). The aims of
80 fF a tank node and 20 fF from tp to tn are not met.

Much of what is left sits in the kit's cells and the bank, as single
cells extracted in a scratch directory show. Neighbouring diffusion
columns couple 0.41 fF per finger in the 10 um switch fingers, so the S3
cell alone puts 18 fF from t2 to t3, and each switch column couples
0.21 fF to its gate (14 fF from each side of S1 to its gate). In the
pair, the drain columns of each half face vdd source columns for 17 fF
(PMOS) and vss ones for 11 fF (NMOS), and the PMOS gates, which are tank
nets, reach the NWell for about 13 fF a half through their poly. The
bank's TopMetal1 plates hold about 6 fF a side to the substrate and as
much to their own bottom plates. Of the vss figures (the substrate
counts as vss), the switch row's straps, spines and links hold 38 fF of
A's and 29 fF of B's, the pairs 22 and 20 fF (the NMOS cells' own
11 fF among them), the bank 11 fF a side and the coupling capacitors
5 fF a side.

The following changes brought the wiring down from the earlier drawing
to the previous one:

- The tank buses moved in from the switch row ends to the pairs, on
  3 um TopMetal2 only, and the bank units moved in under them. This
  removed about 60 um of Metal4 on every pair row and of Metal5 on every
  bank lane, and about 20 fF from each tank net to vss.
- The coupling capacitors reach the bus by a 3 um TopMetal1 tab in place
  of a band over their whole height.
- Metal4 straps on two pair rows in place of five (about 10 fF on tp).
- A 2 um gap between switch drain and source straps in place of 0.6 um,
  which offsets the top metals added for resistance.

The changes from the previous drawing to the present one are listed in
section 6 with their figures, in the order they were drawn. The largest
were the S3 straps (Metal2 and Metal3 at a 5 um gap in place of Metal2
to TopMetal2 at 2 um, 14 fF less from t2 to t3) and the pair's drain
stripes, risers, Metal4 straps and gate bars (19 fF less C_diff
together).

4 Switch strap resistance
=========================

The resistance of the straps and wiring on each switch path, from one
tank port pad through the straps to the fingers and without the channel,
is worked by hand from the via and contact counts of the drawn GDS. The
sheet and via values are taken from the kit's process specification
(sections 2.13 and 2.14), and the kit's ITF file gives the same: Metal1
110 mohm/sq, Metal2 to Metal5 88, TopMetal1 18, TopMetal2 11, contact to
nSD 17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm. The
count is made as follows:

- A strap collects current along its length, so it counts at a third of
  its end-to-end value, with every level of it in parallel.
- Every via level is counted as carrying the whole current, with the
  strap and spine vias in parallel, and each of Via2 to Via4 on its own.
  The t3 and t2 spines are drawn once for each of their two switches, so
  their coincident vias are counted once.
- The 0.16 um Metal1 column beyond a strap carries the share of the
  finger current that it collects, so it counts at that share squared
  times a third of its end-to-end value.
- The spine (Metal5, TopMetal1 and TopMetal2, 4 um wide) counts from the
  edge of the strap to the pad.

The figures of the drain side, whose strap lies at the bottom of the
row, furthest from the pad, are listed below. The source side is 6 to
8 % lower. The S1 and S2 straps are 3.9 um of Metal2 to TopMetal2, 2.0 um
apart, and the S3 straps 2.4 um of Metal2 and Metal3, 5.0 um apart. The
figures of the drawing before the via and top metal changes (commit
8341b18) are given in parentheses where they differ.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Element (drain side)
     - S1
     - S3
     - S2
   * - Strap along the row
     - 67.3 um, 0.030 (0.048)
     - 22.2 um, 0.136
     - 35.9 um, 0.016 (0.026)
   * - Via1 on the landing pads
     - 306, 0.029 (272, 0.033)
     - 66, 0.136 (55, 0.164)
     - 162, 0.056 (144, 0.063)
   * - Contacts (29 a column)
     - 986, 0.017
     - 319, 0.053
     - 522, 0.033
   * - Metal1 columns beyond their strap
     - 34 of 6.0 um, 0.014
     - 11 of 7.5 um, 0.087
     - 18 of 6.0 um, 0.027
   * - Via2, Via3, Via4
     - 1504 each, 0.018 (1272 each, 0.021)
     - 465, 200, 200, 0.109 (390, 160, 160, 0.136)
     - 896 each, 0.030 (752 each, 0.036)
   * - TopVia1
     - 388, 0.006 (157, 0.014)
     - 80, 0.028
     - 236, 0.009 (119, 0.019)
   * - TopVia2
     - 84, 0.013 (51, 0.022)
     - 18, 0.061
     - 52, 0.021 (35, 0.031)
   * - Spine to the pad
     - 7.8 um, 0.012
     - 9.3 um, 0.015
     - 7.8 um, 0.012
   * - Drain side
     - 0.140 (0.181)
     - 0.625 (0.678)
     - 0.204 (0.246)
   * - Source side
     - 0.129 (0.170)
     - 0.590 (0.641)
     - 0.189 (0.230)
   * - Path, both sides
     - 0.27 (0.35)
     - 1.22 (1.32)
     - 0.39 (0.48)

The earlier count of the 44-finger drawing gave 0.36, 1.22 and 0.50 ohm
for S1, S3 and S2. It took the Via2 and Via3 of the shared spines twice
and the spine as a flat 0.005 ohm, and its Metal1 column figure (about
0.78 ohm a column for 6 um) could not be reproduced, so the rules above
replace it.

Two changes were kept. The Via1 to Via4 arrays of the straps, landing
pads and spines are spaced 0.22 um in one direction (V1.b1 and Vn.b1 ask
for 0.29 um in one direction only), which left the extracted netlist
unchanged. TopMetal1 and TopMetal2 on the S1 and S2 straps were widened
from 2 um to the full 3.9 um. This adds about 5 fF to tp and t3 and 3 fF
to t2 and tn (2.9 fF across S1, 1.9 fF across S2, the rest to vss) and
1.4 fF of C_diff, and costs 3.5 MHz of f_max at both tt and ss_hot
(5.2105 to 5.2070 GHz and 5.1585 to 5.1550 GHz, ``signoff sim
signoff/auric_core.toml coverage --samples 0``, /tmp/strap-top-tt and
/tmp/strap-top-ss_hot). A scratch copy of the coverage deck gave the
tops of the primary and secondary modes 6 MHz lower at tt, since S1 or
S2 is off there. Wider landing pads with two or three columns of Via1, a
0.6 um gap between the Metal2 to Metal5 straps of S1 and S2, and a
Metal4 level or two-column pads on S3 were extracted, not checked for
DRC, and dropped. Only the 0.6 um gap with three-column pads brought S2
under the aim (0.29 ohm), at 57 fF more across S1 and 37 fF more across
S2, which lowered the tops of the primary and secondary modes by 84 and
72 MHz in the same scratch runs. The S3 variants took 0.13 to 0.14 ohm
off its path for 0.9 to 1.3 fF more from t2 to t3 and 3 to 4 MHz of
f_max at ss_hot.

S1 meets the 0.3 ohm aim and S2 and S3 do not. The contact, Via1 and
Metal1 column terms scale with the inverse of the finger count. They
make up 0.22 ohm of the S2 path, and its strap, via levels and spine
another 0.17 ohm. For S3 at 22 fingers the contacts alone give 0.10 ohm
of the path, and with straps as wide as those of S1 the contact, Via1
and column terms would still add up to 0.36 ohm. The S3 path is in
series with 10.7 ohm of winding and twice the 5.16 ohm channel of the
44-finger switch (Transformer switch geometry, section 4), so its straps
add about 6 % to the series mode's loss. The extraction is capacitance
only, so none of this reaches a simulation.

5 Top of the band with the core drawn
=====================================

The coverage bench's top-of-band case (parallel mode, code 0, least
varactor capacitance) at tt gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Run
     - f_max
   * - Schematic core at the earlier sizes (``--schematic``, /tmp/lay-covsch)
     - 5.36 GHz
   * - Earlier drawing, extracted (/tmp/lay-cov)
     - 4.53 GHz
   * - Schematic core at the present sizes (``signoff sim
       signoff/auric_core.toml coverage --corner tt --schematic``)
     - 5.18 GHz
   * - Previous drawing, extracted
     - 4.745 GHz
   * - Present drawing, extracted (``signoff sim signoff/auric_core.toml
       coverage --corner tt --out /tmp/lay3-cov``)
     - 4.846 GHz

The row f_max_drawn (at least 5.0 GHz) is still missed, by 154 MHz. Over
the drawings of section 6 f_max moved by about 2 MHz for each fF of
C_diff, and a fit of f to 1/sqrt(C0 + C_diff) through the previous and
present drawings puts the 5.0 GHz line near 65 fF of C_diff. The kit's
cells and the bank listed in section 3 already hold about 20 fF across
and 70 fF a side, some 55 fF of C_diff, so the wiring alone cannot bring
the row in; the bank and varactor must give back capacitance at the top
of the parallel band.

6 Wiring trials
===============

The drawings tried for the present one are listed below. C_diff is the
parallel-mode figure of section 3 from build/pex/core.spice, f_max the
top-of-band case at tt, and the resistance the path total of section 4
for S1, S3 and S2. Trials 1 to 5 were drawn in turn, each on the one
before; trials a to e each change one thing in trial 5. Every drawing
gave 0 DRC errors and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 6 52 12 12 18

   * - Trial
     - Change
     - C_diff (fF)
     - f_max (GHz)
     - S1, S3, S2 (ohm)
   * - 0
     - Previous drawing (commit 066f67b)
     - 187.8
     - 4.745
     - 0.33, 0.39, 0.45
   * - 1
     - PMOS gate lines removed, each unit's gate bar tied inside the unit
       to the other half's stripe
     - 182.5
     - 4.755
     - 0.33, 0.39, 0.45
   * - 2
     - S3 straps Metal2 only, 5 um gap, no top metals
     - 163.6
     - 4.791
     - 0.33, 1.58, 0.45
   * - 3
     - Pair drain stripes 0.3 um and stopped at the last active unit,
       risers on every sixth unit (two a half, tp and tn three units
       apart) and cut to their stripes, Metal4 straps ended at the far
       riser, pair gate bars 0.31 um of poly in place of 0.95 um
     - 144.8
     - 4.828
     - 0.33, 1.58, 0.45
   * - 4
     - Drain stripes 0.21 um, pair gate bar Metal1 0.32 um off the
       active, gate ties over the first source column, switch gate bars
       without Metal2, spines 4 um in place of 8 um
     - 134.7
     - 4.851
     - 0.36, 1.79, 0.50
   * - 5
     - S3 straps Metal2 and Metal3 (committed)
     - 137.2
     - 4.846
     - 0.36, 1.22, 0.50
   * - a
     - S3 straps back to Metal2 to TopMetal2 at a 2 um gap
     - 153.2
     - 4.815
     - 0.36, 0.44, 0.50
   * - b
     - S1 and S2 straps without TopMetal1 and TopMetal2
     - 135.9
     - 4.848
     - 0.63, 1.22, 0.66
   * - c
     - Spines 8 um
     - 140.3
     - 4.838
     - 0.33, 1.03, 0.45
   * - d
     - 26 units a row (two PMOS rows, one NMOS row)
     - 137.5
     - 4.840
     - 0.36, 1.22, 0.50
   * - e
     - Straps tapered, each level from Metal3 up 0.4 um narrower on
       each edge than the one below
     - 136.4
     - 4.848
     - 0.40, 1.33, 0.54

Other variants were only extracted with Magic on a scratch GDS, each
against the drawing of its time: S3 straps up to Metal4, Metal5 or
TopMetal2 at a 5 um gap (2.1, 4.1 and 8.8 fF more than Metal2 and
Metal3), S1 and S2 straps on Metal2 and Metal3 only (4.3 fF less, at
more than twice their path resistance), tank buses 3 or 7 um further
from the pair grid (0.1 and 0.3 fF more), 3 um tall port pads (0.7 fF
less) and 16 or 28 units a row (2.9 and 0.5 fF more). The guard ring and spine
ladders of the switch row, deleted in a scratch copy, moved C_diff by
0.1 fF, since the substrate they tie counts as vss as they do.

The trials b and e take little off the vss and gate figures for their
resistance: most of a strap's capacitance is the stack's sidewall to the
substrate and the strap's overlap with the other net's columns and the
gate fingers, which no narrowing of the upper levels removes. Trial d
adds 0.3 fF to trial 5 and costs 6 MHz of f_max.

7 Half-width S3 and trimmed bank units
======================================

S3 is drawn with 22 fingers of 10 um in place of 44, with the same
strap plan, and the bank units of bits 0 and 1 are 12.57 um and 12.07 um
wide against 11.9 um for bit 2, all 11.9 um tall (Auric-tank design
notes, section 23). The inner tank buses keep their place, because the
widest unit still fits inside the bank switches' half width. Each bit's
Metal5 plate follows its own unit width. DRC and LVS pass on the new
drawing (``signoff run signoff/auric_core.toml --only drc,lvs``). The
strap resistance of section 4 is worked out for this drawing, with the
denser via arrays and full-width top metals drawn since.

8 Output buffer
===============

layout/buffer.py draws the tank buffer (circuits/buffer.sp) from the size
table at its head, and ``make layout-buffer`` writes build/buffer.gds and
doc/buffer_layout.png. The cell is 47.0 um wide and 23.3 um tall
(1,094.6 um\ :sup:`2`, figure buffer.area_um2). Each side is drawn by the
same code with the sign of x reversed, so the positive side (left) and the
negative side (right) are exact mirror images about x = 0. The enable
inverter sits on the centre line.

.. figure:: buffer_layout.png
   :width: 60 %

   The buffer as drawn by ``make layout-buffer``, tank side at the top.

The blocks are stacked as listed below, from the top edge down.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Placement
   * - Coupling capacitors
     - Xcc_p and Xcc_n, 10 um cap_cmim. The bottom plate (inp, inn) runs
       out on Metal5 to the TopMetal2 pad at the outer edge. The top plate
       (gate) drops by a 1.64 um TopMetal1 tab to a Metal5 island and a
       Metal3 riser, 5.3 um long, onto the stage 1 gate bars.
   * - PMOS row
     - Xp2 and Xp1 from the centre line outward, Xsp at the outer end,
       Xenp on the centre line. One NWell with an ntap strip above the row.
   * - Gate channel
     - 2.4 um between the rows. Poly and Metal1 gate bars of both rows,
       joined by a Metal1 link at the outer end of each stage. A Metal2
       middle track takes the gate out to the resistor and mid from the
       stage 1 drains in to the stage 2 gates. The switch gates leave on
       poly tracks (enb under the PMOS row, en over the NMOS row).
   * - NMOS row
     - Xn2, Xn1, Xpd and Xsn, Xenn on the centre line, a ptap strip below.
   * - Feedback resistor
     - Xrfb stands at the outer edge with its pins at the bottom, gate on
       the inner pin and fb on the outer one.
   * - Bottom edge
     - Metal4 lines for en and enb across the cell, and the Metal3 pin
       stubs.

Xsp and Xsn form one pair with shared Metal1 columns through the channel
(mid on the inner column, fb on the outer). Drains of the inverters land
on Metal2 strips across each row, and sources run on Metal1 to the tap
strips. The out connector and pin stand at the inner end of stage 2, the
mid connector between the stages.

The two sides are not interdigitated with each other. They are AC-coupled
and each biases itself, so no DC quantity depends on their match. What
must match is their loading, since unequal input capacitance unbalances
the tank and unequal output loading skews the divider's inputs. The
mirrored drawing gives equal extracted capacitance on the two sides to
within 0.01 fF. The enable inverter is the only part that is not
mirrored, and its nets are static.

Every port is labelled on its metal in the top cell, as listed below
(centre coordinates in um).

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Port
     - Layer
     - Place
   * - inp, inn
     - TopMetal2
     - Pads 4 um by 6 um at (-21.49, 16.8) and (21.49, 16.8), on the
       left and right edges
   * - outp, outn
     - Metal3
     - 0.3 um stubs at x = -2.4 and 2.4 on the bottom edge
   * - en
     - Metal3
     - 0.3 um stub at x = -0.8 on the bottom edge
   * - vdd
     - Metal3
     - 0.5 um stubs at x = -1.45 and 1.45 on the bottom edge, joined by
       the ntap strip (labelled on the left one)
   * - vss
     - Metal3
     - 0.5 um stubs at x = -7.37 and 7.37 on the bottom edge, joined by
       the ptap strip (labelled on the left one)

Magic writes every finger as its own device with explicit ad, as, pd and
ps: 76 MOS, 2 rppd (``l=20u w=0.5u b=1``) and 2 cap_cmim. The kit's model
takes these areas as given, and their sums equal the values that it
computes from w and ng for the schematic, so the benches simulate this
netlist unmerged. The poly bodies of the resistors appear as small
floating nets that carry only capacitance.

The extracted capacitance on each node of one side is listed below, from
build/extracted/buffer.spice. The other side is the same.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Node
     - Total
     - Largest parts
   * - inp
     - 5.69 fF
     - vss 3.59 fF, gate 1.74 fF (in parallel with Xcc), vdd 0.15 fF,
       resistor body 0.15 fF. Nothing is extracted from inp to inn.
   * - gate
     - 9.56 fF
     - vss 4.50 fF, inp 1.74 fF, vdd 1.69 fF, mid 1.02 fF
   * - mid
     - 7.65 fF
     - vdd 2.91 fF, vss 2.72 fF, gate 1.02 fF, out 0.42 fF, fb 0.34 fF
   * - out
     - 3.04 fF
     - vdd 1.48 fF, vss 0.99 fF, mid 0.42 fF

Most of the input's capacitance to vss is the Metal5 bottom plate of Xcc
over substrate (about 2.7 fF for its 11.2 um square), and the rest is the
strap and pad stack. The cap_cmim model carries no plate capacitance, and
the schematic orders the plates so that this load falls on the tank side
and not on the gate. Most of the gate, mid and out figures sit in the kit's
device cells (Metal1 columns beside the gate poly and the source columns).
In a wiring trial, a full Metal1 plate across the channel on each stage
was replaced by thin bars with one link, and the bars were moved 0.19 um
toward the rows. Neither change moved any total by more than 0.2 fF, except
the Miller terms (gate to mid 1.19 to 1.02 fF, mid to out 0.50 to
0.42 fF), so the thin bars at the original distance were kept. Scratch
runs of the block bench at tt with groups of extracted capacitors deleted
put the mid node first: without them the swing at 6 GHz rises from 71 to
84 %, against 77 % without the out capacitors and 75 % without the gate
ones.

The sign-off configuration is signoff/auric_buffer.toml. Only the buffer
is drawn there. The core, bias and varactor come from their schematics
through ``[spice] include``, and the run's decks include those files and
take the buffer from the extracted netlist. The checks below were run
from the worktree root after ``make layout-buffer``, into /tmp/buffer-final.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Check
     - Command
     - Result
   * - DRC
     - ``signoff run signoff/auric_buffer.toml -j 2 --out /tmp/buffer-final``
     - 0 errors in the kit's KLayout deck
   * - LVS
     - same run
     - match, buffer.area_um2 = 1094.6
   * - Extraction
     - same run (``signoff extract signoff/auric_buffer.toml buffer`` gives
       the same netlist)
     - build/extracted/buffer.spice
   * - function_buffer_drawn
     - same run
     - met at every corner, lowest 101.0 % at ss_hot (at least 90 %)

The row's figure is the lowest of both outputs over the four modes. The
same bench with the buffer's schematic (``signoff sim
signoff/auric_buffer.toml function --samples 0 --schematic``) gives the
comparison below. The drawn buffer loses most at ss_hot, in the parallel
mode at 4.50 GHz.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Schematic
     - Drawn
     - Change
   * - tt
     - 106.9 %
     - 105.4 %
     - -1.5
   * - ss_cold
     - 115.0 %
     - 111.5 %
     - -3.5
   * - ss_hot
     - 108.5 %
     - 101.0 %
     - -7.5
   * - ff_hot
     - 103.5 %
     - 102.7 %
     - -0.8

The block bench (benches/buffer.sp, listed in the configuration with no
row) gives the input capacitance and the swing below (``signoff sim
signoff/auric_buffer.toml buffer --samples 0``, with and without
``--schematic``). Its drive is 300 mV peak a side, well under the
oscillator's, so its swing at the slow corners only shows the drawn
buffer's lower bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - cin, schematic
     - cin, drawn
     - Swing at 5 GHz, schematic
     - Swing at 5 GHz, drawn
   * - tt
     - 35.2 fF
     - 40.0 fF
     - 98.3 %
     - 87.6 %
   * - ss_cold
     - 22.0 fF
     - 29.1 fF
     - 6.4 %
     - 3.1 %
   * - ss_hot
     - 25.9 fF
     - 31.9 fF
     - 18.9 %
     - 6.9 %
   * - ff_hot
     - 43.2 fF
     - 48.5 fF
     - 101.7 %
     - 100.8 %


9 Replica bias floorplan
========================

layout/bias.py draws the replica bias (circuits/bias.sp) with the
primitives of layout/draw.py, and ``make layout-bias`` writes
build/bias.gds and doc/bias_layout.png. The cell is 85.7 um wide and
86.3 um tall (7,399 um\ :sup:`2`), centred on x = 0. The drawing before
the start-up boost ended on the tank common mode was 91.6 um by 94.1 um,
with a row of its own for the delay resistor and capacitor, before the
boost gained its vbn sense 85.7 um by 84.3 um, and before that sense
latched 85.7 um by 85.3 um.

.. figure:: bias_layout.png
   :width: 50 %

   The replica bias as drawn by ``make layout-bias``, tank pads at the top
   corners.

The cell is built as rows of devices with a channel of Metal3 tracks
between each pair of rows. MOS drains, gates and sources rise or drop on
Metal2 into the channel next to them, resistor and capacitor pins reach
theirs on Metal4, and a net that appears in more than one channel, or a
supply, runs up a Metal4 vertical beside the rows. Every MOS row has a tap
strip under it (ptap1 for NMOS, ntap1 in the NWell for PMOS), carried on
Metal1 out to the vss or vdd vertical. The rows are listed below from the
bottom edge up.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Contents
   * - Edge tracks
     - vss, vdd, iref and en on Metal3 along the bottom edge.
   * - Logic NMOS
     - Enable inverter, the common-mode sink xmcs (l = 8 um), the vbn
       sense xmvs and xmvk, its hold xmvl and xmve and the NMOS of its
       inverter xmil, the
       inverter from cmok to cmokb and the NAND of cmokb and en that
       drives bstoff, xnoff, xmcen, the NMOS of
       the slow-corner boost (xmsw, xmsen, xmex, xmbo) and xcvbn, whose
       top plate is brought down on a TopMetal1 tab.
   * - Logic PMOS
     - Their PMOS, the common-mode sense xpcm, the vbn sense's load xpvs
       (l = 8 um), xpvr and xpil, whose drain vlowb drops into the
       channel below so that it needs no Metal4 vertical, the start-up pair xpbst1
       and xpbst2 (16 fingers each), xpoff, xpbd and xpbo, in one NWell.
   * - Reference resistors
     - Five rppd units of 0.5 um by 8 um: poly dummy, xrscop, xrsref,
       xrscop, poly dummy.
   * - Reference pair
     - Five 2-finger units of 4 um at l = 1 um: dummy, xmcopy, xmref,
       xmcopy, dummy, each above its own resistor unit.
   * - Mirror resistors
     - 33 rppd units of 0.5 um by 13 um, one under every mirror finger, in
       the mirror's order, with a poly dummy at each end.
   * - PMOS mirror
     - 33 single fingers of 4 um at l = 0.5 um under one pg gate bar
       (8 xpdio, 23 xpsrc, 2 xpthr), with a dummy at each end.
   * - Replica
     - xmrepp and xmrepn, each one 3-finger unit of 2 um at l = 0.13 um
       between two dummies of the same unit, with the gate feeds xrrepp
       and xrrepn lying horizontal between the halves.
   * - Edge tracks
     - grepp and grepn on one track (each on its own side), then an empty
       track, then vfb and vbn along the top edge.

The replica coupling caps xcrepp and xcrepn stand outside the Metal4
verticals at the two top corners, and the tp and tn pads cover their
plates on TopMetal2. The common-mode taps xrcmp and xrcmn hang from a
TopMetal1 tab on the outer side of each cap, tp on the left and tn on
the right, as mirror images. Each tab joins its cap's top plate directly,
so the tank nets gain only the tab and the via stack down to the
resistor head. tcm runs from the two resistor feet on Metal4 down the
block's outer edges to the top track of the channel above the PMOS logic
row, next to vss and away from the vbn and pg tracks, which had put
13 fF on it. The logic and both boosts take the two lowest device rows,
away from the mirrors. vlow runs in the same two channels beside vbn,
which puts 14.4 fF of its 42.3 fF on vbn; with en low xpvr holds it at
vdd, so vbn falling cannot pull it down, and once it has fallen xmvl
holds it at vss (Auric-tank design notes, sections 37 and 38). vlowb
stays in the channel between the two logic rows. A first drawing that
took vlowb up to the channel above the PMOS row as well needed one more
Metal4 vertical; the verticals moved out by 0.6 um a side, the replica
gate tracks grew with them by 0.03 and 0.04 fF, and the power with the
drawn bias rose from 8.282 to 8.291 mW at tt.

10 Replica bias matching
========================

The reference pair is common-centroid along its row (copy, reference,
copy), so a linear gradient leaves the 1:2 ratio. The mirror's 33 fingers
are mirror-symmetric about the centre line: xpsrc holds the centre finger
and 11 a side, xpdio four a side and xpthr one a side, so each device's
centroid sits on x = 0. Each finger has its own degeneration unit in the
row below, in the same order, so xrsdio, xrssrc and xrsthr are 8, 23 and
2 parallel units (m in the schematic) and their ratio is that of the
fingers. xrscop is two xrsref units either side of it. Poly dummies close
the resistor rows and shorted MOS dummies the device rows.

The replica is drawn as the core's NMOS unit: 2 um fingers at l = 0.13 um,
whole units sharing diffusion, a 0.6 um gap to the next unit and a dummy
of the same unit on either side. The schematic's earlier 6.5 um in three
fingers (2.17 um) was changed to 6 um, and xpsrc from 25 to 23 fingers
(92 um) in proportion, so the replica's current density and vbn hold.
The two halves, their feeds, caps and pads are mirror images about
x = 0.

11 Replica bias parasitics
==========================

The extracted netlist (``signoff extract signoff/auric_bias.toml bias``,
parasitics = "c", build/extracted/bias.spice, 2026-12-25, with the vbn
sense latched) holds 45 NMOS and 87 PMOS fingers, each written as its
own ng = 1 device, 40 rppd units and 3 MIM capacitors. The wiring
capacitance that bears on the tank, the replica and the common-mode tap
is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - To vss
     - Total wiring
   * - tp, tn
     - 1.92 fF, 1.93 fF
     - 2.64 fF each (0.63 fF to its replica gate)
   * - tp to tn
     - under 0.01 fF
     -
   * - tcm
     - 16.5 fF
     - 19.4 fF (1.1 fF to cmok, 0.5 fF to vbn)
   * - grepp, grepn
     - 2.44 fF, 2.79 fF
     - 4.43 fF, 4.31 fF
   * - vbn
     - 17.4 fF
     - 125 fF (23.3 fF to pg, 19.6 fF to ssrc, 17.9 fF to bst, 14.4 fF
       to vlow)

The tank sees the pads, the caps' top plates and the tap tabs. The tabs
add 1.1 fF a side to the 1.53 fF of the drawing without taps, of which
0.27 fF is to the replica gate, where the TopMetal1 strip crosses the
bottom plate's margin. The extraction keeps the body of each tap resistor
as a node of its own with 3.3 fF to vss, which the netlist leaves
floating. Spread along the resistor, about half of it bears on the tank
node. The replica gates carry the bottom plate of their
coupling cap over substrate, the gate bar and pad, and the drain risers
beside the pad. Every fF there lowers the swing the replica senses and
raises the core current (section 12).

12 Replica bias verification
============================

The checks below were run from the worktree root after ``make layout-bias``
and ``make pex``. The coverage cases below were not run again on the
present drawing. The sign-off configuration
signoff/auric_bias.toml lists the bias as its one cell and includes the schematics of the core (core.sp,
xcore.sp, tswitch.sp, bank.sp), the varactor and the buffer through
[spice] include, so the coverage deck of the run (run folder
/tmp/bias-final) simulates the bias extracted and every other block as its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Check
     - Command
     - Result
   * - DRC
     - ``signoff run signoff/auric_bias.toml --only drc,lvs``, 2026-12-25,
       with the vbn sense latched
     - 0 errors in the kit's KLayout deck
   * - LVS
     - same run
     - 48 devices and 8 ports match, bias.area_um2 = 7399.3
   * - power_bias_drawn
     - ``signoff sim signoff/auric_bias.toml coverage --corner tt
       --samples 0``, 2026-12-25, with the vbn sense latched
     - 8.2823 mW at tt, against at most 8 mW (fails); 8.2816 mW on the
       drawing before the latch (same command on a clone of c848631),
       and the other seven cases 0 to 1.0 uW lower than there
   * - Planted fault
     - ``signoff run signoff/auric_bias.toml -j 1 --out /tmp/bias-run``,
       2026-12-25, on the drawing before the latch
     - not judged, because the row fails without it

The coverage cases of the run on the drawing before the common-mode taps
(/tmp/bias-final, 8.37 mW), in the bench's order (series, primary,
secondary, parallel, each at both ends of its band), are listed below
against the same configuration with the bias as its schematic
(``--schematic``, /tmp/bias-covsch).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - f (GHz)
     - Swing, drawn (mVpp)
     - p_mw, drawn
     - p_mw, schematic
     - Difference (mW)
   * - 1.961
     - 1756
     - 7.94
     - 7.38
     - 0.55
   * - 2.926
     - 2247
     - 6.59
     - 6.30
     - 0.29
   * - 2.562
     - 1697
     - 8.07
     - 7.46
     - 0.61
   * - 3.627
     - 2212
     - 7.06
     - 6.72
     - 0.34
   * - 3.171
     - 1652
     - 8.34
     - 7.67
     - 0.67
   * - 4.496
     - 2170
     - 7.68
     - 7.35
     - 0.34
   * - 4.042
     - 1689
     - 8.37
     - 7.72
     - 0.64
   * - 5.636
     - 2240
     - 7.26
     - 6.94
     - 0.32

The drawn bias raises the core current in every case, most where the
swing is smallest. The replica gates' wiring divides the swing that the
coupling caps bring from the tank, so the replica senses less swing and
the loop raises vbn. The first drawing, with 11 fF on each replica gate,
gave 8.95 mW. Sharing one track for grepp and grepn with an empty track
to vfb brought that to 5.5 fF and 8.55 mW, and moving each half next to
its cap to 4.5 fF and 8.37 mW. The row is set with the core as its
schematic, which has 0.28 mW of margin on its own.

The replica coupling caps xcrepp and xcrepn were then grown from 4.2 to
5.2 um, so that the replica gates see the schematic's share of the tank
swing with their drawn wiring. power_bias_drawn was then 7.58 mW at tt
(``signoff sim signoff/auric_bias.toml coverage --corner tt``,
2026-12-24, /tmp/me-bias-cov), but the oscillator's loop bench, with the
bias as a schematic and the grown caps, found the envelope squegging at
code 7 of the primary, secondary and parallel modes (bias_stability 0 deg
at tt and ss_cold, /tmp/me-loop-tt and /tmp/me-loop-sc). The caps are back
at 4.2 um and the power row stands in signoff/pending.

The planted fault copy_enable_inverted patches layout/bias.py and
circuits/bias.sp alike. With the copy open, vbn has no source but the
start-up boost, since the slow-corner boost is fed from the same mirror.
Applied to a copy of the project with the boost that ends on the tank
common mode, the oscillator's coverage bench at tt (``signoff sim
signoff/auric_tank.toml coverage --corner tt --samples 0``, bias as its
schematic, /tmp/fp3run, 2026-12-25) gave no value, because t_last found
nothing in six of the eight cases. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mode
     - Code
     - Swing (mVpp)
     - p_mw
   * - Series
     - 7
     - 1.2
     - 2.85
   * - Series
     - 0
     - 0.11
     - 0.94
   * - Primary
     - 7
     - 12.2
     - 2.96
   * - Primary
     - 0
     - 2168
     - 3.63
   * - Secondary
     - 7
     - under 0.01
     - 1.03
   * - Secondary
     - 0
     - under 0.01
     - 0.80
   * - Parallel
     - 7
     - under 0.01
     - 0.86
   * - Parallel
     - 0
     - 2172
     - 3.72

Six cases swing by at most 12 mVpp at the end of the 15 ns run. In the
primary and parallel modes at code 0 the swing builds, but too late for
the bench to count its periods after 8 ns.


13 Drawn varactor
=================

layout/varactor.py draws circuits/varactor.sp as the cell varactor, and
``make layout-varactor`` writes build/varactor.gds and
doc/varactor_layout.png. The cell is 246.4 um wide and 89.0 um tall
(21,930 um\ :sup:`2`), with the tank centre line at x = 0. The tn side is
drawn at positive x and the tp side is its mirror image, device for
device.

.. figure:: varactor_layout.png
   :width: 60 %

   The varactor as drawn by ``make layout-varactor``, tp pad on the left
   and tn pad on the right.

The blocks of each side and of the centre are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Block
     - Placement
   * - Coupling capacitors
     - XCP1 and XCP2 (XCN1 and XCN2) side by side from 38.0 um out, each
       38.7 by 77.4 um, on one Metal5 bottom plate (the tank node) with
       their TopMetal1 top plates bridged over the 1.2 um gap. The kit
       allows at most 5625 um\ :sup:`2` of MIM in one device (MIM.g),
       so the 77.4 um square of the schematic is two halves there too.
   * - Tank pads
     - TopMetal2, 4 by 6 um, on the outer edge at the height of the
       capacitor centre, stacked from a Metal5 tab of the bottom plate.
   * - Varactor row
     - 53 single-finger PMOS cells (w = 2 um, l = 0.35 um) at 1.24 um
       pitch under the capacitor, with one dummy at each end whose gate
       is tied to its outer column. Each cell has its own gate contact
       on a Metal1 bar, under a 0.5 um Metal2 gp strap. Source and drain
       columns drop to an ntap strip on vtune in the row's own NWell.
   * - Gate feed
     - XRP (XRN), 19 um in four legs, stands beside the inner capacitor
       corner with both pins at its foot: one on the gp strap and the
       stack up to the top plate, the other on the Metal3 vgb line.
   * - Gate bias
     - xcgb (58 um square, bottom plate on vss) on the centre line,
       xrgb under it in eight 49.365 um legs along x, and the diodes
       xpgb, xngb1 and xngb2 in one row below, linked on Metal1 under
       their active. xpgb sits in its own NWell with an ntap on vdd.
   * - Substrate and vtune
     - A ptap strip on vss runs under the whole cell, and a Metal3 vtune
       bus along the bottom edge takes three drops from each row.

xrgb is bent to fit the centre column. The schematic writes it as the
PCell draws it (l = 49.365 um, b = 7), whose effective length
(b + 1) l + b (2 w / kappa + ps) is 400.0 um as before.

The pins are listed below. Each is labelled on its metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Pin
     - Layer
     - Centre and extent (um)
   * - tp
     - TopMetal2
     - (-121.2, 49.7), pad -123.2 to -119.2 by 46.7 to 52.7
   * - tn
     - TopMetal2
     - (121.2, 49.7), pad 119.2 to 123.2 by 46.7 to 52.7
   * - vtune
     - Metal3
     - (0, 0.75), bus -105.5 to 105.5 by 0 to 1.5
   * - vdd
     - Metal4
     - (-5.5, 0.5), stub 0.84 um wide from the bottom edge
   * - vss
     - Metal4
     - (10.0, 0.5), stub 1.0 um wide from the bottom edge

The two sides match by construction, not by interleaving. A side's cells
share one mismatch draw in the schematic, and every element on gp has its
mirror on gn, so the extraction gives the two gate nets and the two tank
nets the same capacitance to within 0.02 fF. The gp strap and the vgb line
stay off the tank side of the capacitors, and the tank pads sit outside
the top plates, so tp and tn see no extracted coupling to each other.

8.1 Extracted capacitance
-------------------------

The extraction (parasitics = "c", /tmp/varactor-final/netlists) gives the
wiring capacitance below on each side. Most of the tank figure is the
Metal5 bottom plate over substrate, as expected from the extraction rules
(52 to 59 fF for a 77 um plate). The top plate lies over the bottom one,
so its coupling to the tank node sits in parallel with the 9 pF.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net pair
     - tp side
     - tn side
   * - Tank node to vss (substrate)
     - 53.9 fF
     - 53.9 fF
   * - Tank node to vtune
     - 0.6 fF
     - 0.6 fF
   * - tp to tn
     - none
     - none
   * - Gate node to its tank node
     - 11.2 fF
     - 11.2 fF
   * - Gate node to vss
     - 19.3 fF
     - 19.3 fF
   * - Gate node to vtune
     - 17.4 fF
     - 17.4 fF

circuits/auric_tank.sp still carries its estimate of the plates
(cplatep and cplaten, 63 fF a node) beside the extracted varactor, so a
run of this configuration counts the plates twice.

Magic writes each cell as its own sg13_lv_pmos instance: 106 active
cells with w = 2 um, l = 0.35 um and rfmode = 1 kept, four dummies with
every terminal on vtune (dropped by LVS), and the three diodes. signoff
adds pre_layout = 0 to every extracted MOS. The kit's PMOS model then
takes out the overlap and channel-charge allowance that it adds for a
schematic, which gave the 46-cell pair 9 % less range (141.8 against
155.2 fF differential at tt, the schematic cells run with pre_layout = 0
alone). The drawn 46-cell pair missed the row by 11.4 MHz (18.6 MHz at
ss_hot), so each side now has 53 cells, in the schematic and the layout
alike.

The varactor bench at tt compares the two below (``signoff sim
signoff/auric_tank.toml varactor --corner tt --samples 0 --out
/tmp/varactor-sch`` and the same with signoff/auric_varactor.toml and
``--out /tmp/varactor-ext``). Figures are differential.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Schematic
     - Extracted
     - 46 cells, extracted
   * - Least C, small signal
     - 123.2 fF
     - 131.4 fF
     - 119.0 fF
   * - Most C, small signal
     - 299.8 fF
     - 291.9 fF
     - 259.8 fF
   * - Range, small signal
     - 176.6 fF
     - 160.5 fF
     - 140.8 fF
   * - Range, 0.3 V a node
     - 173.4 fF
     - 157.3 fF
     -
   * - Least Q at 4 GHz
     - 4.86
     - 5.72
     - 5.82

8.2 Verification
----------------

The checks below were run from the worktree root after
``make layout-varactor``. The configuration signoff/auric_varactor.toml
lists the varactor alone as a cell. The core (core.sp, xcore.sp,
tswitch.sp and bank.sp), the bias and the buffer reach every deck as
schematics through its [spice] include list, and the run's decks load the
extracted varactor from cells.spice.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - Command
     - Result
   * - Whole run
     - ``signoff run signoff/auric_varactor.toml -j 2 --out
       /tmp/varactor-final``
     - SIGNOFF PASS, 21 min
   * - DRC
     - same run
     - 0 errors
   * - LVS
     - same run
     - match
   * - code_overlap_varactor_drawn
     - same run, tuning bench
     - least 49.3, 37.0, 34.1 and 62.5 MHz at tt, ss_cold, ss_hot and
       ff_hot (at least 30)
   * - varactor_feed_open
     - same run
     - caught by lvs (gp split from its feed)
   * - varactor_coupling_tenth
     - same run
     - caught, least overlap -64.5 MHz at ss_hot, with LVS still
       matching on the patched copy

With the schematic varactor of 46 cells the same tuning bench gave a
least overlap of 33.9 MHz at ss_cold and 30.8 MHz at ss_hot (``--schematic``).

14 Macro
========

The macro auric_tank (layout/macro.py) places the core with its tank ports
tp, t3, t2 and tn on the top edge, where the transformer joins them, and hangs
the bias, the varactor and the buffer under it on the tank's centre line, so
the buffer's outputs reach the bottom edge, which faces the divider. Each
block is copied whole and its own labels are dropped, so that only the
macro's pin names reach the extraction.

The tank nets leave the core's buses at its bottom edge and jog out on
TopMetal2 to two trunks, 3 um wide, outside the widest block (the varactor),
tp on the left and tn on the right as mirror images. Each block's tank pads
meet the trunks level. Between blocks, a channel takes every other pin
horizontally on Metal3 and vertically on Metal4, so that no two nets meet.
vdd and vss run to TopMetal1 spines at the left and right edges. en, iref,
vtune and the bank code run to Metal4 columns at the left edge and are
labelled at the bottom edge, and outp and outn drop straight from the buffer
to the bottom edge. The switch gate pins stay where the core has them.

The table below gives the checks of the macro. DRC, LVS and
area are from ``signoff run signoff/auric_macro.toml --only drc,lvs``,
and the capacitance from ``make pex``, both on 2026-12-25 with the vbn
sense of the start-up boost drawn. f_max_macro is from the whole run of
the macro's configuration before the vbn sense (/tmp/macro-run), which
does not touch the tank nets.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC (signoff run signoff/auric_macro.toml --only drc,lvs)
     - no violation
   * - LVS
     - match
   * - Area
     - 126,425 um2 (the trunks outside the 246 um wide varactor set the width)
   * - Extracted tank capacitance, macro against core alone
     - tp 346 fF against 229 fF, tn 301 fF against 185 fF
   * - vbn
     - 148 fF, of which the bias's own wiring is 123 fF
   * - f_max_macro at ss_hot (signoff run signoff/auric_macro.toml, /tmp/macro-run)
     - 5.180 GHz

The extra 117 fF on tp and 115 fF on tn hold the varactor plates (54 fF a
side), the trunks and the buffer and bias pads. The plate and strap estimates that
the oscillator benches carry (benches/fixture.sp) come to about 98 fF a node
with the 10 fF across the tank counted on both sides.
