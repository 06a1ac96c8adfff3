import os
import re
import shutil
import subprocess

import pytest

from bbs import kit


def run(folder, netlist, body, name="check"):
    """Run a deck of body lines on an extracted netlist at tt and return its VALUE lines
    as numbers by name."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(kit.path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    deck = "\n".join([f"* {name}", ".lib cornerMOSlv.lib mos_tt", f".include {netlist}",
                      ".temp 25", body, ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^VALUE (\w+) (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or not found:
        pytest.fail(f"the {name} deck failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {key: float(value) for key, value in found.items()}
