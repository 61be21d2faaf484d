* VCORE to VIN level shifters, low by default
.subckt gyrail_lshift VIN VSS VCORE BIAS_HI SEGL_EN SEGS_OFF HI_H SEGL_H SOFF_H VBP

* Each shifter pulls node A low while its input is high, and B is the inverse
* of A. With both inputs low (VCORE absent) only the VBP trickle source acts,
* so A drifts high and the output goes low. The trickle flows only while the
* output is high.

* bias_hi to hi_h
* input inverter on VCORE, few fF of input load
xmhip BIAS_HI_N BIAS_HI VCORE VCORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhin BIAS_HI_N BIAS_HI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs, win over the keepers at VGS 1.14 V
xmhi1 HI_A BIAS_HI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhi2 HI_B BIAS_HI_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper and A-to-B inverter, PMOS weak so the pull-downs win
xmhika HI_A HI_B VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhikb HI_B HI_A VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhinb HI_B HI_A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* trickle source, about 40 nA while the output is high
xmhiw HI_A VBP VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output, fast both ways so the bank and the sink leg switch together
xmhop HI_H HI_A VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhon HI_H HI_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segl_en to segl_h
* input inverter on VCORE, few fF of input load
xmlp SEGL_EN_N SEGL_EN VCORE VCORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln SEGL_EN_N SEGL_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs, win over the keepers at VGS 1.14 V
xml1 SEGL_A SEGL_EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2 SEGL_B SEGL_EN_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper and A-to-B inverter, PMOS weak so the pull-downs win
xmlka SEGL_A SEGL_B VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlkb SEGL_B SEGL_A VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlnb SEGL_B SEGL_A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* trickle source, about 40 nA while the output is high
xmlw SEGL_A VBP VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter
xmlop SEGL_H SEGL_A VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlon SEGL_H SEGL_A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* segs_off to soff_h
* input inverter on VCORE, few fF of input load
xmsp SEGS_OFF_N SEGS_OFF VCORE VCORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn SEGS_OFF_N SEGS_OFF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs, win over the keepers at VGS 1.14 V
xms1 SOFF_A SEGS_OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 SOFF_B SEGS_OFF_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper and A-to-B inverter, PMOS weak so the pull-downs win
xmska SOFF_A SOFF_B VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmskb SOFF_B SOFF_A VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsnb SOFF_B SOFF_A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* trickle source, about 40 nA while the output is high
xmsw SOFF_A VBP VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter
xmsop SOFF_H SOFF_A VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmson SOFF_H SOFF_A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xcwhi HI_H VSS cparasitic c=5f
xcwl SEGL_H VSS cparasitic c=5f
xcws SOFF_H VSS cparasitic c=5f
xcwb VBP VSS cparasitic c=5f
.ends
