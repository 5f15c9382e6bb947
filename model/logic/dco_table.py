"""Band and fine table of the behavioural DCO for the logic benches.

The DCO's period falls as capacitance is switched off its ring nodes. Counting that capacitance
in fine units, a code removes u = sum of band bit weights + fine, with band bit i worth R*2^i
fine units (R = band step over fine unit near 800 MHz), and the bit whose carry gives the least
fine range in band steps made heavier so that its carry step is 64 / fine_range_steps_min units.
The ring's sensitivity dT/du grows with the period as (T/T800)^p:

    dT/du = -c800 * (T / T800)^p,   T(0) = 1/fmin,   T(u_max) = 1/fmax,

c800 being the fine unit in period at 800 MHz; p is fitted so that both ends hold. The table has
one line a band: band, period at fine 0 and at fine 64 in ps; the Verilog DCO interpolates the
fine code linearly between them (the fine bank spans under 3 % of the period).
"""
import math
from pathlib import Path

T800_PS = 1250.0
FINE_UNITS = 64
BANDS = 256
FIELDS = ("corner", "fmin_mhz", "fmax_mhz", "fine_lsb_khz_800", "band_step_pct_800",
          "fine_range_steps_min", "least_pair")


def read_corners(path):
    """Corner figures from a table of FIELDS, one corner a line, '#' comments."""
    corners = {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != len(FIELDS):
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected {len(FIELDS)}")
        values = {}
        for name, word in zip(FIELDS[1:], words[1:]):
            value = float(word)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{path}:{number}: {name} = {word} is not a positive number")
            values[name] = value
        if values["fmax_mhz"] <= values["fmin_mhz"]:
            raise ValueError(f"{path}:{number}: fmax is not above fmin")
        corners[words[0]] = values
    if not corners:
        raise ValueError(f"{path}: no corner lines")
    return corners


def band_weights(figures):
    """Fine units removed by each band bit."""
    c800 = T800_PS * figures["fine_lsb_khz_800"] * 1e3 / 800e6
    ratio = T800_PS * figures["band_step_pct_800"] / 100.0 / c800
    pair = int(figures["least_pair"])
    carry_bit = 0
    while (pair >> carry_bit) & 1:
        carry_bit += 1
    weights = [ratio * 2 ** i for i in range(8)]
    # the carry step is w_c - sum(lower weights) = ratio + extra
    extra = FINE_UNITS / figures["fine_range_steps_min"] - ratio
    weights[carry_bit] += extra
    return c800, ratio, weights


def removed_units(weights, band, fine):
    return sum(w for i, w in enumerate(weights) if (band >> i) & 1) + fine


def _period(u, t_max, c800, p):
    """Closed form of dT/du = -c800 (T/T800)^p from T(0) = t_max."""
    a = c800 * T800_PS ** (-p)
    if abs(1.0 - p) < 1e-9:
        return t_max * math.exp(-a * u)
    q = 1.0 - p
    base = t_max ** q - q * a * u
    if base <= 0:
        return 0.0
    return base ** (1.0 / q)


def fit(figures):
    """Returns (p, table): table[b] = (period at fine 0, period at fine 64) in ps."""
    c800, _, weights = band_weights(figures)
    t_max = 1e6 / figures["fmin_mhz"]
    t_min = 1e6 / figures["fmax_mhz"]
    u_max = removed_units(weights, BANDS - 1, FINE_UNITS)
    # T(u_max) is not monotonic in p over a wide span: take the root nearest p = 0
    def miss(p):
        return _period(u_max, t_max, c800, p) - t_min
    grid = [k / 20.0 for k in range(-160, 161)]
    brackets = [(a, b) for a, b in zip(grid, grid[1:]) if miss(a) * miss(b) < 0]
    if not brackets:
        raise ValueError("no sensitivity exponent fits fmin and fmax")
    low, high = min(brackets, key=lambda ab: abs(ab[0] + ab[1]))
    for _ in range(100):
        mid = 0.5 * (low + high)
        if miss(low) * miss(mid) <= 0:
            high = mid
        else:
            low = mid
    p = 0.5 * (low + high)
    table = [(_period(removed_units(weights, b, 0), t_max, c800, p),
              _period(removed_units(weights, b, FINE_UNITS), t_max, c800, p))
             for b in range(BANDS)]
    return p, table


def frequency_mhz(table, band, fine):
    t0, t64 = table[band]
    return 1e6 / (t0 + (t64 - t0) * fine / FINE_UNITS)


def figures_of(table, window=(600.0, 800.0)):
    """The DCO note's figures read back from a table, to check the fit."""
    fmin = frequency_mhz(table, 0, 0)
    fmax = frequency_mhz(table, BANDS - 1, FINE_UNITS)
    least = None
    for b in range(BANDS - 1):
        lo, hi = frequency_mhz(table, b, 0), frequency_mhz(table, b, FINE_UNITS)
        nxt = frequency_mhz(table, b + 1, 0)
        if hi < window[0] or lo > window[1]:
            continue
        steps = (hi - lo) / (nxt - lo)
        if least is None or steps < least[0]:
            least = (steps, b)
    b800 = min(range(BANDS), key=lambda b: abs(frequency_mhz(table, b, 32) - 800.0))
    lsb_khz = (frequency_mhz(table, b800, 33) - frequency_mhz(table, b800, 32)) * 1e3
    return {"fmin_mhz": fmin, "fmax_mhz": fmax, "fine_lsb_khz_800": lsb_khz,
            "fine_range_steps_min": least[0], "least_pair": least[1]}


def write_table(table, path, header=""):
    lines = [f"// {header}" if header else "// behavioural DCO table",
             "// written by model/logic/dco_table.py: band period_fine0_ps period_fine64_ps"]
    lines += [f"{b} {t0:.4f} {t64:.4f}" for b, (t0, t64) in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: dco_table.py CORNERS_FILE CORNER OUT_TABLE")
        return 2
    corners = read_corners(argv[1])
    if argv[2] not in corners:
        print(f"no corner {argv[2]} in {argv[1]}")
        return 1
    p, table = fit(corners[argv[2]])
    write_table(table, argv[3], f"corner {argv[2]}, sensitivity exponent p = {p:.4f}")
    print(f"corner {argv[2]}: p = {p:.4f}", figures_of(table))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
