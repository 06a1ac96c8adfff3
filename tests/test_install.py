import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bbs
from bbs.template import ROOT

VENV = ROOT / ".venv"
WHERE = "import bbs, sys; print(bbs.__file__); print(sys.prefix)"


def imported(python, folder):
    run = subprocess.run([str(python), "-c", WHERE], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    module, prefix = run.stdout.split()
    return Path(module).resolve(), Path(prefix).resolve()


def test_tests_run_from_the_checkouts_environment():
    assert Path(sys.prefix).resolve() == VENV.resolve()
    assert Path(bbs.__file__).resolve().parent == ROOT / "bbs"


def test_machine_python_has_no_bbs(tmp_path):
    folders = [folder for folder in os.environ.get("PATH", "").split(os.pathsep)
               if folder and not Path(folder).resolve().is_relative_to(VENV.resolve())]
    base = shutil.which("python3", path=os.pathsep.join(folders))
    if base is None:
        pytest.fail("no python3 on the path")
    run = subprocess.run([base, "-c", "import bbs"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": ""})
    assert run.returncode != 0 and "No module named 'bbs'" in run.stderr


def test_two_clones_import_their_own_code(tmp_path):
    if not (ROOT / ".git").exists():
        pytest.fail(f"{ROOT} is not a git checkout to clone")
    other = tmp_path / "other"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(other)], check=True)
    install = subprocess.run(["make", "--no-print-directory", "install"], cwd=other,
                             capture_output=True, text=True)
    assert install.returncode == 0, install.stdout + install.stderr
    assert "Traceback" not in install.stdout + install.stderr

    # From a folder of neither clone, each environment imports its own checkout.
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    for root in (ROOT, other):
        module, prefix = imported(root / ".venv" / "bin" / "python", elsewhere)
        assert module.parent == (root / "bbs").resolve()
        assert prefix == (root / ".venv").resolve()


def test_a_target_before_install_says_so_in_one_line(tmp_path):
    checkout = tmp_path / "bare"
    checkout.mkdir()
    shutil.copy(ROOT / "Makefile", checkout / "Makefile")
    run = subprocess.run(["make", "--no-print-directory", "cells"], cwd=checkout,
                         capture_output=True, text=True)
    assert run.returncode != 0
    said = (run.stdout + run.stderr).strip().splitlines()
    assert said[0] == "make: the package is not installed here, run 'make install' first"
    assert "Traceback" not in run.stdout + run.stderr
