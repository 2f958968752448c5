#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet plots and characteristics of auric-tank
# ============================================================================
import argparse
import csv
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

COMMAND = "make datasheet"
MODES = ("series", "primary", "secondary", "parallel")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SETTINGS = {"series": "0 0 1", "primary": "0 1 1", "secondary": "1 0 1", "parallel": "1 1 0"}
COLOURS = {"series": "tab:blue", "primary": "tab:orange",
           "secondary": "tab:green", "parallel": "tab:red"}
DPI = 110

# ----------------------------------------------------------------------------
# Rows of the table
# ----------------------------------------------------------------------------
# Specification and project rows in datasheet order
SPEC_ROWS = (
    "f_min", "f_max", "f_max_drawn", "mode_overlap", "code_overlap",
    "swing", "band_end_output", "startup", "startup_mismatch", "startup_low_supply",
    "startup_reenable", "startup_reenable_low_supply",
    "power", "power_mismatch", "function_typical", "function",
    "function_mismatch", "bias_stability", "lv_rating", "hv_gate_rating",
    "code_overlap_oscillation", "model_agreement", "phase_noise",
    "phase_noise_stretch", "fom_t_stretch",
)

# rows whose figure the model computes, in the sign-off run or from make map
MODEL_ROWS = ("model_agreement", "phase_noise", "phase_noise_stretch", "fom_t_stretch")

# The block benches include their blocks' schematics; every other bench runs
# the drawn core as extracted.
BLOCK_BENCHES = ("xcore", "tswitch", "varactor", "bank", "buffer")

# row, bench, figure printed by it, unit
BENCH_FIGURES = (
    ("disabled_current", "disabled", "idd_off_ua", "uA"),
    ("core_current", "xcore", "i_core_ma", "mA"),
    ("core_gm", "xcore", "gm_sum_ms", "mS"),
    ("core_capacitance", "xcore", "c_diff_ff", "fF"),
    ("tank_q_series", "tswitch", "q_series_tank_4g", ""),
    ("tank_q_primary", "tswitch", "q_primary_tank_4g", ""),
    ("tank_q_secondary", "tswitch", "q_secondary_tank_4g", ""),
    ("tank_q_parallel", "tswitch", "q_parallel_tank_4g", ""),
    ("varactor_c_min", "varactor", "c_min_ff", "fF"),
    ("varactor_c_max", "varactor", "c_max_ff", "fF"),
    ("varactor_q", "varactor", "q_min", ""),
    ("bank_c_code0", "bank", "c_code0_ff", "fF"),
    ("bank_c_code7", "bank", "c_code7_ff", "fF"),
    ("bank_q_code7", "bank", "q_code7_2g", ""),
    ("buffer_power", "buffer", "p_mw", "mW"),
    ("buffer_input_c", "buffer", "cin_ff", "fF"),
)

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan)$")
CASE_LINE = re.compile(r"^(series|primary|secondary|parallel) code (\d) vtune (\S+) V$")


# ============================================================================
# Inputs
# ============================================================================
def read_table(path, empty=False):
    """Rows of a CSV as dicts, skipping a leading '#' line."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows and not empty:
        raise SystemExit(f"{path}: no rows")
    return rows


def read_model(folder, name, columns):
    """A model data file, or None while the model has not written it."""
    path = folder / name
    if not path.exists():
        print(f"{path}: not there, its plots and rows wait for `make map`")
        return None
    rows = read_table(path)
    missing = set(columns) - set(rows[0])
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(sorted(missing))}")
    for row in rows:
        for column in columns:
            if column == "code":
                row[column] = int(row[column])
            elif column not in ("corner", "mode"):
                row[column] = float(row[column])
    return rows


def split_where(where):
    """Corner and sample number of a 'where' entry (sample None at a corner)."""
    corner = max((name for name in CORNERS if where.startswith(name)), key=len, default="")
    sample = re.search(r"sample\D*(\d+)", where[len(corner):])
    return corner, int(sample.group(1)) if sample else None


class Run:
    """One sign-off run folder: its rows and every figure its benches printed."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.label = self.name(self.folder)
        values = self.folder / "spec" / "values.csv"
        if not values.exists():
            raise SystemExit(f"{values}: not there, so {folder} is no run folder")
        # a run of block benches alone judges no row
        self.values = read_table(values, empty=True)
        self.logs = {}
        for log in sorted((self.folder / "spec").glob("*/*/run.log")):
            self.logs[(log.parent.parent.name, log.parent.name)] = log

    def lines(self, bench):
        """Printed lines of a bench by where, its post script's after its deck's."""
        for (log_bench, where), log in self.logs.items():
            if log_bench != bench:
                continue
            text = log.read_text(errors="replace")
            post = log.parent / "post.log"
            if post.exists():
                text += "\n" + post.read_text(errors="replace")
            yield where, [line.strip() for line in text.splitlines()]

    @staticmethod
    def name(folder):
        try:
            return str(folder.resolve().relative_to(ROOT))
        except ValueError:
            return str(folder)

    def extracted(self, bench, where):
        if bench in BLOCK_BENCHES:
            return False
        cells = self.logs[(bench, where)].parent / "cells.spice"
        return cells.exists() and "extracted by the project" in cells.read_text()[:400]

    def figures(self, bench, name):
        """Every value of one printed figure, by where."""
        found = {}
        for where, lines in self.lines(bench):
            for line in lines:
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    found.setdefault(where, []).append(float(match.group(2)))
        return found

    def cases(self, bench, start):
        """Per-case figures of a bench, a case starting at a heading or at figure start."""
        found = {}
        for where, lines in self.lines(bench):
            cases = []
            for line in lines:
                heading = CASE_LINE.match(line)
                if heading:
                    cases.append({"mode": heading.group(1), "code": int(heading.group(2)),
                                  "vtune_v": float(heading.group(3))})
                    continue
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                key, value = match.group(1), float(match.group(2))
                if key == start and (not cases or start in cases[-1] or "mode" not in cases[-1]):
                    cases.append({})
                if cases and key not in cases[-1]:
                    cases[-1][key] = value
            found[where] = cases
        return found


def read_limits():
    """Every [[spec]] of both configurations and their limits files, by name."""
    specs = {}
    for name in ("auric_tank", "auric_core"):
        for path in (ROOT / f"signoff/{name}.limits.toml", ROOT / f"signoff/{name}.toml"):
            with open(path, "rb") as handle:
                for spec in tomllib.load(handle).get("spec", []):
                    specs[spec["name"]] = spec
    return specs


# ============================================================================
# Characteristics
# ============================================================================
def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if spec.get("stretch") else text


def worst(spec, values):
    if "max" in spec and "min" not in spec:
        return max(values)
    return min(values)


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3f}"


def span(corners, samples):
    if samples:
        return f"{len(samples)} samples at tt"
    ordered = [corner for corner in CORNERS if corner in corners]
    if len(ordered) == len(CORNERS):
        return "4 corners"
    return ", ".join(ordered)


def spec_row(name, spec, runs):
    """Min, typ and max of a specification row from the first run that has it."""
    values, typical, corners, samples = [], [], set(), set()
    extracted, labels = True, []
    for run in runs:
        rows = [row for row in run.values if row["row"] == name]
        if not rows:
            continue
        labels.append(run.label)
        bench = spec["figure"].split(".")[0]
        for row in rows:
            corner, sample = split_where(row["where"])
            if corner not in spec.get("corners", CORNERS):
                continue
            value = float(row["value"])
            values.append(value)
            corners.add(corner)
            if sample is not None:
                samples.add(sample)
            elif corner == "tt":
                typical.append(value)
            folder = row["where"].replace(" ", "_")
            if (bench, folder) in run.logs:
                extracted &= run.extracted(bench, folder)
        break
    if not values:
        return None
    over = span(corners, samples)
    if "at" in spec:
        over += " at " + ", ".join(f"{key} {value}" for key, value in spec["at"].items())
    return {
        "row": name,
        "over": over,
        "min": min(values),
        "typ": worst(spec, typical) if typical and not samples else None,
        "max": max(values),
        "limit": limit_text(spec),
        "unit": spec.get("unit", ""),
        "source": "extracted" if extracted else "schematic",
        "run": " ".join(labels),
    }


def model_row(name, spec, values, run):
    """A row from the model's data files, value lists by corner."""
    every = [value for corner in values for value in values[corner]]
    typical = values.get("tt")
    return {
        "row": name,
        "over": span(values, None),
        "min": min(every),
        "typ": worst(spec, typical) if spec and typical else None,
        "max": max(every),
        "limit": limit_text(spec) if spec else "",
        "unit": spec.get("unit", "") if spec else "MHz/V",
        "source": "model",
        "run": run,
    }


def by_corner(rows, value):
    found = {}
    for row in rows:
        found.setdefault(row["corner"], []).append(value(row))
    return found


def model_rows(specs, reference, noise, tuning_map, data):
    rows = []
    if reference:
        points = [row for row in reference
                  if row["code"] == 4 and row.get("point", "centre") == "centre"]
        if points:
            error = by_corner(points, lambda row: abs(row["f_model_ghz"] / row["f_tran_ghz"] - 1) * 100)
            rows.append(model_row("model_agreement", specs["model_agreement"], error,
                                  f"make map ({data}/reference.csv)"))
    if noise:
        phase_noise = by_corner(noise, lambda row: row["pn_1mhz_dbc"])
        for name in ("phase_noise", "phase_noise_stretch"):
            rows.append(model_row(name, specs[name], phase_noise, f"make map ({data}/noise.csv)"))
        rows.append(model_row("fom_t_stretch", specs["fom_t_stretch"],
                              by_corner(noise, lambda row: row["fom_t_dbc"]),
                              f"make map ({data}/noise.csv)"))
    if tuning_map:
        gain = by_corner(tuning_map, lambda row: abs(row["kvco_mhz_v"]))
        row = model_row("tuning_gain", None, gain, f"make map ({data}/tuning_map.csv)")
        row["typ"] = float(np.median(gain["tt"])) if "tt" in gain else None
        rows.append(row)
    return rows


def figure_row(name, bench, figure, unit, runs):
    values, typical, corners, labels = [], [], set(), []
    extracted = True
    for run in runs:
        found = run.figures(bench, figure)
        if not found:
            continue
        labels.append(run.label)
        for where, numbers in found.items():
            corner, sample = split_where(where)
            if sample is not None:
                continue
            corners.add(corner)
            values.extend(numbers)
            if corner == "tt":
                typical.extend(numbers)
            extracted &= run.extracted(bench, where)
        break
    if not values:
        return None
    return {
        "row": name,
        "over": span(corners, None),
        "min": min(values),
        "typ": typical[0] if len(typical) == 1 else None,
        "max": max(values),
        "limit": "",
        "unit": unit,
        "source": "extracted" if extracted else "schematic",
        "run": " ".join(labels),
    }


def characteristics(runs, specs, model_data, data):
    model = {row["row"]: row for row in model_rows(specs, *model_data, data)}
    table = []
    for name in SPEC_ROWS:
        row = spec_row(name, specs[name], runs)
        if row and name in MODEL_ROWS:
            row["source"] = "model"
            model.pop(name, None)
        row = row or model.pop(name, None)
        if row is None:
            spec = specs[name]
            row = {"row": name, "over": "", "min": None, "typ": None, "max": None,
                   "limit": limit_text(spec), "unit": spec.get("unit", ""),
                   "source": "model" if spec["figure"].startswith("model.") else "",
                   "run": "not run"}
        table.append(row)
    table.extend(model.values())
    for name, bench, figure, unit in BENCH_FIGURES:
        row = figure_row(name, bench, figure, unit, runs)
        if row:
            table.append(row)
    return table


def write_characteristics(path, table):
    columns = ("row", "over", "min", "typ", "max", "limit", "unit", "source", "run")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND} (doc/plots.py) from the runs in its run column\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in table:
            writer.writerow([number(row[column]) if column in ("min", "typ", "max")
                             else row[column] for column in columns])
    print(f"wrote {path}")


# ============================================================================
# Band ends on transistors
# ============================================================================
def band_ends(runs):
    """Each mode's band ends per corner from the coverage bench (transient)."""
    ends, seen = [], set()
    for run in runs:
        for where, cases in run.cases("coverage", "f_ghz").items():
            corner, sample = split_where(where)
            cases = [case for case in cases if "f_ghz" in case]
            if sample is not None or corner in seen or len(cases) != 2 * len(MODES):
                continue
            seen.add(corner)
            for index, mode in enumerate(MODES):
                low, high = cases[2 * index], cases[2 * index + 1]
                ends.append({"mode": mode, "corner": corner,
                             "f_low_ghz": low["f_ghz"], "f_high_ghz": high["f_ghz"],
                             "swing_low_mvpp": low["swing_mvpp"],
                             "swing_high_mvpp": high["swing_mvpp"],
                             "power_low_mw": low["p_mw"], "power_high_mw": high["p_mw"],
                             "run": run.label})
    return sorted(ends, key=lambda end: (MODES.index(end["mode"]), CORNERS.index(end["corner"])))


def write_bands(path, ends):
    columns = ("mode", "corner", "f_low_ghz", "f_high_ghz", "swing_low_mvpp",
               "swing_high_mvpp", "power_low_mw", "power_high_mw", "run")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND} (doc/plots.py) from the runs in its run column\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for end in ends:
            writer.writerow([number(end[column]) if isinstance(end[column], float)
                             else end[column] for column in columns])
    print(f"wrote {path}")


def write_modes(path, runs, ends):
    """Switch setting, inductance, tank Q and band of each mode at tt."""
    columns = ("mode", "sw1 sw2 sw3", "leq_ideal_nh", "leq_switched_nh", "q_tank_4g",
               "band_tt_ghz", "run")
    figures, labels = {}, []
    for run in runs:
        for name in ("leq_{}_ideal_nh", "leq_{}_diff_4g_nh", "q_{}_tank_4g"):
            for mode in MODES:
                found = run.figures("tswitch", name.format(mode)).get("tt")
                if found:
                    figures[name.format(mode)] = found[0]
                    if run.label not in labels:
                        labels.append(run.label)
    bands = {end["mode"]: end for end in ends if end["corner"] == "tt"}
    labels += sorted({end["run"] for end in bands.values()} - set(labels))
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND} (doc/plots.py) from the runs in its run column\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for mode in MODES:
            band = bands.get(mode)
            writer.writerow([
                mode, SETTINGS[mode],
                number(figures.get(f"leq_{mode}_ideal_nh")),
                number(figures.get(f"leq_{mode}_diff_4g_nh")),
                number(figures.get(f"q_{mode}_tank_4g")),
                f"{band['f_low_ghz']:.3f} to {band['f_high_ghz']:.3f}" if band else "",
                " ".join(labels),
            ])
    print(f"wrote {path}")


def resonances(runs):
    """AC resonance of every mode, code and tuning end, by corner (tuning bench)."""
    found, labels = {}, []
    for run in runs:
        for where, cases in run.cases("tuning", "f_res_ghz").items():
            corner, sample = split_where(where)
            cases = [case for case in cases if "f_res_ghz" in case and "mode" in case]
            if sample is None and corner not in found and len(cases) == 16 * len(MODES):
                found[corner] = cases
                if run.label not in labels:
                    labels.append(run.label)
    return found, labels


# ============================================================================
# Plots
# ============================================================================
def save(figure, path, source):
    figure.text(0.005, 0.005, f"{COMMAND} from {source}", fontsize=5, color="0.4")
    figure.savefig(path, dpi=DPI, metadata={"Software": f"generated by {COMMAND} (doc/plots.py)"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_subbands(path, found, ends, source):
    corners = [corner for corner in CORNERS if corner in found]
    figure, axes = plt.subplots(1, len(corners), figsize=(2.3 * len(corners) + 0.6, 4.6),
                                sharex=True, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for case_index in range(0, len(found[corner]), 2):
            low, high = found[corner][case_index], found[corner][case_index + 1]
            slot = MODES.index(low["mode"]) * 8 + low["code"]
            axis.plot([low["f_res_ghz"], high["f_res_ghz"]], [slot, slot],
                      color=COLOURS[low["mode"]], linewidth=3, solid_capstyle="butt")
        for end in ends:
            if end["corner"] == corner:
                base = MODES.index(end["mode"]) * 8
                axis.plot([end["f_low_ghz"], end["f_high_ghz"]], [base + 7.6, base - 0.6],
                          "k|", markersize=7)
        axis.axvspan(2.8, 5.0, color="0.92", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(axis="x", linewidth=0.3)
    axes[0][0].set_yticks([8 * index + 3.5 for index in range(len(MODES))], MODES)
    axes[0][0].set_ylabel("bank code 0 to 7 in each mode", fontsize=8)
    axes[0][0].invert_yaxis()
    figure.suptitle("Sub-bands from the tank AC resonance (tuning bench), "
                    "ticks at the oscillating band ends (coverage bench)", fontsize=8)
    figure.tight_layout()
    save(figure, path, source)


def plot_tuning(path, tuning_map, reference, ends, source, corner="tt"):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for mode in MODES:
        for code in range(8):
            curve = [row for row in tuning_map
                     if row["corner"] == corner and row["mode"] == mode and row["code"] == code]
            curve.sort(key=lambda row: row["vtune_v"])
            axis.plot([row["vtune_v"] for row in curve], [row["f_ghz"] for row in curve],
                      color=COLOURS[mode], linewidth=0.9,
                      label=mode if code == 0 else None)
    if reference:
        points = [row for row in reference if row["corner"] == corner]
        axis.plot([row["vtune_v"] for row in points], [row["f_tran_ghz"] for row in points],
                  "ko", markersize=3.5, fillstyle="none", label="reference points")
    # coverage band ends sit at the two tuning ends of codes 7 and 0
    vtune = sorted({row["vtune_v"] for row in tuning_map if row["corner"] == corner})
    points = [end for end in ends if end["corner"] == corner]
    if points and vtune:
        axis.plot([vtune[-1]] * len(points) + [vtune[0]] * len(points),
                  [end["f_low_ghz"] for end in points] + [end["f_high_ghz"] for end in points],
                  "k^", markersize=4, label="band ends, coverage")
    axis.axhspan(2.8, 5.0, color="0.93", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Frequency against vtune at {corner}, every mode and bank code "
                   "(lines: model)", fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, ncol=6, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    figure.tight_layout()
    save(figure, path, source)


def plot_swing(path, tuning_map, reference, ends, limit, source):
    figure, axis = plt.subplots(figsize=(7.6, 4.0))
    if tuning_map:
        for mode in MODES:
            for code in range(8):
                rows = [row for row in tuning_map if row["corner"] == "tt"
                        and row["mode"] == mode and row["code"] == code]
                rows.sort(key=lambda row: row["f_ghz"])
                axis.plot([row["f_ghz"] for row in rows], [row["swing_mvpp"] for row in rows],
                          color=COLOURS[mode], linewidth=0.8,
                          label=f"{mode}, model at tt" if code == 0 else None)
    if reference:
        points = [row for row in reference if row["corner"] == "tt"]
        axis.plot([row["f_tran_ghz"] for row in points], [row["swing_tran_mvpp"] for row in points],
                  "ko", markersize=3.5, fillstyle="none", label="reference points at tt")
    markers = {"tt": "o", "ss_cold": "v", "ss_hot": "s", "ff_hot": "^"}
    for corner in CORNERS:
        for end in ends:
            if end["corner"] != corner:
                continue
            axis.plot([end["f_low_ghz"], end["f_high_ghz"]],
                      [end["swing_low_mvpp"], end["swing_high_mvpp"]], markers[corner],
                      color=COLOURS[end["mode"]], markersize=5)
        if any(end["corner"] == corner for end in ends):
            axis.plot([], [], markers[corner], color="0.4", label=f"band ends at {corner}")
    if not tuning_map:
        for mode in MODES:
            axis.plot([], [], "-", linewidth=5, color=COLOURS[mode], label=mode)
    axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axis.text(axis.get_xlim()[0], limit, f" {limit:g} mVpp limit", fontsize=7, va="bottom")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential tank swing (mVpp)")
    axis.set_title("Swing over the band (markers: transistors, coverage bench)", fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    save(figure, path, source)


def plot_phase_noise(path, noise, specs, source):
    figure, axis = plt.subplots(figsize=(7.2, 3.8))
    markers = {"tt": "o", "ss_cold": "v", "ss_hot": "s", "ff_hot": "^"}
    for corner in CORNERS:
        rows = [row for row in noise if row["corner"] == corner]
        for row in rows:
            axis.plot(row["f0_ghz"], row["pn_1mhz_dbc"], markers[corner],
                      color=COLOURS[row["mode"]], markersize=6)
        axis.plot([], [], markers[corner], color="0.4", label=corner)
    for name, style in (("phase_noise", "--"), ("phase_noise_stretch", ":")):
        limit = specs[name]["max"]
        axis.axhline(limit, color="k", linewidth=0.8, linestyle=style)
        axis.text(axis.get_xlim()[0], limit, f" {limit:g} dBc/Hz"
                  + (" stretch" if specs[name].get("stretch") else ""), fontsize=7, va="bottom")
    for mode in MODES:
        axis.plot([], [], "-", linewidth=5, color=COLOURS[mode], label=mode)
    axis.set_xlabel("mode centre, code 4 and mid-tuning (GHz)")
    axis.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axis.set_title("Phase noise at 1 MHz offset, Leeson estimate from the model", fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    save(figure, path, source)


# ============================================================================
# Main
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and characteristics")
    parser.add_argument("runs", nargs="+", help="sign-off run folders (signoff run or sim --out)")
    parser.add_argument("--doc", default=str(ROOT / "doc"),
                        help="folder holding data/ and img/ (default doc)")
    args = parser.parse_args(argv)

    doc = pathlib.Path(args.doc)
    data, images = doc / "data", doc / "img"
    data.mkdir(parents=True, exist_ok=True)
    images.mkdir(parents=True, exist_ok=True)
    runs = [Run(folder) for folder in args.runs]
    specs = read_limits()

    # model data files
    tuning_map = read_model(data, "tuning_map.csv",
                            ("corner", "mode", "code", "vtune_v", "f_ghz", "swing_mvpp", "kvco_mhz_v"))
    reference = read_model(data, "reference.csv",
                           ("corner", "mode", "code", "vtune_v", "f_model_ghz", "f_tran_ghz",
                            "swing_model_mvpp", "swing_tran_mvpp"))
    noise = read_model(data, "noise.csv",
                       ("corner", "mode", "f0_ghz", "q", "noise_factor", "swing_mvpp",
                        "power_mw", "pn_1mhz_dbc", "fom_t_dbc"))

    # tables
    table = characteristics(runs, specs, (reference, noise, tuning_map), Run.name(data))
    write_characteristics(data / "characteristics.csv", table)
    ends = band_ends(runs)
    if ends:
        write_bands(data / "bands.csv", ends)
    write_modes(data / "modes.csv", runs, ends)

    # plots
    model = Run.name(data)
    coverage = " ".join(sorted({end["run"] for end in ends}))
    found, tuning_runs = resonances(runs)
    if found:
        labels = tuning_runs + [label for label in coverage.split() if label not in tuning_runs]
        plot_subbands(images / "subbands.png", found, ends, " ".join(labels))
    if tuning_map:
        plot_tuning(images / "tuning_tt.png", tuning_map, reference, ends,
                    f"{model}/tuning_map.csv and reference.csv" + (f" and {coverage}" if ends else ""))
    if tuning_map or ends:
        sources = [coverage] if ends else []
        if tuning_map:
            sources.append(f"{model}/tuning_map.csv and reference.csv")
        plot_swing(images / "swing.png", tuning_map, reference, ends, specs["swing"]["min"],
                   " and ".join(sources))
    if noise:
        plot_phase_noise(images / "phase_noise.png", noise, specs, f"{model}/noise.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
