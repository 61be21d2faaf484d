* gyrail_sink: the FVF's current sink IF at F, cascoded
.subckt gyrail_sink F VSS VBN VBNC VBNH VBNB HI_H

* low range, 10 units of 100 nA: IF = 1 uA
xmcm1 S1 VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
* narrow cascodes keep the junction load on F small
xmcm1c F VBNC S1 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* High-range leg, 15 times the unit so IF tracks the 16-unit MCG1. It is switched
* at the bottom so that its drain stays on F when it joins, and its gate hangs on
* VBNH, a diode of its own, because the leg's 3 pF of gate pulled VBN (and the
* unit's IF) down by 60 mV each time its source fell to ground.
xsw S2 HI_H VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcm2 S3 VBNH S2 VSS sg13_hv_nmos w=150u l=4u ng=30 as=25.5p ad=25.5p ps=180u pd=180u
xmcm2c F VBNC S3 VSS sg13_hv_nmos w=30u l=1u ng=4 as=5.1p ad=5.1p ps=37.4u pd=37.4u

* High-range bleed, 1 uA on the leg's switch: gyrail_gdrv returns it into D, so
* MCG2 carries it and MPI does not. At no load MCG2 would otherwise run near 1 uA
* against MCG1's 15, and F's lag with CC fell on the 1 nF and 4.7 nF crossovers.
xmbh S6 VBNH S2 VSS sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
xmbhc F VBNC S6 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low-range bleed, 200 nA: runs MCG2 faster at no load; VBNB falls to ground in
* the high range
xmbl S4 VBNB VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmblc F VBNC S4 VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends gyrail_sink
