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
Bench runs are `signoff sim signoff/norsha.toml BENCH --corner C` with other jobs running, on
the 2.0 GHz machine of the slower kind unless a row says otherwise.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest DCO frequency, MHz | ≤ 600 | 365.0 | 239.3 | 557.1 | DCO bench, schematic |
| highest DCO frequency, MHz | ≥ 800 | 1246.1 | 923.3 | 1664.1 | DCO bench, schematic |
| least band overlap, % | ≥ 5 | 67.7 (67.2 to 68.0 in 5 mismatch samples) | 53.1 | 75.2 | DCO bench, schematic |
| DCO drift from 100 ns to 1 µs after a 20-band change, ppm | ≤ 100 | 0.1 | 1.1 | 1.6 | DCO bench, schematic |
| DTC span, ns | ≥ 1.7 at ff | 2.98 | 3.61 | 2.61 | DTC bench, schematic |
| TDC step, ps | ≤ 15 at ss | 6.079 | 7.624 (8.61 to 9.31 in 5 mismatch samples) | 4.494 | TDC bench, schematic (83 conversions; the samples the first 18) |
| TDC accumulated error over 32 conversions, steps | ≤ 2 | 1.65 | 6.82 | 22.8 | TDC bench, schematic: not met at ss and ff |
| frequency error after a +100 ps step, ppm | ≤ 50 | not measured: no gear shift from ACQUIRE (longest run within ±2 codes 7 of 8) | not measured: no gear shift (3 of 8) | not measured: the run's TDC fit fails its check (+6.3 %) | loop bench on the product's path, runs at dcd7aee and 08db1b0: refbuf, DTC and TDC schematic, DCO and divider model |
| first DIVD after the release against T0, ps | within one DCO period (1404 ps) | +276 | +932 | +956 (under a 50 ps cap) | loop bench, runs at dcd7aee, schematic and model as above |
| cycles with a wrong count or sign, of the last ten | 0 | not judged: out of lock after a +125-code TDC misread (CI run at 1a0966b) | 0, in ACQUIRE's tail (CI run at 1a0966b) | not measured: the TDC fit check fails (+6.3 %); before the check 0, in TRACK (ac8d3ee) | cycles bench: every analog block schematic |
| largest distance of DIVD from T0 over the ten, ps | ≤ 30 (the design review's O1) | not judged | 72.2 (CI run at 1a0966b) | 6.4 (ac8d3ee, before the check) | cycles bench, schematic |
| analog power over the last ten cycles, mW | ≤ 22 at tt | 5.713 (a loop out of lock; 5.330 in ACQUIRE at ac8d3ee) | 4.349 | 6.638 (ac8d3ee) | cycles bench, CI run at 1a0966b unless named, schematic |
| logic bench cases failed, of 78 (1 listed miss apart); unknown output bits after reset | 0; 0 | 0; 0 | | | logic bench, CI run at 1a0966b (65 s), model |
| loop delay, reference cycles | 2.0 | 2.001 | | | `make loop-behav`, model |

The loop and cycles figures come from `signoff sim signoff/norsha.toml loop --corner C` and
`... cycles --corner C` on the 8-core AMD EPYC (the faster kind) with other runs beside them, on
the product's path: the logic from reset through ALIGN (the sync release with its first modulus
N − k), ACQUIRE at four times the gains and TRACK, T0 from the SETPOINT register, every run at
TRTOL 1 under a 100 ps cap with its own TDC fit checked against the TDC bench's (docs/blocks/loop.md
and docs/blocks/cycles.md, Results). The transistor TDC's misreads keep ACQUIRE from shifting
gear, so the settling rows give no figure yet (the same in the whole CI run on a clean clone at
b6f88da: 37 minutes, SIGNOFF OPEN on both configurations, 10 of 25 rows met; 56 minutes at 1a0966b); the earlier form, with a setpoint captured on
entering TRACK and no ACQUIRE, read 5.75, 7.35 and 7.22 ppm (the ff figure under a 50 ps cap, of
the TDC as that cap simulates it).
The TDC figures come from `signoff sim signoff/norsha.toml tdc --corner C` (13 to 17 minutes a
corner; `--corner ss --samples 5` for the mismatch samples, about 4 minutes each; docs/blocks/tdc.md). The loop bandwidth, jitter, spurs, lock time from a cold start,
the model's agreement with the transistors, the logic's flow and the drawn TDC core are not
built yet; the monitor's offset on transistors is built but waits for a run that reaches TRACK.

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

`make loop-tt` takes about 22 minutes on the AMD EPYC (about 50 on the 2.0 GHz machine) and writes `build/loop_lock_tt.png`;
`make cycles-tt` runs the ten transistor cycles and the power, and `make logic-bench` the
logic's bench. `bash .ci/run` does what CI does: installs the Python packages, builds the model
and the logic, runs `make check`, then `signoff run` on signoff/norsha.toml and, beside it, on
signoff/tdc.toml (the TDC core's own configuration), and prints each bench run's wall time,
`signoff/pending` and its whole wall time.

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
