* gyrail_gdrv: level shift of I2, the common-source gate drivers and CC
.subckt gyrail_gdrv VIN VSS VCORE D F PG_S PG_L SEGL_H SOFF_H HI_H VBP VBC VBN VBPB VBNB

* fold load and mirror, k = 3; wide enough that D stays near 0.9 V at 16 uA, 2.0 V
xmpi D D VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm1 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm2 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpm3 NI D VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Low-range bleed. The sink draws 200 nA more at F and the plate hold 100 nA at D;
* 275 nA comes back in at D here, so MPI carries 25 nA more, and 3 x 25 nA leaves
* NI again, so the driver still sees 3 I2. Both sources go off in the high range
* with VBPB and VBNB.
xbld D VBPB VIN VIN sg13_hv_pmos w=2.75u l=4u as=0.935p ad=0.935p ps=6.18u pd=6.18u
xbln NI VBNB VSS VSS sg13_hv_nmos w=0.75u l=4u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* driver input diode: unit, and a 15-unit bank in the high range, so that NI and
* the small driver's current stay put when IF and I2 scale by 16
xmni NI NI VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnib NI NI NB VSS sg13_hv_nmos w=7.5u l=0.5u ng=15 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xswn NB HI_H VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* small-segment driver, twice the unit. Its switch has two legs: the small
* driver stays on unless SOFF_H and SEGL_H are both high, so SEGS_OFF alone can
* never leave both drivers off.
xmnds PG_S NI SS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsws SS SOFFB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswsl SS SEGLB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xisp SOFFB SOFF_H VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisn SOFFB SOFF_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* large-segment driver, 4.5 times the 16-unit diode: 216 uA at most from IF = 16 uA
xmndl DL NI SL VSS sg13_hv_nmos w=36u l=0.5u ng=72 as=6.12p ad=6.12p ps=44.7u pd=44.7u
* cascode on VBC keeps MND_L's gate-drain capacitance, times the NI-to-PG gain, off NI
xmndc PG_L VBC DL VSS sg13_hv_nmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=44.7u pd=44.7u
* switch drops under 20 mV at 220 uA
xswl SL SEGLR VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=47.4u pd=47.4u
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
xmpdl PG_L PG_L VIN VIN sg13_hv_pmos w=5.4u l=0.4u as=1.84p ad=1.84p ps=11.5u pd=11.5u
* 20 kohm: the gate pole at no load clears the 1 nF crossover
xrgl VIN PG_L VSS rhigh w=0.5u l=6.8u

* CC, 6.3 pF from VCORE: D, NI, PG and the pass invert once, so CC closes a
* local loop that sets the crossover near 3 MHz at 100 pF. Its plate goes to F,
* MCG2's source, rather than to D, because D sits one VSG below VIN and every
* supply slope drove CC dVIN/dt into the fold.
xcc VCORE CCB cap_cmim w=65u l=65u
* About 6.5 kohm in series: with none, hand-over state 1/1/0 fell to 16 deg;
* 10 kohm left the extracted core 33 deg at slow_cold, 100 pF and 300 uA, where
* the wiring on NI and D adds poles inside CC's loop; 5 kohm cost state 1/1/0 at
* 1 nF (49 deg). Swept on the extracted core.
xccs CCB SEGL_H CCR VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=12u pd=12u
xccr CCR F VSS rhigh w=0.5u l=2.2u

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
