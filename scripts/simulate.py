import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import measure
import step_phases

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HAND_CORNERS = {"tt": ("tt", "typ", 1.2, 27), "slow_cold": ("ss", "wcs", 1.08, 0), "fast_hot": ("ff", "bcs", 1.32, 70)}
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b(?!: time reversal .* in Icarus Shim VPI).*|Timestep too small.*|"
                    r"simulation\(s\) aborted.*|no such vector.*")
# d_cosim reports each analog step that was rejected after Icarus had moved on. The logic acts only on
# clock edges, and every bench checks the fired codes against the decisions in the waveforms.
REVERSALS = re.compile(r"(?m)^Error: time reversal .* in Icarus Shim VPI")
TRACES = ["v(tx)", "v(xip.run)", "v(xip.stop)", "v(xip.fs1)", "v(xip.fs0)", "v(xip.strobe)", "v(xip.dec_q)",
          "v(xip.valid_q)", "v(xip.sel15)", "v(xip.sel20)", "v(xip.sel25)", "v(xip.sel30)", "v(att)", "v(xip.vth)"]
IP_INSTANCE = ("xip att vref chg dump trim5 trim4 trim3 trim2 trim1 trim0 level2 level1 level0 tx_req "
               "busy cal_done range_err drift_hi drift_lo vdda vddd 0 ampcal")
# The bench pulser, transducer and top capacitor on the IP's att and chg/dump nets
BENCH_PULSER = "\n".join(["xbat bat 0 battery", "xcore bat lx tx chg dump vdd 0 pulser_core", "xtx tx 0 transducer",
                          "xtop tx att 0 top_cap"])
TRACE_NAMES = ["tx", "run", "stop", "fs1", "fs0", "strobe", "dec", "valid", "sel15", "sel20", "sel25", "sel30", "att", "vth"]


class SimulationError(RuntimeError):
    """ngspice failed, or its run holds no usable result."""


def bench_main(name, main, errors=(), transistors=True):
    """Run a bench; a failed simulation, measurement or model ends it with a non-zero exit."""
    started = time.monotonic()
    try:
        main()
    except (SimulationError, measure.MeasureError, *errors) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
    if transistors:
        print(f"figures from transistors: {netlist_origin()}")
    print(f"{name} took {(time.monotonic() - started) / 60:.1f} min")


def netlist_origin():
    """Which blocks the run simulated from an extraction, as the sign-off tool's netlist marks them."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return "every block from its schematic (hand run)"
    marks = re.findall(r"(?m)^\* (\w+), extracted by Magic$", Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    return f"{', '.join(marks)} extracted, the other blocks schematic" if marks else "every block from its schematic"


class Setting:
    """Where a bench runs: the tool's header and netlist when it runs the bench, else a hand-made corner, tt unless named."""

    def __init__(self, name, corner=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / f"{name}-{self.corner}"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.process = os.environ.get("SIGNOFF_PROCESS", HAND_CORNERS.get(self.corner, HAND_CORNERS["tt"])[0])
        self.vdd = float(os.environ.get("SIGNOFF_VDD", HAND_CORNERS.get(self.corner, HAND_CORNERS["tt"])[2]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", HAND_CORNERS.get(self.corner, HAND_CORNERS["tt"])[3]))
        self.from_tool = "SIGNOFF_HEADER" in os.environ
        if self.from_tool:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
        else:
            process, passive, vdd, temp = HAND_CORNERS[self.corner]
            self.header = "\n".join([f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{passive}",
                                     f".lib {MODELS}/cornerCAP.lib cap_{passive}", f".temp {temp}", f".param vdd={vdd}",
                                     ".param vbat=3.6 vref=1.0", ".option method=gear reltol=1e-4"])
            self.netlist = "\n".join(f'.include "{ROOT / "cells" / name}.spice"'
                                     for name in ("atten_bank", "ref_string", "comparator", "delay_line"))
            self.netlist += f'\n.include "{STDCELLS}"'


def hand_init():
    """A run-time copy of the kit's ngspice start-up file, with one thread, for runs outside the sign-off tool."""
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    kit = (MODELS.parent / ".spiceinit").read_text()
    # Parallel hand runs start here at once, so the file is replaced whole rather than rewritten.
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=".spiceinit.", delete=False) as scratch:
        scratch.write(kit + "\nset num_threads=1\n")
    Path(scratch.name).replace(folder / ".spiceinit")
    return folder


def ip_deck(setting, title, stimulus, control, logic, overrides=()):
    """The IP with its supplies and clock, the given stimulus and control block, and the logic's compiled image."""
    # ngspice lowers the case of sim_args, so the image is named from the run folder, in lower case.
    image = f"./{Path(logic).name}"
    if image != image.lower() or Path(logic).parent != setting.folder:
        raise SimulationError(f"{logic} must lie in the run folder and have a lower-case name")
    lines = [f"* {title}", setting.header, setting.netlist, f'.include "{ROOT / "bench" / "pulser.spice"}"', *overrides,
             (ROOT / "cells" / "ampcal.spice").read_text().replace("$ROOT/build/rtl/cosim_top.vvp", image),
             (ROOT / "bench" / "supplies.spice").read_text(), IP_INSTANCE, stimulus,
             ".control", "set num_threads=1", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(setting, name, deck, minutes=30):
    """Run one deck in the setting's folder; return the log. Any ngspice error is a failure."""
    path = setting.folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if not setting.from_tool:
        environment["SPICE_USERINIT_DIR"] = str(hand_init())
    started = time.monotonic()
    lines = []
    with subprocess.Popen(["ngspice", "-b", path.name], cwd=setting.folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        watchdog = threading.Timer(minutes * 60, process.kill)
        watchdog.start()
        try:
            for line in process.stdout:
                lines.append(line)
                # Hand runs show each search frame as it ends, with the wall time so far.
                if not setting.from_tool and line.startswith("frame at "):
                    print(f"{(time.monotonic() - started) / 60:6.1f} min  {name}: {line.strip()}", flush=True)
        finally:
            watchdog.cancel()
        returncode = process.wait()
    log = "".join(lines)
    (setting.folder / f"{name}.log").write_text(log)
    if time.monotonic() - started >= minutes * 60:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    found = ERRORS.search(log)
    if returncode != 0 or found:
        raise SimulationError(f"{name}: {found[0].strip() if found else f'exit code {returncode}'}; see {setting.folder / name}.log")
    return log


# The operating point of the whole circuit failed at slow_cold, gmin and source stepping included.
# A 100 Gohm shunt on every node settles it (1 Tohm did not at the trim search, 10 Gohm did). It adds
# about 10 pA a node, which the idle current of the current bench includes.
# A charge below chgtol is held to reltol times chgtol a step, and the default of 10 fC sets the step
# of every small switching node in the delay line, the flop and the buffers. At 0.1 pC the time points
# halve, but the held voltage moved by 2.57 mV in the 30 V search at fast_hot and startup stopped at tt,
# so the whole-circuit runs keep the default and make accuracy-check and make rate keep the candidate.
DEFAULT_SOLVER = ["option klu", "option rshunt=1e11"]
SOLVER = DEFAULT_SOLVER
CANDIDATE_SOLVER = [*DEFAULT_SOLVER, "option chgtol=1e-13"]


def traces_control(stop_s, table, step_s=1e-9, extra=(), steps=None):
    """A transient to stop_s whose chosen nodes are written on an even grid for measure.read_table.

    With steps, dump, stop and the strobe are also written at every accepted time point, and the
    transient's time points and seconds are printed (`rusage all`)."""
    nodes = " ".join([*TRACES, *(f"v({name})" for name in extra)])
    lines = [*SOLVER, f"tran {step_s:g} {stop_s:g} 0 20n", "set wr_singlescale", "set wr_vecnames"]
    if steps:
        lines += [f"wrdata {steps} {' '.join(step_phases.STEP_NODES)}", "rusage all"]
    return "\n".join([*lines, f"linearize {nodes}", f"wrdata {table} {nodes}"])


RUSAGE = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
          "analysis_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)", "load_s": r"Transient load time\s*=\s*([0-9.eE+-]+)",
          "iterations": r"Transient iterations\s*=\s*(\d+)"}


def read_rusage(log):
    """Time points, iterations and seconds of the transient, from the log of `rusage all`; each exactly once."""
    figures = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(rf"(?m)^\s*{pattern}\s*$", log)
        if len(found) != 1:
            raise SimulationError(f"rusage: {len(found)} lines for {name}, one expected")
        figures[name] = float(found[0])
    if figures["accepted"] < 2 or figures["analysis_s"] <= 0 or not 0 <= figures["load_s"] <= figures["analysis_s"]:
        raise SimulationError(f"rusage figures make no sense: {figures}")
    return figures


def read_traces(path, extra=()):
    raw = measure.read_table(path)
    names = ["time", *TRACE_NAMES, *extra]
    if len(raw) != len(names):
        raise SimulationError(f"{path} holds {len(raw)} columns, {len(names)} expected")
    return dict(zip(names, raw.values()))


LOGIC_FILES = ("rtl/ampcal_pkg.sv", "bench/cosim_top.sv", "rtl/ampcal_ctrl.sv")
VARIANTS = {"search": 0, "frames30": 1, "preset": 2, "skip_settle": 3}
CONSTANTS = measure.package_constants()
FRAME_S = CONSTANTS["FRAME_CLOCKS"] * measure.CLOCK_PERIOD
SETTLE_S = CONSTANTS["SETTLE_FRAMES"] * FRAME_S
RESET_RELEASE_S = 100e-9  # bench/cosim_top.sv


def compile_logic(setting, name, variant="search", parameters=()):
    """The logic's image for d_cosim: the search logic, or a bench wrapper around it, with its clock."""
    image = setting.folder / f"{name}.vvp"
    settings = [("VARIANT", VARIANTS[variant]), *parameters]
    command = ["iverilog", "-g2012", "-s", "cosim_top", "-o", str(image),
               *(f"-Pcosim_top.{key}={value}" for key, value in settings), *(str(ROOT / file) for file in LOGIC_FILES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog: {done.stderr.strip()}")
    return image


def operating_stimulus(requests, trim, level):
    """The bench pulser at 3.6 V and transmit requests at the given times, through a kit buffer."""
    points = ["0 0"]
    for start in requests:
        points += [f"{(start - 5e-9) * 1e9:.3f}n 0", f"{(start - 4.8e-9) * 1e9:.3f}n {{vdd}}",
                   f"{(start + 200e-9) * 1e9:.3f}n {{vdd}}", f"{(start + 200.2e-9) * 1e9:.3f}n 0"]
    return "\n".join([BENCH_PULSER, f"vtx_req tx_req_s 0 pwl({' '.join(points)})",
                      "xreq tx_req tx_req_s vddd 0 sg13g2_buf_1", pins(trim, level)])


def measures(log, names):
    """The values that meas printed, by name; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match or re.search(rf"(?mi)^\s*{name}\b.*failed", log):
            raise SimulationError(f"the measure {name} found nothing")
        found[name] = float(match[1])
    return found


def pins(trim, level=0):
    """Static pin sources for the trim and level inputs."""
    lines = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if trim >> bit & 1 else 0}}}" for bit in range(6)]
    lines += [f"vlevel{bit} level{bit} 0 {{{'vdd' if level >> bit & 1 else 0}}}" for bit in range(3)]
    return "\n".join(lines)


def trim_search(setting):
    """Production trim at 27 C and 1.2 V for the corner's process: the smallest trim whose threshold lies above 30 V.

    The transducer is held at exactly 30 V by the tester, and the first search frame of the 30 V level
    (code 128) strobes the comparator. The tester holds the transducer, so the logic skips its settle
    frame. Each trial is one short run from reset.
    """
    logic = compile_logic(setting, "trim_run", "skip_settle")
    stimulus = "\n".join(["* Tester: transducer node held at 30 V, ramped after the bank is released",
                          "vtester tx 0 pwl(0 0 300n 0 400n 30)", "xtop tx att 0 top_cap",
                          "xload_chg nc_chg chg vdd 0 sg13g2_buf_4", "xload_dump nc_dump dump vdd 0 sg13g2_buf_4",
                          "vtx_req tx_req 0 0", "{pins}"])
    overrides = [".temp 27", ".param vdd=1.2"]
    judged = {}

    def above(trim):
        deck = ip_deck(setting, f"trim search, trim {trim}", stimulus.replace("{pins}", pins(trim, 4)),
                       traces_control(1.5e-6, f"trim{trim}.txt"), logic, overrides)
        log = run(setting, f"trim{trim}", deck)
        if "TEMP = 27" not in log:
            raise SimulationError("the trim search did not run at 27 C")
        found = measure.frames(read_traces(setting.folder / f"trim{trim}.txt"), 1.2)
        if len(found) != 1:
            raise SimulationError(f"trim {trim}: {len(found)} strobes in the first frame")
        judged[trim] = found[0]
        return not found[0].below

    largest_above = 0
    for bit in reversed(range(6)):
        if above(largest_above | 1 << bit):
            largest_above |= 1 << bit
    return min(largest_above + 1, 63), judged
