import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import accuracy_check  # noqa: E402
import rate  # noqa: E402
import simulate  # noqa: E402

RUSAGE = """Total iterations = 10606
Transient iterations = 10184
Circuit Equations = 3401
Transient timepoints = 3080
Accepted timepoints = 2181
Rejected timepoints = 891
Total analysis time (seconds) = 55.6359
Matrix load time = 47.6285
Transient analysis time = 53.468
Transient load time = 45.7088
Transient iterations for the last time point = 0
"""


# RUSAGE LOG
def test_rusage_is_read():
    figures = rate.read_rusage(RUSAGE)
    assert figures["accepted"] == 2181
    assert figures["rejected"] == 891
    assert figures["iterations"] == 10184
    assert figures["analysis_s"] == pytest.approx(53.468)
    assert figures["load_s"] == pytest.approx(45.7088)


@pytest.mark.parametrize("log", [
    RUSAGE.replace("Accepted timepoints = 2181\n", ""),
    RUSAGE.replace("Rejected timepoints = 891", "Rejected timepoints = many"),
    RUSAGE + "Accepted timepoints = 12\n",
    RUSAGE.replace("Transient load time = 45.7088", "Transient load time = 60.1"),
    RUSAGE.replace("Transient analysis time = 53.468", "Transient analysis time = 0"),
    "",
], ids=["missing", "garbled", "two_runs", "load_beyond_analysis", "no_analysis", "empty"])
def test_rusage_that_is_not_whole_fails(log):
    with pytest.raises(simulate.SimulationError):
        rate.read_rusage(log)


# ACCURACY CHECK
def search_run(held=(29.1, 30.5, 29.8, 30.2, 30.0, 29.9, 30.1, 30.0, 30.0), trim=31):
    codes = [128, 64, 96, 80, 88, 84, 86, 87, 87]
    return {"trim": trim, "trials": {"32": False, "16": True, "24": True},
            "frames": [{"code": code, "held_v": volts, "below": volts < 30.0, "valid": True}
                       for code, volts in zip(codes, held)]}


def test_equal_runs_pass():
    assert accuracy_check.compare(search_run(), search_run()) == (0.0, [])


@pytest.mark.parametrize("shift_v, failures", [(1.5e-3, 0), (-1.5e-3, 0), (2.5e-3, 1), (-2.5e-3, 1)])
def test_held_difference_in_both_orders(shift_v, failures):
    reference = search_run()
    candidate = copy.deepcopy(reference)
    candidate["frames"][4]["held_v"] += shift_v
    candidate["frames"][2]["held_v"] += shift_v / 3
    for first, second in ((reference, candidate), (candidate, reference)):
        worst, found = accuracy_check.compare(first, second)
        assert worst == pytest.approx(abs(shift_v), abs=1e-9)
        assert len(found) == failures


@pytest.mark.parametrize("change", [
    lambda run: run["frames"][7].update(code=86),
    lambda run: run["frames"][3].update(below=True),
    lambda run: run["frames"][0].update(valid=False),
    lambda run: run.update(trim=30),
    lambda run: run["trials"].update({"24": False}),
], ids=["code", "decision", "valid", "trim", "trial"])
def test_any_changed_decision_fails(change):
    candidate = search_run()
    change(candidate)
    assert len(accuracy_check.compare(search_run(), candidate)[1]) == 1
    assert len(accuracy_check.compare(candidate, search_run())[1]) == 1


@pytest.mark.parametrize("candidate", [
    {**search_run(), "frames": search_run()["frames"][:8]},
    {**search_run(), "trials": {}},
    {"trim": 31},
], ids=["eight_frames", "no_trials", "garbled"])
def test_incomplete_run_fails(candidate):
    with pytest.raises(accuracy_check.AccuracyError):
        accuracy_check.compare(search_run(), candidate)
