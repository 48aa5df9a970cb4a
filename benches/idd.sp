idd: whole channel, average VDDA current over a fast line held at a constant code; avg_ua
* Stimulus: slot sequencer (d_cosim), fast mode, two lines 520 clocks (20.8 us) apart, as a WXGA panel at 60 Hz:
* each line is 17.64 us of activity (wake and 12 slots, line_start's clock to PD's rise) and 3.16 us of blanking
* in power-down. The tap holds code tap_code (mid-scale here; benches/idd.py runs this deck at each code of its
* list); the trim is at the code a tester chooses at tt (benches/inc/trim_chosen.spice).
* Load: twelve 5 x (3 kOhm, 4 pF) columns precharged to the tap's level, so no load charge is drawn.
* Figures by benches/post_idd.py, over the second line (its line_start clock at 21.02 us to the next, 41.82 us):
* avg_ua, the VDDA current averaged over the line; active_ua over its activity alone (lines back to back, no
* blanking); blank_ua over its blanking; line_us and blank_us, the line period and the blanking measured on PD.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/seq_pins.spice
.include benches/inc/trim_chosen.spice

.param tap_code=128
.param vmid={0.3+tap_code*(vdd-0.6)/255}
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
* line_start sampled by the clock edges at 220 ns and 21.02 us
Vls ls_a 0 PWL(0 0 190n 0 191n 1 230n 1 231n 0 20.99u 0 20.991u 1 21.03u 1 21.031u 0)
Veco eco_a 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {vmid}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column
Xc2 COL2 VSS panel_column
Xc3 COL3 VSS panel_column
Xc4 COL4 VSS panel_column
Xc5 COL5 VSS panel_column
Xc6 COL6 VSS panel_column
Xc7 COL7 VSS panel_column
Xc8 COL8 VSS panel_column
Xc9 COL9 VSS panel_column
Xc10 COL10 VSS panel_column
Xc11 COL11 VSS panel_column
Xc12 COL12 VSS panel_column
.ic v(COL1)={vmid} v(xc1.n1)={vmid} v(xc1.n2)={vmid} v(xc1.n3)={vmid} v(xc1.n4)={vmid} v(xc1.n5)={vmid}
.ic v(COL2)={vmid} v(xc2.n1)={vmid} v(xc2.n2)={vmid} v(xc2.n3)={vmid} v(xc2.n4)={vmid} v(xc2.n5)={vmid}
.ic v(COL3)={vmid} v(xc3.n1)={vmid} v(xc3.n2)={vmid} v(xc3.n3)={vmid} v(xc3.n4)={vmid} v(xc3.n5)={vmid}
.ic v(COL4)={vmid} v(xc4.n1)={vmid} v(xc4.n2)={vmid} v(xc4.n3)={vmid} v(xc4.n4)={vmid} v(xc4.n5)={vmid}
.ic v(COL5)={vmid} v(xc5.n1)={vmid} v(xc5.n2)={vmid} v(xc5.n3)={vmid} v(xc5.n4)={vmid} v(xc5.n5)={vmid}
.ic v(COL6)={vmid} v(xc6.n1)={vmid} v(xc6.n2)={vmid} v(xc6.n3)={vmid} v(xc6.n4)={vmid} v(xc6.n5)={vmid}
.ic v(COL7)={vmid} v(xc7.n1)={vmid} v(xc7.n2)={vmid} v(xc7.n3)={vmid} v(xc7.n4)={vmid} v(xc7.n5)={vmid}
.ic v(COL8)={vmid} v(xc8.n1)={vmid} v(xc8.n2)={vmid} v(xc8.n3)={vmid} v(xc8.n4)={vmid} v(xc8.n5)={vmid}
.ic v(COL9)={vmid} v(xc9.n1)={vmid} v(xc9.n2)={vmid} v(xc9.n3)={vmid} v(xc9.n4)={vmid} v(xc9.n5)={vmid}
.ic v(COL10)={vmid} v(xc10.n1)={vmid} v(xc10.n2)={vmid} v(xc10.n3)={vmid} v(xc10.n4)={vmid} v(xc10.n5)={vmid}
.ic v(COL11)={vmid} v(xc11.n1)={vmid} v(xc11.n2)={vmid} v(xc11.n3)={vmid} v(xc11.n4)={vmid} v(xc11.n5)={vmid}
.ic v(COL12)={vmid} v(xc12.n1)={vmid} v(xc12.n2)={vmid} v(xc12.n3)={vmid} v(xc12.n4)={vmid} v(xc12.n5)={vmid}

.control
set num_threads=1
set wr_singlescale=0
save i(Vdda) v(PD) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3)
tran 5n 41.9u
let idda = -i(Vdda)
wrdata idd.dat idda v(PD) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3)
.endc
.end
