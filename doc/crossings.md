# Corner crossings

The specification's ranges (process corners, 1.08 V to 1.32 V, -40 C to 85 C)
allow combinations that none of the five sign-off corners reaches. You run each
bench once at those crossings, outside CI, with

```
signoff sim signoff/crossings.toml supply
signoff sim signoff/crossings.toml leakage
signoff sim signoff/crossings.toml filter
signoff sim signoff/crossings.toml noise
signoff sim signoff/crossings.toml pulse
signoff sim signoff/crossings.toml supply_step
```

which simulate the extracted netlists of `channel` and `column_bias`. The tables
hold the figures of those runs on the committed sizing (input NMOS 6 um by
0.2 um, fold reference 650 nA, filtered fold, cascode and output lines). The
noise post script prints the sizing model's figures at `tt` only, because the
model's gm/ID tables hold the five sign-off corners and none of the crossings.

| Crossing | Process | VDDA | Temperature | MIM |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow and cold | ss | 1.08 V | -40 C | wcs |
| fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| passives against transistors | ff | 1.32 V | -40 C | wcs |
| passives against transistors | ss | 1.08 V | 85 C | bcs |

| Crossing | Analog current (uA) | Offset without leakage (mV) | Shift at 10 nA (mV) | Shift at 15 nA (mV) |
|---|---|---|---|---|
| typical | 2.919 | -0.24 | 1.32 | 1.63 |
| slow and cold | 2.675 | 0.43 | 0.80 | 1.01 |
| fast and hot at low supply | 2.789 | -5.76 | 9.94 | 10.53 |
| ff, MIM wcs | 3.146 | -0.32 | 1.08 | 1.35 |
| ss, MIM bcs | 2.729 | -0.02 | 1.57 | 1.92 |

| Crossing | ENC (e-) | Gain (uV/e-) | Peaking time (ns) | Linearity error (%) |
|---|---|---|---|---|
| typical | 116.1 | 25.54 | 28.3 | 0.22 |
| slow and cold | 106.5 | 23.80 | 24.0 | 0.60 |
| fast and hot at low supply | 131.4 | 26.72 | 36.1 | 0.58 |
| ff, MIM wcs | 104.0 | 24.28 | 19.9 | 0.22 |
| ss, MIM bcs | 124.6 | 27.03 | 37.6 | 0.12 |

| Crossing | Fold, cascode and output filter corners (kHz) | Fold line's offset (mV) | Whole-supply step (e- per mV) | `VDDA` alone (e- per mV) |
|---|---|---|---|---|
| typical | 14.5, 55.8, 140.8 | 1.97 | 53.6 | 204.0 |
| slow and cold | 16.2, 82.1, 103.6 | 0.33 | 54.2 | 195.7 |
| fast and hot at low supply | 13.1, 39.4, 127.9 | 7.92 | 57.5 | 222.7 |
| ff, MIM wcs | 17.5, 73.6, 217.1 | 2.40 | 47.4 | 193.8 |
| ss, MIM bcs | 12.4, 44.4, 90.1 | 1.15 | 60.0 | 205.9 |

Every crossing meets the rows for ENC, current, baseline shift, peaking time
and linearity, and the own rows for the fold filter's corner and the
whole-supply step. The highest share of the noise in an end decade is 0.52 %
(ss with MIM bcs, lowest decade), under the noise bench's 1 %.

The fast-and-hot crossing at low supply is the one that failed the first hand
sizing, where the CSA output fell to 0 V without sensor leakage. The circuit was
mended (see the design review), and the case is kept as the row
`baseline_fast_hot` of `signoff/channel.toml`, which CI runs. It now gives
-5.8 mV. The same crossing shows the largest leakage shift, 9.9 mV at 10 nA
against about 1 mV elsewhere, because the sub-nA devices of the loop leak most
there, the largest ENC, 131.4 e-, because the short sink at `IN` copies its
diode with a drain-voltage error and carries 4.25 nA there, and the largest
offset of the fold line, because the filter string's gate current is largest.
The row `analog_current_fast_hot` keeps the current there under the
specification's 5 uA.

The slow-and-cold crossing failed an earlier version of the fold filter, a
string of two PMOS with the gate at `VSS`: the string was nearly open, the
filter bench found no corner above 10 Hz, the line sat 17.6 mV away from its
diode node, and the channel current fell to 2.28 uA. The string is now three
NMOS with the gate at `VDDA`, and the case is kept as the row
`fold_filter_corner_cold`, which CI runs. The slowest peak, 37.6 ns, comes with
slow transistors against large MIM capacitors, which leaves 12.4 ns to the
50 ns row before the discriminator loads `OUT`.
