"""Tuning curves of the DCO at each corner, from the DCO bench's results (make plot-dco)."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def main(runs, output, label):
    found = sorted(Path(runs).glob("*/spec/dco/*/dco_results.json"))
    results = [json.loads(path.read_text()) for path in found]
    results = [result for result in results if result["wire_scale"] == 1]
    corners = {result["corner"]: result for result in results}
    if not {"tt", "ss", "ff"} <= set(corners):
        raise SystemExit(f"plot_dco: need the tt, ss and ff results under {runs}, "
                         f"found {sorted(corners)}")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.axhspan(600, 800, color="0.9", label="600-800 MHz")
    bands = np.arange(256)
    for corner in ("ss", "tt", "ff"):
        result = corners[corner]
        low = np.array(result["predicted_low_hz"]) / 1e6
        high = np.array(result["predicted_high_hz"]) / 1e6
        axis.fill_between(bands, low, high, color=COLOURS[corner], alpha=0.35, lw=0)
        axis.plot(bands, low, color=COLOURS[corner], lw=0.8, label=f"{corner}, predicted")
        points = np.array(result["simulated"])
        axis.plot(points[:, 0], points[:, 2] / 1e6, ".", color=COLOURS[corner], ms=4)
    axis.plot([], [], "k.", ms=4, label="simulated codes")
    axis.set_xlabel("band code (fine 0 to 64 shaded)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(0, 255)
    axis.set_title(f"DCO tuning, schematic: {label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_dco.py RUNS_FOLDER OUTPUT_PNG RUN_LABEL")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
