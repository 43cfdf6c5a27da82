from pathlib import Path

import numpy as np
import pytest

from tac import measure

CASES = Path(__file__).parent / "cases"


def load(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], data[:, 1]


def test_log_fit_recovers_slope():
    times, volts = load("log_curve.txt")
    a, b, t0, deviation = measure.log_fit(times, volts)
    assert b == pytest.approx(0.036, rel=0.02)
    assert t0 == pytest.approx(0.5e-9, rel=0.1)
    assert deviation < 0.05


def test_log_fit_sees_a_bent_curve():
    times, volts = load("log_curve.txt")
    bent = volts.copy()
    bent[10] += 0.05 * measure.swing(volts)
    assert measure.log_fit(times, bent)[3] > 2.5


def test_log_fit_refuses_falling_curve():
    times, volts = load("log_curve.txt")
    with pytest.raises(measure.MeasureError):
        measure.log_fit(times, volts[::-1])


def test_inl_of_known_bow():
    times, volts = load("ramp_bow.txt")
    inl = measure.linear_inl(times, volts)
    # a parabola of peak 1% against its best line leaves half of it at the ends
    assert inl == pytest.approx(0.5, abs=0.06)


def test_inl_scales_with_bow():
    times, volts = load("ramp_bow.txt")
    line = np.linspace(volts[0], volts[-1], volts.size)
    doubled = line + 2 * (volts - line)
    assert measure.linear_inl(times, doubled) == pytest.approx(
        2 * measure.linear_inl(times, volts), rel=0.02)


def test_swapped_start_and_stop_fail():
    start = np.array([0.0, 0.0])
    stop = np.array([4e-9, 8e-9])
    assert list(measure.flight_times(start, stop)) == pytest.approx([4e-9, 8e-9])
    with pytest.raises(measure.MeasureError):
        measure.flight_times(stop, start)


def test_min_step_picks_smallest_in_both_orders():
    assert measure.min_step([0.0, 2.0, 2.5, 5.0]) == pytest.approx(0.5)
    assert measure.min_step([0.0, 0.5, 3.0, 5.0]) == pytest.approx(0.5)
    assert measure.min_step([0.0, 1.0, 0.7]) == pytest.approx(-0.3)


def test_droop_picks_largest_in_both_orders():
    assert measure.droop([1.0, 1.0], [0.996, 0.999]) == pytest.approx(0.004)
    assert measure.droop([1.0, 1.0], [0.999, 0.996]) == pytest.approx(0.004)
    assert measure.droop([0.5], [0.503]) == pytest.approx(0.003)


def test_read_figures_complete():
    text = (CASES / "run_complete.log").read_text()
    assert measure.read_figures(text, ["held_mv", "swing_mv"]) == {
        "held_mv": 612.5, "swing_mv": 84.25}


def test_read_figures_truncated_fails():
    text = (CASES / "run_truncated.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["held_mv", "swing_mv"])


def test_read_figures_garbled_or_missing_fails():
    text = (CASES / "run_garbled.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["held_mv", "swing_mv"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("end of run\n", ["held_mv"])
