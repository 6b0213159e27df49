import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import accuracy_check  # noqa: E402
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
    figures = simulate.read_rusage(RUSAGE)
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
        simulate.read_rusage(log)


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


# WEAK-END PAIRS
def pair_table(codes=((70, 3), (70, 3)), charges=(1.0e-6, 3.0e-6)):
    """Two 30 V frames of the given coarse and fine steps, chg pulses and an inductor current of 1 mA per us."""
    from test_measure import VDD, frame_table, square
    table = frame_table([(0.0, *codes[0], 30.6567, False), (2e-6, *codes[1], 30.6586, False)])
    table["chg"] = square(table["time"], [(start, start + 0.2e-6) for start in charges])
    table["inductor"] = table["time"] * 1e3
    return table, VDD


def test_pair_figures_read_held_voltages_and_current_at_next_charge():
    table, vdd = pair_table()
    figures = accuracy_check.pair_figures(table, vdd, 235, 235)
    assert figures["held_first_v"] == pytest.approx(30.6567)
    assert figures["held_second_v"] == pytest.approx(30.6586)
    assert figures["current_at_second_charge_a"] == pytest.approx(3.0e-3, abs=2e-6)


def test_pair_of_other_codes_fails():
    table, vdd = pair_table(codes=((72, 0), (70, 0)))
    assert accuracy_check.pair_figures(table, vdd, 240, 232)["held_first_v"] == pytest.approx(30.6567)
    with pytest.raises(accuracy_check.AccuracyError):
        accuracy_check.pair_figures(table, vdd, 232, 240)


def test_pair_with_one_charge_fails():
    table, vdd = pair_table(charges=(1.0e-6,))
    with pytest.raises(accuracy_check.AccuracyError):
        accuracy_check.pair_figures(table, vdd, 235, 235)


def pair(held_first=30.6567, held_second=30.6586, current=89.9e-6):
    return {"held_first_v": held_first, "held_second_v": held_second, "current_at_second_charge_a": current}


def test_pair_within_the_check_passes():
    held, current, failures = accuracy_check.compare_pair(pair(), pair(held_second=30.6601, current=120e-6))
    assert held == pytest.approx(1.5e-3) and current == pytest.approx(30.1e-6) and failures == []


@pytest.mark.parametrize("changed", [pair(held_first=30.6592), pair(held_second=30.6561), pair(current=125e-6),
                                     pair(current=54e-6)], ids=["first_held", "second_held", "current_up", "current_down"])
def test_pair_beyond_the_check_fails_in_both_orders(changed):
    assert len(accuracy_check.compare_pair(pair(), changed)[2]) == 1
    assert len(accuracy_check.compare_pair(changed, pair())[2]) == 1


def test_pair_without_a_figure_fails():
    incomplete = pair()
    del incomplete["current_at_second_charge_a"]
    with pytest.raises(accuracy_check.AccuracyError):
        accuracy_check.compare_pair(pair(), incomplete)
