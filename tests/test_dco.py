import numpy as np
import pytest

from norsha import dco, measure
from norsha.measure import MeasureError


def clock(periods_and_spans, points=200):
    """A square wave whose period follows (period, span) pieces one after another."""
    times, values, start = [], [], 0.0
    for period, span in periods_and_spans:
        t = np.arange(0, span, period / points)
        phase = (t / period) % 1.0
        times.append(start + t)
        values.append(np.where(phase < 0.5, 0.0, 1.8))
        start += span
    return np.concatenate(times), np.concatenate(values)


def test_code_levels_map_band_bits_and_fine_count():
    levels = dco.code_levels(0b10000001, 3)
    assert levels["band7"] == 1 and levels["band0"] == 1 and levels["band6"] == 0
    assert [levels[f"fine{unit}"] for unit in range(5)] == [1, 1, 1, 0, 0]
    assert sum(levels[f"fine{unit}"] for unit in range(64)) == 3


def test_code_levels_refuse_codes_out_of_range():
    with pytest.raises(MeasureError):
        dco.code_levels(256, 0)
    with pytest.raises(MeasureError):
        dco.code_levels(0, 65)


def test_pins_are_msb_first():
    assert dco.band_pins()[0] == "band7" and dco.band_pins()[-1] == "band0"
    assert dco.fine_pins()[0] == "fine63" and dco.fine_pins()[-1] == "fine0"


def test_code_sources_switch_only_the_pins_that_change():
    schedule = dco.Schedule(((0, 0), (1, 2)), start=10e-9, settle=5e-9, measure=20e-9)
    lines = dco.code_sources(schedule, 1.8)
    band0 = next(line for line in lines if line.startswith("vc_band0 "))
    band1 = next(line for line in lines if line.startswith("vc_band1 "))
    fine1 = next(line for line in lines if line.startswith("vc_fine1 "))
    fine2 = next(line for line in lines if line.startswith("vc_fine2 "))
    assert "pwl(" in band0 and "3.500000e-08 0 3.505000e-08 1.8" in band0
    assert band1.endswith(" 0") and "pwl" not in band1
    assert "pwl(" in fine1 and fine2.endswith(" 0")
    assert any(line.startswith("rc_band0 d_band0 band0 ") for line in lines)


def test_segment_periods_read_each_window():
    schedule = dco.Schedule(((0, 0), (255, 0)), start=0.0, settle=2e-9, measure=20e-9)
    t, v = clock([(2e-9, 22e-9), (1e-9, 22e-9)])
    periods = dco.segment_periods(t, v, 0.9, schedule)
    assert periods == pytest.approx([2e-9, 1e-9], rel=1e-3)


def test_segment_periods_fail_on_a_stopped_ring():
    schedule = dco.Schedule(((0, 0),), start=0.0, settle=2e-9, measure=20e-9)
    t = np.linspace(0, 22e-9, 1000)
    with pytest.raises(MeasureError):
        dco.segment_periods(t, np.zeros_like(t), 0.9, schedule)


def test_band_table_adds_bit_steps_and_interpolates_the_fine_step():
    base, step = 2.5e-9, -6e-12
    periods = ([base] + [base + step * (1 << bit) for bit in range(8)]
               + [base - 24e-12, base + 255 * step, base + 255 * step - 20e-12])
    table = dco.band_table(periods)
    assert 1 / table.f_low[0] == pytest.approx(base)
    assert 1 / table.f_low[255] == pytest.approx(base + 255 * step)
    assert 1 / table.f_high[0] - 1 / table.f_low[0] == pytest.approx(-24e-12)
    assert 1 / table.f_high[255] - 1 / table.f_low[255] == pytest.approx(-20e-12)
    middle = 1 / table.f_high[128] - 1 / table.f_low[128]
    assert -24e-12 < middle < -20e-12
    assert np.all(np.diff(table.f_low) > 0)


def test_band_table_refuses_a_short_or_bad_scan():
    with pytest.raises(MeasureError):
        dco.band_table([1e-9] * 5)
    with pytest.raises(MeasureError):
        dco.band_table([1e-9] * 11 + [float("nan")])


def test_pair_overlap_of_known_ranges():
    # band 700-710 MHz, next band starts at 708 MHz: 2 of 10 MHz overlap
    assert dco.pair_overlap(700e6, 710e6, 708e6) == pytest.approx(20.0)
    # a gap of 5 MHz is negative
    assert dco.pair_overlap(700e6, 710e6, 715e6) == pytest.approx(-50.0)
    # a step down is negative even though the ranges overlap
    assert dco.pair_overlap(700e6, 710e6, 699e6) == pytest.approx(-10.0)


def test_pair_overlap_refuses_a_fine_range_that_falls():
    with pytest.raises(MeasureError):
        dco.pair_overlap(710e6, 700e6, 705e6)
    with pytest.raises(MeasureError):
        dco.pair_overlap(700e6, float("nan"), 705e6)


def test_overlaps_pick_the_worst_pair_in_both_orders():
    low = np.array([600e6, 604e6, 612e6])
    high = np.array([610e6, 614e6, 622e6])
    shares = dco.overlaps(low, high)
    assert shares == pytest.approx({0: 60.0, 1: 20.0})
    swapped = dco.overlaps(np.array([600e6, 608e6, 612e6]), np.array([610e6, 618e6, 622e6]))
    assert swapped == pytest.approx({0: 20.0, 1: 60.0})
    assert min(shares, key=shares.get) == 1 and min(swapped, key=swapped.get) == 0


def test_pairs_in_window_take_a_pair_if_either_band_reaches_in():
    low = np.array([500e6, 590e6, 650e6, 790e6, 810e6])
    high = np.array([520e6, 605e6, 660e6, 805e6, 830e6])
    assert dco.pairs_in_window(low, high, 600e6, 800e6) == [0, 1, 2, 3]


def test_nearest_band_uses_the_middle_of_the_fine_range():
    low = np.array([690e6, 700e6, 710e6])
    high = np.array([706e6, 716e6, 726e6])
    assert dco.nearest_band(low, high, 707e6) == 1
    assert dco.nearest_band(low, high, 720e6) == 2
    with pytest.raises(MeasureError):
        dco.nearest_band([], [], 700e6)


def test_local_steps_cancel_a_linear_drift():
    reference = 0b10100110
    drift = 1e-12
    true_steps = np.array([-6e-12, -12e-12, -24e-12, -48e-12])
    periods, index = [], 0
    for code in dco.local_codes(reference):
        band, fine = code
        period = 1.5e-9 + drift * index
        bits = (band >> np.arange(4)) & 1
        reference_bits = (reference >> np.arange(4)) & 1
        period += np.sum((bits - reference_bits) * true_steps)
        if fine:
            period -= 25e-12
        periods.append(period)
        index += 1
    steps = dco.local_steps(reference, periods)
    assert steps.bits == pytest.approx(true_steps, abs=1e-15)
    assert steps.fine == pytest.approx(-25e-12, abs=1e-15)


def test_local_steps_refuse_a_wrong_count():
    with pytest.raises(MeasureError):
        dco.local_steps(5, [1e-9] * 10)


def test_minor_overlap_of_a_known_carry():
    steps = dco.LocalSteps(np.array([-6e-12, -12e-12, -24e-12, -48e-12]), -24e-12)
    # 0b0011 -> 0b0100: bit 2 on, bits 0 and 1 off: a 6 ps step against a 24 ps fine range
    share = dco.minor_overlap(1.25e-9, steps, 3)
    low, high, following = 1 / 1.25e-9, 1 / (1.25e-9 - 24e-12), 1 / (1.25e-9 - 6e-12)
    assert share == pytest.approx(100 * (high - following) / (high - low))
    assert 70 < share < 80
    with pytest.raises(MeasureError):
        dco.minor_overlap(1.25e-9, steps, 15)


def test_major_carry():
    assert dco.major_carry(15) and dco.major_carry(127)
    assert not dco.major_carry(14) and not dco.major_carry(16)


def test_duty_of_a_known_wave():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where((t * 1e9) % 1.0 < 0.3, 1.8, 0.0)
    assert dco.duty(t, v, 0.9) == pytest.approx(0.3, abs=0.005)
    assert dco.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=0.005)


def test_duty_refuses_a_flat_line():
    t = np.linspace(0, 20e-9, 200)
    with pytest.raises(MeasureError):
        dco.duty(t, np.zeros_like(t), 0.9)


def test_band_point_gain_and_intercept():
    point = dco.BandPoint(100, 16, 48, 700e6, 708e6)
    assert point.kdco_hz == pytest.approx(250e3)
    assert point.f0_hz == pytest.approx(696e6)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.71\n")
    assert dco.header_vdd(header) == pytest.approx(1.71)
    header.write_text(".temp 25\n")
    with pytest.raises(MeasureError):
        dco.header_vdd(header)
    with pytest.raises(MeasureError):
        dco.header_vdd(tmp_path / "missing.spice")


def test_schedule_hold_extends_only_the_last_code():
    schedule = dco.Schedule(((0, 0), (5, 0)), start=10e-9, settle=5e-9, measure=20e-9, hold=1e-6)
    assert schedule.stop == pytest.approx(10e-9 + 2 * 25e-9 + 1e-6)
    assert schedule.change(1) == pytest.approx(35e-9)
    assert schedule.window(1) == pytest.approx((40e-9, 60e-9))
    lines = dco.code_sources(schedule, 1.8)
    band0 = next(line for line in lines if line.startswith("vc_band0 "))
    assert band0.endswith("3.500000e-08 0 3.505000e-08 1.8)")


def test_fine_range_steps_of_known_ranges():
    # fine range 10 MHz, next band 4 MHz up: 2.5 steps
    assert dco.fine_range_steps(700e6, 710e6, 704e6) == pytest.approx(2.5)
    # a step larger than the fine range is below one step
    assert dco.fine_range_steps(700e6, 710e6, 720e6) == pytest.approx(0.5)
    # a step that goes down is the worst case
    assert dco.fine_range_steps(700e6, 710e6, 699e6) == 0.0


def test_fine_range_steps_refuse_bad_input():
    with pytest.raises(MeasureError):
        dco.fine_range_steps(710e6, 700e6, 712e6)
    with pytest.raises(MeasureError):
        dco.fine_range_steps(700e6, float("nan"), 704e6)


def test_least_fine_range_in_both_orders():
    pairs = [(700e6, 710e6, 704e6), (704e6, 714e6, 706e6)]
    reach = [dco.fine_range_steps(*pair) for pair in pairs]
    assert reach == pytest.approx([2.5, 5.0])
    assert measure.worst(reach, "min") == pytest.approx(2.5)
    assert measure.worst(reach[::-1], "min") == pytest.approx(2.5)


def test_minor_pair_agrees_with_minor_overlap():
    steps = dco.LocalSteps(np.array([-6e-12, -12e-12, -24e-12, -48e-12]), -24e-12)
    low, high, following = dco.minor_pair(1.25e-9, steps, 3)
    assert (low, high, following) == pytest.approx((1 / 1.25e-9, 1 / 1.226e-9, 1 / 1.244e-9))
    overlap = dco.minor_overlap(1.25e-9, steps, 3)
    assert dco.pair_overlap(low, high, following) == pytest.approx(overlap)
    # 6 ps step against a 24 ps fine range: about 4 steps
    assert 3.9 < dco.fine_range_steps(low, high, following) < 4.1
    with pytest.raises(MeasureError):
        dco.minor_pair(1.25e-9, steps, 15)


def drifting_clock(change, early_period, late_period, switch_after, stop, step=2e-12):
    """A sine of EARLY_PERIOD, continuous in phase, that becomes LATE_PERIOD at CHANGE +
    SWITCH_AFTER; sampled finely so that interpolated crossings are exact to a few fs."""
    t = np.arange(0, stop, step)
    period = np.where(t < change + switch_after, early_period, late_period)
    phase = np.concatenate([[0.0], np.cumsum(step / period[:-1])])
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_drift_of_a_known_step():
    # the period falls by 200 ppm between the two windows: the frequency rises 200 ppm
    t, v = drifting_clock(50e-9, 1.4e-9, 1.4e-9 / 1.0002, 500e-9, 1.1e-6)
    assert dco.drift_ppm(t, v, 0.9, 50e-9) == pytest.approx(200, abs=2)
    t, v = drifting_clock(50e-9, 1.4e-9, 1.4e-9 * 1.0002, 500e-9, 1.1e-6)
    assert dco.drift_ppm(t, v, 0.9, 50e-9) == pytest.approx(-200, abs=2)


def test_drift_of_a_steady_clock_is_zero():
    t, v = drifting_clock(50e-9, 1.4e-9, 1.4e-9, 500e-9, 1.1e-6)
    assert abs(dco.drift_ppm(t, v, 0.9, 50e-9)) < 1


def test_drift_refuses_a_short_run_or_a_stopped_ring():
    t, v = clock([(1.4e-9, 0.8e-6)])
    with pytest.raises(MeasureError):
        dco.drift_ppm(t, v, 0.9, 50e-9)
    t = np.linspace(0, 1.2e-6, 5000)
    with pytest.raises(MeasureError):
        dco.drift_ppm(t, np.zeros_like(t), 0.9, 50e-9)
    t, v = clock([(1.4e-9, 1.2e-6)])
    with pytest.raises(MeasureError):
        dco.drift_ppm(t, v, 0.9, 50e-9, early=100e-9, late=150e-9, window=40e-9)


def test_edge_period_of_known_edges_and_bad_input():
    edges = 3e-9 + 1.4e-9 * np.arange(12)
    assert dco.edge_period(edges) == pytest.approx(1.4e-9, rel=1e-9)
    # one edge late by 10 ps moves the fitted period by far less than the end-point estimate
    jittered = edges.copy()
    jittered[-1] += 10e-12
    assert abs(dco.edge_period(jittered) - 1.4e-9) < 0.5 * 10e-12 / 11
    with pytest.raises(MeasureError):
        dco.edge_period(edges[:2])
    with pytest.raises(MeasureError):
        dco.edge_period(edges[::-1])
    with pytest.raises(MeasureError):
        dco.edge_period(np.array([1e-9, float("nan"), 3e-9]))
