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


def band_lines(corner="tt", scale=1.0, span=SPAN, mid_at=None, header=True):
    lines = ["# corner mode code f_low_khz f_mid_khz f_high_khz"] if header else []
    for mode, (bottom, top) in enumerate(MODES):
        step = (top / bottom) ** (1 / (7 + span))
        for code in range(8):
            low = scale * bottom * step ** (7 - code)
            high = low * step ** span
            if mid_at is None:
                mid = 1 / math.sqrt((low ** -2 + high ** -2) / 2)
            else:
                mid = low + mid_at * (high - low)
            lines.append(f"{corner} {mode} {code} {low:.0f} {mid:.0f} {high:.0f}")
    return lines


def best_least_margin(lines):
    """Least margin in MHz over the testbench's targets, each in its most central band."""
    corners = {}
    for line in lines:
        if line.startswith("#"):
            continue
        corner, mode, code, low, _, high = line.split()
        corners.setdefault(corner, {})[8 * int(mode) + 7 - int(code)] = (int(low), int(high))
    least = math.inf
    for bands in corners.values():
        targets = [1000 * mhz for mhz in range(2800, 5001, 100)]
        targets += [(bands[band][1] + bands[band + 1][0]) // 2
                    for band in range(31) if bands[band][1] > bands[band + 1][0]]
        for khz in targets:
            best = max(min(khz - low, high - khz) for low, high in bands.values())
            least = min(least, best)
    return least / 1e3


def run(tmp_path, lines):
    tmp_path.mkdir(parents=True, exist_ok=True)
    table = tmp_path / "band_table.txt"
    if lines is not None:
        table.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["bash", str(SCRIPT), str(table)], env=env,
                            capture_output=True, text=True, timeout=600)
    counts = re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M)
    margins = re.findall(r"^least_margin_mhz = (\d+(?:\.\d+)?)$", result.stdout, re.M)
    figures = {name: int(value) for name, value in counts}
    if margins:
        figures["least_margin_mhz"] = float(margins[-1])
    return result.returncode, figures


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
    assert figures["failures"] == 1
    assert figures["unknown_outputs"] == 0


# One count of the window is 3.125 MHz, so the chosen band may hold its
# target by up to a count less than the most central band.
COUNT_MHZ = 3.125


def test_least_margin_is_the_most_central(tmp_path):
    # mid-range near each band's bottom, which a search on the mid-range
    # count alone would follow into bands that hold the target near an end
    lines = band_lines(mid_at=0.1)
    best = best_least_margin(lines)
    assert best > 2 * COUNT_MHZ
    status, figures = run(tmp_path, lines)
    assert status == 0
    assert figures["failures"] == 0
    assert best - COUNT_MHZ <= figures["least_margin_mhz"] <= best + 0.05


def test_least_margin_takes_the_tighter_corner_in_either_order(tmp_path):
    wide = band_lines(corner="tt", span=1.8, mid_at=0.9)
    narrow = band_lines(corner="ss_hot", span=1.3, header=False)
    wide_best = best_least_margin(wide)
    narrow_best = best_least_margin(narrow)
    assert wide_best > narrow_best + 2 * COUNT_MHZ
    for order, lines in enumerate((wide + narrow, narrow + wide)):
        status, figures = run(tmp_path / str(order), lines)
        assert status == 0
        assert figures["failures"] == 0
        assert narrow_best - COUNT_MHZ <= figures["least_margin_mhz"] <= narrow_best + 0.05


def test_no_target_held_fails(tmp_path):
    # disjoint bands from 6 GHz up leave no target held and no margin
    lines = []
    for band in range(32):
        low = 6_000_000 + 100_000 * band
        lines.append(f"tt {band // 8} {7 - band % 8} {low} {low + 25_000} {low + 50_000}")
    status, figures = run(tmp_path, lines)
    assert status != 0
    assert "least_margin_mhz" not in figures
