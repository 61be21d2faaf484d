gyrail datasheet
================

gyrail regulates a sensor chip's 1.2 V core supply from a 2.0 to 3.3 V battery,
from -40 to 85 C, into 1 nF of on-chip cap_cmim with no external capacitor. It
has two drive ranges, which a sequencer on VCORE changes in a safe order when
the core asks.

Each figure names the run that made it and its view:

- **CI** is ``bash .ci/run`` on commit ac1486b (2026-12-26) in a fresh clone:
  every row at its corners, on the cells of this commit.
- **SIM** is ``signoff sim signoff/gyrail.toml BENCH``, one bench at a time,
  on the same cells unless the figure says otherwise.
- **DS** is ``make datasheet`` at commit 0773af3, the benches that no row reads,
  at typical only. Its cells differ from these by the hand-over bank, which is
  off in both ranges, and that bank's wiring on NI.
- **extracted core** simulates the extracted netlists of the five drawn blocks
  (amplifier, FVF, sink, gate driver, bias) with the schematic pass segments,
  divider and level shifters. **model** is the real-number model with the
  parameters that its bench derived at the same corner.

"Typical" is tt, 3.0 V, 27 C. The extremes are slow_cold (ss, 2.0 V, -40 C) and
fast_hot (ff, 3.3 V, 85 C), and the DC rows also run at the other end of the
supply range.

Ranges
------

All figures are from the extracted core, with 1 nF on VCORE.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * -
     - low range
     - high range
     - run
   * - load current
     - 0 to 50 uA
     - 0 to 3 mA
     -
   * - quiescent current at no load, typical (100 nA reference included)
     - 3.95 uA
     - 58.6 uA
     - CI
   * - settled VCORE, every corner, both supply ends, 0 and full load
     - 1.1999 to 1.2004 V
     - 1.1999 to 1.2004 V
     - CI
   * - settled VCORE over 30 mismatch samples, typical, both supply ends
     - 1.193 to 1.208 V
     - 1.193 to 1.208 V
     - CI
   * - load regulation, 0 to full load, typical
     - 1.4 uV (0.03 mV/mA)
     - 23 uV (0.008 mV/mA)
     - DS
   * - line regulation, 2.0 to 3.3 V, typical
     - 0.04 mV/V
     - 0.12 mV/V
     - DS
   * - undershoot, typical / worst corner
     - 48.5 / 70.3 mV (1 to 50 uA in 1 us; worst fast_hot at 2.0 V)
     - 91.7 / 109.2 mV (0.1 to 3 mA in 100 ns; worst fast_hot)
     - CI
   * - settling to within 1% after that step, typical
     - 94 us
     - 13 us
     - DS
   * - line transient, VIN 2.0 to 3.3 V and back in 10 us at no, half and
       full load, and 300 mV dips in 1 us from 3.3 and 2.3 V, every corner
     - inside 1.14 to 1.26 V (line rows in the README's table)
     - inside 1.14 to 1.26 V (line rows in the README's table)
     - CI
   * - supply rejection at 1, 10 and 100 kHz, full load, typical
     - 44.3, 36.2, 33.8 dB
     - 60.1, 39.1, 26.9 dB
     - DS
   * - output noise, 10 Hz to 100 kHz, half load, typical
     - 102 uV rms
     - 119 uV rms
     - DS
   * - output noise density at 1 kHz and 10 kHz
     - 869 and 453 nV/sqrt(Hz)
     - 471 and 453 nV/sqrt(Hz)
     - DS

The settling time after a step is set by the slow loop. The fast loop catches
the step within about 1 us and leaves VCORE some tens of mV low, and the
amplifier then moves VAMP back at its own bandwidth. In the high range the
amplifier's tail and folding are boosted with the large driver, so its slow
loop crosses over near 22 kHz and VCORE is within 4.2 mV of its level 20 us
after the high-range step at every corner (CI, undershoot_recovery).

A battery step moves no charge through CC: its plate sits on F, behind the
common-gate MCG2, in the high range, and on a 100 nA common-gate hold in the
low range, never on D, which follows VIN. Both ranges hold VCORE inside the
window through 10 us swings of the whole battery range and 1 us dips of 300 mV
at every corner (CI). Steps ten times as fast are the ``make supply-steps``
target (doc/supply_steps.rst), which has not been run on these cells.

Noise comes from ``.noise`` only, because ngspice's devices are silent in a
transient. The rhigh resistors do make noise in these runs: 24 uV rms of the
low range's total and 63 uV rms of the high range's, and the divider gives 335
and 349 nV/sqrt(Hz) at 1 kHz, which agrees with 4kT times its resistance and a
closed-loop gain of 2. None of the noise sources reads negative. The split of
the rest between the amplifier and the bias was measured on earlier cells only
and is not given here.

.. image:: plots/load_steps.png
.. image:: plots/line_transient.png
.. image:: plots/noise.png

Start-up, range change and overload
-----------------------------------

VCORE enters 1.14 to 1.26 V and stays there 213 us after EN at typical, and
within 245 us at every corner and both supply ends (CI, from a discharged chip
with the battery connected 10 us before EN). EN is a VIN-domain input. The range inputs are held low by the level shifters
while VCORE is absent, so the regulator always starts in the low range. The load
must stay within the low range's 50 uA until VCORE is inside the window and the
core has asked for the high range; a larger load holds VCORE below the window.

A range change at 50 uA, climb and descent, with the sequencer in the loop:

.. list-table::
   :header-rows: 1

   * - CLK
     - typical
     - slow_cold
     - fast_hot
     - view, run
   * - 20 MHz
     - 65.7 mV
     - 63.2 mV
     - 83.2 mV
     - extracted core, CI
   * - 1 MHz
     - 42.0 mV
     - 38.9 mV
     - 51.5 mV
     - extracted core, CI

The specification allows 60 mV. At 1 MHz the range change holds it at every
corner; at 20 MHz it misses at every corner, and that row is pending. On the climb VCORE jumps
when SEGL_EN rises and I1 comes back to IF; on the descent it falls about
55 mV (typical) when the low range takes over at 50 uA. Both are the step
between the ranges: in the low range at 50 uA the small driver takes about half
of IF from MCG1, whose VSG is then 75 mV lower than in the high range (typical).
At 1 MHz the sequencer's waits are twenty times longer and the slow loop takes
up most of the step. Hand-over state 1/0/0 has a bank of four small-driver
units of its own, so VCORE no longer sits low there (doc/failures.rst).

A short on VCORE (2 ohm through a wide switch) held for 1 ms does not wind up
the slow loop. After release VCORE rises at the amplifier's slew rate and peaks
at 1.2064 V at worst, in either range and at every corner (CI). This holds
while the range inputs stay high through the short. With the inputs on VCORE,
as the sequencer drives them, the regulator comes back in the low range, and
VCORE returns to the window only if the load stays within 50 uA until the core
asks for the high range again.

.. image:: plots/range_change.png
.. image:: plots/startup.png

The scenario (enable, sleep load, range up, active load steps, range down,
with the sequencer) keeps VCORE within 22.4 to 29.6 mV of 1.2 V over the three
corners (CI, function_corners); the plot is its typical run.

.. image:: plots/scenario.png

Stability
---------

Worst phase margins, extracted core (CI, every case of the stability rows):

.. list-table::
   :header-rows: 1

   * - VCORE capacitance
     - fast loop, worst
     - slow loop, worst
   * - 100 pF
     - 46.2 deg (high range, 30% of full load, fast_hot)
     - 77.3 deg (high range, full load, slow_cold)
   * - 1 nF (the product's)
     - 45.1 deg (state 1/1/0, no load, slow_cold)
     - 77.0 deg (high range, full load, slow_cold)
   * - 4.7 nF
     - 52.5 deg (high range, no load, tt at 2.0 V and -40 C)
     - 70.5 deg (low range, full load, ff at 2.0 V and -40 C)

The fast loop is opened at the pass device's drain, which every fast path from
VCORE back to the pass gate goes through, and the slow loop between VFBE and
VFBD. The cases are both ranges at 0, 3, 10, 30 and 100% of full load, and the
sequencer's hand-over states at 0 and 50 uA, at each corner, and both ranges at
0 and full load with 100 pF and 4.7 nF at both supply ends and both temperature
ends with each corner's transistors and passives (222 cases). The low range's
worst is 49.9 deg (ss at 3.3 V and -40 C, 100 pF, no load). Outside these
cases, at ff, 3.3 V, -40 C, 100 pF and 30% of full load, the fast loop reads
44.2 deg (SIM; on the pending list). The 100 pF ringing check at the end of a
transient (ringing_100p) reads 0.08 mV at most (CI).

.. image:: plots/fast_loop.png

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - VIN, VSS
     - supply
     -
     - battery 2.0 to 3.3 V, ground
   * - VCORE
     - output
     -
     - 1.2 V
   * - VSNS
     - input
     -
     - sense, tied to VCORE at the load
   * - VREF, IBIAS
     - input
     -
     - 0.6 V reference, 100 nA bias current
   * - EN
     - input
     - VIN
     - enable
   * - CLK
     - input
     - VCORE
     - 1 to 20 MHz
   * - RST_N
     - input
     - VCORE
     - asynchronous reset to the low range
   * - RANGE_REQ
     - input
     - VCORE
     - 1 asks for the high range
   * - RANGE_ACK
     - output
     - VCORE
     - high once the large segment alone drives VCORE; falls first on a descent
   * - RANGE_BUSY
     - output
     - VCORE
     - high while a wait runs or the outputs differ from RANGE_REQ, its first
       flop or the synchronised request; CLK may stop only while it is low

Sequencer timing
----------------

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - at 20 MHz
     - at 1 MHz
   * - RANGE_REQ to the first output change (synchroniser)
     - 2 to 3
     - 100 to 150 ns
     - 2 to 3 us
   * - BIAS_HI to SEGL_EN (climb)
     - 200
     - 10 us
     - 200 us
   * - SEGL_EN to SEGS_OFF and RANGE_ACK (climb)
     - 100
     - 5 us
     - 100 us
   * - SEGS_OFF and RANGE_ACK low to SEGL_EN low (descent)
     - 100
     - 5 us
     - 100 us
   * - SEGL_EN low to BIAS_HI low (descent)
     - 200
     - 10 us
     - 200 us

The waits at 20 MHz are measured by the sequencer's testbench
(scripts/seq_bench.sh on this commit: 10.000, 5.000, 5.000 and 10.000 us), which
also checks every output against a cycle model of the sequence, RANGE_BUSY
against its definition, the routed netlist against the RTL (0 unknown outputs,
0 mismatches) and the model's VCORE against the window: 0 failures, VCORE
1.14406 to 1.22509 V in the RTL run (model).

Through the stock OpenROAD flow on sg13g2_stdcell, the sequencer is 77 cells
(1,265 um2 of cells, 9,347 um2 of die) with 0 route violations, 18.5 ns of setup
slack at the slow corner and 0.13 ns of hold slack at the fast corner, with a
5% derate (CI, flow).

Real-number model
-----------------

The model's high-range undershoot against the extracted core's, each at its
own corner (CI, model bench):

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - extracted core
     - difference
   * - typical
     - 84.5 mV
     - 91.7 mV
     - 7.8%
   * - slow_cold
     - 97.7 mV
     - 106.8 mV
     - 8.6%
   * - fast_hot
     - 100.7 mV
     - 109.2 mV
     - 7.8%

The model's low-range step is 57.3, 50.6 and 72.5 mV at typical, slow_cold and
fast_hot against 48.5, 46.8 and 59.0 mV on the extracted core (CI, model bench
and undershoot_low). No row reads it.

.. image:: plots/model_step.png
 Its long records (a 1 ms activity trace and supply rejection
across frequency) are in doc/model_records.rst.

Area
----

The five drawn blocks, as placed by ``layout/gyrail_layout.py``, measured as the
bounding box of each drawn cell in the GDS files of this commit:

.. list-table::
   :header-rows: 1

   * - block
     - area, um2
   * - gyrail_ea (C1 and the VBP and VBPC decoupling included)
     - 176,122
   * - gyrail_gdrv (CC and D's AC load included)
     - 84,492
   * - gyrail_bias
     - 13,689
   * - gyrail_sink
     - 6,313
   * - gyrail_fvf
     - 3,613
   * - drawn core, sum
     - 284,229

The pass segments, divider and level shifters are not drawn, and the 1 nF
decoupling (about 0.67 mm2 of cap_cmim) is the chip's, outside the macro.

.. image:: plots/layout_gyrail_ea.png
.. image:: plots/layout_gyrail_gdrv.png

The curves are drawn by ``scripts/plots.py`` from the CI run's waveforms and the
DS run's noise spectra, and the layout pictures by ``make layout-plots``.
