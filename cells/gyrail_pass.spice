* gyrail_pass: the two pass segments
.subckt gyrail_pass VIN VCORE PG_S PG_L

* small segment, 20 x MPD_S: 60 uA at slow_cold and 2.0 V
xmps VCORE PG_S VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
* large segment, 20 x MPD_L: 3.6 mA at 0.74 V of drop with VSG near 1.3 V, slow_cold and fast_hot
xmplg VCORE PG_L VIN VIN sg13_hv_pmos w=216u l=0.4u ng=24 as=36.7p ad=36.7p ps=448u pd=448u

xwv VCORE VIN cparasitic c=50f
.ends gyrail_pass
