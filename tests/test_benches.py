import math
from pathlib import Path

import pytest

from eleva.blocks.stage import ReplicaLoopStage
from kit import header, ngspice, printed

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
BENCHES = REPO / "benches"

KELVIN = {"tt": 300.15, "ss_cold": 233.15, "ff_hot": 358.15}
STAGE = ReplicaLoopStage()


def resistors(corner, tmp_path):
    """The reference resistor's two parts at a corner, by a simulation of their own."""
    xhigh_l, (nd_w, nd_l) = STAGE.reference_xhigh_l, STAGE.reference_nd
    output = ngspice(tmp_path, "\n".join([
        "reference resistor parts", header(corner),
        "I1 0 a 1u", f"X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={xhigh_l}",
        "I2 0 b 1u", f"X2 b 0 0 sky130_fd_pr__res_generic_nd w={nd_w} l={nd_l}",
        ".control", "op", 'echo "rx = $&v(a)"', 'echo "rn = $&v(b)"', ".endc", ".end", ""]))
    return printed(output, "rx") * 1e6, printed(output, "rn") * 1e6


def standin_deck(corner, restored, nd_on=1):
    return "\n".join([
        "stand-in reference feed", header(corner), f".param tc_restored = {restored}",
        STAGE.bench_text().replace(".param ref_nd_on = 1", f".param ref_nd_on = {nd_on}"),
        f".include {BENCHES / 'reference_standin.spice'}",
        "Vdd vdd 0 0.6", "Vb b 0 0.3", "X1 vdd 0 b b b b reference_standin",
        ".control", "op", "let feed = @b.x1.bfeed[i] * 1e6", 'echo "feed_ua = $&feed"', ".endc", ".end", ""])


def test_reference_resistor_values_at_tt(tmp_path):
    assert resistors("tt", tmp_path) == pytest.approx(STAGE.reference_r_tt, rel=2e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_standin_follows_the_reference_law(tmp_path, corner):
    # I = ib_tt * T / 300.15 K * R(tt) / R(corner), R from the two parts simulated on their own
    rx, rn = resistors(corner, tmp_path / "r")
    hand = 2 * STAGE.branch_tt * 1e6 * KELVIN[corner] / 300.15 * sum(STAGE.reference_r_tt) / (rx + rn)
    output = ngspice(tmp_path, standin_deck(corner, 0))
    assert printed(output, "feed_ua") == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("corner, factor", [("ss_cold", 0.57), ("ff_hot", 1.60)])
def test_standin_on_res_xhigh_po_alone_with_its_coefficient(tmp_path, corner, factor):
    # the plan's current scale for a plain res_xhigh_po reference with the kit's coefficient
    at_tt = printed(ngspice(tmp_path / "tt", standin_deck("tt", 1, nd_on=0)), "feed_ua")
    here = printed(ngspice(tmp_path / corner, standin_deck(corner, 1, nd_on=0)), "feed_ua")
    assert here / at_tt == pytest.approx(factor, abs=0.03)


# SUPPLY COUNTING

@pytest.mark.parametrize("case", ["supply_sinking.sp", "supply_sourcing.sp"])
def test_every_branch_passes_the_meter(tmp_path, case):
    output = ngspice(tmp_path, (CASES / case).read_text())
    assert printed(output, "idd_ua") == pytest.approx(7.0, rel=1e-3)


STUB = """\
.subckt ifamp_stage INP INN OUTP OUTN VDD VSS IB
Rstage VDD IB 100k
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
Vct ct VSS {body}
.ends ifamp_stage
"""
PARAMETERS = ".param tc_restored = 0\n.param ib_tt = 1u\n.param ref_xhigh_l = 20\n.param ref_nd_w = 0.42\n.param ref_nd_l = 100\n" \
    ".param ref_nd_on = 0\n.param ref_rx_tt = 147305\n.param ref_rn_tt = 1\n.param npn_a = 10n\n.param npn_n = 1.377\n"


def supply_run(tmp_path, corner, body):
    deck = (BENCHES / "ifamp_supply.sp").read_text().split("\n", 1)
    text = "\n".join([deck[0], header(corner), PARAMETERS, f".param body = {body}",
                      f".include {BENCHES / 'reference_standin.spice'}", STUB, deck[1]])
    return ngspice(tmp_path, text)


def test_supply_bench_counts_reference_and_branches(tmp_path):
    # Feed 2, legs 1, the stage's branch 1 and three spare branches, all in uA at ib_tt = 1 uA,
    # and the start-up pull-up, 0.6 V over 437.5 um of the res_xhigh_po whose 20 um read 147305 ohm.
    hand = 2 + 1 + 1 + 3 + 0.6 / (147305 * 437.5 / 20) * 1e6
    output = supply_run(tmp_path, "tt", 0)
    assert printed(output, "idd_ua") == pytest.approx(hand, rel=0.02)
    assert printed(output, "branch_ua") == pytest.approx(1.0, rel=0.03)


# POCKET TERM
# 10 nA at 0.5 V of body bias and 85 C, a factor e for every 1.377 kT/q (42.5 mV at 85 C)

@pytest.mark.parametrize("body, hand_na", [(0.5, 10.0), (0.4, 10.0 * math.exp(-0.1 / 0.0425))])
def test_pocket_term_at_ff_hot(tmp_path, body, hand_na):
    output = supply_run(tmp_path, "ff_hot", body)
    assert printed(output, "npn_ua") * 1e3 == pytest.approx(hand_na, rel=0.01)


def test_pocket_term_vanishes_cold(tmp_path):
    assert printed(supply_run(tmp_path, "ss_cold", 0.5), "npn_ua") < 1e-6
