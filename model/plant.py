import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm
from scipy.optimize import brentq

from model.search import CONSTANTS, LEVELS, ParameterError, charge_clocks, fine_tap

PULSER = Path(__file__).resolve().parent.parent / "bench" / "pulser.spice"
CLOCK_S = 20e-9
BOLTZMANN_Q = 8.617333e-5  # k/q in V/K
LEVEL_VOLTS = (10.0, 15.0, 20.0, 25.0, 30.0)
NOMINAL_CELSIUS = 27.0
DIODE_EG = 1.11  # SPICE defaults, which the bench's diode models keep
DIODE_XTI = 3.0
JUNCTION_VJ = 1.0
JUNCTION_M = 0.5
JUNCTION_FC = 0.5
# The transfer hands lx over to the freewheel while the high-side diode still carries this current, so
# that lx starts its ring from one diode drop above tx, as it does in the circuit.
HANDOVER_A = 2e-3
REST_A = 1e-6

# FRAME CLOCKS
# Counted from clock 0 of a frame, as the logic does: dump and att_rst fall one clock before run, the
# strobe comes 14 clocks after stop, and dump rises again 18 clocks after stop.
RUN_CLOCK = {False: 5, True: 31}
STROBE_AFTER_STOP = 14
DUMP_AFTER_STOP = 18

NOMINAL = {"vbat": 3.6, "l_scale": 1.0, "c0_scale": 1.0, "ctop_scale": 1.0, "offset_sigmas": 0.0, "seed": 1}
BLOCK_KEYS = ("bank_ratio", "bank_reset_offset_v", "tap_v", "offset_mv", "offset_sigma_mv", "noise_uv",
              "tap_delay_ns", "run_delay_ns")


# BENCH MODELS
def _number(text):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ParameterError(f"'{text}' is no SPICE number")
    return float(match[1]) * scales.get(match[2], 1.0)


def bench_models(path=PULSER):
    """Values of the bench pulser, transducer and top capacitor, read from the file that the benches include."""
    try:
        text = Path(path).read_text().lower()
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error}") from None

    def find(pattern, name):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise ParameterError(f"{path} has no {name}")
        return _number(match[1])

    def diode(model):
        match = re.search(rf"^\.model\s+{model}\s+d\s+(.*)$", text, re.MULTILINE)
        if not match:
            raise ParameterError(f"{path} has no diode model {model}")
        values = dict(re.findall(r"(\w+)=(\S+)", match[1]))
        try:
            return {key: _number(values[key]) for key in ("is", "n", "rs", "cjo")}
        except KeyError as error:
            raise ParameterError(f"diode {model} lacks {error}") from None

    def switch(instance):
        return find(rf"^{instance}\s.*\bswitch\s+ron=(\S+)", f"switch {instance}")

    return {
        "lind": find(r"^\.param\s+lind=(\S+)", "lind"),
        "c0": find(r"^\.param\s+c0=(\S+)", "c0"),
        "ctop": find(r"^\.param\s+ctop=(\S+)", "ctop"),
        "rind": find(r"^\.param\s+rind=(\S+)", "rind"),
        "rbat": find(r"^rcell\s+\S+\s+\S+\s+(\S+)", "battery resistance"),
        "ron_charge": switch("xschg"),
        "ron_return": switch("xsret"),
        "ron_low": switch("xslow"),
        "ron_dump": switch("xsdump"),
        "ron_dump_lx": switch("xslx"),
        "clx": find(r"^clx\s+\S+\s+\S+\s+(\S+)", "clx"),
        "rm": find(r"^rm\s+\S+\s+\S+\s+(\S+)", "motional resistance"),
        "lm": find(r"^lm\s+\S+\s+\S+\s+(\S+)", "motional inductance"),
        "cm": find(r"^cm\s+\S+\s+\S+\s+(\S+)", "motional capacitance"),
        "cpad": find(r"^cpad\s+\S+\s+\S+\s+(\S+)", "pad capacitance"),
        "high_diode": diode("dhv"),
        "low_diode": diode("dbody"),
    }


def design_parameters():
    """Block parameters from the design equations alone: ideal bank ratios onto 0.8 V, the string's
    nominal taps, a comparator without offset or noise and 5 ns fine steps. Logic cases use them."""
    return {
        "bank_ratio": [0.8 / volts for volts in LEVEL_VOLTS],
        "bank_reset_offset_v": [0.0] * LEVELS,
        "tap_v": {"3": 0.8 * (1 + 0.005 * (3 - 52)), "52": 0.8, "91": 0.8 * (1 + 0.005 * (91 - 52))},
        "offset_mv": 0.0,
        "offset_sigma_mv": 0.0,
        "noise_uv": 0.0,
        "tap_delay_ns": [2.0, 7.0, 12.0, 17.0],
        "run_delay_ns": 2.0,
        "temp": 27.0,
    }


def check_blocks(parameters):
    """Every block parameter present and of its shape, or a ParameterError."""
    missing = [key for key in BLOCK_KEYS if key not in parameters]
    if missing:
        raise ParameterError(f"block parameters lack {', '.join(missing)}")
    ratios, delays, taps = parameters["bank_ratio"], parameters["tap_delay_ns"], parameters["tap_v"]
    if len(ratios) != LEVELS or not all(0 < ratio < 0.2 for ratio in ratios):
        raise ParameterError(f"bank ratios {ratios} are not five ratios between 0 and 0.2")
    resets = parameters["bank_reset_offset_v"]
    if len(resets) != LEVELS or not all(abs(volts) < 0.05 for volts in resets):
        raise ParameterError(f"reset offsets {resets} are not five offsets within 50 mV")
    if len(delays) != 4 or any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise ParameterError(f"tap delays {delays} are not four rising delays")
    if sorted(taps, key=int) != ["3", "52", "91"] or not taps["3"] < taps["52"] < taps["91"]:
        raise ParameterError(f"tap voltages {taps} are not rising taps 3, 52 and 91")
    for key in ("offset_mv", "offset_sigma_mv", "noise_uv", "run_delay_ns"):
        if not np.isfinite(float(parameters[key])):
            raise ParameterError(f"{key} is {parameters[key]}")
    if parameters["offset_sigma_mv"] < 0 or parameters["noise_uv"] < 0:
        raise ParameterError("a negative sigma")


def tap_volts(taps, tap):
    """Threshold of string tap k, linear between the measured taps 3, 52 and 91."""
    points = sorted((int(key), value) for key, value in taps.items())
    positions, volts = zip(*points)
    if not positions[0] <= tap <= positions[-1]:
        raise ParameterError(f"tap {tap} lies outside the string's taps {positions[0]} to {positions[-1]}")
    return float(np.interp(tap, positions, volts))


def ratio_with_top(ratio, ctop_scale):
    """Bank ratio with the top capacitor scaled: the bank side stays, the top capacitor moves."""
    bank_over_top = (1 - ratio) / ratio
    return ctop_scale / (ctop_scale + bank_over_top)


class Plant:
    """The bench pulser, the bank and the comparator, frame by frame, with C0, the motional branch and the
    inductor's freewheel carried."""

    def __init__(self, parameters, conditions=None, bench=None):
        check_blocks(parameters)
        self.blocks = parameters
        unknown = set(conditions or {}) - set(NOMINAL)
        if unknown:
            raise ParameterError(f"unknown conditions {', '.join(sorted(unknown))}")
        self.conditions = {**NOMINAL, **(conditions or {})}
        for key in ("vbat", "l_scale", "c0_scale", "ctop_scale"):
            if not self.conditions[key] > 0:
                raise ParameterError(f"{key} is {self.conditions[key]}")
        self.bench = {**bench_models(), **(bench or {})}
        bench, scale = self.bench, self.conditions
        self.lind = bench["lind"] * scale["l_scale"]
        self.c0 = bench["c0"] * scale["c0_scale"]
        self.ctop = bench["ctop"] * scale["ctop_scale"]
        self.diode = bench["high_diode"]
        self.body = bench["low_diode"]
        self.thermal_v = BOLTZMANN_Q * (273.15 + float(parameters.get("temp", 27.0)))
        self.saturation = self._saturation_at(self.diode, float(parameters.get("temp", 27.0)))
        self.body_saturation = self._saturation_at(self.body, float(parameters.get("temp", 27.0)))
        self.random = np.random.default_rng(int(self.conditions["seed"]))
        self.offset_v = 1e-3 * (parameters["offset_mv"] + self.conditions["offset_sigmas"] * parameters["offset_sigma_mv"])
        self.noise_v = 1e-6 * parameters["noise_uv"]
        self.state = np.zeros(3)  # v(tx), motional current, motional capacitor voltage
        self.time = 0.0
        self.freewheel = 0.0  # inductor current out of lx through the low-side body diode
        self.inductor_time = 0.0
        self.last = None

    # TRANSDUCER SIDE
    def _tx_matrix(self, capacitance, dump):
        bench = self.bench
        conductance = 1 / bench["ron_dump"] if dump else 0.0
        return np.array([[-conductance / capacitance, -1 / capacitance, 0.0],
                         [1 / bench["lm"], -bench["rm"] / bench["lm"], -1 / bench["lm"]],
                         [0.0, 1 / bench["cm"], 0.0]])

    def _ratio(self, level):
        return ratio_with_top(self.blocks["bank_ratio"][level], self.conditions["ctop_scale"])

    def _released_c(self, level):
        # Released, the top capacitor hangs on tx in series with the bank side.
        return self.c0 + self.ctop * (1 - self._ratio(level))

    def _free(self, seconds, capacitance, dump):
        if seconds < 0:
            raise ParameterError(f"a frame phase of {seconds * 1e9:.2f} ns")
        self.state = expm(self._tx_matrix(capacitance, dump) * seconds) @ self.state

    def _idle_until(self, when):
        # Dumped between frames: tx on 20 ohm, att reset, so the whole top capacitor is on tx.
        self._free(when - self.time, self.c0 + self.ctop, True)
        self.time = when

    # CHARGE AND TRANSFER
    def charge_seconds(self, level, code):
        delays = self.blocks["tap_delay_ns"]
        return charge_clocks(level, code) * CLOCK_S + 1e-9 * (delays[fine_tap(code)] - self.blocks["run_delay_ns"])

    def charged_current(self, seconds, initial=0.0):
        bench = self.bench
        resistance = bench["rbat"] + bench["ron_charge"] + bench["rind"] + bench["ron_low"]
        final = self.conditions["vbat"] / resistance
        return final + (initial - final) * np.exp(-seconds * resistance / self.lind)

    def _saturation_at(self, diode, celsius):
        """A diode's saturation current at the bench's temperature, scaled as SPICE does (EG 1.11 eV, XTI 3)."""
        ratio = (273.15 + celsius) / (273.15 + NOMINAL_CELSIUS)
        return diode["is"] * ratio ** (DIODE_XTI / diode["n"]) * np.exp(
            (ratio - 1) * DIODE_EG / (diode["n"] * self.thermal_v))

    def _diode_volts(self, current):
        diode = self.diode
        return diode["n"] * self.thermal_v * np.log1p(max(current, 0.0) / self.saturation) + diode["rs"] * current

    # FREEWHEEL
    def _depletion_c(self, diode, forward):
        """SPICE depletion capacitance of a diode against its forward voltage (VJ 1 V, M 0.5, FC 0.5)."""
        knee = JUNCTION_FC * JUNCTION_VJ
        below = diode["cjo"] / np.sqrt(1 - np.minimum(forward, knee) / JUNCTION_VJ)
        above = diode["cjo"] / (1 - JUNCTION_FC) ** (1 + JUNCTION_M) * (
            1 - JUNCTION_FC * (1 + JUNCTION_M) + JUNCTION_M * forward / JUNCTION_VJ)
        return np.where(forward < knee, below, above)

    def _body_volts(self, current):
        body = self.body
        return body["n"] * self.thermal_v * np.log1p(np.maximum(current, 0.0) / self.body_saturation) + body["rs"] * current

    def _ring(self, vtx):
        """After the transfer lx rings down on its own capacitance until the low-side body diode clamps it.
        Returns the inductor current then, flowing out of lx, and the seconds taken.

        The current comes from the charge energy of lx between its start and the clamp, less the loop's
        loss over the quarter period.
        """
        bench = self.bench
        start = vtx + self._diode_volts(HANDOVER_A)
        clamp = self._body_volts(start * np.sqrt(bench["clx"] / self.lind))
        for _ in range(2):
            volts = np.linspace(-clamp, start, 200)
            capacitance = (bench["clx"] + self._depletion_c(self.body, -volts) + self._depletion_c(self.diode, volts - vtx))
            energy = float(np.trapezoid(capacitance * volts, volts))
            average = 2 * energy / (start ** 2 - clamp ** 2)
            quarter = np.pi / 2 * np.sqrt(self.lind * average)
            loop = bench["ron_return"] + bench["rind"]
            current = np.sqrt(energy / (self.lind / 2 + loop * quarter / 2))
            clamp = float(self._body_volts(current))
        return current, float(np.arccos(-clamp / start) * np.sqrt(self.lind * average))

    def _clamped(self, current, seconds, dump):
        """The inductor current, flowing out of lx, after the given seconds with lx clamped by the body diode.

        The loop then has one diode drop across the inductor, and its capacitance is left out. While dump is
        high the 200 ohm of lx carries part of the current, and once the diode stops the rest decays with L/R.
        """
        if current < REST_A:
            return 0.0
        if seconds <= 0:
            return current
        bench = self.bench
        loop = bench["ron_return"] + bench["rind"]
        conductance = 1 / bench["ron_dump_lx"] if dump else 0.0
        body = self.body
        scale = body["n"] * self.thermal_v

        # Diode current at the start: the current less what the dump carries at that drop.
        diode = current
        if conductance:
            diode = brentq(lambda trial: trial + conductance * self._body_volts(trial) - current, 0.0, current,
                           xtol=1e-18, rtol=1e-12)

        # Time to fall to each diode current, integrated over a logarithmic grid.
        grid = np.geomspace(diode, min(REST_A, diode / 2), 160)
        drop = self._body_volts(grid)
        total = grid + conductance * drop
        slope = 1 + conductance * (scale / (grid + self.body_saturation) + body["rs"])
        rate = self.lind * slope / (loop * total + drop)
        elapsed = np.concatenate([[0.0], np.cumsum(-np.diff(grid) * (rate[1:] + rate[:-1]) / 2)])
        if seconds <= elapsed[-1]:
            return float(np.interp(seconds, elapsed, total))
        if not dump:
            return 0.0
        return float(total[-1] * np.exp(-(seconds - elapsed[-1]) * (loop + bench["ron_dump_lx"]) / self.lind))

    def _freewheel(self, until, dump):
        """Advance the inductor's freewheel current to the given time."""
        seconds = until - self.inductor_time
        if seconds < 0:
            raise ParameterError(f"a freewheel of {seconds * 1e9:.2f} ns")
        self.freewheel = self._clamped(self.freewheel, seconds, dump)
        self.inductor_time = until

    def _transfer(self, current, capacitance):
        """Resonant transfer through the high-side diode until its current ends; returns the seconds taken.

        While the diode conducts, lx follows tx one diode drop higher, so the lx capacitance is charged
        with tx and keeps its charge when the diode stops.
        """
        bench = self.bench
        loop = bench["ron_return"] + bench["rind"]
        total = capacitance + bench["clx"] + self.diode["cjo"]

        def slopes(_, y):
            inductor, vtx, motional, vcm = y
            return [(-loop * inductor - vtx - self._diode_volts(inductor)) / self.lind,
                    (inductor - motional) / total,
                    (vtx - bench["rm"] * motional - vcm) / bench["lm"],
                    motional / bench["cm"]]

        def ended(_, y):
            return y[0] - HANDOVER_A
        ended.terminal, ended.direction = True, -1

        span = 4 * np.pi * np.sqrt(self.lind * total)
        solved = solve_ivp(slopes, (0, span), [current, *self.state], events=ended, method="LSODA",
                           rtol=1e-8, atol=[1e-9, 1e-7, 1e-9, 1e-7], max_step=span / 200)
        if solved.status != 1 or not len(solved.t_events[0]):
            raise ParameterError("the transfer did not end within two resonance periods")
        self.state = solved.y_events[0][0][1:]
        return float(solved.t_events[0][0])

    # ONE FRAME
    def fire(self, start_s, level, code, tap, operating=False):
        """One frame from clock 0 at start_s: release, charge, transfer, hold to the strobe, dump.

        Returns (dec, valid) of the comparator at the strobe, dec high when att lies above the threshold.
        """
        if start_s < self.time:
            raise ParameterError(f"a frame at {start_s:.4g} s starts before the last one ended")
        if not 0 <= level < LEVELS or not 0 <= code < 256:
            raise ParameterError(f"level {level}, code {code}")
        run_s = start_s + RUN_CLOCK[operating] * CLOCK_S
        stop_s = run_s + charge_clocks(level, code) * CLOCK_S
        strobe_s = stop_s + STROBE_AFTER_STOP * CLOCK_S
        capacitance = self._released_c(level)

        self._idle_until(run_s - CLOCK_S)
        released = self.state[0]
        charge = self.charge_seconds(level, code)
        charge_s = run_s + self.blocks["run_delay_ns"] * 1e-9
        self._freewheel(run_s - CLOCK_S, True)
        self._freewheel(charge_s, False)
        self._free(CLOCK_S + self.blocks["run_delay_ns"] * 1e-9 + charge, capacitance, False)
        current = self.charged_current(charge, -self.freewheel)
        if current > HANDOVER_A:
            transfer = self._transfer(current, capacitance)
            self.freewheel, ring = self._ring(self.state[0])
        else:
            # Too short a charge to reverse the freewheel or to open the diode: nothing reaches tx.
            transfer, ring = 0.0, 0.0
            self.freewheel = max(-current, 0.0)
        self.inductor_time = charge_s + charge + transfer + ring
        hold = strobe_s - (charge_s + charge + transfer)
        self._free(hold, capacitance, False)

        held = float(self.state[0])
        att = self._ratio(level) * (held - released) + self.blocks["bank_reset_offset_v"][level]
        threshold = tap_volts(self.blocks["tap_v"], tap)
        noise = self.noise_v * self.random.standard_normal() if self.noise_v else 0.0
        dec = att - threshold > self.offset_v + noise
        self._free(stop_s + DUMP_AFTER_STOP * CLOCK_S - strobe_s, capacitance, False)
        self._freewheel(stop_s + DUMP_AFTER_STOP * CLOCK_S, False)
        self.time = stop_s + DUMP_AFTER_STOP * CLOCK_S
        self.last = {"held_v": held, "att_v": att, "threshold_v": threshold, "charge_s": charge, "transfer_s": transfer}
        return bool(dec), True
