* gyrail_lshift block bench
.include cells/gyrail_lshift.spice
.option method=gear reltol=1e-4

* supplies
vin VIN 0 {vdd}
vvbp VINB 0 {vdd}
vcore VCORE_S 0 pwl(0 0 10u 0 110u 1.2 220u 1.2 221u 0)
rcore VCORE_S VCORE 1

* VBP from a diode-connected unit PMOS fed by an ideal 100 nA sink, a stand-in
* for gyrail_bias. It runs from its own source, so i(vin) is the block's alone.
xmbp VBP VBP VINB VINB sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibp VBP 0 100n

* standard-cell drivers, 1 kohm and 1 ns edges
* Low while VCORE ramps up, high at 150 us and again at 200 us. At 220 us the
* inputs fall with VCORE, as a sequencer losing its supply would.
vdrv DRV 0 pwl(0 0 150u 0 150.001u 1.2 180u 1.2 180.001u 0 200u 0 200.001u 1.2 220u 1.2 221u 0)
rbias DRV BIAS_HI 1k
rsegl DRV SEGL_EN 1k
rsoff DRV SEGS_OFF 1k

xls VIN 0 VCORE BIAS_HI SEGL_EN SEGS_OFF HI_H SEGL_H SOFF_H VBP gyrail_lshift

* loads
chi HI_H 0 60f
csegl SEGL_H 0 20f
csoff SOFF_H 0 20f

.save v(VIN) v(VCORE) v(BIAS_HI) v(SEGL_EN) v(SEGS_OFF) v(HI_H) v(SEGL_H) v(SOFF_H) i(vin)

.control
tran 2n 260u
let vin_v = v(VIN)[0]
let v10 = 0.1*vin_v
let v50 = 0.5*vin_v
let v90 = 0.9*vin_v
let outpair = (v(SEGL_H) + v(SOFF_H) + abs(v(SEGL_H) - v(SOFF_H)))/2
let outmax = (v(HI_H) + outpair + abs(v(HI_H) - outpair))/2

* all low, VCORE at 1.2 V
meas tran iq_low avg i(vin) from=135u to=145u
let ls_iq_low_na = -iq_low*1e9
echo "ls_iq_low_na = $&ls_iq_low_na"

* all high
meas tran iq_high avg i(vin) from=170u to=180u
let ls_iq_high_na = -iq_high*1e9
echo "ls_iq_high_na = $&ls_iq_high_na"
meas tran hi_high find v(HI_H) at=179u
meas tran segl_high find v(SEGL_H) at=179u
meas tran soff_high find v(SOFF_H) at=179u
let ls_hi_high_v = hi_high
let ls_segl_high_v = segl_high
let ls_soff_high_v = soff_high
echo "ls_hi_high_v = $&ls_hi_high_v"
echo "ls_segl_high_v = $&ls_segl_high_v"
echo "ls_soff_high_v = $&ls_soff_high_v"

* edges
meas tran hi_rise trig v(HI_H) val=$&v10 rise=1 td=140u targ v(HI_H) val=$&v90 rise=1 td=140u
let ls_hi_rise_us = hi_rise*1e6
echo "ls_hi_rise_us = $&ls_hi_rise_us"
meas tran segl_tr trig v(SEGL_EN) val=0.6 rise=1 td=140u targ v(SEGL_H) val=$&v50 rise=1 td=140u
meas tran segl_tf trig v(SEGL_EN) val=0.6 fall=1 td=170u targ v(SEGL_H) val=$&v50 fall=1 td=170u
meas tran soff_tr trig v(SEGS_OFF) val=0.6 rise=1 td=140u targ v(SOFF_H) val=$&v50 rise=1 td=140u
meas tran soff_tf trig v(SEGS_OFF) val=0.6 fall=1 td=170u targ v(SOFF_H) val=$&v50 fall=1 td=170u
meas tran hi_tf trig v(BIAS_HI) val=0.6 fall=1 td=170u targ v(HI_H) val=$&v50 fall=1 td=170u
let ls_segl_delay_ns = max(segl_tr, segl_tf)*1e9
let ls_soff_delay_ns = max(soff_tr, soff_tf)*1e9
let ls_hi_fall_ns = hi_tf*1e9
echo "ls_segl_delay_ns = $&ls_segl_delay_ns"
echo "ls_soff_delay_ns = $&ls_soff_delay_ns"
echo "ls_hi_fall_ns = $&ls_hi_fall_ns"

* VCORE absent, from power-up and after a drop with the outputs high
meas tran vc0_up max outmax from=0 to=10u
meas tran vc0_drop max outmax from=240u to=260u
let ls_out_vcore0_v = max(vc0_up, vc0_drop)
echo "ls_out_vcore0_v = $&ls_out_vcore0_v"
meas tran ramp_max max outmax from=10u to=130u
let ls_out_ramp_max_v = ramp_max
echo "ls_out_ramp_max_v = $&ls_out_ramp_max_v"
meas tran drop_settle when outmax=$&v10 fall=last
let ls_vcore0_settle_us = (drop_settle - 220u)*1e6
echo "ls_vcore0_settle_us = $&ls_vcore0_settle_us"
.endc
.end
