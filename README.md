# Ometra

Ometra sizes a hybrid-pixel readout channel on IHP SG13G2 at 1.2 V, writes its
netlists, draws its layout and signs it off after extraction. The channel is a
single-stage charge-sensitive amplifier (CSA) with Krummenacher feedback and a
slow leakage-compensation loop, DC-coupled to a continuous-time discriminator
with a 4-bit threshold-trim DAC. Each column base mirrors the reference currents
once and sends the gate voltages up the column, where every pixel mirrors them
again.

This release sizes the CSA's input transistor and branch currents from Ometra's
own gm/ID tables, draws the complete channel (CSA, discriminator, trim DAC and
injection) and the column base with its bias-line filters, and measures them
after extraction against the specification's rows for noise, pulse shape,
leakage, supply current and the sizing model's accuracy, and against the
project's own rows for firing, injection and supply steps. It trims the
threshold over 40 mismatch samples, and its transient benches carry noise
sources fitted to .noise. Every one of those binding rows is met at the five
corners. The pixel places the channel with six configuration latches and a hit
driver, and is signed off through DRC, LVS, extraction and its own bench in
`signoff/matrix2x2.toml`. The matrices and the hand-over views are not built
yet, and every part that is missing stands in `signoff/pending`.

## Setting up a machine

Two commands set up a new machine and check it:

```
make        # installs the Python package, builds the gm/ID tables, netlists and layouts
make test   # installs, builds, runs pytest and every sign-off configuration
```

The tools below must be on the path. They are not Python packages, so `make`
does not install them.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the testbenches over corners |
| ngspice 45 | every simulation, with the kit's `.spiceinit` copied beside each deck |
| KLayout 0.30 | the kit's DRC deck, and `klayout.db` with the kit's PCells for drawing |
| Magic and Netgen | extraction and LVS inside `signoff` |

The process kit is read from `$PDK_ROOT/ihp-sg13g2`. The Makefile sets
`PDK=ihp-sg13g2`, because the machine's default kit is another one. The Python
dependencies (numpy, scipy, sympy, klayout, and pytest for the tests) are
installed from PyPI by `make`, and all of them are served there. The plot
scripts of the user guide also need matplotlib, which `pip install -e '.[plot]'`
adds.

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which
CI prints at the end of every run.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the package, builds the gm/ID tables and runs `make build` |
| `make gmid` | sweeps the kit's low-voltage transistors into gm/ID tables in `build/gmid/` |
| `make size` | builds the gm/ID tables and sizes the channel into `design/channel.toml`, which you then commit |
| `make build` | writes the netlists to `build/netlist/` and the layouts to `build/gds/` from the committed `design/channel.toml` |
| `make rules` | runs the guard ring rule on every built layout with an input transistor (today `csa`, `channel` and `pixel`) |
| `make test` | installs, builds the gm/ID tables and the cells, runs the guard ring rule, pytest and `signoff run` on every sign-off configuration (today `signoff/channel.toml` and `signoff/matrix2x2.toml`), then prints `signoff/pending` |
| `python -m ometra.rules FILE.gds` | checks the guard ring around the input transistor of one or more layouts |
| `ometra gmid` | writes the gm/ID tables (`--jobs` ngspice runs at once) |
| `ometra size --cd 100f --tp 50n --current 5u` | sizes the channel for a detector capacitance, a peaking time and a current budget (`--leakage`, `--threshold`, `--out`) |
| `ometra netlist` | writes the schematic netlists of every cell, the pixel's latch, hit driver and pixel included |
| `ometra layout` | draws every cell with klayout.db and the kit's PCells, and the pixel |
| `signoff run signoff/channel.toml` | signs off the channel and its column base |
| `signoff run signoff/matrix2x2.toml` | signs off the pixel and its logic cells (the matrix rows stand in `signoff/pending`) |
| `signoff sim signoff/channel.toml BENCH --corner tt` | runs one bench on the extracted netlists while you design (add `--schematic` for the schematic) |
| `signoff sim signoff/crossings.toml BENCH` | runs one bench at the corner crossings, outside CI |
| `python3 benches/fit_noise_sources.py` | fits the transient noise sources to the `noise` bench's run at tt and rewrites `benches/noise_sources.inc` |

## The CSA

The input transistor is an NMOS (6 um by 0.2 um in six fingers, chosen by
`ometra size`) in a folded cascode. A PMOS source of four 1 um by 4 um units,
mirrored from one such unit in the column base, feeds the fold node with 2.9 uA,
and the input transistor carries what the 0.2 uA output branch leaves of it. The output branch runs through a PMOS cascode
(1 um by 0.5 um) into an NMOS sink. The output rises when the sensor collects
electrons. A MIM capacitor of 1.8 um by 1.8 um (5.1 fF at the typical corner) is
the feedback capacitor.

The Krummenacher pair (two PMOS of 0.45 um by 3.35 um with a 4 nA tail of four
0.3 um by 5 um units) compares `OUT` with `VREF`. Its reference side feeds `IN`, and discharges the feedback
capacitor at up to the tail current. Its output side is mirrored onto the loop
node `LG`, which is pulled up by half the tail current and holds a 16 um by
16 um MIM capacitor (387 fF). The loop node drives the compensation source at
`IN` through a degenerated NMOS and a PMOS mirror, so at DC the pair is
balanced, `OUT` sits at `VREF`, and the sensor leakage flows through the
compensation source instead of the pair. A fixed 3 nA sink at `IN`, one
0.15 um by 10 um unit of a column-base diode of five such units, keeps the
compensation source on when there is no leakage.

The pair was first drawn 0.15 um by 10 um with a 2 nA tail. After extraction
its gate capacitance and the wiring on `OUT` and on the tail node held the
discharge back, and the output peaked 55 ns after the charge at tt and 68 ns at
ss. The wider and shorter pair has the same gate area, so its offset is
unchanged, and with the doubled tail and the shorter cascode the CSA alone
peaked after 30 ns at tt and 37 ns at ss. The discriminator on `OUT` adds about
8 ns at tt and 10 ns at ss (see the sign-off status). The cascode, the fold source and the pair sit
in the PMOS row next to the routing channel, which keeps `OUT` short.

The devices of the compensation loop carry 1 nA or less and are long and narrow
(0.15 um by 40 um for the NMOS, 0.3 um by 8 um for the PMOS), because shorter
devices leak enough at 85 C to upset the loop's mirrors. The fixed sink and the
Krummenacher tail are short instead, because PSP's induced gate noise grows
with the gate area at fixed current: the first sink, three fingers of 0.15 um
by 40 um, gave 85 e- of the 185 e- at tt, most of it induced gate noise. Every
short device still mirrors a column-base diode of its own unit, because the
models' current at a fixed gate voltage does not scale as 1/L across lengths (a
13 um device beside a 40 um diode carries 2 nA, not 3). The noise budget, the
filters and the attempts that led to this design are in the user guide's CSA
noise section (`doc/csa_noise.md`).

### Guard ring

The input transistor sits inside a closed ring of p+ substrate contact, 0.36 um
wide and 0.45 um clear of the device, whose Metal1 is strapped on Metal2 and
routed to `VSS`. The ring keeps substrate noise from the rest of the pixel away from the
input gate. DRC and LVS cannot tell whether it is there, since the substrate is one
net either way, so Ometra checks it with a layout rule of its own.

`python -m ometra.rules FILE.gds` reads the layout with `klayout.db`, traces the
net that carries the `IN` label from the metal down to the poly, and takes every
transistor whose gate lies on that net. Each such transistor's active area must lie
in the hole of a ring that is Activ, pSD and Metal1 at once, outside NWell,
with no gap of any width. Along that ring the contacts must follow each other
with at most 360 nm between neighbours, edge to edge, which is twice the
contact spacing, so that a single missing contact breaks the ring. The rule
prints the widest contact gap it found on each ring.

| Exit status | Meaning |
|---|---|
| 0 | every input transistor is ringed |
| 1 | a ring is open or missing, there is no `IN` label, the label lies on no metal, or no gate is on its net |
| 2 | a file is missing, empty or unreadable, has not exactly one top cell, or the check crashed |

Every failure is printed as `rules: FAIL: guard ring rule:` followed by the
reason, and a clean layout prints `rules: PASS`. The rule does not check what the
ring's Metal1 is tied to, nor that the ring holds nothing but the input
transistor, so a ring round the whole cell also passes.

The fault `guard_ring_deleted` (`tests/faults/guard_ring_deleted.patch`) drops
the ring from the CSA recipe of the layout generator. The faulted channel is
still clean in DRC and matches its schematic in LVS (`signoff run
signoff/channel.toml --only drc,lvs,pex` on a patched copy), and the guard ring
rule fails it.

### Ports

| Port | Direction | Description |
|---|---|---|
| `VDDA` | supply | analog supply, 1.2 V |
| `VSS` | supply | ground and substrate |
| `IN` | input | sensor bump |
| `OUT` | output | CSA output, labelled for probing |
| `VREF` | input | baseline reference, 0.30 V in the benches |
| `VBP_FOLD` | bias | input branch source (PMOS gate) |
| `VBP_CAS` | bias | fold cascode (PMOS gate) |
| `VBN_OUT` | bias | output branch sink (NMOS gate) |
| `VBP_KRUM` | bias | Krummenacher tail and loop reference (PMOS gate) |
| `VBN_SINK` | bias | fixed sink and nA units (NMOS gate) |

The column base takes five reference currents (`IREF_FOLD` 650 nA, `IREF_CAS`
200 nA, `IREF_KRUM` 10 nA into the cell, `IREF_OUT` 200 nA and `IREF_SINK` 15 nA
out of it) and drives the five bias lines. The fold, cascode and output lines
leave through low-pass filters, each a string of long NMOS (0.15 um by 40 um,
gate at `VDDA`) and a MIM capacitor returned to the supply of the pixel devices
that the line biases.

| Line | String | Capacitor | Returned to | Corner at the five corners |
|---|---|---|---|---|
| `VBP_FOLD` | 3 NMOS | 1.49 pF (11 um by 90 um) | `VDDA` | 10.5 to 20.7 kHz |
| `VBP_CAS` | 2 NMOS | 1.0 pF (11 um by 60 um) | `VDDA` | 37 to 89 kHz |
| `VBN_OUT` | 1 NMOS | 1.0 pF (11 um by 60 um) | `VSS` | 75 to 261 kHz |

The strings are short because their gate current leaves through them, which
offsets a line by the square of the string's length. Before the filters, the
fold line alone cost 110 e- at tt. The filters sit in the column base because a
pixel has no room for the capacitors; their residual noise, 3.6 e- at tt, is
common to the pixels of a column.

## The discriminator, trim DAC and injection

The CSA output is DC-coupled to a continuous-time discriminator. A PMOS pair
(2 um by 0.3 um in two fingers on each side) compares `OUT` with `VTH` over an
NMOS mirror (0.5 um by 4 um), a common-source NMOS (2 um by 1 um in two
fingers) with a PMOS load amplifies the mirror side, and an inverter drives `HIT`. `HIT` is high
while `OUT` is above threshold. The tail (two units of the column base's
discriminator line, about 400 nA), the gain stage's load (one unit) and the
inverter's pull-up (limited to two units) are mirrored from `VBP_DISC`. The
limit on the pull-up matters at the fast-and-hot crossing, where a pixel whose
threshold sits exactly at its baseline held the inverter at mid-rail and drew
12.6 uA until the pull-up was limited.

The pair is small, short and runs in weak inversion, and a 4 um by 4 um NMOS
gate capacitor (about 200 fF) holds its tail node still. This is because the
pair's gate charge, which it returns to `OUT` when it switches, slows the CSA's
rise, and the CSA's peak at ss is flat enough that a small late kick moves it
by many ns. On the extracted channel at ss, with the pair's gate taken off
`OUT` the peak came 41 ns after the charge, with the pair on a 470 nA tail
55 ns, with the tail capacitor added 51 ns, and with the tail at 400 nA 47 ns
(runs on copies of the extracted netlist and `signoff run`, listed in the
design review table). The same constraint keeps the discriminator slow: 1500 e-
fires it 81 to 107 ns after the charge (see the sign-off status), far from
the 25 ns of the stretch row `fire_delay`.

`VTH` is `VREF` plus one threshold step in every bench, 16.6 mV, which puts
the sample without mismatch at 1000 e- at tt. Because the discriminator is
slow, this is less than 1000 e- times the typical gain of 25.65 uV/e-; the
section on threshold and trim below tells you why and how the step was set.

The trim DAC sources four binary branches (1, 2, 4 and 8 units of the column
base's trim line, 0.5 um by 4 um PMOS, about 15 nA a unit) through NMOS switches
into the pre-amplifier's diode on the `OUT` side, against a fixed branch of
seven units into the mirror side. A higher code raises the threshold by one
step. The gain stage trips a little before the pair balances, so seven fixed
units put the nominal pixel near code 8. The trim current is sourced rather
than sunk, because a sink into the mirror side starved it of current and left
that high-impedance node too slow to follow a 1500 e- pulse.

The unit was sized from 40 mismatch samples of the schematic at tt
(`signoff sim signoff/channel.toml trip_sweep --schematic --corner tt --samples
40`, with the first gain stage of the section on threshold and trim). The `trip_sweep` bench sweeps `VTH` at every code and prints the step at
which `HIT` crosses half the supply. No row reads it, so `signoff run` leaves it
out. The figures below were computed from the samples' run logs by a short
script that is not part of the project, as the step of that time, 25.7 mV,
less the trip point, over the typical gain of 25.68 uV/e-. The threshold at code 8 spreads by
298 e- rms, about 180 e- of it
from the CSA's baseline (the Krummenacher pair, the loop mirror and the tail
against the loop source) and the rest from the discriminator pair. The step is
130 e- on average (111 to 183 e- over the samples), so the codes reach 908 e-
above and 1038 e- below the nominal threshold, three standard deviations of the
spread on both sides. Half a step is 65 e-, which is under the 70 e- of the
dispersion row but not well under it. Trimmed to the nearest code by the static
trip point, the 40 samples spread by 36 e- rms. The `threshold` bench measures
the trimmed threshold with pulses on the extracted channel; its figures are in
the section on threshold and trim.

The injection circuit is a 2 um by 2 um MIM capacitor (6.32 fF at the typical
corner, 47000 e- for 1.2 V) from `IN` to a plate that `INJ_EN` connects to
`VCAL` through a transmission gate, and that an NMOS holds at `VSS` otherwise.
`VCAL` idles at `VSS`, rises slowly to the step and falls in 1 ns, and the
falling edge injects electrons, so the CSA output rises as it does for a
sensor hit. A plate held at `VDDA` would have put every step of the analog
supply onto `IN` through the capacitor, 39 e- per mV, which took the supply
step row past 100 e- per mV at ss.

| Cell | Devices | Size |
|---|---|---|
| `csa` | 19 | 41.4 um x 35.1 um |
| `discriminator` | 11 | 28.2 um x 13.8 um |
| `trim_dac` | 10 | 36.3 um x 14.2 um |
| `injection` | 6 | 9.4 um x 9.3 um |
| `channel` | the four cells | 42.6 um x 65.0 um |

The channel is drawn as its four cells stacked, the CSA at the bottom, the
discriminator above it with the injection beside it, and the trim DAC on top.
`OUT`, `IN`, `PRE_OUT` and `PRE_VTH` leave their cells on single Metal4 wires
kept clear of the supplies. The channel fits the 50 um width, but at 65 um it
is taller than the 50 um pitch that the plan aims at for the pixel, before the
configuration latches are added.

### Channel ports

| Port | Direction | Description |
|---|---|---|
| `VDDA` | supply | analog supply, 1.2 V |
| `VSS` | supply | ground and substrate |
| `IN` | input | sensor bump |
| `OUT` | output | CSA output, labelled for probing |
| `VREF` | input | baseline reference, 0.30 V in the benches |
| `VTH` | input | threshold, `VREF` plus the threshold step |
| `VCAL` | input | injection step, shared by all pixels; idles at `VSS` |
| `INJ_EN` | input | connects `VCAL` to the injection capacitor |
| `TRIM3` to `TRIM0` | input | trim code `TRIM[3:0]`, `TRIM3` the MSB, written as four ports in the netlists |
| `HIT` | output | high while `OUT` is above threshold |
| `VBP_FOLD`, `VBP_CAS`, `VBN_OUT`, `VBP_KRUM`, `VBN_SINK` | bias | CSA lines (see the CSA's ports) |
| `VBP_DISC` | bias | discriminator tail, gain load and inverter limit (PMOS gate) |
| `VBP_TRIM` | bias | trim unit (PMOS gate) |

The column base takes two more reference currents into the cell, `IREF_DISC`
170 nA and `IREF_TRIM` 13 nA, and mirrors each into a PMOS diode that drives its
line. The plan's starting point gave 1.4 uA for the discriminator and 0.2 uA for
the trim DAC's full scale. Together they add 0.6 to 0.8 uA to the CSA's 2.9 uA
at tt, depending on the code, and `ometra size` still keeps the plan's 1.6 uA
aside for both.

## Threshold and trim

This section tells you how the channel's threshold is set and trimmed, and how
the `threshold` bench measures it. The figures come from `signoff run
signoff/channel.toml` on commit e14c96b, which the run on commit 31b4b3f
repeated, unless a line names another command.

### The threshold step

`VTH` is `VREF` plus one threshold step, 16.6 mV in every bench. The step puts
the sample without mismatch at 1000 e- at tt: with its chosen code 8 it needs
999.0 e- of charge to fire. The step is not 1000 e- times the CSA's gain
(25.6 mV at 25.65 uV/e-), because the discriminator is slow. At rest the
pre-amplifier's high-impedance output, `PRE_VTH`, sits near `VSS` (80 mV at
tt), and the gain stage trips only when it has risen to 204 mV. A pulse just
above the threshold peaks 9 mV above the static trip point and falls back
below it about 150 ns after the charge, and those few mV unbalance the pair's
400 nA tail by some tens of nA at most, which must lift `PRE_VTH` and the gain
stage's gate in that time (operating points and transients on copies of the
nominal run folder at tt). For the sample without
mismatch at code 8 the static trip point lies 16.5 mV above the baseline, which
is 642 e- at the typical gain, and a pulse fires only from 999.0 e- on. The
excess grows with the threshold: between codes 4 and 15 of the figure below,
the transient threshold rises by 1.0 to 1.3 e- for each electron of static
threshold (at the typical gain).

You set the threshold of a real chip the same way: you choose the global step
from a threshold scan, not from the static gain. The step was found with

```
signoff sim signoff/channel.toml threshold --corner tt --samples 0 --at vstep=0.0164,0.0166,0.0168
```

which gave 987.3, 999.0 and 1010.7 e- at code 8. The 40 mismatch samples then
average 1003.6 e-.

The gain stage is two NMOS fingers of 1 um by 1 um, sixteen times the mirror's
W/L. It was first 4 um by 0.5 um in two fingers, 64 times the mirror's W/L,
which tripped with `PRE_VTH` 148 mV under the mirror's diode at tt and 200 mV
under it at fast devices, 85 C and 1.08 V, where the mirror's output device left
saturation: the trip point at code 8 moved 21 mV, and the sample without
mismatch needed code 15 there (`signoff sim signoff/crossings.toml threshold
--samples 0` on commit c64619e). With the present gain stage it needs code 10.
The first gain stage also needed a step of 17.2 mV, and at 16.3 mV it delayed
the CSA's slowest peak at ss to 49.8 ns (48.9 ns at 17.2 mV; `signoff sim
signoff/channel.toml pulse --corner ss --at vstep=0.0163,0.0172,0.0257` on the
design of commit c64619e); with the present one and a step of 16.6 mV the
slowest peak at ss came after 46.5 ns, and after 49.0 ns once the pixel's
outline was drawn into the channel (commit 573020d).

### How the bench chooses the code

The `threshold` bench runs one mismatch sample a run, on the extracted channel,
with the trnoise sources at zero because the threshold is a mean response.

1. An operating point gives the baseline and the firing level, half of `VDDA`.
2. One DC sweep over the 16 codes gives the static trip point of each code. In
   this sweep `VTH` is not a fixed source but follows `HIT` (`VTH` = `VREF` +
   `HIT` - `VDDA`/2, a behavioural source of the bench), so the operating point
   of each code holds `HIT` at half the supply, which puts `VTH` at the
   discriminator's trip point with `OUT` at its baseline. The bench prints
   `trip_code_<code>` in mV above `VREF`. A code whose `HIT` ends within
   100 mV of a rail (a trip point 500 mV or more from `VREF` at 1.2 V) did not
   balance and is never chosen, and a sweep in which no code balances ends the
   run with an error.
3. The chosen code is the one whose trip point is nearest `VREF`, the lower one
   when two lie within 1 uV of each other. There the discriminator trips when
   `OUT` is one threshold step above its baseline. The bench prints `code` and
   `static_threshold_mv`, the step less the trip point.
4. Ten transients of 420 ns find the threshold by bisection on the charge: the
   first at 3000 e-, then each halves the bracket from 0 to 3000 e-, which ends
   5.9 e- wide, and the bench prints its middle as `threshold_e`. The window
   opens at 10 ns and the charge arrives at 20 ns. A run fires when `HIT` rises
   above `VDDA`/2 at any time in the window. `HIT` above `VDDA`/2 before the
   charge means that the sample fires at zero charge, and a first run at
   3000 e- that does not fire means that it never fires. A search in which
   every run fired is run once more without charge, which tells a threshold
   under 6 e- from a `HIT` that rises on its own after the charge time. In
   these cases the bench prints a note and no `threshold_e`, so the row fails
   for that sample. The bench's measures (the greatest `HIT` before the charge
   and in the window) cannot fail, so it lists none in `may_fail`.
   The bench prints the delay from the charge to the rise of `HIT` in the last
   run that fired, a few electrons above the threshold, as
   `threshold_delay_ns`, and refuses a threshold whose last firing run rose
   within 100 ns of the window's close, because the window would then set it.
   The delay is 165 to 229 ns over the 40 samples at tt and 151 to 221 ns for
   the sample without mismatch at the five corners (`signoff run` on commit
   31b4b3f), under the 300 ns at which the bench would refuse it.
5. The same search at the middle code, 8, gives `threshold_untrimmed_e`, the
   threshold before trim. A sample whose chosen code is 8 prints the same
   figure twice without running the search again.

The file `threshold_runs.txt` in the run folder lists every transient of both
searches with its charge and whether it fired. The search's logic is the
control section of `benches/threshold.sp`, and `tests/test_threshold.py` runs
that section unchanged on stub cells (a comparator with known trip points) for
the choice of the code in both orders, thresholds just inside and just past
each end of the range, a sample that always fires, one that never fires and a
sweep in which `HIT` never balances. `tests/test_threshold_probe.py` adds a
tie between two codes, trip points either side of 100 mV, a fixed code given
after the deck as `signoff sim --at` gives it, searches that end differently at
the chosen and the middle code, a comparator that lags by 200 ns and one that
fires on its own after the charge time. The servo's trip points agree with the
`trip_sweep` bench's DC sweeps of `VTH` (0.2 mV steps) within 0.06 mV on the
sample without mismatch at tt (0.793 against 0.770 mV at code 8, 27.04
against 27.10 mV at code 0; the servo on commit c64619e, the sweep by
`signoff sim signoff/channel.toml trip_sweep --corner tt` on commit 4b1887b,
both with the first gain stage, whose trip points the step does not move).

To see the threshold at every code, you fix the code:

```
signoff sim signoff/channel.toml threshold --corner tt --samples 0 --at fixed_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
```

### Results

| Row | Limit | Figure |
|---|---|---|
| `threshold_dispersion` | at most 70 e- rms over 40 samples at tt | 47.4 e- |
| `threshold_mean` | 900 to 1100 e- over the same samples | 1003.6 e- |

The codes hold at the temperature at which you found them. Codes found at
27 C miss the 70 e- row when the chip runs at 85 C or at -40 C, so you find the
codes again at the temperature at which the chip runs. At 27 C a supply of
1.08 V alone leaves the spread within the row. This comes from a case run outside
the project's benches: the 40 samples on the extracted channel, trimmed at
1.2 V and 27 C, then run with those codes held. The `threshold` bench finds
the codes anew in each run.

Before trim (code 8 for every sample) the same 40 samples spread by
284.7 e- rms about a mean of 992.7 e-. The samples chose codes 3 (1 sample),
5 (2), 6 (5), 7 (7), 8 (12), 9 (5), 10 (4), 11 (3) and 12 (1). The sample
without mismatch chose code 8 at every corner, and its threshold is in the
stretch row `threshold_nominal` (900 to 1100 e-):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| threshold (e-) | 999.0 | 975.6 | 1004.9 | 1016.6 | 981.4 |
| static threshold (mV) | 16.47 | 15.58 | 16.98 | 16.25 | 16.69 |

![Threshold against trim code](doc/figures/threshold_code.png)

![Thresholds of 40 mismatch samples](doc/figures/threshold_hist.png)

The two figures are drawn by `python3 doc/figures/plot_threshold.py plot` from
the tables `doc/figures/threshold_codes.csv` and
`doc/figures/threshold_samples.csv`, which `python3 doc/figures/plot_threshold.py
collect build/signoff/channel/spec/threshold
build/signoff/channel.sim.threshold/spec/threshold` wrote from the run logs of
the sign-off run and of the fixed-code command above, both on commit e14c96b.
Codes 0 to 2 fire at zero charge for the sample without mismatch, and from
code 4 on one code moves its threshold by 129 to 164 e-. A sample trims to
within half a step, up to 82 e-, but the row holds the spread over the
samples: a rounding error spread evenly over one step has a standard deviation
of the step over the square root of 12, 37 to 47 e-, close to the 47.4 e-
measured.

### The MSB fault

The fault `trim_msb_open_dispersion` plants `tests/faults/trim_msb_open.patch`,
which leaves the MSB branch of the trim DAC unconnected in the layout, and
holds it to `threshold_dispersion`. Before the fault was added, the case was
computed from the samples' codes: 26 of the 40 chose codes 8 to 15 with the
first gain stage (25 of 40 with the present one), and with the MSB open those
codes act as codes 0 to 7, so each such sample sits at least one step
(about 140 e-) and up to five steps below the operating threshold, or fires at
zero charge where its static threshold falls below its baseline. The faults
check catches it in the same run: the 40 samples spread by 248.9 e- rms about
a mean of 808.6 e-, from 120 to 1110 e-, and 30 of them chose code 15, which
acts as code 7. None fired at zero charge.

## The pixel

The pixel is the channel with the configuration it holds and the driver of its
hit line. Six static CMOS latches hold `TRIM3` to `TRIM0`, `INJ_EN` and `MASK`.
Each latch passes its column data line while the row strobe `STROBE` is high
and holds the value through a clocked inverter while it is low, so a write
never fights the latch's feedback. The hit driver buffers the discriminator's
`HIT` to the pixel's own hit line `HIT_OUT`, which runs down the column to the
matrix edge, and holds it low while `MASK` is 1. The latches and the driver
run from the digital supply `VDDD`, and their PMOS devices sit in n-wells tied
to `VDDD`, apart from the channel's `VDDA` wells. The channel's `HIT` node
stays on `VDDA` and only drives the gates of the driver's input inverter, so
the driver's switching current returns on the `VDDD` and `VSS` wiring of the
logic column and not on the CSA's.

Both supplies are 1.2 V, so the latch outputs drive the channel without level
shifting. `TRIM3` to `TRIM0` drive the gates of the trim DAC's NMOS switches,
whose bulk is `VSS`. `INJ_EN` drives the injection cell's switch and its
inverter, which runs on `VDDA`, so a `VDDD` above `VDDA` would leave that
inverter's PMOS slightly on. Keep the two supplies within a few tens of mV of
each other.

### Pixel ports

Every port but `HIT_OUT` and `IN` runs through the pixel on Metal4 from its
bottom edge to its top edge, where the tiler abuts it, and is labelled at the
bottom edge. `HIT_OUT` leaves at the bottom edge. `IN` is the bump pad.

| Port | Direction | Description |
|---|---|---|
| `VDDA` | supply | analog supply of the channel |
| `VDDD` | supply | digital supply of the latches and the hit driver |
| `VSS` | supply | ground and substrate, one line under the channel and one under the logic, joined at the bottom edge |
| `IN` | input | sensor bump, a TopMetal2 pad at the pixel's centre |
| `VREF` | input | baseline reference |
| `VBP_FOLD` | bias | fold source line |
| `VBP_CAS` | bias | cascode line |
| `VBN_OUT` | bias | output sink line |
| `VBP_KRUM` | bias | Krummenacher tail and loop source line |
| `VBN_SINK` | bias | input sink line |
| `VBP_DISC` | bias | discriminator line |
| `VBP_TRIM` | bias | trim unit line |
| `VTH` | input | threshold voltage |
| `VCAL` | input | injection step; stays low while you write the configuration |
| `D_TRIM3` | input | column data line of `TRIM3`, the MSB |
| `D_TRIM2` | input | column data line of `TRIM2` |
| `D_TRIM1` | input | column data line of `TRIM1` |
| `D_TRIM0` | input | column data line of `TRIM0` |
| `D_INJ_EN` | input | column data line of `INJ_EN` |
| `D_MASK` | input | column data line of `MASK` |
| `STROBE` | input | row strobe, the latches follow their data lines while it is high |
| `HIT_OUT` | output | the pixel's hit line, low while `MASK` is 1 |

### Pixel layout

The pixel is 57.41 um wide and 66.04 um high, the pitch of the matrices in x
and in y. It misses the 55 um square that it aims at. The height is the
channel's, 65.04 um for its three rows (the CSA, 34.65 um, with its six 40 um
devices of the compensation loop and its 16 um loop capacitor, the
discriminator and injection row, 15.77 um, and the trim DAC, 14.22 um), with
a 0.5 um margin at the top and bottom edges. The width is the channel's
42.6 um, a 14.3 um column for the logic and the lines at its left, and a
0.5 um margin at the right edge.

| Part | Size | Area |
|---|---|---|
| `channel`, placed unchanged | 42.61 um x 65.04 um | 2771.0 um2 (73.1 %) |
| six latches | 4.78 um x 4.58 um each | 131.3 um2 (3.5 %) |
| hit driver | 2.74 um x 4.58 um | 12.5 um2 (0.3 %) |
| wiring and margins | the rest of the logic column and the edges | 876.6 um2 (23.1 %) |
| pixel | 57.41 um x 66.04 um | 3791.4 um2 |

The channel keeps its own wiring below Metal4, and the pixel's wiring uses the
channels below.

| Channel | Layer | Where |
|---|---|---|
| 22 lines, 0.3 um wide at a 0.55 um pitch | Metal4 | the logic column, over the latches, from the bottom edge to the top edge |
| 3 jog columns at a 0.55 um pitch | Metal4 | between the latches and the channel, from each latch output to the height of its lead |
| 18 leads, one a port, their centres about 1 um apart or more | Metal5 | from each port's track in the channel to the channel's left edge |
| data, strobe and output runs | Metal3 | across the logic cells at each pin's height |
| bump pad, 8 um with a 3.8 um opening, and a 2 um strap to `IN` | TopMetal2 | the pixel's centre |
| shield on `VSS` with a guard bar on TopMetal2 | TopMetal1 | under the pad and strap, over the discriminator |

No line runs over the channel. An earlier floorplan ran the eleven DC lines
over it on Metal4, in a pixel 51.3 um wide. The lines crossed the long devices
of the compensation loop and ran beside the wiring of `IN` and `OUT`, and the
slowest peak at ss came 62 to 102 ns after the charge in the runs of that
floorplan, against 46.5 ns before. The peak at ss is flat to a fraction of a
mV, so a small kick from the discriminator when it fires, or a few fF more on
the Krummenacher loop's nodes, moves the maximum past 50 ns. The leads
therefore run to the channel's edge at heights where they keep 0.5 um from the
Metal4 and Metal5 of `IN` and `OUT` and stay clear of the ground under the bump
pad. The pad couples into whatever lies under it, so a grounded TopMetal1
plate under its part over the discriminator and a grounded TopMetal2 bar 2 um
beyond its upper edge take that coupling. In scratch runs of the `pulse` deck
at ss on edited extractions, about 0.09 fF from the discriminator's nodes to
`IN` under an unshielded pad moved the peak of 5000 e- from 49.5 ns to 62 ns
after the charge. The extracted channel now carries 16.9 fF of wiring on `IN`
and 9.1 fF on `OUT`, against 11.7 fF and 8.9 fF without the outline, and the
slowest peak at ss is 49.0 ns, 2 % inside the row.

Every pad lies on the regular grid of one pitch when the tiler mirrors the
pixels of a group about its centre lines, because the pad sits at the pixel's
centre. For the next issues the tiler has TopMetal1 over the logic column free,
room for four 1.64 um lines at the TopMetal1 pitch, for the hit lines of the
pixels above.

### Pixel bench

The `pixel` bench in `signoff/matrix2x2.toml` runs the extracted pixel on one
column base at tt, ss and ff. It starts with the latches transparent and every
data line at the complement of the configuration, so the write must flip every
latch, then writes code 8 with `INJ_EN` = 1 and `MASK` = 0 through a strobe
pulse while `VCAL` stays low. The window opens at 900 ns, the charge arrives at
1000 ns, and `HIT_OUT` is judged against `VDDD`/2 by the firing rule of the
channel's `fire` bench. The rows are the project's own.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `pixel_fire_1500`, 1500 e- fires `HIT_OUT` | 1 | 1 | 1 | 1 |
| `pixel_quiet_500`, 500 e- leaves it low | 0 | 0 | 0 | 0 |
| `pixel_masked_quiet`, 1500 e- with `MASK` written to 1 | 0 | 0 | 0 | 0 |
| `pixel_config_written`, latch outputs read back wrong | 0 | 0 | 0 | 0 |
| `pixel_vcal_coupling`, charge on `IN` from a `VCAL` step with `INJ_EN` = 0 (e- per V) | at most 833 | 45.4 | 44.1 | 45.7 |

The limit of `pixel_vcal_coupling` is the operating threshold, 1000 e-, over
the 1.2 V step that injects the largest charge. The masked run is the
bench's planted case: the discriminator fires in it (`masked_hit_fired` = 1),
so only the hit driver holds `HIT_OUT` low. The bench also prints these
figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| largest excursion of the CSA output during a configuration write (e-) | 271 | 218 | 272 |
| CSA baseline after the write against before it (e-) | -17.3 | -25.0 | -11.5 |
| the same for the write that clears `INJ_EN` (e-) | 268 | 226 | 295 |
| kick on `OUT` when `HIT_OUT` toggles (mV) | 0.66 | 0.88 | 0.40 |
| `HIT_OUT` high during a write (`write_fired`) | 0 | 0 | 0 |
| delay from 1500 e- to `HIT_OUT` (ns) | 110.5 | 123.2 | 94.2 |

A write moves `INJ_EN`, whose gate wiring in the injection cell sits beside
`IN`. With the outline's first leads the excursion reached 1041 e- at ff and
fired `HIT_OUT` during the write, so you should not count hits while you write
a configuration. The figures come from `signoff run signoff/matrix2x2.toml` in
`.ci/run` on a clean clone of commit 573020d.

## Sizing a channel

`make size` runs the two sizing steps and rewrites `design/channel.toml`, which
you commit. `make build` and every fault copy draw from the committed file and
never size again, so a sizing change always lands as a commit of its own.

### gm/ID tables

`ometra gmid` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` (W = 1 um, one finger,
source and bulk at 0 V) in ngspice at the five corners, each with its own model
section of `cornerMOSlv.lib` and its temperature. Every (corner, kind, length)
runs in a folder of its own under `build/gmid/runs/`, with the kit's
`.spiceinit` beside the deck, one thread and a fixed seed. The 100 runs take
about 8 s on four cores. One table per corner and kind is written to
`build/gmid/CORNER_KIND.npz`.

| Axis | Points |
|---|---|
| L | 0.13, 0.2, 0.3, 0.5, 1, 2, 4, 8, 20 and 40 um |
| VGS | 0 to 1.35 V in 10 mV steps |
| VDS | 0.05 to 1.35 V in 50 mV steps |

The tables hold, per um of width, the drain current, gm, gds, the gate
capacitance and the gate-drain capacitance (each with the overlaps, which the
PSP model reports apart), the drain junction capacitance, the white channel
noise current and the flicker noise current at 1 Hz. gm/ID, gm/gds, fT and the
noise factor gamma are derived from them. `ometra.gmid.load(kind, corner)` reads
a table. Its `point(l, vgs, vds)` and `at_current(l, id_per_w, vds)` interpolate
linearly in VGS and VDS, in log(L), and in the logarithm of the quantities that
span decades. A length, voltage or current density outside the table raises an
error that names it and the table's range. Note that PSP's gm is the drain
terminal's, so gm/ID is meaningless for PMOS at a few pA/um, far below any bias
the model uses.

![gm/ID against current density at tt](doc/figures/gmid_tt.png)

The figure is drawn by `python3 doc/figures/plot_gmid.py` from the tables in
`build/gmid/`.

### ENC model

`ometra.enc` evaluates the ENC of a CSA whose output rises with a time constant
tau1 and falls with tau2, which is CR-RC shaping with unequal time constants.
A charge Q gives (Q/Cf) tau2/(tau2 - tau1) (exp(-t/tau2) - exp(-t/tau1)) at the
output. The integrals of series white and 1/f noise, of parallel white and 1/f
noise and of the feedback resistor's noise are derived once with sympy, from a
lower frequency edge to infinity, and evaluated with numpy. A source can carry
one extra pole, the low-pass of a bias line's capacitance. With tau1 = tau2 the
model reduces to the expression in "Noise - 2" of the lecture "Introduction to
Radiation Sensors Readout ICs and Measurements". Recomputed from first principles
at 300 K, the lecture's constants come out as 17.26, 1.40, 38.7 and 2000 against
its 17.36, 1.45, 40 and 2070. The sizing model no longer uses these closed
forms for its ENC (see below); they remain the hand check of the first sizing
and of `doc/figures/plot_enc.py`.

`ometra.model` models the channel at one corner, in steps: `Bias` solves
the operating points, `CompensationLoop` estimates the loop's range and the
baseline shift, `CsaNetwork` builds the CSA's small-signal network,
`NoiseReferral` injects every noise source into it, and `PulseResponse`
integrates the pulse through it; `Channel` puts them together. `Bias` biases
every device of the CSA and the column base from the reference currents through
the gm/ID tables, including the drain voltage of each mirror.

#### The CSA network

`ometra.response` holds the CSA as five nodes: `IN`, the fold node, `OUT`, the
Krummenacher tail node and the loop node. Each node carries the capacitance
that the model counts for it (the tables' gate, gate-drain and junction
capacitances, the detector, the injection capacitor at `IN`, the discriminator
pair's gate on `OUT`, the feedback capacitor from `IN` to `OUT`, the input
transistor's gate-drain capacitance from `IN` to the fold node, the loop
capacitor), and the output conductances of the devices on it. Four transistors
carry the signal with a large-signal law, a current times exp(change of VGS
over its current-to-gm ratio), as in weak inversion: the input transistor, the
cascode, and the two devices of the Krummenacher pair, whose tail current
splits between them. The reference device's drain current flows into `IN`, so
the discharge of the feedback capacitor is the pair's imbalance, delayed by the
tail node, which must move before the reference device takes more current. The
compensation loop drives the compensation source at `IN` from the loop node,
through the degenerated driver and the PMOS mirror.

The pulse is integrated with a fixed fourth-order Runge-Kutta step of a quarter
of the network's fastest time constant (at most 50 ps), with the bench's 1 ns
charge. The ENC of every source is the source's output noise integrated from
1 kHz to 100 GHz, as the noise bench does, through the linearised network's
transfer from the node it enters to `OUT`, over the peak per electron of a
200 e- pulse through the linearised network.

| Noise source | Where it enters the network |
|---|---|
| input transistor, fold source, filtered column fold line and its string | the fold node |
| cascode | from the fold node to `OUT` |
| output sink, filtered column output line and its string | `OUT` |
| fixed sink, column sink line, compensation source, its gate (diode and degenerated driver) | `IN` |
| Krummenacher reference device | from the tail node to `IN` |
| Krummenacher output device | from the tail node to the loop diode, whose mirror takes it from the loop node |
| Krummenacher tail, column Krummenacher line | the tail node |

A column-base line's noise is the noise of its diode, mirror and reference,
times the pixel device's gm over the diode's, squared, and low-passed by the
line's own capacitance or its filter (the string's channel resistance near zero
drain voltage times the MIM capacitance). The model counts channel and flicker
noise from the tables, and no induced gate noise. The rise and fall time
constants that `design/channel.toml` prints are the one-pole hand estimates,
(Cin Cout + Cin Cf + Cout Cf)/(gm Cf) and Cf times 2/gm of one pair device; the
network does not use them.

#### The pulse model's calibration

The network leaves three things to a fit: the tail node's capacitance, which
the devices give as 1.2 fF while the extracted channel adds about 11 fF of
wiring to that node; the wiring on `IN`, `OUT` and the fold node; and the
coupling from `OUT` to the tail node. `python3 -m ometra.calibrate
PULSE_POINTS PULSE_LATE` fits three factors, `TAIL_NODE_FACTOR`,
`WIRING_FACTOR` and `OUT_TAIL_FACTOR` in `ometra/model.py`, to one run of the
extracted `pulse` bench at tt, by damped Gauss-Newton steps on the relative
errors of four figures. The `pulse` deck writes `pulse_late.txt` for the fit,
the output 150 ns after each charge.

| Figure of the `pulse` bench at tt | Bench | Model with the committed factors |
|---|---|---|
| gain at 1000 e- | 25.641 uV/e- | -1.77 % |
| peaking time at 1000 e- | 37.92 ns | -0.45 % |
| peaking time at 10000 e- | 37.02 ns | +0.35 % |
| output 150 ns after 1000 e- | 16.69 uV/e- | +0.12 % |

The fit gives a tail-node factor of 11.19 (13.7 fF, against 1.2 fF of devices
and about 11 fF of wiring in the extracted netlist), a wiring factor of 0.412
and a coupling from `OUT` to the tail node of 1.27 fF (0.266 times the gate
capacitance of the pair device on `OUT`). The wiring factor is under 1 because the tables' junction
capacitance of a single 1 um finger overstates a device of several fingers; the
fit takes that up, not a wiring that the extraction lacks. The run is
`tests/cases/model_run/`, from `signoff run signoff/channel.toml --only spec`
on commit 6e8662d, which is the calibration's input and the held-out cases
below. `tests/test_model_pulse.py` holds the model's gain and peaking time at
1000 e- to the bench within 2 % and 1 %.

#### The model against the extracted channel

`tests/test_model_pulse.py` and `tests/test_model_noise.py` hold the model to
the recorded runs at points other than the fitted one. The table is written by
`python3 doc/model_table.py` from `tests/cases/model_run/` (the `signoff run`
of commit 6e8662d) and the committed sizing.

| Figure | | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ENC (e- rms) | model | 120.2 | 138.8 | 99.5 | 119.6 | 120.5 |
| | measured | 115.0 | 130.5 | 97.5 | 114.2 | 115.8 |
| gain at 1000 e- (uV/e-) | model | 25.19 | 23.09 | 27.60 | 25.22 | 25.19 |
| | measured | 25.64 | 23.45 | 28.28 | 25.70 | 25.61 |
| gain at 10000 e- (uV/e-) | model | 25.25 | 23.20 | 27.52 | 25.27 | 25.26 |
| | measured | 25.83 | 23.59 | 28.48 | 25.89 | 25.79 |
| peaking time, slowest charge (ns) | model | 37.8 | 46.5 | 29.2 | 37.2 | 38.0 |
| | measured | 37.9 | 46.5 | 29.1 | 37.4 | 38.0 |
| linearity error (%) | model | 0.05 | 0.38 | 0.83 | 0.05 | 0.06 |
| | measured | 0.96 | 0.74 | 0.71 | 0.99 | 0.90 |
| baseline shift at 10 nA (mV) | model | 2.56 | 3.51 | 1.74 | 2.51 | 2.63 |
| | measured | 1.32 | 1.57 | 1.08 | 1.20 | 1.47 |

| Comparison (limit) | tt | ss | ff | Held |
|---|---|---|---|---|
| gain at 1000 e- (5 %) | fitted | -1.52 % | -2.39 % | yes |
| gain at 10000 e- (5 %) | -2.26 % | -1.66 % | -3.36 % | yes |
| peaking time, slowest charge (10 %) | -0.3 % | +0.1 % | +0.3 % | yes |
| linearity error (0.3 points) | -0.92 | -0.36 | +0.12 | listed misses at tt and ss |
| baseline shift at 10 nA (30 %) | +94 % | +123 % | +61 % | listed misses |
| gain at 1000 e- with the Krummenacher and sink references doubled (5 %) | -2.07 % (change -3.41 % against -3.11 %) | | | yes |

The linearity misses come from the model's gain, which hardly grows from 1000
to 10000 e- where the bench's grows by 0.7 %. The baseline shift is an upper
estimate: the tables give the loop mirror's upper device (0.15 um by 40 um)
two to three times the output conductance that ngspice's operating point
gives (0.65 nS against 0.2 to 0.3 nS at tt), and
the search bounds the shift at 20 mV, far above either figure.

`tests/test_model_noise.py` holds each source's ENC to the noise bench's
breakdown at tt (`tests/cases/noise_run_tt`, the run of the CSA noise issue).
Every source above 30 e- lies within 10 %:

| Sources | Model (e-) | Measured (e-) | Error |
|---|---|---|---|
| input transistor | 50.56 | 51.35 | -1.5 % |
| fold source | 41.18 | 42.06 | -2.1 % |
| fixed sink at `IN` | 47.58 | 46.54 | +2.2 % |
| compensation source and its gate | 33.14 | 35.24 | -6.0 % |
| Krummenacher pair | 50.93 | 51.53 | -1.2 % |
| Krummenacher tail | 34.93 | 34.42 | +1.5 % |
| every source at `IN` together | 95.32 | 87.85 | +8.5 % |

Four smaller sources miss and are listed: the cascode (21.54 against 19.17 e-,
+12.4 %), the filtered fold line and its string (2.31 against 3.00 e-, whose
string also carries induced gate noise), the column sink line (36.19 against
16.32 e-) and the column Krummenacher line (24.51 against 14.28 e-); the two
lines are referred through the pixel device's gm over the diode's with the
diode's own pole alone.

The `noise` bench's post script holds the total to the row `enc_model`
(within 25 % at tt, ss and ff); the run above gives 4.5 %, 6.4 % and 2.1 %.
Two tests in `tests/test_size.py` hold the model without its three factors to
the schematic, and stay listed misses: the gain grows by 3.87 % from 1000 to
10000 e- in the model and by 1.53 % in the schematic at tt, and the baseline
shift at 10 nA is 2.56 mV in the model against 1.32 mV in the schematic.

### Sizing tool

`ometra size --cd 100f --tp 50n --current 5u` chooses the input transistor's
width and length (fingers of 1 um), the fold reference current, the output
branch reference, the Krummenacher and sink references, and the fold line's
filter. The input transistor is always an NMOS, because the netlister and the
layout generator draw only the NMOS-input folded cascode, and a PMOS input
stands in `signoff/pending`. It keeps 1.4 uA for the discriminator and 0.2 uA
for the trim DAC, and adds 5 % for mirror error to the channel's current at ff.
It runs in these steps, and prints its progress as it goes:

1. For every input transistor and output reference, at the Krummenacher and
   sink references of 10 and 15 nA, it takes the largest fold reference that
   fits the current budget and ranks the candidates by their worst ENC over the
   five corners.
2. On the 24 best, it tries every pair of Krummenacher and sink references of
   the table below whose compensation source keeps at least 0.2 of half the
   tail at every corner, again with the largest fold reference that fits, and
   ranks all by their worst ENC.
3. It leaves out the candidates whose small-signal peaking time at ss (1000 e-
   through the linearised network) lies more than 10 % over `--tp`, or whose
   fold pole misses its bound; both are quick to compute.
4. It checks the rest against the bounds, best ENC first. Candidates within
   1 % of the least worst ENC that holds every bound count as equal in noise,
   because the model's ENC lies 2 to 6 % from the noise bench with most of that
   shared by every candidate; of those it takes the one with the most
   peaking-time margin. The checks stop once the worst ENC leaves that 1 %,
   or after 12 candidates when none has held every bound.

   Before each check it gives the candidate the fold line's smallest filter
   (the smallest capacitor, then the shortest string) whose corner holds the
   row at every corner. The filter moves the ENC by under 1 e-, so the ENC
   does not rank it.

| Bound | Value |
|---|---|
| peaking time, greatest over 1000 to 10000 e- and over the corners | at most `--tp` |
| linearity error, greatest over the corners | at most 5 % (the specification's row) |
| fold-node pole over the closed-loop bandwidth, every corner | at least 1 (45 degrees of phase margin) |
| baseline shift at ss with `--leakage` (10 nA) | at most 20 mV |
| compensation source's standing current over half the Krummenacher tail, every corner | at least 0.2 |
| fold line's filter corner, every corner | at most 30 kHz (the row `fold_filter_corner`) |

The tool prints every bound's figure and margin for the written file. The
model's filter corner lies 23 to 34 % above the `filter` bench's, because its
string resistance leaves out body effect (against the bench's corners in the
CSA noise section), so that bound errs on the safe side.

The Krummenacher and sink references (nA) that the search tries are the pairs
that held the baseline at fast devices, 85 C and 1.08 V on the extracted
channel (`signoff sim signoff/channel.toml supply --corner ff --at temp=85 --at
vdd=1.08 --at iref_krum=... --at iref_sink=...`, commit 6e8662d, recorded in
`tests/cases/model_run/fast_hot_loop.txt`). The benches take the reference
currents and the detector capacitance as parameters for this.

| Krummenacher | Sink | Baseline at the fast-and-hot crossing (mV) | Tried |
|---|---|---|---|
| 7.5 | 10 | -10.07 | yes |
| 7.5 | 15 | +0.61 | yes |
| 7.5 | 30 | +4.55 | yes |
| 10 | 10 | -20.22 | no |
| 10 | 15 | -5.76 | yes (committed) |
| 10 | 30 | +3.03 | yes |
| 20 | 10 | -50.70 | no |
| 20 | 15 | -34.44 | no |
| 20 | 30 | -4.04 | yes |
| 30 | 45 | -3.11 | yes |
| 30 | 60 | -0.30 | yes |
| 40 | 45 | -14.93 | yes |
| 40 | 60 | -2.59 | yes |

The pairs of 30 and 40 nA were also run at ss with the `leakage` and `pulse`
benches: shifts of 0.82 to 2.14 mV at 10 nA, linearity errors of 2.88 to
3.70 % and peaking times of 34.8 to 36.9 ns (`doc/runs/loop_pairs_ss.txt`). The loop-margin bound keeps out
7.5/10 (0.07 in the model) and 40/45, which held the baseline but with little
room.

The fold line's filter is chosen from strings of one to three 0.15 um by 40 um
units and capacitors of 11 um by 60, 90 or 120 um. The strings stop at three
units, because the gate current of eight offset the line by up to 30 mV in the
CSA noise study.

The committed sizing reproduces: input 6 um by 0.2 um, fold 650 nA, output
200 nA, Krummenacher 10 nA, sink 15 nA, fold filter three units and 11 um by
90 um. Two other candidates held every bound within 1 % of the least worst
ENC, both with an output of 150 nA: input 4 um by 0.2 um (138.1 e-, 2.8 % of
peaking-time margin) and 4 um by 0.13 um (139.3 e-, 0.3 %). The committed one
has 138.8 e- and 6.9 % of peaking-time margin.

The file's first line names the command that wrote it. Its `[predicted]` tables
give the model's figures per corner and the ENC and peaking time with the
input mirror cut to a quarter, as the mirror fault plants it. A specification
that no candidate meets exits with status 1 and names the bound with the best
figure reached, for example `peaking time, greatest over the corners: at most
25 ns asked, best reachable 25.8 ns in the 3 candidates of least ENC` for `--cd
50f --tp 25n`, and `analog current: at most 500nA asked, best reachable
3.311uA at ff with the smallest fold reference, including 1.6uA for the
discriminator and trim DAC` for `--current 0.5u`. A garbled
argument, a missing table or a design outside the tables exits with status 2.
The search took 80 to 100 s here.

When you change the reference currents, change the parameters of the benches
with them; `test_benches_feed_the_committed_references` compares the two.

The search leaves some sizes to the template, and it prints each with its
reason as it ends (`size: set by hand: ...`): the cascode and output-line
filters, the Krummenacher pair and tail devices, the fixed sink's unit, the
fold-source unit, and the feedback capacitor, loop capacitor and loop devices.

### Two other sensors

The model was fitted to the 100 fF channel alone. To see how it holds away
from that point, the tool sized two other sensors, each design was built in a
clone of the project beside it, and the `noise` and `pulse` benches ran at tt
on its extracted netlist with the detector and the reference currents of that
design set as bench parameters:

    python3 -m ometra.cli size --cd 200f --tp 80n --out ../sensor200/design/channel.toml
    cd ../sensor200 && make build    # gm/ID tables copied from the project's build/gmid
    signoff sim signoff/channel.toml noise --corner tt --at cdet=200f --at iref_out=150n
    signoff sim signoff/channel.toml pulse --corner tt --at cdet=200f --at iref_out=150n

    python3 -m ometra.cli size --cd 50f --tp 26n --out ../sensor50/design/channel.toml
    cd ../sensor50 && make build
    signoff sim signoff/channel.toml noise --corner tt --at cdet=50f --at iref_out=250n --at iref_krum=40n --at iref_sink=60n
    signoff sim signoff/channel.toml pulse --corner tt --at cdet=50f --at iref_out=250n --at iref_krum=40n --at iref_sink=60n

`--cd 50f --tp 25n` cannot be met: the search ends with `peaking time,
greatest over the corners: at most 25 ns asked, best reachable 25.8 ns in the
3 candidates of least ENC`, because the feedback capacitor and the loop devices
are set by hand and the fastest loop references are 40 and 60 nA. The table
gives the design for 26 ns, the nearest that the tool reaches, and the one it
chose for 27 ns before the fold-pole screen was added (the same file as the
tool writes now for `--tp 27n`). The designs are those that the tool of commit
cd94c68 writes, and each was built and run in a clone of commit 6e8662d, whose
benches, netlister and layout generator are those of cd94c68. The lines that
the runs printed are in `doc/runs/sensors.txt`.

| | 200 fF, 80 ns | | 50 fF, 26 ns | | 50 fF, 27 ns | |
|---|---|---|---|---|---|---|
| chosen design | input 6 um by 0.2 um, output 150 nA, Krummenacher 10 nA, sink 15 nA | | input 6 um by 0.3 um, output 250 nA, Krummenacher 40 nA, sink 60 nA | | input 6 um by 0.3 um, output 250 nA, Krummenacher 30 nA, sink 45 nA | |
| figure at tt | model | measured | model | measured | model | measured |
| ENC (e- rms) | 143.0 | 137.2 | 114.0 | 114.9 | 111.7 | 111.8 |
| gain of 200 e- (uV/e-) | 23.62 | 24.10 | 24.59 | 25.31 | 25.04 | 25.65 |
| peaking time, slowest charge (ns) | 59.2 | 70.0 | 21.3 | 20.8 | 22.1 | 21.8 |
| linearity error (%) | 0.87 | 1.06 | 0.71 | 1.72 | 0.64 | 1.30 |

The ENC holds within 4.2 % and the gain within 3 % for all three. The peaking
time holds within 2.1 % for the fast designs, but the model's peaking time
for the 200 fF design is 15 % short: its slowest charge is 3000 e- at 70.0 ns,
against 57.6 ns for 1000 e-, while the model's peaking time barely moves with
the charge. The model's linearity lies 0.2 to 1.0 points under the bench's,
as on the fitted design. The designs were run at tt alone, so their
peaking times at ss, which their `--tp` bounds, were not measured.

![ENC against detector capacitance](doc/figures/enc_cd.png)

The figure is drawn by `python3 doc/figures/plot_enc.py` from the committed
sizing and the tables in `build/gmid/`.

## Testbenches

Every bench is a plain ngspice deck in `benches/`. `signoff` runs it on the
extracted netlists at the five corners of the specification, with the kit's
models for that corner. The column base runs from its own supply (`VCOL`), so
`VDDA` carries the channel's current alone.

The detector is a 100 fF capacitor from node `DET` to ground. The collected
charge is an ideal current pulse drawn out of `DET`, as the sensor collects
electrons, with a 0.9 ns flat top and 0.1 ns ramps. A charge of N electrons is
therefore a pulse of N x 1.602e-19 C over 1 ns, and the CSA output rises. The
pulse starts 20 ns into the transient.

The transient noise sources sit at the CSA input, a series voltage source from
`DET` to `IN` and a parallel current from `IN` to ground. The benches
`noise_check`, `timewalk` and `pileup` run them at the levels fitted to .noise
(see the section on transient noise below). In `noise` (its gain pulse),
`pulse`, `threshold`, `fire`, `leakage`, `supply_step` and `injection_check`
they stay at zero amplitude and time step, which ngspice treats as no source,
because those figures are mean responses. Note that `signoff` still lists
these zero sources as "decks with trnoise".

| Bench | Figures | Method |
|---|---|---|
| `supply` | `analog_current_ua`, `supply_code`, `analog_current_least_ua`, `baseline_offset_mv` | an operating point at each of the 16 trim codes; the post script reports the code that draws the most, its current and its baseline |
| `supply_column` | the figures of `supply` | the `supply` deck with the column base feeding four channels, a column of the 4x4 matrix; the three other channels run from their own supply at code 8, so the figures are those of the measured channel; run at fast devices, 85 C and 1.08 V |
| `column16` | the figures of `supply` | the same with 16 channels on the column base; no row reads it, so you run it with `signoff sim` |
| `filter` | `fold_filter_khz`, `cascode_filter_khz`, `output_filter_khz`, and each line's offset from its diode node in mV | AC sweep from 0.1 Hz to 100 MHz with a small-signal part on the fold, cascode and output reference currents; the -3 dB point of each line over the diode node that feeds it, then an operating point |
| `noise` | `enc_e`, `output_noise_mv`, `gain_uv_per_e`, `low_decade_pct`, `high_decade_pct`, `enc_part_<group>_e`, `enc_model_e`, `enc_model_error_pct` | .noise at `OUT` without sensor leakage, from 1 kHz to 100 GHz (40 points a decade), integrated to an rms voltage and divided by the gain of a 200 e- pulse in the same deck; ngspice's per-device summary split by schematic role and group; the post script evaluates the sizing model for the committed sizing at the run's corner, and leaves it out at a corner crossing, which its tables do not hold |
| `pulse` | `peaking_time_ns`, `linearity_error_pct`, `gain_mv_per_ke`, `fit_intercept_mv` | ten transients from 1000 to 10000 e- in steps of 1000 e-; the deck also writes the output 150 ns after each charge (`pulse_late.txt`), which the sizing model's calibration reads |
| `leakage` | `baseline_shift_mv`, `baseline_shift_15na_mv` | DC sweep of the leakage drawn out of `DET`, from 0 to 15 nA |
| `fire` | `fires_1500`, `fires_500`, `hit_at_opening_<charge>_v`, `fire_delay_1500_ns`, `tot_1500_ns` | two transients of 700 ns at trim code 8, 1500 e- and 500 e- arriving at 100 ns; the post script judges `HIT` by the firing rule below |
| `injection_check` | `injection_error_pct`, `injected_peak_mv`, `ideal_peak_mv` | two transients of 3.2 us with `INJ_EN` closed: 3000 e- through the injection capacitor (`VCAL` rises over 1 us and falls at 3 us by 3000 e- over the typical capacitance), then the same charge as an ideal current pulse at 3 us; the peaks above the baseline compared |
| `trip_sweep` | `trip_code_<code>`, `baseline_offset_mv` | an operating point, then a DC sweep of `VTH` at each of the 16 codes; run with `--samples` on the schematic, outside `signoff run` |
| `threshold` | `threshold_e`, `threshold_untrimmed_e`, `threshold_delay_ns`, `code`, `static_threshold_mv`, `trip_code_<code>`, `baseline_offset_mv`, `threshold_step_mv` | one mismatch sample a run: one DC sweep over the 16 codes with `VTH` on a servo that holds `HIT` at half the supply, the code whose trip point is nearest `VREF`, then ten transients of 420 ns bisecting the charge from 0 to 3000 e- at that code and ten more at code 8 (see the section on threshold and trim) |
| `supply_step` | `supply_step_e_per_mv`, `pixel_step_e_per_mv`, their signed values, `gain_uv_per_e` | three transients of 350 ns: a 200 e- pulse for the gain, then a 10 mV step with a 1 ns edge on `VDDA` and `VCOL` together, then on `VDDA` alone |
| `noise_check` | `trnoise_error_pct`, its signed value, `transient_rms_mv`, `noise_rms_mv`, `band_low_khz`, `band_high_mhz`, `window_scatter_pct` | .noise at `OUT`, then a transient of 11 us with the noise sources on and no charge; the rms of `OUT` about its mean from 1 to 11 us against .noise integrated from 100 kHz to 250 MHz |
| `timewalk` | `fire_delay_ns`, `fire_delay_10000_ns`, `time_walk_ns`, `fired_<charge>`, `lead_rms_<charge>_mv` | two transients of 1.35 us with the noise sources on, at trim code 8 and the operating threshold: 1500 e- and 10000 e- arriving at 1 us, judged by the rule of a charged pixel in a window that opens at 0.95 us |
| `pixel` | `fires_1500`, `fires_500`, `masked_fires_1500`, `config_errors`, `vcal_in_e_per_v`, `latch_write_excursion_e`, `latch_write_shift_e`, `hit_kick_mv`, `write_fired` and more (see the section on the pixel) | `signoff/matrix2x2.toml`: one pixel on one column base; the configuration written through the latches by data and strobe waveforms with `VCAL` low, then three transients of 1.6 to 2.7 us: 1500 e-, 500 e-, and 1500 e- with `MASK` written to 1; the 500 e- run writes `INJ_EN` = 0 afterwards and steps `VCAL` by 1.2 V |
| `pileup` | `second_hit`, `detect_window_ns`, `isolated_fired`, `isolated_delay_ns`, `first_delay_ns`, `hit_at_second_v`, `lead_rms_mv`, `tot_40000_ns`, `recovery_ns`, `out_peak_v`, `out_baseline_v` | threshold set for 600 e-; with the noise sources on, 800 e- alone at 1 us, then 40000 e- at 1 us and 800 e- 25 ns later (transients of 1.5 us); without noise, 40000 e- alone (13 us) |

The post scripts `benches/noise_post.py`, `benches/pulse_post.py`,
`benches/supply_step_post.py`, `benches/supply_post.py` and `benches/fire_post.py`
read the files that their decks write into the
run folder, and compute the figures with `ometra.measure`. The noise spectrum
is integrated with the density taken as a power law between points. The noise
post script fails the run when the lowest or the highest decade holds 1 % or
more of the noise power, because the band would then cut off part of the noise.
The band reaches 100 GHz because the induced gate noise of the Krummenacher
device whose gate is on `OUT` put more than 1 % of the power into 1 to 10 GHz
once the low-frequency noise fell. Above 1 GHz the output density falls as about
f^-0.9, so the highest decade now holds 0.36 to 0.51 % over the five corners on
the extracted channel, and 0.84 % on the schematic at tt (`signoff sim
signoff/channel.toml noise --schematic --corner tt`), where `OUT` carries no
wiring capacitance.

The noise bench also writes ngspice's summary of the output noise of every
device over the band (`noise_sources.txt`). `ometra.noise_sources` matches each
device of the bench's `cells.spice` to its schematic role, by its model, gate,
bulk and the unordered pair of drain and source, against the netlister's own
text of `channel` and `column_bias`. A role is the device's instance name
prefixed by its cell, as in `channel.input` or `column_bias.fold_diode`, and all
fingers and series units of a device share it. The module refuses a device that
maps to no role, two roles with one signature, a role without a device, and
device totals that do not add in quadrature to ngspice's total within 0.1 % of
the power. A device's own terms must add to its total within 0.1 % as well,
give or take the cross product of its drain noise and its induced gate noise,
which PSP correlates. The trim DAC's fixed switch, held on hard, showed 0.5 %
of such a cross term. The post script prints the ENC of each group of the module's `GROUPS`
as `enc_part_<group>_e` and writes every role with its model noise terms (`idid`
channel noise, `igig` induced gate noise, `flicker`, ...) to
`noise_sources_table.txt` in the run folder. Every role of the netlister must
stand in one group, which a test checks. The kit's MIM capacitor holds a 55 mOhm
series resistor, so the capacitors stand in groups too, at 0.1 e- or less. The
user guide's CSA noise section gives the groups at every corner.

Every bench holds `VTH` at `VREF` plus 16.6 mV, `INJ_EN` open, `VCAL` at `VSS`
and the trim code at 8 unless its method says otherwise, and feeds the
discriminator line with 170 nA and the trim line with 13 nA. The reference
currents and the detector capacitance are parameters of every deck
(`iref_fold`, `iref_cas`, `iref_out`, `iref_krum`, `iref_sink`, `iref_disc`,
`iref_trim` and `cdet`), so you run another design or a changed tail with
`signoff sim ... --at iref_krum=20n --at iref_sink=30n` rather than an edited
copy of the deck.

A pixel has fired when `HIT` is above `VDDA`/2 at any time in a window that
opens 50 ns after the operating point, before the charge, and closes at the
transient's end (the `threshold` bench opens its window at 10 ns). The charged pixel of `fire` counts as fired only if `HIT` was
below `VDDA`/2 from the opening until the charge and rose above it after the
charge, so a `HIT` stuck high fails `fire_1500`. The 500 e- run keeps the plain
rule, in which a `HIT` high at the opening counts as fired, so a stuck `HIT`
fails `quiet_500` as well. `ometra.measure.firing_levels` and
`ometra.measure.fired` apply the rule, and `benches/fire_post.py` reads the
waveforms that the deck writes.

The peaking time runs from the start of the current pulse to the maximum of
`OUT`, and the figure is the greatest over the ten charges. The linearity error
is the greatest deviation of the peak amplitude (maximum less the baseline
before the pulse) from the least-squares line, in percent of the line at that
charge. The baseline shift is the magnitude of the change of `OUT` at 10 nA of
leakage against none. The signed shifts are printed too.

### Supply step

A step on the analog supply reaches the CSA as a false charge. The pixel's fold
source has its source on `VDDA` and its gate on `VBP_FOLD`, so a step dV of
`VDDA` alone changes the fold current by gm_fold dV. The input transistor must
absorb that current, which acts like a series voltage of gm_fold dV / gm_in at
`IN`. The output then moves as if a charge (gm_fold / gm_in) Cin dV had
arrived, where Cin holds everything from `IN` to AC ground, the feedback
capacitor included. In a matrix the column base and the pixels share one
analog supply, and the filter capacitors return to it, so the bias lines move
with a step of the whole supply.

The `supply_step` bench steps the supplies 50 ns into each transient, from the
operating point. Its post script takes the greatest deviation of `OUT` from its
level at the step within the 300 ns after it (`ometra.measure.step_excursion`).
It divides that deviation by the gain of the 200 e- pulse, measured the same
way, and by the 10 mV step, and prints the magnitude and the signed value in
electrons per mV. A positive value acts like collected electrons. The post
script fails the run when a file is missing or garbled, when a supply did not
move as its transient intends, or when the greatest deviation lies within 1 ns
of the window's end. With the window stretched to 2 us at the five corners, on
the channel before the bias-line filters, the greatest deviation lay 29 to 66 ns
after the step, and nothing after 350 ns came above 35 % of it.

| Figure (e- per mV, signed) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `VDDA` and `VCOL` together | -53.6 | -59.9 | -47.6 | -52.4 | -54.2 |
| `VDDA` alone | 204.0 | 210.9 | 189.0 | 199.4 | 206.6 |

A step of 1 mV on the whole analog supply therefore costs about 50 to 60 e-,
with the sign of a dip, and the own row `supply_step_charge` holds it under
100 e- per mV at every corner. A step of the pixel's `VDDA` alone, such as a
local drop, costs about 200 e- per mV, so 5 mV of it reaches the 1000 e-
threshold. A filter capacitor returned to the wrong rail would let the fold
source see the whole step and give about the second figure for the first.

At tt the sizing model gives 21.90 uS for the fold source, 73.48 uS for the
input transistor and 127.7 fF at `IN` with the feedback capacitor, so the hand
value is 237.5 e- per mV against the 204.0 that the bench measures (14.1 %
under). `test_pixel_step_against_hand_calculation` in `tests/test_benches.py`
runs the bench at tt and holds it within 25 % of the hand value, which still
catches a factor of 2. On the channel before the filters the bench came out
7.7 % under the hand value. That gap was taken apart at tt on copies of the
extracted netlist, in runs that are not part of the project. ngspice's
operating point gave the same gm values as the model within 0.3 %, and a
3200 e- charge the same gain as the 200 e- pulse within 0.1 %. A current step
of gm_fold times 10 mV driven into the fold node gave 6.3 % under the hand
value, and the cause of that difference was not isolated. The fold source's
own output conductance added 3.2 %, the lift of `VBP_FOLD` through its
gate-source capacitance took about 3 %, and the other paths from `VDDA` about
2 %. The larger gap on the committed channel was not taken apart.

## Transient noise, time walk and pile-up

ngspice does not simulate the noise of the devices in a transient, so the
transient benches add it at the CSA input as two sources that stand for all of
the channel's noise: a series voltage between the detector node `DET` and `IN`,
and a parallel current from `IN` to ground. This section tells you how their
levels are set, how they are checked, and what the two stretch benches that
need them measure. The figures come from `signoff run signoff/channel.toml` on
commit 3837d31.

### The noise sources

`python3 benches/fit_noise_sources.py` reads the run folder of the `noise`
bench at tt (`signoff sim signoff/channel.toml noise --corner tt` writes it)
and writes `benches/noise_sources.inc`, which the noisy benches include. The
bench writes the output spectrum and the spectrum referred to its charge
source (`inoise_spectrum`, in A/rtHz). The series source drives only the
detector capacitance, so together the two sources give an input-referred
density of S_par + (2 pi f C_det)^2 S_ser. The script fits the two white levels
to the referred spectrum from 10 kHz to 250 MHz by least squares on the
relative error, each point weighted by its share of the output power per unit
of log frequency, and then holds every decade that carries 5 % or more of the
band's output power to within 15 %. A spectrum that two white levels cannot
describe is refused with a message that asks for a 1/f corner, and no file is
written.

| Fitted to the `noise` bench at tt | Value |
|---|---|
| series source, between `DET` and `IN` | 22.97 nV/rtHz |
| parallel source, from `IN` to ground | 54.24 fA/rtHz |
| value held for | 2 ns, so the sources reach to 250 MHz |
| output rms from 10 kHz to 250 MHz, fitted against .noise | 2.867 against 2.882 mV |

| Decade | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 10 MHz | 10 to 100 MHz | 100 to 250 MHz |
|---|---|---|---|---|---|
| share of the output power | 3.6 % | 25.1 % | 44.4 % | 25.3 % | 1.6 % |
| fitted against measured power | 0.670 | 0.972 | 1.040 | 0.990 | 0.574 |

No 1/f corner is needed. A parallel 1/f term, fitted the same way, raised the
lowest decade to 1.33 times its power and moved the band's rms by 0.2 %
(a scratch fit from 50 kHz to 500 MHz, not part of the project). The
input-referred spectrum rises below 10 kHz, but that region holds 0.45 % of
the output power.

Each source holds a Gaussian value for 2 ns, drawn by ngspice's `trrandom`, so
its one-sided density is 2 sigma^2 times 2 ns up to about 100 MHz and falls as
sinc^2 above. The benches use `trrandom` and not `trnoise`, for two reasons
found while building them. ngspice 45 seeds the generator of `trnoise` from the
process id, and neither `.option seed` nor `rndseed` in `.spiceinit` makes a
`trnoise` waveform repeat, so a bench with `trnoise` gives another figure on
every run. `trrandom` follows the run's `.option seed`, which `signoff` sets,
so every noisy figure repeats exactly. A `trrandom` current source, however,
does not give its amplitude in ngspice 45: about 1.5 % of it in a scratch deck
of a 1 nA source on 1 MOhm, and a constant value in a deck of the reviewer of
this part. The parallel source is therefore a `trrandom` voltage on a node of
its own, `NPAR`, that drives a 1 nS transconductance into `IN`.
`test_sources_against_ngspice` in `tests/test_noise_benches.py` runs the
benches' source lines alone in ngspice and holds their densities to the fit
within 10 % (0.1 % and 0.2 % of the density today).

The source levels are fitted at tt and used at every corner. When you change
the channel, run the `noise` bench at tt and the fit script again, and commit
the include file with the spectra in `tests/cases/noise_fit_tt/`, which
`test_committed_sources_follow_the_recorded_run` compares with it.

### The check on a static case

The `noise_check` bench runs .noise and then a transient of 11 us with the
noise sources on and no charge. Its post script takes the rms of `OUT` about
its mean from 1 us, after the sources have settled the CSA, to 11 us, and
integrates .noise of the same run over the band that this transient resolves,
from 1/(10 us) = 100 kHz to 1/(2 x 2 ns) = 250 MHz. The row `trnoise_check`
holds the two within 20 % at tt.

| Figure at tt | Value |
|---|---|
| transient rms of `OUT`, 1 to 11 us | 2.8212 mV |
| .noise rms, 100 kHz to 250 MHz | 2.8294 mV |
| `trnoise_error_pct` | 0.29 % |
| scatter of the rms of a 10 us window (one standard deviation) | 5.6 % |

The same check at every corner, with the sources fitted at tt, is the stretch
row `trnoise_check_corners`. It shows how far the tt sources stand for the
channel's noise elsewhere: 13.8 % too much noise at ff and 7.1 % too little at
ss.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| transient rms (mV) | 2.8212 | 2.7042 | 3.0356 | 2.8285 | 2.8199 |
| .noise rms, 100 kHz to 250 MHz (mV) | 2.8294 | 2.9104 | 2.6678 | 2.8142 | 2.8461 |
| error (%) | -0.29 | -7.09 | +13.79 | +0.51 | -0.92 |
| scatter of the window (%) | 5.6 | 6.5 | 4.7 | 5.7 | 5.6 |

The scatter is the standard deviation that a window of this length gives the
rms of Gaussian noise with this spectrum, computed from the spectrum by the
post script. The 0.29 % is therefore partly luck of the fixed seed: on
another seed the check would read within about 11 % in 95 cases of 100
without any change of the sources. A window long enough to bring the scatter
to 2 % would take about 80 us of transient, about 4 minutes on one thread,
against 34 s today.

### Time walk

The `timewalk` bench injects 1500 e- and 10000 e- at trim code 8 with the
threshold step of the operating threshold, 16.6 mV, and the noise sources on.
The charge arrives 1 us into the transient, once the sources have brought the
CSA's noise to its steady level (at 100 ns it is about 86 % of it, a finding
of the review of this part), and the bench prints the rms of `OUT` over the
500 ns before the charge, 2.96 mV at tt. The stretch row `fire_delay` asks for
`HIT` within 25 ns of the charge.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 1500 e- to `HIT`, stretch row `fire_delay` (ns) | 99.2 | 111.4 | 82.5 | 103.3 | 95.2 |
| 10000 e- to `HIT` (ns) | 57.7 | 60.0 | 54.1 | 59.3 | 56.0 |
| time walk from 10000 to 1500 e- (ns) | 41.5 | 51.4 | 28.4 | 44.0 | 39.1 |
| 1500 e- to `HIT` without noise, `fire` bench (ns) | 96.0 | 106.8 | 80.9 | 100.3 | 91.6 |
| rms of `OUT` before the charge (mV) | 2.96 | 2.66 | 3.35 | 2.97 | 2.96 |

The stretch row is missed at every corner, by a factor of 3.3 to 4.5. The CSA is
not what is slow: at tt a 1500 e- charge takes `OUT` past the static trip
point, 16.5 mV above the baseline, 7.4 ns after the charge, and 10000 e- takes
it there in 2.4 ns. The delay is the discriminator's. At rest the
pre-amplifier's high-impedance output `PRE_VTH` sits at 81 mV, and the gain
stage trips only when it has risen to about 200 mV. The pair's 400 nA tail,
less what a small overdrive unbalances, charges that node by about 3 mV/ns for
1500 e- and at most 7 mV/ns for 10000 e-, so `HIT` rises 54 to 87 ns after
`OUT` has crossed the threshold (copies of the run folder at tt of the bench's
first version, which charged at 100 ns, with the inner nodes written out).
With the discriminator line doubled (`IREF_DISC` 340 nA) 1500 e- fired after
59.4 ns, and with it quadrupled after 39.1 ns. The discriminator draws about
0.5 uA today (3.540 uA of analog current at tt at the code that draws least,
in the sign-off status below, less 2.919 uA for the CSA alone in the sizing
table and about 0.1 uA for the trim DAC's fixed branch), so the fourfold line
would add about 1.5 uA, past the 0.97 uA that the current row leaves at the
fast-and-hot crossing (4.03 uA). The fourfold case also moved the CSA's peak
for 1500 e- from 20 to 46 ns through the pair's kick on `OUT` (copies of the
run folder, the threshold step unchanged). Reaching 25 ns needs a discriminator
whose first node swings far less, or positive feedback, and it must be traded
against the peaking time and the threshold spread, which the present pair
holds with little margin. The stretch row gates nothing, and it stays missed
in this release.

The figure of the row is one draw of the noise, and the seed, with it the
noise waveform at the input, is the same at every corner. To see how much the
draw moves it, the bench was run 20 times at tt on copies of the run folder
with the noise sequence delayed by 0, 37, ..., 703 ns (so that it still ran
300 ns or more before the charge): 1500 e- fired after 96.7 ns on average,
with a standard deviation of 6.8 ns, from 88.9 to 112.1 ns, against 96.0 ns
without noise. Neighbouring draws overlap in time, so they are not fully
independent.

### Pile-up

The `pileup` bench injects 40000 e- and, 25 ns later, 800 e-, with the
threshold set for 600 e- and the noise sources on, and prints `second_hit`.
The second charge counts as detected if `HIT` rises a second time, after
having been low for 5 ns, no later than an isolated 800 e- charge takes to
fire plus 50 ns (154 to 187 ns over the corners). The window is not 25 ns,
because the discriminator needs 104 to 137 ns for an isolated 800 e- charge,
so a 25 ns window would miss a second hit even in a front end that recovered
at once. `second_hit` reads 0 at every corner, which is the expected result
of a time-over-threshold front end: `HIT` stays high for about 3 us after
40000 e-, and the second charge only adds to that time. The stretch row
`pileup` gates nothing. The project's row `pileup_isolated` requires that an
isolated 800 e- charge fires at the bench's setting, so that the 0 means what
it says. The analysis and the
figures per corner are in the datasheet's pile-up section,
`doc/datasheet/pileup.md`.

## Sign-off status

`signoff run signoff/channel.toml` ends in `SIGNOFF OPEN`. DRC, LVS and
extraction pass for `channel`, `column_bias`, `discriminator`, `trim_dac` and
`injection`, and every row whose bench exists is met at all five corners, the
threshold rows over 40 mismatch samples at tt. The rows that stand in
`signoff/pending` are those whose bench or cell is not built yet. The figures
below come from the run on commit 573020d, the first with the pixel's outline
drawn into the channel (`.ci/run` on a clean clone, held to two cores;
`build/signoff/channel/spec/values.csv` and the post scripts' logs).

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ENC without sensor leakage (e- rms) | at most 150 | 116.7 | 132.3 | 98.9 | 115.8 | 117.4 |
| peaking time (ns) | at most 50 | 38.9 | 49.0 | 29.8 | 38.4 | 39.0 |
| linearity error (%) | at most 5 | 1.01 | 0.81 | 0.76 | 1.03 | 0.95 |
| baseline shift at 10 nA (mV) | at most 20 | 1.32 | 1.57 | 1.08 | 1.20 | 1.47 |
| analog current at the code that draws most (uA) | at most 5 | 3.711 | 3.492 | 3.978 | 4.094 | 3.678 |
| sizing model against .noise (%) | at most 25, at tt, ss and ff | 3.06 | 4.95 | 0.62 | | |
| threshold dispersion after trim (e- rms), 40 samples, codes found at the temperature of the run | at most 70, at tt | 48.0 | | | | |
| mean threshold (e-), 40 samples | 900 to 1100, at tt | 1015.6 | | | | |
| fold filter corner (kHz), own row | at most 30 | 14.4 | 10.4 | 20.6 | 11.7 | 17.0 |
| whole-supply step (e- per mV), own row | at most 100 | 62.2 | 69.1 | 55.8 | 61.0 | 62.8 |
| 1500 e- fires, own row `fire_1500` | 1 | 1 | 1 | 1 | 1 | 1 |
| 500 e- stays quiet, own row `quiet_500` | 0 | 0 | 0 | 0 | 0 | 0 |
| injection against an ideal pulse (%), own row, tt only | -5 to 5 | 4.46 | | | | |
| threshold of the sample without mismatch (e-), own stretch row | 900 to 1100 | 1010.7 | 981.4 | 1016.6 | 1028.3 | 987.3 |
| transient noise against .noise (%), tt only | at most 20 | 1.84 | | | | |
| isolated 800 e- fires at the pile-up setting, own row `pileup_isolated` | 1 | 1 | 1 | 1 | 1 | 1 |
| 1500 e- to `HIT` with noise (ns), stretch row `fire_delay` | at most 25 | 103.2 | 116.0 | 86.2 | 107.5 | 99.0 |
| transient noise against .noise (%), stretch row `trnoise_check_corners` | at most 20 | 1.84 | 8.35 | 11.72 | 1.05 | 2.47 |
| 800 e- seen 25 ns after 40000 e-, stretch row `pileup` | 1 | 0 | 0 | 0 | 0 | 0 |

Sensor leakage raises the ENC. With 10 nA of leakage the channel's own noise
rises above 150 e- at tt, and the leakage's shot noise adds to that. This
comes from a case run outside the project's benches, on the extracted channel
at tt with a noiseless 10 nA source drawn from `IN`.

Against the channel without the outline (commit e14c96b, the same figures as
commits 31b4b3f, 3837d31 and 7552c6a), the 5.3 fF that the outline adds to
`IN` raise the ENC by 1.4 to 1.8 e-, the slowest peak at ss from 46.5 to
49.0 ns and the linearity error by 0.04 to 0.07 %, and lower the gain by 1.5 %.
The leads from the ports to the channel's edge raise the whole-supply step from
51.5 to 64.3 e- per mV to 55.8 to 69.1 e- per mV.

The stretch rows `fire_delay` and `pileup` are missed at every corner (see
the section on transient noise, time walk and pile-up). The stretch row
`enc_stretch` (at most 100 e-) is missed at every corner but ff, and the
stretch row `injection_check_corners`, which holds the injection
comparison at every corner, is missed at ss (14.0 %) and ff (-5.09 %). The
bench computes its `VCAL` step from the typical MIM capacitance, and the kit's
MIM corners move the capacitance by 10 % at ss and ff while the CSA's gain moves
the other way, so only the tt figure is a check of the injection circuit. At tt
the injected peak is 4.46 % above the ideal one, about the 0.28 fF that the
extraction finds between the plate's wiring and `IN` beside the 6.32 fF
capacitor (4.4 %).

The same run prints these figures beside the rows:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| charge gain, 200 e- pulse (uV/e-) | 25.26 | 23.12 | 27.84 | 25.32 | 25.23 |
| output noise (mV rms) | 2.947 | 3.058 | 2.753 | 2.932 | 2.963 |
| lowest and highest decade of the noise (%) | 0.45, 0.85 | 0.62, 0.90 | 0.30, 0.77 | 0.45, 0.87 | 0.45, 0.83 |
| ENC of the discriminator, the injection and the trim DAC (e- rms) | 9.2, 1.1, 0.5 | 10.3, 1.4, 0.6 | 7.8, 0.8, 0.4 | 9.2, 1.1, 0.5 | 9.2, 1.1, 0.5 |
| ENC predicted by the sizing model (e- rms) | 120.2 | 138.8 | 99.5 | 119.6 | 120.5 |
| baseline shift at 15 nA (mV) | 1.63 | 1.92 | 1.35 | 1.47 | 1.84 |
| analog current at the code that draws least (uA) | 3.540 | 3.365 | 3.757 | 3.545 | 3.520 |
| trim code that draws most | 15 | 15 | 15 | 3 | 15 |
| delay from the 1500 e- charge to `HIT` (ns) | 100.0 | 111.4 | 84.5 | 104.6 | 95.6 |
| time over threshold of 1500 e- (ns) | 338.7 | 414.6 | 272.9 | 337.6 | 338.8 |
| step of `VDDA` alone (e- per mV) | 215.0 | 224.0 | 197.4 | 210.0 | 217.9 |
| cascode and output filter corners (kHz) | 56, 141 | 37, 75 | 88, 261 | 47, 129 | 64, 152 |

The worst linearity point and the slowest peak are at 1000 e- at every corner.
At sf the code that draws most, 3, puts the discriminator's static trip point
close to the baseline, and the output inverter sits near mid-rail, at the
limit that its pull-up allows. Against the CSA alone (the run of commit
1ba5f81), the complete channel moved the ENC by -0.9 to -1.2 e- (the slower
rise integrates less series noise, and the discriminator adds 8 to 10 e- in
quadrature), the linearity error from 0.17 to 0.24 % up to 0.71 to 0.99 %, and
the peaking time from 28.3 to 37.9 ns at tt and from 35.0 to 46.5 ns at ss. The
peaking time left 7 % of margin at ss, and leaves 2 % with the pixel's outline. The `fire` bench shows that the
discriminator is slow: 1500 e- reaches `HIT` 81 to 107 ns after the charge, so
the stretch row `fire_delay` (25 ns) will be missed when its bench is built.

The project adds rows of its own. `baseline_fast_hot` holds the CSA output
within 20 mV of `VREF` without sensor leakage, with fast devices at 85 C and
1.08 V (-5.8 mV in the same run), and `analog_current_fast_hot` applies the
5 uA limit at that crossing, where gate current through the column base's
filters is largest (4.03 uA at the code that draws most). `fold_filter_corner`,
`supply_step_charge`, `fire_1500`, `quiet_500`, `injection_check` and the
stretch row `threshold_nominal` are in the table above. The corner crossings
are described in `doc/crossings.md`, run on the complete channel of commit
e14c96b. Two of them miss the peaking-time row, which no sign-off corner
reaches: at ss, 85 C and 1.08 V with MIM bcs the slowest peak comes after
51.4 ns, and at ff, 85 C and 1.08 V after 50.7 ns. On the channel with the
pixel's outline (commit 573020d) they read 54.3 ns and 52.6 ns.
`signoff/pending` holds them as `ometra:crossing:peaking_hot`.

The mirror fault of the specification is planted by
`tests/faults/mirror_quarter.patch`, which cuts the pixel's fold mirror from
four units to one in `design/channel.toml`. The faults check catches it twice,
as `mirror_quarter_enc` (`spec:enc`, 129.7 to 174.3 e-, four corners over 150 e-) and `mirror_quarter_peaking`
(`spec:peaking_time`, 86.8 to 124.5 ns, all five corners over 50 ns, on commit 573020d). The fault `guard_ring_deleted` is caught by
the guard ring rule, which the faults check runs as a command. The fault
`trim_msb_open_lvs` (`tests/faults/trim_msb_open.patch`) draws the drain of the
trim DAC's MSB switch on a net of its own in the layout generator only, and
LVS fails on `trim_dac` and `channel`. The same patch is held to the
dispersion row as `trim_msb_open_dispersion`, which reads 252.7 e- rms on commit 573020d (see the
section on threshold and trim).

| Cell | Size | Wiring capacitance |
|---|---|---|
| `channel` | 42.6 um x 65.0 um | 16.9 fF on `IN`, 9.1 fF on `OUT` (11.7 fF and 8.8 fF before the pixel's outline) |
| `pixel` | 57.4 um x 66.0 um | the channel's, and the logic column's own |
| `column_bias` | 48.1 um x 91.2 um | on bias nets and the filter strings |

## CI time

A whole `.ci/run` on a fresh clone of commit 573020d, held to two cores with
`taskset -c 0,1` and run with an empty `HOME`, took 2874 s, 47.9 minutes
(2426 s on commit c3f6930, before the pixel, on an earlier machine). The
pixel's work took 2586 s on that earlier machine, before four small mends
whose run here gave the same figures, so this machine is about 10 % slower. The plan's budget is 60 minutes
on two cores, and the 2x2 and 4x4 matrices are still to come, which the plan
estimates at 4 and 10 minutes together with the pixel. The table gives the
stages of that run and the simulations in each.

| Stage | Runs | Two cores |
|---|---|---|
| install, gm/ID tables, build and the guard ring rule | 100 DC sweeps, 9 cells drawn (the pixel around the channel drawn for `channel.gds`), 3 layouts checked | about 34 s (the total less the stages below) |
| pytest | 692 tests, of which the repeat tests run `noise`, `pulse` and `leakage` twice at tt (26 transients) and `timewalk` twice (4 noisy transients of 1.35 us), the hand checks run `supply_step` (3 transients), `fire` (2 transients) and `pileup` (3 transients) at tt, one test runs the noise sources alone in ngspice (200 us of two sources), four tests run `ometra size` whole (80 to 100 s for the committed sizing), `tests/test_threshold.py` runs the threshold bench 11 times on stub cells, and the layout tests draw the outlined channel and the pixel several times | 620 s |
| `channel` DRC, LVS and extraction | 5 cells | 17 s, beside the spec |
| `channel` spec | 5 corners of `supply` (16 operating points), `filter`, `noise`, `noise_check` (.noise and a noisy transient of 11 us), `leakage`, `pulse` (10 transients), `supply_step` (3 transients), `fire` (2 transients of 700 ns), `injection_check` (2 transients of 3.2 us), `timewalk` (2 noisy transients of 1.35 us) and `pileup` (2 noisy transients of 1.5 and 1.6 us, one of 13 us without noise), `supply` and `supply_column` (four channels) at 85 C and 1.08 V and `filter` once more at -40 C and 1.08 V; `threshold` for 40 mismatch samples at tt and the sample without mismatch at the 5 corners, 45 runs | 1231 s |
| `channel` faults | 5 planted copies, each rebuilt; two are extracted and run `noise` or `pulse` at 5 corners, one runs LVS, one runs the guard ring rule, and `trim_msb_open_dispersion` runs `threshold` for the 40 samples again | 931 s |
| `matrix2x2`, the pixel's stage | DRC, LVS and extraction of `pixel`, `latch`, `hit_driver` and `column_bias`; the `pixel` bench at tt, ss and ff, three transients of 1.6 to 2.7 us each on the extracted pixel | 57 s (42 s alone, `taskset -c 0,1 signoff run signoff/matrix2x2.toml`) |

The three noisy benches are cheap beside the threshold bench. On one thread at
tt, `noise_check` took 33.6 s, `timewalk` 12.4 s and `pileup` 28.0 s
(`signoff sim signoff/channel.toml BENCH --corner tt`, commit 3837d31), about
370 s of one thread over the five corners of all three, and the spec stage
went from 1121 s on commit c64619e to 1247 s on commit 3837d31. A noise
step of 2 ns makes ngspice take about four time points a step on the
extracted channel, so a noisy transient costs about 3 s a microsecond.

The threshold bench's cost follows from its runs. One sample took 26.2 s on
one thread on commit c64619e and 27.3 s on commit e14c96b when its code was not
8 (one code sweep and 20 transients of 420 ns), and 15.9 s when it was 8 (10
transients), so a transient takes about 1.3 s. A pass of 40 samples and the
five corners is about 1040 s of one thread, 520 s on two cores, and took the
spec stage from 464 s to 1121 s. The fault's 40 samples run again; signoff runs
each fault with one job, so they run one after another, beside the other
faults, and set the faults stage's 816 s. Together the bench and its fault
added 1308 s to the run on two cores (commit c64619e).

## Repository layout

| Folder | Contents |
|---|---|
| `ometra/` | the Python package: kit access, gm/ID tables, ENC model, channel model, the CSA network (`response.py`) and its calibration (`calibrate.py`), sizing tool and its template, sizing file reader, netlister, the pixel's netlist (`pixel.py`), layout generators (the pixel's outline over the channel in `layout/outline.py`, its logic cells in `layout/logic.py`, the pixel in `layout/pixel.py`), the guard ring rule, ngspice runner, bench measurements, the noise split by source |
| `design/` | the committed sizing, `channel.toml`, written by `make size` |
| `benches/` | ngspice testbenches and their post scripts |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `doc/` | the design review table, the user guide's CSA noise section (`csa_noise.md`), the corner crossings, the datasheet's sections written by hand (`doc/datasheet/`), and the user guide's figures with the scripts that draw them and the tables that they read (`doc/figures/`), `model_table.py`, which writes the sizing model's table of this guide, and short reports of runs that this guide quotes (`doc/runs/`) |
| `tests/` | pytest files, `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for fault patches |

Build products go to `build/`, which is never committed.
