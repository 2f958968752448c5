==============================
Auric-tank replica loop notes
==============================

The replica bias holds the core's mean current. A PMOS mirror feeds vbn
from a copy of iref, and a replica of one sixteenth of the core NMOS pair,
split in two halves that are AC-coupled from tp and tn and fed from vfb,
sinks it. The core NMOS gates are fed from vbn, so vbn falls as the swing
grows. The loop runs from the tank envelope through the replica and vbn
back to the core gates.

Every bench run below was made with ``signoff sim signoff/auric_tank.toml
loop --corner CORNER --samples 0 --out /tmp/loop-final-CORNER``. Trials
outside the bench were plain ngspice decks built from the same circuits
and fixture at ss_cold, and were not kept.

1 Bias ports
============

The loop break has left the bias block. The ports are listed below.

==========  ======================================================
Port        Function
==========  ======================================================
iref        reference current input (50 uA)
en          enable, active high
tp, tn      tank nodes, sensed through the replica coupling caps
vbn         mirror output, drives the core NMOS gate feeds
vfb         replica gate feed
vdd, vss    supply
==========  ======================================================

The top level joins vbn and vfb (``xbias iref en tp tn vbn vbn vdd vss
bias``). The xcore block bench joins them in the same way.

2 Loop testbench
================

The loop bench builds its own netlist of core, transformer, bias,
varactor and buffer, with the wire capacitors of the top level and the
sources of the fixture. A 0 V source between vbn and vfb opens the loop
for the AC part and closes it for the transient part. The core pair is
fed through its own sense source, so that its supply current is measured
alone. Both parts print pm_deg, and the bias_stability row judges both.
An AC part that is voided (a case with no unity crossing, or with positive
feedback at low frequency) prints pm_deg = 0, so the row fails and is never
judged on the transient part alone. A scratch copy of the bench with
300 dB taken off T voided every AC case and gave 0 and 55.47 deg at tt,
and the row missed (``signoff sim`` of that copy with ``--corner tt
--samples 0``). The bench itself gave 115.78 deg from the AC part and
55.47 deg from the transient part, and met the row (``signoff sim
signoff/auric_tank.toml loop --corner tt --samples 0 --out
build/walk-loop``, 252 s of CPU).

The AC part keeps the Middlebrook double injection at the DC point (every
mode, codes 0 and 7, mid tuning). It holds no swing, so it sees only the
replica's own diode loop and not the envelope path.

The transient part runs every mode at both band ends (code 7 with vtune =
vdd - 0.15 V, code 0 with vtune = 0.15 V). Each case starts enabled from
its operating point with the fixture's kick, and iref steps by 2.5 uA (5 %)
with a 100 ps edge at 28 ns, through the 1 Mohm source resistance. The
core supply current is averaged over each carrier period between rising
zero crossings of tp - tn, on a 0.25 ps grid, for four loop periods of
7 ns after the step. The overshoot is converted to a phase margin with
the second-order relation. A case with a limit cycle, or one that has not
settled before the step or after four loop periods, prints 0 deg.

Note that the averages must not be taken on the solver's own 5 ps points.
A first version did so and put a beat of about 1 % of the core current on
the per-period mean. At tt it then reported the series mode at code 7 as
28.7 % off its final value after four loop periods, where the 0.25 ps grid
gives 0.4 % overshoot and 72.4 deg.

The bench takes 231 s of CPU at ss_cold, 241 s at tt, 188 s at ss_hot and
232 s at ff_hot (ngspice on one thread, timed around ``signoff sim``).

3 Loop margin of the first cut
==============================

The bias sizes are those of the first cut. The step margins of every case
at ss_cold and tt are listed below.

=========  ====  ==================  ==================  ================
Mode       Code  ss_cold OS (%)      ss_cold PM (deg)    tt PM (deg)
=========  ====  ==================  ==================  ================
series     0     4.3                 65.6                66.6
series     7     1.2                 70.5                72.4
primary    0     5.4                 64.1                66.4
primary    7     17.3                50.8                69.9
secondary  0     3.5                 66.6                69.4
secondary  7     limit cycle         0                   53.9
parallel   0     6.0                 63.4                67.9
parallel   7     limit cycle         0                   49.1
=========  ====  ==================  ==================  ================

At ss_cold the secondary and parallel modes at code 7 do not settle after
the kick. Over the 7 ns before the step their per-period mean core current
moves by 670 uA and 2113 uA, against step responses of 167 uA and 232 uA.
The AC part gives 114.7 deg at 157 MHz at the same corner. The figures at
every corner are summarised below.

=======  ===========  =============  ========================================================
Corner   AC PM (deg)  Step PM (deg)  Worst case
=======  ===========  =============  ========================================================
tt       114.4        49.1           parallel, code 7 (19 % overshoot)
ss_cold  114.7        0              secondary and parallel, code 7 (limit cycle)
ss_hot   114.9        0              every mode at code 7 (41 to 44 % overshoot, not settled)
ff_hot   113.2        69.7           parallel, code 7 (1.6 % overshoot)
=======  ===========  =============  ========================================================

At ss_hot every mode at code 7 still rings when the step arrives. Its
per-period mean moves by 36 to 99 uA over the 7 ns before the step,
against step responses of 173 to 193 uA.

The same circuit gives 7.90 mW in the power row at tt (coverage bench,
parallel mode at code 0), and the startup bench at ss_cold prints no
settled swing in the parallel mode (t_start_ns = 1000).

4 Cause of the envelope pulsing
===============================

In the parallel mode at code 7 and ss_cold, started enabled with the
fixture's kick, the fixture run shows the envelope pulsing between 0.96 and
1.54 Vpp with a period near 6.2 ns, while vbn moves between 0.56 and
0.61 V. With vbn held instead by an ideal source, in a copy of the loop
bench's netlist with a 5 mA kick, the oscillator settles at 1.93 to 1.99 Vpp for vbn from
0.565 to 0.60 V (core current 4.2 to 4.8 mA), and it dies at 0.54 V. The
core is then in class C with hard excitation. The loop asks for about
1.3 Vpp at vbn near 0.58 V, which lies between the voltage-limited branch
and the collapsed one, where the envelope with a frozen bias is unstable.
The loop must therefore be faster than the envelope's own growth there.
Its speed is set by vbn, which drives about 2 pF of core gate capacitance
through the 500 ohm feeds from the replica's source resistance.

5 Sizing trials
===============

The trials below were run at ss_cold in the parallel mode at code 7 (the
envelope in Vpp over the last 18 ns of a 40 ns run, or of a 60 ns run
for the vbn capacitor and feed trials), with the power of the
parallel mode at code 0 at tt, taken as in the coverage bench. The step
margins were taken with the transient part of the loop bench on the
secondary and parallel modes at code 7. Settled means that the swing
stays within 0.02 V.

=================================================  =========  =========  ==================
Change from the first cut                          Envelope   P tt (mW)  Step OS sec/par
=================================================  =========  =========  ==================
none                                               1.04-1.54  7.90       limit cycle
vbn cap 1.4 pF                                     0.56-1.72  -          -
vbn cap 6 pF                                       0.28-1.79  -          -
replica feeds 30 kohm                              1.01-1.59  -          -
replica feeds 2 kohm                               settled    -          not settled
replica caps 22 fF                                 1.33-1.38  8.20       not settled
replica caps 18 fF                                 settled    8.53       -
replica caps 18 fF, mirror 237 uA                  0.86-1.63  7.96       -
replica caps 9 fF, mirror 200 uA                   settled    8.72       -
replica caps 53 fF, mirror 325 uA                  0.82-1.57  7.49       -
replica caps 53 fF, mirror 375 uA                  settled    8.07       not settled
replica and mirror x2, caps 53 fF                  1.18-1.30  8.13       -
replica and mirror x2, 50 uA copy, caps 48 fF      settled    8.27       13 % / not settled
replica x2, mirror 437 uA, 50 uA copy, caps 48 fF  0.60-1.38  7.06       -
core gate feeds 250 ohm (diagnostic)               0.84-1.49  7.98       -
core gate feeds 1 kohm (diagnostic)                1.09-1.58  7.82       -
=================================================  =========  =========  ==================

A dash marks a figure that was not taken.

A larger vbn capacitor made the pulsing deeper and slower, as expected
for an envelope that is unstable with a frozen bias. Less swing
sensitivity moves the operating point towards the voltage-limited
branch and settles the envelope, but the core current rises with swing,
most at tt, so the power row is lost. A lower mirror current brings the
pulsing back. A stronger replica (more current, the same density) speeds
vbn, and the best trial settled the secondary mode with 13 % overshoot
(55 deg) while the parallel mode still rang after 21 ns, at 8.27 mW. None
of the trials met both the 45 deg and the 8 mW rows, so the bias keeps
the sizes of the first cut.

6 Dependencies
==============

The loop margin at ss_cold and ss_hot depends on the following, none of
which the bias alone sets:

- the core NMOS gate capacitance and its feed resistance, which load vbn
  and set the loop's speed,
- the tank Q, which sets how fast the envelope grows on its unstable
  branch and how much current reaches the voltage-limited branch,
- the core current density at ss_cold, which sets how deep in class C
  the core runs.

A higher tank Q and smaller core devices both help, because the envelope
then grows more slowly and vbn drives less capacitance. A lower core
current at the same device size makes it worse. The transient part of the
loop bench must be rerun at ss_cold and ss_hot after each of these
changes.

7 Trials on the present tank
============================

The trials below were run on the present tank (PMOS pair at 168 um, new
tank switches, smaller bank unit and varactor). Each was a plain ngspice
deck made from the loop bench's ss_cold deck with the AC part skipped and
one to three cases kept, so its figures are those of the bench's transient
part for those cases. Other corners changed only the model sections,
temperature and supplies. The baseline bench run was ``signoff sim
signoff/auric_tank.toml loop --corner ss_cold --samples 0 --out
/tmp/env-loop2-base-sc`` (226 s of CPU).

=================================  =======  ================  ===========================  ========
Change from the present bias       Corner   Case (code 7)     Result                       Core mA
=================================  =======  ================  ===========================  ========
none                               ss_cold  secondary         351 uA ripple, 0 deg         4.22
none                               ss_hot   secondary         rings near 100 MHz, 0 deg    -
none                               tt       secondary         12.4 % OS, 56.0 deg          5.34
vbn RC, 200 ohm and 4 pF           ss_cold  secondary         2482 uA ripple, 0 deg        4.17
core coupling caps 600 fF          ss_cold  secondary         1456 uA ripple, 0 deg        3.75
replica feeds 4 kohm               ss_cold  secondary         95 uA ripple, 0 deg          4.35
replica feeds 2 kohm               ss_cold  secondary         6.1 % OS, 63.3 deg           4.81
replica feeds 2 kohm               ss_cold  primary           1.1 % OS, 70.6 deg           4.80
replica feeds 2 kohm               ss_cold  parallel          3.6 % OS, 66.5 deg           4.31
replica feeds 2 kohm               ss_hot   primary           22.6 % OS, 45.7 deg          4.65
replica feeds 2 kohm               ss_hot   secondary         75 uA ripple, 0 deg          4.32
replica feeds 2 kohm               ss_hot   parallel          46 uA ripple, 0 deg          4.27
replica feeds 2 kohm               tt       secondary         0.5 % OS, 72.2 deg           6.32
feeds 2 kohm, mirror 225 uA        ss_cold  secondary         2898 uA ripple, 0 deg        4.28
feeds 2 kohm, mirror 225 uA        ss_hot   secondary         no oscillation               -
feeds 2 kohm, mirror 225 uA        tt       secondary         16.3 % OS, 51.8 deg          5.22
feeds 2 kohm, vbn cap 490 fF       ss_hot   secondary         108 uA ripple, 0 deg         4.34
feeds 2 kohm, mirror 325 uA        ss_hot   secondary         21.4 % OS, 46.8 deg          4.94
feeds 2 kohm, mirror 325 uA        tt       secondary         0.3 % OS, 72.8 deg           6.75
=================================  =======  ================  ===========================  ========

A dash marks a figure that was not taken.

With vbn held by an ideal source at its running value (0.562 V) the
secondary mode at ss_cold collapses, because the core then draws only
0.67 mA at DC. It runs at 1.77 Vpp and 5.6 mA with vbn at 0.60 V, so the
stable branch needs more core current at ss_cold than the loop gives at
tt. Shorter replica feeds lower the replica's swing sensitivity, which
settles every code 7 case at ss_cold, but the core current at tt rises
from 5.34 to 6.32 mA. A lower mirror current takes the gain back at the
slow corners, and ss_hot then needs more current, not less. No bias
change tried meets the ss_hot margin and the tt power row together, so
the bias keeps its present sizes.

8 Third round
=============

The third round was run with the core extracted, as every simulation
now runs it. The extraction lowered the core current, so the
present bias missed the row at tt as well as at the slow corners. The
bench figures of the present bias are listed below.

=======  =============  =========================================================================
Corner   Step PM (deg)  Worst cases
=======  =============  =========================================================================
ss_cold  0              primary, secondary and parallel at code 7 (103 to 2875 uA ripple)
ss_hot   0              primary and parallel at code 7 (49 and 47 uA ripple)
tt       31.3           secondary, code 7 (39.8 % overshoot, core 4.94 mA)
=======  =============  =========================================================================

The figures came from ``signoff sim signoff/auric_tank.toml loop
--corner CORNER --samples 0 --out /tmp/bias3-loop-CORNER``. The failing
cases ran at 3.77 to 3.87 mA of core current at ss_cold and 3.89 to
3.91 mA at ss_hot, where the series and secondary modes at code 7 also
gave only 31.4 and 28.5 deg. The startup bench with the same bias gave 16.5 ns at
ss_cold and 43.0 ns at ss_hot (``signoff sim signoff/auric_tank.toml
startup --corner CORNER --samples 0 --out
/tmp/bias3-startup-base-CORNER``), and the coverage bench gave 7.44 mW
at tt (``signoff sim signoff/auric_tank.toml coverage --corner tt
--samples 0 --out /tmp/bias3-cov-tt``).

A larger mirror alone showed what the slow corners need. With the mirror
at 413 uA every code 7 case settled at ss_cold (66.5 deg or more) and at
ss_hot (55.3 deg or more), with 4.6 to 5.4 mA in the core. At tt the
same mirror would spend far more than the power row allows, so the
extra current must come only where the core is weak.

The chosen change adds a slow-corner boost beside the mirror. An NMOS
with its gate on pg, which sits one PMOS Vsg below vdd, is compared with
a 25 uA copy of the mirror current. Its gate voltage therefore carries
the supply and both threshold voltages, as the core's headroom does. At
tt it can sink 1.5 times the threshold and the boost is off, while at
the slow corners it can sink only 0.3 to 0.5 times. The shortfall is
mirrored by 7.5 into vbn. In a plain DC deck of the reference, mirror
and boost with vbn held at 0.6 V (not kept), the boost gave the currents
below.

=======  ==========
Corner   Boost (uA)
=======  ==========
tt       0.75
ss_cold  143
ss_hot   109
ff_hot   3.3
=======  ==========

With the boost alone the slow corners were met and tt stayed at about
39 deg, so the mirror was also raised from 288 to 313 uA. The trials
are listed below. Bench means the whole loop bench at that corner.
Screen means a plain ngspice deck made from the loop bench's deck, with
the AC part skipped and only the code 7 cases named kept (not kept),
whose figures match the bench's for the same cases.

==============================  ======================  =======  =======  =======  =========  =============
Change from the present bias    Run                     ss_cold  ss_hot   tt       P tt (mW)  Start-up (ns)
==============================  ======================  =======  =======  =======  =========  =============
none                            bench                   0        0        31.3     7.44       16.5 / 43.0
mirror 350 uA                   screen, pri, sec, par   39.1     -        -        -          -
mirror 413 uA                   screen, every mode      66.5     55.3     -        -          -
mirror 475 uA                   screen, every mode      68.2     69.2     -        -          -
boost                           bench                   63.9     57.0     38.7     7.49       -
boost, replica feeds 6 kohm     screen, sec             -        -        39.6     -          -
boost, replica feeds 4 kohm     screen, sec             -        -        45.8     -          -
boost, mirror 300 uA            screen, pri, sec, par   -        -        46.7     -          -
boost, mirror 313 uA (kept)     bench                   63.3     62.8     53.9     7.83       13.1 / 17.2
boost, mirror 338 uA            screen, pri, sec        -        -        65.6     -          -
==============================  ======================  =======  =======  =======  =========  =============

The margins are in degrees, and a dash marks a figure that was not
taken. The screens at ss_cold ran the primary, secondary and parallel
modes at code 7, and those at ss_hot every mode at code 7. Start-up is
given at ss_cold and ss_hot. At tt the margin follows the core current
closely, whether the current is raised through the mirror or through
shorter replica feeds. The tt secondary mode at code 7 gave 38.7 deg at
4.95 mA, 46.7 deg at 5.14 mA, 53.9 deg at 5.33 mA and 65.6 deg at
5.68 mA.

The kept circuit meets the bias_stability row at every corner. Its
bench figures are listed below.

=======  =============  ============================  ==============
Corner   Step PM (deg)  Worst case                    Core (mA)
=======  =============  ============================  ==============
tt       53.9           secondary, code 7, 14.3 % OS  4.23 to 5.33
ss_cold  63.3           primary, code 0, 6.0 % OS     3.22 to 5.31
ss_hot   62.8           secondary, code 7, 6.4 % OS   4.27 to 5.50
ff_hot   68.7           primary, code 0, 2.2 % OS     5.69 to 6.48
=======  =============  ============================  ==============

These came from ``signoff sim signoff/auric_tank.toml loop --corner
CORNER --samples 0 --out /tmp/bias3-loop-final-CORNER``, which took
296 s of CPU at ss_cold, 223 s at ss_hot, 284 s at tt and 276 s at
ff_hot. The AC part gives 114.9 to 117.6 deg. The power row gives
7.83 mW at tt (``signoff sim signoff/auric_tank.toml coverage --corner
tt --samples 0 --out /tmp/bias3-cov-tt-b1m25``, secondary mode at code
0), and the power_mismatch row 7.92 mW (the same with ``--samples 10
--out /tmp/bias3-covmm-tt-b1m25``, sample 10). The startup row gives
13.1 ns at ss_cold and 17.2 ns at ss_hot (``signoff sim
signoff/auric_tank.toml startup --corner CORNER --samples 0 --out
/tmp/bias3-startup-final-CORNER``). The ratings bench at ff_hot gives
1.46 V on the lv devices and 2.89 V on the switch gates, and the
disabled bench at ff_hot gives 8.25 uA of supply current against
7.86 uA before. The startup bench at tt and ff_hot, the other benches
and the mismatch samples of the loop and startup rows were not run.

The power_mismatch row keeps only 0.08 mW of margin. A 300 uA mirror
would save about 0.2 mW (estimated from its core current on the tt
screen, not run on the coverage bench) but gives only 46.7 deg there.
