import re
from collections import Counter

import gdstk
import klayout.db as db
import pytest

from eleva import GeometryError, GuardRing, Mirror, Unit
from eleva.cells import cell
from eleva.cells.mirror import DUMMY, STRIP
from eleva.draw import nm

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NWELL = (64, 20)
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)


def four_way():
    return Mirror(device=NFET, ratio=(1, 1, 1, 1), unit=Unit(w=2.0, l=0.5), dummies=True)


def branch_mirror(ratio=(6, 6, 6, 6, 6)):
    return Mirror(device=NFET, ratio=ratio, unit=Unit(w=8, l=5), dummies=True, name="branch_mirror")


def subckt_lines(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.M | re.S)
    assert found, f"no .subckt {name}"
    return found.group(0).splitlines()


def instances(lines):
    """Device instances as (nets, parameters); subcell instances carry no w."""
    found = []
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split()
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" in parameters:
            nets = [field for field in fields[1:] if "=" not in field][:4]
            found.append((nets, parameters))
    return found


def flat(path, top):
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(top)
    assert found is not None, f"no cell {top} in {path}"
    found.flatten(True)
    return layout, found


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    mirror = four_way()
    mirror.write(folder)
    GuardRing(kind="ptap", around=mirror).write(folder)
    branch_mirror().write(folder)
    return folder


# API

def test_mirror_writes_its_views(tmp_path):
    written = four_way().write(tmp_path)

    assert sorted(path.name for path in written) == ["mirror.gds", "mirror.lef", "mirror.spice"]
    assert "MACRO mirror" in (tmp_path / "mirror.lef").read_text()
    assert (tmp_path / "mirror.spice").read_text().startswith("*")
    assert gdstk.read_gds(str(tmp_path / "mirror.gds")).cells


def test_geometry_error_is_a_value_error():
    assert issubclass(GeometryError, ValueError)


# SPICE

@pytest.mark.parametrize("ratio", [(6, 6, 6, 6, 6), (1, 2, 3)])
def test_one_instance_per_unit(tmp_path, ratio):
    branch_mirror(ratio).write(tmp_path)
    text = (tmp_path / "branch_mirror.spice").read_text()
    found = instances(subckt_lines(text, "branch_mirror"))

    drains = Counter(nets[0] for nets, _ in found if nets[1] != "VSS")
    expected = {"IN" if k == 0 else f"OUT{k}": count for k, count in enumerate(ratio)}
    assert drains == expected
    assert len(found) == sum(ratio) + 2
    assert not re.search(r"\bm\s*=", text, re.I)
    assert all(parameters == {"w": "8", "l": "5"} for _, parameters in found)


def test_dummies_never_conduct(tmp_path):
    branch_mirror().write(tmp_path)
    text = (tmp_path / "branch_mirror.spice").read_text()

    dummies = [nets for nets, _ in instances(subckt_lines(text, "branch_mirror")) if nets[1] == "VSS"]
    assert dummies == [["VSS", "VSS", "VSS", "VSUB"]] * 2


def test_netlist_keeps_the_drawn_width(tmp_path):
    Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=1000.005, l=0.5), dummies=False).write(tmp_path)
    text = (tmp_path / "mirror.spice").read_text()

    assert {parameters["w"] for _, parameters in instances(subckt_lines(text, "mirror"))} == {"1000.005"}


# REPEATABILITY

def test_same_parameters_same_bytes(tmp_path):
    four_way().write(tmp_path / "one")
    four_way().write(tmp_path / "two")

    for name in ("mirror.gds", "mirror.spice"):
        assert (tmp_path / "one" / name).read_bytes() == (tmp_path / "two" / name).read_bytes()


def test_different_parameters_different_gds(tmp_path):
    four_way().write(tmp_path / "one")

    # A new run, so the name may carry another cell
    cell._WRITTEN.clear()
    Mirror(device=NFET, ratio=(1, 2, 1, 1), unit=Unit(w=2.0, l=0.5), dummies=True).write(tmp_path / "two")

    assert (tmp_path / "one" / "mirror.gds").read_bytes() != (tmp_path / "two" / "mirror.gds").read_bytes()


# GUARD RING

def test_ring_net_is_a_port(views):
    ring = GuardRing(kind="ptap", around=four_way())
    assert "VSUB" in ring.ports()

    header = subckt_lines((views / "mirror_ptap.spice").read_text(), "mirror_ptap")[0]
    assert "VSUB" in header.split()[2:]


def test_ring_net_is_labelled_on_a_pin(views):
    library = gdstk.read_gds(str(views / "mirror_ptap.gds"))
    [top] = library.top_level()
    assert top.name == "mirror_ptap"

    labels = [label for label in top.labels if label.text == "VSUB" and (label.layer, label.texttype) == MET1_LABEL]
    assert len(labels) == 1
    pins = [shape for shape in top.polygons if (shape.layer, shape.datatype) == MET1_PIN]
    assert any(pin.contain(labels[0].origin) for pin in pins)


def test_ring_is_closed_around_the_diffusion(views):
    layout, top = flat(views / "mirror_ptap.gds", "mirror_ptap")
    tap = region(layout, top, TAP).merged()
    holes = tap.holes()

    assert tap.count() == 1
    assert holes.count() == 1
    diffusion = region(layout, top, DIFF).bbox()
    assert (db.Region(diffusion) - holes).is_empty()


# GATE AREA

@pytest.mark.parametrize("file_name, top, by_hand", [
    ("mirror_ptap.gds", "mirror_ptap", 6 * 2 * 0.5),
    ("branch_mirror.gds", "branch_mirror", 32 * 8 * 5),
])
def test_gate_area_matches_spice(views, file_name, top, by_hand):
    layout, flattened = flat(views / file_name, top)
    gates = region(layout, flattened, POLY) & region(layout, flattened, DIFF)
    drawn = gates.area() * layout.dbu ** 2

    # Each subcircuit is placed once, so every device line counts once
    text = (views / file_name).with_suffix(".spice").read_text()
    netlist = sum(float(p["w"]) * float(p["l"]) for _, p in instances(text.splitlines()))

    assert netlist == pytest.approx(by_hand, rel=1e-6)
    assert drawn == pytest.approx(by_hand, rel=1e-6)


# PLACEMENT

@pytest.mark.parametrize("ratio", [(6, 6, 6, 6, 6), (2, 4, 4)])
def test_common_centroid(ratio):
    mirror = branch_mirror(ratio)
    real = [finger for finger in mirror.fingers() if finger.branch != DUMMY]
    centre = sum(finger.x for finger in real) / len(real)
    pitch = STRIP + nm(mirror.unit.l)  # closest two gates can sit

    for branch in range(len(ratio)):
        gates = [finger.x for finger in real if finger.branch == branch]
        assert len(gates) == ratio[branch]
        assert abs(sum(gates) / len(gates) - centre) <= pitch, f"branch {branch}"


TWO_ROW_RATIOS = [(1, 2, 3), (1, 3, 2), (2, 1, 3), (2, 3, 1), (4, 2, 2, 2, 2), (1, 4), (4, 1), (1, 1, 1, 1)]


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("ratio", TWO_ROW_RATIOS, ids=lambda ratio: ":".join(map(str, ratio)))
def test_two_row_centroid(device, ratio):
    mirror = Mirror(device=device, ratio=ratio, unit=Unit(w=1, l=0.5), rows=2)
    units = mirror.units()
    xs, ys = [x for _, x, _ in units], [y for _, _, y in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    pitch = (STRIP + nm(mirror.unit.l), max(ys) - min(ys))

    assert sorted(set(ys)) == [min(ys), max(ys)]
    assert [branch for branch, _, _ in units].count(DUMMY) >= 4
    for branch, count in enumerate(ratio):
        own = [(x, y) for b, x, y in units if b == branch]
        assert len(own) == count
        offset = [abs(sum(point[axis] for point in own) / count - centre[axis]) for axis in (0, 1)]
        print(f"{device} {ratio} branch {branch}: offset {offset[0]:.0f} nm in x, {offset[1]:.0f} nm in y")
        assert offset[0] <= pitch[0] and offset[1] <= pitch[1], f"branch {branch}"
        if not any(n % 2 for n in ratio):
            assert offset == [0, 0], f"branch {branch}: with every count even the second row is the first turned"


@pytest.mark.xfail(strict=False, reason="listed miss eleva:placement:odd_counts: a lone unit beside a diffusion break sits 1.23 gate pitches off")
def test_two_row_centroid_with_a_lone_unit_beside_a_break():
    mirror = Mirror(device=NFET, ratio=(1, 2, 6, 2), unit=Unit(w=1, l=0.5), rows=2)
    units = mirror.units()
    xs = [x for _, x, _ in units]
    centre, pitch = (min(xs) + max(xs)) / 2, STRIP + nm(mirror.unit.l)

    [lone] = [x for branch, x, _ in units if branch == 0]
    assert abs(lone - centre) <= pitch


@pytest.mark.parametrize("ratio", [(1, 2, 3), (4, 2, 2, 2, 2)])
def test_two_row_gates_match_the_netlist(tmp_path, ratio):
    mirror = Mirror(device=NFET, ratio=ratio, unit=Unit(w=1, l=0.5), rows=2)
    mirror.write(tmp_path)
    layout, top = flat(tmp_path / "mirror.gds", "mirror")
    gates = (region(layout, top, POLY) & region(layout, top, DIFF)).merged()

    found = instances(subckt_lines((tmp_path / "mirror.spice").read_text(), "mirror"))
    assert gates.count() == len(found) == len(mirror.units())


@pytest.mark.parametrize("rows", [0, 3, True, "2"])
def test_rows_refused(rows):
    with pytest.raises(GeometryError, match="rows"):
        Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=1, l=0.5), rows=rows)


def test_order_is_a_palindrome():
    order = branch_mirror((2, 4, 4)).order()
    assert order == order[::-1]


# NAMES IN ONE RUN

def test_second_cell_under_a_written_name(tmp_path):
    Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=2.0, l=0.5)).write(tmp_path / "one")
    other = Mirror(device=NFET, ratio=(1, 1, 1), unit=Unit(w=2.0, l=0.5))

    with pytest.raises(GeometryError) as caught:
        other.write(tmp_path / "two")
    assert caught.value.field == "name"
    assert "name" in str(caught.value)
    assert not (tmp_path / "two").exists() or not any((tmp_path / "two").iterdir())


def test_same_cell_twice_in_one_run(tmp_path):
    Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=2.0, l=0.5)).write(tmp_path / "one")
    Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=2.0, l=0.5)).write(tmp_path / "two")

    assert (tmp_path / "two" / "mirror.gds").is_file()


def test_ring_around_the_file_just_written(tmp_path):
    four_way().write(tmp_path)
    GuardRing(kind="ptap", around=tmp_path / "mirror.gds").write(tmp_path)

    assert (tmp_path / "mirror_ptap.gds").is_file()


def test_two_files_holding_different_cells_of_one_name(tmp_path):
    Mirror(device=NFET, ratio=(1, 1), unit=Unit(w=2.0, l=0.5)).write(tmp_path / "one")
    cell._WRITTEN.clear()
    Mirror(device=NFET, ratio=(1, 1, 1), unit=Unit(w=2.0, l=0.5)).write(tmp_path / "two")
    cell._WRITTEN.clear()

    GuardRing(kind="ptap", around=tmp_path / "one" / "mirror.gds", name="first").write(tmp_path / "rings")
    with pytest.raises(GeometryError) as caught:
        GuardRing(kind="ptap", around=tmp_path / "two" / "mirror.gds", name="second").write(tmp_path / "rings")
    assert caught.value.field == "name"


# UNIT

def test_unit_width_off_grid():
    with pytest.raises(GeometryError) as caught:
        Unit(w=2.0025, l=0.5)
    assert caught.value.field == "w"


def test_unit_needs_a_finger():
    with pytest.raises(GeometryError) as caught:
        Unit(w=2, l=0.5, nf=0)
    assert caught.value.field == "nf"


# PMOS IN AN N-WELL

def pmos_mirror(rows=1):
    return Mirror(device=PFET, ratio=(1, 1, 1, 1), unit=Unit(w=2.0, l=0.5), rows=rows, name="mirror_p")


@pytest.mark.parametrize("rows", [1, 2])
def test_pmos_body_is_the_well_port(tmp_path, rows):
    pmos_mirror(rows).write(tmp_path)
    lines = subckt_lines((tmp_path / "mirror_p.spice").read_text(), "mirror_p")

    assert lines[0].split()[2:] == ["IN", "OUT1", "OUT2", "OUT3", "VDD", "VNW"]
    found = instances(lines)
    assert {nets[2] for nets, _ in found} == {"VDD"}
    assert {nets[3] for nets, _ in found} == {"VNW"}
    assert all("pfet_01v8_lvt" in line for line in lines if line.startswith("X"))
    dummies = [nets for nets, _ in found if nets[1] == "VDD"]
    assert dummies == [["VDD", "VDD", "VDD", "VNW"]] * (2 if rows == 1 else 4)


@pytest.mark.parametrize("rows", [1, 2])
def test_ntap_ring_shares_one_well(tmp_path, rows):
    ring = GuardRing(kind="ntap", around=pmos_mirror(rows))
    assert ring.cell_name == "mirror_p_ntap"
    assert ring.ports()[-1] == "VNW"
    ring.write(tmp_path)

    layout, top = flat(tmp_path / "mirror_p_ntap.gds", "mirror_p_ntap")
    well = region(layout, top, NWELL).merged()
    assert well.count() == 1
    assert (region(layout, top, DIFF).sized(180) - well).is_empty()
    assert (region(layout, top, TAP).sized(180) - well).is_empty()

    [library_top] = gdstk.read_gds(str(tmp_path / "mirror_p_ntap.gds")).top_level()
    assert [label.text for label in library_top.labels if (label.layer, label.texttype) == MET1_LABEL].count("VNW") == 1


def test_ntap_ring_refuses_nmos():
    with pytest.raises(GeometryError, match="n\\+ diffusion"):
        GuardRing(kind="ntap", around=four_way())


def test_two_row_array_holds_a_body_tap(tmp_path):
    mirror = Mirror(device=NFET, ratio=(4, 2, 2, 2, 2), unit=Unit(w=12.5, l=10), rows=2, name="tall")
    GuardRing(kind="ptap", around=mirror).write(tmp_path)
    layout, top = flat(tmp_path / "tall_ptap.gds", "tall_ptap")

    # The ring alone leaves the middle of the rows more than 15 um from a tap (LU.2)
    taps = region(layout, top, TAP).merged()
    assert taps.count() == 2
    assert (region(layout, top, DIFF) - taps.sized(15000)).is_empty()
