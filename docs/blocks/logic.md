# Loop logic

The loop logic is synthesisable SystemVerilog clocked by REFCK, in the pipeline of the NORSHA
architecture, section 3. At REF fall n, 10 ns after the TDC starts, the raw TDC word of REF edge n
is registered, and the next modulus and DTC code are launched. In the low half that follows
(10…20 ns) the readout works out the code, its flags and the guard from the registered word and
the PI filter its next fine code; at REF rise n+1 the fine code is launched. The loop delay is 2.0
reference cycles: the fine move at rise n+1 shows in the DIV edge that ends the cycle after it.
The MMD `sync` release also acts on the rising edge.

| module | file | role |
|---|---|---|
| `norsha_logic` | rtl/norsha_logic.sv | top; instantiates the others and `tdc_readout` |
| `regs` | rtl/regs.sv | 16-bit register port, FCW shadow |
| `seq` | rtl/seq.sv | RESET, PRESET, ALIGN, TRACK |
| `mash1` | rtl/mash1.sv | first-order MASH with the two-deep residue pipeline |
| `loop_filter` | rtl/loop_filter.sv | PI filter, fine thermometer word |
| `dtc_ctrl` | rtl/dtc_ctrl.sv | DTC code D0 + g·r |
| `tdc_readout` | rtl/tdc_readout.sv | TDC counts to a signed, trimmed code (TDC block) |

## Ports of `norsha_logic`

| port | dir | width | meaning |
|---|---|---|---|
| refck | in | 1 | reference clock (REFCK) |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc_raw | in | RAW_W | raw TDC outputs, read by `tdc_readout` |
| div | in | 1 | MMD output, for the DIV-domain counter of the frequency search (not built yet) |
| reg_addr, reg_wdata, reg_we | in | 5, 16, 1 | register write port, sampled at REF fall |
| reg_rdata | out | 16 | register read data, combinational from reg_addr |
| dco_en | out | 1 | DCO enable |
| band | out | 8 | band code, binary |
| fine_t | out | 64 | fine bank, thermometer, registered |
| mmd_mod | out | 3 | modulus − 12 |
| mmd_sync | out | 1 | MMD sync, released on a REF rising edge |
| dtc_code | out | 10 | DTC code |
| tdc_zero, tdc_clear | out | 1, 1 | TDC zero mode and ring realignment, from `tdc_readout` |

## Pipeline

At REF fall n the MASH steps from r(n+1) to r(n+2). It launches the modulus N + c(n+2), which the
MMD registers at DIV edge n+1, so it sets the cycle that ends at edge n+2. In the same edge the DTC
code D0 + g·r(n+1) is launched for DIV edge n+1, and r(n+1) is kept one more cycle (`residue_lag`)
for the gain calibration, whose code for edge n+1 arrives at fall n+1. While `sync` holds the MMD
the MASH is parked with r(n+1) = α and r(n) = 0, and the DTC gets a zero residue, so that the sync
release acts as a DIV edge with r = 0 and the first real edge carries no offset. FCW = 16.0 is
N = 16 with α = 0, and the MMD mod pins carry the modulus minus 12.

### Timing of one cycle

| edge or window | registers | what |
|---|---|---|
| fall n | `tdc_readout`: raw word, clear and zero launch, trim counter; `mash1`, `dtc_ctrl`, `regs`, `seq` | raw word of edge n registered; modulus N + c(n+2) and DTC code D0 + g·r(n+1) launched; register writes |
| low half n | none (logic) | code, saturation, guard; phase error less the setpoint; PI sum and fine code |
| rise n+1 | `tdc_readout`: previous counts, residue, trim, guard reference; `loop_filter`; setpoint; guard count | fine code launched; the readout's state moves on |

Only two raw bits, early and caught, go straight from the TDC to a flop input other than the raw
word's own register: a timeout or an early conversion launches the clear at fall n, so the
rings are realigned in the low half before the next conversion. The clear pulse is the XOR of a
flop that toggles at the fall and its copy taken at the rise, so one flop moves at each edge and
the pulse has no glitch.

The arithmetic is as wide as its ranges: ring positions and their differences 8 bits, laps 7
bits signed (−32…+32), the lap weight a 7 × 17-bit product, the fixed-point code 25 bits, the
rounding residue 9 bits, the trim 16 bits (saturated).

## Guard

While the loop is closed (TRACK; ACQUIRE when it is built) a code more than half a lap from the
last code taken, |code − reference| · 512 > TDC_W1, is held out of the filter, counted
(GUARD_HITS), and asks for a clear (NORSHA architecture, section 4). The clear is launched from a
flop at the next fall, and the conversion of that next edge, which started from the misread phase,
is dropped; the first code read from the cleared rings is a probe, held out, which becomes the
reference for the code after it. A saturated code is held out while the guard is on and never
becomes the reference. So a lap misread costs three codes, and so does a true phase step of more
than half a lap, which enters the filter on the fourth code: the behavioural loop's +250 ps step
(36 codes against a half lap of 23) is held out three cycles. The guard replaces a fixed window of
±255 codes, inside which a lap misread of 48 codes fell.

## PI filter

The filter computes y = KP·e + I and then I ← I + KI·e, with e the signed TDC code of the cycle
(positive when DIVD is late). KP is unsigned Q4.12 and KI unsigned Q0.16. The integrator holds
KI·e in fine LSBs with 16 fraction bits and is clamped to 0…65 LSB, so a gain write only changes
what is added from then on and never moves the code by itself. The fine code is the integer part of
y, saturated to 0…64, and it leaves as a registered 64-line thermometer word. A preset loads the
integrator in the middle of the preset LSB (preset + ½), so a small KP·e leaves the code alone.
In RESET and PRESET, and whenever `open_loop` is set, the filter follows the fine preset; in ALIGN
and under `hold` it keeps its state; in TRACK it updates once per valid code.

The default gains are those of the NORSHA architecture, section 1: KP = 0.12 (492) and KI = 0.004
(262), for Kdco = 190 kHz per LSB and a TDC step of 7 ps at 712.5 MHz.

## DTC code

`dtc_ctrl` launches code = D0 + round(g·r), saturated to 0…1023. g is unsigned Q10.6, in DTC steps
per DCO period, so g ≈ Tdco/step (about 281 at 712.5 MHz with 5 ps steps). g is the preset taken
with the frequency word; the gain calibration will drive this input later.

## Sequencer

| state | code | what happens |
|---|---|---|
| RESET | 0 | one cycle after reset; DCO off |
| PRESET | 1 | DCO on, codes at their presets, MMD held in sync; waits for `run` |
| ALIGN | 6 | sync released on a REF rising edge; `trim_req` starts the 18-cycle zero trim in `tdc_readout`; leaves when `trim_busy` has risen and fallen |
| TRACK | 7 | PI loop closed from the preset integrator |

Codes 2 to 5 are kept for BIAS, BAND, FINE and ACQUIRE and code 8 for LOCK. Clearing `run` returns
to PRESET. Writing the `trim` bit in TRACK runs a new zero trim in ALIGN with the filter held.

## Register map

All registers are 16 bits wide; writes are sampled at REF fall.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 run, 1 open_loop, 2 hold, 3 trim, 4 keep_trim, 5 capture_phase | 0 | trim is a one-cycle request and reads back 0; keep_trim skips the zero trim in ALIGN and keeps the trim loaded through TDC_TRIM; capture_phase takes the phase found on entering TRACK as the setpoint |
| 0x01 | FCW_LO | α[15:0] | 0 | shadow only |
| 0x02 | FCW_HI | 8:4 N, 3:0 α[19:16] | 14, 0 | writing it moves N, α and the GAIN shadow into use at that fall; N ≥ 16 is taken as 16.0, N < 12 as 12 |
| 0x03 | GAIN | g, Q10.6 | 0 | shadow, taken with FCW_HI |
| 0x04 | DTC_OFFSET | 9:0 D0 | 0 | |
| 0x05 | KP | Q4.12 | 492 | takes effect at the next fall |
| 0x06 | KI | Q0.16 | 262 | takes effect at the next fall |
| 0x07 | BAND | 7:0 | 128 | band preset, drives the bank until the band search exists |
| 0x08 | FINE | 6:0 | 32 | fine preset (0…64) |
| 0x09 | TDC_W0 | weights[15:0] | 0 | TDC weights for `tdc_readout` |
| 0x0A | TDC_W1 | weights[31:16] | 0 | |
| 0x0B | TDC_TRIM | signed, 8 fraction bits | 0 | loaded into the readout's trim at the next fall |
| 0x0C | SETPOINT | signed TDC codes | 0 | phase setpoint T0: the loop error is the trimmed code less this |
| 0x10 | STATE | 3:0 | | sequencer state (read only) |
| 0x11 | CODES | 14:8 fine, 7:0 band | | codes in use (read only) |
| 0x12 | GAIN_NOW | g | | DTC gain in use (read only) |
| 0x13 | TRIM_NOW | | | trim in use (read only) |
| 0x14 | GUARD_HITS | 15:0 | 0 | codes held out by the guard since reset, saturating (read only) |

A frequency word is written as FCW_LO (and GAIN) first and FCW_HI last. Until FCW_HI is written
the word in use does not change, however long the writes are spaced.

## Interface of `tdc_readout`

`norsha_logic` instantiates `tdc_readout #(RAW_W = 18, WEIGHTS_W = 32, CODE_W = 12)` with inputs
clk, rst_n, raw, weights, trim_req, trim_load, trim_value and outputs tdc_zero, tdc_clear, code
(signed), code_valid, saturated, unshaped, trim_busy, trim_now. The filter captures `code` at the same REF fall at which the raw
outputs are sampled, so `code` must follow `raw` without a register of its own; the trim and the
previous lap counts are the module's registered state. `code_valid` low makes the filter skip a
cycle. The first behavioural runs used a stand-in of that interface; the figures of the model
note now come from the TDC block's own readout.

## Cosimulation top

`model/cosim/norsha_cosim.v` holds `norsha_logic`, the register host and the per-cycle logger as
one d_cosim block. Parameter INVERT = 1 complements every output, for decks that pass each line
through one sky130_fd_sc_hd__inv_2; `make cosim` builds both images (build/logic/norsha_cosim.vvp
and norsha_cosim_inv.vvp). The d_cosim vectors, first node first:

- inputs (2 + RAW_W): refck, div, tdc_raw[RAW_W−1] … tdc_raw[0]
- outputs (89): dco_en, band7 … band0, fine63 … fine32, fine31 … fine0, mod2 … mod0, sync,
  dtc9 … dtc0, tdc_zero, tdc_clear

The fine word leaves as two 32-bit ports (fine_t_high, fine_t_low). With one 64-bit port the
Icarus shim of d_cosim swapped its 32-bit halves on the output nodes (fine code 10 appeared on
nodes fine41 … fine32); each port of 32 bits or less maps its most significant bit to its first
node. A raw TDC port wider than 32 bits would meet the same swap.

The host reads `presets.txt` from the run folder at time 0: one write a line, `cycle address
value`, with the cycle in decimal (REF falls after reset release) and address and value in hex;
`#` starts a comment, and any other unreadable line stops the simulation. Writes go out in file
order, one a cycle, each at its cycle or the first free one after it. Reset is held for two REF
rising edges. Writes listed at cycle 0 are preloaded into the register file as reset is released
(the transistor decks start in lock that way; the setpoint in use and the readout's trim, which
are registers of the rising edge, are preloaded at the fall after the release). The logger writes
`cycles.log`, one line a reference cycle, at rise n+1 from the values just before it: `cycle`,
`time_ps` (time of fall n), `state` (after fall n), `code` (phase error of REF edge n),
`valid` (the code entered the filter), `saturated`, `fine` and `integrator` (what rise n+1
loads), `band`, `modulus` and `dtc` (launched at fall n), `gain`, `trim_busy`, `trim`, `held`
(the guard held the code out) and `guard_hits` (hits so far). No event is delayed inside Verilog,
because one can fall in an analog step that ngspice later rejects. So a fine code in the line of
fall n acts from rise n+1, half a cycle after `time_ps`.

## Verification

`make test-rtl` (tests/rtl/run.py) compiles each self-checking testbench with Icarus
(`iverilog -g2012`) and fails on any nonzero exit or missing PASS line. Run here, all four pass:

| testbench | checks |
|---|---|
| mash1_tb | restart parking, lead and lag residues against a reference accumulator every cycle, carries at 14.25 (100 in 400), 12 + 1/64 (10 in 640), 15.9 and 16.0 (modulus 16 every cycle) |
| loop_filter_tb | preset value, sign (e > 0 raises the code), 200 random codes against a reference in reals, KI ×2 and ×½ and KP ×2 written while locked move neither code nor integrator, a gain write at e = 2 moves the code by at most 1 + KP·e, hold, saturation at 0 and 64 with a full thermometer word |
| dtc_ctrl_tb | D0 + round(g·r) at r = 0, ¼, ½, ¾ and 1 − 2⁻²⁰, growth with r, saturation at 1023 |
| regs_fcw_tb | word at 15.9 in use (90 carries in 100 cycles), spaced writes of GAIN and FCW_LO leave 15.9 and the gain in use for 60 cycles, FCW_HI moves to 16.0 and the new gain at one fall, then modulus 16 every cycle; words above 16 and below 12 |

The mash1 bench was also run once against a copy of `mash1` whose lag residue took the new value
instead of the old one, and failed (2040 failed checks), as it should.

`make logic-synth-check` reads the RTL with Yosys `read_slang` and synthesises `norsha_logic` with
`synth` and `check -assert`; with the TDC block's readout it gives 8856 generic cells and no problems.
The 16 × 20 multiplier of the DTC path is the largest part.

Not built yet: band and fine search, ACQUIRE gear shift, LMS gain calibration, lock and
loss-of-lock detection, the monitor, and the reset test on unknown outputs (which needs the TDC
block's readout). The closed loop around the model is described in the model's block note.
