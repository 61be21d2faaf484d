* gyrail output noise at VCORE, 1 nF, closed loop
.param hirange=0 loadfrac=0.5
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

iload VCORE 0 {loadfrac*(hirange > 0.5 ? 3m : 50u)}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

* KLU gives wrong .noise results, so this deck uses the sparse solver.
.option sparse reltol=1e-4
.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
echo "vfb $&v(VFB)" > op.txt
echo "vref $&v(VREF)" >> op.txt
echo "vcore $&v(VCORE)" >> op.txt

* spectrum over the band, and each source integrated over it
noise v(VCORE) vsup dec 20 10 100k 1
setplot noise1
wrdata spectrum.dat onoise_spectrum
setplot noise2
write band.raw

* each source at spot frequencies
noise v(VCORE) vsup dec 1 10 100k 1
setplot noise3
write spot.raw
.endc
.end
