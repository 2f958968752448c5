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

import concurrent.futures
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

# reference transients: frequency over whole cycles from the start of the
# window, swing and supply current over its settled end
REFERENCE_CODE = 4
TRAN_STEP = 5e-12
TRAN_STOP = 15e-9
FREQUENCY_START = 8e-9
SWING_START = 11e-9
POWER_START = 9e-9
MODE_NUMBER = {mode: number for number, (mode, _) in enumerate(MODES)}

# FM noise at the offset, and the push into vbn that gives df/dvbn
OFFSET_HZ = 1e6
FM_NODES = (
    ("gp",        "xdut.xvaractor.gp"),
    ("gn",        "xdut.xvaractor.gn"),
    ("vbn",       "xdut.vbn"),
    ("gate_mean", "gate_mean"),
    ("gate_vbn",  "gate_vbn"),
)
PUSH_A = 50e-6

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
        # Figures go to a file of their own: ngspice's notes on stderr can
        # land inside a line of stdout in the log.
        control = "\n".join(line + " >> values.txt" if line.lstrip().startswith("echo \"")
                             and ">" not in line.rsplit("\"", 1)[-1] else line
                             for line in self.control.splitlines())
        return (f"* model bench: {self.name} at {corner.name}\n"
                f".include {corner.header}\n"
                f".include {corner.netlist}\n"
                f"{self.body}\n"
                ".control\n"
                "set num_threads=1\n"
                "set wr_singlescale\n"
                "set wr_vecnames\n"
                f"echo \"* figures of {self.name}\" > values.txt\n"
                f"{control}\n"
                ".endc\n"
                ".end\n")


def pool_size(environ):
    """Decks of one corner that run at once.

    Sign-off runs four corners side by side, so each corner takes a quarter
    of the usable cores, at least one. MODEL_BENCH_JOBS overrides it.
    """
    if "MODEL_BENCH_JOBS" in environ:
        text = environ["MODEL_BENCH_JOBS"]
        if not text.strip().isdigit() or int(text) < 1:
            raise BenchError(f"MODEL_BENCH_JOBS = {text!r} is not a positive whole number")
        return int(text)
    if hasattr(os, "sched_getaffinity"):
        cores = len(os.sched_getaffinity(0))
    else:
        cores = os.cpu_count() or 1
    return max(1, cores // 4)


def run_deck(corner, deck):
    """Run one deck in its own folder: its log, why it failed (or None) and its user CPU seconds."""
    folder = corner.folder / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text(corner), encoding="ascii")
    with open(folder / "deck.log", "w", encoding="ascii") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "deck.log").read_text(encoding="ascii", errors="replace")
    failure = None
    if process.returncode != 0:
        failure = f"{deck.name}: ngspice exited with {process.returncode}"
    values = folder / "values.txt"
    figures = values.read_text(encoding="ascii", errors="replace") if values.exists() else ""
    if not figures and not failure:
        failure = f"{deck.name}: no values.txt written"
    for line in text.splitlines():
        if failure:
            break
        if (re.match(r"\s*(Error|ERROR)", line) or "aborted" in line or "interrupted" in line
                or "Timestep too small" in line):
            failure = f"{deck.name}: {line.strip()}"
    return figures, failure, usage.ru_utime


class Pool:
    """A bounded pool of ngspice runs, one thread each.

    Every deck started is waited for. Any deck that exits non-zero or logs
    an error fails the bench, and the decks still queued are then dropped.
    """

    def __init__(self, corner, size):
        self.corner = corner
        self.size = size
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=size)
        self.started = {}
        self.cpu = {}

    def start(self, decks):
        for deck in decks:
            if deck.name in self.started:
                raise BenchError(f"deck {deck.name} started twice")
            self.started[deck.name] = self.executor.submit(run_deck, self.corner, deck)

    def logs(self, names):
        """Wait for the named decks and return their logs by name."""
        logs, failures = {}, []
        for name in names:
            text, failure, seconds = self.started[name].result()
            logs[name] = text
            self.cpu[name] = seconds
            if failure:
                failures.append(failure)
        if failures:
            self.close(cancel=True)
            raise BenchError(f"{'; '.join(failures)} (logs in {self.corner.folder})")
        return logs

    def close(self, cancel=False):
        self.executor.shutdown(wait=True, cancel_futures=cancel)


def setting(mode_pins, code=None, vtune=None, push_a=None):
    lines = [f"alterparam sw{k + 1}_on = {pin}" for k, pin in enumerate(mode_pins)]
    if code is not None:
        lines.append(f"alterparam code = {code}")
    if vtune is not None:
        lines.append(f"alterparam vtune_v = {vtune}")
    if push_a is not None:
        lines.append(f"alterparam push_a = {push_a:g}")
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
        "let vcm = (v(tp) + v(tn))/2",
        "echo \"op $&vcm\"",
        "destroy all",
    ]
    for mode, pins in MODES:
        for code in CODES:
            control += [
                setting(pins, code),
                f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                "let y = 1/(v(tp) - v(tn))",
                f"wrdata sweep_{mode}_{code}.txt y",
                "destroy all",
            ]
    body = fixture_text() + "\n* differential test current, 1 A into tp\nidrive tn tp dc 0 ac 1\n"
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
# The 1 ohm in each leg keeps the solver off two ideal sources in series
# with a block driven past its rails (timestep too small in the pair at
# ss_cold and 1.5 V), and costs under 0.5 % of the drive.
DRIVE = """
.param amp  = 0.01
vtp tpd cm dc 0 sin(0 {{amp/2}} {freq})
vtn cm  tnd dc 0 sin(0 {{amp/2}} {freq})
rtp tpd tp 1
rtn tnd tn 1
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
            "vvar vdd 0 dc {vdd}\n"
            "xvar tp tn vtune vdd 0 varactor\n"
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
            f"noise v(tp,tn) idrive lin 49 {SWEEP_START:g} {SWEEP_STOP:g} 1",
            "setplot noise1",
            f"wrdata noise_{mode}.txt onoise_spectrum " + " ".join(feed_vectors),
            "destroy all",
        ]
    body = (fixture_text()
            + "\n* test current for the noise analysis, and a noiseless short\n"
            "idrive tn tp dc 0 ac 1\n"
            "rshort tp tn 0.1 noisy=0\n")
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
# Low-frequency noise of the nodes that tune the tank
# ----------------------------------------------------------------------------
def fm_noise_deck(corner):
    """Noise voltage at the offset on each varactor gate and on vbn, per mode.

    Most of the gates' noise is the tank's common mode, which vbn drives,
    so the gates and vbn are correlated. Noiseless bench VCVSs give the
    mean of the gates, and that mean plus vbn, whose noise gives the real
    part of the cross spectrum.
    """
    control = ["alterparam en_ns = 0", "alterparam kick_a = 0"]
    for number, (mode, pins) in enumerate(MODES):
        control.append(setting(pins, REFERENCE_CODE, corner.vtune_mid))
        for index, (_, vector) in enumerate(FM_NODES):
            control += [
                f"noise v({vector}) idrive lin 3 {OFFSET_HZ / 2:g} {1.5 * OFFSET_HZ:g} 1",
                "setplot noise1",
                "let offset = frequency[1]",
                "let density = onoise_spectrum[1]^2",
                f"echo \"fm {number} {index} $&offset $&density\"",
                "destroy all",
            ]
        control += [
            "alterparam zac = 1",
            "reset",
            f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
            "let zvbn = mag(v(xdut.vbn))",
            f"echo \"zvbn {number} $&zvbn\"",
            "destroy all",
            "alterparam zac = 0",
            "reset",
        ]
    body = (fixture_text()
            + "\n* test current for the noise analysis, and the mean of the gates\n"
            "idrive tn tp dc 0 ac {1 - zac}\n"
            "\n* 1 A into vbn alone, for its impedance at the offset\n"
            ".param zac = 0\n"
            "izvbn 0 xdut.vbn dc 0 ac {zac}\n"
            "egatep gate_half 0 xdut.xvaractor.gp 0 0.5\n"
            "egaten gate_mean gate_half xdut.xvaractor.gn 0 0.5\n"
            "egatev gate_vbn gate_mean xdut.vbn 0 1\n")
    return Deck("fm_noise", body, "\n".join(control))


def read_fm_noise(logs):
    """Noise density in V^2/Hz at the offset, by mode and node, and vbn's
    impedance in ohm at the offset, by mode."""
    impedance = {MODES[int(number)][0]: z for number, z in tagged(logs["fm_noise"], "zvbn", 2)}
    if len(impedance) != len(MODES) or not all(z > 0 for z in impedance.values()):
        raise BenchError(f"fm_noise: vbn's impedance read in {len(impedance)} of {len(MODES)} modes")
    rows = tagged(logs["fm_noise"], "fm", 4)
    if len(rows) != len(MODES) * len(FM_NODES):
        raise BenchError(f"fm_noise: {len(rows)} of {len(MODES) * len(FM_NODES)} densities read")
    densities = {}
    for number, index, offset, density in rows:
        if abs(offset - OFFSET_HZ) > 1:
            raise BenchError(f"fm_noise: read at {offset:g} Hz, not at the offset")
        densities[MODES[int(number)][0], FM_NODES[int(index)][0]] = density
    return densities, impedance


# ----------------------------------------------------------------------------
# Transistor reference
# ----------------------------------------------------------------------------
class Case:
    """One transient of the whole oscillator, and the deck that runs it.

    The centre deck holds code 4 at mid-tuning, plain and with the push
    into vbn. The overlap decks hold codes 0 to 6 at the most
    varactor capacitance (vtune high) and codes 1 to 7 at the least.
    """

    def __init__(self, number, mode, pins, code, vtune, group, push_a=0.0):
        self.number = number
        self.mode = mode
        self.pins = pins
        self.code = code
        self.vtune = vtune
        self.group = group
        self.push_a = push_a

    @property
    def deck(self):
        return f"reference_{self.mode}_{self.group}"


def reference_cases(corner):
    plan = []
    for mode, pins in MODES:
        plan += [(mode, pins, code, corner.vtunes[-1], "most", 0.0) for code in CODES[:-1]]
        plan += [(mode, pins, code, corner.vtunes[0], "least", 0.0) for code in CODES[1:]]
        plan += [(mode, pins, REFERENCE_CODE, corner.vtune_mid, "centre", push)
                 for push in (0.0, PUSH_A)]
    return [Case(number, *entry) for number, entry in enumerate(plan)]


def reference_decks(cases):
    """The whole oscillator at each case, one deck per mode and group."""
    control = {}
    for case in cases:
        control.setdefault(case.deck, []).extend([
            setting(case.pins, case.code, case.vtune, case.push_a),
            f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
            "linearize",
            "let vd = v(tp) - v(tn)",
            "let isupply = vsupply#branch",
            "let vbn = v(xdut.vbn)",
            f"wrdata reference_{case.number}.txt vd isupply vbn",
            "destroy all",
        ])
    body = (fixture_text()
            + "\n* current pushed into vbn from the bench\n"
            ".param push_a = 0\n"
            "ipush 0 xdut.vbn dc {push_a}\n")
    return [Deck(name, body, "\n".join(lines)) for name, lines in control.items()]


def read_reference(corner, cases):
    """Frequency, swing, power and vbn at the operating point, at each case."""
    results = []
    for case in cases:
        columns = waveform.read_columns(corner.folder / case.deck / f"reference_{case.number}.txt")
        time, vd = columns["time"], columns["vd"]
        if time[0] != 0:
            raise BenchError(f"{case.deck}: reference_{case.number}.txt does not start at time zero")
        results.append((
            waveform.frequency(time, vd, FREQUENCY_START, TRAN_STOP),
            waveform.peak_to_peak(time, vd, SWING_START, TRAN_STOP),
            -waveform.mean(time, columns["isupply"], POWER_START, TRAN_STOP) * corner.vdd,
            columns["vbn"][0],
        ))
    return results


def vbn_sensitivity(plain_hz, pushed_hz, push_a):
    """df/dI in Hz/A of a current pushed into vbn in oscillation.

    The replica loop holds vbn within a few mV of where it was, so the push
    is counted as the current that it is, and vbn's noise as the current
    that gives it through vbn's impedance at the offset.
    """
    if not push_a > 0:
        raise BenchError(f"push of {push_a!r} A into vbn is not a current")
    return (pushed_hz - plain_hz) / push_a


def incoherent(density, other, cross):
    """Part of a noise density not coherent with another node, S (1 - rho^2)."""
    if not (density > 0 and other > 0) or cross ** 2 > density * other * (1 + 1e-6):
        raise BenchError(f"densities {density!r}, {other!r} V^2/Hz and cross {cross!r} "
                         "are not two noise spectra")
    return max(density - cross ** 2 / other, 0.0)


def overlaps(found, modes, least, most):
    """Overlap of each adjacent code pair: f(c + 1, least C) - f(c, most C)."""
    return {(mode, code): found[mode, code + 1, least] - found[mode, code, most]
            for mode in modes for code in CODES[:-1]}


# ----------------------------------------------------------------------------
# Written results
# ----------------------------------------------------------------------------
GENERATED = "# written by python/auric_tank/model_bench.py, the model bench, at {corner}\n"


def tuning_gain(corner, solutions, mode, code, vtune):
    """df/dvtune of the model's map by central differences, one-sided at the ends."""
    k = corner.vtunes.index(vtune)
    low = corner.vtunes[max(k - 1, 0)]
    high = corner.vtunes[min(k + 1, len(corner.vtunes) - 1)]
    return (solutions[mode, code, high][0] - solutions[mode, code, low][0]) / (high - low)


def write_map(corner, solutions):
    """Every mode, code and tuning voltage, with df/dvtune by central differences."""
    with open(corner.folder / "tuning_map.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,code,vtune_v,f_ghz,swing_mvpp,kvco_mhz_v\n")
        for mode, _ in MODES:
            for code in CODES:
                for vtune in corner.vtunes:
                    freq, amplitude, _ = solutions[mode, code, vtune]
                    gain = tuning_gain(corner, solutions, mode, code, vtune)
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

    # the sweeps set the drive of the blocks, so those wait for them
    cases = reference_cases(corner)
    feeds = feed_resistors(corner.netlist)
    pool = Pool(corner, pool_size(os.environ))
    try:
        first = ([sweep_deck(corner)] + reference_decks(cases)
                 + [noise_deck(corner, feeds), fm_noise_deck(corner)])
        pool.start(first)
        vcm, sweeps = read_sweeps(corner, pool.logs(["sweep"]))
        drive = {mode: model.resonance(sweeps[mode, REFERENCE_CODE]) for mode, _ in MODES}
        second = pair_decks(drive) + varactor_decks(corner, vcm)
        pool.start(second)
        logs = pool.logs([deck.name for deck in first + second])
    finally:
        pool.close(cancel=True)
    longest = max(pool.cpu, key=pool.cpu.get)
    print(f"ngspice user time {sum(pool.cpu.values()):.0f} s in {len(pool.cpu)} decks, "
          f"{pool.size} at once, longest {longest} {pool.cpu[longest]:.0f} s")
    pairs = read_pair(logs, drive)
    varactor = read_varactor(corner, logs)
    measured = read_reference(corner, cases)
    spectra = read_noise(corner, feeds)
    fm_densities, vbn_impedance = read_fm_noise(logs)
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

    # reference points, the pushed runs aside
    plain = [(case, result) for case, result in zip(cases, measured) if case.push_a == 0]
    with open(corner.folder / "reference.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,code,vtune_v,point,f_model_ghz,f_tran_ghz,swing_model_mvpp,swing_tran_mvpp\n")
        for case, (f_tran, swing_tran, _, _) in plain:
            f_model, amplitude, _ = solutions[case.mode, case.code, case.vtune]
            out.write(f"{corner.name},{case.mode},{case.code},{case.vtune:.3f},{case.group},"
                      f"{f_model / 1e9:.5f},{f_tran / 1e9:.5f},{2 * amplitude * 1e3:.1f},"
                      f"{swing_tran * 1e3:.1f}\n")

    # model against transistors at each mode's centre
    power = {}
    for case, (f_tran, swing_tran, p_w, _) in plain:
        if case.group == "centre":
            f_model, amplitude, _ = solutions[case.mode, case.code, case.vtune]
            power[case.mode] = p_w
            figures.append(f"f_error_pct = {abs(f_model - f_tran) / f_tran * 100:.3f}")
            print(f"{case.mode}: model {f_model / 1e9:.4f} GHz, transistors {f_tran / 1e9:.4f} GHz, "
                  f"swing model {2 * amplitude * 1e3:.0f} mVpp, transistors {swing_tran * 1e3:.0f} mVpp")

    # overlap of every adjacent code pair in oscillation
    least, most = corner.vtunes[0], corner.vtunes[-1]
    modes = [mode for mode, _ in MODES]
    found = {(case.mode, case.code, case.vtune): result[0] for case, result in plain}
    solved = {key: solution[0] for key, solution in solutions.items()}
    transistor_overlap = overlaps(found, modes, least, most)
    model_overlap = overlaps(solved, modes, least, most)
    for mode in modes:
        print(f"{mode}: overlap of codes c and c + 1 in oscillation, c = 0 to 6: "
              + " ".join(f"{transistor_overlap[mode, code] / 1e6:.1f}" for code in CODES[:-1])
              + " MHz")
    (mode, code), overlap = model.worst(transistor_overlap, largest=False)
    print(f"least overlap in oscillation: {mode} codes {code} and {code + 1}, "
          f"{overlap / 1e6:.1f} MHz, {model_overlap[mode, code] / 1e6:.1f} MHz in the model")
    for key in transistor_overlap:
        figures.append(f"osc_code_overlap_mhz = {transistor_overlap[key] / 1e6:.2f}")

    # frequency sensitivity to a current into vbn, from the pushed runs
    centre = {(case.mode, case.push_a): result[0]
              for case, result in zip(cases, measured) if case.group == "centre"}
    vbn_gain = {mode: vbn_sensitivity(centre[mode, 0.0], centre[mode, PUSH_A], PUSH_A)
                for mode in modes}

    # phase noise at each mode's centre, AM part from the tank and FM part
    # from the nodes that tune it
    f_all = [solutions[key][0] for key in solutions]
    tuning = model.tuning_range_pct(min(f_all), max(f_all))
    noise_rows = []
    for mode in modes:
        f0, amplitude, loss = solutions[mode, REFERENCE_CODE, corner.vtune_mid]
        total, feed = spectra[mode]
        noise = model.interpolate(total, f0)
        feed_noise = model.interpolate(feed, f0)
        if feed_noise <= 0:
            raise BenchError(f"{mode}: the core's feed resistors make no noise")
        tank = tanks[mode, REFERENCE_CODE]
        correction = tank.correction(corner.vtune_mid, amplitude)
        slope = model.slope(tank.sweep, f0, correction)
        pn_tank = model.leeson(noise, amplitude, slope, OFFSET_HZ)

        # The two gates move the frequency by s (v_gp + v_gn) = 2 s v_mean,
        # so the noise of their mean counts whatever the gates share. Most of
        # it is the tank's common mode that vbn drives, which the push into
        # vbn already carries, so the gates count only what vbn does not
        # explain, and vbn counts as the current that gives its noise.
        kvco = tuning_gain(corner, solutions, mode, REFERENCE_CODE, corner.vtune_mid)
        density = {node: fm_densities[mode, node] for node, _ in FM_NODES}
        cross = (density["gate_vbn"] - density["gate_mean"] - density["vbn"]) / 2
        gates_own = incoherent(density["gate_mean"], density["vbn"], cross)
        vbn_current = density["vbn"] / vbn_impedance[mode] ** 2
        terms = {"gates": (2 * model.gate_sensitivity(kvco), gates_own),
                 "vbn":   (vbn_gain[mode], vbn_current)}
        pn_gates = model.fm_noise(model.frequency_noise({"gates": terms["gates"]}), OFFSET_HZ)
        pn_vbn = model.fm_noise(model.frequency_noise({"vbn": terms["vbn"]}), OFFSET_HZ)
        pn_fm = model.fm_noise(model.frequency_noise(terms), OFFSET_HZ)
        pn = model.power_sum(pn_tank, pn_fm)
        fm_share = 100 * (1 - 10 ** ((pn_tank - pn) / 10))

        # correlation of the two gates, and of their mean with vbn
        s_p, s_n = density["gp"], density["gn"]
        gates_common = (2 * density["gate_mean"] - (s_p + s_n) / 2) / math.sqrt(s_p * s_n)
        vbn_common = cross / math.sqrt(density["gate_mean"] * density["vbn"])

        fom = model.fom_t(pn, f0, tuning, power[mode], OFFSET_HZ)
        factor = model.noise_factor(noise, loss, corner.temp)
        q = model.loaded_q(f0, slope, loss)
        noise_rows.append(f"{corner.name},{mode},{f0 / 1e9:.5f},{q:.3f},{factor:.3f},"
                          f"{2 * amplitude * 1e3:.1f},{power[mode] * 1e3:.3f},{pn:.2f},{fom:.2f},"
                          f"{pn_tank:.2f},{pn_gates:.2f},{pn_vbn:.2f},{pn_fm:.2f},{fm_share:.1f}\n")
        figures.append(f"pn_1mhz_dbc = {pn:.2f}")
        figures.append(f"fom_t_dbc = {fom:.2f}")
        print(f"{mode}: f0 {f0 / 1e9:.4f} GHz, Q {q:.2f}, F {factor:.2f}, "
              f"feed {feed_noise / noise * 100:.1f} % of the noise, L(1 MHz) {pn:.1f} dBc/Hz, "
              f"P {power[mode] * 1e3:.2f} mW, FoM_T {fom:.1f} dBc/Hz")
        print(f"{mode}: L(1 MHz) tank {pn_tank:.1f}, FM {pn_fm:.1f} (gates {pn_gates:.1f}, "
              f"vbn {pn_vbn:.1f}, the gates' part not coherent with vbn) dBc/Hz, FM {fm_share:.0f} % of the total")
        print(f"{mode}: df/dvtune {kvco / 1e6:.0f} MHz/V, df/dI into vbn {vbn_gain[mode] / 1e9:.2f} MHz/mA, "
              f"vbn {vbn_impedance[mode]:.0f} ohm at 1 MHz, "
              f"noise at 1 MHz gp {math.sqrt(s_p) * 1e9:.1f}, gn {math.sqrt(s_n) * 1e9:.1f}, "
              f"gate mean {math.sqrt(density['gate_mean']) * 1e9:.1f}, "
              f"vbn {math.sqrt(density['vbn']) * 1e9:.1f} nV/rtHz, correlation gp to gn "
              f"{gates_common:.2f}, gate mean to vbn {vbn_common:.2f}")
    print(f"tuning range {tuning:.1f} %")
    with open(corner.folder / "noise.csv", "w", encoding="ascii") as out:
        out.write(GENERATED.format(corner=corner.name))
        out.write("corner,mode,f0_ghz,q,noise_factor,swing_mvpp,power_mw,pn_1mhz_dbc,fom_t_dbc,"
                  "pn_tank_dbc,pn_fm_gates_dbc,pn_fm_vbn_dbc,pn_fm_dbc,fm_share_pct\n")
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
