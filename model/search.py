import dataclasses
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "ampcal_pkg.sv"
LEVELS = 5
TOP_LEVEL = LEVELS - 1
CODE_BITS = 8
FINE_BITS = 2
TAP_BASE = 20  # pin trim 0 selects tap 20
WINDOW_UP = 8
WINDOW_DOWN = (17, 14, 13, 12, 11)


class ParameterError(ValueError):
    """A model parameter is missing, garbled or out of its range."""


def package_constants(path=PACKAGE, error=ParameterError):
    """The integer localparams of the logic's package, which the model and the benches count frames and clocks by.

    The benches pass their own error type.
    """
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"can't read {path}: {reason}") from None
    found = {name: int(value) for name, value in re.findall(r"(?m)^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    missing = [name for name in ("FRAME_CLOCKS", "SETTLE_FRAMES", "SEARCH_FRAMES", "WINDOW30_START", "DELAY_WAIT_CLOCKS") if name not in found]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    if found["SEARCH_FRAMES"] != LEVELS * CODE_BITS:
        raise error(f"{found['SEARCH_FRAMES']} search frames for {LEVELS} levels of {CODE_BITS} trials")
    return found


CONSTANTS = package_constants()


def charge_clocks(level, code):
    """Clocks from run to stop: the coarse code, and the 30 V window's start on top."""
    return (code >> FINE_BITS) + (CONSTANTS["WINDOW30_START"] if level == TOP_LEVEL else 0)


def fine_tap(code):
    return code & (1 << FINE_BITS) - 1


@dataclasses.dataclass
class Trial:
    level: int
    code: int
    fired: bool   # False when the coarse bound decided it without a pulse
    below: bool


@dataclasses.dataclass
class Calibration:
    codes: list        # final code of each level, 10 V first
    trials: list       # every search frame in order, 30 V first
    range_err: bool

    @property
    def frames(self):
        return CONSTANTS["SETTLE_FRAMES"] + len(self.trials)


def search_level(level, judge, bound_clocks=None, first_frame=0):
    """Successive approximation of one level's code, top bit first.

    judge(frame, level, code) fires a pulse in search frame `frame` and returns (dec, valid) of the
    comparator three clocks after the strobe. A bit is kept when the decision is valid and below. A
    trial whose charge is longer than the level above's is decided as above without a pulse.
    """
    kept, trials = 0, []
    for frame, bit in enumerate(reversed(range(CODE_BITS)), first_frame):
        trial = kept | 1 << bit
        if bound_clocks is not None and charge_clocks(level, trial) > bound_clocks:
            trials.append(Trial(level, trial, False, False))
            continue
        dec, valid = judge(frame, level, trial)
        below = bool(valid) and not dec
        trials.append(Trial(level, trial, True, below))
        if below:
            kept = trial
    return kept, trials


def calibrate(judge):
    """The power-up search of every level, 30 V down, each bounded by the charge of the level above."""
    codes = [0] * LEVELS
    trials = []
    bound = None
    for level in reversed(range(LEVELS)):
        codes[level], found = search_level(level, judge, bound, len(trials))
        trials += found
        bound = charge_clocks(level, codes[level])
    range_err = any(code in (0, (1 << CODE_BITS) - 1) for code in codes)
    return Calibration(codes, trials, range_err)


def operating_tap(trim, level, lower):
    """The threshold tap of an operating pulse: +8 trim steps, or -m(level) for a lower-window pulse."""
    return trim + TAP_BASE - (WINDOW_DOWN[level] if lower else -WINDOW_UP)
