import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import package_constants  # noqa: E402

CLOCK_PERIOD = 20e-9
LEVEL_VOLTS = (10.0, 15.0, 20.0, 25.0, 30.0)
WINDOW_UP = 8
WINDOW_DOWN = (17, 14, 13, 12, 11)
TRIM_STEP = 0.005


class MeasureError(ValueError):
    """The waveforms do not hold what the measurement needs."""


@dataclasses.dataclass
class Frame:
    strobe_s: float
    level: int
    code: int
    held_v: float
    below: bool
    valid: bool


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not names or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {rows.shape[1] if rows.size else 0} columns for {len(names)} names")
    if not np.all(np.diff(rows[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold in one direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    left, right = signal[index], signal[index + 1]
    return time[index] + (threshold - left) / (right - left) * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def level_of(pattern):
    """The level selected by the thermometer sel15..sel30, or an error for a pattern that is no level."""
    patterns = {(0, 0, 0, 0): 0, (1, 0, 0, 0): 1, (1, 1, 0, 0): 2, (1, 1, 1, 0): 3, (1, 1, 1, 1): 4}
    if tuple(pattern) not in patterns:
        raise MeasureError(f"sel15..sel30 = {pattern} is no level")
    return patterns[tuple(pattern)]


def frames(table, vdd, window30=None):
    """One Frame for each strobe of a charge: the fired code, the held transducer voltage at the strobe, and the decision.

    Strobes with run low are the delay line's trim trials and are passed over. The 30 V level charges
    window30 clocks longer than its coarse code says.
    """
    for name in ("time", "tx", "run", "stop", "fs1", "fs0", "strobe", "dec", "valid", "sel15", "sel20", "sel25", "sel30"):
        if name not in table:
            raise MeasureError(f"the waveforms lack {name}")
    if window30 is None:
        window30 = package_constants(error=MeasureError)["WINDOW30_START"]
    time, half = table["time"], vdd / 2
    runs, stops = crossings(time, table["run"], half), crossings(time, table["stop"], half)
    found = []
    for strobe in crossings(time, table["strobe"], half):
        if value_at(time, table["run"], strobe) < half:
            continue
        started, stopped = runs[runs < strobe], stops[stops < strobe]
        if not len(started) or not len(stopped) or stopped[-1] < started[-1] - CLOCK_PERIOD / 2:
            raise MeasureError(f"the strobe at {strobe:.4g} s has no run and stop before it")
        coarse = (stopped[-1] - started[-1]) / CLOCK_PERIOD
        if abs(coarse - round(coarse)) > 0.2:
            raise MeasureError(f"run to stop is {coarse:.2f} clocks at {strobe:.4g} s")
        bits = [value_at(time, table[name], strobe) > half for name in ("fs1", "fs0", "sel15", "sel20", "sel25", "sel30")]
        level = level_of(bits[2:])
        coarse = int(round(coarse)) - (window30 if level == 4 else 0)
        if coarse < 0:
            raise MeasureError(f"a 30 V charge of {coarse + window30} clocks at {strobe:.4g} s is shorter than its window start")
        sample = strobe + 3 * CLOCK_PERIOD - 1e-9
        valid = value_at(time, table["valid"], sample) > half
        dec = value_at(time, table["dec"], sample) > half
        found.append(Frame(strobe, level, 4 * coarse + 2 * bits[0] + bits[1],
                           value_at(time, table["tx"], strobe), valid and not dec, valid))
    return found


def search_result(chosen):
    """The code that a successive approximation over these frames keeps: the last trial judged below, else 0."""
    kept = [frame for frame in chosen if frame.below]
    return kept[-1] if kept else None


def level_errors(found):
    """Held voltage minus the level, at the frame that fired each level's final code."""
    errors = {}
    for level in range(5):
        final = search_result([frame for frame in found if frame.level == level])
        if final is None:
            raise MeasureError(f"level {level} kept no code")
        errors[level] = final.held_v - LEVEL_VOLTS[level]
    return errors


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=abs)


def drift_expected(held_v, level, lower):
    """The flag that a pulse should raise: above level(1+8 steps) for an upper pulse, below level(1-m steps) for a lower one."""
    if lower:
        return held_v < LEVEL_VOLTS[level] * (1 - TRIM_STEP * WINDOW_DOWN[level])
    return held_v > LEVEL_VOLTS[level] * (1 + TRIM_STEP * WINDOW_UP)


def settle_time(time, error, band, start, end):
    """When |error| enters the band for good, searched from start to end; None if it is outside at end."""
    window = (time >= start) & (time <= end)
    if window.sum() < 10:
        raise MeasureError(f"too few points between {start:.4g} and {end:.4g} s")
    t, magnitude = time[window], np.abs(error[window])
    outside = np.flatnonzero(magnitude > band)
    if not len(outside):
        return start
    if outside[-1] < len(t) - 1:
        return float(t[outside[-1] + 1])
    return None


def operating_wake(time, signals, vdd, after_s):
    """The first operating wake after after_s, from the first of delay_en and ref_en to rise to the first
    valid after the strobe.

    signals holds delay_en, ref_en, run, stop, strobe, valid, vth and the selected tap. The wake is counted
    less the charge (run to stop), which belongs to the pulse. The threshold error is vth minus the tap 1 ns
    before the strobe, ahead of the comparator's kick.
    """
    half = vdd / 2

    def rise(name, after):
        edges = crossings(time, signals[name], half)
        edges = edges[edges > after]
        if not len(edges):
            raise MeasureError(f"{name} does not rise after {after:.4g} s")
        return float(edges[0])

    delay_on = rise("delay_en", after_s)
    run = rise("run", delay_on)
    stop = rise("stop", run)
    strobe = rise("strobe", stop)
    valid = rise("valid", strobe)
    reference_on = rise("ref_en", after_s)
    if reference_on >= strobe:
        raise MeasureError(f"ref_en rises at {reference_on:.4g} s, after the strobe at {strobe:.4g} s")
    return {"wake_s": valid - min(delay_on, reference_on) - (stop - run), "charge_s": stop - run, "lead_s": strobe - reference_on,
            "decide_s": valid - strobe, "reference_on_s": reference_on, "strobe_s": strobe,
            "threshold_error_v": value_at(time, signals["vth"] - signals["tap"], strobe - 1e-9)}
