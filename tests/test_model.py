import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import offset_budget as budget  # noqa: E402
import threshold_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def corner(**changes):
    """G = 9, R3/R2 = 0.5 and a tap ratio of 0.5, so the gains are round numbers."""
    values = dict(vbe1=0.5, dvbe=0.05, ota_offset=0.0, r1=1e5, r2=9e5, r3=4.5e5, vref_sim=0.475,
                  cmp_offset=0.0, k4=0.5, temp_c=27.0)
    values.update(changes)
    return model.Corner(**values)


# EQUATIONS
def test_bandgap_known_answer():
    assert model.vbg(0.5, 0.05, 9.0) == pytest.approx(0.95)


def test_ota_offset_lowers_the_bandgap_by_one_plus_g():
    assert model.vbg(0.5, 0.05, 9.0, ota_offset=1e-3) == pytest.approx(0.95 - 10e-3)
    assert model.vbg(0.5, 0.05, 9.0, ota_offset=-1e-3) == pytest.approx(0.95 + 10e-3)


def test_vref_is_r3_over_r2_of_the_bandgap():
    assert model.vref(0.5, 0.95) == pytest.approx(0.475)
    assert model.vref(0.5, 0.95, mirror_error=0.01) == pytest.approx(0.475 * 1.01)


def test_threshold_known_answer_and_factor_of_two():
    assert model.threshold(0.5, 0.0, 0.5) == pytest.approx(1.0)
    assert model.threshold(1.0, 0.0, 0.5) == pytest.approx(2.0)
    assert model.threshold(0.5, 0.0, 0.25) == pytest.approx(2.0)


def test_comparator_offset_sign():
    assert model.threshold(0.5, 1e-3, 0.5) == pytest.approx(1.002)
    assert model.threshold(0.5, -1e-3, 0.5) == pytest.approx(0.998)


@pytest.mark.parametrize("k4", [0.0, -0.5, float("nan")])
def test_bad_tap_ratio_fails(k4):
    with pytest.raises(ValueError):
        model.threshold(0.5, 0.0, k4)


def test_corner_reads_like_its_equations():
    c = corner()
    assert c.gain_g == pytest.approx(9.0)
    assert c.r3_r2 == pytest.approx(0.5)
    assert c.bandgap == pytest.approx(0.95)
    assert c.mirror_error == pytest.approx(0.0, abs=1e-12)
    assert c.vth_fall == pytest.approx(0.95)


def test_mirror_error_is_what_vref_holds_beyond_the_equation():
    assert corner(vref_sim=0.475 * 1.002).mirror_error == pytest.approx(0.002)


def test_gains_known_answer():
    gains = corner().gains()
    assert gains["ota"] == pytest.approx(10.0)
    assert gains["hbt"] == pytest.approx(9.0)
    assert gains["cmp"] == pytest.approx(2.0)
    assert gains["vref"] == pytest.approx(0.95)
    assert gains["divider"] == pytest.approx(0.5 * 0.95)


def test_ota_offset_moves_the_model_threshold_by_its_gain():
    base, shifted = corner(), corner(ota_offset=1e-3, vref_sim=0.475 - 0.5 * 10e-3)
    assert base.vth_fall - shifted.vth_fall == pytest.approx(10e-3)


def test_error_is_a_magnitude_in_both_orders():
    assert model.error_mv(1.050, 1.046) == pytest.approx(4.0)
    assert model.error_mv(1.046, 1.050) == pytest.approx(4.0)


def test_thermal_voltage_known_answer():
    assert model.thermal_voltage_mv(27.0) == pytest.approx(25.865, abs=0.001)
    assert model.thermal_voltage_mv(-40.0) / model.thermal_voltage_mv(85.0) == pytest.approx(233.15 / 358.15)


# SPREAD
def test_simulated_groups_pass_through_as_reference_terms():
    simulated = {"OTA pair": 5.5, "npn13G2 units": 5.0}
    rows = {name: (sigma, kind) for name, _, sigma, kind in model.contributions(corner(), simulated, 1.0, budget.Design())}
    assert rows["OTA pair"] == (5.5, "vref")
    assert rows["npn13G2 units"] == (5.0, "vref")


def test_core_rhigh_is_the_budget_row_at_the_corner_design():
    design = budget.Design(thermal_voltage_mv=30.0)
    expected = dict((n, s) for n, _, s in budget.contributions(design))["R1, R2A, R2B, R3"]
    rows = {name: sigma for name, _, sigma, _ in model.contributions(corner(), {"OTA pair": 1.0}, 1.0, design)}
    assert rows["core rhigh"] == pytest.approx(expected)


def test_no_simulated_groups_fails():
    with pytest.raises(ValueError):
        model.contributions(corner(), {}, 1.0, budget.Design())


def test_comparator_term_is_its_spread_times_one_over_k4():
    rows = {name: sigma for name, _, sigma, _ in model.contributions(corner(), {"OTA pair": 1.0}, 3.0, budget.Design())}
    assert rows["comparator pair and load"] == pytest.approx(6.0)


def test_comparator_sigma_known_answer():
    pair = math.sqrt(2) * 3.9 / math.sqrt(12.0)
    load = math.sqrt(2) * 2.2 / math.sqrt(20.0) * 0.5
    assert model.comparator_sigma_mv(12.0, 20.0, 0.5) == pytest.approx(math.hypot(pair, load))


def test_budget_hbt_term_follows_its_thermal_voltage():
    cold = dict((n, s) for n, _, s in budget.contributions(budget.Design(thermal_voltage_mv=20.0)))
    warm = dict((n, s) for n, _, s in budget.contributions(budget.Design(thermal_voltage_mv=40.0)))
    assert warm["npn13G2 area"] == pytest.approx(2 * cold["npn13G2 area"])
    assert warm["OTA pair"] == pytest.approx(cold["OTA pair"])


def test_total_is_root_sum_of_squares():
    assert model.total([("a", "", 3.0, "vref"), ("b", "", 4.0, "cmp")]) == pytest.approx(5.0)


# MONTE CARLO AND YIELD
def test_monte_carlo_is_seeded_and_matches_the_sigma():
    rows = [("reference", "", 8.0, "vref"), ("comparator", "", 4.0, "cmp"), ("divider", "", 2.0, "divider")]
    first = model.monte_carlo(corner(), rows, 100000, 7)
    second = model.monte_carlo(corner(), rows, 100000, 7)
    assert np.array_equal(first, second)
    assert first.mean() == pytest.approx(0.95, abs=2e-4)
    assert first.std() == pytest.approx(math.sqrt(84) / 1000, rel=0.02)


def test_monte_carlo_needs_draws():
    with pytest.raises(ValueError):
        model.monte_carlo(corner(), [], 1, 7)


def test_yield_known_answer_in_both_orders():
    values = [0.99, 1.00, 1.05, 1.09, 1.10]
    assert model.yield_pct(values, 1.00, 1.09) == pytest.approx(60.0)
    assert model.yield_pct(values[::-1], 1.00, 1.09) == pytest.approx(60.0)


@pytest.mark.parametrize("values, low, high", [
    ([1.05, float("nan")], 1.00, 1.09),
    ([], 1.00, 1.09),
    ([1.05], 1.09, 1.00),
])
def test_bad_yield_input_fails(values, low, high):
    with pytest.raises(ValueError):
        model.yield_pct(values, low, high)


def test_normal_yield_at_three_sigma():
    assert model.normal_yield_pct(1.045, 0.015, 1.0, 1.09) == pytest.approx(99.73, abs=0.01)


# NOISE
def test_white_noise_rms_known_answer():
    frequency = np.linspace(0.0, 100.0, 101)
    assert model.rms(frequency, np.ones_like(frequency)) == pytest.approx(10.0)
    assert model.rms(frequency, np.ones_like(frequency), upper=25.0) == pytest.approx(5.0)


def test_band_edge_outside_the_grid_fails():
    frequency = np.linspace(1.0, 100.0, 100)
    with pytest.raises(ValueError):
        model.rms(frequency, np.ones_like(frequency), upper=1e3)


def test_falling_grid_fails():
    with pytest.raises(ValueError):
        model.rms([10.0, 1.0], [1.0, 1.0])


def test_one_pole_bandwidth_known_answer():
    frequency = np.logspace(0, 9, 181)
    gain = 30 / np.sqrt(1 + (frequency / 2.5e5) ** 2)
    assert model.bandwidth(frequency, gain) == pytest.approx(2.5e5, rel=0.01)


def test_flat_gain_has_no_bandwidth():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        model.bandwidth(frequency, np.ones_like(frequency))


def test_grids_must_agree():
    with pytest.raises(ValueError):
        model.same_grid(np.logspace(0, 9, 181), np.logspace(0, 9, 91))


# READING NGSPICE
def test_figure_known_answer():
    log = (CASES / "model_reference_ok.log").read_text()
    assert model.figure(log, "vref_v") == pytest.approx(0.50195985878)
    assert model.figure(log, "ota_offset_mv") == pytest.approx(-0.09416118912)
    assert model.failures(log) == []


def test_figure_printed_by_measure_and_print_takes_the_longer():
    log = (CASES / "model_reference_ok.log").read_text()
    assert model.figure(log, "vtrip_path") == pytest.approx(1.0492361043, abs=1e-10)


@pytest.mark.parametrize("log", [
    "",
    "vref_v = \n",
    "vref_v = 0.5x1\n",
    "vref_v = nan\n",
    "vref_v = 0.50\nvref_v = 0.60\n",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ValueError):
        model.figure(log, "vref_v")


def test_failed_run_is_seen():
    log = (CASES / "model_reference_failed.log").read_text()
    assert model.failures(log) == ["noise simulation(s) aborted"]


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "Error: no such plot named noise1",
                                  " meas tran t_fall when v(x)=0.6 fall=1 failed!"])
def test_failure_lines(line):
    assert model.failures(f"ok\n{line}\n") == [line.strip()]


def test_spectrum_known_answer():
    frequency, density = model.read_table(CASES / "model_spectrum.txt")
    assert list(frequency) == [1.0, 10.0, 100.0, 1000.0]
    assert model.rms(frequency, density) == pytest.approx(2e-6 * math.sqrt(999.0))


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        model.read_table(CASES / "model_spectrum_garbled.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_table(tmp_path / "vref_noise.txt")


# NETLIST
def test_devices_of_an_extracted_cell():
    netlist = (CASES / "model_cells.spice").read_text()
    pair = model.devices(netlist, "gvw_cmp", "sg13_lv_nmos", "INP")
    assert sorted(name for name, _, _ in pair) == ["x13", "x25"]
    assert sum(width * length for _, width, length in pair) == pytest.approx(24.0)


def test_widest_leaves_out_the_narrow_copies():
    netlist = (CASES / "model_cells.spice").read_text()
    load = model.devices(netlist, "gvw_cmp", "sg13_lv_pmos", "mirror", widest=True)
    assert sorted(name for name, _, _ in load) == ["x18", "x19"]
    mirror = model.devices(netlist, "gvw_ref_core", "sg13_lv_pmos", "VG", widest=True)
    assert mirror == [("xm1a", 18.0, 10.0)]


def test_widest_in_both_orders():
    lines = (CASES / "model_cells.spice").read_text().splitlines()
    start, end = lines.index(".subckt gvw_cmp VDD VSS INP INN IBIAS OUT"), lines.index(".ends gvw_cmp")
    body = lines[start + 1:end]
    for order in (body, body[::-1]):
        netlist = "\n".join([lines[start], *order, lines[end]])
        load = model.devices(netlist, "gvw_cmp", "sg13_lv_pmos", "mirror", widest=True)
        assert sorted(name for name, _, _ in load) == ["x18", "x19"]


def test_missing_cell_or_device_fails():
    netlist = (CASES / "model_cells.spice").read_text()
    with pytest.raises(ValueError):
        model.devices(netlist, "gvw_ota", "sg13_lv_nmos", "INP")
    with pytest.raises(ValueError):
        model.devices(netlist, "gvw_cmp", "sg13_lv_nmos", "VG")


@pytest.mark.parametrize("text, micro", [("10u", 10.0), ("1e-6", 1.0), ("0.16225m", 162.25), ("95n", 0.095)])
def test_lengths(text, micro):
    assert model.si_micro(text) == pytest.approx(micro)


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        model.si_micro("10uu")
