import numpy as np
import pytest

from norsha import measure
from norsha.measure import MeasureError


def square(frequency, duty=0.5, cycles=20, points=400, delay=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def ramp_edges(times, rise=20e-12, span=10e-9):
    t = np.linspace(0, span, 20001)
    v = np.zeros_like(t)
    for start in times:
        v = np.maximum(v, np.clip((t - start) / rise, 0, 1) * 1.8)
    return t, v


def test_rising_and_falling_edges_of_a_known_ramp():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([2.5e-9])


def test_level_placement_is_interpolated():
    t = np.array([0.0, 4e-9])
    v = np.array([0.0, 1.8])
    assert measure.crossings(t, v, 0.45, "rise")[0] == pytest.approx(1e-9)


def test_frequency_of_a_square_wave():
    t, v = square(700e6)
    assert measure.frequency(t, v, 0.9) == pytest.approx(700e6, rel=1e-3)
    # half the frequency must read as half
    t, v = square(350e6)
    assert measure.frequency(t, v, 0.9) == pytest.approx(350e6, rel=1e-3)


def test_frequency_ignores_edges_before_settle():
    t1, v1 = square(500e6, cycles=10)
    t2, v2 = square(800e6, cycles=40)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    assert measure.frequency(t, v, 0.9, settle=t1[-1] + 1e-9) == pytest.approx(800e6, rel=2e-3)


def test_too_few_edges_fail():
    t, v = square(100e6, cycles=2)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9)


def test_linear_fit_slope_and_sign():
    x = np.arange(10.0)
    slope, intercept, residual = measure.linear_fit(x, 7e-12 * x + 1e-9)
    assert slope == pytest.approx(7e-12)
    assert intercept == pytest.approx(1e-9)
    assert np.max(np.abs(residual)) < 1e-20
    slope, _, _ = measure.linear_fit(x, -3.0 * x)
    assert slope == pytest.approx(-3.0)


def test_worst_in_both_orders():
    assert measure.worst([3.0, -1.0], "min") == -1.0
    assert measure.worst([-1.0, 3.0], "min") == -1.0
    assert measure.worst([3.0, -1.0], "max") == 3.0
    assert measure.worst([-1.0, 3.0], "max") == 3.0


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")]])
def test_worst_refuses_empty_or_nan(bad):
    with pytest.raises(MeasureError):
        measure.worst(bad, "min")


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.linear_fit([1.0, 1.0], [0.0, 1.0])


def test_edges_of_several_pulses_in_order():
    t, v = ramp_edges([1e-9, 4e-9, 6.5e-9])
    rises = measure.crossings(t, v, 0.9, "rise")
    assert rises == pytest.approx([1e-9 + 10e-12], abs=1e-12)
