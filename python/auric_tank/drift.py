# ============================================================================
# drift.py  Temperature drift of each mode from the model's map
# ============================================================================
"""Frequency drift with temperature of every mode, from the tuning map.

    python3 python/auric_tank/drift.py [--margin MHZ]

The two corners compared share process and supply and differ only in
temperature, which is checked against the limits file. The drift of each
point is the change of its frequency between them over the change of
temperature, at the same mode, code and vtune. With a margin, the
temperature change that it covers at the steepest point of each mode is
printed too.
"""

import argparse
import csv
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
MAP = ROOT / "doc" / "data" / "tuning_map.csv"
LIMITS = ROOT / "signoff" / "auric_tank.limits.toml"
MODES = ("series", "primary", "secondary", "parallel")
COLD, HOT = "ss_cold", "ss_hot"
CENTRE_CODE = 4


class DriftError(ValueError):
    pass


def corner_temperatures(limits_path=LIMITS, cold=COLD, hot=HOT):
    """Temperatures of the two corners, which must differ in nothing else."""
    with open(limits_path, "rb") as file:
        corners = {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}
    for name in (cold, hot):
        if name not in corners:
            raise DriftError(f"{limits_path} has no corner {name}")
    same = {key: value for key, value in corners[cold].items() if key not in ("name", "temp")}
    other = {key: value for key, value in corners[hot].items() if key not in ("name", "temp")}
    if same != other:
        raise DriftError(f"{cold} and {hot} differ in more than temperature")
    if corners[hot]["temp"] <= corners[cold]["temp"]:
        raise DriftError(f"{hot} is not hotter than {cold}")
    return corners[cold]["temp"], corners[hot]["temp"]


def read_map(path=MAP):
    """Frequency in MHz by (corner, mode, code, vtune text)."""
    lines = [line for line in pathlib.Path(path).read_text(encoding="ascii").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise DriftError(f"{path} holds no data")
    points = {}
    for row in csv.DictReader(lines):
        try:
            key = (row["corner"], row["mode"], int(row["code"]), f"{float(row['vtune_v']):.4f}")
            points[key] = float(row["f_ghz"]) * 1e3
        except (KeyError, TypeError, ValueError):
            raise DriftError(f"{path}: unreadable row {row}") from None
    return points


def drifts(points, temperatures, cold=COLD, hot=HOT):
    """Drift in MHz/K of every point of each mode, by mode as {(code, vtune): drift}."""
    span = temperatures[1] - temperatures[0]
    table = {mode: {} for mode in MODES}
    for (corner, mode, code, vtune), f_cold in points.items():
        if corner != cold:
            continue
        if mode not in table:
            raise DriftError(f"unknown mode {mode}")
        if (hot, mode, code, vtune) not in points:
            raise DriftError(f"{hot} has no point at {mode} code {code} vtune {vtune}")
        table[mode][code, vtune] = (points[hot, mode, code, vtune] - f_cold) / span
    for mode, values in table.items():
        if not values:
            raise DriftError(f"no {cold} points in the {mode} mode")
    return table


def summary(values):
    """Centre drift (code 4, middle vtune) and the steepest drift of one mode."""
    centre_vtunes = sorted({vtune for code, vtune in values if code == CENTRE_CODE}, key=float)
    if not centre_vtunes:
        raise DriftError(f"no code {CENTRE_CODE} points")
    centre = values[CENTRE_CODE, centre_vtunes[len(centre_vtunes) // 2]]
    steepest = max(values.values(), key=abs)
    if steepest == 0:
        raise DriftError("no drift at any point")
    return centre, steepest


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--margin", type=float, help="least margin in MHz")
    parser.add_argument("--map", default=MAP)
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args()

    temperatures = corner_temperatures(arguments.limits)
    table = drifts(read_map(arguments.map), temperatures)
    print(f"drift between {COLD} ({temperatures[0]:g} C) and {HOT} ({temperatures[1]:g} C), MHz/K")
    for mode in MODES:
        centre, steepest = summary(table[mode])
        line = f"{mode:<10} centre {centre:7.3f}  steepest {steepest:7.3f}"
        if arguments.margin is not None:
            line += f"  margin covers {arguments.margin / abs(steepest):5.1f} K"
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (DriftError, OSError) as error:
        raise SystemExit(f"drift: {error}")
