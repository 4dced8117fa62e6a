import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from seevinck import CurveError, load_curve, read_snm  # noqa: E402

SWEEP = np.linspace(0.0, 1.0, 1001)


def step(threshold, width=0.002):
    """Inverter that switches from 1 to 0 over a narrow ramp centred on threshold."""
    return np.interp(SWEEP, [0, threshold - width / 2, threshold + width / 2, 1], [1, 1, 0, 0])


def ramp(start, stop):
    """Inverter at 1 below start, falling linearly to 0 at stop."""
    return np.interp(SWEEP, [0, start, stop, 1], [1, 1, 0, 0])


def margin(b_of_a, a_of_b):
    return read_snm(SWEEP, b_of_a, SWEEP, a_of_b)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "seevinck.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# ANALYTIC BUTTERFLIES
def test_ideal_symmetric_steps():
    # both lobes are 0.5 by 0.5 squares
    assert margin(step(0.5), step(0.5)) == pytest.approx(0.5, abs=0.005)


def test_finite_gain_ramps():
    # upper lobe: corner (0, 0.6) on A(B) to (0.4, 1.0) on B(A), found by hand
    assert margin(ramp(0.4, 0.6), ramp(0.4, 0.6)) == pytest.approx(0.4, abs=0.005)


def test_smaller_lobe_above():
    # B(A) switching at 0.3 gives an upper lobe of 0.3 and a lower lobe of 0.5
    assert margin(step(0.3), step(0.5)) == pytest.approx(0.3, abs=0.005)


def test_smaller_lobe_below():
    # B(A) switching at 0.7 gives an upper lobe of 0.5 and a lower lobe of 0.3
    assert margin(step(0.7), step(0.5)) == pytest.approx(0.3, abs=0.005)


def test_unequal_ramps():
    # upper lobe: corner (0, 0.55) on A(B), side (2.25 - 0.55)/6 = 0.2833 to the B(A) slope;
    # lower lobe: corner (0.45, 0) on B(A), side (5.5 - 0.45)/11 = 0.4591
    assert margin(ramp(0.25, 0.45), ramp(0.45, 0.55)) == pytest.approx(0.2833, abs=0.003)


def test_curves_in_either_argument_order():
    # mirroring the butterfly about A = B swaps the lobes, not their sizes
    forward = read_snm(SWEEP, step(0.3), SWEEP, step(0.5))
    mirrored = read_snm(SWEEP, step(0.5), SWEEP, step(0.3))
    assert forward == pytest.approx(mirrored, abs=1e-9)


def test_monostable_is_zero():
    # inverters with a gain of 0.5 cross once, at (0.5, 0.5)
    weak = 0.75 - 0.5 * SWEEP
    assert margin(weak, weak) == pytest.approx(0.0, abs=1e-9)


def test_scales_with_supply():
    vdd = 1.8
    result = read_snm(vdd * SWEEP, vdd * step(0.3), vdd * SWEEP, vdd * step(0.5))
    assert result == pytest.approx(0.3 * vdd, abs=0.01)


def test_short_curve_rejected():
    with pytest.raises(CurveError):
        read_snm([0.0], [1.0], SWEEP, step(0.5))


def test_not_a_number_rejected():
    bad = step(0.5)
    bad[10] = np.nan
    with pytest.raises(CurveError):
        margin(bad, step(0.5))


# FILES AND MAIN
def test_main_prints_margin():
    done = run_main(CASES / "steps")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(300.0, abs=5.0)


@pytest.mark.parametrize("case, words", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("garbled", "not numeric"),
])
def test_main_fails_on_bad_file(case, words):
    done = run_main(CASES / case)
    assert done.returncode != 0
    assert "snm_a_of_b.txt" in done.stderr and words in done.stderr
    assert "read_snm_mv" not in done.stdout


def test_main_fails_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "seevinck.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_load_curve_reads_two_columns():
    forced, response = load_curve(CASES / "steps" / "snm_b_of_a.txt")
    assert forced[0] == pytest.approx(0.0) and forced[-1] == pytest.approx(1.0)
    assert response[0] == pytest.approx(1.0) and response[-1] == pytest.approx(0.0)
