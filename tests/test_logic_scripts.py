import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import logic_bench  # noqa: E402
import logic_reset  # noqa: E402

from bench.logic_bench import CaseError, load_case  # noqa: E402

RESET_LOG = """release at 0.0 ns, inputs low: 0 unknown output bits
release at 2.5 ns, inputs low: 2 unknown output bits run stop
2 reset runs
unknown_outputs = 2
"""


# RESET TEST LOG
def test_reset_log_is_read():
    counts, total = logic_reset.read_log(RESET_LOG)
    assert counts == [0, 2]
    assert total == 2


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("unknown_outputs = 2\n", ""),
    RESET_LOG.replace("unknown_outputs = 2", "unknown_outputs = two"),
    RESET_LOG.replace("unknown_outputs = 2", "unknown_outputs = 2 bits"),
    RESET_LOG + "unknown_outputs = 2\n",
    RESET_LOG.replace("unknown_outputs = 2", "unknown_outputs = 0"),
    RESET_LOG.replace("2 reset runs", "3 reset runs"),
    RESET_LOG.replace("2 reset runs\n", ""),
    "2 reset runs\nunknown_outputs = 0\n",
    "",
], ids=["missing", "garbled", "trailing", "twice", "sum", "run_count", "no_run_count", "no_runs", "empty"])
def test_reset_log_without_a_clean_summary_fails(log):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.read_log(log)


def test_reset_runner_fails_without_icarus(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_reset.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit) as stopped:
        logic_reset.main()
    assert stopped.value.code != 0
    assert "unknown_outputs" not in capsys.readouterr().out


# LOGIC BENCH RESULT
def write_result(folder, **fields):
    path = folder / "result.json"
    path.write_text(json.dumps({"case": "sample", "checks": 12, "failures": ["frame 3: code 40"], "complete": True,
                                **fields}))
    return path


def test_bench_result_is_read(tmp_path):
    checks, failures = logic_bench.read_result(write_result(tmp_path))
    assert checks == 12
    assert failures == ["frame 3: code 40"]


@pytest.mark.parametrize("fields", [
    {"complete": False}, {"complete": "yes"}, {"checks": 0}, {"checks": "12"}, {"checks": True},
    {"failures": "frame 3"}, {"failures": [3]}, {"failures": ["miss"] * 13},
], ids=["incomplete", "complete_text", "no_checks", "checks_text", "checks_bool", "failures_text", "failures_numbers",
        "more_failures_than_checks"])
def test_bench_result_that_is_not_whole_fails(tmp_path, fields):
    with pytest.raises(logic_bench.ResultError):
        logic_bench.read_result(write_result(tmp_path, **fields))


def test_missing_or_garbled_bench_result_fails(tmp_path):
    with pytest.raises(logic_bench.ResultError):
        logic_bench.read_result(tmp_path / "result.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"case": "sample", "checks": 12, "fail')
    with pytest.raises(logic_bench.ResultError):
        logic_bench.read_result(garbled)


def test_bench_runner_without_cases_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "CASES", tmp_path / "cases")
    with pytest.raises(SystemExit) as stopped:
        logic_bench.main()
    assert stopped.value.code != 0
    assert "failures" not in capsys.readouterr().out


# CASE FILES
def test_every_logic_case_loads():
    paths = sorted((ROOT / "tests" / "cases" / "logic").glob("*.toml"))
    assert paths
    for path in paths:
        assert load_case(path).name == path.stem


@pytest.mark.parametrize("text", [
    'corner = "nocorner"\ntrim = 32\nline_trim = 9\n',
    'corner = "tt"\ntrim = 64\nline_trim = 9\n',
    'corner = "tt"\ntrim = 32\nline_trim = 9\nspeed = 1\n',
    'corner = "tt"\ntrim = 32\nline_trim = 9\nrequests = [{at_us = 84.01, level = 2}]\n',
    'corner = "tt"\ntrim = 32\nline_trim = 9\nchanges = [{at_us = 40.0, vbat = 3.0}]\n',
    'corner = "tt"\ntrim = 32\nline_trim = 9\n[conditions]\nvbat = -1.0\n',
    'corner = "tt"\ntrim = 32\nline_trim = 9\n[conditions\n',
], ids=["corner", "trim", "unknown_key", "request_on_edge", "change_in_search", "battery", "garbled"])
def test_bad_case_is_refused(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(CaseError):
        load_case(path)
