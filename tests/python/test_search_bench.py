# ============================================================================
# test_search_bench.py  Band table reading of the search testbench
# ============================================================================
import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "search.sh"

MODES = [(2.72e6, 3.45e6), (3.30e6, 4.15e6), (3.55e6, 4.45e6), (4.30e6, 5.06e6)]
SPAN = 1.45


def band_lines(corner="tt", scale=1.0):
    lines = ["# corner mode code f_low_khz f_mid_khz f_high_khz"]
    for mode, (bottom, top) in enumerate(MODES):
        step = (top / bottom) ** (1 / (7 + SPAN))
        for code in range(8):
            low = scale * bottom * step ** (7 - code)
            high = low * step ** SPAN
            mid = 1 / math.sqrt((low ** -2 + high ** -2) / 2)
            lines.append(f"{corner} {mode} {code} {low:.0f} {mid:.0f} {high:.0f}")
    return lines


def run(tmp_path, lines):
    table = tmp_path / "band_table.txt"
    if lines is not None:
        table.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["bash", str(SCRIPT), str(table)], env=env,
                            capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def test_missing_table_fails(tmp_path):
    status, figures = run(tmp_path, None)
    assert status != 0
    assert figures == {}


def test_short_line_fails(tmp_path):
    lines = band_lines()
    lines[5] = " ".join(lines[5].split()[:5])
    status, figures = run(tmp_path, lines)
    assert status != 0
    assert figures == {}


def test_missing_band_fails(tmp_path):
    status, figures = run(tmp_path, band_lines()[:-1])
    assert status != 0
    assert figures == {}


def test_unknown_corner_fails(tmp_path):
    status, figures = run(tmp_path, band_lines(corner="typical"))
    assert status != 0
    assert figures == {}


def test_target_below_every_band_counts_once(tmp_path):
    # 4 % up puts the lowest band at 2.83 GHz, so only the 2.8 GHz target is missed
    status, figures = run(tmp_path, band_lines(scale=1.04))
    assert status == 0
    assert figures == {"failures": 1, "unknown_outputs": 0}
