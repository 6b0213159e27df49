import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

VDD = 1.2
STEP = 1e-9


def square(time, edges):
    """A logic signal that is high between each pair of edges."""
    signal = np.zeros_like(time)
    for rise, fall in edges:
        signal[(time >= rise) & (time < fall)] = VDD
    return signal


def frame_table(frames, level_bits=(1, 1, 1, 1)):
    """Waveforms of frames given as (start, coarse, fine, held volts, below)."""
    time = np.arange(0, len(frames) * 2e-6 + 1e-6, STEP)
    table = {"time": time, "tx": np.zeros_like(time)}
    runs, stops, strobes, decs, valids, fine1, fine0 = [], [], [], [], [], [], []
    for start, coarse, fine, held, below in frames:
        run, stop = start + 5 * 20e-9, start + (5 + coarse) * 20e-9
        strobe = stop + 14 * 20e-9
        runs.append((run, strobe + 80e-9))
        stops.append((stop, strobe + 80e-9))
        strobes.append((strobe, strobe + 80e-9))
        valids.append((strobe + 5e-9, strobe + 80e-9))
        if not below:
            decs.append((strobe + 5e-9, strobe + 80e-9))
        if fine & 2:
            fine1.append((start, start + 2e-6))
        if fine & 1:
            fine0.append((start, start + 2e-6))
        table["tx"][(time >= stop) & (time < strobe + 80e-9)] = held
    for name, edges in (("run", runs), ("stop", stops), ("strobe", strobes), ("dec", decs), ("valid", valids),
                        ("fs1", fine1), ("fs0", fine0)):
        table[name] = square(time, edges)
    for name, bit in zip(("sel15", "sel20", "sel25", "sel30"), level_bits):
        table[name] = np.full_like(time, VDD * bit)
    return table


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_frame_reads_code_held_voltage_and_decision():
    found = measure.frames(frame_table([(0.0, 56, 2, 29.8, True), (2e-6, 57, 0, 30.6, False)]), VDD, window30=12)
    assert [frame.code for frame in found] == [178, 180]
    assert [frame.held_v for frame in found] == pytest.approx([29.8, 30.6])
    assert [frame.below for frame in found] == [True, False]
    assert [frame.level for frame in found] == [4, 4]


def test_fine_bits_keep_their_order():
    found = measure.frames(frame_table([(0.0, 22, 1, 5.0, True), (2e-6, 22, 2, 5.0, True)]), VDD, window30=12)
    assert [frame.code for frame in found] == [41, 42]


def test_only_the_30v_level_has_a_window():
    found = measure.frames(frame_table([(0.0, 44, 2, 25.0, True)], level_bits=(1, 1, 1, 0)), VDD, window30=12)
    assert [(frame.level, frame.code) for frame in found] == [(3, 178)]


def test_30v_charge_shorter_than_its_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.frames(frame_table([(0.0, 11, 0, 5.0, True)]), VDD, window30=12)


def test_level_follows_thermometer():
    assert measure.level_of((0, 0, 0, 0)) == 0
    assert measure.level_of((1, 1, 0, 0)) == 2
    with pytest.raises(measure.MeasureError):
        measure.level_of((0, 1, 0, 0))


def test_search_result_is_last_trial_below():
    frames = [measure.Frame(0, 4, code, 0, below, True) for code, below in ((128, True), (192, False), (160, True), (176, False))]
    assert measure.search_result(frames).code == 160
    assert measure.search_result([measure.Frame(0, 4, 128, 0, False, True)]) is None


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.5, 0.3]) == -0.5
    assert measure.worst([-0.5, 0.2, 0.6]) == 0.6
    assert measure.worst([0.6, -0.5]) == 0.6
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_level_errors_against_level_voltages():
    frames = [measure.Frame(0, 4, 180, 29.7, True, True), measure.Frame(0, 0, 60, 10.2, True, True),
              measure.Frame(0, 1, 90, 14.9, True, True), measure.Frame(0, 2, 120, 20.0, True, True),
              measure.Frame(0, 3, 150, 25.3, True, True)]
    errors = measure.level_errors(frames)
    assert errors[4] == pytest.approx(-0.3)
    assert errors[0] == pytest.approx(0.2)
    assert errors[3] == pytest.approx(0.3)


def test_drift_windows():
    assert measure.drift_expected(31.3, 4, lower=False)
    assert not measure.drift_expected(31.1, 4, lower=False)
    assert measure.drift_expected(9.1, 0, lower=True)
    assert not measure.drift_expected(9.3, 0, lower=True)


def test_missing_signal_fails():
    table = frame_table([(0.0, 44, 2, 29.8, True)])
    del table["strobe"]
    with pytest.raises(measure.MeasureError):
        measure.frames(table, VDD)


def test_trim_trial_strobes_are_passed_over():
    table = frame_table([(0.0, 56, 2, 29.8, True)])
    table["run"][:] = 0
    assert measure.frames(table, VDD, window30=12) == []


def test_strobe_without_stop_fails():
    table = frame_table([(0.0, 56, 2, 29.8, True)])
    table["stop"][:] = 0
    with pytest.raises(measure.MeasureError):
        measure.frames(table, VDD, window30=12)


def test_package_constants_are_read(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam int FRAME_CLOCKS = 100;  // 2 us\n  localparam int SETTLE_FRAMES = 1;\n"
                    "  localparam int SEARCH_FRAMES = 40;\n  localparam int WINDOW30_START = 12;\n"
                    "  localparam int DELAY_WAIT_CLOCKS = 21;\nendpackage\n")
    assert measure.package_constants(path, measure.MeasureError) == {"FRAME_CLOCKS": 100, "SETTLE_FRAMES": 1,
                                                                     "SEARCH_FRAMES": 40, "WINDOW30_START": 12,
                                                                     "DELAY_WAIT_CLOCKS": 21}
    assert measure.package_constants()["FRAME_CLOCKS"] == 100


def test_package_without_a_constant_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam int FRAME_CLOCKS = 100;\n  localparam int SEARCH_FRAMES = forty;\nendpackage\n")
    with pytest.raises(measure.MeasureError, match="SETTLE_FRAMES, SEARCH_FRAMES, WINDOW30_START, DELAY_WAIT_CLOCKS"):
        measure.package_constants(path, measure.MeasureError)
    with pytest.raises(measure.MeasureError):
        measure.package_constants(tmp_path / "missing.sv", measure.MeasureError)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "broken.txt"
    path.write_text("time v(tx)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("time v(tx) v(att)\n0 1 0.5\n1e-9 2 0.6\n2e-9 3 0.7\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(tx)", "v(att)"]
    assert table["v(att)"] == pytest.approx([0.5, 0.6, 0.7])


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    error = 0.8 * np.exp(-time / 100e-9)
    expected = 100e-9 * np.log(0.8 / 0.3e-3)
    assert measure.settle_time(time, error, 0.3e-3, 0, 2e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, -error, 0.3e-3, 0, 2e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_outside_the_band_at_the_end_is_none():
    time = np.linspace(0, 1e-6, 10001)
    error = 0.8 * np.exp(-time / 200e-9)
    assert measure.settle_time(time, error, 0.3e-3, 0, 1e-6) is None
    assert measure.settle_time(time, np.full_like(time, 0.01), 0.3e-3, 0, 1e-6) is None


def test_settle_time_needs_points():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.3e-3, 0, 1e-6)


def wake_signals(edges, error_v=0.1e-3, vdd=VDD):
    """Step signals rising at the given times, and vth error_v above its tap."""
    time = np.linspace(0, 3e-6, 30001)
    signals = {name: np.where(time >= at, vdd, 0.0) for name, at in edges.items()}
    signals["tap"] = np.full_like(time, 0.8)
    signals["vth"] = signals["tap"] + error_v
    return time, signals


WAKE_EDGES = {"delay_en": 1.0e-6, "ref_en": 1.2e-6, "run": 1.42e-6, "stop": 1.72e-6, "strobe": 2.0e-6, "valid": 2.011e-6}


def test_operating_wake_counts_from_delay_en_less_the_charge():
    time, signals = wake_signals(WAKE_EDGES)
    found = measure.operating_wake(time, signals, VDD, 0.5e-6)
    assert found["wake_s"] == pytest.approx(2.011e-6 - 1.0e-6 - 0.3e-6, abs=0.2e-9)
    assert found["charge_s"] == pytest.approx(0.3e-6, abs=0.2e-9)
    assert found["lead_s"] == pytest.approx(0.8e-6, abs=0.2e-9)
    assert found["decide_s"] == pytest.approx(11e-9, abs=0.2e-9)
    assert found["threshold_error_v"] == pytest.approx(0.1e-3)
    time, signals = wake_signals(WAKE_EDGES, error_v=-0.4e-3)
    assert measure.operating_wake(time, signals, VDD, 0.5e-6)["threshold_error_v"] == pytest.approx(-0.4e-3)


def test_operating_wake_shorter_charge_is_not_counted():
    edges = dict(WAKE_EDGES, stop=1.62e-6)
    time, signals = wake_signals(edges)
    assert measure.operating_wake(time, signals, VDD, 0.5e-6)["wake_s"] == pytest.approx(0.811e-6, abs=0.2e-9)


def test_operating_wake_counts_from_ref_en_when_it_rises_first():
    time, signals = wake_signals(dict(WAKE_EDGES, ref_en=0.9e-6))
    assert measure.operating_wake(time, signals, VDD, 0.5e-6)["wake_s"] == pytest.approx(0.811e-6, abs=0.2e-9)


@pytest.mark.parametrize("edges", [dict(WAKE_EDGES, ref_en=2.1e-6), dict(WAKE_EDGES, ref_en=0.2e-6),
                                   dict(WAKE_EDGES, valid=1.9e-6), dict(WAKE_EDGES, stop=1.3e-6),
                                   dict(WAKE_EDGES, delay_en=0.2e-6)])
def test_operating_wake_out_of_order_fails(edges):
    time, signals = wake_signals(edges)
    with pytest.raises(measure.MeasureError):
        measure.operating_wake(time, signals, VDD, 0.5e-6)
