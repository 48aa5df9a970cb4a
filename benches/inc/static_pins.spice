* static_pins: the channel's logic pins held by kit buffers (sky130_fd_sc_hd__buf_2) on VDDD, for benches
* without the sequencer. The bench sets .param p_sel1 p_boost p_pd p_eco (0 or 1); SEL2..SEL12 are low.
* The PD buffer's input is node a_pd, driven by the bench (a DC level or a PWL with 1 ns edges).
Va_sel1  a_sel1  0 {p_sel1*vddd}
Va_boost a_boost 0 {p_boost*vddd}
Va_eco   a_eco   0 {p_eco*vddd}
Va_low   a_low   0 0
Xb1  a_sel1  VSS VSS VDDD VDDD SEL1  sky130_fd_sc_hd__buf_2
Xb2  a_low   VSS VSS VDDD VDDD SEL2  sky130_fd_sc_hd__buf_2
Xb3  a_low   VSS VSS VDDD VDDD SEL3  sky130_fd_sc_hd__buf_2
Xb4  a_low   VSS VSS VDDD VDDD SEL4  sky130_fd_sc_hd__buf_2
Xb5  a_low   VSS VSS VDDD VDDD SEL5  sky130_fd_sc_hd__buf_2
Xb6  a_low   VSS VSS VDDD VDDD SEL6  sky130_fd_sc_hd__buf_2
Xb7  a_low   VSS VSS VDDD VDDD SEL7  sky130_fd_sc_hd__buf_2
Xb8  a_low   VSS VSS VDDD VDDD SEL8  sky130_fd_sc_hd__buf_2
Xb9  a_low   VSS VSS VDDD VDDD SEL9  sky130_fd_sc_hd__buf_2
Xb10 a_low   VSS VSS VDDD VDDD SEL10 sky130_fd_sc_hd__buf_2
Xb11 a_low   VSS VSS VDDD VDDD SEL11 sky130_fd_sc_hd__buf_2
Xb12 a_low   VSS VSS VDDD VDDD SEL12 sky130_fd_sc_hd__buf_2
Xbb  a_boost VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_2
Xbp  a_pd    VSS VSS VDDD VDDD PD    sky130_fd_sc_hd__buf_2
Xbe  a_eco   VSS VSS VDDD VDDD ECO   sky130_fd_sc_hd__buf_2
