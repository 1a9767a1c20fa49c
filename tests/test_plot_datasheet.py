"""Tests of the datasheet plots' readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet as plots

CASES = Path(__file__).resolve().parent / "cases"


def samples(folder, log_name, values):
    """Sample folders as signoff writes them, one figure line each."""
    for seed, value in values.items():
        sample = folder / f"ff_1v98_125c_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / log_name).write_text(f"rsnm_margin: reading\noffset_mv = {value}\n")


def test_row_values_in_corner_order():
    print("reading read_access at the five corners")
    assert plots.row_values(CASES / "datasheet_values.csv", "read_access") == [1.5, 2.5, 1.0, 2.0, 2.25]


def test_row_missing_a_corner_fails():
    print("reading bitline_split, which lacks two corners")
    with pytest.raises(plots.PlotError, match="sf_1v62_125c, fs_1v62_125c"):
        plots.row_values(CASES / "datasheet_values.csv", "bitline_split")


def test_missing_or_garbled_values_fail(tmp_path):
    print("reading a missing and a garbled values file")
    with pytest.raises(plots.PlotError):
        plots.row_values(tmp_path / "values.csv", "read_access")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "datasheet_values.csv").read_text().replace("2.5,ns", "fast,ns"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.row_values(garbled, "read_access")


def test_sample_figures_by_seed(tmp_path):
    print("reading three offset samples")
    samples(tmp_path, "run.log", {10001: -12.5, 10002: 3.25, 10003: 30.0})
    (tmp_path / "notes").mkdir()
    assert plots.sample_figures(tmp_path, "run.log", "offset_mv") == {10001: -12.5, 10002: 3.25, 10003: 30.0}


def test_sample_without_its_figure_fails(tmp_path):
    print("reading a sample whose log lacks the figure")
    samples(tmp_path, "run.log", {10001: 1.0})
    (tmp_path / "ff_1v98_125c_sample_10002").mkdir()
    (tmp_path / "ff_1v98_125c_sample_10002" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(plots.PlotError, match="10002"):
        plots.sample_figures(tmp_path, "run.log", "offset_mv")


def test_empty_or_missing_run_fails(tmp_path):
    print("reading an empty and a missing run folder")
    with pytest.raises(plots.PlotError):
        plots.sample_figures(tmp_path, "run.log", "offset_mv")
    with pytest.raises(plots.PlotError):
        plots.sample_figures(tmp_path / "none", "run.log", "offset_mv")
