import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import offset_budget as budget  # noqa: E402


# PELGROM
def test_device_sigma_known_answer():
    assert budget.device_sigma(3.9, 1.0, 1.0) == pytest.approx(3.9)
    assert budget.device_sigma(3.9, 4.0, 1.0) == pytest.approx(1.95)


def test_pair_is_root_two_of_device():
    assert budget.pair_sigma(2.2, 10.0, 10.0) == pytest.approx(math.sqrt(2) * 0.22)


def test_hbt_bank_averages_units():
    assert budget.hbt_bank_sigma(16) == pytest.approx(0.025)
    assert budget.hbt_bank_sigma(128) == pytest.approx(0.1 / math.sqrt(128))


# The plan's first cut: 16 and 128 units at 7 nA, G = 9.0.
PLAN = dict(q1_units=16, q8_units=128, gain_g=9.0, vbe1=0.534, r1=(1.0, 324.5))


# GAINS TO THE THRESHOLD
def test_gains_of_the_plan():
    design = budget.Design(**PLAN)
    assert design.vbg == pytest.approx(1.0272, abs=1e-4)
    assert design.gain_ota == pytest.approx(10.17, abs=0.02)
    assert design.gain_dvbe == pytest.approx(9.16, abs=0.02)
    assert design.gain_cmp == pytest.approx(2.09, abs=0.01)


def test_hbt_contribution_known_answer():
    rows = dict((name, sigma) for name, _, sigma in budget.contributions(budget.Design(**PLAN)))
    expected = 25.85 * math.hypot(10 * 0.025, 9 * 0.1 / math.sqrt(128)) * budget.Design(**PLAN).gain_vbg
    assert rows["npn13G2 area"] == pytest.approx(expected)
    assert rows["npn13G2 area"] == pytest.approx(6.90, abs=0.02)


def test_more_units_halve_the_hbt_term():
    base = dict((n, s) for n, _, s in budget.contributions(budget.Design(**PLAN)))
    quad = dict((n, s) for n, _, s in budget.contributions(budget.Design(**dict(PLAN, q1_units=64, q8_units=512))))
    assert quad["npn13G2 area"] == pytest.approx(base["npn13G2 area"] / 2)


def test_ota_offset_reaches_threshold_ten_times():
    rows = dict((n, s) for n, _, s in budget.contributions(budget.Design(**PLAN, ota_pair=(1.0, 1.0))))
    assert rows["OTA pair"] == pytest.approx(math.sqrt(2) * 3.9 * budget.Design(**PLAN).gain_ota)


# TOTAL AND WORST
def test_total_is_root_sum_of_squares():
    assert budget.total([("a", "", 3.0), ("b", "", 4.0)]) == pytest.approx(5.0)


def test_largest_in_both_orders():
    rows = [("small", "", 1.0), ("big", "", 7.0)]
    assert budget.largest(rows)[0] == "big"
    assert budget.largest(list(reversed(rows)))[0] == "big"


def test_plan_total_within_the_window():
    sigma = budget.total(budget.contributions(budget.Design(**PLAN)))
    assert 8.0 < sigma < 10.6


def test_drawn_array_halves_the_hbt_term_of_the_plan():
    drawn = dict((n, s) for n, _, s in budget.contributions(budget.Design()))
    plan = dict((n, s) for n, _, s in budget.contributions(budget.Design(**PLAN)))
    assert drawn["npn13G2 area"] < 0.75 * plan["npn13G2 area"]
    assert budget.Design().vbg == pytest.approx(budget.Design(**PLAN).vbg, abs=1e-3)


# GARBLED INPUT
@pytest.mark.parametrize("width", [0.0, -1.0, float("nan"), "2u", None])
def test_bad_size_fails(width):
    with pytest.raises(ValueError):
        budget.device_sigma(3.9, width, 1.0)


def test_empty_rows_fail():
    with pytest.raises(ValueError):
        budget.largest([])


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text("{ vref: 0.5")
    with pytest.raises(json.JSONDecodeError):
        budget.load(path)


def test_unknown_design_value_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"vreff": 0.5}))
    with pytest.raises(ValueError):
        budget.load(path)


def test_design_file_is_read(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"q1_units": 64, "ota_pair": [100, 1]}))
    design = budget.load(path)
    assert design.q1_units == 64 and design.ota_pair == (100, 1)
