* gyrail_pass: the two pass segments
.subckt gyrail_pass VIN VCORE PG_S PG_L

* small segment, 20 x MPD_S: 60 uA at slow_cold and 2.0 V
xmps VCORE PG_S VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
* large segment, 40 x MPD_L: 3.6 mA at 0.74 V of drop
xmplg VCORE PG_L VIN VIN sg13_hv_pmos w=144u l=0.5u ng=16 as=24.5p ad=24.5p ps=298u pd=298u

xwv VCORE VIN cparasitic c=50f
.ends gyrail_pass
