* gyrail load step 0.1 to 3 mA in 100 ns, high range, 1 nF
.include benches/harness.inc
.include cells/gyrail.spice

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.param range_bias=1 range_segl=1 range_soff=1
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

* settled high range from the operating point
vbhi bhis 0 1.2
rbhi bhis BIAS_HI 1k
vseg segs 0 1.2
rseg segs SEGL_EN 1k
vsof sofs 0 1.2
rsof sofs SEGS_OFF 1k

* active core
iload VCORE 0 pwl(0 0.1m 20u 0.1m 20.1u 3m)
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 5n 60u 0 10n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_step 20e-6 > params.txt
echo t_after 40e-6 >> params.txt
echo t_recover 20e-6 >> params.txt
echo vfb_check 20e-6 >> params.txt
.endc
.end
