* gyrail settled VCORE at zero and full load in both ranges
.include benches/harness.inc
.include cells/gyrail.spice

.param hr=0 iload=0
.param range_bias={hr} range_segl={hr} range_soff={hr}
xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail
* start the operating point from the regulating state; the loops also have a state with VAMP at ground
.nodeset v(VCORE)=1.2 v(xdut.vamp)=0.45 v(VFB)=0.6
ven ens 0 {vdd}
ren ens EN 1k

* range inputs from the core's 1.2 V logic
vbhi bhis 0 {1.2*hr}
rbhi bhis BIAS_HI 1k
vseg segs 0 {1.2*hr}
rseg segs SEGL_EN 1k
vsof sofs 0 {1.2*hr}
rsof sofs SEGS_OFF 1k

* The load folds back below about 0.1 V, as a core's does, and is exact at
* 1.2 V; with an ideal source the transient operating point of one mismatch
* sample started with VCORE pulled negative and stopped.
bload VCORE 0 i={iload}*tanh(v(VCORE)/0.05)
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option reltol=1e-4
.include benches/operating_point.inc
* Each operating point after a reset is solved anew, by gmin stepping or a
* transient. The first pass (warm=0) solves the high range at no load first,
* prints every node, then the low range's two loads; a second pass of this
* deck (benches/warm_start.py) holds a .nodeset on every node of that high-range
* point, from which its loads' points start: in the runs checked at typical this
* spared one of the five gmin-stepping or transient solves of a run.
.param warm=0
.csparam warm={warm}
.control
set num_threads=1
if warm < 0.5

alterparam hr=1
reset
op
print all > op_nodes.txt
alterparam hr=0
echo "# case vcore vamp i_small i_large" > dc.txt
foreach il 0 50u
  alterparam iload=$il
  reset
  op
  let vc = v(VCORE)
  let va = v(xdut.vamp)
  let is = @n.xdut.xpass.xmps.nsg13_hv_pmos[ids]
  let ig = @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids]
  * An operating point that ngspice reached only through its transient fallback
  * can stop short of regulation; settle it by a real transient then.
  if abs(v(VFB) - v(VREF)) > 3m
    save v(VCORE) v(VFB) v(VREF) v(xdut.vamp) @n.xdut.xpass.xmps.nsg13_hv_pmos[ids] @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids]
    tran 100n 400u 0 200n
    let last = length(v(VCORE)) - 1
    let vc = v(VCORE)[last]
    let va = v(xdut.vamp)[last]
    let is = @n.xdut.xpass.xmps.nsg13_hv_pmos[ids][last]
    let ig = @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids][last]
  end
  echo "l$il $&vc $&va $&is $&ig" >> dc.txt
end
shell python3 $ROOT/benches/warm_start.py op_nodes.txt warm.sp 1
source warm.sp

else

alterparam hr=1
foreach il 0 50u 3m
  alterparam iload=$il
  reset
  op
  let vc = v(VCORE)
  let va = v(xdut.vamp)
  let is = @n.xdut.xpass.xmps.nsg13_hv_pmos[ids]
  let ig = @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids]
  * An operating point that ngspice reached only through its transient fallback
  * can stop short of regulation; settle it by a real transient then.
  if abs(v(VFB) - v(VREF)) > 3m
    save v(VCORE) v(VFB) v(VREF) v(xdut.vamp) @n.xdut.xpass.xmps.nsg13_hv_pmos[ids] @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids]
    tran 100n 400u 0 200n
    let last = length(v(VCORE)) - 1
    let vc = v(VCORE)[last]
    let va = v(xdut.vamp)[last]
    let is = @n.xdut.xpass.xmps.nsg13_hv_pmos[ids][last]
    let ig = @n.xdut.xpass.xmplg.nsg13_hv_pmos[ids][last]
  end
  echo "h$il $&vc $&va $&is $&ig" >> dc.txt
end

end
.endc
.end
