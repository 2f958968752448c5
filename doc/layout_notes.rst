=========================
Auric-tank core layout
=========================

The drawn core holds the cross-coupled pairs, the three transformer
switches and the capacitor bank with its control (circuits/core.sp).
layout/core.py draws it with klayout.db and the kit's PCells from the
size table at its head, and ``make layout`` writes build/core.gds and
doc/core_layout.png. The cell is 110.1 um wide and 236.7 um tall
(26,068 um\ :sup:`2`).

.. figure:: core_layout.png
   :width: 50 %

   The core as drawn by ``make layout`` (layout/snapshot.py), tank ports
   at the top.

1 Floorplan
===========

The cell is mirror-symmetric about its vertical centre line, with tp on
the left and tn on the right. The blocks are stacked as listed below,
from the top edge down.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Placement
   * - Tank ports
     - TopMetal2 pads tp, t3, t2, tn on the top edge, each over its
       switch spine.
   * - Transformer switches
     - S1, S3 and S2 in one row, each a single nmosHV cell. S1 and S3
       share the t3 spine and S3 and S2 the t2 spine. A ptap ladder runs
       above and below the row and under every spine. The three 40 um
       gate feeds stand vertically outside the tank buses.
   * - PMOS pair
     - 4-finger units alternating xmp1, xmp2 along rows of 14, in one
       NWell with an ntap strip under every row and at both row ends. A
       tied dummy closes each row, and the short last row is centred
       between dummies.
   * - NMOS pair
     - The same unit grid in substrate, inside a ptap ring, with a ptap
       strip under every row.
   * - Coupling capacitors
     - xcc2 (tp to gn2) on the tp side and xcc1 (tn to gn1) on the tn
       side, with the rppd gate feeds beside them and vbn on Metal3 below.
   * - Bank
     - Unit capacitors under the tank buses, bit 0 at the top, seven a
       side. Each bit's switch sits on the centre line between its two
       groups, with a ptap strip under it.
   * - Bank control
     - One row of small devices under a channel of Metal3 tracks, with the
       plate feeds and the vmid divider above. Metal2 lanes under the
       bank carry a, bp, g, vdd and vss up to the blocks.

The tank nets reach every block on 6 um TopMetal1 and TopMetal2 buses
at x = -46.9 um (tp) and +46.9 um (tn). In the pairs, Metal2 drain
straps run along each row. Metal3 risers on every fourth unit join the
rows. Each row carries one Metal4 strap, tp and tn in turn, which climbs
to its own bus. Switch drains and sources use alternating Metal2 to
Metal4 straps that leave on opposite sides into 8 um spines stacked up
to TopMetal2, so no strap crosses the other net.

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

Every placement is computed from the size table. A trial in a scratch
copy drew the switches at l = 0.6 um as m = 28 and 14 with ng = 1, and
the pairs at 152 um and 80 um, with no other edit. It passed DRC and
LVS against schematics changed to match. With an odd number of pair
rows, Metal4 carries tp on one more row than tn.

2 Verification
==============

Both checks below pass on the committed script. The commands were run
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
     - 63 devices and 13 ports match uniquely
   * - Extraction
     - ``signoff extract signoff/auric_core.toml core``
     - build/extracted/core.spice
   * - Planted fault
     - ``signoff run signoff/auric_core.toml --only lvs,faults``
     - pmos_gates_on_own_drain caught by lvs

The wall times of these runs are listed below. DRC and LVS ran together
in one signoff run.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Step
     - Wall time
   * - DRC
     - 9.3 s
   * - LVS
     - 4.0 s
   * - Extraction (signoff extract)
     - 5.0 s
   * - Coverage bench, tt, 8 transients
     - about 10 min

Magic writes every finger as its own device with explicit ad, as, pd
and ps (for example ``sg13_hv_nmos ... ad=3.8p pd=20.38u as=3.8p
ps=20.38u w=20u l=0.45u pre_layout=0``). The netlist holds 80 HV
fingers, 255 LV NMOS and 265 LV PMOS fingers, the latter counting the
dummies. The bent rppd keep the PCell's l and b (``l=12u w=0.5u b=7
ps=0.18u``). The poly bodies of the resistors appear as small floating
nets that carry only capacitance.

3 Extracted tank capacitance
============================

The extraction gives the wiring capacitance on the tank nets listed
below (parasitics = "c").

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Net or pair
     - Wiring
   * - tp, total
     - 316 fF
   * - tn, total
     - 306 fF
   * - t2 and t3, each
     - 157 fF
   * - tp to tn
     - 57 fF
   * - t2 to t3 (across S3)
     - 41 fF
   * - tp to t3 and tn to t2 (across S1, S2)
     - 74 fF
   * - tp to vdd, tn to vdd
     - 68 fF, 59 fF
   * - tp to vss, tn to vss
     - 74 fF, 75 fF

The pairs give about 185 fF of the total on tp, the switch row 110 fF,
the buses and bank 38 fF and the coupling-capacitor straps 9 fF. The
first drawing carried 632 fF on tp and 242 fF from tp to tn. The
following changes brought these down:

- Pair and switch columns keep the PCell's 0.16 um Metal1, with 0.21 um
  landing pads under the vias, because a wider column closes on the
  gate poly.
- Pair units have 4 fingers in place of 2, which halves the gate bars,
  straps and dummies.
- Each pair row carries one Metal4 strap, so tp and tn never run side by
  side there. Metal3 risers sit on every fourth unit.
- Switch straps are 4.5 um wide with 0.6 um gaps, in place of 2.2 um
  with 0.3 um.

4 Switch strap resistance
=========================

The resistance of the straps and wiring on each switch path, from the
drawn via and contact counts, is listed below. The sheet and via values
are taken from the kit's process specification (sections 2.13 and
2.14): Metal1 110 mohm/sq, Metal2 to Metal4 88, TopMetal1 18, TopMetal2
11, contact 17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm.
Straps collect current along their length, so they count at a third of
their end-to-end value.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Element (one side)
     - S1, S2 count
     - S1, S2 ohm
     - S3 count
     - S3 ohm
   * - Metal2 to Metal4 straps, 2 of 4.5 um
     - 27 um
     - 0.030
     - 14 um
     - 0.015
   * - Via1 on the landing pads
     - 288
     - 0.031
     - 144
     - 0.063
   * - Via2 and Via3 in the straps
     - 1008
     - 0.009
     - 504
     - 0.018
   * - Contacts
     - 928
     - 0.018
     - 464
     - 0.037
   * - Metal1 columns between straps
     - 16
     - 0.007
     - 8
     - 0.013
   * - Via4 in the spine
     - 697
     - 0.013
     - 697
     - 0.013
   * - TopVia1 in the spine
     - 288
     - 0.008
     - 288
     - 0.008
   * - TopVia2 in the spine
     - 56
     - 0.020
     - 56
     - 0.020
   * - TopMetal1 and TopMetal2 to the pad
     -
     - 0.008
     -
     - 0.008
   * - One side
     -
     - 0.144
     -
     - 0.195
   * - Path, both sides
     -
     - 0.28
     -
     - 0.38

S1 and S2 meet the 0.3 ohm aim. S3 has half the fingers, so its Via1,
contact and strap terms double, and it is over at 0.38 ohm. The S3 path
is in series with 10.7 ohm of winding.

5 Top of the band with the core drawn
=====================================

The coverage bench at tt gave the highest frequency (parallel mode, code
0, least tuning capacitance) listed below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Run
     - f_max
   * - Schematic core (``--schematic``, /tmp/lay-covsch)
     - 5.36 GHz
   * - First drawing, extracted
     - 4.15 GHz
   * - Committed drawing, extracted (/tmp/lay-cov)
     - 4.53 GHz
   * - First drawing, devices only, wiring capacitors removed by hand
     - 5.07 GHz

The row f_max_drawn (at least 5.0 GHz) is not met. In parallel mode the
windings give about 0.88 nH, so the tank holds about 1.1 pF differential
at 5.07 GHz, and a 5.0 GHz floor leaves about 30 fF for the wiring. Two
causes share the gap, as section 12 of the design notes explains.
