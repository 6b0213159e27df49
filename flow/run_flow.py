import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OPENROAD = FLOW_HOME.parent / "tools/install/OpenROAD/bin/openroad"
NUM_CORES = 2
STAGE = "ihp-sg13g2/ampcal_ctrl/base"

# CORNERS
# name: (Liberty, capacitance scale). The kit has no 0 C slow or 70 C fast view, so the nearest in voltage serve.
KIT_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": (KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": (KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
RCX_RULES = FLOW_HOME / "platforms/ihp-sg13g2/IHP_rcx_patterns.rules"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, timeout):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=log.parent, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} timed out after {timeout} s; see {log}")
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def route_violations(work):
    log = work / "logs" / STAGE / "5_2_route.log"
    if not log.is_file():
        fail(f"no detailed routing log at {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        fail(f"no violation count in {log}")
    return int(counts[-1])


def corner_slacks(work, corner, env):
    lib, scale = CORNERS[corner]
    reports = work / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    env = dict(env, AMPCAL_ODB=str(work / "results" / STAGE / "6_final.odb"), AMPCAL_LIB=str(lib),
               AMPCAL_SDC=str(FLOW / "ampcal_ctrl.sdc"), AMPCAL_RCX=str(RCX_RULES),
               AMPCAL_CAP_SCALE=str(scale), AMPCAL_REPORTS=str(reports))
    command = [str(OPENROAD), "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit", str(FLOW / "corner_sta.tcl")]
    text = run(command, reports / "sta.log", env, timeout=600)
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack = (-?\d+\.\d+)$", text, re.M)
        # An unconstrained design reports an infinite slack.
        if len(found) != 1 or abs(float(found[0])) > 1e3:
            fail(f"no {check} slack at the {corner} corner; see {reports / 'sta.log'}")
        slacks[check] = float(found[0])
    return slacks


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    for path in (FLOW_HOME / "Makefile", OPENROAD, RCX_RULES, *(lib for lib, _ in CORNERS.values())):
        if not path.is_file():
            fail(f"missing {path}")

    # ORFS RUN
    # Every run starts clean, since the flow's makefile does not follow changes of the configuration.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    # The final report draws its images off screen only when no display is named.
    env.pop("DISPLAY", None)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    run(command, work / "flow.log", env, timeout=1800)
    for result in ("6_final.odb", "6_final.gds"):
        if not (work / "results" / STAGE / result).is_file():
            fail(f"the flow wrote no {result}")

    # FIGURES
    figures = {}
    for corner in CORNERS:
        slacks = corner_slacks(work, corner, env)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    figures["route_violations"] = route_violations(work)

    order = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations")
    for name in order:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
