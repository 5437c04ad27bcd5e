import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench as bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a given log and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_LOG"\nexit "${FAKE_CODE:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def use(text, code=0):
        log = tmp_path / "fake.log"
        log.write_text(text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        monkeypatch.setenv("FAKE_CODE", str(code))
        return tmp_path
    return use


# RUNNING A DECK
def test_clean_run_returns_its_log(fake_ngspice):
    folder = fake_ngspice((CASES / "model_reference_ok.log").read_text())
    log = bench.simulate(folder, "reference", "deck\n.end\n", sparse=True)
    assert "vref_v = 5.0195985878e-01" in log
    assert (folder / "reference.log").read_text() == log


@pytest.mark.parametrize("case, code", [("model_reference_failed.log", 0), ("model_reference_ok.log", 1)])
def test_failed_run_raises(fake_ngspice, case, code):
    folder = fake_ngspice((CASES / case).read_text(), code)
    with pytest.raises(bench.BenchError):
        bench.simulate(folder, "reference", "deck\n.end\n")


def test_run_that_stops_short_raises(fake_ngspice):
    folder = fake_ngspice("Using SPARSE 1.3 as Direct Linear Solver\nvref_v = 0.5\n")
    with pytest.raises(bench.BenchError, match="end"):
        bench.simulate(folder, "reference", "deck\n.end\n")


def test_noise_deck_on_klu_raises(fake_ngspice):
    text = (CASES / "model_reference_ok.log").read_text().replace("SPARSE 1.3", "KLU")
    folder = fake_ngspice(text)
    with pytest.raises(bench.BenchError, match="sparse"):
        bench.simulate(folder, "reference", "deck\n.end\n", sparse=True)


# DECKS
def test_every_placeholder_must_be_given():
    with pytest.raises(bench.BenchError, match="temp"):
        bench.render("model_rhigh.sp", header="h.spice")


def test_rendered_deck_keeps_its_title():
    text = bench.render("model_rhigh.sp", header="h.spice", temp=27)
    assert text.splitlines()[0].startswith("model bench:")
    assert '.include "h.spice"' in text and "<<" not in text


def test_gm_over_id_lines():
    text = bench.gm_over_id("gmid_cmp_pair", "xcmp", [("x13", 3.0, 4.0), ("x25", 3.0, 4.0)], "sg13_lv_nmos")
    lines = text.splitlines()
    assert lines[0] == "let gmid_cmp_pair = 0"
    assert "abs(@n.xcmp.x13.nsg13_lv_nmos[gm]/@n.xcmp.x13.nsg13_lv_nmos[ids])" in lines[1]
    assert lines[-2:] == ["let gmid_cmp_pair = gmid_cmp_pair/2", "print gmid_cmp_pair"]


def test_top_level_gets_root_and_standard_cells(tmp_path):
    source = tmp_path / "top.in"
    source.write_text('.model seq d_cosim simulation="$ROOT/build/seq/gvw_seq.so"\nxbuf a b VDD VSS sg13g2_buf_1\n')
    text = bench.top_level(source, tmp_path).read_text()
    assert "$ROOT" not in text and f"{bench.ROOT}/build/seq/gvw_seq.so" in text
    assert text.startswith('.include "') and "sg13g2_stdcell.spice" in text.splitlines()[0]


def test_top_level_without_standard_cells_is_copied(tmp_path):
    source = tmp_path / "top.in"
    source.write_text(".subckt galvoltwatch VDD VSS RST_N TRIM0 TRIM1 TRIM2\n.ends galvoltwatch\n")
    assert bench.top_level(source, tmp_path).read_text() == source.read_text()


# CORNER AND LIMITS
def test_window_is_the_specification_row():
    assert bench.window(ROOT / "signoff/galvoltwatch.limits.toml") == (1.00, 1.09)


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(bench.BenchError):
        bench.window(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('[[spec]\nname = "vth_fall"\n')
    with pytest.raises(ValueError):
        bench.window(limits)


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_HEADER" in captured.err


# MISMATCH SENSITIVITIES
AVT = {"nmos": 3.9, "pmos": 2.2}


def loop_cells():
    return (CASES / "model_loop_cells.spice").read_text()


def test_kit_coefficients_are_read_in_mv_um(tmp_path):
    lib = tmp_path / "mismatch.lib"
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    assert bench.kit_avt(lib) == pytest.approx({"nmos": 3.9, "pmos": 2.2})


@pytest.mark.parametrize("text", ["", ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = 3.9\n.param sg13g2_lv_pmos_delvto_mm = 2.2\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = x\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n"])
def test_missing_or_garbled_kit_coefficients_fail(tmp_path, text):
    lib = tmp_path / "mismatch.lib"
    lib.write_text(text)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.kit_avt(lib)


def test_loop_devices_leave_out_dummies_and_the_start_up_logic():
    found = {(cell, name): (scale, group) for cell, name, scale, group in bench.loop_devices(loop_cells(), AVT)}
    assert ("gvw_ota", "x1") not in found
    assert ("gvw_startup", "xmi3n") not in found
    assert found[("gvw_startup", "xmsub")][1] == "start-up"
    assert found[("gvw_ota", "x15")] == (pytest.approx(3.9 / math.sqrt(35)), "OTA pair")
    assert found[("gvw_ota", "x5")][1] == "OTA sense and tail"
    assert found[("gvw_ota", "x2")] == (pytest.approx(2.2 / math.sqrt(40)), "OTA load")
    assert found[("gvw_ref_core", "x3")][1] == "M1 to M3"
    assert found[("gvw_ref_core", "x28")][1] == "bias copies"


def test_each_bank_is_stepped_once_and_scaled_by_its_units():
    banks = {name: scale for _, name, scale, group in bench.loop_devices(loop_cells(), AVT) if group == "npn13G2 units"}
    step = bench.AREA_STEP
    assert banks == {"x414": pytest.approx(0.1 / step * math.sqrt(2)), "x86": pytest.approx(0.1 / step * 2)}


def test_array_without_a_va_bank_fails():
    text = loop_cells().replace("X414 VA VA", "X414 vq1 vq1").replace("X415 VA VA", "X415 vq1 vq1")
    with pytest.raises(bench.BenchError):
        bench.loop_devices(text, AVT)


def test_stepped_netlist_puts_a_live_source_on_each_device():
    devices = [("gvw_ota", "x15", 1.0, "OTA pair"), ("gvw_ref_core", "x414", 1.0, "npn13G2 units")]
    lines = bench.stepped_netlist(loop_cells(), devices).splitlines()
    assert "X15 mn1_1 gvw_step_1 lgate VSS sg13_lv_nmos" in " ".join(lines)
    assert "bgvw_step_1 gvw_step_1 INP v = 0.001*(abs(v(gvw_step)-1) < 0.5)" in lines
    assert "X414 VA VA gvw_step_2 VSS npn13g2 nx=1" in lines
    assert "vgvw_step_2 gvw_step_2 VSS 0" in lines
    assert "bgvw_step_2 VA VSS i = 0.02*(abs(v(gvw_step)-2) < 0.5)*i(vgvw_step_2)" in lines


def test_stepped_device_missing_from_the_netlist_fails():
    with pytest.raises(bench.BenchError):
        bench.stepped_netlist(loop_cells(), [("gvw_ota", "x99", 1.0, "OTA pair")])


def test_threshold_sigmas_known_answer_in_both_orders():
    devices = [("c", "a", 2.0, "OTA pair"), ("c", "b", 1.0, "OTA pair"), ("c", "d", 1.0, "M1 to M3")]
    sigmas = bench.threshold_sigmas([0.5, 0.5015, 0.498, 0.5001], devices, 0.5)
    assert sigmas["OTA pair"] == pytest.approx(math.hypot(6.0, 4.0))
    assert sigmas["M1 to M3"] == pytest.approx(0.2)
    swapped = bench.threshold_sigmas([0.5, 0.498, 0.5015, 0.5001], devices, 0.5)
    assert swapped["OTA pair"] == pytest.approx(math.hypot(8.0, 3.0))


def test_sweep_of_the_wrong_length_fails():
    devices = [("c", "a", 1.0, "OTA pair"), ("c", "b", 1.0, "OTA pair")]
    with pytest.raises(ValueError):
        bench.threshold_sigmas([0.5, 0.501], devices, 0.5)


def test_trip_supply_is_the_middle_of_the_window():
    assert bench.trip_supply(1.00, 1.09) == pytest.approx(1.045)
    assert bench.trip_supply(0.755, 0.825) == pytest.approx(0.79)
