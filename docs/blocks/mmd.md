# MMD

`mmd clk mod2 mod1 mod0 sync div vdd vss` (circuits/mmd.spice). Divides the DCO output by
M = 12 + mod (mod = 0…4) for the loop's moduli 12…16 (NORSHA specification, section 1); DIV
goes through the DTC to the TDC's STOP input.

## Behaviour at the pins
- **Modulus.** The mod pins are loaded into a register at the DIV rising edge (one gate after
  the internal DIV edge) and set the length of the DIV period that starts at that edge, in clk
  rising edges. mod 5…7 divide by 16 (mod2 alone decides), by construction; not simulated.
- **DIV edge.** DIV rises a fixed delay after the clk rising edge that starts prescaler
  cycle 0, whatever the modulus: 265 ps at tt, 345 ps at ss, 208 ps at ff from the clk pin to
  the div pin (both at half the supply), with a spread over all moduli of at most 0.05 ps in
  the noiseless runs below (a deterministic figure, not jitter).
- **DIV pulse.** High for 3 clk periods at every modulus (3.03–3.08 periods between the
  half-supply crossings; the excess is the rise/fall asymmetry).
- **sync.** Two TSPC flops on clk synchronise it. While it is held, the divider is parked two
  clk edges into cycle 0 with DIV low, and the modulus register loads at every clk edge. After
  sync falls, the first DIV rising edge is launched by the M-th clk rising edge after the fall
  (M from the mod pins at the release), measured exactly at two release phases. A fall inside
  the first flop's setup window gives M + 1; that case was not simulated. Parking takes four
  clk edges after sync rises (by analysis; the bench holds sync for 10 periods or more).
- **Start-up.** The prescaler and the counter have no unused states, so the divider runs from
  any power-up state (by construction); the bench starts with sync held.

## Circuit
A 3/4 prescaler (two TSPC flops at clk rate) and a 2-bit Johnson counter of prescaler cycles.
Every DIV period is four prescaler cycles; mod of them are /4 cycles (k = 2 for mod 1;
k = 2, 3 for mod 2; k = 1, 2, 3 for mod 3; all for mod 4), so M = 12 + mod with one rule and
no counter reload. Chosen over a 4/5 prescaler with program and swallow counters, which
needs a program count of 3 for 12…15 and 4 for 16, and over a chain of 2/3 cells, whose
cells each load their bit at a different time.
- Prescaler states (Q1 Q2): 10, 11, 01, then 10 (/3) or 00, 10 (/4):
  Q1 ← !(Q2·(Q1 + m4)), Q2 ← Q1 + hold. Each cycle's length is decided at its last edge,
  three clk periods after it starts, so the DIV-clocked register has three clk periods to
  settle before the first decision of its period.
- m4 = m2 + maj(m1, b, m0·a) + hold, from the register and the counter (a b = 00, 10, 11, 01
  for k = 0…3), static gates.
- DIV retiming flop (TSPC, clk): set by the end of cycle 3 (k = 3, Q1 low, not the first low
  state of a /4 cycle), so DIV rises at the very edge that starts cycle 0; held while DIV and
  Q1 are high (edges 1 and 2 of cycle 0). Setting DIV at the edge that starts cycle 0 is what
  lets a two-flop synchroniser give a latency of exactly M: the parked state is then the
  state two edges after a DIV edge, before any length decision.
- Modulus register: three static master-slave flops clocked by DIV + hold·clk.
- Counter: two static flops with asynchronous reset (hold), clocked by Q1 (clk/3 or clk/4).

| part | sizes (W/L µm) | why |
|---|---|---|
| clk input | inv n 0.65 / p 1.3, then n 2 / p 4 | one small gate on the DCO buffer; the second drives the clock net of five TSPC flops (8 fF wire estimate) |
| TSPC precharged stage | p 1 (clk); n 1.5 + 1.5 in series | fast Y fall, so a held-high output dips little |
| TSPC output stage | p 1.5; n 0.6 + 0.6 in series (clk, Y) | weak n stack: smaller dip on a held-high output |
| TSPC input stages | n 1 (0.5 in the sync flops); p 2 in stacks of up to three (1 in the sync flops) | the input node must rise within half a clk period through three p in series |
| inverters after TSPC outputs | n 1 / p 0.84 (n 1 / p 1 after DIV) | low threshold: ignores the output dip; the dynamic node sees one gate |
| DIV driver | n 1.3 / p 2.6 | DTC input (p 1 / n 0.5) and a 10 fF route estimate |
| static flops | transmission gates and keepers at minimum (0.42) | clk/3 and slower |

Junction areas: ad = as = 0.29·W µm², pd = ps = 2·W + 0.58 µm. Estimated wire loads
(`cw_*`, estimates): clock net 8 fF, Q1 3 fF, hold 2 fF.

## Bench
`benches/mmd.py` (`make bench-mmd CORNER=tt|ss|ff`), the block's own bench; no locked row names
the MMD, so it is not a sign-off bench. The header for each corner is built by
norsha/mmd.py (`corner_header`) with the same include list, temperature and supply as
signoff's header.spice; the two were compared line by line once for tt, ss and ff.
Three transients a corner, one ngspice run each, single-threaded, max step 1/100 of the clk
period: the corner's top DCO frequency (1.25 GHz tt, 1.0 GHz ss, 1.6 GHz ff), 600 MHz and
800 MHz.
- clk: pulse source (40 ps edges) through 50 Ω into a kit sky130_fd_sc_hd__inv_4; mod and
  sync: PWL sources into kit sky130_fd_sc_hd__inv_2; div: a DTC-input estimate (inverter
  p 1 / n 0.5 µm, L 0.15 µm) and `cw_div` 10 fF (estimate).
- Sequence: 16 moduli, 14 12 16 12 13 15 16 16 14 13 12 12 15 14 16 13 (every modulus, steps
  12→16 and 16→12, repeats). Each code is set a fixed time after the DIV edge before the one
  that samples it: 6 clk periods at the top frequency, 10 ns at 600 and 800 MHz. sync is held
  from the start and released 0.4 of a period after a clk edge; it is raised again inside the
  tenth period and released 0.25 of a period after an edge.
- Judged: clk rising edges between consecutive DIV rising edges against 12 + the code on the
  mod pins at the earlier DIV edge; after each release, the clk edges up to the first DIV edge
  against 12 + the code at the release; any DIV edge while sync is held, and any DIV edge more
  or fewer than planned, counts as an error. Measurement code: norsha/mmd.py
  (tests/test_mmd.py).
- power_mw: the MMD's own supply at 800 MHz, over the whole DIV periods from the first DIV
  edge to the last before the restart (moduli mixed); it includes charging the DTC-input
  load and not the kit inverter that drives clk.
- `--check` exits 2 on a count error, a latency off M, DIV high outside 2…4 periods, or tt
  power over the 2.5 mW budget.

## Figures (schematic; `make bench-mmd CORNER=C`)

| corner | top MHz | count_errors (periods + releases) | clk→DIV ps (top / 600 / 800 MHz) | delay spread over moduli ps | sync latency (clk edges; M) | DIV high, clk periods | power_mw at 800 MHz | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 1250 | 0 (42 + 6) | 265.3 / 267.2 / 266.5 | 0.044 | 14, 13; 14, 13 | 3.031–3.070 | 0.251 | 86 |
| ss | 1000 | 0 (42 + 6) | 344.8 / 346.3 / 345.3 | 0.049 | 14, 13; 14, 13 | 3.041–3.074 | 0.234 | 85 |
| ff | 1600 | 0 (42 + 6) | 208.4 / 211.9 / 209.9 | 0.045 | 14, 13; 14, 13 | 3.026–3.080 | 0.272 | 86 |

Margin (schematic; `make bench-mmd-margin`, top run only at twice each corner's top): 0 count
errors and latency M at 2.5 GHz tt, 2.0 GHz ss, 3.2 GHz ff (27 s a run). Slow end
(`make bench-mmd-slow`): 0 count errors at 300 MHz, ss, where the dynamic nodes hold longest
(28 s). In design runs before these, 2.5 GHz ss and 4.0 GHz ff miscounted.

![DIV, sync and the modulus set at 800 MHz, tt](img/mmd_800mhz_tt.png)

The plot is made by `make docs/blocks/img/mmd_800mhz_tt.png` (the tt bench with `--plot`);
each DIV period carries its counted clk edges.

## Not done
- Jitter (the MMD and retiming share of the noise budget, 1.0 ps rms): not simulated.
- Mismatch samples: not run. Layout: not drawn; the wire loads are estimates.
- The mod pins' setup and hold at the DIV edge: not measured; the bench only changes them
  well away from the edge.
- A sync fall inside the synchroniser's setup window: not simulated.
