import concurrent.futures
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

from bench import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = [ROOT / "rtl" / "ampcal_pkg.sv", ROOT / "rtl" / "ampcal_ctrl.sv"]
TOP = "ampcal_ctrl"
WORKERS = 2
CASE_MINUTES = 10


class ResultError(RuntimeError):
    """A case did not run to the end, or left no readable result."""


def read_result(path):
    """Checks and failures that the cocotb test wrote for one case."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResultError(f"no readable result in {path}: {error}") from None
    if not isinstance(result, dict) or result.get("complete") is not True:
        raise ResultError(f"{path} is not a complete result")
    checks, failures = result.get("checks"), result.get("failures")
    if not isinstance(checks, int) or isinstance(checks, bool) or checks <= 0:
        raise ResultError(f"{path} holds {checks!r} checks")
    if not isinstance(failures, list) or not all(isinstance(failure, str) for failure in failures) or len(failures) > checks:
        raise ResultError(f"{path} holds no list of failures")
    return checks, failures


def run_case(case, build_dir, folder):
    """One simulation of one case; the cocotb result must agree with the bench's own record."""
    test_dir = folder / case.name
    test_dir.mkdir(parents=True, exist_ok=True)
    result = test_dir / "result.json"
    result.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        xml = runner.test(test_module="bench.logic_bench", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                          build_dir=build_dir, test_dir=test_dir,
                          extra_env={"LOGIC_CASE": str(CASES / f"{case.name}.toml"), "LOGIC_RESULT": str(result)},
                          results_xml=str(test_dir / "results.xml"), log_file=test_dir / "sim.log")
        tests, failed = get_results(Path(xml))
    except (Exception, SystemExit) as error:
        raise ResultError(f"the simulation did not run: {error}; see {test_dir / 'sim.log'}") from None
    checks, failures = read_result(result)
    if tests != 1 or bool(failed) != bool(failures):
        raise ResultError(f"cocotb reports {failed} of {tests} tests failed, the bench {len(failures)} failures; "
                          f"see {test_dir / 'sim.log'}")
    return checks, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    paths = sorted(CASES.glob("*.toml"))
    if not paths:
        print(f"logic_bench failed: no case in {CASES}", file=sys.stderr)
        sys.exit(1)
    try:
        cases = [logic_bench.load_case(path) for path in paths]
    except logic_bench.CaseError as error:
        print(f"logic_bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    # The runner hands this environment to every simulation: the plant's solver runs single-threaded,
    # and a hung simulation is ended.
    for name in ("LOGIC_CASE", "LOGIC_RESULT"):
        os.environ.pop(name, None)
    os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1",
                      SIM_CMD_PREFIX=f"timeout {CASE_MINUTES * 60}")

    build_dir = folder / "sim_build"
    try:
        get_runner("icarus").build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                                   build_args=["-Wall"], log_file=folder / "build.log")
    except (RuntimeError, OSError, SystemExit) as error:
        print(f"logic_bench failed: the RTL did not build: {error}; see {folder / 'build.log'}", file=sys.stderr)
        sys.exit(1)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        running = [pool.submit(run_case, case, build_dir, folder) for case in cases]
    errors = 0
    total = 0
    listing = []
    for case, future in zip(cases, running):
        try:
            checks, failures = future.result()
        except ResultError as error:
            errors += 1
            print(f"{case.name}: error, {error}")
            continue
        total += len(failures)
        listing += [f"{case.name}: {failure}" for failure in failures]
        first = f", first: {failures[0]}" if failures else ""
        print(f"{case.name}: {checks} checks, {len(failures)} failures{first}")
    (folder / "failures.txt").write_text("".join(f"{line}\n" for line in listing))

    if errors:
        print(f"logic_bench failed: {errors} of {len(cases)} cases did not run to a result", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
