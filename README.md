# gyrail

gyrail is a fully integrated low-dropout regulator hard macro in IHP SG13G2. It
supplies the 1.2 V core of a battery-powered sensor chip from 2.0 to 3.3 V, from
-40 to 85 C, with 1 nF of on-chip cap_cmim decoupling and no external capacitor.
It is Ivanov's any-load-stable regulator built around a cascoded flipped voltage
follower (FVF), with two drive ranges: a low range for sleep loads up to 50 uA
and a high range for active loads up to 3 mA. A small sequencer changes the range
in a safe order when the core asks for it. Every analog device is sg13_hv,
because every block hangs from the battery.

The core is drawn: the error amplifier, FVF, sink, gate driver and bias are
placed from the kit's PCells by one KLayout script (layout/gyrail_layout.py),
pass DRC and LVS in signoff, and every bench of the regulator simulates their
extracted netlists together with the schematic pass segments, divider and
level shifters. The sequencer is SystemVerilog: it is co-simulated in ngspice
with the transistors, checked on its own in Icarus around a real-number model of
the regulator, and hardened through the stock OpenROAD flow on sg13g2_stdcell.
The model takes its parameters from block simulations at each corner and is
held to the extracted transistors' high-range undershoot.

## How it works

```
VREF(+) -- EA -- VAMP --+-- gate of MCG1 (source VSNS) -- F -- MCG2 -- D
VFB(-) --'              '-- gate of MSINK                 |            | MPI diode
   ^                                         MCM1 sink IF +   MPM (x3) |
divider <-- VCORE <-- MPS or MPLG <-- PG_S or PG_L <-- MND_S or MND_L <-- MNI diode
                       MPD diode (1:N) with RG across it
```

The fast loop holds VCORE one source-gate voltage of MCG1 above VAMP. When VCORE
dips, MCG1 carries less of the fixed sink current IF, so more of it (I2) flows
through the fold cascode MCG2. The PMOS mirror MPI/MPM hands 3·I2 to the NMOS
diode MNI, and the common-source driver of the segment in use pulls its pass gate
down. The gate load is a diode that the pass segment mirrors 1:N, with a
resistor RG across it that sets the gate pole at no load. The slow loop is a
folded-cascode amplifier that moves VAMP until the divided VCORE equals the
0.6 V reference, so DC accuracy does not depend on the fast loop's gain.

While the large driver is enabled, a 38 pF MIM capacitor CC runs from VCORE to
F, the source of the common-gate MCG2, through an NMOS switch and 1.9 kohm of
rppd. Above a few MHz it drives F from VCORE, so F's own pole leaves the fast
loop, and its current reaches the pass gate through the same fold, mirror, NI
and driver as MCG1's: the two paths sum at the pass, and the fast loop is
measured where they meet, at the pass segments' drain. The large segment's gate
load is a diode that the pass mirrors 1:20 with 21.5 kohm of rppd across it,
so the gate pole stays above the crossover at a tenth of full load and does
not move with temperature as rhigh would. In the low range CC's plate goes to HOLD, the source
of a 100 nA common-gate copy of MCG2 whose drain is D. Either way CC's current
reaches D through a common gate, and a battery step moves no charge through CC:
the plate never sits on D, which is one VSG below VIN and follows every supply
slope. D has an AC load of its own to VIN, 235 kohm and 6.3 pF. Both drivers
have an NMOS cascode on VBC: MND_L's keeps its gate-drain capacitance off NI,
and MND_S's holds the small driver's ratio over the battery range, which DIBL
would otherwise raise threefold at 3.3 V. In hand-over state 1/0/0 (high bias,
large driver off) four more small-driver units join on the same cascode, since
the small driver then works from NI's 16-unit diode. VBC gains three switched units in the
high range, so that it sags less in a full-load step. Each range runs MCG2
faster at no load with a bleed that the sink draws at F and the gate driver
returns into D: 200 nA in the low range (275 nA in at D less the hold's 100 nA,
and 75 nA out of NI, so the driver still sees 3·I2) and 1 uA through a
cascode in the high range.

The slow loop's amplifier is a folded cascode into 21.6 pF. Its tail (60 nA)
and folding sinks grow about ten times, and its load mirror five times, while
the large driver is enabled (SEGL_H), so the high range's slow loop crosses over
near 22 kHz instead of 2.8 kHz and VCORE is back within a few millivolts 20 us
after a full-load step. The low range and hand-over state 1/0/0, where the
small segment still regulates, keep the 60 nA amplifier.

A clamp in the amplifier keeps VAMP from winding up while VCORE is held low
(an overload or a short): a copy of MCG1 from VAMP puts a node where VCORE would
go, and once that node sits a PMOS threshold above the real VCORE a mirror sinks
more than the amplifier can source, so VAMP follows VCORE down and VCORE comes
back at the amplifier's slew rate on release. While the large driver is enabled
the clamp's mirror gains a 20-unit leg, so its sink grows with the scaled
amplifier's output current.

The two ranges differ in bias and segment:

| | low range | high range |
|---|---|---|
| loads | up to 50 uA | up to 3 mA |
| FVF sink IF | 1 uA plus the 200 nA bleed | 16 uA plus the 1 uA bleed |
| MCG1, MSINK and MNI | unit | unit + 15-unit bank |
| pass segment | MPS, 10/0.5 um, N = 20 | MPLG, 216/0.4 um, N = 20 |
| driver | MND_S, twice the MNI unit, cascoded | MND_L, 6.75 times the 16-unit MNI, cascoded |
| RG | 1.4 Mohm of rhigh | 21.5 kohm of rppd |
| CC's plate | on the 100 nA hold | on F through 1.9 kohm |
| amplifier tail | 60 nA | 0.6 uA (with SEGL_H) |

The bank and the sink leg switch together, so MCG1's current density and VSG
change little with the range. The sink leg's gate hangs on a diode of its own
(VBNH), so its gate charge never touches the unit's VBN. The sequencer raises
the bias, waits 10 us, enables the large segment's driver (which ramps in over
about 1 us through a gate charged by a 100 nA unit), waits 5 us, then turns the
small segment's driver off and raises RANGE_ACK. The small driver stays on
unless the large one is enabled, whatever SEGS_OFF says. The descent lowers
RANGE_ACK and SEGS_OFF first, then SEGL_EN after 5 us and the bias after 10 us
more. The waits are 200, 100 and 200 cycles of CLK (1 to 20 MHz).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VIN | supply | | battery, 2.0 to 3.3 V |
| VSS | supply | | ground |
| VCORE | output | | regulated 1.2 V |
| VSNS | input | | sense, tied to VCORE at the load |
| VREF | input | | 0.6 V reference |
| IBIAS | input | | 100 nA bias current in |
| EN | input | VIN | enable |
| BIAS_HI, SEGL_EN, SEGS_OFF | input | VCORE | range controls, from the sequencer |
| VFBE, VFBD | | | the amplifier's input and the divider's output, joined at the macro's edge; the stability bench breaks the slow loop between them |
| VPASS | | | the pass segments' drain, joined to VCORE at the macro's edge; the stability bench breaks the fast loop between them |

The macro adds the sequencer (rtl/gyrail_seq.sv, on VCORE) and exposes its
pins in place of the three range controls:

| pin | direction | domain | function |
|---|---|---|---|
| CLK | input | VCORE | 1 to 20 MHz; the waits are 200, 100 and 200 cycles, 10, 5 and 10 us at 20 MHz |
| RST_N | input | VCORE | asynchronous reset, low range |
| RANGE_REQ | input | VCORE | 1 asks for the high range; synchronised in two flops |
| RANGE_ACK | output | VCORE | high once the large segment alone drives VCORE; falls first on a descent |
| RANGE_BUSY | output | VCORE | high while a wait runs or the outputs differ from RANGE_REQ, its first flop or the synchronised request |

The core may stop CLK only while RANGE_BUSY is low. RANGE_ACK is no substitute:
the descent still has 300 cycles to run after RANGE_ACK falls, and a core that
stopped CLK there would leave the high range's bias and large driver on in
sleep. RANGE_BUSY is combinational from RANGE_REQ, so it is already high on the
first edge after the core changes its request.

## Sequencer and model

The sequencer (rtl/gyrail_seq.sv) holds its state in the three drive outputs
and a wait counter. Its own testbench (benches/seq_bench.sv, run by
scripts/seq_bench.sh) drives the macro's pins of the real-number model, which
contains the sequencer, through a climb and a descent with steady requests, a
request flipped in each of the four waits, a pulse shorter than a clock, a
request held through reset and two range changes with CLK stopped whenever
RANGE_BUSY is low. A cycle model of the sequence is the reference for every
output on every clock, and the model's VCORE must stay inside 1.14 to 1.26 V
once it has woken. The same testbench then runs the routed netlist from the
flow with the kit's cell models, and its outputs are compared with the RTL's
cycle by cycle. Failures and unknown outputs are the figures of the seq_bench
and seq_reset rows.

scripts/seq_flow.sh takes the RTL through the stock OpenROAD flow for
ihp-sg13g2 (flow/config.mk, CORNERS slow and fast, a 50 ns clock in
flow/gyrail_seq.sdc), then times the routed layout with its parasitics once at
each corner with a single Liberty loaded and a 5% derate, and prints the route
violations, the setup slack at the slow corner and the hold slack at the fast
one.

The model (model/gyrail_model.sv) has the macro's pins, VCORE as a real output
and the load as a real current. The fold node F, the mirror diode D, the
driver's input NI and both pass gates are lags whose time constants follow
their devices' gm at the present current, so the fast loop's slewing under a
large step comes out of the same equations as its small-signal poles. VCORE and
VAMP are capacitors, and the amplifier is a transconductance with its output
resistance, slew limit and C1. CC reaches F through its series resistance, so
its current follows the voltage across CC and R_CC as F moves with VCORE; in
the low range CC's plate is on the hold, whose common gate draws more out of D
while VCORE falls. The high-range bleed that the gate driver returns into D is
taken off MPI's current. The cascode bias VBC sits on its diodes (four 100 nA
units in the high range) and sags as F, D and PG_L fall (K_BC, K_PG), which
makes F fall further for the same fold current, and D's RC load to VIN takes
some of that current for about a microsecond after a step.
benches/model.py simulates the FVF, sink, gate driver, pass and amplifier on
their own at the corner (through the extracted netlists where a block is
drawn), writes the parameters, runs the model through the 0.1 to 3 mA step and runs the same step on the extracted regulator. The
figure held to the specification is the difference in undershoot.
model/gyrail_model_params.svh holds the typical corner's parameters, written by
that script. Records too long for CI (a 1 ms activity trace, supply rejection
across frequency) run on the model alone and are kept in doc/model_records.rst.

## Results

`bash .ci/run` in a fresh clone of commit ac1486b beside ../shared, with an
empty HOME, exited 0 after 83 minutes on 8 cores. The 143 unit tests and the
layout rules passed; the top configuration ended SIGNOFF OPEN (every failure
is under a pending row: range_change and vsg_step, both missed) with the three
planted faults caught, and the five block configurations ended SIGNOFF PASS.
The table below is `scripts/results.py` on that run.

Every bench simulates the extracted netlists of the five drawn blocks with the
schematic pass segments, divider and level shifters ("extracted core"; signoff
labels such runs "schematic" because three blocks are not drawn).

| row | limit | typical | worst | where | view | status |
|---|---|---|---|---|---|---|
| function_typical | >= 1.14 and <= 1.26 V | 1.2 V | 1.20001 V | typical | extracted core, schematic pass, divider and level shifters | met |
| function_corners | <= 60 mV | 22.91 mV | 29.5965 mV | fast_hot | extracted core, schematic pass, divider and level shifters | met |
| startup_wake | <= 500 us | 212.8 us | 231.98 us | fast_hot | extracted core, schematic pass, divider and level shifters | met |
| vcore_min | >= 1.14 V | 1.2 to 1.2 V | 1.19994 V | fast_hot vdd=2.0 | extracted core, schematic pass, divider and level shifters | met |
| vcore_max | <= 1.26 V | 1.2 to 1.2 V | 1.20038 V | fast_hot vdd=3.3 | extracted core, schematic pass, divider and level shifters | met |
| vcore_min_mismatch | >= 1.14 V |  | 1.19315 V | typical vdd=2.0 sample 19 | extracted core, schematic pass, divider and level shifters | met |
| vcore_max_mismatch | <= 1.26 V |  | 1.20795 V | typical vdd=2.0 sample 10 | extracted core, schematic pass, divider and level shifters | met |
| iq_low | <= 4 uA | 3.949 uA | 3.94913 uA | typical | extracted core, schematic pass, divider and level shifters | met |
| iq_high | <= 60 uA | 58.59 uA | 58.5939 uA | typical | extracted core, schematic pass, divider and level shifters | met |
| undershoot_high | <= 150 mV | 91.7 mV | 109.2 mV | fast_hot | extracted core, schematic pass, divider and level shifters | met |
| undershoot_low | <= 75 mV | 48.51 mV | 58.9716 mV | fast_hot | extracted core, schematic pass, divider and level shifters | met |
| pm_fast | >= 45 deg | 50.81 to 88.12 deg | 49.1599 deg | fast_hot cload=1e-10 hirange=1 loadfrac=1 | extracted core, schematic pass, divider and level shifters | met |
| pm_slow | >= 45 deg | 74.51 to 82.42 deg | 71.8088 deg | slow_cold cload=4.7e-09 hirange=0 loadfrac=1 | extracted core, schematic pass, divider and level shifters | met |
| range_change | <= 60 mV | 65.69 mV | 83.1555 mV | fast_hot | extracted core, schematic pass, divider and level shifters | missed, pending |
| model_agreement | <= 25 % | 7.837 % | 8.558 % | slow_cold | model against the extracted core | met |
| seq_bench | <= 0  | 0  | 0 | typical | RTL and routed netlist in Icarus, around the model | met |
| seq_reset | <= 0  | 0  | 0 | typical | RTL and routed netlist in Icarus, around the model | met |
| flow_route | <= 0  | 0  | 0 | typical | routed layout, OpenROAD | met |
| flow_setup | >= 0 ns | 18.47 ns | 18.47177 ns | typical | routed layout, OpenROAD | met |
| flow_hold | >= 0 ns | 0.1303 ns | 0.130278 ns | typical | routed layout, OpenROAD | met |
| range_change_1mhz | <= 60 mV | 41.97 mV | 51.4552 mV | fast_hot seq_clk=1000000.0 | extracted core, schematic pass, divider and level shifters | met |
| ringing_100p | <= 2 mV | 8e-07 to 0.05363 mV | 0.0838487 mV | fast_hot hirange=0 | extracted core, schematic pass, divider and level shifters | met |
| windup | <= 1.32 V | 1.2 to 1.206 V | 1.20643 V | fast_hot hirange=0 | extracted core, schematic pass, divider and level shifters | met |
| line_step_min | >= 1.14 V | 1.145 to 1.179 V | 1.14534 V | typical hirange=1 | extracted core, schematic pass, divider and level shifters | met |
| line_step_max | <= 1.26 V | 1.222 to 1.228 V | 1.24 V | slow_cold hirange=1 | extracted core, schematic pass, divider and level shifters | met |
| line_dip_min | >= 1.14 V | 1.162 to 1.194 V | 1.16157 V | typical hirange=1 | extracted core, schematic pass, divider and level shifters | met |
| line_dip_max | <= 1.26 V | 1.206 to 1.239 V | 1.23865 V | typical hirange=1 | extracted core, schematic pass, divider and level shifters | met |
| undershoot_recovery | <= 10 mV | 3.278 mV | 4.15807 mV | fast_hot | extracted core, schematic pass, divider and level shifters | met |
| startup_wake_low_supply | <= 500 us | 223.1 us | 245.037 us | fast_hot vdd=2.0 | extracted core, schematic pass, divider and level shifters | met |
| undershoot_low_low_supply | <= 75 mV | 56.33 mV | 70.3021 mV | fast_hot vdd=2.0 | extracted core, schematic pass, divider and level shifters | met |
| vsg_step | <= 20 mV | 74.58 mV | 89.176 mV | fast_hot | extracted core, schematic pass, divider and level shifters | missed, pending |
| pm_fast_midload | >= 45 deg | 48.26 to 79.37 deg | 46.2405 deg | fast_hot cload=1e-10 cload2=1e-09 cload3=4.7e-09 hirange=1 loadfrac=0.3 | extracted core, schematic pass, divider and level shifters | met |
| pm_slow_midload | >= 45 deg | 77.48 to 82.4 deg | 75.9979 deg | slow_cold cload=1e-10 cload2=1e-09 cload3=4.7e-09 hirange=0 loadfrac=0.3 | extracted core, schematic pass, divider and level shifters | met |
| pm_fast_handover | >= 45 deg | 50.02 to 91.97 deg | 45.1087 deg | slow_cold cload=1e-10 cload2=1e-09 cload3=4.7e-09 handover=2 loadfrac=0 | extracted core, schematic pass, divider and level shifters | met |
| pm_slow_handover | >= 45 deg | 79.29 to 87.18 deg | 77.1513 deg | slow_cold cload=1e-10 cload2=1e-09 cload3=4.7e-09 handover=2 loadfrac=0 | extracted core, schematic pass, divider and level shifters | met |
| pm_fast_product | >= 45 deg | 57.77 to 83.05 deg | 47.203 deg | slow_cold cload=1e-09 hirange=1 loadfrac=0 | extracted core, schematic pass, divider and level shifters | met |
| pm_slow_product | >= 45 deg | 79.48 to 81.33 deg | 77.022 deg | slow_cold cload=1e-09 hirange=1 loadfrac=1 | extracted core, schematic pass, divider and level shifters | met |
| pm_fast_crossings | >= 45 deg | 47.89 to 91.8 deg | 46.4917 deg | fast_hot cload=1e-10 cload2=4.7e-09 hirange=1 loadfrac=0 temp=-40 vdd=2.0 | extracted core, schematic pass, divider and level shifters | met |
| pm_slow_crossings | >= 45 deg | 71.34 to 83.02 deg | 70.5312 deg | fast_hot cload=1e-10 cload2=4.7e-09 hirange=0 loadfrac=1 temp=-40 vdd=2.0 | extracted core, schematic pass, divider and level shifters | met |

The stability rows open the fast loop at the pass device's drain, which every
fast path from VCORE back to the pass gate goes through, and the slow loop
between VFBE and VFBD: 222 cases in 114 runs, both ranges and the hand-over
states, at the three corners and at 2.0 and 3.3 V with -40 and 85 C. A run of
the project's own stability rows holds two or three load capacitors (cload,
cload2, cload3 in the table's "where"), since none moves the operating point.
The tightest case is state 1/1/0 at slow_cold, 1 nF and no load, 45.1 deg; the
low range's worst is 49.9 deg (ss, 3.3 V, -40 C, 100 pF, no load). At ff,
3.3 V, -40 C, 100 pF and 30% of full load, a case that no row holds, a scratch
run read 44.2 deg; it is on the pending list.

Bench times in that run (wall seconds of each run, 8 runs side by side; CI's
83 minutes are over the 30-minute aim). The stability deck solves each
operating point once and starts its AC analyses from a .nodeset on every node
of it (benches/warm_start.py). dc_accuracy (69 runs, 60 of them mismatch
samples), the stability deck and the range change are the largest shares
(doc/failures.rst, "CI over its time limit"):

| bench | runs | longest run, s | all runs, s |
|---|---|---|---|
| dc_accuracy | 69 | 369 | 8022 |
| flow | 1 | 261 | 261 |
| iq | 3 | 307 | 534 |
| line_transient | 6 | 367 | 1666 |
| model | 3 | 1331 | 2415 |
| psrr | 3 | 161 | 262 |
| range_change | 6 | 1210 | 4981 |
| ringing | 6 | 608 | 3035 |
| scenario | 3 | 599 | 1738 |
| seq_bench | 1 | 486 | 486 |
| stability | 114 | 648 | 7211 |
| startup | 6 | 173 | 968 |
| undershoot_high | 3 | 598 | 819 |
| undershoot_low | 6 | 266 | 808 |
| windup | 6 | 453 | 2072 |

Each drawn block's own configuration holds it to one row on its extracted
netlist, at the three corners (the same CI run: SIGNOFF PASS for all five):

| block | area, um2 | row | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gyrail_ea | 176,122 | DC gain, at least 70 dB | 102.6 | 106.0 | 90.6 |
| gyrail_gdrv | 84,492 | slow-gate ramp, 0.5 to 5 us | 1.27 | 1.60 | 1.02 |
| gyrail_bias | 13,689 | current of a VBN unit, 90 to 110 nA | 98.3 | 97.3 | 99.1 |
| gyrail_sink | 6,313 | low-range IF with the bleed, 1.05 to 1.4 uA | 1.226 | 1.236 | 1.213 |
| gyrail_fvf | 3,613 | VSG step between the ranges at equal unit current, at most 30 mV | 18.6 | 21.2 | 16.7 |

The drawn core is 284,229 um2 in all (bounding boxes of the drawn GDS files).
The amplifier's box holds its two 58 x 58 um decoupling MIMs and the boost
stacks, and the gate driver's holds CC (38 pF) and D's AC load. The datasheet
(doc/datasheet.rst) adds the figures that no row reads, from `make datasheet`.

## Use

`make` builds the sequencer for co-simulation and runs the start-up and scenario
benches at the typical corner, printing their figures. `make test` is what CI
runs: the measurement and rule tests, `make layout` (the five GDS files in
build/layout), `make rules` (scripts/layout_rules.py on each drawn block), then
`signoff run` on every configuration in signoff/, then the pending list.
`make layout-plots` redraws the layout pictures in doc/plots. `make seq-bench`
runs the sequencer's testbench (with the flow), `make flow` the flow alone into
build/flow, `make datasheet` the datasheet's benches that no row reads (noise,
supply rejection at 1, 10 and 100 kHz, settling, regulation) at typical in both
ranges, `make supply-steps` the 1.3 V supply steps in 1 us at every corner
(results in doc/supply_steps.rst), and `make model-trace` and `make model-psrr` the model's
long records. `make bench BENCH=iq CORNER=slow_cold` runs one
bench at one corner (AT="cload=1e-10" sets a swept parameter), and `make block
BLOCK=ea` runs a block's own bench. Every target stops with a message on an
unknown bench, block or corner, or when PDK_ROOT is unset.

The project needs these tools of the chip machine image: `signoff`, the sign-off
command (`signoff help`), ngspice 45 with XSPICE d_cosim for Icarus, Icarus
Verilog 13, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Yosys,
KLayout and the IHP SG13G2 kit under PDK_ROOT. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. CI accepts `SIGNOFF OPEN`, which
means that everything that failed is on the pending list.

The sequencer runs in ngspice through XSPICE d_cosim with Icarus, and its 20 MHz
clock is made in the digital domain (d_osc with 1 ns edges) because it reaches
only the sequencer's flops.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top gyrail.spice |
| layout/ | the KLayout script that draws the five core blocks into build/layout |
| rtl/ | the range sequencer |
| model/ | the real-number model and its typical parameters |
| flow/ | the sequencer's flow configuration, constraints and timing script |
| benches/ | ngspice decks, the supply harness, the operating-point options, the d_cosim wrapper, measure.py, which turns waveforms into figures, and warm_start.py, which writes a later pass of a deck with a .nodeset on every node of an operating point the deck has solved |
| benches/blocks/ | each block's own bench |
| benches/model/ | the block decks and testbench of the model's bench |
| signoff/ | the locked limits, the regulator's configuration, one configuration of kind analog for each drawn block, and the pending list |
| tests/ | known-answer tests of the measurements, the sequencer's testbench and the flow's figures, their cases, and the planted faults |
| scripts/ | run_deck.sh (one deck at one corner, outside signoff), results.py (the tables above), plots.py (the datasheet's curves), layout_rules.py (LU.b and the wide-metal spacing rules on a GDS), seq_bench.sh and seq_flow.sh with flow_figures.py (the sequencer's bench and flow) |
| doc/ | the datasheet and its plots, the design review table, the design failures met so far, and the crossing runs |
