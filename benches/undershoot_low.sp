* gyrail load step 1 to 50 uA in 1 us, low range, 1 nF
.include benches/harness.inc
.include cells/gyrail.spice

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

* low range
rbhi BIAS_HI 0 1k
rseg SEGL_EN 0 1k
rsof SEGS_OFF 0 1k

* sleeping core wakes
iload VCORE 0 pwl(0 1u 20u 1u 21u 50u)
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 20n 200u 0 50n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_step 20e-6 > params.txt
echo t_after 180e-6 >> params.txt
echo vfb_check 20e-6 >> params.txt
.endc
.end
