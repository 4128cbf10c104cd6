import math
import os
import re
from pathlib import Path

import pytest

from eleva import Decap, GeometryError, Pocket, ResArray
from eleva.cells import decap, pocket, resarray
from kit import refused

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
WRONG = [True, "10", None, math.nan, math.inf]


def kit_file(relative):
    path = KIT / relative
    assert path.is_file(), f"the kit file {relative} is not under $PDK_ROOT/sky130A/libs.tech"
    return path.read_text()


def nominal(text, name):
    found = re.search(rf"^\.param {name} = \{{([-+.e0-9]+)\+corner_factor", text, re.M)
    assert found, f"no .param {name}"
    return float(found.group(1))


def header(text, name):
    """Ports and parameters of a kit .subckt, continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{name}\s(.*(?:\n\+.*)*)", text, re.M)
    assert found, f"no .subckt {name}"
    return " ".join(found.group(1).replace("\n+", " ").split())


def body(cell):
    lines = cell.spice_text().splitlines()
    assert lines[0] == f"* {cell.cell_name}, written by eleva"
    start = lines.index(f".subckt {cell.cell_name} {' '.join(cell.ports())}")
    end = lines.index(".ends")
    return lines[start + 1:end]


# RESISTOR ARRAY

def test_one_resistor_instance_per_segment():
    cell = ResArray(width=1.41, unit_l=20, segments=6)

    assert cell.ports() == ["A", "B", "SUB"]
    assert body(cell) == [
        "XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
        "XR2 N1 N2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
        "XR3 N2 N3 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
        "XR4 N3 N4 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
        "XR5 N4 N5 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
        "XR6 N5 B SUB sky130_fd_pr__res_xhigh_po_1p41 l=20",
    ]
    assert not re.search(r"\bm\s*=", cell.spice_text(), re.I)


def test_single_segment():
    assert body(ResArray(width=5.73, unit_l=0.5, segments=1)) == ["XR1 A B SUB sky130_fd_pr__res_xhigh_po_5p73 l=0.5"]


@pytest.mark.parametrize("width, suffix", WIDTHS.items())
def test_model_follows_the_width(width, suffix):
    lines = body(ResArray(width=width, unit_l=2.005, segments=2))
    assert {line.split()[4] for line in lines} == {f"sky130_fd_pr__res_xhigh_po_{suffix}"}
    assert {line.split()[5] for line in lines} == {"l=2.005"}


def test_centre_tap():
    cell = ResArray(width=0.35, unit_l=10, segments=6, taps=(3,))

    assert cell.ports() == ["A", "B", "SUB", "T1"]
    lines = [line.split()[:4] for line in body(cell)]
    assert lines[2] == ["XR3", "N2", "T1", "SUB"]
    assert lines[3] == ["XR4", "T1", "N4", "SUB"]


def test_taps_are_numbered_along_the_chain():
    cell = ResArray(width=0.69, unit_l=5, segments=5, taps=[1, 4])

    assert cell.taps == (1, 4)
    assert cell.ports() == ["A", "B", "SUB", "T1", "T2"]
    assert [line.split()[1:3] for line in body(cell)] == [["A", "T1"], ["T1", "N2"], ["N2", "N3"], ["N3", "T2"], ["T2", "B"]]


def test_dummies_add_no_instance():
    with_dummies = ResArray(width=0.35, unit_l=10, segments=4, dummies=True)
    without = ResArray(width=0.35, unit_l=10, segments=4, dummies=False)
    assert with_dummies.spice_text() == without.spice_text()


def test_resistance_of_the_body():
    cell = ResArray(width=0.35, unit_l=10, segments=4, taps=(2,))

    assert cell.total_l == pytest.approx(40)
    assert cell.resistance_ohm == pytest.approx(2000 * 40 / 0.35, rel=1e-12)
    assert ResArray(width=5.73, unit_l=2.5, segments=3).resistance_ohm == pytest.approx(2000 * 7.5 / 5.73, rel=1e-12)


@pytest.mark.parametrize("unit_l, legal", [(0.495, False), (0.5, True), (100, True), (100.005, False)])
def test_segment_length_limits(unit_l, legal):
    if legal:
        assert ResArray(width=0.35, unit_l=unit_l, segments=2).total_l == pytest.approx(2 * unit_l)
    else:
        assert "from 0.5 to 100 um" in refused("unit_l", ResArray, width=0.35, unit_l=unit_l, segments=2)


@pytest.mark.parametrize("segments", [0, -1, 2.0])
def test_segments_refused(segments):
    refused("segments", ResArray, width=0.35, unit_l=1, segments=segments)


@pytest.mark.parametrize("width", [0.7, 1.0, 0.345, 0.355, 5.735, 0])
def test_unknown_width(width):
    message = refused("width", ResArray, width=width, unit_l=1, segments=1)
    assert "0.35, 0.69, 1.41, 2.85, 5.73 um" in message


@pytest.mark.parametrize("taps", [(0,), (4,), (2, 2), (3, 1), (True,), (1.0,), "2", None, 2])
def test_taps_refused(taps):
    refused("taps", ResArray, width=0.35, unit_l=1, segments=4, taps=taps)


def test_one_segment_takes_no_tap():
    refused("taps", ResArray, width=0.35, unit_l=1, segments=1, taps=(1,))


@pytest.mark.parametrize("field, value", [("width", 0.3525), ("unit_l", 10.0025), ("unit_l", 10.001)])
def test_res_array_off_grid(field, value):
    sizes = {"width": 0.35, "unit_l": 10} | {field: value}
    assert "multiple of 0.005 um" in refused(field, ResArray, segments=2, **sizes)


@pytest.mark.parametrize("value", WRONG)
@pytest.mark.parametrize("field", ["width", "unit_l", "segments"])
def test_res_array_wrong_types(field, value):
    sizes = {"width": 0.35, "unit_l": 10, "segments": 2} | {field: value}
    refused(field, ResArray, **sizes)


def test_placement_and_dummies_refused():
    refused("placement", ResArray, width=0.35, unit_l=1, segments=2, placement="centroid")
    refused("dummies", ResArray, width=0.35, unit_l=1, segments=2, dummies="yes")


# DECAP

def test_one_capacitor_instance_per_unit_top_plate_first():
    cell = Decap(w=10, l=20.5, m=3)

    assert cell.ports() == ["TOP", "BOT"]
    assert body(cell) == [f"XC{k} TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=20.5" for k in (1, 2, 3)]
    assert not re.search(r"\bm\s*=", cell.spice_text(), re.I)


def test_capacitance_by_hand():
    # 2 fF/um^2 on each side grown by 0.15 um, two units
    assert Decap(w=10, l=10, m=2).capacitance_f == pytest.approx(2 * 2e-15 * 10.15 * 10.15, rel=1e-12)
    assert Decap(w=1, l=30).capacitance_f == pytest.approx(2e-15 * 1.15 * 30.15, rel=1e-12)


@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("value, legal", [(0.995, False), (1, True), (30, True), (30.005, False)])
def test_decap_side_limits(field, value, legal):
    sizes = {"w": 5, "l": 5} | {field: value}
    if legal:
        assert getattr(Decap(**sizes), field) == value
    else:
        assert "from 1 to 30 um" in refused(field, Decap, **sizes)


@pytest.mark.parametrize("m", [0, -2, 1.0])
def test_decap_units_refused(m):
    refused("m", Decap, w=5, l=5, m=m)


@pytest.mark.parametrize("field", ["w", "l"])
def test_decap_off_grid(field):
    refused(field, Decap, **({"w": 5, "l": 5} | {field: 5.0025}))


@pytest.mark.parametrize("value", WRONG)
@pytest.mark.parametrize("field", ["w", "l", "m"])
def test_decap_wrong_types(field, value):
    refused(field, Decap, **({"w": 5, "l": 5, "m": 1} | {field: value}))


# POCKET

def test_pocket_is_one_junction_anode_on_the_pwell():
    cell = Pocket(pwell_w=20, pwell_l=10)

    assert cell.ports() == ["PWELL", "DNW"]
    assert body(cell) == ["XD1 PWELL DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=200 perim=60"]
    assert cell.area_um2 == 200
    assert cell.perimeter_um == 60


def test_pocket_sizes_are_written_exactly():
    cell = Pocket(pwell_w=3.005, pwell_l=3.005)

    assert body(cell) == ["XD1 PWELL DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=9.030025 perim=12.02"]
    assert cell.area_um2 == pytest.approx(3.005 * 3.005, rel=1e-12)
    assert cell.perimeter_um == pytest.approx(12.02, rel=1e-12)
    assert "area=1000000 perim=4000" in Pocket(pwell_w=1000, pwell_l=1000).spice_text()


@pytest.mark.parametrize("field", ["pwell_w", "pwell_l"])
@pytest.mark.parametrize("value, legal", [(2.995, False), (3, True), (1000, True), (1000.005, False)])
def test_pocket_side_limits(field, value, legal):
    sizes = {"pwell_w": 10, "pwell_l": 10} | {field: value}
    if legal:
        assert getattr(Pocket(**sizes), field) == value
    else:
        assert "from 3 to 1000 um" in refused(field, Pocket, **sizes)


@pytest.mark.parametrize("field", ["pwell_w", "pwell_l"])
def test_pocket_off_grid(field):
    refused(field, Pocket, **({"pwell_w": 10, "pwell_l": 10} | {field: 10.002}))


@pytest.mark.parametrize("value", WRONG)
@pytest.mark.parametrize("field", ["pwell_w", "pwell_l"])
def test_pocket_wrong_types(field, value):
    refused(field, Pocket, **({"pwell_w": 10, "pwell_l": 10} | {field: value}))


# NAMES AND FILES

BUILDERS = {
    "res_array": lambda: ResArray(width=0.35, unit_l=10, segments=4, taps=(2,)),
    "decap": lambda: Decap(w=10, l=10, m=2),
    "pocket": lambda: Pocket(pwell_w=20, pwell_l=10),
}


@pytest.mark.parametrize("kind", BUILDERS)
def test_same_parameters_same_bytes(tmp_path, kind):
    assert BUILDERS[kind]().spice_text() == BUILDERS[kind]().spice_text()

    one = BUILDERS[kind]().write(tmp_path / "one")
    two = BUILDERS[kind]().write(tmp_path / "two")
    assert [path.name for path in one] == [f"{kind}.spice"]
    assert sorted(path.name for path in (tmp_path / "one").iterdir()) == [f"{kind}.spice"]
    assert one[0].read_bytes() == two[0].read_bytes()


@pytest.mark.parametrize("build", [
    lambda name: ResArray(width=0.35, unit_l=1, segments=2, name=name),
    lambda name: Decap(w=5, l=5, name=name),
    lambda name: Pocket(pwell_w=5, pwell_l=5, name=name),
])
def test_names(build):
    assert body(build("bias_part"))
    assert build("bias_part").spice_text().splitlines()[2].startswith(".subckt bias_part ")
    for name in ("two words", "1st", "", "r-1", 7):
        refused("name", build, name)


def test_different_cell_under_a_written_name(tmp_path):
    Decap(w=5, l=5, name="part").write(tmp_path / "one")

    with pytest.raises(GeometryError) as caught:
        Pocket(pwell_w=5, pwell_l=5, name="part").write(tmp_path / "two")
    assert caught.value.field == "name"
    assert not (tmp_path / "two").exists()


# THE KIT'S VALUES

def test_sheet_resistance_is_the_kits():
    text = kit_file("combined/continuous/parameters_res_nom.spice")
    assert nominal(text, "sw_sky130_fd_pr__res_xhigh_po_rs") == resarray.SHEET_OHM


def test_mim_coefficients_are_the_kits():
    text = kit_file("combined/continuous/parameters_cap_nom.spice")
    assert nominal(text, "sw_cap_mim_ca") == decap.AREA_F_UM2
    assert nominal(text, "sw_cap_mim_dw") * 1e6 == pytest.approx(decap.GROW_UM, rel=1e-12)

    # w and l in um, grown by dw in m
    model = kit_file("combined/continuous/models_capacitors.spice")
    assert "wc = {w+sw_cap_mim_dw*1e6}" in model
    assert "carea = {sw_cap_mim_ca*wc*lc*" in model


def test_kit_devices_take_these_terminals():
    wrappers = kit_file("combined/rescap/sky130_fd_pr__model__res.model.spice")
    for width, suffix in WIDTHS.items():
        name = f"sky130_fd_pr__res_xhigh_po_{suffix}"
        assert resarray.MODELS[round(width * 1000)] == name
        assert header(wrappers, name) == "r0 r1 sub mult=1 l=1"
        assert f"x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w={width} mult=mult" in wrappers

    capacitors = kit_file("combined/continuous/models_capacitors.spice")
    assert header(capacitors, decap.MODEL) == "c0 c1 mult=1 w=1 l=1"
    diodes = kit_file("combined/continuous/models_diodes.spice")
    assert header(diodes, pocket.MODEL) == "a c mult=1 area=1 perim=1"


def test_limits_are_the_kits():
    generators = kit_file("magic/sky130A.tcl")
    for suffix in WIDTHS.values():
        defaults = re.search(rf"proc sky130::sky130_fd_pr__res_xhigh_po_{suffix}_defaults .*?\n}}", generators, re.S)
        assert re.search(r"\blmin 0\.50\b", defaults.group(0)), suffix
    assert resarray.MIN_L == 0.5

    mim = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults .*?\n}", generators, re.S).group(0)
    assert re.search(r"\blmax 30\.0 wmax 30\.0\b", mim)
    assert decap.MAX_SIDE == 30

    deck = kit_file("klayout/drc/sky130A_mr.drc")
    assert 'capm.width(1.0, euclidian).output("capm.1"' in deck
    assert decap.MIN_SIDE == 1
    assert 'dnwell.width(3.0, euclidian).output("dnwell.1"' in deck
    assert pocket.MIN_SIDE == 3


def test_magic_extraction_terminals():
    tech = re.sub(r"\\\n\s*", " ", kit_file("magic/sky130A.tech"))
    devices = [" ".join(line.split()) for line in tech.splitlines() if line.strip().startswith("device ")]

    # The capm plate is c0, met3 is c1
    assert "device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3 w=w l=l" in devices

    # diode_pw2nd_05v5 is n+ diffusion in p-well, and no device is extracted for the pocket junction
    assert any(line.startswith("device ndiode sky130_fd_pr__diode_pw2nd_05v5 *ndiode pwell") for line in devices)
    assert not any("pw2dn" in line for line in devices)
    assert re.search(r"^defaultoverlap\s+pwell well dnwell dwell \d+", tech, re.M)
