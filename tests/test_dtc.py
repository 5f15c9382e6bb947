import numpy as np
import pytest

from norsha import dtc
from norsha.measure import MeasureError

VDD = 1.8


def pulse_run(delay_rise=1.5e-9, delay_fall=1.2e-9, in_rise=1e-9, width=2.5e-9, current=-1e-4,
              span=22e-9, points=22001):
    t = np.linspace(0, span, points)
    div = np.where((t >= in_rise) & (t < in_rise + width), VDD, 0.0)
    out = np.where((t >= in_rise + delay_rise) & (t < in_rise + width + delay_fall), VDD, 0.0)
    return t, div, out, np.full_like(t, current)


def line_delays(d0, step, extra=None):
    codes = dtc.bench_codes()
    delays = {code: d0 + step * code for code in codes}
    for code, shift in (extra or {}).items():
        delays[code] += shift
    return delays


def test_edges_of_a_known_pulse():
    found = dtc.edges(*pulse_run(), VDD)
    assert found.rise_s == pytest.approx(1.5e-9, abs=2e-12)
    assert found.fall_s == pytest.approx(1.2e-9, abs=2e-12)
    assert found.out_high_s == pytest.approx(2.2e-9, abs=2e-12)


def test_rise_and_fall_delays_are_not_swapped():
    found = dtc.edges(*pulse_run(delay_rise=0.9e-9, delay_fall=1.7e-9), VDD)
    assert found.rise_s == pytest.approx(0.9e-9, abs=2e-12)
    assert found.fall_s == pytest.approx(1.7e-9, abs=2e-12)


def test_energy_of_a_constant_current_over_one_period():
    found = dtc.edges(*pulse_run(current=-1e-4), VDD)
    assert found.energy_j == pytest.approx(VDD * 1e-4 * 20e-9, rel=2e-3)
    assert found.power_w == pytest.approx(VDD * 1e-4, rel=2e-3)
    doubled = dtc.edges(*pulse_run(current=-2e-4), VDD)
    assert doubled.power_w == pytest.approx(2 * found.power_w, rel=1e-6)


def test_a_swallowed_pulse_fails():
    t, div, out, current = pulse_run()
    with pytest.raises(MeasureError):
        dtc.edges(t, div, np.zeros_like(t), current, VDD)


def test_a_pulse_that_never_falls_fails():
    t, div, out, current = pulse_run()
    out = np.where(t >= 2.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        dtc.edges(t, div, out, current, VDD)


def test_a_runt_output_fails():
    t, div, out, current = pulse_run()
    with pytest.raises(MeasureError):
        dtc.edges(t, div, out * 0.8, current, VDD)


def test_an_output_edge_before_the_input_fails():
    t, div, out, current = pulse_run(in_rise=3e-9, delay_rise=-1e-9)
    with pytest.raises(MeasureError):
        dtc.edges(t, div, out, current, VDD)


def test_energy_of_a_delivering_supply_is_positive():
    t, div, out, current = pulse_run(current=+1e-4)
    with pytest.raises(MeasureError):
        dtc.edges(t, div, out, current, VDD)


def test_a_straight_line_is_found_exactly():
    found = dtc.figures(line_delays(1.2e-9, 3e-12))
    assert found["step_s"] == pytest.approx(3e-12, rel=1e-6)
    assert found["d0_s"] == pytest.approx(1.2e-9)
    assert found["span_s"] == pytest.approx(3e-12 * 1023, rel=1e-6)
    assert found["inl_s"] < 1e-16


def test_half_the_step_reads_as_half():
    found = dtc.figures(line_delays(1.2e-9, 1.5e-12))
    assert found["step_s"] == pytest.approx(1.5e-12, rel=1e-6)


def test_a_heavy_msb_shows_as_inl_in_both_signs():
    # bit 9 five steps heavy: delays above 512 jump by 5 steps
    codes = dtc.bench_codes()
    for sign in (+1, -1):
        extra = {code: sign * 5 * 3e-12 for code in codes if code & 512}
        found = dtc.figures(line_delays(1e-9, 3e-12, extra))
        # the fitted line splits the jump: about half of it is left at each end
        assert 6e-12 < found["inl_s"] < 9e-12


def test_a_code_off_superposition_is_caught_wherever_it_is():
    for code, shift in ((341, 4e-12), (682, -7e-12)):
        found = dtc.figures(line_delays(1e-9, 3e-12, {code: shift}))
        assert found["superposition_s"] == pytest.approx(abs(shift), rel=1e-6)
        assert found["inl_s"] == pytest.approx(abs(shift), rel=0.05)


def test_a_bow_is_removed_by_the_second_order_fit():
    codes = dtc.bench_codes()
    delays = {code: 1e-9 + 3e-12 * code + 2e-17 * code * code for code in codes}
    found = dtc.figures(delays)
    assert found["inl_s"] > 3e-12
    assert found["inl_bow_removed_s"] < 1e-14


def test_a_missing_bit_fails():
    delays = line_delays(1e-9, 3e-12)
    del delays[64]
    with pytest.raises(MeasureError):
        dtc.figures(delays)


def test_a_non_finite_delay_fails():
    delays = line_delays(1e-9, 3e-12)
    delays[127] = float("nan")
    with pytest.raises(MeasureError):
        dtc.figures(delays)


def test_codes_outside_ten_bits_fail():
    for code in (-1, 1024, 3.0):
        with pytest.raises(MeasureError):
            dtc.check_code(code)


def test_header_vdd_is_read_and_a_header_without_it_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* tt\n.temp 25\n.param vdd=1.71\n")
    assert dtc.header_vdd(good) == pytest.approx(1.71)
    bad = tmp_path / "bad.spice"
    bad.write_text("* tt\n.temp 25\n")
    with pytest.raises(MeasureError):
        dtc.header_vdd(bad)
    with pytest.raises(MeasureError):
        dtc.header_vdd(tmp_path / "absent.spice")


def test_the_deck_sets_each_code_on_the_pins(tmp_path):
    head = tmp_path / "header.spice"
    head.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    text = dtc.deck(head, cells, [0, 5], tmp_path, 1.8)
    # code 0: every source high, so every kit inverter puts a zero on its pin
    assert "vb0 nb0 0 1.8" in text and "vb9 nb9 0 1.8" in text
    # code 5 = bits 2 and 0: their sources go low, the others stay high
    assert "alter vb0 dc=0" in text and "alter vb2 dc=0" in text
    assert "alter vb1 dc=1.8" in text
    assert text.count("tran ") == 2
