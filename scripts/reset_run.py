import numpy as np

import measure
import simulate

RESET_S = 2.9e-6          # inside the first 30 V charge, which runs from 2.2 to about 3.08 us
FRAMES_AFTER = 3
# The failing case of the plan's review: 4.2 V battery, inductor and C0 at -20%.
CASE = [".param vbat=4.2 lind=8u c0=376p"]


def main():
    setting = simulate.Setting("reset_run")
    logic = simulate.compile_logic(setting, "search", "search", [("RESET_AGAIN_NS", round(RESET_S * 1e9))])
    stimulus = "\n".join([simulate.BENCH_PULSER, "vtx_req tx_req 0 0", simulate.pins(32, 4)])
    stop_s = RESET_S + 60e-9 + simulate.SETTLE_S + FRAMES_AFTER * simulate.FRAME_S
    deck = simulate.ip_deck(setting, "reset_run", stimulus, simulate.traces_control(stop_s, "reset_run.txt", extra=["dump"]),
                            logic, CASE)
    simulate.run(setting, "reset_run", deck)
    table = simulate.read_traces(setting.folder / "reset_run.txt", ["dump"])
    time, half = table["time"], setting.vdd / 2

    dumps = measure.crossings(time, table["dump"], half)
    after = dumps[dumps > RESET_S]
    if not len(after) or after[0] > RESET_S + 5e-9:
        raise simulate.SimulationError("dump did not rise within 5 ns of the reset")
    releases = measure.crossings(time, table["dump"], half, rising=False)
    restart = releases[releases > RESET_S + 50e-9]
    if not len(restart):
        raise simulate.SimulationError("the search did not start again")
    found = [frame for frame in measure.frames(table, setting.vdd) if frame.strobe_s > restart[0]]
    print(f"dump_delay_ns = {(after[0] - RESET_S) * 1e9:.2f}")
    print(f"tx_at_restart_v = {measure.value_at(time, table['tx'], restart[0]):.4f}")
    print(f"att_min_v = {np.min(table['att']):.4f}")
    for index, frame in enumerate(found, 1):
        print(f"restart_frame{index}_code = {frame.code}")
        print(f"restart_frame{index}_held_v = {frame.held_v:.4f}")
        print(f"restart_frame{index}_below = {int(frame.below)}")


if __name__ == "__main__":
    simulate.bench_main("reset_run", main)
