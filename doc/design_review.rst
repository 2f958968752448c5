===========================
Auric-tank design review
===========================

1 Review of the plan
====================

The plan was reviewed against the specification before any circuit was
drawn. Reviewers worked concrete cases by hand at the worst corner and
reported only faults that they could show. The table below keeps each
finding with its severity, the fix taken or the reason for none, and the
bench or run that covers it. A covering test that does not exist yet is
named, and its key stands in the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A varicap on the tank common mode gives about 1.3:1, so about 30 fF
       of range against a 121 fF bank step and negative code overlaps.
     - fatal
     - AC-coupled sg13_lv PMOS varactor biased so that vtune crosses its
       threshold. The first cut still gave only 72 fF of range. It now
       has 300 cells a side and 192 fF of range at tt (design notes,
       section 1).
     - varactor block bench, tuning.code_overlap_mhz
   * - R2
     - 50 mS from 2.5 mA inside 300 fF needs a gm/Id the kit cannot give.
     - fatal
     - Core sized from the computed Rp for a loop gain of 1.5 at ss_hot.
       The core now holds 104 um and 200 um devices and about 340 fF
       (design notes, section 5).
     - xcore block bench, coverage.f_max_ghz
   * - R3
     - On switches load their tank node to vss and unbalance the primary
       and secondary modes.
     - serious
     - S1, S2 and S3 sized separately and the capacitance budgeted per
       mode.
     - tswitch block bench, coverage.f_max_ghz at ss_cold and ss_hot
   * - R4
     - Ron and Coff of the HV switches cannot both hold at vhv = 3.0 V
       with the source at the tank common mode.
     - serious
     - Budgets restated in circuit at ss_hot. The switches are now
       written per finger at l = 0.6 um (S1 680, S2 360, S3 440 um), with
       Ron of 5.05, 9.54 and 7.81 ohm at ss_hot, so the Ron budget is not
       met for S2 (design notes, sections 6 and 12).
     - tswitch block bench at the tank common mode
   * - R5
     - The mean current of a tail-less core grows with swing, so power
       and the tank extremes run away.
     - fatal
     - Replica with its own scaled coupling cap, so vbn falls as the
       swing grows. Off bank plates sit at mid-supply.
     - coverage.p_mw, loop.pm_deg, ratings bench (ratings_bench)
   * - R6
     - A 1 mV imbalance at the en edge rings away before the core has
       gain.
     - serious
     - The boost holds vbn up until the tank common mode arrives. The
       bench applies the imbalance alone.
     - startup, startup_mismatch, startup_low_supply
   * - R7
     - The HV gate rating is exceeded with vdd off and vhv up, or in the
       setting 000.
     - serious
     - Legal modes only, vhv after vdd, mode changes through a legal
       neighbour.
     - ratings bench (ratings_bench)
   * - R8
     - With en low the buffer rests at its trip point and draws current.
     - moderate
     - en opens the buffer's self-bias and parks its input low, so the
       outputs are held low.
     - disabled bench (``make disabled``), 5.9 uA at tt and 7.9 uA at
       ff_hot; not part of the sign-off run, which runs only benches
       that rows use
   * - R9
     - A model from 1/(2 pi sqrt(L C)) misses 2% in three modes.
     - serious
     - The model solves the loaded two-node tank for Im(Y) = 0, with the
       large-signal change of the pair (driven at each mode's centre with
       its common mode free) and of the varactor added to the sweep.
     - model.f_error_pct at every corner (model_agreement)
   * - R10
     - A sign-off run with every transient starting from en low would
       take 100 to 200 CPU minutes.
     - moderate
     - Only the startup bench starts from en low. The others start
       settled with a kick and run 15 ns.
     - CPU times in the README

2 Second review of the plan
===========================

A second reading of the plan against the specification gave four more
cases. Each was checked with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The loop from tank envelope through the replica and vbn back to
       the core gates can pulse the envelope, and a loop bench
       linearised without oscillation cannot see it.
     - serious
     - Held. The envelope pulsed near 12 ns at tt with the first bias
       time constants, and at ss_hot it pulsed between about 0.3 and
       1.5 Vpp with a period near 9 ns after those were cut. A replica
       on one tank node was part of the cause in the unbalanced modes,
       and the replica is now split across both nodes, with faster gate
       feeds and half the swing sensitivity (design notes, section 7).
       The envelope now settles at tt, ss_hot and ff_hot. At ss_cold it
       still pulses in the parallel mode and rings in the secondary
       mode, and a third of
       the sensitivity, which settled it, took the power at tt to
       8.6 mW. Still open, and listed.
     - startup settled check and envelope_ripple_pct at code 7;
       iref-step run at both band ends (envelope_step_bench)
   * - S2
     - The start-up row passes an oscillator that never starts or is
       still growing, because 90% of a small or growing final swing is
       reached early.
     - serious
     - Already handled. The startup bench runs to 50 ns, takes the final
       swing from the last 5 ns, and reports 1000 ns when that swing
       moved by more than 5% against the 5 ns before it or is below
       400 mVpp. A mismatch sample that did not start (13 mVpp) was
       reported so.
     - startup.t_start_ns, startup_mismatch
   * - S3
     - A swing of about 2 Vpp in the series mode at code 0 drives off
       bank plates and switches past the sg13_lv ratings at ff_hot.
     - serious
     - Held in part. Off plates are held at mid-supply through a divider
       in the bank. The whole sign-off run gave tank swings up to 2.2 Vpp
       at tt and 2.4 Vpp at ff_hot in the series mode at code 0. The
       terminal-voltage limits and the bench that checks them are not
       built yet. Not built yet, and listed.
     - ratings bench (ratings_bench)
   * - S4
     - The buffer output is checked only at code 4 and mid-tuning, never
       at the band ends or at the weakest tank swing.
     - moderate
     - Held. The coverage bench now prints out_swing_pct from its eight
       runs, and the worst is 65.7 % at ss_hot in the parallel mode at
       code 7. The sign-off configuration carries no rows of its own, so
       the 90 % hold at the band ends stands in the pending list. A
       buffer that passes there costs 0.3 mW more than the power row
       leaves (design notes, section 10). Still open, and listed.
     - coverage.out_swing_pct (band_end_output)

3 Review of the first cut and of the revised plan
=================================================

The first cut on the schematic was run at review (V1 to V6, each seen in a
simulation of the landed circuit), and the revised plan with its next work
was read against the specification by one reviewer who hunted faults
between the parts (V7 to V10, by reading and arithmetic).

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - The envelope squegs at ss_cold. Parallel mode, code 7, most varactor
       capacitance, 120 ns from en low: 0.96 to 1.57 Vpp with a period near
       6.5 ns, vbn between 0.57 and 0.62 V, supply current 3.6 to 6.1 mA.
       The loop bench linearised the bias without oscillation and passed
       with 113 degrees.
     - serious
     - Held, and fixed. The loop bench now steps iref in steady
       oscillation at both band ends of every mode and reads the margin
       from the overshoot of the per-period core current, a case that
       does not settle counting as 0 deg. It gave 0 deg at ss_cold and
       ss_hot before the fix. A boost that feeds vbn only at slow process
       or low supply, and a 313 uA mirror, give 66.0 deg at ss_cold and
       55.5 deg at tt on the final circuit (design notes, sections 14 and
       17).
     - loop.pm_deg (bias_stability) at every corner,
       startup.envelope_ripple_pct
   * - V2
     - The switches halve the tank Q (3.0 to 4.2 at 4 GHz against 8 for the
       windings). The kit's HV model puts a bulk resistance of about
       0.002 ng/w in series with the junctions, and at 32 fingers of 20 um
       its loss peaks near 4 GHz. The core then needs 45 mS and 4.6 mA, and
       the power at tt is 7.90 of 8 mW.
     - serious
     - Held in part. The switches extract as one device per finger, which
       shows the junction capacitance the ng form hid, so they are
       written that way and resized at l = 0.6 um for the gate rating.
       The Q with the tank tuned by a lossless capacitor is 5.13 to 5.29
       at tt, but the bench's differential Q at 4 GHz stays at 3.10 to
       4.49 (design notes, sections 6 and 12). The core current was not
       lowered, because the band bottoms at ss_hot need it. Listed.
     - tswitch block bench, coverage.p_mw, power_mismatch
   * - V3
     - Mode overlap is -10.4 MHz at ff_hot, where a swing of up to 2.4 Vpp
       raises the large-signal capacitance at each band top.
     - serious
     - Fixed on the schematic by a smaller bank unit and varactor with a
       narrower PMOS pair, which raise each mode's capacitance ratio: at
       least 33 MHz at ff_hot and 69 MHz at the crossings (design notes,
       sections 12 and 15). With the core extracted it fell to -81.7 MHz
       at ff_hot, and a varactor of long cells with a 214 fF bank unit
       brought it back to 54.2 MHz (design notes, section 17).
     - coverage.mode_overlap_mhz at every corner, crossings
   * - V4
     - The power row keeps 1.2 % of margin with no mismatch sample, and the
       buffer's trip offset was never run under mismatch. The coverage
       bench over 10 fixed-seed samples at tt gave 8.03 mW in sample 4,
       with 3 of 80 band ends over 8 mW (first cut, ``signoff sim
       signoff/auric_tank.toml coverage --corner tt --samples 10``).
     - serious
     - The locked rows power_mismatch and function_mismatch run 10
       samples at tt. Both are met (at most 7.96 mW, at least 103 % of
       vdd), but the power keeps only 0.5 % of margin against the 5 %
       aimed at. Listed (power_margin).
     - coverage.p_mw and function.out_swing_pct over 10 samples
   * - V5
     - A 0 V loop-break source sits inside the bias block, an ideal element
       in the product that LVS refuses once the block is drawn.
     - moderate
     - Fixed. bias has separate ports for the mirror output and the
       replica feed, which the top level joins, and the loop bench breaks
       the loop between them.
     - no V source in circuits/, loop bench
   * - V6
     - No ratings bench, and the band-end buffer output (65.7 % of vdd at
       ss_hot, parallel mode, code 7) held only as a pending key.
     - serious
     - Fixed. The ratings bench runs every switch setting at code 0 and
       least varactor capacitance, and the rows lv_rating (1.65 V,
       process specification sections 2.1 and 2.2) and hv_gate_rating
       (3.3 V, section 2.4) hold it at every corner: 1.57 V and 2.89 V at
       ff_hot. The row band_end_output holds the buffer output at both
       band ends of every mode, at least 100 % at ss_hot with 150 fF
       buffer coupling caps.
     - ratings.v_lv_max_v, ratings.v_hv_gate_max_v,
       coverage.out_swing_pct
   * - V7
     - Extraction is capacitance only, so the resistance of a drawn tank
       path never reaches a figure. Each ohm left out overstates a
       parallel-mode branch Q by 10 to 13 %, worst for long switch fingers.
     - serious
     - Computed by hand from the drawn switches: 0.27, 0.39 and 1.22 ohm
       per path for S1, S2 and S3 in the present drawing (0.34, 0.46 and
       0.41 ohm in the first, with S3 at 44 fingers), most of it in the
       finger contacts, Via1 and Metal1 columns (Auric-tank core layout,
       strap resistance). S1 meets the 0.3 ohm aim. Listed
       (strap_resistance).
     - hand calculation in the layout notes
   * - V8
     - A tank sweep of the extracted core already holds xcore and the bank.
       Adding them again from their block benches counts them twice (about
       9 % low in the parallel mode), and a biased pair puts its negative
       conductance into Y11.
     - serious
     - The model takes the whole oscillator's sweep at its operating point
       as the tank, so the extracted core, the bank and the pair are in it
       once. It adds only the change of the pair and of the varactor from
       their small-signal values, and takes the pair's small-signal
       admittance out of the loss.
     - model.f_error_pct (model_agreement), and the pytest cases
       test_pair_capacitance_is_counted_once and
       test_only_the_large_signal_change_is_added
   * - V9
     - Code overlap is judged from the AC resonance, but at the largest
       swing (ff_hot, codes 0 and 1) the varactor's range averaged over a
       cycle is narrower, and nothing checks that adjacent codes still
       overlap in oscillation.
     - serious
     - The model bench runs the transistors at both tuning ends of codes 0
       and 1 of every mode and prints their overlap in oscillation, a row
       of the project's own. The search's table is the model's, whose
       varactor range is the large-signal one.
     - model.osc_code_overlap_mhz (code_overlap_oscillation) at every
       corner, and the planted fault varactor_coupling_tenth
   * - V10
     - In frequency order the search steps from the primary (011) to the
       secondary (101) setting, two bits at once. The pins pass 111 or 001,
       the oscillation collapses and regrows, and a count window opened at
       once reads low by more than the code overlap.
     - serious
     - The search steps one switch bit at a time through legal settings
       (011, 001, 101, 100, 110) and waits 1.28 us after every change
       before it counts. The testbench oscillator stops for 200 ns after
       every change, and the testbench fails any two-bit step and any 000
       or 111.
     - search.failures (search_function) and the planted fault
       path_make_before_break

4 Review after the specification was built
==========================================

The landed design, with both configurations signed off, was read and run
at review. W1 to W3 and W8 were seen in simulations of the landed circuit
with the core extracted, W4 in the search testbench's own log, W5 to W7
by reading and arithmetic, and W9 in simulations at three reference
currents.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - The varactor's 77.4 um coupling capacitors carry 52 to 59 fF of
       Metal5 plate to substrate on each tank node, which the kit's
       cap_cmim model leaves out. With 52 fF more on each node the top of
       the band fell to 5.002 GHz at ff_hot.
     - serious
     - Fixed. The top level counts 63 fF of plate on each tank node (the
       highest area coefficient), which took the old circuit to 4.990 GHz
       and the secondary to parallel overlap to 28.7 MHz at ff_hot. S3 at
       half its width and a varactor gate bias that rises at fast process
       give 5.152 GHz at ss_hot, 5.166 GHz at ff_hot and a 71.5 MHz mode
       overlap (design notes, section 23).
     - coverage.f_max_ghz (f_max) and coverage.mode_overlap_mhz at every
       corner
   * - W2
     - The varactor gates sit at vss while the channel sits on vtune. At
       ff_hot with vtune at vdd - 0.15 V, code 0, series mode, the gate to
       channel voltage reached 1.73 V against 1.65 V. The ratings bench
       ran vtune at 0.15 V only.
     - serious
     - Fixed. The gates are fed from a diode chain that gives 0.27 V at
       ff_hot and near vss at ss_cold, and the ratings bench runs both
       ends of vtune in every switch setting: 1.562 V at ff_hot.
     - ratings.v_lv_max_v (lv_rating) at every corner
   * - W3
     - The code overlap in oscillation was judged on codes 0 and 1 only.
       Series codes 3 and 4 gave 13.9 MHz at ss_cold, 21.5 MHz at ss_hot
       and 25.7 MHz at ff_hot.
     - serious
     - Fixed. The model bench runs every adjacent pair of every mode at
       both tuning ends. The drawn bank switched more than its share in
       bits 1 and 2, so bits 0 and 1 have wider units, and the lower
       series swing with S3 at half width and the tracking gate bias
       recover the rest: at least 31.3 MHz (ss_cold, series 3 and 4).
     - model.osc_code_overlap_mhz (code_overlap_oscillation) at every
       corner, and the planted fault varactor_coupling_tenth
   * - W4
     - The search left a held target 2.7 MHz from its band's end, and 18
       of 216 targets under 12 MHz, against about 80 MHz of temperature
       drift over the range after calibration.
     - serious
     - Fixed in the logic. The search counts every band at its top and,
       where needed, at its bottom, and keeps the most central band. The
       margin of a target in the overlap of two bands can be no more than
       half that overlap, so the row rests on the model's band table
       (design notes, section 20). The datasheet gives each mode's drift.
     - search.least_margin_mhz (search_margin)
   * - W5
     - The Leeson estimate had no FM term. Each 40 kohm varactor gate feed
       alone gives about -114 dBc/Hz at 1 MHz at ss_hot, and vbn's noise
       pushes the frequency too.
     - serious
     - Fixed in the model. The gates' noise at the offset counts through
       the tuning gain, and vbn's noise through the frequency's
       sensitivity to a current pushed into vbn in oscillation. Most of
       the gates' noise is the tank common mode that vbn drives, so the
       gates count only their part that vbn does not explain (design
       notes, section 19). A larger feed resistor would take off under
       1 dB.
     - model.pn_1mhz_dbc (phase_noise), pytest cases of the FM term
   * - W6
     - The model bench started every deck at once, over 30 ngspice
       processes on 8 cores under the sign-off run's parallel corners.
     - moderate
     - Fixed. The decks run in a pool of a quarter of the usable cores,
       at least one.
     - model bench log, CI time
   * - W7
     - A voided small-signal part of the loop bench printed no pm_deg, so
       the row was judged on the step part alone.
     - moderate
     - Fixed. A voided part prints pm_deg = 0.
     - loop.pm_deg (bias_stability), a scratch run with the part voided
   * - W8
     - A walk 011, 001, 101, 100, 110 at 15 ns steps seemed to stop the
       oscillation in the passing setting 100, and the parallel mode took
       31.8 ns at tt to regrow. No transistor run backed the search's
       200 ns testbench stop time.
     - moderate
     - Held in part. 001 is the series mode, and 100 oscillated at every
       corner once each setting was held to settle. The deepest dip is
       in the step from series to secondary. A transistor run of the
       whole path gives the longest restart, 54.5 ns at ss_hot, under the
       200 ns stop time and the 1.28 us settle wait (design notes,
       section 22).
     - modewalk.t_restart_ns (mode_restart) at every corner
   * - W9
     - Power at tt is 7.41, 7.81 and 8.29 mW at iref 45, 50 and 55 uA,
       2.4 % of margin at the nominal reference.
     - moderate
     - Not fixed. The power at tt is 7.80 mW with the new circuit, and
       the aim of 5 % over mismatch stays listed (power_margin).
     - coverage.p_mw (power, power_mismatch)
   * - W10
     - Enabled again after 5 or 10 ns low, start-up took 35.6 ns at
       ss_hot on the extracted macro.
     - serious
     - Fixed: a vbn sense also holds the boost on (design notes, section
       37).
     - reenable.t_start_ns, every corner and extracted macro
   * - W11
     - At 1.32 V and -40 C the boost fired every 17 to 24 ns in steady
       oscillation, and the frequency stepped by up to 64 MHz.
     - serious
     - Fixed: the vbn sense latches off until en falls (design notes,
       section 38).
     - steady rows, make steady
