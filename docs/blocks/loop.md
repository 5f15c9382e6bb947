# Closed loop

The loop closes through the logic (rtl/, in ngspice's d_cosim on Icarus) around the analog
blocks. `circuits/norsha.spice` is the analog top: every block, the kit inverters
(sky130_fd_sc_hd__inv_2) through which the logic drives band, fine, modulus, sync, DTC code,
zero and clear, and the estimated wire loads between blocks. It is written by
`scripts/make_top.py` from the blocks' port lists. Each block has its own supply pin, so the
benches read the power of each.

## Why the loop bench uses two runs

Before any loop run, a 0.2 µs transient of the whole top at tt, every analog block on
transistors, REF running and the logic's pins held at preset codes, was timed: 20,128 time
points in 170 s (118 points a second, one core, ngspice's default largest step); with the
largest step held at 2 ps the same run took 100,128 points in 464 s. Settling a +250 ps step
needs about 3 µs, so the whole-transistor settling run projects to about 42 minutes at tt, past
the 30 minutes a corner that the NORSHA specification (section 12) allows. The loop bench
therefore uses the specification's two-run form:

1. **Fits at the corner** (about 2 minutes): the DCO band nearest 712.5 MHz and its frequency
   at fine codes 16 and 48 (`norsha.dco.band_point`), the DTC delay at the codes the loop uses
   (`norsha.dtc.measure_codes`), and the TDC step with the readout's weights
   (`norsha.tdc.measure_for_loop`).
2. **Settling run**: the oscillator and divider are the fitted Verilog-A model
   (`model/dco_div.va`, phase by `idt`, DIV when the phase reaches the count that the
   behavioural MMD supplies); the reference buffer, the DTC and the TDC are transistors, with
   the logic acting. Presets, 18 zero-trim cycles, a +250 ps step of the time error at the TDC
   pins (REF moved earlier at the source), settling, and the cycles after it. During the trim REF
   is also moved later by the DTC's delay beyond the setpoint, so that the loop closes near its
   setpoint and the run is spent on the step. `freq_error_ppm` is the model's frequency,
   averaged from the cycle at which the time error has settled within two TDC steps to the end.
3. **Cycles run**: every analog block on transistors (the top above, CKOUT into 250 fF),
   started in lock: the band, fine code, trim and gains come from the fits and the settling run
   and are preloaded into the register file at reset release; the loop takes the phase it finds
   on entering TRACK as its setpoint (CTRL bit capture_phase), because the MMD's sync
   synchroniser leaves the first DIV edge anywhere within one DCO period. Ten reference cycles
   are measured after the start. `cycle_errors` counts cycles in which the DCO edges between
   two DIV edges differ from the modulus on the MMD's pins, cycles in which the TDC code has not
   the sign of the time error measured at the TDC pins (where that error exceeds two steps),
   and cycles in which the DCO frequency moved against a fine-code move of two or more LSB.
   `power_mw` is the analog blocks' supply power over the ten cycles; the logic's output
   inverters are reported apart (`driver_power_mw`).

## Swap runs

The loop was closed first on behavioural blocks (`make loop-behav`, the logic with
behavioural MMD, DTC and TDC) and then with one block after another on transistors
(`make loop-swap SWAP=… CORNER=tt`), each a run of the loop bench's settling deck:

| run | on transistors | result at tt | wall time |
|---|---|---|---|
| `make loop-behav` | none (model MMD, DTC, TDC; Verilog-A DCO and divider) | locks; the +250 ps step reads 254 ps at the TDC, settles within ±2 steps in 76 cycles, 20 % undershoot; loop delay 1.501 cycles; last ten cycles −20 ppm (model) | 3.7 s |
| SWAP=refbuf | refbuf | not run as a stage of its own | |
| SWAP=refbuf,dtc | refbuf, DTC | T0 read 994 ps against the 1 ns setpoint; the step read 241 ps; settled within ±2 TDC steps in 82 cycles; 19.2 ppm from the settled cycle to the end (schematic DTC and refbuf, model TDC, DCO and divider). The d_cosim shim reported 25 time reversals, from the model TDC's internal delays, so this run is recorded from its waveforms with that noted; it used the tight tolerances the model TDC needs, about 10 s a cycle | about 25 min |
| SWAP=refbuf,dtc,tdc | refbuf, DTC, TDC | the loop bench's settling run: see the datasheet | |
| SWAP=refbuf,dtc,tdc,mmd | refbuf, DTC, TDC, MMD (Verilog-A DCO with a clock output, `model/dco.va`) | not run yet | |
| cycles run | every analog block | the loop bench's cycles run: see the datasheet | |

A trial of the cycles run before the settling run's codes were wired in (band 159, fine 40.6,
trim 0, TDC weights from the model's stage delays) ran 15 cycles in 472 s at tt with no count
or sign error and 5.47 mW of analog power; it was not yet in lock (1,278 ppm, 246 ps spread),
which is why the bench now starts it from the settling run's fine code and trim.
