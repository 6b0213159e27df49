import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import calibrate
import measure
import simulate

FRAMES = 9
HELD_LIMIT_V = 2e-3
CURRENT_LIMIT_A = 35e-6
CORNERS = ("tt", "slow_cold", "fast_hot")
SOLVERS = {"reference": simulate.DEFAULT_SOLVER, "candidate": simulate.CANDIDATE_SOLVER}
# The weak end's two-frame decks, where the gap from dump to the next charge is shortest (140 to 240 ns)
# and the drain still rings at the next charge.
PAIRS = ((235, 235), (240, 232))
WEAK_END = [".param vbat=3.0 lind=12u c0=564p"]
TRIM = 32
PAIR_HELD = ("held_first_v", "held_second_v")
PAIR_CURRENT = "current_at_second_charge_a"


class AccuracyError(ValueError):
    """The two runs can't be compared, or one of them is incomplete."""


# 30 V SEARCH
def search(solver):
    """The 30 V search at the setting's corner with the given solver options: trim trials and nine frames."""
    simulate.SOLVER = SOLVERS[solver]
    setting = simulate.Setting(f"accuracy-{solver}")
    started = time.monotonic()
    trim, judged = simulate.trim_search(setting)
    frames = calibrate.held_frames(setting, "search30", simulate.compile_logic(setting, "cal30", "frames30"), trim, FRAMES)
    result = {"solver": SOLVERS[solver], "corner": setting.corner, "trim": trim, "minutes": (time.monotonic() - started) / 60,
              "trials": {str(key): frame.below for key, frame in sorted(judged.items())},
              "frames": [{"code": frame.code, "held_v": frame.held_v, "below": frame.below, "valid": frame.valid}
                         for frame in frames]}
    (setting.folder / "result.json").write_text(json.dumps(result, indent=1))
    return setting.folder / "result.json"


def compare(reference, candidate):
    """Differences between two runs: every trial and frame decision and code equal, held voltages within the limit."""
    for run in (reference, candidate):
        if len(run.get("frames", [])) != FRAMES or not run.get("trials"):
            raise AccuracyError(f"a run holds {len(run.get('frames', []))} frames and {len(run.get('trials', {}))} trials")
    failures = []
    if reference["trim"] != candidate["trim"]:
        failures.append(f"trim {reference['trim']} against {candidate['trim']}")
    if reference["trials"] != candidate["trials"]:
        failures.append(f"trim trials {reference['trials']} against {candidate['trials']}")
    worst = 0.0
    for index, (old, new) in enumerate(zip(reference["frames"], candidate["frames"]), 1):
        for key in ("code", "below", "valid"):
            if old[key] != new[key]:
                failures.append(f"frame {index}: {key} {old[key]} against {new[key]}")
        difference = new["held_v"] - old["held_v"]
        worst = max(worst, abs(difference))
        if abs(difference) > HELD_LIMIT_V:
            failures.append(f"frame {index}: held {old['held_v']:.4f} V against {new['held_v']:.4f} V")
    return worst, failures


def run_searches(corners, jobs):
    """Both searches at each corner, one process and one ngspice run each, at most jobs at once."""
    script = Path(__file__).resolve()

    def one(case):
        corner, solver = case
        done = subprocess.run([sys.executable, str(script), "--solver", solver], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_CORNER=corner))
        paths = [line for line in done.stdout.splitlines() if line.endswith("result.json")]
        if done.returncode != 0 or len(paths) != 1:
            raise simulate.SimulationError(f"the {solver} search at {corner} failed: {done.stderr.strip()[-300:]}")
        return json.loads(Path(paths[0]).read_text())

    cases = [(corner, solver) for corner in corners for solver in SOLVERS]
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(cases, pool.map(one, cases)))


# WEAK-END PAIRS
def pair_figures(table, vdd, first, second):
    """Held voltages of the two frames and the inductor current (A) as the second charge starts."""
    found = measure.frames(table, vdd)
    if [frame.code for frame in found] != [first, second] or not all(frame.valid for frame in found):
        raise AccuracyError(f"the pair fired {[(frame.code, frame.valid) for frame in found]}, {first} then {second} expected")
    charges = measure.crossings(table["time"], table["chg"], vdd / 2)
    if len(charges) != 2:
        raise AccuracyError(f"chg rose {len(charges)} times, twice expected")
    return {"held_first_v": found[0].held_v, "held_second_v": found[1].held_v,
            "current_at_second_charge_a": measure.value_at(table["time"], table["inductor"], charges[1])}


def run_pair(setting, first, second, solver):
    """The whole circuit at the weak end of 30 V, the two codes fired in consecutive frames after the settle frame."""
    name = f"pair_{first}_{second}_{solver}"
    logic = simulate.compile_logic(setting, f"pair_{first}_{second}_{solver}", "frames30",
                                   [("ALONE_CODE", first), ("NEXT_CODE", second)])
    nodes = [*simulate.TRACES, "v(chg)", "l.xcore.lind#branch"]
    control = [*SOLVERS[solver], f"tran 1n {calibrate.START_S + 2 * simulate.FRAME_S:g} 0 20n", f"linearize {' '.join(nodes)}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(nodes)}"]
    deck = simulate.ip_deck(setting, name, calibrate.PULSER + "\n" + simulate.pins(TRIM, 4), "\n".join(control), logic,
                            WEAK_END)
    simulate.run(setting, name, deck)
    return pair_figures(simulate.read_traces(setting.folder / f"{name}.txt", ["chg", "inductor"]), setting.vdd, first, second)


def compare_pair(reference, candidate):
    """Largest held difference (V) and current difference at the next charge (A) of one pair, and the failures."""
    for run in (reference, candidate):
        missing = [key for key in (*PAIR_HELD, PAIR_CURRENT) if key not in run]
        if missing:
            raise AccuracyError(f"a pair run lacks {', '.join(missing)}")
    held = max(abs(candidate[key] - reference[key]) for key in PAIR_HELD)
    current = abs(candidate[PAIR_CURRENT] - reference[PAIR_CURRENT])
    failures = [f"held differs by {held * 1e3:.2f} mV"] if held > HELD_LIMIT_V else []
    if current > CURRENT_LIMIT_A:
        failures.append(f"current at the next charge differs by {current * 1e6:.1f} uA")
    return held, current, failures


def run_pairs(corners, jobs):
    """Each weak-end pair at each corner with both solvers; figures keyed by (corner, first, second, solver)."""
    settings = {corner: simulate.Setting("accuracy-pairs", corner) for corner in corners}
    cases = [(corner, first, second, solver) for corner in corners for first, second in PAIRS for solver in SOLVERS]
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(cases, pool.map(lambda case: run_pair(settings[case[0]], *case[1:]), cases)))


# REPORT
def main():
    parser = argparse.ArgumentParser(description="The default solver options against the candidate, on the 30 V search "
                                                 "and on the weak end's two-frame decks")
    parser.add_argument("--solver", choices=sorted(SOLVERS), help="run one of the searches (used by the check itself)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated hand corners")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice thread each")
    parser.add_argument("--pairs-only", action="store_true", help="only the weak end's two-frame decks")
    arguments = parser.parse_args()
    if arguments.solver:
        print(search(arguments.solver))
        return
    if "SIGNOFF_HEADER" in os.environ:
        raise AccuracyError("the accuracy check is a hand run on the hand corners, not a sign-off bench")
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or arguments.jobs < 1:
        raise AccuracyError(f"corners {unknown} or jobs {arguments.jobs}")

    failures = []
    pairs = run_pairs(corners, arguments.jobs)
    held_worst = current_worst = 0.0
    for corner in corners:
        for first, second in PAIRS:
            reference, candidate = (pairs[(corner, first, second, solver)] for solver in SOLVERS)
            held, current, found = compare_pair(reference, candidate)
            held_worst, current_worst = max(held_worst, held), max(current_worst, current)
            label = f"{corner}_pair_{first}_{second}"
            for key in PAIR_HELD:
                print(f"{label}_{key}: {reference[key]:.4f} / {candidate[key]:.4f}")
            print(f"{label}_current_at_second_charge_ma: {reference[PAIR_CURRENT] * 1e3:.4f} / {candidate[PAIR_CURRENT] * 1e3:.4f}")
            print(f"{label}_held_difference_mv = {held * 1e3:.3f}")
            print(f"{label}_current_difference_ua = {current * 1e6:.2f}")
            failures += [f"{label}: {failure}" for failure in found]
    print(f"pair_held_difference_max_mv = {held_worst * 1e3:.3f}")
    print(f"pair_current_difference_max_ua = {current_worst * 1e6:.2f}")

    if not arguments.pairs_only:
        searches = run_searches(corners, arguments.jobs)
        worst = 0.0
        for corner in corners:
            reference, candidate = searches[(corner, "reference")], searches[(corner, "candidate")]
            for name, run in (("reference", reference), ("candidate", candidate)):
                print(f"{corner} {name}: {' '.join(run['solver'])}, trim {run['trim']}, {run['minutes']:.1f} min")
            for index, (old, new) in enumerate(zip(reference["frames"], candidate["frames"]), 1):
                decision = "below" if new["below"] else "above"
                print(f"{corner} frame{index}: code {old['code']} / {new['code']}, {decision}, held {old['held_v']:.4f} / "
                      f"{new['held_v']:.4f} V, difference {(new['held_v'] - old['held_v']) * 1e3:+.2f} mV")
            difference, found = compare(reference, candidate)
            worst = max(worst, difference)
            failures += [f"{corner} search: {failure}" for failure in found]
        print(f"held_difference_max_mv = {worst * 1e3:.2f}")

    for failure in failures:
        print(f"failure: {failure}")
    print(f"accuracy_failures = {len(failures)}")
    if failures:
        raise AccuracyError(f"{len(failures)} differences beyond the check")


if __name__ == "__main__":
    simulate.bench_main("accuracy-check", main, (AccuracyError, json.JSONDecodeError, OSError))
