"""Residual grid of the search path: the logic bench's residual case (the DCO moved by a fixed
offset on entering ALIGN) over the three corners, four words and +-0.64 % and +-0.86 %, run on
norsha_logic around the behavioural blocks of the logic bench. Prints one line a miss (back to
the search, or 50 ppm not reached within 20 us of ALIGN) and `misses = N of M`. It widens the
bench's own residual cases (tt, FCW 12.0 and 16.0); it gates nothing.

Run from the project's root: python3 model/logic/residual_grid.py [build folder]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "logic"))
import dco_table  # noqa: E402
import logic as bench  # noqa: E402

WORDS = (12.0, 13.3, 14.7, 16.0)
OFFSETS_PCT = (0.64, -0.64, 0.86, -0.86)


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "logic" / "residual_grid"
    build.mkdir(parents=True, exist_ok=True)
    corners = dco_table.read_corners(ROOT / "tests" / "cases" / "dco_corners.txt")
    tables = {c: dco_table.fit(corners[c])[1] for c in ("tt", "ss", "ff")}
    runner = bench.Runner(build, tables)
    misses = runs = 0
    for corner in ("tt", "ss", "ff"):
        for fcw in WORDS:
            for offset in OFFSETS_PCT:
                rows = bench.lock_run(runner, f"grid_{corner}_{fcw}_{offset:+.2f}", fcw, 1700,
                                      corner=corner,
                                      events=[f"drift_at {bench.ALIGN} {offset * 1e4:.1f}"])
                target = bench.fcw_words(fcw)[2] * bench.F_REF_MHZ
                i_align = bench.first_index(rows, lambda r: r["STATE"] == bench.ALIGN)
                if i_align is None:
                    raise SystemExit(f"{corner} {fcw} {offset}: never reached ALIGN")
                back = bench.first_index(rows, lambda r: r["STATE"] in (bench.BAND, bench.FINE),
                                         i_align)
                i_lock = bench.settle_index(rows, target, 50.0, i_align)
                took = None if i_lock is None else (rows[i_lock]["t_ps"] - rows[i_align]["t_ps"]) * 1e-6
                runs += 1
                if back is not None or took is None or took > 20.0:
                    misses += 1
                    print(f"miss {corner} FCW {fcw} {offset:+.2f} %: back to the search at "
                          f"{back}, 50 ppm after {took} us")
    print(f"misses = {misses} of {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
