# MMD: design failures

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
