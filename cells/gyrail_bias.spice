* gyrail_bias: 100 nA reference to the mirror gate voltages
.subckt gyrail_bias VIN VSS IBIAS EN_H HI_H VBN VBNC VBP VBPC VBNA VBC VBNH VBNB VBPB

* enable inverter, VIN domain
xinvp ENB EN_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn ENB EN_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn VBN ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffp VBP EN_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffa VBNA ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffc VBC ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference diode; unit 1u/4u carries IBIAS
xref IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* isolates the reference node from the large VBN gate load of the sink legs
xgate IBIAS VBN VSS rhigh w=0.5u l=5u

* The legs that make VBP, VBPC and VBNC have no cascodes, because cascodes biased
* from each other can hold the whole block off after enable.

* VBP: NMOS unit leg into the PMOS unit diode
xn1 VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd VBP VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBPC: long PMOS diode, leaves about 0.35 V across the VBP device
xn2 VBPC VBN VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcd VBPC VBPC VIN VIN sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VBNC: long NMOS diode, leaves about 0.2 V across the VBN device
xp3 VBNC VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncd VBNC VBNC VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VBNA: amplifier's own leg, doubled in the high range
xp4 P4 VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4c VBNA VBPC P4 VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5 P5 VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5c P5C VBPC P5 VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 VBNA HI_H P5C VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnad VBNA VBNA VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBC: two diodes, sets the fold node F near 0.4 V
xp6 P6 VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp6c VBC VBPC P6 VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd1 VBC VBC C1 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd2 C1 C1 VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* High range: three more units of current and of diode keep VBC's level and make
* it four times stiffer. At 100 nA the gate charge of MCG2 and the cascodes sagged
* VBC by 60 mV in the full-load step and added about 35 mV of undershoot; a VBC
* held by a capacitor gave the same step 45 mV less but left the fast loop at
* 100 pF with under 20 deg, because VBC's ride on F above a few MHz lowers MCG2's
* high-frequency gain.
xp6h P6H VBP VIN VIN sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp6hc P6HC VBPC P6H VIN sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs6 VBC HI_H P6HC VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcd1h VBC VBC C1H VSS sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcd2h C1H C1H SH VSS sg13_hv_nmos w=30u l=1u ng=3 as=5.1p ad=5.1p ps=21.36u pd=21.36u
xs6d SH HI_H VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBNH: the sink leg's own gate diode
xp7 VBNH VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhd VBNH VBNH VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffh VBNH ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bleed biases, low range only: VBNB to ground and VBPB to VIN while HI_H
xhinvp HIB HI_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhinvn HIB HI_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp8 P8 VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8 VBNB HI_H P8 VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbd VBNB VBNB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbo VBNB HI_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn9 VBPB VBNB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbd VBPB VBPB VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbo VBPB HIB VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gyrail_bias
