import os
import subprocess
from pathlib import Path

import pytest

KIT = "sky130A/libs.tech/combined"

# Sections as signoff composes them: fets, resistors and capacitors from the corner's files
CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27),
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", -40),
    "ff_hot": ("ff", "low", "low", "res_low__cap_low", 85),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not (Path(root) / KIT).is_dir():
        pytest.fail("$PDK_ROOT does not hold sky130A")
    return root


def header(corner, vdd=0.6):
    """Model includes, temperature and vdd for one corner, without mismatch."""
    process, res, cap, rescap, temperature = CORNERS[corner]
    kit = f"{pdk_root()}/{KIT}"
    files = [
        f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice",
    ]
    switches = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return "\n".join([*switches, *(f".include {kit}/{name}" for name in files), f".temp {temperature}", f".param vdd={vdd}"])


def ngspice(folder, deck):
    """Run a deck in batch mode and return its output; a failed run fails the test."""
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def printed(output, name):
    """The value of the last 'name = number' line of a run."""
    values = [line.split("=", 1)[1].strip() for line in output.splitlines() if line.startswith(f"{name} =")]
    assert values, f"{name} was not printed"
    return float(values[-1])
