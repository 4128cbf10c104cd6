import math
import re

import pytest

from eleva import ResArray, Unit
from eleva.blocks import DiffResistor, Fet, Netlist, ReferenceCore
from eleva.blocks.write import write
from kit import refused

WRONG = [True, "2", None, math.nan, math.inf]


# NETLIST

def test_fet_line_carries_its_junctions():
    line = Fet("nfet_01v8_lvt", Unit(w=4, l=0.35)).line("N1", "d", "g", "s", "b")
    assert line == "XN1 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58"


@pytest.mark.parametrize("device, w, l, field", [
    ("pfet_01v8_lvt", 1, 0.345, "l"), ("nfet_01v8_lvt", 0.415, 1, "w"), ("nodevice", 1, 1, "device")])
def test_fet_sizes_from_the_kit_bins(device, w, l, field):
    refused(field, Fet, device, Unit(w=w, l=l))


def test_fet_takes_one_finger():
    refused("unit.nf", Fet, "nfet_01v8_lvt", Unit(w=4, l=0.35, nf=2))


def test_units_are_instances_of_their_own():
    n = Netlist("block", ["A", "B"])
    n.units("M", Fet("pfet_01v8_lvt", Unit(w=1.5, l=0.35)), 3, "A", "B", "B", "B")
    assert [line.split()[0] for line in n.lines] == ["XM_0", "XM_1", "XM_2"]
    assert not any(" m=" in line for line in n.lines)


def test_one_name_once():
    n = Netlist("block", ["A", "B"])
    n.fet("M", Fet("nfet_01v8_lvt", Unit(w=1, l=1)), "A", "B", "B", "B")
    refused("instance", n.fet, "M", Fet("nfet_01v8_lvt", Unit(w=1, l=1)), "A", "B", "B", "B")


def test_two_parts_under_one_name_refused():
    n = Netlist("block", ["A", "B"])
    n.cell("R1", ResArray(width=0.35, unit_l=10, segments=2), ["A", "B", "B"])
    refused("name", n.cell, "R2", ResArray(width=0.35, unit_l=20, segments=2), ["A", "B", "B"])


def test_part_nets_match_its_ports():
    n = Netlist("block", ["A", "B"])
    refused("nets", n.cell, "R1", ResArray(width=0.35, unit_l=10, segments=2), ["A", "B"])


@pytest.mark.parametrize("w, l, field", [(0.415, 10, "w"), (5.005, 10, "w"), (0.42, 0.995, "l"), (0.42, 2000.005, "l")])
def test_diffusion_resistor_limits(w, l, field):
    refused(field, DiffResistor, w, l)


def test_diffusion_resistor_edges_accepted():
    assert DiffResistor(0.42, 1).line("R", "a", "b", "s").endswith("w=0.42 l=1")
    DiffResistor(5, 2000)


# REFERENCE

def test_reference_units_and_ports():
    core = ReferenceCore()
    text = core.spice_text()
    assert core.ports() == ["VDD", "VSS", "B1", "B2", "B3", "B4"]
    assert len(re.findall(r"^XM2_\d+ ", text, re.M)) == core.k * core.m1_units
    assert len(re.findall(r"^XM5_\d+ ", text, re.M)) == core.feed_units
    assert ".subckt bias VDD VSS B1 B2 B3 B4" in text
    assert " m=" not in text


def test_reference_same_bytes():
    assert ReferenceCore(k=8).spice_text() == ReferenceCore(k=8).spice_text()


@pytest.mark.parametrize("field, value", [("k", 1), ("k", 33), ("branches", 0), ("branches", 5), ("m1_units", 0),
                                          ("vload", 0.05), ("vload", 0.55), *(("k", bad) for bad in WRONG)])
def test_reference_refuses(field, value):
    refused(field, ReferenceCore, **{field: value})


def test_reference_with_a_composite_resistor():
    text = ReferenceCore(ndiff=DiffResistor(0.42, 900)).spice_text()
    assert "XRN rm VDD VSS sky130_fd_pr__res_generic_nd w=0.42 l=900" in text
    assert "XR ps rm VSS reference_res" in text


def test_write_gives_both_files_or_none(tmp_path):
    core = ReferenceCore()
    paths = write(core, tmp_path / "out")
    assert sorted(path.name for path in paths) == ["bias.spice", "bias_bench.spice"]
    blocked = tmp_path / "file"
    blocked.write_text("")
    refused("out", write, core, blocked)


# STAGE

from eleva import Decap  # noqa: E402
from eleva.blocks.stage import ReplicaLoopStage, candidate  # noqa: E402


def test_stage_units_and_ports():
    stage = ReplicaLoopStage()
    text = stage.spice_text()
    assert stage.ports() == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IB"]
    assert len(re.findall(r"^XR\d+_\d+ ", text, re.M)) == stage.strings * stage.string_units
    assert len(re.findall(r"^XP1_\d+ OUTN gp1 VDD vgp ", text, re.M)) == stage.pmos_units
    assert len(re.findall(r"^XN2_\d+ OUTP gn2 VSS ct ", text, re.M)) == stage.nmos_units
    assert " m=" not in text


def test_replica_strings_run_from_vdd_to_the_branch():
    text = ReplicaLoopStage(strings=1, string_units=3).spice_text()
    assert re.findall(r"^XR0_\d+ (\S+) vgp (\S+) vgp", text, re.M) == [("r0_1", "VDD"), ("r0_2", "r0_1"), ("IB", "r0_2")]


def test_loop_break_brings_out_both_sides():
    stage = ReplicaLoopStage(loop_break=True)
    assert stage.ports()[-2:] == ["Y", "YB"]
    text = stage.spice_text()
    assert "XA Y IB VSS ct" in text and "XB vgp YB VSS VSS" in text


def test_stage_bench_parameters_by_hand():
    text = ReplicaLoopStage().bench_text()
    # 10 % of 2 fF/um^2 over (8 + 0.15)^2 and (7 + 0.15)^2 um^2
    assert ".param cbottom = 2.351e-14" in text
    # 0.73 of 40 nA/um^2 over 0.29 um times (4 units of W 5 and stage A's W 0.42)
    assert ".param npn_a = 1.729e-07" in text
    assert ".param ib_tt = 2.2e-07" in text


@pytest.mark.parametrize("field, value", [("nmos_units", 0), ("pmos_units", 33), ("strings", 0), ("string_units", 33),
                                          ("branch_tt", 0.04e-6), ("branch_tt", 2.1e-6), ("reference_r_tt", (1, -1)),
                                          ("reference_nd", (0.41, 100)), ("coupling_n", 8)])
def test_stage_refuses(field, value):
    refused(field, ReplicaLoopStage, **{field: value})


def test_load_needs_a_tap_a_side_and_the_centre():
    refused("load", ReplicaLoopStage, load=ResArray(width=0.35, unit_l=14, segments=2, taps=(1,)))
    refused("load", ReplicaLoopStage, load=ResArray(width=0.35, unit_l=7, segments=4, taps=(2,)))


def test_each_nmos_gate_is_biased_from_its_own_side():
    text = ReplicaLoopStage().spice_text()
    assert "XL OUTP OUTN VSS tp ct tn load" in text
    # N1 drives OUTN and takes its gate's DC from tn, N2 drives OUTP and takes it from tp
    assert "XBN1 gn1 tn VSS gate_bias" in text and "XBN2 gn2 tp VSS gate_bias" in text


def test_unknown_candidate_refused():
    refused("candidate", candidate, "nocandidate")
    assert candidate("chosen", well_cap=Decap(w=12, l=12, name="well_cap")).well_cap.w == 12
