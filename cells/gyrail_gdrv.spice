* gyrail_gdrv: level shift of I2, the common-source gate drivers and CC
.subckt gyrail_gdrv VIN VSS VCORE D F PG_S PG_L SEGL_H SOFF_H HI_H VBP VBPC VBC VBN VBPB VBNB

* Fold load and mirror, k = 3, wide enough that D stays near 0.9 V at 16 uA and
* 2.0 V. D's pole is the one the fast loop feels most, so the four gates on it
* are the hv minimum length.
xmpi D D VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm1 NI D VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm2 NI D VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm3 NI D VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Low-range bleed. The sink draws 200 nA more at F and the plate hold 100 nA at D;
* 275 nA comes back in at D here, so MPI carries 25 nA more, and 3 x 25 nA leaves
* NI again, so the driver still sees 3 I2. Both sources go off in the high range
* with VBPB and VBNB.
xbld D VBPB VIN VIN sg13_hv_pmos w=2.75u l=4u as=0.935p ad=0.935p ps=6.18u pd=6.18u
xbln NI VBNB VSS VSS sg13_hv_nmos w=0.75u l=4u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* High-range bleed: 1 uA into D for the sink's 1 uA at F. A small cascode puts
* its drain on D in place of the source's: D is the fast loop's most sensitive
* node, and the source and switch behind a plain switch cost 3 deg at 100 pF.
xbhs BH VBP VIN VIN sg13_hv_pmos w=10u l=4u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u
xbhw BC HIB BH VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbhc D VBPC BC VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xihp HIB HI_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xihn HIB HI_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* driver input diode: unit, and a 15-unit bank in the high range, so that NI and
* the small driver's current stay put when IF and I2 scale by 16
xmni NI NI VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnib NI NI NB VSS sg13_hv_nmos w=7.5u l=0.5u ng=15 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xswn NB HI_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Small-segment driver, twice the unit. Its switch has two legs: the small
* driver stays on unless SOFF_H and SEGL_H are both high, so SEGS_OFF alone can
* never leave both drivers off. The cascode on VBC holds its drain, so its ratio
* stays 2 over the battery range: at 0.5 um, DIBL alone takes it from about 2.7
* at 2.0 V to 6.4 at 3.3 V, and the low range's crossover with it. The cascode
* is twice the driver's width so that the driver keeps its drain voltage at
* 2.0 V and 50 uA.
xmnds DSC NI SS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndsc PG_S VBC DSC VSS sg13_hv_nmos w=2.0u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* Hand-over bank, four more units on the cascode, on only in state 1/0/0 (bias
* high, large driver off). There the small driver works from NI's 16-unit diode:
* at its own 2 units it needed eight times its current at NI, I1 fell to half
* of IF and VCORE sat 90 mV low. In that state at ss, 3.3 V, -40 C, 100 pF and
* no load, six units gave 59 deg and four give 69.
xmndb DSC NI SB1 VSS sg13_hv_nmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xswb1 SB1 SEGLB SB2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswb2 SB2 HI_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsws SS SOFFB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswsl SS SEGLB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xisp SOFFB SOFF_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisn SOFFB SOFF_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* large-segment driver, 6.75 times the 16-unit diode: 320 uA at most from IF = 16 uA
xmndl DL NI SL VSS sg13_hv_nmos w=54u l=0.5u ng=108 as=9.18p ad=9.18p ps=67u pd=67u
* cascode on VBC keeps MND_L's gate-drain capacitance, times the NI-to-PG gain, off NI
xmndc PG_L VBC DL VSS sg13_hv_nmos w=54u l=0.5u ng=6 as=9.18p ad=9.18p ps=67u pd=67u
* switch drops under 20 mV at 320 uA
xswl SL SEGLR VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=10.2p ad=10.2p ps=71.4u pd=71.4u
xilp SEGLB SEGL_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiln SEGLB SEGL_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slow gate: a 100 nA unit charges the switch gate and xcr, so the large driver
* ramps in over about 1 us; the pull-down is fast
xirs SEGLS VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirp SEGLR SEGLB SEGLS VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirn SEGLR SEGLB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr SEGLR VSS cap_cmim w=7u l=7u

* gate loads: diodes mirrored by their segments, RG sets the no-load gate pole
xmpds PG_S PG_S VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgs VIN PG_S VSS rhigh w=0.5u l=470u
* MPD_L is a twentieth of the large segment. At 40 the gate pole sat near 80 MHz
* at full load and lower at a tenth of it, where 100 pF crosses over.
xmpdl PG_L PG_L VIN VIN sg13_hv_pmos w=10.8u l=0.4u as=3.67p ad=3.67p ps=22.3u pd=22.3u
* 21.5 kohm of rppd, which holds its value over temperature; rhigh's rose by a
* third at slow_cold and pulled the no-load gate pole down with it
xrgl VIN PG_L VSS rppd w=0.5u l=42u

* CC, 38 pF from VCORE to F, MCG2's source, while the large driver is enabled.
* Above a few MHz it drives F from VCORE, so F's own pole leaves the fast loop.
* It also loads F, which at light load, where MCG2 carries only 1 to 2 uA against
* MCG1's 15, costs phase between gm2/CC and gm1/CC, the band in which 1 nF
* crosses over at no load; the series resistor below sets where CC stops
* loading F. The plate never sits on D, which is one VSG below VIN and
* would take CC dVIN/dt on every supply slope.
xcc VCORE CCB cap_cmim w=160u l=160u
* 1.9 kohm of rppd in series, flat over temperature (rhigh's third more at -40 C
* cost 8 deg at 100 pF and a tenth of full load). More resistance helps 1 nF at
* no load and costs 100 pF at mid load: 1.4, 1.9 and 2.7 kohm gave 44.5, 46.1
* and 48.3 deg in hand-over state 1/1/0 at 1 nF and slow_cold, and 48.1, 46.8
* and 44.9 deg at 100 pF and 30% load at fast_hot.
xccs CCB SEGL_H CCR VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=12u pd=12u
xccr CCR F VSS rppd w=0.5u l=3.5u

* Plate hold while the large driver is off: a common-gate copy of MCG2 at
* 100 nA, so that HOLD sits near F and the SEGL_H edge kicks little. VBN sets its
* current, so D's slope does not reach CC; VCORE's does, as current into D through
* xhc, and its 1/gm is CC's series resistance in the low range. At 25 nA the low
* range's margin at fast_hot, 1 nF and no load was 44.5 deg and undershoot_low
* at fast_hot and 2.0 V 76.7 mV (extracted); at 100 nA 53.0 deg and 69.9 mV.
xhc D VBC HOLD VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhk HOLD VBN VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhs CCB SEGLB HOLD VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* D's AC load to VIN, 235 kohm through 6.3 pF. In the low range it takes the
* place of the old keeper from CC into D, which held the margin at 100 pF and no
* load. It carries no current on supply slopes because D follows VIN. The
* resistor sits on D's side and the MIM's bottom plate on VIN, so that neither
* plate's capacitance to the substrate lands on D.
xlr D LR VSS rhigh w=0.5u l=80u
xlc LR VIN cap_cmim w=65u l=65u
.ends gyrail_gdrv
