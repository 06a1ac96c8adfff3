import subprocess
import sys
from pathlib import Path

import pytest

from bbs import kit

ROOT = Path(__file__).resolve().parent.parent


def test_command_refuses_unknown_kit():
    run = subprocess.run([sys.executable, "-m", "bbs", "--kit", "nokit", "template"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert run.stdout == ""


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.root("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root("ihp-sg13g2")


def test_kit_not_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not on this machine"):
        kit.root("ihp-sg13g2")
