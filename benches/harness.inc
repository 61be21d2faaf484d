* bench supplies and references for gyrail

* Sub-nanoamp branches: the default gmin of 1 pS sent several operating points to
* ngspice's transient fallback, which stopped in states that a transient leaves.
.option gmin=1e-15

* battery, 0.5 ohm of source and wiring; a deck sets vac for rejection
.param vac=0
vsup vbat 0 dc {vdd} ac {vac}
rsup vbat VIN 0.5

* 0.6 V reference, buffered on chip elsewhere: 10 kohm out
vrefs vrefs 0 {vref}
rref vrefs VREF 10k
cref VREF 0 1p

* 100 nA bench current, drawn from VIN so that quiescent current counts it
iref VIN IBIAS {ibias}
rref_out VIN IBIAS 1g

* The level shifters' latches are bistable, and an operating point that has to
* choose their state alone can fail. A deck sets the range it starts in.
.param range_bias=0 range_segl=0 range_soff=0
.nodeset v(xdut.xls.hi_a)={vdd*(1-range_bias)} v(xdut.xls.hi_b)={vdd*range_bias}
.nodeset v(xdut.xls.segl_a)={vdd*(1-range_segl)} v(xdut.xls.segl_b)={vdd*range_segl}
.nodeset v(xdut.xls.soff_a)={vdd*(1-range_soff)} v(xdut.xls.soff_b)={vdd*range_soff}

* sense line to the load
rsns VCORE VSNS 1
