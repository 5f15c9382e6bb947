# Reference buffer

`refbuf in out vdd vss` (circuits/refbuf.spice): REF_IN, from a 50 Ω source with 0.4 ns edges
and 2 pF at the pin, to REFCK, which drives the TDC's START input and the logic's clock.
Non-inverting.

## Circuit
Four inverters tapering by about 2.5 (p/n: 1.5/0.6, 3.5/1.5, 8/3.5, 20/8 µm, L 0.15 µm). The
first is small because its input edge is slow (50 Ω and 2 pF add a 100 ps time constant to the
0.4 ns edge) and its short-circuit current lasts the whole edge. Estimated wire loads inside:
1, 2 and 3 fF.

## Bench
`benches/refbuf.py` (`make bench-refbuf`), not a sign-off bench. It writes its own header for
tt, ss and ff from the kit's continuous model files and the corners of the locked limits, the
same files sign-off's header names, and includes circuits/refbuf.spice directly. Source: a
0…vdd pulse with 0.4 ns edges, 50 % duty at 50 MHz, through 50 Ω, 2 pF at the pin. Load
(estimates until those blocks are drawn): the TDC START input as an inverter p 1 µm / n 0.5 µm,
the logic's clock input as a kit sky130_fd_sc_hd__clkbuf_4, and a 40 fF route. Three periods;
figures from the second and third. Edge: worst 10–90 % of rise and fall at `out`; delay: pin
50 % to `out` 50 %; power: the buffer's own supply over two periods. Measurement code:
norsha/refbuf.py (tests/test_refbuf.py).

## Figures (schematic; `python3 benches/refbuf.py`, about 3 s for the three corners)

| corner | out edge ps | delay rise ps | delay fall ps | power mW |
|---|---|---|---|---|
| tt | 42.6 | 240.5 | 249.6 | 0.023 |
| ss | 53.1 | 304.0 | 288.3 | 0.021 |
| ff | 34.9 | 182.6 | 208.7 | 0.025 |

Budgets (architecture, section 2): ≤ 0.5 mW met; out edge ≤ 80 ps met at every corner.

Added jitter ≤ 1 ps rms: **not simulated.** A hand estimate of sampled thermal noise only
(no flicker, no supply noise): kT/C on the 2 pF pin is 45 µV against a pin slope of about
4 V/ns, about 0.01 ps; kT/C on the first inverter's output (about 5 fF) is 0.9 mV against an
assumed (not measured) slope of about 15 V/ns there, about 0.06 ps. The figure is an estimate, not a measurement.
