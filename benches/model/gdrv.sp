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
xg1 vin 0 c1 d1 f1 pgs1 pgl1 vin vin vin vbp1 vbpc1 vbc1 vbn1 vbpb1 vbnb1 gyrail_gdrv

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

* VBC with its loads: F and D moved together, as in a load step. The first set
* finds F and D at a high-range I2 of 6 uA, the second is driven at those levels.
iref4 vin ib4 {ibias}
xb4 vin 0 ib4 en vin vbn4 vbnc4 vbp4 vbpc4 vbna4 vbc4 vbnh4 vbnb4 vbpb4 gyrail_bias
vcore4 c4 0 1.2
if4 f4 0 6u
vpgl4 vin pgl4 1.3
xf4 c4 c4 c4 f4 d4 vbc4 vin 0 gyrail_fvf
xg4 vin 0 c4 d4 f4 pgs4 pgl4 vin vin vin vbp4 vbpc4 vbc4 vbn4 vbpb4 vbnb4 gyrail_gdrv

iref5 vin ib5 {ibias}
xb5 vin 0 ib5 en vin vbn5 vbnc5 vbp5 vbpc5 vbna5 vbc5 vbnh5 vbnb5 vbpb5 gyrail_bias
vcore5 c5 0 1.2
vf5 f5 0 dc 0.35 ac 0
vd5 d5 0 dc 2.5 ac 0
vpgl5 vin pgl5 dc 1.3 ac 0
xf5 c5 c5 c5 f5 d5 vbc5 vin 0 gyrail_fvf
xg5 vin 0 c5 d5 f5 pgs5 pgl5 vin vin vin vbp5 vbpc5 vbc5 vbn5 vbpb5 vbnb5 gyrail_gdrv
ivbc5 vbc5 0 0

* high range, D held 0.2 V below VIN, where MPI is off: the current that the
* gate driver itself puts into D (the high-range bleed less the plate hold's)
iref7 vin ib7 {ibias}
xb7 vin 0 ib7 en vin vbn7 vbnc7 vbp7 vbpc7 vbna7 vbc7 vbnh7 vbnb7 vbpb7 gyrail_bias
vcore7 c7 0 1.2
vd7 d7 0 {vdd-0.2}
vpgl7 vin pgl7 1.3
vf7 f7 0 0.5
xg7 vin 0 c7 d7 f7 pgs7 pgl7 vin vin vin vbp7 vbpc7 vbc7 vbn7 vbpb7 vbnb7 gyrail_gdrv

* MCG2 as a follower from an ideal VBC at the same current: F moves by 1/n of VBC
vbc6 vbc6 0 dc 1.0 ac 0
vd6 d6 0 2.5
if6 f6 0 6u
xf6 c4 c4 c4 f6 d6 vbc6 vin 0 gyrail_fvf

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

op
echo "bleed_high_d = $&i(vd7)"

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
ac lin 1 100k 100k
wrdata drive_ac_mid.dat v(d1) i(vpgl) i(vcore1)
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

* VBC's sag with F and D, and MCG2's slope factor
alter vcore1 acmag = 0
op
alter vf5 dc = $&v(f4)
alter vd5 dc = $&v(d4)
alter vbc6 dc = $&v(vbc4)
alter vd6 dc = $&v(d4)
echo "fold_f = $&v(f4)"
echo "fold_d = $&v(d4)"
echo "fold_vbc = $&v(vbc4)"
alter vf5 acmag = 1
alter vd5 acmag = 1
ac lin 1 1meg 1meg
wrdata vbc_ac.dat v(vbc5)
alter vf5 acmag = 0
alter vd5 acmag = 0
* PG_L falls by the source's AC
alter vpgl5 acmag = 1
ac lin 1 1meg 1meg
wrdata vbc_pg_ac.dat v(vbc5)
alter vpgl5 acmag = 0
alter vbc6 acmag = 1
ac lin 1 1k 1k
wrdata follower_ac.dat v(f6)
op
echo "held_f = $&v(f5)"
echo "held_vbc = $&v(vbc5)"
echo "follower_f = $&v(f6)"

* VBC's slope against its diodes' current: 2 nA more out of VBC
alter ivbc5 dc = 2n
op
echo "pulled_vbc = $&v(vbc5)"
.endc
.end
