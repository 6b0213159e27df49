import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import simulate  # noqa: E402

from .search import ParameterError  # noqa: E402

LEVEL_VOLTS = (10, 15, 20, 25, 30)
GROUPS = ("sel15", "sel20", "sel25", "sel30")
TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_OVERRIDES = (f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}")
TAPS = (3, 52, 91)
CHECK_TAPS = (20, 36, 72)
TAP_BITS = 7
DEFAULT_VCM = 0.8
DEFAULT_SAMPLES = 60
SENTINEL = -1e30

# Offset bisection: the span covers more than ten sigma of the worst corner, and 13 halvings
# leave a bracket of 16 uV. The decision is read three clocks after the strobe, as the logic samples it.
# Each trial strobes once from rest, as a calibration frame does. The offset bench strobes every 40 ns
# and reads 0.05 to 0.22 mV farther from zero at 0.8 V, because the kick of the strobe before is still
# decaying on inn.
OFFSET_SPAN_V = 0.064
OFFSET_STEPS = 13
OFFSET_TIMING = (10e-9, 60e-9, 5e-9)  # strobe, read after the strobe, run on after the read

# Mismatch samples bisect a narrower span about the corner's own trip point, strobe sooner and read the
# decision earlier, which cuts their cost to about two fifths. The comparator is valid about 12 ns after
# the strobe at 1 mV even at slow_cold, so a read 25 ns after the strobe judges as the logic does. A
# sample whose trip lies outside the narrow span is run again over the full span.
SAMPLE_SPAN_V = 0.008
SAMPLE_STEPS = 9
SAMPLE_TIMING = (3e-9, 25e-9, 2e-9)

# The reference's output on inn, the same sections as the offset bench's: the ref_string schematic's
# impedance at vth at tap 52 and tt, fitted from 100 kHz to 10 GHz. At the taps that the trim selects
# (34 to 73 over the corners) the schematic's offset differs from these sections' by up to 0.28 mV,
# while scaling the string's part to the tap moved it by less than 0.02 mV, so one network serves all.
# Kit devices draw their mismatch in deck order, so the sections follow the comparator and its loads,
# and a seed gives the comparator the same draw whatever drives inn.
REFERENCE_OUTPUT = (
    "Xrstring cm tree 0 rppd w=0.5u l=17.6u",  # 9.1 kohm, the string's part
    "Xtree tree 0 cap_cmim w=35.9u l=35.9u",  # 1.94 pF, junctions of the tree and the taps
    "Xrmux tree inn 0 rppd w=0.5u l=6.5u",  # 3.4 kohm, the mux tree's part
    "Xhold inn 0 cap_cmim w=31.6u l=31.6u",  # 1.5 pF, the hold capacitor
    "Xnear inn 0 cap_cmim w=12.1u l=12.1u",  # 0.22 pF, last-level junctions and wire at vth
)

# One mismatch draw of the extracted comparator at fast_hot stopped on "Timestep too small" at a
# 0.2 ns largest step. Trials take 0.1 ns, and a run that still stops is repeated at 0.05 ns.
OFFSET_MAX_STEPS_NS = (0.1, 0.05)

PULSER = ROOT / "bench" / "pulser.spice"
CELL_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\S*\.\./cells/")
SUPPLY_PARAM = re.compile(r"(?i)^\s*\.param\s+vdd\s*=")
RESULT = re.compile(r"(?m)^result_(\w+)\s*=(.*)$")
PRINTED = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
MODEL_LIB = re.compile(r"(?im)^(\.lib\s+\S*?(corner(?:MOSlv|MOShv|RES|CAP|HBT))\.lib\"?\s+)(\S+)[ \t]*$")
SECTION_PREFIX = {"cornerMOSlv": "mos_", "cornerMOShv": "mos_", "cornerRES": "res_", "cornerCAP": "cap_", "cornerHBT": "hbt_"}
NEEDED_LIBS = ("cornerMOSlv", "cornerRES", "cornerCAP")
SEED_OPTION = re.compile(r"(?im)^(\.options?\b.*?)\bseed\s*=\s*\w+")
PARAM_LINE = re.compile(r"(?im)^\s*\.param\s+(.*)$")

STATIC_KEYS = ("corner", "vdd", "temp", "bank_ratio", "bank_ratio_trim", "bank_reset_offset_v", "bank_reset_offset_v_trim",
               "tap_v", "tap_v_trim", "offset_trim_mv", "noise_uv", "delay_trim", "tap_delay_ns", "run_delay_ns")
REQUIRED = STATIC_KEYS + ("offset_mv", "offset_sigma_mv")


class OutsideSpan(simulate.SimulationError):
    """The trip point lies outside the span that the offset bisection covered."""


# LOG READING

def read_results(log, names, what):
    """The values a deck echoed as result_NAME; a missing, repeated, garbled or sentinel value is an error."""
    found = {}
    for name, text in RESULT.findall(log):
        if name in found:
            raise simulate.SimulationError(f"{what}: result_{name} printed twice")
        found[name] = text.strip()
    values = {}
    for name in names:
        if name not in found:
            raise simulate.SimulationError(f"{what}: result_{name} missing from the log")
        values[name] = number(found[name], f"{what}: result_{name}")
        if values[name] <= SENTINEL / 10:
            raise simulate.SimulationError(f"{what}: the measure behind result_{name} did not run")
    return values


def read_printed(log, names, what):
    """Figures that a bench deck printed as NAME = number, each exactly once."""
    values = {}
    for name in names:
        texts = [text for key, text in PRINTED.findall(log) if key == name]
        if len(texts) != 1:
            raise simulate.SimulationError(f"{what}: {name} printed {len(texts)} times, once expected")
        values[name] = number(texts[0], f"{what}: {name}")
    return values


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise simulate.SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise simulate.SimulationError(f"{what} is {value}")
    return value


def check_temperature(log, temp, what):
    """Every analysis of the log ran at the given temperature."""
    found = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    if not found:
        raise simulate.SimulationError(f"{what}: the log names no analysis temperature")
    if any(abs(value - temp) > 1e-6 for value in found):
        raise simulate.SimulationError(f"{what}: analyses at {sorted(set(found))} C, {temp} C expected")


def check_supply(value, vdd, what):
    if abs(value - vdd) > 5e-3:
        raise simulate.SimulationError(f"{what}: vdd was {value:.4f} V, {vdd} V expected")


# DECK ASSEMBLY

def deck(setting, title, body, control, header=None, overrides=(), pulser=False):
    """The setting's header and netlist, then overrides, the bench models if asked, the body and the control block."""
    lines = [f"* {title}", setting.header if header is None else header, setting.netlist, *overrides]
    if pulser:
        lines.append(f'.include "{PULSER}"')
    lines += [body, ".control", "set num_threads=1", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(setting, name):
    """A bench deck behind the setting's header and netlist, without its own title, cell includes, supply value and end card."""
    lines = (ROOT / "bench" / name).read_text().splitlines()
    body = [line for line in lines[1:] if not CELL_INCLUDE.match(line) and not SUPPLY_PARAM.match(line)
            and line.strip().lower() != ".end"]
    return "\n".join([f"* {lines[0]}", setting.header, setting.netlist, *body, ".end"]) + "\n"


def mismatch_header(header, seed):
    """The header with the mismatch section of every MOS, resistor, capacitor and HBT library, and the given seed."""
    found = set()

    def section(match):
        library, name = match[2], match[3]
        if not name.startswith(SECTION_PREFIX[library]) or name.endswith(("_mismatch", "_stat")):
            raise ParameterError(f"the header loads {library} section {name}, a plain corner section expected")
        found.add(library)
        return f"{match[1]}{name}_mismatch"

    text = MODEL_LIB.sub(section, header)
    missing = [library for library in NEEDED_LIBS if library not in found]
    if missing:
        raise ParameterError(f"the header has no .lib line of {', '.join(missing)}, so it can't draw mismatch")
    seeds = SEED_OPTION.findall(text)
    if len(seeds) > 1:
        raise ParameterError(f"the header sets the seed {len(seeds)} times")
    if seeds:
        return SEED_OPTION.sub(rf"\g<1>seed={seed}", text)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def header_parameter(header, name):
    """The value of a .param of the header, such as the battery that the bench models take; missing,
    repeated with another value, or not a number is an error."""
    values = set()
    for line in PARAM_LINE.findall(header):
        for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if key.lower() == name.lower():
                try:
                    values.add(float(text))
                except ValueError:
                    raise ParameterError(f"the header sets {name} to {text!r}, not a number") from None
    if not values:
        raise ParameterError(f"the header sets no .param {name}")
    if len(values) > 1:
        raise ParameterError(f"the header sets {name} to {sorted(values)}")
    value = values.pop()
    if not math.isfinite(value):
        raise ParameterError(f"the header sets {name} to {value}")
    return value


def trim_pins(code, prefix, supply):
    """Static pin levels through kit buffers, as the logic drives them."""
    lines = []
    for bit in range(TAP_BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"v{prefix}_{bit} {prefix}_s{bit} 0 {level}", f"x{prefix}_{bit} {prefix}_{bit} {prefix}_s{bit} {supply} 0 sg13g2_buf_1"]
    return lines


def netlist_origin(setting):
    """Which blocks the setting's netlist holds as extracted."""
    match = re.match(r'\.include "(.+)"$', setting.netlist.strip())
    if not setting.from_tool or not match:
        return "every block from its schematic (hand run)"
    marks = re.findall(r"(?m)^\* (\w+), extracted by Magic$", Path(match[1]).read_text())
    return f"{', '.join(marks)} extracted, the other blocks schematic" if marks else "every block from its schematic"


# ATTENUATOR BANK

def bank_body():
    """Five copies of the bank, each at one level's group selection, with the comparator's input, pad and top capacitor."""
    lines = ["Vsupply vsupply 0 {vdd}", "Rsupply vsupply vdd 1", "Vselect select 0 {vdd}", "Vdeselect deselect 0 0",
             "Vreset reset 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)", "Vth vth 0 0.8", "Vstrobe strobe_in 0 0"]
    for level, volts in enumerate(LEVEL_VOLTS):
        lines.append(f"* {volts} V")
        for group, pin in enumerate(GROUPS):
            source = "select" if group < level else "deselect"
            lines.append(f"x{pin}_{level} {pin}_{level} {source} vdd 0 sg13g2_buf_1")
        lines += [f"xreset_{level} att_rst_{level} reset vdd 0 sg13g2_buf_1",
                  f"xbank_{level} att_{level} {' '.join(f'{pin}_{level}' for pin in GROUPS)} att_rst_{level} vdd 0 atten_bank",
                  f"vtx_{level} source_{level} 0 pwl(0 0 200n 0 300n {volts})", f"rtx_{level} source_{level} tx_{level} 100",
                  f"xtop_{level} tx_{level} att_{level} 0 top_cap",
                  f"xstrobe_{level} strobe_{level} strobe_in vdd 0 sg13g2_buf_1",
                  f"xcomparator_{level} att_{level} vth strobe_{level} dec_{level} valid_{level} vdd 0 comparator",
                  f"xdecload_{level} decbuf_{level} dec_{level} vdd 0 sg13g2_buf_1",
                  f"xvalidload_{level} validbuf_{level} valid_{level} vdd 0 sg13g2_buf_1"]
    return "\n".join(lines)


def bank_control():
    # The measured vectors take a prefix, since a vector named like a node hides that node's voltage.
    lines = [f"let bad = {SENTINEL}", "tran 0.5n 600n", "let supply = bad", "meas tran supply find v(vdd) at=550n",
             "echo \"result_supply = $&supply\""]
    for level in range(len(LEVEL_VOLTS)):
        for name, node, when in (("before", f"att_{level}", "190n"), ("held", f"att_{level}", "550n"), ("tx", f"tx_{level}", "550n")):
            lines += [f"let read_{name}_{level} = bad", f"meas tran read_{name}_{level} find v({node}) at={when}",
                      f"echo \"result_{name}_{level} = $&read_{name}_{level}\""]
    return "\n".join(lines)


def bank_ratios(setting, trim=False):
    """Ratio (att held - att before)/tx held at each level, and att before, the charge that the reset release leaves."""
    name = "bank_trim" if trim else "bank"
    log = simulate.run(setting, name, deck(setting, "attenuator bank at every level", bank_body(), bank_control(),
                                           overrides=TRIM_OVERRIDES if trim else (), pulser=True))
    check_temperature(log, TRIM_TEMP if trim else setting.temp, name)
    names = ["supply"] + [f"{kind}_{level}" for level in range(len(LEVEL_VOLTS)) for kind in ("before", "held", "tx")]
    found = read_results(log, names, name)
    check_supply(found["supply"], TRIM_VDD if trim else setting.vdd, name)
    ratios, before, held = [], [], []
    for level, volts in enumerate(LEVEL_VOLTS):
        if abs(found[f"tx_{level}"] - volts) > 1e-3 * volts:
            raise simulate.SimulationError(f"{name}: tx reached {found[f'tx_{level}']:.3f} V at the {volts} V level")
        if found[f"before_{level}"] < -0.5 or not 0 < found[f"held_{level}"] < 1.5:
            raise simulate.SimulationError(f"{name}: att before {found[f'before_{level}']:.4f} V, held {found[f'held_{level}']:.4f} V "
                                           f"at the {volts} V level")
        ratios.append((found[f"held_{level}"] - found[f"before_{level}"]) / found[f"tx_{level}"])
        before.append(found[f"before_{level}"])
        held.append(found[f"held_{level}"])
    return ratios, before, held


# REFERENCE STRING

def taps_body(taps):
    """One string a tap, each with its own vref behind 100 ohm and vdd behind 1 ohm, with the tap code on its pins."""
    lines = ["Vdrive vdrive 0 {vdd}", "Ven en_s 0 {vdd}", "xen ref_en en_s vdrive 0 sg13g2_buf_1"]
    for tap in taps:
        pins = " ".join(f"k{tap}_{bit}" for bit in reversed(range(TAP_BITS)))
        lines += [f"* TAP {tap}", f"vdd_{tap} vdd_{tap}_s 0 {{vdd}}", f"rdd_{tap} vdd_{tap}_s vdd_{tap} 1",
                  f"vref_{tap} vref_{tap}_s 0 {{vref}}", f"rref_{tap} vref_{tap}_s vref_{tap} 100",
                  *trim_pins(tap, f"k{tap}", "vdrive"),
                  f"xstring_{tap} vref_{tap} vth_{tap} {pins} ref_en vdd_{tap} 0 ref_string"]
    return "\n".join(lines)


def tap_voltages(setting, trim=False, check_line=True):
    """Settled threshold at each tap, from an operating point with ref_en high; taps as string keys.

    With check_line, three more taps give the largest error of a straight line through the others, else None.
    """
    name = "taps_trim" if trim else "taps"
    taps = sorted(TAPS + CHECK_TAPS) if check_line else list(TAPS)
    control = ["op", "let supply = v(vdrive)", "echo \"result_supply = $&supply\""]
    for tap in taps:
        control += [f"let tap_{tap} = v(vth_{tap})", f"echo \"result_tap_{tap} = $&tap_{tap}\""]
    log = simulate.run(setting, name, deck(setting, "reference string taps", taps_body(taps), "\n".join(control),
                                           overrides=TRIM_OVERRIDES if trim else ()))
    check_temperature(log, TRIM_TEMP if trim else setting.temp, name)
    found = read_results(log, ["supply"] + [f"tap_{tap}" for tap in taps], name)
    check_supply(found["supply"], TRIM_VDD if trim else setting.vdd, name)
    volts = {str(tap): found[f"tap_{tap}"] for tap in taps}
    line = [volts[str(tap)] for tap in TAPS]
    if not all(0.5 < value < 1.0 for value in line) or not line[0] < line[1] < line[2]:
        raise simulate.SimulationError(f"{name}: taps {TAPS} at {line} V")
    error = max(abs(volts[str(tap)] - float(np.interp(tap, TAPS, line))) for tap in CHECK_TAPS) if check_line else None
    return {str(tap): volts[str(tap)] for tap in TAPS}, error


# COMPARATOR OFFSET

def offset_body(vcm, timing=OFFSET_TIMING):
    """The offset bench's input networks with a static input: inp set through its 1 Gohm bias, inn on the reference's output."""
    period = 200e-9
    return "\n".join([
        "Vsupply vsupply 0 {vdd}", "Rsupply vsupply vdd 1",
        f"Vcm cm 0 {vcm}", "Vramp ramp 0 0", "Ctop ramp inp 2p", "Cbank inp 0 73p",
        f"Vinput input 0 {vcm}", "Rbias input inp 1g",
        f"Vclock clock 0 pulse(0 {{vdd}} {(timing[0] - 0.1e-9) * 1e9:g}n 200p 200p {timing[1] * 1e9 + 20:g}n {period * 1e9:g}n)",
        "Xstrobe strobe clock vdd 0 sg13g2_buf_1",
        "Xdut inp inn strobe dec valid vdd 0 comparator",
        "Xdecload decbuf dec vdd 0 sg13g2_buf_1",
        "Xvalidload validbuf valid vdd 0 sg13g2_buf_1",
        *REFERENCE_OUTPUT])


def offset_control(vcm, max_step_ns=OFFSET_MAX_STEPS_NS[0], centre=None, span=OFFSET_SPAN_V, steps=OFFSET_STEPS,
                   timing=OFFSET_TIMING):
    """Bisection of the input difference between the trip point's two sides, one strobe from rest a trial.

    A trial counts as above when dec is high or valid is low at the read, as the logic judges it. The
    difference is read across the inputs just before the strobe, so the leakage drop on the bias is left out.
    The full span checks both its ends first. A span about a known centre has no end trials, and its
    ends count as found once a trial has fallen on each side.
    """
    strobe_s, read_s, tail_s = timing
    read = (strobe_s + read_s) * 1e9
    stop = read + tail_s * 1e9
    before = (strobe_s - 0.5e-9) * 1e9
    first = 0 if centre is None else 2
    centre = vcm if centre is None else centre
    return f"""* STATE
let bad = {SENTINEL}
let low = {centre - span}
let high = {centre + span}
let low_diff = bad
let high_diff = bad
let supply = bad
let ends = 0
let below_seen = 0
let above_seen = 0
let broken = 0
let step = {first}
let trial = 0
let above = 0

* TRIALS
while step < {steps + 2}
  if step = 0
    let trial = low
  end
  if step = 1
    let trial = high
  end
  if step > 1
    let trial = (low + high) / 2
  end
  alter vinput dc = $&trial
  tran {min(0.1, max_step_ns):g}n {stop:g}n 0 {max_step_ns:g}n
  let dec_now = bad
  let valid_now = bad
  let diff_now = bad
  let supply_now = bad
  let diff = v(inp) - v(inn)
  meas tran dec_now find v(dec) at={read:g}n
  meas tran valid_now find v(valid) at={read:g}n
  meas tran diff_now find diff at={before:g}n
  meas tran supply_now find v(vdd) at={before:g}n
  if dec_now < -1e29 or valid_now < -1e29 or diff_now < -1e29 or supply_now < -1e29
    let broken = broken + 1
  end
  let half = supply_now / 2
  let above = 0
  if dec_now > half
    let above = 1
  end
  if valid_now < half
    let above = 1
  end
  if step = 0
    if above = 0
      let low_diff = diff_now
      let ends = ends + 1
    end
  end
  if step = 1
    if above = 1
      let high_diff = diff_now
      let ends = ends + 1
    end
  end
  if step > 1
    if above = 1
      let high = trial
      let high_diff = diff_now
      let above_seen = 1
    else
      let low = trial
      let low_diff = diff_now
      let below_seen = 1
    end
  end
  let supply = supply_now
  let step = step + 1
end
if {first} > 0
  let ends = below_seen + above_seen
end

* RESULTS
echo "result_broken = $&broken"
echo "result_ends = $&ends"
echo "result_low_diff = $&low_diff"
echo "result_high_diff = $&high_diff"
echo "result_supply = $&supply"
"""


def offset_from_log(log, what):
    """The trip point in volts, the middle of the last bracket of measured input differences."""
    found = read_results(log, ["broken", "ends", "low_diff", "high_diff", "supply"], what)
    if found["broken"] != 0:
        raise simulate.SimulationError(f"{what}: {found['broken']:g} trials lost a measure")
    if found["ends"] != 2:
        raise OutsideSpan(f"{what}: the trip point lies outside the span of its bisection")
    width = found["high_diff"] - found["low_diff"]
    if not 0 < width < 1e-4:
        raise simulate.SimulationError(f"{what}: the last bracket runs from {found['low_diff'] * 1e3:.4f} "
                                       f"to {found['high_diff'] * 1e3:.4f} mV")
    return (found["low_diff"] + found["high_diff"]) / 2, found["supply"]


def offset(setting, vcm, header=None, trim=False, name="offset", repeated=None, centre_mv=None):
    """Input-referred offset in mV at common mode vcm: the inp - inn difference at which the comparator turns above.

    With centre_mv, a mismatch sample bisects the narrow span about it, and is run again over the full
    span when its trip lies outside. The name of a run repeated, at the finer step or the full span, is
    added to the list repeated, when one is given.
    """
    overrides = TRIM_OVERRIDES if trim else ()
    narrow = centre_mv is not None
    for attempt, max_step_ns in enumerate(OFFSET_MAX_STEPS_NS):
        run_name = name if attempt == 0 else f"{name}_step{max_step_ns:g}"
        if narrow:
            control = offset_control(vcm, max_step_ns, vcm + 1e-3 * centre_mv, SAMPLE_SPAN_V, SAMPLE_STEPS, SAMPLE_TIMING)
            body = offset_body(vcm, SAMPLE_TIMING)
        else:
            control, body = offset_control(vcm, max_step_ns), offset_body(vcm)
        text = deck(setting, f"comparator offset at {vcm:.4f} V", body, control, header=header, overrides=overrides)
        try:
            log = simulate.run(setting, run_name, text)
            break
        except simulate.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(OFFSET_MAX_STEPS_NS) - 1:
                raise
            if repeated is not None:
                repeated.append(name)
    check_temperature(log, TRIM_TEMP if trim else setting.temp, run_name)
    try:
        trip, supply = offset_from_log(log, run_name)
    except OutsideSpan:
        if not narrow:
            raise
        if repeated is not None:
            repeated.append(name)
        return offset(setting, vcm, header, trim, f"{name}_full", repeated)
    check_supply(supply, TRIM_VDD if trim else setting.vdd, run_name)
    return 1e3 * trip


def sample_sigma(values):
    """Sample standard deviation (N - 1), as the sign-off tool's sigma statistic."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ParameterError(f"a sigma needs two or more finite values, got {values.tolist()}")
    return float(np.std(values, ddof=1))


# COMPARATOR NOISE

def noise(setting):
    """Input-referred noise in uV, an estimate from .noise weighted by the integration time (not a transient noise run)."""
    log = simulate.run(setting, "noise", bench_deck(setting, "noise.sp"))
    check_temperature(log, setting.temp, "noise")
    if re.search(r"(?m)^noise_uv failed", log):
        raise simulate.SimulationError("noise: the latch did not fire at 1 mV")
    found = read_printed(log, ["noise_uv", "tint_ns"], "noise")
    if not 0 < found["noise_uv"] < 1e4 or not 0 < found["tint_ns"] < 100:
        raise simulate.SimulationError(f"noise: {found['noise_uv']} uV over {found['tint_ns']} ns")
    return found["noise_uv"], found["tint_ns"]


# DELAY LINE

def delay(setting):
    """Trim of the delay line by the logic's successive approximation, then the absolute delay of each fine tap."""
    log = simulate.run(setting, "delay_taps", bench_deck(setting, "delay_taps.sp"))
    check_temperature(log, setting.temp, "delay_taps")
    errors = re.findall(r"(?m)^error: .*$", log)
    if errors:
        raise simulate.SimulationError(f"delay_taps: {errors[0]}")
    names = ["trim_code", "tap0_ns", "tap1_ns", "tap2_ns", "tap3_ns", "run_delay_ns", "fine_step_max_ns"]
    found = read_printed(log, names, "delay_taps")
    trim = found["trim_code"]
    taps = [found[f"tap{index}_ns"] for index in range(4)]
    if trim != int(trim) or not 0 <= trim <= 15:
        raise simulate.SimulationError(f"delay_taps: trim {trim}")
    if not 0 < taps[0] < taps[1] < taps[2] < taps[3] < 60 or not 0 < found["run_delay_ns"] < 20:
        raise simulate.SimulationError(f"delay_taps: taps {taps} ns, run to chg {found['run_delay_ns']} ns")
    return int(trim), taps, found["run_delay_ns"], found["fine_step_max_ns"]


# MEASUREMENTS

def measure_static(setting, trim_vcm=None):
    """Bank, taps, delay line and noise at the corner, and bank, taps and offset at the production trim conditions.

    The trim offset is taken at the att voltage of 30 V at trim conditions unless trim_vcm is given.
    """
    seconds = {}
    start = time.monotonic()
    ratio, before, held = bank_ratios(setting)
    ratio_trim, before_trim, held_trim = bank_ratios(setting, trim=True)
    seconds["bank"] = time.monotonic() - start

    start = time.monotonic()
    taps, tap_error = tap_voltages(setting)
    # Six strings at trim conditions took two minutes to an operating point at slow_cold, so this run has three.
    taps_trim, _ = tap_voltages(setting, trim=True, check_line=False)
    seconds["taps"] = time.monotonic() - start

    start = time.monotonic()
    vcm = held_trim[-1] if trim_vcm is None else trim_vcm
    repeated = []
    offset_trim = offset(setting, vcm, trim=True, name="offset_trim", repeated=repeated)
    seconds["offset_trim"] = time.monotonic() - start

    start = time.monotonic()
    noise_uv, tint_ns = noise(setting)
    seconds["noise"] = time.monotonic() - start

    start = time.monotonic()
    delay_trim, tap_delays, run_delay, fine_step = delay(setting)
    seconds["delay"] = time.monotonic() - start

    return {
        "corner": setting.corner, "process": setting.process, "vdd": setting.vdd, "temp": setting.temp,
        "netlist": netlist_origin(setting),
        "bank_ratio": ratio, "bank_ratio_trim": ratio_trim,
        "bank_reset_offset_v": before, "bank_reset_offset_v_trim": before_trim,
        "bank_att_30v_trim_v": held_trim[-1],
        "tap_v": taps, "tap_v_trim": taps_trim,
        "tap_line_error_mv": 1e3 * tap_error,
        "offset_trim_mv": offset_trim, "offset_trim_vcm": vcm, "offset_trim_repeated": repeated,
        "noise_uv": noise_uv, "noise_tint_ns": tint_ns,
        "delay_trim": delay_trim, "tap_delay_ns": tap_delays, "run_delay_ns": run_delay, "fine_step_max_ns": fine_step,
        "seconds": seconds,
    }


def measure_offset(setting, vcm, samples=DEFAULT_SAMPLES):
    """Systematic offset at the corner and common mode vcm, and the sigma of mismatch draws with seeds 1 to samples.

    With no samples the result has no offset_sigma_mv, since nothing measured it.
    """
    start = time.monotonic()
    repeated = []
    found = {"offset_mv": offset(setting, vcm, repeated=repeated), "offset_vcm": vcm}
    if samples:
        drawn = [offset(setting, vcm, header=mismatch_header(setting.header, seed), name=f"offset_seed{seed}", repeated=repeated,
                        centre_mv=found["offset_mv"]) for seed in range(1, samples + 1)]
        found.update(offset_sigma_mv=sample_sigma(drawn), offset_samples_mv=drawn, offset_seeds=list(range(1, samples + 1)))
    found["offset_repeated"] = repeated
    found["offset_seconds"] = time.monotonic() - start
    return found


def measure(setting, vcm=DEFAULT_VCM, samples=DEFAULT_SAMPLES):
    """Every block parameter at the setting's corner, the offset and its sigma at common mode vcm."""
    parameters = measure_static(setting)
    parameters.update(measure_offset(setting, vcm, samples))
    return parameters


# FILES

def write_json(parameters, path, required=REQUIRED):
    check(parameters, required)
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")


def read_json(path, required=REQUIRED):
    """Parameters written by write_json; pass required=STATIC_KEYS for a file without the offset."""
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"can't read {path}: {error}") from None
    check(parameters, required)
    return parameters


def check(parameters, required=REQUIRED):
    """Every key the model reads is present, and the per-level and per-tap entries are complete."""
    if not isinstance(parameters, dict):
        raise ParameterError("the block parameters are not a mapping")
    missing = [key for key in required if key not in parameters]
    if missing:
        raise ParameterError(f"the block parameters lack {', '.join(missing)}")
    for key in ("bank_ratio", "bank_ratio_trim", "bank_reset_offset_v", "bank_reset_offset_v_trim"):
        if not isinstance(parameters[key], list) or len(parameters[key]) != len(LEVEL_VOLTS):
            raise ParameterError(f"{key} needs {len(LEVEL_VOLTS)} values, one a level")
    for key in ("tap_v", "tap_v_trim"):
        if not isinstance(parameters[key], dict) or sorted(parameters[key]) != sorted(str(tap) for tap in TAPS):
            raise ParameterError(f"{key} needs the taps {', '.join(str(tap) for tap in TAPS)}")
    if not isinstance(parameters["tap_delay_ns"], list) or len(parameters["tap_delay_ns"]) != 4:
        raise ParameterError("tap_delay_ns needs four taps")
