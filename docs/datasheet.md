# NORSHA datasheet

NORSHA multiplies a 50 MHz reference to a 600 to 800 MHz clock, with a fractional word from
12.0 to 16.0, in SKY130 at 1.8 V ±5 % from −40 to 125 °C. This sheet gives every figure measured
so far with its corner and its source. Every figure here is from the schematic (hand-written
SPICE with junction areas and estimated wire loads) or from the behavioural model; nothing is
drawn or extracted yet. ngspice's devices are silent in transient, so no figure here is a
random-jitter figure; the jitter estimate belongs to the model bench, which is not built yet.

Corners are those of the specification: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Runs named "DCO bench",
"loop bench" and so on are `signoff sim signoff/norsha.toml BENCH --corner C` on the 2.0 GHz
machine with other jobs running; wall times are from those runs.

## Pins

| pin | direction | description |
|---|---|---|
| REF_IN | in | 50 MHz reference, from a 50 Ω source with 0.4 ns edges and 2 pF at the pin |
| CKOUT | out | output clock, 250 fF load |
| reg_addr, reg_wdata, reg_we | in | 5-bit address, 16-bit data and write enable, sampled at REF's falling edge |
| reg_rdata | out | register read data |
| rst_n | in | asynchronous reset of the logic, active low |
| VDD, VSS | supply | 1.8 V ±5 % |

## Start-up

On the search path (CTRL bit 6) the logic runs RESET, BIAS (50 reference cycles), BAND and FINE
(one frequency comparator over 32 reference cycles a step, fine parked at 20 of 64 during the
band search), ALIGN (zero trim while the MMD is held, then the sync release with the first modulus
N − k), ACQUIRE (4× gains, gain search, gear shift after |e| ≤ 2 for 8 cycles, 8 µs timeout back
to BAND), TRACK and LOCK. On the preset path (bit 6 clear) the host writes band, fine, gains, DTC
gain, TDC weights and setpoint, and the logic goes from ALIGN to TRACK; the transistor benches use
it. In the logic's top RTL bench around behavioural blocks at tt, the search path reached TRACK
11.5 to 14.8 µs after the run write (model).

## Registers

All registers are 16 bits wide; writes are sampled at REF fall. A frequency word is written as
FCW_LO (and GAIN) first and FCW_HI last.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 run, 1 open_loop, 2 hold, 3 trim, 4 keep_trim, 5 unused (reads 0), 6 auto, 7 cal_on, 11:8 monitor window, 12 measure codes per DCO period | 0 (window 6) | trim and bit 12 are one-cycle requests and read back 0; keep_trim skips the zero trim in ALIGN and keeps the trim loaded through TDC_TRIM; the loop's phase setpoint T0 is the SETPOINT register alone; auto selects the search path (clear: the preset path RESET → ALIGN → ACQUIRE → TRACK from the written band, fine, gains and g); cal_on lets `dtc_lms` learn in TRACK; the monitor window is 2^(11:8) cycles, 6 to 13 |
| 0x01 | FCW_LO | α[15:0] | 0 | shadow only |
| 0x02 | FCW_HI | 8:4 N, 3:0 α[19:16] | 14, 0 | writing it moves N, α and the GAIN shadow into use at that fall and presets g; a word below 12.0 or above 16.0 (with the FCW_LO shadow) is refused |
| 0x03 | GAIN | g, Q10.6 | 0 | shadow, taken with FCW_HI |
| 0x04 | DTC_OFFSET | 9:0 D0 | 0 | |
| 0x05 | KP | Q4.12 | 492 | takes effect at the next fall; 0 is refused |
| 0x06 | KI | Q0.16 | 262 | takes effect at the next fall |
| 0x07 | BAND | 7:0 | 128 | band preset (preset path, and while parked) |
| 0x08 | FINE | 6:0 | 32 | fine preset (0…64; above 64 refused) |
| 0x09 | TDC_W0 | weights[15:0] | 0 | TDC weights for `tdc_readout`: offset of the first code after a clear |
| 0x0A | TDC_W1 | weights[31:16] | 0 | codes per lap, 8 fraction bits; also sets the guard's half lap; 0 is refused |
| 0x0B | TDC_TRIM | signed, 8 fraction bits | 0 | loaded into the readout's trim at the next rise |
| 0x0C | SETPOINT | signed TDC codes | 0 | phase setpoint T0: the loop error is the trimmed code less this |
| 0x0D | CAL | 3:0 mu_shift, 6:4 k (signed), 15:8 B | 5, 0, 0 | LMS step 2^−mu_shift; first modulus N − k after the ALIGN release; band step in fine LSBs for re-centring (0: off) |
| 0x0E | PHASE_OFFSET | signed TDC codes | 0 | added to the setpoint: an injected phase offset |
| 0x0F | CODES_PER_TDCO | Q8.8 | 0 | TDC codes in one DCO period, for the monitor's fs figures until a measurement (CTRL bit 12) has been taken |
| 0x10 | STATE | 3:0 | | sequencer state (read only) |
| 0x11 | CODES | 14:8 fine, 7:0 band | | codes in use (read only) |
| 0x12 | GAIN_NOW | g | | DTC gain in use, from `dtc_lms` (read only) |
| 0x13 | TRIM_NOW | | | trim in use (read only) |
| 0x14 | GUARD_HITS | 15:0 | 0 | codes held out by the guard since reset, saturating (read only) |
| 0x15 | FLAGS | 0 refused, 1 CAL_FAIL, 2 LMS running, 3 TDC saturated, 4 locked, 7:5 cause of the last loss of lock (bit 5 saturation, 6 count, 7 band rail), 8 codes per DCO period measured, 9 measuring | 0 | refused: the last write was out of range and the old value was kept; it clears at the next write that is taken (read only) |
| 0x16 | LOL | 7:0 | 0 | losses of lock since reset, saturating (read only) |
| 0x17 | CODES_PER_TDCO_NOW | Q8.8 | 0 | codes per DCO period, measured (read only) |
| 0x18 | MON_DIV_EDGES | 15:0 | 0 | monitor, last closed window: DIV edges (read only, as 0x19 to 0x1F) |
| 0x19 | MON_MOD_SUM | 15:0 | 0 | sum of the moduli launched, bits 15:0 |
| 0x1A | MON_VALID | 15:14 sum bits 17:16, 13:0 valid codes | 0 | |
| 0x1B | MON_MEAN | signed, 4 fraction bits | 0 | mean trimmed code |
| 0x1C | MON_SPREAD | 11:0 | 0 | largest less smallest trimmed code |
| 0x1D | MON_STEP_FS | 15:0 | 0 | TDC step in fs, 2e7 / (FCW · codes per Tdco) |
| 0x1E | MON_MEAN_FS | signed, 64 fs units | 0 | mean in fs, saturated |
| 0x1F | MON_SPREAD_FS | 64 fs units | 0 | spread in fs, saturated |

## Loop

The loop is checked in the specification's two-run form, FCW 14.25, at tt, ss and ff, on the
product's path (RESET → ALIGN → ACQUIRE → TRACK, T0 from the SETPOINT register, about 0.3 ns):
the settling run with refbuf, DTC and TDC on transistors (schematic) and the DCO and divider as
the model fitted at the corner (docs/blocks/loop.md); ten reference cycles with every analog
block on transistors (schematic, docs/blocks/cycles.md). Every run steps at TRTOL 1 under a
100 ps cap and checks its own TDC fit against the TDC bench's (step within 5 %, codes a lap
within 2). Runs: `signoff sim signoff/norsha.toml loop|cycles --corner C` on the 8-core AMD
EPYC with other runs beside them.

| figure | tt | ss | ff | row | run |
|---|---|---|---|---|---|
| frequency error after a +100 ps step, ppm | not measured: no gear shift from ACQUIRE | not measured: no gear shift | not measured: the TDC fit check fails (+6.3 %, −3.60 codes a lap) | ≤ 50 | loop bench, runs at dcd7aee and 08db1b0 |
| the run's TDC fit against the TDC bench: step, codes a lap | −0.8 %, +1.03 | +1.5 %, −0.38 | +6.3 %, −3.60 | 5 %, 2 | loop bench |
| first DIVD after the release against T0, ps | +276 | +932 | +956 (50 ps cap) | one DCO period, 1404 ps | loop bench, runs at dcd7aee |
| longest run of codes within ±2 in ACQUIRE (eight shift gear) | 7 | 3 | 5 (50 ps cap) | | loop bench, runs at dcd7aee |
| cycles with a wrong count or sign, of the last ten | not judged: out of lock after a +125-code misread (CI run at 1a0966b; 1 at ac8d3ee) | 0 (ACQUIRE's tail; CI run at 1a0966b) | not measured: the fit check fails; before it 0, in TRACK from cycle 34 (ac8d3ee) | 0 | cycles bench |
| largest distance of DIVD from T0 over the ten, ps | not judged (185 at ac8d3ee) | 72.2 (CI run at 1a0966b) | 6.4 (ac8d3ee) | O1: ≤ 30 | cycles bench |
| analog power over the last ten cycles, mW | 5.713 (out of lock, CI run at 1a0966b; 5.330 at ac8d3ee) | 4.349 (CI run at 1a0966b) | 6.638 (ac8d3ee) | ≤ 22 at tt | cycles bench |

On the transistor TDC ACQUIRE never sees eight codes in a row within ±2 codes, so no settling
run reaches TRACK and none gives a frequency error or the monitor's offset; the earlier form,
which captured its setpoint on entering TRACK and skipped ACQUIRE, read 5.751, 7.345 and
7.22 ppm (ff under a 50 ps cap; design review V4, V5). The cycles run reaches TRACK only at ff
within its 45 cycles, and at ff its TDC fit now fails the check (Design failures, the product's
path on transistors).

## Blocks (schematic)

| block | figure | tt | ss | ff | budget or row | run |
|---|---|---|---|---|---|---|
| DCO | lowest frequency, MHz | 365.0 | 239.3 | 557.1 | row ≤ 600 | DCO bench |
| DCO | highest frequency, MHz | 1246.1 | 923.3 | 1664.1 | row ≥ 800 | DCO bench |
| DCO | least band overlap, % of fine range | 67.72 | 53.1 | 75.2 | row ≥ 5 | DCO bench |
| DCO | band overlap, 5 mismatch samples, % | 67.17–67.95 | | | row ≥ 5 | DCO bench, mismatch samples |
| DCO | least fine range, band steps | 3.10 | 2.13 | 4.03 | ≥ 3 | DCO bench |
| DCO | drift from 100 ns to 1 µs after a 20-band change, ppm | 0.1 | 1.1 | 1.6 | ≤ 100 | DCO bench |
| DCO | fine LSB near 800 MHz, kHz | 241.2 | 292.9 | 196.7 | ≤ 250 at tt | DCO bench |
| DCO | bias + DCO + outbuf power, mW | 3.71 | 2.86 | 4.82 | ≤ 6 + 0.3 + 2 | DCO bench |
| DCO | bench wall time, s | 747 | 509 | 771 | 240 | DCO bench |
| outbuf | CKOUT duty, % | 49.7 | 52.6 | 47.0 | 45–55 | DCO bench |
| bias | start, ns | 9.8 | | | ≤ 1000 | DCO bench |
| MMD | count errors, moduli 12…16 at the corner's top frequency | 0 | 0 | 0 | 0 | `make bench-mmd` (1.25, 1.0, 1.6 GHz), earlier DCO |
| MMD | clk to DIV delay, ps (spread over moduli) | 265 (0.044) | 345 (0.049) | 208 (0.045) | | `make bench-mmd` |
| MMD | power at 800 MHz, mW | 0.251 | 0.234 | 0.272 | ≤ 2.5 | `make bench-mmd` |
| DTC | span, ns | 2.982 | 3.612 | 2.613 | row ≥ 1.7 at ff | DTC bench |
| DTC | step, ps | 2.916 | 3.526 | 2.554 | ≤ 5 at tt | DTC bench |
| DTC | INL after the gain fit, ps | 3.20 | 6.98 | 2.68 | ±5 | DTC bench |
| DTC | delay at code 0, ns | 1.697 | 2.271 | 1.309 | | DTC bench |
| DTC | power at 50 MHz, mW | 0.219 | 0.204 | 0.239 | ≤ 1 | DTC bench |
| refbuf | output edge, ps | 42.6 | 53.1 | 34.9 | ≤ 80 | `make bench-refbuf` |
| refbuf | power, mW | 0.023 | 0.021 | 0.025 | ≤ 0.5 | `make bench-refbuf` |
| TDC | step, ps | 6.079 | 7.624 | 4.494 | row ≤ 15 at ss (8.61 to 9.31 in 5 mismatch samples) | TDC bench, 83 conversions (samples: the first 18) |
| TDC | accumulated error over 32 conversions at 150 ps, steps | 1.65 | 6.82 | 22.8 | row ≤ 2: not met at ss and ff | TDC bench |
| TDC | conversions over two steps off the line, of 58 | 24 | 19 | 25 | 0 (R3): not met | TDC bench |
| TDC | power, mW | 1.53 | 1.16 | 1.72 | ≤ 3 | TDC bench |
| TDC | step from the loop bench's 14-conversion fit, ps | 7.53 | 7.31 | 5.11 | | loop bench's fit, 50 ps largest step (ff with 10 ps: 3.92, a short TDC deck) |

The DCO figures come from the DCO with its plate keepers (runs at the DCO block note's commit);
the DTC, MMD and refbuf figures are unchanged from their earlier runs. The TDC figures come from
`signoff sim signoff/norsha.toml tdc --corner C` (13 to 17 minutes a corner; the samples about 4
minutes each); its shaping and single-conversion figures are open, see signoff/pending
and docs/blocks/tdc.md.

## Logic (model)

| figure | value | run |
|---|---|---|
| logic bench cases failed, of 78 (1 listed miss apart) | 0 | `python3 benches/logic.py`, 65 s in the CI run at 1a0966b (AMD EPYC) |
| output bits unknown after reset | 0 | reset test in the logic bench |
| worst search result over 1,944 points (FCW 12.0…16.0 by 0.05, 8 phases) | 0.217 % tt, 0.231 % ss, 0.242 % ff | `make logic-bench-full` at 8f1b49c |
| loop delay, reference cycles | 2.001 | `make loop-behav` |
| settling of a +250 ps step to ±2 TDC steps, cycles (the guard holds the step's code out for 3) | 79 | `make loop-behav` |
| generic cells after Yosys synthesis | 22,089 | a Yosys `stat` run on the RTL before 7628943 |

## Not measured yet

Loop bandwidth, integrated jitter (an estimate from device noise), fractional spurs, lock time
from a cold start, the model's agreement with the transistors, the monitor's offset reading on
transistors, the logic's flow, timing and power, and every figure after layout.
