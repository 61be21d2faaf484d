* gyrail_gdrv: level shift of I2 and the common-source gate drivers
.subckt gyrail_gdrv VIN VSS D PG_S PG_L SEGL_H SOFF_H HI_H

* fold load and mirror, k = 3; wide enough that D stays near 0.9 V at 16 uA, 2.0 V
xmpi D D VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm1 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm2 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm3 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* driver input diode: unit, and a 15-unit bank in the high range, so that NI and
* the small driver's current stay put when IF and I2 scale by 16
xmni NI NI VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnib NI NI NB VSS sg13_hv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=16.4u pd=16.4u
xswn NB HI_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* small-segment driver, twice the unit, on unless SOFF_H
xmnds PG_S NI SS VSS sg13_hv_nmos w=1.0u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsws SS SOFFB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xisp SOFFB SOFF_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisn SOFFB SOFF_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* large-segment driver, 4.5 times the 16-unit diode: 216 uA at most from IF = 16 uA, enabled by SEGL_H through a slow gate
xmndl PG_L NI SL VSS sg13_hv_nmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=44.7u pd=44.7u
* switch drops under 20 mV at 220 uA
xswl SL SEGLR VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=47.4u pd=47.4u
xilp SEGLB SEGL_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiln SEGLB SEGL_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long pull-up charges the switch gate over about 1 us; the pull-down is fast
xirp SEGLR SEGLB VIN VIN sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xirn SEGLR SEGLB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr SEGLR VSS cap_cmim w=7u l=7u

* gate loads: diodes mirrored by their segments, RG sets the no-load gate pole
xmpds PG_S PG_S VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgs VIN PG_S VSS rhigh w=0.5u l=470u
xmpdl PG_L PG_L VIN VIN sg13_hv_pmos w=5.4u l=0.4u as=1.84p ad=1.84p ps=11.5u pd=11.5u
xrgl VIN PG_L VSS rhigh w=0.5u l=8.5u

xwni NI VSS cparasitic c=15f
xwps PG_S VSS cparasitic c=10f
xwpl PG_L VSS cparasitic c=30f
.ends gyrail_gdrv
