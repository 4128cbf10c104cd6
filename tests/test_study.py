import importlib.util
import math
from pathlib import Path

import pytest

from kit import ngspice, printed

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "study" / "replica_loop.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("replica_loop", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_deck(study, sign):
    # Two gain stages of 10 each, poles at 1 kHz and 1 MHz; sign "-" closes the loop as negative
    # feedback and "" closes it the wrong way
    return "\n".join([
        "two-pole loop worked by hand",
        f"G1 0 a yb 0 {sign}1e-4", "R1 a 0 100k", "C1 a 0 1.5915n",
        "G2 y 0 a 0 -1e-4", "R2 y 0 100k", "C2 y 0 1.5915p",
        "Lbreak y yb 1e9", "Cinject yb inject 1", "Vinject inject 0 dc 0 ac 1",
        ".control", study.LOOP, ".endc", ".end", ""])


def test_loop_measure_against_hand(tmp_path, study):
    output = ngspice(tmp_path, loop_deck(study, "-"))
    # |T| = 100 / sqrt((1 + (f/1k)^2)(1 + (f/1M)^2)) = 1 at 99.5 kHz, phase -89.42 - 5.68 deg there
    unity = 99.5e3
    margin = 180 - math.degrees(math.atan(unity / 1e3)) - math.degrees(math.atan(unity / 1e6))
    assert printed(output, "loop_db") == pytest.approx(40, abs=0.1)
    assert printed(output, "unity_mhz") == pytest.approx(unity / 1e6, rel=0.02)
    assert printed(output, "margin_deg") == pytest.approx(margin, abs=1)


def test_loop_measure_sees_a_loop_of_the_wrong_sense(tmp_path, study):
    output = ngspice(tmp_path, loop_deck(study, ""))
    assert printed(output, "margin_deg") < 0
