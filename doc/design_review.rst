Design review
=============

These are the cases of the second design review that held for the plan, with the
fix made or planned and the run that covers each. Figures name the command that
produced them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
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
       run now gives 10.6 mV.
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
