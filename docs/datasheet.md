# NORSHA datasheet

NORSHA multiplies a 50 MHz reference to a 600 to 800 MHz clock, with a fractional word from
12.0 to 16.0, in SKY130 at 1.8 V ±5 % from −40 to 125 °C. This sheet gives every figure measured
so far with its corner, its source and the run that made it. Every figure here comes from the
schematic (hand-written SPICE with junction areas and estimated wire loads) or from the
behavioural model, except the TDC core's DRC, LVS and area, which come from its drawn layout; no
figure comes from an extracted netlist yet. ngspice's devices are silent in transient, so no
figure here is a random-jitter figure; the model bench gives quantisation terms, and its estimate
from the DCO's device noise is not built yet.

Corners are those of the specification: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). A run named "DCO bench",
"loop bench" and so on is `signoff sim signoff/norsha.toml BENCH --corner C` from the project's
root; each table or row names the machine and the commit of its runs where they are known, and
wall times are from those runs.
Sources are written "schematic" (transistor blocks as drawn in circuits/), "model" (behavioural
blocks, Icarus or Verilog-A) or, once a block is drawn, "extracted".

## Pins

No netlist joins the analog top (circuits/norsha.spice) and the logic's top (`norsha_logic`)
yet; the benches join them. The IP's pins are the pins of the two tops that leave it; the nets
between the two stay inside it.

| pin | direction | function |
|---|---|---|
| REF_IN | in | 50 MHz reference; the benches drive it from a 50 Ω source with 0.4 ns edges and 2 pF at the pin |
| CKOUT | out | output clock, 600 to 800 MHz, into 250 fF |
| rst_n | in | asynchronous reset of the logic, active low |
| reg_addr | in | 5-bit register address |
| reg_wdata | in | 16-bit write data |
| reg_we | in | write enable; address, data and enable are sampled at REF's falling edge |
| reg_rdata | out | 16-bit read data, combinational from reg_addr |
| VDD | supply | 1.8 V ±5 % (see Supplies) |
| VSS | supply | ground |

Inside the IP the logic and the analog blocks meet on these nets (the analog top's names;
the logic drives each analog input through one kit inverter, so its pins carry `_l`):

| net | from → to | function |
|---|---|---|
| refck | refbuf → logic, TDC start | buffered reference, the logic's clock |
| div | MMD → DTC, logic | divider output; the logic's frequency search counts it |
| divd | DTC → TDC stop | DIV delayed by D0 + code steps |
| early, caught, scnt4…0, fcnt4…0, stap2…0, ftap2…0 | TDC → logic | the raw TDC word, 18 bits, registered at REF fall |
| en, band7…0, fine63…0 | logic → DCO | enable, binary band code, thermometer fine code |
| mod2…0, sync | logic → MMD | modulus − 12, and the sync hold of the MMD |
| code9…0 | logic → DTC | DTC code |
| zero, clear | logic → TDC | zero mode (STOP from START) and ring realignment |

## Supplies

One supply of 1.8 V ±5 % (1.71 to 1.89 V) and ground. The analog top gives each block its own
supply pin (vdd_ref, vdd_bias, vdd_dco, vdd_mmd, vdd_dtc, vdd_tdc, vdd_out, and vddl for the
kit inverters that carry the logic's outputs) so that the benches can measure the power of
each. Every bench ties them all to the corner's supply; the IP's single VDD pin that joins them
belongs to the top that is not built yet. There is no power-down mode: the bias is always
enabled.
Power figures are under Performance.

## Registers

From rtl/regs.sv. All registers are 16 bits wide; writes are sampled at REF fall, and reads are
combinational from reg_addr. Addresses 0x00 to 0x0F are written and read back, 0x10 to 0x1F are
read only. A write outside a register's range is refused: the old value stays and FLAGS bit 0
is set until the next write that is taken. A frequency word is written as FCW_LO (and GAIN)
first and FCW_HI last.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 run, 1 open_loop, 2 hold, 3 trim, 4 keep_trim, 5 unused, 6 auto, 7 cal_on, 11:8 monitor window, 12 measure codes per DCO period | 0 (window 6) | trim and bit 12 are one-cycle requests and read back 0, as does bit 5; keep_trim skips the zero trim in ALIGN and keeps the trim loaded through TDC_TRIM; auto selects the search path (clear: the preset path from the written band, fine, gains and g); cal_on lets the DTC gain calibration learn in TRACK; the monitor window is 2^(11:8) cycles, clamped to 5…13 (32 to 8192 cycles) |
| 0x01 | FCW_LO | α[15:0] | 0 | shadow only |
| 0x02 | FCW_HI | 8:4 N, 3:0 α[19:16] | 14, 0 | writing it moves N, α and the GAIN shadow into use at that fall and presets g; a word below 12.0 or above 16.0 (with the FCW_LO shadow) is refused |
| 0x03 | GAIN | g, Q10.6 | 0 | shadow, taken with FCW_HI |
| 0x04 | DTC_OFFSET | 9:0 D0 | 0 | DTC offset code |
| 0x05 | KP | Q4.12 | 492 (0.120) | takes effect at the next fall; 0 is refused, and while the loop runs (any state but RESET and PRESET) so is a value outside 0.5× to 2× of the KP in use when the loop left RESET or PRESET. The reset value suits Kdco = 190 kHz per fine LSB and a 7 ps TDC step (G = 0.09 at 712.5 MHz). The host writes KP = 0.080·f·Δ/(Kdco·T_ref), with f the output frequency, Δ the TDC step, Kdco in Hz per fine LSB and T_ref = 20 ns, as the model bench does: at tt it writes 363 (0.0886) from its fit to the schematic blocks (Kdco 193.7 kHz, Δ 6.030 ps at 712.5 MHz; model bench, CI run at bacd96a). Kept at the reset value, KP gives G = 0.108 with that fit (arithmetic), and the loop at tt fails the bandwidth row (Loop (model)) |
| 0x06 | KI | Q0.16 | 262 (0.0040) | as KP; the reset value suits the same Kdco and step. The host writes KI = KP·0.080/(4·0.8²), that is KP/32, as the model bench does: at tt it writes 182 (0.00278) from the same fit |
| 0x07 | BAND | 7:0 | 128 | band preset (preset path, and while parked) |
| 0x08 | FINE | 6:0 | 32 | fine preset, 0…64; above 64 refused |
| 0x09 | TDC_W0 | weights[15:0] | 0 | TDC readout weights: offset of the first code after a clear |
| 0x0A | TDC_W1 | weights[31:16] | 0 | codes per lap, 8 fraction bits; also sets the guard's half lap; 0 is refused |
| 0x0B | TDC_TRIM | signed, 8 fraction bits | 0 | loaded into the readout's trim at the next rise |
| 0x0C | SETPOINT | signed TDC codes | 0 | phase setpoint T0: the loop error is the trimmed code less this |
| 0x0D | CAL | 3:0 mu_shift, 6:4 k (signed), 15:8 B; bit 7 reads 0 | 5, 0, 0 | LMS step 2^−mu_shift; first modulus N − k after the ALIGN release; band step in fine LSBs for re-centring (0: off) |
| 0x0E | PHASE_OFFSET | signed TDC codes | 0 | added to the setpoint: an injected phase offset |
| 0x0F | CODES_PER_TDCO | Q8.8 | 0 | TDC codes in one DCO period, for the monitor's fs figures until a measurement (CTRL bit 12) has been taken |
| 0x10 | STATE | 3:0 | 0 | sequencer state: 0 RESET, 1 PRESET, 2 BIAS, 3 BAND, 4 FINE, 5 ACQUIRE, 6 ALIGN, 7 TRACK, 8 LOCK |
| 0x11 | CODES | 14:8 fine, 7:0 band | | codes in use |
| 0x12 | GAIN_NOW | g | | DTC gain in use |
| 0x13 | TRIM_NOW | | | trim in use |
| 0x14 | GUARD_HITS | 15:0 | 0 | codes held out by the guard since reset, saturating |
| 0x15 | FLAGS | 0 refused, 1 CAL_FAIL, 2 LMS running, 3 TDC saturated, 4 locked, 7:5 cause of the last loss of lock (5 saturation, 6 count, 7 band rail), 8 codes per DCO period measured, 9 measuring, 11:10 cause (10 no code entered for 32 cycles, 11 ACQUIRE timeout) | 0 | refused clears at the next write that is taken |
| 0x16 | LOL | 7:0 | 0 | losses of lock and ACQUIRE timeouts since reset, saturating at 255 |
| 0x17 | CODES_PER_TDCO_NOW | Q8.8 | 0 | codes per DCO period, measured |
| 0x18 | MON_DIV_EDGES | 15:0 | 0 | monitor, last closed window: DIV edges (0x18 to 0x1F all hold that window) |
| 0x19 | MON_MOD_SUM | 15:0 | 0 | sum of the moduli launched, bits 15:0 |
| 0x1A | MON_VALID | 15:14 sum bits 17:16, 13:0 valid codes | 0 | |
| 0x1B | MON_MEAN | signed, 4 fraction bits | 0 | mean trimmed code |
| 0x1C | MON_SPREAD | 11:0 | 0 | largest less smallest trimmed code |
| 0x1D | MON_STEP_FS | 15:0 | 0 | TDC step in fs, 2e7 / (FCW · codes per Tdco) |
| 0x1E | MON_MEAN_FS | signed, 64 fs units | 0 | mean in fs, saturated |
| 0x1F | MON_SPREAD_FS | 64 fs units | 0 | spread in fs, saturated |

## Start-up sequence

Two paths lead to lock, both through ALIGN and ACQUIRE. The search path (CTRL `run` and `auto`)
runs RESET, BIAS, BAND, FINE, ALIGN, ACQUIRE, TRACK and LOCK; the preset path (`auto` clear)
runs RESET (or PRESET), ALIGN, ACQUIRE, TRACK and LOCK from the band, fine code, gains and g that
the host wrote, and is the path the transistor benches take.

| state | what happens | time on the search path (logic bench, model) |
|---|---|---|
| RESET, PRESET | DCO off in RESET; a `run` written after reset leaves RESET for PRESET, and with `auto` PRESET for BIAS | 60 ns from the `run` write to BIAS |
| BIAS | the bias and the ring start; 50 reference cycles | 1.00 µs |
| BAND | one frequency comparator over 32 reference cycles a decision, fine parked at 20 of 64 | 5.48 µs |
| FINE | the same comparator on the fine code | 3.40 µs |
| ALIGN | TDC zero trim with the MMD held (18 conversions in zero mode, the trim the mean of the last 16), then the sync release with the first modulus N − k | 0.44 µs |
| ACQUIRE | loop closed at 4× gains; gain search with `cal_on`; to TRACK after 8 codes in a row with \|e\| ≤ 2; back to BAND after 8 µs | 0.60 to 3.54 µs without `cal_on` (24 runs); 1.18 to 8.66 µs with it (43 runs; 6.66 to 8.66 µs in the 39 at near-integer words, where the gain search runs on a shifted word) |
| TRACK | loop at the register gains; DTC gain LMS with `cal_on`; band re-centring | TRACK 10.98 to 13.92 µs after the `run` write without `cal_on`, 11.56 to 19.04 µs with it |
| LOCK | TRACK after the first whole 2^13-cycle window with one DIV edge a cycle and no saturated code | 163.9 µs after TRACK (one run, FCW 14.3) |

The times are read from the per-cycle state logs of the logic bench's cases that take the
search path (68 runs that write `run` and `auto`, FCW 12.0 to 16.0, the tt, ss and ff DCO tables
and DTCs): `signoff sim signoff/norsha.toml logic --corner tt` on the AMD EPYC at 5926a4d (the
logic of e359a66), model; the run write is at reference cycle 10. BIAS, BAND, FINE and ALIGN
take a fixed number of cycles, so they read the same in every run. One further run, the ACQUIRE
timeout case, went back to BAND after 8.02 µs of ACQUIRE and reached TRACK 29.56 µs after the
write. On the preset path the logic's top RTL bench reached TRACK at cycle 62 after reset (model,
the logic's block note). Lock to 50 ppm from a cold start is the specification's lock time, which the model bench
measures: 14.71 µs at tt and 14.85 µs at ss, no lock within 20 µs at ff (Loop (model) below).
The row is missed at tt and ss as well while the TDC misreads: the tt and ss figures hold only
with the model's 11-conversion deviation list (rms 2.56 and 1.40 steps), lighter than the
transistor TDC, which reads 24 and 19 of 58 conversions more than two steps off its line (TDC
bench, schematic), and on whose codes ACQUIRE never sees more than two in a row within ±2 at tt
or ss (loop bench, TDC schematic, CI run at 8f33e52); a cold start passes through ACQUIRE.

## Timing of the logic's interfaces

t = 0 at REF's rising edge at the TDC, so REF falls at 10 ns (NORSHA architecture, section 3).

| interface | edge | requirement | measured |
|---|---|---|---|
| register port (reg_addr, reg_wdata, reg_we) | sampled at REF fall | set up before REF fall, held after it | not measured: the logic's flow and its timing are not built |
| modulus N + c(n+2) and DTC code D0 + g·r(n+1) | launched at REF fall n | the MMD registers the modulus at DIV edge n+1, 7.5 to 10.5 ns after the launch by the architecture's DIV window; the DTC code must be settled before DIV edge n+1 | the logic bench checks the order of the pipeline (every DIVD edge within T0 ± 2 TDC steps, model) |
| modulus at the MMD's DIV edge | DIV rising edge, −2.5 to +0.5 ns | setup ≥ 7 ns, hold ≥ 10 ns | not measured on transistors (the MMD's block note): the MMD bench changes the mod pins well away from the edge |
| raw TDC word (early, caught, counts, taps) | registered at REF fall | every raw output holds from the end of conversion to at least REF fall + 2 ns | not met: `caught` falls 0.21 to 0.98 ns after REF fall over the corners, since the catch node precharges while START is low (CI run at 829b95e, schematic; the design review's R2, listed as tdc_raw_hold) |
| fine code (and band on a re-centring hop) | launched at REF rise n+1 | settled at the DCO before the next DIV edge that it moves | loop delay 2.001 reference cycles (`make loop-behav`, model) |
| MMD sync release | REF rising edge | | the first DIVD after the release lands +276, +932 and +956 ps from T0 at tt, ss and ff, within one DCO period (loop bench, runs at dcd7aee, schematic and model; ff under a 50 ps cap) |
| tdc_clear | pulse in REFCK's low half after a timeout or early conversion | the rings are realigned before the next conversion | the TDC bench's first code after the clear lies 2.02, 1.43 and 5.74 steps from the line at tt, ss and ff (schematic; the design review's L3) |
| rst_n | asynchronous assertion | released through a two-flop synchroniser in each clock domain (NORSHA architecture, section 3) | not in the RTL at this commit: rst_n reaches the registers directly |

## Performance

### Closed loop (schematic and model)

The loop is checked in the specification's two-run form, FCW 14.25, at tt, ss and ff, on the
product's path (RESET → ALIGN → ACQUIRE → TRACK, T0 from the SETPOINT register, about 0.3 ns):
the settling run with refbuf, DTC and TDC on transistors (schematic) and the DCO and divider as
the model fitted at the corner (docs/blocks/loop.md); ten reference cycles with every analog
block on transistors (schematic, docs/blocks/cycles.md), started by the warm restart so that all
ten are TRACK cycles. Every run steps at TRTOL 1 under a 100 ps cap (ff under 50 ps, where its
fit passes) and checks its own TDC fit against the TDC bench's (step within 5 %, codes a lap
within 2). All figures in this table come from the whole CI run on a clean clone at 8f33e52 on
the 8-core AMD EPYC.

| figure | tt | ss | ff | row or budget | run |
|---|---|---|---|---|---|
| frequency error after a +100 ps step, ppm | not measured: no gear shift from ACQUIRE | not measured: no gear shift | not measured: no gear shift | ≤ 50 | loop bench |
| the run's TDC fit against the TDC bench: step, codes a lap | −0.81 %, +1.03 | +1.48 %, −0.38 | +2.25 %, −1.61 (50 ps cap) | 5 %, 2 | loop bench |
| longest run of codes within ±2 in ACQUIRE (eight shift gear) | 2 | 2 | 6 | | loop bench |
| codes more than two codes from their reading at the pins | 99 of 123 | 73 of 119 | 87 of 113 | | loop bench |
| cycle errors, of ten TRACK cycles after the warm restart | 9 | 2 | 6 | 0 | cycles bench |
| largest distance of DIVD from T0 over the ten, ps | 14.1 | 52.4 | 38.1 | 30 (the design review's O1) | cycles bench |
| first DIVD after the release against T0 at the pins, ps | −14.1 | −2.7 | +19.3 | one DCO period | cycles bench |
| power of the analog supplies alone over the ten cycles, mW | 5.267 | 4.377 | 6.592 | the row, ≤ 22 at tt, is the whole IP's and is not shown met: the logic is not in this figure, and its pipelined variant read 45.9 mW alone at tt in a routed trial of the flow, from its own activity (the design review's X3) | cycles bench |

On the transistor TDC ACQUIRE never sees eight codes in a row within ±2 codes, so no settling
run reaches TRACK and none gives a frequency error, the monitor's offset or the model's
agreement. The cycle errors are codes more than three steps from their reading at the pins:
the TDC's misreads (the design review's V1), among them lap misreads at ff that the guard holds
out. The earlier form, which captured its setpoint on entering TRACK and skipped ACQUIRE, read
5.751, 7.345 and 7.22 ppm (ff under a 50 ps cap; the design review's V4 and V5).

### Loop (model)

The model bench fits the behavioural loop (Verilog-A DCO, the RTL with behavioural MMD, DTC and
TDC in d_cosim) to the blocks at its corner; its TDC carries the deviations from the line that
the transistor TDC shows at that corner (docs/blocks/model.md). Figures from the CI run at
8f33e52.

| figure | tt | ss | ff | row | run |
|---|---|---|---|---|---|
| closed-loop bandwidth, MHz, at the gains that the bench writes from its fit (KP 363, KI 182 at tt; Registers) | 1.007 | 1.010 | 1.005 | 0.7 to 1.3 at tt: met at those gains only; the loop at tt with the reset gains (G 0.108 with the same fit) fails it | model bench |
| peaking, dB | 1.97 | 1.97 | 1.96 | | model bench |
| loop delay, reference cycles | 2.11 | 2.14 | 2.09 | | model bench |
| lock time from a cold start to 50 ppm, µs | 14.71, only with the model's 11-conversion deviation list (rms 2.56 steps) | 14.85, likewise (rms 1.40 steps) | no lock within 20 µs | ≤ 20: missed at tt and ss as well while the TDC misreads (Start-up sequence) | model bench |
| worst fractional spur, dBc (ideal shaped TDC) | −45.69 (−49.40) | −46.23 (−49.99) | no figure: two words left TRACK | ≤ −32 | model bench |
| fine-code quantisation jitter term, ps rms | 4.24 | 5.26 | 3.44 | | model bench |
| TDC jitter term as built (ideal), ps rms | 3.90 (0.13) | 2.75 (0.17) | 4.79 (0.10) | | model bench |
| random jitter, 10 kHz to 25 MHz | not estimated | | | ≤ 15 at tt | the DCO's device noise is not built |

The jitter terms above are quantisation estimates from the model, not random jitter: the random
jitter estimate needs the DCO's device noise (`.noise` at the cycle's bias points and the
sensitivities from charge kicks), which is not built yet.

### Blocks (schematic)

Runs on the 2.0 GHz machine with other jobs running, unless a row names another.

| block | figure | tt | ss | ff | row or budget | run |
|---|---|---|---|---|---|---|
| DCO | lowest frequency, MHz | 365.0 | 239.3 | 557.1 | row ≤ 600 | DCO bench |
| DCO | highest frequency, MHz | 1246.1 | 923.3 | 1664.1 | row ≥ 800 | DCO bench |
| DCO | least band overlap, % of fine range | 67.72 | 53.1 | 75.2 | row ≥ 5 | DCO bench |
| DCO | band overlap, 5 mismatch samples, % | 67.17–67.95 | | | row ≥ 5 | DCO bench, mismatch samples |
| DCO | least fine range, band steps | 3.10 | 2.13 | 4.03 | ≥ 3: not met at ss | DCO bench |
| DCO | drift from 100 ns to 1 µs after a 20-band change, ppm | 0.1 | 1.1 | 1.6 | ≤ 100 | DCO bench |
| DCO | fine LSB near 800 MHz, kHz | 241.2 | 292.9 | 196.7 | ≤ 250 at tt | DCO bench |
| DCO | bias + DCO + outbuf power, mW | 3.71 | 2.86 | 4.82 | ≤ 6 + 0.3 + 2 | DCO bench |
| outbuf | CKOUT duty, % | 49.7 | 52.6 | 47.0 | 45–55 | DCO bench |
| bias | start, ns | 9.8 | 30.5 | 14.2 | ≤ 1000 | DCO bench (the bias block note) |
| MMD | count errors, moduli 12…16 at the corner's top frequency | 0 | 0 | 0 | 0 | `make bench-mmd` (1.25, 1.0, 1.6 GHz) |
| MMD | clk to DIV delay, ps (spread over moduli) | 265 (0.044) | 345 (0.049) | 208 (0.045) | | `make bench-mmd` |
| MMD | power at 800 MHz, mW | 0.251 | 0.234 | 0.272 | ≤ 2.5 | `make bench-mmd` |
| DTC | span, ns | 2.982 | 3.612 | 2.613 | row ≥ 1.7 at ff | DTC bench; ff again 2.6126 at 5926a4d on the AMD EPYC (90 s) |
| DTC | step, ps | 2.916 | 3.526 | 2.554 | ≤ 5 at tt | DTC bench |
| DTC | INL after the gain fit, ps | 3.20 | 6.98 | 2.68 | ±5: not met at ss | DTC bench |
| DTC | delay at code 0, ns | 1.697 | 2.271 | 1.309 | | DTC bench |
| DTC | power at 50 MHz, mW | 0.219 | 0.204 | 0.239 | ≤ 1 | DTC bench |
| refbuf | output edge, ps | 42.6 | 53.1 | 34.9 | ≤ 80 | `make bench-refbuf` |
| refbuf | power, mW | 0.023 | 0.021 | 0.025 | ≤ 0.5 | `make bench-refbuf` |
| TDC | step, ps | 6.079 | 7.624 | 4.494 | row ≤ 15 at ss (8.61 to 9.31 in 5 mismatch samples) | TDC bench, 83 conversions (samples: the first 18) |
| TDC | accumulated error over 32 conversions at 150 ps, steps | 1.65 | 6.82 | 22.8 | row ≤ 2: not met at ss and ff | TDC bench |
| TDC | conversions over two steps off the line, of 58 | 24 | 19 | 25 | 0 (the design review's R3): not met | TDC bench |
| TDC core, drawn | DRC errors, LVS, area | 0, match, 5,903 µm² | | | 0, match | `signoff run signoff/tdc.toml`, CI run at 8f33e52; the step on the extracted core gives no value: at ss a calibration conversion times out, and at tt its buffered nodes and counter clocks do not follow the rings, so its counters do not count; the drawn core fails at tt as well as at ss |
| TDC | power, mW | 1.53 | 1.16 | 1.72 | ≤ 3 | TDC bench |

The DCO figures come from the DCO with its plate keepers (runs at the DCO block note's commit);
the DTC, MMD and refbuf figures from their block notes' runs. The TDC figures come from the TDC
bench (13 to 17 minutes a corner; the samples about 4 minutes each); its shaping and
single-conversion figures are open (signoff/pending, the TDC block note).

### Logic (model)

| figure | value | run |
|---|---|---|
| logic bench: cases failed | 0 of 79 (one listed miss, preset_ssdtc_12.05, apart) | `signoff sim signoff/norsha.toml logic --corner tt` at 5926a4d, AMD EPYC, 78 s |
| output bits unknown after reset | 0 | the same run's reset test |
| worst search result over 1,944 points (FCW 12.0…16.0 by 0.05, 8 phases) | 0.217 % tt, 0.231 % ss, 0.242 % ff | `make logic-bench-full` at 8f1b49c |
| loop delay, reference cycles | 2.001 | `make loop-behav` |
| settling of a +250 ps step to ±2 TDC steps, cycles (the guard holds the step's code out for 3) | 79 | `make loop-behav` |
| generic cells after Yosys synthesis | 22,089 | a Yosys `stat` run on the RTL before 7628943 |

## Plots

| plot | file | source and run |
|---|---|---|
| DCO tuning curves, tt, ss and ff | docs/plots/dco_tuning.png | schematic, DCO bench runs at a336d85 (`make plot-dco`; the runs are named in its title) |
| lock transient: time error at the TDC pins after a +100 ps step, tt | docs/plots/loop_lock_tt.png | settling run of the earlier form (setpoint captured on entering TRACK, no ACQUIRE), loop bench at cf0af3a: refbuf, DTC and TDC schematic, DCO and divider model |
| the product's path at tt: release and ACQUIRE, which does not shift gear | docs/plots/loop_acquire_tt.png | loop bench at dcd7aee, schematic and model as above |
| phase noise by source (quantisation terms only) | docs/plots/model_noise_tt.png | model bench at tt (`make plot-model`, generated); the DCO's device noise is not estimated yet |
| layout of the TDC core | docs/plots/tdc_layout.png | drawn layout from `make layout` (`make plot-layout`, generated) |

![DCO tuning curves](plots/dco_tuning.png)

![Lock transient at tt, earlier form, cf0af3a](plots/loop_lock_tt.png)

![The product's path at tt, dcd7aee](plots/loop_acquire_tt.png)

![Phase noise by source at tt, model](plots/model_noise_tt.png)

![The TDC core as drawn](plots/tdc_layout.png)

## Verification

Every row of the specification is a sign-off check (`signoff run signoff/norsha.toml`); the rows
not met and the parts not built are listed with their reasons in signoff/pending. Four planted
faults, each a slip a designer could make, show that the checks catch what they guard
(the NORSHA specification, section 12). Each is a patch in tests/faults/ that the faults check
applies to a copy of the project; its row must go from met to missed.

| fault | slip | caught by | shown by |
|---|---|---|---|
| mash_pipeline_short (logic) | the DTC takes the residue after the fall's step, r(n+2), with the modulus of the same step: the residue pipeline one cycle short (the design review's O1) | logic_bench: 58 of 79 cases fail, among them the four edges cases (FCW 14.25 and 14.5 never reach TRACK; at 12 + 1/64 and 13 + 1/64 the edges spread 58.1 and 67.6 ps against 14) | `signoff sim ... logic` at tt, clean (0 failures) and on a patched copy (58), at 5926a4d; and the fault run of `signoff run --only faults` on a copy, 58 failures |
| dtc_load_length (circuit) | dtc_cap128's load pair drawn at the switches' length, 0.15 µm, not 1 µm | dtc_span at ff: 1.0586 ns against 1.7 (clean 2.6126) | `signoff sim ... dtc --corner ff`, clean and on a patched copy, at ce47a1c, schematic, 90 s each; again as the faults check runs the row (`signoff run ... --only =spec --items=dtc_span`) at ef8bda8: item pass clean, fail planted |
| dco_fine_length (circuit, for a model row) | the eight units of dco_fine_row drawn at twice their length, 0.35 µm | not entered yet: no model row went from met to missed. Model bench at tt before it landed, clean against planted: Kdco 193.7 against 477.2 kHz, loop bandwidth 1.007 against 1.011 MHz, the fine quantisation's jitter term 4.237 against 10.42 ps (the jitter row is not printed yet), lock time 14.73 against 17.81 µs (FCW 16.0: 11.13 against 17.81); planted, the logic left TRACK or LOCK in the spur run at 16 − 2^−7, where the bench stops with an error, so no row was judged. The DCO bench's rows do not catch it either: at ss, where the fine range is least, fmin 236.01 MHz, fmax 914.95 MHz and overlap 82.62 % stay met, with a fine LSB of 743 kHz | `signoff sim ... model --corner tt`, clean (381 s) and on a patched copy (343 s), schematic and model; `signoff sim ... dco --corner ss` on a patched copy at 62626cd, 177 s |
| layout_fast_load (layout) | the slow ring's stage cell, with its load, placed at fast stage 1 | LVS of signoff/tdc.toml | the faults check of `signoff run signoff/tdc.toml`, CI run at 8f33e52: caught |

## Not measured yet

| figure | row | reason |
|---|---|---|
| integrated random jitter (an estimate from device noise and simulated sensitivities) | jitter, jitter_stretch | the model bench gives only the quantisation terms; the DCO's device noise is not built |
| worst fractional spur at ff, and lock time at ff | frac_spur, lock_time | with the TDC's deviations at ff the model's ACQUIRE does not shift gear within 20 µs and two spur words leave TRACK (model bench) |
| the model's agreement with the transistors | model_agreement | the loop bench compares only a settling run that ends; none ends while ACQUIRE does not shift gear |
| frequency error in lock on transistors | lock_transistors, lock_transistors_tt | no settling run on the product's path shifts gear from ACQUIRE on the transistor TDC |
| the monitor's offset reading on transistors | monitor_offset | built, but it runs in TRACK, which no settling run reaches |
| the logic's routing, slack and power | flow_setup_slack, flow_hold_slack, flow_routing, logic_power | the stock OpenROAD flow script is not built yet |
| the IP's whole power | total_power_mw | it adds the logic's power from the flow |
| the register port's setup and hold, the modulus setup and hold at the MMD | | the logic's flow and a transistor run of the mod pins near the DIV edge are not built |
| the TDC step on the extracted core | tdc_core_step | drawn, DRC and LVS clean; on the extracted core at ss a calibration conversion times out (slower extracted stages), so the bench gives no step, and at tt the core's buffered nodes and counter clocks do not follow the rings, so its counters do not count: the drawn core fails at tt as well as at ss |
