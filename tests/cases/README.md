# Test cases

These files were written by the project's own benches and are read by the tests
of the post scripts. They were copied from the run folders of `signoff run
signoff/channel.toml` on the extracted CSA of commit ad1a974 (the layout before
the cascode and the Krummenacher pair moved next to the routing channel).

| File | Bench and corner | What the tests expect |
|---|---|---|
| `pulse_points_tt.txt` | `pulse`, tt | peaking time 54.82 ns at 1000 e- |
| `noise_spectrum_tt.txt`, `noise_gain_tt.txt` | `noise`, tt | ENC 196.3 e- |
| `noise_spectrum_ss.txt`, `noise_gain_ss.txt` | `noise`, ss | the lowest decade holds 1.22 % of the noise power, so the post script fails |

The figures belong to that layout and are not the current sign-off figures. That
run's pulse window ended at 300 ns, and the `stop_s` column of
`pulse_points_tt.txt` was added afterwards with that value, when the deck began
to write it.
