import math

from eleva.errors import GeometryError
from eleva.tech.bins import BINS

GRID_UM = 0.005
STEP_NM = 5
KITS = {"sky130": BINS}


# GRID

def on_grid(field, value):
    """Return value in nanometres, or raise GeometryError if it is off the 5 nm grid."""
    legal = f"must be a multiple of {GRID_UM} um"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(field, value, legal)
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6 or nanometres % STEP_NM:
        raise GeometryError(field, value, legal)
    return nanometres


# BIN LOOKUP

def steps(edges):
    """Grid steps covered by a bin edge pair given in um."""
    low, high = (round(edge * 10000) for edge in edges)  # tenths of a nanometre
    step = STEP_NM * 10
    return -(-low // step), high // step


def merge(spans):
    merged = []
    for low, high in sorted(spans):
        if low > high:
            continue
        if merged and low <= merged[-1][1] + 1:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def covers(spans, value):
    return any(low <= value <= high for low, high in spans)


def shown(value):
    return format(value, ".12g")


def describe(spans):
    return " or ".join(f"{shown(low * STEP_NM / 1000)} to {shown(high * STEP_NM / 1000)}" for low, high in spans)


def check_bins(device, w, l, table):
    if device not in table:
        raise GeometryError("device", device, f"known devices are {', '.join(sorted(table))}")
    w_step = on_grid("w", w) // STEP_NM
    l_step = on_grid("l", l) // STEP_NM

    bins = [(steps(edges[:2]), steps(edges[2:])) for edges in table[device]]
    l_spans = merge(l_span for l_span, w_span in bins if w_span[0] <= w_step <= w_span[1])
    if covers(l_spans, l_step):
        return
    if l_spans:
        raise GeometryError("l", l, f"{device} takes l from {describe(l_spans)} um at w = {shown(w)}")

    w_spans = merge(w_span for l_span, w_span in bins if l_span[0] <= l_step <= l_span[1])
    if w_spans:
        raise GeometryError("w", w, f"{device} takes w from {describe(w_spans)} um at l = {shown(l)}")

    # Both sizes are outside every bin, so quote the whole range of each.
    every_l = describe(merge(l_span for l_span, w_span in bins))
    every_w = describe(merge(w_span for l_span, w_span in bins))
    raise GeometryError("w", w, f"{device} takes w from {every_w} um and l from {every_l} um, l = {shown(l)} given")


def check_device(device, w, l, kit="sky130"):
    """Raise GeometryError unless w and l (um) are on grid and inside a model bin of the kit."""
    if kit not in KITS:
        raise GeometryError("kit", kit, f"known kits are {', '.join(sorted(KITS))}")
    check_bins(device, w, l, KITS[kit])
