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
signoff sim signoff/crossings.toml threshold --samples 0
```

which simulate the extracted netlists of `channel` and `column_bias`. The tables
hold the figures of those runs on commit c64619e, the complete channel (CSA,
discriminator, trim DAC and injection) with the threshold step of 17.2 mV and
trim code 8 but where a bench chooses its own. The noise post script prints the
sizing model's figures at `tt` only, because the model's gm/ID tables hold the
five sign-off corners and none of the crossings.

| Crossing | Process | VDDA | Temperature | MIM |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow and cold | ss | 1.08 V | -40 C | wcs |
| fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| passives against transistors | ff | 1.32 V | -40 C | wcs |
| passives against transistors | ss | 1.08 V | 85 C | bcs |

| Crossing | Analog current at the code that draws most (uA) | That code | Offset without leakage (mV) | Shift at 10 nA (mV) | Shift at 15 nA (mV) |
|---|---|---|---|---|---|
| typical | 3.820 | 3 | -0.24 | 1.32 | 1.63 |
| slow and cold | 3.392 | 15 | 0.43 | 0.80 | 1.01 |
| fast and hot at low supply | 4.173 | 14 | -5.76 | 9.94 | 10.53 |
| ff, MIM wcs | 3.978 | 15 | -0.32 | 1.08 | 1.35 |
| ss, MIM bcs | 3.817 | 4 | -0.02 | 1.57 | 1.92 |

| Crossing | ENC (e-) | Gain (uV/e-) | Peaking time (ns) | Linearity error (%) |
|---|---|---|---|---|
| typical | 115.0 | 25.65 | 37.9 | 0.95 |
| slow and cold | 105.8 | 23.86 | 32.1 | 0.12 |
| fast and hot at low supply | 130.4 | 26.92 | 47.6 | 1.20 |
| ff, MIM wcs | 103.1 | 24.27 | 27.2 | 0.64 |
| ss, MIM bcs | 123.5 | 27.25 | **53.4** | 0.58 |

| Crossing | Fold, cascode and output filter corners (kHz) | Fold line's offset (mV) | Whole-supply step (e- per mV) | `VDDA` alone (e- per mV) |
|---|---|---|---|---|
| typical | 14.5, 55.9, 141.3 | 1.97 | 57.6 | 209.3 |
| slow and cold | 16.2, 82.1, 103.9 | 0.33 | 58.5 | 201.4 |
| fast and hot at low supply | 13.1, 39.4, 128.4 | 7.92 | 61.4 | 227.7 |
| ff, MIM wcs | 17.4, 73.7, 217.8 | 2.40 | 51.5 | 199.2 |
| ss, MIM bcs | 12.4, 44.4, 90.4 | 1.15 | 64.0 | 210.7 |

Every crossing meets the rows for ENC, current, baseline shift and linearity,
and the own rows for the fold filter's corner and the whole-supply step. The
highest share of the noise in an end decade is 0.88 % (ff with MIM wcs,
highest decade), under the noise bench's 1 %.

**The peaking-time row is missed at ss with MIM bcs, 85 C and 1.08 V: 53.4 ns
against 50 ns**, with the slowest peak at 4000 e-. The CSA alone peaked there
after 37.6 ns (this file on commit 1ba5f81, before the discriminator was added);
the discriminator's switching during the rise of mid-sized pulses delays the
peak, as it does at the ss corner (48.9 ns). A higher threshold step moves the
switching later and helps, but not enough: `signoff sim signoff/crossings.toml
pulse --corner ss_cap_bcs --at vstep=0.0172,0.0257,0.03` gives 53.4, 51.0 and
49.2 ns, and a step of 30 mV would put the threshold far above 1000 e-. The
sign-off corner ss uses MIM wcs, so `signoff run` does not see this case; it
stands in `signoff/pending` as `ometra:crossing:peaking_slow_hot_mim_bcs`, and
the design review lists it with the discriminator's speed.

The fast-and-hot crossing at low supply is the one that failed the first hand
sizing, where the CSA output fell to 0 V without sensor leakage. The circuit was
mended (see the design review), and the case is kept as the row
`baseline_fast_hot` of `signoff/channel.toml`, which CI runs. It now gives
-5.8 mV. The same crossing shows the largest leakage shift, 9.9 mV at 10 nA
against about 1 mV elsewhere, because the sub-nA devices of the loop leak most
there, the largest ENC, 130.4 e-, because the short sink at `IN` copies its
diode with a drain-voltage error and carries 4.25 nA there, and the largest
offset of the fold line, because the filter string's gate current is largest.
The row `analog_current_fast_hot` keeps the current there under the
specification's 5 uA (4.17 uA at code 14).

The slow-and-cold crossing failed an earlier version of the fold filter, a
string of two PMOS with the gate at `VSS`: the string was nearly open, the
filter bench found no corner above 10 Hz, the line sat 17.6 mV away from its
diode node, and the channel current fell to 2.28 uA. The string is now three
NMOS with the gate at `VDDA`, and the case is kept as the row
`fold_filter_corner_cold`, which CI runs.

## Threshold of the sample without mismatch

`signoff sim signoff/crossings.toml threshold --samples 0` runs the threshold
bench of the complete channel (discriminator, trim DAC and injection on `OUT`
and `IN`) at each crossing, on commit c64619e, with the threshold step of
17.2 mV. The bench chooses the code whose static trip point lies nearest
`VREF`, then finds the threshold by bisection on the charge, and does the same
at code 8 for the untrimmed figure (see the user guide's section on threshold
and trim in the README).

| Crossing | Chosen code | Trip point at code 8 (mV) | Mean step a code (mV) | Static threshold (mV) | Threshold (e-) | At code 8 (e-) |
|---|---|---|---|---|---|---|
| typical | 8 | 0.79 | 3.26 | 16.41 | 999.0 | 999.0 |
| slow and cold | 8 | 0.41 | 2.49 | 16.79 | 1268.5 | 1268.5 |
| fast and hot at low supply | 15 | 21.95 | 3.31 | 15.58 | 987.3 | fires at zero charge |
| ff, MIM wcs | 8 | -0.06 | 2.67 | 17.26 | 1180.7 | 1180.7 |
| ss, MIM bcs | 9 | 2.42 | 3.72 | 18.13 | 963.9 | 811.5 |

The mean step is the trip point of code 0 less that of code 15, over 15. The
threshold in electrons moves with the CSA's gain and with the speed of the
discriminator, because the step is a fixed voltage: slow devices at -40 C need
1268.5 e-, 27 % more than at tt, from a static threshold only 2 % higher.

The fast-and-hot crossing at low supply shows a weakness of the discriminator.
Its trip point at code 8 moves 21 mV above `VREF` (0.8 mV at tt), so the sample
without mismatch needs code 15, the end of the trim range, and at code 8 it
fires at zero charge. The gain stage trips when the pre-amplifier's output
(`PRE_VTH`) has fallen well below the mirror's diode voltage, because the gain
NMOS (4 um by 0.5 um) is far stronger than the mirror (0.5 um by 4 um) at equal
gate voltage: at the trip point `PRE_VTH` sits 148 mV under `PRE_OUT` at tt and
200 mV under it here, at 77 mV, where the mirror's output device leaves
saturation and the pair has to unbalance much further to pull it down. With the
untrimmed spread of about 330 e- rms at tt, about half the mismatch samples at
this crossing would need a code above 15. The design review lists this as open,
with a gain stage that trips near the mirror's balance as the remedy, and
`signoff/pending` holds it as `ometra:crossing:trim_range_fast_hot`.
