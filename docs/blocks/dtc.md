# DTC

`dtc in code9 … code0 out vdd vss` (circuits/dtc.spice). Non-inverting; the in-rise to
out-rise delay is D0 + code·step. It delays DIV from the MMD by the fractional-ramp code
(NORSHA specification, section 3) and drives the TDC's STOP input as DIVD.

## Circuit
An inverter chain with ten loaded nodes a1..a10. Each loaded node has a driver (p 2 µm,
n 0.84 µm) and, after it, either three minimum inverters (a1..a7) or one (a8..a10). Every
loaded node rises on the measured edge, so its driver's pfet sets the step; the weak n side
slows the unmeasured edge, which keeps the output pulse from shrinking much.

| node | bit | load |
|---|---|---|
| a1..a4 | 9 | one cap_128 each |
| a5, a6 | 8 | one cap_128 each |
| a7 | 7 | cap_128 |
| a8 | 6 | cap_64 (trimmed on its own node) |
| a9 | 5 | cap_32 (trimmed on its own node) |
| a10 | 4, 3, 2, 1, 0 | cap_16, cap_8, mos_4, mos_2, mos_1 (31 units) |

- Switched load (cap_128 … cap_8): a transmission gate from the node to a plate carrying equal
  n and p gate caps (L = 1 µm), so both edges see the cap over the first half of their swing.
  Two local inverters a cell hold the switch gates, so a code pin sees one minimum gate a cell.
  The switch's n width is half the cap width: the plate lags a fast edge through the switch,
  which makes a node's delay grow faster than its load; wider switches cut that effect.
- Bits 9, 8, 7 are copies of one cell on identical nodes, so their ratios are exact; they read
  512.02, 256.02 and 128 units at tt, ff and ss alike (runs below).
- A node's delay grows faster than its load, so loads sharing one node don't add; only the
  31 units of bits 4..0 share a node.
- Three inverters after each cap_128 node: behind one inverter, adjacent loaded nodes' delays
  added (bit 9 read 515.5 units at ss); now 512.0.
- Bits 2..0 are gate caps on the node with their channel on a local code line (a minimum
  switch alone outweighs one unit), trimmed by length.
- Estimated wire loads (`cw_*`, estimates): 4 fF on each loaded node, 1 fF on the others.
- The widths of cap_64, cap_32, cap_16, cap_8 and the lengths of mos_4, mos_2, mos_1 were
  trimmed at tt from the bits' weights measured by the bench.

## Bench
`benches/dtc.py`, run by `signoff sim signoff/norsha.toml dtc --corner C` (or
`make bench-dtc CORNER=C`). One ngspice session: DIV is a 2.5 ns pulse (2 DCO periods at
800 MHz, the shortest DIV) from a source through 50 Ω and a kit sky130_fd_sc_hd__inv_2; each
code bit comes from a kit inv_2; `out` drives an estimate of the TDC STOP input (an inverter,
p 1 µm / n 0.5 µm, L 0.15 µm) and an estimated 10 fF route (`cw_stop`). Code sources are
altered between 17 transients: code 0, each bit alone, 1023, and 127, 341, 511, 682, 895.
Each run must show exactly one output rise and one output fall reaching 90 % of the supply.
- step: slope of a line fitted to the delays of all 1024 codes predicted from code 0 and the
  ten bits by superposition; inl: worst distance from that line of the predicted codes and of
  every directly measured code (so superposition error counts in full);
  inl_bow_removed: worst distance of the measured codes from a second-order fit through them;
  superposition: worst gap between a measured whole code and the sum of its bits.
- power: the DTC's own supply over one 20 ns reference period (one DIV pulse), worst of codes
  0 and 1023.
- Measurement code: norsha/dtc.py (tests/test_dtc.py). `norsha.dtc.measure_codes(header,
  netlist, folder, codes)` returns each code's rise and fall delay in one ngspice session.

## Figures (schematic; `signoff sim signoff/norsha.toml dtc --corner C`)

| corner | D0 ns | step ps | span ns | INL ps | INL, bow removed ps | superposition ps | power mW | shortest output pulse ns | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.697 | 2.916 | 2.982 | 3.20 | 1.31 | 5.00 | 0.219 | 1.95 | 49 |
| ff | 1.309 | 2.554 | 2.613 | 2.68 | 1.23 | 4.52 | 0.239 | 1.81 | 45 |
| ss | 2.271 | 3.526 | 3.612 | 6.98 | 5.38 | 8.13 | 0.204 | 2.28 | 47 |

Bit weights in units of bit 7 / 128 (same runs): tt 0.96, 1.91, 3.71, 7.42, 15.44, 31.71, 63.75,
128, 256.02, 512.02; ss 1.00, 1.96, 3.80, 7.45, 15.64, 32.12, 64.39, 128, 256.02, 512.03.
Code 127 reads 126.6 units at tt and 128.6 at ss.

Against the budgets (architecture, section 2): span ≥ 1.7 ns at ff met (2.61 ns); step ≤ 5 ps
at tt met; power ≤ 1 mW met at every corner; bench ≤ 3 minutes a corner met (under 50 s).
**INL ≤ ±5 ps: met at tt and ff, unmet at ss (6.98 ps, first cut).** At ss the loads of bits 4..0
on a10 add 2.3 units more than their separate weights, and the a8→a9→a10 stages behind one
inverter add a little more; this is the superposition figure, which the INL figure counts.

## What the loop must know
- D0 is 1.31 (ff) to 2.27 (ss) ns, 1.70 at tt: with a code span of one DCO period
  (1.25–1.67 ns) DIV passes the DTC about 1.0 − D0 − g·r ns from REF's edge at the TDC, so at
  ss it reaches −2.9 ns against the −2.5…+0.5 ns window of the loop timing.
- g ≈ Tdco/step: at 712.5 MHz about 481 codes at tt, 550 at ff, 398 at ss.
- The DTC's own supply is the pin `vdd`; the code pins take logic levels and draw no current
  in steady state; DIV and the code bits were driven through kit inv_2 cells.
- The unmeasured (falling) edge is faster at large codes: the output pulse is 2.65–2.68 ns at
  code 0 and 0.40 (ss) to 0.86 (ff) ns shorter at code 1023, with a 2.5 ns DIV pulse.

## Not done
No noise or jitter estimate, no mismatch run, no layout, no plots.
