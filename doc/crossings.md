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
hold the figures of those runs on the CSA and column base of the committed
sizing (input NMOS 8 um by 0.13 um, fold reference 625 nA). The noise post
script prints the sizing model's figures at `tt` only, because the model's
gm/ID tables hold the five sign-off corners and none of the crossings.

| Crossing | Process | VDDA | Temperature | MIM |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow and cold | ss | 1.08 V | -40 C | wcs |
| fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| passives against transistors | ff | 1.32 V | -40 C | wcs |
| passives against transistors | ss | 1.08 V | 85 C | bcs |

| Crossing | Analog current (uA) | Offset without leakage (mV) | Shift at 10 nA (mV) | Shift at 15 nA (mV) |
|---|---|---|---|---|
| typical | 2.938 | -0.18 | 1.31 | 1.62 |
| slow and cold | 2.662 | 0.49 | 0.77 | 0.97 |
| fast and hot at low supply | 2.950 | -4.01 | 8.33 | 8.92 |
| ff, MIM wcs | 3.170 | -0.27 | 1.07 | 1.34 |
| ss, MIM bcs | 2.742 | 0.07 | 1.53 | 1.88 |

| Crossing | ENC (e-) | Gain (uV/e-) | Peaking time (ns) | Linearity error (%) |
|---|---|---|---|---|
| typical | 184.8 | 24.81 | 36.2 | 0.40 |
| slow and cold | 161.9 | 23.14 | 30.4 | 1.29 |
| fast and hot at low supply | 208.5 | 26.10 | 43.4 | 0.08 |
| ff, MIM wcs | 164.9 | 23.58 | 26.8 | 0.62 |
| ss, MIM bcs | 195.6 | 26.30 | 45.3 | 0.75 |

Every crossing meets the rows for current, baseline shift, peaking time and
linearity. The ENC misses its 150 e- at every crossing, as it does at the
sign-off corners. The highest share of the noise in an end decade is 0.82 %
(ss with MIM bcs, highest decade), under the noise bench's 1 %.

The fast-and-hot crossing at low supply is the one that failed the first hand
sizing, where the CSA output fell to 0 V without sensor leakage. The circuit was
mended (see the design review), and the case is kept as the row
`baseline_fast_hot` of `signoff/channel.toml`, which CI runs. It now gives
-4.0 mV. The same crossing also shows the largest leakage shift, 8.3 mV at
10 nA against about 1 mV elsewhere, because the sub-nA devices of the loop leak
most there. The slowest peak, 45.3 ns, comes with slow transistors against
large MIM capacitors, which leaves 4.7 ns to the 50 ns row before the
discriminator loads `OUT`.
