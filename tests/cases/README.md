# Test cases

The files at the top of this folder were written by the project's own benches
and are read by the tests of the post scripts. They were copied from the run
folders of `signoff run signoff/channel.toml` on the extracted CSA of commit
ad1a974 (the layout before the cascode and the Krummenacher pair moved next to
the routing channel).

| File | Bench and corner | What the tests expect |
|---|---|---|
| `pulse_points_tt.txt` | `pulse`, tt | peaking time 54.82 ns at 1000 e- |
| `noise_spectrum_tt.txt`, `noise_gain_tt.txt` | `noise`, tt | ENC 196.3 e- |
| `noise_spectrum_ss.txt`, `noise_gain_ss.txt` | `noise`, ss | the lowest decade holds 1.22 % of the noise power, so the post script fails |

The figures belong to that layout and are not the current sign-off figures. That
run's pulse window ended at 300 ns, and the `stop_s` column of
`pulse_points_tt.txt` was added afterwards with that value, when the deck began
to write it.

The folder `noise_run_tt/` holds the four files that the `noise` bench wrote
at tt on the extracted complete channel (CSA, discriminator, trim DAC and
injection) of commit 8cc8bd0, with the band to 100 GHz and the device summary,
copied from the run folder of `signoff run signoff/channel.toml`.
`test_noise_sources.py` expects its post script to print an ENC of 114.9 e-,
0.41 e- from the filtered column fold line and 46.54 e- from the fixed sink at
`IN`, with the Krummenacher pair as the largest group (51.53 e- against
51.35 e- for the input transistor).
The post script tests of `test_benches.py` copy its `noise_sources.txt` and
`cells.spice` beside the older spectra above, because the post script needs
them; the breakdown is held to its own total, not to those spectra.

The folder `noise_fit_tt/` holds the output spectrum (`noise_spectrum.txt`),
the spectrum referred to the charge source (`noise_input.txt`) and the deck
(`run.sp`) of the `noise` bench at tt on the extracted channel of commit
f841a60, copied from the run folder of `signoff sim signoff/channel.toml
noise --corner tt`. `benches/noise_sources.inc` was fitted to it, and
`test_noise_benches.py` expects a series density of 22.97 nV/rtHz and a
parallel density of 54.24 fA/rtHz from it, the first within 25 % of a hand
calculation from the input transistor's and the fold source's gm.

These files were written by hand for `test_noise_sources.py`:

| File | What it holds |
|---|---|
| `noise_small_schematic.spice` | a cell `top` placing a subcell `amp` (an input of two fingers, a load of two series units, a cascode and a MIM capacitor) and a cell `ref` with one diode, in the netlister's form |
| `noise_small_cells.spice` | the same cells as flat extracted subcircuits: devices renumbered, one line per finger, the second input finger and the diode with drain and source swapped, and wiring capacitors |
| `noise_small_sources.txt` | a noise summary of those devices in the form of ngspice's `print all`, with round totals whose terms add exactly; `flicker` stands twice per transistor |

The folder `supply_step/` holds a synthetic run of the `supply_step` bench,
computed from a formula with numpy rather than simulated, on a 2 ns grid from
0 to 350 ns. Each output is 0.3 V plus A x exp(1 - x), with x = (t - 50 ns) / T
after 50 ns and zero before, so it peaks at exactly A when t = 50 ns + T. Each
supply column holds 1.2 V, or steps by 10 mV over 1 ns from 50 ns where the
transient steps that supply.

| File | Pulse | What the tests expect |
|---|---|---|
| `supply_step_gain.txt` | A = 5 mV, T = 36 ns, for 200 e- | gain 25 uV/e- |
| `supply_step_whole.txt` | A = -16 mV, T = 50 ns, `VDDA` and `VCOL` stepped | -64 e- per mV |
| `supply_step_pixel.txt` | A = 80 mV, T = 56 ns, `VDDA` stepped | 320 e- per mV |
| `supply_step_setup.txt` | step at 50 ns, window to 350 ns, 200 e-, 10 mV | |

The folder `model_run/` holds figures of `signoff run signoff/channel.toml
--only spec` on the extracted channel of commit 6e8662d, copied from its run
folders, which the sizing model is calibrated to and held against
(`tests/test_model_pulse.py`, `doc/model_table.py`):

| File | Bench | What it holds |
|---|---|---|
| `pulse_points_<corner>.txt`, `pulse_late_<corner>.txt` | `pulse` at the five corners | the deck's two tables: each charge's baseline, peak and peak time, and the output 150 ns after it |
| `pulse_points_tt_tail_doubled.txt`, `pulse_late_tt_tail_doubled.txt` | `pulse` at tt with `--at iref_krum=20n --at iref_sink=30n` | the same with the Krummenacher and sink references doubled, run with `signoff sim` on the same commit |
| `leakage_<corner>.txt` | `leakage` at the five corners | the lines `baseline_v`, `baseline_shift_mv` and `baseline_shift_15na_mv` of its log |
| `noise_<corner>.txt` | `noise` at the five corners | the lines `enc_e`, `enc_model_e` and `enc_model_error_pct` of its post script's log |
| `fast_hot_loop.txt` | `supply` at ff, 85 C and 1.08 V | the baseline without leakage for 13 pairs of Krummenacher and sink references, from `signoff sim` on the same commit; its header names the command; `tests/test_search.py` requires every pair that the search tries to be in it and within the row |

The fit of `python3 -m ometra.calibrate tests/cases/model_run/pulse_points_tt.txt
tests/cases/model_run/pulse_late_tt.txt` gives the three factors committed in
`ometra/model.py`.
