# ============================================================================
# model_bench.py  Model of the oscillator against its transistors
# ============================================================================
"""The model bench, run once for each corner by signoff.

Its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the
extracted one and the bias, varactor and buffer are their schematics. It
simulates the tank sweeps, the block sweeps of the pair and the varactor, the
core's noise and the transistor reference, and prints the figures that the
specification's rows read. It writes the tuning map, the sub-band table and
the reference points into $SIGNOFF_DIR.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from auric_tank import acsweep, model, waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]

# mode name and switch pins (sw1, sw2, sw3), in frequency order
MODES = (
    ("series",    (0, 0, 1)),
    ("primary",   (0, 1, 1)),
    ("secondary", (1, 0, 1)),
    ("parallel",  (1, 1, 0)),
)
CODES = range(8)

# tuning range and map grid
VTUNE_MARGIN = 0.15
VTUNE_POINTS = 21

# tank sweep
SWEEP_START = 1.6e9
SWEEP_STOP = 6.4e9
SWEEP_POINTS = 241

# block drive; the varactor is close to quasi-static, so one frequency serves
VARACTOR_HZ = 4e9
AMPLITUDES = (0.01, 0.3, 0.6, 0.9, 1.2, 1.5)

# reference transients
REFERENCE_CODE = 4
OVERLAP_CODES = (0, 1)
OFFSET_HZ = 1e6
MODE_NUMBER = {mode: number for number, (mode, _) in enumerate(MODES)}

# pair drive, settled for the bias loop, then whole cycles over about 2 ns
PAIR_SETTLE = 8e-9
PAIR_WINDOW = 2e-9


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run through signoff") from None
        step = (self.vdd - 2 * VTUNE_MARGIN) / (VTUNE_POINTS - 1)
        self.vtunes = [round(VTUNE_MARGIN + k * step, 6) for k in range(VTUNE_POINTS)]
        self.vtune_mid = self.vtunes[VTUNE_POINTS // 2]


def fixture_text():
    text = (ROOT / "benches" / "fixture.sp").read_text(encoding="ascii")
    return text.replace("$ROOT", str(ROOT))


class Deck:
    """One ngspice deck of the bench, run in a folder of its own."""

    def __init__(self, name, body, control):
        self.name = name
        self.body = body
        self.control = control

    def text(self, corner):
        return (f"* model bench: {self.name} at {corner.name}\n"
                f".include {corner.header}\n"
                f".include {corner.netlist}\n"
                f"{self.body}\n"
                ".control\n"
                "set num_threads=1\n"
                "set wr_singlescale\n"
                "set wr_vecnames\n"
                f"{self.control}\n"
                ".endc\n"
                ".end\n")


def run(corner, decks):
    """Run decks side by side, one thread each, and return their logs by name.

    Any deck that exits non-zero or logs an error fails the bench.
    """
    started = []
    for deck in decks:
        folder = corner.folder / deck.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck.text(corner), encoding="ascii")
        with open(folder / "deck.log", "w", encoding="ascii") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
        started.append((deck, folder, process))

    logs, failures = {}, []
    for deck, folder, process in started:
        status = process.wait()
        text = (folder / "deck.log").read_text(encoding="ascii", errors="replace")
        logs[deck.name] = text
        if status != 0:
            failures.append(f"{deck.name}: ngspice exited with {status}")
        for line in text.splitlines():
            if re.match(r"\s*(Error|ERROR)", line) or "aborted" in line or "interrupted" in line:
                failures.append(f"{deck.name}: {line.strip()}")
                break
    if failures:
        raise BenchError(f"{'; '.join(failures)} (logs in {corner.folder})")
    return logs


def setting(mode_pins, code=None, vtune=None):
    lines = [f"alterparam sw{k + 1}_on = {pin}" for k, pin in enumerate(mode_pins)]
    if code is not None:
        lines.append(f"alterparam code = {code}")
    if vtune is not None:
        lines.append(f"alterparam vtune_v = {vtune}")
    lines.append("reset")
    return "\n".join(lines)


def tagged(log, tag, fields):
    """Lines 'tag key... = values' echoed by a deck, as a list of tuples of floats."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                values = tuple(float(part) for part in parts[1:])
            except ValueError:
                raise BenchError(f"unreadable line: {line}") from None
            if len(values) != fields or not all(math.isfinite(v) for v in values):
                raise BenchError(f"unreadable line: {line}")
            rows.append(values)
    return rows


# ----------------------------------------------------------------------------
# Tank sweeps
# ----------------------------------------------------------------------------
def sweep_deck(corner):
    """Y between tp and tn for every mode and code, varactor at mid-tuning."""
    control = [
        "alterparam en_ns = 0",
        "alterparam kick_a = 0",
        f"alterparam vtune_v = {corner.vtune_mid}",
        "reset",
        "op",
        "let vcm = (v(xdut.tp) + v(xdut.tn))/2",
        "echo \"op $&vcm\"",
        "destroy all",
    ]
    for mode, pins in MODES:
        for code in CODES:
            control += [
                setting(pins, code),
                f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                "let y = 1/(v(xdut.tp) - v(xdut.tn))",
                f"wrdata sweep_{mode}_{code}.txt y",
                "destroy all",
            ]
    body = fixture_text() + "\n* differential test current, 1 A into tp\nidrive xdut.tn xdut.tp dc 0 ac 1\n"
    return Deck("sweep", body, "\n".join(control))


def read_sweeps(corner, logs):
    """Common mode at the operating point, and the sweeps by mode and code."""
    rows = tagged(logs["sweep"], "op", 1)
    if len(rows) != 1:
        raise BenchError(f"sweep: {len(rows)} operating points, not 1")
    sweeps = {}
    for mode, _ in MODES:
        for code in CODES:
            sweeps[mode, code] = acsweep.read_wrdata(corner.folder / "sweep" / f"sweep_{mode}_{code}.txt")
    return rows[0][0], sweeps


# ----------------------------------------------------------------------------
# Block sweeps under a sine drive
# ----------------------------------------------------------------------------
DRIVE = """
.param amp  = 0.01
vtp tp  cm dc 0 sin(0 {{amp/2}} {freq})
vtn cm  tn dc 0 sin(0 {{amp/2}} {freq})
{common}
.option method=gear reltol=1e-4
"""

# The pair sets its own common mode, as it does on the tank, where nothing
# else holds one at DC. The 1 pF stands for the tank's common-mode load.
FLOATING = """ccm cm 0 1p
rcm cm 0 1g"""

# The varactor has no DC path to the tank, so its common mode is held at the
# value that the oscillator's operating point gives.
HELD = "vcm cm 0 dc {vcm}"

FUNDAMENTAL = """tran 1p {stop:g} 0 1p
linearize
let w   = (time ge {start:g})*(time lt {stop:g})
let idm = (-i(vtp) - i(vtn))/2
let ms  = mean(idm*sin(2*pi*{freq:g}*time)*w)/mean(w)
let mc  = mean(idm*cos(2*pi*{freq:g}*time)*w)/mean(w)
{extra}echo "{tag} {key} $&ms $&mc{extra_echo}"
destroy all"""


def pair_decks(drive):
    """Shunt and mean current of the cross-coupled pair, per mode and amplitude.

    The pair's large-signal capacitance depends on frequency through its gate
    coupling, so each mode's pair is driven at that mode's centre (about
    twice the change at 2.25 GHz as at 4 GHz).
    """
    body = (f".include {ROOT / 'circuits' / 'xcore.sp'}\n"
            "vvdd   vdd  0 dc {vdd}\n"
            "vbench vddb 0 dc {vdd}\n"
            "iiref  vddb iref 50u\n"
            "rref   vddb iref 1meg\n"
            "xbias  iref vddb tp tn vbn vbn vddb 0 bias\n"
            "xpair  tp tn vbn vdd 0 xcore\n"
            ".param fdrive = 4g\n"
            + DRIVE.format(freq="{fdrive}", common=FLOATING))
    decks = []
    for mode, _ in MODES:
        control = []
        freq = drive[mode]
        periods = max(4, round(PAIR_WINDOW * freq))
        for amp in AMPLITUDES:
            control += [
                f"alterparam fdrive = {freq:.6g}",
                f"alterparam amp = {amp}",
                "reset",
                FUNDAMENTAL.format(
                    stop=PAIR_SETTLE + periods / freq, start=PAIR_SETTLE, freq=freq, tag="pair",
                    key=f"{MODE_NUMBER[mode]} {amp}",
                    extra="let icore = -mean(i(vvdd)*w)/mean(w)\n", extra_echo=" $&icore"),
            ]
        decks.append(Deck(f"pair_{mode}", body, "\n".join(control)))
    return decks


def read_pair(logs, drive):
    rows = [row for mode, _ in MODES for row in tagged(logs[f"pair_{mode}"], "pair", 5)]
    if len(rows) != len(MODES) * len(AMPLITUDES):
        raise BenchError(f"pair: {len(rows)} of {len(MODES) * len(AMPLITUDES)} points measured")

    blocks = {}
    for number, amp, ms, mc, icore in rows:
        mode = MODES[int(number)][0]
        shunts, currents = blocks.setdefault(mode, ([], []))
        shunts.append((amp, model.fundamental(drive[mode], amp, ms, mc)))
        currents.append((amp, icore))
    return blocks


def varactor_decks(corner, vcm, parts=3):
    """Shunt of the varactor pair at each tuning voltage and amplitude."""
    body = ("vtu vtune 0 dc {vtune_v}\n"
            ".param vtune_v = 0.6\n"
            "xvar tp tn vtune 0 varactor\n"
            + DRIVE.format(freq=f"{VARACTOR_HZ:g}", common=HELD.format(vcm=vcm)))
    decks = []
    for part in range(parts):
        control = []
        for vtune in corner.vtunes[part::parts]:
            for amp in AMPLITUDES:
                control += [
                    f"alterparam vtune_v = {vtune}",
                    f"alterparam amp = {amp}",
                    "reset",
                    FUNDAMENTAL.format(stop=3e-9, start=2e-9, freq=VARACTOR_HZ, tag="var",
                                       key=f"{vtune} {amp}", extra="", extra_echo=""),
                ]
        decks.append(Deck(f"varactor_{part}", body, "\n".join(control)))
    return decks


def read_varactor(corner, logs):
    rows = [row for name, log in sorted(logs.items()) if name.startswith("varactor_")
            for row in tagged(log, "var", 4)]
    if len(rows) != len(corner.vtunes) * len(AMPLITUDES):
        raise BenchError(f"varactor: {len(rows)} of {len(corner.vtunes) * len(AMPLITUDES)} points measured")
    table = {}
    for vtune, amp, ms, mc in rows:
        table.setdefault(round(vtune, 6), []).append((amp, model.fundamental(VARACTOR_HZ, amp, ms, mc)))
    return table


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def feed_resistors(netlist):
    """Instance names of the rppd feeds from vbn to the core's NMOS gates."""
    names = []
    inside = False
    for line in pathlib.Path(netlist).read_text(encoding="ascii").splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and "rppd" in fields and "vbn" in fields[1:3] \
                and any(node.startswith("xxcore_gn") for node in fields[1:3]):
            names.append(fields[0].lower())
    if len(names) != 2:
        raise BenchError(f"found {len(names)} feed resistors in the core, not 2")
    return names


def noise_deck(corner, feeds):
    """Differential short-circuit noise current density across the tank, per mode.

    A noiseless 0.1 ohm across tp and tn takes the whole noise current of
    the tank, so the noise voltage across it is S^0.5 times 0.1 ohm.
    """
    feed_vectors = [f"onoise_n.xdut.xcore.{name}.nr1" for name in feeds]
    control = ["alterparam en_ns = 0", "alterparam kick_a = 0"]
    for mode, pins in MODES:
        control += [
            setting(pins, REFERENCE_CODE, corner.vtune_mid),
            f"noise v(xdut.tp,xdut.tn) idrive lin 49 {SWEEP_START:g} {SWEEP_STOP:g} 1",
            "setplot noise1",
            f"wrdata noise_{mode}.txt onoise_spectrum " + " ".join(feed_vectors),
            "destroy all",
        ]
    body = (fixture_text()
            + "\n* test current for the noise analysis, and a noiseless short\n"
            "idrive xdut.tn xdut.tp dc 0 ac 1\n"
            "rshort xdut.tp xdut.tn 0.1 noisy=0\n")
    return Deck("noise", body, "\n".join(control))


def read_noise(corner, feeds):
    feed_vectors = [f"onoise_n.xdut.xcore.{name}.nr1" for name in feeds]
    spectra = {}
    for mode, _ in MODES:
        columns = waveform.read_columns(corner.folder / "noise" / f"noise_{mode}.txt")
        freq = columns["frequency"]
        total = [(f, (v / 0.1) ** 2) for f, v in zip(freq, columns["onoise_spectrum"])]
        feed = [(f, sum((columns[name][k] / 0.1) ** 2 for name in feed_vectors))
                for k, f in enumerate(freq)]
        spectra[mode] = (total, feed)
    return spectra


# ----------------------------------------------------------------------------
# Transistor reference
# ----------------------------------------------------------------------------
def reference_cases(corner):
    cases = []
    for mode, pins in MODES:
        cases.append((mode, pins, REFERENCE_CODE, corner.vtune_mid))
        for code in OVERLAP_CODES:
            for vtune in (corner.vtunes[0], corner.vtunes[-1]):
                cases.append((mode, pins, code, vtune))
    return cases


def reference_decks(cases):
    """The whole oscillator at each case, one deck per mode."""
    decks = []
    for mode, _ in MODES:
        control = []
        for number, (case_mode, pins, code, vtune) in enumerate(cases):
            if case_mode != mode:
                continue
            control += [
                setting(pins, code, vtune),
                "tran 5p 15n 0 5p",
                "linearize",
                "let vd = v(xdut.tp) - v(xdut.tn)",
                "let isupply = vsupply#branch",
                f"wrdata reference_{number}.txt vd isupply",
                "destroy all",
            ]
        decks.append(Deck(f"reference_{mode}", fixture_text(), "\n".join(control)))
    return decks


def read_reference(corner, cases):
    """Frequency, swing and power of the whole oscillator at each case."""
    results = []
    for number, (mode, _, _, _) in enumerate(cases):
        columns = waveform.read_columns(corner.folder / f"reference_{mode}" / f"reference_{number}.txt")
        time, vd, isupply = columns["time"], columns["vd"], columns["isupply"]
        results.append((
            waveform.frequency(time, vd, 8e-9, 15e-9),
            waveform.peak_to_peak(time, vd, 11e-9, 15e-9),
            -waveform.mean(time, isupply, 9e-9, 15e-9) * corner.vdd,
        ))
    return results


# ----------------------------------------------------------------------------
# Written results
# ----------------------------------------------------------------------------
GENERATED = "# written by python/auric_tank/model_bench.py, the model bench, at {corner}\n"


def write_map(corner, solutions):
    """Every mode, code and tuning voltage, with df/dvtune by central differences."""
    with open(corner.folder / "tuning_map.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,code,vtune_v,f_ghz,swing_mvpp,kvco_mhz_v\n")
        for mode, _ in MODES:
            for code in CODES:
                points = [(v, solutions[mode, code, v]) for v in corner.vtunes]
                for k, (vtune, (freq, amplitude, _)) in enumerate(points):
                    low = points[max(k - 1, 0)]
                    high = points[min(k + 1, len(points) - 1)]
                    gain = (high[1][0] - low[1][0]) / (high[0] - low[0])
                    out.write(f"{corner.name},{mode},{code},{vtune:.4f},{freq / 1e9:.5f},"
                              f"{2 * amplitude * 1e3:.1f},{gain / 1e6:.1f}\n")


def write_band_table(corner, solutions):
    """Sub-band table for the search: each band at most, mid and least varactor C."""
    most, least = corner.vtunes[-1], corner.vtunes[0]
    with open(corner.folder / "band_table.txt", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("# corner mode code f_low_khz f_mid_khz f_high_khz\n")
        for number, (mode, _) in enumerate(MODES):
            for code in CODES:
                low = solutions[mode, code, most][0]
                mid = solutions[mode, code, corner.vtune_mid][0]
                high = solutions[mode, code, least][0]
                out.write(f"{corner.name} {number} {code} {low / 1e3:.0f} {mid / 1e3:.0f} {high / 1e3:.0f}\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    corner = Corner(os.environ)
    corner.folder.mkdir(parents=True, exist_ok=True)
    figures = []

    # the sweeps first, which set the drive of the blocks, then the rest side by side
    vcm, sweeps = read_sweeps(corner, run(corner, [sweep_deck(corner)]))
    drive = {mode: model.resonance(sweeps[mode, REFERENCE_CODE]) for mode, _ in MODES}
    cases = reference_cases(corner)
    feeds = feed_resistors(corner.netlist)
    logs = run(corner, pair_decks(drive) + varactor_decks(corner, vcm)
               + reference_decks(cases) + [noise_deck(corner, feeds)])
    pairs = read_pair(logs, drive)
    varactor = read_varactor(corner, logs)
    measured = read_reference(corner, cases)
    spectra = read_noise(corner, feeds)
    tanks = {(mode, code): model.Tank(sweep, *pairs[mode], varactor, corner.vtune_mid)
             for (mode, code), sweep in sweeps.items()}

    # tuning map
    solutions = {}
    for (mode, code), tank in tanks.items():
        for vtune in corner.vtunes:
            solutions[mode, code, vtune] = tank.solve(vtune, corner.vdd)
        solutions[mode, code, corner.vtune_mid] = tank.solve(corner.vtune_mid, corner.vdd)
    write_map(corner, solutions)
    write_band_table(corner, solutions)

    with open(corner.folder / "reference.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,code,vtune_v,f_model_ghz,f_tran_ghz,swing_model_mvpp,swing_tran_mvpp\n")
        for (mode, _, code, vtune), (f_tran, swing_tran, _) in zip(cases, measured):
            f_model, amplitude, _ = solutions[mode, code, vtune]
            out.write(f"{corner.name},{mode},{code},{vtune:.3f},{f_model / 1e9:.5f},"
                      f"{f_tran / 1e9:.5f},{2 * amplitude * 1e3:.1f},{swing_tran * 1e3:.1f}\n")

    errors = {}
    power = {}
    for (mode, _, code, vtune), (f_tran, swing_tran, p_w) in zip(cases, measured):
        if code == REFERENCE_CODE:
            f_model, amplitude, _ = solutions[mode, code, vtune]
            errors[mode] = abs(f_model - f_tran) / f_tran * 100
            power[mode] = p_w
            figures.append(f"f_error_pct = {errors[mode]:.3f}")
            print(f"{mode}: model {f_model / 1e9:.4f} GHz, transistors {f_tran / 1e9:.4f} GHz, "
                  f"swing model {2 * amplitude * 1e3:.0f} mVpp, transistors {swing_tran * 1e3:.0f} mVpp")

    # overlap of codes 0 and 1 in oscillation
    low_v, high_v = corner.vtunes[0], corner.vtunes[-1]
    found = {(mode, code, vtune): f for (mode, _, code, vtune), (f, _, _) in zip(cases, measured)}
    for mode, _ in MODES:
        overlap = found[mode, 1, low_v] - found[mode, 0, high_v]
        overlap_model = solutions[mode, 1, low_v][0] - solutions[mode, 0, high_v][0]
        figures.append(f"osc_code_overlap_mhz = {overlap / 1e6:.2f}")
        print(f"{mode}: codes 0 and 1 overlap {overlap / 1e6:.1f} MHz in oscillation, "
              f"{overlap_model / 1e6:.1f} MHz in the model")

    # phase noise at each mode's centre
    f_all = [solutions[key][0] for key in solutions]
    tuning = model.tuning_range_pct(min(f_all), max(f_all))
    noise_rows = []
    for mode, _ in MODES:
        f0, amplitude, loss = solutions[mode, REFERENCE_CODE, corner.vtune_mid]
        total, feed = spectra[mode]
        noise = model.interpolate(total, f0)
        feed_noise = model.interpolate(feed, f0)
        if feed_noise <= 0:
            raise BenchError(f"{mode}: the core's feed resistors make no noise")
        tank = tanks[mode, REFERENCE_CODE]
        correction = tank.correction(corner.vtune_mid, amplitude)
        slope = model.slope(tank.sweep, f0, correction)
        pn = model.leeson(noise, amplitude, slope, OFFSET_HZ)
        fom = model.fom_t(pn, f0, tuning, power[mode], OFFSET_HZ)
        factor = model.noise_factor(noise, loss, corner.temp)
        q = model.loaded_q(f0, slope, loss)
        noise_rows.append(f"{corner.name},{mode},{f0 / 1e9:.5f},{q:.3f},{factor:.3f},"
                          f"{2 * amplitude * 1e3:.1f},{power[mode] * 1e3:.3f},{pn:.2f},{fom:.2f}\n")
        figures.append(f"pn_1mhz_dbc = {pn:.2f}")
        figures.append(f"fom_t_dbc = {fom:.2f}")
        print(f"{mode}: f0 {f0 / 1e9:.4f} GHz, Q {q:.2f}, F {factor:.2f}, "
              f"feed {feed_noise / noise * 100:.1f} % of the noise, L(1 MHz) {pn:.1f} dBc/Hz, "
              f"P {power[mode] * 1e3:.2f} mW, FoM_T {fom:.1f} dBc/Hz")
    print(f"tuning range {tuning:.1f} %")
    with open(corner.folder / "noise.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,f0_ghz,q,noise_factor,swing_mvpp,power_mw,pn_1mhz_dbc,fom_t_dbc\n")
        out.writelines(noise_rows)

    for line in figures:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, waveform.WaveformError, acsweep.SweepError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
