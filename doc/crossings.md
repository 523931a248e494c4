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
signoff sim signoff/crossings.toml timewalk
signoff sim signoff/crossings.toml pileup
```

which simulate the extracted netlists of `channel` and `column_bias`. The tables
hold the figures of those runs on commit e14c96b, the complete channel (CSA,
discriminator, trim DAC and injection) with the threshold step of 16.6 mV and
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
| typical | 3.711 | 15 | -0.24 | 1.32 | 1.63 |
| slow and cold | 3.392 | 15 | 0.43 | 0.80 | 1.01 |
| fast and hot at low supply | 4.029 | 6 | -5.76 | 9.94 | 10.53 |
| ff, MIM wcs | 3.978 | 15 | -0.32 | 1.08 | 1.35 |
| ss, MIM bcs | 3.492 | 15 | -0.02 | 1.57 | 1.92 |

| Crossing | ENC (e-) | Gain (uV/e-) | Peaking time (ns) | Linearity error (%) |
|---|---|---|---|---|
| typical | 115.0 | 25.65 | 37.9 | 0.96 |
| slow and cold | 105.8 | 23.86 | 32.1 | 0.12 |
| fast and hot at low supply | 130.3 | 26.95 | **50.7** | 0.73 |
| ff, MIM wcs | 103.1 | 24.26 | 27.2 | 0.65 |
| ss, MIM bcs | 123.6 | 27.24 | **51.4** | 0.70 |

| Crossing | Fold, cascode and output filter corners (kHz) | Fold line's offset (mV) | Whole-supply step (e- per mV) | `VDDA` alone (e- per mV) |
|---|---|---|---|---|
| typical | 14.5, 55.9, 141.3 | 1.97 | 57.6 | 209.3 |
| slow and cold | 16.2, 82.1, 103.9 | 0.33 | 58.5 | 201.4 |
| fast and hot at low supply | 13.1, 39.4, 128.4 | 7.92 | 61.3 | 228.0 |
| ff, MIM wcs | 17.4, 73.7, 217.8 | 2.40 | 51.5 | 199.2 |
| ss, MIM bcs | 12.4, 44.4, 90.4 | 1.15 | 64.0 | 210.7 |

Every crossing meets the rows for ENC, current, baseline shift and linearity,
and the own rows for the fold filter's corner and the whole-supply step. The
highest share of the noise in an end decade is 0.88 % (ff with MIM wcs,
highest decade), under the noise bench's 1 %.

**The peaking-time row is missed at two crossings: 51.4 ns at ss with MIM bcs,
85 C and 1.08 V (slowest at 6000 e-), and 50.7 ns at ff, 85 C and 1.08 V
(slowest at 3000 e-)**, against 50 ns. On the channel with the pixel's outline (commit 573020d,
`signoff sim signoff/crossings.toml pulse`) the same crossings read 54.3 ns
(slowest at 5000 e-) and 52.6 ns (slowest at 3000 e-). The CSA alone peaked there after 37.6
and 36.1 ns (this file on commit 1ba5f81, before the discriminator was added).
The discriminator switches during the rise of mid-sized pulses and delays the
peak. With the first gain stage (4 um by 0.5 um) and a step of 17.2 mV the
same crossings read 53.4 and 47.6 ns (commit c64619e), and on that design a
higher step helped little: `signoff sim signoff/crossings.toml pulse --corner
ss_cap_bcs --at vstep=0.0172,0.0257,0.03` gave 53.4, 51.0 and 49.2 ns. The
extraction puts 3.4 fF between `HIT` and the pair's tail node; on copies of the
present run folders with that capacitor taken out, the two crossings read 50.1
and 49.1 ns, so the wiring is a small part of the delay and the pair's own
switching the larger one. The sign-off corners do not reach these cases (ss
uses MIM wcs), and `signoff/pending` holds them as
`ometra:crossing:peaking_hot`.

The fast-and-hot crossing at low supply is the one that failed the first hand
sizing, where the CSA output fell to 0 V without sensor leakage. The circuit was
mended (see the design review), and the case is kept as the row
`baseline_fast_hot` of `signoff/channel.toml`, which CI runs. It now gives
-5.8 mV. The same crossing shows the largest leakage shift, 9.9 mV at 10 nA
against about 1 mV elsewhere, because the sub-nA devices of the loop leak most
there, the largest ENC, 130.3 e-, because the short sink at `IN` copies its
diode with a drain-voltage error and carries 4.25 nA there, and the largest
offset of the fold line, because the filter string's gate current is largest.
The row `analog_current_fast_hot` keeps the current there under the
specification's 5 uA (4.03 uA at code 6).

The slow-and-cold crossing failed an earlier version of the fold filter, a
string of two PMOS with the gate at `VSS`: the string was nearly open, the
filter bench found no corner above 10 Hz, the line sat 17.6 mV away from its
diode node, and the channel current fell to 2.28 uA. The string is now three
NMOS with the gate at `VDDA`, and the case is kept as the row
`fold_filter_corner_cold`, which CI runs.

## Threshold of the sample without mismatch

`signoff sim signoff/crossings.toml threshold --samples 0` runs the threshold
bench at each crossing, on commit e14c96b, with the threshold step of 16.6 mV.
The bench chooses the code whose static trip point lies nearest `VREF`, then
finds the threshold by bisection on the charge, and does the same at code 8 for
the untrimmed figure (see the user guide's section on threshold and trim in the
README).

| Crossing | Chosen code | Trip point at code 8 (mV) | Mean step a code (mV) | Static threshold (mV) | Threshold (e-) | At code 8 (e-) |
|---|---|---|---|---|---|---|
| typical | 8 | 0.13 | 3.28 | 16.47 | 999.0 | 999.0 |
| slow and cold | 8 | 0.18 | 2.49 | 16.42 | 1227.5 | 1227.5 |
| fast and hot at low supply | 10 | 6.65 | 3.65 | 16.85 | 975.6 | 676.8 |
| ff, MIM wcs | 8 | -0.38 | 2.67 | 16.98 | 1139.7 | 1139.7 |
| ss, MIM bcs | 8 | 1.02 | 3.78 | 15.58 | 852.5 | 852.5 |

The mean step is the trip point of code 0 less that of code 15, over 15. The
threshold in electrons moves with the CSA's gain and with the speed of the
discriminator, because the step is a fixed voltage: slow devices at -40 C need
1227.5 e-, 23 % more than at tt, from a static threshold that is the same.

The fast-and-hot crossing at low supply needs code 10. With the first gain
stage (4 um by 0.5 um, 64 times the mirror's W/L) its trip point at code 8 lay
21.95 mV above `VREF` and the sample without mismatch needed code 15, the end
of the range, because that gain stage tripped with `PRE_VTH` 200 mV under the
mirror's diode, at 77 mV, where the mirror's output device leaves saturation
(commit c64619e). The present gain stage (2 um by 1 um, sixteen times the
mirror's W/L) trips nearer the mirror's balance. Code 10 leaves five codes,
about 750 e-, above the sample without mismatch at this crossing, 2.6 times
the untrimmed spread of 284.7 e- rms at tt, so about one sample in 200 would
run out of range there if the spread were the same.

## Time walk and pile-up

The two benches with the transient noise sources were run at the crossings on
the design of commit e14c96b with the benches of commit 3837d31. The sources keep
their levels fitted at tt. An isolated 800 e- charge fires at the pile-up
bench's setting of 600 e- at every crossing, so the project's row
`pileup_isolated` holds there too, and `second_hit` reads 0 at every crossing.

| Figure | typical | slow and cold | fast and hot at low supply | ff, MIM wcs | ss, MIM bcs |
|---|---|---|---|---|---|
| 1500 e- to `HIT` (ns) | 99.2 | 117.9 | 81.3 | 93.5 | 101.4 |
| 10000 e- to `HIT` (ns) | 57.7 | 65.5 | 51.4 | 54.4 | 59.8 |
| isolated 800 e- fires, delay (ns) | 1, 125.3 | 1, 190.5 | 1, 78.6 | 1, 123.3 | 1, 122.4 |
| `second_hit` | 0 | 0 | 0 | 0 | 0 |
| time over threshold of 40000 e- (us) | 3.10 | 3.26 | 2.55 | 2.92 | 3.27 |
| back within 10 mV of the baseline (us) | 2.84 | 3.00 | 2.19 | 2.70 | 2.95 |
