# Output buffer

The output buffer is a chain of three inverters with a taper of about 3 (pfet/nfet 1.5/0.6,
5/2 and 15/6 µm, minimum length). It takes `outn` of the DCO and drives CKOUT into 250 fF with
edges of about 100 ps. It inverts, so CKOUT is in phase with `outp`.

| port | dir | meaning |
|---|---|---|
| `in` | in | from the DCO's `outn` |
| `out` | out | CKOUT, into 250 fF |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

The duty cycle is set mostly by the DCO's output buffer, whose sense inverter has its threshold
near the middle of the ring's swing; the chain adds about +2 % at ss and −2 % at ff.

## Measured on the schematic

From the DCO bench (`make bench-dco`), on its own supply, at the band nearest 800 MHz, fine 16
and 48, loaded with 250 fF.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| outbuf_power_mw | 0.81 | 0.74 | 0.92 | ≤ 2 |
| duty_pct | 49.6 | 52.4 | 46.9 | 45 to 55 |

The output jitter it adds has not been estimated.
