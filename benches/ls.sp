ls: whole channel, level-shifter delay and pulse width from the SEL1, BOOST and PD pins to their 5 V nets
* Stimulus: the logic pins from kit buffers (sky130_fd_sc_hd__buf_2) on VDDD, their inputs with 1 ns edges as the
* sequencer's bridges give them; a 40 ns pulse on SEL1, then on BOOST, then on PD (one clock, the shortest pulse).
* Load: each shifter drives its own gates in the channel (tgate 1 with column 1; the buffer's boost and PD switches;
* the bias generator's PD switches) and the wire estimates. Corner use: R8, every corner at VDDA 4.5/5.5 V by VDDD 1.62/1.98 V.
* Figures by benches/post_ls.py: delay_ns (pin through VDDD/2 to net through VDDA/2, both edges, both nets of each
* shifter) and pw_err_ns (each net's pulse width less the pin's).
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/trim8.spice

.param vmid={0.3+128*(vdd-0.6)/255}
* pulse starts (pin buffers' inputs), 40 ns each, 100 ns apart
.param t_sel=20n t_bst=120n t_pd=220n tw=40n
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {vmid}
Xtap lvl VIN VSS tap

* the logic pins: SEL1, BOOST and PD pulse; SEL2..SEL12 and ECO low
Va_sel1  a_sel1  0 PWL(0 0 {t_sel} 0 {t_sel+1n} {vddd} {t_sel+tw} {vddd} {t_sel+tw+1n} 0)
Va_boost a_boost 0 PWL(0 0 {t_bst} 0 {t_bst+1n} {vddd} {t_bst+tw} {vddd} {t_bst+tw+1n} 0)
Va_pd    a_pd    0 PWL(0 0 {t_pd} 0 {t_pd+1n} {vddd} {t_pd+tw} {vddd} {t_pd+tw+1n} 0)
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
Xbe  a_low   VSS VSS VDDD VDDD ECO   sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
* column 1, at mid-scale like the tap, opened by the select pulse
Xc1 COL1 VSS panel_column
.ic v(COL1)={vmid} v(xc1.n1)={vmid} v(xc1.n2)={vmid} v(xc1.n3)={vmid} v(xc1.n4)={vmid} v(xc1.n5)={vmid}

.control
set num_threads=1
save v(SEL1) v(xdut.xch.s1) v(xdut.xch.sb1) v(BOOST) v(xdut.xch.bst_h) v(xdut.xch.bstb_h) v(PD) v(xdut.xch.pd_h) v(xdut.xch.pdb_h)
* 100 ps steps at most: at tt, VDDA 4.5 V, VDDD 1.62 V every edge time came within 2 ps of 20 ps steps' figures, in a third of the time
tran 20p 320n 0 100p
wrdata ls.dat v(SEL1) v(xdut.xch.s1) v(xdut.xch.sb1) v(BOOST) v(xdut.xch.bst_h) v(xdut.xch.bstb_h) v(PD) v(xdut.xch.pd_h) v(xdut.xch.pdb_h)
.endc
.end
