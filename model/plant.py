import cmath
import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from model.search import CONSTANTS, LEVELS, ParameterError, charge_clocks, fine_tap

PULSER = Path(__file__).resolve().parent.parent / "bench" / "pulser.spice"
CLOCK_S = 20e-9
BOLTZMANN_Q = 8.617333e-5  # k/q in V/K
LEVEL_VOLTS = (10.0, 15.0, 20.0, 25.0, 30.0)
NOMINAL_CELSIUS = 27.0
NOMINAL_VDD = 1.2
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
RUN_CLOCK = {False: 5, True: CONSTANTS["DELAY_WAIT_CLOCKS"]}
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

    def logistic():
        match = re.search(r"^bswitch\s.*\(([-+0-9.e]+)\s*-\s*v\(ctrl,\s*gnd\)\)\s*/\s*([-+0-9.e]+)\)", text, re.MULTILINE)
        if not match:
            raise ParameterError(f"{path} has no switch turn-on")
        return _number(match[1]), _number(match[2])

    def junction(instance):
        match = re.search(rf"^{instance}\s+\S+\s+\S+\s+(\w+)", text, re.MULTILINE)
        if not match:
            raise ParameterError(f"{path} has no diode {instance}")
        return diode(match[1])

    threshold, width = logistic()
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
        "switch_threshold": threshold,
        "switch_width": width,
        "window_r": find(r"^rwindow\s+\S+\s+\S+\s+(\S+)", "drain window resistance"),
        "window_c": find(r"^cwindow\s+\S+\s+\S+\s+(\S+)", "drain window capacitance"),
        "short_r": find(r"^rtx_delay\s+\S+\s+\S+\s+(\S+)", "transducer short delay resistance"),
        "short_c": find(r"^ctx_delay\s+\S+\s+\S+\s+(\S+)", "transducer short delay capacitance"),
        "clx": find(r"^clx\s+\S+\s+\S+\s+(\S+)", "clx"),
        "cla": find(r"^cla\s+\S+\s+\S+\s+(\S+)", "cla"),
        "rm": find(r"^rm\s+\S+\s+\S+\s+(\S+)", "motional resistance"),
        "lm": find(r"^lm\s+\S+\s+\S+\s+(\S+)", "motional inductance"),
        "cm": find(r"^cm\s+\S+\s+\S+\s+(\S+)", "motional capacitance"),
        "cpad": find(r"^cpad\s+\S+\s+\S+\s+(\S+)", "pad capacitance"),
        "high_diode": junction("dhigh"),
        "low_diode": junction("dlow"),
        "charge_diode": junction("dchg"),
        "return_diode": junction("dret"),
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
        "vdd": 1.2,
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


def depletion_c(cjo, forward):
    """SPICE depletion capacitance of a junction against its forward voltage (VJ 1 V, M 0.5, FC 0.5)."""
    if forward < JUNCTION_FC * JUNCTION_VJ:
        return cjo / math.sqrt(1 - forward / JUNCTION_VJ)
    return cjo / (1 - JUNCTION_FC) ** (1 + JUNCTION_M) * (
        1 - JUNCTION_FC * (1 + JUNCTION_M) + JUNCTION_M * forward / JUNCTION_VJ)


def junction(diode, forward):
    """Current and depletion capacitance of a diode (saturation current, n Vt, zero-bias capacitance)."""
    saturation, scale, cjo = diode
    return saturation * math.expm1(min(forward / scale, 80.0)), depletion_c(cjo, forward)


class Plant:
    """The bench pulser, the bank and the comparator, frame by frame, with C0, the motional branch, the
    inductor's freewheel through the hold and its drain into the battery at dump carried."""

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
        celsius = float(parameters.get("temp", NOMINAL_CELSIUS))
        self.vdd = float(parameters.get("vdd", NOMINAL_VDD))
        self.thermal_v = BOLTZMANN_Q * (273.15 + celsius)
        self.saturation = self._saturation_at(self.diode, celsius)
        self.body_saturation = self._saturation_at(self.body, celsius)

        # Diodes on la and lx: saturation current, n Vt and zero-bias capacitance
        self.junctions = {name: (self._saturation_at(bench[name], celsius), bench[name]["n"] * self.thermal_v,
                                 bench[name]["cjo"])
                          for name in ("charge_diode", "return_diode", "low_diode", "high_diode")}

        self.random = np.random.default_rng(int(self.conditions["seed"]))
        self.offset_v = 1e-3 * (parameters["offset_mv"] + self.conditions["offset_sigmas"] * parameters["offset_sigma_mv"])
        self.noise_v = 1e-6 * parameters["noise_uv"]
        self.state = np.zeros(3)  # v(tx), motional current, motional capacitor voltage
        self.time = 0.0
        self.inductor = np.zeros(3)  # inductor current from la into lx, v(la), v(lx)
        self.inductor_time = 0.0
        self.dump_time = -math.inf  # last rise of dump, long before the first frame
        self.window_v = self.vdd  # drain window's RC at that rise, dump high since reset
        self.last = None

    # TRANSDUCER SIDE
    def _tx_matrix(self, capacitance, shorted):
        bench = self.bench
        conductance = 1 / bench["ron_dump"] if shorted else 0.0
        return np.array([[-conductance / capacitance, -1 / capacitance, 0.0],
                         [1 / bench["lm"], -bench["rm"] / bench["lm"], -1 / bench["lm"]],
                         [0.0, 1 / bench["cm"], 0.0]])

    def _ratio(self, level):
        return ratio_with_top(self.blocks["bank_ratio"][level], self.conditions["ctop_scale"])

    def _released_c(self, level):
        # Released, the top capacitor hangs on tx in series with the bank side.
        return self.c0 + self.ctop * (1 - self._ratio(level))

    def _free(self, seconds, capacitance, shorted):
        if seconds < 0:
            raise ParameterError(f"a frame phase of {seconds * 1e9:.2f} ns")
        self.state = expm(self._tx_matrix(capacitance, shorted) * seconds) @ self.state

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

    # FREEWHEEL THROUGH THE HOLD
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
            capacitance = bench["clx"] + np.array([depletion_c(self.body["cjo"], -volt)
                                                   + depletion_c(self.diode["cjo"], volt - vtx) for volt in volts])
            energy = float(np.trapezoid(capacitance * volts, volts))
            average = 2 * energy / (start ** 2 - clamp ** 2)
            quarter = np.pi / 2 * np.sqrt(self.lind * average)
            loop = bench["ron_return"] + bench["rind"]
            current = np.sqrt(energy / (self.lind / 2 + loop * quarter / 2))
            clamp = float(self._body_volts(current))
        return current, float(np.arccos(-clamp / start) * np.sqrt(self.lind * average))

    def _clamped(self, current, seconds):
        """The inductor current, flowing out of lx, after the given seconds with la grounded and lx clamped by
        the low-side body diode: one diode drop and the loop's resistance across the inductor.

        Once the diode stops, lx rings on its own capacitance by less than a diode drop, which is left out.
        """
        if current < REST_A:
            return 0.0
        if seconds <= 0:
            return current
        loop = self.bench["ron_return"] + self.bench["rind"]
        grid = np.geomspace(current, min(REST_A, current / 2), 160)
        rate = self.lind / (loop * grid + self._body_volts(grid))
        elapsed = np.concatenate([[0.0], np.cumsum(-np.diff(grid) * (rate[1:] + rate[:-1]) / 2)])
        if seconds <= elapsed[-1]:
            return float(np.interp(seconds, elapsed, grid))
        return 0.0

    # DRAIN AND REST
    def _tx_waves(self, capacitance, shorted):
        """tx from the transducer's state now, as the amplitudes and rates of its three natural modes."""
        rates, modes = np.linalg.eig(self._tx_matrix(capacitance, shorted))
        return (modes[0] * np.linalg.solve(modes, self.state)).tolist(), rates.tolist()

    def _switch_conductance(self, ron, control):
        """The bench switch's logistic turn-on around its threshold."""
        bench = self.bench
        exponent = (bench["switch_threshold"] - control) / bench["switch_width"]
        return 1 / (ron * (1 + math.exp(min(40.0, max(-40.0, exponent)))))

    def _short_hold_s(self, release_s):
        """How long the transducer short holds after dump falls, on the RC that dump charged since it rose."""
        bench = self.bench
        delay = bench["short_r"] * bench["short_c"]
        held_v = -self.vdd * math.expm1(-(release_s - self.dump_time) / delay)
        return delay * math.log(max(held_v, 1e-9) / bench["switch_threshold"])

    def _network_slopes(self, seconds, y, dumped, tx, dump_age):
        """The inductor, la and lx after dump rises or, if not dumped, after it falls, with the charge and
        low-side switches open, through the four diodes and their junctions.

        While dumped, lx is on its 200 ohm and the return switch closes again as the drain window's RC on
        dump reaches its threshold. Otherwise la is grounded and lx floats. tx follows the transducer's own
        modes; the high-side diode's small current into it is left out, and so are the diodes' series
        resistances, a few mV at tens of mA.
        """
        bench, vbat = self.bench, self.conditions["vbat"]
        current, la, lx = y
        waves = [(amplitude * cmath.exp(rate * seconds), rate) for amplitude, rate in zip(*tx)]
        vtx = sum(wave for wave, _ in waves).real
        tx_slope = sum(wave * rate for wave, rate in waves).real
        to_battery, to_battery_c = junction(self.junctions["charge_diode"], la - vbat)
        from_ground, from_ground_c = junction(self.junctions["return_diode"], -la)
        low, low_c = junction(self.junctions["low_diode"], -lx)
        high, high_c = junction(self.junctions["high_diode"], lx - vtx)
        if dumped:
            rising = math.exp(-(dump_age + seconds) / (bench["window_r"] * bench["window_c"]))
            window = self.vdd - (self.vdd - self.window_v) * rising
            return_conductance = self._switch_conductance(bench["ron_return"], window)
            lx_conductance = 1 / bench["ron_dump_lx"]
        else:
            return_conductance, lx_conductance = 1 / bench["ron_return"], 0.0
        into_la = -current - to_battery + from_ground - return_conductance * la
        into_lx = current + low - high - lx_conductance * lx + high_c * tx_slope
        return [(la - lx - bench["rind"] * current) / self.lind,
                into_la / (bench["cla"] + to_battery_c + from_ground_c),
                into_lx / (bench["clx"] + low_c + high_c)]

    def _network_until(self, until, dumped, tx):
        """Advance the inductor, la and lx from the transducer's time to the given one; a network that has
        come to rest is set to zero."""
        seconds, dump_age = until - self.inductor_time, self.inductor_time - self.dump_time
        if seconds < 0 or self.inductor_time != self.time:
            raise ParameterError(f"a drain of {seconds * 1e9:.2f} ns from {self.inductor_time:.4g} s, "
                                 f"tx at {self.time:.4g} s")
        self.inductor_time = until
        if seconds == 0 or not np.any(self.inductor):
            return
        bench = self.bench

        # At rest once the stored energy is below that of the rest current in the inductor.
        def rest(_, y, *__):
            return self.lind * (y[0] ** 2 - REST_A ** 2) + bench["cla"] * y[1] ** 2 + bench["clx"] * y[2] ** 2
        rest.terminal, rest.direction = True, -1

        solved = solve_ivp(self._network_slopes, (0, seconds), self.inductor, method="LSODA", events=rest,
                           args=(dumped, tx, dump_age), rtol=1e-5, atol=[1e-6, 1e-4, 1e-4])
        if solved.status == -1:
            raise ParameterError(f"the drain stopped: {solved.message}")
        self.inductor = np.zeros(3) if solved.status == 1 else solved.y[:, -1]

    # ONE FRAME
    def fire(self, start_s, level, code, tap, operating=False):
        """One frame from clock 0 at start_s: release, charge, transfer, hold to the strobe, dump.

        tx stays shorted from the release to the end of the charge, since the short outlasts dump until the
        charge has begun. The inductor's freewheel is clamped with la grounded until dump rises, and drains
        into the battery while the return switch is open for the drain window after it.

        Returns (dec, valid) of the comparator at the strobe, dec high when att lies above the threshold.
        """
        if start_s < self.time:
            raise ParameterError(f"a frame at {start_s:.4g} s starts before the last one ended")
        if not 0 <= level < LEVELS or not 0 <= code < 256:
            raise ParameterError(f"level {level}, code {code}")
        run_s = start_s + RUN_CLOCK[operating] * CLOCK_S
        release_s = run_s - CLOCK_S
        stop_s = run_s + charge_clocks(level, code) * CLOCK_S
        strobe_s = stop_s + STROBE_AFTER_STOP * CLOCK_S
        dump_s = stop_s + DUMP_AFTER_STOP * CLOCK_S
        charge_s = run_s + self.blocks["run_delay_ns"] * 1e-9
        charge = self.charge_seconds(level, code)
        capacitance = self._released_c(level)

        # Release and charge
        early = charge_s - release_s - self._short_hold_s(release_s)
        if early > 0:
            raise ParameterError(f"the transducer short ends {early * 1e9:.1f} ns before the charge")
        window_rc = self.bench["window_r"] * self.bench["window_c"]
        released_window_v = self.vdd + (self.window_v - self.vdd) * math.exp(-(release_s - self.dump_time) / window_rc)
        self._network_until(release_s, dumped=True, tx=self._tx_waves(self.c0 + self.ctop, True))
        self._idle_until(release_s)
        released = self.state[0]
        self._network_until(charge_s, dumped=False, tx=self._tx_waves(capacitance, True))
        start_current = float(self.inductor[0])
        self._free(charge_s - release_s + charge, capacitance, True)
        current = self.charged_current(charge, start_current)

        # Transfer and freewheel
        if current > HANDOVER_A:
            transfer = self._transfer(current, capacitance)
            freewheel, ring = self._ring(self.state[0])
        else:
            # Too short a charge to open the diode: nothing reaches tx.
            transfer, ring = 0.0, 0.0
            freewheel = max(-current, 0.0)
        hold = strobe_s - (charge_s + charge + transfer)
        self._free(hold, capacitance, False)

        # Strobe
        held = float(self.state[0])
        att = self._ratio(level) * (held - released) + self.blocks["bank_reset_offset_v"][level]
        threshold = tap_volts(self.blocks["tap_v"], tap)
        noise = self.noise_v * self.random.standard_normal() if self.noise_v else 0.0
        dec = att - threshold > self.offset_v + noise

        # Dump
        self._free(dump_s - strobe_s, capacitance, False)
        clamped_s = dump_s - (charge_s + charge + transfer + ring)
        if clamped_s < 0:
            raise ParameterError(f"the freewheel rings {-clamped_s * 1e9:.2f} ns past dump")
        freewheel = self._clamped(freewheel, clamped_s)
        self.inductor = np.array([-freewheel, 0.0, -float(self._body_volts(freewheel))]) if freewheel else np.zeros(3)
        self.inductor_time = self.dump_time = self.time = dump_s
        self.window_v = released_window_v * math.exp(-(dump_s - release_s) / window_rc)
        self.last = {"held_v": held, "att_v": att, "threshold_v": threshold, "charge_s": charge,
                     "transfer_s": transfer, "start_current_a": start_current}
        return bool(dec), True
