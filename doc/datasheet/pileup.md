# Pile-up

The channel is a time-over-threshold front end. `HIT` stays high for as long as
the CSA output is above the threshold, so a second charge that arrives while
`HIT` is high adds to the time over threshold of the first and gives no edge of
its own. You therefore cannot see an 800 e- hit 25 ns after a 40000 e- hit,
and the stretch row `pileup` reads 0 at every corner. This is the expected
result of the architecture, not a fault of the design.

The `pileup` bench shows it on the extracted channel with the transient noise
sources on. Because 800 e- lies below the operating threshold of 1000 e-, the
bench sets the threshold step to 8.8 mV, which puts the sample without
mismatch at 600.6 e- at tt (`signoff sim signoff/channel.toml threshold
--corner tt --samples 0 --at vstep=0.0088`). It first shows that an isolated
800 e- charge fires at that setting, which the project's row `pileup_isolated`
requires. It then injects 40000 e- and, 25 ns later, 800 e-, and prints
`second_hit` = 1 only if `HIT` rises a second time, after having been low for
at least 5 ns, no later than the isolated 800 e- charge took to fire plus
50 ns. Last, it runs the 40000 e- charge alone without noise, for its time
over threshold and the CSA's recovery. The charges arrive 1 us into each
transient, once the noise sources have brought the CSA's noise to its steady
level.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| isolated 800 e-: delay to `HIT` (ns) | 125.3 | 136.7 | 104.3 | 131.3 | 119.5 |
| 40000 e-: delay to `HIT` (ns) | 52.4 | 53.7 | 49.5 | 54.0 | 50.8 |
| `HIT` when the second charge arrives (V) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| window for the second hit after the second charge (ns) | 175.3 | 186.7 | 154.3 | 181.3 | 169.5 |
| `second_hit` | 0 | 0 | 0 | 0 | 0 |
| time over threshold of 40000 e- (us) | 3.10 | 3.32 | 2.89 | 3.10 | 3.09 |
| CSA output at its limit (V) | 1.03 | 0.91 | 1.16 | 1.04 | 1.02 |
| back within 10 mV of the baseline (us after the charge) | 2.84 | 2.98 | 2.69 | 2.84 | 2.82 |

Note that `HIT` is still low when the second charge arrives, because the
discriminator needs about 50 ns to respond even to 40000 e-. It rises 24.5 to
29.0 ns after the second charge, on the first hit, and then stays high for
about 3 us. The second charge is absorbed in that time over threshold. A
window of only 25 ns after the second charge would not do: the discriminator
needs 104 to 137 ns for an isolated 800 e- charge, so it would miss a second
hit even in a front end that recovered at once.

The 40000 e- charge drives the CSA output to its upper limit, set by the
output branch, and the Krummenacher pair then discharges the feedback
capacitor at a constant current, about half its 4 nA tail. The time over
threshold therefore grows by about 72 ns for every 1000 e- above the
threshold (339.6 ns at 1500 e- and 3099.3 ns at 40000 e- at tt, which is a
discharge of 2.24 nA), and the pixel is blind for at least that time after
each hit. After `HIT` falls, the CSA output dips below its baseline and
returns with the slow compensation loop over tens of microseconds, which
raises the threshold for a following hit. After 200000 e- the dip is deep
enough that a 1500 e- hit 25 us after the charge is missed at tt, ss and ff.
This comes from a case run outside the project's benches, with the charge
drawn out of `IN` as a 1 ns current pulse, at code 8 and the operating
threshold; the `pileup` bench runs 40000 e- only.

A pixel of this design detects a second hit only once the first has fallen
below the threshold, about 3 us after 40000 e-. Detecting a hit 25 ns after a
saturating one needs a front end that returns to its baseline within that
time, for example a fast reset of the feedback capacitor, which this channel
does not have.

The figures come from `signoff run signoff/channel.toml` on commit 3837d31,
and the time over threshold of 1500 e- from the `fire` bench of the same
run.
