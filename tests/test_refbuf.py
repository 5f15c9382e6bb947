import numpy as np
import pytest

from norsha import refbuf
from norsha.measure import MeasureError

VDD = 1.8


def trapezoid(rise, fall, period=20e-9, cycles=3, points=60001, delay=0.0):
    t = np.linspace(0, cycles * period, points)
    phase = (t - delay) % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return t, VDD * np.where(phase < period / 2, up, 1 - down)


def test_edge_time_of_a_known_ramp():
    t, v = trapezoid(rise=100e-12, fall=50e-12)
    assert refbuf.edge_time(t, v, VDD, "rise") == pytest.approx(80e-12, abs=2e-12)
    assert refbuf.edge_time(t, v, VDD, "fall") == pytest.approx(40e-12, abs=2e-12)


def test_edge_time_doubles_with_the_ramp():
    t, v = trapezoid(rise=200e-12, fall=200e-12)
    assert refbuf.edge_time(t, v, VDD, "rise") == pytest.approx(160e-12, abs=2e-12)


def test_delay_of_a_shifted_copy():
    t, vin = trapezoid(rise=100e-12, fall=100e-12)
    _, vout = trapezoid(rise=100e-12, fall=100e-12, delay=300e-12)
    assert refbuf.delay(t, vin, vout, VDD, "rise", "rise") == pytest.approx(300e-12, abs=2e-12)
    # an inverted output answers the other edge
    assert refbuf.delay(t, vin, VDD - vout, VDD, "rise", "fall") == pytest.approx(300e-12, abs=2e-12)


def test_power_of_a_constant_current():
    t = np.linspace(0, 40e-9, 4001)
    assert refbuf.mean_power(t, np.full_like(t, -2e-4), VDD, 0, 40e-9) == pytest.approx(3.6e-4)
    assert refbuf.mean_power(t, np.full_like(t, -1e-4), VDD, 0, 40e-9) == pytest.approx(1.8e-4)


def test_a_flat_output_fails():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(MeasureError):
        refbuf.edge_time(t, np.zeros_like(t), VDD, "rise")


def test_an_edge_that_never_finishes_fails():
    t = np.linspace(0, 1e-8, 1001)
    v = np.clip(t / 1e-8, 0, 0.5) * VDD
    v[-1] = 0.5 * VDD
    with pytest.raises(MeasureError):
        refbuf.edge_time(t, np.where(t > 5e-9, 0.5 * VDD, 0.0) + 0.0 * v, VDD, "rise")


def test_a_window_outside_the_run_fails():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(MeasureError):
        refbuf.mean_power(t, np.full_like(t, -1e-4), VDD, 0, 2e-8)
