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

Every block is transistors. The core (cross-coupled pair, tank switches
and bank in one cell) is drawn with klayout.db and passes DRC and LVS, and
its own configuration simulates the top of the band with it extracted. The
oscillator's rows are still judged with the core's schematic, because the
extracted core simulates far slower (signoff/pending lists why).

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

The table below gives each row as the whole sign-off run (`make test`,
clean clone, 2026-12-23) measured it. Rows of signoff/auric_tank.toml come
from the schematic, every block as transistors with estimated wire loads
outside the core. The worst figure is over the four corners (tt, ss_cold,
ss_hot, ff_hot), and the mismatch rows over 10 fixed-seed samples at tt.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| f_min (GHz) | at most 2.8 | 2.055 | ss_cold | schematic | met |
| f_max (GHz) | at least 5.0 | 5.088 | ff_hot | schematic | met |
| f_max_drawn (GHz) | at least 5.0 | 4.745 | tt | extracted core | missed, listed |
| mode_overlap (MHz) | at least 30 | 34.3 | ff_hot | schematic | met |
| code_overlap (MHz) | at least 30 | 59.1 | ss_hot | schematic | met |
| swing (mVpp) | at least 400 | 762 | ss_hot | schematic | met |
| startup (ns) | at most 30 | 27.1 | ss_hot | schematic | met |
| startup_mismatch (ns) | at most 30 | 12.6 | tt, sample 10 | schematic | met |
| power (mW, tt) | at most 8 | 7.82 | tt | schematic | met |
| power_mismatch (mW) | at most 8 | 7.96 | tt, sample 4 | schematic | met |
| function_typical (% of vdd) | at least 90 | 107.3 | tt | schematic | met |
| function (% of vdd) | at least 90 | 103.4 | ff_hot | schematic | met |
| function_mismatch (% of vdd) | at least 90 | 107.0 | tt, sample 7 | schematic | met |
| bias_stability (deg) | at least 45 | 0 | ss_cold, ss_hot | schematic | missed, listed |
| band_end_output (% of vdd) | at least 90 | 99.9 | ss_hot | schematic | met |
| lv_rating (V) | at most 1.65 | 1.57 | ff_hot | schematic | met |
| hv_gate_rating (V) | at most 3.3 | 2.89 | ff_hot | schematic | met |
| model_agreement, phase_noise | | | | | the model is not built yet |
| search rows | | | | | the band search is not built yet |

The last three rows above the model are the project's own: the buffer
output at both band ends of every mode, and the device voltages against
the ratings of the SG13G2 Process Specification (sections 2.1, 2.2 and
2.4). The f_max_drawn figure comes from `signoff sim
signoff/auric_core.toml coverage --corner tt` on the drawn core.

## 3 Block figures

The block benches size the blocks. Their figures below come from one run
of each block bench at tt and ss_hot on the schematic (`signoff sim
signoff/auric_tank.toml xcore tswitch varactor bank buffer --corner
tt,ss_hot`, 2026-12-23). q_tank is the switched tank's Q once a lossless
capacitor tunes it to 4 GHz.

| Block | Figure | tt | ss_hot |
|---|---|---|---|
| xcore | gm_n + gm_p at the operating point (mS) | 43.1 | 35.9 |
| xcore | gm seen across the tank through the coupling caps (mS) | 35.1 | 29.2 |
| xcore | differential capacitance (fF) | 301 | 306 |
| xcore | core current at the operating point (mA) | 4.55 | 3.81 |
| tswitch | differential Leq at 4 GHz, series / primary / secondary / parallel (nH) | 4.96 / 3.38 / 1.91 / 1.07 | 4.91 / 3.40 / 1.94 / 1.07 |
| tswitch | differential Q at 4 GHz, same order | 3.7 / 3.1 / 3.8 / 4.5 | 2.8 / 2.4 / 3.0 / 3.5 |
| tswitch | q_tank at 4 GHz, same order | 5.2 / 5.2 / 5.1 / 5.3 | 3.9 / 4.1 / 4.0 / 4.0 |
| tswitch | differential capacitance of the switches, same order (fF) | 132 / 358 / 344 / 361 | 142 / 380 / 376 / 401 |
| varactor | capacitance from vtune 0.15 V to vdd - 0.15 V (fF) | 245 to 410 | 240 to 398 |
| varactor | least Q at 4 GHz across vtune | 25.3 | 25.4 |
| bank | capacitance at code 0 and code 7 (fF) | 76 and 630 | 78 and 692 |
| bank | Q with every bit on, at 2 GHz | 54.1 | 35.4 |
| buffer | output swing at 600 mVpp differential, 4 / 6 GHz (% of vdd) | 101.6 / 87.0 | 24.2 / 13.2 |
| buffer | power at 5 GHz (mW) and input capacitance (fF) | 0.95 and 33.3 | 0.27 and 26.1 |

The buffer bench judges its outputs 4 to 7 ns after en rises, which is
short for the self-bias behind the 150 fF coupling caps at ss_hot, so its
ss_hot figures read low. In the whole oscillator the buffer output is at
least 99.9 % of vdd at every band end (band_end_output).

With en low the first cut drew 5.9 uA at tt and 7.9 uA at ff_hot, with
both outputs below 10 uV (`make disabled`); the present circuit has not
been run with en low.

## 4 Running

The project needs these tools, which it does not install itself: `signoff`
(the sign-off command, read `signoff help`), ngspice 45 with the OSDI models
of the kit, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python 3.11
with pytest and NumPy runs the tests.

The main job runs the whole oscillator at the typical corner and prints
each mode's frequency, tank swing and output swing, at both band ends and
at code 4 with mid-tuning:

    make typical

The tests run the Python tests, then the whole sign-off run, then print the
pending list. This is what CI calls:

    make test

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed stands in signoff/pending with its reason.

The whole CI run (`bash .ci/run` on a clean clone, both configurations)
took 15.2 minutes of wall time on this machine's 8 cores and 84 minutes
of CPU (82.7 user, 0.9 system).
One loop bench run at ss_cold takes about 230 s of CPU on one thread, the
longest single run on the schematic, and one top-of-band transient of the
extracted core about 150 s.

## 5 Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the top level |
| benches/ | ngspice decks, one per bench |
| python/auric_tank/ | closed forms of the coupled windings and the AC-sweep readers |
| tests/python/ | pytest tests of the Python package |
| tests/cases/ | decks the tests simulate |
| tests/faults/ | planted faults, applied to a copy by the sign-off run |
| layout/ | the drawing script of the core and its picture |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, design review, switch trade, loop and layout notes |
