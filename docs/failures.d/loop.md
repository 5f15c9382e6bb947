# Loop integration: design failures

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
