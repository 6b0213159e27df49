import argparse
import sys

import numpy as np

import measure

# Where the solver's time points go in a whole-circuit run: 40 ns after stop rises, 30 ns after the
# strobe rises, the first 400 ns after dump rises (the drain), the rest of dump (the idle state), and
# everything else. A point counts in the first phase whose window holds it, in that order, so the
# settle frame's delay-trim trials, which run while dump is high, count as stop and strobe bursts.
PHASES = (("after_stop", "stop", 40e-9), ("after_strobe", "strobe", 30e-9), ("after_dump", "dump", 400e-9),
          ("rest_of_dump", "dump", None))
OTHER = "other"
STEP_NODES = ("v(dump)", "v(xip.stop)", "v(xip.strobe)")
COLUMNS = ("time", "dump", "stop", "strobe")


def windows(time, signal, threshold, length):
    """Start and end of each window: length after every rising edge, or the whole high time without a length."""
    rises = measure.crossings(time, signal, threshold)
    if length is not None:
        return [(rise, rise + length) for rise in rises]
    falls = measure.crossings(time, signal, threshold, rising=False)
    if signal[0] > threshold:
        rises = np.concatenate(([time[0]], rises))
    ends = [next((fall for fall in falls if fall > rise), time[-1]) for rise in rises]
    return list(zip(rises, ends))


def count(table, vdd):
    """Time points in each phase and in all, from a table of the accepted points with dump, stop and strobe."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise measure.MeasureError(f"the step table lacks {', '.join(missing)}")
    time = np.asarray(table["time"], float)
    free = np.ones(len(time), bool)
    counts = {}
    for name, signal, length in PHASES:
        inside = np.zeros(len(time), bool)
        for start, end in windows(time, np.asarray(table[signal], float), vdd / 2, length):
            inside |= (time >= start) & (time < end)
        if signal == "dump" and not inside.any():
            raise measure.MeasureError("dump never rises in the run")
        counts[name] = int(np.count_nonzero(inside & free))
        free &= ~inside
    counts[OTHER] = int(np.count_nonzero(free))
    counts["all"] = len(time)
    return counts


def read(path, until=None):
    """The step table that a bench wrote with wrdata of STEP_NODES before any linearize, up to until (s).

    Two steps closer than wrdata's printed digits repeat a time, so time need only not decrease."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if len(names) != len(COLUMNS) or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise measure.MeasureError(f"{path} has {len(names)} names and {rows.shape[1] if rows.size else 0} columns, "
                                   f"{len(COLUMNS)} expected")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise measure.MeasureError(f"{path}: time goes back")
    table = {name: rows[:, index] for index, name in enumerate(COLUMNS)}
    if until is None:
        return table
    if until > table["time"][-1]:
        raise measure.MeasureError(f"{path} ends at {table['time'][-1]:.4g} s, before {until:.4g} s")
    kept = table["time"] <= until
    return {name: values[kept] for name, values in table.items()}


def report(counts):
    lines = [f"points_{name} = {counts[name]}" for name in (*(phase[0] for phase in PHASES), OTHER)]
    return lines + [f"points_all = {counts['all']}"]


def main():
    parser = argparse.ArgumentParser(description="Accepted time points of a whole-circuit run in each phase of the frame")
    parser.add_argument("steps", help="wrdata file of time, dump, stop and strobe at every accepted point")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--until", type=float, help="count only the points up to this time (s), to compare a run that stopped")
    arguments = parser.parse_args()
    try:
        print("\n".join(report(count(read(arguments.steps, arguments.until), arguments.vdd))))
    except measure.MeasureError as error:
        sys.exit(f"step_phases: {error}")


if __name__ == "__main__":
    main()
