Crossing runs
=============

The sign-off corners pair slow transistors with cold, 2.0 V and high-ohmic
passives, and fast transistors with hot, 3.3 V and low-ohmic passives. The
specification's ranges also allow the crossings below, so each block's shortest
bench and the regulator's short benches were run once at each of them, outside
CI, with ``scripts/run_deck.sh DECK CORNER`` (schematic, 2026-12-24, after the
banked MNI diode went in).

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, VIN
     - rhigh and cap_cmim
   * - fast_hot_low
     - ff, 85 C, 2.0 V
     - low (bcs)
   * - slow_cold_fastrc
     - ss, -40 C, 2.0 V
     - low (bcs)
   * - fast_hot_slowrc
     - ff, 85 C, 2.0 V
     - high (wcs)

Results, with slow_cold for comparison:

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_cold_fastrc
     - fast_hot_slowrc
     - slow_cold
   * - amplifier slew up, V/ms (block bench)
     - 2.21
     - 2.64
     - 1.82
     - 2.17
   * - amplifier gain, dB
     - 86.9
     - 96.4
     - 86.9
     - 96.4
   * - level shifter HI_H rise, ns
     - 0.97
     - 1.08
     - 0.99
     - 1.10
   * - level shifter output with VCORE at 0, V
     - 8e-8
     - 7e-12
     - 8e-8
     - 7e-12
   * - wake-up from enable, us
     - 194 (after the fix below)
     - 99.7
     - 234
     - 118
   * - settled VCORE over both ranges and loads, V
     - 1.2000 to 1.2006
     - 1.2000 to 1.2003
     - 1.2000 to 1.2006
     - 1.2000 to 1.2003
   * - undershoot, low range, mV (limit 75)
     - 73.1
     - 47.8
     - 65.8
     - 43.7
   * - undershoot, high range, mV (limit 150)
     - 81.3
     - 68.7
     - 66.8
     - 58.4

Every block kept working. Two findings:

- At fast_hot_low the start-up transient stopped with "timestep too small" at
  node VIN 15 us into the run. Tighter absolute tolerances (abstol 1e-13,
  chgtol 1e-16), as the scenario bench already had, let it finish, and every
  transient bench now uses them. The case is kept as the project row
  ``startup_wake_low_supply``, which runs the start-up at 2.0 V at every corner.
- The low-range undershoot reaches 73.1 mV at fast_hot_low against 75 mV. It is
  kept as the project row ``undershoot_low_low_supply`` at 2.0 V, every corner.

The passives crossings (slow_cold_fastrc, fast_hot_slowrc) cannot be rows,
because the sign-off corners tie the passives' corner to the process corner;
they were run only here.
