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

Every figure below comes from one whole CI run (`bash .ci/run`) on a clean clone at 8f33e52, on
the 8-core AMD EPYC: 1,963 s, SIGNOFF OPEN on both configurations, 11 of 25 rows met. Figures come
from the schematic (hand-written SPICE with junction areas and estimated wire loads), from the
behavioural model, or from the drawn TDC core, as each row says.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lowest DCO frequency, MHz | ≤ 600 | 365.0 | 239.3 | 557.1 | DCO bench, schematic |
| highest DCO frequency, MHz | ≥ 800 | 1246.1 | 923.3 | 1664.1 | DCO bench, schematic |
| least band overlap, % | ≥ 5 | 67.7 (67.2 to 68.0 in 5 mismatch samples) | 53.1 | 75.2 | DCO bench, schematic |
| DCO drift from 100 ns to 1 µs after a 20-band change, ppm | ≤ 100 | 0.1 | 1.1 | 1.6 | DCO bench, schematic |
| DTC span, ns | ≥ 1.7 at ff | | | 2.61 | DTC bench, schematic |
| TDC step, ps | ≤ 15 at ss | 6.079 | 7.624 (8.61 to 9.31 in 5 mismatch samples) | 4.494 | TDC bench, schematic |
| TDC accumulated error over 32 conversions, steps | ≤ 2 | 1.65 | 6.82 | 22.8 | TDC bench, schematic: not met at ss and ff |
| TDC conversions over two steps off the line, of 58 | 0 | 24 | 19 | 25 | TDC bench, schematic |
| frequency error after a +100 ps step, ppm | ≤ 50 | not measured: no gear shift from ACQUIRE (longest run within ±2 codes 2 of 8) | not measured (2 of 8) | not measured (6 of 8; 50 ps cap) | loop bench on the product's path: refbuf, DTC and TDC schematic, DCO and divider model |
| settling-run codes more than two codes from their reading at the pins | | 99 of 123 | 73 of 119 | 87 of 113 | loop bench, as above |
| cycles with an error, of ten in TRACK after the warm restart | 0 | 9 | 2 | 6 | cycles bench, every analog block schematic |
| largest distance of DIVD from T0 over the ten, ps | ≤ 30 (the design review's O1) | 14.1 | 52.4 | 38.1 | cycles bench, schematic |
| power of the analog supplies alone over the ten cycles, mW | ≤ 22 at tt for the whole IP: not shown met | 5.267 | 4.377 | 6.592 | cycles bench, schematic; the logic is not in it, and its pipelined variant read 45.9 mW alone at tt in a routed trial of the flow (the design review's X3) |
| closed-loop bandwidth, MHz (peaking, dB) | 0.7 to 1.3 at tt | 1.007 (1.97) | 1.010 | 1.005 | model bench, model, at the gains that it writes from its fit (KP 363, KI 182 at tt, from the fit in the CI run at bacd96a); the loop at tt with the reset gains (492, 262) fails the row |
| lock time from a cold start to 50 ppm, µs | ≤ 20 | 14.71 | 14.85 | no lock: the TDC's modelled deviations keep ACQUIRE from shifting gear | model bench, model; the tt and ss figures hold only with the model's 11-conversion TDC deviation list, lighter than the transistor TDC reads, and the row is missed at tt and ss as well while the TDC misreads |
| worst fractional spur after calibration, dBc (ideal TDC) | ≤ −32 | −45.69 (−49.40) | −46.23 (−49.99) | no figure: two words left TRACK | model bench, model |
| random jitter 10 kHz to 25 MHz, ps rms | ≤ 15 at tt | not estimated: the DCO's device noise is not built; the quantisation terms are 4.24 ps (fine code) and 3.90 ps (TDC as built) | | | model bench, model |
| logic bench cases failed, of 89 (1 listed miss apart); unknown output bits after reset | 0; 0 | 0; 0 | | | logic bench, model (69 s) |
| TDC core drawn: DRC errors, LVS, area | 0, match | 0, match, 5,903 µm² | | | `signoff run signoff/tdc.toml`, drawn layout; the step on the extracted core gives no value: at ss a calibration conversion times out, and at tt its buffered nodes and counter clocks do not follow the rings, so its counters do not count; the drawn core fails at tt as well as at ss |

The loop and cycles benches run the product's path: the logic from reset through ALIGN (the sync
release with its first modulus N − k) and, in the settling run, ACQUIRE at four times the gains
and the +100 ps step, T0 from the SETPOINT register, every run at TRTOL 1 under a 100 ps cap
(ff under a 50 ps cap, where its own TDC fit passes its check against the TDC bench). The cycles
bench starts its closed run by the warm restart (ALIGN, then TRACK at the design gains from the
preset codes), so its ten cycles are judged in lock, every code against its reading at the pins
(docs/blocks/loop.md, docs/blocks/cycles.md). The transistor TDC's misreads keep ACQUIRE from
shifting gear and give the cycle errors, so the settling rows, the monitor's offset and the
model's agreement give no figure yet. The model bench fits the behavioural loop to the blocks at
its corner, the TDC with the deviations from its line that the transistor TDC shows
(docs/blocks/model.md). The logic's OpenROAD flow is not built.

Rows that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`; the datasheet (docs/datasheet.md) gives every figure with its corner and
source.

## Running it

The project needs the `signoff` command, the project's sign-off tool, installed on the
machine; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything failing is on the pending list). It also needs ngspice 45 with d_cosim, Icarus
Verilog, OpenVAF, Yosys, Magic (the TDC core's layout) and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make loop-tt   # the closed loop at tt, with its lock PNG
python3 -m pip install -r requirements.txt && make check     # the tests: measurements, RTL benches, model precision
```

`make loop-tt` takes about 22 minutes on the AMD EPYC (about 50 on the 2.0 GHz machine) and writes `build/loop_lock_tt.png`;
`make cycles-tt` runs the ten transistor cycles and the power, and `make logic-bench` the
logic's bench, `make model-corner` the model bench. `bash .ci/run` does what CI does: installs the Python packages, builds the model,
the logic and the TDC core's layout, runs `make check`, then `signoff run` on signoff/norsha.toml and, beside it, on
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
| layout/ | the Magic script that draws the TDC core (`make layout`; GDS and extraction go to build/) |
| tests/faults/ | the planted faults, each a patch that the sign-off applies to a copy |
| docs/ | datasheet, block notes, design review, design failures, plots |
