gyrail datasheet
================

gyrail regulates a sensor chip's 1.2 V core supply from a 2.0 to 3.3 V battery,
from -40 to 85 C, into 1 nF of on-chip cap_cmim. It has two drive ranges, which
a sequencer on VCORE changes in a safe order when the core asks.

Every figure here is from the schematic of the first cut (no layout exists yet),
in the run ``signoff run signoff/gyrail.toml`` of 2026-12-24 that the README
describes. "Typical" is tt, 3.0 V, 27 C; the extremes are ss, 2.0 V, -40 C and
ff, 3.3 V, 85 C, with the DC rows also at the other end of the supply range.

Ranges
------

.. list-table::
   :header-rows: 1

   * - 
     - low range
     - high range
   * - load current
     - 0 to 50 uA
     - 0 to 3 mA
   * - quiescent current at no load, typical (100 nA reference included)
     - 2.96 uA
     - 46.6 uA
   * - undershoot into 1 nF, worst corner
     - 73.1 mV (1 to 50 uA in 1 us; ff, 85 C, 2.0 V)
     - 58.4 mV (0.1 to 3 mA in 100 ns; slow_cold)
   * - settled VCORE, every corner and supply, 0 and full load
     - 1.2000 to 1.2014 V
     - 1.2000 to 1.2014 V

Over 30 fixed-seed mismatch samples at typical and both supply ends, settled
VCORE stays between 1.191 and 1.218 V.

Start-up and range change
-------------------------

VCORE reaches 1.14 V and stays inside 1.14 to 1.26 V 154 us after EN at typical,
118 to 194 us over the corners and both supply ends. EN is a VIN-domain input. The range inputs are
held low by the level shifters while VCORE is absent, so the regulator always
starts in the low range.

A range change at 50 uA, with the sequencer at 20 MHz, moves VCORE by at most
54 to 63 mV over the corners; 63 mV at fast_hot is above the 60 mV the
specification allows and is on the pending list. Through a whole scenario
(enable, sleep load, range up, active steps, range down), the settled VCORE stays
within 25 mV of 1.2 V at every corner.

.. image:: plots/startup.png
.. image:: plots/scenario.png
.. image:: plots/load_steps.png

Stability
---------

The slow loop has 82 to 89 degrees of margin in every case run. The fast loop has
75 to 90 degrees with 4.7 nF, but with 100 pF it misses 45 degrees at light load
in both ranges and at full load in the high range, down to -25 degrees (so it
would oscillate); see doc/failures.rst. With the product's 1 nF the fast loop
has not been run as a row.

.. image:: plots/fast_loop.png

Not characterised yet
---------------------

Area (nothing is drawn), output noise (from .noise only), and every figure on
extracted layout. Supply rejection at 10 kHz in the high range is 29 to 34 dB
against the specification's 40 dB stretch goal.

The plots are drawn by ``scripts/plots.py`` from the run's waveforms.
