* gyrail model: FVF sink current per range, with and without the bleed
.csparam vdd_c={vdd}

vin vin 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0

* low range
iref1 vin ib1 {ibias}
xb1 vin 0 ib1 en lo vbn1 vbnc1 vbp1 vbpc1 vbna1 vbc1 vbnh1 vbnb1 vbpb1 gyrail_bias
vf1 f1 0 0.35 ac 0
xs1 f1 0 vbn1 vbnc1 vbnh1 vbnb1 lo gyrail_sink

* high range
iref2 vin ib2 {ibias}
xb2 vin 0 ib2 en vin vbn2 vbnc2 vbp2 vbpc2 vbna2 vbc2 vbnh2 vbnb2 vbpb2 gyrail_bias
vf2 f2 0 0.35
xs2 f2 0 vbn2 vbnc2 vbnh2 vbnb2 vin gyrail_sink

* low range with the bleed's gate held off
iref3 vin ib3 {ibias}
xb3 vin 0 ib3 en lo vbn3 vbnc3 vbp3 vbpc3 vbna3 vbc3 vbnh3 vbnb3 vbpb3 gyrail_bias
vf3 f3 0 0.35
xs3 f3 0 vbn3 vbnc3 vbnh3 0 lo gyrail_sink

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
op
echo "if_low_total = $&i(vf1)"
echo "if_high = $&i(vf2)"
echo "if_low_unit = $&i(vf3)"
echo "vbc_high = $&v(vbc2)"

* sink's capacitance on F
alter vf1 acmag = 1
ac lin 1 1meg 1meg
wrdata sink_ac.dat i(vf1)
.endc
.end
