gyrail_ea block bench
.include cells/gyrail_ea.spice
.option method=gear reltol=1e-4

* supplies: the amplifier's own draw reads from vin alone
vin vin 0 {vdd}
vbias vinb 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* stand-in bias: ideal 100 nA sources into diodes of the bias block's sizes
ibp vbp 0 100n
xbp vbp vbp vinb vinb sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibpc vbpc 0 100n
xbpc vbpc vbpc vinb vinb sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ibnc vinb vbnc 100n
xbnc vbnc vbnc 0 0 sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ibna vinb vbna 100n
xbna vbna vbna 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference through 10 kohm
vref refs 0 {vref}
rref refs vref 10k

* DC servo on VFB holds VAMP near the target. Its gain is 0.01, so a 100 mV
* step still overdrives the pair fully, and the input difference stays large
* enough to read the open-loop gain from a DC sweep.
vtarget target 0 0.45
eservo servo 0 vol='vref + 0.01*(v(vamp) - v(target))'
.nodeset v(vamp)=0.45

* VFB through the divider's 1.5 Mohm
vstep step servo pulse(0 -0.1 20u 1u 1u 1 2)
vac fbs step dc 0 ac 1
rfb fbs vfb 1.5meg

* VCORE for the wind-up clamp, held where the regulator keeps it
vcore vcore 0 1.2
xea vin 0 vref vfb vamp vbna vbnc vbp vbpc en vcore 0 gyrail_ea
* MCG1 and its bank
cload vamp 0 0.3p

.control
save vamp vin#branch
tran 0.2u 250u 0 1u
meas tran iq avg vin#branch from=5u to=15u
meas tran tu1 when v(vamp)=0.5 rise=1
meas tran tu2 when v(vamp)=0.8 rise=1
let ea_iq_ua = -1e6*iq
let ea_slew_up_vpms = 0.3/(tu2-tu1)/1000
echo "ea_iq_ua = $&ea_iq_ua"
echo "ea_slew_up_vpms = $&ea_slew_up_vpms"

* slew down from 0.9 V
alter vtarget dc = 0.9
alter @vstep[pulse] = [ 0 0.1 20u 1u 1u 1 2 ]
tran 0.2u 250u 0 1u
meas tran td1 when v(vamp)=0.85 fall=1
meas tran td2 when v(vamp)=0.55 fall=1
let ea_slew_down_vpms = 0.3/(td2-td1)/1000
echo "ea_slew_down_vpms = $&ea_slew_down_vpms"

* open-loop gain: VREF carries no AC, so the input difference is -v(vfb)
alter vtarget dc = 0.45
save vamp vfb
ac dec 10 1e-3 1e6
let gain = db(v(vamp)/v(vfb))
meas ac ea_gain_db find gain at=1e-3
meas ac ea_ugf_hz when gain=0
echo "ea_gain_db = $&ea_gain_db"
echo "ea_ugf_hz = $&ea_ugf_hz"

* VAMP range with more than 40 dB: the servo's input difference is
* -0.01*(vamp - target), so the gain is the slope of vamp against it
save vamp target
dc vtarget 0.05 3.25 0.01
let vdiff = -0.01*(v(vamp) - v(target))
let slope = deriv(v(vamp))/deriv(vdiff)
meas dc ea_out_lo_v find v(vamp) when slope=100 rise=1
meas dc ea_out_hi_v find v(vamp) when slope=100 fall=last
echo "ea_out_lo_v = $&ea_out_lo_v"
echo "ea_out_hi_v = $&ea_out_hi_v"

* high range: the bias doubles VBNA
alter ibna dc = 200n
save vin#branch
tran 0.2u 20u 0 1u
meas tran iqh avg vin#branch from=5u to=15u
let ea_iq_hi_ua = -1e6*iqh
echo "ea_iq_hi_ua = $&ea_iq_hi_ua"

* disabled
alter ibna dc = 100n
alter ven dc = 0
save vamp vin#branch
tran 0.2u 20u 0 1u
meas tran ioff avg vin#branch from=5u to=15u
meas tran ea_vamp_off_v avg v(vamp) from=5u to=15u
let ea_off_ua = -1e6*ioff
echo "ea_off_ua = $&ea_off_ua"
echo "ea_vamp_off_v = $&ea_vamp_off_v"
.endc
.end
