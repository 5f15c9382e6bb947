"""Tests of the TDC measurement code and readout arithmetic (norsha/tdc.py), and the cross-check
of the readout RTL against it."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from norsha import tdc  # noqa: E402
from norsha.measure import MeasureError  # noqa: E402

LAP = 2 * tdc.STAGES


def conversions(laps_and_stages, lead=0):
    """Raw words of conversions, each (laps, extra slow stages), from cleared rings."""
    slow = fast = tdc.CLEARED
    words = []
    for laps, extra in laps_and_stages:
        slow += LAP * laps + extra
        fast += extra + lead
        words.append(tdc.word_for(slow, fast))
    return words


def test_position_of_every_ring_state_and_garbled_taps():
    for position in range(LAP):
        assert tdc.position(tdc.taps_for(position)) == position
    with pytest.raises(MeasureError):
        tdc.position(0b010 ^ 0b111 ^ 0b101)  # nodes 0,1 moved, node 2 not, node 0 not: no ring state


def test_counts_round_trip_and_cleared_state():
    for count in range(tdc.CLEARED, tdc.CLEARED + 3 * tdc.WRAP, 7):
        word = tdc.word_for(count, count + 5)
        early, caught, slow, fast = tdc.unpack(word)
        assert (early, caught) == (0, 1)
        assert slow == count % tdc.WRAP and fast == (count + 5) % tdc.WRAP
    assert tdc.unpack(tdc.word_for(tdc.CLEARED, tdc.CLEARED))[2] == tdc.CLEARED


def test_laps_round_to_the_nearest_period_both_signs():
    assert tdc.laps(40, 40 - 3 * LAP) == 3
    assert tdc.laps(40, 40 - 3 * LAP + 2) == 3
    assert tdc.laps(40, 40 - 3 * LAP - 2) == 3
    assert tdc.laps(10, 10 + LAP) == -1


def test_readout_codes_stages_plus_laps_and_catches_a_factor_of_two():
    words = conversions([(2, 10)] * 6)
    readout = tdc.Readout(50.0, 0.0, start_cleared=True)
    codes = [readout.step(w)["code"] for w in words]
    assert codes == [10 + 2 * LAP + 2 * 50] * 6
    half = tdc.Readout(25.0, 0.0, start_cleared=True)
    assert half.step(words[0])["code"] == 10 + 2 * LAP + 2 * 25


def test_readout_swapped_rings_read_otherwise():
    slow = fast = tdc.CLEARED
    slow += 2 * LAP + 10
    fast += 10
    right = tdc.Readout(50.0, 0.0, start_cleared=True).step(tdc.word_for(slow, fast))["code"]
    swapped = tdc.Readout(50.0, 0.0, start_cleared=True).step(tdc.word_for(fast, slow))["code"]
    assert right == 122 and swapped != right


def test_readout_rounding_keeps_the_sum():
    words = conversions([(1, 7)] * 32)
    readout = tdc.Readout(50.3, 0.0, start_cleared=True)
    codes = [readout.step(w)["code"] for w in words]
    assert set(codes) <= {63, 64} and abs(sum(codes) - 32 * 63.3) < 1


def test_readout_clear_offset_only_on_the_first_code():
    words = conversions([(1, 7)] * 3)
    readout = tdc.Readout(50.0, 2.0, start_cleared=True)
    outs = [readout.step(w) for w in words]
    assert [o["code"] for o in outs] == [65, 63, 63]
    assert [o["unshaped"] for o in outs] == [True, False, False]


def test_readout_timeout_and_early_saturate_and_clear():
    readout = tdc.Readout(50.0, 0.0, start_cleared=True)
    late = readout.step(tdc.word_for(100, 3, caught=0))
    assert late["code"] == readout.code_max and late["saturated"] and late["clear"]
    early = readout.step(tdc.word_for(100, 3, early=1, caught=0))
    assert early["code"] == -readout.code_max and early["saturated"] and early["clear"]


def test_readout_after_reset_asks_for_a_clear():
    readout = tdc.Readout(50.0, 0.0)
    first = readout.step(0)
    assert first["clear"] and not first["valid"]


def test_readout_zero_trim_is_the_mean_of_the_last_sixteen():
    readout = tdc.Readout(50.0, 0.0, start_cleared=True)
    assert readout.step(conversions([(0, 30)])[0], trim_req=True)["clear"]
    zero_words = conversions([(0, 99)] * 2 + [(0, 40)] * 8 + [(0, 42)] * 8)
    outs = [readout.step(w) for w in zero_words]
    assert all(o["zero"] for o in outs[:-1]) and not outs[-1]["zero"]
    assert not any(o["valid"] for o in outs)
    assert readout.trim == 41 << tdc.FRAC
    slow = fast = tdc.CLEARED + sum(LAP * 0 + s for s in [99, 99] + [40] * 8 + [42] * 8)
    after = readout.step(tdc.word_for(slow + 45, fast + 45))
    assert after["code"] == 4


def test_calibrate_recovers_step_and_lap():
    step, lap_time, offset = 6.2e-12, 330e-12, 300e-12
    rows = [(m, s) for m in range(0, 8) for s in (3, 9, 15)]
    words = conversions(rows)
    intervals = [step * (LAP * m + s) + lap_time * m + offset for m, s in rows]
    got_step, per_lap, clear_offset = tdc.calibrate(intervals, words, [False] * len(rows))
    assert got_step == pytest.approx(step, rel=1e-6)
    assert per_lap == pytest.approx(lap_time / step, rel=1e-6)
    assert clear_offset == 0.0


STEP, LAP_TIME, OFFSET = 6.2e-12, 330e-12, 300e-12
CAL_ROWS = [(m, s) for m in range(0, 8) for s in (3, 9, 15)]
CAL_INTERVALS = [STEP * (LAP * m + s) + LAP_TIME * m + OFFSET for m, s in CAL_ROWS]


def misread_words(periods_off):
    """Raw words of the CAL_ROWS conversions from cleared rings, the slow counter of conversion
    k reading periods_off(k) periods more than the ring ran (the next one starts where it did)."""
    slow = fast = tdc.CLEARED
    words = []
    for index, (laps_, extra) in enumerate(CAL_ROWS):
        slow += LAP * laps_ + extra
        fast += extra
        words.append(tdc.word_for(slow + LAP * periods_off(index), fast))
    return words


@pytest.mark.parametrize("first, second", [(5, 14), (14, 5)])
def test_calibrate_leaves_out_lap_misreads(first, second):
    # the counter of conversion FIRST reads one period more than the ring ran, SECOND one less
    words = misread_words(lambda index: (index == first) - (index == second))
    cleared = [False] * len(CAL_ROWS)
    dropped = []
    got_step, per_lap, _ = tdc.calibrate(CAL_INTERVALS, words, cleared, misread_laps=0.5,
                                         dropped=dropped)
    assert got_step == pytest.approx(STEP, rel=1e-6)
    assert per_lap == pytest.approx(LAP_TIME / STEP, rel=1e-6)
    assert sorted(dropped) == sorted([first, first + 1, second, second + 1])
    # without it the fit takes the misreads in and reads the lap otherwise
    _, plain, _ = tdc.calibrate(CAL_INTERVALS, words, cleared)
    assert abs(plain / per_lap - 1) > 0.01


def test_calibrate_refuses_a_calibration_mostly_misread():
    words = misread_words(lambda index: index % 4 == 1)
    with pytest.raises(MeasureError):
        tdc.calibrate(CAL_INTERVALS, words, [False] * len(CAL_ROWS), misread_laps=0.5)


def test_calibrate_skipped_conversions_still_carry_the_rings():
    step, lap_time, offset = 6.2e-12, 330e-12, 300e-12
    rows = [(m, s) for m in range(0, 8) for s in (3, 9, 15)]
    words = conversions(rows)
    intervals = [step * (LAP * m + s) + lap_time * m + offset for m, s in rows]
    use = [k % 3 != 1 for k in range(len(rows))]
    garbled = [t if u else float("nan") for t, u in zip(intervals, use)]
    got_step, per_lap, _ = tdc.calibrate(garbled, words, [False] * len(rows), use)
    assert got_step == pytest.approx(step, rel=1e-6)
    assert per_lap == pytest.approx(lap_time / step, rel=1e-6)
    # the kept words alone, each taken from where the last kept one stopped, fit no physical step
    kept = [k for k, u in enumerate(use) if u]
    with pytest.raises(MeasureError):
        tdc.calibrate([intervals[k] for k in kept], [words[k] for k in kept], [False] * len(kept))
    with pytest.raises(MeasureError):
        tdc.calibrate(garbled, words, [False] * len(rows))   # an unknown interval in the fit


def test_calibrate_refuses_bad_input():
    words = conversions([(1, 5)] * 8)
    with pytest.raises(MeasureError):
        tdc.calibrate([1e-9] * 7, words, [False] * 8)
    with pytest.raises(MeasureError):
        tdc.calibrate([1e-9] * 8, words, [False] * 8)   # one lap count only


def test_accumulated_error_known_and_empty():
    intervals = np.full(32, 150e-12)
    codes = np.full(32, 20.0)
    codes[0] += 1.5
    assert tdc.accumulated_error(codes, intervals, 1 / 7.5e-12, 0.0) == pytest.approx(1.5)
    assert tdc.accumulated_error(codes, intervals, 2 / 7.5e-12, 0.0) == pytest.approx(640 - 1.5)
    with pytest.raises(MeasureError):
        tdc.accumulated_error([], [], 1.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_misread_fit_drops_the_far_codes_in_both_orders(order):
    intervals = np.linspace(0.15e-9, 3e-9, 20)
    codes = intervals / 7e-12 + 3.0
    codes[5] += 10.0       # a lap misread's size is larger still; a late catch reads 6 to 15 off
    codes[12] -= 8.0
    slope, intercept, kept = tdc.fit_without_misreads(intervals[::order], codes[::order])
    assert 1e12 / slope == pytest.approx(7.0, rel=1e-9)
    assert intercept == pytest.approx(3.0, abs=1e-6)
    assert sorted(np.nonzero(~kept[::order])[0]) == [5, 12]


def test_misread_fit_keeps_a_clean_line_and_reads_a_doubled_slope():
    intervals = np.linspace(0.15e-9, 3e-9, 12)
    codes = intervals / 7e-12 + np.tile([0.8, -0.8], 6)      # dither within two steps stays
    slope, _, kept = tdc.fit_without_misreads(intervals, 2 * codes)
    assert 1e12 / slope == pytest.approx(3.5, rel=1e-3)
    _, _, kept = tdc.fit_without_misreads(intervals, codes)
    assert kept.all()


def test_misread_fit_refuses_bad_input():
    with pytest.raises(MeasureError):
        tdc.fit_without_misreads([], [])
    with pytest.raises(MeasureError):
        tdc.fit_without_misreads([1e-9, 2e-9, 3e-9], [1.0, 2.0])
    scattered = np.array([0, 9, -9, 9, -9, 9, -9, 9], dtype=float)
    with pytest.raises(MeasureError):
        tdc.fit_without_misreads(np.linspace(1e-9, 2e-9, 8), scattered)


@pytest.mark.parametrize("order", [1, -1])
def test_floor_in_both_orders(order):
    intervals = np.array([0.0, 0.1, 0.2, 0.3, 0.4]) * 1e-9
    codes = intervals / 7e-12
    codes[0] += 5
    got = tdc.floor_interval(intervals[::order], codes[::order], 1 / 7e-12, 0.0)
    assert got == pytest.approx(0.1e-9)


def test_floor_refuses_an_off_top():
    intervals = np.array([0.0, 0.1, 0.2]) * 1e-9
    codes = intervals / 7e-12
    codes[-1] += 5
    with pytest.raises(MeasureError):
        tdc.floor_interval(intervals, codes, 1 / 7e-12, 0.0)


def test_rtl_matches_the_transcription(tmp_path):
    generator = ROOT / "tests/cases/make_tdc_readout_vectors.py"
    committed = (ROOT / "tests/cases/tdc_readout_vectors.txt").read_text()
    subprocess.run([sys.executable, str(generator)], check=True, cwd=ROOT)
    assert (ROOT / "tests/cases/tdc_readout_vectors.txt").read_text() == committed
    done = subprocess.run(["sh", str(ROOT / "tests/rtl/run_tdc_readout.sh")], cwd=ROOT,
                          capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                               "TDC_RTL_BUILD": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "all match" in done.stdout


def test_rtl_bench_fails_on_a_wrong_vector(tmp_path):
    lines = (ROOT / "tests/cases/tdc_readout_vectors.txt").read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.startswith("#") and line.split()[3] == "1":
            fields = line.split()
            fields[2] = str(int(fields[2]) + 1)
            lines[index] = " ".join(fields)
            break
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sh", str(ROOT / "tests/rtl/run_tdc_readout.sh"), str(bad)], cwd=ROOT,
                          capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                               "TDC_RTL_BUILD": str(tmp_path)})
    assert done.returncode != 0


def _table(words_high, vdd=1.8, cycles=2):
    """A made-up wrdata table: START at 50 MHz and raw bits held at the values given a cycle."""
    t = np.linspace(0, cycles * tdc.PERIOD + tdc.FIRST, 40001)
    phase = (t - tdc.FIRST) % tdc.PERIOD
    start = np.where((t >= tdc.FIRST) & (phase < tdc.PERIOD / 2), vdd, 0.0)
    table = {"time": t, "v(start)": start}
    for name in tdc.RAW_NAMES:
        table[f"v({name})"] = np.zeros_like(t)
    for index, bits in enumerate(words_high):
        begin = tdc.FIRST + index * tdc.PERIOD
        span = (t >= begin) & (t < begin + tdc.PERIOD)
        for name in bits:
            table[f"v({name})"][span] = vdd
    return table


def test_capture_reads_the_raw_bits_before_each_fall():
    table = _table([["caught", "scnt0"], ["caught", "fcnt1", "stap0"]])
    words, _, _ = tdc.capture(table, [("a", 1e-9, False, False)] * 2, 1.8)
    assert words[0] == tdc.raw_word({n: int(n in ("caught", "scnt0")) for n in tdc.RAW_NAMES})
    assert words[1] == tdc.raw_word({n: int(n in ("caught", "fcnt1", "stap0"))
                                     for n in tdc.RAW_NAMES})


def test_capture_refuses_missing_falls_and_bits():
    table = _table([["caught"]], cycles=1)
    with pytest.raises(MeasureError):
        tdc.capture(table, [("a", 1e-9, False, False)] * 3, 1.8)
    del table["v(scnt0)"]
    with pytest.raises(KeyError):
        tdc.capture(table, [("a", 1e-9, False, False)], 1.8)


def test_ring_period_of_a_known_square_wave_and_too_few_periods():
    t = np.linspace(0, 10e-9, 200001)
    wave = np.where((t % 360e-12) < 180e-12, 1.8, 0.0)
    assert tdc.ring_period(t, wave, 0.9, [(1e-9, 9e-9)]) == pytest.approx(360e-12, rel=1e-3)
    double = np.where((t % 720e-12) < 360e-12, 1.8, 0.0)
    assert tdc.ring_period(t, double, 0.9, [(1e-9, 9e-9)]) == pytest.approx(720e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        tdc.ring_period(t, wave, 0.9, [(1e-9, 1.5e-9)])


def test_behavioural_tdc_through_the_readout(tmp_path):
    """model/tdc_behav.v read by rtl/tdc_readout.sv: 32 codes at 1.00 ns and 32 at 1.15 ns."""
    vvp = tmp_path / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/tdc_behav.v"),
                            str(ROOT / "rtl/tdc_readout.sv"),
                            str(ROOT / "tests/rtl/tdc_model_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and "tdc_model_tb: pass" in run.stdout, run.stdout + run.stderr
