import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import pulser_rest  # noqa: E402

VDD = 1.2
STEP = 0.5e-9
HELD = {"rest": 30.41, "first": 31.02, "second": 30.44}
COLUMNS = {"time": "time", "tx": "v(tx)", "inductor": "l.xcore.lind#branch", "chg": "v(chg)", "dump": "v(dump)"}


def pulses(time, spans):
    """High between the given edges, each taken at the middle of its 200 ps ramp."""
    signal = np.zeros_like(time)
    for rise, fall in spans:
        signal[(time >= rise + pulser_rest.EDGE_S / 2) & (time < fall + pulser_rest.EDGE_S / 2)] = VDD
    return signal


def triangle(time, centre, peak, half_width=20e-9):
    return peak * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def synthetic(first=240, second=232, held=HELD):
    """Traces of one deck: a held plateau after each transfer, current peaks at the instants read, and a dip of tx
    in each charge, largest in the frames that are not read."""
    frames = pulser_rest.deck_frames(first, second)
    rest, before, after = frames
    time = np.arange(0, frames[-1].start_s + pulser_rest.FRAME_S + STEP / 2, STEP)
    tx = np.zeros_like(time)
    for frame, volts in zip(frames, (held["rest"], held["first"], held["second"])):
        tx[(time >= frame.charge_end_s + 150e-9) & (time < frame.dump_rise_s)] = volts
    tx += triangle(time, rest.charge_start_s + 300e-9, 0.9) + triangle(time, before.charge_start_s + 300e-9, 0.7)
    tx += triangle(time, after.charge_start_s + 300e-9, -0.2)
    inductor = (triangle(time, after.charge_start_s, 0.25e-3) + triangle(time, before.dump_rise_s + 160e-9, -0.8e-3)
                + triangle(time, rest.dump_rise_s + 160e-9, -0.3e-3))
    chg = pulses(time, [(frame.charge_start_s, frame.charge_end_s) for frame in frames])
    dump = VDD - pulses(time, [(frame.dump_fall_s, frame.dump_rise_s) for frame in frames])
    return {"time": time, "tx": tx, "inductor": inductor, "chg": chg, "dump": dump}, frames


def write_table(path, table):
    names = list(COLUMNS)
    with open(path, "w") as stream:
        stream.write(" ".join(COLUMNS[name] for name in names) + "\n")
        np.savetxt(stream, np.column_stack([table[name] for name in names]), fmt="%.9e")


# FRAME SCHEDULE
def test_schedule_of_code_235():
    frame = pulser_rest.schedule(0.0, 235)
    assert frame.dump_fall_s == pytest.approx(80e-9)
    assert frame.run_s == pytest.approx(100e-9)
    assert frame.charge_start_s == pytest.approx(102e-9)
    # 58 coarse and 12 window clocks, tap 3 at 17 ns less the 2 ns run delay
    assert frame.charge_end_s - frame.charge_start_s == pytest.approx(1415e-9)
    assert frame.stop_s == pytest.approx(1500e-9)
    assert frame.strobe_s == pytest.approx(1780e-9)
    assert frame.dump_rise_s == pytest.approx(1860e-9)


def test_schedule_of_fine_tap_zero_and_of_code_255():
    plain = pulser_rest.schedule(0.0, 240)
    assert plain.charge_end_s - plain.charge_start_s == pytest.approx(1440e-9)
    last = pulser_rest.schedule(2e-6, 255)
    assert last.charge_end_s - last.charge_start_s == pytest.approx(1515e-9)
    assert last.dump_rise_s == pytest.approx(2e-6 + 1960e-9)
    assert pulser_rest.schedule(4e-6, 244).charge_start_s - last.dump_rise_s == pytest.approx(142e-9)


def test_second_code_fires_from_rest_before_the_pair():
    frames = pulser_rest.deck_frames(240, 232)
    assert [frame.code for frame in frames] == [232, 240, 232]
    assert [frame.start_s for frame in frames] == pytest.approx([0.0, 22e-6, 24e-6])


def test_sources_hold_dump_high_between_frames():
    chg, dump = pulser_rest.sources(pulser_rest.deck_frames(235, 235)).splitlines()
    assert chg.startswith("vchg chg 0 pwl(0 0 102.0000n 0 102.2000n 1.2 1517.0000n 1.2 1517.2000n 0 ")
    assert dump.startswith("vdump dump 0 pwl(0 1.2 80.0000n 1.2 80.2000n 0 1860.0000n 0 1860.2000n 1.2 22080.0000n 1.2 ")
    assert chg.count(" 1.2 ") == 6 and dump.count(" 1.2 ") == 6


# FIGURES
def test_figures_of_a_known_trace():
    table, frames = synthetic()
    found = pulser_rest.figures(table, frames)
    assert found["current_at_second_charge_ma"] == pytest.approx(0.25, rel=1e-3)
    assert found["current_160ns_after_dump_ma"] == pytest.approx(-0.8, rel=1e-3)
    assert found["current_160ns_after_rest_dump_ma"] == pytest.approx(-0.3, rel=1e-3)
    assert found["second_minus_first_v"] == pytest.approx(-0.58, abs=1e-6)
    assert found["second_minus_rest_v"] == pytest.approx(0.03, abs=1e-6)
    assert found["tx_during_charge_max_v"] == pytest.approx(0.2, rel=1e-3)
    assert [found[name] for name in pulser_rest.HELD] == pytest.approx([30.41, 31.02, 30.44])


def test_figures_through_a_written_table(tmp_path):
    table, frames = synthetic()
    write_table(tmp_path / "pair.txt", table)
    found = pulser_rest.figures(pulser_rest.read_traces(tmp_path / "pair.txt"), frames)
    assert found["second_minus_rest_v"] == pytest.approx(0.03, abs=1e-6)
    assert found["current_at_second_charge_ma"] == pytest.approx(0.25, rel=1e-3)


def test_frames_in_the_wrong_order_fail():
    table, _ = synthetic(232, 240)
    with pytest.raises(measure.MeasureError):
        pulser_rest.figures(table, pulser_rest.deck_frames(240, 232))


def test_a_missing_edge_fails():
    table, frames = synthetic()
    table["chg"][table["time"] > 24e-6] = 0
    with pytest.raises(measure.MeasureError):
        pulser_rest.figures(table, frames)


# WORST CASE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_sign_in_both_orders(order):
    results = {(240, 232, 0): {"second_minus_rest_v": 0.004}, (255, 255, 70): {"second_minus_rest_v": -0.007},
               (235, 235, 27): {"second_minus_rest_v": 0.006}}
    ordered = dict(list(results.items())[::order])
    assert pulser_rest.worst(ordered, "second_minus_rest_v") == ((255, 255, 70), -0.007)
    results[(235, 235, 27)]["second_minus_rest_v"] = 0.009
    ordered = dict(list(results.items())[::order])
    assert pulser_rest.worst(ordered, "second_minus_rest_v") == ((235, 235, 27), 0.009)


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        pulser_rest.worst({(235, 235, 0): {"second_minus_rest_v": 0.001}, (240, 232, 0): {}}, "second_minus_rest_v")
    with pytest.raises(measure.MeasureError):
        pulser_rest.worst({}, "second_minus_rest_v")


# MISSING OR GARBLED TRACES
def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        pulser_rest.read_traces(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text("time v(tx) l.xcore.lind#branch v(chg) v(dump)\n0 0 0 0 1.2\n1e-9 0 garbled 0 1.2\n")
    with pytest.raises(measure.MeasureError):
        pulser_rest.read_traces(path)


def test_table_without_the_inductor_fails(tmp_path):
    table, _ = synthetic()
    without = {name: column for name, column in COLUMNS.items() if name != "inductor"}
    with open(tmp_path / "pair.txt", "w") as stream:
        stream.write(" ".join(without.values()) + "\n")
        np.savetxt(stream, np.column_stack([table[name] for name in without]), fmt="%.9e")
    with pytest.raises(measure.MeasureError):
        pulser_rest.read_traces(tmp_path / "pair.txt")
    del table["inductor"]
    with pytest.raises(measure.MeasureError):
        pulser_rest.figures(table, pulser_rest.deck_frames(240, 232))


def test_run_that_ends_early_fails():
    table, frames = synthetic()
    kept = table["time"] < 25e-6
    with pytest.raises(measure.MeasureError):
        pulser_rest.figures({name: values[kept] for name, values in table.items()}, frames)
