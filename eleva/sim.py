import os
import subprocess
from pathlib import Path

KIT = "sky130A/libs.tech/combined"

# Sections as signoff composes them: fets, resistors and capacitors from the corner's files
CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27),
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", -40),
    "ff_hot": ("ff", "low", "low", "res_low__cap_low", 85),
}


class SimError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not (Path(root) / KIT).is_dir():
        raise SimError("$PDK_ROOT does not hold sky130A")
    return root


def header(corner, vdd=0.6, mismatch=False):
    """Model includes, temperature and vdd for one corner of the specification."""
    process, res, cap, rescap, temperature = CORNERS[corner]
    kit = f"{kit_root()}/{KIT}"
    files = [
        f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice",
    ]
    switches = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", int(mismatch)), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    return "\n".join([*switches, *(f".include {kit}/{name}" for name in files), f".temp {temperature}", f".param vdd={vdd}"])


def ngspice(folder, deck, timeout=600):
    """Run a deck in batch mode with one thread and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran past {timeout} s in {folder}")
    if done.returncode:
        raise SimError(f"ngspice failed in {folder}: {(done.stdout + done.stderr)[-800:]}")
    return done.stdout


def printed(output, name):
    """The value of the last 'name = number' line of a run."""
    values = [line.split("=", 1)[1].strip() for line in output.splitlines() if line.startswith(f"{name} =")]
    if not values:
        raise SimError(f"{name} was not printed")
    try:
        return float(values[-1])
    except ValueError:
        raise SimError(f"{name} = {values[-1]} is not a number")
