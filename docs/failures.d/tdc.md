# TDC design failures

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
