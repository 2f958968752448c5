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
