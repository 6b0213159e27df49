import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration, plant, search  # noqa: E402

# An LC tank alone: no loop resistance, an ideal diode, no lx capacitance, no motional branch to speak of.
IDEAL_TANK = {"rind": 0.0, "ron_return": 0.0, "clx": 0.0, "rm": 1e9, "lm": 1e3, "ctop": 1e-18,
              "high_diode": {"is": 1.0, "n": 1e-6, "rs": 0.0, "cjo": 0.0}}


def blocks(**changes):
    parameters = plant.design_parameters()
    parameters.update(bank_ratio_trim=list(parameters["bank_ratio"]), tap_v_trim=dict(parameters["tap_v"]),
                      offset_trim_mv=0.0, bank_reset_offset_v_trim=[0.0] * 5)
    parameters.update(changes)
    return parameters


# PULSER
@pytest.mark.parametrize("l_scale, c0_scale", [(1.0, 1.0), (0.8, 1.2), (1.2, 0.8)])
def test_ideal_transfer_holds_i_sqrt_l_over_c(l_scale, c0_scale):
    pulser = plant.Plant(blocks(), {"l_scale": l_scale, "c0_scale": c0_scale}, bench=IDEAL_TANK)
    current = pulser.charged_current(pulser.charge_seconds(4, 131))
    pulser.fire(0.0, 4, 131, 52)
    expected = current * np.sqrt(pulser.lind / pulser.c0)
    assert pulser.last["held_v"] == pytest.approx(expected, rel=2e-3)
    assert pulser.last["transfer_s"] == pytest.approx(np.pi / 2 * np.sqrt(pulser.lind * pulser.c0), rel=1e-2)


def test_charge_current_follows_l_over_r():
    pulser = plant.Plant(blocks(), {"vbat": 3.0})
    bench = pulser.bench
    resistance = bench["rbat"] + bench["ron_charge"] + bench["rind"] + bench["ron_low"]
    tau = bench["lind"] / resistance
    assert pulser.charged_current(tau) == pytest.approx(3.0 / resistance * (1 - np.exp(-1)), rel=1e-9)


def test_held_voltage_rises_with_code_and_battery():
    held = {}
    for vbat in (3.0, 4.2):
        for code in (100, 160):
            pulser = plant.Plant(blocks(), {"vbat": vbat})
            pulser.fire(0.0, 4, code, 52)
            held[vbat, code] = pulser.last["held_v"]
    assert held[3.0, 100] < held[3.0, 160] < held[4.2, 160]
    assert held[4.2, 100] > held[3.0, 100]


def test_frames_carry_the_transducer_state():
    first = plant.Plant(blocks())
    first.fire(0.0, 4, 100, 52)
    first.fire(2e-6, 4, 131, 52)
    alone = plant.Plant(blocks())
    alone.fire(0.0, 4, 131, 52)
    carried = first.last["held_v"] - alone.last["held_v"]
    assert carried != 0.0
    assert abs(carried) < 0.05


def test_next_frame_starts_at_rest_after_a_long_gap():
    pulser = plant.Plant(blocks())
    pulser.fire(0.0, 4, 200, 52)
    pulser.fire(2e-6, 4, 160, 52)
    assert pulser.last["start_current_a"] == 0.0
    assert pulser.last["transfer_s"] > 0.0


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
@pytest.mark.parametrize("first, second", [(235, 235), (240, 232), (248, 244), (255, 255)])
def test_weak_end_frame_after_another_holds_the_same_code_from_rest(temp, first, second):
    weak = {"vbat": 3.0, "l_scale": 1.2, "c0_scale": 1.2}
    pulser = plant.Plant(blocks(temp=temp), weak)
    pulser.fire(0.0, 4, first, 52)
    pulser.fire(2e-6, 4, second, 52)
    alone = plant.Plant(blocks(temp=temp), weak)
    alone.fire(0.0, 4, second, 52)
    assert abs(pulser.last["held_v"] - alone.last["held_v"]) < 0.02
    assert abs(pulser.last["start_current_a"]) < 0.5e-3


def test_shortest_charge_after_the_longest_moves_nothing():
    pulser = plant.Plant(blocks())
    pulser.fire(0.0, 4, 255, 52)
    pulser.fire(2e-6, 0, 0, 52)
    assert pulser.last["transfer_s"] == 0.0
    pulser.fire(4e-6, 0, 0, 52)
    assert abs(pulser.last["held_v"]) < 0.05


def test_clamped_current_falls_by_one_diode_drop_over_l():
    pulser = plant.Plant(blocks())
    bench = pulser.bench
    current, seconds = 0.05, 100e-9
    later = pulser._clamped(current, seconds)
    middle = (current + later) / 2
    drop = pulser._body_volts(middle) + (bench["ron_return"] + bench["rind"]) * middle
    assert current - later == pytest.approx(drop * seconds / pulser.lind, rel=0.01)
    assert pulser._clamped(current, 5e-6) == 0.0


def freewheeling(current):
    """A plant as dump rises after a frame, with the given current flowing out of lx, la grounded and lx on the
    body diode."""
    pulser = plant.Plant(blocks())
    pulser.inductor = np.array([-current, 0.0, -float(pulser._body_volts(current))])
    pulser.window_v, pulser.dump_time = 0.0, 0.0
    return pulser, pulser._tx_waves(pulser.c0, True)


def test_dump_drains_the_freewheel_into_the_battery():
    current, seconds = 0.03, 30e-9
    pulser, tx = freewheeling(current)
    pulser._network_until(seconds, dumped=True, tx=tx)
    later, la, lx = -pulser.inductor[0], pulser.inductor[1], pulser.inductor[2]
    middle = (current + later) / 2
    vbat = pulser.conditions["vbat"]
    drop = vbat + 2 * pulser._body_volts(middle) + pulser.bench["rind"] * middle
    assert current - later == pytest.approx(drop * seconds / pulser.lind, rel=0.05)
    assert vbat + 0.5 < la < vbat + 0.9
    assert -0.9 < lx < -0.5


def test_return_switch_grounds_la_again_after_the_drain_window():
    bench = plant.bench_models()
    closing = bench["window_r"] * bench["window_c"] * np.log(2)
    stored = {}
    for window_r in (bench["window_r"], 1e9):
        pulser, tx = freewheeling(0.03)
        pulser.bench["window_r"] = window_r
        pulser._network_until(1.5 * closing, dumped=True, tx=tx)
        current, la, lx = pulser.inductor
        stored[window_r] = pulser.lind * current ** 2 + bench["cla"] * la ** 2 + bench["clx"] * lx ** 2
        if window_r == bench["window_r"]:
            assert abs(la) < 0.01
    assert stored[bench["window_r"]] < stored[1e9] / 10


def test_drained_network_comes_to_rest():
    pulser, tx = freewheeling(0.03)
    pulser._network_until(100e-9, dumped=True, tx=tx)
    assert pulser.inductor[0] > 0.0
    pulser.time = pulser.inductor_time
    pulser._network_until(1e-6, dumped=True, tx=tx)
    assert not pulser.inductor.any()


def test_grounded_network_follows_the_clamped_freewheel():
    pulser, tx = freewheeling(0.03)
    pulser._network_until(100e-9, dumped=False, tx=tx)
    later, la, _ = pulser.inductor
    assert -later == pytest.approx(pulser._clamped(0.03, 100e-9), rel=0.02)
    assert abs(la) < 0.05


def test_transducer_short_must_outlast_the_gap_to_the_charge():
    pulser = plant.Plant(blocks(), bench={"short_r": 1e3})
    with pytest.raises(search.ParameterError, match="short ends"):
        pulser.fire(0.0, 4, 131, 52)


def test_first_frame_finds_dump_high_since_long_before():
    # At slow_cold the short's RC reaches a lower supply, and the first frame must still find it charged.
    pulser = plant.Plant(blocks(vdd=1.08, run_delay_ns=3.0))
    pulser.fire(0.0, 4, 131, 52)
    assert pulser.last["held_v"] > 0


def test_depletion_capacitance_at_known_biases():
    assert plant.depletion_c(5e-12, 0.0) == pytest.approx(5e-12)
    assert plant.depletion_c(5e-12, -3.0) == pytest.approx(2.5e-12)
    assert plant.depletion_c(5e-12, 0.5 - 1e-9) == pytest.approx(plant.depletion_c(5e-12, 0.5 + 1e-9), rel=1e-6)
    assert plant.depletion_c(5e-12, 0.7) > plant.depletion_c(5e-12, 0.5)


def test_ring_current_follows_the_lx_charge():
    lossless = {"rind": 0.0, "ron_return": 0.0, "clx": 20e-12,
                "low_diode": {"is": 1e-14, "n": 1.0, "rs": 0.0, "cjo": 0.0},
                "high_diode": {"is": 1e-12, "n": 1.6, "rs": 0.0, "cjo": 0.0}}
    pulser = plant.Plant(blocks(), bench=lossless)
    current, seconds = pulser._ring(30.0)
    start, clamp = 30.0 + pulser._diode_volts(plant.HANDOVER_A), pulser._body_volts(current)
    assert current == pytest.approx(np.sqrt((start ** 2 - clamp ** 2) * 20e-12 / pulser.lind), rel=1e-3)
    assert np.pi / 2 * np.sqrt(pulser.lind * 20e-12) < seconds < np.pi * np.sqrt(pulser.lind * 20e-12)


# SEARCH
def test_search_ends_on_the_largest_code_below():
    def judge(frame, level, code):
        return code > 173, True

    found = search.calibrate(judge)
    assert found.codes[search.TOP_LEVEL] == 173
    assert [trial.code for trial in found.trials[:8]] == [128, 192, 160, 176, 168, 172, 174, 173]
    assert found.frames == search.CONSTANTS["SETTLE_FRAMES"] + search.CONSTANTS["SEARCH_FRAMES"]


def test_invalid_decision_counts_as_above():
    found = search.calibrate(lambda frame, level, code: (False, False))
    assert found.codes == [0] * search.LEVELS
    assert found.range_err


def test_coarse_bound_decides_without_a_pulse():
    fired = []

    def judge(frame, level, code):
        fired.append((level, code))
        return False, True

    found = search.calibrate(judge)
    assert found.codes[search.TOP_LEVEL] == 255
    bound = search.charge_clocks(search.TOP_LEVEL, 255)
    lower = [trial for trial in found.trials if trial.level == 3]
    assert all(trial.fired == (search.charge_clocks(3, trial.code) <= bound) for trial in lower)
    assert len(fired) == sum(trial.fired for trial in found.trials)


def test_model_search_lands_within_a_step_of_the_level():
    parameters = blocks()
    trim = calibration.production_trim(parameters)
    assert trim == 32
    found = calibration.power_up(parameters, {}, trim)
    assert not found.calibration.range_err
    for level, error in enumerate(found.errors):
        assert -0.6 < error <= 0.0, f"level {level}: {error:+.3f} V"


def test_production_trim_follows_the_bank_ratio():
    low = blocks(bank_ratio_trim=[ratio * 0.95 for ratio in plant.design_parameters()["bank_ratio"]])
    high = blocks(bank_ratio_trim=[ratio * 1.05 for ratio in plant.design_parameters()["bank_ratio"]])
    assert calibration.production_trim(low) < 32 < calibration.production_trim(high)


def test_worst_error_keeps_the_sign_in_both_orders():
    class Found:
        def __init__(self, errors):
            self.errors = errors

    rows = [({"n": 1}, Found([0.1, -0.5])), ({"n": 2}, Found([0.4, 0.2]))]
    assert calibration.worst_error(rows)[0] == -0.5
    assert calibration.worst_error(rows[::-1])[0] == -0.5


# FRAME AGREEMENT
def test_frames_are_fired_in_order_with_the_state_carried():
    parameters = blocks()
    held = calibration.frames_held(parameters, {}, 32, [200, 160])
    alone = plant.Plant(parameters)
    alone.fire(0.0, 4, 200, 52)
    assert held[0] == pytest.approx(alone.last["held_v"], abs=1e-9)
    sequence = plant.Plant(parameters)
    sequence.fire(calibration.SETTLE_S, 4, 200, 52)
    sequence.fire(calibration.SETTLE_S + calibration.FRAME_S, 4, 160, 52)
    assert held[1] == pytest.approx(sequence.last["held_v"], abs=1e-9)


def test_worst_frame_difference_keeps_sign_and_frame_in_both_orders():
    model = [30.010, 33.600, 29.990]
    circuit = [30.000, 33.450, 30.150]
    assert calibration.worst_frame_difference(model, circuit) == (pytest.approx(-0.160), 2)
    assert calibration.worst_frame_difference(model[::-1], circuit[::-1]) == (pytest.approx(-0.160), 0)
    assert calibration.worst_frame_difference([33.600, 30.0], [33.450, 30.1]) == (pytest.approx(0.150), 0)
    assert calibration.worst_frame_difference([30.0, 33.600], [30.1, 33.450]) == (pytest.approx(0.150), 1)


@pytest.mark.parametrize("model, circuit", [([30.0, 31.0], [30.0]), ([], []), ([30.0, float("nan")], [30.0, 31.0]),
                                            ([30.0, "31.0 V"], [30.0, 31.0])])
def test_missing_or_garbled_frames_fail(model, circuit):
    with pytest.raises(search.ParameterError):
        calibration.worst_frame_difference(model, circuit)


# BAD PARAMETERS
def test_missing_parameter_fails():
    parameters = blocks()
    del parameters["tap_v"]
    with pytest.raises(search.ParameterError, match="tap_v"):
        plant.Plant(parameters)


@pytest.mark.parametrize("change", [{"bank_ratio": [0.08] * 4}, {"tap_delay_ns": [2.0, 7.0, 6.0, 17.0]},
                                    {"offset_mv": float("nan")}, {"tap_v": {"3": 0.9, "52": 0.8, "91": 0.95}}])
def test_garbled_parameter_fails(change):
    with pytest.raises(search.ParameterError):
        plant.Plant(blocks(**change))


@pytest.mark.parametrize("line, change", [(".param c0=470p", ".param c0=lots"), ("cla la gnd 5p", ""),
                                          ("dchg la bat dbody", ""), ("dret gnd la dbody", ""),
                                          ("rs=0.1 cjo=5p", "rs=0.1")])
def test_garbled_bench_model_fails(tmp_path, line, change):
    text = Path(plant.PULSER).read_text()
    assert line in text
    broken = tmp_path / "pulser.spice"
    broken.write_text(text.replace(line, change))
    with pytest.raises(search.ParameterError):
        plant.bench_models(broken)


def test_missing_bench_model_fails(tmp_path):
    with pytest.raises(search.ParameterError):
        plant.bench_models(tmp_path / "missing.spice")


def test_package_errors_are_the_model_errors(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam int FRAME_CLOCKS = 100;\n  localparam int SETTLE_FRAMES = 1;\n"
                    "  localparam int SEARCH_FRAMES = 32;\n  localparam int WINDOW30_START = 12;\n"
                    "  localparam int DELAY_WAIT_CLOCKS = 21;\nendpackage\n")
    with pytest.raises(search.ParameterError, match="32 search frames"):
        search.package_constants(path)
    with pytest.raises(search.ParameterError):
        search.package_constants(tmp_path / "missing.sv")


def test_tap_outside_the_string_fails():
    with pytest.raises(search.ParameterError):
        plant.tap_volts(plant.design_parameters()["tap_v"], 95)
