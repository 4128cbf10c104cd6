import math
import os
import re
from pathlib import Path

GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
PARAMETER = re.compile(r"^\+\s*(\w+)\s*=\s*([^;]*?)\s*(?:;.*)?$")


class KitError(Exception):
    pass


def vth_coefficient(device, kit_root=None):
    """The kit's threshold mismatch coefficient A_VT of a device, in V um."""
    root = kit_root if kit_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("$PDK_ROOT is not set and no kit root was given")
    path = Path(root) / GLOBALS
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}")

    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    for line in text.splitlines():
        found = PARAMETER.match(line.strip())
        if not found or found.group(1) != name:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise KitError(f"{name} = {found.group(2)!r} in {path} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise KitError(f"{name} = {found.group(2)!r} in {path} is not a positive coefficient")
        return value
    raise KitError(f"{path} has no {name}")


# PELGROM ESTIMATES
# The kit's models_fet.spice draws only the threshold, as delvto = A_VT * AGAUSS(0, 1, 1) /
# sqrt(l * w * mult) on each instance. The gate voltage follows delvto less than one to one where
# the model's mobility term sees the threshold too (8.1 mV for 10 mV in a pfet_01v8_lvt diode at
# 0.5 uA, W 4 L 0.35, and 9.8 mV in an nfet_01v8_lvt at W 4 L 0.5, from tools/delvto_response.sh),
# so these estimates bound the model's spread from above.

def pelgrom_sigma(a_vt, width, length, units):
    """Sigma in V of the threshold difference of two groups of units (width and length in um).

    This is a pair's input offset with units devices a side.
    """
    for field, value in (("width", width), ("length", length), ("units", units)):
        if not value > 0:
            raise ValueError(f"{field} = {value!r}: must be positive")
    return a_vt * math.sqrt(2 / (width * length * units))


def mirror_sigma_pct(a_vt, gm_id, width, length, units):
    """Sigma in per cent of one mirror output against another, with units devices an output."""
    return 100 * gm_id * pelgrom_sigma(a_vt, width, length, units)
