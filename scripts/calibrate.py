import json
import sys
from pathlib import Path

import measure
import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, calibration, plant, search  # noqa: E402

PULSER = simulate.BENCH_PULSER + "\nvtx_req tx_req 0 0"
START_S = simulate.RESET_RELEASE_S + simulate.SETTLE_S + 10e-9


def held_traces(setting, name, logic, trim, frames, overrides=(), extra=()):
    """Traces of the 30 V level's frames after the settle frame, which trims the fine taps first."""
    deck = simulate.ip_deck(setting, name, PULSER + "\n" + simulate.pins(trim, 4),
                            simulate.traces_control(START_S + frames * simulate.FRAME_S, f"{name}.txt", extra=extra),
                            logic, overrides)
    simulate.run(setting, name, deck)
    return simulate.read_traces(setting.folder / f"{name}.txt", extra)


def held_frames(setting, name, logic, trim, frames, overrides=()):
    return measure.frames(held_traces(setting, name, logic, trim, frames, overrides), setting.vdd)


def model_code(setting, searched, conditions=None):
    """The model's trim and final 30 V code at this corner, from block simulations of the same netlist, and its
    held voltage of the transistors' own frames, fired in the same order. The conditions default to the
    header's battery with nominal L, C0 and top capacitor.

    The transistors' transient has no noise and no mismatch, so the model runs without both.
    """
    parameters = blocks.measure_static(setting)
    trim = calibration.production_trim(parameters)
    parameters.update(blocks.measure_offset(setting, plant.tap_volts(parameters["tap_v"], trim + search.TAP_BASE), 0))
    parameters.update(noise_uv=0.0, offset_sigma_mv=0.0)
    (setting.folder / "block_parameters.json").write_text(json.dumps(parameters, indent=1))
    conditions = conditions or {"vbat": blocks.header_parameter(setting.header, "vbat")}
    found = calibration.power_up(parameters, conditions, trim)
    held = calibration.frames_held(parameters, conditions, trim, [frame.code for frame in searched])
    return trim, found.calibration.codes[search.TOP_LEVEL], found.searched_v[search.CODE_BITS - 1], held


def print_frame_agreement(model_frames, searched):
    """The model's held voltage minus the transistors' on each frame, and the largest."""
    for index, (model_v, frame) in enumerate(zip(model_frames, searched), 1):
        print(f"frame{index}_model_minus_mv = {1e3 * (model_v - frame.held_v):.1f}")
    worst, frame = calibration.worst_frame_difference(model_frames, [frame.held_v for frame in searched])
    print(f"model_frame_error_worst_frame = {frame + 1}")
    print(f"model_frame_error_max_mv = {1e3 * abs(worst):.1f}")


def search_and_alone(setting, trim, overrides=(), extra=()):
    """The 30 V search's eight frames and its final code fired again as a ninth, then that code fired alone
    in a run of its own. Returns the search's traces, its nine frames and the frame fired alone."""
    traces = held_traces(setting, "search30", simulate.compile_logic(setting, "cal30", "frames30"), trim, 9,
                         overrides, extra)
    searched = measure.frames(traces, setting.vdd)
    if len(searched) != 9 or any(frame.level != 4 for frame in searched):
        raise simulate.SimulationError(f"{len(searched)} frames at levels {[frame.level for frame in searched]}, nine at 30 V expected")
    final = measure.search_result(searched[:8])
    if final is None or searched[8].code != final.code:
        raise simulate.SimulationError(f"the ninth pulse fired {searched[8].code}, the search kept {final.code if final else 'nothing'}")
    for index, frame in enumerate(searched, 1):
        print(f"frame{index}_code = {frame.code}")
        print(f"frame{index}_held_v = {frame.held_v:.4f}")

    # The same code with no frame before it, as an operating pulse fires it
    logic = simulate.compile_logic(setting, "alone30", "frames30", [("ALONE_CODE", final.code)])
    alone = held_frames(setting, "alone30", logic, trim, 1, overrides)
    if len(alone) != 1 or alone[0].code != final.code:
        raise simulate.SimulationError("the code fired alone did not fire once")
    return traces, searched, alone[0]


def main():
    setting = simulate.Setting("calibrate")
    trim, judged = simulate.trim_search(setting)
    print(f"trim = {trim}")
    print(f"trim_trials = {len(judged)}")

    _, searched, alone = search_and_alone(setting, trim)
    ninth = searched[8]
    print(f"cal30_code = {ninth.code}")
    print(f"cal30_error_v = {ninth.held_v - 30.0:.4f}")
    print(f"alone_minus_ninth_v = {alone.held_v - ninth.held_v:.4f}")

    model_trim, model_final, model_eighth_v, model_frames = model_code(setting, searched)
    print(f"model_trim = {model_trim}")
    print(f"model_cal30_code = {model_final}")
    print(f"model_eighth_held_v = {model_eighth_v:.4f}")
    print(f"model_code_diff = {model_final - ninth.code}")
    print_frame_agreement(model_frames, searched)


if __name__ == "__main__":
    simulate.bench_main("calibrate", main, (search.ParameterError,))
