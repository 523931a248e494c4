# Corner crossings

The specification's ranges (process corners, 1.08 V to 1.32 V, -40 C to 85 C)
allow combinations that none of the five sign-off corners reaches. You run the
shortest bench of each block once at those crossings, outside CI, with

```
signoff sim signoff/crossings.toml supply
```

which simulates the extracted netlists of `channel` and `column_bias`. The table
holds the figures of that run on the CSA and column base of this release.

| Crossing | Process | VDDA | Temperature | MIM | `analog_current_ua` | `baseline_offset_mv` |
|---|---|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical | 3.233 | 0.36 |
| slow and cold | ss | 1.08 V | -40 C | wcs | 2.942 | 0.80 |
| fast and hot at low supply | ff | 1.08 V | 85 C | bcs | 3.216 | 10.62 |
| passives against transistors | ff | 1.32 V | -40 C | wcs | 3.490 | 0.12 |
| passives against transistors | ss | 1.08 V | 85 C | bcs | 3.015 | 0.73 |

The supply bench is an operating point, so the MIM corner does not change its
figures. It is listed because the transient benches will depend on it.

The fast-and-hot crossing is the one that failed the first hand sizing, where
the CSA output fell to 0 V without sensor leakage. The circuit was mended (see
the design review), and the case is kept as the row `baseline_fast_hot` of
`signoff/channel.toml`, which CI runs. The 10.6 mV offset there comes from the
sub-nA NMOS devices, which still leak measurably at 85 C.
