Design review
=============

The table holds the findings R1 to R10 of the Ometra design review of the plan,
the cases of the second review that held, the findings F1 to F4 of the review
of the filtered fold line, the findings of the review of the changed bias
distribution (filters on three lines, small sources at ``IN``, the noise band
to 100 GHz), the findings of the review of the transient noise sources and
their benches (marked "Noise review"), the findings M1, M2, M4 and M5 of the
review of the pixel and matrix plan (M3 belongs to the tiler, not built yet),
and the cases found while building the channel. Each row gives the fix made
or planned and the test or run that covers it, or says that the part is not built
yet. Figures name the command that produced them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1. With trnoise at full amplitude in ``pulse``, a 1000 e- pulse
       carries 6 to 15 % rms amplitude noise against the 5 % linearity row,
       and the ``tot`` figure and the gain pulse of ``noise`` move by several
       percent, so a met row would fail CI at random.
     - High
     - In ``noise``, ``pulse`` and ``leakage`` the series trnoise source sits
       between the detector node and ``IN`` and the parallel one from ``IN``
       to ground, both with amplitude and time step zero, which ngspice treats
       as no source. ``threshold``, ``fire``, ``supply_step`` and
       ``injection_check`` do the same; ``tot`` is not built yet and must do
       the same. ``noise_check``, ``timewalk`` and ``pileup`` run the sources
       at the levels fitted to .noise at tt, drawn by ``trrandom`` with the
       run's seed, so their figures repeat as well (row on ``trnoise``
       below).
     - ``test_noise_free_benches_repeat`` in ``tests/test_benches.py`` runs
       ``noise``, ``pulse`` and ``leakage`` twice on the extracted channel at
       tt and requires equal figures, and ``test_noisy_bench_repeats`` in
       ``tests/test_noise_benches.py`` does the same for ``timewalk`` with
       its noise on.
   * - R2. If the 10 nA leakage flows through the Krummenacher pair, the output
       moves by 2nUT·atanh(IL/IK), 20 to 44 mV at ss and 85 C for a 20 to 40 nA
       tail.
     - High
     - The leakage is carried by a compensation source that a slow loop drives,
       so the pair stays balanced at DC. ``ometra size`` estimates the shift at
       ss and 85 C from the loop's range (35 nA at ss) and its finite gain, and
       refuses a sizing whose shift exceeds 20 mV. The estimate is an upper
       one: 11.2 mV at ss against 1.53 mV measured.
     - Row ``baseline_shift`` at all five corners (``leakage`` bench), which
       also prints ``baseline_shift_15na_mv`` as margin, and the own row
       ``baseline_fast_hot``. ``test_leakage_just_past_the_loop_range`` and
       ``test_sizing_refuses_leakage_past_the_range`` in
       ``tests/test_size.py`` size at 105 % of the loop's range.
   * - R3. Below about 67 mV the pair acts as a resistor and above it as a
       constant current, so with a short discharge time constant the 1000 e-
       point lies 40 to 60 % off the least-squares line.
     - High
     - The discharge time constant is long against the rise (146 ns against
       7.4 ns at tt in the one-pole hand estimates). The sizing model
       integrates the pulse through a network with the pair's exponential law
       and its tail node, calibrated to the extracted ``pulse`` bench at tt,
       and ``ometra size`` bounds its linearity by the row's 5 %. On the
       ``signoff run`` of commit 6e8662d it gives 0.05, 0.38 and 0.83 % at
       tt, ss and ff against 0.96, 0.74 and 0.71 % measured (listed misses at
       tt and ss in ``tests/test_model_pulse.py``).
     - Row ``linearity`` at all five corners (``pulse`` bench and
       ``benches/pulse_post.py``), and the hand-computed five-point fit in
       ``tests/test_measure.py``.
   * - R4. ``make`` ran the sizing, so ``ometra size`` rewrote
       ``design/channel.toml`` and the mirror fault could never be planted.
     - High
     - ``make build`` draws only from the committed ``design/channel.toml``.
       ``make size`` runs the gm/ID sweeps and the sizing, whose result is
       committed.
     - Faults ``mirror_quarter_enc`` and ``mirror_quarter_peaking``, which patch
       ``design/channel.toml`` and rebuild with ``make build``, and
       ``test_fresh_sizing_equals_committed`` in ``tests/test_size.py``.
   * - R5. The channel has no CR-RC shaper, so an ENC model evaluated at the
       50 ns given to the sizer counts series noise about 2 times too low and
       feedback noise about 2 times too high.
     - Medium
     - ``ometra.model`` integrates every noise source through the transfer
       of the CSA's five-node network to ``OUT`` and divides by the network's
       gain, so the shaping is the network's own. At the committed sizing the
       model gives 120.2, 138.8 and 99.5 e- at tt, ss and ff against 115.0,
       130.5 and 97.5 e- measured (``signoff run signoff/channel.toml --only
       spec`` on commit 6e8662d).
     - Row ``enc_model`` at tt, ss and ff (post script of ``noise``), and
       ``test_shaping_against_schematic_transient`` in ``tests/test_size.py``,
       which compares the gain and the peaking time of a 200 e- pulse with a
       transient of the schematic.
   * - R6. A datasheet written from the sizing shows predictions, and a Verilog
       model fitted on the schematic loses its 5 % row to wiring capacitance
       across the feedback capacitor.
     - Medium
     - Not built yet. The model is to be fitted to the extracted netlist and the
       datasheet written from the sign-off report.
     - Row ``tot_model`` and the datasheet test, both pending.
   * - R7. With an absolute ``VTH``, a baseline that moves by -115 mV at ss and
       +120 mV at ff puts every pixel above threshold at ff.
     - High
     - The compensation loop holds the baseline at ``VREF`` (``supply`` bench
       in ``signoff run signoff/channel.toml``, ``baseline_offset_mv`` within
       0.6 mV at the five corners and -4.3 mV at fast devices, 85 C and
       1.08 V). Every bench drives ``VTH`` from one source stacked on
       ``VREF``, 16.6 mV, which puts the sample without mismatch at 1000 e-
       at tt (see the row on the slow discriminator below).
     - Own rows ``baseline_fast_hot``, ``fire_1500`` and ``quiet_500`` at five
       corners, and the stretch row ``threshold_nominal`` (975.6 to
       1016.6 e-). The matrix rows are pending.
   * - R8. A ``HIT`` already high after the configuration write has no rising
       edge, so a pixel stuck high counts as quiet, and a threshold search climbs
       to its bound.
     - High
     - Firing is judged by level in a window that opens before the charge
       (``ometra.measure.fired``). In the ``fire`` bench the charged pixel
       counts only if ``HIT`` was low at the opening and rose after the
       charge, and the quiet one counts as fired if ``HIT`` is high at any
       time, the opening included.
     - Own rows ``fire_1500`` and ``quiet_500``, and the firing tests in
       ``tests/test_measure.py`` and ``tests/test_benches.py`` (a ``HIT`` held
       high from the start, one that rises before the charge, one that never
       rises). The ``threshold`` bench applies the rule in its control
       section, runs a search in which every run fired once more without
       charge, and refuses a threshold whose last firing run rose within
       100 ns of the window's close. ``tests/test_threshold.py`` and
       ``tests/test_threshold_probe.py`` run that section on stub cells whose
       ``HIT`` is high before the charge (no threshold printed), never rises
       up to 3000 e-, sits at a rail at every code (the run fails), rises on
       its own after the charge time, or lags by 200 ns. The matrix
       injection bench is pending.
   * - R9. About 2400 transients for the threshold search break the CI budget.
     - High
     - The trim code comes from one DC sweep over the 16 codes (``VTH`` on a
       servo that holds ``HIT`` at half the supply, so each code's operating
       point is its trip point), and the threshold from ten transients of
       420 ns at that code and ten at code 8. One sample takes 27.3 s on
       one thread; a pass of 40 samples and the five corners is 45 runs, and
       the fault ``trim_msb_open_dispersion`` adds 40 more.
     - The CI time that ``.ci/run`` prints, and the budget table in the README.
   * - R10. The quarter mirror leaves about 0.9 uA in the input device, and the
       review expected slewing through the separately biased output branch to
       keep the 10000 e- peak within the peaking row.
     - Medium
     - None needed for the peaking row. On the extracted channel the quarter
       mirror slows every charge, not only the small ones, because the rise is
       set by the input gm and the fold-node pole and this CSA does not slew at
       10000 e-. ``ometra size`` predicts the faulted figures before layout
       (88.3 ns and 155.8 e- at tt, 98.6 ns and 176.4 e- at ss). Before the
       bias lines were filtered, the clean ENC missed its row, so
       ``spec:enc`` could not catch the fault. With the filters the faults
       check of ``signoff run signoff/channel.toml`` finds the faulted ENC at
       130.9 to 175.6 e- (four corners over 150 e-) and the faulted peaking
       time at 52.1 to 79.8 ns, against 98.5 to 131.5 e- and 21.7 to 35.0 ns
       clean.
     - Fault ``mirror_quarter_peaking`` (``spec:peaking_time``) and fault
       ``mirror_quarter_enc`` (``spec:enc``), in ``signoff/channel.toml``.
   * - At fast devices, 85 C and 1.08 V (a crossing that no planned corner
       reaches) the leakage-compensation loop could not hold the baseline without
       sensor leakage. In the first hand sizing the loop node sat at the pair's
       tail and drove a PMOS source referred to VDDA, so the source could not be
       turned down far enough and OUT fell to 0 V (``baseline_offset_mv = -230``
       from ``signoff sim signoff/channel.toml supply --schematic --corner ff
       --at temp=85 --at vdd=1.08``).
     - High
     - The loop now integrates the pair's imbalance on a node referred to VSS
       (``LG``), pulled up by half the tail current and down by a mirror of the
       pair's output side, and drives the compensation source through a
       degenerated NMOS and a PMOS mirror. The sub-nA NMOS devices are
       0.15 um by 40 um, and the loop mirror uses two of them in series, because
       a single one leaked enough at 85 C to offset the baseline by 25 mV. The same
       run then gave 10.6 mV, and -4.3 mV since the Krummenacher tail was
       doubled to 4 nA.
     - Row ``baseline_fast_hot`` of ``signoff/channel.toml`` (fast devices, 85 C,
       1.08 V, within 20 mV), and the crossings in ``signoff/crossings.toml``
       run outside CI.
   * - The injection bench would count a target pixel whose ``HIT`` is already
       high when the window opens as fired, so a pixel stuck high (for example
       with ``INJ_EN`` and a trim latch swapped) passes although no charge
       reached it.
     - High
     - Not built yet. The injection bench must count the target as fired only if
       its ``HIT`` is low when the window opens and rises after the charge. The
       other pixels keep the plan's rule, in which a ``HIT`` high at the opening
       counts as fired.
     - Pending row ``ometra:bench:injection_target_quiet``.
   * - The supply bench names no trim code, and the trim DAC switches current, so
       the analog-current row could pass at a low code while a pixel trimmed to
       code 15 draws more than 5 uA at the fast corner.
     - Medium
     - The ``supply`` bench takes an operating point at each of the 16 codes
       and its post script reports the code that draws the most. Code 15 does
       at every corner, 3.50 to 3.98 uA, and code 0 draws 0.15 to 0.28 uA
       less.
     - Row ``analog_current`` and own row ``analog_current_fast_hot``, and the
       code search's tests in ``tests/test_measure.py`` and
       ``tests/test_benches.py`` (both orders, a tie, a missing, repeated or
       garbled code).
   * - With the ring around the input transistor left out of the layout
       generator, the channel is still clean in DRC and matches its schematic
       in LVS (``signoff run signoff/channel.toml --only drc,lvs,pex`` on a
       copy patched with ``tests/faults/guard_ring_deleted.patch``: no
       violation, 19 devices and 10 ports match), because the substrate is one
       net with or without the ring.
     - Medium
     - Ometra's own layout rule, ``python -m ometra.rules``, traces the net
       labelled ``IN`` to the gates on it and requires a closed ring of Activ,
       pSD and Metal1 outside NWell round each such transistor, with no more
       than 360 nm between neighbouring contacts. ``make rules`` runs it on
       ``csa`` and ``channel`` in every ``make test``.
     - Fault ``guard_ring_deleted`` in ``signoff/channel.toml``, whose command
       is the rule, and the drawn cases in ``tests/test_rules.py`` (a gap of one
       5 nm grid step in each ring layer, a missing contact, a contact gap one
       grid step past the limit, a ring in an n-well or round another
       transistor, no ``IN`` label, and missing, empty, garbled and truncated
       files).
   * - The hand sizing's channel drew 3.50 uA at ff on the extracted
       netlist, so with the 1.4 uA of the discriminator and the 0.2 uA of the
       trim DAC the channel would pass the 5 uA row only while the CSA stayed
       alone.
     - Medium
     - ``ometra size`` keeps 1.6 uA for the discriminator and the trim DAC,
       adds 5 % for mirror error to the channel's current at ff, and takes the
       largest fold reference that fits. It chose 625 nA (700 nA by hand), and
       650 nA once the fold unit grew to 1 um by 4 um. The extracted channel
       draws 3.146 uA at ff (model 3.206 uA), so 3.146 + 1.6 uA with 5 % added
       is 4.98 uA.
     - Row ``analog_current`` at all five corners (``supply`` bench), which
       will hold the whole channel once the discriminator and trim DAC are
       drawn, and ``test_bias_against_operating_point`` in
       ``tests/test_size.py``.

   * - F1. An NMOS capacitor to VSS on the filtered fold line draws gate
       current through the filter's resistor, pulls the fold gate down and
       raises the channel's current to about 5.3 uA at tt and 7 uA at ff.
     - High
     - No MOS capacitor is used. Each filter's capacitor is a MIM capacitor,
       which draws no current. The strings' own gate current offsets the lines
       too: eight NMOS of 40 um on each line cut the fold current by 10 to
       17 % on the extracted channel (2.43 to 2.77 uA, attempt 1 of the CSA
       noise section of the user guide), so the strings hold one to three
       units, and the ``filter`` bench prints each line's offset (0.3 to
       7.9 mV on the fold line over the corners and crossings).
     - Own row ``analog_current_fast_hot`` (``supply`` at fast devices, 85 C
       and 1.08 V, at most 5 uA: 2.79 uA), row ``analog_current`` at five
       corners, and the offsets of the ``filter`` bench.
   * - F2. The fold-line filter alone leaves the ENC at 149 e- at tt and
       166 e- at ss, and the sizing model, with the line filtered, would show
       margin that the channel does not have.
     - High
     - The cascode and output lines are filtered too, the fixed sink at
       ``IN`` is one 0.15 um by 10 um unit of a matched column-base diode
       (3 nA), the Krummenacher unit is 0.3 um by 5 um, and the fold unit is
       1 um by 4 um. The extracted channel gives 116.1, 131.5, 98.5, 115.1
       and 117.0 e- at tt, ss, ff, sf and fs. The model's total is within
       7 % (row ``enc_model``). Since the sizing model's repair, every source
       above 30 e- lies within 10 % of the measured group at tt; the column
       sink and Krummenacher lines stay too high (36.2 and 24.5 e- against
       16.3 and 14.3 e-).
     - Row ``enc`` at five corners; ``tests/test_model_noise.py`` holds each
       model term to the measured group of the recorded tt run within 10 %,
       with four comparisons of sources under 30 e- listed as expected
       failures and their figures.
   * - F3. A filter capacitor returned to VSS holds a step of ``VDDA`` across
       the fold source, and the CSA sees about 350 e- per mV.
     - High
     - Each filter capacitor returns to the supply of the pixel devices that
       its line biases (``VDDA`` for the fold and cascode lines, ``VSS`` for
       the output line), so a step of the whole analog supply moves the line
       with it.
     - The ``supply_step`` bench at five corners, which steps the whole
       analog supply and the pixel's ``VDDA`` alone, and its hand calculation
       in ``tests/test_benches.py``.
   * - F4. The model's discharge is too fast, so it overstates the peak loss
       and integrates the noise of the sources at ``IN`` over too short a
       time, and it cannot choose a faster discharge.
     - Medium
     - Repaired. The model's discharge runs through the pair's tail node, and
       three factors (tail node, wiring, ``OUT`` to tail node) are fitted to
       the extracted ``pulse`` bench at tt: the gain and peaking time of
       1000 e-, the peaking time of 10000 e- and the output 150 ns after
       1000 e-. With the Krummenacher and sink references doubled, the model
       loses 3.41 % of the 1000 e- gain and the extracted channel 3.11 %. The
       search now chooses the Krummenacher and sink references among pairs
       measured at the fast-and-hot crossing, and its linearity is bounded;
       the shift stays an upper estimate, 1.6 to 2.2 times the measured.
     - ``tests/test_model_pulse.py`` (gain, peaking time, linearity and shift
       at tt, ss and ff from the recorded ``signoff run``, the doubled tail),
       ``tests/test_search.py``, rows ``linearity`` and ``baseline_shift``
       at five corners.
   * - Changed bias distribution, finding 1. The noise band to 100 GHz would
       fail its own end-decade rule, because a Krummenacher device with its
       gate on a 30 fF node gives flat noise far above its transit frequency
       (a single-device deck of the reviewer).
     - High
     - Did not hold on the extracted channel. Its output density falls as
       about f^-0.9 from 1 to 100 GHz (11.8 to 0.24 nV/rtHz at tt), the
       highest decade holds 0.36 to 0.51 % of the power at the five corners,
       and the power above 100 GHz is about 0.08 % at tt, estimated from that
       slope (``signoff sim signoff/channel.toml noise``).
     - The end-decade check of ``benches/noise_post.py`` at every corner.
   * - Changed bias distribution, finding 2. At fast devices, 85 C and 1.08 V
       the short NMOS sink diode runs at 46 mV, below saturation, so the fixed
       sink at ``IN`` carries 4.2 to 4.4 nA instead of 3 nA; the 40 um unit
       did the same. The Krummenacher units are PMOS and stay within 1 %.
     - Medium
     - None yet. The loop takes up the extra sink current: the baseline
       without leakage stays at -5.8 mV and the ENC at that crossing is
       131.4 e-. Note that the short PMOS tail copies its diode with a
       drain-voltage error too: an operating point of the schematic gives a
       tail of 4.5 to 6.0 nA instead of 4 nA and a sink of 3.1 nA (4.25 nA at
       that crossing), so the compensation source runs at only 0.67 to
       0.82 nA without leakage (1.49 nA at that crossing). A level shift in
       the nA diodes, and this margin against mismatch, are left for the
       threshold work, where the spread matters.
     - Own row ``baseline_fast_hot``, and the crossings in
       ``doc/crossings.md``.
   * - Changed bias distribution, finding 3. The fold sources of every pixel
       in a column draw gate current through the fold string, so the line's
       offset grows with the rows.
     - Medium
     - Holds for the 4x4 matrix. With the extracted column base, the fold
       line's offset is 2.0, 2.5 and 4.8 mV at tt and 7.9, 9.5 and 15.5 mV at
       fast devices, 85 C and 1.08 V for 1, 4 and 16 pixels (scratch runs
       with extra fold-source gates). A larger matrix needs a shorter string,
       a larger capacitor or a filter per group of rows.
     - The ``filter`` bench's offsets for one pixel; the matrix rows, not
       built yet.
   * - Changed bias distribution, finding 4. A saturating pixel kicks the
       filtered fold line through its fold source, and the filter holds the
       step for the whole hit.
     - Medium
     - Measured with two extracted channels on one extracted column base at
       tt and 40000 e- into one: the other's ``OUT`` dips by 9.5 mV (373 e-)
       during the hit and rises by 2.5 mV (98 e-) after it. An ideal RC in
       each pixel cut this to 2.6 mV and 1.3 mV, but a pixel has no room for
       the capacitors. The rise stays far under the 1000 e- threshold.
     - Matrix rows ``others_quiet``, not built yet.
   * - Changed bias distribution, finding 5. A step on the pixel's ``VDDA``
       alone costs at least 216 e- per mV, and the bench gives it no limit.
     - Low
     - The specification has no limit for supply steps. The capacitors
       return to the supply rail of the column base, which is the pixels'
       ``VDDA`` in a matrix, and the bench prints both cases, so the
       datasheet can state them.
     - The ``supply_step`` bench.
   * - Changed bias distribution, finding 6. With a CSA of 3.2 uA at ff, the
       discriminator and the trim DAC, 5 % of mirror error does not fit under
       5 uA.
     - Low
     - Holds with the measured current: 3.146 uA at ff plus 1.6 uA, with 5 %
       added, is 4.98 uA.
     - Row ``analog_current``, and the sizing tool's budget.
   * - Changed bias distribution, finding 7. The string devices (40 um) are
       longer than the 10 um to which the kit's model card is fitted.
     - Low
     - The reviewer's decks show four 10 um devices in series matching one
       40 um device within 3 % in corner frequency and 0.12 mV in offset. The
       40 um devices stay, as in the loop and the sink line before.
     - The ``filter`` bench's corners and offsets.
   * - A PMOS string with its gate at ``VSS`` on the fold line is nearly open
       at slow devices and -40 C: the line sat 8 dB under its diode node at
       DC and 17.6 mV away from it, and the channel current fell from about
       2.68 to 2.28 uA (``signoff sim signoff/crossings.toml filter`` and
       ``supply`` on attempt 4 of the CSA noise section).
     - High
     - The fold string is three NMOS with the gate at ``VDDA``, which stay on
       at every corner and crossing (corner 17.4 to 24.6 kHz over the
       crossings with 1 pF; 10.5 to 20.7 kHz at the five corners with the
       committed 1.49 pF).
     - Own row ``fold_filter_corner`` (at most 30 kHz at five corners), and
       the ``filter`` bench at the crossings.
   * - The discriminator's input pair returns its gate charge to ``OUT`` when
       it switches, and the CSA's peak at ss is flat, so the kick moves the
       peak by many ns. On the first layout of the complete channel (a 1 um by
       0.6 um pair on a 700 nA tail, 17 fF of wiring on ``OUT``) the peaking
       time was 79 ns at ss, against 35 ns for the CSA alone.
     - High
     - The wiring on ``OUT`` was cut to 8.8 fF, the pair made 2 um by 0.3 um
       in weak inversion on a 400 nA tail, and a 4 um by 4 um NMOS gate
       capacitor holds the pair's tail node still. Runs on copies of the
       extracted netlist at ss, one change at a time, gave 41 ns with the
       pair's gate taken off ``OUT``, 55 ns on a 470 nA tail (``signoff run``
       of commit 6a454df), 51 ns with the tail capacitor added (commit
       b29b79c) and 46.5 ns on the 400 nA tail (commit 8502e30). Cascodes on
       the pair's drains, a lead capacitor from ``OUT`` to the Krummenacher
       tail node and more current in the output branch were tried on copies
       and dropped.
     - Row ``peaking_time`` at five corners, 29.2 to 46.5 ns.
   * - The discriminator at low current is slow. With the trim currents sunk
       from the pre-amplifier's mirror side, that high-impedance node was
       starved at rest and a 1500 e- pulse at tt did not fire at all. With a
       350 nA tail 1500 e- did not fire at sf.
     - High
     - The trim currents are sourced into the pre-amplifier instead, the gain
       stage trips before the pair balances, and the tail runs at 400 nA.
       The gain stage was first a wide 4 um by 0.5 um NMOS and is now 2 um by
       1 um (row below on the fast-and-hot crossing). With the threshold step
       of 16.6 mV, 1500 e- fires 81 to 107 ns after the charge (110 to 142 ns
       at 25.7 mV with the first gain stage). The threshold step is set from
       the transient threshold. The ``timewalk`` bench, with the noise
       sources on, gives 82.5 to 111.4 ns at the five corners against the
       25 ns of the stretch row ``fire_delay``, which stays missed (row on
       the discriminator's speed below).
     - Own rows ``fire_1500`` and ``quiet_500``. The ``fire`` bench prints
       the delay and the time over threshold.
   * - At fast devices, 85 C and 1.08 V the supply search found a code whose
       threshold sat at the baseline, which held the output inverter at
       mid-rail: 12.6 uA (``signoff sim signoff/channel.toml supply --corner
       ff`` at that crossing).
     - High
     - The inverter's pull-up runs through a PMOS limited to two units of the
       discriminator line, so no code and no input can draw more than that.
     - Own row ``analog_current_fast_hot``, 4.11 uA at the code that draws
       most.
   * - With the injection plate held at ``VDDA`` when ``INJ_EN`` is open, a
       step of the whole analog supply reached ``IN`` through the injection
       capacitor (39 e- per mV by hand for 6.32 fF), and the own row
       ``supply_step_charge`` read 109 e- per mV at ss.
     - Medium
     - The plate is held at ``VSS``, and ``VCAL`` idles at ``VSS``, rises
       slowly and injects on its fast falling edge, so closing ``INJ_EN`` puts
       no charge on ``IN``. The row reads 51.5 to 64.3 e- per mV.
     - Own row ``supply_step_charge`` and ``test_injection_step_carries_the_charge``
       in ``tests/test_benches.py``, which integrates the charge of each edge
       of the bench's ``VCAL``.
   * - The untrimmed threshold spreads by 298 e- rms over 40 mismatch samples
       of the schematic at tt, 180 e- of it from the CSA's baseline. Covering
       three standard deviations on both sides with 16 codes needs a step of
       about 120 e-, so half a step (65 e-) is not well under the 70 e- of the
       dispersion row.
     - Medium
     - Measured on the extracted channel by the ``threshold`` bench
       (``signoff run signoff/channel.toml`` on commit e14c96b): 284.7 e- rms
       before trim and 47.4 e- rms after it over the 40 samples, mean
       1003.6 e-; the codes chosen run from 3 to 12. One code moves the
       threshold by 129 to 164 e- on the sample without mismatch. A larger
       input pair would lower the spread and load ``OUT`` (row above).
     - Rows ``threshold_dispersion`` and ``threshold_mean``, met; the fault
       ``trim_msb_open_dispersion``.
   * - The discriminator needs more than its static trip point: with the step
       at 25.7 mV (1000 e- at the typical gain) the sample without mismatch
       fired from 1403 e- on, against a static threshold of 971 e-
       (``signoff sim signoff/channel.toml threshold --corner tt --samples
       0``, first gain stage). At rest the pre-amplifier's output sits near
       ``VSS`` and must rise to the gain stage's trip point on the few nA that
       a pulse just above the threshold unbalances.
     - High
     - The threshold step is set from the transient threshold: 16.6 mV puts
       the sample without mismatch at 999.0 e- at tt (static threshold
       642 e-), and the 40 samples at a mean of 1003.6 e- (commit e14c96b).
       On the first gain stage a step of 16.3 mV switched the discriminator
       earlier in the rise of larger pulses and moved the slowest peak at ss
       to 49.8 ns. The discriminator's speed is to be taken up with the
       time-walk bench, whose stretch row asks for 25 ns from charge to
       ``HIT``; 1500 e- takes 82.5 to 111.4 ns there (row on the
       discriminator's speed below).
     - Stretch row ``threshold_nominal`` (the sample without mismatch at
       every corner, 975.6 to 1016.6 e-) and the row ``peaking_time``.
   * - At ss, 85 C and 1.08 V with the MIM capacitors at bcs the slowest
       peak comes 51.4 ns after the charge (6000 e-), and at ff, 85 C and
       1.08 V 50.7 ns (3000 e-), against the 50 ns of the peaking-time row
       (``signoff sim signoff/crossings.toml pulse`` on commit e14c96b). The
       CSA alone peaked there after 37.6 and 36.1 ns. No sign-off corner
       reaches these cases (ss uses MIM wcs and reads 46.5 ns). The channel
       with the pixel's outline reads 54.3 ns (5000 e-) and 52.6 ns
       (3000 e-) there, and 49.0 ns at ss (commit 573020d).
     - High
     - Open. The discriminator's switching during the rise of mid-sized
       pulses delays the peak. On the first gain stage a higher step helped
       little (53.4, 51.0 and 49.2 ns at 17.2, 25.7 and 30 mV at the ss
       crossing). Taking the 3.4 fF between ``HIT`` and the pair's tail node
       out of copies of the extracted run folders gave 50.1 and 49.1 ns, so
       the pair's own switching is most of it. The discriminator's kick on
       ``OUT`` and its speed were not reworked with the time-walk
       bench.
     - ``doc/crossings.md``; own pending row ``ometra:crossing:peaking_hot``.
   * - At fast devices, 85 C and 1.08 V the trip point at code 8 moved 21 mV
       above ``VREF`` (0.8 mV at tt), so the sample without mismatch trimmed
       to code 15, the end of the range, and fired at zero charge at code 8
       (``signoff sim signoff/crossings.toml threshold --samples 0`` on
       commit c64619e). The gain NMOS (4 um by 0.5 um, 64 times the mirror's
       W/L) tripped with ``PRE_VTH`` 148 mV under the mirror's diode at tt and
       200 mV under it there, at 77 mV, where the mirror's output device
       leaves saturation.
     - High
     - The gain NMOS is now two fingers of 1 um by 1 um, sixteen times the
       mirror's W/L, which trips with ``PRE_VTH`` at 204 mV at tt. The trip
       point at code 8 is 6.65 mV at that crossing and the sample without
       mismatch chooses code 10, five codes (about 750 e-) below the end of
       the range, 2.6 times the untrimmed spread at tt. Trials on copies of
       the extracted netlists at a step of 17.2 mV: 0.5 um by 4 um (the
       mirror's W/L) centred the trip but raised the threshold at tt to
       1192 e-, 1 um by 2 um to 1128 e-, and the chosen size gave 1022 e-.
     - ``doc/crossings.md``; the stretch row ``threshold_nominal``.
   * - A bench with ngspice's ``trnoise`` gives another waveform on every
       run. ngspice 45 seeds the generator of ``trnoise`` from the process
       id, and neither ``.option seed`` nor ``set rndseed`` in
       ``.spiceinit`` makes it repeat (two runs of one deck differed from
       the first time point on), so a row on a noisy figure would pass or
       fail at random.
     - High
     - The noisy benches draw their sources with ``trrandom``, which follows
       the run's ``.option seed`` (two runs of one deck equal). Each source
       holds a Gaussian value for 2 ns, and ``benches/fit_noise_sources.py``
       fits their white levels to the ``noise`` bench at tt: 22.97 nV/rtHz
       in series and 54.24 fA/rtHz in parallel.
     - ``test_noisy_bench_repeats`` and ``test_sources_against_ngspice`` in
       ``tests/test_noise_benches.py``.
   * - A ``trrandom`` current source gives about 1.5 % of its amplitude in
       ngspice 45 (1 A asked, 14.8 mA rms on 1 Ohm; 1 nA asked, 4.2 pA rms on
       1 MOhm), while a ``trrandom`` voltage source gives its own. The first
       ``noise_check`` run read 29 % low, because the parallel noise was
       missing below 3 MHz.
     - High
     - The parallel source is a ``trrandom`` voltage on a node of its own,
       ``NPAR``, that drives a 1 nS transconductance into ``IN``. The check
       then read 0.29 %.
     - Row ``trnoise_check`` at tt, and ``test_sources_against_ngspice``,
       which runs the benches' source lines alone and holds each density to
       the fit within 10 %.
   * - A noise step of the sources and the charge's edge at 100 ns fall on one
       time point, which ngspice records twice, and the firing measures
       refuse a waveform whose times do not rise (the first ``timewalk``
       run).
     - Low
     - The noisy benches write their waveforms after ``linearize``, on the
       transient's grid (0.1 ns, and 1 ns for the 12 us run of ``pileup``).
     - The ``timewalk`` and ``pileup`` benches at five corners.
       ``ometra.measure`` still refuses times that do not rise.
   * - The discriminator is too slow for the stretch row ``fire_delay``:
       1500 e- fires ``HIT`` 82.5 to 111.4 ns after the charge with the noise
       sources on, against 25 ns. At tt ``OUT`` crosses the static trip point
       7.4 ns after the charge, and the rest is the discriminator. Its
       high-impedance node ``PRE_VTH`` must climb from 81 mV to about 200 mV,
       at about 3 mV/ns for 1500 e- and at most 7 mV/ns for 10000 e-.
     - Low
     - None in this release. On copies of the run folder at tt (charge at
       100 ns), twice the
       discriminator line gave 59.4 ns and four times 39.1 ns. Four times
       would add about 1.5 uA, past the 0.97 uA that the current row leaves
       at the fast-and-hot crossing, and it moved the CSA's peak for 1500 e-
       from 20 to 46 ns. A faster discriminator needs a first node that swings
       less, or positive feedback, traded against the peaking time and the
       threshold spread.
     - Stretch row ``fire_delay`` at five corners (missed; it gates nothing),
       and the README's section on time walk.
   * - The stretch row's 800 e- lies below the 1000 e- operating threshold, so
       at the operating setting ``second_hit`` would read 0 whether or not
       the front end could see a second hit.
     - Medium
     - The ``pileup`` bench sets the step to 8.8 mV, which puts the sample
       without mismatch at 600.6 e- at tt, and first shows that an isolated
       800 e- charge fires there. ``second_hit`` then reads 0 at every corner,
       as a time-over-threshold front end must: ``HIT`` stays high for 2.89 to
       3.32 us after 40000 e-.
     - Own row ``pileup_isolated`` at five corners, the stretch row
       ``pileup``, and the datasheet's pile-up section. The discharge
       current that the time over threshold implies (2.24 nA at tt) is held
       to half the model's Krummenacher tail (2.59 nA) by
       ``test_discharge_from_time_over_threshold``.
   * - A static transient of 10 us estimates the rms with a scatter of 5.6 %
       (one standard deviation, computed from the spectrum), so the 0.29 %
       that ``noise_check`` reads is partly the luck of the seed.
     - Low
     - The post script prints ``window_scatter_pct`` beside the figure. The
       20 % row lies 3.5 standard deviations away. A scatter of 2 % would take
       80 us of transient, about 4 minutes on one thread.
     - Row ``trnoise_check`` at tt.
   * - Noise review, finding 1. ``second_hit`` judged within 25 ns of the
       second charge can only read 1 by a glitch: ``HIT`` is high for about
       3 us after 40000 e-, and even a front end that recovered at once would
       not fire on 800 e- within 25 ns, because the discriminator takes over
       100 ns. Chatter on the first hit's edge would also count as a second
       hit.
     - High
     - The second charge counts as detected if ``HIT`` rises again within the
       time that an isolated 800 e- charge of the same run takes to fire, plus
       50 ns (154 to 187 ns over the corners), and only after ``HIT`` has
       been low for 5 ns. The row reads 0 at every corner.
     - The ``pileup`` bench at five corners, and the cases of
       ``tests/test_transient_noise.py`` just inside and outside the window
       and the low time.
   * - Noise review, finding 2. The sources start at 0 s, and at 100 ns the
       CSA's output noise is about 86 % of its steady value (76 % for the
       parallel part, whose integration is slow), so a charge at 100 ns sees
       about 99 e- instead of 115 e-.
     - Medium
     - ``timewalk`` and ``pileup`` charge at 1 us and print the rms of ``OUT``
       over the 500 ns before the charge: 2.96 mV at tt, against 2.95 mV of
       .noise over its whole band.
     - The figures ``lead_rms_<charge>_mv`` and ``lead_rms_mv`` at five
       corners.
   * - Noise review, finding 3. The check holds the total rms only, and in a
       two-pole model of the CSA a doubled series power raises it by 19 %, a
       halved series power lowers it by 11 % and a halved parallel power by
       16 %, all within the 20 % row.
     - Medium
     - The row stays on the total, as the specification words it. Each source
       is held on its own elsewhere: the fit refuses a spectrum when a decade
       with 5 % or more of the output power is off by more than 15 %
       (0.1 to 1 MHz carries the parallel source, 10 to 100 MHz the series
       one); ``test_sources_against_ngspice`` holds each source's density in
       ngspice to the fit within 10 % and requires the same source lines in
       the three noisy decks; ``test_series_level_against_hand_calculation``
       holds the series density to 4kT (1/gm_in + gm_fold/gm_in^2) within
       25 %.
     - The tests named, in ``tests/test_noise_benches.py`` and
       ``tests/test_transient_noise.py``.
   * - Noise review, finding 4. ``fire_delay_ns`` is one draw of the noise,
       and the same draw at every corner; for an ideal comparator the
       crossing jitters by about 2.1 ns rms, and the noise also changes the
       overdrive.
     - Medium
     - The figure stays one draw, as the specification asks for the delay
       with noise, and the ``fire`` bench prints the delay without noise
       beside it. Twenty draws at tt on copies of the run folder, with the
       noise sequence delayed in steps of 37 ns, gave 96.7 ns on average with
       a standard deviation of 6.8 ns (88.9 to 112.1 ns), against 96.0 ns
       without noise. The row is missed by a factor of 3.3 to 4.5 either way.
     - Stretch row ``fire_delay`` and the README's section on time walk.
   * - Noise review, finding 5. The sources are fitted and checked at tt only,
       and the series noise of a device in weak inversion scales with absolute
       temperature, 1.19 times at 85 C.
     - Low
     - The own stretch row ``trnoise_check_corners`` runs the check at every
       corner with the sources of tt: -7.1 % at ss and +13.8 % at ff, within
       1 % at sf and fs. The benches keep the tt sources at every corner.
     - Stretch row ``trnoise_check_corners`` at five corners.
   * - M1. A ``VCAL`` step reaches the quiet pixels: about 0.13 fF from
       ``VCAL`` to ``IN`` fires a quiet pixel at a 40000 e- step, and a target
       whose hit output is already high at the window's opening would count
       as fired with a dead ``VCAL`` path.
     - High
     - The injection cell holds a disabled plate at ``VSS``. In the pixel,
       ``VCAL`` runs in the logic column between the ``VDDA`` and ``VSS``
       lines, and its lead into the channel keeps 0.5 um from the Metal4 and
       Metal5 of ``IN`` and ``OUT`` and stays out from under the bump pad.
       The pixel bench writes the configuration with ``VCAL`` low and, with
       ``INJ_EN`` written to 0, steps ``VCAL`` by 1.2 V: 45.4, 44.1 and
       45.7 e- per V at tt, ss and ff on the extracted pixel, against 833 e-
       per V (1000 e- over the 1.2 V step). An earlier lead that ran under the
       pad gave 1354 e- per V. The bench counts the charged pixel as fired only
       if ``HIT_OUT`` is low at the opening and rises after the charge.
       ``signoff run signoff/matrix2x2.toml`` in ``.ci/run`` on commit 573020d.
     - Own rows ``pixel_vcal_coupling`` and ``pixel_fire_1500`` at tt, ss and
       ff; ``tests/test_pixel_bench.py``. The matrix's injection bench, not
       built yet, for the window rule on every pixel.
   * - M2. The pixel's analog part would not be the channel that was signed
       off: a 65 um channel redrawn into a 55 um pixel puts about 10 fF more
       on ``IN``, which the channel's rows never see.
     - High
     - The ``channel`` cell carries the pixel's outline itself: the leads of
       its ports to its left edge, the bump pad at the pixel's centre with the
       strap to ``IN``, and the shield and guard bar under and beside the pad.
       ``signoff/channel.toml`` judges that cell at every row, and the pixel
       places it unchanged. The outline adds 5.3 fF to ``IN`` (11.7 to
       16.9 fF extracted) and the slowest peak at ss moves from 46.5 to
       49.0 ns. A floorplan with the pixel's lines over the channel moved it
       to 62 ns and was dropped, so the pixel is 57.41 um by 66.04 um rather
       than 55 um square (see the user guide's pixel layout).
     - Every row of ``signoff/channel.toml`` on the outlined channel; the
       pixel's DRC, LVS and extraction in ``signoff/matrix2x2.toml``;
       ``tests/test_pixel.py``.
   * - M4. The column base's filters are signed off with one pixel on their
       lines. Every fold source of a column draws gate current through the
       fold string, and the line's offset was estimated to move each pixel's
       fold current by about 0.4 uA at fast devices, 85 C and 1.08 V, against
       0.97 uA of margin under the current row.
     - Medium
     - The ``supply_column`` bench runs a column of the 4x4 matrix:
       ``Xdut`` and three more channels on one column base, the others on
       their own supply, so the current and the baseline are those of
       ``Xdut``. At fast devices, 85 C and 1.08 V, with 1, 4 and 16 channels,
       the fold line sits 7.92, 9.50 and 15.55 mV from its diode node, and the
       offset lifts the PMOS fold gate, so the current falls: 4.029, 3.997 and
       3.879 uA at the code that draws most. The baseline reads -5.764,
       -5.775 and -5.817 mV, and the ENC 130.3, 130.4 and 130.8 e- (a scratch
       run of the ``noise`` deck with the extra rows). The current row loses
       no margin. The rows with one channel stay, because the loaded line
       lowers the current. Commit 7552c6a with the column decks added,
       ``signoff sim signoff/channel.toml supply_column`` and ``column16``
       with ``--corner ff --at temp=85 --at vdd=1.08``; the four-channel rows
       gave the same figures on commit 573020d.
     - Own rows ``analog_current_column_fast_hot`` and
       ``baseline_column_fast_hot``; the ``column16`` bench, which no row
       reads; ``doc/runs/column_load.md`` and ``tests/test_column_load.py``.
   * - M5. Mirroring whole pixels breaks the bump grid when the pad sits off
       the pixel's centre: pads land 30 um and 80 um apart instead of one
       pitch.
     - High
     - The bump pad, an 8 um TopMetal2 square labelled ``IN`` with a 3.8 um
       passivation opening, sits at the centre of the pixel's outline, which
       is widened to whole 10 nm so the centre lies on the grid. Mirrored about
       the centre lines of a 2x2 group, every pad lands on the grid of one
       pitch.
     - ``tests/test_pixel.py``, which places the pixel in the four
       orientations of a group; the tiler's test of every pad, not built yet.
   * - The output line's filter capacitor cut from 11 um to 2.75 um wide
       passes every row. Its corner rises from 141 kHz to 483 kHz at tt (75 to
       262 kHz over the five corners before, 261 to 879 kHz after).
     - Low
     - No row of its own, because the rows that the filter serves measure its
       effect directly and no limit on its corner follows from the
       specification. With the cut, the ENC rises by 0.3 to 0.4 e- at every
       corner (130.53 to 130.84 e- at ss), as the output line and its string
       grow from 2.5 to 7.7 e- in quadrature at tt. With the capacitor drawn
       at 1.14 um by 1.14 um (corner 1.6 to 4.3 MHz) the ENC is still
       135.0 e- at ss, under the 150 e- row. The capacitor draws no current,
       so the line's offset and the channel's current stay the same. A step of
       the whole analog supply grows from 51.5 to 64.3 e- per mV to 61.5 to
       73.0 e- per mV with the cut, and to 98.2 to 117.6 e- per mV with the
       smallest capacitor, which fails ``supply_step_charge`` at four corners.
       The slowest peak at ss stays at 46.5 ns (46.8 ns with the smallest
       capacitor). The capacitor's effect on the kick from a saturating
       neighbour was not measured. Commit 7552c6a with the design file edited
       in a scratch clone, ``signoff sim signoff/channel.toml`` with
       ``noise``, ``filter``, ``supply_step`` and ``pulse --corner ss``.
     - Rows ``enc`` and ``supply_step_charge`` at five corners, and the
       ``filter`` bench's ``output_filter_khz``; the matrix row
       ``others_quiet``, not built yet, for the kick.
   * - The user guide gave the trim, the blind time after a hit and the ENC
       without their conditions.
     - Low
     - The guide names them: trim temperature, charges above 40000 e-, sensor
       leakage.
     - No row; documents only.
