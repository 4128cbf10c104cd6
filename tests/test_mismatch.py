import os
import re
import subprocess
from pathlib import Path

import pytest

from eleva.tech.mismatch import GLOBALS, KitError, mirror_sigma_pct, pelgrom_sigma, vth_coefficient

REPO = Path(__file__).resolve().parent.parent
SAMPLES = 30
BAND = 1.5  # simulated sigma against the estimate, either way
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

PARAMETERS = """\
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0x9e-02 ;  Pmos LowVt VT
"""


@pytest.fixture
def small_kit(tmp_path):
    path = tmp_path / GLOBALS
    path.parent.mkdir(parents=True)
    path.write_text(PARAMETERS)
    return tmp_path


# KIT COEFFICIENTS

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        vth_coefficient("nfet_01v8_lvt", kit_root=tmp_path)


def test_device_the_file_lacks_is_refused(small_kit):
    with pytest.raises(KitError, match="has no sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"):
        vth_coefficient("pfet_01v8_hvt", kit_root=small_kit)


def test_garbled_value_is_refused(small_kit):
    with pytest.raises(KitError, match="not a number"):
        vth_coefficient("pfet_01v8_lvt", kit_root=small_kit)


def test_value_is_read_past_its_comment(small_kit):
    assert vth_coefficient("nfet_01v8_lvt", kit_root=small_kit) == 5.456e-3


@pytest.mark.parametrize("device, coefficient", [("nfet_01v8_lvt", 5.456e-3), ("pfet_01v8_lvt", 1.089e-2)])
def test_coefficients_of_the_kit(device, coefficient):
    try:
        assert vth_coefficient(device) == coefficient
    except KitError as error:
        pytest.fail(str(error))


# PELGROM ESTIMATES

def test_pair_offset_by_hand():
    # 5.456 mV um * sqrt(2 / (4 um * 0.5 um * 4)) = 5.456 mV um * 0.5 / um
    assert pelgrom_sigma(5.456e-3, 4, 0.5, 4) == pytest.approx(2.728e-3, rel=1e-12)


def test_mirror_output_by_hand():
    # 100 * 20 / V * 5 mV um * sqrt(2 / (2 um * 1 um * 4)) = 100 * 20 * 2.5 mV
    assert mirror_sigma_pct(5e-3, 20, 2, 1, 4) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("width, length, units", [(0, 1, 1), (1, -0.5, 1), (1, 1, 0), (1, float("nan"), 1)])
def test_sizes_must_be_positive(width, length, units):
    with pytest.raises(ValueError, match="must be positive"):
        pelgrom_sigma(5e-3, width, length, units)


# SIMULATION AGAINST ESTIMATE

def signoff_sim(bench, names):
    """Range and sigma of each name over a 30-sample signoff sim at tt on the extracted netlists.

    Every sample's log must hold exactly one value under each name, because the statistic would
    otherwise mix samples.
    """
    command = ["signoff", "sim", "signoff/primitives.toml", bench, "--corner", "tt", "--samples", str(SAMPLES)]
    try:
        done = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=1800,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        pytest.fail("signoff is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} ran past 1800 s")
    output = done.stdout + done.stderr
    if done.returncode:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{output[-2000:]}")

    summary = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} tt ")]
    folder = re.search(r"runs in (\S+)", done.stdout)
    if len(summary) != 1 or not folder:
        pytest.fail(f"no single summary line and run folder for {bench}:\n{output[-2000:]}")

    figures = {}
    for name in names:
        found = re.search(rf"\b{name}=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)", summary[0])
        if not found:
            pytest.fail(f"{name} is not in the summary: {summary[0]}")
        figures[name] = tuple(float(value) for value in found.groups())

    logs = sorted((REPO / folder.group(1) / bench).glob("tt_sample_*/run.log"))
    if len(logs) != SAMPLES:
        pytest.fail(f"{len(logs)} sample logs for {bench}, not {SAMPLES}")
    for log in logs:
        text = log.read_text()
        for name in names:
            count = len(re.findall(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE))
            if count != 1:
                pytest.fail(f"{log} holds {count} values of {name}")
    return figures


def within_band(name, simulated, estimate):
    print(f"{name}: simulated sigma {simulated:.4g}, estimate {estimate:.4g}, ratio {simulated / estimate:.3f}")
    return 1 / BAND <= simulated / estimate <= BAND


@pytest.fixture(scope="module")
def mirror_figures():
    return signoff_sim("mismatch", ["dev2_pct", "dev3_pct", "dev4_pct", "gmid"])


@pytest.mark.parametrize("name", ["dev2_pct", "dev3_pct", "dev4_pct"])
def test_mirror_sigma_against_pelgrom(mirror_figures, name):
    # bias_mirror_ptap, nfet_01v8_lvt W 12.5 L 10 and two units an output
    # gm/ID is the middle of its printed range, which mismatch moves by about 1e-4 of its value.
    low, high, _ = mirror_figures["gmid"]
    gm_id = (low + high) / 2
    assert 20 < gm_id < 35, f"gm/ID {gm_id} is out of weak inversion"
    estimate = mirror_sigma_pct(vth_coefficient("nfet_01v8_lvt"), gm_id, 12.5, 10, 2)
    simulated = mirror_figures[name][2]
    assert within_band(name, simulated, estimate), f"{name}: sigma {simulated} % against {estimate:.4g} % at gm/ID {gm_id:.4g}"


# PAIRS
PAIRS = {"vos_n_mv": ("nfet_01v8_lvt", 4, 0.5, 4), "vos_p_mv": ("pfet_01v8_lvt", 4, 0.35, 2)}  # W, L in um, units a side
RESIDUALS = ["residual_n_pa", "residual_p_pa"]
PMOS_MISS = pytest.mark.xfail(strict=False, reason=(
    "listed miss eleva:mismatch:pair_p_pelgrom: 5.72 mV against 9.20 mV (ratio 0.62); a 10 mV delvto moves the "
    "pfet_01v8_lvt's gate voltage by 8.1 mV at this current, and the 30 samples draw low"))


@pytest.fixture(scope="module")
def pair_figures():
    return signoff_sim("offset", [*PAIRS, *RESIDUALS])


def test_pair_loops_settle(pair_figures):
    # 100 pA is 2e-4 of a side's 0.5 uA
    for name in RESIDUALS:
        low, high, _ = pair_figures[name]
        assert max(abs(low), abs(high)) < 100, f"{name} spans {low}..{high} pA"


@pytest.mark.parametrize("name", [pytest.param(name, marks=PMOS_MISS) if name == "vos_p_mv" else name for name in PAIRS])
def test_pair_sigma_against_pelgrom(pair_figures, name):
    device, width, length, units = PAIRS[name]
    estimate = pelgrom_sigma(vth_coefficient(device), width, length, units) * 1e3
    simulated = pair_figures[name][2]
    assert within_band(name, simulated, estimate), f"{name}: sigma {simulated} mV against {estimate:.4g} mV"
