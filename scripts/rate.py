import argparse
import time

import simulate
import step_phases

STOP_S = 1.2e-6  # the settle frame's first two delay-trim trials
TRIM = 32
PULSER = simulate.BENCH_PULSER + "\nvtx_req tx_req 0 0"


def deck(setting, logic, steps_file=None, solver=None):
    """The whole circuit from reset at the setting's corner, with `rusage all` after the transient."""
    control = [*(solver or simulate.SOLVER), f"tran 1n {STOP_S:g} 0 20n"]
    if steps_file:
        control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {steps_file} {' '.join(step_phases.STEP_NODES)}"]
    control.append("rusage all")
    return simulate.ip_deck(setting, "whole-circuit rate", PULSER + "\n" + simulate.pins(TRIM, 4), "\n".join(control), logic)


def main():
    parser = argparse.ArgumentParser(description="Time points and seconds of a 1.2 us whole-circuit run from reset")
    parser.add_argument("--steps", action="store_true", help="also write the accepted time points to rate_steps.txt")
    parser.add_argument("--candidate", action="store_true", help="with the candidate solver options of make accuracy-check")
    arguments = parser.parse_args()

    setting = simulate.Setting("rate-candidate" if arguments.candidate else "rate")
    logic = simulate.compile_logic(setting, "rate_logic")
    started = time.monotonic()
    log = simulate.run(setting, "rate", deck(setting, logic, "rate_steps.txt" if arguments.steps else None,
                                         simulate.CANDIDATE_SOLVER if arguments.candidate else None))
    figures = simulate.read_rusage(log)
    print(f"accepted_points = {figures['accepted']:.0f}")
    print(f"rejected_points = {figures['rejected']:.0f}")
    print(f"iterations = {figures['iterations']:.0f}")
    print(f"analysis_s = {figures['analysis_s']:.2f}")
    print(f"load_s = {figures['load_s']:.2f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if arguments.steps:
        print("\n".join(step_phases.report(step_phases.count(step_phases.read(setting.folder / "rate_steps.txt"), setting.vdd))))


if __name__ == "__main__":
    simulate.bench_main("rate", main)
