# Bias

The bias is a beta multiplier. Two nfets of ratio K = 4 (2/2 µm and 8/2 µm) share the gate line
`vbn`, and a high-R poly resistor (0.69 × 20 µm, about 9.3 kΩ at tt) in the source of the wide
one sets the branch current, about 17 µA at tt. A 1:1 pfet mirror (10/1 µm) closes the loop and
gives `vbp`. The long devices keep flicker and mismatch low; the pfets are wide because their
threshold is near 1 V, which leaves little headroom at 1.71 V.

| port | dir | meaning |
|---|---|---|
| `en` | in | high runs the bias; low clamps `vbn` to ground and `vbp` to `vdd` |
| `vbp` | out | pfet gate line, about 0.57 V at tt |
| `vbn` | out | nfet gate line, about 0.95 V at tt |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

**Start-up.** A beta multiplier also rests with no current. While `vbn` is low, a weak pfet
(0.42/8 µm) pulls a node up that turns on a kick nfet, which draws current out of the pfet
diode; once `vbn` is up, an nfet on `vbn` pulls that node down and the kick stops. The weak
pull-up draws about 1 µA from then on. With `en` low, the kick is held off and both lines are
clamped.

The bias carries no decoupling caps of its own. With them it settled for about 300 ns after the
ring started; the DCO filters its own bias input instead.

## Measured on the schematic

From the DCO bench (`make bench-dco`), on a second bias cell with its own supply, enabled
together with the ring; the start time runs from `en` until `vbn` stays within 1 % of its final
value.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| bias_power_mw | 0.0645 | 0.0650 | 0.0681 | ≤ 0.3 |
| bias_start_ns | 9.8 | 30.5 | 14.2 | ≤ 1000 |

In five fixed-seed mismatch samples at tt (`make mismatch-dco`) the bias power ran from 0.0582
to 0.0673 mW and the start time from 9.8 to 16.6 ns. Its noise has not been estimated.
