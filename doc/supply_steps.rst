Supply steps faster than the line transient
===========================================

``make supply-steps`` runs benches/supply_step.sp: at full load with 1 nF, the
battery rises from 2.0 to 3.3 V in 1 us, falls back in 1 us, rises again and
then dips by 300 mV in 100 ns and comes back, in both ranges. The line measure
reads it (line_step_* for the 1.3 V edges, line_dip_* for the dip). No row
reads these figures; the line_transient rows in CI cover the specification's
10 us swings and 1 us dips.

Results
-------

``make supply-steps`` at commit 68efbdf (extracted core, 1 nF, full load), all
six runs in about 3 minutes on 2 cores. VCORE's extremes through the 1.3 V steps
in 1 us and through the 300 mV dips in 100 ns:

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - 1.3 V steps, min / max
     - 300 mV dips, min / max
   * - typical
     - low
     - 1.1666 / 1.2357 V
     - 1.1939 / 1.2060 V
   * - typical
     - high
     - 1.1555 / 1.2400 V
     - 1.1802 / 1.2180 V
   * - slow_cold
     - low
     - 1.1678 / 1.2332 V
     - 1.1944 / 1.2054 V
   * - slow_cold
     - high
     - 1.1629 / 1.2342 V
     - 1.1837 / 1.2146 V
   * - fast_hot
     - low
     - 1.1627 / 1.2407 V
     - 1.1929 / 1.2070 V
   * - fast_hot
     - high
     - **1.1179** / 1.2587 V
     - 1.1748 / 1.2228 V

Every case stays inside 1.14 to 1.26 V except the high range at fast_hot, whose
1.3 V fall in 1 us takes VCORE 22 mV below the window (at 251.0 us, the end of the
fall), and whose maximum, on the rise, is 1.3 mV inside it. No row reads these figures, so nothing gates on them. The
schematic study of the design review (R3) held 1.155 to 1.240 V at every corner
with 10 kohm in CC's series path; the drawn core uses about 6.5 kohm, which the
stability margins set (doc/failures.rst). The cause of the fast_hot miss was not
traced further.
