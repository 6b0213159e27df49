import dataclasses
import json
import math
import os
import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

from model import plant, search

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ampcal.limits.toml"
CLOCK_PS = 20_000
FIRST_RELEASE_PS = 110_000  # a falling edge, so edge 0 of every segment comes half a clock later
CONSTANTS = search.CONSTANTS
FRAME_CLOCKS = CONSTANTS["FRAME_CLOCKS"]
SETTLE_EDGES = FRAME_CLOCKS * CONSTANTS["SETTLE_FRAMES"]
CAL_EDGES = FRAME_CLOCKS * (CONSTANTS["SETTLE_FRAMES"] + CONSTANTS["SEARCH_FRAMES"])
LEVEL_FRAMES = search.CODE_BITS
LINE_TRIM_BITS = CONSTANTS["TRIM_TRIALS"]
DELAY_TRIM_RESET = 8
REQUEST_TO_FRAME = 3    # from the first edge that sees tx_req to clock 0 of the operating frame
STROBE_AFTER_STOP = plant.STROBE_AFTER_STOP
END_AFTER_STOP = plant.DUMP_AFTER_STOP
LONGEST_OPERATING = REQUEST_TO_FRAME + plant.RUN_CLOCK[True] + search.charge_clocks(search.TOP_LEVEL, 255) + END_AFTER_STOP
THERMOMETER = {(0, 0, 0, 0): 0, (0, 0, 0, 1): 1, (0, 0, 1, 1): 2, (0, 1, 1, 1): 3, (1, 1, 1, 1): 4}
RESET_VALUES = {"run": 0, "stop": 0, "strobe": 0, "dump": 1, "att_rst": 1, "busy": 0, "cal_done": 0, "range_err": 0,
                "drift_hi": 0, "drift_lo": 0, "ref_en": 0, "delay_en": 0, "delay_trim": DELAY_TRIM_RESET}
WATCHED = ("run", "stop", "strobe", "dump", "att_rst", "busy", "cal_done", "range_err", "drift_hi", "drift_lo",
           "delay_trim")
CASE_KEYS = {"corner", "trim", "line_trim", "invalid_frames", "conditions", "parameters", "requests", "resets",
             "changes", "end_us"}


class CaseError(ValueError):
    """A case file is missing, garbled or asks for something the bench can't judge."""


# CASE FILE
@dataclasses.dataclass
class Request:
    at_ps: int
    level: int
    width_ps: int
    valid: bool


@dataclasses.dataclass
class Reset:
    at_ps: int
    release_ps: int


@dataclasses.dataclass
class Change:
    at_ps: int
    conditions: dict


@dataclasses.dataclass
class Case:
    name: str
    corner: str
    trim: int
    line_trim: int
    invalid_frames: set
    parameters: dict
    conditions: dict
    requests: list
    resets: list
    changes: list
    end_ps: int

    @property
    def expected_delay_trim(self):
        return max(0, min(self.line_trim - 1, (1 << LINE_TRIM_BITS) - 1))


def _microseconds(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 <= value < 10_000:
        raise CaseError(f"{where}: {key} is {value!r}")
    return round(value * 1e6)


def _tables(value, what):
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise CaseError(f"{what} is not a list of tables")
    return value


def _integer(value, low, high, what):
    if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
        raise CaseError(f"{what} is {value!r}, not an integer from {low} to {high}")
    return value


def corners(path=LIMITS):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"can't read the corners of {path}: {error}") from None
    return {corner["name"]: corner for corner in table.get("corner", [])}


def load_case(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"can't read {path}: {error}") from None
    try:
        return _case(path, raw)
    except (TypeError, AttributeError) as error:
        raise CaseError(f"{path.name}: a value of the wrong type ({error})") from None


def _case(path, raw):
    unknown = sorted(set(raw) - CASE_KEYS)
    if unknown:
        raise CaseError(f"{path.name}: unknown keys {', '.join(unknown)}")

    known_corners = corners()
    corner = raw.get("corner")
    if corner not in known_corners:
        raise CaseError(f"{path.name}: corner {corner!r} is none of {', '.join(known_corners)}")

    # The corner sets the bench pulser's temperature and supply; the case may override any design parameter.
    parameters = {**plant.design_parameters(), "temp": float(known_corners[corner]["temp"]),
                  "vdd": float(known_corners[corner]["vdd"])}
    if not isinstance(raw.get("parameters", {}), dict) or not isinstance(raw.get("conditions", {}), dict):
        raise CaseError(f"{path.name}: parameters and conditions must be tables")
    for key, value in raw.get("parameters", {}).items():
        if key not in parameters:
            raise CaseError(f"{path.name}: {key} is no design parameter")
        parameters[key] = value
    conditions = dict(raw.get("conditions", {}))
    for key in conditions:
        if key not in plant.NOMINAL:
            raise CaseError(f"{path.name}: {key} is no plant condition")

    requests = []
    for index, entry in enumerate(_tables(raw.get("requests", []), f"{path.name} requests")):
        where = f"{path.name} request {index}"
        at_ps = _microseconds(entry, "at_us", where)
        # Keep tx_req off the rising edges, which come at odd multiples of 10 ns after a release.
        if abs((at_ps - CLOCK_PS // 2) % CLOCK_PS - CLOCK_PS // 2) > CLOCK_PS // 2 - 500:
            raise CaseError(f"{where}: tx_req rises within 0.5 ns of a clock edge")
        width_ps = round(entry.get("width_ns", 40) * 1000)
        if width_ps < 2 * CLOCK_PS:
            raise CaseError(f"{where}: a request lasts at least two clocks")
        requests.append(Request(at_ps, _integer(entry.get("level"), 0, 7, f"{where} level"), width_ps,
                                bool(entry.get("valid", True))))

    times = sorted(request.at_ps for request in requests)
    if any(later - earlier < (LONGEST_OPERATING + 4) * CLOCK_PS for earlier, later in zip(times, times[1:])):
        raise CaseError(f"{path.name}: requests closer than one operating frame")

    resets = []
    for index, entry in enumerate(_tables(raw.get("resets", []), f"{path.name} resets")):
        at_ps = _microseconds(entry, "at_us", f"{path.name} reset {index}")
        width_ps = round(entry.get("width_ns", 100) * 1000)
        if width_ps <= 0:
            raise CaseError(f"{path.name} reset {index}: width {width_ps} ps")
        # The bench looks at falling edges, so an assertion there would race with the look.
        if abs((at_ps % CLOCK_PS) - CLOCK_PS // 2) > CLOCK_PS // 2 - 500:
            raise CaseError(f"{path.name} reset {index}: rst_n falls within 0.5 ns of a falling edge")
        # Releases fall on falling edges, which keeps every segment's edge count exact.
        resets.append(Reset(at_ps, math.ceil((at_ps + width_ps) / CLOCK_PS) * CLOCK_PS))

    changes = []
    for index, entry in enumerate(_tables(raw.get("changes", []), f"{path.name} changes")):
        at_ps = _microseconds(entry, "at_us", f"{path.name} change {index}")
        moved = {key: value for key, value in entry.items() if key != "at_us"}
        if not moved or any(key not in plant.NOMINAL for key in moved):
            raise CaseError(f"{path.name} change {index}: {sorted(moved)} are not plant conditions")
        changes.append(Change(at_ps, moved))

    events = [request.at_ps + request.width_ps for request in requests] + [reset.release_ps for reset in resets]
    events += [change.at_ps for change in changes]
    last_release = max([0] + [reset.release_ps for reset in resets])
    end_ps = max([last_release + (CAL_EDGES + 1) * CLOCK_PS] + [time + (LONGEST_OPERATING + 10) * CLOCK_PS for time in events])
    if "end_us" in raw:
        end_ps = max(end_ps, _microseconds(raw, "end_us", path.name))

    # Plants are swapped between pulses only, and never during a search.
    for change in changes:
        if change.at_ps < last_release + (CAL_EDGES + 1) * CLOCK_PS:
            raise CaseError(f"{path.name}: a condition change at {change.at_ps / 1e6} us falls in a search")
        if any(0 <= change.at_ps - request.at_ps <= (LONGEST_OPERATING + 1) * CLOCK_PS for request in requests):
            raise CaseError(f"{path.name}: a condition change at {change.at_ps / 1e6} us falls in an operating frame")

    case = Case(path.stem, corner, _integer(raw.get("trim"), 0, 63, "trim"),
                _integer(raw.get("line_trim"), 0, 1 << LINE_TRIM_BITS, "line_trim"),
                {_integer(frame, 0, CONSTANTS["SEARCH_FRAMES"] - 1, "an invalid frame")
                 for frame in raw.get("invalid_frames", [])},
                parameters, conditions, sorted(requests, key=lambda request: request.at_ps),
                sorted(resets, key=lambda reset: reset.at_ps), sorted(changes, key=lambda change: change.at_ps), end_ps)
    try:
        plant.Plant(case.parameters, case.conditions)
    except search.ParameterError as error:
        raise CaseError(f"{path.name}: {error}") from None
    return case


# RECORDS OF ONE SIMULATION
@dataclasses.dataclass
class Pulse:
    run_edge: int
    stop_edge: int
    strobe_edge: int
    level: int
    code: int
    fine: int
    tap: int
    delay_trim: int
    operating: bool
    answer: tuple = (False, False)
    matched: bool = False


@dataclasses.dataclass
class Segment:
    """Everything between one reset release and the next reset, edges counted from the first after release."""
    release_ps: int
    history: list = dataclasses.field(default_factory=list)      # watched outputs after each edge
    pulses: list = dataclasses.field(default_factory=list)
    trim_trials: list = dataclasses.field(default_factory=list)  # (strobe edge, delay_trim)
    cut_by_reset: bool = False

    def seen(self, edge, name):
        return self.history[edge][name] if 0 <= edge < len(self.history) else None


class Ledger:
    """Checks and failures of one case."""

    def __init__(self):
        self.checks = 0
        self.failures = []
        self.notes = []

    def check(self, ok, message):
        self.checks += 1
        if not ok:
            self.failures.append(message)


def read(handle):
    value = handle.value
    return int(value) if value.is_resolvable else -1


def segment_of(case, time_ps):
    """Index of the segment that holds a time, and that segment's release; None while reset is asserted."""
    index, release = 0, 0
    for reset in case.resets:
        if time_ps < reset.at_ps:
            break
        if time_ps < reset.release_ps:
            return None, None
        index, release = index + 1, reset.release_ps
    return index, release


def first_edge_after(release_ps, time_ps):
    return math.ceil((time_ps - release_ps - CLOCK_PS // 2) / CLOCK_PS)


def frame_start_s(edge):
    return edge * plant.CLOCK_S


# STIMULUS AND RESPONSES
async def drive(dut, case):
    """Reset, requests and releases at the case's times, counted from the first release."""
    events = [(0, "release", None)]
    for reset in case.resets:
        events += [(reset.at_ps, "reset", None), (reset.release_ps, "release", None)]
    for request in case.requests:
        events += [(request.at_ps, "request", request), (request.at_ps + request.width_ps, "request_end", request)]
    now = 0
    for time_ps, kind, request in sorted(events, key=lambda event: event[0]):
        if time_ps > now:
            await Timer(time_ps - now, unit="ps")
            now = time_ps
        if kind == "release":
            dut.rst_n.value = 1
        elif kind == "reset":
            dut.rst_n.value = 0
        elif kind == "request":
            dut.level.value = request.level
            dut.tx_req.value = 1
        else:
            dut.tx_req.value = 0
            dut.level.value = (request.level + 3) % 8  # moved away, so only the captured level can fire


class Bench:
    """Watches the outputs at every falling edge and answers each strobe from the plant."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.segments = []
        self.reset_misses = []   # one entry per reset period: the first wrong output, or None
        self.plant_errors = []
        self.plant = None
        self.conditions = dict(case.conditions)
        self.changes = list(case.changes)
        self.handles = {name: getattr(dut, name) for name in (*WATCHED, *RESET_VALUES, "sel30", "sel25", "sel20",
                                                               "sel15", "fine_sel", "trim_sel")}

    def new_plant(self):
        self.plant = plant.Plant(self.case.parameters, self.conditions)

    def answer(self, segment, pulse, time_ps):
        while self.changes and self.changes[0].at_ps <= time_ps:
            self.conditions.update(self.changes.pop(0).conditions)
            self.new_plant()
        invalid = False
        if pulse.operating:
            request = self.request_of(segment, pulse.run_edge)
            invalid = request is not None and not request.valid
        else:
            invalid = pulse.run_edge // FRAME_CLOCKS - CONSTANTS["SETTLE_FRAMES"] in self.case.invalid_frames
        try:
            if pulse.level is None or pulse.code is None:
                raise search.ParameterError(f"level select {pulse.level}, coarse code undecodable")
            start = pulse.run_edge - plant.RUN_CLOCK[pulse.operating]
            dec, valid = self.plant.fire(frame_start_s(start), pulse.level, pulse.code, pulse.tap, pulse.operating)
        except (search.ParameterError, ValueError) as error:
            self.plant_errors.append(f"pulse at edge {pulse.run_edge}: the plant can't answer ({error})")
            dec, valid = False, False
        # An invalid answer carries "below" on dec, so only valid can drop the bit.
        return (False, False) if invalid else (dec, valid)

    def request_of(self, segment, run_edge):
        index = self.segments.index(segment)
        for request in self.case.requests:
            where, release = segment_of(self.case, request.at_ps)
            if where == index and first_edge_after(release, request.at_ps) + REQUEST_TO_FRAME + plant.RUN_CLOCK[True] == run_edge:
                return request
        return None

    async def watch(self):
        dut = self.dut
        segment = None
        previous = dict.fromkeys(WATCHED, 0)
        run_edge = stop_edge = -1
        while True:
            await FallingEdge(dut.clk)
            time_ps = round(get_sim_time("ps")) - FIRST_RELEASE_PS
            index, release = segment_of(self.case, time_ps) if time_ps >= 0 else (None, None)

            # RESET PERIOD
            if index is None:
                if segment is not None:
                    segment.cut_by_reset = True
                    segment = None
                    self.reset_misses.append(None)
                if not self.reset_misses:
                    self.reset_misses.append(None)
                if self.reset_misses[-1] is None:
                    for name, wanted in RESET_VALUES.items():
                        seen = read(self.handles[name])
                        if seen != wanted:
                            self.reset_misses[-1] = f"{name} is {seen} in reset, {wanted} expected"
                            break
                dut.dec.value = 0
                dut.valid.value = 0
                dut.late.value = 0
                previous = dict.fromkeys(WATCHED, 0)
                continue

            if segment is None or index >= len(self.segments):
                segment = Segment(release)
                self.segments.append(segment)
                self.new_plant()
                run_edge = stop_edge = -1
            edge = (time_ps - release) // CLOCK_PS - 1
            if edge < 0:
                continue
            now = {name: read(self.handles[name]) for name in WATCHED}
            segment.history.append(now)

            if now["run"] == 1 and previous["run"] != 1:
                run_edge = edge
            if now["stop"] == 1 and previous["stop"] != 1:
                stop_edge = edge

            # STROBE
            if now["strobe"] == 1 and previous["strobe"] != 1:
                if now["run"] == 1:
                    pulse = self.decode(edge, run_edge, stop_edge, now["delay_trim"])
                    pulse.answer = self.answer(segment, pulse, time_ps)
                    segment.pulses.append(pulse)
                    dut.dec.value = int(pulse.answer[0])
                    dut.valid.value = int(pulse.answer[1])
                    run_edge = stop_edge = -1
                else:
                    segment.trim_trials.append((edge, now["delay_trim"]))
                    dut.late.value = int(0 <= now["delay_trim"] < self.case.line_trim)
            if now["strobe"] != 1 and previous["strobe"] == 1:
                dut.dec.value = 0
                dut.valid.value = 0
            previous = now

    def decode(self, edge, run_edge, stop_edge, delay_trim):
        handles = self.handles
        level = THERMOMETER.get(tuple(read(handles[name]) for name in ("sel30", "sel25", "sel20", "sel15")))
        fine = read(handles["fine_sel"])
        code = None
        if run_edge >= 0 and stop_edge >= 0 and level is not None and fine >= 0:
            coarse = stop_edge - run_edge - (CONSTANTS["WINDOW30_START"] if level == search.TOP_LEVEL else 0)
            if 0 <= coarse < 1 << (search.CODE_BITS - search.FINE_BITS):
                code = coarse << search.FINE_BITS | fine
        return Pulse(run_edge, stop_edge, edge, level, code, fine, read(handles["trim_sel"]), delay_trim,
                     run_edge >= CAL_EDGES)


# REFERENCE AND CHECKS
def reference_search(case):
    """The model's own search on a plant identical to the bench's, answering at the same frame starts."""
    reference = plant.Plant(case.parameters, case.conditions)
    tap = case.trim + search.TAP_BASE

    def judge(frame, level, code):
        answer = reference.fire(frame_start_s(SETTLE_EDGES + frame * FRAME_CLOCKS), level, code, tap)
        return (False, False) if frame in case.invalid_frames else answer

    return search.calibrate(judge), reference


def expected_trim_trials(line_trim):
    kept, trials = 0, []
    for bit in reversed(range(LINE_TRIM_BITS)):
        trial = kept | 1 << bit
        trials.append((CONSTANTS["TRIM_FIRST_STOP"] + 1 + CONSTANTS["TRIM_SPACING"] * len(trials), trial))
        if trial < line_trim:
            kept = trial
    return trials


def check_settle(ledger, case, segment, label):
    last = len(segment.history) - 1
    if last < SETTLE_EDGES - 1:
        return
    frame = segment.history[:SETTLE_EDGES]
    wanted = expected_trim_trials(case.line_trim)
    ledger.check(segment.trim_trials == wanted, f"{label} trim trials (strobe edge, delay_trim) {segment.trim_trials}, "
                                                f"expected {wanted} in the settle frame alone")
    ledger.check(all(now["run"] == 0 and now["dump"] == 1 and now["att_rst"] == 1 for now in frame),
                 f"{label} settle frame: run, dump or att_rst moved")
    ledger.check(segment.history[SETTLE_EDGES - 1]["delay_trim"] == case.expected_delay_trim,
                 f"{label} settle frame: delay_trim {segment.history[SETTLE_EDGES - 1]['delay_trim']}, "
                 f"expected {case.expected_delay_trim}")


def check_search(ledger, case, segment, found, label):
    """Every complete search frame against the model's trial, the range flag at each level's end, and the frame count."""
    last = len(segment.history) - 1
    tap = case.trim + search.TAP_BASE
    for frame, trial in enumerate(found.trials):
        first = SETTLE_EDGES + frame * FRAME_CLOCKS
        if last < first + FRAME_CLOCKS - 1:
            break
        fired = [pulse for pulse in segment.pulses if first <= pulse.run_edge < first + FRAME_CLOCKS]
        for pulse in fired:
            pulse.matched = True
        where = f"{label} search frame {frame} (level {trial.level}, trial {trial.code})"
        if not trial.fired:
            ledger.check(not fired, f"{where}: {len(fired)} pulses where the coarse bound skips the trial")
            continue
        if len(fired) != 1:
            ledger.check(False, f"{where}: {len(fired)} pulses, one expected")
            continue
        pulse = fired[0]
        misses = []
        if pulse.run_edge != first + plant.RUN_CLOCK[False]:
            misses.append(f"run at clock {pulse.run_edge - first}")
        if pulse.level != trial.level:
            misses.append(f"level select {pulse.level}")
        if pulse.code != trial.code:
            misses.append(f"code {pulse.code}")
        if pulse.tap != tap:
            misses.append(f"tap {pulse.tap}, expected {tap}")
        if pulse.delay_trim != case.expected_delay_trim:
            misses.append(f"delay_trim {pulse.delay_trim}")
        if pulse.strobe_edge - pulse.stop_edge != STROBE_AFTER_STOP:
            misses.append(f"strobe {pulse.strobe_edge - pulse.stop_edge} clocks after stop")
        ledger.check(not misses, f"{where}: {', '.join(misses)}")

    for searched in range(search.LEVELS):
        end = SETTLE_EDGES + (searched + 1) * LEVEL_FRAMES * FRAME_CLOCKS - 1
        if last < end:
            break
        done = range(search.TOP_LEVEL, search.TOP_LEVEL - searched - 1, -1)
        wanted = int(any(found.codes[level] in (0, 255) for level in done))
        ledger.check(segment.seen(end, "range_err") == wanted,
                     f"{label} range_err {segment.seen(end, 'range_err')} after level {done[-1]}, expected {wanted}")

    if last >= CAL_EDGES - 1:
        done_at = next((edge for edge, now in enumerate(segment.history) if now["cal_done"] == 1), None)
        ledger.check(done_at == CAL_EDGES - 1,
                     f"{label} cal_done after edge {done_at}, expected after edge {CAL_EDGES - 1} (settle and search frames)")
        busy = [now["busy"] for now in segment.history[:CAL_EDGES]]
        ledger.check(busy == [1] * (CAL_EDGES - 1) + [0],
                     f"{label} busy during calibration: low at {busy.count(0)} edges, high at the last: {busy[-1] == 1}")
    elif segment.cut_by_reset:
        ledger.check(all(now["cal_done"] == 0 and now["busy"] == 1 for now in segment.history),
                     f"{label} cal_done or busy moved in the search cut by reset")
    else:
        ledger.check(False, f"{label} the simulation ended before the calibration")


def check_requests(ledger, case, segment, index, found, reference, label):
    """Each request of the segment: ignored while busy, nothing for a level above 4, else one pulse and its flags."""
    last = len(segment.history) - 1
    conditions = dict(case.conditions)
    changes = list(case.changes)
    lower_next = [False] * search.LEVELS
    flags = {"drift_hi": 0, "drift_lo": 0}
    range_err = int(found.range_err)
    for request in case.requests:
        where_index, release = segment_of(case, request.at_ps)
        if where_index != index:
            continue
        edge = first_edge_after(release, request.at_ps)
        where = f"{label} request of level {request.level} at {request.at_ps / 1e6:.3f} us"
        window = range(edge, edge + LONGEST_OPERATING + 1)
        fired = [pulse for pulse in segment.pulses if pulse.run_edge in window and not pulse.matched]

        # IGNORED WHILE CALIBRATING
        if edge + 2 < CAL_EDGES:
            if last < edge:
                continue
            ledger.check(segment.seen(edge, "busy") == 1, f"{where}: busy {segment.seen(edge, 'busy')} during the search")
            continue
        if last < edge + LONGEST_OPERATING:
            if not segment.cut_by_reset:
                ledger.check(False, f"{where}: the simulation ended before its frame")
            continue

        # LEVEL ABOVE 4
        if request.level > search.TOP_LEVEL:
            range_err = 1
            ledger.check(not fired, f"{where}: {len(fired)} pulses for a level that does not exist")
            ledger.check(all(segment.seen(step, "busy") == 0 for step in window),
                         f"{where}: busy rose for a level that does not exist")
            ledger.check(segment.seen(edge + 2, "range_err") == 1, f"{where}: range_err {segment.seen(edge + 2, 'range_err')}")
            continue

        # ONE OPERATING PULSE
        while changes and changes[0].at_ps <= request.at_ps:
            conditions.update(changes.pop(0).conditions)
            reference = plant.Plant(case.parameters, conditions)
        level, lower = request.level, lower_next[request.level]
        lower_next[level] = not lower
        code = found.codes[level]
        tap = search.operating_tap(case.trim, level, lower)
        start = edge + REQUEST_TO_FRAME
        dec, valid = reference.fire(frame_start_s(start), level, code, tap, True)
        below = bool(request.valid and valid and not dec)
        flags["drift_lo" if lower else "drift_hi"] = int(below if lower else not below)
        window_name = "-m" if lower else "+8"
        ledger.notes.append(f"{where}: {window_name} window, tap {tap}, code {code}, model "
                            f"{'below' if below else 'above'}{'' if request.valid else ' (not valid)'}, "
                            f"drift_hi {flags['drift_hi']}, drift_lo {flags['drift_lo']}")

        ledger.check(len(fired) == 1, f"{where}: {len(fired)} pulses, one expected")
        if len(fired) != 1:
            continue
        pulse = fired[0]
        pulse.matched = True
        ledger.check(pulse.run_edge == start + plant.RUN_CLOCK[True] and pulse.level == level
                     and pulse.strobe_edge - pulse.stop_edge == STROBE_AFTER_STOP,
                     f"{where}: run at edge {pulse.run_edge} (expected {start + plant.RUN_CLOCK[True]}), level select "
                     f"{pulse.level}, strobe {pulse.strobe_edge - pulse.stop_edge} clocks after stop")
        ledger.check(pulse.code == code, f"{where}: fired code {pulse.code}, the model's search found {code}")
        ledger.check(pulse.tap == tap, f"{where} ({window_name}): trim_sel {pulse.tap}, expected {tap}")
        ledger.check(segment.seen(edge + 1, "busy") == 0 and segment.seen(edge + 2, "busy") == 1,
                     f"{where}: busy {segment.seen(edge + 1, 'busy')}, {segment.seen(edge + 2, 'busy')} "
                     f"at the second and third edge")
        end = pulse.stop_edge + END_AFTER_STOP
        seen = {name: segment.seen(end, name) for name in ("drift_hi", "drift_lo", "range_err", "busy")}
        ledger.check(seen["drift_hi"] == flags["drift_hi"] and seen["drift_lo"] == flags["drift_lo"],
                     f"{where} ({window_name}, model {'below' if below else 'above'}): drift_hi {seen['drift_hi']}, "
                     f"drift_lo {seen['drift_lo']}, expected {flags['drift_hi']}, {flags['drift_lo']}")
        ledger.check(seen["range_err"] == range_err and seen["busy"] == 0,
                     f"{where}: range_err {seen['range_err']} (expected {range_err}), busy {seen['busy']} after the frame")


def judge_case(case, bench):
    ledger = Ledger()
    for period, miss in enumerate(bench.reset_misses):
        ledger.check(miss is None, f"reset period {period}: {miss}")
    for message in bench.plant_errors:
        ledger.check(False, message)
    if len(bench.segments) != len(case.resets) + 1:
        ledger.check(False, f"{len(bench.segments)} segments seen, {len(case.resets) + 1} expected")
    for index, segment in enumerate(bench.segments):
        label = f"segment {index}:"
        found, reference = reference_search(case)
        ledger.notes.append(f"{label} model codes {found.codes} (10 V first), range_err {int(found.range_err)}, "
                            f"{sum(trial.fired for trial in found.trials)} of {len(found.trials)} trials fired, "
                            f"{len(segment.history)} edges seen, {'cut by reset' if segment.cut_by_reset else 'to the end'}")
        check_settle(ledger, case, segment, label)
        check_search(ledger, case, segment, found, label)
        check_requests(ledger, case, segment, index, found, reference, label)
        for pulse in segment.pulses:
            if pulse.matched:
                continue
            in_cut_frame = segment.cut_by_reset and pulse.run_edge >= len(segment.history) - LONGEST_OPERATING
            ledger.check(in_cut_frame, f"{label} pulse at edge {pulse.run_edge} (level {pulse.level}, code {pulse.code}) "
                                       f"that no search frame or request explains")
    return ledger


# COCOTB TEST
@cocotb.test()
async def logic_case(dut):
    """One case file: the search against the model's, then the operating pulses."""
    case_path = Path(os.environ["LOGIC_CASE"])
    result_path = Path(os.environ["LOGIC_RESULT"])
    case = load_case(case_path)

    dut.rst_n.value = 0
    dut.trim.value = case.trim
    dut.level.value = 0
    dut.tx_req.value = 0
    dut.dec.value = 0
    dut.valid.value = 0
    dut.late.value = 0
    Clock(dut.clk, CLOCK_PS, unit="ps").start(start_high=True)

    bench = Bench(dut, case)
    cocotb.start_soon(bench.watch())
    await Timer(FIRST_RELEASE_PS, unit="ps")
    cocotb.start_soon(drive(dut, case))
    await Timer(case.end_ps, unit="ps")

    ledger = judge_case(case, bench)
    result_path.write_text(json.dumps({"case": case.name, "checks": ledger.checks, "failures": ledger.failures,
                                       "notes": ledger.notes, "complete": True}, indent=1) + "\n")
    assert not ledger.failures, f"{len(ledger.failures)} of {ledger.checks} checks failed, first: {ledger.failures[0]}"
