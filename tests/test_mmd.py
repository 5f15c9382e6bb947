import numpy as np
import pytest

from norsha import measure, mmd
from norsha.measure import MeasureError

PERIOD = 1e-9
FIRST = 0.5e-9
STEP = 2e-12
VDD = 1.8


def time_axis(edges):
    return np.arange(0, FIRST + (edges + 2) * PERIOD, STEP)


def square(t, highs, ramp=20e-12):
    """A 0/1.8 V wave with linear ramps, high over each (start, end) in HIGHS."""
    v = np.zeros_like(t)
    for start, end in highs:
        up = np.clip((t - start) / ramp, 0, 1)
        down = np.clip((t - end) / ramp, 0, 1)
        v = np.maximum(v, (up - down) * VDD)
    return v


def clock(t, edges):
    return square(t, [(FIRST + i * PERIOD, FIRST + (i + 0.5) * PERIOD) for i in range(edges)])


def divider(t, launch_edges, delay, high=3):
    return square(t, [(FIRST + i * PERIOD + delay, FIRST + (i + high) * PERIOD + delay)
                      for i in launch_edges])


def pins(t, changes):
    """Three mod pins (MSB first) holding each (time, code) from its time on."""
    bits = []
    for bit in (2, 1, 0):
        highs = []
        for k, (start, code) in enumerate(changes):
            end = changes[k + 1][0] if k + 1 < len(changes) else t[-1] + 1
            if (code >> bit) & 1:
                highs.append((start, end))
        bits.append(square(t, highs, ramp=50e-12))
    return bits


def edges_of(t, clk, div):
    return measure.crossings(t, clk, VDD / 2, "rise"), measure.crossings(t, div, VDD / 2, "rise")


def test_counts_between_known_div_edges():
    t = time_axis(60)
    clk_rises, div_rises = edges_of(t, clock(t, 60), divider(t, [5, 17, 30, 46], 200e-12))
    assert list(mmd.counts_between(clk_rises, div_rises)) == [12, 13, 16]


def test_launch_delay_is_from_the_last_rising_clk_edge():
    t = time_axis(40)
    clk_rises, div_rises = edges_of(t, clock(t, 40), divider(t, [3, 17, 31], 230e-12))
    # a falling-edge reference would read 230 - 500 ps; a doubled one 460 ps
    assert mmd.launch_delays(clk_rises, div_rises) == pytest.approx([230e-12] * 3, abs=1e-12)


def test_latency_counts_edges_from_the_release():
    t = time_axis(40)
    clk_rises, div_rises = edges_of(t, clock(t, 40), divider(t, [3, 19], 250e-12))
    release = FIRST + 5.5 * PERIOD
    edges, first = mmd.latency(clk_rises, release, div_rises)
    assert edges == 14          # edges 6 ... 19
    assert first == pytest.approx(FIRST + 19 * PERIOD + 250e-12 + 10e-12, abs=1e-12)  # mid-ramp
    with pytest.raises(MeasureError):
        mmd.latency(clk_rises, FIRST + 30 * PERIOD, div_rises)


def test_sampled_modulus_reads_msb_first():
    t = time_axis(20)
    bits = pins(t, [(0.0, 4), (5e-9, 1), (10e-9, 0), (15e-9, 3)])
    at = [2e-9, 7e-9, 12e-9, 17e-9]
    assert list(mmd.sampled_modulus(t, bits, at, VDD / 2)) == [16, 13, 12, 15]


def test_sampled_modulus_refuses_bad_input():
    t = time_axis(20)
    with pytest.raises(MeasureError):
        mmd.sampled_modulus(t, pins(t, [(0.0, 5)]), [2e-9], VDD / 2)
    with pytest.raises(MeasureError):
        mmd.sampled_modulus(t, pins(t, [(0.0, 2)])[:2], [2e-9], VDD / 2)
    with pytest.raises(MeasureError):
        mmd.sampled_modulus(t, pins(t, [(0.0, 2)]), [t[-1] + 1e-9], VDD / 2)
    garbled = pins(t, [(0.0, 2)])
    garbled[1][10] = np.nan
    with pytest.raises(MeasureError):
        mmd.sampled_modulus(t, garbled, [2e-9], VDD / 2)


def run(moduli_pins, launch_edges, held, delay=240e-12, edges=90):
    t = time_axis(edges)
    clk_rises, div_rises = edges_of(t, clock(t, edges), divider(t, launch_edges, delay))
    bits = pins(t, moduli_pins)
    return mmd.check_run(clk_rises, div_rises, held,
                         lambda at: mmd.sampled_modulus(t, bits, at, VDD / 2))


def test_check_run_passes_a_right_divider_and_catches_one_wrong_period():
    at = lambda edge: FIRST + edge * PERIOD
    release = at(2.5)
    codes = [(0.0, 2), (at(8.5), 0), (at(20.5), 4), (at(32.5), 1)]
    # release: 14 edges to edge 16; then 12 to 28, 16 to 44, 13 to 57
    errors, rows = run(codes, [16, 28, 44, 57], [(0.0, release)])
    assert errors == 0
    assert [row[2:] for row in rows if row[0] == "period"] == [(12, 12), (16, 16), (13, 13)]
    assert [row[2:] for row in rows if row[0] == "release"] == [(14, 14)]
    errors, rows = run(codes, [16, 28, 45, 57], [(0.0, release)])
    assert errors == 2          # 17 for 16, then 12 for 13
    errors, rows = run(codes, [15, 27, 43, 56], [(0.0, release)])
    assert errors == 1          # the release latency alone is one edge short


def test_check_run_flags_a_div_edge_while_held():
    at = lambda edge: FIRST + edge * PERIOD
    codes = [(0.0, 0)]
    errors, rows = run(codes, [1, 14, 26, 38], [(0.0, at(2.5))])
    assert errors == 1
    assert [row[0] for row in rows] == ["held", "period", "period", "release"]
    errors, rows = run(codes, [14, 26, 30, 49], [(0.0, at(2.5)), (at(28.5), at(37.5))])
    assert errors == 1
    assert [row[0] for row in rows].count("held") == 1
    assert [row[2:] for row in rows if row[0] == "release"] == [(12, 12), (12, 12)]


def test_held_windows_from_sync_edges():
    assert mmd.held_windows([], [5.0], 0.0, 10.0) == [(0.0, 5.0)]
    assert mmd.held_windows([6.0], [5.0, 8.0], 0.0, 10.0) == [(0.0, 5.0), (6.0, 8.0)]
    assert mmd.held_windows([6.0], [], 0.0, 10.0) == [(6.0, 10.0)]
    with pytest.raises(MeasureError):
        mmd.held_windows([1.0, 2.0], [5.0], 0.0, 10.0)


def test_plan_places_div_edges_by_the_moduli():
    moduli = [14, 12, 16, 13, 15, 12]
    p = mmd.plan(1e-9, 1e-9, moduli, 6, 3)
    assert p.div_edges[0] == 12 + 14
    steps = np.diff(p.div_edges).tolist()
    # the period of modulus 13 is cut by the restart; after the release it runs again
    assert steps[:2] == [12, 16]
    assert steps[-2:] == [15, 12]
    assert [code for _, code in p.mods] == [m - 12 for m in moduli]
    assert [m for _, m in p.releases] == [14, 13]
    assert [level for _, level in p.sync] == [1, 0, 1, 0]
    # every code change lies 6.4 periods after the DIV edge or release before it
    for (when, _), edge in zip(p.mods[1:4], [12, 26, 38]):
        assert when == pytest.approx(1e-9 + (edge + 6 + mmd.EVENT_PHASE) * 1e-9)


def test_plan_refuses_bad_sequences():
    with pytest.raises(MeasureError):
        mmd.plan(1e-9, 1e-9, [12, 17, 12], 6, 1)
    with pytest.raises(MeasureError):
        mmd.plan(1e-9, 1e-9, [12, 13, 14], 6, 2)
    with pytest.raises(MeasureError):
        mmd.plan(1e-9, 1e-9, [12, 13, 14, 15], 10, 1)


def test_pwl_levels_and_inversion():
    text = mmd.pwl([(0.0, 1), (1e-9, 0)], 0, 1.8, 1e-10)
    assert [float(x) for x in text.split()] == pytest.approx([0, 1.8, 1e-9, 1.8, 1.1e-9, 0])
    text = mmd.pwl([(0.0, 1), (1e-9, 0)], 0, 1.8, 1e-10, invert=True)
    assert [float(x) for x in text.split()][1::2] == [0, 0, 1.8]
    with pytest.raises(MeasureError):
        mmd.pwl([(0.0, 1), (1e-9, 0), (1.05e-9, 1)], 0, 1.8, 1e-10)


def fake_kit(root):
    combined = root / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners/tt", "corners/ss", "corners/ff", "rescap"):
        (combined / folder).mkdir(parents=True, exist_ok=True)
    for process in ("tt", "ss", "ff"):
        (combined / "corners" / f"{process}.spice").write_text("*\n")
        (combined / "corners" / process / "specialized_cells.spice").write_text("*\n")
        (combined / "continuous" / f"parameters_fet_{process}.spice").write_text("*\n")
    for rescap in ("nom", "high", "low"):
        for kind in ("res", "cap"):
            (combined / "continuous" / f"parameters_{kind}_{rescap}.spice").write_text("*\n")
    for name in ("models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        (combined / "continuous" / f"{name}.spice").write_text("*\n")
    for name in ("res_typical__cap_typical", "res_high__cap_high", "res_low__cap_low"):
        (combined / "rescap" / f"{name}.spice").write_text("*\n")
        (combined / "rescap" / f"{name}__lin.spice").write_text("*\n")


def test_corner_header_names_the_corner_files(tmp_path):
    fake_kit(tmp_path)
    ss = mmd.corner_header("ss", pdk_root=tmp_path)
    assert "parameters_fet_ss.spice" in ss and "parameters_res_high.spice" in ss
    assert "rescap/res_high__cap_high__lin.spice" in ss and "corners/ss/specialized_cells" in ss
    assert ".temp 125" in ss and ".param vdd=1.71" in ss
    ff = mmd.corner_header("ff", pdk_root=tmp_path)
    assert "parameters_cap_low.spice" in ff and ".temp -40" in ff and ".param vdd=1.89" in ff
    tt = mmd.corner_header("tt", pdk_root=tmp_path)
    assert "res_typical__cap_typical.spice" in tt and ".param vdd=1.8" in tt
    # model files before the corner file, which uses their parameters
    assert tt.index("models_fet") < tt.index("corners/tt.spice")


def test_corner_header_refuses_unknown_or_missing(tmp_path, monkeypatch):
    fake_kit(tmp_path)
    with pytest.raises(MeasureError):
        mmd.corner_header("nokit", pdk_root=tmp_path)
    (tmp_path / "sky130A/libs.tech/combined/corners/ss/specialized_cells.spice").unlink()
    with pytest.raises(MeasureError):
        mmd.corner_header("ss", pdk_root=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        mmd.corner_header("tt")
