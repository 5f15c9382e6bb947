# DCO

The DCO is a four-stage pseudo-differential ring. Each stage is a pair of inverters with a
cross-coupled latch between their outputs, and the last stage is crossed back into the first, so
the ring oscillates in its differential mode at eight stage delays a period. The frequency is set
by capacitance switched onto the eight ring nodes: an 8-bit binary band bank of MIM caps and a
64-unit thermometer fine bank of small gate caps. A one on a band or fine pin removes
capacitance, so codes grow with frequency. Buffered copies of stage 2 drive the MMD (`outp`) and
the output buffer (`outn`).

## Ports

| port | dir | meaning |
|---|---|---|
| `en` | in | high runs the ring; low rests it at p1 high, n1 low |
| `band7` … `band0` | in | binary band code, larger is faster |
| `fine63` … `fine0` | in | thermometer fine code, more ones is faster |
| `vbp`, `vbn` | in | bias lines from `bias`; `vbn` is not used by this cut |
| `outp` | out | rail-to-rail clock for the MMD's TSPC clock input |
| `outn` | out | complementary clock for `outbuf` |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

## Design

**Ring.** The nfets are 3/0.3 µm (twice the minimum length, for flicker noise). The pfets are
10/0.15 µm: at 0.3 µm the pfet's threshold is near 1 V and the bare ring ran at only 730 MHz.
The latch devices are about 0.3 of the main inverter. The inverter width sets how many ps a
femtofarad adds to the period, and with it the size of the fine unit: the ring was doubled in
width to bring the minimum-size fine cap to about 0.37 ps. The first stage carries an enable
(a series device and a hold device on each side). Disabled, the ring draws no current and rests
in a differential state, so it restarts in its differential mode without any initial condition.
A symmetric start was seen to hang in a common-mode latch.

**Supply.** The ring runs from `vr`, fed by a plain pfet header (160/0.3 µm, gate at ground) and
a lighter header on the bias (80/0.3 µm, about 1/8 of the current). The bias header's gate sees
`vbp` through a 28 kΩ high-R poly resistor and a 0.5 pF gate cap, so that ring ripple coupled
through its gate capacitance doesn't reach the shared bias line. `vr` is about 1.69 V at tt and
has 0.85 pF of decoupling.

**Band bank.** One unit is a 1.58 × 1.58 µm MIM cap (about 6 fF) from a ring node to a plate
that an nfet switch grounds. Bits 7 to 3 put 16, 8, 4, 2 and 1 units on every node; bit 2 one
unit on each of two node pairs, bit 1 one unit on one pair, bit 0 one unit on p4. Every bit is
built of the same unit, repeated, so that the MIM edge bias of the cap corners scales all bits
alike. A bit's switch is its units' switches side by side, each with its own diffusion, so the
off-state residue (the switch junction in series with the MIM) also scales with the units. The
switch gates are driven by an inverter per bit from the band pins. Note that a switched-off
plate floats: after the ring starts or the band changes by many codes its junction settles over
some hundreds of ns. In a design run at ss the same code read up to 3 ps (0.2 %) apart over
250 ns after a change of 20 bands; at tt the spread was below 0.1 ps.

**Fine bank.** One unit is an nfet gate cap, 0.42/0.175 µm, with its channel on the fine pin. A
pin at `vdd` keeps the channel off. Unit k sits on ring node k mod 8 (p1, n1, p2, n2, …), so a
thermometer code loads the nodes evenly. The band unit is about 17 fine units in period.

**Outputs.** A sense inverter (2.6/0.5 µm, its threshold near the middle of the ring's swing)
and a driver (4/1.6 µm) buffer p2 to `outp` and n2 to `outn`, with the same load on both sides.

## Measured on the schematic

All figures come from the schematic of `bias`, `dco` and `outbuf` in the DCO bench, run as
`make bench-dco` (that is, `signoff sim signoff/norsha.toml dco --corner C --samples 0 -j 1`).
`outp` is loaded with 30 fF, an estimate of the MMD's TSPC clock input and its wire, and `outn`
drives `outbuf` into 250 fF, as in the loop. Code pins are driven through 1.5 kΩ, the output
resistance of the kit's inv_2 from a DC run at tt. Corners: ss is ss, 1.71 V, 125 °C, res and
cap high; ff is ff, 1.89 V, −40 °C, res and cap low.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| fmin_mhz (band 0, fine 0) | 376.6 | 246.1 | 576.8 | row: ≤ 600 |
| fmax_mhz (band 255, fine 64) | 1503.9 | 1117.8 | 2002.9 | row: ≥ 800 |
| overlap_min_pct | 63.0 | 38.9 | 70.5 | row: ≥ 5 |
| pair with the least overlap | 123/124 (predicted) | 191/192 (simulated) | 63/64 (simulated) | |
| fine_lsb_khz near 800 MHz | 236.9 | 297.3 | 194.1 | budget: ≤ 250 at tt |
| band_step_pct near 800 MHz | 0.709 | 0.963 | 0.437 | |
| fine_range_steps_min | 2.70 | 1.64 | 3.39 | budget: ≥ 3 at every corner |
| power_mw (bias + dco + outbuf, ~800 MHz) | 3.65 | 2.84 | 4.82 | budgets: 0.3 + 6 + 2 mW |
| outbuf_power_mw | 0.81 | 0.74 | 0.92 | budget: ≤ 2 |
| duty_pct of CKOUT | 49.6 | 52.4 | 46.9 | budget: 45 to 55 |
| ring_start_ns (en to first `outp` edge) | 0.94 | 1.37 | 0.65 | a few ns |
| bench wall time, s | 87 | 78 | 103 | ≤ 240 |

The tt range with the estimated wire loads is 377 to 1504 MHz against the budget of 400 to
1250 MHz. With every `cw_*` load 1.25× larger at ss (`make stress-dco`), fmax_mhz is 1100.6 and
overlap_min_pct 39.1 (wall time 79 s). The mismatch figures (five fixed seeds at tt,
`make mismatch-dco`) are in the last section.

The tuning curves below are drawn by `make plot-dco` from the bench results: lines are the bands
predicted from the scan, dots the codes simulated.

![DCO tuning](../plots/dco_tuning.png)

## How the bench measures

One transient holds a list of codes one after another, 6 ns to settle and 24 ns to measure
each, and the period of each code is the mean over its window. Three runs serve a corner:
1. A scan: band 0 (this is fmin), each band bit alone, the fine bank at band 0 and at band 255
   (band 255 at fine 64 is fmax). Every band is predicted by adding the bit steps in period.
2. Around the band nearest 700 MHz, the steps of the four low bits and of the fine bank, each
   code between two measurements of the reference, so that a slow drift cancels.
3. Every pair inside 600 to 800 MHz whose step carries into bit 4 or above, simulated directly
   (band b at fine 0 and 64, band b + 1 at fine 0), and the band nearest 800 MHz at fine 16 and
   48 for the fine step, power and duty.

The overlap of a pair is the top of band b less the bottom of band b + 1, over band b's fine
range; a step that goes down gives its size as a negative share. Pairs that carry only within
the four low bits are taken from the steps of run 2; all others are simulated. A pair counts when
either band reaches into 600 to 800 MHz, with the window widened by 3 % for the scan's
prediction error. The scan's prediction alone was 10 to 40 % off at ss, which is why the large
carries are simulated.

The loop bench reuses this: `norsha.dco.band_point(header, netlist, folder, target_hz)` runs the
scan, measures the predicted band at fine 16 and 48, moves to the band whose middle is nearest
the target, and returns the band, both frequencies, `f0_hz` (fine 0 on the line) and `kdco_hz`.

## Mismatch

Five fixed-seed mismatch samples at tt (`make mismatch-dco`, schematic, 87 s each):

| figure | least | most |
|---|---|---|
| overlap_min_pct | 62.47 | 63.07 |
| fmin_mhz | 374.99 | 377.74 |
| fmax_mhz | 1497.3 | 1507.3 |
| fine_lsb_khz | 237.4 | 240.96 |
| fine_range_steps_min | 2.66 | 2.71 |
| duty_pct | 48.71 | 50.91 |
| power_mw | 3.649 | 3.683 |

## For the loop

`band_point` on the tt bench's header and netlist with a target of 712.5 MHz chose band 159 and
gave 707.81 MHz at fine 16 and 713.89 MHz at fine 48, so Kdco is 190.0 kHz per fine LSB there
(schematic, 38 s). The bias must be enabled first (it settles within 31 ns at every corner,
and the DCO's filter on `vbp` adds 14 ns); the ring then gives its first `outp` edge within
1.4 ns of `en`. After a band change of many codes the frequency can drift by up to 0.2 % over
some hundreds of ns at ss (see the band bank above), which the loop has to track.

## Open items

- Fine range in band steps is below the budget of 3 at tt (2.70) and ss (1.64). The band bank
  is MIM and the fine bank is gate cap, and they move apart over the corners: at ss the MIM is
  at its high corner while the gate cap is smaller. A larger fine unit would break the fine LSB
  budget at tt, and a smaller band unit would lift fmin at ff above 600 MHz. Band units made of
  gate caps, or a fine bank made of MIM, would track.
- fmin at ff has 4 % margin. fmax at ss has 40 % margin on the schematic, but an extracted
  ring runs at 0.45 to 0.8 of its schematic, and the 4 fF wire estimates on the ring nodes don't
  cover that.
- `vbn` is unused, and the light starving on `vbp` carries about 1/8 of the ring current.
- Phase noise has not been estimated.
