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


def test_phase_slope_ppm_known_slope_and_sign():
    # a DCO 50 ppm slow: each DIVD edge 1 ps later than the one before (50e-6 * 20 ns)
    cycles = np.arange(32)
    slow = 1e-9 + 1e-12 * cycles
    ppm, spread = loop.phase_slope_ppm(slow)
    assert ppm == pytest.approx(-50.0, rel=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-18)
    fast, _ = loop.phase_slope_ppm(1e-9 - 2e-12 * cycles)
    assert fast == pytest.approx(100.0, rel=1e-6)
    # a dither of +-7 ps about a flat line reads near zero, and its spread is the dither
    dither = 1e-9 + 7e-12 * np.where(cycles % 2 == 0, 1.0, -1.0)
    ppm, spread = loop.phase_slope_ppm(dither)
    assert abs(ppm) < 3.0
    assert spread == pytest.approx(7e-12, rel=0.05)


def test_phase_slope_ppm_refuses_short_or_missing_input():
    with pytest.raises(SimulationError):
        loop.phase_slope_ppm([1e-9, 1e-9, 1e-9])
    with pytest.raises(SimulationError):
        loop.phase_slope_ppm([1e-9, np.nan, 1e-9, 1e-9, 1e-9])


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


def test_points_by_phase_counts_each_part_a_cycle():
    ref = np.array([0.0, 20e-9, 40e-9])
    # cycle 1: 3 points in 0-3 ns, 1 at 10 ns; cycle 2: 1 at 1 ns, 2 at 15 ns; one point after
    times = np.array([0.5e-9, 1e-9, 2e-9, 10e-9, 21e-9, 35e-9, 36e-9, 45e-9])
    parts = loop.points_by_phase(times, ref, [3e-9, 9.5e-9, 13e-9])
    assert parts == pytest.approx([2.0, 0.0, 0.5, 1.0])
    with pytest.raises(SimulationError):
        loop.points_by_phase(times, ref[:1], [3e-9])
    with pytest.raises(SimulationError):
        loop.points_by_phase(times, ref, [9e-9, 3e-9])


def test_run_cost_reads_rusage_and_refuses_a_missing_line():
    log = ("Total iterations = 1137\nTransient iterations = 1134\n\nTransient timepoints = 568\n"
           "Transient analysis time = 12.5\n")
    cost = loop.run_cost(log)
    assert cost == {"points": 568, "iterations": 1134, "seconds": 12.5}
    with pytest.raises(SimulationError):
        loop.run_cost(log.replace("Transient timepoints = 568", ""))


def test_presets_load_trim_and_capture_apart():
    fit = loop.Fit(150, 712.5e6, 280e3, 2.9e-12, 0.5e-9,
                   loop.TdcFit(6.7e-12, 60e-12, 53e-12, (0x10, 0x2000)))
    writes = loop.presets_for(fit, 30.6, trim=0, capture=True).writes(preload=True)
    control = [value for cycle, address, value in writes if address == loop.CTRL]
    assert control == [loop.RUN | loop.KEEP_TRIM | loop.CAPTURE_PHASE]
    assert (0, loop.FINE, 31) in writes and (0, loop.TDC_TRIM, 0) in writes
    writes = loop.presets_for(fit, 30.4).writes(preload=False)
    assert writes[-1][1:] == (loop.CTRL, loop.RUN)
    assert all(address != loop.TDC_TRIM for _, address, _ in writes)
    # the proportional gain a cycle is G_LOOP: KP * Kdco * T_REF / (f * step)
    kp, ki = loop.gains(fit)
    assert kp * 280e3 * loop.T_REF / (loop.FCW / loop.T_REF * 6.7e-12) == pytest.approx(loop.G_LOOP)
    assert ki == pytest.approx(kp * loop.G_LOOP / (4 * loop.DAMPING ** 2))


def test_held_lines_drive_the_preset_codes_complemented():
    fit = loop.Fit(0b10010110, 712.5e6, 280e3, 2.9e-12, 0.5e-9,
                   loop.TdcFit(6.7e-12, 60e-12, 53e-12, (0x10, 0x2000)))
    lines = {line.split()[0]: line.split()[3] for line in loop.held_lines(fit, 1.8, 14, fine=5)}
    assert lines["vh_band1_l"] == "0.0" and lines["vh_band0_l"] == "1.8"
    assert lines["vh_fine4_l"] == "0.0" and lines["vh_fine5_l"] == "1.8"
    assert [lines[f"vh_mod{i}_l"] for i in (2, 1, 0)] == ["1.8", "0.0", "1.8"]
    assert lines["vh_code6_l"] == "0.0" and lines["vh_code5_l"] == "1.8"
    assert lines["vh_sync_l"] == "1.8" and lines["vh_en_l"] == "0.0"


def test_align_k_centres_the_first_divd_on_the_setpoint():
    tdc_fit = loop.TdcFit(7.3e-12, 60e-12, 53e-12, (0x10, 0x2000))
    t_dco = loop.T_REF / loop.FCW
    # delay 1.93 ns (tt): the window [e - Tdco, e] with k = 0 is centred best
    fit = loop.Fit(159, 712.5e6, 190e3, 2.916e-12, 1.696e-9, tdc_fit)
    assert loop.align_k(fit) == 0
    # one DCO period more of delay asks for one cycle less: k = 1
    later = loop.Fit(159, 712.5e6, 190e3, 2.916e-12, 1.696e-9 + t_dco, tdc_fit)
    assert loop.align_k(later) == 1
    earlier = loop.Fit(159, 712.5e6, 190e3, 2.916e-12, 1.696e-9 - t_dco, tdc_fit)
    assert loop.align_k(earlier) == -1
    with pytest.raises(SimulationError):
        loop.align_k(loop.Fit(159, 712.5e6, 190e3, 2.916e-12, 1.696e-9 + 5 * t_dco, tdc_fit))
    writes = loop.presets_for(later, 30).writes(preload=True)
    assert (0, loop.CAL, (1 << 4) | loop.MU_SHIFT) in writes
    writes = loop.presets_for(earlier, 30).writes(preload=True)
    assert (0, loop.CAL, (0x7 << 4) | loop.MU_SHIFT) in writes
