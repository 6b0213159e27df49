import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import calibrate
import measure
import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks  # noqa: E402

SEEDS = range(1, 7)
WORKERS = 6
ROW_V = 0.6
# The bank puts 30 V on the 0.8 V threshold, so the comparator sees 26.7 mV for each volt of the level.
MV_PER_V = 800 / 30


def seeded(setting, seed):
    """The same corner with the kit's mismatch models on and a fixed seed, in a folder of its own."""
    drawn = copy.copy(setting)
    drawn.header = blocks.mismatch_header(setting.header, seed)
    drawn.folder = setting.folder / f"seed{seed}"
    drawn.folder.mkdir(parents=True, exist_ok=True)
    return drawn


def search(setting, trim):
    """The 30 V search and a ninth pulse of its final code."""
    logic = simulate.compile_logic(setting, "cal30", "frames30")
    frames = calibrate.held_frames(setting, "search30", logic, trim, 9)
    if len(frames) != 9 or any(frame.level != 4 for frame in frames):
        raise simulate.SimulationError(f"{setting.folder.name}: {len(frames)} frames, nine at 30 V expected")
    final = measure.search_result(frames[:8])
    if final is None or frames[8].code != final.code:
        raise simulate.SimulationError(f"{setting.folder.name}: the ninth pulse did not fire the kept code")
    return final.code, frames[8].held_v - 30.0


def main():
    setting = simulate.Setting("mismatch_30v")
    trim, _ = simulate.trim_search(setting)
    print(f"trim = {trim} (found without mismatch)")

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(SEEDS, pool.map(lambda seed: search(seeded(setting, seed), trim), SEEDS)))
    errors = np.array([error for _, error in found.values()])
    for seed, (code, error) in found.items():
        print(f"seed{seed}_code = {code}")
        print(f"seed{seed}_error_v = {error:.4f}")
    print(f"error_mean_v = {errors.mean():.4f}")
    print(f"error_sigma_v = {errors.std(ddof=1):.4f}")
    print(f"error_spread_v = {errors.max() - errors.min():.4f}")
    print(f"offset_sigma_equivalent_mv = {errors.std(ddof=1) * MV_PER_V:.2f}")
    print(f"mismatch30_error_max_v = {abs(measure.worst(list(errors))):.4f}")
    outside = [seed for seed, (_, error) in found.items() if abs(error) > ROW_V]
    print(f"seeds_outside_row = {len(outside)}")


if __name__ == "__main__":
    simulate.bench_main("mismatch_30v", main, (blocks.ParameterError,))
