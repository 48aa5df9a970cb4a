powerup_vddd: whole channel, VDDA up with VDDD absent for 50 us, then VDDD late; shifter states, IMON, VDDA current
* Stimulus: every node at 0 V (uic); VDDA ramps from 0 in {tramp}; VDDD stays at 0 V for 50 us after the ramp's end
* (VDDD absent: the shifters' inputs and the kit cells are dead), then ramps to {vddd} in 1 us (VDDD late).
* The logic pins are the sequencer's reset state from kit buffers on VDDD: PD high, SEL1..12, BOOST, ECO low;
* trim code 8 from kit tie cells. IMON held at VDDA/2 through an ammeter. Corner use: tt, ss_cold, ff_hot (R9).
* Figures by benches/post_powerup.py vddd: absent_* while VDDD is absent, late_* after it arrives.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/trim8.spice

.param tr={tramp} t_on={tramp+50u}
.csparam tstop={tramp+50u+1u+40u}
.csparam tstep={min(tramp/200, 20n)}
Vdda VDDA 0 PWL(0 0 {tr} {vdd})
Vddd VDDD 0 PWL(0 0 {t_on} 0 {t_on+1u} {vddd})
Vss VSS 0 0
Ehalf imon_hold 0 VDDA 0 0.5
Vimon imon_hold IMON 0
Vlvl lvl 0 0
Xtap lvl VIN VSS tap

* the sequencer's reset state: PD's buffer has its input at VDDD, the others at VSS
Xb1  VSS  VSS VSS VDDD VDDD SEL1  sky130_fd_sc_hd__buf_2
Xb2  VSS  VSS VSS VDDD VDDD SEL2  sky130_fd_sc_hd__buf_2
Xb3  VSS  VSS VSS VDDD VDDD SEL3  sky130_fd_sc_hd__buf_2
Xb4  VSS  VSS VSS VDDD VDDD SEL4  sky130_fd_sc_hd__buf_2
Xb5  VSS  VSS VSS VDDD VDDD SEL5  sky130_fd_sc_hd__buf_2
Xb6  VSS  VSS VSS VDDD VDDD SEL6  sky130_fd_sc_hd__buf_2
Xb7  VSS  VSS VSS VDDD VDDD SEL7  sky130_fd_sc_hd__buf_2
Xb8  VSS  VSS VSS VDDD VDDD SEL8  sky130_fd_sc_hd__buf_2
Xb9  VSS  VSS VSS VDDD VDDD SEL9  sky130_fd_sc_hd__buf_2
Xb10 VSS  VSS VSS VDDD VDDD SEL10 sky130_fd_sc_hd__buf_2
Xb11 VSS  VSS VSS VDDD VDDD SEL11 sky130_fd_sc_hd__buf_2
Xb12 VSS  VSS VSS VDDD VDDD SEL12 sky130_fd_sc_hd__buf_2
Xbb  VSS  VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_2
Xbp  VDDD VSS VSS VDDD VDDD PD    sky130_fd_sc_hd__buf_2
Xbe  VSS  VSS VSS VDDD VDDD ECO   sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column

.control
set num_threads=1
save v(VDDA) v(VDDD) v(xdut.xch.pd_h) v(xdut.xch.s1) v(xdut.xch.s2) v(xdut.xch.s3) v(xdut.xch.s4) v(xdut.xch.s5)
+ v(xdut.xch.s6) v(xdut.xch.s7) v(xdut.xch.s8) v(xdut.xch.s9) v(xdut.xch.s10) v(xdut.xch.s11) v(xdut.xch.s12)
+ v(xdut.xch.bst_h) v(xdut.xch.eco_h) v(xdut.xch.t0_h) v(xdut.xch.t1_h) v(xdut.xch.t2_h) v(xdut.xch.t3_h) i(Vimon) i(Vdda)
tran $&tstep $&tstop uic
let imon = i(Vimon)
let idda = -i(Vdda)
wrdata powerup_vddd.dat v(VDDA) v(VDDD) v(xdut.xch.pd_h) v(xdut.xch.s1) v(xdut.xch.s2) v(xdut.xch.s3) v(xdut.xch.s4)
+ v(xdut.xch.s5) v(xdut.xch.s6) v(xdut.xch.s7) v(xdut.xch.s8) v(xdut.xch.s9) v(xdut.xch.s10) v(xdut.xch.s11)
+ v(xdut.xch.s12) v(xdut.xch.bst_h) v(xdut.xch.eco_h) v(xdut.xch.t0_h) v(xdut.xch.t1_h) v(xdut.xch.t2_h)
+ v(xdut.xch.t3_h) imon idda
.endc
.end
