import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import offset_pairs  # noqa: E402

# 95% factors of a sigma from 30 samples: sqrt(29 / chi2(0.975, 29)) and sqrt(29 / chi2(0.025, 29)),
# with chi2 quantiles 45.722 and 16.047 from a printed table.
LOW_30, HIGH_30 = (29 / 45.722) ** 0.5, (29 / 16.047) ** 0.5


def samples_with_sigma(sigma, count=30):
    values = np.linspace(-1, 1, count)
    return 0.4 + sigma * values / np.std(values, ddof=1)


def test_interval_of_thirty_samples():
    low, high = offset_pairs.interval(1.35, 30)
    assert low == pytest.approx(1.35 * LOW_30, rel=1e-3)
    assert high == pytest.approx(1.35 * HIGH_30, rel=1e-3)


def test_sigma_interval_takes_sample_sigma_not_variance():
    sigma, low, high = offset_pairs.sigma_interval(samples_with_sigma(2.0))
    assert sigma == pytest.approx(2.0, rel=1e-9)
    assert (low, high) == pytest.approx((2.0 * LOW_30, 2.0 * HIGH_30), rel=1e-3)


def test_interval_narrows_with_more_samples():
    low30, high30 = offset_pairs.interval(1.0, 30)
    low60, high60 = offset_pairs.interval(1.0, 60)
    assert low30 < low60 < 1.0 < high60 < high30


def test_variance_ratio_p_in_both_orders():
    first, second = samples_with_sigma(1.0), samples_with_sigma(2.0)
    forward = offset_pairs.variance_ratio_p(first, second)
    backward = offset_pairs.variance_ratio_p(second, first)
    assert forward == pytest.approx(backward, rel=1e-9)
    # A variance ratio of 4 at 29 and 29 degrees of freedom lies far out (p about 3e-4).
    assert forward < 1e-3
    assert offset_pairs.variance_ratio_p(first, samples_with_sigma(1.0)) == pytest.approx(1.0)


def test_too_few_samples_fail():
    with pytest.raises(offset_pairs.OffsetError):
        offset_pairs.sigma_interval([1.0, 2.0])
    with pytest.raises(offset_pairs.OffsetError):
        offset_pairs.sigma_interval([1.0, float("nan"), 2.0, 3.0])


def write_run(folder, values):
    for seed, text in values.items():
        run = folder / "spec" / "offset" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"some line\n{text}\nanother line\n")


def test_read_samples(tmp_path):
    write_run(tmp_path, {1: "offset_mv = -5.147541000e-01", 2: "offset_mv = 9.785100000e-01"})
    assert offset_pairs.read_samples(tmp_path) == {1: pytest.approx(-0.5147541), 2: pytest.approx(0.97851)}


@pytest.mark.parametrize("text", ["offset_mv failed: dec never rose during the ramp", "offset_mv = garbled",
                                  "offset_mv = 1.0\noffset_mv = 2.0"])
def test_garbled_sample_fails(tmp_path, text):
    write_run(tmp_path, {1: "offset_mv = 1.0", 2: text})
    with pytest.raises(offset_pairs.OffsetError):
        offset_pairs.read_samples(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(offset_pairs.OffsetError):
        offset_pairs.read_samples(tmp_path / "absent")


def test_whole_pair_copy_merges_both_sides(tmp_path):
    offset_pairs.whole_pair_copy(tmp_path / "copy")
    netlist = (tmp_path / "copy" / "cells" / "comparator.spice").read_text()
    assert "Xinpa" not in netlist and "Xinnb" not in netlist
    assert netlist.count("w=6u l=2.67u") == 2
