Real-number model records
=========================

The real-number model (model/gyrail_model.sv) runs the sequencer's RTL with a
fixed-step model of the analog part, so we can run scenarios that are far too
long for the transistor benches. Its parameters come from block simulations at
one corner (benches/model.py), and model/gyrail_model_params.svh holds the
typical corner's. The records below are made on the model alone, with
`make model-trace` and `make model-psrr`. Every figure here is a model figure,
not a transistor one.

The model's agreement with the extracted regulator is a signoff row
(model_agreement), judged by ``signoff sim signoff/gyrail.toml model`` at every
corner.

Sensor-core activity trace
--------------------------

One millisecond of a sensor core's life: a 5 uA sleep load, a wake to 50 uA,
a range change up, active steps to 3 mA, 0.5 mA and 2 mA with 100 ns edges, a
range change down at 50 uA, and low-range steps between 1 and 50 uA with 1 us
edges.

.. record trace begins

Run of ``python3 benches/model.py --record trace`` (typical corner, VIN 3.0 V), view: the real-number model (model/gyrail_model.sv with the typical parameters it commits). Result: FAIL. VCORE must stay within 1.05 V (1.2 V less the 150 mV of undershoot_high) and 1.26 V, and the sequencer must step through 000, 100, 110 and 111 one state at a time and end in 000.

=========================  ========
figure                     value
=========================  ========
VCORE lowest               1.1124 V
VCORE highest              1.2641 V
sequencer states in order  yes
range changes              1
=========================  ========

.. record trace ends

Supply rejection
----------------

A 10 mV sine on VIN at each frequency, in the high range at 3 mA.

.. record psrr begins

Run of ``python3 benches/model.py --record psrr`` (typical corner, VIN 3.0 V with 10 mV of ripple, high range at 3 mA), view: the real-number model (model/gyrail_model.sv with the typical parameters it commits). Rejection is the ripple on VIN over the ripple on VCORE, from a lock-in over whole periods.

=============  =============
frequency, Hz  rejection, dB
=============  =============
100            35.2
1000           15.7
10000          9.3
100000         22.4
1e+06          7.2
=============  =============

.. record psrr ends

This record does not agree with the transistors. The extracted core gives 44.5,
34.5 and 20.8 dB at 1, 10 and 100 kHz in the same case (``make datasheet``,
typical), 20 to 29 dB more than the model at 1 and 10 kHz, and the model's
figures do not fall steadily with frequency. The model's path from VIN (the
pass's output conductance and the gate's tracking of VIN) is not taken from a
block run, so its supply rejection is not to be used; the datasheet quotes the
transistors'.
