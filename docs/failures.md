# Design failures

Each failure met while designing NORSHA, with its cause and fix, block by block. Figures come
from the schematic unless a note says otherwise.

## Oscillator, bias and output buffer

### The ring stuck in a common-mode latch
The first ring held p1 low while disabled and released it at enable. From the all-low start the
two halves of the ring stayed equal (p and n of every stage at the same level), the latches
fought the main inverters and the ring drew current without oscillating. Cause: a symmetric
start, which the pseudo-differential ring keeps. Fix: the first stage is gated by `en` (a
series device and a hold device on each side), so that a disabled ring rests at p1 high and n1
low, a differential state, and restarts in its differential mode.

### Gate-cap band bank too weak when off
The band bank started as nfet gate caps with the channel on the code line. Switched off, a cap
kept about 57 % of its effect, so the top band was only 650 MHz. Fix: each band unit is a MIM
cap in series with an nfet switch to ground, whose off-state residue is the switch junction
in series with the MIM.

### Ring too slow with pfets at twice the minimum length
With every device at L = 0.3 µm the bare ring (no caps) ran at 730 MHz at tt, because the
pfet at that length has a threshold near 1 V. Fix: ring pfets at the minimum length; the nfets
keep twice the minimum length.

### Period depended on the bias history
With the whole header starved from `vbp`, the same code read up to 10 ps apart within one run.
The header ran with only about 0.23 V of overdrive, so the millivolts by which the bias lines
settle for some 300 ns after the ring starts moved the ring supply. Fix: a plain header carries
most of the current and a header on `vbp` about 1/8 of it, with its gate behind an RC filter;
the bias lost its own decoupling caps and settles faster.

### Binary weights broken across the cap corners
Band bits made of MIM caps of scaled size lost their binary ratio at the cap corners, because the
corner's edge bias changes a small cap by a larger share than a large one. At ss the step from
band 127 to 128 went down, at ff it left a gap. Fix: every band bit is built of one unit MIM,
repeated, and a bit's switch is its units' switches drawn apart.

### Superposition from band 0 misread the slow corner
Predicting every band from bit steps measured at band 0 put the overlap 10 to 40 % off at ss.
The switched-off MIM plates float and keep a memory of large code changes for hundreds of ns.
Fix: the DCO bench simulates every carry of bit 4 and above inside 600-800 MHz directly, and
predicts only the carries of the four low bits, from steps measured next to the window's middle
with the reference code before and after each one.

### Keepers on the floating plates
A weak pfet keeper on each switched-off plate removed the drift, but a keeper fast enough to
settle within a band step loaded the off state and opened gaps of several fine ranges at ss.
The keepers were taken out then. They are back now as nfet keepers gated at `vbk`, which turn on
only near the bottom of the ring swing (the notes below).

### The DCO bench's fit and the assembled top ran 1405 ppm apart
The loop's ten transistor cycles at tt ran 1405 ppm from the fine code fitted on the DCO bench.
Cause: a switched-off band plate had no DC path, so it kept whatever charge the deck's initial
operating point gave it, for microseconds. At tt, band 159, fine 40, the DCO read 712.345 MHz from
a DC operating point and 714.695 MHz from a transient one. The top's drivers and loads read
within 2 ppm of the bench's in one deck. Fix: keepers (next note). With them the two operating
points read 657.6284 and 657.6275 MHz, and the cycles bench's open-loop run of the top read
−15 ppm from the DCO bench's fit at tt (10 ps step).

### Keepers at the supply loaded the ring
Per-unit keepers with their gates at `vdd` settled the plates, but their channels added a full
gate cap to each node. The top band fell from 1504 to 1067 MHz at tt, which scales to about
790 MHz at ss. Fix: the keeper gates go to `vbk`, a little over one keeper threshold above
ground, from a diode copy of the keeper fed from the bias. The top band is now 1246 MHz at tt and
923 MHz at ss.

### The carry into band bit 2 was the largest step
Bit 2 sat on both first-stage nodes (p1, n1). The enable devices make that stage weaker, so a
femtofarad there adds more to the period. The carry into bit 2 was 1.19 typical steps, and the
least fine range 2.85 against a median of 3.38. Fix: one bit-1 unit moved from n2 to n1; the
least fine range at tt is now 3.10.

### A 50 ps time step made the drift wander
With the DCO bench's second call at a 50 ps cap, the fine LSB at ff read 3.5 % high, and one held
code's frequency wandered by up to 97 ppm over 1 µs. The 25 ps runs read under 1 ppm. Fix: both
calls stay at 25 ps.

## Divider

- **The clk-to-DIV delay spread read 2.1–2.4 ps, and a corner took 2.5 minutes.** The first
  bench ran the three dividers (top, 600 and 800 MHz) in one transient with a max step of 1/40
  of the top period; delays after periods of the same modulus differed by up to 1.8 ps with no
  pattern. Cause: interpolation on a time axis shared by three clocks, not the circuit. Fix:
  one transient per frequency with a max step of 1/100 of its period: the spread reads
  0.015–0.05 ps and a corner takes about 86 s.
- **ngspice stopped with "timestep too small" at 31.6 ns in the 2.5 GHz tt margin run.** The
  stop fell on a corner of the clk pulse source (50 ps edges); it stayed there with gear
  integration, and moved to 31.41 ns, again a source corner, when the first edge was shifted
  by 10 ps. Moving the mod and sync events off the half period, where they sat on the clk
  source's corners, did not change it. With 40 ps source edges the same run finished and
  counted every period right. Fix: 40 ps clk source edges in every run; the cause inside
  ngspice was not found.

## DTC and reference buffer

- **Switched caps with the channel on a code line lost 7 % of their weight.** The first load
  was a gate cap whose channel a minimum code inverter pulled to a rail; on a node edge the
  channel charge bounced that line, and the bounce grew with the cap. Cause: the code line's
  drive did not scale with the cap. Fix: a transmission gate to a plate of equal n and p gate
  caps, its gates held by two local inverters a cell; the off load also fell from about 45 %
  to about 12 % of the on load, which halved the delay at code 0.
- **Loads on one node did not add: code 127 read 49 ps more than its bits.** Bits 6..0 shared
  one node; a node's delay grows faster than its load because the plate follows a slow edge
  more closely through the switch. Fix: switches with half the cap's width (the superposition
  error of two equal loads on one node fell from 31 ps to 11 ps), and bits 6 and 5 on nodes of
  their own; only bits 4..0 (31 units) share a node.
- **The three smallest switched loads weighed 2 to 3 units each.** The plate-side junctions of
  a minimum switch alone outweigh one unit (2.7 ps at tt). Fix: bits 2..0 are plain gate caps
  on the node with their channel on a local code line, trimmed by length.
- **Adjacent loaded nodes' delays added at ss: bit 9 read 515.5 units against 4 × 128.** One
  inverter between loaded nodes passed part of the slow edge on to the next driver, whose delay
  then depended on both loads. Fix: three inverters after each cap_128 node; bit 9 now reads
  512.0 units at ss, tt and ff. The delay at code 0 rose from 1.2 to 1.7 ns at tt.
- **Open (first cut): inl_ps is 7.0 ps at ss against ±5 ps.** The bench's figure takes the line
  from the bits' superposition, and at ss the loads of bits 4..0 on one node add up to 2.3 units
  more than their separate weights, so the directly measured full and whole codes sit off the
  superposed line. Not fixed yet: candidates are three inverters after a8 and a9 as well, and a
  trim of the bits 4..0 group at ss and tt together.

## TDC

- **Gated stages four times slower than an inverter.** A 9-stage ring of gated inverters with
  the enable devices next to the output ran at about 100 ps a stage at tt (a plain inverter ring
  of the same sizes: 25 ps; the gated one, unloaded: 67 ps). Cause: the series enable devices and
  their drains on the output node. Fix: enable devices at the rails, twice the input devices
  (unloaded 35 ps, 54-60 ps with the tap and arbiter loads).
- **Catch only at whole periods.** With one arbiter per stage and half period, the fast edge was
  caught only where both edges were in the same half period: a lap was a full period, and with
  5 stages the catch-up took up to 4 ns at tt. Fix: a ring of 3 stages (a period of 6 stage
  delays, 0.36 ns at tt), so the lap is short enough.
- **Arbiter offset alternating by a tap delay.** Four-transistor dynamic arbiters took one ring's
  edge straight from the node and the other through a tap inverter, so even and odd stages
  decided about one inverter delay apart, and glitches drained the catch node: the rings stopped
  at positions spread over two stages. Fix: flip-flop arbiters whose clock (fast ring) and data
  (slow ring) pass equal paths.
- **Arbiters kept the last catch while the rings were held.** The held ring states kept the
  arbiters' decisions, so the next conversion caught as soon as the fast ring started. Fix:
  arbiters held reset until the fast ring starts, with a second flip-flop a node saying it has
  sampled since.
- **Flip-flop came out of reset high.** The static flip-flop cleared only its slave, so a reset
  that ended with the clock high left the output high. Fix: the master is cleared too.
- **Static flip-flops too slow for a 3.5 GHz ring.** Clock to output was 190 ps: counters
  missed counts and arbiter samples came late. A ratioed-latch toggle raced through on the
  ring's slow clock edges. Fix: true single-phase clocked flip-flops for the counter bits and the
  arbiters.
- **Minimum tap inverters could not follow the ring.** With their fan-out the counter clock
  pulses shrank to nothing. Fix: taps twice minimum, buffered nodes four times.
- **Arbiter data inputs loaded the slow ring by the fast ring's state.** A transmission-gate
  input loads its driver only while the master is open, so the slow period moved by 10 % with
  the fast ring's phase. Fix: the arbiters take buffered nodes; dummy loads equalise both rings.
- **Catch node drooped.** The window gate (toggling every half period) sat next to the catch
  node and shared charge with it each time; with a weak keeper the node drifted to the inverter
  threshold and caught early. Fix: window gate at the foot of the stack, keeper stronger.
- **Slow STOP-flag edge.** The STOP flip-flop's output drove 12 flip-flop resets and the ring
  enable: a 600 ps ramp started the fast ring and released the arbiters at no fixed time.
  Fix: a strong buffer for the run flag and its complement.
- **Stop phase not repeatable.** In the bench sequence the relative phase of the rings at the
  catch moved by up to 5 stages, so the calibration of codes per lap failed. Cause: arbiter
  flip-flops with a late aperture (about 50 ps) and a clock-to-output near half a ring period,
  whose decisions at neighbouring fast edges were paired across time by a window, so a stale
  sample could complete a pair half a lap early. Fix: at each fast edge a second flip-flop
  samples the slow ring's previous node, and a catch is the pair from that one edge (slow node
  i−1 passed, node i not yet); no window. The stop phase then held to 4 or 5 stages in almost
  every conversion (tt bench).
- **Catch at once when the fast ring started just past the slow edge.** With the one-edge
  pair, a fast ring that started within a stage past the slow edge caught at its first
  samples, half a stage later in phase than a catch approached from behind. Fix: an armed node
  that lets a catch through only after some sample has seen the slow edge ahead, so such a
  start goes a lap.
- **Calibration took the wrong previous state.** The calibration was given only the
  conversions it fitted, so the first of each run of them was counted from the cleared state or
  from an earlier conversion, not from the one before it: a fit with a step that was not
  positive even with a good detector. Fix: it takes every conversion in order and fits those
  marked.
- **Readout model decoded the taps of a timeout.** The transcription decoded the ring position
  before looking at the timeout and early flags, and a ring stopped by REF fall in flight gave
  taps that are no ring state. Fix: flags first, as the logic does.
- **Counter clock held at mid level (open).** A ring held with node 0 near the inverter
  threshold left its counter clock at 0.95 V at tt; counter and tap capture disagreed by a
  period, one conversion in 84 read two laps wrong, and the line fit failed. A latch on the
  counter clock (keeper a quarter and an eighth of the tap driver) made the fast counter miss
  periods; removed. A keeper on only while the ring is held counted right in a short deck but
  slowed the simulation past the bench's 8 minutes; removed. Fix not yet found.

- **Schmitt stages on the raw taps: an attempt at the held node, not taken.** Each ring node
  got its own minimum inverter, Schmitt inverter and driver, whose output was both the raw tap
  and, for node 0, the counter clock, so counter and readout took one decision of a held node;
  `caught` became a set-reset latch reset 0.34 ns after the next START rise (it held through
  REF's low half), the clear pulse started four long inverters after its request, and the early
  flag took the delayed STOP. In a 20-conversion run at tt count and tap agreed in 36 of 36
  ring-conversions, and a 40 ns hold at ss, 125 °C kept the raw word. But single conversions
  read up to 15 steps off the fitted line (some stopped one to three stages off the usual
  phase, cause not traced), the step read 10.4 ps at ss against the 9 ps aim (15-conversion
  calibration, schematic), and the settling run of the loop bench ran about 55 s a reference
  cycle at tt against 20.5 s with the TDC as it was. The TDC was kept as it was; the lap misread
  stays open. Along the way: a Schmitt stage fed from the buffered node missed periods (that node
  swung only 0.03 to 1.46 V at speed), Schmitt feedback devices with their bulk on the wrong rail
  stuck the output at mid level, a 0.42/1 µm keeper on the counters stopped the count (51 µA
  against the 122 µA pull-up), and the deck's operating point failed gmin and source stepping
  (decks now start with `uic` and a power-on clear).
- **A 100 ps largest time step misreads laps.** The Vernier reads differences of a few
  picoseconds between two rings that run for up to 8 ns, and with a 100 ps cap the residuals
  reached 21 steps. The TDC's decks keep a 10 ps cap, which is what makes the TDC bench long.
- **Late catch after a start just past the slow edge (open).** A fast ring that starts 50 to 105
  ps ahead of the slow edge (node crossings, tt) is not armed, as meant, but about 105 ps ahead
  samples read "slow ahead" again: node i still shows the level left by the slow ring's last
  edge of the other sense, half a period back. The armed node takes that for the slow edge ahead
  while the pass stacks are still on, and whether the catch node then falls is a race of a few
  picoseconds. Where it fell, the rings stopped 45 to 75 ps late (catch 112 to 142 ps ahead
  against 63 to 72 in the other conversions), that conversion read 6 to 10 steps high and the
  next as much low, the held phase carrying it over. It gave the calibration's pair of residuals
  at 1.00 and 1.50 ns (+8.6 and -7.4 steps with a 10 ps cap; +13.9 and -11.6 in the loop bench's
  run with 25 ps) and, after a clear at 2.00 ns, a second code about 15 steps below the steady
  ones with 10 ps; with 5 ps the first conversion after that clear stopped 131 ps ahead and its
  stage difference, 40, rounded to a lap too many, and the second code read 6 steps low, while
  the two calibration conversions armed the same way but their catch node stayed up and they
  went a lap (schematic, tt: the loop bench's 15-conversion calibration deck and an 8-conversion
  deck with a clear). Tried, not taken: each armed pull-down a two-high stack on q and p of one
  arbiter pair. All catches of the tt decks with 10 ps then came 64 to 72 ps ahead (calibration
  residuals within 3.0 steps at tt, 3.4 at ff), but after the clear at 2.00 ns the rising-type
  pair of node 1 still read high 106 ps ahead and armed, with 10 ps and with 5 ps, and with 5 ps
  the catch node fell at 131 ps: the stacks moved the race, they did not remove it. A fix needs
  the pass window to end before the samples read the other edge's level, or a start inside the
  pass window to be caught at once.
- **Late catch: the "passed" samples taken two inverters later (attempt, not taken).** Short decks
  of 15 conversions (`norsha.tdc.deck`: two warm-ups at 0.5 ns, the TDC bench's calibration
  intervals 0.15 to 3.00 ns, one at 2.00 ns with a clear after it, four at 2.00 ns), with the TDC
  bench's step control (TRTOL 1 under a 100 ps cap, from zero node voltages), the signoff runs'
  corner headers and the ring nodes, arbiter outputs, armed and catch nodes saved; schematic, 2 to
  3 minutes each. As the circuit was, at tt every catch came 66 to 73 ps ahead but the first after
  the clear, 126 ps ahead (stage-and-lap fit residuals: -10.6 codes on the conversion after it,
  +6.4 on the last, cause of that one not traced, the rest within 3.6). Seen in that conversion:
  the fast ring started about 76 ps ahead (inside the pass window); the "not yet" flip-flops of
  the rising pairs of nodes 0 and 2 raised their q outputs to 1.2 V some 200 ps after their
  samples 76 and 85 ps ahead and let them fall back, the falling pair of node 0 its q to 1.4 to
  1.7 V after its sample 90 ps ahead; the armed node fell 3.16 ns after START, and pairs still in
  their pass state 108 to 126 ps ahead then discharged the catch node. So the arming came from
  samples inside the window as well as from the level of the slow ring's last opposite edge. The
  same deck with the flip-flops' inner nodes saved shows how, for the rising pair of node 0: its
  data (slow node 0 buffered) had fallen with the slow ring's last opposite edge about 80 ps
  before its clock (mid-points), in 113 ps (10 to 90 %), and its clock (fast node 0 buffered) rose
  in about 120 ps, so stage one's node x reached only 1.32 V before the clock cut it off; y then
  fell slowly (1.17 V some 65 ps after the clock's mid-point), and meanwhile the output stage,
  clocked and with y still high, pulled qb down to 0.45 V before y's fall let the pull-up bring it
  back: q pulsed to 1.2 V for about 100 ps although the decision was "not yet", and the armed
  node, which keeps whatever a pulse takes, fell from 1.82 to 1.13 V. The taps and buffered nodes
  switch in 100 to 138 ps (10 to 90 %, node 0 of both rings) against 54 and 60 ps stages. Change
  tried: the "passed" samples take slow node i-1 two minimum inverters later (rising type: from an
  inverter on the buffered node, before the tap; falling type: from a second inverter, before the
  buffered node), and each fast tap loses one of its two dummy data loads, as the slow taps lost
  the rising-type data input; 12 transistors added, 6 removed. In the short decks it gave: tt,
  every catch 53 to 68 ps ahead, the first conversion after the clear went a lap, residuals within
  4.5 codes, but in that conversion the catch node fell to 1.44 V 125 to 130 ps ahead before it
  recovered, so the race is moved, not removed; ss, every catch 78 to 88 ps ahead, residuals
  within 3.8 (as the circuit was: 83 to 93, within 3.0, no late catch in this deck); ff, the
  second warm-up, started 59 ps ahead, armed 87 ps ahead while falling-type pairs were still in
  their pass state and caught 107 ps ahead (as the circuit was: 101 ps ahead), an early catch 39
  ps ahead, residuals within 7.0 (as the circuit was: 12.2, early catches 8 to 26 ps ahead). The
  TDC bench at tt with it (`signoff sim signoff/norsha.toml tdc --corner tt --samples 0 -j 1`,
  15.7 minutes, schematic) read, against "TDC: gated-ring Vernier with held phase", Figures: step
  5.793 ps (6.079), misreads 36 of 58 (24), accumulated_error_lsb 12.28 (1.649, the shaping row
  then met at tt, now missed), largest distance from the line 4.62 steps (16.94), lap misreads 0
  (0), stages 60.78 and 54.11 ps (60.12 and 53.57), codes per lap 56.39 (53.34), zero-mode mean
  2.28 steps off the line (0.655), longest conversion 6.95 ns (6.84), power 1.537 mW (1.533). The
  late catches of up to 17 steps were gone, but single conversions read 2 to 4.6 steps off
  instead. A deck of 12 conversions at 150 ps after two warm-ups (tt) shows part of it: as the
  circuit was, the last fast edge before each catch was of the rising sense in 11 of 12 and the
  stop phase, slow minus fast stages modulo 6, 0 in the last 9; with the change the last edge was
  of the falling sense in 8 of 12 and the stop phase went 0, 1, 5 in turn (a guess: the two types'
  pass windows now lie at different offsets, and the catch alternates between them). Tried in the
  short decks as well: the second inverter at 0.3 µm length, all catches at ff 48 to 57 ps ahead,
  but at tt the first conversion after the clear armed at its first sample (81 ps ahead) and
  caught 119 ps ahead; the change with the armed stacks above, at tt the same conversion caught
  116 ps ahead; stage-one pfets of the arbiter flip-flops twice as wide (1.68 µm, dummy loads
  matched) without the change, catches at tt up to 137 ps ahead and a fit of 20 codes a lap. Not
  taken: the circuit is as it was. Not run with the change: the TDC bench at ss and ff (tt not
  clean), the mismatch samples, the loop benches. What the decks show a fix needs: no sample
  inside the pass window may arm, neither by an output pulse of a flip-flop whose y node falls
  late nor by the last opposite edge's level near the window's upper end; for instance arming only
  from outputs that have settled (while the flip-flop's clock is low), or from samples well
  outside the window (not run).
- **Late catch: the arming read late in each pair's clock-high phase (third attempt, not taken).**
  Short decks as in the second attempt above (15 conversions, TRTOL 1 under a 100 ps cap from zero
  node voltages, the signoff runs' corner headers, schematic, about 2 minutes each). First tried:
  each armed pull-down a stack of q and p of one pair with, at its foot, the fast node two stages
  after the pair's clock, so that a pair arms only from two stages after its clock's rise to one
  stage before the next (outputs meant settled, part of it in the clock-low phase). At tt the
  catch after the clear came 71 ps ahead (126 as the circuit was), but two calibration conversions
  caught 139 and 108 ps ahead. In the first, the fast ring started 34 ps ahead; the rising pair of
  node 1 sampled 76 ps ahead, its qb stood at 1.42 V through the clock-high phase (q low, "not
  yet") and fell to 0.12 V as the clock fell, so q was high through the clock-low phase with p
  still high; the armed node fell and pairs in their pass state caught 139 ps ahead. The cause of
  that fall is a guess (the inner nodes were not saved): with y left part-way, the slow falling
  clock (100 to 138 ps edges) precharges y while the output stage still conducts. In the second,
  the first sample after the fast ring started (84 ps ahead) read q and p high at once. So an
  output read in the clock-low phase is not the decision either. Change: each of the six armed
  pull-downs (one 0.84 µm nfet on q) is a four-high stack of q and p of one pair (0.84 µm), the
  fast node two stages after the pair's clock and the pair's own clock (0.42 µm each), so a pair
  arms only late in its clock-high phase, after the output pulse and before the clock's fall, and
  only while its p says slow node i-1 has moved too. Each fast tap and buffered node then carries
  two 0.42 µm stack gates; they take the place of one of its two dummy data loads (0.84 p and 0.42
  n), with a 0.42 µm p gate for the rest. 30 transistors added, 18 removed (net 12, 4 a fast-ring
  stage). Along the way: with the window and clock gates at 0.84 µm and their loads matched by
  1.68 µm gates on the slow ring's nodes (added, not exchanged), the fast period counter missed
  periods at ff in 11 of 14 conversions of the short deck (0.42 µm gates with 0.84 µm slow
  dummies: 4 of 14; as the circuit was: 1), and that version's TDC bench at tt (13.4 minutes) read
  7 lap misreads and an accumulated error of 706.5 steps. In the short decks with the change (the
  period counts right in every conversion but one at ss, a slow node held at 0.88 V, as one in the
  same deck as the circuit was): tt, every catch 64 to 72 ps ahead, stage-and-lap fit residuals
  within 2.6 codes (as the circuit was: 66 to 126 ps, within 10.6); ss, 86 to 94 ps, within 2.8
  (83 to 93, within 3.0); ff, 47 to 68 ps, within 5.8 (8 to 101 ps, within 12.2), no early or late
  catch at any corner. The TDC bench with the change (`signoff sim signoff/norsha.toml tdc
  --corner C --samples 0 -j 1`, schematic) read, against "TDC: gated-ring Vernier with held
  phase", Figures: at tt (14.1 minutes) step 5.711 ps (6.079), misreads 21 of 58 (24),
  accumulated_error_lsb 13.35 (1.649: the shaping row, met at tt, missed with the change), largest
  distance from the line 6.57 steps (16.94), lap misreads 0 (0), stages 60.11 and 53.64 ps (60.12
  and 53.57), codes per lap 57.59 (53.34), zero-mode mean 0.12 steps off the line (0.655), first
  code after the L3 clear 3.39 steps off (2.02), accumulated error over the first eight at 150 ps
  3.91 (1.16), longest conversion 6.66 ns (6.84), power 1.541 mW (1.53); at ss (11.2 minutes) step
  7.512 ps (7.624), misreads 26 (19), accumulated error 2.99 (6.82), largest distance 4.52 steps
  (9.23), lap misreads 0 (0), stages 79.90 and 71.90 ps (80.19 and 71.25; the fast stage 0.9 %
  longer, not traced), codes per lap 57.55 (56.58), zero-mode mean 2.16 steps off the line
  (1.243). At ff (13.6 minutes) step 4.670 ps (4.494), misreads 26 (25), accumulated error 12.64
  (22.76), largest distance 7.06 steps (10.55), lap misreads 0 (0), stages 46.26 and 41.16 ps
  (46.29 and 41.05), codes per lap 53.74 (55.56), zero-mode mean 0.59 steps off the line (4.633),
  first code after the L3 clear 1.71 steps off (5.74), power 1.816 mW (1.72). The conversions 9 to
  17 steps off are gone; what remains is a scatter of 2 to 7.1 steps, most of it in the 40
  conversions at 150 ps (16 of the 21 misreads at tt, 18 of the 26 at ss and at ff; in the runs of
  the circuit as it was 15 of 24, 11 of 19 and 11 of 25), where single codes read 2.2 to 6.3 steps
  above or below the line (cause not traced), and the sum of the 32 codes at 150 ps moves with it.
  Not taken: the shaping row at tt turns from met to missed and the misreads at ss rise; the
  circuit is as it was. Not run with the change: the mismatch samples, the TDC core's step-only
  configuration, the loop benches.
- **A 50 ps largest step scrambled the laps at ff.** The loop bench's 15-conversion calibration
  at ff with its 50 ps cap read 1.16 ps and 230 codes a lap. The ff stages (41 ps fast, 46 ps
  slow) are shorter than the cap, four steps in five of that run sat at the cap, and its ring
  periods spread from 258 to 309 ps (slow) and 238 to 305 ps (fast, tenth to ninetieth
  percentile), so the fast ring at times ran slower than the slow one, the stage differences
  took five values modulo a lap (0, 1, 2, 4 and 5) and stages and laps no longer fitted one line
  (0.15 ns took 4.30 ns and 88 slow stages for one lap, against 2.47 ns and 52 stages with a 10
  ps cap). With a 10 ps cap the same deck gave ring periods of 275 to 280 and 236 to 254 ps, the
  stop phase at its usual two positions and every lap right (3.92 ps and 63.3 codes a lap,
  residuals up to 10.5 steps: +10.4 at 3.00 ns from a late catch as above, -10.5 at 2.00 ns from
  a catch 4 ps ahead against about 50, early, cause not traced); with 5 ps, 4.71 ps and 51.8
  codes a lap, residuals up to 7.2 steps; with the armed stacks tried above and 10 ps, 4.86 ps
  and 51.3 codes a lap, residuals within 3.4 steps (the ring periods give 4.95 ps and 49.8). Fix
  not made here: the TDC's calibration deck, and a loop run that puts the TDC on transistors at
  ff, need the TDC decks' 10 ps cap.
- **The clear leaves node 0 at the inverter threshold (open).** The clear pulse holds node 0 low
  through `force` and lets the rings run; when it ends, `force` (four minimum inverters after
  the pulse) falls 191 ps after the pulse and the ring enables 175 ps after it, so the gated
  inverter pulls node 0 up while `force` lets go, and both rings are held with node 0 at 0.88 V
  (slow) and 0.93 V (fast) at tt, not at the rail. Their taps read it high after one clear and
  low after the power-on clear of the same deck, against the cleared state the readout assumes.
  (The pulse itself lasted 4.73 ns in that deck, not about 1 ns.) Two more inverters before
  `force` (half-way 242 ps after the pulse) held node 0 at 0.05 to 0.11 V in an 8-conversion
  deck with a clear at tt and left the codes after the clear as they were (a second code 6 to 7
  steps high at 1.95 ns stays, with the armed stacks tried above or without, cause not traced).
  Not taken: there `force` starts to fall (1.7 V) 188 to 196 ps after the pulse, 20 to 30 ps
  before the enables are below 0.1 V, and it was not run at ss or ff.
- **The first codes after a clear read low in the loop runs (open).** In the loop benches' runs
  at tt (25 and 50 ps largest steps, schematic), at a constant interval of about 1.9 ns at the
  pins, the second code after a clear of the rings read about 10 codes below the steady reading
  and the third about 2. Short TDC decks with a clear at 2.00 ns show it as the late catch below
  (a second code about 15 steps low with 10 ps); at 1.95 ns a second code 6 to 7 steps high is
  not traced. The logic takes no setpoint from these codes (loop integration section).
- **The TDC bench ran past its time at a 10 ps cap.** Its 84 conversions at `tran 10p` took
  past 16 minutes a corner on the 2.0 GHz machine: the cap holds the step at 10 ps through the
  17 ns a cycle that the rings stand still. Fix: ngspice's truncation-error step control with
  TRTOL 1 under a 100 ps cap, within 0.9 % of a 5 ps-capped run's stage delays in the 15-conversion
  fit deck at 2.5 minutes against 6.2 (TRTOL 7, ngspice's default, read the stages 9 % slow); the
  bench takes 13 to 19 minutes a corner for 83 conversions, and a mismatch sample, which runs the
  step's 18 alone, about 4 minutes (once started from zero node voltages, below).
- **The TDC bench's calibration stopped at ss on its 50 ps interval.** The first calibration
  conversion, 0.05 ns, read as an early one at ss (a 5 ps-capped fit deck read it so at tt too),
  which leaves the rings in no known state. Fix: the calibration starts at 0.15 ns, as the loop
  benches' fits do.
- **One lap misread set the weights of a mismatch sample.** At ss, sample 1 (started from its
  operating point), the calibration's 0.30 ns conversion read about a lap high (a held node, R3);
  taken into the fit, it gave 90.7 codes a lap and a step of 4.95 ps against about 48 and 7 to 9. Fix: the calibration leaves out,
  one at a time, conversions that lie half a lap or more off its fit (`norsha.tdc.calibrate`,
  `misread_laps`, tested with planted misreads in both orders) and the bench prints how many
  (`calibration_misreads`); the weights then read 62.0 codes a lap and 7.02 ps. Started from
  zero node voltages (next note) the same sample read a lap off in its lap sweep instead, and
  gave 48.6 codes a lap and 8.77 ps. The loop benches' fits do not use it (their runs are
  unchanged).
- **The TDC bench stopped on its own scatter.** Its floor search (every longer interval within
  1.5 steps of the line) and a line without misreads of two steps both ask more than single
  conversions give: 20 to 22 of 58 lie over two steps off the line (up to 6 to 13, in runs started
  from the operating point), so the bench
  printed no step at any corner. Fix: the step is fitted over the sequence's range, 0.15 to 3 ns,
  leaving out conversions over half a lap off (none at tt, ss, ff); those over two steps are
  counted as `misreads` (R3, open) and the floor is printed only where one is found. The scatter
  itself is the late catch (open, above).
- **Two TDC mismatch samples ran long.** At ss, samples 3 and 5 of the step's 18 conversions ran
  past 30 minutes, against 4.5 for samples 1, 2 and 4: their operating point failed gmin and
  source stepping and fell to a transient operating point (copies of sample 3's deck at the 10 ps
  cap and at TRTOL 1 under 50 ps ran as long). Fix: the bench starts from zero node voltages
  (uic); the deck clears the rings before the first START and two conversions warm up. The five
  samples then took about 4 minutes each.

- **`caught` falls before the logic registers the raw word (R2; attempt, not in the circuit).**
  The catch node's precharge pfet is on as soon as START falls: in the TDC bench runs of the CI
  run at 829b95e `caught` fell 0.25 to 0.78 ns after REF fall at tt, 0.38 to 0.98 at ss and 0.21
  to 0.63 at ff, against the REF fall + 2 ns that the logic's REF-fall flops need. Tried: a second
  precharge pfet in series on the supply side, gated by START delayed by an RC on the START pin
  in the control cell (extra-high poly resistor 0.35/16 µm, about 120 kΩ, and a 2/2 µm MOS
  capacitor; 3 devices, one line between the cells). On short decks of nine conversions with a
  timeout and a clear (schematic, the TDC bench's step control, the CI run's corner headers)
  `caught` then fell 4.35 to 4.42 ns after REF fall at tt, 4.58 to 4.63 at ss and 3.54 to 3.80
  at ff, within 24 mV of the supply to REF fall + 2 ns, and the catch node was at the supply
  before each next START; no raw line of a caught conversion crossed mid-supply in that span. Its
  TDC bench at tt (step 6.271 ps, 16 misreads of 58, 4.68 steps of shaping error) lies inside the
  bench's own spread (next note), so it shows neither gain nor loss there. Not in the circuit: not
  run through the TDC bench at ss and ff, the loop benches or CI. Seen on the way (open): on a
  timeout the clear asked for at REF fall + 0.1 ns moves the counters and taps 0.17 to 0.84 ns
  after REF fall, so a caught conversion followed by a clear would likely lose its counters too
  (a guess; not run); and at ff, in the circuit as it is, a fast counter bit fell 124 ps before
  REF fall, 6.6 ns after its clock's last edge (a dynamic node losing charge while the ring is
  held: a guess, not traced).
- **The TDC bench's figures move with edits that leave the rings alone (open).** The same bench at
  tt with an RC added to the deck and connected to nothing read a step of 7.50 ps (6.079
  without), 24 misreads, 8.51 steps of shaping error (1.649) and 42.41 codes a lap (53.34); on a
  short deck the slow stage read 60.90 ps against 60.16. At the bench's step control (TRTOL 1
  under a 100 ps cap, from zero node voltages) the stage delays move by about 1 % and the
  Vernier difference by about 11 % with the deck's other time points, so an attempt's figures
  inside that spread show nothing. Not mended yet: a tighter step control costs bench time.

## Logic and model

- **DIV edges reached the logic up to 14 ps late.** The adc_bridge reports a crossing at the
  first time point after it, and with the default charge tolerance ngspice stepped 6 to 14 ps
  across the 10 fF DIV edge. Fix: `.options chgtol=1e-20 reltol=1e-4` in the loop deck; the steps at
  the edge are now 0.2 ps and each DIV edge reaches the Verilog side within 0.25 ps.
- **"time reversal" errors from the Icarus shim of d_cosim.** The behavioural MMD first updated its
  count at the DIV falling edge, and the DIVD line left the Verilog block after the DTC delay. Both
  changed Verilog outputs at time points that ngspice later rejected, and the Verilog side can't go
  back (156 errors in a 2.8 µs run). Fix: the count advances at the next REF fall, whose time point
  is a PWL corner that is never rejected, and DIVD stays inside the Verilog block.
- **Fine code on the wrong lines.** With one 64-bit thermometer port, the shim swapped the two
  32-bit halves on the output nodes (fine code 10 set fine41…fine32). Fix: the cosimulation top
  exports the word as two 32-bit ports; a port test in ngspice now shows fine9…fine0 set.

- **A glitch on the TDC clear.** `tdc_clear = clear_q & ~clk` was high for an instant at every
  fall where `clear_q` dropped. The behavioural TDC took it as a second clear, and the code
  after a guard probe read garbage (1469 and −1679 codes in `make loop-behav`). Clears had come
  only at reset and at the start of a trim, where the next conversions are dropped, so it stayed
  hidden. Fix: the pulse is the XOR of a toggle flop at the fall and its copy at the rise, so
  one flop moves at each edge.
- **The search's sync registered twice.** The search's sync is already a rising-edge flop, and
  `seq` registered it again. The MMD released one cycle late, every window counted W − 1 cycles,
  and the search ended at band 255. Fix: the MMD's sync is the sequencer's flop or the search's.
- **The search decided one DIV edge short.** The first cut read the DIV count through two REFCK
  flops, so every search ended 1/W (3 %) high. Fix: a single capture flop, read a whole REF
  cycle later.
- **The search biased low at fractional words.** Releasing sync at a REF fall put DIV edges on
  the falls where the MASH launches its modulus (−0.3 to −0.7 %), and the MMD's first cycle
  counts M − 1 + φ DCO cycles. Fix: release and capture at REF rise, and one extra DCO cycle
  asked for in each window's first MMD cycle.
- **The first DIVD landed before REF.** At FCW 13.0, from one start phase, the first DIVD after
  the release landed early (early conversions): the MMD's first edge comes up to a DCO period
  early, and the 18-cycle trim let the phase walk 0.74 ns. Fix: on the search path the trim runs
  while the MMD is held, and ACQUIRE starts at the first DIV edge.
- **The guard froze ACQUIRE.** At 4× gains the phase moved more than half a lap a cycle after
  landing, so the guard held the codes and froze the filter (14.25 with k = −1, and 16.0, timed
  out to BAND). Fix: the guard arms at the first code within half a lap of the setpoint.
- **A wrong g at cold start.** FCW 14.3 with g 10 % low never left ACQUIRE (|e| swung ±11 codes)
  and went back to BAND four times in 90 µs. Fix: a gain search in ACQUIRE from the sign of the
  residue's second differences against the code's.
- **The monitor's mean overflowed at 2¹³-cycle windows.** `sum << 8` was taken in the sum's own
  26 bits, so the mean read 14.94 codes for 143. The logic bench's monitor case caught it. Fix:
  widen before the shift; the unit bench now uses means of ±150 codes.
- **LMS never learned in its first cut.** The variance came from a 22-bit self-determined
  product and was always 0; the unit bench caught it. Fix: square 9-bit values.
- **The search's park code at ff.** With fine parked at 16 during the band search, a decision
  one DCO cycle off (about 11 fine units at ff) left the target at the fine range's 10 % mark
  (FCW 12.50, 4 of 8 start phases). Fix: park at 20 of 64 (logic bench, model).
- **The gain search at words with rare carries.** Windows of 24 cycles with one carry or none
  were decided by noise, and moved a correct g by +1.4 % at FCW 12 + 1/64 (DIVD 26.7 ps from T0
  against 14 ps). Fix: no search when a window holds fewer than two carries (logic bench,
  model).
- **One forced modulus change a window was too few.** At words with rare carries the gain
  search's first cut forced one change a window (d²r at four falls): from the right g at
  13 + 1/64 it ended 0.6 % off, and DIVD spread 14.4 ps against 14; two changes a window ended
  0.75 % off from 28 % high. Cause: the TDC's shaped rounding, differenced twice, is about as
  large as the signal of the last steps. Fix: three changes a window, two cycles each; within
  0.26 % on the bench's cases and 0.60 % on 18 more (logic bench, model).
- **A residual beyond the fine range in ACQUIRE.** A +0.64 % residual needs 42 LSB below fine 25
  at FCW 12.0, and ACQUIRE could not step the band, so it timed out to BAND. Fix: the band steps
  by B when fine and the integrator sit at a rail for 16 cycles in ACQUIRE (logic bench, model).
- **The gain search overflowed.** g + g/4 from 1020 DTC steps wrapped the Q10.6 word to 251, and
  the search ended at 504, so CAL_FAIL never rose. Fix: trials one bit wider, and a trial past
  the DTC's range keeps the preset (logic bench, model).
- **The spread of the codes per DCO period.** Tiles in the order a b b a picked up the readout's
  carried rounding twice a tile, a spread of 0.52 %, and read −1.1 % in the top bench. Fix:
  eight edges a tile (a a b b b b a a), 0.26 % in a numpy model of the rounding (top bench,
  model).
- **Band hunting at ss.** A band step of about 40 fine units, wider than the 32-unit re-centring
  window, made the band hop every 60 cycles and cut B's refinement short. Fix: a hop must land
  inside the window and waits for the refinement (residual grid, model).

## Loop integration

- **The loop held DIVD on REFCK's edge and read early conversions.** The zero trim removes the
  fixed STOP delay along with the TDC's offset, so a trimmed code of zero means a zero interval,
  and the loop drove DIVD onto REFCK; an excursion of a few picoseconds then read as an early
  conversion at full scale. Fix: a phase setpoint register (SETPOINT, in TDC codes) that the
  logic subtracts from the trimmed code; the loop now holds DIVD about 1 ns after REFCK, inside
  the TDC's linear range (settling run with the DTC on transistors: T0 read 994 ps).
- **The TDC's readout added a cycle of loop delay.** The first readout registered its code at
  the REF fall, so the loop filter, which captures at the same fall, used the previous cycle's
  code: 2.5 cycles of delay against the 1.5 the gains are designed for. Fix: the code, its valid
  and saturated flags are combinational from the raw word and the held state; the RTL bench of
  the readout now reads them just before the edge.
- **The settling run was still acquiring when the step came.** After the sync release DIVD
  lands the DTC's intrinsic delay (1.7 ns at tt) after REFCK, about 0.9 ns beyond the setpoint,
  and the pull-in with its undershoot took over 60 cycles. Fix: during the zero trim, which does
  not look at DIVD, the bench moves REF later by that difference, so the loop closes within a
  few codes of its setpoint and the run is spent on the +250 ps step.
- **A start in lock is not repeatable on transistors.** The MMD synchronises `sync` to the DCO,
  so the first DIV edge can come anywhere within one DCO period of where the preset expects it.
  Fix: CTRL bit capture_phase makes the logic take the phase it finds on entering TRACK as its
  setpoint; the cycles run uses it and measures its errors against that phase.
- **Swap runs with the model TDC were seven times slower.** The model TDC times DIVD through an
  adc_bridge, which needs `chgtol=1e-20 reltol=1e-4`, and those options slowed the transistor
  DTC to 10 s a cycle. Fix: the options stand only in decks where the model TDC reads DIVD; with
  the TDC on transistors the settling run takes 1.4 s a cycle at tt without the TDC's own share.
- **The model TDC's internal delays raise "time reversal" errors in the d_cosim shim.** In the
  swap run with the DTC on transistors and the TDC as a model, Icarus events scheduled by the
  model's delays lay inside analog steps that ngspice later rejected. Not fixed: that swap run
  is recorded from its waveforms with the errors noted; the loop bench's settling run, with the
  TDC on transistors, has no delayed Verilog event.
- **One TDC misread broke the first settling run at tt.** After the +250 ps step the loop
  undershot to −70 ps, and a single misread code of −918 (the TDC's counter clock held at mid
  level) drove the fine code to 0 and threw the phase 230 ps late, so the run had not settled
  ten cycles before its end. Fix: the logic holds a reading beyond its tracking window (±255
  codes, about 1.7 ns) out of the loop filter, and the settling run is 180 cycles; the second
  run held one reading out and read 14.6 ppm (loop bench at tt, schematic TDC). The TDC's own
  fault stays open.
- **The settling deck's operating point fell to a transient operating point.** Under signoff's
  ngspice settings gmin and source stepping both fail with the logic's lines at mid-rail at time
  zero, and the run spent over 15 minutes there. Fix: the decks with the logic start from zero
  node voltages (uic), and two reset cycles let the circuits settle before the logic acts.
- **The same start broke the cycles run, then its operating point stalled.** Started with uic
  at tt before the DCO's plate keepers, the closed loop ran about 2000 ppm fast from its
  open-loop start code (DIVD 3 to 9 codes earlier each cycle); started from its operating point,
  the whole top with the logic's lines had no time point after 13 minutes. Fix: the plate
  keepers (oscillator section), and the cycles run starts with uic again.
- **A 50 ps step cap slowed the top's ring DCO by 0.5 %.** The open-loop run read 708.78 against
  712.35 MHz at fine 41 (10 ps). Fix: the top runs, their open-loop run and their TDC fit share
  one cap (25 ps), so the start code is found on the frequency the run itself simulates.
- **A shortened TDC calibration traded laps against stages.** Seven of the twelve intervals
  gave 11.7 ps and 21.7 codes a lap against 7.4 ps and 42.6. Fix: all twelve are kept.
- **The run helper's one-hour default stopped a 100-cycle settling run at its 86th cycle.** Fix:
  the loop benches pass a four-hour limit; the bench's `minutes` bounds the run.
- **The +250 ps step was held out as a misread.** With the half-lap guard, the step's 36 codes
  (more than half a lap, 21 to 24 codes at tt) were held out for three cycles, and the loop
  undershot to −14 codes, twice the z-domain loop, with a tail of −5 to −11 codes for some 40
  cycles. Fix: the settling run takes a +100 ps step (14 codes), inside half a lap.
- **72 settling cycles were too few for the tail.** With the +100 ps step the phase error ran at
  −3 to −8 codes from the 27th to the 60th cycle, on the integrator's pace (KP/KI is about 32
  cycles), and the 18 settled cycles of a 72-cycle run read 53.6 ppm at tt. Fix: 110 cycles, which
  read 56.5 ppm over 12 settled cycles, then 150, which met the row in a whole CI run.
- **The cycles run at tt read four corrections of the wrong sign.** Started from the top's
  open-loop start code at a 25 ps step with uic, the ten measured cycles ran 677 ppm from FCW
  with DIVD up to 128 ps from the captured T0, and four cycles failed the bench's sign check
  (0 count errors, 5.53 mW). Cause, read from that run's waveforms and log: the codes followed
  the time error at the TDC pins at about 5.5 ps a code but 11 codes above it throughout, since
  the setpoint was the second code after a clear of the rings (a timeout in the cycle before the
  first DIVD), which read about 10 codes low; the settling run at tt showed the same (codes 0, 8,
  12, 10 at pins flat within 6 ps, so the loop, pulling the phase back to the captured code,
  took an extra step of about 70 ps). Fix: the preset path leaves ALIGN only after three codes
  since the last clear, so the captured code is the fourth or later (logic bench: 22 of 22 pass);
  the TDC's own fault is open (the TDC section). Two more things pulled the run from lock: the
  DCO in the top ran 1,480 ppm slow of its fit for its first cycles after the enable and the band
  load and settled at about -980 ppm 100 ns later, inside the measured window, so the run now
  measures from its eighth REF edge (18 cycles); and the settled closed run ran about 580 ppm
  faster than the open-loop run of the top at the same band and fine code, which reads the same
  from its operating point and, started with uic, settles to it within 200 ns (-1,565 and
  -1,588 ppm from the DCO bench's fit at tt). That difference is not traced (open): it sets the
  start code about two fine LSB high. Two open-loop runs of the top from uic at tt ruled out two
  causes: with REF running through the reference buffer and the TDC converting (DIV running at
  modulus 14, DTC code held), and with the DCO enabled at 35 ns and the band moved from 128 to 175
  at 45.5 ns as the logic does, the DCO read -1,598 and -1,623 ppm from its fit at 150 to 165 ns,
  against -1,645 without either (25 ps step, schematic). A third, with REF running, the modulus
  alternating 14, 14, 14, 15 and the DTC code stepping 64, 184, 305, 425 at the REF falls as in
  the closed run, read -1,589 at 150 ns; and the open-loop top at fine 38 read 712.538 MHz (+53
  ppm from FCW; 195.6 kHz a fine LSB from fine 32, as fitted), where the closed run, at the fine
  code 38 of its log, ran 712.99 MHz. So the start code is right for the top as the open-loop
  runs drive it; what the closed run's logic puts on the fine lines was not saved, and is the
  next thing to look at.
- **The closed top's 580 ppm is the time step's error on the ring (fixed).** A
  cycles run at tt with the fine lines, band lines and bias saved (a scratch copy of the bench)
  showed the bank's 64 lines as the log's codes (38, 37, 36, thermometer), band 175, and vbp and
  vbn within 1.1 mV of an open-loop run of the top at fine 38 from 45 ns on (0.4 mV from 85 ns),
  as both settle over some 200 ns from uic; yet at one code the closed run read 0.44 MHz (about 620 ppm) above
  the open-loop run at the same time. The open-loop run takes 98 % of its steps at the 25 ps cap
  (40 points a ns); the closed run takes a median step of 15.6 ps (62 points a ns), broken up by
  the events of the logic and the other blocks (which of them sets it was not measured; the
  open-loop runs with REF, the TDC and the DTC codes running, above, did not read faster). The same open-loop run at a 10 ps
  cap read 713.639 MHz from 150 to 170 ns against 712.538 at 25 ps (+1,545 ppm) and the closed
  run's 712.955: the ring's period carries an integration error of about 0.15 % at the 25 ps cap,
  and less where the steps are shorter, so the start code from the open-loop run is about two fine
  LSB off the code at which the closed run locks. What shortens the closed run's steps: scratch
  runs of the top at tt, 25 ps cap, schematic, from the bench's decks. With REF running and no
  logic, 93 % of the steps stayed at the cap; with the logic's d_cosim instance and its bridges
  in the deck but every line held by sources, they fell as in the closed deck (3,442 against
  3,424 points in the first 64 ns), in REF's low half too; in the closed deck they are shortest
  at the DCO's edges; hysteresis on the TDC's bridges left its 7,358 points in 100 ns as they
  were. So the instance and its bridges shorten the steps, not the codes they drive. Fix: the cycles bench
  takes its start code from a replay of the closed run (`open_loop_deck` with the logic): the
  same deck, REF, logic and bridges, with only the fine lines held at the fitted code, measured
  over the first two of the measured cycles. At tt it read 711.812 MHz at fine 32 (145 to 185 ns),
  which with the fitted Kdco puts fine 38 at 712.97 MHz, where the closed run at fine 38 read
  712.95 to 712.98 (115 to 155 ns); the held-line run read 682 ppm faster with the bridges in
  than without, and 713.033 MHz at fine 38. The start code at tt moves from 37.86 to about 35.6.
  In the CI run at 829b95e the ten cycles held within 9.7, 27.8 and 27.7 ps of the setpoint at
  tt, ss and ff (O1 met at every corner; 90.8, 81.4 and 192.8 before). The loop benches' DCO fit runs at a 10 ps cap (712.530 MHz at fine
  32); the 10 ps open-loop run at fine 38 with the fitted 193.7 kHz a code puts the top at fine 32
  near 712.48 MHz (an estimate, −74 ppm), so the top's −1,636 ppm against the fit is nearly all the
  25 ps step's error as well.
- **At ff the ring's simulated frequency moves with the other blocks' activity (open).** In the
  cycles run at ff (run at 39bdf76) the DCO at fine 36 read 713.13 to 713.29 MHz from 115 to 295
  ns; a replay of it with the fine lines held at 29 (scratch run, 25 ps cap, schematic, the logic
  preset at that run's fine 36) read 711.165 MHz from 145 to 185 ns, 712.27 at fine 36 with the
  DCO bench's 157.6 kHz a code, and held-line runs with the bridges in read 711.249 MHz at fine 29
  and 712.351 at fine 36 (157.3 kHz a code, as fitted). The replay in the CI run at 829b95e, the
  same deck with the logic preset at fine 29, read 712.099 MHz over the same window: 1,310 ppm
  faster, from a difference in the logic alone, whose fine lines are idle in both. At tt the two
  replays (logic preset at 38 and at 32) read 711.8121 and 711.8117 MHz. Cause, as far as shown:
  the logic's state sets the TDC's and DTC's activity, which sets the time points, and at ff the
  25 ps cap leaves the ring's period open to the step pattern by over 0.1 %, as the TDC's stages
  at ff are (loop_ff_step_cap); the closed run, whose activity follows the loop, runs at a
  frequency of its own. In the CI run at 829b95e the ff cycles started at fine 31.55 from that
  replay held within 27.7 ps of the setpoint, so there the replay's activity matched the closed
  run's well enough; nothing makes it so at every start. Not fixed: a start code set to 0.2 % needs the top's runs at ff at a
  shorter cap (the open-loop run at tt moved 1,545 ppm from 25 to 10 ps): at 10 ps the closed run
  at ff would take about one and a half times its points (an estimate from its 1,443 points a
  cycle at a mean step of 13.9 ps), past CI's time.
- **In lock at ss and ff the cycles run counts a TDC misread (open).** With the start code from
  the replay the ss cycles run of the CI run at 829b95e stayed within 27.8 ps of its setpoint (O1
  met there; 81.4 ps before) but one of its ten cycles read code 0 while DIVD was 21.6 ps (2.8
  TDC steps) late at the pins, and the next read 6: a conversion more than two steps off, as 19
  of 58 are in the TDC bench at ss (tdc_lap_misread, tdc_late_catch), which the bench counts as a
  correction of the wrong sign. At ff one cycle read code 0 with DIVD 17.5 ps (3.1 steps) early.
  The ss run before, still pulling in, had none in its ten. Fix: the
  TDC's misreads (the TDC section); the count is kept as it is.
- **The first DIVD landed up to 1.6 ns after the setpoint (open).** `align_k` centres the first
  DIVD on the 1 ns setpoint from the DTC's delay at its offset code, but the first edge after the
  release already carries the residue α·g in its DTC code (code 190 against 64 at tt, FCW 14.25:
  0.35 ns more), and the DCO's phase at the release adds up to one period; the settling runs
  landed at 1.98, 2.62 and 1.58 ns at tt, ss and ff, where the TDC's conversions are longer and
  cross more laps. Not fixed yet: with the residue k at ss becomes 1 (about 1.2 ns), which moves
  the ss runs.
- **The settled window of the settling run was noise.** The frequency error was the model's
  mean frequency from the last cycle at which the time error left two TDC steps of its final
  mean; with the TDC's dither of one or two codes that cycle came anywhere from 46 to 90 cycles
  after the step, and over the 110-cycle run at tt the same rule read from -4.5 to -78 ppm as the
  run's end moved from 70 to 110 cycles. The loop's envelope decays as exp(-G fref t/2), a time
  constant of 25 cycles at G = 0.080, so the step's tail is still there 60 cycles after it. Fix:
  the frequency is the least-squares slope of the time error over a fixed window of 32 cycles
  that starts 85 cycles (3.4 time constants) after the step, and the run is 126 cycles.
- **The loop benches' TDC fit stopped at ss.** The TDC read the calibration's 0.05 ns interval
  as an early conversion (below its floor at ss), which leaves the rings in no known state. Fix:
  the calibration starts at 0.15 ns; the loop never works below a few hundred ps.
- **The open-loop run of the top never left its operating point at ff.** Run from its operating
  point (source stepping, which alone found it at tt in two minutes), the open-loop run that sets
  the cycles run's start code had not started its transient after 20 minutes at ff, twice. Fix:
  it starts with uic like the closed run and measures from 150 to 170 ns, after the DCO's
  settling (8 to 12 minutes a corner against 2 at tt before).
- **A power-up DIV crossing stopped the cycles analysis at ff.** Started from zero node voltages,
  DIV crossed mid-rail 0.08 ns into the run with the mod pins still at mid-rail, and the check
  that the mod pins are at a rail at each DIV edge stopped the analysis. Fix: DIV edges count
  from the first REF edge, before which the logic holds reset (tested); a mid-rail mod pin at a
  later DIV edge still fails the run.
- **The cycles run's log was overwritten.** ngspice's log of a deck named `cycles` and the
  logic's `cycles.log` shared one file name in the run folder. Fix: the transistor deck is named
  `transistor`.
