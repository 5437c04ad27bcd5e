import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench as bench  # noqa: E402
import offset_budget as budget  # noqa: E402
import threshold_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
AVT = {"nmos": 3.9, "pmos": 2.2}
RET = bench.VARIANTS["ret"]
M1_TO_M3 = {"x13", "x16", "x20", "x31", "x32", "x46", "x55", "x56", "x60",
            "x74", "x76", "x79", "x91", "x92", "x108", "x118", "x123", "x124"}


def extracted():
    return (CASES / "model_ret_cells.spice").read_text()


def schematic():
    return (CASES / "model_ret_schematic.spice").read_text()


def reversed_cell(netlist, header):
    """The netlist with the body of one cell in reverse order."""
    lines = netlist.splitlines()
    start = lines.index(header)
    end = lines.index(".ends", start)
    return "\n".join(lines[:start + 1] + lines[start + 1:end][::-1] + lines[end:]) + "\n"


def corner(**changes):
    """G = 9, R3/R2 = 0.5, k4 = 0.5 and a = 0.75, so the gains are round numbers."""
    values = dict(vbe1=0.5, dvbe=0.05, ota_offset=0.0, r1=1e5, r2=9e5, r3=4.5e5, vref_sim=0.475,
                  cmp_offset=0.0, k4=0.5, temp_c=27.0, tap_ratio=0.75)
    values.update(changes)
    return model.Corner(**values)


# EQUATIONS WITH THE TAPS
def test_ota_offset_reaches_va_less_vb_over_a():
    assert model.vbg(0.5, 0.05, 9.0, ota_offset=0.75e-3, tap_ratio=0.75) == pytest.approx(0.95 - 10e-3)
    assert model.vbg(0.5, 0.05, 9.0, ota_offset=-0.75e-3, tap_ratio=0.75) == pytest.approx(0.95 + 10e-3)


def test_corner_with_taps_reads_like_its_equations():
    c = corner(ota_offset=0.3e-3, vref_sim=0.5 * (0.95 - 10 * 0.4e-3))
    assert c.va_vb == pytest.approx(0.4e-3)
    assert c.bandgap == pytest.approx(0.946)
    assert c.mirror_error == pytest.approx(0.0, abs=1e-12)
    assert c.vth_fall == pytest.approx(0.946)


def test_ota_gain_grows_by_one_over_a():
    gains = corner().gains()
    assert gains["ota"] == pytest.approx(10.0 / 0.75)
    assert gains["hbt"] == pytest.approx(9.0)
    assert corner(tap_ratio=1.0).gains()["ota"] == pytest.approx(10.0)


def test_ota_offset_moves_the_threshold_by_its_gain_in_both_signs():
    base = corner()
    for offset in (0.75e-3, -0.75e-3):
        shifted = corner(ota_offset=offset, vref_sim=0.475 - 0.5 * 10 * offset / 0.75)
        assert base.vth_fall - shifted.vth_fall == pytest.approx(base.gains()["ota"] * offset)


# SPLIT OF R2 IN THE BUDGET
def test_tap_sigma_known_answer():
    # 36 units of 1 x 162.25 um, 27 below the tap
    design = budget.Design(r2=(1.0, 36 * 162.25), tap_ratio=0.75)
    unit = budget.RHIGH_AR_UM / math.sqrt(162.25)
    expected = math.sqrt(2) * 0.25 * unit * math.sqrt(1 / 27 + 1 / 9)
    assert budget.tap_sigma(design) == pytest.approx(expected)
    assert budget.tap_sigma(design) == pytest.approx(0.000513, abs=1e-6)


def test_tap_row_is_vbe1_times_the_va_less_vb_gain():
    design = budget.Design(**budget.RETENTION)
    rows = dict((name, sigma) for name, _, sigma in budget.contributions(design))
    assert rows["R2 tap ratio"] == pytest.approx(1000 * budget.tap_sigma(design) * design.vbe1 * design.gain_va_vb)
    assert design.gain_ota == pytest.approx(design.gain_va_vb / 0.75)


def test_no_taps_no_row_and_the_same_gains():
    plain = budget.Design()
    assert "R2 tap ratio" not in dict((name, sigma) for name, _, sigma in budget.contributions(plain))
    assert plain.gain_ota == plain.gain_va_vb


@pytest.mark.parametrize("ratio", [0.0, -0.75, 1.25, float("nan")])
def test_garbled_tap_ratio_fails(ratio):
    with pytest.raises(ValueError):
        budget.contributions(budget.Design(tap_ratio=ratio))


def test_model_takes_the_tap_row_as_a_reference_term():
    design = budget.Design(**budget.RETENTION)
    expected = dict((name, sigma) for name, _, sigma in budget.contributions(design))["R2 tap ratio"]
    rows = {name: (sigma, kind) for name, _, sigma, kind in model.contributions(corner(), {"OTA pair": 1.0}, 1.0, design)}
    assert rows["R2 tap ratio"] == (pytest.approx(expected), "vref")
    plain = {name for name, _, _, _ in model.contributions(corner(), {"OTA pair": 1.0}, 1.0, budget.Design())}
    assert "R2 tap ratio" not in plain


# TAP RATIO FROM THE RESISTOR DECK
def test_tap_ratio_known_answer():
    assert bench.tap_ratio({"tap_a": 0.749995, "tap_b": 0.749995}) == pytest.approx(0.749995)


@pytest.mark.parametrize("tap_a, tap_b", [(0.75, 0.76), (0.76, 0.75), (1.2, 1.2), (0.0, 0.0), (float("nan"), 0.75)])
def test_taps_that_disagree_or_are_garbled_fail(tap_a, tap_b):
    with pytest.raises(bench.BenchError):
        bench.tap_ratio({"tap_a": tap_a, "tap_b": tap_b})


def test_corner_takes_the_offset_at_the_ota_inputs():
    figures = {"vbe1_v": 0.4828, "vq8_v": 0.4277, "vb_v": 0.4836, "ota_offset_mv": -0.6, "r1_ohm": 8.6e5,
               "r2b_ohm": 8.6e6, "r3_ohm": 3.35e6, "vref_v": 0.4045, "tap_v": 0.4046, "k4": 0.506,
               "tap_ratio": 0.75}
    with_taps = bench.corner_of(figures, 27.0, taps=True)
    assert with_taps.ota_offset == pytest.approx(-0.6e-3)
    assert with_taps.va_vb == pytest.approx(-0.8e-3)
    plain = bench.corner_of(dict(figures, tap_ratio=1.0), 27.0)
    assert plain.ota_offset == pytest.approx(0.4828 - 0.4836)


# DEVICES OF THE VARIANT'S CELLS
def test_mirror_is_the_fingers_not_the_wider_timer_copies():
    found = bench.mirror_devices(extracted(), "gvw_ref_core_ret")
    assert {name for name, _, _ in found} == M1_TO_M3
    assert all((width, length) == (9.0, 10.0) for _, width, length in found)


def test_mirror_in_both_orders():
    header = ".subckt gvw_ref_core_ret VDD VSS VG VA VB VAS VBS VREF IB_OTA IB_CMP IB_TMR IB_SU"
    found = bench.mirror_devices(reversed_cell(extracted(), header), "gvw_ref_core_ret")
    assert {name for name, _, _ in found} == M1_TO_M3


def test_mirror_of_the_schematic_leaves_out_the_timer_stack():
    found = bench.mirror_devices(schematic(), "gvw_ref_core_ret")
    assert found == [("xm2", 54.0, 10.0), ("xm1", 54.0, 10.0), ("xm3", 54.0, 10.0)]


def test_core_without_pmos_on_vg_fails():
    with pytest.raises(bench.BenchError):
        bench.mirror_devices(".subckt gvw_ref_core_ret VDD VSS VG\nX1 a b VSS rhigh l=1u w=1u\n.ends\n",
                             "gvw_ref_core_ret")


def test_banks_of_the_extracted_core_count_units_of_nx_two_once():
    banks = bench.hbt_banks(extracted(), "gvw_ref_core_ret")
    assert sorted(banks) == ["va", "vq8"]
    assert len(banks["va"]) == 2 and len(banks["vq8"]) == 8


def test_banks_of_the_schematic_are_found_in_the_array_cell():
    banks = bench.hbt_banks(schematic(), "gvw_ref_core_ret")
    assert banks["va"] == [("gvw_hbt_array_ret", "xq1_0"), ("gvw_hbt_array_ret", "xq1_1")]
    assert len(banks["vq8"]) == 8 and banks["vq8"][0] == ("gvw_hbt_array_ret", "xq8_0")


def test_loop_devices_of_the_variant():
    found = {(cell, name): (scale, group) for cell, name, scale, group in bench.loop_devices(extracted(), AVT, RET)}
    assert {name for (cell, name), (_, group) in found.items() if group == "M1 to M3"} == M1_TO_M3
    assert found[("gvw_ref_core_ret", "x48")][1] == "bias copies"
    assert found[("gvw_ref_core_ret", "x86")][1] == "bias copies"
    assert found[("gvw_ref_core_ret", "x77")][1] == "bias copies"
    assert found[("gvw_startup_ret", "xmsub")][1] == "start-up"
    assert ("gvw_startup_ret", "xmi3n") not in found
    assert ("gvw_ref_core_ret", "x8") not in found
    assert found[("gvw_ota", "x15")] == (pytest.approx(3.9 / math.sqrt(35)), "OTA pair")
    units = {name: scale for (_, name), (scale, group) in found.items() if group == "npn13G2 units"}
    assert units == {"x400": pytest.approx(0.1 / bench.AREA_STEP * math.sqrt(2)),
                     "x402": pytest.approx(0.1 / bench.AREA_STEP * math.sqrt(8))}


def test_base_cells_are_not_the_variant_cells():
    with pytest.raises(bench.BenchError):
        bench.loop_devices(extracted(), AVT)


def test_unit_of_the_array_cell_is_stepped_there():
    netlist = schematic() + ".subckt gvw_ota VDD VSS INP INN OUT IBIAS MIR\n.ends\n"
    lines = bench.stepped_netlist(netlist, [("gvw_hbt_array_ret", "xq1_0", 1.0, "npn13G2 units")]).splitlines()
    array = lines.index(".subckt gvw_hbt_array_ret VA VQ8 VSS")
    step = lines.index("XQ1_0 VA VA gvw_step_1 VSS npn13G2 Nx=2 selft=0")
    assert array < step < lines.index(".ends", array)
    assert "bgvw_step_1 VA VSS i = 0.02*(abs(v(gvw_step)-1) < 0.5)*i(vgvw_step_1)" in lines


# DECKS
def test_variant_decks_come_from_their_folder_first():
    text = bench.render("model_resistors.sp", RET.decks, header="h.spice", netlist="n.spice")
    assert text.splitlines()[0].startswith("model bench:")
    assert "gvw_ref_core_ret" in text and "print tap_a" in text
    shared = bench.render("model_rhigh.sp", RET.decks, header="h.spice", temp=27)
    assert shared == bench.render("model_rhigh.sp", header="h.spice", temp=27)


def test_variant_loop_reads_the_taps():
    text = bench.render("model_loop.sp", RET.decks, vtrip=0.79, temp=-40)
    assert "xota vdd 0 vbs_ota vas vg ib_ota ota_mir gvw_ota" in text
    assert "gvw_startup_ret" in text and ".param hint_dt={-40-27}" in text and "<<" not in text
    assert "v(vg)={0.79-(0.293-1.36m*hint_dt)}" in text


def test_base_decks_keep_their_cells():
    path = bench.render("model_path.sp", vtrip=1.045, vref=0.5, ibias=1e-7, gm_over_id="", divider="gvw_divider",
                        header="h", netlist="n", dir="d", points=20, fstart=1, fstop="1g")
    assert "xdiv vdiv 0 0 0 vdiv 0 0 0 tap gvw_divider\n" in path
    whole = bench.render("model_whole.sp", header="h", netlist="n", top="t", top_cell="galvoltwatch", vtop=1.32,
                         vstart=1.07, vstop=1.01, tend="60u", t_up="5u", t_hold="27u", t_ramp="30u")
    assert "pass fail atb galvoltwatch\n" in whole
    assert "pwl(0 0 5u 1.32 27u 1.32 30u 1.07 60u 1.01)" in whole and "fall=1 from=30u" in whole


def test_missing_template_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.render("model_none.sp", (tmp_path,))


def test_variant_defaults_are_its_own_files():
    assert bench.window(ROOT / f"signoff/{RET.top}.limits.toml") == (0.755, 0.825)
    assert (ROOT / f"spice/{RET.top}.spice").is_file()


def test_variant_reference_reads_the_taps_and_sweeps_the_offset():
    text = bench.render("model_reference.sp", RET.decks, header="h", netlist="n", loop="* loop", gm_over_id="",
                        dir="d", points=20, fstart=1, fstop="1g")
    assert "let ota_offset_mv = 1000*(v(vas) - v(vbs))" in text
    assert "dc vos 0 1m 1m" in text and "let vref_ota_v = v(vref)[1]" in text
    base = bench.render("model_reference.sp", header="h", netlist="n", loop="* loop", gm_over_id="",
                        dir="d", points=20, fstart=1, fstop="1g")
    assert "let ota_offset_mv = 1000*(v(va) - v(vb))" in base and "alter vos dc=1m" in base
