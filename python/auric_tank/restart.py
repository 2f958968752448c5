# ============================================================================
# restart.py  Restart times along the switch path
# ============================================================================
"""Post step of the modewalk bench.

Reads modewalk.txt (time, vd and the three switch sources over vhv) and
prints, for every setting held, its swing, and for every step into one of
the four modes the time from the step until the swing stays at or above 90 %
of that mode's final swing.

A mode that ends its hold below the start-up swing limit, or still moving,
reads FAILED_NS. So does a mode entered from a setting that ended its hold
neither stopped nor settled, because its restart then depends on the hold.
The passing setting gets no restart time: the search never counts there.
"""

import bisect
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from auric_tank import waveform  # noqa: E402

MODES = {"011": "primary", "001": "series", "101": "secondary", "110": "parallel"}
PASSING = {"100": "passing"}

# envelope and hold windows
WINDOW_S      = 0.5e-9
FINAL_S       = 2e-9
SETTLE_GAP_S  = 10e-9
SETTLED_SHARE = 0.02
THRESHOLD     = 0.9

# swing limits
RUNNING_V  = 0.4
STOPPED_V  = 0.05
FAILED_NS  = 1000.0

SOURCE_NAMES = ("set1", "set2", "set3")


class RestartError(ValueError):
    pass


def bits_at(levels, index):
    return "".join("1" if column[index] > 0.5 else "0" for column in levels)


def holds(time, levels):
    """(start, stop, setting) of every setting held, split at each pin's half level."""
    result = []
    start = time[0]
    setting = bits_at(levels, 0)
    for index in range(1, len(time)):
        now = bits_at(levels, index)
        if now == setting:
            continue
        changed = [column for column in levels
                   if (column[index] > 0.5) != (column[index - 1] > 0.5)]
        low, high = changed[0][index - 1], changed[0][index]
        step = time[index - 1] + (time[index] - time[index - 1]) * (0.5 - low) / (high - low)
        result.append((start, step, setting))
        start, setting = step, now
    result.append((start, time[-1], setting))
    return result


class Trace:
    def __init__(self, time, vd):
        self.time = time
        self.vd = vd

    def swing(self, start, stop):
        first = bisect.bisect_left(self.time, start)
        last = bisect.bisect_right(self.time, stop)
        if last - first < 2:
            raise RestartError(f"fewer than two points from {start:g} s to {stop:g} s")
        part = self.vd[first:last]
        return max(part) - min(part)

    def final(self, start, stop):
        """Swing at the end of a hold and whether it has stopped, settled or is moving."""
        if stop - start < SETTLE_GAP_S + FINAL_S:
            raise RestartError(f"hold from {start:g} s to {stop:g} s is shorter than "
                               f"{(SETTLE_GAP_S + FINAL_S) * 1e9:g} ns")
        last = self.swing(stop - FINAL_S, stop)
        earlier = self.swing(stop - SETTLE_GAP_S - FINAL_S, stop - SETTLE_GAP_S)
        if last < STOPPED_V:
            return last, "stopped"
        if abs(last - earlier) <= SETTLED_SHARE * last:
            return last, "settled"
        return last, "moving"

    def restart(self, start, stop, final):
        """Time from start until every later envelope window holds 90 % of final."""
        threshold = THRESHOLD * final
        restart = 0.0
        count = int((stop - start) / WINDOW_S)
        for number in range(count):
            low = start + number * WINDOW_S
            if self.swing(low, low + WINDOW_S) < threshold:
                restart = (number + 1) * WINDOW_S
        return restart


def report(path):
    columns = waveform.read_columns(path)
    for name in ("time", "vd") + SOURCE_NAMES:
        if name not in columns:
            raise RestartError(f"{path}: no column {name}")
    time = columns["time"]
    trace = Trace(time, columns["vd"])
    levels = [columns[name] for name in SOURCE_NAMES]

    lines = []
    before = None
    for number, (start, stop, setting) in enumerate(holds(time, levels)):
        if setting not in MODES and setting not in PASSING:
            raise RestartError(f"{path}: setting {setting} at {start * 1e9:.2f} ns is on no path")
        name = MODES.get(setting) or PASSING[setting]
        final, state = trace.final(start, stop)
        lines.append(f"modewalk: {setting} {name} from {start * 1e9:.2f} ns, "
                     f"{final * 1e3:.1f} mVpp, {state}")
        lines.append(f"swing_mvpp_{setting} = {final * 1e3:.2f}")

        if setting in MODES:
            failed = None
            if state != "settled" or final < RUNNING_V:
                failed = f"{name} mode not running at the end of its hold"
            elif before == "moving":
                failed = "the setting before was still moving at its step"
            if failed:
                lines.append(f"modewalk: {failed}")
                lines.append(f"t_restart_ns = {FAILED_NS:g}")
            elif number > 0:
                restart = trace.restart(start, stop, final)
                lines.append(f"t_restart_ns = {restart * 1e9:.2f}")
        before = state
    return lines


def main(folder=None):
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    for line in report(folder / "modewalk.txt"):
        print(line)


if __name__ == "__main__":
    main(*sys.argv[1:2])
