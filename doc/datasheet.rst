=====================
Auric-tank datasheet
=====================

Auric-tank is a wide-range LC voltage-controlled oscillator for the
frequency synthesizer of a multi-standard radio chip on IHP SG13G2. One
tail-less complementary core at 1.2 V covers 2.8 to 5.0 GHz without gaps.
Its tank inductor is a two-winding transformer (2 nH primary, 1.4 nH
secondary, k = 0.07) that three thick-oxide NMOS switches on static
3.3 V pins connect in four ways. A 3-bit MIM bank steps each mode's band,
and a MOS varactor pair on vtune tunes between bank codes. A replica bias
holds the core's mean current at a scaled copy of iref while it
oscillates, and an AC-coupled two-stage inverter buffer drives the
divider.

Every figure below names the run that produced it and whether it comes
from the extracted layout, a schematic or the Python model. The figures
are from the circuit of commit 9667a19 (the sign-off run, its model
bench's tables and ``make blocks`` of 2026-12-25), except the iref sweep
of section 9, which was run on the circuit of 2026-12-23 and not
repeated, and the start-up and steady-oscillation figures of the feature
list and of section 8, which come from ``signoff sim`` runs of the
start-up and steady benches on the bias with the vbn sense of its boost
(2026-12-25). That sense acts once an enable: it latches off once vbn
has passed it, and in steady oscillation only the common-mode sense can
turn the boost on (section 8). The core
(cross-coupled pair, tank switches and bank), the bias, the varactor and
the buffer are all drawn, and the macro auric_tank that a user places
holds the four (section 12). The transformer is a lumped model outside
the macro. The figures of sections 5 to 11 come from the core extracted
with the bias, varactor and buffer as schematics, and with estimated wire
loads for the straps that join them. Apart from f_max_macro, the rows are
not yet signed off on the drawn macro. Two rows miss on the drawn blocks,
and both stand in the pending list:

- with the drawn bias, the power is 8.28 mW at tt against 8 mW
  (power_bias_drawn, section 9);
- with the whole macro extracted, the buffer output at the band ends fell
  to 82.9 % of vdd at ss_hot (parallel mode, code 7, outp) against 90 %
  (macro_extracted, section 7).

1 Features and application
==========================

The figures in the list below are the worst over the four corners, from
the runs of section 5, with the core extracted and the bias, varactor and
buffer as schematics, and the start-up line from those of section 8. The
drawn macro has not been run through all of them (see above).

- Continuous coverage of 2.8 to 5.0 GHz at every corner, in 32
  sub-bands (four transformer modes by eight bank codes).
- Band ends of 1.91 GHz or lower and 5.10 GHz or higher at every corner,
  with at least 90 MHz of overlap between adjacent modes.
- Varactor tuning from 0.15 V to vdd - 0.15 V, with at least
  57 MHz of overlap between adjacent bank codes at the tank's AC
  resonance and 47.2 MHz in oscillation.
- Differential tank swing of at least 861 mVpp and buffered CMOS
  outputs into a 20 fF divider load a side.
- Start-up from a 1 mV imbalance at the en edge in at most 24.9 ns from
  the disabled state, and in at most 14.4 ns when en returns after 5 or
  10 ns low.
- In steady oscillation with every pin static, at typical, slow and fast
  process over 1.08 to 1.32 V and -40 to 85 C, the start-up boost stays
  off and the frequency steps by at most 1.6 MHz between 2 ns windows.
- 7.29 mW or less for core, bias and buffer at tt (1.2 V, 27 C), 7.44 mW
  over mismatch, and 6.5 uA at tt and 9.68 uA at ff_hot with en low, with
  the bias as its schematic. With the drawn bias the power is 8.28 mW at
  tt, over the 8 mW limit.
- Phase noise at 1 MHz of -105.5 dBc/Hz or lower at each mode's centre
  (model estimate with FM terms).
- One 1.2 V supply, a 50 uA reference current and a static 3.3 V level
  for the transformer switch gates.

The oscillator is the tuning element of a synthesizer that must span the
band of several radio standards with one coil. The mode pins, the bank
code and en are static while the loop runs. A start-up band search is
meant to choose the mode and code, and the switch pins are driven by
level shifters to 3.3 V outside the oscillator.

2 Pins
======

The top level auric_tank has the pins below, in the order of its
subcircuit. Logic pins swing from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - Core, bias, bank drivers and buffer
   * - iref
     - input
     - 50 uA into the pin (section 9)
     - Reference current from the synthesizer's bias generator
   * - en
     - input
     - logic
     - High runs the oscillator. Low turns the bias and buffer off and
       holds both outputs low.
   * - sw1, sw2, sw3
     - input
     - 0 or vhv (3.3 V, 3.0 to 3.6 V)
     - Transformer switch gates, static, set after vdd
   * - b2, b1, b0
     - input
     - logic, static
     - Bank code, b2 is the MSB. A higher code adds capacitance.
   * - vtune
     - input
     - 0.15 V to vdd - 0.15 V
     - Varactor control. The frequency falls as vtune rises, and
       mid-tuning is vdd/2.
   * - outp, outn
     - output
     - CMOS, 20 fF load each
     - Buffered oscillator outputs to the divider
   * - tp, t2, t3, tn
     - tank ports
     - analog, the tank nodes
     - The transformer's terminals t1 to t4, on TopMetal2 at the macro's
       top edge. The transformer joins them outside the macro.

The benches drive every pin through a real source impedance: 1 kohm on
en, the switch pins and the bank pins, 10 kohm on vtune, 1 Mohm in
parallel with the iref source, and 0.1 ohm in the supply. The en edge is
100 ps.

The switch pins take the eight settings below. Only the four modes are
tuning settings of the oscillator.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - sw1 sw2 sw3
     - Setting
     - Use
   * - 0 0 1
     - series
     - Mode, both windings in series aiding
   * - 0 1 1
     - primary
     - Mode, primary across the tank with the secondary shorted
   * - 1 0 1
     - secondary
     - Mode, secondary across the tank with the primary shorted
   * - 1 1 0
     - parallel
     - Mode, both windings in parallel aiding
   * - 0 1 0
     - primary alone
     - Primary across the tank with the secondary open. Within the
       ratings, but its band is not characterised.
   * - 1 0 0
     - secondary alone
     - Secondary across the tank with the primary open. Within the
       ratings, but its band is not characterised.
   * - 0 0 0
     - none
     - No DC path between tp and tn, not a mode
   * - 1 1 1
     - short
     - tp shorted to tn, not a mode

In steady operation the ratings bench holds every sg13_lv device on the
tank to 1.65 V and every switch gate to 3.3 V in all eight settings and at
every corner (rows lv_rating and hv_gate_rating), so no setting
overstresses the core while it runs.
At tt, code 0 and least varactor capacitance, it found 1.82 Vpp across
the tank in the setting 010 and 1.86 Vpp in 100, and no oscillation in
000 or 111 (the sign-off run, section 5).

Power must come up in the order vdd, en, vhv. The ratings bench runs that
order in each mode with vtune at 0.15 V and holds the switch gates to
3.3 V through it. After each enable with vtune high, the varactor gate
oxide is stressed beyond 1.65 V for a while. When en rises, the tank
common mode falls from near vdd to its running level, and the varactor
gates follow it through their 9 pF coupling capacitors. They recover
through their 40 kohm feeds, with a time constant of about 360 ns. Until
then, with vtune near vdd - 0.15 V, the gate-to-vtune voltage of the
varactor is above 1.65 V. The ratings bench does not run that case. A mode
change may pass through any setting, since all eight stay within the
ratings. A mode change while the oscillator runs was not simulated, so a
band search should allow at least the start-up time of section 8 after
each change before it counts cycles.

3 Block diagram
===============

Each block is one SPICE subcircuit. The core (xcore, tswitch and bank) is
one drawn cell, and the transformer is a lumped model of L, K and R. The
macro auric_tank holds every block below but the transformer, which joins
tp, t2, t3 and tn outside it.

::

                 vdd
                  |
 iref --->+-------------+  vbn   +---------+  tp = t1   +---------+  t2, t3  +-------------+
 en ----->|    bias     |------->|  xcore  |============| tswitch |==========| transformer |
          | (replica on |<-------+---------+  tn = t4   +---------+          |  (lumped)   |
          |  tp and tn) |  tp, tn     ||                 sw1 sw2 sw3         +-------------+
          +-------------+             ||                  (3.3 V)
                    +-----------------++------------------+
                    ||                ||                  ||
              +----------+     +------------+       +----------+
 b2 b1 b0 --->|   bank   |     |  varactor  |<-vtune |  buffer  |---> outp, outn (20 fF each)
              +----------+     +------------+       +----------+<--- en

The primary runs from t1 to t2 and the secondary from t3 to t4, with dots
at t1 and t3. S1 joins t1 to t3, S2 joins t2 to t4 and S3 joins t2 to t3.

4 Modes
=======

The four modes are listed below in frequency order. The ideal inductance
comes from the closed forms of the coupled windings with the switches
ideal, and the loaded figures from the tswitch bench with the switches as
drawn (build/blocks from ``make blocks``, tt, 2026-12-25). The tank Q is read with a lossless capacitor
tuning the switched tank to 4 GHz.

.. csv-table::
   :file: data/modes.csv
   :header-rows: 2

5 Electrical characteristics
============================

The table below gives each row of the specification, the project's own
rows and the block figures that other sections use. Min and max span
every case of the row at the corners (or samples) named under Over, and
typ is the row's worst case at tt. Limits are the specification's,
except for the project's own rows band_end_output, lv_rating,
hv_gate_rating, startup_low_supply, startup_reenable and
startup_reenable_low_supply, and a stretch row gates nothing.
The source is extracted where the drawn core is simulated as extracted
with the other blocks as schematics, schematic for a block bench, and
model for the Python model. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with
worst-case passives and vhv at 3.0 V at the slow corners and best-case
passives and 3.6 V at ff_hot.

.. csv-table::
   :file: data/characteristics.csv
   :header-rows: 2

The runs named in the table are listed below. Each was made on
2026-12-25 from the circuits and benches of commit 9667a19, with the core
drawn and extracted by ``make pex``.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Run
     - Command
     - Rows
   * - /tmp/clean/build/signoff/auric_tank and auric_core
     - ``bash .ci/run`` (``make test``) on a clean clone of main with an
       empty HOME, the sign-off run of both configurations, which ended
       SIGNOFF PASS for each
     - every row of the specification and the project's own rows,
       f_max_drawn, sections 6 to 11
   * - build/disabled
     - ``make disabled``, the disabled bench at tt and ff_hot
     - disabled_current
   * - build/blocks
     - ``make blocks``, the block benches at tt and ss_hot
     - block figures, section 4
   * - doc/data
     - the model bench of the sign-off run at the four corners, gathered
       by ``python3 python/auric_tank/collect_map.py`` as ``make map``
       gathers its own run
     - tuning_gain, the tuning map, the reference points and the noise
       table

The README's results table comes from the same sign-off run.

6 Sub-band map and tuning
=========================

Each mode is split by the bank code into eight sub-bands, and the
varactor tunes within each. The map below shows every sub-band at each
corner from the tank's AC resonance with the core at its operating point
(tuning bench, the source of the code_overlap row). The ticks mark the
band ends of each mode in oscillation (coverage bench). They lie between
33 MHz above and 109 MHz below the matching AC resonance. The largest
offsets are at the band tops at ff_hot, where the swing is largest and
the large-signal capacitance of the varactor and the junctions rises
with it.

.. figure:: img/subbands.png
   :width: 100 %

   Sub-bands at each corner, code 0 (top of each mode) to 7 (clean-clone sign-off run).

The band ends in oscillation are listed below for each mode and corner.
The low end is code 7 with most varactor capacitance, and the high end
code 0 with least.

.. csv-table::
   :file: data/bands.csv
   :header-rows: 2

The frequency against vtune at tt for every mode and code is plotted
below from the model (doc/data/tuning_map.csv), with the
transistor reference points of doc/data/reference.csv. The tuning gain
over every mode, code and tuning voltage is the row tuning_gain of
section 5, given as a magnitude because the frequency falls as vtune
rises.

.. figure:: img/tuning_tt.png
   :width: 90 %

   Frequency against vtune at tt. Lines are the model and circles its
   transistor reference points (model bench of the sign-off run), triangles the band ends in
   oscillation (clean-clone sign-off run).

7 Swing
=======

The differential swing at the buffer input is held to 400 mVpp at both
band ends of every mode and corner (row swing). The swing grows with
frequency inside each mode, because the tank's parallel resistance rises
with the winding Q, and it is least at the bottom of each band where the
bank switches are on. The least swing in the runs of
section 5 is 861 mVpp, in the secondary mode at code 7 with most
varactor capacitance at ss_hot, and the greatest 2121 mVpp, in the
series mode at code 0 with least varactor capacitance at ff_hot.

.. figure:: img/swing.png
   :width: 90 %

   Differential tank swing over the band. Markers are the transistors at
   the band ends (clean-clone sign-off run), lines the model at tt and circles its
   transistor reference points (model bench of the sign-off run).

With the buffer as its schematic, the buffer output stays above 90 % of
vdd into the 20 fF divider load at both band ends (row band_end_output)
and at code 4 with mid-tuning (rows function_typical and function) at
every corner, and over the 10 mismatch samples at tt (row
function_mismatch). With the whole macro extracted, the output at the
bottom of the parallel band (code 7, outp) fell to 82.9 % of vdd at
ss_hot. That miss stands in the pending list (macro_extracted).

8 Start-up
==========

Start-up is timed from en until the swing stays at or above 90 % of its
settled value, at code 7 with most varactor capacitance in every mode,
where the tank loss is highest. The bench starts from the DC operating
point with en low. At the en edge an 80 ps current pulse across the tank
leaves a 1 mV differential imbalance, and nothing else seeds the tank. A
short trial run in each mode scales the pulse to that 1 mV peak. The
settled swing is the mean peak-to-peak of v(tp) - v(tn) over the last
4 ns of a 70 ns run, and the start-up time ends with the last 1 ns window
whose peak-to-peak is below 90 % of it. The peak that the pulse and the
en edge leave together is 0.98 to 3.4 mV, more than 1 mV only in the
primary mode at tt and ff_hot, where the en edge itself adds a
differential step.

At the en edge the bias switches on and a boost switch charges vbn and
the core gates. The tank common mode falls to its running level through
the core NMOS. The boost stays on while either of two senses finds the
core without gain: vbn below an NMOS threshold at the core's length
(0.30 V at ff_hot to 0.50 V at ss_cold at the four corners), or the
common mode above a PMOS threshold below vdd, where the core PMOS
conduct. With en low the vbn sense is set, so every en edge starts the
boost, whatever state the time with en low has left. Once vbn has passed
its threshold the vbn sense holds itself off until en falls again. At
1.32 V and -40 C the replica loop runs vbn at 0.36 to 0.54 V, under that
threshold in some modes, so a sense that followed vbn while the
oscillator runs would turn the boost on again and again. With the bias
as its schematic, vbn at ss_hot is at 0.63 to 0.64 V 4 ns after en in
every mode, from the disabled state and after a short disable alike
(startup and reenable benches), and the replica loop then holds the
core's mean current. In the parallel mode at
ss_hot after 10 ns of disable, on the extracted macro, the boost is on
from 0.9 to 4.75 ns after the edge (Auric-tank design notes, section 37,
before the sense latched).

A second bench (reenable) runs the oscillator from the disabled state,
takes en low at 30 ns for 5 or 10 ns, and raises it again with the same
1 mV imbalance at that edge and nothing else. Its start-up time runs from
the second edge, with the settled swing over the last 4 ns of a run that
ends 50 ns after it. The pins table sets no least time for en low; runs
after 1, 2, 20 and 50 ns of disable on the extracted macro, in the
parallel mode at ss_hot, gave 10.8 to 12.4 ns in scratch decks of that
bench. It runs at every
corner with the bias, varactor and buffer as schematics (rows
startup_reenable and startup_reenable_low_supply), and at ss_hot and at
typical process with 1.08 V and 85 C on the extracted macro (rows
startup_reenable_macro and startup_reenable_macro_low_supply of the
macro's configuration).

The table below gives the start-up times of the bias, varactor and
buffer as schematics with the core extracted (``signoff sim
signoff/auric_tank.toml startup --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``, ``--corner tt --samples 10``, and ``reenable --corner
tt,ss_cold,ss_hot,ff_hot --samples 0``, 2026-12-25), and those of the
extracted macro (``signoff sim signoff/auric_macro.toml reenable
--corner ss_hot`` and ``--corner tt``, 2026-12-25). Typical process at
1.08 V and 85 C is the project's own rows startup_low_supply,
startup_reenable_low_supply and startup_reenable_macro_low_supply, since
none of the four corners joins them. The ss_hot row and the two rows of
the extracted macro were run again after the vbn sense was made to latch
(``signoff sim signoff/auric_tank.toml startup reenable --corner
ss_hot`` and ``signoff run signoff/auric_macro.toml``, 2026-12-25); the
ss_hot figures did not move, and the other rows were not run again by
hand. The reenable cases span both times
with en low.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - From the disabled state (ns)
     - After 5 or 10 ns with en low (ns)
     - Longest in
   * - tt
     - 4.6 to 11.6
     - 3.2 to 9.9
     - parallel; secondary after 10 ns low
   * - ss_cold
     - 6.7 to 7.4
     - 5.4 to 6.3
     - series; parallel after 10 ns low
   * - ss_hot
     - 17.8 to 24.9
     - 10.9 to 14.4
     - parallel; parallel after 5 ns low
   * - ff_hot
     - 2.2 to 2.6
     - 1.9 to 2.4
     - series and parallel; parallel after 10 ns low
   * - 10 mismatch samples at tt
     - 3.8 to 17.3
     - not run
     - sample 10
   * - tt, 1.08 V, 85 C
     - 14.0 to 17.5
     - 5.9 to 13.3
     - parallel; secondary after 5 ns low
   * - extracted macro, ss_hot
     - not run
     - 7.4 to 11.3
     - parallel
   * - extracted macro, tt, 1.08 V, 85 C
     - not run
     - 4.6 to 5.6
     - parallel

The bench steady holds every pin static after the en edge and watches
the oscillator over the 100 ns from 30 ns after it, at both band ends of
every mode. It counts the falls of bstoff, the start-up boost turning
on, and takes the frequency in 2 ns windows. At typical, slow and fast
process, at 1.08 and 1.32 V, -40 and 85 C, with vhv 3.0 V at 1.08 V and
3.6 V at 1.32 V, the boost did not turn on in any case and the
frequency stepped by at most 1.52 MHz between neighbouring windows (rows
steady_boost_off and steady_frequency_jump at 1.32 V and -40 C, and
``make steady`` at every crossing, 2026-12-25, with the bias as its
schematic), and in three fixed-seed mismatch samples at tt, 1.32 V and
-40 C in the series and parallel modes. On the extracted macro at tt and
ss, 1.32 V and -40 C, in the series and parallel modes, it gave the same,
with steps of at most 1.04 MHz (scratch bench of the macro's
configuration). The sense node vlow stayed at 25 mV or less. Over the
same 100 ns the frequency drifts by up to 43.9 MHz (ss, 1.08 V, 85 C,
secondary mode): the en edge moves
the varactor gates through their coupling caps, and the gate feeds bring
them back over about 360 ns (Auric-tank design notes, section 38).

The longest case, ss_hot in the parallel mode, is set by the envelope.
The swing first reaches 90 % about 18 ns after en, overshoots by about
14 % and dips below 90 % once more as the replica loop settles (Auric-tank
design notes, section 36). Over the last 10 ns of each startup run the
envelope ripples by at most 0.81 %, so every mode settles in every case.

The replica loop's phase margin is read from the step response of the
per-period core current to a 5 % step of iref in steady oscillation, at
both band ends of every mode (row bias_stability). The least margin is
51.0 deg, at tt in the secondary mode at code 7 (17.1 % overshoot). The
other corners give at least 58.8 deg (ss_hot), 61.0 deg (ss_cold) and
69.6 deg (ff_hot) (``signoff sim signoff/auric_tank.toml loop --corner
tt,ss_cold,ss_hot,ff_hot``, 2026-12-25). The loop opened at vbn in small
signal gives at least 113.3 deg at every corner.

9 Power
=======

The power row covers core, bias and buffer at tt, 1.2 V and 27 C, at
both band ends of every mode. With the bias as its schematic, at tt it is
6.39 to 7.29 mW, highest in the secondary mode at code 7 with most
varactor capacitance. Over 10 fixed-seed mismatch samples at tt it is
6.25 to 7.44 mW, highest in sample 7 (row power_mismatch), 7.1 % under
the row. The specification holds the power at typical only. At the other
corners the coverage bench gives up to 6.78 mW at ss_cold, 6.37 mW at
ss_hot and 9.87 mW at ff_hot (1.32 V, 85 C). These figures are from the
sign-off run of section 5. The buffer alone
takes 0.86 mW at 5 GHz at tt in its block bench. With the drawn bias
extracted and the other blocks as schematics, the power is 8.28 mW at tt,
over the 8 mW limit (``signoff run signoff/auric_bias.toml``, row
power_bias_drawn, pending). The drawn gate wiring of each replica half
lowers the swing that the replica senses, so the loop raises the core
current.

The power depends on iref, because the replica holds the core's mean
current at a scaled copy of it. On the circuit of 2026-12-23, before the
changes of the Auric-tank design notes, sections 23 to 25, the coverage
bench was run at tt with
iref changed in a copy of its fixture, outside the project, and gave the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - iref (uA)
     - Power at tt, worst (mW)
     - Least swing at tt (mVpp)
     - Run
   * - 45
     - 7.441
     - 1322
     - /tmp/ds-iref45
   * - 50
     - 7.845
     - 1411
     - /tmp/ds-corners (2026-12-23)
   * - 51
     - 7.922
     - 1432
     - /tmp/ds-iref51
   * - 52
     - 8.001
     - 1454
     - /tmp/ds-iref52
   * - 55
     - 8.295
     - 1518
     - /tmp/ds-iref55

The power rose by about 0.08 mW per uA of iref, and the 8 mW limit held
on that circuit for iref from 45 to 51 uA (-10 % to +2 % of the nominal
50 uA), missed by 1 uW at 52 uA. The present circuit draws 0.56 mW less
at 50 uA (7.29 against 7.85 mW), so at the same slope the limit would
hold to about 58 uA, but the iref runs were not repeated on it. Below
45 uA no run was made, so the swing, start-up and loop margin are not
known there. Each iref run used a copy of the coverage deck and fixture with
the current changed, run by ``signoff sim`` on a scratch configuration
that differs from signoff/auric_tank.toml only in that deck
(``signoff sim CONFIG coverage --corner tt --samples 0 -j 1 --out
/tmp/ds-irefN``). The rows f_min, f_max, mode_overlap, swing and
band_end_output were met at tt in every one of these runs.

With en low the oscillator draws 6.5 uA at tt and 9.68 uA at ff_hot, and
both outputs stay below 7 uV (``make disabled``, 2026-12-25). The slow
corners were not run on this circuit.

10 Phase noise
==============

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the phase noise is an estimate. The Python model takes the
noise current across the tank from .noise of the whole oscillator at its
operating point, with a noiseless 0.1 ohm across tp and tn, and the slope
of the loaded tank's susceptance, and gives Leeson's estimate at 1 MHz
offset at each mode's centre (code 4 and mid-tuning), without a flicker
corner. To that it adds in power the FM of the nodes that tune the tank,
L_FM = S_f / (2 fm^2): the varactor gates' noise at 1 MHz through the
tuning gain, and vbn's noise as a current into vbn through the
frequency's sensitivity to such a current in oscillation (Auric-tank
design notes, section 19). With the pair's small-signal noise at the
operating point it is pessimistic for a core whose devices are off for
part of each cycle. The table below gives the worst corner of each mode
(doc/data/noise.csv, from the model bench of the sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Mode
     - f0 (GHz)
     - Loaded Q
     - Noise factor
     - Swing (mVpp)
     - FM share (%)
     - L(1 MHz) (dBc/Hz)
   * - series
     - 1.972
     - 1.11
     - 3.30
     - 1150
     - 52
     - -105.5 (ss_hot)
   * - primary
     - 2.617
     - 1.88
     - 3.24
     - 1146
     - 47
     - -108.1 (ss_hot)
   * - secondary
     - 3.422
     - 2.63
     - 3.74
     - 1501
     - 76
     - -106.7 (ff_hot)
   * - parallel
     - 4.405
     - 3.61
     - 3.81
     - 1539
     - 83
     - -105.8 (ff_hot)

The worst estimate, -105.54 dBc/Hz in the series mode at ss_hot, meets
the specification's -105 dBc/Hz by 0.54 dB and misses the -110 dBc/Hz
stretch row. The tank's own noise gives -108.7 dBc/Hz there and the FM
of vbn -109.1 dBc/Hz. In the parallel mode at ff_hot the estimate is
-105.76 dBc/Hz.

.. figure:: img/phase_noise.png
   :width: 90 %

   Phase noise at 1 MHz offset, Leeson estimate with FM terms from the
   model, each mode at each corner (model bench of the sign-off run).

11 Tuning-range figure of merit
===============================

FoM_T = L(1 MHz) - 20 log10(f0 TR / 10 / 1 MHz) + 10 log10(P / 1 mW), with
the tuning range TR in percent, so that a 10 % range adds nothing to the
plain figure of merit. The model takes L and f0 at each mode's centre, TR
over the whole tuning map of that corner (200 (f_max - f_min) / (f_max +
f_min)) and P as the core, bias and buffer power of the transistor
reference at that mode's centre. It lies between -183.67 dBc/Hz (series,
ss_hot) and -196.45 dBc/Hz (parallel, ss_cold), and misses the
-190 dBc/Hz stretch figure, which gates nothing, at 8 of the 16 mode and
corner points now that the phase noise carries its FM terms
(doc/data/noise.csv, from the model bench of the sign-off run).

12 Layout
=========

The macro auric_tank (layout/macro.py) places the drawn core on top, with
its tank ports tp, t3, t2 and tn on the top edge, and hangs the bias, the
varactor and the buffer under it on the tank's centre line. The tank nets
run on two mirror-symmetric TopMetal2 trunks, and outp and outn reach the
bottom edge, which faces the divider. It covers 126,703 um\ :sup:`2`,
and passed DRC and LVS in the sign-off run of the macro's own
configuration (``signoff run signoff/auric_macro.toml``, 2026-12-25),
which also gave f_max_macro 5.180 GHz at ss_hot with the whole macro
extracted.

.. figure:: macro_layout.png
   :width: 60 %

   The macro auric_tank (``make layout``), tank ports at the top, outputs
   at the bottom.

The drawn core holds the cross-coupled pairs, the three transformer
switches and the capacitor bank with its control. It is 151.2 um wide and
222.8 um tall (33,690 um\ :sup:`2`, figure core.area_um2 of the sign-off
run of the drawn core on a clean clone, 2026-12-25), and passed DRC and
LVS in that run. The tank ports sit on TopMetal2 on the top edge, and the
transformer connects to them off the cell.

.. figure:: core_layout.png
   :width: 60 %

   The drawn core (``make layout``), tank ports at the top.

13 Band search and temperature drift
====================================

The start-up band search chooses the mode and code whose varactor range
holds the target most centrally (Auric-tank start-up band search,
section 3.1). The loop then holds the frequency with vtune while the
temperature moves the band, and the frequency falls as the temperature
rises. The table below gives each mode's drift from the model's tuning
map at the ss_cold and ss_hot corners (doc/data/tuning_map.csv, from the
model bench of the sign-off run). The two corners share process (ss) and supply (1.08 V) and
differ only in temperature, -40 and 85 C. The drift is the change of
frequency between them at the same code and vtune, over 125 K. The
centre is code 4 at mid-tuning, and the steepest is the largest drift
over every code and vtune of the mode. The covered change is the search's
least margin of 23.7 MHz over the steepest drift. The margin is
least_margin_mhz of ``signoff sim signoff/auric_tank.toml search --corner
tt --samples 0`` (2026-12-25), whose testbench runs the search around
the model's sub-band table of each of the four corners
(tests/cases/band_table.txt, gathered from the same model bench). It was not run around tables
of the drawn macro, whose bands differ, since the model is fitted to the
core extracted with the other blocks as schematics. The table comes
from ``python3 python/auric_tank/drift.py --margin 23.7`` on that map.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Mode
     - Centre drift (MHz/K)
     - Steepest drift (MHz/K)
     - Covered change (K)
   * - series
     - -1.763
     - -2.011
     - 11.8
   * - primary
     - -1.189
     - -1.324
     - 17.9
   * - secondary
     - -0.942
     - -1.075
     - 22.0
   * - parallel
     - -0.716
     - -0.805
     - 29.5

Every target is held at least 23.7 MHz from the ends of its band, over
the model's sub-band tables of the four corners (least at ss_cold), which
covers 11.8 K of drift in the series mode and 29.5 K in the parallel mode,
a small part of the 125 K between the corners. The least margin is set by
targets at the middle of an overlap of two bands. After a larger change
of temperature the target can leave its band, and the search must be run
again.

14 Limits of the design
=======================

The following were not simulated, or stay open:

- The transformer is a lumped model of L, K and R, with a winding Q of 8
  at 4 GHz and the TopMetal2 temperature coefficient. Its own capacitance,
  substrate loss and coupling to its surroundings are not modelled, so the
  band and the tank Q hold for that model only.
- The core's extraction is capacitance only. The drawn switch straps add
  an estimated 0.27, 0.39 and 1.22 ohm per path in S1, S2 and S3, which no
  simulation holds (Auric-tank core layout, section 4). This stays open as
  strap_resistance.
- The bias, varactor and buffer are drawn and placed with the core in
  the macro auric_tank. The figures of sections 5 to 11 come from the
  core extracted with those three blocks as schematics, and with the
  tank wiring outside the core as 30 fF a node. Apart from f_max_macro,
  the rows are not yet signed off on the drawn macro (macro_extracted).
  With the drawn bias the power is 8.28 mW at tt (power_bias_drawn). With
  the whole macro extracted, the buffer output at the band ends fell to
  82.9 % of vdd at ss_hot. Both misses stand in the pending list.
- After each enable with vtune high, the varactor gate oxide is above
  1.65 V until the gate bias recovers through the feeds (section 2). The
  ratings bench covers steady operation and the power-up at vtune 0.15 V.
- Phase noise and FoM_T are estimates from the model. The model's
  frequency is within 1.15 % of the transistors at code 4 and mid-tuning
  at every corner (ss_cold). The FM part of the estimate scatters by
  about 0.2 dB between neighbouring buffer sizes (Auric-tank design
  notes, section 25), against 0.54 dB of margin at ss_hot
  (phase_noise_margin).
- Adjacent codes overlap from the tank's AC resonance (row code_overlap)
  and in oscillation on transistors, every pair at both tuning ends, by
  at least 47.2 MHz (ss_cold, series codes 6 and 7; row
  code_overlap_oscillation).
- Mismatch was run at tt only, over 10 fixed-seed samples, for start-up,
  power and buffer output.
- The block benches ran at tt and ss_hot only, so the block figures of
  section 5 span those two corners.
- The settings 010 and 100 stay within the ratings, but their bands are
  not characterised. A mode change while the oscillator runs is
  simulated along the band search's switch path only (row mode_restart).
  The power-up order is covered by the ratings bench.
- The start-up band search was run in Icarus around the model's table and
  through the stock OpenROAD flow, but not against the transistor-level
  oscillator (Auric-tank start-up band search, section 6). Its least
  margin of 23.7 MHz, over the model's tables of the four corners, covers
  11.8 to 29.5 K of drift (section 13). The search was not run around
  tables of the drawn macro.
- Frequency pushing by the supply, pulling by the load and the noise of
  vtune were not simulated.
- The specification sets the power limit at typical only. At ff_hot the
  oscillator takes up to 9.87 mW. At tt the margin is 0.71 mW, and 0.56 mW
  (7.1 %) in the worst mismatch sample.
- The tswitch bench's differential Q at 4 GHz is 2.78 to 4.42 at tt.
  With the tank tuned to 4 GHz by a lossless capacitor it is 3.78 to 4.99
  against an aim of 5 (tank_q).
- Each block's shortest bench and the coverage bench were run once at the
  crossings of the specification's ranges, outside the sign-off run
  (Auric-tank design notes, section 15).
