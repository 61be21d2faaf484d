* gyrail short on VCORE for 1 ms and release, wind-up of the slow loop
.param hirange=0
.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
.include benches/harness.inc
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

* the short: 2 ohm of wiring through a wide switch, 100 ns gate edges at 20 us and 1020 us
vsh shg 0 pwl(0 0 20u 0 20.1u 3.3 1020u 3.3 1020.1u 0)
xsh VSHORT shg 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
rsh VCORE VSHORT 2

* sleeping or active core, held through the short
iload VCORE 0 {hirange > 0.5 ? 0.1m : 1u}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include benches/operating_point.inc
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 50n 1500u 0 100n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_release 1020.1e-6 > params.txt
echo vfb_check 20e-6 >> params.txt
.endc
.end
