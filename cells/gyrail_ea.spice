* gyrail_ea: folded-cascode error amplifier of the slow loop
.subckt gyrail_ea VIN VSS VREF VFB VAMP VBNA VBNC VBP VBPC EN_H VCORE SEGL_H

* enable inverter
xinvp ENB EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* large-driver enable inverter
xsinvp SEGLB SEGL_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinvn SEGLB SEGL_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 60 nA: two 1.2u/4u in series is 0.6 of the VBP unit
xts T0 ENB VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1 T1 VBP T0 VIN sg13_hv_pmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xt2 T2 VBP T1 VIN sg13_hv_pmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtc TAIL VBPC T2 VIN sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail boost, 540 nA while SEGL_H: 5.4 VBP units, so the high range's slow loop
* crosses over about eight times higher (22 kHz against 2.8 kHz at typical). Not on
* HI_H, because in state 1/0/0 the small segment still sets the fast loop's
* bandwidth. The switch sits at TAIL, so the idle stack rests at VIN, not floating.
xtb1 TB1 VBP VIN VIN sg13_hv_pmos w=10.8u ng=2 l=4u as=3.672p ad=3.672p ps=22.28u pd=22.28u
xtb2 TB2 VBP TB1 VIN sg13_hv_pmos w=10.8u ng=2 l=4u as=3.672p ad=3.672p ps=22.28u pd=22.28u
xtbc TB3 VBPC TB2 VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtbs TAIL SEGLB TB3 VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, own well at TAIL; 50 um2 each for offset, and wide enough to stay
* in weak inversion at the high range's 600 nA tail
xinp FOLD1 VREF TAIL TAIL sg13_hv_pmos w=20u l=2.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinn FOLD2 VFB TAIL TAIL sg13_hv_pmos w=20u l=2.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* folding sinks, 75 nA each: eight 6u/4u in series is 3/4 of the VBNA unit,
* 192 um2 each for offset
xs1a FOLD1 VBNA S1A VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1b S1A VBNA S1B VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1c S1B VBNA S1C VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1d S1C VBNA S1D VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1e S1D VBNA S1E VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1f S1E VBNA S1F VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1g S1F VBNA S1G VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1h S1G VBNA SINK1 VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2a FOLD2 VBNA S2A VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2b S2A VBNA S2B VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2c S2B VBNA S2C VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2d S2C VBNA S2D VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2e S2D VBNA S2E VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2f S2E VBNA S2F VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2g S2F VBNA S2G VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2h S2G VBNA SINK2 VSS sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* a switch per side: one shared node would pass the mirror current to VAMP while off
xss1 SINK1 EN_H VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xss2 SINK2 EN_H VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* folding boost, four times each sink while SEGL_H: 0.88 uA a side in all against
* a 0.59 uA tail (typical), so each fold branch keeps about the tail's current and
* VAMP slews both ways at about 27 mV/us. The switch is on top, so the idle stack
* sits at ground rather than floating.
xb1a BOOST1 VBNA B1A VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1b B1A VBNA B1B VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1c B1B VBNA B1C VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1d B1C VBNA B1D VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1e B1D VBNA B1E VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1f B1E VBNA B1F VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1g B1F VBNA B1G VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb1h B1G VBNA VSS VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2a BOOST2 VBNA B2A VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2b B2A VBNA B2B VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2c B2B VBNA B2C VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2d B2C VBNA B2D VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2e B2D VBNA B2E VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2f B2E VBNA B2F VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2g B2F VBNA B2G VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xb2h B2G VBNA VSS VSS sg13_hv_nmos w=24u ng=4 l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xbs1 FOLD1 SEGL_H BOOST1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbs2 FOLD2 SEGL_H BOOST2 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fold cascodes, wide enough to leave the sinks 0.2 V at 750 nA, slow_cold
xfc1 MIRG VBNC FOLD1 VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xfc2 VAMP VBNC FOLD2 VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS load: low-voltage cascoded mirror, diode side at MIRG
* four 2u/8u in series run at low gm/I, so the load adds little offset
xm1a M1A MIRG VIN VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b M1B MIRG M1A VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c M1C MIRG M1B VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d P1 MIRG M1C VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a M2A MIRG VIN VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b M2B MIRG M2A VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c M2C MIRG M2B VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d P2 MIRG M2C VIN sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror boost, four times each side while SEGL_H, for the high range's fold
* current; the switches sit at P1 and P2, so the idle stacks rest at VIN
xn1a N1A MIRG VIN VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1b N1B MIRG N1A VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1c N1C MIRG N1B VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1d N1S MIRG N1C VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1s P1 SEGLB N1S VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2a N2A MIRG VIN VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2b N2B MIRG N2A VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2c N2C MIRG N2B VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2d N2S MIRG N2C VIN sg13_hv_pmos w=8u ng=4 l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2s P2 SEGLB N2S VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load cascodes, wide for the same reason as the fold's
xq1 MIRG VBPC P1 VIN sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xq2 VAMP VBPC P2 VIN sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* VAMP hold-down while disabled
xoff VAMP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wind-up clamp
* The copy of MCG1 puts CX where VCORE would go if the fast loop followed VAMP.
* Once CX sits a PMOS threshold above the real VCORE (an overload or a short),
* MCLC conducts and the 2:1 mirror sinks up to 200 nA from VAMP, more than the
* output can source, so VAMP follows VCORE down instead of winding up.
xclb CX VBP VIN VIN sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr VSS VAMP CX CX sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long, so its leakage at 85 C stays far below the output's nanoamps
xclc CY VCORE CX CX sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcld CY CY VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclm1 VAMP CY VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclm2 VAMP CY VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 20 more units while SEGL_H, up to 2.2 uA against the 600 nA tail; CY idles
* at ground, so the leg draws nothing until the clamp conducts
xclm3 VAMP CG VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xclp CG SEGL_H CY VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclo CG SEGLB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VBP and VBPC held to VIN at the boost stacks: the stacks' gate charge at the
* SEGL_H edges kicked the shared VBP line, and VCORE moved 105 mV through the range
* change at typical; with these 54 mV (extracted, scratch runs of range_change)
xdbp VBP VIN cap_cmim w=58u l=58u
xdbc VBPC VIN cap_cmim w=58u l=58u

* C1, 21.6 pF
xc1 VAMP VSS cap_cmim w=120u l=120u
.ends gyrail_ea
