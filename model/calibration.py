import dataclasses
import itertools

import numpy as np

from model import plant, search

FRAME_S = search.CONSTANTS["FRAME_CLOCKS"] * plant.CLOCK_S
SETTLE_S = search.CONSTANTS["SETTLE_FRAMES"] * FRAME_S
TRIM_PINS = 6
TESTER_VOLTS = 30.0

# CONDITIONS OF THE LEVELS ROW
BATTERY = (3.0, 3.6, 4.2)
SCALES = (0.8, 1.0, 1.2)
TOP_SCALES = (0.975, 1.025)
OFFSET_SIGMAS = (-3.0, 0.0, 3.0)


def trim_blocks(parameters):
    """The block parameters at the production trim's conditions (27 C, 1.2 V, the corner's process)."""
    try:
        return {**parameters, "bank_ratio": parameters["bank_ratio_trim"], "tap_v": parameters["tap_v_trim"],
                "offset_mv": parameters["offset_trim_mv"], "bank_reset_offset_v": parameters["bank_reset_offset_v_trim"],
                "offset_sigma_mv": 0.0, "noise_uv": 0.0, "temp": 27.0}
    except KeyError as error:
        raise search.ParameterError(f"block parameters lack {error}") from None


def production_trim(parameters, ctop_scale=1.0):
    """The pin trim that the tester finds: the transducer held at 30 V, the first 30 V strobe judged at
    each trial trim, the largest trim still judged above kept, and the next one set."""
    blocks = trim_blocks(parameters)
    plant.check_blocks(blocks)
    att = plant.ratio_with_top(blocks["bank_ratio"][search.TOP_LEVEL], ctop_scale) * TESTER_VOLTS + blocks["bank_reset_offset_v"][search.TOP_LEVEL]

    def above(trim):
        return att - plant.tap_volts(blocks["tap_v"], trim + search.TAP_BASE) > 1e-3 * blocks["offset_mv"]

    largest_above = 0
    for bit in reversed(range(TRIM_PINS)):
        if above(largest_above | 1 << bit):
            largest_above |= 1 << bit
    return min(largest_above + 1, (1 << TRIM_PINS) - 1)


@dataclasses.dataclass
class PowerUp:
    trim: int
    calibration: search.Calibration
    held_v: list      # each level's final code fired alone, 10 V first
    searched_v: list  # held voltage of every fired search frame, in order

    @property
    def errors(self):
        return [held - volts for held, volts in zip(self.held_v, plant.LEVEL_VOLTS)]


def power_up(parameters, conditions, trim):
    """The settle frame and the 40 search frames on one plant, then each final code fired from rest."""
    pulser = plant.Plant(parameters, conditions)
    tap = trim + search.TAP_BASE
    searched = []

    def judge(frame, level, code):
        answer = pulser.fire(SETTLE_S + frame * FRAME_S, level, code, tap)
        searched.append(pulser.last["held_v"])
        return answer

    calibration = search.calibrate(judge)
    held = []
    for level, code in enumerate(calibration.codes):
        alone = plant.Plant(parameters, conditions)
        alone.fire(0.0, level, code, tap, operating=True)
        held.append(alone.last["held_v"])
    return PowerUp(trim, calibration, held, searched)


def frames_held(parameters, conditions, trim, codes, level=search.TOP_LEVEL):
    """Held voltage of the given codes fired in consecutive search frames of one plant, after the settle frame."""
    pulser = plant.Plant(parameters, conditions)
    held = []
    for frame, code in enumerate(codes):
        pulser.fire(SETTLE_S + frame * FRAME_S, level, int(code), trim + search.TAP_BASE)
        held.append(pulser.last["held_v"])
    return held


def worst_frame_difference(model_v, circuit_v):
    """The model's held voltage minus the circuit's, of largest magnitude over the frames, and its frame (from 0)."""
    if len(model_v) != len(circuit_v) or not len(model_v):
        raise search.ParameterError(f"{len(model_v)} model frames against {len(circuit_v)} circuit frames")
    try:
        differences = np.asarray(model_v, dtype=float) - np.asarray(circuit_v, dtype=float)
    except (TypeError, ValueError):
        differences = None
    if differences is None or not np.all(np.isfinite(differences)):
        raise search.ParameterError(f"held voltages that are not numbers: {model_v}, {circuit_v}")
    worst = int(np.argmax(np.abs(differences)))
    return float(differences[worst]), worst


def level_conditions(battery=BATTERY, scales=SCALES, top_scales=TOP_SCALES, offsets=OFFSET_SIGMAS):
    for vbat, l_scale, c0_scale, ctop_scale, sigmas in itertools.product(battery, scales, scales, top_scales, offsets):
        yield {"vbat": vbat, "l_scale": l_scale, "c0_scale": c0_scale, "ctop_scale": ctop_scale, "offset_sigmas": sigmas}


def levels_sweep(parameters, conditions):
    """Power-up of every condition, each with the trim that its top capacitor gets at test; the rows found."""
    trims = {}
    rows = []
    for seed, condition in enumerate(conditions, 1):
        scale = condition["ctop_scale"]
        if scale not in trims:
            trims[scale] = production_trim(parameters, scale)
        found = power_up(parameters, {**condition, "seed": seed}, trims[scale])
        rows.append((condition, found))
    if not rows:
        raise search.ParameterError("no condition to run")
    return rows


def worst_error(rows):
    """The level error of largest magnitude over every condition and level, with where it was found."""
    worst = None
    for condition, found in rows:
        for level, error in enumerate(found.errors):
            if worst is None or abs(error) > abs(worst[0]):
                worst = (error, level, condition, found)
    return worst
