* gyrail line transient: VIN 2.0 to 3.3 V and back in 10 us, half of full load, 1 nF
.param hirange=0 loadfrac=0.5
.include benches/harness.inc
.include cells/gyrail.spice

.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
xdut VIN 0 VCORE VSNS VREF IBIAS VIN BIAS_HI SEGL_EN SEGS_OFF VFB VFB gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6

* range inputs from the core's 1.2 V logic
vbhi bhis 0 {1.2*hirange}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*hirange}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hirange}
rsof sofs SEGS_OFF 1k

iload VCORE 0 {loadfrac*(hirange > 0.5 ? 3m : 50u)}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1

* The harness's battery is a DC source at the corner's vdd. We start every
* corner from 2.0 V so that the latches' nodesets match, then give the battery
* its steps.
alterparam vdd=2.0
reset
alter @vsup[pwl] = [ 0 2.0 50u 2.0 60u 3.3 300u 3.3 310u 2.0 ]

save v(VCORE) v(VFB) v(VREF)
tran 20n 550u 0 50n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_up 50e-6 > params.txt
echo t_down 300e-6 >> params.txt
echo t_end 550e-6 >> params.txt
echo vfb_check 50e-6 >> params.txt
.endc
.end
