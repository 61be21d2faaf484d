* gyrail_seq under d_cosim

* The deck defines the d_cosim model gyrail_seq_rtl, because $ROOT in the path
* to build/rtl/gyrail_seq.vvp is only filled in there.
* CLK runs from 1 to 20 MHz in the product; decks run 20 MHz unless they say
.param seq_clk=20e6

.subckt gyrail_seq_cosim VCORE VSS RST_N RANGE_REQ BIAS_HI SEGL_EN SEGS_OFF RANGE_ACK

* Clock of seq_clk, made in the digital domain with 1 ns edges. It reaches only
* the sequencer's flops, and an analog clock costs a millisecond run about five times
* the CPU time for the same events at the flops. VCORE is only the oscillator's
* (flat) control input.
aclk VCORE clk_d seq_clock
.model seq_clock d_osc cntl_array=[-1 2] freq_array=[{seq_clk} {seq_clk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n

* input bridges
ain [%vd(RST_N VSS) %vd(RANGE_REQ VSS)] [rst_n_d req_d] seq_in
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

* sequencer
aseq [clk_d rst_n_d req_d] [bias_d segl_d segs_d ack_d] gyrail_seq_rtl

* output bridges
aout [bias_d segl_d segs_d ack_d]
+ [%vd(bias_a VSS) %vd(segl_a VSS) %vd(segs_a VSS) %vd(ack_a VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+ input_load=1f t_rise=1n t_fall=1n

* output buffers on VCORE
xbias bias_a BIAS_HI VCORE VSS seq_buffer
xsegl segl_a SEGL_EN VCORE VSS seq_buffer
xsegs segs_a SEGS_OFF VCORE VSS seq_buffer
xack ack_a RANGE_ACK VCORE VSS seq_buffer

.ends

* output cell stand-in, sized like a small standard-cell buffer
.subckt seq_buffer IN OUT VCORE VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp1 mid IN VCORE VCORE sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp2 OUT mid VCORE VCORE sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends

* Breakpoints 50 ps after each rising clock edge, half the output delay
* (delay=100p) of the decks' gyrail_seq_rtl, for CYCLES clock cycles from T0,
* an edge. d_cosim cuts an analog step that crosses an edge back to the edge
* plus a third of that delay; when the solver then rejected the shorter step,
* it could retry at a time behind the one Icarus had reached, and the run
* stopped with "time reversal in Icarus Shim VPI". With a step ending here
* first, it does not. A deck places them over the sequencer's work after each
* request: at every edge of a 20 MHz run they more than tripled its time steps.
* The pulse's corners are the breakpoints: each rise starts at an edge + 50 ps.
.subckt seq_breakpoints t0=0 cycles=1
vbk bk 0 pulse(0 1 {t0 + 50p} {0.5/seq_clk - 1p} {0.5/seq_clk - 1p} 2p {1/seq_clk} {cycles})
rbk bk 0 1meg
.ends

