* bench supplies and references for gyrail

* Sub-nanoamp branches: the default gmin of 1 pS sent several operating points to
* ngspice's transient fallback, which stopped in states that a transient leaves.
.option gmin=1e-15

* battery, 0.5 ohm of source and wiring and 100 pF at the pin; a deck sets vac
* for rejection. Without the pin's capacitance the extracted core's transients
* stopped with "timestep too small" at node VIN on SEGS_OFF edges.
.param vac=0
vsup vbat 0 dc {vdd} ac {vac}
rsup vbat VIN 0.5
cvin VIN 0 100p

* 0.6 V reference, buffered on chip elsewhere: 10 kohm out
vrefs vrefs 0 {vref}
rref vrefs VREF 10k
cref VREF 0 1p

* 100 nA bench current, drawn from VIN so that quiescent current counts it
iref VIN IBIAS {ibias}
rref_out VIN IBIAS 1g
