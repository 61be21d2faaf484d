gyrail_ea open-loop DC gain
.option method=gear reltol=1e-4

vin vin 0 {vdd}
vbias vinb 0 {vdd}
ven en 0 {vdd}
vcore vcore 0 1.2

* stand-in bias: ideal 100 nA sources into diodes of the bias block's sizes
ibp vbp 0 100n
xbp vbp vbp vinb vinb sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibpc vbpc 0 100n
xbpc vbpc vbpc vinb vinb sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ibnc vinb vbnc 100n
xbnc vbnc vbnc 0 0 sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ibna vinb vbna 100n
xbna vbna vbna 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vref refs 0 {vref}
rref refs vref 10k

* servo on VFB holds VAMP at 0.45 V through the amplifier's offset; the gain is
* read from VAMP over the real input difference, so the loop does not bias it
vtarget target 0 0.45
eservo servo 0 vol='vref + 0.1*(v(vamp) - v(target))'
.nodeset v(vamp)=0.45
vac fbs servo dc 0 ac 1
rfb fbs vfb 1.5meg

xea vin 0 vref vfb vamp vbna vbnc vbp vbpc en vcore 0 gyrail_ea
cload vamp 0 0.3p

.control
set num_threads=1
save vamp vfb
ac dec 10 1e-3 1e6
let gain = db(v(vamp)/v(vfb))
meas ac gain_dc find gain at=1e-3
let ea_gain_db = gain_dc
echo "ea_gain_db = $&ea_gain_db"
.endc
.end
