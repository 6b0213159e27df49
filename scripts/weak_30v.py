import calibrate
import measure
import simulate

# The weak end of the 30 V range: 3.0 V battery, inductor and C0 at +20%, about 1360 ns of charge.
CASE = [".param vbat=3.0 lind=12u c0=564p"]


def main():
    setting = simulate.Setting("weak_30v")
    trim, _ = simulate.trim_search(setting)
    print(f"trim = {trim}")
    searched = calibrate.held_frames(setting, "weak30", simulate.compile_logic(setting, "weak30", "frames30"), trim, 9, CASE)
    if len(searched) != 9 or any(frame.level != 4 for frame in searched):
        raise simulate.SimulationError(f"{len(searched)} frames at levels {[frame.level for frame in searched]}, nine at 30 V expected")
    final = measure.search_result(searched[:8])
    if final is None:
        raise simulate.SimulationError("the 30 V search kept no code")
    for index, frame in enumerate(searched, 1):
        print(f"frame{index}_code = {frame.code}")
        print(f"frame{index}_held_v = {frame.held_v:.4f}")
    print(f"weak30_code = {final.code}")
    print(f"weak30_range_err = {int(final.code in (0, 255))}")
    print(f"weak30_error_v = {searched[8].held_v - 30.0:.4f}")

    # The same code fired alone, as an operating pulse fires it, with no frame before it
    logic = simulate.compile_logic(setting, "alone30", "frames30", [("ALONE_CODE", final.code)])
    alone = calibrate.held_frames(setting, "alone30", logic, trim, 1, CASE)
    if len(alone) != 1 or alone[0].code != final.code:
        raise simulate.SimulationError("the code fired alone did not fire once")
    print(f"weak30_alone_error_v = {alone[0].held_v - 30.0:.4f}")
    print(f"alone_minus_ninth_v = {alone[0].held_v - searched[8].held_v:.4f}")


if __name__ == "__main__":
    simulate.bench_main("weak_30v", main)
