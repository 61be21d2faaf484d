* gyrail through a sensor core's day: enable, sleep load, range up, active steps, range down
.include benches/harness.inc
.include cells/gyrail.spice
.include benches/seq_cosim.inc
.model gyrail_seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/gyrail_seq.vvp"] delay=100p

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail

* enable at 10 us, VIN domain
ven ens 0 pwl(0 0 10u 0 11u {vdd})
ren ens EN 1k

* core logic on VCORE: reset released once VCORE is up, range request;
* the sequencer's 20 MHz clock is digital
vrst rst_n 0 pwl(0 0 400u 0 400.01u 1.2)
vreq req 0 pwl(0 0 550u 0 550.01u 1.2 880u 1.2 880.01u 0)
xseq VCORE 0 rst_n req BIAS_HI SEGL_EN SEGS_OFF ACK gyrail_seq_cosim
* breakpoints over the 300 cycles of each range change and 20 more
xbkup seq_breakpoints t0=550u cycles=320
xbkdn seq_breakpoints t0=880u cycles=320

* core current: none before VCORE is up, sleep, wake to 50 uA, active steps in
* the high range, back to sleep
iload VCORE 0 pwl(0 0 10u 0 11u 1u 450u 1u 451u 50u 620u 50u 620.1u 3m 700u 3m 700.1u 0.1m
+ 760u 0.1m 760.1u 3m 820u 3m 820.1u 50u 980u 50u 981u 1u)
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
* The battery rises from 0 V in 5 us, so the run starts from the trivial
* operating point of an unpowered chip: with the battery present and EN low the
* operating point failed at typical on the final cells (doc/failures.rst).
.csparam vdd_battery={vdd}
.include benches/operating_point.inc
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
alter @vsup[pwl] = [ 0 0 5u $&vdd_battery 1 $&vdd_battery ]
* Steps of at most 100 ns; the load's and the sequencer's edges and the
* breakpoints cut them shorter. Against 10 ns, VCORE moved by at most 0.2 mV over
* the first 150 us at typical.
tran 10n 1060u 0 100n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
* settled windows: the 20 us before each event, and the end
echo settle 430e-6 450e-6 > windows.txt
echo settle 530e-6 550e-6 >> windows.txt
echo settle 600e-6 620e-6 >> windows.txt
echo settle 680e-6 700e-6 >> windows.txt
echo settle 740e-6 760e-6 >> windows.txt
echo settle 800e-6 820e-6 >> windows.txt
echo settle 860e-6 880e-6 >> windows.txt
echo settle 960e-6 980e-6 >> windows.txt
echo settle 1040e-6 1060e-6 >> windows.txt
echo vfb_check 450e-6 > params.txt
.endc
.end
