* gyrail line transients: the battery's 1.3 V swing at three loads and 300 mV dips at full load, 1 nF
.param hirange=0
.include benches/harness.inc
.include cells/gyrail.spice

.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
.param full={hirange > 0.5 ? 3m : 50u}
xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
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

* No load, half and full load in turn. The load moves in 10 us ramps between the
* supply cases, and no window covers those ramps.
iload VCORE 0 pwl(0 0 450u 0 460u {full/2} 1100u {full/2} 1110u {full})
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1

* The harness's battery is a DC source at the corner's vdd. Every corner starts
* from 2.0 V so that the latches' nodesets match.
alterparam vdd=2.0
reset

* 2.0 to 3.3 V and back in 10 us at each load; at full load the 3.3 V plateau
* carries a 300 mV dip in 1 us, and after it the battery moves to 2.3 V for
* the second dip
alter @vsup[pwl] = [ 0 2.0 50u 2.0 60u 3.3 250u 3.3 260u 2.0 700u 2.0 710u 3.3 900u 3.3 910u 2.0 1350u 2.0 1360u 3.3 1550u 3.3 1551u 3.0 1750u 3.0 1751u 3.3 1950u 3.3 1960u 2.0 2150u 2.0 2160u 2.3 2350u 2.3 2351u 2.0 2550u 2.0 2551u 2.3 ]

save v(VCORE) v(VFB) v(VREF)
* a 200 ns step ceiling moved no figure by more than 0.1 mV against 50 ns, at a third of the time
tran 20n 2750u 0 200n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo vfb_check 50e-6 > params.txt
echo step 50e-6 450e-6 > windows.txt
echo step 700e-6 1100e-6 >> windows.txt
echo step 1350e-6 1550e-6 >> windows.txt
echo dip 1550e-6 1950e-6 >> windows.txt
echo step 1950e-6 2350e-6 >> windows.txt
echo dip 2350e-6 2750e-6 >> windows.txt
.endc
.end
