import math
from pathlib import Path

import pytest

from kit import header, ngspice, printed

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
BENCHES = REPO / "benches"

# Hand figures from the kit's parameter files: sheet values at each corner, res_generic_nd's coefficient
SHEET = {"tt": (2000, 120), "ss_cold": (2300, 132), "ff_hot": (1700, 108)}
KELVIN = {"tt": 300.15, "ss_cold": 233.15, "ff_hot": 358.15}
TC1_ND, TC2_ND = 1.422e-3, 6.569e-7


def standin_feed(corner, share, restored):
    """Feed current over ib_tt for the stand-in reference, by hand."""
    rs, rdn = SHEET[corner]
    celsius = KELVIN[corner] - 273.15

    # The kit's body coefficient follows the sheet value, -1.47e-3 - 5e-7 * rs
    def xhigh(t, sheet):
        return 1 + restored * ((-1.47e-3 - 5e-7 * sheet) * (t - 25) + 2.7e-6 * (t - 25) ** 2)

    def ndiff(t):
        return 1 + TC1_ND * (t - 30) + TC2_ND * (t - 30) ** 2

    at_tt = share * xhigh(27, 2000) + (1 - share) * ndiff(27)
    here = share * rs / 2000 * xhigh(celsius, rs) + (1 - share) * rdn / 120 * ndiff(celsius)
    return 2 * KELVIN[corner] / 300.15 * at_tt / here


def standin_deck(corner, share, restored):
    return "\n".join([
        "stand-in reference feed", header(corner),
        f".param tc_restored = {restored}", ".param ib_tt = 1u", f".param rx_share = {share}",
        f".include {BENCHES / 'reference_standin.spice'}",
        "Vdd vdd 0 0.6", "Vb b 0 0.3", "X1 vdd 0 b b b b reference_standin",
        ".control", "op", "let feed = @b.x1.bfeed[i] * 1e6", 'echo "feed_ua = $&feed"', ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("share, restored", [(1, 0), (1, 1), (0.4, 0), (0.4, 1)])
def test_standin_follows_the_reference_law(tmp_path, corner, share, restored):
    output = ngspice(tmp_path, standin_deck(corner, share, restored))
    assert printed(output, "feed_ua") == pytest.approx(standin_feed(corner, share, restored), rel=1e-3)


def test_standin_law_at_the_extremes():
    # res_xhigh_po alone with its coefficient: the plan's 0.57 and 1.60 of the current at tt
    assert standin_feed("ss_cold", 1, 1) / 2 == pytest.approx(0.57, abs=0.03)
    assert standin_feed("ff_hot", 1, 1) / 2 == pytest.approx(1.60, abs=0.03)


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
PARAMETERS = ".param tc_restored = 0\n.param ib_tt = 1u\n.param rx_share = 1\n.param npn_a = 10n\n.param npn_n = 1.377\n"


def supply_run(tmp_path, corner, body):
    deck = (BENCHES / "ifamp_supply.sp").read_text().split("\n", 1)
    text = "\n".join([deck[0], header(corner), PARAMETERS, f".param body = {body}",
                      f".include {BENCHES / 'reference_standin.spice'}", STUB, deck[1]])
    return ngspice(tmp_path, text)


def test_supply_bench_counts_reference_and_branches(tmp_path):
    # Feed 2, legs 1, the stage's branch 1 and three spare branches, all in uA at ib_tt = 1 uA,
    # and the start-up pull-up, 0.6 V over 2000 ohm/sq times 437.5 / 0.35 squares.
    hand = 2 + 1 + 1 + 3 + 0.6 / (2000 * 437.5 / 0.35) * 1e6
    output = supply_run(tmp_path, "tt", 0)
    assert printed(output, "idd_ua") == pytest.approx(hand, rel=0.03)
    assert printed(output, "branch_ua") == pytest.approx(1.0, rel=0.03)


# POCKET TERM
# 10 nA at 0.5 V of body bias and 85 C, a factor e for every 1.377 kT/q (42.5 mV at 85 C)

@pytest.mark.parametrize("body, hand_na", [(0.5, 10.0), (0.4, 10.0 * math.exp(-0.1 / 0.0425))])
def test_pocket_term_at_ff_hot(tmp_path, body, hand_na):
    output = supply_run(tmp_path, "ff_hot", body)
    assert printed(output, "npn_ua") * 1e3 == pytest.approx(hand_na, rel=0.01)


def test_pocket_term_vanishes_cold(tmp_path):
    assert printed(supply_run(tmp_path, "ss_cold", 0.5), "npn_ua") < 1e-6
