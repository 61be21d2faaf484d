* gyrail model: gate driver gain, D and NI poles, gate loads and CC (VCORE to F)
.csparam vdd_c={vdd}

vin vin 0 {vdd}
ven en 0 {vdd}

* high range: I2 out of D, PG_L held at VIN - 1.3 V
iref1 vin ib1 {ibias}
xb1 vin 0 ib1 en vin vbn1 vbnc1 vbp1 vbpc1 vbna1 vbc1 vbnh1 vbnb1 vbpb1 gyrail_bias
vcore1 c1 0 dc 1.2 ac 0
idh d1 0 dc 0 ac 0
vpgl vin pgl1 dc 1.3 ac 0
vf1 f1 0 0.5
xg1 vin 0 c1 d1 f1 pgs1 pgl1 vin vin vin vbp1 vbc1 vbn1 vbpb1 vbnb1 gyrail_gdrv

* low range, PG_S held
iref2 vin ib2 {ibias}
xb2 vin 0 ib2 en 0 vbn2 vbnc2 vbp2 vbpc2 vbna2 vbc2 vbnh2 vbnb2 vbpb2 gyrail_bias
vcore2 c2 0 1.2
idl d2 0 dc 0
vpgs vin pgs2 dc 0.9 ac 0
vf2 f2 0 0.55
xg2 vin 0 c2 d2 f2 pgs2 pgl2 0 0 0 vbp2 vbc2 vbn2 vbpb2 vbnb2 gyrail_gdrv

* hand-over state 1/0/0: high bias, small driver, PG_S held
iref3 vin ib3 {ibias}
xb3 vin 0 ib3 en vin vbn3 vbnc3 vbp3 vbpc3 vbna3 vbc3 vbnh3 vbnb3 vbpb3 gyrail_bias
vcore3 c3 0 1.2
idm d3 0 dc 0
vpgm vin pgs3 dc 0.9
vf3 f3 0 0.5
xg3 vin 0 c3 d3 f3 pgs3 pgl3 0 0 vin vbp3 vbc3 vbn3 vbpb3 vbnb3 gyrail_gdrv

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

* driver current and D's voltage against the current out of D
dc idh 0 20u 0.1u
wrdata drive_high.dat i(vpgl) v(d1)
dc idl 0 2u 10n
wrdata drive_low.dat i(vpgs) v(d2)
dc idm 0 4u 20n
wrdata drive_handover.dat i(vpgm)

* gate loads with the drivers off
dc vpgl 0 2 5m
wrdata load_large.dat i(vpgl)
dc vpgs 0 2 5m
wrdata load_small.dat i(vpgs)

* D, NI and CC at a high-range I2 of 6 uA
alter idh dc = 6u
alter idh acmag = 1
ac lin 1 1k 1k
wrdata drive_ac_low.dat v(d1) i(vpgl) i(vcore1)
ac lin 1 2meg 2meg
wrdata drive_ac.dat v(d1) i(vpgl) i(vcore1)
ac lin 1 20meg 20meg
wrdata drive_ac_high.dat v(d1) i(vpgl) i(vcore1)

* driver's own capacitance on the gates
alter idh acmag = 0
alter vpgl acmag = 1
alter vpgs acmag = 1
ac lin 1 1meg 1meg
wrdata gate_ac.dat i(vpgl) i(vpgs)

* CC, from VCORE into F through its switch and rhigh, well below their corner
alter vpgl acmag = 0
alter vpgs acmag = 0
alter vcore1 acmag = 1
ac lin 1 100k 100k
wrdata cc_ac.dat i(vf1)
.endc
.end
