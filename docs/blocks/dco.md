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
femtofarad adds to the period, and with it the size of the fine unit. The first stage carries an
enable (a series device and a hold device on each side). Disabled, the ring draws no current and
rests in a differential state, so it restarts in its differential mode without any initial
condition. A symmetric start was seen to hang in a common-mode latch.

**Supply.** The ring runs from `vr`, fed by a plain pfet header (160/0.3 µm, gate at ground) and
a lighter header on the bias (80/0.3 µm, about 1/8 of the current). The bias header's gate sees
`vbp` through a 28 kΩ high-R poly resistor and a 0.5 pF gate cap (`vg`), so that ring ripple
coupled through its gate capacitance doesn't reach the shared bias line. `vr` is about 1.69 V at
tt and has 0.85 pF of decoupling.

**Band bank.** One unit is a 1.58 × 1.58 µm MIM cap (about 6 fF) from a ring node to a plate
that an nfet switch grounds. Bits 7 to 3 put 16, 8, 4, 2 and 1 units on every node; bit 2 one
unit on p1, n1, p3 and n3, bit 1 one unit on p2 and n1, bit 0 one unit on p4 (the placement of
the low bits is explained under "Fine range against the band step"). Every bit is
built of the same unit, repeated, so that the MIM edge bias of the cap corners scales all bits
alike. While a bit is one, its switch is off and a keeper (an nfet, 0.42/0.15 µm a unit) ties
each of its plates to the plate's own ring node. The plate then has a DC path and follows the
node, so a switched-off cap is shorted rather than floating. Switch and keeper of a unit are one
diffusion strip (vss, switch gate, plate, keeper gate, node), and a bit's switches and keepers
are its units' devices side by side, so that the off-state residue scales with the units too.

The keepers' gates do not go to `vdd`. A keeper whose gate is at the supply conducts over most
of the swing, and its channel then loads the node with a full gate cap: in a trial with the
gates at `vdd` the top band fell from 1504 to 1067 MHz at tt. The keeper gates are instead
driven to `vbk`, a little over one keeper threshold above ground (0.76 V at tt), made by a
diode-connected copy of the keeper (2.1/0.15 µm) fed about 20 µA from the bias and decoupled by
1 pF. A keeper then turns on only near the bottom of the ring swing, where it pulls the plate to
the node from either side, and its channel adds little load; the threshold tracks the keepers'
own over the corners. A bit's inverter puts its line on the switch gates, and two nfets put
`vbk` or ground on its keeper gates.

A band change now settles within tens of ns: after a change of 20 bands the frequency moved by
0.1, 1.1 and 1.6 ppm at tt, ss and ff from 100 ns to 1 µs (DCO bench, runs g_tt, g_ss and
g_ff). Before the keepers a switched-off
plate floated and held whatever charge it had been given, for microseconds (see "The DCO bench
against the assembled top" below).

**Fine bank.** One unit is an nfet gate cap, 0.435/0.175 µm, with its channel on the fine pin.
A pin at `vdd` keeps the channel off. Unit k sits on ring node k mod 8 (p1, n1, p2, n2, …), so a
thermometer code loads the nodes evenly. The unit is sized to sit just under the fine LSB budget
of 250 kHz at 800 MHz at tt.

**Outputs.** A sense inverter (2.6/0.5 µm, its threshold near the middle of the ring's swing)
and a driver (4/1.6 µm) buffer p2 to `outp` and n2 to `outn`, with the same load on both sides.

## Measured on the schematic

All figures come from the schematic of `bias`, `dco` and `outbuf` in the DCO bench, run as
`signoff sim signoff/norsha.toml dco --corner C --samples 0 -j 1` (`make bench-dco`) at commit
a336d85 (runs g_tt, g_ss and g_ff). `outp`
is loaded with 30 fF, an estimate of the MMD's TSPC clock input and its wire, and `outn` drives
`outbuf` into 250 fF, as in the loop. Code pins are driven through 1.5 kΩ, the output resistance
of the kit's inv_2 from a DC run at tt. Corners: ss is ss, 1.71 V, 125 °C, res and cap high; ff
is ff, 1.89 V, −40 °C, res and cap low.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| fmin_mhz (band 0, fine 0) | 365.0 | 239.3 | 557.1 | row: ≤ 600 |
| fmax_mhz (band 255, fine 64) | 1246.1 | 923.3 | 1664.1 | row: ≥ 800 |
| overlap_min_pct | 67.7 | 53.1 | 75.2 | row: ≥ 5 |
| pair with the least overlap | 133/134 (predicted) | 223/224 (simulated) | 13/14 (predicted) | |
| fine_lsb_khz near 800 MHz | 241.2 | 292.9 | 196.7 | budget: ≤ 250 at tt |
| band_step_pct near 800 MHz | 0.634 | 0.958 | 0.392 |  |
| fine_range_steps_min | 3.10 | 2.13 | 4.03 | budget: ≥ 3 at every corner (not met at ss) |
| fine range in band steps, median of the pairs | 3.39 | 2.63 | 4.55 | |
| drift_ppm, 100 ns to 1 µs after 20 bands | 0.1 | 1.1 | 1.6 | limit: ≤ 100 |
| power_mw (bias + dco + outbuf, ~800 MHz) | 3.71 | 2.86 | 4.82 | budgets: 0.3 + 6 + 2 mW |
| outbuf_power_mw | 0.83 | 0.74 | 0.89 | budget: ≤ 2 |
| duty_pct of CKOUT | 49.7 | 52.6 | 47.0 | budget: 45 to 55 |
| ring_start_ns (en to first `outp` edge) | 0.97 | 1.40 | 0.66 | a few ns |
| bench wall time, s (load average near 7) | 536 | 509 | 771 | aim: ≤ 240 (not met) |
| time points, scan + second run | 14,046 + 62,051 | 14,008 + 59,257 | 14,626 + 70,979 | |

The tt range is 365 to 1246 MHz with the estimated wire loads, against the target of 400 to
1250 MHz. The keepers cost the top band about 17 % at tt (1504 MHz before them) and leave
15 % of margin on fmax at ss; fmin at ff has 7 % (4 % before them). With every
`cw_*` load 1.25 times larger at ss (`make stress-dco`, run g_stress_ss), fmax_mhz is 911.2 and
overlap_min_pct 53.3. The mismatch figures are in their own section below.

The tuning curves below are drawn by `scripts/plot_dco.py` (`make plot-dco`) from the bench
results of the runs named in its title: lines are the bands predicted from the scan, dots the codes simulated.

![DCO tuning](../plots/dco_tuning.png)

## Fine range against the band step

The fine range in band steps is set by the fine bank's capacitance against a band unit's, so it
would be the same at every pair of one corner if every step were one unit. It isn't, because the
nodes differ: p1 and n1 are driven by the first stage, whose series enable devices make it
weaker, so a femtofarad there adds more to the period than on the other nodes. With bit 2 on p1,
n1, p3 and n3 and bit 1 on p2 and n2, the carries into bit 2 (131/132, 139/140, …) were 1.19
typical steps at tt, and the least fine range 2.85 steps against a median of 3.38 over the 71
pairs in the window (run k3_tt, with the second run at 50 ps). If a unit on p1 or n1 counts d more than one elsewhere and m
is the mean unit, the carry into bit 2 was m + 1.75d. With one of bit 1's units moved to n1,
the carries into bits 1 and 2 are both m + 0.75d and those into bit 3 and above m − 1.25d (they
were m − 0.25d), so the least fine range at tt rose to 3.10 (run t4_tt, also at 50 ps), as the
first run's steps predicted (3.09); 3.10 again with the bench as it stands (run g_tt).

At ss the median is 2.63 and the least 2.13, at the carry 223/224 (run g_ss). The MIM is at its
high corner there and the gate-cap fine unit is not, so the ratio of the two banks falls by
about a fifth from tt, and the carries into bit 4 and above are 5 to 25 % larger than the low
bits' steps. Reaching 3 at ss needs the band steps there about 30 % smaller against the fine
range (13 % for the typical pair, the rest at those carries), and that costs range:

- The fine LSB can grow by only 3 % before its budget of 250 kHz at 800 MHz at tt.
- fmin at ff binds at the bottom of the range (all caps on) and fmax at ss at the top (all caps
  off), and the MIM unit moves ±25 % between the cap corners (its edge term, 0.03 to
  0.35 fF/µm, is a fifth of a 6 fF unit), which the band range has to cover on top of the ring's
  own ×0.78 and ×1.25. A smaller unit with a fixed cap to hold fmin at ff moves fmax at ss about
  2.5 times as far as it moves the bottom at ff. The first keeper trial showed the trade: its
  larger off-state load cut the band steps, and its least fine range was 3.03 at tt, but its top
  band fell to 1067 MHz at tt, which scales to about 790 MHz at ss (that ss run was not
  completed).

So the budget at ss can't be met by resizing the two banks within the fine LSB budget and the
range rows. It needs a band bank whose spread over the cap corners is smaller (so its range, and
with it the band step, can shrink), a ninth band bit, or a looser fine LSB budget.

## How the bench measures

One transient holds a list of codes one after another, each held 4 ns to settle and then
measured, and the period of each code is the mean over its window. Two ngspice runs serve a
corner:
1. A scan, with 24 ns windows (band 0 is near 240 MHz at ss): band 0 (this is fmin), each band
   bit alone, the fine bank at band 0 and at band 255 (band 255 at fine 64 is fmax). Every band
   is predicted by adding the bit steps in period.
2. Everything else, with 16 ns windows: around the band nearest 700 MHz, the steps of the four
   low bits and of the fine bank, each code between two measurements of the reference, so that a
   slow drift cancels; every pair inside 600 to 800 MHz whose step carries into bit 4 or above,
   simulated directly (band b at fine 0 and 64, band b + 1 at fine 0); the band nearest 800 MHz
   at fine 16 and 48 for the fine LSB, power and duty; and last a change from 20 bands below the
   reference onto it, held for 1 µs. `drift_ppm` is the frequency change between the 40 ns
   window that starts 100 ns after that change and the one that ends 1 µs after it (its size;
   the bench prints the sign beside it).

The overlap of a pair is the top of band b less the bottom of band b + 1, over band b's fine
range; a step that goes down gives its size as a negative share. The fine range in band steps
of a pair is band b's fine range over the step to b + 1 (0 for a step that goes down);
`fine_range_steps_min` is the least over the pairs. Pairs that carry only within the four low
bits are taken from the steps of the second run's first part; all others are simulated. A pair
counts when either band reaches into 600 to 800 MHz, with the window widened by 3 % for the
scan's prediction error.

Every period is the slope of a line through the edge times of its window against their count.
Both runs have a 25 ps cap on the time step. On one deck at tt (band 0, 159 and 255) against a
10 ps cap, frequencies read 0.11 % low at 25 ps and steps between two codes agreed within 0.1 %;
the error grows about as the square of the step (about −2 ppm/ps² here), so even the 10 ps cap
of the loop decks reads about 0.02 % slow. A 50 ps cap on the second run was tried to save
time (runs k3_tt and k3_ff against k2_tt and k2_ff at 25 ps, an earlier cut of this design): at
tt the overlap, fine range and fine LSB agreed within 0.6 %, at ff the fine LSB read 3.5 % high,
and the drift read up to 97 ppm where the 25 ps runs read under 1 ppm, because one code's
frequency wandered over the hold at the coarser step. So the cap stayed at 25 ps.

The bench's wall time is printed with the time points of each run. With the machine's load
average near 7 (other benches running), a corner took 509 to 771 s, against the aim of 4 minutes.
The 1 µs drift hold is about 60 % of the second run's simulated time.

The loop bench reuses this: `norsha.dco.band_point(header, netlist, folder, target_hz)` runs the
scan, measures the predicted band at fine 16 and 48, moves to the band whose middle is nearest
the target, and returns the band, both frequencies, `f0_hz` (fine 0 on the line) and `kdco_hz`.
It keeps its 10 ps cap and 24 ns windows, and takes its periods from the same line fit.

## The DCO bench against the assembled top

The loop's ten transistor cycles at tt ran 1405 ppm from the fine code fitted on the DCO bench.
Before the keepers, a switched-off plate had no DC path, so it kept whatever charge the deck's
initial operating point gave it, for microseconds. The DCO bench finds its operating point by a
DC solution with the ring stopped, which leaves every plate near 0 V; when the ring starts, the
plates of off bits swing about that level, clamped below by the switch. A deck that reaches its
operating point another way leaves them elsewhere. In one open-loop deck at tt, band 159, fine
40, the DCO without keepers ran at 712.345 MHz from a DC operating point and at 714.695 MHz
(+3300 ppm) when a floating node made ngspice take a transient operating point instead; the off
plates of bits 7 and 4 then sat at 0.85 V, the ring node's mean. With the keepers of this design
the same two decks read 657.6284 and 657.6275 MHz, 1.4 ppm apart.

The drive and the loads of the top are not the cause. A deck with two copies of the DCO, one
driven as on the DCO bench and one as in `circuits/norsha.spice` (kit inv_2 code drivers on
their own logic supply with 3 fF line wires, the bias always enabled with 20 fF on `vbp` and
`vbn`, the MMD's clock input stage and 8 fF on `outp`, `outbuf` on its own supply into 250 fF
with 5 fF on `outn`), read the two within 2 ppm of each other over 100 to 250 ns, and 63 ppm
apart between the 20 ns and 220 ns after `en` for either. The full MMD was left out of that deck
(it made the run five times slower), so the divider's own supply and clock-tree load were not in
it. The cycles run's own operating point was not examined; its 1405 ppm lies within what the
plates' start alone gives.

## Mismatch

`make mismatch-dco` (`--samples 5` at tt, fixed seeds) was started on these circuits with the
second run still at 50 ps (commit bd15f11, run f_mm) and stopped after its first sample, for want
of time, when that step was found to make the drift wander. The one sample read
overlap_min_pct 66.71, fine_range_steps_min 3.00, fmin_mhz 363.48, fmax_mhz 1241.6,
fine_lsb_khz 238.05, duty_pct 50.11 and power_mw 3.647 (its drift reading, 61 ppm, is the
50 ps step's wander). The five samples have to be run again with the bench as it stands. On
the circuits before the bit-1 move, two samples (run k3_mm) read overlap_min_pct 64.97 and 64.52
and fine_range_steps_min 2.85 and 2.82, against 64.94 and 2.85 in the nominal run.

## For the loop

With the keepers every band is slower than before (band 159 at fine 40 read 712.3 MHz before
them and 657.6 MHz with them, at tt), so the loop's fit (`band_point`) picks a different band for its target; `band_point` has
not been run on this design.
The bias must be enabled first (it settles within 31 ns at every corner, and the DCO's filter
on `vbp` adds 14 ns), since the keepers' gate level `vbk` comes from it too; the ring then
gives its first `outp` edge within 1.4 ns of `en`. After a change of 20 bands the frequency in
the window from 5 to 45 ns read within 4 ppm of its value 300 ns later (a test deck at tt with
an earlier cut of the keepers' gate level), so a band change needs no wait beyond a reference
cycle or two.

## Open items

- Fine range in band steps is below the budget of 3 at ss (2.13; 3.10 at tt); see "Fine range
  against the band step".
- The five mismatch samples have not been run with the bench as it stands (see "Mismatch").
- fmax at ss has 15 % of margin on the schematic, but an extracted ring runs at 0.45 to 0.8
  of its schematic, and the 4 fF wire estimates don't cover that.
- The bench's wall time is over its 4-minute aim while the machine is loaded.
- `band_point` has not been run on this design, so the loop's fit is out of date.
- `vbn` is unused, and the light starving on `vbp` carries about 1/8 of the ring current.
- Phase noise has not been estimated.
