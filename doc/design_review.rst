Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and a second set of cases was read from the plan
later. Each row below is a fault that was shown on a worked case, with the fix
that went into the plan or the circuit and the run that covers it. Results are
from the schematic at the corners named, in the ``signoff run`` listed in the
README, unless the row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 0
     - A common-source NMOS driver fed straight from an FVF node closes the fast
       loop with positive feedback (VCORE up, fold node up, driver on, gate down,
       pass on).
     - blocks everything
     - The fold turns the sense current into I2 = IF - I1, which falls as VCORE
       rises, and the PMOS mirror MPI/MPM hands it to the NMOS diode MNI, so the
       loop has one net inversion.
     - ``function_typical`` (start-up settles at 1.200 V) and ``stability``: the
       fast loop's return ratio has the phase of negative feedback where its gain
       is high.
   * - 1
     - A range change at 50 uA steps VSG(MCG1) by n·UT·ln 16 when IF rises
       sixteen-fold through a fixed MCG1, 86 to 132 mV, faster than the
       amplifier can re-centre VAMP.
     - blocks range_change
     - MCG1 and MSINK are a unit plus a 15-unit bank, switched with the sink's
       15-unit leg, so I1's density changes little. The bank is switched at its
       sources and the sink leg at its bottom, so neither drops a charged node
       onto F when it joins. The driver's input diode MNI is banked the same way,
       so the small segment's drive does not scale with the bias; this adds
       HI_H to gyrail_gdrv's ports (see doc/failures.rst).
     - ``vsg_step`` (project row, DC at 50 uA, limit 20 mV) and
       ``range_change``. The residual step comes from I2, which is not scaled
       with the range; it is on the pending list where it misses.
   * - 2
     - Both segments on one MNI node in the high range: whichever RG threshold is
       reached first carries the idle current; the full-load gain is eight times
       the first cut and the margin about 25 degrees at 100 pF.
     - blocks pm_fast
     - One segment regulates at a time: MPS through MND_S in the low range, MPLG
       through MND_L in the high range, each with its own N, m and RG. SEGL_EN
       ramps MND_L in through a slow gate switch, then SEGS_OFF turns MND_S off.
     - ``dc_accuracy`` prints each segment's current in both ranges;
       ``stability`` at full load; ``range_change``.
   * - 3
     - High range at no load and 100 pF: the pass idles near gm(MCG1), RG gives
       a gate pole of 40 to 75 Mrad/s, below the crossover.
     - blocks pm_fast
     - RG_L is 25 kohm of rhigh, sized at no load; the high range's IF is 16 uA
       with m·k = 13.5.
     - ``stability`` hirange 1, loadfrac 0, 100 pF, every corner; ``iq``.
   * - 4
     - The full-load gate-pole bound assumed 20 mS of pass gm; a segment sized for
       3.6 mA at 0.74 V gives about 7 mS and 0.28 pF.
     - risks pm_fast
     - The pass is 216/0.4 um, N = 40, which holds 3.6 mA at 0.74 V of drop
       with PG_L above 0.7 V at both extreme corners; m·k·IF is 216 uA against
       about 140 uA of full-load driver current, so I1 does not run out.
     - ``stability`` hirange 1, loadfrac 1, 100 pF, every corner;
       ``undershoot_high``.
   * - 5
     - A weak-inversion amplifier ties slew to z0; at fast_hot the wake from EN
       takes 510 to 650 us against 500 us.
     - blocks startup_wake
     - The amplifier's tail (60 nA) sets a slew of about 2.2 V/ms into its
       21.6 pF C1, and gm/(2·C1) is about 1.4e4 rad/s.
     - ``startup_wake`` at every corner.
   * - 6
     - The CPU budget counted 90 runs and 200 us transients; the locked rows need
       about 112 runs and transients up to 2 ms.
     - risks the 30-minute aim
     - Operating points for DC accuracy; the sequencer's 20 MHz clock is made in
       the digital domain (an analog clock took five times the CPU time for the
       same flop events); ``minutes`` on the two long benches.
     - The README records each bench's CPU time from the final run.
   * - 7
     - Waits counted in cycles were sized at 1 MHz but signed off at 20 MHz.
     - minor
     - The waits are 200, 100 and 200 cycles, 10, 5 and 10 us at 20 MHz, and the
       benches run the sequencer at 20 MHz.
     - ``benches/blocks/seq.sp`` measures 10, 5 and 10 us; ``range_change``.
   * - 8
     - The amplifier shared VBN with MCM1, so its current scaled with the FVF's.
     - minor
     - The amplifier has its own leg, VBNA, which doubles in the high range.
     - ``iq``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - RANGE_ACK stayed high through the descent, so a core that asked for the
       high range again during SEG_WAIT could draw 3 mA from the small segment.
     - blocks the sequencer
     - RANGE_ACK falls with SEGS_OFF, first on the descent, and rises only at the
       end of the climb; a request that flips finishes the wait in progress and
       walks back from there.
     - ``benches/blocks/seq.sp`` checks that RANGE_ACK falls no later than
       SEGS_OFF and the flip during BIAS_WAIT; the sequencer's own bench
       (``seq_bench``) is not written yet and is pending.
   * - S2
     - The undershoot rows and the model's agreement are set on extracted
       transistors, but no configuration puts the five drawn blocks together.
     - blocks a release
     - Not built yet: a configuration that runs gyrail with every extracted
       netlist, holding both undershoot rows and the model's agreement, comes with
       the layouts.
     - Listed in signoff/pending (``extracted_top``).
   * - S3
     - The fast loop's worst margin is near gm(MPD)·RG = 1, at mid load, which
       neither the sizing nor the locked rows cover.
     - risks pm_fast
     - Project rows ``pm_fast_midload`` and ``pm_slow_midload`` at 3, 10 and 30%
       of full load, 100 pF and 4.7 nF, both ranges.
     - ``stability``; misses are on the pending list with their figures.
   * - S4
     - During a range change the small segment runs with the high-range bias
       (states 1/0/0 and 1/1/0) and its stability is never checked.
     - risks range_change
     - Project rows ``pm_fast_handover`` and ``pm_slow_handover`` at zero and
       50 uA, 100 pF and 4.7 nF.
     - ``stability`` with ``handover`` 1 and 2; misses are on the pending list.

Changes to the plan since the review
------------------------------------

These changes were made while building the first cut. They have not yet been
through a review by people who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Change
     - Reason
     - Covering run
   * - The MCG1 bank, MSINK bank and sink leg are 15 units (IF 1 and 16 uA);
       the large driver is 4.5 times a 16-unit MNI.
     - More I2 at the fold for the fold and mirror poles, with the full-load
       drive kept at 216 uA.
     - ``stability``, ``dc_accuracy``, ``iq``
   * - gyrail_gdrv gains the port HI_H, which switches a 15-unit bank of the
       driver's input diode MNI.
     - The small segment's drive no longer scales with the bias in the
       hand-over states (doc/failures.rst).
     - ``range_change``, ``pm_fast_handover``
   * - The large segment is 216/0.4 um, and MPI, MPM, MCG2 and the drivers are
       wider.
     - 3.6 mA at 0.74 V of drop at fast_hot and 2.0 V.
     - ``dc_accuracy`` at both supply ends
   * - The sequencer's clock in the benches is digital (d_osc, 20 MHz, 1 ns
       edges).
     - An analog clock cost five times the CPU time for the same flop events.
     - ``range_change``, ``scenario``
