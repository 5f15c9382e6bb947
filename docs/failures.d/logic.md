# Logic and model: design failures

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
