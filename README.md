# Ometra

Ometra sizes a hybrid-pixel readout channel on IHP SG13G2 at 1.2 V, writes its
netlists, draws its layout and signs it off after extraction. The channel is a
single-stage charge-sensitive amplifier (CSA) with Krummenacher feedback and a
slow leakage-compensation loop, DC-coupled to a continuous-time discriminator
with a 4-bit threshold-trim DAC. Each column base mirrors the reference currents
once and sends the gate voltages up the column, where every pixel mirrors them
again.

This release draws the CSA and the column base and measures them after
extraction against the specification's rows for noise, pulse shape, leakage
and supply current. The discriminator, trim DAC, injection, pixel, matrices, sizing tool and
hand-over views are not built yet, and every part that is missing stands in
`signoff/pending`.

## Setting up a machine

Two commands set up a new machine and check it:

```
make        # installs the Python package and builds netlists and layouts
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
installed from PyPI by `make`, and all of them are served there.

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which
CI prints at the end of every run.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the package and runs `make build` |
| `make build` | writes the netlists to `build/netlist/` and the layouts to `build/gds/` from the committed `design/channel.toml` |
| `make rules` | runs the guard ring rule on every built layout with an input transistor (today `csa` and `channel`) |
| `make test` | installs, builds, runs the guard ring rule, pytest and `signoff run` on every sign-off configuration (today `signoff/channel.toml`), then prints `signoff/pending` |
| `python -m ometra.rules FILE.gds` | checks the guard ring around the input transistor of one or more layouts |
| `ometra netlist` | writes the schematic netlists of every cell |
| `ometra layout` | draws every cell with klayout.db and the kit's PCells |
| `signoff run signoff/channel.toml` | signs off the channel and its column base |
| `signoff sim signoff/channel.toml BENCH --corner tt` | runs one bench on the extracted netlists while you design (add `--schematic` for the schematic) |
| `signoff sim signoff/crossings.toml BENCH` | runs one bench at the corner crossings, outside CI |

## The CSA

The input transistor is an NMOS (4 um by 0.3 um in four fingers) in a folded
cascode. A PMOS source mirrored from the column base feeds the fold node with
the input branch current, and a 0.2 uA output branch runs through a PMOS cascode
(1 um by 0.5 um) into an NMOS sink. The output rises when the sensor collects
electrons. A MIM capacitor of 1.8 um by 1.8 um (5.1 fF at the typical corner) is
the feedback capacitor.

The Krummenacher pair (two PMOS of 0.45 um by 3.35 um with a 4 nA tail) compares
`OUT` with `VREF`. Its reference side feeds `IN`, and discharges the feedback
capacitor at up to the tail current. Its output side is mirrored onto the loop
node `LG`, which is pulled up by half the tail current and holds a 16 um by
16 um MIM capacitor (387 fF). The loop node drives the compensation source at
`IN` through a degenerated NMOS and a PMOS mirror, so at DC the pair is
balanced, `OUT` sits at `VREF`, and the sensor leakage flows through the
compensation source instead of the pair. A fixed 3 nA sink at `IN` keeps the
compensation source on when there is no leakage.

The pair was first drawn 0.15 um by 10 um with a 2 nA tail. After extraction
its gate capacitance and the wiring on `OUT` and on the tail node held the
discharge back, and the output peaked 55 ns after the charge at tt and 68 ns at
ss. The wider and shorter pair has the same gate area, so its offset is
unchanged, and with the doubled tail and the shorter cascode the peak comes
after 30 ns at tt and 37 ns at ss. The cascode, the fold source and the pair sit
in the PMOS row next to the routing channel, which keeps `OUT` short.

Devices that carry 1 nA or less are long and narrow (0.15 um by 40 um for the
NMOS, 0.3 um by 20 um for the PMOS). Shorter devices leak enough at 85 C to upset
the mirrors.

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

The column base takes five reference currents (`IREF_FOLD` 700 nA, `IREF_CAS`
200 nA, `IREF_KRUM` 10 nA into the cell, `IREF_OUT` 200 nA and `IREF_SINK` 5 nA
out of it) and drives the five bias lines.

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
`DET` to `IN` and a parallel current source from `IN` to ground. In `noise`,
`pulse` and `leakage` their amplitude and time step are zero, which ngspice
treats as no source, because these figures are mean responses. Note that
`signoff` still lists these decks as "decks with trnoise".

| Bench | Figures | Method |
|---|---|---|
| `supply` | `analog_current_ua`, `baseline_offset_mv` | operating point |
| `noise` | `enc_e`, `output_noise_mv`, `gain_uv_per_e`, `low_decade_pct`, `high_decade_pct` | .noise at `OUT` from 1 kHz to 10 GHz (40 points a decade), integrated to an rms voltage and divided by the gain of a 200 e- pulse in the same deck |
| `pulse` | `peaking_time_ns`, `linearity_error_pct`, `gain_mv_per_ke`, `fit_intercept_mv` | ten transients from 1000 to 10000 e- in steps of 1000 e- |
| `leakage` | `baseline_shift_mv`, `baseline_shift_15na_mv` | DC sweep of the leakage drawn out of `DET`, from 0 to 15 nA |

The post scripts `benches/noise_post.py` and `benches/pulse_post.py` read the
files that their decks write into the run folder, and compute the figures with
`ometra.measure`. The noise spectrum is integrated with the density taken as a
power law between points. The noise post script fails the run when the lowest
or the highest decade holds 1 % or more of the noise power, because the band
would then cut off part of the noise. Note that it does so today on the
schematic at tt (`signoff sim signoff/channel.toml noise --schematic --corner
tt`), where `OUT` carries no wiring capacitance and the highest decade holds
1.55 % of the noise. On the extracted channel that decade holds 0.58 to 0.89 %.

The peaking time runs from the start of the current pulse to the maximum of
`OUT`, and the figure is the greatest over the ten charges. The linearity error
is the greatest deviation of the peak amplitude (maximum less the baseline
before the pulse) from the least-squares line, in percent of the line at that
charge. The baseline shift is the magnitude of the change of `OUT` at 10 nA of
leakage against none. The signed shifts are printed too.

## Sign-off status

`signoff run signoff/channel.toml` ends in `SIGNOFF OPEN`. DRC, LVS and
extraction pass for `channel` and `column_bias`, and the `supply`, `noise`,
`pulse` and `leakage` benches run on the extracted netlists at all five corners.
The ENC row is missed at every corner and stands in `signoff/pending`, as does
every row whose bench or cell is not built yet. The figures below come from that
run (`build/signoff/channel/spec/values.csv` and the post scripts' logs).

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ENC (e- rms) | at most 150 | 183.6 | 205.3 | 157.0 | 182.3 | 184.4 |
| peaking time (ns) | at most 50 | 29.5 | 36.7 | 22.6 | 29.3 | 29.5 |
| linearity error (%) | at most 5 | 0.82 | 0.70 | 1.32 | 0.81 | 0.84 |
| baseline shift at 10 nA (mV) | at most 20 | 1.32 | 1.55 | 1.08 | 1.19 | 1.47 |
| analog current (uA) | at most 5 | 3.248 | 3.033 | 3.502 | 3.242 | 3.254 |

The same run prints these figures beside the rows:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| charge gain, 200 e- pulse (uV/e-) | 25.54 | 23.29 | 28.26 | 25.57 | 25.52 |
| output noise (mV rms) | 4.688 | 4.781 | 4.436 | 4.661 | 4.705 |
| lowest and highest decade of the noise (%) | 0.20, 0.76 | 0.30, 0.89 | 0.12, 0.58 | 0.20, 0.77 | 0.20, 0.74 |
| baseline shift at 15 nA (mV) | 1.63 | 1.89 | 1.35 | 1.46 | 1.83 |

The worst linearity point and the slowest peak are at 1000 e- at every corner.
Note that the peaking time leaves room for the discriminator, which will load
`OUT`. A scratch run of the extracted channel (deck not committed) with 5 fF more on `OUT` peaked
after 36 ns at tt and 45 ns at ss.

The project adds one row of its own, `baseline_fast_hot`: without sensor
leakage, the CSA output must stay within 20 mV of `VREF` with fast devices at
85 C and 1.08 V. The same run gives -4.3 mV. The corner crossings are described
in `doc/crossings.md`.

The mirror fault of the specification is planted by `tests/faults/mirror_quarter.patch`,
which cuts the pixel's fold mirror from four units to one in `design/channel.toml`.
`mirror_quarter_peaking` is caught, at 64 to 98 ns. `mirror_quarter_enc`
cannot be caught yet, because the ENC row fails without the fault too, and it
stands in `signoff/pending` with its analysis. The fault `guard_ring_deleted`
is caught by the guard ring rule, which the faults check runs as a command.

| Cell | Size | Wiring capacitance |
|---|---|---|
| `channel` (the CSA for now) | 43.2 um x 40.5 um | 310 fF, of which 15.2 fF on `IN` and 8.8 fF on `OUT` |
| `column_bias` | 42.0 um x 61.9 um | 665 fF, on bias nets only |

## CI time

A whole `.ci/run` on a fresh clone of commit b8fcb0a, held to two cores with
`taskset -c 0,1` and run with an empty `HOME`, took 251 s. The plan's budget is
60 minutes on two cores. The table gives the stages of that run and the
simulations in each.

| Stage | Runs | Two cores |
|---|---|---|
| install, build and the guard ring rule | 3 cells drawn, 2 layouts checked | 10 s |
| pytest | 110 tests, of which the repeat test runs `noise`, `pulse` and `leakage` twice at tt (26 transients) | 57 s |
| `channel` DRC, LVS and extraction | 2 cells | 13 s |
| `channel` spec | 5 corners of `supply`, `noise`, `leakage` and `pulse` (10 transients each), and `supply` once more at 85 C and 1.08 V | 75 s |
| `channel` faults | 3 planted copies, each rebuilt; two are extracted and run `noise` or `pulse` at 5 corners, the third runs the guard ring rule | 108 s |

signoff runs its checks side by side, so the `channel` run took 184 s in all. The
pulse sweep is the largest bench, at about 4 s a transient on one thread. The
threshold search over 40 mismatch samples is still to come and will take most of
the remaining budget, and each bench adds its line here when it lands.

## Repository layout

| Folder | Contents |
|---|---|
| `ometra/` | the Python package: kit access, sizing file reader, netlister, layout generators, the guard ring rule, ngspice runner, bench measurements |
| `design/` | the committed sizing, `channel.toml` |
| `benches/` | ngspice testbenches and their post scripts |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `doc/` | the design review table |
| `tests/` | pytest files, `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for fault patches |

Build products go to `build/`, which is never committed.
