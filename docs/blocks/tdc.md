# TDC: gated-ring Vernier with held phase

Status: schematic built and simulated at tt, ss and ff; **the catch-up detector does not yet stop
the rings at a repeatable relative phase**, so the readout's calibration fails and the locked rows
`tdc.step_ps` and `tdc.accumulated_error_lsb` are not measured (see "Unmet" below). The ring
speeds, the Vernier difference, the lap count, the conversion time and the power are measured.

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
- `clear` (rising edge): a 1 ns internal pulse runs both rings with node 0 held low, so both
  settle to nodes 0,1,0, and clears the counters. The readout raises it in REFCK's low half.

## Sizes and why (circuits/tdc.spice)

| part | size | reason |
|---|---|---|
| gated inverter | input 1/2 µm, enable 2/4 µm at the rails | a stack with the enable at the output ran 2.7× slower than an inverter; at the rails, twice wide, it costs 1.4× |
| slow-stage load | n and p MOS capacitor 0.42/0.18 µm | Δ ≈ 6.6 ps at tt on 54 ps fast stages |
| taps | inverter 0.84/1.68, buffered node 1.68/3.36 µm | follow the 3.5 GHz ring with their fan-out |
| arbiters | true single-phase flip-flops, clocked by the fast ring, data from the slow ring, rising type on buffered nodes and falling type on taps | clock and data pass equal paths; static flip-flops were too slow (190 ps clock to output) |
| catch | four-high stacks (1.5 µm) on a precharged node, keeper 0.42/0.3 µm | the window gate at the foot, so it shares no charge with the node |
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
the weights word for the loop bench (it raises where the calibration fails, as it does now).

## Model (model/tdc_behav.v)

Phases in stage delays held between runs, catch at a period less a lead, stop after a latency,
timeout, early, clear, zero: the raw outputs of the schematic. Through the readout RTL it reads
32 conversions at 1.00 ns and 32 at 1.15 ns within one step of the input (pytest
`test_behavioural_tdc_through_the_readout`); its default parameters are the tt schematic stage
delays. It is the TDC the detector should become, not a fit to the present schematic.

## Figures (schematic)

Runs: `signoff sim signoff/norsha.toml tdc --corner C --samples 0 -j 1 --out build/tdc/runs/C`
(`make bench-tdc CORNER=C`). Stage delays from the counter clocks; conversion time from START
rise to the catch flag; power over eight conversions of 0.8–1.2 ns, one per 20 ns.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| slow stage, ps | 60.3 | 79.3 | 46.3 * | |
| fast stage, ps | 53.7 | 71.3 | 41.4 * | |
| Δ from the ring periods, ps | 6.61 | 7.97 | 4.96 * | ≤ 7 tt, ≤ 9 ss |
| conversion, longest, ns | 6.04 | 8.23 | not measured | ≤ 8 at ss |
| power, mW | 1.53 | 1.20 | not measured | ≤ 3 |
| step_ps, accumulated_error_lsb, floor, zero mean, excursion, codes per lap | not measured | not measured | not measured | |
| bench wall time | 7 min 0 s | 6 min 26 s | timed out at 8 min | ≤ 4 min |

Each column is printed by that corner's run (its command.log, under build/tdc/runs/C/spec/tdc/C)
before the calibration stops it: at tt the fit of interval to (slow stages, laps) gives a step or
lap time that is not positive; at ss it gives a step of 1.1 ps and a clear offset of −369 steps,
outside the weight registers; at ff the run timed out (8 minutes) in ngspice, before any
figure. The longest conversion includes catches that came a lap late; at ss it is over the 8 ns
budget.

\* ff stage delays from a scratch deck of the same schematic, not committed (the ff header of a
signoff run, three 150 ps conversions, `ngspice -b`), periods of ring node 0. That deck of
60 ns took 7 min 47 s: at ff the transient runs about ten times slower a nanosecond than at tt,
for a reason not yet found; that is why the ff bench timed out.

## Unmet, with their reason

- **Catch-up at a repeatable phase.** The stop phase K_slow − K_fast (mod 6) should be the same
  after every catch. In short decks of one interval (ten zero-mode conversions; ten of 150 ps) it
  held, but in the bench sequence it moves by up to 5 stages between conversions, and some
  catches come a lap late. The arbiter flip-flops decide about 50 ps late (data rising in the
  clock-high phase still moves them) and their clock to output (150–220 ps) is near a half
  period (180 ps), so the window that pairs two neighbouring decisions can see a stale sample
  near each arbiter's aliasing point (a lag of half a period). Next step: a symmetric
  sense-amplifier flip-flop (aperture of a few ps) sampling both slow nodes of the stage at one
  fast edge, so that a catch needs no pairing across time.
- **Calibration and the rows.** With stop phases spread over stages, the fit of interval to
  (slow stages, laps) is not physical (a step or lap time not positive), so no weights, codes,
  step, linearity, floor, shaping, zero mean or excursion figures. `tdc.step_ps` and
  `tdc.accumulated_error_lsb` stay unmeasured at every corner; the mismatch row was not run.
- **Bench time.** 7 minutes a corner against 4 (84 conversions of the 3.5 GHz rings, one
  ngspice); the loop-bench function runs 15.
- **Clear glitch.** `tdc_clear` = clear request AND NOT REFCK: where a request ends, the request
  flip-flop's clock-to-output after REFCK falls leaves a short high pulse, which the clear pulse
  shaper can take for a clear. Not yet mended (the shaper needs a minimum width, or the readout
  a glitch-free pulse).
- Not built: plots, layout, a fault case, the mismatch run.
