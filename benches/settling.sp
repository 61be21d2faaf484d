* gyrail settling after a full-load step, 1 nF, either range
.param hirange=0
.include benches/harness.inc
.include cells/gyrail.spice

.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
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

* the undershoot rows' steps: 0.1 to 3 mA in 100 ns, or 1 to 50 uA in 1 us
.param istart={hirange > 0.5 ? 0.1m : 1u} istop={hirange > 0.5 ? 3m : 50u} irise={hirange > 0.5 ? 100n : 1u}
iload VCORE 0 pwl(0 {istart} 20u {istart} {20u + irise} {istop})
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 20n 420u 0 50n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_step 20e-6 > params.txt
echo vfb_check 20e-6 >> params.txt
.endc
.end
