# ============================================================================
# merge_fingers.py  Parallel MOS fingers of an extracted netlist merged
# ============================================================================
"""Magic writes each drawn finger as its own ng = 1 device. Fingers that share
their four nets, model, w and l are written here as one instance with m = N and
the mean of their diffusion areas and perimeters, so the junctions, the HV
model's per-finger bulk resistance and the mismatch (which the kit scales by
1/sqrt(m w l)) stay those of the drawn fingers. Capacitors, resistors and every
other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line):
    """(name, nets, model, params) of a MOS line, or None for any other."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not MOS.match(fields[5]):
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"MOS line without key=value: {line!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise ValueError(f"MOS line without {key}: {line!r}")
    if "m" in params:
        raise ValueError(f"MOS line already multiplied: {line!r}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The netlist with its parallel fingers written once each."""
    groups = OrderedDict()
    out = []
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"continued lines are not read: {line!r}")
        mos = parse_mos(line)
        if mos is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, params = mos
        areas = {key: value(params[key]) for key in SUMMED}

        # drain and source in a fixed order
        if source < drain:
            drain, source = source, drain
            areas = {SWAPPED[key]: areas[key] for key in SUMMED}

        others = tuple((k, v) for k, v in params.items() if k not in SUMMED)
        key = (model, drain, gate, source, bulk, others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0,
                           "areas": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        groups[key]["count"] += 1
        for area in SUMMED:
            groups[key]["areas"][area] += areas[area]

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, drain, gate, source, bulk, others = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{k}={v}" for k, v in others]
        fields += [f"{k}={group['areas'][k] / count:.9g}" for k in SUMMED]
        fields.append(f"m={count}")
        text.append(" ".join(fields))
    return text


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(parse_mos(line) for line in lines):
        sys.exit(f"{argv[1]}: no MOS device found")
    merged = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    devices = sum(1 for line in lines if parse_mos(line))
    instances = sum(1 for line in merged if parse_mos_merged(line))
    print(f"{argv[2]}: {devices} fingers written as {instances} instances")


def parse_mos_merged(line):
    fields = line.split()
    return len(fields) > 5 and MOS.match(fields[5]) is not None


if __name__ == "__main__":
    main(sys.argv)
