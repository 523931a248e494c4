# Pixel bench cases

These files are a synthetic run of the `pixel` bench, written by hand as
piecewise-linear waveforms (computed with numpy on their corner points, not
simulated). `tests/test_pixel_bench.py` copies them and reshapes single columns
to make its other cases.

| File | What it holds |
|---|---|
| `pixel_setup.txt` | the three runs at code 8 with `INJ_EN` = 1, `VDDD` = 1.2 V, window from 900 ns to 1600 ns, charge at 1000 ns |
| `pixel_vcal.txt` | second write at 1600 ns, its strobe closing at 1700 ns, `VCAL` step at 2500 ns, end at 2700 ns |
| `pixel_1500_0` | `HIT` and `HIT_OUT` high from 1040 ns to 1280 ns, `OUT` peaking 42 mV above its baseline at 1025 ns, with 0.5 mV more at 1040 ns |
| `pixel_500_0` | `HIT` and `HIT_OUT` low, `OUT` peaking 14 mV above its baseline at 1025 ns, `INJ_EN` cleared at 1650 ns with an 8.4 mV kick on `OUT`, and `VCAL` stepping by 1.2 V at 2500 ns |
| `pixel_1500_1` | the same `OUT` and `HIT` as `pixel_1500_0` without the 0.5 mV, `HIT_OUT` low, `MASK` written to 1 |

In every run the latches start at the complement of the configuration and
flip at 100 ns. `OUT` starts at 0.3 V, jumps by 5.6 mV at the write and settles
0.14 mV higher by 150 ns. After 2300 ns `OUT` of `pixel_500_0` drifts down by
0.5 uV per 100 ns, and the `VCAL` step adds a dip of 112 uV at 2525 ns. The post
script should therefore read a gain of 28 uV/e-, a first write excursion of
200 e-, a write shift of 5 e-, a second write excursion of 300 e-, a kick of
0.5 mV and 3.333 e-/V.
