* gyrail supply rejection, full load, either range (the high range by default)
.param hirange=1 loadfrac=1
.include benches/harness.inc
.include cells/gyrail.spice
.param vac=1

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.param range_bias={hirange} range_segl={hirange} range_soff={hirange}
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

vbhi bhis 0 {1.2*hirange}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*hirange}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hirange}
rsof sofs SEGS_OFF 1k

iload VCORE 0 {loadfrac*(hirange > 0.5 ? 3m : 50u)}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option reltol=1e-4
.control
set num_threads=1
op
echo "operating point: vfb $&v(VFB) vref $&v(VREF) vcore $&v(VCORE)"
ac dec 20 100 100meg
let ratio = v(VCORE)/v(VIN)
wrdata psrr.dat real(ratio) imag(ratio)
.endc
.end
