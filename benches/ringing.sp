* gyrail at 100 pF: at rest from the operating point, then after a small load step
.param hirange=0 cload=1e-10
.include benches/harness.inc
.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
.include cells/gyrail.spice

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

* range inputs from the core's 1.2 V logic
vbhi bhis 0 {1.2*hirange}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*hirange}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hirange}
rsof sofs SEGS_OFF 1k

* no load, then a tenth of full load in 100 ns at 60 us
.param istep={hirange > 0.5 ? 0.3m : 5u}
iload VCORE 0 pwl(0 0 60u 0 60.1u {istep})
xcl VCORE 0 cap_cmim w={sqrt(cload/1.5e-15)*1u} l={sqrt(cload/1.5e-15)*1u}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 5n 260u 0 10n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo rest_start 40e-6 > params.txt
echo rest_stop 60e-6 >> params.txt
echo step_start 240e-6 >> params.txt
echo step_stop 260e-6 >> params.txt
echo vfb_check 60e-6 >> params.txt
.endc
.end
