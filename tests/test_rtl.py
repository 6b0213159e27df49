import re
import shutil
import subprocess
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS / "rtl"
DESIGN = [TESTS.parent / "rtl" / "ampcal_pkg.sv", TESTS.parent / "rtl" / "ampcal_ctrl.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.mark.parametrize("bench", sorted(BENCHES.glob("tb_*.sv")), ids=lambda path: path.stem)
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    compiled = subprocess.run(
        [_tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench.stem, "-o", str(image),
         *(str(path) for path in DESIGN), str(bench), str(BENCHES / "pulser_model.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, f"compile failed\n{compiled.stdout}{compiled.stderr}"

    simulated = subprocess.run(
        [_tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=600, cwd=tmp_path,
    )
    log = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, f"vvp exited with {simulated.returncode}\n{log}"

    summaries = [SUMMARY.match(line.strip()) for line in simulated.stdout.splitlines()]
    summaries = [match for match in summaries if match]
    assert len(summaries) == 1, f"expected one summary line\n{log}"
    passed, failed = (int(group) for group in summaries[0].groups())
    misses = [line for line in simulated.stdout.splitlines() if line.startswith("MISS")]
    assert failed == 0 and not misses, f"{failed} checks failed\n" + "\n".join(misses)
    assert passed > 0
