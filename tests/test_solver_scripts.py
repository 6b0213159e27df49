import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rate  # noqa: E402
import simulate  # noqa: E402

RUSAGE = """Total iterations = 10606
Transient iterations = 10184
Circuit Equations = 3401
Transient timepoints = 3080
Accepted timepoints = 2181
Rejected timepoints = 891
Total analysis time (seconds) = 55.6359
Matrix load time = 47.6285
Transient analysis time = 53.468
Transient load time = 45.7088
Transient iterations for the last time point = 0
"""


# RUSAGE LOG
def test_rusage_is_read():
    figures = rate.read_rusage(RUSAGE)
    assert figures["accepted"] == 2181
    assert figures["rejected"] == 891
    assert figures["iterations"] == 10184
    assert figures["analysis_s"] == pytest.approx(53.468)
    assert figures["load_s"] == pytest.approx(45.7088)


@pytest.mark.parametrize("log", [
    RUSAGE.replace("Accepted timepoints = 2181\n", ""),
    RUSAGE.replace("Rejected timepoints = 891", "Rejected timepoints = many"),
    RUSAGE + "Accepted timepoints = 12\n",
    RUSAGE.replace("Transient load time = 45.7088", "Transient load time = 60.1"),
    RUSAGE.replace("Transient analysis time = 53.468", "Transient analysis time = 0"),
    "",
], ids=["missing", "garbled", "two_runs", "load_beyond_analysis", "no_analysis", "empty"])
def test_rusage_that_is_not_whole_fails(log):
    with pytest.raises(simulate.SimulationError):
        rate.read_rusage(log)
