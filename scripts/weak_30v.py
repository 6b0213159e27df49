import calibrate
import measure
import simulate
from model import search

# The weak end of the 30 V range: 3.0 V battery, inductor and C0 at +20%, about 1360 ns of charge.
CASE = [".param vbat=3.0 lind=12u c0=564p"]
CONDITIONS = {"vbat": 3.0, "l_scale": 1.2, "c0_scale": 1.2}
RANGE_CODES = (0, 255)


def main():
    setting = simulate.Setting("weak_30v")
    trim, _ = simulate.trim_search(setting)
    print(f"trim = {trim}")
    logic = simulate.compile_logic(setting, "weak30", "frames30")
    traces = calibrate.held_traces(setting, "weak30", logic, trim, 9, CASE, ("range_err",))
    searched = measure.frames(traces, setting.vdd)
    if len(searched) != 9 or any(frame.level != 4 for frame in searched):
        raise simulate.SimulationError(f"{len(searched)} frames at levels {[frame.level for frame in searched]}, nine at 30 V expected")
    final = measure.search_result(searched[:8])
    ninth = searched[8]
    if final is None or ninth.code != final.code:
        raise simulate.SimulationError(f"the ninth pulse fired {ninth.code}, the search kept {final.code if final else 'nothing'}")
    for index, frame in enumerate(searched, 1):
        print(f"frame{index}_code = {frame.code}")
        print(f"frame{index}_held_v = {frame.held_v:.4f}")
    print(f"weak30_code = {final.code}")
    # The logic judges its range when it stores the code, before the ninth frame fires it.
    range_err = measure.value_at(traces["time"], traces["range_err"], traces["time"][-1]) > setting.vdd / 2
    print(f"range_err = {int(range_err)}")
    if range_err != (final.code in RANGE_CODES):
        raise simulate.SimulationError(f"range_err is {int(range_err)} on code {final.code}")
    print(f"weak30_error_v = {ninth.held_v - 30.0:.4f}")

    # The same code fired alone, as an operating pulse fires it, with no frame before it
    logic = simulate.compile_logic(setting, "alone30", "frames30", [("ALONE_CODE", final.code)])
    alone = calibrate.held_frames(setting, "alone30", logic, trim, 1, CASE)
    if len(alone) != 1 or alone[0].code != final.code:
        raise simulate.SimulationError("the code fired alone did not fire once")
    print(f"weak30_alone_error_v = {alone[0].held_v - 30.0:.4f}")
    print(f"alone_minus_ninth_v = {alone[0].held_v - ninth.held_v:.4f}")

    # MODEL ON THE SAME FRAMES
    model_trim, model_final, _, model_frames = calibrate.model_code(setting, searched, CONDITIONS)
    print(f"model_trim = {model_trim}")
    print(f"model_weak30_code = {model_final}")
    calibrate.print_frame_agreement(model_frames, searched)


if __name__ == "__main__":
    simulate.bench_main("weak_30v", main, (search.ParameterError,))
