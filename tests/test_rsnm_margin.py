# Tests of the read noise margin script

import importlib.util
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rsnm_margin.py")
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8

specification = importlib.util.spec_from_file_location("rsnm_margin", SCRIPT)
rsnm_margin = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rsnm_margin)


def inverter(volts, threshold, gain, low=0.0):
    """Return a tanh inverter curve from vdd down to low."""
    return low + (VDD - low) * (1 - numpy.tanh(gain * (volts - threshold))) / 2


def butterfly(threshold_q, threshold_qb, gain, low_q=0.0, points=2001):
    """Return both curves of a cell with the given inverters."""
    forced = numpy.linspace(0, VDD, points)
    q_read = inverter(forced, threshold_q, gain, low_q)
    qb_read = inverter(forced, threshold_qb, gain)
    return forced, q_read, forced, qb_read


def brute_force_square(threshold_q, threshold_qb, gain, lobe):
    """Return the largest square in one lobe by trying corners and sides."""
    corner = numpy.linspace(0, VDD, 181)
    side = numpy.linspace(0, VDD / 2, 901)
    x0, y0, s = numpy.meshgrid(corner, corner, side, indexing="ij")
    if lobe == "one":
        # lower-left corner right of the qb curve, upper-right one under the q curve
        fits = ((x0 >= inverter(y0, threshold_qb, gain))
                & (y0 + s <= inverter(x0 + s, threshold_q, gain)))
    else:
        # lower-left corner above the q curve, upper-right one left of the qb curve
        fits = ((y0 >= inverter(x0, threshold_q, gain))
                & (x0 + s <= inverter(y0 + s, threshold_qb, gain)))
    return numpy.where(fits, s, 0).max()


def write_curves(folder, qb_forced, q_read, q_forced, qb_read):
    """Write both curves as the bench's wrdata files."""
    for name, forced, read, columns in (
            ("rsnm_q_curve.txt", qb_forced, q_read, ("v(xcell.qb)", "v(xcell.q)")),
            ("rsnm_qb_curve.txt", q_forced, qb_read, ("v(xcell.q)", "v(xcell.qb)"))):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" v-sweep {} {}\n".format(*columns))
            for a, b in zip(forced, read):
                handle.write(f" {a:.10e} {a:.10e} {b:.10e}\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, folder],
                          capture_output=True, text=True, cwd=ROOT)


def test_steep_inverters_give_rectangle_lobes():
    print("checking steep inverters, q lobe smaller")
    one, zero = rsnm_margin.lobe_squares(*butterfly(0.7, 0.9, 300))
    assert one == pytest.approx(0.7, abs=0.01)
    assert zero == pytest.approx(0.9, abs=0.01)


def test_steep_inverters_swapped():
    print("checking steep inverters, qb lobe smaller")
    one, zero = rsnm_margin.lobe_squares(*butterfly(0.9, 0.7, 300))
    assert one == pytest.approx(0.9, abs=0.01)
    assert zero == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("threshold_q, threshold_qb", [(0.8, 1.0), (1.0, 0.8)])
def test_soft_inverters_match_brute_force(threshold_q, threshold_qb):
    print(f"checking soft inverters at {threshold_q} and {threshold_qb} V")
    one, zero = rsnm_margin.lobe_squares(*butterfly(threshold_q, threshold_qb, 6))
    expected_one = brute_force_square(threshold_q, threshold_qb, 6, "one")
    expected_zero = brute_force_square(threshold_q, threshold_qb, 6, "zero")
    assert one == pytest.approx(expected_one, abs=0.005)
    assert zero == pytest.approx(expected_zero, abs=0.005)
    assert abs(one - zero) > 0.05


def test_closed_lobe_is_negative():
    print("checking a cell whose q inverter never pulls below the qb threshold")
    one, zero = rsnm_margin.lobe_squares(*butterfly(0.9, 0.9, 20, low_q=1.1))
    assert one > 0.3
    assert zero < 0


def test_typical_run():
    print("checking the typical butterfly of the bench")
    margin, one, zero = rsnm_margin.margin_from_folder(os.path.join(CASES, "rsnm_typical"))
    # A plain search over square corners and sides on the same curves gives
    # 391 mV. The q inverter reads 165 mV low and switches at 0.81 V, so the
    # margin must lie below 0.65 V.
    assert margin == pytest.approx(0.3917, abs=0.002)
    assert one == pytest.approx(zero, abs=0.002)


def test_script_prints_margin(tmp_path):
    print("checking the printed figure")
    write_curves(str(tmp_path), *butterfly(0.7, 0.9, 300))
    result = run_script(str(tmp_path))
    assert result.returncode == 0
    value = float(result.stdout.split("margin_mv =")[1])
    assert value == pytest.approx(700, abs=10)


def test_garbled_file_fails():
    print("checking a garbled curve")
    result = run_script(os.path.join(CASES, "rsnm_garbled"))
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


def test_missing_file_fails():
    print("checking a missing curve")
    result = run_script(os.path.join(CASES, "rsnm_missing"))
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    print("checking curves with the nodes swapped")
    write_curves(str(tmp_path), *butterfly(0.7, 0.9, 300))
    path = os.path.join(str(tmp_path), "rsnm_q_curve.txt")
    text = open(path).read().replace("v(xcell.qb) v(xcell.q)", "v(xcell.a) v(xcell.q)", 1)
    open(path, "w").write(text)
    with pytest.raises(ValueError):
        rsnm_margin.margin_from_folder(str(tmp_path))
