* gyrail model: FVF sense and fold currents against their gate voltages
.csparam vdd_c={vdd}

* VCORE and VAMP held, F held near its operating level
vsns vsns 0 1.2
vcore vcore 0 1.2
vamp vamp 0 0.45
vf f 0 0.35 ac 0
vd d 0 1.0
vbc vbc 0 0
vhi hi_h 0 0
xfvf vsns vcore vamp f d vbc hi_h 0 gyrail_fvf

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

* MCG1 with MCG2 off, low then high range
dc vamp 0 1.2 5m
wrdata fvf_low.dat i(vsns) i(vcore)
alter vhi dc = $&vdd_c
dc vamp 0 1.2 5m
wrdata fvf_high.dat i(vsns) i(vcore)

* MCG2 with MCG1 off
alter vamp dc = 1.2
dc vbc 0.35 1.6 5m
wrdata fold.dat i(vd)

* F's capacitance with the fold on at a high-range current
alter vamp dc = 0.5
alter vbc dc = 1.2
alter vf acmag = 1
ac lin 1 1meg 1meg
wrdata fold_ac.dat i(vf)
.endc
.end
