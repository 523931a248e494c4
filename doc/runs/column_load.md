# Column load on the column base

The column base mirrors each reference current once and drives the bias lines
of every pixel in its column. The fold, cascode and output lines pass through
the filter strings, and every gate on those lines draws its gate current
through the strings, so a line's offset from its diode node grows with the
number of rows. The offset is largest with fast devices at 85 C and 1.08 V,
where the gate current is largest.

The `supply_column` bench runs a full column of the 4x4 matrix: the measured
channel `Xdut` and three more channels (`Xrow1` to `Xrow3`) on one column
base. The other rows hold the middle trim code, each with its own detector
capacitance, and run from their own source (`VDDA_ROWS`), so the current and
the baseline that the bench reports are those of `Xdut` alone. The rows
`analog_current_column_fast_hot` and `baseline_column_fast_hot` read this
bench. The rows `analog_current_fast_hot`, `baseline_fast_hot` and
`analog_current` keep reading the `supply` bench, with one channel on the
column base, because the loaded line lowers the current and would ease them.
The deck `benches/column16.sp` is the same deck with 16 channels, for a larger
matrix. No row reads it, so `signoff run` leaves it out. The column decks
print the fold line's offset from its diode node after the code sweep
(`fold_filter_offset_mv`, at code 15).

## Running the benches

You run both after `make build`:

```
signoff sim signoff/channel.toml supply_column --corner ff --at temp=85 --at vdd=1.08
signoff sim signoff/channel.toml column16 --corner ff --at temp=85 --at vdd=1.08
```

Each call empties `build/signoff/channel.sim.BENCH/`, so copy the run folder
out first if you need it. On one thread the run with four channels took 25 s
and the `column16` run 132 s.

## Results at ff, 85 C and 1.08 V

| Channels on the column base | 1 | 4 | 16 |
|---|---|---|---|
| analog current of `Xdut` at the code that draws most (uA) | 4.029 | 3.997 | 3.879 |
| code that draws most | 6 | 6 | 6 |
| analog current at the code that draws least (uA) | 3.524 | 3.493 | 3.377 |
| baseline offset of `Xdut`'s `OUT` from `VREF` (mV) | -5.764 | -5.775 | -5.817 |
| fold line's offset from its diode node (mV) | 7.92 | 9.50 | 15.55 |
| ENC of `Xdut`, scratch run (e- rms) | 130.27 | 130.39 | 130.81 |

The column of one channel is the `supply` and `filter` benches of commit
7552c6a, run with the commands above in a clean clone of that commit (the fold
offset from `filter`, at code 8). The columns of 4 and 16 channels are commit
7552c6a with the column decks added, run in a clone. A copy of the one-channel
run folder with the offset printed after the sweep gave 7.92 mV at code 15 as
well, so the code does not move the fold line. Commit 573020d, which added the pixel,
changed the channel's outline, and its `signoff run` gave 3.997 uA and
-5.775 mV for the column of four, the same as here.

The offset lifts `VBP_FOLD` towards `VDDA`, so every PMOS fold source carries
less current. The current of the measured channel therefore falls as the column
grows, by 0.031 uA with four channels and by 0.149 uA with sixteen, and the
margin under the 5 uA row grows from 0.97 uA to 1.00 uA and 1.12 uA. The
compensation loop takes up the smaller fold current, so the baseline moves by
less than 0.1 mV.

The ENC row comes from a scratch run, outside the project's benches. The
`noise` bench was run at the same crossing
(`signoff sim signoff/channel.toml noise --corner ff --at temp=85 --at vdd=1.08`),
and copies of its run folder were given the rows of the supply decks. The post
script's split by source refuses the devices of the extra rows, so the spectrum
and the gain pulse were integrated with `ometra.measure` alone. The smaller
fold current costs 0.5 e- with sixteen channels.

## The column of four at the five corners

The same column deck at the five corners (`signoff sim signoff/channel.toml
supply_column`, with the deck then named `supply`) gave a current 0.008 to
0.023 uA lower than one channel, because the matrix loads the fold line as
above. No row reads these figures.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| analog current, one channel (uA) | 3.711 | 3.492 | 3.978 | 4.094 | 3.678 |
| analog current, column of four (uA) | 3.697 | 3.484 | 3.962 | 4.071 | 3.670 |
| fold line's offset, one channel (mV) | 1.97 | 1.15 | 2.40 | 1.23 | 3.61 |
| fold line's offset, column of four (mV) | 2.55 | 1.53 | 2.97 | 2.23 | 3.94 |

The one-channel currents come from the `supply` bench of commit 7552c6a in a
clean clone, and the one-channel offsets from the `filter` bench
(`signoff sim signoff/channel.toml filter`). The fold line moves most at sf
(1.0 mV), the corner of slow NMOS strings and fast PMOS fold sources.
