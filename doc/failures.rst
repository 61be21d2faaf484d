Design failures
===============

Each failure met while building the first cut, with what caused it and what
fixed it. The runs are schematic runs at the typical corner unless a note says
otherwise.

Bias held off after enable
--------------------------

The regulator's operating point was right, but a transient from EN low never
started: VCORE stayed at 0.2 mV for 900 us. The first bias cell made VBNC from a
PMOS leg cascoded on VBPC and VBPC from an NMOS leg cascoded on VBNC, and the
reference diode was cascoded on VBNC too. With every node at zero after enable
no leg could conduct. The legs that make VBP, VBPC and VBNC now have no
cascodes, and the reference is a plain diode, so each bias voltage follows from
IBIAS alone. The start-up bench settles in 175 us since.

Range-change kick
-----------------

The first range change at 50 uA lifted VCORE by 140 mV within a microsecond of
BIAS_HI. The sink's high-range leg was switched at F, and its switch's source
sat near 0 V while off, so it conducted from about 0.6 V of HI_H, while the MCG1
bank's switch, with its source on F, needed about 1.1 V. For that gap the leg
sank 7 uA that the bank did not yet supply, I2 jumped, the small driver pulled
PG_S down by 1.2 V and the pass over-charged the 1 nF.

A second attempt made both switches long and weak and slowed HI_H to 3.6 us,
so that each switch would limit its leg to a similar current while HI_H ramped.
It gave 329 mV, because the threshold gap is the same and lasted longer.

The fix keeps every switched node off F: the bank is switched at its sources by
a PMOS driven from an inverter on VCORE, and the sink leg at its bottom, so
both banks' drains sit on F all the time and join within a nanosecond of each
other on a fast HI_H. With the first 8-unit bank this gave 46 mV up and 35 mV
down at typical with the sequencer (range_change).

Fast-loop margin at 100 pF
--------------------------

The locked stability rows fail at 100 pF. With the first cut the fast loop's
margin is 12 to 24 degrees at 100 pF, and 78 to 87 degrees at 1 nF and 4.7 nF
(schematic, typical, first stability runs). The crossover, Gm over CL, rises
tenfold from 1 nF to 100 pF while the poles at F, D, MNI and the gate do not
move, and in the low range at no load the fold and mirror poles sit at
sub-microamp currents. This is not fixed yet and is on the pending list with
its figures.

Three attempts are recorded. Narrower sink cascodes and a shorter mirror
(fewer fF at F and D) gained a few degrees. A 16-unit bank with m·k = 13.5, so
that I2 is twice as large for the same drive, gained 20 to 25 degrees in the
high range (from -52 to -28 degrees at 3% load, typical). A grid over N (40, 20,
10), m and RG showed that smaller N and m help most (22 to 76 degrees in the high
range at N = 10), but N = 10 cannot hold 3 mA with 216 uA of drive, and more
drive costs IF beyond the 60 uA budget. Degenerating each MCG1 unit with about
77 kohm of rhigh (bulk at the source) raised the low range at 100 pF by 15 to 28
degrees (22 degrees at no load, typical), but left the high range negative and
lowered VAMP to 0.165 V at slow_cold, where the amplifier's output floor is about
0.17 V; it was not kept. The next step is to make room for degeneration at VAMP
(a lower amplifier output floor or a level shift into MCG1's gate) and to give
the high range fewer, faster internal nodes.

Sequencer clock cost
--------------------

With a 20 MHz analog clock through an adc_bridge, the 300 us range-change
bench took five minutes of CPU and the 1 ms scenario would have taken about
eighteen, because each clock edge forced several analog time steps. The clock
now comes from a digital oscillator (d_osc, 1 ns edges) inside the
co-simulation wrapper. It reaches only the sequencer's flops, and the
range-change figures were the same to 0.01 mV at one fifth of the CPU time.

Dropout at 2.0 V, fast and hot
------------------------------

The DC bench found VCORE at 0.78 V with 3 mA at fast_hot and VIN = 2.0 V. The
large segment (144/0.5 um) needs a VSG of about 1.45 V for 3.6 mA at 0.74 V of
drop, and the gate could not get below 0.64 V: MPI at 8 uA took D down to
0.7 V, MCG2 pulled F to 0.21 V and starved the sink, and MND_L left saturation.
MPI and MPM are now 6 um wide, MCG2 16 um, MNI and MND_L four times wider with a
40 um enable switch, and the segment is 216/0.4 um (MPD_L 5.4/0.4 um, N = 40).
All three corners now hold 3 mA at 2.0 and 3.3 V with PG_L at 0.72 V or more.

Operating points in the wrong state
-----------------------------------

Several DC and AC runs returned VCORE between 0.2 and 0.9 V with VAMP near
ground, and three stability runs found a loop gain below one. Each time ngspice's
gmin and source stepping had failed and its transient fallback had stopped in a
state that a real transient leaves within microseconds (checked by running a
transient from that state: it returns to 1.198 V). The level shifters' latches
were the main cause, because the operating point had to choose their state
alone. The benches now give nodesets for VCORE, VAMP, VFB and the latch nodes in
the state their range inputs ask for, use gmin = 1e-15, and the DC bench
settles any case whose VFB misses VREF by more than 3 mV with a 400 us transient.

VBN droop when the sink leg joins
---------------------------------

After the bank was widened to 15 units, the range change at fast_hot dipped
VCORE by 63 mV within 1.5 us of BIAS_HI. The 150/4 um sink leg, switched at its
source, pulls its own gate charge out of VBN when its source falls to ground,
and VBN fell from 0.544 to 0.481 V, which cut every IF leg, the unit's too,
several times over until the 100 nA reference recharged it. Switching the leg
between its bottom device and its cascode was tried and made it worse at
slow_cold (a failed run, 788 mV), so it was not kept. Banking the driver's input
diode with HI_H (below) brought the worst corner from 84 to 63 mV. The remaining
fix is a separate gate bias for the leg, fed by its own current, so that the leg
ramps in without touching VBN. It is listed as pending with range_change.

Small segment slammed at the hand-over
--------------------------------------

With one MNI diode for both ranges, I2 scales by 16 with the bias, so in the
hand-over states the small driver ran at sixteen times its low-range current.
On the descent, when SEGS_OFF fell with the bias still high, the small segment
over-charged VCORE by up to 72 mV. MNI is now a unit plus a 15-unit bank switched
by HI_H, so NI, and the small driver's current with it, stay where they were
when the bias changes; gyrail_gdrv gained the HI_H port for it. The descent now
deviates 40 to 44 mV at every corner. The wider NI node costs fast-loop margin
at 100 pF (about 10 to 20 degrees in the high range), which is already failing
and listed.

A further attempt switched the sink leg at its cascode's gate, with a switched
copy of VBNC made in the bias block, so that the bottom device's source stays
on VSS. The climb improved to 51 to 57 mV, but the leg's cascode gate then fell
through a weak pull-down while the MCG1 bank left at once, and the descent dipped
67 to 73 mV when BIAS_HI fell (range_change, schematic, all three corners). It
was not kept; the worst corner stays at 63 mV.

Switching the leg at F again, now that the bank is switched at its sources,
improved the climb in the same way but dipped 67 to 74 mV on the descent: with
the leg stopped at its top, its bottom device falls into triode and draws gate
charge from VBN, which sets the unit's IF that is still running. Feeding the
leg's gate from VBN through about 1 Mohm of rhigh kept that charge off VBN and
gave 57 mV at typical, but 65 to 66 mV at slow_cold and fast_hot. Neither was
kept. Each edge of the change moves the bottom device's terminals in one of
these schemes; steering the leg's current elsewhere while it is off would keep
them still, at 15 uA of low-range current, which the 4 uA row does not allow.

CC switch in the VIN well
-------------------------

With CC in place the high range at full load, 100 pF and slow_cold kept only
29.8 degrees (stability, schematic). The switch that joins CC to D had its bulk
on VIN, so at 2.0 V and -40 C it saw about 0.9 V of back bias and conducted
9.7 uS, about 100 kohm, which with 4.5 pF made a pole near 350 kHz in the local
loop. The switch now sits in its own well on D and is 10 um wide (390 uS), and the
case measures 97.7 degrees.

High range at 1 nF and no load
------------------------------

With CC at 4.5 pF and RG_L at 25 kohm the sweep with the product's own 1 nF
found 43.6 degrees at typical in the high range at no load, and 44.1 in
hand-over state 1/1/0 at 50 uA. RG_L at 20 kohm moves the gate pole up (47.2
degrees) at about 7 uA of iq_high, and CC at 6.3 pF restored the 100 pF
hand-over case at fast_hot that RG_L alone had lowered to 44.1 degrees. Every
one of the 78 cases of the sweep (100 pF, 1 nF, 4.7 nF, both ranges, 0, 3% and
full load, both hand-over states) is now at 46.4 degrees or more.

Range step of VCORE - VAMP at 50 uA
-----------------------------------

vsg_step stays at 43 to 50 mV against its 20 mV. It is the low range's own load
regulation: from 0 to 50 uA the small driver needs 2.5 uA more, so I2 rises and
I1 falls by about 0.4 uA, and over gm(MCG1) that moves VSG by about 45 mV
(VAMP 0.377 V at no load, 0.422 V at 50 uA, typical), while the high range at
50 uA is near idle. Four attempts, each measured with dc_accuracy at typical
and the low range's stability at 100 pF and no load at three corners:

- A small driver of 4 MNI units: 2.4 mV, but 12 degrees at slow_cold (29 at
  typical), because RG_S sets the driver's standing current, so I2 at no load
  halves.
- 3 units: 11.4 mV and 36 degrees at slow_cold.
- 4 units with RG_S at 1.05 Mohm: 4.0 mV and 23 degrees at slow_cold, with
  about 0.2 uA more iq_low.
- A switch in series with the MCG1 unit that matches the bank's source switch
  (the bank's switch drops tens of millivolts at 15 uA, so the unit runs at a
  higher density than the bank): 32 mV, better margins, but undershoot_low
  rose from 72.5 to 78.8 mV at fast_hot and 2.0 V, over its 75 mV limit.

None was kept. The row stays pending with its figure. A way that keeps both
would need more standing current in the small driver that does not come out of
the 4 uA budget.

Start-up operating point
------------------------

The start-up deck's operating point, with EN low, fails dynamic and true gmin
stepping and converges by source stepping (ngspice notes in the run's log), and
signoff notes a transient fallback for it, as for the scenario and DC benches. Its
nodesets now name the off state (VCORE, VAMP and F at 0, D and both gates at
VIN, the bias rails off), and the latches are set by the harness, but the
stepping notes remain, and the item is on the pending list. The transient that follows starts from the converged
state, and the wake-up figures did not move (149 us at typical).

The deck now skips the operating point (``uic``): every node starts at 0 V with
the battery connected at t = 0, which is the state of a chip that has just been
powered, and EN rises at 10 us. Nothing converges by stepping any more, the
level shifters settle in the low range that their inputs ask for, and the wake
time at typical moved from 151.5 to 159.3 us (CI run of commit c66f6d1, extracted
core). The scenario and DC benches must start regulating, so they keep their
operating points; the scenario's VFB check and the DC rows' settled VCORE judge
the state those reach.

Range change on the extracted core
----------------------------------

With the five blocks extracted, the range change at slow_cold reached 71.3 mV
at 20 MHz and 71.8 mV at 1 MHz (57.8 and 43.3 mV on the schematic). The climb
sets both figures. In hand-over state 1/0/0 the small driver hangs on the
16-unit MNI, so at 50 uA it needs sixteen times its low-range I2, I1 falls to
about half of IF and VCORE dips 51 mV when BIAS_HI rises. The slow loop lifts
VAMP during the 10 us wait, and when the large driver ramps in and I2 collapses,
VCORE overshoots by 71 mV. Two attempts, both on the schematic at slow_cold:

- CC held off through the whole change: 60.5 mV, so CC's switch is not the
  cause.
- A 30-unit small-driver bank switched with HI_H, so that state 1/0/0 needs only
  the low range's I2: the fast loop in state 1/0/0 fell to -16 degrees at
  typical and -36 at slow_cold (100 pF), because CC is not connected in that
  state and the small driver then has sixteen times the gain. Not kept.

The row is pending with its figures. The next step is to join CC already in
state 1/0/0 with the small driver banked, or to shorten BIAS_WAIT's share of the
dip by moving the bank's join closer to SEGL_EN.

Simulator failures on the extracted core
----------------------------------------

Two transient runs stopped on the extracted core in the first full run. The
scenario at typical stopped with "timestep too small" at 880.15 us, the edge
where SEGS_OFF falls on the descent, and the range change at typical stopped
with ngspice's d_cosim error "time reversal in Icarus Shim VPI" at 45 us, the
edge where SEGS_OFF rises. Both runs passed with the same netlists when the run
was shorter or the tolerances differed slightly, so the failures depend on the
exact time steps, and each variant of the tolerances failed somewhere else
(abstol 1e-12 broke the scenario's operating point at slow_cold, and the
trapezoidal rule failed at typical at the same edge). VIN was the only node
without capacitance of its own, fed by 0.5 ohm. The supplies now put 100 pF at
the VIN pin, as a package and pad would, and with it the failing scenario run
at typical finished with either integration rule (vcore_error 29 mV).

The range change at typical still stops at the same point with the pin
capacitance in place: ngspice's Icarus shim reports "time reversal
(4.515e-05->4.514579451e-05)", so the analog solver stepped back 4.2 ns behind
the clock edge at 45.15 us that Icarus had already run. The shim prints this as
an error and signoff voids the run. A copy of the project with the d_cosim
shell's timescale unit raised from 1 ns to 10 ns stopped with the same message
at the same time, so the shim's tolerance does not follow the module's unit.
The 1 MHz run of the same bench at typical finishes (54.2 mV). The row stays
pending with its slow_cold figure, which misses the limit in any case.

Model's fast nodes
------------------

The real-number model first treated F, D, NI and the pass gates as current lags
with a time constant from gm at the present current. A node that started from
zero current then never rose. Taking gm at the larger of the present and target
currents made the fast loop too quick (73.9 mV of high-range undershoot against
100.3 mV on the extracted core, 26% off). Integrating each node's voltage
instead, with an exponential step about the present operating point, gives
94.5 mV (5.8%). The amplifier's output resistance at slow_cold first came from a
DC sweep of VAMP whose every point fell back to a transient operating point; it
now comes from the real part of the output admittance at 1 kHz, and the deck
takes 22 s.

Low-range line transient
------------------------

VIN rising from 2.0 to 3.3 V in 10 us at 25 uA lifted VCORE by 224 mV (DS run of
the datasheet, extracted core, typical); the high range moved 28 mV. CC's plate
hung on D through a 550 kohm keeper, and D sits one VSG below VIN, so every
supply slope drove CC dVIN/dt into the fold; a 1.3 V step in 1 us in the high
range took VCORE down to 0.25 V at fast_hot. CC's plate now goes to F through an
NMOS switch and a resistor in the high range, and to a common-gate copy of MCG2
(the plate hold) otherwise; D's AC load to VIN is a resistor and a MIM of its
own. The line_transient rows hold at every corner (README).

CC's series resistor on the extracted core
------------------------------------------

With CC returned to F through 10 kohm (the schematic study's value), the
extracted core gave 32.7 deg at slow_cold, 100 pF and 300 uA in the high range
(58.8 deg with the gate driver's schematic, 69 on the whole schematic). The
wiring of the drawn gate driver puts about 70 fF on NI and 55 fF on D, and with
CC's current entering at F both nodes' poles sit inside CC's loop; taking the
wiring capacitance off NI alone gave 44.9 deg, off D alone 47.3. A sweep of the
resistor on the extracted core over ten worst cases (scratch runs of the
stability deck): 10 kohm 32.7 deg worst, 8.2 kohm 42.4, 7 kohm 51.7, 5.9 kohm
51.2, 5 kohm 49.0 (hand-over state 1/1/0 at 1 nF, slow_cold), 2.5 kohm 41.3.
The resistor is now 2.2 um of rhigh, about 6.5 kohm.

D's AC load and the operating point
-----------------------------------

D's AC load (235 kohm and 6.3 pF to VIN) was first drawn with the MIM's bottom
plate on D, which added its capacitance to the substrate to D inside CC's loop;
the resistor now sits on D's side and the MIM's bottom plate on VIN. With the
resistor on D's side the operating point of several decks failed at slow_cold
in the low range, and the transient fallback started them at VCORE = 0.53 V,
so the benches' settled-start check stopped them. The cause is numerical: the
same deck converged with the gate driver's schematic, and with the extracted
large driver's 72 fingers merged into one device or split into 8 or 24, but not
18, 36 or 72. Nodesets on the floating nodes of the open switches (SL, DL, NB)
made the stability deck converge but not the transient decks. Across the nine
decks that failed, each ngspice option alone (a pivot threshold below gmin, a
smaller relative pivot, more gmin or source steps, more iterations a step, KLU,
another gmin) left one to nine of them on the fallback; the pivot threshold of
1e-16, a relative pivot of 1e-5 and 1000 iterations a stepping point together
left none. With the plate hold at 100 nA one stability case at slow_cold (low
range, full load, 100 pF) fell back again and gave a dead slow loop (peak gain
0.4 dB) that the measure read as 163 deg; 5000 iterations a stepping point
converged it and kept the nine decks converged. Set for every bench in
benches/supplies.inc, they made each failing stepping point of the DC benches
(dc_accuracy's mismatch samples) run for minutes, so only the stability,
line_transient, supply_step, iq, undershoot, windup and ringing decks set them.
The stability measure now fails a case whose slow loop gain never reaches
40 dB, as no regulating case has less than 59 dB.

The solver options' cost, and the operating point by transient
---------------------------------------------------------------

The 5000 iterations a stepping point made each stability case 25 times slower:
one typical case took 432 s of CPU with them and 14 s without (pivot options
alone 16 s, itl2 5000 alone 369 s); three failing slow_cold cases took 300 to
1800 s each. The CI run of commit a409164 stopped at its 7200 s limit in the
stability deck. Without itl2, most slow_cold stability cases fail the direct
iteration and both steppings (with a singular pivot named in the gate driver's
RG_S string in one case), and ngspice's own 10 us transient left them with the
fast or slow loop dead. Each extracted block swapped for its schematic alone
made one such case converge, and no single node or option did: a shunt of
1e10 to 1e14 ohm on every node, KLU, gmin 1e-12, more direct iterations,
nodesets on the floating nodes of the open range switches (sink S2 and S3, the
FVF's B1) and initial conditions each moved which cases failed. An ideal load
source let the 10 us transient pull VCORE to -2.4 V; the stability deck's load
now folds back below 0.1 V (tanh, exact at 1.2 V). benches/operating_point.inc
now sets the pivot options, gear integration and a 1 ms transient operating
point in 0.2 us steps (in 0.5 us steps, or with trapezoidal integration, 3 of
8 hard cases stopped with "timestep too small" at VIN). Scratch runs of the
stability deck on the extracted core: all 126 cases give margins, slow_cold in
8 minutes on 8 cores (53 CPU-minutes), typical and fast_hot in 3.5 minutes;
the transient decks at slow_cold all give values. The 1 ms transient leaves the
slow loop's DC gain within 1 dB and the margins within 0.02 deg of the
5000-iteration operating point (one case compared).

The scenario and the DC samples on the final cells
--------------------------------------------------

The first CI run of the final cells (commit 68efbdf) lost three values that
earlier cells had given. The scenario's operating point at typical failed the
direct iteration, both steppings and ngspice's 10 us transient ("timestep too
small"), and one of dc_accuracy's 60 mismatch samples (typical, 2.0 V, sample
18) failed the same way. dc_accuracy now includes benches/operating_point.inc,
with which that sample settles at 1.1996 V (scratch run of that sample). The
next CI run (commit 66f9d43) lost sample 14 the same way at 50 uA, its
transient operating point stopping with "timestep too small": the ideal load
source pulls VCORE negative in a transient that starts from 0 V. dc_accuracy's
load now folds back below 0.1 V as the stability deck's does; samples 14 and
18 and six others at typical then all gave values (scratch runs). In the
scenario the include's 1 ms transient ran for over 25 minutes without finishing,
because the sequencer's clock runs through it; a 20 us one did not finish in 5
minutes either, off-state nodesets did not converge the operating point, and
``uic`` stopped at 0.1 ns with a collapsed step at a level shifter's latch when
d_cosim first drove the sequencer's outputs. The scenario now starts from an
unpowered chip: the battery rises from 0 V in 5 us before EN, and the core's
sleep current starts with EN (an ideal source had held VCORE at -0.81 V in the
unpowered operating point). At fast_hot
the scenario stopped at 565.15 us, the SEGS_OFF edge of the climb, with "time
reversal in Icarus Shim VPI" after the solver's step collapsed at a level
shifter's latch node. Loosening the tolerances, wire loads of 2 fF on the level
shifters' latch and inverter nodes, or a d_cosim output delay of 1 ns (which
moved the failure to the BIAS_HI edge) did not help; steps of at most 10 ns in
place of 50 ns ran through, in 640 s against the earlier 1021 s, with a
settled-window error of 13.6 mV (scratch run of the CI deck).

The plate hold's current
------------------------

At 25 nA the plate hold left the low range 44.5 deg at fast_hot, 1 nF and no
load, and undershoot_low at fast_hot and 2.0 V at 76.7 mV against 75 (extracted
core). In the low range the hold's 1/gm is CC's series resistance into D, and
25 nA made it about 1.4 Mohm against the old keeper's 550 kohm. At 100 nA the
same cases gave 53.0 deg and 69.9 mV, for 75 nA more from VIN in the low range.

The amplifier's idle boost stacks
---------------------------------

The first scaled amplifier switched its tail boost at VIN and its load boost at
VIN, so the idle stacks floated between an open switch and TAIL, P1 or P2. The
amplifier's own row deck at slow_cold then converged only through the
transient fallback and measured 14 dB of gain. The switches now sit at the
stacks' far ends (TAIL, P1, P2), so the idle stacks rest at VIN, and the
folding boost's switch is on top so its stack rests at ground. The block's
configuration passes at every corner.

The model's CC path
-------------------

With CC's current moved from D to F, the model's high-range undershoot fell to
67.1 mV against 90.1 mV from the transistors (25.5%, over the 25% bar): the
model put CC's current straight into F, while the circuit passes it through the
switch and the series resistor. The model bench now measures that resistance
with CC (R_CC, from the phase of CC's current at 100 kHz) and the model lags
CC's current by R_CC·CC: 97.4 against 90.1 mV (8.2%), and 83.5 against 90.3 mV
(7.5%) with the final plate hold and bias decoupling, the model bench at typical
on the extracted core.

The model's fold node at fast_hot
---------------------------------

With the final cells, model_agreement failed at fast_hot: 90.5 mV from the
model against 121.5 mV from the extracted core (25.5%). The transistors' F,
VBC, DL, PG_L and D, saved through the step, showed that the model missed
three things in the first 200 ns. VBC, which hangs on two diodes at 100 nA,
fell by 63 to 68 mV at every corner, because MCG2's and the driver cascode's
gates follow F, D and DL down and the cascode's drain follows PG_L. F then
fell about 130 mV rather than the 60 mV that I2 alone needs. With VBC held
by 10 nF in a copy of the bench, the core's undershoot fell from 121.0 to
105.8 mV. D's 235 kohm and 6.3 pF load to VIN took up to 0.7 uA of I2 for
about 1.5 us, and without it the undershoot fell to 112.5 mV.

The first fix scaled F's capacitance, CC included, by 1/(1 - K_BC) and left
CC's current lagging VCORE alone. It overshot (139 mV at fast_hot with
K_BC = 0.55), because it took MCG2's gate and source as moving by the same
amount and ignored the body effect. With the slope factor N_FOLD (MCG2's
follower gain, 1.27 at fast_hot) it gave 105.4, 96.9 and 95.4 mV at fast_hot,
typical and slow_cold, so slow_cold failed at 21.1%. Its I2 lagged the
transistors' and then overshot, because the model charged CC from F at once
but fed it from VCORE through the R_CC·CC lag. CC and R_CC are now a series
branch between F and VCORE with CC's voltage as a state, so the branch current
follows VCORE minus F. That alone left the model 21 to 23% low at all three
corners, and VBC recovered too early. The drop on PG_L, coupled through the
cascode's gate-drain capacitance (K_PG, 0.068 at fast_hot), and the diodes'
large-signal recovery, which slows as VBC sags below its bias by more than
V_BC (95 mV at fast_hot), made up most of the rest. Every new parameter comes
from the gate driver's block deck at the corner (VBC's response to F and D
and to PG_L at 1 MHz, MCG2's follower gain, VBC's drop for 2 nA drawn from it
and D's conductance at 100 kHz and 2 MHz).

=========  ==========  ================  ==========
corner     model, mV   transistors, mV   agreement
=========  ==========  ================  ==========
typical    83.3        90.3              7.7%
slow_cold  74.5        78.8              5.5%
fast_hot   106.6       121.5             12.2%
=========  ==========  ================  ==========

The model still turns at about 130 ns at fast_hot, where the core turns at
152 ns, and most of what remains is VBC's slower return in the core.

The scaled amplifier and the range change
-----------------------------------------

With the amplifier's boost on SEGL_H, range_change rose to 105 mV at typical,
111 at fast_hot and 116 at slow_cold (extracted; 56.7 and 71.3 before): VCORE
jumped +105 mV within a microsecond of SEGL_EN and fell 90 mV on the way down.
Scratch runs of the typical case on the extracted core traced it: with the
boost held off, 53.8 up and 39.7 mV down; with the boost keyed on SOFF_H
instead, the jump moved to the SEGS_OFF edge (88 mV); with the load mirror's
boost always on, 100 mV; with the tail boost alone held off, 88 mV; with the
folding boost alone held off, 125 mV. The amplifier alone in its block bench
moved VAMP by under 2 mV at the edge, because its bias comes from ideal
sources there. In the regulator the boost stacks' gate charge kicks VBP, which
the bias block shares with the gate driver and the level shifters. 5 pF from
each of VBP, VBPC, VBNA and VBNC to their rails gave 56 and 62 mV; VBP and VBPC
alone 54.4 and 61.0 mV; VBNA and VBNC alone 101 and 86 mV. The amplifier now has
two 58 x 58 um MIM capacitors from VBP and VBPC to VIN.

Bench faults found while adding the datasheet benches
-----------------------------------------------------

stability.sp and ringing.sp set the latch state parameters before including the
harness, whose defaults came later and won, so their nodesets asked for the low
range even in high-range cases. The operating points still found the state that
the inputs set (the 1 nF, high-range, no-load margin is 45.62 deg either way).
ringing.sp now sets them after the harness. In stability.sp the same change sent
three cases of hand-over state 1/1/0 at slow_cold and no load (100 pF, 1 nF,
4.7 nF) to an operating point with the slow loop dead (loop gain at most 0.02,
so the measurement stopped with no value) in the CI run of commit 8efb150, so
stability.sp keeps its former order, with which every one of its 126 cases
regulates and gives a margin. Its own nodesets for PG_L follow hirange, not
SEGL_EN, which is the likely reason; it was not pursued further. The undershoot
benches' windows are too short for 1% settling (VCORE is still 37 mV low 40 us
after the high-range step), so settling has its own 400 us bench.

The fast loop opened at the pass drain
--------------------------------------

The stability deck opened the fast loop only on the sense line at VSNS. CC's
path from VCORE (into F, through the fold, the x3 mirror, NI, the large driver
and the pass mirror) stayed closed inside that measurement. With 100 pF it has
loop gain above 0 dB from about 2.5 to 37.6 MHz, so the two paths together cross
over near 40 MHz: 38.0 deg at typical, high range, full load, and 27.2 deg at
ss, 3.3 V, -40 C, where the VSNS break read about 124 deg. The deck now breaks
the loop at the pass segments' drain (the top's VPASS port), which every fast
path from VCORE back to the pass gate goes through. The corners pair -40 C with
2.0 V and 85 C with 3.3 V only, so pm_fast_crossings and pm_slow_crossings now
run the deck at both supply ends and both temperature ends with each corner's
transistors and passives.

Scratch runs of the stability deck on the extracted core of the cells before
the fix, loop opened at the pass drain, high range, 100 pF: 53.6, 44.8, 36.4,
32.3 and 37.4 deg at 0, 3, 10, 30 and 100% of full load at typical, 22 to 23 deg
at mid load at ss, 3.3 V, -40 C, and 46 deg at 1 nF and no load. The extracted
gate driver cost about 13 deg against its schematic. D is the most sensitive
node (50 fF more cost 4.9 deg), and the 13.7 fF between the D and NI tracks cost
about 4 deg. CC's rhigh series resistor rises by about a third at -40 C, which
cost 8 deg at a tenth of full load at ss, 3.3 V, -40 C.

Attempts that missed 45 deg at typical, 100 pF, or broke another row (scratch
runs, extracted core):

- CC and its series resistor retuned alone: 42 deg at best.
- CC into the large driver's drain DL: 4 deg at no load.
- A Miller capacitor from VCORE to PG_L, and a longer RG_L: both lower.
- 10 kohm of source degeneration under MCG2: 11 deg more, but undershoot_high
  157 and 218 mV and F out of headroom.
- VBC held by a capacitor: 12 deg at 100 pF. VBC rides on F above a few MHz,
  which lowers MCG2's high-frequency gain, and the 100 pF case needs that;
  splitting VBC with coupling capacitors was worse too.
- MCG1 wider: undershoot_high 13 mV lower, the margin 6 deg lower.

What holds: CC at 38 pF into F through 1.9 kohm of rppd (flat over
temperature); MPD_L at 1:20 with RG_L as 21.5 kohm of rppd, which keeps the gate
pole above the crossover at a tenth of full load; the fold mirror at 0.4 um; a
1 uA high-range bleed that the sink draws at F and a cascoded source returns
into D, so MCG2 runs faster at no load (without it 4.7 nF at no load and 85 C
read 37 to 43 deg; with it 65 deg or more); the gate driver's tracks reordered
so that D and NI lie between quiet ones; and VBC four times stiffer in the high
range. VBC on its two 100 nA diodes sagged about 60 mV in the full-load step,
and the new compensation raised undershoot_high at fast_hot to 151.6 mV; VBC
five times stiffer gave 115 mV, twenty times stiffer cost the 100 pF margin.

With CC's series resistor at 1.4 kohm, the sweep of the stability deck at
slow_cold found 44.5 deg at 1 nF and no load in hand-over state 1/1/0 and 46.6
deg in the high range. There the phase dips between MCG2's gm over CC and
MCG1's, and the 1 nF crossover (about 1 MHz) falls inside that band. Scratch
runs of those cases on the extracted core: a 1.5 and a 2 uA bleed gave 43.5 and
42.7 deg, CC at 32 pF 42.5 deg and at 45 pF 46.4 deg, the resistor at 0.7 kohm
42.2 deg, at 1.9 kohm 46.1 and 48.2 deg, and at 2.7 kohm 48.3 and 50.3 deg. The
larger resistor costs the 100 pF cases at mid load: at fast_hot and 30% of full
load 48.1, 46.8 and 44.9 deg at 1.4, 1.9 and 2.7 kohm (44.9 deg was seen first,
in the sweep at typical and fast_hot with 2.7 kohm). The resistor is 1.9 kohm.

The stability deck's operating points
-------------------------------------

With the new cells the direct iteration fails in every case of the stability
deck, at every corner, and each of its four AC analyses finds its operating
point again. operating_point.inc's dynamic gmin stepping finds it in about 40 s
where a 0.5 ms transient takes about 80 s (slow_cold, high range, full load,
scratch runs), but in the low range with load at slow_cold gmin stepping fails
and left every node at NaN, so that the transient that followed failed too
(350 s). The deck now skips gmin and source stepping only in the low range with
load. The deck now solves the operating point once and starts its AC analyses
from a .nodeset on every node of that solution (see "CI over its time limit"
below): the direct iteration then converges, except in the low range with load,
where each analysis still needs gmin stepping. gmin at 1 pS did not make the
first solve converge.

Low range at -40 C and 3.3 V
----------------------------

The low range at no load and 100 pF read 20.2 deg at ss, 3.3 V, -40 C (opened at
the pass drain; 26.8 deg at VSNS). The small driver MND_S works at 0.5 um in
weak inversion, and DIBL raised its current ratio to MNI from about 2.7 at
2.0 V to 6.4 at 3.3 V: the low range's crossover rose with it, and MPI ran at
38 nA where it ran at 72 nA at 2.0 V, so D and NI were slower as well. An NMOS
cascode on VBC over MND_S holds its drain, and the ratio stays near 2 over the
battery range. The operating point at ss, 3.3 V, -40 C then failed until the
cascode's source got a nodeset in harness.inc.

The driver's size trades this margin against undershoot_low at fast_hot and
2.0 V (limit 75 mV), where the same cascode takes headroom. Runs of the stability
deck at ss, 3.3 V, -40 C, low range, no load, 100 pF, and of undershoot_low at
ff, 2.0 V, 85 C, extracted core:

====================================  ==========  ==================
small driver, cascode                 margin      undershoot_low
====================================  ==========  ==================
1.5 um in 4 fingers, cascode 1 um     44.6 deg    52.0 mV
1.25 um in 2 fingers, cascode 1 um    40.1 deg    60.0 mV
1.0 um in 2 fingers, cascode 1 um     51.0 deg    74.4 mV
1.0 um in 2 fingers, cascode 2 um     51.0 deg    70.3 mV
====================================  ==========  ==================

The last is built.

The range change with the cascoded small driver
-----------------------------------------------

range_change at typical rose from 60.9 to 92.9 mV (20 MHz) and 92.9 mV at 1 MHz
(signoff sim of the range_change bench at typical, extracted core, the cells of
commit 0773af3). The trace shows where: VCORE falls 61 mV when BIAS_HI rises,
jumps 75.6 mV up when SEGL_EN rises, and sits 90 mV low for the whole 10 us of
hand-over state 1/0/0 on the way down. In state 1/0/0 the small driver works
from NI's 16-unit diode, so for 50 uA it needs eight times its own current at
NI, three times that out of D, and I1 falls to about half of IF. Before the
cascode, DIBL raised the small driver's ratio at 3.0 V to about 5, which hid
part of this; with the cascode the ratio is 2 at every supply, as the low range
needs. With the high-range bleeds held off in a scratch copy the figure was
92.8 mV (87.1 up), so they are not the cause. The same loss of gain raised
vsg_step at slow_cold from 61.0 to 69.9 mV (signoff sim of dc_accuracy at
slow_cold, extracted core).

Fix: a bank of small-driver units on the cascode that is on only in state
1/0/0 (two series switches on HI_H and the inverted SEGL_H). Banks of 2, 4, 6
and 14 units were added to the extracted netlist in scratch runs at typical:

.. list-table::
   :header-rows: 1

   * - bank, units
     - range_change up, mV
     - down, mV
     - pm_fast in 1/0/0, ss, 3.3 V, -40 C, 100 pF, no load
   * - none
     - 75.6
     - 92.9
     - 93.7 deg
   * - 2
     - 68.1
     - 55.3
     - 79.0 deg
   * - 4
     - 65.3
     - 55.2
     - 68.5 deg
   * - 6
     - 63.5
     - 55.3
     - 59.2 deg
   * - 14
     - not run
     - not run
     - 28.3 deg

Four units were drawn. On the extracted core range_change at typical reads
65.8 mV (65.8 up, 55.2 down). What is left is the step between the ranges
itself (vsg_step): in the low range at 50 uA, I1 is 0.525 uA against 0.995 uA
at no load, and MCG1's VSG is 74.6 mV lower than in the high range at 50 uA
(operating points at typical on the extracted core without the bank, which is
off in both ranges). The descent's worst is the
low range's entry (55 mV below, recovered by the slow loop over about 50 us);
the climb's is the jump when SEGL_EN rises and I1 comes back to IF. A bank does
not change either, so range_change stays on the pending list with vsg_step.

The bank costs the high range about half a degree at 100 pF, though it is off
there: at fast_hot and 30% of full load the fast loop read 46.8 deg before and
46.3 deg with the bank drawn among the drivers (extracted core). Its gate adds
about 10 fF of wiring to NI (94 to 104 fF, from the extracted netlists); the
bank's devices themselves were worth 0.1 deg (deleted from a copy of the
extracted netlist). Drawn in the shorter row beside the small driver's cascode,
which keeps the tracks at their length, it read 46.2 deg, so the placement is
not the cause. The tightest case, state 1/1/0 at slow_cold, 1 nF and no load,
went from 45.2 to 45.1 deg. Splitting NI's diode bank instead, so that part of it
joins only with the large driver, would give the same ratio in state 1/0/0
without a gate on NI; it was not tried. At ff, 3.3 V, -40 C, 100 pF and 30% of
full load, a case outside the rows (the crossing rows hold 0 and full load),
the fast loop read 44.7 deg before the bank and 44.2 deg with it.

The model did not see the 1/0/0 loss until it was given the low range's CC
path: with CC at 38 pF on HOLD, a fall of VCORE pulls HOLD down and the hold's
common gate draws more out of D. The model's range change then took VCORE to
1.1374 V in the sequencer's testbench, below the window, so seq_bench, which
holds the model's VCORE to the window, missed. That minimum was not in state
1/0/0 but at the low range's entry, 65 mV below, where the transistors read
55 mV: the model put the low range's driver onset at the sink's whole bleed
(210 nA out of D) where the transistors' driver starts at about 150 nA, so at
50 uA its I1 was 0.42 uA against 0.525. The model now takes that onset from the
driver's own line in the model bench (BLEED_D_LOW).

The range change at slow_cold: time reversal in the co-simulation
------------------------------------------------------------------

In the CI run of commit ddf1359 both range_change runs at slow_cold (20 MHz and
1 MHz) printed two errors each, "time reversal (3.015e-05->3.0139e-05) in
Icarus Shim VPI!" and at 33.0 us for 1 MHz, just after the request reaches the
sequencer: ngspice rejected a time step after d_cosim had already run Icarus up
to it, and Icarus cannot be taken back. The transients ran to their end, but
signoff takes an ngspice error as a run without a value, so neither row has a
figure at slow_cold from that run. The same decks on the layout with the bank
drawn among the drivers (one commit earlier) printed no such error and read 63.3
and 38.9 mV (scratch runs): the error depends on where ngspice happens to place
its steps. Under ``signoff sim`` the 1 MHz case at slow_cold shows the same
two errors within about four minutes, at the same times, so it can be tried
quickly. With the output bridges' edges at 10 ns instead of 1 ns, with
d_cosim's delay at 1 ns instead of 100 ps, and with trtol=1, the same two
errors came back at 33 us.

Cause: d_cosim cuts an analog step that crosses a clock edge back to the edge
plus a third of its output delay; when the solver then rejects that shorter
step, it can retry at a time behind the one Icarus has reached. Fix: a
breakpoint 50 ps, half the output delay, after every rising clock edge, so
that a step ends there first. With one at every edge of the run the 1 MHz case
at slow_cold ran to its end with no error under ``signoff sim``, with steps of
up to 100 ns in place of 20 ns, but a 20 MHz run took more than three times the
time steps (3819 against 1118 over its first 40 us at slow_cold): ngspice
otherwise steps across the clock's edges. The breakpoints now run over the 300
cycles of each range change and 20 more (seq_breakpoints in
benches/seq_cosim.inc, a pulse train of that many cycles), in the range change
and in the scenario. That first run showed a second fault: gmin and source stepping
failed, and ngspice's 10 us transient fallback left VCORE at -0.44 V, from
which the regulator started up again before the request (the measure stops
such a run: "VFB is -1246.81 mV off VREF before the first event"). Nodesets on
F, D, NI and both pass gates give the operating point directly (VCORE
1.20001 V at slow_cold).

CI over its time limit
----------------------

The CI run of commit cdaa6cd did not finish within CI's 7200 s: the CI run of
ddf1359 had taken 129 minutes, 955 CPU minutes of simulation. Where the time
went: the stability deck's 222 runs (376 CPU minutes), each solving its
operating point four times, once for each AC analysis, by gmin stepping or a
transient of up to 1 ms; the model's gate-driver deck, seven copies of the bias
and driver solved together in every analysis, 46 minutes at slow_cold; the
scenario's 1060 us and the range change's 300 and 870 us in steps of at most
10 and 20 ns. Fixes:

- The stability deck solves the operating point once, writes every node with
  ``print all`` and sources a second pass of itself with a .nodeset on each
  node (benches/warm_start.py); its AC analyses then converge in a few Newton
  steps. The 74 cases at typical gave the same margins to the printed digit,
  except three low-range cases with load, whose transient operating point
  differs by up to 0.16 deg.
- The load capacitor does not move the operating point, so one run of the
  project's own stability rows serves two or three capacitors (cload, cload2,
  cload3), each after a reset from the same nodesets: 38 runs a corner in
  place of 74, with the same 74 cases' margins at typical.
- The model's gate-driver deck is three decks (high range, low range and
  hand-over, VBC's loads), and the block decks run side by side: the model at
  slow_cold took 21 minutes in place of 52, at typical 9 in place of 12. The
  parameters at typical moved by up to 0.7% (the gate and VBC capacitances and
  K_BC: the operating points of a smaller deck converge to other digits within
  reltol) and were regenerated; the model's figures at typical are unchanged
  (undershoot 84.51 mV, agreement 7.837%).
- The scenario and the range change take steps of up to 100 ns; the
  breakpoints and the sequencer's and the load's edges cut them shorter.
  Against 10 ns, the scenario's VCORE moved by at most 0.2 mV over its first
  150 us at typical, and the run took a third of the time.
- In the low range with load the stability deck's first solve is the end of a
  0.5 ms transient, from which the direct iteration still failed in each AC
  analysis; a pass that solves it as DC by gmin stepping from those nodesets
  first lets them converge directly.
- dc_accuracy solves the high range at no load first and starts its three
  loads from nodesets of that point: three cold solves a run in place of five.
  At typical, with and without mismatch (samples 1 and 2 at 2.0 and 3.3 V),
  the figures matched the one-pass deck's to the printed digit but for the
  3 mA case's segment current, in the fifth digit. Starting the low range's load from
  the low range's no-load point as well made the runs slower (gmin stepping
  from those nodesets, and transients), and was not kept.

With these the CI run of ac1486b took 83 minutes (exit 0), against 129. It is
still over the 30-minute aim: dc_accuracy's 69 runs (60 mismatch samples, whose
low range with load still falls back to a 1 ms transient in some samples), the
stability deck's 114 and the range change's 6 take most of it (README, bench
times).

Tool faults met
---------------

Icarus 13 miscounts ``$countones`` of an expression (6 for an all-zero XOR of
three bits), so the sequencer's testbench spells out its one-hot test; the
model's testbench avoids ``iff`` and ``edge`` as names and string compares in
procedural code. ngspice 45 writes wrong totals for OSDI devices in the
integrated noise plot and mislabels some sources in ``print all``, so the noise
measurement reads an ASCII raw file by index, sums the sources itself and checks
them against ngspice's total within 1%.
