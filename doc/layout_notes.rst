=========================
Auric-tank core layout
=========================

The drawn core holds the cross-coupled pairs, the three transformer
switches and the capacitor bank with its control (circuits/core.sp).
layout/core.py draws it with klayout.db and the kit's PCells from the
size table at its head, and ``make layout`` writes build/core.gds and
doc/core_layout.png. The cell is 188.8 um wide and 215.8 um tall
(40,737 um\ :sup:`2`, figure core.area_um2 of the run in section 2). The
switch row sets the width, because S1 alone is 68 fingers of 0.98 um
pitch.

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
       switch spine.
   * - Transformer switches
     - S1, S3 and S2 in one row, each a single nmosHV cell of 10 um
       fingers at l = 0.6 um. S1 and S3 share the t3 spine and S3 and S2
       the t2 spine. A ptap ladder runs above and below the row and under
       every spine. The three 40 um gate feeds stand vertically outside
       the outer spines.
   * - PMOS pair
     - 4-finger units alternating xmp1, xmp2 along rows of 14 (3 rows),
       in one NWell with an ntap strip under every row and at both row
       ends. A tied dummy closes each row.
   * - NMOS pair
     - The same unit grid in substrate (2 rows), inside a ptap ring, with
       a ptap strip under every row.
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

The outer spines of tp and tn sit at x = -86.2 um and +86.2 um, at the
ends of the switch row. A 3 um TopMetal2 link under the row brings each
net in to its inner bus, a 3 um TopMetal2 line at x = -31.9 um (tp) and
+31.9 um (tn), just clear of the pair grid and the widest bank switch.
The inner bus lands by TopVia2 on the TopMetal1 plates of the bank
units and on a 3 um TopMetal1 tab from each coupling capacitor.

In the pairs, Metal2 drain straps run along each row and Metal3 risers
on every fourth unit join the rows. Only the two lowest PMOS rows carry a
Metal4 strap (tp on the first, tn on the second), which climbs to
TopMetal2 at the inner bus. The other rows reach the tank through the
risers.

Switch drains and sources use one strap each, on Metal2 to Metal5 with
a 2 um TopMetal1 and TopMetal2 line along its middle. The straps leave on
opposite sides into 8 um spines stacked up to TopMetal2, so no strap
crosses the other net. The gap between the drain and source straps is
2.0 um, because across it the S3 straps couple t2 to t3.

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
     - match, core.area_um2 = 40737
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
     - 7 s
   * - LVS
     - 3 s
   * - Faults (one patch, rebuilt and matched)
     - 8 s
   * - Extraction (signoff extract)
     - 3 s

Magic writes every finger as its own device with explicit ad, as, pd
and ps, as the switch schematic is written. The bent rppd keep the
PCell's l and b (``l=12u w=0.5u b=7 ps=0.18u``). The poly bodies of the
resistors appear as small floating nets that carry only capacitance.

3 Extracted tank capacitance
============================

The extraction (parasitics = "c") gives the wiring capacitance on the
tank nets listed below. The earlier drawing is the previous committed
script at its own sizes (20 um switch fingers at l = 0.45 um, 200 um
PMOS pair, 11.5 um bank unit), extracted in a scratch copy. The device
columns and gate poly of the kit's cells are part of these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Net or pair
     - Earlier drawing
     - Present drawing
   * - tp, total
     - 316 fF
     - 266 fF
   * - tn, total
     - 306 fF
     - 215 fF
   * - t2, total
     - 158 fF
     - 134 fF
   * - t3, total
     - 157 fF
     - 168 fF
   * - tp to tn
     - 57 fF
     - 43 fF
   * - t2 to t3 (across S3)
     - 41 fF
     - 41 fF
   * - tp to t3 (across S1)
     - 74 fF
     - 61 fF
   * - tn to t2 (across S2)
     - 74 fF
     - 38 fF
   * - tp to vdd, tn to vdd
     - 68 fF, 59 fF
     - 53 fF, 47 fF
   * - tp to vss, tn to vss
     - 74 fF, 75 fF
     - 58 fF, 57 fF
   * - t3 to vss, t2 to vss
     - 18 fF, 13 fF
     - 29 fF, 15 fF
   * - tp, t3 to the S1 gate
     - 20 fF, 16 fF
     - 32 fF, 22 fF
   * - t2, t3 to the S3 gate
     - 11 fF, 8 fF
     - 24 fF, 15 fF
   * - tn, t2 to the S2 gate
     - 17 fF, 19 fF
     - 13 fF, 17 fF

In the parallel mode (tp with t3, tn with t2) these add 188 fF
differential, against 209 fF for the earlier drawing, counting the two
sides' capacitance to other nets in series. The aims of 80 fF a tank node
and 20 fF from tp to tn are not met. Most of what is left sits in the
pair and switch cells themselves (drain columns beside vdd, vss and gate
poly), and the switch figures grew with the longer gates.

The following changes brought the wiring down from the earlier drawing:

- The tank buses moved in from the switch row ends to the pairs, on
  3 um TopMetal2 only, and the bank units moved in under them. This
  removed about 60 um of Metal4 on every pair row and of Metal5 on every
  bank lane, and about 20 fF from each tank net to vss.
- The coupling capacitors reach the bus by a 3 um TopMetal1 tab in place
  of a band over their whole height.
- Metal4 straps on two pair rows in place of five (about 10 fF on tp).
- A 2 um gap between switch drain and source straps in place of 0.6 um,
  which offsets the top metals added for resistance.

4 Switch strap resistance
=========================

The resistance of the straps and wiring on each switch path, from the
drawn via and contact counts, is listed below for the drain side of
each path. The source side is a few per cent lower. The sheet and via
values are taken from the kit's process specification (sections 2.13 and 2.14): Metal1
110 mohm/sq, Metal2 to Metal5 88, TopMetal1 18, TopMetal2 11, contact
17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm. Straps
collect current along their length, so they count at a third of their
end-to-end value. Every via level is counted as carrying the whole
current, with the strap and spine vias in parallel.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Element (one side)
     - S1
     - S3
     - S2
   * - Strap, Metal2 to Metal5 of 3.9 um, TopMetal1 and TopMetal2 of 2 um
     - 67.8 um, 0.048
     - 44.2 um, 0.031
     - 36.4 um, 0.026
   * - Via1 on the landing pads
     - 272, 0.033
     - 176, 0.051
     - 144, 0.063
   * - Contacts (29 a column)
     - 986, 0.017
     - 638, 0.027
     - 522, 0.033
   * - Metal1 columns, 6 um beyond their strap
     - 34, 0.023
     - 22, 0.035
     - 18, 0.043
   * - Via2 to Via4, per level
     - 1452, 0.019
     - 1060, 0.025
     - 932, 0.029
   * - TopVia1
     - 257, 0.009
     - 229, 0.010
     - 219, 0.010
   * - TopVia2
     - 69, 0.016
     - 57, 0.019
     - 53, 0.021
   * - TopMetal2 to the pad
     - 0.005
     - 0.005
     - 0.005
   * - One side
     - 0.170
     - 0.203
     - 0.230
   * - Path, both sides
     - 0.34
     - 0.41
     - 0.46

No switch meets the 0.3 ohm aim. The straps themselves are now small,
and the Via1, contact and Metal1 column terms, which scale with the
inverse of the finger count, give about 0.14 ohm of each S2 side alone.
More straps across the finger would shorten the columns, but the top
metals then no longer fit on them, and more drain to source edges would
add to t2 to t3. The S3 path is in series with 10.7 ohm of winding.

5 Top of the band with the core drawn
=====================================

The coverage bench was not run on the present drawing. The figures
below are from the earlier drawing at its own sizes.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Run
     - f_max
   * - Schematic core (``--schematic``, /tmp/lay-covsch)
     - 5.36 GHz
   * - Earlier drawing, extracted (/tmp/lay-cov)
     - 4.53 GHz
