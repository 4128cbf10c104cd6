import os
import re
from pathlib import Path

import pytest

from eleva.tech.layers import LAYERS
from eleva.tech.rules import RULES

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"


def kit_file(relative):
    path = KIT / relative
    assert path.is_file(), f"the kit file {relative} is not under $PDK_ROOT/sky130A/libs.tech"
    return path.read_text()


@pytest.fixture(scope="module")
def klayout_values():
    """Rule name to value in nm, from the output messages of the kit's KLayout deck."""
    text = kit_file("klayout/drc/sky130A_mr.drc")
    found = {}
    for match in re.finditer(r'"([a-z0-9]+\.[0-9a-z_]+) ?:[^"]*?: ([0-9.]+)um"', text):
        found.setdefault(match.group(1), set()).add(round(float(match.group(2)) * 1000))
    return found


@pytest.fixture(scope="module")
def magic_values():
    """Rule name to the numbers in Magic's DRC statements that cite it."""
    text = kit_file("magic/sky130A.tech")
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    found = {}
    for statement in re.sub(r"\\\n", " ", section).splitlines():
        message = re.search(r'"[^"]*\(([^)]*)\)"', statement)
        if not message:
            continue
        numbers = {int(n) for n in re.findall(r"(?<![\w.*/])(\d+)(?![\w.])", statement[:message.start()])}
        for name in re.split(r"\s*\+\s*", message.group(1)):
            found.setdefault(name.strip(), set()).update(numbers)
    return found


def magic_name(name):
    return re.sub(r"^m([12])\.", r"met\1.", name)


# LAYERS

def test_layers_match_the_kit_layer_properties():
    text = kit_file("klayout/tech/sky130A.lyp")
    names = re.findall(r"<name>([^<]*)</name>", text)
    sources = re.findall(r"<source>([^<]*)</source>", text)
    kit = {}
    for name, source in zip(names, sources):
        found = re.fullmatch(r"(\S+) - (\d+)/(\d+)", name)
        if found:
            kit[found.group(1)] = (int(found.group(2)), int(found.group(3)))

    for name, layer in LAYERS.items():
        assert kit.get(name) == layer, f"{name}: {layer} here, {kit.get(name)} in the kit"


# RULES

@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_matches_a_kit_deck(name, klayout_values, magic_values):
    candidates = klayout_values.get(name, set()) | magic_values.get(magic_name(name), set())
    assert candidates, f"{name} is in neither the KLayout deck nor Magic's tech file"
    assert RULES[name] in candidates, f"{name} = {RULES[name]} nm, the kit gives {sorted(candidates)}"


def test_a_wrong_value_is_caught(klayout_values, magic_values):
    candidates = klayout_values.get("poly.2", set()) | magic_values.get("poly.2", set())
    assert 210 in candidates
    assert 200 not in candidates
