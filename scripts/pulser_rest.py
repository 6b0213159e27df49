import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import plant, search  # noqa: E402

PAIRS = ((235, 235), (240, 232), (248, 244), (255, 255))
CELSIUS = (0, 27, 70)
WORKERS = 3
# The weak end of the 30 V level: 3.0 V battery, inductor and C0 at +20%.
CASE = [".param vbat=3.0", ".param lind=12u", ".param c0=564p"]
VDD = 1.2
EDGE_S = 200e-12
IDLE_S = 20e-6
AFTER_DUMP_S = 160e-9
EDGE_TOLERANCE_S = 1e-9
FRAME_S = search.CONSTANTS["FRAME_CLOCKS"] * plant.CLOCK_S
TRACES = {"v(tx)": "tx", "l.xcore.lind#branch": "inductor", "v(chg)": "chg", "v(dump)": "dump"}
FIGURES = ("current_at_second_charge_ma", "current_160ns_after_dump_ma", "current_160ns_after_rest_dump_ma",
           "second_minus_first_v", "second_minus_rest_v", "tx_during_charge_max_v")
HELD = ("held_rest_v", "held_first_v", "held_second_v")


@dataclasses.dataclass
class Events:
    code: int
    start_s: float
    dump_fall_s: float
    run_s: float
    charge_start_s: float
    charge_end_s: float
    stop_s: float
    strobe_s: float
    dump_rise_s: float


# FRAME SCHEDULE
def schedule(start_s, code, parameters=None):
    """Events of one 30 V frame fired from clock 0 at start_s, counted as the logic and the plant count them."""
    parameters = parameters or plant.design_parameters()
    if not 0 <= code < 1 << search.CODE_BITS:
        raise measure.MeasureError(f"code {code}")
    clocks = search.charge_clocks(search.TOP_LEVEL, code)
    delay_s = 1e-9 * parameters["run_delay_ns"]
    run = start_s + plant.RUN_CLOCK[False] * plant.CLOCK_S
    stop = run + clocks * plant.CLOCK_S
    charge_s = clocks * plant.CLOCK_S + 1e-9 * parameters["tap_delay_ns"][search.fine_tap(code)] - delay_s
    events = Events(code, start_s, run - plant.CLOCK_S, run, run + delay_s, run + delay_s + charge_s, stop,
                    stop + plant.STROBE_AFTER_STOP * plant.CLOCK_S, stop + plant.DUMP_AFTER_STOP * plant.CLOCK_S)
    if events.dump_rise_s >= start_s + FRAME_S:
        raise measure.MeasureError(f"code {code}: dump rises after the end of its frame")
    return events


def deck_frames(first, second):
    """The second code from rest, 20 us of idle with dump high, then the pair in consecutive frames."""
    pair_s = FRAME_S + IDLE_S
    return schedule(0.0, second), schedule(pair_s, first), schedule(pair_s + FRAME_S, second)


def sources(frames, vdd=VDD):
    """Ideal chg and dump with 200 ps edges; dump stays high from each frame's end to clock 4 of the next."""
    def edge(when, before, after):
        return [f"{when * 1e9:.4f}n {before}", f"{(when + EDGE_S) * 1e9:.4f}n {after}"]

    chg, dump = ["0 0"], [f"0 {vdd}"]
    for frame in frames:
        chg += edge(frame.charge_start_s, 0, vdd) + edge(frame.charge_end_s, vdd, 0)
        dump += edge(frame.dump_fall_s, vdd, 0) + edge(frame.dump_rise_s, 0, vdd)
    return f"vchg chg 0 pwl({' '.join(chg)})\nvdump dump 0 pwl({' '.join(dump)})"


# FIGURES FROM THE TRACES
def read_traces(path):
    """The run's traces by short name: time, tx, inductor (la to lx, A), chg and dump."""
    raw = measure.read_table(path)
    expected = ["time", *TRACES]
    if sorted(raw) != sorted(expected):
        raise measure.MeasureError(f"{path} holds {', '.join(raw)}; {', '.join(expected)} expected")
    return {"time": raw["time"], **{short: raw[name] for name, short in TRACES.items()}}


def check_edges(table, frames, vdd=VDD):
    """Each chg and dump edge in the traces where the schedule puts it, so the figures read the frames they name."""
    time, half = table["time"], vdd / 2
    expected = {("chg", True): [frame.charge_start_s for frame in frames],
                ("chg", False): [frame.charge_end_s for frame in frames],
                ("dump", False): [frame.dump_fall_s for frame in frames],
                ("dump", True): [frame.dump_rise_s for frame in frames]}
    for (name, rising), times in expected.items():
        found = measure.crossings(time, table[name], half, rising)
        edges = np.asarray(times) + EDGE_S / 2
        if len(found) != len(edges) or np.max(np.abs(found - edges)) > EDGE_TOLERANCE_S:
            raise measure.MeasureError(f"{name} {'rises' if rising else 'falls'} at {np.round(found * 1e9, 2)} ns, "
                                       f"the schedule at {np.round(edges * 1e9, 2)} ns")


def figures(table, frames, vdd=VDD):
    """The pair's figures: currents in mA, voltages in V."""
    for name in ("time", "tx", "inductor", "chg", "dump"):
        if name not in table:
            raise measure.MeasureError(f"the traces lack {name}")
    rest, first, second = frames
    check_edges(table, frames, vdd)
    time, tx, inductor = table["time"], table["tx"], table["inductor"]
    held = [measure.value_at(time, tx, frame.strobe_s) for frame in frames]

    # Transducer through the second charge
    inside = (time >= second.charge_start_s) & (time <= second.charge_end_s)
    if inside.sum() < 10:
        raise measure.MeasureError(f"{inside.sum()} points in the second charge")
    tx_max = max(float(np.max(np.abs(tx[inside]))), abs(measure.value_at(time, tx, second.charge_start_s)),
                 abs(measure.value_at(time, tx, second.charge_end_s)))

    # At code 255 the next charge starts 142 ns after dump, so the pair's first frame reads its ramp at 160 ns.
    # The frame from rest is followed by idle and shows the leftover of the second code in every case.
    found = {"current_at_second_charge_ma": 1e3 * measure.value_at(time, inductor, second.charge_start_s),
             "current_160ns_after_dump_ma": 1e3 * measure.value_at(time, inductor, first.dump_rise_s + AFTER_DUMP_S),
             "current_160ns_after_rest_dump_ma": 1e3 * measure.value_at(time, inductor, rest.dump_rise_s + AFTER_DUMP_S),
             "second_minus_first_v": held[2] - held[1],
             "second_minus_rest_v": held[2] - held[0],
             "tx_during_charge_max_v": tx_max,
             **dict(zip(HELD, held))}
    if not all(np.isfinite(value) for value in found.values()):
        raise measure.MeasureError(f"a figure is not a number: {found}")
    return found


def worst(results, figure):
    """The run of largest magnitude of one figure, sign kept: (its key, the value)."""
    values = [(key, found[figure]) for key, found in results.items() if figure in found]
    if not values or len(values) != len(results):
        raise measure.MeasureError(f"{figure} is missing from {len(results) - len(values)} of {len(results)} runs")
    return max(values, key=lambda item: abs(item[1]))


# RUNS
def name_of(first, second, celsius):
    return f"pair_{first}_{second}_{celsius}c"


def deck(setting, first, second, celsius):
    frames = deck_frames(first, second)
    table = f"{name_of(first, second, celsius)}.txt"
    stop_s = frames[-1].start_s + FRAME_S
    # The step is held to 0.5 ns: the held-voltage differences then lie within 0.2 mV of a run at 0.2 ns, while
    # at the whole circuit's 20 ns they moved by 2 mV.
    control = [*simulate.SOLVER, f"tran 0.5n {stop_s * 1e9:.0f}n 0 0.5n", "echo temperature = $temp",
               f"linearize {' '.join(TRACES)}", "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(TRACES)}"]
    lines = [f"* Bench pulser core alone, {first} then {second} and {second} from rest, {celsius} C", setting.header,
             f".temp {celsius}", f'.include "{simulate.STDCELLS}"', f'.include "{simulate.ROOT / "bench" / "pulser.spice"}"',
             *CASE, f"vsupply vdd 0 {setting.vdd}", sources(frames, setting.vdd), simulate.BENCH_PULSER,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_pair(setting, first, second, celsius):
    name = name_of(first, second, celsius)
    log = simulate.run(setting, name, deck(setting, first, second, celsius))
    reported = re.search(r"(?m)^temperature = (\S+)$", log)
    if not reported or float(reported[1]) != celsius:
        raise simulate.SimulationError(f"{name} ran at {reported[1] if reported else 'an unknown temperature'}, not {celsius} C")
    return figures(read_traces(setting.folder / f"{name}.txt"), deck_frames(first, second), setting.vdd)


def main():
    setting = simulate.Setting("pulser_rest")
    if setting.from_tool or setting.process != "tt" or setting.vdd != VDD:
        raise simulate.SimulationError(f"a hand run at tt and {VDD} V only, not {setting.process} at {setting.vdd} V")

    runs = [(first, second, celsius) for first, second in PAIRS for celsius in CELSIUS]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(runs, pool.map(lambda case: run_pair(setting, *case), runs)))
    for (first, second, celsius), values in found.items():
        for figure in (*HELD, *FIGURES):
            digits = 4 if figure.endswith("ma") or figure in HELD else 5
            print(f"{name_of(first, second, celsius)}_{figure} = {values[figure]:.{digits}f}")

    for figure in FIGURES:
        (first, second, celsius), value = worst(found, figure)
        print(f"worst_{figure} = {value:.{4 if figure.endswith('ma') else 5}f}")
        print(f"worst_{figure.rsplit('_', 1)[0]}_case = {first} then {second} at {celsius} C")


if __name__ == "__main__":
    simulate.bench_main("pulser_rest", main, transistors=False)
