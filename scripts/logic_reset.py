import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/ampcal_pkg.sv", "rtl/ampcal_ctrl.sv", "bench/logic_reset.sv")
RUN_LINE = re.compile(r"^release at \d+\.\d ns, inputs \w+: (\d+) unknown output bits")
RUNS_LINE = re.compile(r"^(\d+) reset runs$")
SUMMARY = re.compile(r"^unknown_outputs = (\d+)$")
MINUTES = 10


class BenchError(RuntimeError):
    """The reset test could not be built or run, or its log lacks a readable result."""


def read_log(log):
    """The unknown output bits of every run and their total, checked against each other."""
    lines = [line.strip() for line in log.splitlines()]
    counts = [int(match[1]) for match in map(RUN_LINE.match, lines) if match]
    runs = [int(match[1]) for match in map(RUNS_LINE.match, lines) if match]
    totals = [int(match[1]) for match in map(SUMMARY.match, lines) if match]
    if len(totals) != 1 or sum(line.startswith("unknown_outputs") for line in lines) != 1:
        raise BenchError("the log holds no single readable unknown_outputs line")
    if len(runs) != 1 or runs[0] != len(counts) or not counts:
        raise BenchError(f"the log reports {runs} runs and holds {len(counts)} run lines")
    if sum(counts) != totals[0]:
        raise BenchError(f"run lines add up to {sum(counts)}, the summary says {totals[0]}")
    return counts, totals[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_reset.vvp"

    try:
        built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "logic_reset", "-o", str(image),
                                *(str(ROOT / source) for source in SOURCES)],
                               capture_output=True, text=True, timeout=120)
        if built.returncode != 0:
            raise BenchError(f"iverilog exited with {built.returncode}\n{built.stdout}{built.stderr}")
        try:
            done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True,
                                  timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"vvp ran past {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        (folder / "logic_reset.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"vvp exited with {done.returncode}; see {folder / 'logic_reset.log'}")
        _, total = read_log(done.stdout)
    except BenchError as error:
        print(f"logic_reset failed: {error}", file=sys.stderr)
        sys.exit(1)

    for line in done.stdout.splitlines():
        if RUN_LINE.match(line.strip()):
            print(line.strip())
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
