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
    traces, searched, alone = calibrate.search_and_alone(setting, trim, CASE, ("range_err",))
    ninth = searched[8]
    print(f"weak30_code = {ninth.code}")

    # The logic judges its range when it stores the code, before the ninth frame fires it.
    range_err = measure.value_at(traces["time"], traces["range_err"], traces["time"][-1]) > setting.vdd / 2
    print(f"range_err = {int(range_err)}")
    if range_err != (ninth.code in RANGE_CODES):
        raise simulate.SimulationError(f"range_err is {int(range_err)} on code {ninth.code}")
    print(f"weak30_error_v = {ninth.held_v - 30.0:.4f}")
    print(f"weak30_alone_error_v = {alone.held_v - 30.0:.4f}")
    print(f"alone_minus_ninth_v = {alone.held_v - ninth.held_v:.4f}")

    # MODEL ON THE SAME FRAMES
    model_trim, model_final, _, model_frames = calibrate.model_code(setting, searched, CONDITIONS)
    print(f"model_trim = {model_trim}")
    print(f"model_weak30_code = {model_final}")
    calibrate.print_frame_agreement(model_frames, searched)


if __name__ == "__main__":
    simulate.bench_main("weak_30v", main, (search.ParameterError,))
