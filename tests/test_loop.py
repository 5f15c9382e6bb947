import numpy as np
import pytest

from norsha import loop
from norsha.spice import SimulationError


def test_fcw_words():
    assert loop.fcw_words(14.25) == (0x0000, (14 << 4) | 0x4)
    assert loop.fcw_words(16.0) == (0, 16 << 4)
    low, high = loop.fcw_words(12 + 2**-20)
    assert (low, high) == (1, 12 << 4)
    with pytest.raises(ValueError):
        loop.fcw_words(16.5)
    with pytest.raises(ValueError):
        loop.fcw_words(11.9)


def test_preset_file_refuses_wide_values():
    text = loop.preset_file([(1, loop.KP, 0x1EC)], "test")
    assert text.splitlines()[1] == "1 05 01ec"
    with pytest.raises(ValueError):
        loop.preset_file([(1, loop.KP, 0x10000)], "test")


def test_ref_source_step_moves_edges_earlier():
    text = loop.ref_source(4, step_cycle=2, step_ps=250, first=5e-9, edge=0.4e-9)
    values = [float(x) for x in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    mids = times[(levels == 0.9)]
    rising = mids[0::2]
    assert rising[1] - rising[0] == pytest.approx(20e-9)
    assert rising[2] - rising[1] == pytest.approx(20e-9 - 250e-12)
    assert rising[3] - rising[2] == pytest.approx(20e-9)


def test_time_errors_sign_and_missing_edge():
    ref = np.array([0.0, 20e-9, 40e-9])
    divd = np.array([1.1e-9, 20.9e-9])
    errors = loop.time_errors(ref, divd, window=5e-9)
    assert errors[0] == pytest.approx(1.1e-9)
    assert errors[1] == pytest.approx(0.9e-9)
    assert np.isnan(errors[2])
    early = loop.time_errors(np.array([20e-9]), np.array([19.5e-9]))
    assert early[0] == pytest.approx(-0.5e-9)


def test_settling_index_finds_last_excursion():
    values = np.array([0, 5, -3, 1, 0.5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])
    assert loop.settling_index(values, 1, 0.0, 1.0, tail=5) == 3
    with pytest.raises(SimulationError):
        loop.settling_index(np.array([0, 5, 5, 5, 5, 5, 5]), 1, 0.0, 1.0, tail=3)
    with pytest.raises(SimulationError):
        loop.settling_index(np.array([0, 1, np.nan, 0, 0, 0, 0]), 1, 0.0, 1.0, tail=3)


def test_mean_between_known_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert loop.mean_between(t, v, 0.0, 2.0) == pytest.approx(1.0)
    assert loop.mean_between(t, v, 1.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(SimulationError):
        loop.mean_between(t, v, 1.5, 3.0)


def test_read_cycles_garbled(tmp_path):
    path = tmp_path / "cycles.log"
    path.write_text("cycle code\n1 2\n2 x\n")
    with pytest.raises(SimulationError):
        loop.read_cycles(path)
    path.write_text("cycle code\n1 2\n2 3\n")
    assert list(loop.read_cycles(path)["code"]) == [2, 3]
    with pytest.raises(SimulationError):
        loop.read_cycles(tmp_path / "none.log")


def test_ref_source_preset_shift_moves_edges_later():
    text = loop.ref_source(4, steps=[(1, -900.0)], first=5e-9, edge=0.4e-9)
    values = [float(x) for x in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = times[levels == 0.9][0::2]
    assert rising[1] - rising[0] == pytest.approx(20e-9 + 900e-12)
    assert rising[2] - rising[1] == pytest.approx(20e-9)
    with pytest.raises(ValueError):
        loop.ref_source(3, steps=[(1, 30000.0)])
