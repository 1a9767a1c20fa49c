"""Timing model measurements and fit against known answers"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import model_bench
import model_fit
import model_paths
import model_waveforms as waveforms
from model_waveforms import VDD, MacroTiming, PathTiming
from pattern_figures import MeasurementError

CASES = ROOT / "tests" / "cases"
PROBES = model_paths.path_probes(7)


# Path parts

def test_path_parts_of_a_known_read(tmp_path):
    timing = PathTiming()
    parts = model_fit.read_path(waveforms.write_path(tmp_path / "path.txt", timing, PROBES), PROBES, VDD)
    print("parts:", parts)
    assert parts["decode"] == pytest.approx(0.45e-9, abs=1e-12)
    assert parts["wordline"] == pytest.approx(0.05e-9, abs=1e-12)
    assert parts["replica"] == pytest.approx(0.1e-9, abs=1e-12)
    assert parts["sense"] == pytest.approx(0.1e-9, abs=1e-12)
    assert parts["output"] == pytest.approx(0.38e-9, abs=1e-12)
    assert parts["restore"] == pytest.approx(1.1e-9, abs=1e-12)
    assert parts["access"] == pytest.approx(1.08e-9, abs=1e-12)


def test_path_parts_follow_a_later_sae(tmp_path):
    timing = PathTiming(sae_rise=5.0e-9, dout_start=5.2e-9)
    parts = model_fit.read_path(waveforms.write_path(tmp_path / "path.txt", timing, PROBES), PROBES, VDD)
    assert parts["sense"] == pytest.approx(0.3e-9, abs=1e-12)
    assert parts["output"] == pytest.approx(0.38e-9, abs=1e-12)


def test_path_with_wrong_output_fails(tmp_path):
    timing = PathTiming(dout_final=0.0)
    with pytest.raises(MeasurementError, match="dout ends at 0"):
        model_fit.read_path(waveforms.write_path(tmp_path / "path.txt", timing, PROBES), PROBES, VDD)


def test_path_without_sae_fails(tmp_path):
    timing = PathTiming(sae_rise=9e-9)
    with pytest.raises(MeasurementError, match="sae never rises"):
        model_fit.read_path(waveforms.write_path(tmp_path / "path.txt", timing, PROBES), PROBES, VDD)


def test_path_missing_a_column_fails(tmp_path):
    path = waveforms.write_path(tmp_path / "path.txt", PathTiming(), PROBES, leave_out=("trip",))
    with pytest.raises(MeasurementError, match="no column v\\(xtimer.trip\\)"):
        model_fit.read_path(path, PROBES, VDD)


def test_garbled_path_table_fails():
    with pytest.raises(MeasurementError, match="not numbers"):
        model_fit.read_path(CASES / "model_path_garbled.txt", PROBES, VDD)


def test_missing_path_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_fit.read_path(tmp_path / "path.txt", PROBES, VDD)


# Fit

KNOWN = {
    "DECODE_NS": 0.3, "DECODE_NS_PER_BIT": 0.05,
    "WORDLINE_NS": 0.01, "WORDLINE_NS_PER_COLUMN": 0.002,
    "REPLICA_NS": 0.05, "REPLICA_NS_PER_ROW": 0.003,
    "RESTORE_NS": 0.9, "RESTORE_NS_PER_ROW": 0.01,
}


def made_up_parts(size, sense, output):
    """Parts in seconds of a size x size path that follow KNOWN exactly."""
    bits = {4: 2, 8: 3, 16: 4}[size]
    return {
        "decode": (0.3 + 0.05 * bits) * 1e-9,
        "wordline": (0.01 + 0.002 * size) * 1e-9,
        "replica": (0.05 + 0.003 * size) * 1e-9,
        "sense": sense * 1e-9,
        "output": output * 1e-9,
        "restore": (0.9 + 0.01 * size) * 1e-9,
    }


@pytest.mark.parametrize("order", [(4, 16), (16, 4)])
def test_fit_recovers_known_constants(order):
    made = {4: made_up_parts(4, 0.10, 0.40), 16: made_up_parts(16, 0.14, 0.36)}
    parameters, spreads = model_fit.fit({size: made[size] for size in order})
    print("fitted:", parameters, spreads)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, abs=1e-9), name
    assert parameters["SENSE_NS"] == pytest.approx(0.12, abs=1e-9)
    assert parameters["OUTPUT_NS"] == pytest.approx(0.38, abs=1e-9)
    assert spreads["sense"] == pytest.approx(0.04, abs=1e-9)
    assert spreads["output"] == pytest.approx(0.04, abs=1e-9)


def test_fit_tells_the_sizes_apart():
    """Parts of 4x4 filed as 8x8 and back give a slope of the other sign."""
    swapped = model_fit.fit({4: made_up_parts(8, 0.1, 0.4), 8: made_up_parts(4, 0.1, 0.4)})[0]
    assert swapped["DECODE_NS_PER_BIT"] == pytest.approx(-0.05, abs=1e-9)
    assert swapped["REPLICA_NS_PER_ROW"] == pytest.approx(-0.003, abs=1e-9)


def test_equations_at_sizes():
    parameters = dict(KNOWN, SENSE_NS=0.12, OUTPUT_NS=0.38)
    access, cycle = model_fit.equations_at(parameters, 16)
    trip = (0.3 + 0.05 * 4) + (0.01 + 0.002 * 16) + (0.05 + 0.003 * 16)
    assert access == pytest.approx(trip + 0.12 + 0.38, abs=1e-9)
    assert cycle == pytest.approx(trip + 0.9 + 0.01 * 16, abs=1e-9)
    access_64, _ = model_fit.equations_at(parameters, 64)
    assert access_64 == pytest.approx(0.3 + 0.05 * 6 + 0.01 + 0.002 * 64 + 0.05 + 0.003 * 64 + 0.5, abs=1e-9)


def test_equations_take_access_when_the_restore_is_shorter():
    parameters = dict(KNOWN, SENSE_NS=0.12, OUTPUT_NS=2.0, RESTORE_NS=0.1, RESTORE_NS_PER_ROW=0.0)
    access, cycle = model_fit.equations_at(parameters, 16)
    assert cycle == access


def test_fit_of_one_size_fails():
    with pytest.raises(MeasurementError, match="two sizes"):
        model_fit.fit({8: made_up_parts(8, 0.1, 0.4)})


def test_fit_with_a_missing_part_fails():
    parts = made_up_parts(8, 0.1, 0.4)
    del parts["sense"]
    with pytest.raises(MeasurementError, match="no sense part"):
        model_fit.fit({4: made_up_parts(4, 0.1, 0.4), 8: parts})


# Macro access

MACRO_PROBES = model_paths.macro_probes()


def macro_access(tmp_path, timing, data=0xFFFF):
    path = waveforms.write_macro(tmp_path / "macro.txt", timing, MACRO_PROBES)
    return model_fit.read_macro(path, MACRO_PROBES, VDD, 0, data, 16)


def test_macro_access_of_a_known_read(tmp_path):
    assert macro_access(tmp_path, MacroTiming()) == pytest.approx(5.18e-9 - 4.1e-9, abs=1e-12)


@pytest.mark.parametrize("slow", [3, 12])
def test_macro_access_takes_the_last_output(tmp_path, slow):
    starts = {bit: 5.0e-9 for bit in range(16)}
    starts[slow] = 5.5e-9
    starts[15 - slow] = 5.3e-9
    assert macro_access(tmp_path, MacroTiming(starts=starts)) == pytest.approx(5.68e-9 - 4.1e-9, abs=1e-12)


def test_macro_output_at_the_wrong_level_fails(tmp_path):
    finals = {bit: VDD for bit in range(16)}
    finals[7] = 0.0
    with pytest.raises(MeasurementError, match="dout7 ends at the wrong level"):
        macro_access(tmp_path, MacroTiming(finals=finals))


def test_macro_read_that_changes_nothing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="changes no output"):
        macro_access(tmp_path, MacroTiming(), data=0)


def test_model_error_pct():
    assert model_fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_fit.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        model_fit.error_pct(1.0, 0.0)


# Model printout

READ_15 = "read word 15: access_ns = 1.500000, cycle_ns = 2.000000"
READ_0 = "read word 0: access_ns = 1.700000, cycle_ns = 1.900000"


@pytest.mark.parametrize("lines", [[READ_15, READ_0], [READ_0, READ_15]])
def test_model_reads_take_the_worst(lines):
    assert model_fit.model_reads("\n".join(["model_access_tb: start", *lines])) == (1.7, 2.0)


def test_model_reads_missing_one_fail():
    with pytest.raises(MeasurementError, match="1 reads"):
        model_fit.model_reads(READ_15)


def test_model_read_of_wrong_data_fails():
    with pytest.raises(MeasurementError, match="wrong data"):
        model_fit.model_reads(READ_15 + "\nread word 0: wrong data ffff, expected 0000")


# Simulators

def test_model_bench_gives_the_equations(tmp_path):
    parameters = dict(KNOWN, SENSE_NS=0.12, OUTPUT_NS=0.38)
    access, cycle = model_fit.model_reads(model_bench.run_model(parameters, tmp_path))
    expected = model_fit.equations_at(parameters, 16)
    print("model:", access, cycle, "equations:", expected)
    assert access == pytest.approx(expected[0], abs=0.002)
    assert cycle == pytest.approx(expected[1], abs=0.002)


def test_failed_ngspice_run_fails(tmp_path):
    lines = ["Broken deck", "xmissing a b no_such_subcircuit", ".tran 1n 10n", ".end"]
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        model_bench.simulate("broken", lines, tmp_path, "path.txt")


def test_ngspice_run_without_its_table_fails(tmp_path):
    lines = ["Quiet deck", "vsupply vdd 0 1.8", "rload vdd 0 1k", ".tran 1n 10n", ".control", "run", ".endc", ".end"]
    with pytest.raises(model_bench.BenchError, match="wrote no path.txt"):
        model_bench.simulate("quiet", lines, tmp_path, "path.txt")
