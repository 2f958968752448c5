# ============================================================================
# test_model_bench.py  Waveform measurements and output reading of the model bench
# ============================================================================
import math

import pytest

from auric_tank import model_bench, waveform
from auric_tank.model_bench import BenchError
from auric_tank.waveform import WaveformError

CASES = __import__("pathlib").Path(__file__).resolve().parents[1] / "cases"


def write_sine(path, freq, amplitude, stop=15e-9, step=5e-12, offset=0.0):
    points = int(round(stop / step)) + 1
    with open(path, "w", encoding="ascii") as out:
        out.write(" time vd isupply\n")
        for k in range(points):
            t = k * step
            out.write(f" {t:.6e} {amplitude * math.sin(2 * math.pi * freq * t) + offset:.9e} {-5e-3:.6e}\n")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def test_frequency_swing_and_mean_of_a_known_sine(tmp_path):
    path = tmp_path / "sine.txt"
    write_sine(path, 3.7e9, 0.8)
    columns = waveform.read_columns(path)
    time, vd = columns["time"], columns["vd"]
    assert waveform.frequency(time, vd, 8e-9, 15e-9) == pytest.approx(3.7e9, rel=1e-4)
    assert waveform.peak_to_peak(time, vd, 11e-9, 15e-9) == pytest.approx(1.6, rel=2e-3)
    assert waveform.mean(time, columns["isupply"], 9e-9, 15e-9) == pytest.approx(-5e-3)


def test_rising_edges_only(tmp_path):
    # a falling-only count would give the same rate, so check the first edge
    path = tmp_path / "sine.txt"
    write_sine(path, 1e9, 1.0, stop=5e-9, step=1e-12)
    columns = waveform.read_columns(path)
    first = waveform.rising_crossings(columns["time"], columns["vd"], 0.2e-9, 5e-9)[0]
    assert first == pytest.approx(1e-9, abs=2e-12)


def test_a_stopped_oscillator_fails(tmp_path):
    path = tmp_path / "flat.txt"
    write_sine(path, 3.7e9, 0.0, offset=0.3)
    columns = waveform.read_columns(path)
    with pytest.raises(WaveformError):
        waveform.frequency(columns["time"], columns["vd"], 8e-9, 15e-9)


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(OSError):
        waveform.read_columns(tmp_path / "absent.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time vd\n 0 0.1\n 1e-12 nan\n 2e-12 0.3\n", encoding="ascii")
    with pytest.raises(WaveformError):
        waveform.read_columns(garbled)

    short = tmp_path / "short.txt"
    short.write_text(" time vd\n 0 0.1\n 1e-12\n 2e-12 0.3\n", encoding="ascii")
    with pytest.raises(WaveformError):
        waveform.read_columns(short)

    words = tmp_path / "words.txt"
    words.write_text(" time vd\n 0 0.1\n 1e-12 Error\n 2e-12 0.3\n", encoding="ascii")
    with pytest.raises(WaveformError):
        waveform.read_columns(words)


# ----------------------------------------------------------------------------
# Echoed lines and the netlist
# ----------------------------------------------------------------------------
def test_tagged_lines():
    log = "pair 0.3 -1e-3 2e-3 5e-3\nnoise\npair 0.6 -2e-3 3e-3 5e-3\n"
    assert model_bench.tagged(log, "pair", 4) == [(0.3, -1e-3, 2e-3, 5e-3), (0.6, -2e-3, 3e-3, 5e-3)]


@pytest.mark.parametrize("line", ["pair 0.3 -1e-3 2e-3", "pair 0.3 x 2e-3 5e-3", "pair 0.3 nan 2e-3 5e-3"])
def test_garbled_tagged_lines_fail(line):
    with pytest.raises(BenchError):
        model_bench.tagged(line + "\n", "pair", 4)


def test_feed_resistors_of_the_core():
    assert model_bench.feed_resistors(CASES / "core_feeds.spice") == ["x328", "x391"]


def test_missing_feed_resistors_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core tp tn vbn\nX1 tp vbn vss rppd w=2u l=3.5u\n.ends core\n",
                       encoding="ascii")
    with pytest.raises(BenchError):
        model_bench.feed_resistors(netlist)


def test_corner_needs_signoff():
    with pytest.raises(BenchError):
        model_bench.Corner({})
    corner = model_bench.Corner({
        "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85",
        "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"})
    assert len(corner.vtunes) == 21
    assert corner.vtunes[0] == pytest.approx(0.15)
    assert corner.vtunes[-1] == pytest.approx(0.93)
    assert corner.vtune_mid in corner.vtunes


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
def test_pool_takes_a_quarter_of_the_cores(monkeypatch):
    monkeypatch.setattr(model_bench.os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    assert model_bench.pool_size({}) == 2
    monkeypatch.setattr(model_bench.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert model_bench.pool_size({}) == 1
    assert model_bench.pool_size({"MODEL_BENCH_JOBS": "3"}) == 3


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_pool_override_must_be_a_count(text):
    with pytest.raises(BenchError):
        model_bench.pool_size({"MODEL_BENCH_JOBS": text})


def fake_corner(tmp_path):
    return model_bench.Corner({
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
        "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)})


def test_a_failed_deck_fails_the_bench_and_none_is_skipped(tmp_path, monkeypatch):
    ran = []

    def fake_run(corner, deck):
        ran.append(deck.name)
        failure = f"{deck.name}: ngspice exited with 1" if deck.name == "b" else None
        return "log", failure, 1.0

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    pool = model_bench.Pool(fake_corner(tmp_path), 2)
    decks = [model_bench.Deck(name, "", "") for name in "abcde"]
    pool.start(decks)
    with pytest.raises(BenchError, match="b: ngspice exited"):
        pool.logs([deck.name for deck in decks])
    assert sorted(ran) == list("abcde")


# ----------------------------------------------------------------------------
# Overlap in oscillation and the push into vbn
# ----------------------------------------------------------------------------
def test_every_adjacent_pair_is_run_at_both_ends(tmp_path):
    corner = fake_corner(tmp_path)
    cases = model_bench.reference_cases(corner)
    assert len(cases) == 4 * (7 + 7 + 2)
    series = [case for case in cases if case.mode == "series"]
    assert sorted(c.code for c in series if c.group == "most") == list(range(7))
    assert sorted(c.code for c in series if c.group == "least") == list(range(1, 8))
    assert {c.vtune for c in series if c.group == "most"} == {corner.vtunes[-1]}
    assert {c.vtune for c in series if c.group == "least"} == {corner.vtunes[0]}
    assert len({case.number for case in cases}) == len(cases)


def test_overlap_of_each_pair():
    # band c spans [f(c, most), f(c, least)], lower with each code
    found = {}
    for code in range(8):
        found["series", code, 0.9] = 3000e6 - 100e6 * code
        found["series", code, 0.15] = 3130e6 - 100e6 * code
    found["series", 4, 0.15] = 2725e6
    found["series", 5, 0.9] = 2400e6
    result = model_bench.overlaps(found, ["series"], 0.15, 0.9)
    assert result["series", 0] == pytest.approx(30e6)
    assert result["series", 3] == pytest.approx(25e6)
    assert result["series", 5] == pytest.approx(130e6)
    assert len(result) == 7
    assert model_bench.model.worst(result, largest=False) == (("series", 3), pytest.approx(25e6))


def test_vbn_sensitivity():
    # 2 MHz up for 50 uA pushed in is 40 MHz/mA, and down gives the sign
    assert model_bench.vbn_sensitivity(4.000e9, 4.002e9, 50e-6) == pytest.approx(40e9)
    assert model_bench.vbn_sensitivity(4.002e9, 4.000e9, 50e-6) == pytest.approx(-40e9)
    assert model_bench.vbn_sensitivity(4.000e9, 4.002e9, 100e-6) == pytest.approx(20e9)
    with pytest.raises(BenchError):
        model_bench.vbn_sensitivity(4.000e9, 4.002e9, 0.0)


def test_incoherent_part():
    # a node half coherent in power with another keeps half of its density
    assert model_bench.incoherent(4e-18, 1e-18, 1e-18 * 2 ** 0.5) == pytest.approx(2e-18)
    assert model_bench.incoherent(4e-18, 1e-18, -(1e-18 * 2 ** 0.5)) == pytest.approx(2e-18)
    assert model_bench.incoherent(4e-18, 1e-18, 0.0) == pytest.approx(4e-18)
    assert model_bench.incoherent(1e-18, 4e-18, 1e-18 * 2 ** 0.5) == pytest.approx(0.5e-18)
    with pytest.raises(BenchError):
        model_bench.incoherent(4e-18, 1e-18, 3e-18)
    with pytest.raises(BenchError):
        model_bench.incoherent(0.0, 1e-18, 0.0)


def fm_log(rows, impedances=(200.0, 210.0, 220.0, 230.0)):
    text = "".join(f"fm {number} {index} {offset:g} {density:g}\n" for number, index, offset, density in rows)
    return text + "".join(f"zvbn {number} {z:g}\n" for number, z in enumerate(impedances))


def test_fm_noise_is_read_by_mode_and_node():
    nodes = len(model_bench.FM_NODES)
    rows = [(m, n, 1e6, (m + 1) * 1e-18 + n * 1e-19) for m in range(4) for n in range(nodes)]
    densities, impedance = model_bench.read_fm_noise({"fm_noise": fm_log(rows)})
    assert densities["parallel", "gp"] == pytest.approx(4e-18)
    assert densities["series", "vbn"] == pytest.approx(1.2e-18)
    assert impedance["series"] == pytest.approx(200.0)
    assert impedance["parallel"] == pytest.approx(230.0)


def test_missing_vbn_impedance_fails():
    nodes = len(model_bench.FM_NODES)
    rows = [(m, n, 1e6, 1e-18) for m in range(4) for n in range(nodes)]
    with pytest.raises(BenchError):
        model_bench.read_fm_noise({"fm_noise": fm_log(rows, (200.0, 210.0, 220.0))})
    with pytest.raises(BenchError):
        model_bench.read_fm_noise({"fm_noise": fm_log(rows, (200.0, 210.0, 220.0, 0.0))})


def test_missing_or_misplaced_fm_noise_fails():
    nodes = len(model_bench.FM_NODES)
    rows = [(m, n, 1e6, 1e-18) for m in range(4) for n in range(nodes)]
    with pytest.raises(BenchError):
        model_bench.read_fm_noise({"fm_noise": fm_log(rows[:-1])})
    with pytest.raises(BenchError):
        model_bench.read_fm_noise({"fm_noise": fm_log(rows[:-1] + [(3, nodes - 1, 1.5e6, 1e-18)])})
    with pytest.raises(BenchError):
        model_bench.read_fm_noise({"fm_noise": fm_log(rows[:-1]) + f"fm 3 {nodes - 1} 1e6 nan\n"})
