"""Pattern bench figures against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pattern_figures as figures
import pattern_waveforms as waveforms
from pattern_waveforms import VDD, Timing


def run(tmp_path, timing, stop=None):
    path = waveforms.write(tmp_path / "pattern.txt", timing, stop)
    found, failures = figures.figures(path, "short", VDD)
    assert not failures, failures
    return found


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert figures.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25])
    assert figures.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_settle_time_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 10.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert figures.settle_time(time, values, 0.0, 10.0, 0.18) == pytest.approx(1.9)


def test_known_run(tmp_path):
    found = run(tmp_path, Timing())
    print("known run:", found)
    assert found["errors"] == 0
    assert found["access_ns"] == pytest.approx(1.69, abs=0.002)
    assert found["split_mv"] == pytest.approx(150, abs=1)
    assert found["swing_mv"] == pytest.approx(400, abs=1)
    assert found["kick_mv"] == pytest.approx(50, abs=1)
    assert found["sense_split_mv"] == pytest.approx(120, abs=1)
    assert found["flip_ratio"] == pytest.approx(0.4, abs=0.005)
    assert found["overlap_ps"] == pytest.approx(30, abs=2)
    assert found["read_energy_pj"] == pytest.approx((2e-4 + 1e-5) * 10e-9 * VDD * 1e12, rel=0.002)


def test_clean_run_has_no_overlap(tmp_path):
    assert run(tmp_path, Timing(precharge_early={}))["overlap_ps"] == 0


@pytest.mark.parametrize("slow", [2, 3])
def test_access_takes_the_slowest_read(tmp_path, slow):
    delays = {2: 1.0e-9, 3: 1.0e-9, 5: 1.0e-9}
    delays[slow] = 2.0e-9
    found = run(tmp_path, Timing(output_delay=delays))
    assert found["access_ns"] == pytest.approx(2.19, abs=0.002)


@pytest.mark.parametrize("early", [2, 5])
def test_split_takes_the_smallest(tmp_path, early):
    delays = {2: 0.3e-9, 3: 0.3e-9, 5: 0.3e-9}
    delays[early] = 0.1e-9
    assert run(tmp_path, Timing(sense_delay=delays))["split_mv"] == pytest.approx(50, abs=1)


def test_split_is_taken_at_the_isolation_cut_not_at_sae(tmp_path):
    assert run(tmp_path, Timing(isolate_lead=150e-12))["split_mv"] == pytest.approx(50, abs=1)


def test_sense_split_is_taken_at_sae_not_after(tmp_path):
    assert run(tmp_path, Timing(input_step={2: (20e-12, 0.03)}))["sense_split_mv"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("steps", [{2: 0.05, 5: 0.15}, {2: 0.15, 5: 0.05}])
def test_sense_split_takes_the_smallest(tmp_path, steps):
    timing = Timing(sense_delay={2: 0.3e-9, 3: 0.3e-9, 5: 0.3e-9},
                    input_step={index: (-20e-12, volts) for index, volts in steps.items()})
    assert run(tmp_path, timing)["sense_split_mv"] == pytest.approx(100, abs=1)


def test_swapped_amplifier_inputs_read_negative(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    one, zero = (f"v({figures.plan.SENSE_NODE.format(node=node)})" for node in ("input_one", "input_zero"))
    text = path.read_text()
    header, rest = text.split("\n", 1)
    header = header.replace(one, "swap").replace(zero, one).replace("swap", zero)
    path.write_text(header + "\n" + rest)
    found, failures = figures.figures(path, "short", VDD)
    assert not failures, failures
    print("swapped inputs:", found["sense_split_mv"])
    assert found["sense_split_mv"] == pytest.approx(-250, abs=1)


def test_missing_amplifier_input_fails(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    node = f"v({figures.plan.SENSE_NODE.format(node='input_zero')})"
    path.write_text(path.read_text().replace(node, "v(xdut.xcore.xio15.input_zero)", 1))
    with pytest.raises(figures.MeasurementError, match="no column"):
        figures.figures(path, "short", VDD)


def test_sae_that_never_fires_fails_the_sense_split(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.xcore.sae)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.000000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    found, failures = figures.figures(path, "short", VDD)
    assert "sense_split_mv" not in found
    assert "sae never rises" in failures["sense_split_mv"]


@pytest.mark.parametrize("large", [2, 5])
def test_kick_takes_the_largest(tmp_path, large):
    kick = {2: 0.01, 3: 0.01, 5: 0.01}
    kick[large] = 0.08
    assert run(tmp_path, Timing(kick=kick))["kick_mv"] == pytest.approx(80, abs=1)


def test_no_kick_reads_zero(tmp_path):
    assert run(tmp_path, Timing(kick={}))["kick_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("long", [3, 5])
def test_swing_takes_the_largest(tmp_path, long):
    pulse = {index: 0.4e-9 for index in range(6)}
    pulse[long] = 0.7e-9
    assert run(tmp_path, Timing(pulse=pulse))["swing_mv"] == pytest.approx(700, abs=1)


@pytest.mark.parametrize("fractions", [{0: 0.2, 4: 0.45}, {0: 0.45, 4: 0.2}])
def test_flip_takes_the_slowest(tmp_path, fractions):
    assert run(tmp_path, Timing(flip_fraction=fractions))["flip_ratio"] == pytest.approx(0.45, abs=0.005)


def test_missed_flip_fails_the_ratio(tmp_path):
    assert run(tmp_path, Timing(flip_fraction={0: 0.3}))["flip_ratio"] == figures.NO_FLIP


@pytest.mark.parametrize("overlaps", [{2: 20e-12, 3: 50e-12}, {2: 50e-12, 3: 20e-12}])
def test_overlap_takes_the_largest(tmp_path, overlaps):
    assert run(tmp_path, Timing(precharge_early=overlaps))["overlap_ps"] == pytest.approx(50, abs=2)


def test_stuck_output_counts_and_stalls_access(tmp_path):
    found = run(tmp_path, Timing(stuck_bits={5: 3}))
    assert found["errors"] == 1
    assert found["access_ns"] == pytest.approx(figures.NOT_SETTLED_NS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.MeasurementError, match="missing"):
        figures.figures(tmp_path / "pattern.txt", "short", VDD)


def test_garbled_line_fails(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.MeasurementError, match="not numbers"):
        figures.figures(path, "short", VDD)


def test_missing_column_fails(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    text = path.read_text().replace("v(xdut.xcore.sae)", "v(xdut.xcore.sense)", 1)
    path.write_text(text)
    with pytest.raises(figures.MeasurementError, match="no column"):
        figures.figures(path, "short", VDD)


def test_truncated_run_fails(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing(), stop=50e-9)
    with pytest.raises(figures.MeasurementError, match="stops at"):
        figures.figures(path, "short", VDD)


def test_command_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["pattern_figures", "--sequence", "short", "--folder", str(tmp_path), "--vdd", "1.8"])
    with pytest.raises(SystemExit) as stop:
        figures.main()
    assert stop.value.code == 1


def test_isolation_that_never_cuts_fails_the_split_and_kick(tmp_path):
    path = waveforms.write(tmp_path / "pattern.txt", Timing())
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.xcore.isolate)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.000000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    found, failures = figures.figures(path, "short", VDD)
    assert found["split_mv"] == 0
    assert "isolate never rises" in failures["kick_mv"]
