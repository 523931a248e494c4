# Ometra

Ometra sizes a hybrid-pixel readout channel on IHP SG13G2 at 1.2 V, writes its
netlists, draws its layout and signs it off after extraction. The channel is a
single-stage charge-sensitive amplifier (CSA) with Krummenacher feedback and a
slow leakage-compensation loop, DC-coupled to a continuous-time discriminator
with a 4-bit threshold-trim DAC. Each column base mirrors the reference currents
once and sends the gate voltages up the column, where every pixel mirrors them
again.

This release draws the CSA and the column base and signs off their supply
current. The discriminator, trim DAC, injection, pixel, matrices, sizing tool and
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
| `make test` | installs, builds, runs pytest and `signoff run` on every sign-off configuration (today `signoff/channel.toml`), then prints `signoff/pending` |
| `ometra netlist` | writes the schematic netlists of every cell |
| `ometra layout` | draws every cell with klayout.db and the kit's PCells |
| `signoff run signoff/channel.toml` | signs off the channel and its column base |
| `signoff sim signoff/crossings.toml supply` | runs the supply bench at the corner crossings, outside CI |

## The CSA

The input transistor is an NMOS (4 um by 0.3 um in four fingers) in a folded
cascode. A PMOS source mirrored from the column base feeds the fold node with
the input branch current, and a 0.2 uA output branch runs through a PMOS cascode
into an NMOS sink. The output rises when the sensor collects electrons. A MIM
capacitor of 1.8 um by 1.8 um (5.1 fF at the typical corner) is the feedback
capacitor.

The Krummenacher pair (two PMOS with a 2 nA tail) compares `OUT` with `VREF`.
Its reference side feeds `IN`, and discharges the feedback capacitor at up to
the tail current. Its output side is mirrored onto the loop node `LG`, which is
pulled up by half the tail current and holds a 16 um by 16 um MIM capacitor
(387 fF). The loop
node drives the compensation source at `IN` through a degenerated NMOS and a
PMOS mirror, so at DC the pair is balanced, `OUT` sits at `VREF`, and the sensor
leakage flows through the compensation source instead of the pair. A fixed 3 nA
sink at `IN` keeps the compensation source on when there is no leakage.

Devices that carry 1 nA or less are long and narrow (0.15 um by 40 um for the
NMOS, 0.3 um by 20 um for the PMOS). Shorter devices leak enough at 85 C to upset
the mirrors.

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

## Sign-off status

`signoff run signoff/channel.toml` ends in `SIGNOFF OPEN`. DRC, LVS and
extraction pass for `channel` and `column_bias`, and the supply bench runs on the
extracted netlists at all five corners. Every other row of the specification
waits for its bench and stands in `signoff/pending`. The figures below come from
that run (`build/signoff/channel/spec/values.csv`).

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| analog current (uA) | at most 5 | 3.233 | 3.015 | 3.490 | 3.226 | 3.240 |

The project adds one row of its own, `baseline_fast_hot`: without sensor
leakage, the CSA output must stay within 20 mV of `VREF` with fast devices at
85 C and 1.08 V. The same run gives 10.6 mV. The corner crossings are described
in `doc/crossings.md`.

| Cell | Size | Wiring capacitance |
|---|---|---|
| `channel` (the CSA for now) | 42.6 um x 39.2 um | 287 fF, of which 14.5 fF on `IN` and 14.8 fF on `OUT` |
| `column_bias` | 42.0 um x 61.9 um | 665 fF, on bias nets only |

## CI time

A whole `.ci/run` on a fresh clone took 15 s on this 8-core machine and 21 s when
held to two cores with `taskset -c 0,1`. Of that, `signoff run
signoff/channel.toml` took 7 s and 13 s, and pytest under 1 s. The plan's budget
is 60 minutes on two cores. The runs so far are small:

| Stage | Runs | Two cores |
|---|---|---|
| install, build and pytest | 3 cells, 29 tests | 8 s |
| `channel` DRC | 2 cells | 13 s |
| `channel` LVS and extraction | 2 cells | 2 s |
| `channel` supply bench | 6 operating points | 9 s |

signoff runs its checks side by side, so the `channel` run took 13 s in all.
The benches still to come (noise, pulse, leakage, the threshold search over 40
mismatch samples and the faults) will take most of the budget, and each one
adds its line here when it lands.

## Repository layout

| Folder | Contents |
|---|---|
| `ometra/` | the Python package: kit access, sizing file reader, netlister, layout generators |
| `design/` | the committed sizing, `channel.toml` |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `doc/` | the design review table |
| `tests/` | pytest files, `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for fault patches |

Build products go to `build/`, which is never committed.
