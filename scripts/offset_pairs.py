import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
OFFSET = re.compile(r"(?m)^offset_mv\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
CONFIDENCE = 0.95

# Each side of the quad, two halves in parallel, becomes one device of the same total width.
HALVES = re.compile(r"(?m)^Xin([pn])a (\w+) (\w+) tail vss sg13_lv_nmos w=3u l=2\.67u as=1\.02p ad=1\.02p ps=6\.68u pd=6\.68u(.*)\n"
                    r"Xin\1b \2 \3 tail vss sg13_lv_nmos w=3u l=2\.67u as=1\.02p ad=1\.02p ps=6\.68u pd=6\.68u.*\n")


class OffsetError(ValueError):
    """The runs do not hold the samples that the comparison needs."""


def interval(sigma, count, confidence=CONFIDENCE):
    """Two-sided confidence interval of a sigma taken from count normal samples, by the chi-square law."""
    if not (np.isfinite(sigma) and sigma >= 0) or int(count) != count or count < 3:
        raise OffsetError(f"no interval for a sigma of {sigma} from {count} samples")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (float(sigma * np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))),
            float(sigma * np.sqrt(freedom / stats.chi2.ppf(tail, freedom))))


def sigma_interval(samples, confidence=CONFIDENCE):
    """Sample sigma and its confidence interval."""
    values = np.asarray(samples, float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise OffsetError(f"a sigma needs at least three finite samples, got {values.size}")
    sigma = float(np.std(values, ddof=1))
    return (sigma, *interval(sigma, len(values), confidence))


def variance_ratio_p(first, second):
    """Two-sided p-value of the F test that two normal samples have the same variance."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if len(first) < 3 or len(second) < 3:
        raise OffsetError("the F test needs at least three samples on each side")
    ratio = np.var(first, ddof=1) / np.var(second, ddof=1)
    below = stats.f.cdf(ratio, len(first) - 1, len(second) - 1)
    return float(min(1.0, 2 * min(below, 1 - below)))


def read_samples(folder, bench="offset"):
    """offset_mv of every sample of a signoff sim run, by seed; a missing or garbled one is an error."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise OffsetError(f"{runs} does not exist")
    found = {}
    for run in sorted(runs.iterdir()):
        named = SAMPLE_FOLDER.match(run.name)
        if not named:
            continue
        try:
            printed = OFFSET.findall((run / "run.log").read_text())
        except OSError as error:
            raise OffsetError(f"can't read {run / 'run.log'}: {error}") from None
        if len(printed) != 1:
            raise OffsetError(f"{run / 'run.log'} prints offset_mv {len(printed)} times")
        try:
            found[int(named[2])] = float(printed[0])
        except ValueError:
            raise OffsetError(f"{run / 'run.log'}: offset_mv = {printed[0]} is no number") from None
    if not found:
        raise OffsetError(f"{runs} holds no sample")
    return dict(sorted(found.items()))


def whole_pair_copy(destination):
    """A scratch copy of the tracked project whose comparator has one input device a side."""
    destination = Path(destination)
    if destination.exists():
        shutil.rmtree(destination)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout.split(b"\0")
    for name in filter(None, files):
        target = destination / name.decode()
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name.decode(), target)
    netlist = destination / "cells" / "comparator.spice"
    text, merged = HALVES.subn(r"Xin\1 \2 \3 tail vss sg13_lv_nmos w=6u l=2.67u as=2.04p ad=2.04p ps=12.68u pd=12.68u\n",
                               netlist.read_text())
    if merged != 2:
        raise OffsetError(f"{netlist}: {merged} input sides merged, 2 expected")
    netlist.write_text(text)


def report(split_folder, whole_folder):
    split, whole = read_samples(split_folder), read_samples(whole_folder)
    if list(split) != list(whole):
        raise OffsetError(f"the two runs hold different seeds: {len(split)} and {len(whole)} samples")
    for name, samples in (("split", split), ("whole", whole)):
        values = list(samples.values())
        sigma, low, high = sigma_interval(values)
        print(f"{name}_samples = {len(values)}")
        print(f"{name}_mean_mv = {np.mean(values):.3f}")
        print(f"{name}_sigma_mv = {sigma:.3f}")
        print(f"{name}_sigma_95_mv = {low:.3f} to {high:.3f}")
    print(f"seeds = {min(split)} to {max(split)}")
    print(f"variance_ratio_p = {variance_ratio_p(list(split.values()), list(whole.values())):.3f}")


def main():
    parser = argparse.ArgumentParser(description="offset sigma of the split input pair against the whole-device pair")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("whole-pair", help="write the scratch copy").add_argument("destination")
    sigma = commands.add_parser("interval", help="95% interval of a sigma from its sample count")
    sigma.add_argument("sigma", type=float)
    sigma.add_argument("count", type=int)
    compare = commands.add_parser("compare", help="compare two signoff sim runs of offset")
    compare.add_argument("split")
    compare.add_argument("whole")
    arguments = parser.parse_args()
    try:
        if arguments.command == "whole-pair":
            whole_pair_copy(arguments.destination)
        elif arguments.command == "interval":
            low, high = interval(arguments.sigma, arguments.count)
            print(f"sigma_95 = {low:.3f} to {high:.3f}")
        else:
            report(arguments.split, arguments.whole)
    except OffsetError as error:
        print(f"offset-pairs failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
