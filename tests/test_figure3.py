import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "figure3_tb.v"
CASES = ROOT / "tests" / "cases" / "figure3"
CARRY = ROOT / "verilog" / "bbs_csc0_1.v"
HALF = ROOT / "verilog" / "bbs_ha0_1.v"


def run(tmp_path, *models):
    """Exit code and output of the Figure 3 bench on these models."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the Figure 3 bench cannot run")
    program = tmp_path / "figure3"
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), str(BENCH),
                            *map(str, models)], capture_output=True, text=True)
    if built.returncode:
        return built.returncode, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-N", str(program)], capture_output=True, text=True)
    return ran.returncode, ran.stdout + ran.stderr


def test_library_models_meet_figure3(tmp_path):
    code, output = run(tmp_path, CARRY, HALF)
    assert code == 0, output
    assert "figure3: 12 vectors checked, 0 failed" in output


@pytest.mark.parametrize("carry, half, failures", [
    (CASES / "swapped_carry.v", HALF, 2),
    (CARRY, CASES / "or_half_adder.v", 1),
])
def test_wrong_models_fail(tmp_path, carry, half, failures):
    code, output = run(tmp_path, carry, half)
    assert code != 0
    assert f"12 vectors checked, {failures} failed" in output


def test_missing_model_fails(tmp_path):
    code, output = run(tmp_path, CARRY)
    assert code != 0
    assert "bbs_ha0_1" in output
