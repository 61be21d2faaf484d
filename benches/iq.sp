* gyrail quiescent current from VIN at no load, low then high range
.include benches/harness.inc
.include cells/gyrail.spice

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

* range inputs from the core's 1.2 V logic, in the sequencer's order
vbhi bhis 0 pwl(0 0 100u 0 100.01u 1.2)
rbhi bhis BIAS_HI 1k
vseg segs 0 pwl(0 0 110u 0 110.01u 1.2)
rseg segs SEGL_EN 1k
vsof sofs 0 pwl(0 0 115u 0 115.01u 1.2)
rsof sofs SEGS_OFF 1k

xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1
save vsup#branch v(VCORE) v(VFB) v(VREF)
tran 20n 300u 0 100n
let iin = -i(vsup)
wrdata iin.dat iin
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo low_start 60e-6 > params.txt
echo low_stop 100e-6 >> params.txt
echo high_start 260e-6 >> params.txt
echo high_stop 300e-6 >> params.txt
echo vfb_check 100e-6 >> params.txt
.endc
.end
