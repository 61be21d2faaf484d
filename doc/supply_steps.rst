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

None recorded yet. The first run (``signoff sim signoff/gyrail.toml
supply_step --at hirange=0,1``, commit 94186f1, extracted core, typical) was
stopped after 18 minutes without a result, to leave the cores to the CI run;
it ran at the lowest priority beside CI. The schematic study recorded in the
design review (R3) held a 1.3 V step in 1 us within 1.155 to 1.240 V at every
corner in the high range with CC on F through 10 kohm; the drawn core uses
about 6.5 kohm.
