import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration, plant, search  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(RuntimeError):
    """A run folder lacks what the figure needs."""


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist")
    return folder


def printed(folder):
    """The figures that a command bench printed, by name."""
    log = folder / "command.log"
    if not log.exists():
        raise PlotError(f"{log} does not exist")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text())}


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"can't read {path}: {error}") from None


# HELD VOLTAGE AGAINST THE SEARCH CODE
def model_held(parameters, trim, code):
    """The model's held voltage of one 30 V pulse from rest."""
    pulser = plant.Plant(parameters, {"vbat": 3.6})
    pulser.fire(0.0, search.TOP_LEVEL, code, trim + search.TAP_BASE)
    return pulser.last["held_v"]


def held_against_code(out, picture):
    figure, (curve, residual) = plt.subplots(1, 2, figsize=(10, 3.6))
    for offset, corner in enumerate(CORNERS):
        folder = run_folder(out, "calibrate", corner)
        figures = printed(folder)
        codes = [figures.get(f"frame{index}_code") for index in range(1, 10)]
        held = [figures.get(f"frame{index}_held_v") for index in range(1, 10)]
        if None in codes or None in held or "model_trim" not in figures:
            raise PlotError(f"{folder} lacks the nine frames or the model's trim")
        parameters = load_json(folder / "block_parameters.json")
        trim = int(figures["model_trim"])
        curve.plot(codes, held, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        line = range(96, 200, 4)
        curve.plot(line, [model_held(parameters, trim, code) for code in line], "-", color=COLOURS[corner],
                   linewidth=0.8, label=f"{corner}, model")
        # The model fires the same nine frames in sequence, as the bench did, so the carried state counts.
        fired = calibration.frames_held(parameters, {"vbat": 3.6}, trim, codes)
        differences = [1e3 * (model_v - volts) for model_v, volts in zip(fired, held)]
        residual.plot(np.asarray(codes) + 0.3 * (offset - 1), differences, "o", color=COLOURS[corner], label=corner)
    curve.axhline(30.0, color="grey", linewidth=0.5)
    curve.set_xlabel("30 V search code (fine steps)")
    curve.set_ylabel("held transducer voltage (V)")
    curve.legend(fontsize=7)
    curve.grid(alpha=0.3)
    residual.axhline(0.0, color="grey", linewidth=0.5)
    residual.set_xlabel("30 V search code (fine steps)")
    residual.set_ylabel("model minus transistors (mV)")
    residual.legend(fontsize=7)
    residual.grid(alpha=0.3)
    save(figure, picture)


# FIVE LEVELS OVER BATTERY, L AND C0
def levels_error(out, picture):
    figure, panels = plt.subplots(1, 3, figsize=(10, 3.2), sharey=True)
    for corner in CORNERS:
        records = load_json(run_folder(out, "model", corner) / "levels.json")
        for panel, key, label in zip(panels, ("vbat", "l_scale", "c0_scale"), ("battery (V)", "L / nominal", "C0 / nominal")):
            values = sorted({record[key] for record in records})
            worst_high = [max(max(record["errors_v"]) for record in records if record[key] == value) for value in values]
            worst_low = [min(min(record["errors_v"]) for record in records if record[key] == value) for value in values]
            panel.plot(values, worst_high, "-", color=COLOURS[corner], label=corner)
            panel.plot(values, worst_low, "--", color=COLOURS[corner])
            panel.set_xlabel(label)
    for panel in panels:
        for limit in (-1.0, 1.0):
            panel.axhline(limit, color="black", linewidth=0.6)
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("level error, worst of the rest (V)")
    panels[0].legend(fontsize=7)
    save(figure, picture)


def model_blocks(out):
    """The block parameters of the model bench at each corner, in the order of CORNERS."""
    return [(corner, load_json(run_folder(out, "model", corner) / "block_parameters.json")) for corner in CORNERS]


# COMPARATOR OFFSET
def offset_histogram(out, picture):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, parameters in model_blocks(out):
        samples = parameters.get("offset_samples_mv")
        if not samples:
            raise PlotError(f"the {corner} model run kept no offset samples")
        axes.hist(samples, bins=np.arange(-6, 6.01, 0.5), histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {parameters['offset_vcm_v']:.3f} V, sigma {np.std(samples, ddof=1):.2f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    save(figure, picture)


# DELAY STEPS
def delay_steps(out, picture):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, parameters in model_blocks(out):
        delays = np.asarray(parameters["tap_delay_ns"])
        steps = [*np.diff(delays), 20.0 - (delays[3] - delays[0])]
        axes.plot(range(1, 5), steps, "o-", color=COLOURS[corner], label=f"{corner}, trim {parameters['delay_trim']}")
    axes.axhline(7.0, color="black", linewidth=0.6)
    axes.set_xticks(range(1, 5), ["tap 0-1", "tap 1-2", "tap 2-3", "tap 3 to next coarse"])
    axes.set_ylabel("step between charge times (ns)")
    axes.set_ylim(0, 8)
    axes.legend(fontsize=7)
    save(figure, picture)


# CURRENT IN ONE OPERATING FRAME
def frame_current(out, picture):
    data = np.load(run_folder(out, "current", "tt") / "current_frame.npz")
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.plot(data["time"] * 1e6, data["analog"] * 1e6, label="analog supply")
    axes.plot(data["time"] * 1e6, data["reference"] * 1e6, label="reference")
    axes.set_xlabel("time (us), tx_req at 0.3 us")
    axes.set_ylabel("current (uA)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, picture)


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    plt.close(figure)


FIGURES = {"held": held_against_code, "levels": levels_error, "offset": offset_histogram, "delay": delay_steps,
           "current": frame_current}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from sign-off run folders")
    parser.add_argument("figure", choices=FIGURES)
    parser.add_argument("out", help="the --out folder of the run")
    parser.add_argument("picture")
    arguments = parser.parse_args()
    try:
        FIGURES[arguments.figure](arguments.out, arguments.picture)
    except (PlotError, KeyError, search.ParameterError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
