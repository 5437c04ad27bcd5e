import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# FIGURES
def test_last_figure_of_a_name_wins():
    figures = plot_datasheet.read_figures(CASES / "datasheet_spec/threshold/tt_temp_-40/run.log")
    assert figures == {"vth_fall_v": 1.0460, "vth_rise_v": 1.0790, "hyst_mv": 33.3}


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        plot_datasheet.read_figures(CASES / "datasheet_figures_garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_datasheet.read_figures(tmp_path / "run.log")


# RUN FOLDERS
@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", {}, 0)),
    ("tt_temp_-40", ("tt", {"temp": "-40"}, 0)),
    ("fast_sample_3", ("fast", {}, 3)),
    ("slow_width_5u", ("slow", {"width": "5u"}, 0)),
])
def test_folder_names(name, expected):
    assert plot_datasheet.parse_folder(name) == expected


@pytest.mark.parametrize("name", ["", "tt_temp", "tt_sample_x", "9tt", "tt__-40"])
def test_garbled_folder_names_fail(name):
    with pytest.raises(ValueError):
        plot_datasheet.parse_folder(name)


def test_collect_reads_every_run():
    found = plot_datasheet.collect(CASES / "datasheet_spec", "threshold", "vth_fall_v")
    assert sorted(found, key=lambda run: run[2]) == [("tt", {"temp": "-40"}, 0, 1.0460), ("tt", {}, 2, 1.0222)]


def test_collect_without_the_figure_fails():
    with pytest.raises(ValueError, match="no figure"):
        plot_datasheet.collect(CASES / "datasheet_spec", "threshold", "delay_us")


def test_collect_without_runs_fails():
    with pytest.raises(FileNotFoundError):
        plot_datasheet.collect(CASES / "datasheet_spec", "release", "delay_us")
