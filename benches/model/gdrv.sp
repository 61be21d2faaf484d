* gyrail model: high-range gate driver gain, D and NI poles, PG_L load and CC (VCORE to F)
.csparam vdd_c={vdd}

* One copy of the bias and driver for each state: every analysis solves the
* whole deck, so the low range and hand-over (gdrv_low.sp) and VBC's loads
* (vbc.sp) are decks of their own.

vin vin 0 {vdd}
ven en 0 {vdd}

* high range: I2 out of D, PG_L held at VIN - 1.3 V
iref1 vin ib1 {ibias}
xb1 vin 0 ib1 en vin vbn1 vbnc1 vbp1 vbpc1 vbna1 vbc1 vbnh1 vbnb1 vbpb1 gyrail_bias
vcore1 c1 0 dc 1.2 ac 0
idh d1 0 dc 0 ac 0
vpgl vin pgl1 dc 1.3 ac 0
vf1 f1 0 0.5
xg1 vin 0 c1 d1 f1 pgs1 pgl1 vin vin vin vbp1 vbpc1 vbc1 vbn1 vbpb1 vbnb1 gyrail_gdrv

* high range, D held 0.2 V below VIN, where MPI is off: the current that the
* gate driver itself puts into D (the high-range bleed less the plate hold's)
iref7 vin ib7 {ibias}
xb7 vin 0 ib7 en vin vbn7 vbnc7 vbp7 vbpc7 vbna7 vbc7 vbnh7 vbnb7 vbpb7 gyrail_bias
vcore7 c7 0 1.2
vd7 d7 0 {vdd-0.2}
vpgl7 vin pgl7 1.3
vf7 f7 0 0.5
xg7 vin 0 c7 d7 f7 pgs7 pgl7 vin vin vin vbp7 vbpc7 vbc7 vbn7 vbpb7 vbnb7 gyrail_gdrv

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

op
echo "bleed_high_d = $&i(vd7)"

* driver current and D's voltage against the current out of D
dc idh 0 20u 0.1u
wrdata drive_high.dat i(vpgl) v(d1)

* gate load with the driver off
dc vpgl 0 2 5m
wrdata load_large.dat i(vpgl)

* D, NI and CC at a high-range I2 of 6 uA
alter idh dc = 6u
alter idh acmag = 1
ac lin 1 1k 1k
wrdata drive_ac_low.dat v(d1) i(vpgl) i(vcore1)
ac lin 1 2meg 2meg
wrdata drive_ac.dat v(d1) i(vpgl) i(vcore1)
ac lin 1 100k 100k
wrdata drive_ac_mid.dat v(d1) i(vpgl) i(vcore1)
ac lin 1 20meg 20meg
wrdata drive_ac_high.dat v(d1) i(vpgl) i(vcore1)

* driver's own capacitance on the gate
alter idh acmag = 0
alter vpgl acmag = 1
ac lin 1 1meg 1meg
wrdata gate_ac_large.dat i(vpgl)

* CC, from VCORE into F through its switch and rhigh, well below their corner
alter vpgl acmag = 0
alter vcore1 acmag = 1
ac lin 1 100k 100k
wrdata cc_ac.dat i(vf1)
.endc
.end
