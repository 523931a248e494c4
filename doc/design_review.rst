Design review
=============

The table holds the findings R1 to R10 of the Ometra design review of the plan,
followed by the cases of the second review that held and by the cases found
while building the channel. Each row gives the fix made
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
       as no source. ``tot`` and
       ``threshold`` are not built yet and must do the same.
     - ``test_noise_free_benches_repeat`` in ``tests/test_benches.py`` runs
       ``noise``, ``pulse`` and ``leakage`` twice on the extracted channel at
       tt and requires equal figures.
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
     - The discharge time constant is long against the rise (149 ns against
       6.8 ns at tt in the sizing model). ``ometra size`` predicts the peak
       loss at the threshold and at 10000 e- (13.4 % and 5.8 % at tt) with the
       pair's tanh discharge. Its one-pole rise overstates the loss of small
       pulses, so its linearity figure (9.7 to 12.7 %) is printed and not
       bounded, and the extracted channel measures 0.39 to 0.79 %.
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
     - ``ometra.model`` computes the rise from the input gm, the capacitances
       at ``IN`` and ``OUT`` and the feedback capacitor, and the fall from the
       pair's gm, and evaluates every noise term at that shaping. At the
       committed sizing the model gives 184.8, 201.7 and 158.8 e- at tt, ss
       and ff against 184.8, 200.8 and 161.1 e- measured.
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
       1.08 V). ``VTH`` as ``VREF`` plus one step is not
       built yet, because the discriminator is not.
     - Own row ``baseline_fast_hot``. The per-corner threshold figures and the
       matrix rows are pending.
   * - R8. A ``HIT`` already high after the configuration write has no rising
       edge, so a pixel stuck high counts as quiet, and a threshold search climbs
       to its bound.
     - High
     - Not built yet. Firing is to be judged by level in a window, as the plan
       states.
     - Pending with the discriminator, threshold and injection benches.
   * - R9. About 2400 transients for the threshold search break the CI budget.
     - High
     - Not built yet. The trim code is to come from one DC sweep and the
       threshold from about 10 transients.
     - The CI time that ``.ci/run`` prints, and the budget table in the README.
   * - R10. The quarter mirror leaves about 0.9 uA in the input device, and the
       review expected slewing through the separately biased output branch to
       keep the 10000 e- peak within the peaking row.
     - Medium
     - None needed for the peaking row. On the extracted channel the quarter
       mirror slows every charge, not only the small ones, because the rise is
       set by the input gm and the fold-node pole and this CSA does not slew at
       10000 e-. ``ometra size`` predicts the faulted figures before layout
       (98.4 ns and 235.7 e- at tt, 106.0 ns and 257.5 e- at ss). On the
       extracted channel of the committed sizing the faulted peaking time is
       77.0 to 109.6 ns against 28.6 to 42.8 ns clean (faults check of
       ``signoff run signoff/channel.toml``), and a patched copy measures an
       ENC of 230.2 e- at tt and 251.6 e- at ss against 184.8 and 200.8 e-
       clean. That 25 % rise lets ``spec:enc`` catch the fault only once the
       clean ENC meets its row and stays above about 120 e- at ss. Until then
       ``mirror_quarter_enc`` stands on the pending list with this analysis.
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
     - Not built yet. The supply bench must run at the code that draws the most
       current once the trim DAC exists. Note that the CSA alone already draws
       3.49 uA at ff (3.23 uA at tt) in the supply bench, so the discriminator and
       trim DAC together must stay under about 1.4 uA at ff, below the plan's
       1.6 uA.
     - Pending row ``ometra:bench:supply_trim_code``.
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
       the extracted channel now draws 3.170 uA at ff (model 3.161 uA).
     - Row ``analog_current`` at all five corners (``supply`` bench), which
       will hold the whole channel once the discriminator and trim DAC are
       drawn, and ``test_bias_against_operating_point`` in
       ``tests/test_size.py``.
