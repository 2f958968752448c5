# auric-tank

Auric-tank is a wide-range LC voltage-controlled oscillator for IHP SG13G2.
One tail-less complementary core at 1.2 V covers 2.8 to 5.0 GHz. Its tank
inductor is a two-winding transformer (2 nH and 1.4 nH, k = 0.07) that three
thick-oxide NMOS switches connect as the primary alone, the secondary alone,
the two in series or the two in parallel. A 3-bit binary MIM bank steps each
mode's band and an AC-coupled MOS varactor pair tunes between bank codes. A
replica bias holds the core's mean current at a scaled copy of the reference
current while it oscillates, and an AC-coupled inverter buffer drives the
divider.

Every block is transistors, and every block is drawn with klayout.db: the
core (cross-coupled pair, tank switches and bank in one cell), the bias,
the varactor and the buffer. The macro auric_tank places the four and
passes DRC and LVS (section 2.1); the transformer joins its tank ports
outside it. The oscillator's rows (section 2) come from the core extracted
(capacitance only, its parallel fingers merged by `make pex`) with the
bias, varactor and buffer as schematics and estimated wire loads. Apart
from f_max_macro, they are not yet signed off on the drawn macro. Two rows
miss on the drawn blocks and stand in signoff/pending: with the drawn bias
the power is 8.28 mW at tt against 8 mW (power_bias_drawn), and with the
whole macro extracted the buffer output at the band ends fell to 82.9 % of
vdd at ss_hot (parallel mode, code 7, outp) against 90 % (macro_extracted).

A Python model (python/auric_tank/model.py) computes the frequency, swing
and tuning gain of every mode, code and tuning voltage from the loaded
two-node tank and the block simulations at the same corner, with a
Leeson phase-noise estimate from .noise and the figure of merit FoM_T. A
start-up band search in SystemVerilog (rtl/band_search.sv) picks the
mode and bank code that hold a target frequency most centrally. The datasheet is
doc/datasheet.rst.

## 1 Block diagram

```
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
```

Each block is one SPICE subcircuit in circuits/. The transformer model and
the top level (auric_tank) are included by the benches. The modes are set
by the static switch pins as below.

| Mode | sw1 | sw2 | sw3 |
|---|---|---|---|
| series | 0 | 0 | vhv |
| primary | 0 | vhv | vhv |
| secondary | vhv | 0 | vhv |
| parallel | vhv | vhv | 0 |

## 2 Results

The table below gives each row as the last whole sign-off run (`bash .ci/run`
on a clean clone of commit c17c9be with an empty HOME, 2026-12-25) measured it.
Every row
is simulated with the core extracted from its layout and the bias,
varactor and buffer as schematics with estimated wire loads outside the
core, the varactor's coupling-cap plates included. The worst figure is
over the four corners (tt, ss_cold, ss_hot, ff_hot), and the mismatch
rows over 10 fixed-seed samples at tt. The margin is the distance of the
worst figure from its limit as a share of the limit. f_max_drawn comes
from the drawn core's own configuration.

| Row | Limit | Worst | Margin | At | Source | Status |
|---|---|---|---|---|---|---|
| f_min (GHz) | at most 2.8 | 1.905 | 32 % | ss_cold | extracted core | met |
| f_max (GHz) | at least 5.0 | 5.109 | 2.2 % | ss_hot | extracted core | met |
| f_max_drawn (GHz) | at least 5.0 | 5.109 | 2.2 % | ss_hot | extracted core | met |
| mode_overlap (MHz) | at least 30 | 90.2 | 201 % | ff_hot | extracted core | met |
| code_overlap (MHz) | at least 30 | 57.6 | 92 % | ss_hot | extracted core | met |
| swing (mVpp) | at least 400 | 861 | 115 % | ss_hot | extracted core | met |
| startup (ns) | at most 30 | 24.9 | 17 % | ss_hot | extracted core | met |
| startup_mismatch (ns) | at most 30 | 17.3 | 42 % | tt, sample 10 | extracted core | met |
| startup_low_supply (ns) | at most 30 | 17.5 | 42 % | tt, 1.08 V, 85 C | extracted core | met |
| startup_reenable (ns) | at most 30 | 14.4 | 52 % | ss_hot | extracted core | met |
| startup_reenable_low_supply (ns) | at most 30 | 13.3 | 56 % | tt, 1.08 V, 85 C | extracted core | met |
| steady_boost_off (falls) | at most 0 | 0 | | tt, ss, ff at 1.32 V, -40 C | extracted core | met |
| steady_frequency_jump (MHz) | at most 10 | 1.03 | 90 % | ss, 1.32 V, -40 C | extracted core | met |
| power (mW, tt) | at most 8 | 7.29 | 8.8 % | tt | extracted core | met |
| power_mismatch (mW) | at most 8 | 7.44 | 6.9 % | tt, sample 7 | extracted core | met |
| function_typical (% of vdd) | at least 90 | 106.1 | 18 % | tt | extracted core | met |
| function (% of vdd) | at least 90 | 102.9 | 14 % | ff_hot | extracted core | met |
| function_mismatch (% of vdd) | at least 90 | 105.9 | 18 % | tt, sample 10 | extracted core | met |
| bias_stability (deg) | at least 45 | 51.0 | 13 % | tt | extracted core | met |
| band_end_output (% of vdd) | at least 90 | 99.5 | 11 % | ss_hot | extracted core | met |
| lv_rating (V) | at most 1.65 | 1.552 | 6.0 % | ff_hot | extracted core | met |
| hv_gate_rating (V) | at most 3.3 | 2.917 | 12 % | ff_hot | extracted core | met |
| code_overlap_oscillation (MHz) | at least 30 | 47.2 | 57 % | ss_cold | extracted core | met |
| mode_restart (ns) | at most 200 | 59.5 | 70 % | ss_hot | extracted core | met |
| search_margin (MHz) | at least 10 | 23.7 | 137 % | ss_cold table | Icarus on the model's tables | met |
| model_agreement (%) | at most 2 | 1.15 | 43 % | ss_cold | model against extracted core | met |
| phase_noise (dBc/Hz) | at most -105 | -105.54 | 0.51 % (0.54 dB) | ss_hot | model | met |
| phase_noise_stretch (dBc/Hz) | at most -110 | -105.54 | | ss_hot | model | missed (stretch) |
| fom_t_stretch (dBc/Hz) | at most -190 | -183.67 | | ss_hot | model | missed (stretch) |
| search_function (targets) | at most 0 | 0 | | | Icarus | met |
| search_reset (outputs) | at most 0 | 0 | | | Icarus | met |
| search_routed (violations) | at most 0 | 0 | | | OpenROAD flow | met |
| search_slack (ns) | at least 0 | 0.189 | | fast corner, hold | OpenROAD flow | met |

The startup bench applies a 1 mV differential imbalance at the en
edge and nothing else, and times the start-up until the swing stays at or
above 90 % of its settled value (datasheet, section 8). The reenable bench
runs the oscillator, takes en low for 5 or 10 ns and times the start-up
from the second edge, with the same imbalance there and nothing else.
The steady bench holds every pin static after en and, over 100 ns of
steady oscillation, counts the falls of the start-up boost's bstoff and
the largest step of the frequency between 2 ns windows. Its two rows run
at 1.32 V and -40 C; `make steady` runs it at 1.08 and 1.32 V, -40 and
85 C, where no case turned the boost on either (2026-12-25, datasheet,
section 8).

band_end_output, lv_rating, hv_gate_rating, code_overlap_oscillation,
mode_restart, search_margin, startup_low_supply, the two startup_reenable
rows and the two steady rows are the project's own rows: the buffer output at both band ends of every mode, the device
voltages against the ratings of the SG13G2 Process Specification (sections
2.1, 2.2 and 2.4) in steady operation in every switch setting at both ends
of vtune and through a power-up in the documented order (vdd, then en,
then vhv) with vtune at 0.15 V, the overlap of every adjacent code pair in
oscillation from the model bench's transistor runs at both tuning ends,
the longest restart along the band search's switch path, the band search's
least distance from a target to the end of its band, the start-up at
typical process with 1.08 V and 85 C, which none of the four corners
joins, the start-up when en returns after a short disable, and steady
oscillation at typical, slow and fast process at 1.32 V and -40 C,
where the replica loop runs vbn lowest against the start-up boost's
sense. The phase-noise estimate now carries the FM of the varactor gates
and of vbn (design notes, section 19). It holds the -105 dBc/Hz row by
0.54 dB at ss_hot, and both stretch rows miss. Both stand in the pending
list with the tank Q and the strap resistance.

After each enable with vtune high, the varactor gate oxide is above the
1.65 V of lv_rating for a while. The tank common mode falls from near vdd
to its running level, the varactor gates follow it through their 9 pF
coupling caps, and they recover through their 40 kohm feeds with a time
constant of about 360 ns. The ratings bench does not run that case.

search_margin is the least over the model's sub-band tables of the four
corners, least at ss_cold. The sign-off run above read 23.7 MHz on
tests/cases/band_table.txt, which was gathered from the model bench of
the whole run of 9667a19. The search was not run around tables of the
drawn macro, whose bands differ.

### 2.1 Drawn blocks and macro

The bias, varactor and buffer are drawn, and the macro auric_tank joins them
to the core. Each has its own configuration, which simulates that block
extracted and the blocks around it as schematics (the macro's simulates all
of it extracted). The oscillator's own rows above do not yet run on the
extracted macro (signoff/pending, macro_extracted). The table below gives
the rows of these configurations from the same whole CI run of c17c9be
(`signoff run signoff/NAME.toml`, each whole: DRC, LVS, pex, the rows and
the planted faults where a block has them). The bias's run ended SIGNOFF
OPEN on its row, which stands in signoff/pending.

| Configuration | Row | Limit | Worst | Margin | At | Verdict |
|---|---|---|---|---|---|---|
| auric_varactor | code_overlap_varactor_drawn (MHz) | at least 30 | 34.1 | 13.6 % | ss_hot | PASS |
| auric_bias | power_bias_drawn (mW) | at most 8 | 8.28 | -3.5 % | tt | OPEN (pending) |
| auric_buffer | function_buffer_drawn (%) | at least 90 | 100.7 | 11.9 % | ss_hot | PASS |
| auric_macro | f_max_macro (GHz) | at least 5.0 | 5.180 | 3.6 % | ss_hot | PASS |
| auric_macro | startup_reenable_macro (ns) | at most 30 | 11.3 | 62 % | ss_hot | PASS |
| auric_macro | startup_reenable_macro_low_supply (ns) | at most 30 | 5.6 | 81 % | tt, 1.08 V, 85 C | PASS |

The macro is 126,703 um2 (the same run), its layout is doc/macro_layout.png, and the
layout notes, sections 8 to 14, cover each block's matching, checks and
drawn capacitance on the tank nets.

## 3 Block figures

The block benches size the blocks. Their figures below come from one run
of each block bench at tt and ss_hot (`make blocks`, 2026-12-25, commit
9667a19), each on its block's schematic, with the bias of that commit in
the xcore bench. q_tank is the switched tank's Q once a
lossless capacitor tunes it to 4 GHz.

| Block | Figure | tt | ss_hot |
|---|---|---|---|
| xcore | gm_n + gm_p at the operating point (mS) | 44.5 | 42.3 |
| xcore | gm seen across the tank through the coupling caps (mS) | 36.2 | 34.5 |
| xcore | differential capacitance (fF) | 300 | 303 |
| xcore | core current at the operating point (mA) | 4.79 | 4.98 |
| tswitch | differential Leq at 4 GHz, series / primary / secondary / parallel (nH) | 4.80 / 3.09 / 1.82 / 1.03 | 4.63 / 3.09 / 1.84 / 1.03 |
| tswitch | differential Q at 4 GHz, same order | 2.8 / 3.1 / 3.9 / 4.4 | 2.0 / 2.4 / 3.0 / 3.4 |
| tswitch | q_tank at 4 GHz, same order | 3.8 / 4.8 / 4.9 / 5.0 | 2.7 / 3.7 / 3.8 / 3.8 |
| tswitch | differential capacitance of the switches, same order (fF) | 138 / 317 / 303 / 307 | 154 / 339 / 334 / 351 |
| varactor | capacitance from vtune 0.15 V to vdd - 0.15 V (fF) | 123 to 300 | 122 to 289 |
| varactor | least Q at 4 GHz across vtune | 4.9 | 4.9 |
| bank | capacitance at code 0 and code 7 (fF) | 77 and 759 | 80 and 833 |
| bank | Q with every bit on, at 2 GHz | 44.9 | 29.4 |
| buffer | output swing at 600 mVpp differential, 4 / 6 GHz (% of vdd) | 102.9 / 85.3 | 29.7 / 15.3 |
| buffer | power at 5 GHz (mW) and input capacitance (fF) | 0.86 and 35.2 | 0.25 and 25.9 |

The buffer bench judges its outputs 4 to 7 ns after en rises, which is
short for the self-bias behind the 150 fF coupling caps at ss_hot, so its
ss_hot figures read low. In the whole oscillator, with the buffer as its
schematic, the buffer output is at least 99.5 % of vdd at every band end
(band_end_output). With the whole macro extracted it fell to 82.9 % of vdd
at ss_hot (parallel mode, code 7, outp), which stands in signoff/pending
(macro_extracted).

With en low the oscillator draws 6.5 uA at tt and 9.68 uA at ff_hot, with
both outputs below 10 uV (`make disabled`, 2026-12-25).

## 4 Running

The project needs these tools, which it does not install itself: `signoff`
(the sign-off command, read `signoff help`), ngspice 45 with the OSDI models
of the kit, KLayout, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD
with the stock OpenROAD flow at `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Python 3.11 with pytest and NumPy runs the tests.

The main job runs the whole oscillator at the typical corner and prints
each mode's frequency, tank swing and output swing, at both band ends and
at code 4 with mid-tuning:

    make typical

The tests run the Python tests, then the whole sign-off run, then print the
pending list. This is what CI calls:

    make test

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed stands in signoff/pending with its reason.

The model runs in CI as the command bench `model` at every corner. The
target below runs it at the four corners outside CI and gathers its
tuning map, reference points and noise table into doc/data/ and the
sub-band table of the band search's testbench into
tests/cases/band_table.txt, which are committed as generated files:

    make map

The band search's testbench and its layout flow run in CI as the command
benches `search` and `flow`, and alone as `make search` and `make flow`
(Auric-tank start-up band search, sections 4 and 5).

The datasheet's plots and tables are made outside CI from finished runs
and committed. `make datasheet` reads the sign-off run in
build/signoff/auric_tank (or the folder given as RUN), the drawn core's
run and the block and disabled runs where they exist, and the model's
files in doc/data/. It needs matplotlib besides NumPy
(`python3 -m pip install matplotlib`), which CI does not install:

    make test blocks disabled
    make datasheet

The last whole CI run (`bash .ci/run` on a clean clone of commit
c17c9be with an empty HOME, 2026-12-25) ended SIGNOFF PASS for the
oscillator, the core, the varactor, the buffer and the macro, and
SIGNOFF OPEN for the bias on its pending row. It took 83.3 minutes of
wall time on this machine, which `nproc` gives as 8 cores, and 549
minutes of CPU (545 user, 5 system), over the 30 minutes that CI aims at.
In it the oscillator's configuration reported 59 minutes for its rows
and 21 for its planted faults, while the drawn blocks' configurations ran
beside it. The runs of d61a924, before the steady bench, and of 9667a19,
before the reenable bench, took 56.5 and 51.2 minutes.
The model bench runs its decks in a pool of a quarter of the usable
cores, and its 56 transients of the code overlap in oscillation make it
about 12 CPU minutes a corner; its planted fault runs it again at every
corner. The restart bench (modewalk) takes about 6 CPU minutes a corner in
four runs. The loss budget (benches/loss_budget.sp) is a bench that no row
reads: `signoff sim signoff/auric_tank.toml loss_budget --corner tt`. `make pex`
merges the extracted core's 582 fingers into 36 instances, which brings
one top-of-band transient of the extracted core from about 150 s to
about 23 s.

The tuning map on transistors runs outside CI. It covers each mode and code
at 21 tuning voltages from 0.15 V to vdd - 0.15 V at tt, and the
tuning_map bench prints the frequency and tank swing of each point from a
15 ns transient. The target below splits the bench by mode and code over
four cores, collects the map into doc/data/tuning_map_transistors.csv, then
runs the model bench at tt and writes the CPU time of both runs and their
ratio to build/map-time/ratio.txt. MAP_MODES selects the modes (0 series,
1 primary, 2 secondary, 3 parallel) and MAP_JOBS the cores.

    make map-time

One run of the whole target at tt (`make map-time MAP_JOBS=3`,
2026-12-23, on a checkout whose model bench still ran its decks one after
another) gave the record below. Every one of the 672 points oscillated.
The transistor map ran 2 hours 5 minutes of wall time on three cores
while other jobs shared the machine, and was held stopped for part of
the sign-off run.

| Run | CPU (s) |
|---|---|
| transistor map, 672 points | 12803.5 |
| model bench at tt, whose map has the same 672 points | 508.9 |
| ratio | 25.2 |

The model bench's time includes its 20 transistor reference transients
and the block simulations, so the map itself costs far less than the
ratio shows.

## 5 Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the top level |
| benches/ | ngspice decks, one per bench |
| python/auric_tank/ | closed forms of the coupled windings, the model and its bench, the AC-sweep readers, the tuning map bookkeeping, the restart reader of the mode walk and the temperature drift of the map |
| tests/python/ | pytest tests of the Python package |
| tests/cases/ | decks the tests simulate |
| tests/faults/ | planted faults, applied to a copy by the sign-off run |
| layout/ | the drawing script of the core, its picture and the finger merge of its extraction |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, band search, switch trade, loop and layout notes |
| doc/data/ | generated data: the model's tuning map, reference points and noise table (`make map`), the tuning map on transistors (`make map-time`), the datasheet's tables (`make datasheet`) |
| doc/plots.py | datasheet plots (doc/img/) and tables (doc/data/), run by `make datasheet` |
