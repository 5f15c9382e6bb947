# Design review: findings and where they stand

The plan of NORSHA was reviewed by reading, before any design work, by three reviewers who each
looked for one kind of fault: in ordinary operation (O), at limits, errors and mode changes (L),
and against the budgets (B). A second reading of the plan against the NORSHA specification added
four cases (C1 to C4). Each finding below names its failing case, the fix in the plan, the test or
run that shows it, and its status: passing, failing (listed in signoff/pending), or not built
yet, with the part of the work it waits for.

Figures name their run and say whether they come from the schematic or the model.

## First review

| id | failing case | fix | test or run | status |
|---|---|---|---|---|
| O1 | At FCW 14.25 the modulus and the DTC code launched together act on DIV edges one cycle apart, so each edge carries (α − c)·Tdco. | Two-deep residue pipeline: at REF fall n the modulus N + c(n+2) and the DTC code g·r(n+1). | Behavioural loop at FCW 14.25 (`make loop-behav`); the loop bench's cycles run at 14.25, every analog block on transistors: ten cycles within T0 ± 30 ps at the TDC pins. The logic bench at 14.5 and 12 + 1/64 and the LMS case are not built yet (logic). | Model: passing (the step settles, loop delay 1.501 cycles). Transistors at tt: no count or sign error in ten cycles, but the spread is 270 ps, not within T0 ± 30 ps, because the cycles ran 1405 ppm from lock after the transistor DCO's start-up drift (loop bench, schematic): failing, listed under cycles_transistors. The planted logic fault that drops the one-cycle delay is not built yet (faults). |
| O2 | Zero trim with START = STOP reads the catch-up latency, not zero. | Fixed delay in STOP after the zero-mode selector; trim = mean of 16 codes after 2 discarded. | TDC bench at tt, ss, ff: the floor and the zero-mode mean against the fitted line; loop bench monitor at −5, 0, +5 steps. | Failing (listed): the TDC bench does not complete, because one conversion in 84 reads a counter clock held at mid level, so neither the floor nor the zero-mode mean is printed; the fixed STOP delay is built and the zero trim runs in every loop bench run. The monitor is not built yet (logic). |
| O3 | A 20 °C warm-up drives the fine code to its rail, LOL restarts the search. | Band re-centring in TRACK; fine range ≥ 3 band steps. | Model temperature ramp at tt and ss. | Not built yet (logic: band re-centring; model: temperature term). The fine range is 2.70 band steps at tt and 1.64 at ss on the schematic (DCO bench), short of the 3 the fix needs. |
| O4 | A 15-step phase step compared over 140 cycles gives 20 % disagreement from quantisation alone. | +250 ps step, 55 cycles, model preset from the transistor state. | Model against itself with the residue half a step apart. | Not built yet (model bench). The loop bench applies the +250 ps step. |
| O5 | Codes per Tdco from one extra DCO cycle put 1.5 ns into the TDC window. | Tile one Tdco with eight DTC steps of g/8. | Loop bench monitor step against the TDC bench's. | Not built yet (logic: ALIGN calibration, monitor). |
| L1 | Doubling search windows resolve 12.5 % against a 1.5 % band step. | One comparator, W = 32, band then fine search. | Logic bench over FCW 12.0…16.0. | Not built yet (logic: band and fine search). |
| L2 | ACQUIRE with 0.64 % residual walks out of the TDC window. | Fine search to 0.25 %, TDC linear to 3 ns, LOL not armed in ACQUIRE. | Model lock time at every corner. | Not built yet (logic, model). |
| L3 | After a timeout or early conversion the rings hold a misaligned phase. | `clear` realigns both rings; the next code is unshaped. | TDC bench excursion sequence at ss and ff. | Failing (listed): the excursion sequence is in the TDC bench, which does not complete yet (see O2); `clear` is built and the readout requests it after a timeout or an early conversion and before the zero trim. The relock trim case is not built yet (logic: LOL). |
| L4 | ACQUIRE→TRACK divides KI by 4 and the integrator output drops 21 LSB at once. | The integrator accumulates KI·e; gain writes at a REF edge. | `tests/rtl/loop_filter_tb.sv`: KI ×2 and ×½ written while locked move no code. | Passing (`make test-rtl`). The gear shift itself is not built yet (logic: ACQUIRE). |
| L5 | FCW 12.0 in TRACK: LMS copies the PI integrator into g. | Regressor r − r̄, g frozen at α = 0. | Logic bench with a drift at FCW 12.0 and 16.0. | Not built yet (logic: LMS). g is a preset register for now. |
| B1 | Range margins at ss and ff before the passives' corners and layout. | tt target 400–1250 MHz; MMD ≥ 1.6 GHz at ff. | DCO bench at tt, ss, ff with the res and cap corners; stress run at ss with every cw_* ×1.25. | Passing on the schematic: fmin 376.6/246.1/576.8 MHz and fmax 1503.9/1117.8/2002.9 MHz at tt/ss/ff; stress run fmax 1100.6 MHz (DCO bench, `make stress-dco`). MMD counts right at 1.6 GHz at ff and at 3.2 GHz (`make bench-mmd-margin`). |
| B2 | FCW 12.0 at ff: a search ending a band low can't be reached by fine. | Equal windows, fine range ≥ 3 band steps. | Model lock time at ff for FCW 12.0. | Not built yet (logic, model). |
| B3 | A 2.5 % g error and a ±10 ps DTC bow give −28 dBc at 15 + 1 − 2⁻⁷. | \|Δg/g\| ≤ 1 %, INL ≤ ±5 ps. | spur.py at tt, ss, ff. | Not built yet (model). DTC INL after the gain fit: 3.20/2.68/6.98 ps at tt/ff/ss (DTC bench, schematic), so ss misses ±5 ps. |
| B4 | TDC step 10 ps at tt became 13 ps at ss; extraction slows stages more. | Δ ≤ 7 ps at tt on schematic (≤ 9 at ss). | TDC bench at tt and ss; extracted core with five seeds. | Partly shown: Δ from the ring periods is 6.79 ps at tt, and the loop bench's TDC calibration reads 6.68 ps at tt and 6.82 ps at ss (schematic), inside the 7 and 9 ps aims; the TDC bench's fitted step is not printed (see O2), and the extracted core with five seeds is not built yet (layout). |
| B5 | The loop bench redoes the model fit and 3 µs of transistors: it times out. | Fit only what is compared; time a 0.2 µs transistor run first; two-run form. | Timed 0.2 µs run and each bench's wall time. | Done: the 0.2 µs run of the whole top at tt took 20,128 points in 170 s (118 points/s; 3 µs projects to 42 minutes), so the loop bench uses the two-run form. Wall times at tt on the schematic: DCO bench 87 s, DTC bench 49 s, MMD bench 86 s, TDC bench about 7 minutes (over its 4-minute budget), loop bench 36 minutes (over its 20-minute budget: the settling run with the TDC on transistors takes about 10 s a reference cycle). |

## Second review

| id | failing case | fix | status |
|---|---|---|---|
| C1 | A cold start at ss with g preset for tt: g is 28 % large, ALIGN can't correct it and LMS never starts (FCW 14.3), or stays frozen (FCW 12 + 2⁻¹⁴) and leaves a −11 dBc spur. | In ALIGN, change the modulus by one for one cycle, find the DTC code change that restores the TDC code, and preset g from it; run both words from a cold start in the model bench. | Not built yet (logic: ALIGN; model bench). The loop bench presets g from the DTC it measures at the corner, which sidesteps the case but does not fix it. |
| C2 | Codes per lap assumed as N·t/Δ: a 10 % Δ error reads a phase across a lap boundary 6 steps wrong. | Measure codes per lap and weight the lap difference with it; model the lap boundaries. | Partly fixed: the readout weights the lap difference with a register (TDC_W1, codes per lap) that the loop bench measures at its corner (48.0 codes per lap at tt, 61.2 at ss, schematic); the measurement in ALIGN, the model's lap boundaries and the monitor test across a boundary are not built yet (listed as align_lap_weight). |
| C3 | A 64-cycle monitor window makes LOL drop a good lock at FCW 14.3 (915 or 916 against 915.2). | LOL gets its own fixed window of at least 2¹³ cycles, independent of the monitor register, with the DIV count captured at REF's falling edge. | Not built yet (logic: LOL, monitor); the rule stands in the pending list. |
| C4 | FCW written in two registers: the half-written word acts (16.9 asks for modulus 17; 15.0 walks DIV 1.1 ns a cycle). | Shadow registers; the whole word and the g preset take effect at one REF edge when FCW_HI is written. | Fixed: `tests/rtl/regs_fcw_tb.sv` moves a locked 15.9 to 16.0 with spaced writes and checks that no half-written word reaches the MASH (`make test-rtl`). |
