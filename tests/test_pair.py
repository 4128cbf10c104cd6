import re

import klayout.db as db
import pytest

from eleva import Cascode, GeometryError, GuardRing, Pair, Unit
from test_cells import DIFF, MET1_LABEL, NFET, NWELL, PFET, POLY, TAP, flat, instances, region, subckt_lines
from test_cli import eleva, refused, snapshot

NATIVE = "nfet_03v3_nvt"
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
HVI = (75, 20)
LVID = (81, 60)


def labels(layout, top, layer):
    found = []
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found


def named(metal, texts):
    """Labels that sit on a piece of metal."""
    return sorted({text for text, x, y in texts if not metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()})


def gate_nets(path, top_name):
    """Each gate of a written GDS as (net, box), the net read from the met1 label its contact reaches."""
    layout, top = flat(path, top_name)
    poly, diff = region(layout, top, POLY).merged(), region(layout, top, DIFF)
    licon, li, mcon = region(layout, top, LICON), region(layout, top, LI).merged(), region(layout, top, MCON)
    met1, texts = region(layout, top, MET1).merged(), labels(layout, top, MET1_LABEL)
    found = []
    for gate in (poly & diff).merged().each():
        finger = poly.interacting(db.Region(gate))
        metal = met1.interacting(mcon.interacting(li.interacting(licon & finger)))
        found.append(((named(metal, texts) or ["dummy"])[0], gate.bbox()))
    return found


def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def drain_vias(path, top_name):
    """Vertical distance of every drain via from the diffusion edge on its side, by net, and the rows' diffusions."""
    layout, top = flat(path, top_name)
    diff = region(layout, top, DIFF).merged()
    met2, texts = region(layout, top, MET2).merged(), labels(layout, top, MET2_LABEL)
    found = {}
    for via in region(layout, top, VIA).each():
        names = named(met2.interacting(db.Region(via)), texts)
        centre = via.bbox().center()
        if names not in (["DA"], ["DB"]):
            continue
        row = min(diff.each(), key=lambda island: abs(island.bbox().center().y - centre.y)).bbox()
        if centre.x < row.left or centre.x > row.right:
            continue
        distance = centre.y - row.top if centre.y > row.top else row.bottom - centre.y
        found.setdefault(names[0], []).append(distance)
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    cells = {
        "one_row": Pair(device=PFET, unit=Unit(w=4, l=0.35), placement="ABBA", name="one_row"),
        "two_rows": Pair(device=NFET, unit=Unit(w=4, l=0.5), placement="ABBA/BAAB", name="two_rows"),
        "tiled": Pair(device=NFET, unit=Unit(w=1, l=0.25), m=4, placement="ABBA", name="tiled"),
        "cross": Pair(device=PFET, unit=Unit(w=1, l=0.35), placement="AB/BA", dummies=False, name="cross"),
    }
    for made in cells.values():
        made.write(folder)
    return folder, cells


# COMMON CENTROID, READ FROM THE GDS

@pytest.mark.parametrize("name", ["one_row", "two_rows", "tiled", "cross"])
def test_centroids_of_a_and_b_coincide(written, name):
    folder, cells = written
    gates = gate_nets(folder / f"{name}.gds", name)
    a = [box for net, box in gates if net == "GA"]
    b = [box for net, box in gates if net == "GB"]
    print(f"{name}: A at {centroid(a)}, B at {centroid(b)} (dbu)")

    assert len(a) == len(b) == cells[name].m
    assert centroid(a) == pytest.approx(centroid(b), abs=5)


@pytest.mark.parametrize("name, rows", [("one_row", 1), ("two_rows", 2), ("tiled", 1)])
def test_a_dummy_at_each_end_of_each_row(written, name, rows):
    folder, _ = written
    gates = gate_nets(folder / f"{name}.gds", name)
    by_row = {}
    for net, box in gates:
        by_row.setdefault(box.center().y, []).append((box.left, net))

    assert len(by_row) == rows
    for row in by_row.values():
        nets = [net for _, net in sorted(row)]
        assert nets[0] == nets[-1] == "dummy"
        assert "dummy" not in nets[1:-1]


@pytest.mark.parametrize("name", ["one_row", "two_rows"])
def test_a_and_b_carry_equal_wire(written, name):
    folder, _ = written
    layout, top = flat(folder / f"{name}.gds", name)
    li, licon, poly = region(layout, top, LI).merged(), region(layout, top, LICON), region(layout, top, POLY).merged()
    gates = gate_nets(folder / f"{name}.gds", name)
    buses = {}
    for net in ("GA", "GB"):
        fingers = poly.interacting(db.Region([box for n, box in gates if n == net]))
        buses[net] = sorted(piece.bbox().width() for piece in li.interacting(licon & fingers).each())
    vias = drain_vias(folder / f"{name}.gds", name)
    print(f"{name}: gate buses {buses}, drain via distances {vias}")

    assert buses["GA"] == buses["GB"]
    assert sorted(set(vias["DA"])) == sorted(set(vias["DB"]))


def test_one_instance_a_unit(written):
    folder, cells = written
    found = instances(subckt_lines((folder / "two_rows.spice").read_text(), "two_rows"))
    nets = [tuple(n) for n, _ in found]

    assert nets.count(("DA", "GA", "TAIL", "VSUB")) == 4
    assert nets.count(("DB", "GB", "TAIL", "VSUB")) == 4
    assert all(len(set(n[:3])) == 1 for n in nets if n[1] not in ("GA", "GB"))
    assert all(p["w"] == "4" and p["l"] == "0.5" for _, p in found)


def test_pmos_pair_sits_in_its_well(written):
    folder, cells = written
    layout, top = flat(folder / "one_row.gds", "one_row")
    diff, well = region(layout, top, DIFF), region(layout, top, NWELL)

    assert cells["one_row"].ports()[-1] == "VNW"
    assert (diff - well.sized(-180)).is_empty()


def test_ntap_ring_around_the_pmos_pair(tmp_path, written):
    _, cells = written
    ring = GuardRing(kind="ntap", around=cells["one_row"])
    ring.write(tmp_path)
    assert ring.ports() == ["GA", "GB", "DA", "DB", "TAIL", "VNW"]


def test_ntap_ring_refuses_the_nmos_pair(written):
    _, cells = written
    with pytest.raises(GeometryError, match="around"):
        GuardRing(kind="ntap", around=cells["two_rows"])


# PLACEMENT STRINGS

def test_a_split_placement_is_refused_with_its_offset():
    # Two gate pitches of 1.36 um, and one diffusion break (0.36 + 0.27 um) between DA and DB
    with pytest.raises(GeometryError) as caught:
        Pair(device=NFET, unit=Unit(w=2, l=1), placement="AABB")
    assert caught.value.field == "placement"
    assert "3.350 um apart" in str(caught.value)


def test_a_split_placement_drawn_on_request(tmp_path):
    pair = Pair(device=NFET, unit=Unit(w=2, l=1), placement="AABB", allow_offset=True)
    pair.write(tmp_path)
    gates = gate_nets(tmp_path / "pair.gds", "pair")
    a = centroid([box for net, box in gates if net == "GA"])
    b = centroid([box for net, box in gates if net == "GB"])

    # The GDS is in nm, so the message's figure and the drawing agree
    assert abs(a[0] - b[0]) == pytest.approx(pair.offset_um() * 1000) == 3350


def test_rows_of_one_letter_each_drawn_on_request(tmp_path):
    pair = Pair(device=NFET, unit=Unit(w=1, l=0.5), placement="AA/BB", allow_offset=True, name="stacked")
    pair.write(tmp_path)
    gates = gate_nets(tmp_path / "stacked.gds", "stacked")
    layout, top = flat(tmp_path / "stacked.gds", "stacked")

    assert sorted(net for net, _ in gates) == ["GA", "GA", "GB", "GB", *["dummy"] * 4]
    assert sorted(text for text, _, _ in labels(layout, top, MET2_LABEL)) == ["DA", "DB", "TAIL"]


@pytest.mark.parametrize("placement", ["", "ABCA", "abba", "ABBA/BA", "AB/BA/AB", "AAB", "ABBA/", None, 4])
def test_placement_refused(placement):
    with pytest.raises(GeometryError) as caught:
        Pair(device=NFET, unit=Unit(w=1, l=0.5), placement=placement)
    assert caught.value.field == "placement"


@pytest.mark.parametrize("m", [0, 1, 3, 5, 66, True, 2.0, "4"])
def test_units_a_side_refused(m):
    with pytest.raises(GeometryError) as caught:
        Pair(device=NFET, unit=Unit(w=1, l=0.5), m=m, placement="ABBA")
    assert caught.value.field == "m"


def test_units_a_side_tile_the_placement():
    pair = Pair(device=NFET, unit=Unit(w=1, l=0.5), m=6, placement="ABBA")
    assert pair.row_letters() == ["ABBAABBAABBA"]


@pytest.mark.parametrize("device", [NATIVE, "nodevice"])
def test_pair_refuses_other_devices(device):
    with pytest.raises(GeometryError) as caught:
        Pair(device=device, unit=Unit(w=1, l=0.5))
    assert caught.value.field == "device"


def test_pair_refuses_a_wrong_kit_size():
    with pytest.raises(GeometryError) as caught:
        Pair(device=PFET, unit=Unit(w=4, l=0.345))
    assert caught.value.field == "l"


# NATIVE CASCODE

@pytest.mark.parametrize("length", [0.5, 0.505, 0.75, 0.905])
def test_cascode_lengths_accepted(tmp_path, length):
    Cascode(unit=Unit(w=1, l=length), m=2).write(tmp_path)


@pytest.mark.parametrize("w, l, field", [(1, 0.495, "l"), (1, 0.91, "l"), (1, 1.0, "l"), (0.415, 0.5, "w")])
def test_cascode_sizes_refused(w, l, field):
    with pytest.raises(GeometryError) as caught:
        Cascode(unit=Unit(w=w, l=l))
    assert caught.value.field == field
    assert NATIVE in str(caught.value)


@pytest.mark.parametrize("device", [NFET, "nodevice"])
def test_cascode_refuses_other_devices(device):
    with pytest.raises(GeometryError) as caught:
        Cascode(device=device, unit=Unit(w=1, l=0.5))
    assert caught.value.field == "device"


@pytest.mark.parametrize("m", [0, 65, True, 1.5])
def test_cascode_units_refused(m):
    with pytest.raises(GeometryError) as caught:
        Cascode(unit=Unit(w=1, l=0.5), m=m)
    assert caught.value.field == "m"


@pytest.mark.parametrize("m", [1, 2, 3])
def test_cascode_is_thick_oxide_and_native(tmp_path, m):
    cascode = Cascode(unit=Unit(w=1, l=0.5), m=m)
    ring = GuardRing(kind="ptap", around=cascode)
    ring.write(tmp_path)
    layout, top = flat(tmp_path / "cascode_ptap.gds", "cascode_ptap")
    diff, tap = region(layout, top, DIFF), region(layout, top, TAP)
    gates = (region(layout, top, POLY) & diff).merged()
    hvi, lvid = region(layout, top, HVI), region(layout, top, LVID)
    found = instances(subckt_lines((tmp_path / "cascode_ptap.spice").read_text(), "cascode"))

    assert (diff - hvi).is_empty()
    assert (gates - lvid).is_empty()
    assert (tap & hvi).is_empty()
    assert gates.count() == len(found) == m + 2
    assert [n for n, _ in found].count(["D", "G", "S", "VSUB"]) == m
    assert all(p["l"] == "0.5" for _, p in found)
    assert "sky130_fd_pr__nfet_03v3_nvt" in (tmp_path / "cascode_ptap.spice").read_text()


# COMMAND LINE

def test_the_request_command_verbatim(tmp_path):
    result = eleva(tmp_path, "cell", "pair", "--device", "pfet_01v8_lvt", "--w", "4", "--l", "0.35", "--placement", "ABBA")

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["pair.gds", "pair.lef", "pair.spice"]
    text = (tmp_path / "build" / "pair.spice").read_text()
    assert re.search(r"^\.subckt pair GA GB DA DB TAIL VNW$", text, re.M)
    assert len(re.findall(r"^XDUMMY_", text, re.M)) == 2


def test_split_placement_refused_on_the_command_line(tmp_path):
    result = eleva(tmp_path, "cell", "pair", "--device", NFET, "--w", "1", "--l", "0.5", "--placement", "AABB", "--out", "out")

    line = refused(result, "placement", "AABB", "um apart")
    assert "allow_offset" in line
    assert snapshot(tmp_path / "out") == {}


def test_split_placement_allowed_on_the_command_line(tmp_path):
    result = eleva(tmp_path, "cell", "pair", "--device", NFET, "--w", "1", "--l", "0.5", "--placement", "AABB",
                   "--allow-offset", "--out", "out")
    assert result.returncode == 0, result.stderr


def test_pair_without_dummies_on_the_command_line(tmp_path):
    result = eleva(tmp_path, "cell", "pair", "--device", NFET, "--w", "1", "--l", "0.5", "--no-dummies", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert "DUMMY" not in (tmp_path / "out" / "pair.spice").read_text()


@pytest.mark.parametrize("args, field, value, legal", [
    (["pair", "--device", PFET, "--w", "4", "--l", "0.3"], "l", "0.3", "0.35"),
    (["pair", "--device", NFET, "--w", "1", "--l", "0.5", "--m", "3"], "m", "3", "multiple of 2"),
    (["cascode", "--w", "1", "--l", "1"], "l", "1", "0.5 to 0.905"),
    (["cascode", "--w", "1", "--l", "0.5", "--m", "0"], "m", "0", "1 to 64"),
])
def test_refused_on_the_command_line(tmp_path, args, field, value, legal):
    result = eleva(tmp_path, "cell", *args, "--out", "out")
    refused(result, field, value, legal)
    assert snapshot(tmp_path / "out") == {}


def test_cascode_on_the_command_line(tmp_path):
    result = eleva(tmp_path, "cell", "cascode", "--device", NATIVE, "--w", "4", "--l", "0.5", "--m", "2", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^\.subckt cascode D G S VSUB$", (tmp_path / "out" / "cascode.spice").read_text(), re.M)
