# Corner crossings

The specification's ranges (process corners, 1.08 V to 1.32 V, -40 C to 85 C)
allow combinations that none of the five sign-off corners reaches. You run each
bench once at those crossings, outside CI, with

```
signoff sim signoff/crossings.toml supply
signoff sim signoff/crossings.toml leakage
signoff sim signoff/crossings.toml noise
signoff sim signoff/crossings.toml pulse
```

which simulate the extracted netlists of `channel` and `column_bias`. The tables
hold the figures of those runs on the CSA and column base of this release.

| Crossing | Process | VDDA | Temperature | MIM |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow and cold | ss | 1.08 V | -40 C | wcs |
| fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| passives against transistors | ff | 1.32 V | -40 C | wcs |
| passives against transistors | ss | 1.08 V | 85 C | bcs |

| Crossing | Analog current (uA) | Offset without leakage (mV) | Shift at 10 nA (mV) | Shift at 15 nA (mV) |
|---|---|---|---|---|
| typical | 3.248 | -0.23 | 1.32 | 1.63 |
| slow and cold | 2.952 | 0.43 | 0.78 | 0.97 |
| fast and hot at low supply | 3.256 | -4.31 | 8.59 | 9.18 |
| ff, MIM wcs | 3.503 | -0.32 | 1.08 | 1.35 |
| ss, MIM bcs | 3.033 | 0.00 | 1.55 | 1.89 |

| Crossing | ENC (e-) | Gain (uV/e-) | Peaking time (ns) | Linearity error (%) |
|---|---|---|---|---|
| typical | 183.6 | 25.54 | 29.5 | 0.82 |
| slow and cold | 163.7 | 23.73 | 25.3 | 1.51 |
| fast and hot at low supply | 205.2 | 26.97 | 36.4 | 0.50 |
| ff, MIM wcs | 160.9 | 24.33 | 20.9 | 1.16 |
| ss, MIM bcs | 199.8 | 26.94 | 39.1 | 1.01 |

Every crossing meets the rows for current, baseline shift, peaking time and
linearity. The ENC misses its 150 e- at every crossing, as it does at the
sign-off corners. The highest share of the noise in an end decade is 0.78 %
(ss with MIM bcs, highest decade), under the noise bench's 1 %.

The fast-and-hot crossing at low supply is the one that failed the first hand
sizing, where the CSA output fell to 0 V without sensor leakage. The circuit was
mended (see the design review), and the case is kept as the row
`baseline_fast_hot` of `signoff/channel.toml`, which CI runs. It now gives
-4.3 mV. The same crossing also shows the largest leakage shift, 8.6 mV at
10 nA against about 1 mV elsewhere, because the sub-nA devices of the loop leak
most there. The slowest peak, 39.1 ns, comes with slow transistors against
large MIM capacitors.
