import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

REPO = Path(__file__).resolve().parent.parent
FOUR_WAY = ["--device", "nfet_01v8_lvt", "--ratio", "1:1:1:1", "--unit-w", "2", "--l", "0.5", "--dummies"]


def eleva(folder, *args):
    environment = {**os.environ, "PYTHONPATH": str(REPO)}
    return subprocess.run([sys.executable, "-m", "eleva", *map(str, args)],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=60)


def mirror(folder, *args, out="out"):
    return eleva(folder, "cell", "mirror", *args, "--out", out)


def snapshot(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()} if folder.exists() else {}


def refused(result, field, value, legal):
    """Exit 2 with one stderr line naming the field, its value and what is legal."""
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and result.stderr.endswith("\n"), result.stderr
    assert f"{field} = " in lines[0]
    assert value in lines[0]
    assert legal in lines[0]
    return lines[0]


@pytest.fixture
def written(tmp_path):
    """A four-way mirror written by the tool into tmp_path/X."""
    result = mirror(tmp_path, *FOUR_WAY, out="X")
    assert result.returncode == 0, result.stderr
    return tmp_path / "X"


# RING AROUND A FILE

def test_ring_around_a_file(tmp_path, written):
    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "X/mirror.gds")
    assert result.returncode == 0, result.stderr
    assert (written / "mirror_ptap.gds").is_file()
    assert (written / "mirror_ptap.spice").is_file()

    [top] = gdstk.read_gds(str(written / "mirror_ptap.gds")).top_level()
    assert top.name == "mirror_ptap"
    assert {"IN", "OUT1", "OUT2", "OUT3", "VSS", "VSUB"} <= {label.text for label in top.labels}


def test_runs_give_the_same_bytes(tmp_path):
    for out in ("one", "two"):
        assert mirror(tmp_path, *FOUR_WAY, out=out).returncode == 0

    assert snapshot(tmp_path / "one") == snapshot(tmp_path / "two")


# SIZES AND RATIOS REFUSED

SIZES = {
    "pfet l": (["--device", "pfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "2", "--l", "0.345"], "l", "0.345", "0.35"),
    "nfet w": (["--device", "nfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "0.415", "--l", "0.5"], "w", "0.415", "0.42"),
    "w off grid": (["--device", "nfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "2.0025", "--l", "0.5"], "w", "2.0025", "0.005"),
    "l off grid": (["--device", "nfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "2", "--l", "0.5025"], "l", "0.5025", "0.005"),
    "ratio letter": (["--device", "nfet_01v8_lvt", "--ratio", "1:x:1", "--unit-w", "2", "--l", "0.5"], "ratio", "1:x:1", "at least 1"),
    "ratio zero": (["--device", "nfet_01v8_lvt", "--ratio", "1:0:1", "--unit-w", "2", "--l", "0.5"], "ratio", "1:0:1", "at least 1"),
    "no device": (["--device", "nodevice", "--ratio", "1:1", "--unit-w", "2", "--l", "0.5"], "device", "nodevice", "nfet_01v8_lvt"),
}


@pytest.mark.parametrize("args, field, value, legal", SIZES.values(), ids=SIZES.keys())
def test_mirror_refused(tmp_path, args, field, value, legal):
    refused(mirror(tmp_path, *args), field, value, legal)
    assert snapshot(tmp_path / "out") == {}


def test_narrowest_nfet_accepted(tmp_path):
    result = mirror(tmp_path, "--device", "nfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "0.42", "--l", "0.5")
    assert result.returncode == 0, result.stderr
    assert sorted(snapshot(tmp_path / "out")) == ["mirror.gds", "mirror.lef", "mirror.spice"]


def test_shortest_pfet_accepted(tmp_path):
    result = mirror(tmp_path, "--device", "pfet_01v8_lvt", "--ratio", "1:1", "--unit-w", "2", "--l", "0.35")
    assert result.returncode == 0, result.stderr
    assert sorted(snapshot(tmp_path / "out")) == ["mirror.gds", "mirror.lef", "mirror.spice"]
    assert "sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35" in (tmp_path / "out" / "mirror.spice").read_text()


def test_two_rows_from_the_command_line(tmp_path):
    result = mirror(tmp_path, *FOUR_WAY, "--rows", "2")
    assert result.returncode == 0, result.stderr

    result = mirror(tmp_path, *FOUR_WAY, "--rows", "3", out="three")
    refused(result, "rows", "3", "1 or 2")
    assert snapshot(tmp_path / "three") == {}


def test_ratio_with_a_superscript(tmp_path):
    refused(mirror(tmp_path, "--device", "nfet_01v8_lvt", "--ratio", "1:\u00b2", "--unit-w", "2", "--l", "0.5"),
            "ratio", "1:\u00b2", "at least 1")
    assert snapshot(tmp_path / "out") == {}


@pytest.mark.parametrize("ratio", ["1:2:1", "1:1:1"])
def test_whole_ratio_accepted(tmp_path, ratio):
    result = mirror(tmp_path, "--device", "nfet_01v8_lvt", "--ratio", ratio, "--unit-w", "2", "--l", "0.5")
    assert result.returncode == 0, result.stderr


# RING INPUTS REFUSED

def test_ring_around_a_missing_file(tmp_path):
    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "gone/mirror.gds", "--out", "out")
    refused(result, "around", "gone/mirror.gds", "no such GDS file")
    assert snapshot(tmp_path / "out") == {}
    assert not (tmp_path / "gone").exists()


def test_ring_around_text(tmp_path):
    (tmp_path / "hello.gds").write_text("hello")

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "hello.gds", "--out", "out")
    refused(result, "around", "hello.gds", "not a GDS file")
    assert snapshot(tmp_path / "out") == {}


def test_ring_around_a_truncated_file(tmp_path, written):
    (tmp_path / "cut.gds").write_bytes((written / "mirror.gds").read_bytes()[:100])

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "cut.gds", "--out", "out")
    refused(result, "around", "cut.gds", "GDS")
    assert snapshot(tmp_path / "out") == {}


def test_ring_under_the_name_it_holds(tmp_path, written):
    before = snapshot(written)

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "X/mirror.gds", "--name", "mirror")
    refused(result, "name", "mirror", "holds")
    assert snapshot(written) == before


def test_ring_name_is_an_identifier(tmp_path, written):
    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "X/mirror.gds", "--name", "../stray", "--out", "out")
    refused(result, "name", "../stray", "letters")
    assert not (tmp_path / "stray.gds").exists()


def write_library(path, names):
    library = gdstk.Library()
    for name in names:
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(path))


def test_ring_around_a_file_with_two_top_cells(tmp_path):
    write_library(tmp_path / "two.gds", ["left", "right"])
    before = snapshot(tmp_path)

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "two.gds")
    refused(result, "around", "two.gds", "left, right (choose one with --cell)")
    assert snapshot(tmp_path) == before


def test_ring_around_the_cell_named(tmp_path):
    write_library(tmp_path / "two.gds", ["left", "right"])

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "two.gds", "--cell", "right", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert sorted(snapshot(tmp_path / "out")) == ["right_ptap.gds", "right_ptap.lef", "right_ptap.spice"]


def test_ring_around_a_file_with_no_cell(tmp_path):
    write_library(tmp_path / "empty.gds", [])
    before = snapshot(tmp_path)

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", "empty.gds")
    refused(result, "around", "empty.gds", "it holds none")
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("path", ["X", "X/mirror.spice", "X/mirror.lef"])
def test_ring_around_a_path_that_is_not_gds(tmp_path, written, path):
    before = snapshot(written)

    result = eleva(tmp_path, "cell", "ring", "--kind", "ptap", "--around", path, "--out", "out")
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1, result.stderr
    assert "around = " in result.stderr and "GDS" in result.stderr
    assert snapshot(written) == before
    assert snapshot(tmp_path / "out") == {}


def test_ntap_ring_around_nmos_refused(tmp_path, written):
    before = snapshot(written)

    result = eleva(tmp_path, "cell", "ring", "--kind", "ntap", "--around", "X/mirror.gds")
    refused(result, "around", "mirror", "n+ diffusion")
    assert snapshot(written) == before


# BLOCKS

def test_block_bias_writes_its_schematic_and_bench(tmp_path):
    result = eleva(tmp_path, "block", "bias", "--vdd", "0.6", "--branches", "4", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert sorted(snapshot(tmp_path / "out")) == ["bias.spice", "bias_bench.spice"]


def test_block_stage_writes_its_schematic_and_bench(tmp_path):
    result = eleva(tmp_path, "block", "ifamp_stage", "--vdd", "0.6", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert sorted(snapshot(tmp_path / "out")) == ["ifamp_stage.spice", "ifamp_stage_bench.spice"]


@pytest.mark.parametrize("args, field, value, legal", [
    (["bias", "--vdd", "0.5"], "vdd", "0.5", "0.6 V"),
    (["bias", "--branches", "5"], "branches", "5", "from 1 to 4"),
    (["ifamp_stage", "--candidate", "nocandidate"], "candidate", "nocandidate", "chosen"),
])
def test_block_refused(tmp_path, args, field, value, legal):
    refused(eleva(tmp_path, "block", *args, "--out", "out"), field, value, legal)
    assert snapshot(tmp_path / "out") == {}
