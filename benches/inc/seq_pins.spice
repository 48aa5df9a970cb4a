* seq_pins: the slot sequencer (rtl/slot_seq.sv, built by `make cosim`) under ngspice's d_cosim with
* Icarus, driving the channel's logic pins through kit buffers (sky130_fd_sc_hd__buf_2) on VDDD.
* Clock 25 MHz, rising edges at 20 ns + k 40 ns; rst_n released at 100 ns; the bench gives line_start
* (node ls_a, 0/1 V) and eco (node eco_a). Outputs: SEL1..SEL12 BOOST PD ECO on VDDD, and slat, the
* sequencer's s_latch as a 0/1 V probe for the measurements (no channel pin).
Vclk clk_a 0 PULSE(0 1 20n 1n 1n 19n 40n)
Vrst rst_a 0 PWL(0 0 100n 0 101n 1)
aadc [clk_a rst_a ls_a eco_a] [d_clk d_rst_n d_line_start d_eco] seq_adc
.model seq_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
* rtl/slot_seq_cosim.sv: din = {clk, rst_n, line_start, eco}, dout = {overrun, s_latch, eco_q, pd, boost, sel[11:0]}
acosim [d_clk d_rst_n d_line_start d_eco]
+ [d_overrun d_s_latch d_eco_q d_pd d_boost d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5
+  d_sel4 d_sel3 d_sel2 d_sel1] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slot_seq_cosim.vvp"]
* bridges with 1 ns edges into the kit buffers
adac [d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12
+ d_boost d_pd d_eco_q] [a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10
+ a_sel11 a_sel12 a_boost a_pd a_eco] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
aprobe [d_s_latch d_overrun] [slat ovr] probe_dac
.model probe_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Xb1  a_sel1  VSS VSS VDDD VDDD SEL1  sky130_fd_sc_hd__buf_2
Xb2  a_sel2  VSS VSS VDDD VDDD SEL2  sky130_fd_sc_hd__buf_2
Xb3  a_sel3  VSS VSS VDDD VDDD SEL3  sky130_fd_sc_hd__buf_2
Xb4  a_sel4  VSS VSS VDDD VDDD SEL4  sky130_fd_sc_hd__buf_2
Xb5  a_sel5  VSS VSS VDDD VDDD SEL5  sky130_fd_sc_hd__buf_2
Xb6  a_sel6  VSS VSS VDDD VDDD SEL6  sky130_fd_sc_hd__buf_2
Xb7  a_sel7  VSS VSS VDDD VDDD SEL7  sky130_fd_sc_hd__buf_2
Xb8  a_sel8  VSS VSS VDDD VDDD SEL8  sky130_fd_sc_hd__buf_2
Xb9  a_sel9  VSS VSS VDDD VDDD SEL9  sky130_fd_sc_hd__buf_2
Xb10 a_sel10 VSS VSS VDDD VDDD SEL10 sky130_fd_sc_hd__buf_2
Xb11 a_sel11 VSS VSS VDDD VDDD SEL11 sky130_fd_sc_hd__buf_2
Xb12 a_sel12 VSS VSS VDDD VDDD SEL12 sky130_fd_sc_hd__buf_2
Xbb  a_boost VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_2
Xbp  a_pd    VSS VSS VDDD VDDD PD    sky130_fd_sc_hd__buf_2
Xbe  a_eco   VSS VSS VDDD VDDD ECO   sky130_fd_sc_hd__buf_2
