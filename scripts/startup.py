import numpy as np

import measure
import simulate
import step_phases

CALIBRATION_END_S = (simulate.RESET_RELEASE_S + simulate.SETTLE_S
                     + simulate.CONSTANTS["SEARCH_FRAMES"] * simulate.FRAME_S + 10e-9)
FIRST_PULSE_S = 84e-6
# An operating frame lasts at most 2.5 us. The battery steps 1.5 us before a pulse, after the last one ended.
SPACING_S = 5e-6
BATTERY_LEAD_S = 1.5e-6
# Level and battery of each operating pulse. Each level alternates upper and lower windows, upper first,
# so the 10 V pulses at 3.6 V must raise no flag, the 30 V one at 4.2 V drift_hi and the one at 3.0 V drift_lo.
PULSES = [(0, 3.6), (0, 3.6), (4, 4.2), (4, 3.0)]


def stimulus(trim):
    """Battery steps, level pins and transmit requests, as PWL sources."""
    battery, level_bits, request = [(0, 3.6)], {bit: [(0, 0)] for bit in range(3)}, [(0, 0)]
    for index, (level, volts) in enumerate(PULSES):
        start = FIRST_PULSE_S + index * SPACING_S
        if volts != battery[-1][1]:
            battery += [(start - BATTERY_LEAD_S, battery[-1][1]), (start - BATTERY_LEAD_S + 10e-9, volts)]
        for bit in range(3):
            high = level >> bit & 1
            if high != level_bits[bit][-1][1]:
                level_bits[bit] += [(start - 1e-6, level_bits[bit][-1][1]), (start - 0.9998e-6, high)]
        request += [(start - 5e-9, 0), (start - 4.8e-9, 1), (start + 200e-9, 1), (start + 200.2e-9, 0)]

    def pwl(points, high=None):
        return "pwl(" + " ".join(f"{time * 1e9:.3f}n {(high if value else 0) if high else value}" for time, value in points) + ")"

    lines = ["vcell cell 0 " + pwl(battery), "rcell cell bat 0.1",
             "xcore bat lx tx chg dump vdd 0 pulser_core", "xtx tx 0 transducer", "xtop tx att 0 top_cap",
             "vtx_req tx_req_s 0 " + pwl(request, "{vdd}"),
             "xreq tx_req tx_req_s vddd 0 sg13g2_buf_1"]
    lines += [f"vlevel{bit} level{bit} 0 " + pwl(level_bits[bit], "{vdd}") for bit in range(3)]
    lines += [f"vtrim{bit} trim{bit} 0 {{{'vdd' if trim >> bit & 1 else 0}}}" for bit in range(6)]
    return "\n".join(lines)


def main():
    setting = simulate.Setting("startup")
    logic = simulate.compile_logic(setting, "ampcal_ctrl")
    trim, _ = simulate.trim_search(setting)
    print(f"trim = {trim}")

    extra = ["drift_hi", "drift_lo", "cal_done", "range_err"]
    stop_s = FIRST_PULSE_S + len(PULSES) * SPACING_S
    control = simulate.traces_control(stop_s, "startup.txt", 2e-9, extra, steps="startup_steps.txt")
    log = simulate.run(setting, "startup", simulate.ip_deck(setting, "startup", stimulus(trim), control, logic), minutes=60)
    rusage = simulate.read_rusage(log)
    print(f"accepted_points = {rusage['accepted']:.0f}")
    print(f"analysis_minutes = {rusage['analysis_s'] / 60:.1f}")
    print("\n".join(step_phases.report(step_phases.count(step_phases.read(setting.folder / "startup_steps.txt"), setting.vdd))))
    table = simulate.read_traces(setting.folder / "startup.txt", extra)
    found = measure.frames(table, setting.vdd)

    searched = [frame for frame in found if frame.strobe_s < CALIBRATION_END_S]
    errors = measure.level_errors(searched)
    for level, error in errors.items():
        print(f"level{level}_error_v = {error:.4f}")
    print(f"levels_error_max_v = {abs(measure.worst(list(errors.values()))):.4f}")
    if measure.value_at(table["time"], table["cal_done"], CALIBRATION_END_S + 1e-6) < setting.vdd / 2:
        raise simulate.SimulationError("cal_done did not rise after the 40 frames")
    print(f"range_err = {int(measure.value_at(table['time'], table['range_err'], CALIBRATION_END_S + 1e-6) > setting.vdd / 2)}")

    pulses = [frame for frame in found if frame.strobe_s > CALIBRATION_END_S]
    if len(pulses) != len(PULSES):
        raise simulate.SimulationError(f"{len(pulses)} operating pulses fired, {len(PULSES)} requested")
    lower, disagree = {}, 0
    for index, (frame, (level, volts)) in enumerate(zip(pulses, PULSES), 1):
        is_lower = lower.get(level, False)
        lower[level] = not is_lower
        flag_name = "drift_lo" if is_lower else "drift_hi"
        flag = measure.value_at(table["time"], table[flag_name], frame.strobe_s + 1e-6) > setting.vdd / 2
        expected = measure.drift_expected(frame.held_v, level, is_lower)
        disagree += flag != expected
        print(f"pulse{index}_held_v = {frame.held_v:.4f}")
        print(f"pulse{index}_{flag_name} = {int(flag)}")
    print(f"drift_errors = {disagree}")
    np.savez_compressed(setting.folder / "startup_traces.npz", **{name: table[name] for name in ("time", "tx", "att", "vth", "strobe")})


if __name__ == "__main__":
    simulate.bench_main("startup", main)
