* gyrail_sink: the FVF's current sink IF at F, cascoded
.subckt gyrail_sink F VSS VBN VBNC HI_H

* low range, 10 units of 100 nA: IF = 1 uA
xmcm1 S1 VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
* narrow cascodes keep the junction load on F small
xmcm1c F VBNC S1 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* High-range leg, 15 times the unit so IF tracks the 16-unit MCG1. It is switched
* at the bottom so that its drain stays on F when it joins.
xsw S2 HI_H VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcm2 S3 VBN S2 VSS sg13_hv_nmos w=150u l=4u ng=16 as=25.5p ad=25.5p ps=180u pd=180u
xmcm2c F VBNC S3 VSS sg13_hv_nmos w=30u l=1u ng=4 as=5.1p ad=5.1p ps=37.4u pd=37.4u

xwf F VSS cparasitic c=15f
.ends gyrail_sink
