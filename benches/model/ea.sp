* gyrail model: error amplifier's gm, slew, output resistance and C1 per range
.csparam vdd_c={vdd}

vin vin 0 {vdd}
ven en 0 {vdd}

* low range
iref1 vin ib1 {ibias}
xb1 vin 0 ib1 en 0 vbn1 vbnc1 vbp1 vbpc1 vbna1 vbc1 vbnh1 vbnb1 vbpb1 gyrail_bias
vref1 r1 0 0.6
vfb1 fb1 0 0.6
vamp1 a1 0 0.45 ac 0
vcore1 c1 0 1.2
xe1 vin 0 r1 fb1 a1 vbna1 vbnc1 vbp1 vbpc1 en c1 0 gyrail_ea

* high range
iref2 vin ib2 {ibias}
xb2 vin 0 ib2 en vin vbn2 vbnc2 vbp2 vbpc2 vbna2 vbc2 vbnh2 vbnb2 vbpb2 gyrail_bias
vref2 r2 0 0.6
vfb2 fb2 0 0.6
vamp2 a2 0 0.45 ac 0
vcore2 c2 0 1.2
xe2 vin 0 r2 fb2 a2 vbna2 vbnc2 vbp2 vbpc2 en c2 vin gyrail_ea

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

* output current against the feedback input, VAMP held
dc vfb1 0.4 0.8 1m
wrdata ea_low.dat i(vamp1)
dc vfb2 0.4 0.8 1m
wrdata ea_high.dat i(vamp2)

* output conductance and capacitance on VAMP, inputs balanced. A DC sweep of
* VAMP fell back to a transient operating point at every step at slow_cold.
alter vamp1 acmag = 1
alter vamp2 acmag = 1
ac lin 1 1k 1k
wrdata ea_ac.dat i(vamp1) i(vamp2)
.endc
.end
