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
- **Stop phase not repeatable (open).** In the bench sequence the relative phase of the rings at
  the catch moves by up to 5 stages, so the calibration of codes per lap fails. Cause: arbiter
  flip-flops with a late, asymmetric aperture and a clock-to-output near half a ring period, paired
  across time by a window. Fix proposed, not built: sense-amplifier arbiters sampling both slow
  nodes of a stage at one fast edge.
