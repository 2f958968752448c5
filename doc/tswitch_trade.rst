================================
Transformer switch geometry
================================

1 Design
========

The three mode switches are thick-oxide sg13_hv_nmos devices with l =
0.6 um and 10 um fingers, drawn as one row of shared fingers each. The
schematic (circuits/tswitch.sp) writes every switch as one kit device line
with ng = 1, w = 10 um, m = finger count and the per-finger diffusion area
and perimeter of that row, which is the form the sign-off extraction
gives. Each gate is fed from its static pin through an rppd of w = 0.5 um
and l = 40 um (about 21 kohm).

The sizes are listed below.

=======  =========  =======  ========  =======================================
Switch   Nodes      Fingers  W (um)    Carries the tank current in
=======  =========  =======  ========  =======================================
S1       t1 to t3   68       680       secondary and parallel modes
S2       t2 to t4   36       360       primary and parallel modes
S3       t2 to t3   44       440       series mode
=======  =========  =======  ========  =======================================

As drawn in the core, with S3 at 22 fingers (Auric-tank design notes,
section 23), the straps and wiring add 0.27, 0.39 and 1.22 ohm to the
S1, S2 and S3 paths from pad to pad (Auric-tank core layout, section 4).

In every device line the drain is the net with interior diffusions only
(1.9 um2 of drain area per finger at 10 um) and the source holds both row ends.
A switch may be drawn as several rows, which changes the per-finger
source area by less than 1 %.

2 Runs
======

Every figure below names one of these runs.

====  ==========================================================================
Run   Command and set-up
====  ==========================================================================
T     ``signoff sim signoff/auric_tank.toml tswitch --corner CORNER`` on this
      branch (the switches of section 1).
C     The same tswitch bench in a scratch copy of the project, with
      circuits/tswitch.sp replaced by a candidate, run by ``signoff sim``
      at the corner named. Candidate P is the previous circuits/tswitch.sp
      (commit a7e2b2a).
D     A scratch device deck run by ``signoff sim`` at tt and ss_hot. Each
      switch sits alone between two nodes held at 0.6 V DC, bulk at vss,
      gate through the rppd above from vhv (on) or 0 V (off). Ron is the
      real part of the series impedance of the two-port at 100 kHz, the
      4 GHz figures come from the same two-port.
X     Scratch layouts of the chosen switches, nmosHV PCells with 10 um
      fingers strapped on Metal1 and Metal2 only, drawn with klayout.db and
      extracted by ``signoff extract``. Deck D was then run at tt on the
      extracted netlists and, with ``--schematic``, on the device lines of
      section 1.
S     Width sweeps at tt with bench C, 10 um fingers, 392 combinations at
      l = 0.45 um (W1 240 to 800, W2 240 to 560, W3 160 to 640 um) and 435
      at l = 0.6 um (W1 320 to 1120, W2 320 to 640, W3 160 to 800 um).
====  ==========================================================================

3 Extracted form and the present switches
=========================================

The kit's HV model places a bulk resistance of 0.002 ng/w in series with
the junctions. The previous schematic wrote S1 and S2 as one device with
ng = 32 and w = 640 um (100 ohm) and S3 with ng = 16 and w = 320 um (also
100 ohm). Drawn and extracted, each finger becomes its own device at ng =
1, so the whole switch sees only 0.002/W (about 3 ohm) and the junction
and channel-to-bulk capacitance is no longer hidden. The schematic form
therefore understated the switch capacitance and overstated its loss.

The device figures of the previous switches in both forms are given below
(run D, tt). Capacitance and conductance are to vss at 4 GHz, per terminal
(drain / source).

=====================  ======  ============  ============  ========  ============  ============
Device                 Ron     C on (fF)     G on (uS)     C off     C off (fF)    G off (uS)
                       (ohm)                               across
                                                           (fF)
=====================  ======  ============  ============  ========  ============  ============
640 um, ng = 32        2.59    80 / 82       2319 / 2374   91        83 / 86       2159 / 2217
640 um, 32 fingers     2.59    195 / 200     232 / 238     73        191 / 197     211 / 217
320 um, ng = 16        5.17    70 / 75       1099 / 1150   33        68 / 73       940 / 989
320 um, 16 fingers     5.17    98 / 103      129 / 136     37        96 / 101      111 / 117
=====================  ======  ============  ============  ========  ============  ============

At the tank the difference is larger still. The tank figures of the
previous switches in both forms follow (run C, tt). c_diff is the
differential capacitance that the switches add against the same windings
joined by near-ideal switches, q_diff is the bench's Q of the switched
windings at 4 GHz, and q_tank is the Q once the tank is tuned to 4 GHz by
a lossless capacitor.

=========  ================  ================  ================  ================
Mode       c_diff (fF)       q_diff            q_tank            Leq (nH)
           ng / fingers      ng / fingers      ng / fingers      ng / fingers
=========  ================  ================  ================  ================
series     101 / 148         3.21 / 3.50       3.90 / 5.16       4.40 / 5.20
primary    225 / 326         2.96 / 3.71       3.76 / 6.08       2.55 / 3.23
secondary  242 / 338         3.36 / 4.08       3.88 / 5.51       1.66 / 1.91
parallel   183 / 306         4.20 / 5.21       4.35 / 6.02       0.94 / 1.04
=========  ================  ================  ================  ================

The real capacitance of the previous switches is therefore 148, 326, 338
and 306 fF differential in the series, primary, secondary and parallel
modes, 47 to 123 fF more than the schematic showed.

The per-finger device line was checked in two ways. Written as 36 or 32
separate lines, the same fingers gave the same Ron, capacitance and
conductance to five digits as one line with m (run D, tt, 640 um at l =
0.45 um and 360 um at l = 0.6 um), so ngspice honours m on the kit
device. A scratch 64-finger switch (run X) extracted to 64 single-finger
devices, and its admittance was reproduced to 0.1 fF by one line with
m = 64, the per-finger ad, as, pd and ps, pre_layout = 0 and the six
extracted wiring capacitors. Note that without explicit ad and as the
model treats each finger as an isolated device with two outer
diffusions, which gave 339 fF on instead of 278 fF for that switch.

4 Device figures
================

The figures of the chosen switches and of the l = 0.45 um alternative of
section 6 are given below (run D). Ron is with the source at 0.6 V and the
gate at 3.3 V (tt) or 3.0 V (ss_hot). The 4 GHz figures are at tt.

==============  =========  =========  ==========  ==========  ========  ==========  ==========
Device          Ron tt     Ron        C on (fF)   G on (uS)   C off     C off (fF)  G off (uS)
                (ohm)      ss_hot                             across
                           (ohm)                              (fF)
==============  =========  =========  ==========  ==========  ========  ==========  ==========
S1, 68 x 10     3.34       5.05       270 / 273   428 / 432   66        227 / 229   284 / 288
S2, 36 x 10     6.31       9.54       144 / 146   238 / 243   35        120 / 123   154 / 158
S3, 44 x 10     5.16       7.81       175 / 178   286 / 290   43        147 / 150   186 / 190
56 x 10, 0.45   2.97       4.38       172 / 175   209 / 213   64        169 / 171   187 / 190
36 x 10, 0.45   4.62       6.81       111 / 114   143 / 147   41        109 / 111   123 / 127
32 x 20, 0.45   2.59       3.81       195 / 200   232 / 238   73        191 / 197   211 / 217
==============  =========  =========  ==========  ==========  ========  ==========  ==========

The previous 640 um switch gave 3.81 ohm at ss_hot, not 3 ohm.

Extracted with Metal1 and Metal2 straps only (run X, tt), the chosen
switches gave the same Ron, 9 to 10 % more on capacitance and 7 to 9 %
less off capacitance than the device lines of section 1, because the
extraction drops the model's own overlap and fringe terms and adds the
drawn wiring instead. The tswitch bench on those extracted switches (run
C) gave
c_diff within 14 fF and q_tank within 0.08 of the schematic in every
mode. The final straps up to TopMetal2 will add wiring capacitance that
this drawing does not hold.

5 Tank figures
==============

The aim was a q_diff of at least 5 at 4 GHz in every mode at tt, at no
more tank capacitance than before. The bench's q_diff falls with the
switch capacitance as well as with its loss, by about 1 - w^2 L C. No
width combination of sweep S reached it. The best least q_diff over the
four modes was 3.99 at l = 0.45 um (W1, W2, W3 = 480, 480, 320 um) and
3.50 at l = 0.6 um (480, 480, 320 um). A wider switch lowers Ron but adds
more capacitance than it saves loss. The trade was therefore made on
q_tank, which holds the loss alone, and on c_diff.

The candidates are listed below, with their tank figures at tt (run T for
A, run C for the others). Each cell gives the series, primary, secondary
and parallel figures in that order.

=====  =====  ================  ===========================  ===========================  =======================
Cand.  l      S1, S2, S3 (um)   q_diff                       q_tank                       c_diff (fF)
       (um)
=====  =====  ================  ===========================  ===========================  =======================
P      0.45   640, 640, 320     3.50, 3.71, 4.08, 5.21       5.16, 6.08, 5.51, 6.02       148, 326, 338, 306
A      0.6    680, 360, 440     3.69, 3.10, 3.83, 4.49       5.20, 5.22, 5.13, 5.29       132, 358, 344, 361
B      0.45   560, 360, 360     4.19, 3.75, 4.22, 4.93       5.46, 5.37, 5.14, 5.51       111, 278, 264, 270
C      0.6    480, 320, 320     3.73, 3.34, 3.60, 4.12       4.67, 4.66, 4.32, 4.55       104, 283, 289, 299
D      0.45   680, 400, 400     4.01, 3.59, 4.33, 5.12       5.59, 5.66, 5.52, 5.87       129, 318, 293, 299
=====  =====  ================  ===========================  ===========================  =======================

P is the previous geometry in the per-finger form. With no mode above the
real capacitance of P, C gives the best least q_tank of sweep S at l =
0.6 um, and D comes within 0.03 of the best at 0.45 um (5.55). A gives
the least capacitance excess over P at 0.6 um with q_tank of at least
5.1 in every mode, and B is a 0.45 um set of about the same least q_tank
(5.14 against 5.13).

The figures of the chosen switches in every mode follow (run T). c_tp and
c_tn are the bench's node figures with both nodes driven together, so
they hold the internal winding nodes as seen through the windings.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Mode       q_diff          q_tank          c_tp (fF)       c_tn (fF)       c_diff (fF)
---------  --------------  --------------  --------------  --------------  --------------
\          tt      ss_hot  tt      ss_hot  tt      ss_hot  tt      ss_hot  tt      ss_hot
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
series     3.69    2.77    5.20    3.93    660     713     760     822     132     142
primary    3.10    2.41    5.22    4.09    251     288     858     904     358     380
secondary  3.83    2.99    5.13    3.99    1003    1055    136     157     344     376
parallel   4.49    3.46    5.29    4.02    692     734     436     463     361     401
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The previous schematic gave the figures below in the same bench (run C,
candidate P in its ng form).

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Mode       q_diff          q_tank          c_tp (fF)       c_tn (fF)       c_diff (fF)
---------  --------------  --------------  --------------  --------------  --------------
\          tt      ss_hot  tt      ss_hot  tt      ss_hot  tt      ss_hot  tt      ss_hot
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
series     3.21    2.53    3.90    3.05    204     202     267     266     101     110
primary    2.96    2.45    3.76    3.10    74      72      387     391     225     239
secondary  3.36    2.73    3.88    3.10    388     393     73      70      242     266
parallel   4.20    3.42    4.35    3.47    234     239     226     228     183     207
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Gate feeds of l = 200 um (about 100 kohm) in place of 40 um moved q_diff
by less than 0.2 % in every mode (run C, tt, the previous widths in
10 um fingers),
so the 21 kohm feeds already let the gates float.

6 Channel length
================

The process specification (section 2.4) rates the HV-NMOS gate at 3.3 V
at 27 C only for a drawn length of at least 0.6 um. An on switch holds
its gate at vhv and its channel at the tank common mode, and the floating
gate follows the channel swing, so the gate sees about 2.7 V at tt and
2.94 V at ff_hot (3.6 V less 0.66 V). No rating is given for 0.45 um,
and none above 27 C.

At l = 0.6 um the sweep gave 36 % more Ron per width than at 0.45 um
(2253 against 1655 ohm um at tt) and about 30 % more on capacitance per
width, because the channel-to-bulk capacitance grows with the gate area.
At about the same least q_tank the longer channel costs 21 to 91 fF of
c_diff per mode (candidate A against B). At the real capacitance of the
previous switches the best least q_tank is 4.32 at 0.6 um (C) and 5.55 at
0.45 um (sweep S).

7 Strap resistance
==================

The strap resistance was worked by hand for this drawing. Each diffusion
column carries the PCell's single column of 29 contacts, Metal1 and
Metal2 widened to 0.62 um with two columns of Via1 along it (48), and
crossing strips of Metal3 to Metal5 (4.5 um wide) and TopMetal1 (4.18 um)
over the fingers, one source and one drain strip per finger row. Each
column meets its own strip with two columns of 11 Via2. The strips are
joined by full Via3 and Via4 arrays, four rows of TopVia1 and two rows of
TopVia2 to a TopMetal2 strip of the same net, which leaves the row at one
end. The sheet and via resistances are those of the process
specification (sections 2.13 and 2.14).

The resistance of one side of each switch (source or drain, the two are
equal to within the row ends) is given below in mohm.

=========================================  =======  =======  =======
Item                                       S1       S2       S3
=========================================  =======  =======  =======
Contacts, 17 ohm (986, 522, 638)           17.2     32.6     26.6
Via1, 9 ohm (1632, 864, 1056)              5.5      10.4     8.5
Metal1 and Metal2 column, 5.5 um to strip  1.3      2.4      2.0
Via2, 9 ohm (748, 396, 484)                12.0     22.7     18.6
Via3 and Via4, 9 ohm (1782, 946, 1155)     10.1     19.0     15.6
TopVia1, 2.2 ohm (312, 164, 200)           7.1      13.4     11.0
TopVia2, 1.1 ohm (68, 36, 44)              16.2     30.6     25.0
Strip along the row (67, 35, 43 um)        29.4     15.6     19.0
One side                                   98.8     146.7    126.4
Switch path, source and drain              198      293      253
=========================================  =======  =======  =======

The strip stack (Metal3 to TopMetal2 in parallel) is 5.5 mohm/sq and
carries a current drawn evenly along its length, hence a third of its end
to end resistance. Every path stays under 0.3 ohm. S2 has the least
margin because its contact count is set by the single contact column of
the PCell. The device model fits its own series resistance (rsw1), which
may already hold part of the contact resistance, so the contact line is
an upper estimate. The extraction is capacitance only, so none of this
reaches a simulation.

8 Recommendation
================

The switches of section 1 (candidate A) are recommended. They keep the
gate within the only rating the process specification gives, hold q_tank
at 5.13 or more in every mode at tt, and cost 16 fF less to 55 fF more
differential capacitance than the real capacitance of the previous
switches. If the gate stress at 0.45 um is accepted, candidate B gives the
same least q_tank at 36 to 74 fF less capacitance than the previous switches.
The q_diff aim of 5 at 4 GHz cannot be met by any width tried. At ss_hot,
q_tank of the chosen switches falls to 3.93 to 4.09, mostly from the
windings (Q 6.6 at 85 C) and the 51 % rise in Ron.

The tank that the later blocks see changes as follows against the previous
schematic (run T against run C, tt).

=========  ==============  ==============  ==============  ==============
Mode       c_diff (fF)     c_tp (fF)       c_tn (fF)       Leq (nH)
=========  ==============  ==============  ==============  ==============
series     +31             +456            +493            4.40 to 4.96
primary    +133            +177            +471            2.55 to 3.38
secondary  +102            +615            +63             1.66 to 1.91
parallel   +178            +458            +210            0.94 to 1.07
=========  ==============  ==============  ==============  ==============

The bank and the varactor were sized against the previous schematic,
whose capacitance was understated. The coverage bench at tt (``signoff
sim signoff/auric_tank.toml coverage --corner tt``, on this branch and on
a copy of commit a7e2b2a) gave the band ends below, code 7 with most
varactor capacitance against code 0 with least.

=========  =======================  =======================
Mode       Previous (GHz)           These switches (GHz)
=========  =======================  =======================
series     1.912 to 2.621           1.904 to 2.578
primary    2.522 to 3.387           2.369 to 3.161
secondary  3.027 to 4.080           2.949 to 3.928
parallel   3.934 to 5.361           3.753 to 4.875
=========  =======================  =======================

The f_max row (at least 5 GHz) now fails at tt by 125 MHz, so the bank
and varactor must give back capacitance at the top of the parallel band.
The mode overlaps stay at 176 MHz or more at tt. The other corners have
not been run with these switches.
