import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import mismatch_split as split  # noqa: E402

NETLIST = """.subckt gvw_ota vdd vss inp inn out
XMN1 a inp tail vss sg13_lv_nmos w=1u l=1u
XMP1 a a vdd vdd sg13_lv_pmos w=1u l=1u
.ends
.subckt gvw_ref_core vdd vss
XR1 a b vss rhigh w=1u l=10u
XM1A a b vdd vdd sg13_lv_pmos w=1u l=1u
C1 a vss 1p
.ends
"""


# SWITCHING MISMATCH OFF
def test_devices_outside_the_group_lose_mismatch():
    text = split.switch_off(NETLIST, [("gvw_ota", r"XMN[12]")])
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert not lines["XMN1"].endswith("mm_ok=0")
    assert lines["XMP1"].endswith("mm_ok=0")
    assert lines["XR1"].endswith("mm_ok=0")
    assert lines["XM1A"].endswith("mm_ok=0")


def test_group_matches_its_own_cell_only():
    text = split.switch_off(NETLIST, [("gvw_ref_core", r"XM[123][A-Z]")])
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert not lines["XM1A"].endswith("mm_ok=0")
    assert lines["XMN1"].endswith("mm_ok=0")


def test_plain_elements_are_left_alone():
    text = split.switch_off(NETLIST, [])
    assert "C1 a vss 1p\n" in text
    assert text.count("mm_ok=0") == 4


def test_group_all_keeps_every_device():
    assert "mm_ok=0" not in split.switch_off(NETLIST, split.GROUPS["all"])


# READING A FIGURE
def test_figure_known_answer():
    assert split.figure("noise\nvref_v = 5.012e-01\n", "vref_v") == pytest.approx(0.5012)


@pytest.mark.parametrize("log", [
    "",
    "vref_v = \n",
    "vref_v = 0.5x1\n",
    "doAnalyses: TRAN:  Timestep too small\nvref_v = 0.5\n",
    "vref_v = 0.5\nsimulation(s) aborted\n",
])
def test_missing_garbled_or_failed_figure_fails(log):
    with pytest.raises(ValueError):
        split.figure(log, "vref_v")


# SPREAD
def test_sigma_known_answer():
    assert split.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert split.sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]) == pytest.approx(2.138, abs=1e-3)


def test_sigma_does_not_depend_on_order():
    assert split.sigma([0.49, 0.51, 0.50]) == pytest.approx(split.sigma([0.51, 0.50, 0.49]))


def test_sigma_of_one_value_fails():
    with pytest.raises(ValueError):
        split.sigma([0.5])


# HEADER
def test_header_draws_mismatch_at_the_corner():
    text = split.header("slow", 7)
    assert "mos_ss_mismatch" in text and "hbt_wcs_mismatch" in text
    assert ".option seed=7" in text and ".temp -40" in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        split.header("nokit", 1)
