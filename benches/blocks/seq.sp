gyrail range sequencer, d_cosim smoke test
.include benches/seq_cosim.inc
.model gyrail_seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/gyrail_seq.vvp"] delay=100p

* supply and stimulus
vsup vsup 0 1.2
rsup vsup vcore 2
vrst rst_n 0 pwl(0 0 1u 0 1.001u 1.2)
vreq range_req 0 pwl(0 0 5u 0 5.001u 1.2 60u 1.2 60.001u 0
+ 100u 0 100.001u 1.2 103u 1.2 103.001u 0 113u 0 113.001u 1.2)

xseq vcore 0 rst_n range_req bias_hi segl_en segs_off range_ack gyrail_seq_cosim

* next-stage loads
cbias bias_hi 0 5f
csegl segl_en 0 5f
csegs segs_off 0 5f
cack range_ack 0 5f

.control
set num_threads=1
save v(vcore) v(range_req) v(bias_hi) v(segl_en) v(segs_off) v(range_ack)
tran 10n 200u 0 20n

* first rise and fall
meas tran t_req_up when v(range_req)=0.6 rise=1
meas tran t_bias_up when v(bias_hi)=0.6 rise=1
meas tran t_segl_up when v(segl_en)=0.6 rise=1
meas tran t_segs_up when v(segs_off)=0.6 rise=1
meas tran t_ack_up when v(range_ack)=0.6 rise=1
meas tran t_segs_down when v(segs_off)=0.6 fall=1
meas tran t_ack_down when v(range_ack)=0.6 fall=1
meas tran t_segl_down when v(segl_en)=0.6 fall=1
meas tran t_bias_down when v(bias_hi)=0.6 fall=1

let bias_wait_us = (t_segl_up - t_bias_up)/1u
let hand_wait_us = (t_segs_up - t_segl_up)/1u
let hand_wait_down_us = (t_segl_down - t_segs_down)/1u
let seg_wait_us = (t_bias_down - t_segl_down)/1u
let req_to_bias_cycles = (t_bias_up - t_req_up)/50n
let ack_lead_ns = (t_segs_down - t_ack_down)/1n
let ack_fell_first = t_ack_down le t_segs_down + 0.1n
echo "bias_wait_us = $&bias_wait_us"
echo "hand_wait_us = $&hand_wait_us"
echo "hand_wait_down_us = $&hand_wait_down_us"
echo "seg_wait_us = $&seg_wait_us"
echo "req_to_bias_cycles = $&req_to_bias_cycles"
echo "ack_lead_ns = $&ack_lead_ns"
echo "ack_fell_first = $&ack_fell_first"

* levels in and after reset
meas tran bias_in_reset max v(bias_hi) from=0 to=1u
meas tran segl_in_reset max v(segl_en) from=0 to=1u
meas tran segs_in_reset max v(segs_off) from=0 to=1u
meas tran ack_in_reset max v(range_ack) from=0 to=1u
meas tran bias_after_reset find v(bias_hi) at=4u
meas tran segl_after_reset find v(segl_en) at=4u
meas tran segs_after_reset find v(segs_off) at=4u
meas tran ack_after_reset find v(range_ack) at=4u
echo "bias_hi_in_reset_v = $&bias_in_reset"
echo "segl_en_in_reset_v = $&segl_in_reset"
echo "segs_off_in_reset_v = $&segs_in_reset"
echo "range_ack_in_reset_v = $&ack_in_reset"
echo "bias_hi_after_reset_v = $&bias_after_reset"
echo "segl_en_after_reset_v = $&segl_after_reset"
echo "segs_off_after_reset_v = $&segs_after_reset"
echo "range_ack_after_reset_v = $&ack_after_reset"

* flip during BIAS_WAIT, then up again
meas tran t_req_flip when v(range_req)=0.6 fall=2
meas tran t_bias_flip_up when v(bias_hi)=0.6 rise=2
meas tran t_bias_flip_down when v(bias_hi)=0.6 fall=2
meas tran segl_in_flip max v(segl_en) from=100u to=113u
meas tran t_req_again when v(range_req)=0.6 rise=3
meas tran t_bias_again when v(bias_hi)=0.6 rise=3
meas tran t_segl_again when v(segl_en)=0.6 rise=2
meas tran t_segs_again when v(segs_off)=0.6 rise=2
let flip_bias_hold_us = (t_bias_flip_down - t_bias_flip_up)/1u
let flip_restart_cycles = (t_bias_again - t_req_again)/50n
let flip_bias_wait_us = (t_segl_again - t_bias_again)/1u
let flip_hand_wait_us = (t_segs_again - t_segl_again)/1u
echo "flip_bias_hold_us = $&flip_bias_hold_us"
echo "flip_segl_max_v = $&segl_in_flip"
echo "flip_restart_cycles = $&flip_restart_cycles"
echo "flip_bias_wait_us = $&flip_bias_wait_us"
echo "flip_hand_wait_us = $&flip_hand_wait_us"

* invariants on every time point, high above 90 % and low below 10 % of VCORE
let high = 0.9*v(vcore)
let low = 0.1*v(vcore)
let segl_without_bias = vecmax((v(segl_en) gt high) * (v(bias_hi) lt low))
let segs_without_segl = vecmax((v(segs_off) gt high) * (v(segl_en) lt low))
let ack_without_segs = vecmax((v(range_ack) gt high) * (v(segs_off) lt low))
let ack_without_segl = vecmax((v(range_ack) gt high) * (v(segl_en) lt low))
let inv_segl_needs_bias = segl_without_bias eq 0
let inv_one_driver_on = segs_without_segl eq 0
let inv_ack_needs_segs = ack_without_segs eq 0
let inv_ack_needs_segl = ack_without_segl eq 0
echo "inv_segl_needs_bias = $&inv_segl_needs_bias"
echo "inv_one_driver_on = $&inv_one_driver_on"
echo "inv_ack_needs_segs = $&inv_ack_needs_segs"
echo "inv_ack_needs_segl = $&inv_ack_needs_segl"
.endc
.end
