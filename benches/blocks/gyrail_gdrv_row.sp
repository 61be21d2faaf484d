gyrail_gdrv large driver's slow-gate ramp
.option method=gear reltol=1e-4

* supplies and stand-in bias: 100 nA into the bias block's VBP diode
vin vin 0 {vdd}
ibp vbp 0 100n
xbp vbp vbp vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibpc vbpc 0 100n
xbpc vbpc vbpc vin vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vbc vbc 0 1.2
ibn vin vbn 100n
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* F held at its high-range level
vf f 0 0.5
* bleed off, as the bias block leaves it in the high range
vbpb vbpb vin 0
vbnb vbnb 0 0

* I2 stand-in: 1 uA out of D, VCORE held through 1 ohm
id d 0 1u
vcore vcs 0 1.2
rcore vcs vcore 1

* high range with the small driver on; SEGL_H rises at 20 us through 1 kohm
vsoff soff_h 0 0
vhi his 0 {vdd}
rhi his hi_h 1k
vsegl segls 0 pwl(0 0 20u 0 20.01u {vdd})
rsegl segls segl_h 1k

* pass gates loaded by their segments' gate capacitance
cpgs pg_s 0 20f
cpgl pg_l 0 300f

xgdrv vin 0 vcore d f pg_s pg_l segl_h soff_h hi_h vbp vbpc vbc vbn vbpb vbnb gyrail_gdrv

.control
set num_threads=1
save pg_l
tran 5n 40u 0 10n
meas tran pgl_before avg v(pg_l) from=15u to=20u
meas tran pgl_after avg v(pg_l) from=35u to=40u
let pgl_90 = pgl_before - 0.9*(pgl_before - pgl_after)
meas tran t90 when v(pg_l)=$&pgl_90 fall=1 from=20u
let gdrv_ramp_us = 1e6*(t90 - 20.01e-6)
echo "gdrv_ramp_us = $&gdrv_ramp_us"
.endc
.end
