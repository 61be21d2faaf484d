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
     - ``benches/blocks/seq.sp`` measures 10, 5 and 10 us; ``seq_bench`` measures
       10.000, 5.000, 5.000 and 10.000 us at 20 MHz in every CI run, and the
       flow signs the sequencer off at 20 MHz; ``range_change``.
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
       SEGS_OFF under d_cosim. ``seq_bench`` compares every output with a cycle
       model of the sequence on every clock, with a flip in each of the four
       waits, on the RTL and on the routed netlist; a copy of the RTL with
       RANGE_ACK one clock late (tests/cases/seq_ack_late.patch) fails it.
   * - S2
     - The undershoot rows and the model's agreement are set on extracted
       transistors, but no configuration puts the five drawn blocks together.
     - blocks a release
     - signoff/gyrail.toml names the five drawn blocks' layouts, so every bench
       of the regulator, the undershoot rows and the model's bench included,
       simulates their extracted netlists with the schematic pass segments,
       divider and level shifters.
     - Every regulator row in the README's results table (view "extracted
       core").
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

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, the plan's compensation was
changed (C1 to C9), those changes were reviewed again (P1 to P4), and the
corrected plan was built on a copy of the cells and measured (V1 to V6). The
table gives what went into the cells and the run that covers each finding.
Figures are from the schematic, in ``scripts/run_deck.sh`` runs of each bench
at the three sign-off corners on 2026-12-24, and are repeated by the CI run
that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - With 100 pF the high range oscillated from rest at every corner and the
       low range rang for hundreds of microseconds; crossover Gm/CL sat on the
       F, D, NI and PG poles.
     - blocks pm_fast
     - CC, 6.3 pF of cap_cmim from VCORE to D, joined by a 10 um PMOS switch in
       its own well on D while SEGL_H is high and held at D's level through
       550 kohm of rhigh otherwise; an NMOS cascode on MND_L with its gate on
       VBC; RG_L 20 kohm (doc/failures.rst has the two steps that got there).
     - ``stability``, 78 cases (100 pF, 1 nF, 4.7 nF, both ranges, 0, 3% and
       full load, both hand-over states), three corners: fast loop 46.4 deg or
       more, slow loop 81.7 or more on the schematic; 45.6 and 80.2 deg on the
       extracted core. ``ringing_100p``: 0.24 mV peak to peak at most, both
       ranges, every corner.
   * - C2
     - The low range ran I1 near zero at 50 uA; vsg_step 50 to 57 mV and
       undershoot_low with 2 mV of margin at fast_hot and 2.0 V.
     - risks undershoot_low, range_change
     - The bleed (V6) and CC changed the margins but not the step. A larger
       small driver was tried again and loses the low range's margin at 100 pF
       (doc/failures.rst, four attempts).
     - ``vsg_step`` 43 to 50 mV, pending; ``undershoot_low_low_supply`` 72.5 mV
       at fast_hot, met.
   * - C3
     - At a 1 MHz clock the bias step alone moved VCORE by 70 mV.
     - blocks range_change at 1 MHz
     - The sink's high-range leg has its own gate diode (VBNH), so its gate
       charge no longer pulls VBN and the unit's IF; the banks still switch as
       in the first cut. ``benches/range_change.sp`` takes the clock as a
       parameter.
     - Extracted core (CI of ac1486b): ``range_change_1mhz`` 42.0, 38.9 and
       51.5 mV at typical, slow_cold and fast_hot, met; ``range_change`` at
       20 MHz pending (R6).
   * - C4
     - The descent ends 300 edges after RANGE_ACK falls; a core that stops CLK
       then leaves the high range on in sleep.
     - risks iq_low in the product
     - RANGE_BUSY (rtl/gyrail_seq.sv) is high while a wait runs or the outputs
       differ from the request; RANGE_ACK still falls first.
     - ``seq_bench`` checks RANGE_BUSY against its definition on every clock and
       runs two range changes with the clock stopped whenever RANGE_BUSY is low;
       both finish.
   * - C5
     - Nothing clamped VAMP, so a short on VCORE wound it up and the release
       overshot towards VIN.
     - risks the core
     - A clamp in gyrail_ea: a copy of MCG1 from VAMP puts a node where VCORE
       would be; once it sits a PMOS threshold above the real VCORE, a 2:1
       mirror sinks up to 200 nA from VAMP, so VAMP follows VCORE down. It adds
       100 nA from VIN.
     - ``windup``: 2 ohm and a switch on VCORE for 1 ms, both ranges, every
       corner: 1.1998 to 1.2010 V after release, against 1.32 V.
   * - C6
     - SEGS_OFF alone high turned both drivers off.
     - minor
     - The small driver's switch has a second leg on SEGLB, so it stays on
       unless SEGL_H is high too.
     - ``benches/blocks/gdrv.sp``: PG_S pull 1.233 V with SOFF_H alone against
       1.238 V in the low range (typical), off only with both high.
   * - C7
     - The slow gate charged in 35 to 130 ns.
     - minor
     - A 100 nA unit on VBP charges the switch gate and its 73 fF of MIM.
     - ``benches/blocks/gdrv.sp``: 90% of the large driver's pull 0.93 to
       1.23 us after SEGL_H over the corners.
   * - C8
     - Benches could pass while the product failed.
     - risks every row
     - Every transient bench that starts regulating writes VFB - VREF and
       ``measure.py`` fails the run when it is more than 3 mV before the first
       event (the start-up bench starts disabled, so its rows judge the settled
       VCORE instead); the top has the break
       points VFBE and VFBD as ports and every bench, stability included,
       instantiates it; the start-up deck starts from a discharged chip with no
       operating point; the
       level shifters run at ss, -40 C and 3.3 V; ``measure.py`` has a test past
       -180 degrees; the planted patch is made against the current top and a
       test applies every patch with no fuzz.
     - ``tests/test_measure.py``, ``tests/test_faults.py``; the level-shifter
       run is in doc/crossings.rst; ``startup`` at every corner. The scenario
       and DC benches' operating points still converge through ngspice's
       transient fallback; the scenario's VFB check and the DC rows judge the
       state they reach (doc/failures.rst).
   * - C9
     - The fixed low-range items already total about 2 uA, so the 1.5 uA stretch
       is out of reach.
     - note
     - None; the stretch row stays printed.
     - ``iq``: iq_low 3.70 uA at typical (bleed and clamp included).
   * - P1
     - A larger small driver with N_S halved cuts I2 and the low range's margin.
     - blocks pm_fast
     - Not adopted (V1); MND_S stays twice the unit.
     - ``stability``, low range, every corner: 55.4 deg or more.
   * - P2
     - CC on HI_H was bare on D in hand-over state 1/0/0.
     - risks pm_fast_handover
     - CC switches on SEGL_H.
     - ``pm_fast_handover``: 47.3 deg or more over both states, every corner.
   * - P3
     - RANGE_BUSY against the synchronised request alone reads low for two
       edges.
     - risks iq_low in the product
     - RANGE_BUSY also compares the outputs with RANGE_REQ and its first flop,
       and is combinational from RANGE_REQ.
     - ``seq_bench`` checks RANGE_BUSY straight after every request change and on
       every clock; the copy with the synchronised request alone
       (tests/cases/seq_busy_sync_only.patch) fails it, in
       tests/test_seq_bench.py.
   * - P4
     - The MND_L cascode on VBC leaves MND_L's drain low at fast_hot and
       squeezes the cascode at slow_cold.
     - risks undershoot_high
     - Gate kept on VBC (V4). At slow_cold, 2.0 V and 3 mA the cascode has
       0.23 V across it with PG_L at 0.72 V.
     - ``undershoot_high``: 98.8, 88.6 and 128.5 mV at typical, slow_cold and
       fast_hot, against 150.
   * - V1
     - A 4-unit small driver with N_S halved lost the low range's margin.
     - finding
     - Confirmed again with the bleed in place (12 deg at slow_cold with 4 units).
     - doc/failures.rst, vsg_step attempts.
   * - V2
     - Banking MPI, MPM and MNI keeps D and NI still but costs margin.
     - finding
     - Only MNI is banked, as in the first cut; MPI and MPM are not.
     - ``pm_fast_handover`` and ``range_change`` as above.
   * - V3
     - Each bank's join and leave kicked D, F and NI.
     - finding
     - The VBN droop is fixed (VBNH). The banks' timing and pre-set gates were
       not changed. A 4-unit small-driver bank, on only in state 1/0/0, keeps
       I1 there. The remaining excursion is the step between the ranges
       (vsg_step), the low range's I1 loss at 50 uA (doc/failures.rst).
     - ``range_change`` pending: 65.7, 63.2 and 83.2 mV at typical, slow_cold
       and fast_hot (CI of ac1486b); ``range_change_1mhz`` met, 38.9 to
       51.5 mV.
   * - V4
     - A threshold-tracking cascode bias did not hold MND_L's drain at 0.4 V.
     - finding
     - Gate on VBC; RG_L 20 kohm; iq_high 56.3 uA at typical.
     - ``iq``, ``undershoot_high``.
   * - V5
     - vsg_step is the low range's own load regulation.
     - finding
     - Four attempts (doc/failures.rst); the row stays pending at 43 to 50 mV.
     - ``vsg_step``, pending.
   * - V6
     - A standing bleed lifts the low range's margin.
     - finding
     - Built: 200 nA more sink at F on VBNB, 175 nA back in at D on VBPB,
       75 nA out of NI; the bias block takes VBNB to ground and VBPB to VIN in
       the high range. The match between the three was checked only through
       the mismatch run of undershoot_low (doc/crossings.rst).
     - ``stability`` low range 55.4 deg or more at 100 pF; ``iq`` 3.70 uA.

Review of the drawn core
------------------------

The drawn core was read as netlists and waveforms (R1 to R10). The rows below
give what has been built for each finding and the run that covers it. Figures
marked SIM come from the ``signoff sim`` runs of the cells of commit 0773af3
that the README lists, and figures marked old CI from the CI run of commit
d1f030e on earlier cells, where these cells have not been run; both with the
five drawn blocks extracted and the pass segments, divider and level shifters
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - The low range under mismatch: MNI and MND_S in weak inversion give the
       small driver's ratio a sigma near 40 %; undershoot_low reached 148 mV in
       one of 30 samples at fast_hot and 2.0 V.
     - blocks undershoot_low under mismatch
     - Not built yet: the matched units of about 2 x 2 um belong with the
       matching and power-up work that follows.
     - None yet; ``undershoot_low_mismatch`` stays on signoff/pending.
   * - R2
     - Low-range supply step, 2.0 to 3.3 V and back in 10 us at 25 uA:
       +222/-132 mV at typical. CC's plate hung on D through the keeper, and D
       follows VIN.
     - blocks the window when the battery moves in sleep
     - CC's plate never sits on D. In the low range (and hand-over state
       1/0/0) it hangs on HOLD, the source of a 100 nA common-gate copy of
       MCG2 whose drain is D, so VCORE's movement still reaches D as current,
       but a supply slope moves no charge through CC. D has its own AC load to
       VIN (235 kohm of rhigh and 6.3 pF), which carries no current when D
       follows VIN. The hold's current was raised from 25 to 100 nA for the low
       range's margin (doc/failures.rst).
     - ``line_transient`` (new rows line_step_min/max, line_dip_min/max),
       every corner, both ranges, no, half and full load, 1.3 V swings in
       10 us and 300 mV dips in 1 us from 3.3 and 2.3 V: low range 1.1739 to
       1.2274 V (SIM, fast_hot worst); iq_low 3.95 uA at typical (SIM).
   * - R3
     - High-range supply step of 1.3 V in about 1 us at 3 mA: VCORE fell to
       0.25 V (extracted, fast_hot).
     - blocks the window during supply steps in the high range
     - While SEGL_H is high CC's plate goes to F through a 10 um NMOS switch
       and 1.9 kohm of rppd (doc/failures.rst).
     - ``line_transient`` high range: 1.1449 to 1.2402 V (SIM; typical and
       slow_cold worst).
       The 1.3 V step in 1 us is the ``supply_step`` bench, run by ``make
       supply-steps`` (doc/supply_steps.rst): inside the window at every corner
       and in both ranges except the high range at fast_hot, whose fall reaches
       1.1179 V.
   * - R4
     - Power-up with EN tied to VIN: VCORE entered the window and fell out
       again for 100 to 200 us.
     - blocks a clean wake
     - Not built yet (power-up work that follows); the scaled amplifier
       changes the high range only.
     - None yet.
   * - R5
     - The slow loop crossed over at 2.4 to 2.8 kHz in both ranges; VCORE sat
       33 to 55 mV low 40 us after a 0.1 to 3 mA step.
     - risks the window after load steps
     - The amplifier's tail (60 nA), folding sinks and load mirror gain boost
       legs on SEGL_H (tail 0.59 uA, sinks 0.88 uA a side at typical), so the
       high range's slow loop crosses over near 22 kHz (2.8 kHz before; 3.2 kHz
       in the low range, unchanged). The input pair is 20/2.5 um in four
       fingers, the same area, so it stays in weak inversion at the larger tail.
     - New row ``undershoot_recovery``: within 10 mV of the level before the
       step 20 us after the undershoot_high step, every corner: 3.3 mV at
       typical, 4.2 mV worst (SIM). ``stability`` (SIM, the cases the README
       lists): pm_fast 45.2 deg worst, pm_slow 71.9 deg worst. Settling to 1%
       after the high-range step: 13 us at typical (DS in the datasheet; 109 us
       before).
   * - R6
     - range_change at slow_cold 72 mV: the VBNH kick, VAMP's move at the
       hand-over and the MNI bank's early exit.
     - blocks range_change
     - 5 pF from VBP and from VBPC to VIN in the amplifier; a small-driver bank
       for state 1/0/0. The step between the ranges (vsg_step) is not removed
       (doc/failures.rst).
     - ``range_change`` (CI of ac1486b): 65.7, 63.2 and 83.2 mV at typical,
       slow_cold and fast_hot at 20 MHz, pending; ``range_change_1mhz`` 42.0,
       38.9 and 51.5 mV at 1 MHz, met.
   * - R7
     - range_change at typical and 20 MHz stops with d_cosim's "time reversal
       in Icarus Shim VPI".
     - blocks range_change at typical
     - A breakpoint 50 ps after each rising clock edge over each range change
       (seq_breakpoints, benches/seq_cosim.inc); nodesets on F, D, NI and the
       pass gates for the range change's operating point.
     - ``range_change`` and ``range_change_1mhz`` (CI of ac1486b): every run
       at every corner ends without a co-simulation error.
   * - R8
     - A 0.1 to 3 mA step with a 10 ns edge: 95 to 147 mV, because CC set the
       fast crossover near 3 MHz.
     - minor
     - None; the 100 ns row holds.
     - ``undershoot_high``, every corner: 91.6 to 109.1 mV (SIM), against 150.
   * - R9
     - The transient benches' settled-start guard (VFB within 3 mV of VREF)
       trips on the amplifier's own offset in mismatch samples.
     - blocks the mismatch rows
     - Not built yet (with R1).
     - None yet.
   * - R10
     - undershoot_high at fast_hot and 2.0 V: 147.3 mV nominal, and over 150 in
       10 of 21 mismatch samples.
     - risks undershoot_high at a legal operating point
     - Not built yet (matching work that follows).
     - None yet.

Review of the planned changes after the drawn core
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - Q1
     - The wind-up clamp sinks at most 200 nA, against an amplifier that
       sources about 600 nA once scaled.
     - blocks windup
     - A 20-unit clamp leg (10/2 um) joins the 2:1 mirror through a switch on
       SEGL_H; its gate rests at ground otherwise, and it conducts only while
       the clamp does, so iq does not change. No start-up aid was built (R4).
     - ``windup``, both ranges, every corner: at most 1.2064 V after release
       (SIM), against 1.32 V.
   * - Q2
     - Scaled on HI_H, the amplifier would also be fast in hand-over state
       1/0/0, where the small segment regulates: about 17 deg of slow margin.
     - blocks pm_slow_handover
     - The boost legs are switched by SEGL_H, not HI_H; state 1/0/0 keeps the
       60 nA tail.
     - ``pm_slow_handover``, every corner (SIM): 77.2 deg worst (state 1/1/0,
       4.7 nF, slow_cold); state 1/0/0 keeps 79.2 deg or more (slow_cold).
   * - Q3
     - The low range's pm_fast at 100 pF and no load had 1.65 deg to spare, and
       R1's larger units would add gate capacitance on NI and PG_S.
     - blocks pm_fast
     - R1's units are not built yet. With CC off D the low range's margin now
       rests on the plate hold's 100 nA and D's own AC load.
     - ``stability``, low range, every corner.
   * - Q4
     - R6's larger xcr would put the slow gate outside gdrv_slow_gate, and a
       fixed feed-forward step over-corrects at no load.
     - blocks gyrail_gdrv's sign-off
     - Not built (R6); xcr is unchanged.
     - ``signoff run signoff/gyrail_gdrv.toml``: SIGNOFF PASS.
   * - Q5
     - CI time grows with the new rows and R7's breakpoints.
     - misses the 30-minute aim
     - Each range's line cases run in one deck per corner (six runs in all);
       the 1.3 V steps in 1 us are a make target outside CI.
     - The timed clean-clone ``.ci/run`` in the README: 38 minutes, over the
       aim, mostly the stability deck's operating points at slow_cold
       (doc/failures.rst).

Findings after the drawn core's sign-off
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L1
     - Opened at the pass drain, the fast loop had 38 deg (typical, 3 mA,
       100 pF); the low range 20 deg at ss, 3.3 V, -40 C.
     - blocks pm_fast
     - CC 38 pF through rppd, MPD_L 1:20, bleeds, cascoded small driver with
       a bank for state 1/0/0.
     - ``stability`` (CI of ac1486b, 222 cases): 45.1 deg worst (state 1/1/0,
       1 nF, slow_cold).
