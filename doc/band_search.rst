================================
Auric-tank start-up band search
================================

The band search picks the transformer mode and bank code whose varactor
range holds a target frequency most centrally, so that the frequency can
drift with temperature after the search before the loop runs out of
tuning range. It counts the oscillator, divided by an external prescaler,
over a window of reference cycles with vtune parked at an end of its
range, and compares the count with a target count. The 32 sub-bands are
tried in rising frequency order, and the band whose nearer end lies
farthest from the target is held until the next start. The block is
synthesisable SystemVerilog (rtl/band_search.sv) in two clock domains,
the reference clock and the divided oscillator.

The switch outputs are core-voltage logic. Level shifters outside the
oscillator, which are not part of this block, drive the 3.3 V switch pins.

1 Ports
=======

The ports are listed below. Every output is a register in the reference
domain and is defined while rst_n is low.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - Reference clock, 50 MHz
   * - clk_div
     - in
     - 1
     - Oscillator divided by the prescaler (32), up to 160 MHz
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low, released through a synchroniser
       in each domain
   * - start
     - in
     - 1
     - A rising edge starts a search. It passes a two-stage synchroniser.
   * - target
     - in
     - COUNT_BITS
     - Target count, sampled when the start is taken. It must be stable
       from the rising edge of start until three reference cycles after.
   * - sw1, sw2, sw3
     - out
     - 1 each
     - Transformer switch settings, to the level shifters. 001 after
       reset (series mode).
   * - code
     - out
     - 3
     - Bank code b2 b1 b0. 7 after reset.
   * - park
     - out
     - 1
     - Asks for vtune to be parked at the level that tune selects.
       Asserted from the start until done.
   * - tune
     - out
     - 2
     - Park level of vtune: 00 mid-range, 01 most varactor capacitance
       (the band's bottom), 10 least capacitance (its top). 00 after
       reset and while done is high.
   * - done
     - out
     - 1
     - Asserted while the chosen mode and code are held

2 Parameters
============

The parameters and the figures that follow from them at a 50 MHz
reference and a prescaler of 32 are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Default
     - Effect
   * - WINDOW_CYCLES
     - 512
     - Count window of 10.24 us. One count is 3.125 MHz of oscillator
       frequency, and 5.0 GHz reads 1600.
   * - SETTLE_CYCLES
     - 64
     - Wait of 1.28 us after every change of a switch bit, of the code
       or of the park level of vtune, and after the start
   * - COUNT_BITS
     - 12
     - Width of the free-running count and of the target. The count of
       a window wraps only above 12.8 GHz.

The target count is the target frequency times WINDOW_CYCLES, over the
reference frequency times the prescaler ratio, rounded to an integer.

3 Operation
===========

3.1 Search sequence
-------------------

Sub-band k (0 to 31) is mode k/8 and code 7 - k mod 8, so the bands rise
in frequency within each mode, and the modes follow in the order series,
primary, secondary, parallel. After a start the search raises park with
vtune parked at the top of its range (tune 10) and waits one settle time.
Then for each band in turn it moves to the band, waits, and counts one
window. A band whose top counts above the target is counted again with
vtune parked at its bottom (tune 01), after its own settle wait.

The margin of a band is the count from the target to the nearer end of
the band, the smaller of target - bottom and top - target. A band whose
top counts at or below the target is counted at its top alone, and its
margin is top - target, which is zero or negative. The band with the
largest margin is chosen, the earlier band winning a tie. The choice is
therefore the band that holds the target most centrally, to within one
count (3.125 MHz) of frequency. An end that counts equal to the target
gives a margin of zero, so a band that holds the target by at least one
count is always preferred. If no band holds the target, the band whose
nearer end lies closest to it is chosen.

Only the ends are counted, because where mid-range sits inside a band
moves with process. At ff_hot the band's mid-range frequency lies 20 to
40 MHz above its bottom and 100 to 150 MHz below its top, and at ss_cold
close to the centre (the tuning map of the model,
doc/data/tuning_map.csv).

Two rules end the scan early. Both ends of a band rise with k inside a
mode, so a bottom that counts at or above the target ends that mode,
because every later band of the mode would hold the target by less. The
scan goes on at code 7 of the next mode. The lowest band of each mode
lies above that of the mode before, so a bottom at or above the target
at code 7 ends the search. The chosen band is then set through the same
moves, park falls, tune returns to 00 and done rises.

Every band is counted at its top once, and at its bottom at most once.
A search takes at most 419.2 us in the testbench (a target at the top of
the parallel mode, where the top of every band is counted) and 305.7 us
on average, against 407.5 us and about 280 us for the earlier search on
mid-range counts.

3.2 Switch path
---------------

The switch settings form one chain in which neighbours differ in exactly
one bit. A mode change walks the chain one place at a time and waits one
settle time at each place, so every bit is cleared before another is set
and 000 and 111 never appear. The chain is shown below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 52

   * - Place
     - sw1 sw2 sw3
     - Mode
     - Note
   * - 0
     - 011
     - primary
     -
   * - 1
     - 001
     - series
     - reset setting
   * - 2
     - 101
     - secondary
     -
   * - 3
     - 100
     - none
     - passing setting between secondary and parallel
   * - 4
     - 110
     - parallel
     -

A code change is one step of its own, taken after the switches have
reached the new mode. A change of the park level of vtune is made
together with a code change, or alone, and is followed by a settle wait
in either case.

3.3 Settle wait and window
--------------------------

After each step the oscillator restarts, and a window opened at once
would read low (Auric-tank design review, section 3, case V10). The count window opens only
after SETTLE_CYCLES, which at 1.28 us is far above the worst start-up
time of 30 ns and above the longest restart after a step along the
search's switch path on transistors, which the row mode_restart holds
under the testbench's 200 ns stop time (Auric-tank design notes,
section 22).

The divided oscillator drives a free-running binary count whose Gray
code is registered in its own domain. The reference domain reads the Gray
code through two flip-flops and converts it back to binary. The count of
a window is the difference of two readings taken WINDOW_CYCLES apart, so
it is exact to one edge. A stopped oscillator reads as no edges, and no
handshake can stall.

4 Testbench
===========

The testbench (benches/band_search_tb.sv, run by benches/search.sh under
Icarus) drives the search with a behavioural oscillator and prescaler
whose divided output runs at f_mid of the present mode and code, or at
f_low or f_high while tune parks vtune at an end of its range. The
frequencies come from the band table tests/cases/band_table.txt, which
the model writes at each corner (``make map``), one line per corner, mode
and code with f_low, f_mid and f_high in kHz. Its ranges are the model's
large-signal ones, which at codes 0 and 1 are narrower than the transistor
ranges in oscillation by 0 to 25 MHz (the model bench's own comparison).
After every change of a switch bit or of the code, and in any setting
that is not a mode, the oscillator stops for 200 ns. A window opened
without the settle wait then reads about 2 % low, which is more than a
code overlap.

For each corner in the table the testbench searches for 23 targets every
100 MHz from 2.8 to 5.0 GHz and for the middle of each of the 31 overlaps
between neighbouring sub-bands. It counts as failures each target whose
chosen band does not hold it within f_low to f_high (or whose search did
not keep park up until done), and each switch setting that is 000 or 111
or differs from the last in more than one bit. For every held target it
takes the distance to the nearer end of the chosen band, and it prints
the least of these over every corner and target as least_margin_mhz. If
no target is held, the line carries no number, and benches/search.sh
fails, as it does when any of the three figures is missing. A reset test counts every
output bit that is x or z while rst_n is low, before and after the first
clock edges, and after the first edges out of reset. A missing table, a
line that does not parse, an unknown corner or a corner without exactly
32 bands stops the run with an error.

The figures below come from ``signoff sim signoff/auric_tank.toml search
--corner tt --samples 0`` on the model's table from ``make map``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - Corner
     - Targets
     - Held
     - Least margin to a band end (MHz)
     - Longest search (us)
   * - tt
     - 54
     - 54
     - 12.2 (2.329 GHz)
     - 419.2
   * - ss_cold
     - 54
     - 54
     - 9.0 (2.332 GHz)
     - 419.2
   * - ss_hot
     - 54
     - 54
     - 7.3 (2.228 GHz)
     - 419.2
   * - ff_hot
     - 54
     - 54
     - 6.6 (4.010 GHz)
     - 419.2

The run gave failures = 0 (no illegal switch step), unknown_outputs = 0
and least_margin_mhz = 6.6. Each of the least margins lies at the middle
of an overlap, where no band can hold the target by more than half the
overlap. At ff_hot the secondary code 0 and the parallel code 7 overlap
by 13.3 MHz in this table, and at ss_hot the series codes 3 and 4 by
14.6 MHz, so least_margin_mhz follows the narrowest overlap of the table.
Five of the 216 targets are held by less than 12 MHz, all of them at the
middle of an overlap. The search on mid-range counts had left 18 under
12 MHz and the least at 2.7 MHz, and held the 2.900 GHz target at tt in
primary code 2 by 9.5 MHz, where code 3 now holds it by 51.0 MHz.

Before the end counts were added, the nearest mid-range band missed 7
of the 216 targets on this table (4.400 GHz at tt, for example, lay
0.1 MHz below the bottom of parallel code 3).

The planted fault tests/faults/path_make_before_break.patch writes the
passing setting as 111 in place of 100. Applied to a copy with this
table, it gave failures = 293, each of them an entry into 111.

5 Layout flow
=============

benches/flow.sh takes rtl/band_search.sv through the kit's stock OpenROAD
flow for ihp-sg13g2 with the settings in flow/config.mk, in a folder of
its own outside the repository (build/flow, or the sign-off run's folder).
It runs the flow on FLOW_CORES cores, 4 when the variable is unset.
The SDC (flow/band_search.sdc) sets clk_ref at 20 ns and clk_div at 6 ns
(5.33 GHz over 32), 0.1 ns of uncertainty and derates of 0.95 early and
1.05 late. The clocks are asynchronous. The Gray count is their only
crossing, held to 6 ns with clock latency left out and with no hold
check, and rst_n is a false path. The flow repairs both the slow and the
fast corner, with a hold margin of 0.2 ns, and reads the SDC again once
the clock tree is built.

After the flow the script runs the flow's KLayout deck without its density
rules, which a block meets only once the chip around it is filled. It then
reads the routed database once at each corner, in its own session, with
the kit's nominal extraction rules scaled by 1.11 at the slow corner and
0.89 at the fast one. violations sums the detailed router's DRC, the
KLayout markers, the antenna violations and the slew, capacitance and
fanout violators at both corners. slack_ns is the least setup or hold
slack over both corners.

The figures below come from ``FLOW_CORES=2 signoff sim
signoff/auric_tank.toml flow --corner tt --samples 0`` on the search that
chooses the most central band. It took 2 min 25 s of wall time and 211 s
of CPU time on 2 cores of a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Library
   * - slow
     - 2.438
     - 0.601
     - sg13g2_stdcell_slow_1p08V_125C
   * - fast
     - 4.448
     - 0.189
     - sg13g2_stdcell_fast_1p32V_m40C

The run gave violations = 0 and slack_ns = 0.1887. Synthesis gave 1229
cells and 18,328 um\ :sup:`2`, and the placed design holds 22,390
um\ :sup:`2` at 43 % utilisation of the core.

6 What was not run
==================

The search has not been run against the transistor-level oscillator. The
behavioural oscillator knows nothing of tuning gain, of the time that
vtune takes to reach its park level, or of a prescaler, and it runs at
the model's frequencies, which lie within 2 % of the transistors at code
4 and mid-tuning (model_agreement). No gate-level simulation of the routed netlist
was made. The kit's own DRC deck (main rules, without density and without
the extra rules) was run once by hand on an earlier routed layout of this
design and found no violation, but the flow script runs the flow's deck.
