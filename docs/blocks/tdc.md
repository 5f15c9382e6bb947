# TDC: gated-ring Vernier with held phase

Status: schematic built and simulated; the TDC bench completes at tt, ss and ff and on the
five mismatch samples at ss (figures below). The step meets its row at ss (7.62 ps against 15)
and on every sample (8.61 to 9.31); the shaping row is met at tt (1.65 steps against 2) and not
at ss and ff (6.82 and 22.8), and 19 to 25 of 58 conversions a corner read more than two steps
off the fitted line (the design review's R3
wants none): single conversions lie up to 9 to 17 steps off it (the late catch, "Unmet"
below), and one conversion of mismatch sample 1's lap sweep read a lap off (a held node), left out of
its weights and line.

## What it is

START (REFCK) runs the slow ring, the first STOP (DIVD) edge of the cycle runs the fast ring;
both are gated rings of three identical inverters (odd: one travelling edge, a period of six
stage delays), the slow one loaded on every stage, so Δ = t_slow − t_fast. The fast edge gains Δ
a stage and is caught at the nearest slow edge of the same half period (a lap is one period,
0.36 ns at tt, short enough that a 3 ns interval needs no stage-by-stage chase); both rings then
stop and hold their phase until the next conversion, which carries the residue over (first-order
shaping, as in the seed paper, "A High Resolution First Order Noise-Shaping Vernier
Time-to-Digital Converter", §2.2). Ripple counters count each ring's periods.

Conversion identity (both rings stop together): T = n_s·t_s − n_f·t_f, with n the stages passed;
with D = n_s − n_f = 6·m at a catch, T/Δ = n_s + m·(6·t_f/Δ). So each slow stage is one code and
each lap of difference is worth `codes_per_lap` = 6·t_f/Δ ≈ 52 codes, a register of the readout,
measured, never assumed.

## Ports

`tdc start stop zero clear early caught scnt4 scnt3 scnt2 scnt1 scnt0 fcnt4 fcnt3 fcnt2 fcnt1
fcnt0 stap2 stap1 stap0 ftap2 ftap1 ftap0 vdd vss` (raw width 18, MSB first as listed):
- `early`: STOP was already high at START's rise (that STOP never starts the fast ring).
- `caught`: a catch-up came in this cycle; low at REF fall is a timeout.
- `scnt`, `fcnt`: ring periods, counting up as node 0 falls (tap 0 rises); cleared by `clear`.
- `stap`, `ftap`: the inverted ring nodes; with the count they give the stage count modulo 192.
- `zero` high takes STOP from START through the same selector gate, then the fixed STOP delay.
- `clear` (rising edge): an internal pulse (4.73 ns at tt, 10 ps deck with a clear) runs both
  rings with node 0 held low and clears the counters; the rings are meant to settle to nodes
  0,1,0, but are held with node 0 near the inverter threshold (Design failures, TDC, "The clear
  leaves node 0 at the inverter threshold"). The readout raises it in REFCK's low half.

## Cells

The TDC is two leaf cells and the level above them. `tdc_core` (circuits/tdc_core.spice) holds
the two gated rings, their arbiters, the catch node and the ring enables: the part that will be
drawn in Magic and checked in its own analog configuration (signoff/tdc.toml, with `layout = ""`
until it is drawn). `tdc_ctl` (circuits/tdc_ctl.spice) holds the START buffer, the zero-mode
selector, the STOP delay and flip-flop, the early flip-flop, the clear pulse timer and the ripple
counters, and stays schematic. The level above, `tdc` (circuits/tdc.spice), joins them with an
estimated 2 fF on each of the four lines between them and keeps the port list of before; decks
add it, and any leaf that their netlist lacks, with `norsha.spice.level_includes`. The split moved
no device.

## Sizes and why (circuits/tdc_core.spice, circuits/tdc_ctl.spice)

| part | size | reason |
|---|---|---|
| gated inverter | input 1/2 µm, enable 2/4 µm at the rails | a stack with the enable at the output ran 2.7× slower than an inverter; at the rails, twice wide, it costs 1.4× |
| slow-stage load | n and p MOS capacitor 0.42/0.18 µm | Δ ≈ 6.6 ps at tt on 54 ps fast stages |
| taps | inverter 0.84/1.68, buffered node 1.68/3.36 µm | follow the 3.5 GHz ring with their fan-out |
| arbiters | two true single-phase flip-flops a fast edge: one samples slow node i (the decision), one slow node i−1 (the slow edge already passed it); rising type on buffered nodes, falling type on taps | both samples come from one clock edge, so a catch needs no pairing across time; the decision is taken from the flip-flop's dynamic node, which settles before the other's buffered output |
| armed | precharged node (0.84 µm), six 0.84 µm pull-downs from the "slow ahead" samples, keeper 0.42/0.3 µm | a fast ring that starts just past the slow edge must go a lap before it may catch |
| catch | three-high stacks (1.5 µm) on a precharged node, keeper 0.42/0.3 µm | the armed gate at the foot: it is steady during a catch |
| counters | 5-bit ripple of single-phase toggle flip-flops | the static ones missed counts at 3.5 GHz |
| STOP delay | selector (three NAND2) and four inverters | zero mode a few stages above the floor |

Wire loads are estimates, named `cw_*`; every transistor carries its junction areas.

## Readout (rtl/tdc_readout.sv)

Acts on REFCK's fall. weights[31:16] = codes per lap, unsigned, 8 fraction bits;
weights[15:0] = offset of the first code after a clear, signed, 8 fraction bits. Code = slow
stages + laps × codes per lap − trim, rounded with the residue carried (sums keep the fraction),
saturated at ±(2^(CODE_W−1) − 1). Timeout reads +max, early reads −max, and both clear; the
first code after a clear is `unshaped`. `trim_req`: clear, `zero` for 18 conversions, the mean
of the last 16 becomes the trim. After reset the first edge clears (the rings' state is unknown).
`norsha/tdc.py` holds a transcription, checked against the RTL on 94 vectors
(`tests/rtl/tdc_readout_tb.sv`, `make test-tdc-rtl`); `norsha.tdc.measure_for_loop(header,
netlist, folder, corner)` runs 15 conversions and returns Δ, codes per lap, the clear offset and
the weights word for the loop bench (it raises where the calibration fails). The calibration
takes every conversion in order, since each starts where the last one stopped, and fits only
those marked; a timeout or early conversion leaves the ring state unknown until a clear.

## Model (model/tdc_behav.v)

Phases in stage delays held between runs, catch at a period less a lead, stop after a latency,
timeout, early, clear, zero: the raw outputs of the schematic. Through the readout RTL it reads
32 conversions at 1.00 ns and 32 at 1.15 ns within one step of the input (pytest
`test_behavioural_tdc_through_the_readout`); its default parameters are the tt schematic stage
delays. It is the TDC the detector should become, not a fit to the present schematic.

## Figures (schematic)

### The TDC bench (this sequence)

Runs: `signoff sim signoff/norsha.toml tdc --corner C --samples 0 -j 1` at tt, ss and ff, and
`--corner ss --samples 5` for the mismatch samples, on the 2.0 GHz machine with seven to nine
other runs side by side; `signoff sim signoff/tdc.toml tdc --corner ss` for the core's own row. The
sequence: two warm-up conversions, eight calibration intervals from 0.15 to 3 ns, a lap sweep
of eight from 0.80 to 1.22 ns, a clear, 18 in zero mode (the trim), eight at 150 ps, three at
1.5 ns, one with no STOP, three early, and 32 at 150 ps after a clear (L3): 83 conversions, one
every 20 ns, at ngspice's truncation-error step control (TRTOL 1) under a 100 ps cap, from zero node
voltages (two samples' operating points fell to a transient one, Design failures). A mismatch
sample (and the TDC core's configuration, whose one row is the step) runs the first 18 alone.
The weights come from every shaped conversion of known interval, without those that read half a
lap or more off the fit; the step is the slope of a straight line of the codes against the
intervals from 0.15 to 3 ns, without those that read half a lap or more off it (none at the
three corners, one on sample 1); `misreads` counts those more than two steps off it.

| figure | tt | ss | ff | ss, samples 1 to 5 | row |
|---|---|---|---|---|---|
| step_ps | 6.079 | 7.624 | 4.494 | 8.774, 8.608, 8.632, 9.080, 9.312 | ≤ 15 at ss, every sample: met |
| accumulated_error_lsb (32 at 150 ps) | 1.649 | 6.821 | 22.76 | not run (step only) | ≤ 2: met at tt only |
| misreads (over two steps off the line, of 58; samples of 16) | 24 | 19 | 25 | 10, 4, 7, 4, 9 | 0 (R3): not met |
| conversions half a lap or more off (calibration, line) | 0, 0 | 0, 0 | 0, 0 | sample 1: 1, 1; the others 0, 0 | |
| largest distance from the line, steps | 16.94 | 9.23 | 10.55 | | |
| codes per lap (weights) | 53.34 | 56.58 | 55.56 | 48.57, 50.38, 50.23, 46.91, 46.22 | |
| Δ from the ring periods, ps | 6.548 | 8.932 | 5.238 | 7.442, 8.287, 9.025, 8.914, 7.876 | |
| slow / fast stage, ps | 60.12 / 53.57 | 80.19 / 71.25 | 46.29 / 41.05 | | |
| zero-mode mean against the line, steps (O2) | 0.655 | 1.243 | 4.633 | | |
| first code after the L3 clear, steps off the line | 2.02 | 1.43 | 5.74 | | |
| accumulated error over the first eight at 150 ps, steps | 1.16 | 1.46 | 2.94 | | |
| longest conversion, ns | 6.84 | 6.44 | 5.86 | | |
| power, mW | 1.53 | 1.16 | 1.72 | | ≤ 3 (budget) |
| floor (every longer interval within 1.5 steps) | none | none | none | | |
| wall time, minutes | 15.0 | 13.2 | 17.1 | about 4 each | |

The TDC core's configuration (`--step-only`, the first 18 conversions at ss) reads a step of
7.878 ps (row ≤ 15: met on the schematic; the layout is not drawn).

The step differs from the rings' Δ (6.08 against 6.55 ps at tt, 4.49 against 5.24 at ff): the step is what the readout
delivers through its fitted codes per lap, with the catch's own timing in it. The accumulated
error compares the sum of the 32 codes at 150 ps with 32 times the line's value there: a single
conversion's error of several steps (those at the window's ends enter the sum) and
the line's own uncertainty at its low end (an estimate: a scatter of about three steps over the
root of 58 conversions, some 0.4 steps, which enters 32 times) each reach the limit of 2 alone, so the figure
is of the present catch and of the measurement both; a quantiser that resets its rings would be
off by up to 16, and ff's 22.8 lies beyond that (not traced). Started from its operating point
instead of zero node voltages, an earlier run of the same sequence read steps of 5.85, 8.64 and
5.14 ps and accumulated errors of 11.7, 7.6 and 8.6 steps at tt, ss and ff: the shaping figure
moves by several steps with the run's start, the step by up to 14 %. The floor search asks every longer interval to read within 1.5 steps, which
this scatter never gives.

Step control: in the TDC deck's 15-conversion fit at tt, ngspice's own settings, the counter
clocks gave stage delays of 59.90 ps slow and 53.49 fast with a 5 ps cap (11.3 minutes), 60.11
and 53.49 with the 10 ps cap that the bench used before (6.2 minutes), 60.42 and 53.97 with
TRTOL 1 under a 100 ps cap (2.5 minutes) and 65.11 and 58.77 with the default TRTOL of 7: the
bench's setting is within 0.9 % of the 5 ps run's stage delays. The conversions' codes differ
between these runs by a few steps where a catch is a close race (the late catch), so single
codes are not comparable across step settings, only the fitted figures.

### Earlier runs (the 10 ps cap, 84 conversions)


With the catch detector above; runs:
- bench: `signoff sim signoff/norsha.toml tdc --corner tt --samples 0 -j 1 --out
  build/tdc/runs/tt` (`make bench-tdc CORNER=tt`), 84 conversions, one ngspice;
- weights: the 15-conversion deck of `norsha.tdc.measure_for_loop` written to a scratch folder
  with the header of a signoff run of that corner and `circuits/tdc.spice`, `ngspice -b`, then
  `norsha.tdc.calibrate` on its words (the function itself, called from the loop bench, was not
  run here).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| slow stage, ps (bench) | 59.7 | not run | not run | |
| fast stage, ps (bench) | 52.9 | not run | not run | |
| Δ from the ring periods, ps (bench) | 6.79 | not run | not run | ≤ 7 tt, ≤ 9 ss |
| conversion, longest, ns | 6.77 (bench), 6.77 (weights deck) | 7.00 (weights deck) | not run | ≤ 8 at ss |
| power, mW (bench) | 1.37 | not run | not run | ≤ 3 |
| step from the calibration, ps (weights deck) | 6.68 | 6.82 | not run | |
| codes per lap (weights deck) | 48.0 | 61.2 | not run | |
| clear offset, steps (weights deck) | −12.0 | −16.2 | not run | |
| stop phase, slow − fast stages mod 6 (bench) | 4 or 5 in 75 of 80 caught conversions, 3 or 0 in five | | | |
| step_ps, accumulated_error_lsb, floor, zero mean, excursion | not measured: the fit fails | not run | not run | |
| wall time | bench 6 min 28 s and 7 min 10 s (two runs); weights deck 1 min 9 s | weights deck 1 min 4 s | weights deck stopped unfinished, to free the one ngspice | bench ≤ 4 min |

The tt bench column is printed by the run of this circuit and bench (made twice, the same
figures both times; the run folder was later overwritten by the timed-out trial under
"Unmet"); the step it fitted (4.9 ps, 66 codes a lap) is thrown by the one conversion that
reads two laps wrong, so it is not a figure of the converter. The ss and ff bench runs were not made with this detector.

Stop phase: in the weights deck at tt every conversion now approaches the catch from the slow
side (the fast edge's lead grows from about 12 ps by one Δ a stage) and the catch flag falls
when the lead is 62–71 ps at the last fast edge, the enables 193–211 ps later (a deck of the
bench's first 19 conversions); before the
armed node, one conversion whose fast ring started just past the slow edge caught at once
at a lead of about 90 ps, half a stage late.

## An attempt at the held node, not taken

Schmitt stages on every ring node (a minimum inverter, a Schmitt inverter and a driver a node,
the Schmitt output both the raw tap and, for node 0, the counter clock), a set-reset latch on
`caught` reset 0.34 ns after the next START rise, a clear pulse that starts four long inverters
after its request, and an early flag from the delayed STOP were tried against R3 and R2 of the
design review. In a 20-conversion run at tt the count and the tap agreed in 36 of 36
ring-conversions, and a 40 ns hold at ss, 125 °C kept the raw word. But single conversions read
up to 15 steps off the fitted line (some stopped one to three stages off the usual phase, cause
not traced), the 15-conversion calibration read 5.95, 10.40 and 6.26 ps at tt, ss and ff, and the
loop bench's settling run ran about 55 s a reference cycle at tt against 20.5 s with the TDC as it
is. It was not taken; Design failures (TDC) keeps its result; its side faults are in git.

## Unmet, with their reason

- **Counter clock held at mid level.** The rings stop with an edge in flight, so a held node
  sits anywhere between the rails. In the tt bench, after conversion 15, counting from 0 (the lap sweep) the
  fast ring's counter clock (tap 0, three inverters from node 0) was held at 0.95 V; the
  counter and the bench's capture read it differently, the next conversion's stage difference
  was 13 instead of about 24, and its laps came out 2 where the neighbours read 4. That one
  reading broke the floor search ("the longest interval is off the line") and so step_ps and
  accumulated_error_lsb; the bench now leaves conversions half a lap or more off out of its
  weights and line and counts them (Figures: one on mismatch sample 1 at ss). A latch on the counter clock (keeper 4:1 and 8:1 below the tap driver)
  was tried and made the fast counter miss periods (stage differences of 12 and 18 at 50 and
  150 ps in a 19-conversion deck); a keeper switched on only while the ring is held (a gated
  inverter, a quarter of the tap driver) counted right in that deck, but the tt bench with it
  ran past its 8 minutes, so its effect on the held mid level was not measured; neither is in
  the circuit. Next step: that held-only keeper with a faster bench, or count on two nodes and
  let the readout pick the one away from its edge (a readout change).
- **Stop phase spread.** Five conversions of 80 stopped one to two stages off the usual phase
  (stage differences of 4 and 8 in pairs), about 9 codes each, which the next conversion takes
  back; not yet traced.
- **Single conversions off the line.** 19 to 25 of 58 conversions a corner lie more than two
  steps off the line, up to 9 to 17 (Figures): the late catch (Design failures, TDC), open.
  Three circuit attempts are recorded there and were not taken: armed stacks on both samples of
  a pair moved the race; the passed samples taken two inverters later took the large late catches
  out at tt (largest distance 16.9 to 4.6 steps, TDC bench, schematic) but gave 36 misreads
  against 24 and 12.3 steps of shaping error against 1.65; the arming read late in each pair's
  clock-high phase took every late catch out of the short decks at tt, ss and ff (largest
  distance 6.57, 4.52, 7.06 steps) but left 21, 26 and 26 misreads, a scatter of 2 to 7 steps
  not traced, and read 13.35 steps of shaping error at tt. What arms the catch inside the pass
  window is also an output pulse of an arbiter flip-flop whose inner node falls late, so a fix
  needs the catch armed only from settled outputs, or from samples well outside the window.
- **Bench spread.** An RC added to the bench's deck at tt and connected to nothing moved its
  step from 6.079 to 7.50 ps, its shaping error from 1.649 to 8.51 steps and its codes a lap from
  53.34 to 42.41 (schematic): at the bench's step control the figures move with the deck's other
  time points, about 1 % on the stages and 11 % on the Vernier difference (Design failures, TDC).
- **Bench time.** Was 6.5 minutes a corner at tt at the 10 ps cap (84 conversions), past 16
  minutes on the 2.0 GHz machine; now 13 to 17 minutes a corner there for 83 conversions at
  truncation-error step control from zero node voltages, and about 4 minutes for a mismatch
  sample's 18 (Figures).
- **Clear glitch.** `tdc_clear` = clear request AND NOT REFCK: where a request ends, the request
  flip-flop's clock-to-output after REFCK falls leaves a short high pulse, which the clear pulse
  shaper can take for a clear. Not yet mended (the shaper needs a minimum width, or the readout
  a glitch-free pulse).
- Not built: plots, layout, a fault case, the 40 ns hold in the bench's sequence.

## Layout (tdc_core, drawn)

The two gated rings, their arbiters, the pass and arm nodes, the catch node and the enable
drivers (`tdc_core`) are drawn in Magic by `layout/tdc_core.py` (`make layout`, into
build/layout): every transistor is a kit-generated device (sky130 generators, one finger, a
device wider than its row's reach drawn as equal parallel devices, which LVS merges), every wire a
rectangle at written coordinates. The counters, clear timer, zero selector and STOP delay stay
schematic (`tdc_ctl`). Plot: docs/plots/tdc_layout.png (generated from the GDS by
`make plot-layout`).

Floorplan (the reasons are in the script beside the coordinates):
- Rows of cells, each with its VSS rail and p-tap at the bottom, its VDD rail and n-tap at the
  top, nfets standing on VSS, pfets hanging from VDD; source and drain wires on met2 tracks over
  the diffusion, gates on met2 tracks in the middle, a met3 jumper where a net has several
  tracks. The top cell joins cells by met4 tracks over each row and met3 columns in channels
  between sections; VDD and VSS buses at the block's left and right ends.
- Ring row (bottom): pairs of slow stage i and fast stage i, interleaved, the fast stage 6.6 µm
  right of the slow one in every pair, so each link spans the same distance in both rings (17.6,
  13.2 and the 30.8 µm wrap). Each slow stage's load sits in its stage cell on the output's own
  gate track; the fast stage is the same cell with that column empty. The pairs are not mirrored:
  a mirrored fast stage turns its pins about, which made its links 2.8 µm longer. The ring tracks
  lie with empty tracks beside them, the slow and fast ones placed alike about the stage pins.
- Arbiters over the rings: row 1 the rising-type flip-flops (buffered nodes u) and the rising
  passes, row 2 the falling type (taps t), each section the pair that samples at its fast stage;
  rows 3 and 4 the dummy loads, catch, arm and enable drivers. All arbiters sit on one side of the
  rings, not between two ring rows: the interleaved ring row has no "between".

Sizes and checks (signoff run signoff/tdc.toml at afddaf3, layout unchanged since):
| figure | value |
|---|---|
| cell | 96.8 × 61.0 µm, 5,903 µm² (signoff's area) |
| devices | 388 drawn, 309 after parallel merging, 150 nets |
| DRC | zero errors, kit KLayout deck and Magic full rules |
| LVS | "Circuits match uniquely" against circuits/tdc_core.spice without its estimated wire loads (the cw_* lines, which the drawn cell replaces; build/layout/tdc_core.spice) |
| extraction | capacitance only, 1,039 fF of wiring in all |
| ring nodes, slow s0 s1 s2 / fast f0 f1 f2 | 9.25 6.54 8.90 / 9.10 6.13 9.51 fF of wiring (0.5 fF each in the schematic's estimates) |
| taps t, slow / fast | 37.4 38.1 33.0 / 31.6 34.4 25.3 fF |
| buffered nodes u, slow / fast | 36.3 34.4 31.8 / 34.5 29.6 23.8 fF |
| layout fault (a slow stage cell at fast stage 1) | caught by LVS: 166 nfets against 165, 132 pfets against 131 (5 s) |

TDC bench at ss, `--step-only` (18 conversions), schematic against extracted:
| figure | schematic | extracted |
|---|---|---|
| slow / fast stage, ps | 76.39 / 68.35 | 138.9 / 135.2 |
| Δ from the ring periods, ps | 8.045 | 3.781 |
| step, ps | 10.03 | no value: the bench stops, a calibration conversion timed out |
| codes per lap | 39.7 | no value |
| longest conversion, ns | 7.721 | 8.406 (then the timeout) |
| power, mW | 1.297 | 1.645 |
Runs: schematic `signoff sim signoff/tdc.toml tdc --corner ss --schematic --samples 0 -j 1`
(at 3e400ef, the same circuits, 1.5 minutes); extracted `signoff run signoff/tdc.toml` at afddaf3 (the bench 81 s).

The drawn core fails at tt as well as at ss. On the extracted core at tt the slow and fast rings
run and their taps t0 follow them, but the slow ring's buffered node u0, with 36.3 fF of drawn
wiring behind its inverter, and both counter clocks, stap0 and ftap0, cross mid-rail only at
the rings' starts and stops: the buffered nodes and counter clocks do not follow the rings, so
the lap counters do not count, and no line fits the conversions (a run of the extracted core
at tt with the top's REF path, DTC and wire loads, outside the benches; the sign-off runs the
TDC bench on the extracted core at ss alone).

What moved: every ring node carries 6 to 10 fF of wiring against about 12 fF of devices, so the
stages run 1.8 to 2.0 times slower, and the Vernier difference follows the wiring that one ring
carries more than the other: between the last two drawings 1.25 fF more on the slow ring (over
its three nodes) moved Δ by 5.5 ps, about what the three load devices give on balanced wiring. Four drawings, all at ss on the extracted core (Design failures, TDC):
| commit | floorplan | Σ wiring slow / fast, fF | stages, ps | Δ, ps |
|---|---|---|---|---|
| 4470cba | one ring row, arbiters above and below, loads in their own cells, fast stages mirrored | 43.4 / 37.9 | 185.5 / 168.1 | 17.38 |
| b9f2298 | compact unmirrored pairs, ring tracks apart | 27.4 / 25.9 | 150.4 / 132.0 | 18.39 |
| 3cdebfa | the load inside the stage cell | ≈ 23.6 / 24.8 | 134.8 / 136.5 | −1.71 |
| afddaf3 | slow and fast wiring balanced | 24.7 / 24.7 | 138.9 / 135.2 | 3.78 |
Each timed out in calibration (longest conversion 9.7, 9.8, 8.5 and 8.4 ns); 3cdebfa's sums
are from its drawing before the columns moved clear of the load (0.05 µm). A lap takes 6·t/Δ
stages to gain: at 137 ps and the 15 ps limit that is already 7.5 ns before the start and stop
latencies, so the circuit as drawn can't meet the step row and the conversion time on extracted
stages together; it needs faster stages (less node load: smaller tap and arbiter loads, a
denser stage) and a load that sets Δ against the extracted node, not layout that adds wire to one
ring. The loop still simulates the schematic core (`norsha.toml` gives `tdc_core` no layout
key); the switch waits for a core whose step row is met.
