* bench harness for decks that instantiate gyrail as xdut
.include benches/supplies.inc

* The level shifters' latches are bistable, and an operating point that has to
* choose their state alone can fail. A deck sets the range it starts in.
.param range_bias=0 range_segl=0 range_soff=0
.nodeset v(xdut.xls.hi_a)={vdd*(1-range_bias)} v(xdut.xls.hi_b)={vdd*range_bias}
.nodeset v(xdut.xls.segl_a)={vdd*(1-range_segl)} v(xdut.xls.segl_b)={vdd*range_segl}
.nodeset v(xdut.xls.soff_a)={vdd*(1-range_soff)} v(xdut.xls.soff_b)={vdd*range_soff}

* The large driver's source and drain, the MNI bank's source and the small
* driver's cascode node float while their switches are open, and across the
* extracted driver's many fingers the operating point then failed at slow_cold
* (and at -40 C with 3.3 V for the cascode node); these are their levels there.
.nodeset v(xdut.xgdrv.sl)={0.48*(1-range_segl)} v(xdut.xgdrv.dl)={1.09-0.8*range_segl}
.nodeset v(xdut.xgdrv.nb)={0.47*(1-range_bias)} v(xdut.xgdrv.dsc)={0.3*(1-range_soff)}

* sense line to the load
rsns VCORE VSNS 1
