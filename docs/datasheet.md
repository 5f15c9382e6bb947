# NORSHA datasheet

NORSHA multiplies a 50 MHz reference to a 600 to 800 MHz clock, with a fractional word from
12.0 to 16.0, in SKY130 at 1.8 V ±5 % from −40 to 125 °C. This sheet gives every figure measured
so far with its corner and its source. Every figure here is from the schematic (hand-written
SPICE with junction areas and estimated wire loads) or from the behavioural model; nothing is
drawn or extracted yet. ngspice's devices are silent in transient, so no figure here is a
random-jitter figure; the jitter estimate belongs to the model bench, which is not built yet.

Corners are those of the specification: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low).

## Pins

| pin | direction | description |
|---|---|---|
| REF_IN | in | 50 MHz reference, from a 50 Ω source with 0.4 ns edges and 2 pF at the pin |
| CKOUT | out | output clock, 250 fF load |
| reg_addr, reg_wdata, reg_we | in | 16-bit register port, sampled at REF's falling edge |
| reg_rdata | out | register read data |
| rst_n | in | asynchronous reset of the logic, active low |
| VDD, VSS | supply | 1.8 V ±5 % |

## Registers

| address | name | content |
|---|---|---|
| 0x00 | CTRL | bit 0 run, 1 open loop, 2 hold, 3 trim (starts a zero trim), 4 keep_trim (use TDC_TRIM, no zero trim), 5 capture_phase (take the phase found on entering TRACK as the setpoint) |
| 0x01 | FCW_LO | fraction bits 15:0 (shadow) |
| 0x02 | FCW_HI | integer in bits 8:4, fraction bits 19:16 in bits 3:0; writing it moves the whole word and the DTC gain preset into use at one REF edge |
| 0x03 | GAIN | DTC gain g, Q10.6 DTC steps per DCO period (shadow, taken with FCW_HI) |
| 0x04 | DTC_OFFSET | DTC code offset D0 |
| 0x05, 0x06 | KP, KI | loop gains, Q4.12 and Q0.16 |
| 0x07, 0x08 | BAND, FINE | band and fine presets |
| 0x09, 0x0a | TDC_W0, TDC_W1 | TDC readout weights: offset of the first code after a clear, codes per lap (8 fraction bits each) |
| 0x0b | TDC_TRIM | TDC trim to load, signed, 8 fraction bits |
| 0x0c | SETPOINT | phase setpoint T0 in TDC codes (signed) |
| 0x10–0x13 | status | state; fine and band; g in use; trim in use |

## Loop

The loop bench fits the blocks at its corner, then closes the loop in the specification's
two-run form (docs/blocks/loop.md). Fits from the signoff run of the loop bench (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| band chosen for 712.5 MHz | 159 | 213 | 67 |
| DCO at fine code 32, MHz | 710.850 | 714.481 | 712.917 |
| Kdco, kHz per fine LSB | 190.0 | 247.0 | 153.1 |
| DTC step, ps (delay at code 0, ns) | 2.916 (1.696) | 3.525 (2.272) | 2.554 (1.309) |
| TDC step from its calibration, ps | 6.679 | 7.641 | 4.275 |
| fit wall time, s | 189 | 177 | 610 |

Loop at tt, FCW 14.25, from `signoff sim signoff/norsha.toml loop --corner tt` (36 minutes).
The settling run has the TDC, DTC and refbuf on transistors and the DCO and divider as the
fitted model; the cycles run has every analog block on transistors. At ss and ff the loop runs
have not finished yet (their rows stand in signoff/pending).

| figure | tt | run |
|---|---|---|
| frequency error, from the settled cycle to the end, ppm | 14.6 (row ≤ 50) | settling run |
| time error setpoint T0 held, ps | 976.5 | settling run |
| +250 ps step seen at the TDC pins, ps | 230.7 | settling run |
| settling to ±2 TDC steps after the step, reference cycles | 70 | settling run |
| TDC readings held out of the filter (beyond the tracking window) | 1 of 146 | settling run |
| cycles with a wrong count or a correction of the wrong sign, of ten | 0 (row 0) | cycles run |
| analog power, mW | 5.53 (row ≤ 22) | cycles run |
| power of the logic's output inverters, mW | 0.003 | cycles run |
| DIVD − REFCK spread in the ten cycles, ps | 270 (budget T0 ± 30: missed) | cycles run |
| frequency error of the ten cycles, ppm | 1405 | cycles run |

The ten transistor cycles count right and correct with the right sign, but they are not in
lock: the transistor DCO, started at the settling run's fine code, runs 1405 ppm from its target,
which matches the DCO's known drift of up to 0.2 % for some hundreds of ns after its ring starts
(floating band plates). O1's 30 ps bound is therefore not met on transistors yet.

Swap and model runs:

| figure | tt | run |
|---|---|---|
| time error setpoint T0 held, ps | 994 | swap run, DTC and refbuf on transistors, model TDC |
| +250 ps step seen at the TDC pins, ps | 241 | same |
| settling to ±2 TDC steps, reference cycles | 82 | same |
| frequency error from the settled cycle to the end, ppm | 19.2 | same (model DCO) |
| loop delay, reference cycles | 1.501 | `make loop-behav`, model |
| analog power, mW | 5.47 | trial cycles run, every analog block on transistors, not yet in lock |

## Blocks (schematic)

| block | figure | tt | ss | ff | budget or row | run |
|---|---|---|---|---|---|---|
| DCO | lowest frequency, MHz | 376.6 | 246.1 | 576.8 | row ≤ 600 | DCO bench |
| DCO | highest frequency, MHz | 1503.9 | 1117.8 | 2002.9 | row ≥ 800 | DCO bench |
| DCO | least band overlap, % of fine range | 63.0 | 38.9 | 70.5 | row ≥ 5 | DCO bench |
| DCO | band overlap, 5 mismatch samples, % | 62.47–63.07 | | | row ≥ 5 | `make mismatch-dco` |
| DCO | fine LSB near 800 MHz, kHz | 236.9 | 297.3 | 194.1 | ≤ 250 | DCO bench |
| DCO | fine range, band steps | 2.70 | 1.64 | 3.39 | ≥ 3 | DCO bench |
| DCO | bias + DCO + outbuf power, mW | 3.65 | 2.84 | 4.82 | ≤ 6 + 0.3 + 2 | DCO bench |
| outbuf | CKOUT duty, % | 49.6 | 52.4 | 46.9 | 45–55 | DCO bench |
| bias | start, ns | 9.8 | 30.5 | 14.2 | ≤ 1000 | DCO bench |
| MMD | count errors, moduli 12…16 at the corner's top frequency | 0 | 0 | 0 | 0 | `make bench-mmd` (1.25, 1.0, 1.6 GHz) |
| MMD | clk to DIV delay, ps (spread over moduli) | 265 (0.044) | 345 (0.049) | 208 (0.045) | | `make bench-mmd` |
| MMD | power at 800 MHz, mW | 0.251 | 0.234 | 0.272 | ≤ 2.5 | `make bench-mmd` |
| DTC | span, ns | 2.982 | 3.612 | 2.613 | row ≥ 1.7 at ff | DTC bench |
| DTC | step, ps | 2.916 | 3.526 | 2.554 | ≤ 5 at tt | DTC bench |
| DTC | INL after the gain fit, ps | 3.20 | 6.98 | 2.68 | ±5 | DTC bench |
| DTC | delay at code 0, ns | 1.697 | 2.271 | 1.309 | | DTC bench |
| DTC | power at 50 MHz, mW | 0.219 | 0.204 | 0.239 | ≤ 1 | DTC bench |
| refbuf | output edge, ps | 42.6 | 53.1 | 34.9 | ≤ 80 | `make bench-refbuf` |
| refbuf | power, mW | 0.023 | 0.021 | 0.025 | ≤ 0.5 | `make bench-refbuf` |
| TDC | Vernier step Δ from the ring periods, ps | 6.79 | | | ≤ 7 at tt | TDC bench |
| TDC | step from the calibration fit, ps | 6.68 | 6.82 | | row ≤ 15 at ss | `norsha.tdc.measure_for_loop`, 15 conversions |
| TDC | codes per lap | 48.0 | 61.2 | | measured, a register | `norsha.tdc.measure_for_loop` |
| TDC | longest conversion, ns | 6.77 | 7.00 | | ≤ 8 at ss | `norsha.tdc.measure_for_loop` |
| TDC | power, mW | 1.37 | | | ≤ 3 | TDC bench |

The TDC's own bench does not complete yet (one conversion in 84 reads a counter clock held at
mid level), so its step and shaping rows are open; see signoff/pending.

## Not measured yet

Loop bandwidth, integrated jitter (an estimate from device noise), fractional spurs, lock time
from a cold start, the model's agreement with the transistors, the monitor's offset reading,
the logic's bench and flow, and every figure after layout.
