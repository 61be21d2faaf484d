* gyrail_gdrv: level shift of I2 and the common-source gate drivers
.subckt gyrail_gdrv VIN VSS D PG_S PG_L SEGL_H SOFF_H

* fold load and mirror, k = 3
xmpi D D VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpm1 NI D VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpm2 NI D VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpm3 NI D VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* driver input diode
xmni NI NI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* small-segment driver, m = 2, on unless SOFF_H
xmnds PG_S NI SS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsws SS SOFFB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xisp SOFFB SOFF_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisn SOFFB SOFF_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* large-segment driver, m = 9, enabled by SEGL_H through a slow gate
xmndl PG_L NI SL VSS sg13_hv_nmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xswl SL SEGLR VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
xilp SEGLB SEGL_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiln SEGLB SEGL_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long pull-up charges the switch gate over about 1 us; the pull-down is fast
xirp SEGLR SEGLB VIN VIN sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xirn SEGLR SEGLB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr SEGLR VSS cap_cmim w=7u l=7u

* gate loads: diodes mirrored by their segments, RG sets the no-load gate pole
xmpds PG_S PG_S VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgs VIN PG_S VSS rhigh w=0.5u l=470u
xmpdl PG_L PG_L VIN VIN sg13_hv_pmos w=3.6u l=0.5u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xrgl VIN PG_L VSS rhigh w=0.5u l=8.5u

xwni NI VSS cparasitic c=15f
xwps PG_S VSS cparasitic c=10f
xwpl PG_L VSS cparasitic c=30f
.ends gyrail_gdrv
