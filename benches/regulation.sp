* gyrail load and line regulation: settled VCORE at 0 and full load, both ranges, VIN at the corner, 2.0 and 3.3 V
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

iload VCORE 0 {iload}
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option reltol=1e-5
.control
set num_threads=1
* VCORE is written less 1.2 V, because echo keeps six digits
echo "# supply hirange vin iload vcore_offset vfb_error" > regulation.txt

* supply 0 keeps the corner's vdd; then both ends of the battery
foreach supply 0 2.0 3.3
  if $supply > 0
    alterparam vdd=$supply
  end
  foreach range 0 1
    alterparam hr=$range
    foreach share 0 1
      let amps = $share*(50u + $range*2.95m)
      alterparam iload=$&amps
      reset
      op
      let vin = v(vbat)
      let vc = v(VCORE)
      let fe = v(VFB) - v(VREF)
      * An operating point that ngspice reached only through its transient fallback
      * can stop short of regulation; settle it by a real transient then.
      if abs(fe) > 1m
        save v(vbat) v(VCORE) v(VFB) v(VREF)
        tran 100n 400u 0 200n
        let last = length(v(VCORE)) - 1
        let vin = v(vbat)[last]
        let vc = v(VCORE)[last]
        let fe = v(VFB)[last] - v(VREF)[last]
      end
      let offset = vc - 1.2
      echo "$supply $range $&vin $&amps $&offset $&fe" >> regulation.txt
    end
  end
end
.endc
.end
