* gyrail loop gains, fast loop broken at the pass drain and slow loop at VFB (Middlebrook double injection)
.param cload=1n cload2=0 cload3=0 hirange=0 loadfrac=0 handover=0
* handover 1 holds bias high with the small segment alone (sequencer state 1/0/0),
* handover 2 adds the large segment's driver (1/1/0); both in the low range's load

.include cells/gyrail.spice
* the latches in the state that the range inputs ask for; the expressions are
* written out because a .param built on handover would keep its default
.param range_bias={max(hirange,min(handover,1))} range_segl={max(hirange,handover>1.5?1:0)} range_soff={hirange}
.include benches/harness.inc

* the regulator, with the slow loop broken between VFBE and VFBD and the fast
* loop between VCORE and VPASS
xdut VIN 0 VCORE VSNS VREF IBIAS VIN BIAS_HI SEGL_EN SEGS_OFF FBE FBX VPASS gyrail

* start the operating point from the regulating state
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.4 v(FBX)=0.6 v(FBE)=0.6
.nodeset v(xdut.f)=0.45 v(xdut.d)={vdd-0.9} v(xdut.xgdrv.ni)=0.7 v(xdut.pg_s)={vdd-0.6*(1-hirange)} v(xdut.pg_l)={vdd-0.7*hirange}

* Fast-loop break at the pass segments' drain: every fast path from VCORE back
* to the pass gate (MCG1's sense through VSNS, CC into F, the slow loop) starts
* on the load side, VCORE, and returns through the drain, VPASS.
vinjf VCORE VPASS dc 0 ac 0
iinjf 0 VPASS dc 0 ac 0

* slow-loop break: divider side FBX, amplifier side FBE
vinjs FBE FBX dc 0 ac 0
iinjs 0 FBX dc 0 ac 0

* range inputs from the core's 1.2 V logic
vbhi bhis 0 {1.2*max(hirange,min(handover,1))}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*max(hirange,handover>1.5?1:0)}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hirange}
rsof sofs SEGS_OFF 1k

* load: loadfrac of 50 uA or 3 mA, and cload of MIM. The current folds back
* below about 0.1 V, as a core's does; at 1.2 V tanh(24) leaves it exact. An
* ideal source pulled VCORE to -2.4 V in ngspice's transient fallback.
bload VCORE 0 i={loadfrac*(hirange > 0.5 ? 3m : 50u)}*tanh(v(VCORE)/0.05)
xcl VCORE 0 cap_cmim w={sqrt(cload/1.5e-15)*1u} l={sqrt(cload/1.5e-15)*1u}

.option reltol=1e-4
.include benches/operating_point.inc
.csparam lowload={loadfrac > 0 ? (hirange + handover > 0.5 ? 0 : 1) : 0}
.csparam cload={cload} cload2={cload2} cload3={cload3}

* Each AC analysis solves the operating point again, and on the extracted core
* that takes gmin stepping or a transient. The first pass (warm=0) solves it
* once and hands every node's voltage to a later pass of this deck as a
* .nodeset (benches/warm_start.py); from those, Newton converges in a few
* iterations. In the low range with load, the first pass's point is the end of
* a transient, from which the direct iteration still fails, so a pass with
* warm=1 solves it as DC by gmin stepping from those nodesets and hands that
* on. The pass with warm=2 runs the analyses.
.param warm=0
.csparam warm={warm}
.control
set num_threads=1
if warm < 0.5

* In the low range with load, gmin and source stepping fail at slow_cold and
* cost more than the transient that follows, so those cases skip them and fall
* back to a 0.5 ms transient in place of operating_point.inc's 1 ms one. Every
* other case keeps operating_point.inc's order, whose gmin stepping is faster
* than a transient.
if lowload > 0.5
  optran 0 0 0 0.2u 0.5m 0
end
op
print all > op_nodes.txt
let next = 2 - lowload
shell python3 $ROOT/benches/warm_start.py op_nodes.txt warm.sp $&next
source warm.sp

else
if warm < 1.5

op
print all > op_nodes_dc.txt
shell python3 $ROOT/benches/warm_start.py op_nodes_dc.txt warm_dc.sp 2
source warm_dc.sp

else

* The run's load capacitors: cload, and cload2 and cload3 where a row gives
* them. None of them moves the operating point, so each starts from the same
* nodesets; the Nth writes loop_fast_N.dat and loop_slow_N.dat.
foreach case 1 2 3
  if $case = 1
    let cap = cload
  end
  if $case = 2
    let cap = cload2
  end
  if $case = 3
    let cap = cload3
  end
  if cap > 0
    if $case > 1
      alterparam cload = $&cap
      reset
    end

    * fast loop
    alter @vinjf[acmag] = 1
    ac dec 20 1 10g
    let tv = -v(vpass)/v(vcore)
    set tvplot = $curplot
    alter @vinjf[acmag] = 0
    alter @iinjf[acmag] = 1
    ac dec 20 1 10g
    let iy = -i(vinjf)
    let ti = -(iy - 1)/iy
    let tv = {$tvplot}.tv
    wrdata loop_fast_{$case}.dat real(tv) imag(tv) real(ti) imag(ti)
    alter @iinjf[acmag] = 0

    * slow loop
    alter @vinjs[acmag] = 1
    ac dec 20 0.01 10g
    let tv = -v(fbx)/v(fbe)
    set tvplot = $curplot
    alter @vinjs[acmag] = 0
    alter @iinjs[acmag] = 1
    ac dec 20 0.01 10g
    let iy = -i(vinjs)
    let ti = -(iy - 1)/iy
    let tv = {$tvplot}.tv
    wrdata loop_slow_{$case}.dat real(tv) imag(tv) real(ti) imag(ti)
    alter @iinjs[acmag] = 0
  end
end

end
end
.endc
.end
