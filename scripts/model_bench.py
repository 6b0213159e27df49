import json
import os
import sys
import time
from pathlib import Path

import numpy as np

import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, calibration, plant, search  # noqa: E402

# make model-sweep asks for the finer grid; the bench in CI runs the coarse one.
GRIDS = {
    "ci": {},
    "fine": {"battery": tuple(np.round(np.arange(3.0, 4.21, 0.1), 2)),
             "scales": tuple(np.round(np.arange(0.8, 1.21, 0.05), 2))},
}


def block_parameters(setting):
    """Block simulations at the corner, then the offset at the threshold that the trim selects."""
    parameters = blocks.measure_static(setting)
    trim = calibration.production_trim(parameters)
    vcm = plant.tap_volts(parameters["tap_v"], trim + search.TAP_BASE)
    parameters.update(blocks.measure_offset(setting, vcm))
    parameters["offset_vcm_v"] = vcm
    return parameters


def main():
    setting = simulate.Setting("model")
    grid = os.environ.get("MODEL_GRID", "ci")
    if grid not in GRIDS:
        raise search.ParameterError(f"MODEL_GRID={grid} is none of {', '.join(GRIDS)}")
    started = time.time()
    parameters = block_parameters(setting)
    (setting.folder / "block_parameters.json").write_text(json.dumps(parameters, indent=1))
    simulated = time.time() - started

    rows = calibration.levels_sweep(parameters, calibration.level_conditions(**GRIDS[grid]))
    error, level, condition, found = calibration.worst_error(rows)
    records = [{**condition, "trim": found_row.trim, "codes": found_row.calibration.codes,
                "range_err": found_row.calibration.range_err, "errors_v": found_row.errors}
               for condition, found_row in rows]
    (setting.folder / "levels.json").write_text(json.dumps(records))

    print("model: figures from the Python model, block parameters from this run's simulations of "
          f"{simulate.netlist_origin()}; comparator noise is an estimate from .noise")
    for key in ("bank_ratio", "tap_v", "offset_mv", "offset_sigma_mv", "offset_vcm_v", "noise_uv", "delay_trim",
                "tap_delay_ns", "run_delay_ns"):
        print(f"block {key}: {parameters.get(key)}")
    print(f"trim_nominal = {calibration.production_trim(parameters)}")
    print(f"conditions = {len(rows)}")
    print(f"range_errors = {sum(record['range_err'] for record in records)}")
    for index in range(search.LEVELS):
        print(f"level{index}_error_worst_v = {max((row[1].errors[index] for row in rows), key=abs):.4f}")
    print(f"worst case: level {plant.LEVEL_VOLTS[level]:.0f} V at battery {condition['vbat']} V, L x{condition['l_scale']}, "
          f"C0 x{condition['c0_scale']}, top capacitor x{condition['ctop_scale']}, offset {condition['offset_sigmas']:+.0f} sigma, "
          f"trim {found.trim}, codes {found.calibration.codes}")
    print(f"block_simulation_s = {simulated:.0f}")
    print(f"model_s = {time.time() - started - simulated:.0f}")
    print(f"levels_error_max_v = {abs(error):.4f}")


if __name__ == "__main__":
    simulate.bench_main("model", main, (search.ParameterError,), transistors=False)
