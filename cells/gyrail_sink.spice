* gyrail_sink: the FVF's current sink IF at F, cascoded
.subckt gyrail_sink F VSS VBN VBNC HI_H

* low range, 10 units of 100 nA: IF = 1 uA
xmcm1 S1 VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
xmcm1c F VBNC S1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u

* High-range leg, 7 times the unit so IF tracks the 8-unit MCG1. It is switched
* at the bottom so that its drain stays on F when it joins.
xsw S2 HI_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcm2 S3 VBN S2 VSS sg13_hv_nmos w=70u l=4u ng=8 as=11.9p ad=11.9p ps=85.4u pd=85.4u
xmcm2c F VBNC S3 VSS sg13_hv_nmos w=70u l=1u ng=8 as=11.9p ad=11.9p ps=85.4u pd=85.4u

xwf F VSS cparasitic c=15f
.ends gyrail_sink
