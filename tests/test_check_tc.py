import pytest

from eleva.checks.tc import CheckError, judge, rows, verdicts

LIMITS = """\
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12

[[spec]]
name = "noise"
figure = "noise.vn_in_uvrms"
max = 100
stretch = true

[[spec]]
name = "gain_at_0v5"
figure = "ac.gain_db"
min = 12
at = {vdd = 0.5}
"""
OWN = """\
include = "limits.toml"

[[spec]]
name = "supply_mismatch"
figure = "supply.idd_ua"
max = 30
"""


@pytest.fixture
def config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    return "own.toml"


def test_binding_rows_through_includes(config):
    assert rows(config) == {"gain": "ac", "supply_mismatch": "supply"}


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "own.toml").write_text(OWN)
    with pytest.raises(CheckError, match="cannot read"):
        rows("own.toml")


def test_row_without_bench_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "own.toml").write_text('[[spec]]\nname = "gain"\nfigure = "gain_db"\n')
    with pytest.raises(CheckError, match="no BENCH.NAME"):
        rows("own.toml")


MET = "row gain, met on the schematic: 12.4 dB (at least 12) at ss_cold; 2 values from 12.4 to 13.1"
MISSED = "row gain, missed on the schematic: 11.6 dB (at least 12) at ss_cold; 2 values from 11.6 to 12.2, 1 outside"


def test_verdicts_read_each_state():
    seen = verdicts("\n".join(["ac ss_cold: gain_db=12.4", MET,
                               "row supply_mismatch, not measured: 1 of 30 runs gave no value"]))
    assert seen["gain"][0] == "met"
    assert seen["supply_mismatch"][0] == "not measured"


@pytest.mark.parametrize("lines", [[MET, MISSED], [MISSED, MET]])
def test_worse_verdict_kept_in_either_order(lines):
    assert verdicts("\n".join(lines))["gain"][0] == "missed"


def test_garbled_row_line_fails():
    with pytest.raises(CheckError, match="unread row line"):
        verdicts("row gain met 12.4")


def test_judge_passes_only_when_every_row_is_met():
    binding = {"gain": "ac", "supply_mismatch": "supply"}
    _, passed = judge(binding, verdicts(MET + "\nrow supply_mismatch, met on the schematic: 28 uA"), ["ac", "supply"])
    assert passed
    _, passed = judge(binding, verdicts(MISSED + "\nrow supply_mismatch, met on the schematic: 28 uA"), ["ac", "supply"])
    assert not passed


def test_row_with_no_verdict_fails():
    lines, passed = judge({"gain": "ac", "supply_mismatch": "supply"}, verdicts(MET), ["ac", "supply"])
    assert not passed
    assert any("absent" in line for line in lines)


def test_no_binding_row_for_the_benches_fails():
    with pytest.raises(CheckError, match="no binding row"):
        judge({"gain": "ac"}, {}, ["offset"])


def test_prepare_fails_without_the_stage_views(tmp_path):
    from eleva.checks.tc import prepare
    import sys
    with pytest.raises(CheckError, match="missing"):
        prepare(tmp_path / "tc", tmp_path / "nothing", sys.executable)


def test_prepare_fails_on_a_stage_without_res_xhigh_po(tmp_path):
    from eleva.checks.tc import prepare
    import sys
    stage = tmp_path / "stage"
    stage.mkdir()
    (stage / "ifamp_stage.spice").write_text(".subckt ifamp_stage A B\nR1 A B 1k\n.ends\n")
    (stage / "ifamp_stage_bench.spice").write_text(".param ib_tt = 1u\n")
    with pytest.raises(CheckError, match="no res_xhigh_po"):
        prepare(tmp_path / "tc", stage, sys.executable)
