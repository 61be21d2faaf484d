* gyrail model: low-range and hand-over gate driver gain, and PG_S load
.csparam vdd_c={vdd}

vin vin 0 {vdd}
ven en 0 {vdd}

* low range, PG_S held
iref2 vin ib2 {ibias}
xb2 vin 0 ib2 en 0 vbn2 vbnc2 vbp2 vbpc2 vbna2 vbc2 vbnh2 vbnb2 vbpb2 gyrail_bias
vcore2 c2 0 1.2
idl d2 0 dc 0
vpgs vin pgs2 dc 0.9 ac 0
vf2 f2 0 0.55
xg2 vin 0 c2 d2 f2 pgs2 pgl2 0 0 0 vbp2 vbpc2 vbc2 vbn2 vbpb2 vbnb2 gyrail_gdrv

* hand-over state 1/0/0: high bias, small driver, PG_S held
iref3 vin ib3 {ibias}
xb3 vin 0 ib3 en vin vbn3 vbnc3 vbp3 vbpc3 vbna3 vbc3 vbnh3 vbnb3 vbpb3 gyrail_bias
vcore3 c3 0 1.2
idm d3 0 dc 0
vpgm vin pgs3 dc 0.9
vf3 f3 0 0.5
xg3 vin 0 c3 d3 f3 pgs3 pgl3 0 0 vin vbp3 vbpc3 vbc3 vbn3 vbpb3 vbnb3 gyrail_gdrv

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

* driver current against the current out of D
dc idl 0 2u 10n
wrdata drive_low.dat i(vpgs) v(d2)
dc idm 0 4u 20n
wrdata drive_handover.dat i(vpgm)

* gate load with the driver off
dc vpgs 0 2 5m
wrdata load_small.dat i(vpgs)

* driver's own capacitance on the gate
alter vpgs acmag = 1
ac lin 1 1meg 1meg
wrdata gate_ac_small.dat i(vpgs)
.endc
.end
