# CSA noise

The CSA meets the ENC row of 150 e- at 100 fF at every corner after extraction,
with 12 % of margin at ss. Three column-base bias lines are low-pass filtered,
and the current sources at `IN` and in the Krummenacher tail are small in gate
area. This section shows where the noise comes from, how the filters are built,
and the attempts that led to the committed design.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| ENC (e- rms) | 116.1 | 131.5 | 98.5 | 115.1 | 117.0 |
| ENC predicted by the sizing model (e- rms) | 123.1 | 140.4 | 103.3 | 122.8 | 123.1 |
| charge gain (uV/e-) | 25.54 | 23.34 | 28.21 | 25.61 | 25.49 |
| fold filter corner (kHz) | 14.5 | 10.5 | 20.7 | 11.8 | 17.1 |

The figures come from `signoff run signoff/channel.toml --only spec` on the
committed design (the filter corner from the `filter` bench, the others from
`noise`).

## Noise by source

The `noise` bench asks ngspice for every device's share of the output noise
(the fourth argument of `noise`), and `benches/noise_post.py` maps each
extracted device to its schematic role with `ometra.noise_sources`. Roles are
matched by the device's model, gate, bulk and the pair of its drain and source,
because extraction renumbers the devices. The post script prints one figure per
group (`enc_part_<group>_e`) and writes the whole table, with each device's
PSP terms, to `noise_sources_table.txt` in the run folder. The groups add in
quadrature to the bench's ENC, and the run fails if they do not.

The table gives the groups of the committed design at every corner
(`signoff sim signoff/channel.toml noise`), and of the design before this change
at tt and ss (the same bench on the extracted channel of commit 2195d2a, with
the band to 100 GHz). Groups under 1 e- everywhere are left out.

| Group (e- rms) | before, tt | before, ss | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| input transistor | 49.8 | 54.6 | 54.1 | 59.6 | 47.5 | 53.7 | 54.7 |
| fold source | 46.7 | 50.4 | 44.6 | 49.7 | 37.7 | 43.7 | 45.3 |
| cascode | 24.9 | 29.2 | 22.5 | 26.9 | 18.0 | 22.4 | 22.6 |
| output sink | 27.5 | 31.1 | 26.8 | 30.9 | 22.2 | 26.3 | 27.3 |
| column fold line | 109.5 | 114.3 | 0.4 | 0.4 | 0.4 | 0.3 | 0.5 |
| column cascode line | 35.3 | 40.6 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| column output line | 40.0 | 44.9 | 0.9 | 0.6 | 1.1 | 0.8 | 1.1 |
| fold filter string | | | 2.7 | 2.8 | 2.4 | 2.5 | 2.9 |
| cascode filter string | | | 0.9 | 1.0 | 0.7 | 0.8 | 0.9 |
| output filter string | | | 1.9 | 1.8 | 1.8 | 1.8 | 2.0 |
| fixed sink at `IN` | 85.1 | 92.7 | 44.5 | 50.8 | 37.6 | 44.4 | 44.7 |
| column sink line | 16.7 | 19.4 | 15.7 | 19.0 | 12.2 | 15.6 | 15.7 |
| compensation source | 34.5 | 40.3 | 34.4 | 39.5 | 29.5 | 33.9 | 35.0 |
| Krummenacher pair | 50.3 | 56.7 | 50.5 | 57.1 | 43.1 | 50.5 | 50.4 |
| Krummenacher tail | 44.4 | 48.7 | 33.8 | 39.0 | 28.1 | 33.8 | 33.7 |
| column Krummenacher line | 9.5 | 11.3 | 14.0 | 16.7 | 11.3 | 14.0 | 14.0 |
| loop | 4.4 | 4.9 | 3.7 | 4.2 | 3.0 | 3.6 | 3.8 |
| ENC | 184.9 | 201.0 | 116.1 | 131.5 | 98.5 | 115.1 | 117.0 |

Two things dominated before the change. The column base's fold line carried
the noise of its diode, mirror and reference into the fold source of every
pixel, and the fixed sink at `IN` was three fingers of 0.15 um by 40 um, whose
induced gate noise (PSP's `igig` term) made 1.90 of its 2.11 mV at tt. PSP's
induced gate noise grows with the gate area at fixed current, so a long device
that carries a few nA at `IN` is noisy far beyond its shot noise.

After the change the input transistor leads, followed by the Krummenacher pair,
the fold source and the fixed sink. The sources at `IN` still carry induced gate
noise (the pair's output device, whose gate is on `OUT`, is more `igig` than
channel noise), so the next gain lies in their gate area, and in the input
transistor's gm, which the current budget holds.

## Bias-line filters

The fold, cascode and output lines are filtered in the column base. Each
filter is a string of long NMOS (0.15 um by 40 um, gate at `VDDA`) from the
diode node to the line, and a MIM capacitor from the line to the supply of the
pixel devices that the line biases.

| Line | String | Capacitor | Returned to | Corner over the five corners (kHz) |
|---|---|---|---|---|
| `VBP_FOLD` | 3 NMOS | 11 um by 90 um (1.49 pF) | `VDDA` | 10.5 to 20.7 |
| `VBP_CAS` | 2 NMOS | 11 um by 60 um (1.0 pF) | `VDDA` | 37 to 89 |
| `VBN_OUT` | 1 NMOS | 11 um by 60 um (1.0 pF) | `VSS` | 75 to 261 |

The `filter` bench measures each corner on the extracted column base, as the
-3 dB point of the line over the diode node with an AC part on the reference
current, and prints each line's offset from its diode node. The own row
`fold_filter_corner` holds the fold line's corner under 30 kHz at every corner.
The cascode and output lines are filtered for the noise of their column-base
devices (35 e- and 40 e- in quadrature before), and their corners can be higher,
because the ENC moved by under 0.3 e- when ideal filters were moved from 8 kHz
to 80 kHz in a scratch run on the extracted channel. Their strings are short to
keep the offset small.

The strings are short for a reason you must keep in mind when you change them.
Every transistor of a string draws gate current from `VDDA`, which leaves
through the string, so a line's offset grows with the square of the string's
length. Eight units on the fold line offset it by 9 to 30 mV and cut the fold
current by up to 27 % at fast devices and 85 C (one diode, string and fold
source at each corner, in ngspice); three units offset it by 0.3 to 7.9 mV over
the corners and crossings. A PMOS string with its gate at `VSS` leaks less, but
at slow devices and -40 C it is nearly open: the line sat 8 dB under its diode
node at DC and 17.6 mV away from it, so leakage set the fold current, which fell
by 15 % (`signoff sim signoff/crossings.toml filter` and `supply`).

The fold sources of the other pixels in a column also draw gate current
through the string. With the extracted column base and one channel, extra
fold-source gates on the line gave these offsets (ngspice, outside the project's
benches):

| Pixels on the fold line | tt | ss | ff | ss at -40 C | ff at 85 C and 1.08 V |
|---|---|---|---|---|---|
| 1 | 2.0 mV | 1.2 mV | 2.4 mV | 0.3 mV | 7.9 mV |
| 4 | 2.5 mV | 1.5 mV | 3.0 mV | 0.5 mV | 9.5 mV |
| 16 | 4.8 mV | 3.0 mV | 5.2 mV | 1.2 mV | 15.5 mV |

The 4x4 matrix has four pixels in a column. A larger matrix needs a shorter
string, a larger capacitor or a filter per group of rows.

### Why the column base

| | Filter in the column base | Filter in the pixel |
|---|---|---|
| area | 2310 um2 of MIM over a column base of 48.1 um by 91.2 um, once per column | the same 2310 um2 in every pixel, 92 % of a 50 um by 50 um pixel |
| residual noise, common to the column's pixels | 3.6 e- at tt (fold, cascode and output lines and their strings) | none shared |
| kickback from a saturating neighbour | 9.5 mV dip and 2.5 mV rise at a neighbour's `OUT` (373 e- and 98 e-) | 2.6 mV dip and 1.3 mV rise (103 e- and 52 e-) |

The kickback figures come from a scratch run of two extracted channels on one
extracted column base at tt, with 40000 e- into one and the other's `OUT`
watched for 19 us; the in-pixel case adds an ideal 10 MOhm and 1.5 pF on each
pixel's fold gate. A saturated pixel's fold node pulls its fold gate through
the fold source's gate-drain capacitance, and the filter holds the resulting
line step for its whole time constant. The dip makes a neighbour less
sensitive during the hit, and the rise after it stays far under the 1000 e-
threshold. The column base was chosen because a pixel has no room for the
capacitors. The matrix injection bench will measure the kickback in the 4x4
matrix.

## Supply steps

A step on the analog supply reaches the CSA through the fold source. With the
filter capacitors returned to the supply of the pixel devices, the line follows
a step of the whole analog supply. The `supply_step` bench measures the whole
supply stepped and the pixel's `VDDA` stepped alone, as an equivalent charge
per mV.

## Attempts

Each attempt was drawn, extracted and run with `signoff run
signoff/channel.toml --only spec` on the working tree; only the last was
committed. The model column gives the committed sizing model evaluated on that
attempt's sizing file, which leaves out the strings' gate current.

| Attempt | What changed | ENC tt / ss / ff / sf / fs (e-) | Model tt / ss / ff / sf / fs (e-) | What limited it |
|---|---|---|---|---|
| 1 | filters on the fold, cascode and output lines, each eight NMOS of 40 um and 1 pF; fixed sink one 0.15 um by 10 um unit of a matched diode at 3 nA; Krummenacher unit 0.3 um by 5 um; noise band to 100 GHz | 132.6 / 138.7 / 133.5 / 124.6 / 148.3 | 128.7 / 145.0 / 109.0 / 127.7 / 129.0 | the strings' gate current offset the lines, so the channel current fell by 10 to 17 % (2.43 to 2.77 uA) |
| 2 | fold line two PMOS with the gate at `VSS`, cascode line two NMOS, output line one NMOS | 120.3 / 135.0 / 102.7 / 118.9 / 121.2 | 128.8 / 145.0 / 109.0 / 127.7 / 129.0 | the input transistor, the fold source and the sources at `IN`; 10 % margin at ss |
| 3 | fold-source unit 1 um by 4 um instead of 1 um by 2 um | 117.4 / 132.4 / 100.0 / 116.1 / 118.2 | 124.8 / 140.9 / 105.4 / 123.9 / 124.9 | as attempt 2; the fold current fell by 3 % |
| 4 | `ometra size` on the new model: input 6 um by 0.2 um, fold reference 650 nA | 115.8 / 131.8 / 98.2 / 115.0 / 116.5 | 123.1 / 140.4 / 103.3 / 122.8 / 123.1 | at slow devices and -40 C the PMOS fold string was nearly open, and leakage cut the fold current by 15 % |
| 5 | fold line three NMOS and 1.49 pF | 116.1 / 131.5 / 98.5 / 115.1 / 117.0 | 123.1 / 140.4 / 103.3 / 122.8 / 123.1 | committed |

Before these attempts, scratch runs on the extracted channel of commit 2195d2a
with ideal filters (10 MOhm and 2 pF on each line) placed the gain: the fold
line alone gave 150.2 / 166.5 e- at tt / ss, all three lines 141.3 / 156.1 e-
(both with the band to 10 GHz), and the short sink and tail with all three lines
118.7 / 133.3 e- (band to 100 GHz). A cascode under the long sink gave only 3 to
8 e-, because the sink's induced gate noise reaches `IN` through its own drain
current.

## What the model misses

`ometra.model` counts channel and flicker noise from the gm/ID tables, and no
induced gate noise. It integrates each source through the CSA's network, whose
Krummenacher tail node splits the pair's noise between `IN` and the node's own
capacitance (the user guide's section on sizing a channel). Its total is within
2 to 7 % of the bench at tt, ss and ff (row `enc_model`). `tests/test_model_noise.py`
holds each term to the measured group of the recorded tt run (`tests/cases/noise_run_tt`)
within 10 %, and lists the misses as expected failures:

| Sources | Model (e-) | Measured (e-) | Within 10 % |
|---|---|---|---|
| input transistor | 50.56 | 51.35 | yes |
| fold source | 41.18 | 42.06 | yes |
| cascode | 21.54 | 19.17 | no |
| output sink | 25.12 | 24.32 | yes |
| filtered fold line and its string | 2.31 | 3.00 | no |
| fixed sink at `IN` | 47.58 | 46.54 | yes |
| column sink line | 36.19 | 16.32 | no |
| compensation source and its gate | 33.14 | 35.24 | yes |
| Krummenacher pair | 50.93 | 51.53 | yes |
| Krummenacher tail | 34.93 | 34.42 | yes |
| column Krummenacher line | 24.51 | 14.28 | no |
| every source at `IN` together | 95.32 | 87.85 | yes |

Every source above 30 e- now lies within 10 %. The two column lines stay too
high: the model refers a line's noise through the pixel device's gm over the
diode's, with the diode's own pole alone, and they lift the sum at `IN` by
8.5 %. The figures are those of `python3 -m pytest tests/test_model_noise.py -s`
on the committed sizing.
