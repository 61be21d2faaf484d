* gyrail sequenced range change up and down at 50 uA, with the sequencer at seq_clk
.param seq_clk=20e6
.include benches/harness.inc
.include cells/gyrail.spice
.include benches/seq_cosim.inc
.model gyrail_seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/gyrail_seq.vvp"] delay=100p

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
* and the low range's fold, driver and pass gates: without them, gmin and source
* stepping failed at slow_cold and ngspice's 10 us transient fallback left
* VCORE at -0.44 V, from which the regulator started up again
.nodeset v(xdut.f)=0.45 v(xdut.d)={vdd-0.9} v(xdut.xgdrv.ni)=0.7 v(xdut.pg_s)={vdd-0.6} v(xdut.pg_l)={vdd}
ven ens 0 {vdd}
ren ens EN 1k

* The climb and the descent each take 300 clock cycles, so the request edges and
* the run's length scale with the clock period: 30 us before the request, then
* 120 us plus 300 cycles for each direction.
.param t_up=30u t_down={t_up + 120u + 300/seq_clk} t_end={t_down + 120u + 300/seq_clk}
.csparam t_up={t_up} t_down={t_down} t_end={t_end}

* core logic on VCORE: reset, range request
vrst rst_n 0 pwl(0 0 2u 0 2.01u 1.2)
vreq req 0 pwl(0 0 {t_up} 0 {t_up + 10n} 1.2 {t_down} 1.2 {t_down + 10n} 0)
xseq VCORE 0 rst_n req BIAS_HI SEGL_EN SEGS_OFF ACK gyrail_seq_cosim
* breakpoints over the 300 cycles of each change and 20 more
xbkup seq_breakpoints t0={t_up} cycles=320
xbkdn seq_breakpoints t0={t_down} cycles=320

iload VCORE 0 50u
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(VCORE) v(VFB) v(VREF)
tran 10n $&t_end 0 100n
wrdata vcore.dat v(VCORE)
wrdata vfb.dat v(VFB)-v(VREF)
echo t_up $&t_up > params.txt
echo t_down $&t_down >> params.txt
echo t_end $&t_end >> params.txt
echo vfb_check $&t_up >> params.txt
.endc
.end
