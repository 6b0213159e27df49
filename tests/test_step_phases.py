import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import step_phases  # noqa: E402

VDD = 1.2


def high(time, start, end):
    return np.where((time > start) & (time < end), VDD, 0.0)


def run_table(dump=((1000.5e-9, 2000.5e-9),), stop=(3000.5e-9, 3100.5e-9), strobe=(3500.5e-9, 3600.5e-9)):
    """Points every 1 ns to 4 us, and 390 more every 0.1 ns from 3001.05 ns on, as the solver's after stop."""
    time = np.union1d(np.arange(0, 4000) * 1e-9, 3001.05e-9 + np.arange(390) * 0.1e-9)
    table = {"time": time, "dump": np.zeros_like(time)}
    for start, end in dump:
        table["dump"] += high(time, start, end)
    table["stop"], table["strobe"] = high(time, *stop), high(time, *strobe)
    return table


def test_points_of_each_phase():
    counts = step_phases.count(run_table(), VDD)
    assert counts == {"after_dump": 400, "rest_of_dump": 600, "after_stop": 430, "after_strobe": 30,
                      "other": 2930, "all": 4390}


def test_windows_follow_rising_edges_only():
    counts = step_phases.count(run_table(stop=(2900.5e-9, 3000.5e-9)), VDD)
    assert counts["after_stop"] == 40


def test_strobe_burst_inside_dump_counts_as_the_strobe():
    counts = step_phases.count(run_table(strobe=(1100.5e-9, 1200.5e-9)), VDD)
    assert counts["after_strobe"] == 30 and counts["after_dump"] == 370 and counts["rest_of_dump"] == 600


def test_dump_high_at_the_start_counts_as_rest_of_dump():
    counts = step_phases.count(run_table(dump=((-1.0, 500.5e-9), (1000.5e-9, 2000.5e-9))), VDD)
    assert counts["rest_of_dump"] == 600 + 501
    assert counts["after_dump"] == 400


def test_run_without_dump_fails():
    with pytest.raises(measure.MeasureError):
        step_phases.count(run_table(dump=()), VDD)


def test_missing_column_fails():
    table = run_table()
    del table["strobe"]
    with pytest.raises(measure.MeasureError):
        step_phases.count(table, VDD)


def test_step_file_is_read(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("time v(dump) v(xip.stop) v(xip.strobe)\n0 0 0 0\n1e-9 1.2 0 0\n2e-9 1.2 1.2 1.2\n")
    table = step_phases.read(path)
    assert list(table) == ["time", "dump", "stop", "strobe"]
    assert table["stop"] == pytest.approx([0, 0, 1.2])


def test_step_file_is_cut_at_a_time(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("time v(dump) v(xip.stop) v(xip.strobe)\n0 0 0 0\n1e-9 1.2 0 0\n2e-9 1.2 1.2 1.2\n")
    assert step_phases.read(path, until=1.5e-9)["time"] == pytest.approx([0, 1e-9])
    with pytest.raises(measure.MeasureError):
        step_phases.read(path, until=3e-9)


@pytest.mark.parametrize("text", ["time v(dump) v(xip.stop)\n0 0 0\n1e-9 1.2 0\n",
                                  "time v(dump) v(xip.stop) v(xip.strobe)\n0 0 0 0\n1e-9 1.2 x 0\n"])
def test_short_or_garbled_step_file_fails(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        step_phases.read(path)


def test_repeated_time_is_read_and_time_going_back_fails(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("time v(dump) v(xip.stop) v(xip.strobe)\n0 0 0 0\n1e-9 1.2 0 0\n1e-9 1.2 1.2 0\n")
    assert len(step_phases.read(path)["time"]) == 3
    path.write_text("time v(dump) v(xip.stop) v(xip.strobe)\n0 0 0 0\n1e-9 1.2 0 0\n0.9e-9 1.2 1.2 0\n")
    with pytest.raises(measure.MeasureError):
        step_phases.read(path)


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        step_phases.read(tmp_path / "steps.txt")
