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
