"""Tests of the logic bench's own measurement code (benches/logic.py) and of the DCO table fit
(model/logic/dco_table.py): known answers, unequal values in both orders where a worst is
picked, and missing or garbled inputs, which must fail."""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "logic"))
import dco_table  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

READS = ["STATE", "FLAGS"]


def write_log(path, rows):
    """rows: (dt_ps, period_ps, state, flags), one a cycle from cycle 1."""
    lines = []
    for k, (dt, period, state, flags) in enumerate(rows, 1):
        lines.append(f"{k} {k * 20000.0 - 10000.0:.1f} {dt:.3f} {period:.4f} 180 30 150 0 1 14 -1.000 "
                     f"{state} {flags}")
    path.write_text("\n".join(lines) + "\n")


# ---- parse_log

def test_parse_log_reads_fields_and_status(tmp_path):
    log = tmp_path / "case.log"
    write_log(log, [(1000.0, 1400.0, 7, 0), (1003.5, 1401.0, 7, 8)])
    rows = logic.parse_log(log, READS)
    assert len(rows) == 2
    assert rows[1]["dt_ps"] == 1003.5 and rows[1]["period_ps"] == 1401.0
    assert rows[1]["STATE"] == 7 and rows[1]["FLAGS"] == 8
    assert rows[0]["cycle"] == 1 and rows[1]["mod"] == 14


def test_parse_log_missing_file_fails(tmp_path):
    with pytest.raises(logic.LogError):
        logic.parse_log(tmp_path / "none.log", READS)


def test_parse_log_empty_fails(tmp_path):
    log = tmp_path / "case.log"
    log.write_text("")
    with pytest.raises(logic.LogError):
        logic.parse_log(log, READS)


def test_parse_log_garbled_line_fails(tmp_path):
    log = tmp_path / "case.log"
    write_log(log, [(1000.0, 1400.0, 7, 0)] * 3)
    lines = log.read_text().splitlines()
    lines[1] = lines[1].replace("1400.0000", "14x0.0")
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogError):
        logic.parse_log(log, READS)


def test_parse_log_short_line_fails(tmp_path):
    log = tmp_path / "case.log"
    write_log(log, [(1000.0, 1400.0, 7, 0)] * 3)
    lines = log.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogError):
        logic.parse_log(log, READS)


def test_parse_log_missing_cycle_fails(tmp_path):
    log = tmp_path / "case.log"
    write_log(log, [(1000.0, 1400.0, 7, 0)] * 4)
    lines = log.read_text().splitlines()
    del lines[2]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.LogError):
        logic.parse_log(log, READS)


def test_fill_status_takes_the_fall_before(tmp_path):
    log = tmp_path / "case.log"
    write_log(log, [(1000.0, 1400.0, 5, 0), (1000.0, 1400.0, 7, 0)])
    text = log.read_text().splitlines()
    text[1] = " ".join(text[1].split()[:-2] + ["-", "-"])
    log.write_text("\n".join(text) + "\n")
    rows = logic.fill_status(logic.parse_log(log, READS), READS)
    assert rows[1]["STATE"] == 5


# ---- measurements

def rows_of(periods, dts=None, states=None):
    dts = dts or [1000.0] * len(periods)
    states = states or [7] * len(periods)
    return [{"cycle": k + 1, "t_ps": 20000.0 * k, "dt_ps": dt, "period_ps": p, "STATE": s,
             "FLAGS": 0} for k, (p, dt, s) in enumerate(zip(periods, dts, states))]


def test_mean_frequency_known_answer():
    rows = rows_of([1000.0, 2000.0])
    assert logic.mean_frequency_mhz(rows, 0, 2) == pytest.approx((1000.0 + 500.0) / 2)
    with pytest.raises(logic.LogError):
        logic.mean_frequency_mhz(rows_of([0.0, 0.0]), 0, 2)


def test_ppm_sign_and_size():
    assert logic.ppm(700.07, 700.0) == pytest.approx(100.0)
    assert logic.ppm(699.93, 700.0) == pytest.approx(-100.0)


def test_settle_index_finds_the_first_window_that_stays():
    target = 1e6 / 1400.0
    off = 1400.0 * (1 - 200e-6)        # 200 ppm fast
    rows = rows_of([off] * 100 + [1400.0] * 50 + [off] * 50 + [1400.0] * 200)
    # the first good window (100) does not stay; the one from 200 does
    assert logic.settle_index(rows, target, 50.0, 0) == 200
    assert logic.settle_index(rows, target, 50.0, 0, stop=150) == 100
    assert logic.settle_index(rows_of([off] * 400), target, 50.0, 0) is None


def test_settle_index_limit_catches_twice_the_error():
    target = 1e6 / 1400.0
    rows = rows_of([1400.0 * (1 - 40e-6)] * 200)
    assert logic.settle_index(rows, target, 50.0, 0) == 0
    rows = rows_of([1400.0 * (1 - 80e-6)] * 200)
    assert logic.settle_index(rows, target, 50.0, 0) is None


@pytest.mark.parametrize("order", [1, -1])
def test_edge_spread_picks_the_worst_edge_in_either_order(order):
    dts = [1000.0] * 9 + [1014.0] + [1000.0] * 9 + [993.0]
    dts = dts[::order]
    spread, median = logic.edge_spread_ps(rows_of([1400.0] * 20, dts), 0, 20)
    assert median == 1000.0
    assert spread == pytest.approx(14.0)


def test_edge_spread_missing_edges_fail():
    dts = [-1.0] * 15 + [1000.0] * 5
    with pytest.raises(logic.LogError):
        logic.edge_spread_ps(rows_of([1400.0] * 20, dts), 0, 20)


def test_fcw_words():
    assert logic.fcw_words(14.25) == (0x0000, (14 << 4) | 0x4, 14.25)
    lo, hi, value = logic.fcw_words(12 + 1 / 64)
    assert (hi >> 4, ((hi & 0xF) << 16) | lo) == (12, 2**14)
    assert logic.fcw_words(16.0) == (0, 16 << 4, 16.0)


# ---- a case checker on a known log: O1 with a factor of two in the spread

class FakeRunner:
    def __init__(self, rows):
        self.rows = rows
        self.tables = {"tt": None}

    def run(self, name, script, corner="tt", analog=None, reads=None, timeout=None):
        return self.rows


def locked_rows(spread_ps):
    periods = [1e6 / (14.25 * 50.0)] * 2000
    dts = [1000.0 + (spread_ps if k % 7 == 0 else 0.0) for k in range(2000)]
    states = [6] * 500 + [7] * 1500
    return rows_of(periods, dts, states)


def test_case_edges_passes_within_two_steps_and_fails_at_twice(monkeypatch):
    monkeypatch.setattr(logic, "start_writes", lambda *a, **k: 11)
    failures, _ = logic.case_edges(FakeRunner(locked_rows(10.0)), 14.25)
    assert failures == []
    failures, _ = logic.case_edges(FakeRunner(locked_rows(20.0)), 14.25)
    assert failures and "limit 14" in failures[0]


# ---- DCO table

CORNERS = ROOT / "tests" / "cases" / "dco_corners.txt"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_table_fit_reproduces_the_typed_figures(corner):
    figures = dco_table.read_corners(CORNERS)[corner]
    _, table = dco_table.fit(figures)
    got = dco_table.figures_of(table)
    assert got["fmin_mhz"] == pytest.approx(figures["fmin_mhz"], rel=1e-6)
    assert got["fmax_mhz"] == pytest.approx(figures["fmax_mhz"], rel=1e-6)
    assert got["fine_lsb_khz_800"] == pytest.approx(figures["fine_lsb_khz_800"], rel=0.03)
    # the least fine range in band steps sits at the typed pair
    pair = int(figures["least_pair"])
    lo = dco_table.frequency_mhz(table, pair, 0)
    hi = dco_table.frequency_mhz(table, pair, 64)
    nxt = dco_table.frequency_mhz(table, pair + 1, 0)
    assert (hi - lo) / (nxt - lo) == pytest.approx(figures["fine_range_steps_min"], rel=0.02)
    # codes grow with frequency
    assert all(table[b][0] > table[b + 1][0] for b in range(255))
    assert all(t0 > t64 for t0, t64 in table)


def test_read_corners_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        dco_table.read_corners(tmp_path / "none.txt")


@pytest.mark.parametrize("line", ["tt 376.6 1503.9 236.9 0.709 2.70",
                                  "tt 376.6 1503.9 236.9 0.709 2.70 abc",
                                  "tt 376.6 -1503.9 236.9 0.709 2.70 123",
                                  "tt 1503.9 376.6 236.9 0.709 2.70 123"])
def test_read_corners_garbled_line_fails(tmp_path, line):
    path = tmp_path / "corners.txt"
    path.write_text("# corner figures\n" + line + "\n")
    with pytest.raises(ValueError):
        dco_table.read_corners(path)


def test_band_step_units_known_answer():
    figures = dco_table.read_corners(CORNERS)["tt"]
    _, table = dco_table.fit(figures)
    step = logic.band_step_units(table, 16.0)
    # near 800 MHz the typed band step is 0.709 % over a 236.9 kHz fine LSB: 23.9 units
    assert 21 <= step <= 26
    assert math.isfinite(step)


# ---- monitor status

def monitor_rows(n, close, edges, mod_sum, mean_q4, dt=1001.0):
    rows = rows_of([1398.6] * n, [dt] * n)
    for k, row in enumerate(rows):
        after = k >= close
        row.update({"MON_EDGES": edges if after else 0,
                    "MON_MODSUM": (mod_sum & 0xFFFF) if after else 0,
                    "MON_VALID": ((mod_sum >> 16) << 14 | edges) if after else 0,
                    "MON_MEAN": (mean_q4 & 0xFFFF) if after else 0,
                    "MON_SPREAD": 2 if after else 0, "MON_STEP_FS": 7000,
                    "MON_MEAN_FS": 0, "MON_SPREAD_FS": 0})
    return rows


def test_last_close_and_monitor_window_known_answer():
    rows = monitor_rows(9000, 8300, 8192, 117146, 143 * 16 + 8)
    assert logic.last_close(rows, 9000) == 8300
    m = logic.monitor_window(rows, 8300 - 8192, 8300)
    assert m["mod_sum"] == 117146          # bits 17:16 from MON_VALID
    assert m["valid"] == 8192
    assert m["mean"] == pytest.approx(143.5)
    assert m["dt_mean"] == pytest.approx(1001.0)


def test_monitor_window_negative_mean_and_missing_edges():
    rows = monitor_rows(200, 100, 64, 915, -3 * 16)
    assert logic.monitor_window(rows, 36, 100)["mean"] == pytest.approx(-3.0)
    rows = monitor_rows(200, 100, 64, 915, 0, dt=-1.0)
    with pytest.raises(logic.LogError):
        logic.monitor_window(rows, 36, 100)


def test_last_close_none_when_nothing_changed():
    rows = monitor_rows(100, 1000, 64, 915, 0)
    assert logic.last_close(rows, 100) is None


# ---- first modulus of the ALIGN release

def test_first_modulus_k_centres_the_first_divd():
    analog = logic.Analog()
    # DIV path 150 + DTC 250 + 150 codes of 5 ps = 1150 ps against T0 300 ps at 14.25
    # (Tdco 1403.5 ps): 850 / 1403.5 - 0.5 = 0.106, k = 0
    assert logic.first_modulus_k(14.25, analog, 150) == 0
    # D0 400: 2400 ps, 2100 / 1403.5 - 0.5 = 0.996, k = 1; one DCO period more, k = 2
    assert logic.first_modulus_k(14.25, analog, 400) == 1
    assert logic.first_modulus_k(14.25, analog, 400 + round(1403.5 / 5)) == 2
    # the sign: a delay under T0 asks for a longer first cycle (k < 0)
    assert logic.first_modulus_k(14.25, logic.Analog(d_div_ps=0.0, dtc_offset_ps=0.0), 0) == -1


def test_first_modulus_k_outside_the_field_fails():
    with pytest.raises(ValueError):
        logic.first_modulus_k(12.0, logic.Analog(), 1023 * 8)


def test_the_bench_writes_the_lms_steps_reset_value():
    import re
    text = (ROOT / "rtl" / "regs.sv").read_text()
    found = re.findall(r"mu_shift\s*<=\s*4'd(\d+);", text)
    assert found == [str(logic.MU_SHIFT_RESET)]


def test_first_divd_reads_early_and_late_edges():
    rows = [{"lead_ps": -1.0, "dt_ps": -1.0}, {"lead_ps": 150.0, "dt_ps": 900.0},
            {"lead_ps": -1.0, "dt_ps": 400.0}]
    # an early DIVD 150 ps before its REF rise is 450 ps before a T0 of 300 ps
    assert logic.first_divd_ps(rows, 0, 300.0) == pytest.approx(-450.0)
    # a late one 400 ps after the rise is 100 ps after T0
    assert logic.first_divd_ps(rows, 2, 300.0) == pytest.approx(100.0)
    # none in the span
    assert logic.first_divd_ps(rows, 0, 300.0, span=1) is None
