# Cycles bench

`benches/cycles.py` (sign-off bench `cycles`, `make cycles-tt`, `make cycles-corner CORNER=ss`):
the second run of the NORSHA specification's two-run form (section 12), every analog block on
transistors in the assembled top (`circuits/norsha.spice`, CKOUT into 250 fF) and the logic in
d_cosim on Icarus, at one corner. Its code is `norsha/cycles.py`; figures `cycle_errors` and
`power_mw`. Every figure below is from the schematic (no block of the top is extracted).

## What it runs

1. **Fits** (`norsha.cycles.fit_blocks`): the DCO band nearest 712.5 MHz and Kdco there
   (`norsha.dco.band_point`, the DCO bench's own 10 ps cap: Kdco is a difference of
   frequencies, the frequency itself comes from step 2), the DTC's delay at codes 64, 320 and
   576 (its 5 ps cap), and the TDC over the loop's calibration intervals at the run's step
   control (`norsha.cycles.tdc_fit`): step, stage delays, readout weights and the interval that
   reads code 0 (the line's intercept; the closed run keeps a zero trim, so its codes are the
   calibration's).
2. **Open-loop run of the top** (`open_loop_deck`): the whole top with the logic's lines held by
   sources at the fitted band and fine code (no logic, REF held low, the MMD dividing by 14), at
   the run's step control. Its frequency over one whole DIV period from the first DIV edge after
   10 ns sets the start code with the fitted Kdco (`start_code`).
3. **Closed run** (`cycles_deck`): the logic from reset on its preset path, RESET → PRESET →
   ALIGN → ACQUIRE → TRACK. Every register but CTRL is preloaded at reset release (band, fine at
   the start code, KP, KI, g, D0, weights, SETPOINT, CAL with k, a zero trim); CTRL (run,
   keep_trim) is written through the register port at cycle 3 (below). T0 is the SETPOINT
   register, 0.3 ns at the TDC pins in codes of the fit's line, never a captured phase; k
   centres the first DIVD on T0 by the logic's rule, k = round((d − T0)/Tdco − ½), d the DIV
   path (50 ps, an estimate) and the DTC's delay at D0.

Both runs of the top start from zero node voltages (uic) except the bias and the DCO, which
start at their DC operating point with the DCO disabled (`block_state`: a small deck of the
two blocks, about a second), and the supplies, which start at VDD. From zero, the bias and the
DCO's filtered gate lines (vg: 28 kΩ and 0.5 pF; vbk: 1 pF charged from the bias's 20 µA)
settle over more than 100 ns: at tt (band 175, fine 38) the open-loop run read 712.246, 712.599
and 712.670 MHz over the DIV periods from 23, 102 and 141 ns, still rising; from the operating
point it read 712.735 and 712.736 MHz over the DIV periods from 17 and 37 ns. Supplies left at
zero in the initial state step at the first time point and kick the filtered lines through their
capacitors (vg read 1.9 V 1 ns in, against its 0.57 V), and `.ic` on both bias lines with the
supplies at zero stopped at the first step ("timestep too small"). The closed run's state is
taken at the logic's reset codes (band 128, fine 0), which the logic drives until PRESET.

## Step control

One control for the TDC fit, the open-loop run and the closed run: ngspice's truncation-error
control at TRTOL 1 under a 100 ps cap (the design review's V4 and V9), reltol as ngspice has it.
Open-loop runs of the top at tt, band 175, fine 38, 170 ns (scratch decks from the bench's
pieces, three side by side on the 8-core AMD EPYC, schematic):

| control | deck | MHz over 150–170 ns | points | wall |
|---|---|---|---|---|
| TRTOL 1, 100 ps cap | lines held by sources | 712.685 | 13,451 | 375 s |
| TRTOL 1, 100 ps cap | the same with the logic's d_cosim instance and bridges, every line held | 712.687 | 13,431 | 358 s |
| ngspice's TRTOL 7, 10 ps cap | lines held by sources | 713.639 | 17,082 | 413 s |

At this control the step follows the ring's own edges: the instance and its bridges, which
under a 25 ps cap shortened the closed run's steps and read the ring 682 ppm faster (the replay
that the bench used to take its start code from, Design failures, loop integration), move the
ring by 3 ppm. The ring reads 1,337 ppm slow of the 10 ps-capped run, a truncation error that the
start code takes in, since the closed run has the same. The open-loop run thus needs no part of
the closed run: no logic, no REF, no replay.

## The closed run's frequency against the open-loop run

The closed run's DCO over each DIV period (after 150 ns), against the open-loop run's frequency
at the same fine code with the fitted Kdco (runs at ac8d3ee, below; the median over some 35
periods, each within about ±60 ppm of it): +165 ppm at tt, +130 at ss, +16 at ff, about 0.6, 0.4
and 0.1 fine LSB. The blocks share no node with the DCO but their signal pins (each has its own
supply), so the difference is numerical: at TRTOL 1 the ring keeps a truncation error of about
1,340 ppm (above), and the other blocks' events, which shorten the steps, take part of it away.
Open-loop runs at tt, band 175, fine 32 (scratch decks of the bench's open-loop form, 100 ns,
four DIV periods from 17.5 ns) read 711.551 MHz with REF held low and 711.851 MHz (+421 ppm)
with REF running through the top's buffer and the TDC converting DIVD, whose phase slid 0.35 ns
a cycle (long conversions and timeouts, more ring activity than in lock). The start code is
therefore about half a fine LSB low at tt and ss, which ACQUIRE takes in; a control at which the
ring's error is small enough that activity does not move it (V10's TRTOL 0.1 and reltol 1e-4, or
a 10 ps cap, which read 713.639 MHz) costs more than the budget (not run on the closed deck).

## TDC fit check

After its fits the bench checks its own TDC fit against the TDC bench's step and codes a lap at
its corner (the generated table norsha/tdc_reference.txt, as the loop bench does; the design
review's V4) and fails outside 5 % or 2 codes. At the bench's control tt reads −0.8 % and +1.03
codes and goes on; ff reads +6.3 % and −3.60 codes and stops after 186 s (runs at the commit that
added the check, `signoff sim signoff/norsha.toml cycles --corner C`, AMD EPYC, schematic). The
ff results below came before the check.

## Results

Runs of `signoff sim signoff/norsha.toml cycles --corner C --out build/cycles-C` on the 8-core
AMD EPYC (the faster machine of the two kinds), three cycles runs and two to four other ngspice
jobs side by side, schematic, 45 reference cycles. The closed run at ac8d3ee (the decks and
presets as at a7c0c75 but for the TDC fit's clear offset); its figures re-analysed on the same
run folders at 0352d0d (T0 as the run's own TDC reads SETPOINT, the catch lead within half a
lap):

| closed run (ac8d3ee) | tt | ss | ff |
|---|---|---|---|
| fine code from the open-loop run (MHz at the fitted code) | 36.87 (711.556 at 32) | 36.84 (711.579 at 33) | 32.64 (711.927 at 29) |
| first DIVD after the release against T0 at the pins (in the log's codes) | +256 ps (+44) | +828 ps (+69, 534 ps) | +110 ps (+13) |
| cycles in ACQUIRE; TRACK from | 38; not reached | 38; not reached | 27; cycle 34 |
| cycles with a wrong count or a correction of the wrong sign, of the last ten | 1 (DIVD 16 ps early read +7 codes) | 0 | 0 |
| largest distance of DIVD from T0 over the ten, ps (O1: ≤ 30) | 185 | 57 | 6.4 |
| T0 at the pins: the run's TDC; the fit's line, ps | 298; 297 | 291; 301 | 257; 301 |
| catch lead over the ten, ps (min, mean, max) | 58, 71, 121 | 80, 86, 94 | 22, 67, 95 |
| analog power over the ten, mW (the logic's output inverters apart) | 5.330 (0.004) | 4.358 (0.003) | 6.638 (0.004) |
| DCO frequency over the ten against FCW, ppm | 944 | 121 | 43 |
| closed-run DCO against the open-loop run at the same fine code (median), ppm | +165 | +130 | +16 |
| fits; open-loop run; closed run (points a cycle) | 207 s; 105 s; 2,419 s (1,656) | 170 s; 82 s; 2,058 s (1,391) | 200 s; 117 s; 2,956 s (1,965) |
| bench wall time (CPU) | 2,732 s (2,727) | 2,335 s (2,333) | 3,274 s (3,269) |

Only ff reached TRACK and held the ten within T0 ± 30 ps. At tt and ss the last ten were still
ACQUIRE's tail: the working setpoint reached T0 at cycles 19 and 25, and the loop, which had
followed its ramp of 4 codes a cycle, was still giving back the ramp's frequency from its
integrator (time constant KP/KI = 32 cycles) with codes of −5 to −10 at ss; at tt a late catch
(+18 codes, then −18, held out by the guard) left fine 9 LSB high for three cycles and DIVD
175 ps early at cycle 34. The one wrong-sign cycle at tt is a conversion that read +7 codes with
DIVD 16 ps early, a TDC misread (design review V1, open).

The same bench at c6a7a9e (the TDC's clear offset from normal conversions; decks and presets as
at the branch's last commit), run the same way, its figures re-analysed on its run folders at the
last commit where the analysis changed since (0352d0d: T0 from the run's own TDC):

| closed run (c6a7a9e) | tt | ss | ff |
|---|---|---|---|
| first DIVD against T0 at the pins (log codes) | +257 ps (+45) | +822 ps (+70) | +95 ps (+10) |
| cycles with a wrong count or a correction of the wrong sign | no figure: out of lock (below) | 0 | 0 (2 at c6a7a9e's fit-line T0) |
| largest distance of DIVD from T0 over the ten, ps | 3,215 (fit line's T0) | 72 | 7.8 (T0 272 ps; the fit's line 301) |
| catch lead over the ten, ps (min, mean, max) | 18, 65, 125 | 83, 87, 90 | 14, 50, 87 |
| analog power over the ten, mW | 5.713 (out of lock) | 4.349 | 6.560 |
| locked fine code against the start code | 0 (rail) against 36.87 | 35.90 against 36.84 (not settled) | 32.70 against 32.64 (+14 ppm) |
| closed-run DCO against the open-loop run (median), ppm | +224 | +124 | +18 |
| closed run (points a cycle); bench wall (CPU) | 2,851 s (1,659); 3,166 s (3,162) | 2,319 s (1,390); 2,620 s (2,617) | 3,163 s (1,969); 3,522 s (3,518) |

At tt this run lost lock: at cycle 21, with the working setpoint at T0, one conversion read +125
codes and entered the filter at 4× KP (fine 41 to 64); the DCO left at 64 took DIVD early, three
early conversions drove fine to 0 by their side, and from cycle 27 DIVD walked late by about 70
codes a cycle, every code more than half a lap from the last taken: the guard held each, fine
stayed at 0, DIVD ended 3.2 ns from T0. The bench at c6a7a9e printed cycle_errors = 0 for it (held
codes were not sign-checked); since 0352d0d the analysis refuses ten cycles without valid codes,
so the bench fails there. The run at ac8d3ee, whose TDC fit differed only in its clear offset (1.1
codes), read its conversions otherwise and did not lose lock: the trajectory turns on the TDC's
misreads. At ff it reached TRACK at cycle 43 (36 cycles of ACQUIRE), the ten within 7.8 ps of
T0, no cycle error; at ss the ten were ACQUIRE's tail, 72 ps from T0, no cycle error.

In the whole CI run on a clean clone at 1a0966b (`.ci/run`, AMD EPYC, 56 minutes, SIGNOFF OPEN)
the bench read at tt: out of lock after a +125-code misread, no measured code readable, so no
cycle_errors (power over the last ten cycles 5.713 mW, of that loop; 3,315 s); at ss: 0 errors,
all ten in ACQUIRE, 72.2 ps from T0, 4.349 mW (2,625 s); at ff: stopped at the TDC fit check
(+6.3 %, −3.60 codes; 197 s).

## Cost

The budget (the NORSHA architecture, section 7) is 25 minutes a corner with the fits on the
2.0 GHz machine, about 11 here; the bench took 39 to 55 minutes a corner here (table above),
its fits 3 to 3.5 minutes, the open-loop run 1.5 to 2 and the closed run the rest, 46 to 66 s
and 1,391 to 1,965 points a reference cycle. The closed run's 45 cycles are: two in reset and
PRESET, the run write at the third, three of ALIGN, then ACQUIRE. On the product path the ten
cycles in lock come after ACQUIRE's slew (the first DIVD's distance from T0 at 4 codes a cycle)
and the tail it leaves (KP/KI = 32 cycles), 60 to 70 cycles at ss by the runs above, about an
hour a corner here: the budget is not met, and no setting of this bench meets it while the
slew and the tail stand (a request to the logic is open). No simulator setting was found to cut
the cost: the control is V9's first one, and a tighter one for the ring would cost more.

## Open

- The budget, above.
- The start code is 0.4 to 0.6 fine LSB low at tt and ss against the closed run (the other
  blocks' activity at TRTOL 1, above).
- At ss the first two codes after ALIGN's clears read low: at REF edges 7, 8 and 9 of the run at
  ac8d3ee DIVD stood at 1,119, 1,113 and 1,112 ps after REFCK at the pins, the codes read 192,
  213 and 233, and from edge 9 on interval − step·code held at −650 to −700 ps (the fit's line:
  −651), against −366 and −536 for the first two: about 40 and 20 codes low. The working setpoint
  was taken from the first, and the loop answered the next two as a DCO running late (fine 37
  to 54 at 4× KP). The TDC's clear offset from normal conversions moved by 0.2 codes there, so
  the clear weight is not it; the TDC's, not traced. At ff two conversions in a row (edges 10
  and 11) read about one lap (52 codes) high.
- The logic's preloaded run skips PRESET (band and fine are not loaded); the bench writes run
  at cycle 3 instead.
