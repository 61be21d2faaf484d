* gyrail loop gains, fast loop broken at VSNS and slow loop at VFB (Middlebrook double injection)
.param cload=1n hirange=0 loadfrac=0 handover=0
* handover 1 holds bias high with the small segment alone (sequencer state 1/0/0),
* handover 2 adds the large segment's driver (1/1/0); both in the low range's load

* the top's wiring, with the two loop breaks added
xbias VIN 0 IBIAS VIN HI_H VBN VBNC VBP VBPC VBNA VBC gyrail_bias
xea VIN 0 VREF FBE VAMP VBNA VBNC VBP VBPC VIN gyrail_ea
xfvf VSNS VCORE VAMP F D VBC HI_H 0 gyrail_fvf
xsink F 0 VBN VBNC HI_H gyrail_sink
xgdrv VIN 0 D PG_S PG_L SEGL_H SOFF_H HI_H gyrail_gdrv
xpass VIN VCORE PG_S PG_L gyrail_pass
xdiv VCORE FBX 0 gyrail_div
xls VIN 0 VCORE BIAS_HI SEGL_EN SEGS_OFF HI_H SEGL_H SOFF_H VBP gyrail_lshift
xwamp VAMP 0 cparasitic c=40f
xwf F 0 cparasitic c=20f
xwd D 0 cparasitic c=20f
xwpgl PG_L 0 cparasitic c=40f
xwpgs PG_S 0 cparasitic c=20f
xwfb FBE 0 cparasitic c=30f
xwhi HI_H 0 cparasitic c=30f

* start the operating point from the regulating state
.nodeset v(VCORE)=1.2 v(VAMP)=0.4 v(FBX)=0.6 v(FBE)=0.6
.nodeset v(F)=0.45 v(D)={vdd-0.9} v(xgdrv.ni)=0.7 v(PG_S)={vdd-0.6*(1-hirange)} v(PG_L)={vdd-0.7*hirange}
* the level shifters' latches, in the state that the range inputs ask for; the
* expressions are written out because a .param built on handover would keep its default
.nodeset v(xls.hi_a)={vdd*(1-max(hirange,min(handover,1)))} v(xls.hi_b)={vdd*max(hirange,min(handover,1))}
.nodeset v(xls.segl_a)={vdd*(1-max(hirange,handover>1.5?1:0))} v(xls.segl_b)={vdd*max(hirange,handover>1.5?1:0)}
.nodeset v(xls.soff_a)={vdd*(1-hirange)} v(xls.soff_b)={vdd*hirange}

.include benches/supplies.inc

* fast-loop break: VCORE side SX, sense side VSNS
rsns VCORE SX 1
vinjf VSNS SX dc 0 ac 0
iinjf 0 SX dc 0 ac 0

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

* load: loadfrac of 50 uA or 3 mA, and cload of MIM
iload VCORE 0 {loadfrac*(hirange > 0.5 ? 3m : 50u)}
xcl VCORE 0 cap_cmim w={sqrt(cload/1.5e-15)*1u} l={sqrt(cload/1.5e-15)*1u}

.option reltol=1e-4
.control
set num_threads=1

* fast loop
alter @vinjf[acmag] = 1
ac dec 20 1 10g
let tv = -v(sx)/v(vsns)
alter @vinjf[acmag] = 0
alter @iinjf[acmag] = 1
ac dec 20 1 10g
let iy = -i(vinjf)
let ti = -(iy - 1)/iy
let tv = ac1.tv
wrdata loop_fast.dat real(tv) imag(tv) real(ti) imag(ti)
alter @iinjf[acmag] = 0

* slow loop
alter @vinjs[acmag] = 1
ac dec 20 0.01 10g
let tv = -v(fbx)/v(fbe)
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 20 0.01 10g
let iy = -i(vinjs)
let ti = -(iy - 1)/iy
let tv = ac3.tv
wrdata loop_slow.dat real(tv) imag(tv) real(ti) imag(ti)
.endc
.end
