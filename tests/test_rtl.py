# ============================================================================
# test_rtl.py   self-checking Icarus bench of the correction logic
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_correction_bench_passes(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the logic bench")
    image = tmp_path / "tb_correction.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "tests/rtl/tb_correction.sv", "rtl/correction.sv"],
                   cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    failures = re.search(r"(?m)^failures = (\d+)$", done.stdout)
    unknown = re.search(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    assert failures and unknown, f"the bench printed no verdict:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    assert int(failures[1]) == 0, done.stdout[-2000:]
    assert int(unknown[1]) == 0, done.stdout[-2000:]
    assert done.returncode == 0, done.stdout[-2000:]


def test_correction_synthesises():
    if not shutil.which("yosys"):
        pytest.fail("yosys is needed to check that the logic synthesises")
    done = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/correction.sv; synth -top correction; stat"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
