import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import calibrate
import simulate

FRAMES = 9
HELD_LIMIT_V = 2e-3
SOLVERS = {"reference": simulate.DEFAULT_SOLVER, "candidate": simulate.CANDIDATE_SOLVER}


class AccuracyError(ValueError):
    """The two runs can't be compared, or one of them is incomplete."""


def search(solver):
    """The 30 V search at the setting's corner with the given solver options: trim trials and nine frames."""
    simulate.SOLVER = SOLVERS[solver]
    setting = simulate.Setting(f"accuracy-{solver}")
    started = time.monotonic()
    trim, judged = simulate.trim_search(setting)
    frames = calibrate.held_frames(setting, "search30", simulate.compile_logic(setting, "cal30", "frames30"), trim, FRAMES)
    result = {"solver": SOLVERS[solver], "trim": trim, "minutes": (time.monotonic() - started) / 60,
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


def main():
    parser = argparse.ArgumentParser(description="The 30 V search with the reference and the candidate solver options")
    parser.add_argument("--solver", choices=sorted(SOLVERS), help="run one of the two searches (used by the check itself)")
    arguments = parser.parse_args()
    if arguments.solver:
        print(search(arguments.solver))
        return

    # The two searches run side by side, one ngspice process each.
    script = Path(__file__).resolve()
    runs = {name: subprocess.Popen([sys.executable, str(script), "--solver", name], stdout=subprocess.PIPE, text=True)
            for name in SOLVERS}
    results = {}
    for name, process in runs.items():
        output, _ = process.communicate()
        if process.returncode != 0:
            raise simulate.SimulationError(f"the {name} search failed")
        paths = [line for line in output.splitlines() if line.endswith("result.json")]
        if len(paths) != 1:
            raise AccuracyError(f"the {name} search named {len(paths)} results")
        results[name] = json.loads(Path(paths[0]).read_text())

    reference, candidate = results["reference"], results["candidate"]
    for name, run in results.items():
        print(f"{name}: {' '.join(run['solver'])}, trim {run['trim']}, {run['minutes']:.1f} min")
    for index, (old, new) in enumerate(zip(reference["frames"], candidate["frames"]), 1):
        decision = "below" if new["below"] else "above"
        print(f"frame{index}: code {old['code']} / {new['code']}, {decision}, held {old['held_v']:.4f} / {new['held_v']:.4f} V, "
              f"difference {(new['held_v'] - old['held_v']) * 1e3:+.2f} mV")
    worst, failures = compare(reference, candidate)
    for failure in failures:
        print(f"failure: {failure}")
    print(f"held_difference_max_mv = {worst * 1e3:.2f}")
    print(f"accuracy_failures = {len(failures)}")
    if failures:
        raise AccuracyError(f"{len(failures)} differences beyond the check")


if __name__ == "__main__":
    simulate.bench_main("accuracy-check", main, (AccuracyError, json.JSONDecodeError, OSError))
