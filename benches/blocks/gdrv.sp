gyrail_gdrv block bench: interlock and the large driver's ramp
.include cells/gyrail_gdrv.spice
.option method=gear reltol=1e-4

* supplies and stand-in bias: 100 nA into diodes of the bias block's sizes
vin vin 0 {vdd}
.csparam vdd={vdd}
ibp vbp 0 100n
xbp vbp vbp vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibpc vbpc 0 100n
xbpc vbpc vbpc vin vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vbc vbc 0 1.2
ibn vin vbn 100n
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* F held at its high-range level
vf f 0 0.5
* the bleed's biases as the bias block leaves them in the high range
vbpb vbpb vin 0
vbnb vbnb 0 0

* I2 stand-in: 1 uA out of D
id d 0 1u

* VCORE held by a source through 1 ohm
vcore vcs 0 1.2
rcore vcs vcore 1

* range controls, VIN domain, 10 ns edges through 1 kohm
* 0-20 us low range; 20 us SOFF_H alone; 40 us HI_H; 60 us SEGL_H; 80 us SOFF_H
vsoff soffs 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 80u 0 80.01u {vdd})
rsoff soffs soff_h 1k
vhi his 0 pwl(0 0 40u 0 40.01u {vdd})
rhi his hi_h 1k
vsegl segls 0 pwl(0 0 60u 0 60.01u {vdd})
rsegl segls segl_h 1k

* pass gates loaded by their segments' gate capacitance
cpgs pg_s 0 20f
cpgl pg_l 0 300f

xgdrv vin 0 vcore d f pg_s pg_l segl_h soff_h hi_h vbp vbpc vbc vbn vbpb vbnb gyrail_gdrv

.control
set num_threads=1
save pg_s pg_l xgdrv.seglr
tran 5n 100u 0 10n
* small driver's pull on PG_S: low range, SOFF_H alone, both high
meas tran pgs_low avg v(pg_s) from=15u to=20u
meas tran pgs_soff_alone avg v(pg_s) from=35u to=40u
meas tran pgs_both avg v(pg_s) from=95u to=100u
let gdrv_pull_low_v = vdd - pgs_low
let gdrv_pull_soff_alone_v = vdd - pgs_soff_alone
let gdrv_pull_both_v = vdd - pgs_both
echo "gdrv_pull_low_v = $&gdrv_pull_low_v"
echo "gdrv_pull_soff_alone_v = $&gdrv_pull_soff_alone_v"
echo "gdrv_pull_both_v = $&gdrv_pull_both_v"

* large driver's ramp after SEGL_H: 10 to 90% of its settled pull on PG_L
meas tran pgl_before avg v(pg_l) from=55u to=60u
meas tran pgl_after avg v(pg_l) from=75u to=80u
let pgl_10 = pgl_before - 0.1*(pgl_before - pgl_after)
let pgl_90 = pgl_before - 0.9*(pgl_before - pgl_after)
meas tran t10 when v(pg_l)=$&pgl_10 fall=1 from=60u
meas tran t90 when v(pg_l)=$&pgl_90 fall=1 from=60u
let gdrv_ramp_us = 1e6*(t90 - t10)
let gdrv_ramp_90_us = 1e6*(t90 - 60.01e-6)
echo "gdrv_ramp_us = $&gdrv_ramp_us"
echo "gdrv_ramp_90_us = $&gdrv_ramp_90_us"
.endc
.end
