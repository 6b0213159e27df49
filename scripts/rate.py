import argparse
import re
import time

import simulate

STOP_S = 1.2e-6  # the settle frame's first two delay-trim trials
TRIM = 32
PULSER = simulate.BENCH_PULSER + "\nvtx_req tx_req 0 0"
RUSAGE = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
          "analysis_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)", "load_s": r"Transient load time\s*=\s*([0-9.eE+-]+)",
          "iterations": r"Transient iterations\s*=\s*(\d+)"}


def read_rusage(log):
    """Time points, iterations and seconds of the transient, from the log of `rusage all`; each exactly once."""
    figures = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(rf"(?m)^\s*{pattern}\s*$", log)
        if len(found) != 1:
            raise simulate.SimulationError(f"rusage: {len(found)} lines for {name}, one expected")
        figures[name] = float(found[0])
    if figures["accepted"] < 2 or figures["analysis_s"] <= 0 or not 0 <= figures["load_s"] <= figures["analysis_s"]:
        raise simulate.SimulationError(f"rusage figures make no sense: {figures}")
    return figures


def deck(setting, logic, steps_file=None, solver=None):
    """The whole circuit from reset at the setting's corner, with `rusage all` after the transient."""
    control = [*(solver or simulate.SOLVER), f"tran 1n {STOP_S:g} 0 20n"]
    if steps_file:
        control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {steps_file} v(xip.stop)"]
    control.append("rusage all")
    return simulate.ip_deck(setting, "whole-circuit rate", PULSER + "\n" + simulate.pins(TRIM, 4), "\n".join(control), logic)


def main():
    parser = argparse.ArgumentParser(description="Time points and seconds of a 1.2 us whole-circuit run from reset")
    parser.add_argument("--steps", action="store_true", help="also write the accepted time points to rate_steps.txt")
    parser.add_argument("--candidate", action="store_true", help="with the candidate solver options of make accuracy-check")
    arguments = parser.parse_args()

    setting = simulate.Setting("rate")
    logic = simulate.compile_logic(setting, "rate_logic")
    started = time.monotonic()
    log = simulate.run(setting, "rate", deck(setting, logic, "rate_steps.txt" if arguments.steps else None,
                                         simulate.CANDIDATE_SOLVER if arguments.candidate else None))
    figures = read_rusage(log)
    print(f"accepted_points = {figures['accepted']:.0f}")
    print(f"rejected_points = {figures['rejected']:.0f}")
    print(f"iterations = {figures['iterations']:.0f}")
    print(f"analysis_s = {figures['analysis_s']:.2f}")
    print(f"load_s = {figures['load_s']:.2f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    simulate.bench_main("rate", main)
