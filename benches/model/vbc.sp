* gyrail model: VBC's sag with F, D and PG_L, and MCG2 as a follower
.csparam vdd_c={vdd}

vin vin 0 {vdd}
ven en 0 {vdd}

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

* MCG2 as a follower from an ideal VBC at the same current: F moves by 1/n of VBC
vbc6 vbc6 0 dc 1.0 ac 0
vd6 d6 0 2.5
if6 f6 0 6u
xf6 c4 c4 c4 f6 d6 vbc6 vin 0 gyrail_fvf

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

* VBC's sag with F and D, and MCG2's slope factor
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
