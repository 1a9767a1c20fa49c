"""Timing model measurements and fit against known answers"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import model_bench
import model_fit
import model_large
import model_paths
import model_waveforms as waveforms
from model_waveforms import VDD, DecoderTiming, MacroTiming, PathTiming
from pattern_figures import MeasurementError

CASES = ROOT / "tests" / "cases"
PROBES = model_paths.path_probes(8, 8)
DECODER_PROBES = model_paths.decoder_probes(16)


def parts_of(tmp_path, timing, leave_out=()):
    path = waveforms.write_path(tmp_path / "path.txt", timing, PROBES, leave_out)
    return model_fit.read_path(path, PROBES, VDD)


# Path parts

def test_path_parts_of_a_known_read(tmp_path):
    parts = parts_of(tmp_path, PathTiming())
    print("parts:", parts)
    assert parts["decode"] == pytest.approx(0.45e-9, abs=1e-12)
    assert parts["wordline"] == pytest.approx(0.05e-9, abs=1e-12)
    assert parts["replica"] == pytest.approx(0.1e-9, abs=1e-12)
    assert parts["sense"] == pytest.approx(0.1e-9, abs=1e-12)
    assert parts["output"] == pytest.approx(0.38e-9, abs=1e-12)
    assert parts["restore"] == pytest.approx(1.1e-9, abs=1e-12)
    assert parts["access"] == pytest.approx(1.08e-9, abs=1e-12)
    assert parts["cycle"] == pytest.approx(1.7e-9, abs=1e-12)


def test_path_parts_follow_a_later_sae(tmp_path):
    parts = parts_of(tmp_path, PathTiming(sae_rise=5.0e-9, dout_start=5.2e-9))
    assert parts["sense"] == pytest.approx(0.3e-9, abs=1e-12)
    assert parts["output"] == pytest.approx(0.38e-9, abs=1e-12)


@pytest.mark.parametrize("slow, slower", [(2, 5), (5, 2)])
def test_path_output_takes_the_last_column(tmp_path, slow, slower):
    parts = parts_of(tmp_path, PathTiming(starts={slow: 5.1e-9, slower: 5.3e-9}))
    print("parts:", parts)
    assert parts["output"] == pytest.approx(5.3e-9 + 0.18e-9 - 4.8e-9, abs=1e-12)
    assert parts["slowest_output"] == f"dout{slower}"


def test_path_cycle_is_the_access_when_done_falls_first(tmp_path):
    parts = parts_of(tmp_path, PathTiming(done_fall=4.9e-9))
    assert parts["restore"] == pytest.approx(0.2e-9, abs=1e-12)
    assert parts["cycle"] == pytest.approx(parts["access"], abs=1e-15)


def test_path_with_a_wrong_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="dout3 ends at 0"):
        parts_of(tmp_path, PathTiming(finals={3: 0.0}))


def test_path_without_sae_fails(tmp_path):
    with pytest.raises(MeasurementError, match="sae never rises"):
        parts_of(tmp_path, PathTiming(sae_rise=9e-9))


def test_path_whose_select_b_rises_fails(tmp_path):
    """select_b of the selected driver falls; an input that only rises is not it."""
    timing = PathTiming()
    path = waveforms.write_path(tmp_path / "path.txt", timing, PROBES)
    signals = waveforms.path_signals(timing)
    signals["select_b"] = waveforms.Signal(0.0)
    signals["select_b"].move(timing.select_b_fall, VDD)
    waveforms.write_table(path, signals, {name: PROBES[name] for name in signals}, timing.stop)
    with pytest.raises(MeasurementError, match="select_b never falls"):
        model_fit.read_path(path, PROBES, VDD)


@pytest.mark.parametrize("signal", ["trip", "rwl", "dout5"])
def test_path_missing_a_column_fails(tmp_path, signal):
    with pytest.raises(MeasurementError, match=re.escape(f"no column {PROBES[signal]}")):
        parts_of(tmp_path, PathTiming(), leave_out=(signal,))


def test_path_probes_without_every_output_fail():
    probes = {name: vector for name, vector in PROBES.items() if name != "dout3"}
    with pytest.raises(MeasurementError, match="not dout0 to dout"):
        model_fit.output_names(probes)


def test_garbled_path_table_fails():
    with pytest.raises(MeasurementError, match="not numbers"):
        model_fit.read_path(CASES / "model_path_garbled.txt", PROBES, VDD)


def test_missing_path_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_fit.read_path(tmp_path / "path.txt", PROBES, VDD)


# Decoder deck

def test_decoder_arrival_of_a_known_read(tmp_path):
    path = waveforms.write_decoder(tmp_path / "decoder.txt", DecoderTiming(), DECODER_PROBES)
    assert model_fit.read_decoder(path, DECODER_PROBES, VDD) == pytest.approx(0.52e-9, abs=1e-12)


def test_decoder_selected_before_the_edge_fails(tmp_path):
    path = waveforms.write_decoder(tmp_path / "decoder.txt", DecoderTiming(select_b_fall=3e-9), DECODER_PROBES)
    with pytest.raises(MeasurementError, match="already low"):
        model_fit.read_decoder(path, DECODER_PROBES, VDD)


def test_decoder_never_selected_fails(tmp_path):
    path = waveforms.write_decoder(tmp_path / "decoder.txt", DecoderTiming(select_b_fall=7e-9), DECODER_PROBES)
    with pytest.raises(MeasurementError, match="select_b never falls"):
        model_fit.read_decoder(path, DECODER_PROBES, VDD)


def test_decoder_table_missing_or_without_select_b_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_fit.read_decoder(tmp_path / "decoder.txt", DECODER_PROBES, VDD)
    waveforms.write_table(tmp_path / "decoder.txt", {"clk": waveforms.Signal()}, {"clk": DECODER_PROBES["clk"]})
    with pytest.raises(MeasurementError, match=re.escape(f"no column {DECODER_PROBES['select_b']}")):
        model_fit.read_decoder(tmp_path / "decoder.txt", DECODER_PROBES, VDD)


# Loads

def test_loads_follow_rows_and_columns_apart():
    """At 64 rows by 16 columns each load shows which of the two it counts."""
    counts = {part: load(64, 16) for part, (load, _) in model_fit.LOADS.items()}
    print("loads at 64x16:", counts)
    assert counts == {"decode": 65, "wordline": 17, "replica": 64, "sense": 16, "output": 16, "restore": 64}


def test_parameter_names_are_the_model_parameters():
    text = (ROOT / "model" / "edeon_core_model.sv").read_text()
    declared = re.findall(r"parameter real (\w+)", text)
    assert declared == [*model_fit.parameter_order()[:2], model_fit.ADDRESS, *model_fit.parameter_order()[2:]]
    for source in ("edeon_sram16x16.sv", "edeon_model_access_tb.sv"):
        assert re.findall(r"parameter real (\w+)", (ROOT / "model" / source).read_text()) == declared, source


# Fit

KNOWN = {
    "DECODE_NS": 0.3, "DECODE_NS_PER_GATE": 0.004,
    "WORDLINE_NS": 0.01, "WORDLINE_NS_PER_PITCH": 0.002,
    "REPLICA_NS": 0.05, "REPLICA_NS_PER_CELL": 0.003,
    "SENSE_NS": 0.08, "SENSE_NS_PER_COLUMN": 0.005,
    "OUTPUT_NS": 0.35, "OUTPUT_NS_PER_COLUMN": 0.008,
    "RESTORE_NS": 0.9, "RESTORE_NS_PER_ROW": 0.01,
}


def made_up_parts(rows, columns):
    """Parts in seconds of a path that follow KNOWN exactly, written out by hand."""
    return {
        "decode": (0.3 + 0.004 * (rows + 1)) * 1e-9,
        "wordline": (0.01 + 0.002 * (columns + 1)) * 1e-9,
        "replica": (0.05 + 0.003 * rows) * 1e-9,
        "sense": (0.08 + 0.005 * columns) * 1e-9,
        "output": (0.35 + 0.008 * columns) * 1e-9,
        "restore": (0.9 + 0.01 * rows) * 1e-9,
    }


@pytest.mark.parametrize("order", [((4, 4), (8, 8)), ((8, 8), (4, 4))])
def test_fit_recovers_known_constants(order):
    parameters = model_fit.fit({size: made_up_parts(*size) for size in order})
    print("fitted:", parameters)
    assert set(parameters) == set(KNOWN)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, abs=1e-9), name


def test_fit_tells_the_sizes_apart():
    """Parts of 4x4 filed as 8x8 and back give slopes of the other sign."""
    swapped = model_fit.fit({(4, 4): made_up_parts(8, 8), (8, 8): made_up_parts(4, 4)})
    assert swapped["DECODE_NS_PER_GATE"] == pytest.approx(-0.004, abs=1e-9)
    assert swapped["OUTPUT_NS_PER_COLUMN"] == pytest.approx(-0.008, abs=1e-9)


def test_fit_of_one_size_fails():
    with pytest.raises(MeasurementError, match="two sizes"):
        model_fit.fit({(8, 8): made_up_parts(8, 8)})


def test_fit_of_a_shape_that_is_not_square_fails():
    with pytest.raises(MeasurementError, match="square"):
        model_fit.fit({(4, 4): made_up_parts(4, 4), (8, 16): made_up_parts(8, 16)})


def test_fit_with_a_missing_part_fails():
    parts = made_up_parts(8, 8)
    del parts["sense"]
    with pytest.raises(MeasurementError, match="no sense part"):
        model_fit.fit({(4, 4): made_up_parts(4, 4), (8, 8): parts})


# Equations

def test_equations_at_16x16():
    equations = model_fit.equations_at(KNOWN, 16, 16, 0.2)
    trip = (0.3 + 0.004 * 17) + (0.01 + 0.002 * 17) + (0.05 + 0.003 * 16)
    assert equations["access"] == pytest.approx(trip + 0.08 + 0.005 * 16 + 0.35 + 0.008 * 16, abs=1e-9)
    assert equations["cycle"] == pytest.approx(trip + 0.9 + 0.01 * 16, abs=1e-9)
    assert equations["address_margin"] == pytest.approx(0.3 + 0.004 * 17 - 0.2, abs=1e-9)


def test_equations_of_a_shape_that_is_not_square():
    equations = model_fit.equations_at(KNOWN, 64, 16, 0.0)
    assert equations["decode"] == pytest.approx(0.3 + 0.004 * 65, abs=1e-9)
    assert equations["wordline"] == pytest.approx(0.01 + 0.002 * 17, abs=1e-9)
    assert equations["replica"] == pytest.approx(0.05 + 0.003 * 64, abs=1e-9)
    assert equations["sense"] == pytest.approx(0.08 + 0.005 * 16, abs=1e-9)
    assert equations["output"] == pytest.approx(0.35 + 0.008 * 16, abs=1e-9)
    assert equations["restore"] == pytest.approx(0.9 + 0.01 * 64, abs=1e-9)


@pytest.mark.parametrize("address, decode", [(0.1, 0.3 + 0.004 * 65), (0.9, 0.9)])
def test_equations_take_the_later_of_wl_en_and_the_address(address, decode):
    equations = model_fit.equations_at(KNOWN, 64, 64, address)
    assert equations["decode"] == pytest.approx(decode, abs=1e-9)
    assert equations["address_margin"] == pytest.approx(0.3 + 0.004 * 65 - address, abs=1e-9)


def test_equations_take_access_when_the_restore_is_shorter():
    parameters = dict(KNOWN, OUTPUT_NS=2.0, RESTORE_NS=0.1, RESTORE_NS_PER_ROW=0.0)
    equations = model_fit.equations_at(parameters, 16, 16, 0.0)
    assert equations["cycle"] == equations["access"]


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

@pytest.mark.parametrize("rows, columns, address", [(16, 16, 0.2), (64, 16, 0.2), (16, 64, 0.2), (32, 32, 1.5)])
def test_model_bench_gives_the_equations(tmp_path, rows, columns, address):
    access, cycle = model_bench.check_model(KNOWN, address, tmp_path, rows, columns)
    expected = model_fit.equations_at(KNOWN, rows, columns, address)
    print(f"{rows}x{columns}: model {access} {cycle}, equations {expected['access']} {expected['cycle']}")
    assert access == pytest.approx(expected["access"], abs=0.002)
    assert cycle == pytest.approx(expected["cycle"], abs=0.002)


def test_model_defaults_are_the_budget(tmp_path):
    """The logic bench runs the defaults: 3.5 ns to dout and 4.2 ns to the release of done."""
    text = model_bench.run_model({}, tmp_path)
    assert model_fit.model_reads(text) == pytest.approx((3.5, 4.2), abs=0.002)


def test_model_bench_catches_a_model_off_its_equations(tmp_path, monkeypatch):
    monkeypatch.setattr(model_fit, "equations_at",
                        lambda *args: {"access": 9.0, "cycle": 9.0, "address_margin": 0.0})
    with pytest.raises(model_bench.BenchError, match="equations give 9.0000"):
        model_bench.check_model(KNOWN, 0.2, tmp_path, 16, 16)


def test_failed_ngspice_run_fails(tmp_path):
    lines = ["Broken deck", "xmissing a b no_such_subcircuit", ".tran 1n 10n",
             ".control", "run", "wrdata path.txt v(a)", ".endc", ".end"]
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        model_bench.simulate("broken", lines, tmp_path)


def test_ngspice_run_without_its_table_fails(tmp_path):
    lines = ["Quiet deck", "vsupply vdd 0 1.8", "rload vdd 0 1k", ".tran 1n 10n", ".control", "run",
             "* wrdata path.txt v(vdd)", "echo no table", ".endc", ".end"]
    with pytest.raises(model_bench.BenchError, match="wrdata lines, not one"):
        model_bench.simulate("quiet", lines, tmp_path)


def test_ngspice_run_gives_its_table_and_processor_time(tmp_path):
    lines = ["Small deck", "vsupply vdd 0 1.8", "rload vdd 0 1k", ".tran 1n 10n", ".control", "run",
             "wrdata small.txt v(vdd)", ".endc", ".end"]
    run = model_bench.simulate("small", lines, tmp_path)
    print("run:", run)
    assert run.table == tmp_path / "small" / "small.txt" and run.table.is_file()
    assert 0 <= run.cpu_s < 30


# Table of make model-large

def large_row(size, path_access, wrong=()):
    rows = int(size.split("x")[0])
    model = {"access": 2.0, "cycle": 3.0, "address_margin": 0.1}
    path = None if path_access is None else {"access": path_access * 1e-9, "cycle": 3.2e-9}
    return model_large.size_row(rows, rows, model, path, 95.0, list(wrong))


def test_large_row_error_and_word():
    row = large_row("32x32", 2.5)
    assert row["error_pct"] == pytest.approx(20.0)
    assert row["path_cycle_ns"] == pytest.approx(3.2)
    assert row["right_word"] is True


@pytest.mark.parametrize("levels, wrong", [([True, False, True, True], [1]), ([True, True, True, False], [3])])
def test_large_wrong_columns_in_either_place(levels, wrong):
    assert model_large.wrong_columns(levels, 0b1111) == wrong


def test_large_table_text_and_record(tmp_path):
    rows = [large_row("32x32", 2.5), large_row("64x64", None, wrong=[5, 9])]
    text = model_large.format_table("tt_1v80_27c", rows, {"path_4x4": 10.4, "path_64x64": 180.0})
    print(text)
    lines = text.splitlines()
    assert lines[0] == "Model against the paths at tt_1v80_27c"
    assert re.search(r"^\s*32x32\s+2\.000\s+2\.500\s+20\.0\s+3\.000\s+3\.200\s+\+0\.100\s+95\s+yes$", text, re.M)
    assert re.search(r"^\s*64x64\s+2\.000\s+-\s+-\s+3\.000\s+-\s+\+0\.100\s+95\s+no$", text, re.M)
    assert "64x64: wrong dout in columns 5, 9" in text
    assert "path_4x4 10, path_64x64 180" in text


def test_large_word_from_missing_or_garbled_table_fails(tmp_path):
    probes = model_paths.path_probes(8, 8)
    with pytest.raises(MeasurementError, match="missing"):
        model_large.word_read(tmp_path / "path.txt", probes, VDD)
    with pytest.raises(MeasurementError, match="not numbers"):
        model_large.word_read(CASES / "model_path_garbled.txt", probes, VDD)
