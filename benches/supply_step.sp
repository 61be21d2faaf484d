* gyrail supply steps ten times as fast as the line transient's: 1.3 V in 1 us and a
* 300 mV dip in 100 ns, at full load, 1 nF
.param hirange=0
.include benches/harness.inc
.include cells/gyrail.spice

.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
.param full={hirange > 0.5 ? 3m : 50u}
xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6

* EN tied to the battery at the macro's pin
ren VIN EN 1k

* range inputs from the core's 1.2 V logic
vbhi bhis 0 {1.2*hirange}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*hirange}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hirange}
rsof sofs SEGS_OFF 1k

iload VCORE 0 {full}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1

* every corner starts from 2.0 V so that the latches' nodesets match
alterparam vdd=2.0
reset

* 2.0 to 3.3 V in 1 us and back in 1 us, up again, then 300 mV down and back in 100 ns
alter @vsup[pwl] = [ 0 2.0 50u 2.0 51u 3.3 250u 3.3 251u 2.0 450u 2.0 451u 3.3 650u 3.3 650.1u 3.0 750u 3.0 750.1u 3.3 ]

save v(VCORE) v(VFB) v(VREF)
tran 20n 900u 0 100n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo vfb_check 50e-6 > params.txt
echo step 50e-6 450e-6 > windows.txt
echo step 450e-6 650e-6 >> windows.txt
echo dip 650e-6 900e-6 >> windows.txt
.endc
.end
