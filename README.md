# NORSHA

NORSHA is a fractional-N all-digital PLL for SoC clocking in SKY130: a 50 MHz reference in,
a 600 to 800 MHz clock out, at 1.8 V ±5 % from −40 to 125 °C. A ring DCO with binary
capacitor bands and a thermometer fine bank is divided by a TSPC multi-modulus divider
(12…16) that a first-order MASH steps; a capacitor-loaded inverter-chain DTC cancels the
fractional ramp, and a gated-ring Vernier TDC, whose rings hold their phase between
measurements, shapes its quantisation error to first order. A digital PI loop filter in
SystemVerilog closes the loop. Every analog block is a hand-written SPICE subcircuit on the
kit's devices.

```
REF_IN ─50Ω─▶ refbuf ──REFCK──────────────────────────▶ START ┐ tdc: slow and fast gated rings,
                │                                               │ arbiters, lap counters ──▶ logic
                │            ┌─▶ dtc ──DIVD────────────▶ STOP  ┘
                │            │
                │   dco ──▶ mmd (÷12…16) ─DIV─┘     dco ──▶ outbuf ──▶ CKOUT (250 fF)
                │    ▲ band (8 bits), fine (64 units)
                └──▶ logic (REFCK): sequencer, PI, MASH-1, DTC code, TDC readout, registers
bias (beta multiplier) ──▶ dco (light starving)
```

## Results

Figures from the schematic (hand-written SPICE with junction areas and estimated wire loads)
or from the behavioural model, each with the run that made it; nothing is drawn or extracted yet.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest DCO frequency, MHz | ≤ 600 | 376.6 | 246.1 | 576.8 | DCO bench, schematic |
| highest DCO frequency, MHz | ≥ 800 | 1503.9 | 1117.8 | 2002.9 | DCO bench, schematic |
| least band overlap, % | ≥ 5 | 63.0 (62.5 in 5 mismatch samples) | 38.9 | 70.5 | DCO bench, schematic |
| DTC span, ns | ≥ 1.7 at ff | 2.98 | 3.61 | 2.61 | DTC bench, schematic |
| TDC step, ps | ≤ 15 at ss | 6.68 | 6.82 | not run | TDC calibration in the loop bench's fit, schematic; the TDC bench itself does not complete |
| frequency error after the +250 ps step, ppm | ≤ 50 | 14.6 | not run | not run | loop bench, settling run: DTC, TDC and refbuf schematic, DCO and divider model |
| cycles with a wrong count or sign, of ten | 0 | 0 | not run | not run | loop bench, cycles run: every analog block schematic |
| analog power, mW | ≤ 22 at tt | 5.53 | | | loop bench, cycles run, schematic |
| settling of the +250 ps step to ±2 TDC steps, reference cycles | | 70 | | | loop bench, settling run |
| spread of DIVD − REFCK in the ten transistor cycles, ps | T0 ± 30 | 270 (the cycles ran 1405 ppm from lock) | | | loop bench, cycles run, schematic |
| loop delay, reference cycles | 1.5 | 1.50 | | | `make loop-behav`, model |

Figures at tt come from `signoff sim signoff/norsha.toml loop --corner tt` (wall time 36 minutes); the ss and ff loop runs have not finished yet. The loop bandwidth, jitter, spurs, lock time from a cold start, the model's agreement with the
transistors and the monitor are not built yet.

Rows that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`; the datasheet (docs/datasheet.md) gives every figure with its corner and
source.

## Running it

The project needs the `signoff` command, the project's sign-off tool, installed on the
machine; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything failing is on the pending list). It also needs ngspice 45 with d_cosim, Icarus
Verilog, OpenVAF, Yosys and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make loop-tt   # the closed loop at tt, with its lock PNG
python3 -m pip install -r requirements.txt && make check     # the tests: measurements, RTL benches, model precision
```

`make loop-tt` takes about 40 minutes and writes `build/loop_lock_tt.png`.
`bash .ci/run` does what CI does: installs the Python packages, builds the model and the
logic, runs `make check`, then `signoff run signoff/norsha.toml`, and prints `signoff/pending`.

## Layout of the project

| folder | what |
|---|---|
| circuits/ | one analog block a file; `norsha.spice`, the analog top, is written by `scripts/make_top.py` |
| rtl/ | the loop logic, one module a file |
| model/ | the Verilog-A oscillator models and the Verilog side of the d_cosim decks |
| benches/ | the block and loop benches (signoff command benches and make targets) |
| norsha/ | measurement and simulation helpers of the benches, with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | datasheet, block notes, design review, design failures, plots |
