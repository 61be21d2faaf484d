* gyrail model: pass segments and divider
.csparam vdd_c={vdd}

vin vin 0 {vdd}
vcore vcore 0 1.2
vgl vin pgl dc 0 ac 0
vgs vin pgs dc 0 ac 0
xpass vin vcore pgs pgl gyrail_pass
vcd cd 0 1.2
xdiv cd vfb 0 gyrail_div

* the macro's 1 nF of cap_cmim on VCORE
vcl ncl 0 dc 1.2 ac 0
xcl ncl 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale

op
echo "div_vfb = $&v(vfb)"
echo "div_current = $&i(vcd)"

* segment currents against VSG at VCORE = 1.2 V
dc vgl 0 2 5m
wrdata pass_large.dat i(vcore)
dc vgs 0 2 5m
wrdata pass_small.dat i(vcore)

* large segment against its drop, gate near full load
alter vgl dc = 1.3
dc vcore 0.3 $&vdd_c 10m
wrdata pass_drop.dat i(vcore)

* gate capacitances, VCORE held
alter vcore dc = 1.2
alter vgl acmag = 1
alter vgs dc = 1.0
alter vgs acmag = 1
alter vcl acmag = 1
ac lin 1 1meg 1meg
wrdata pass_ac.dat i(vgl) i(vgs) i(vcl)
.endc
.end
