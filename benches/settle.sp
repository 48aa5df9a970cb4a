settle: whole channel, settling of slot 2 (rising) and slot 3 (falling) to 10 mV at the demultiplexer output
* Stimulus: slot sequencer (d_cosim) in mode {eco}; wake, then slot 1 at 0.3 V, slot 2 to VDDA-0.3 V, slot 3 to 0.3 V.
* Load: twelve 5 x (3 kOhm, 4 pF) columns; col1 and col2 precharged to 0.3 V, col3 to VDDA-0.3 V (what each leaves).
* Figures by benches/post_settle.py: t_us for slots 2 and 3, from s_latch to the last time out of 10 mV (R5).
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/seq_pins.spice
.include benches/inc/trim8.spice

.param vlo=0.3 vhi={vdd-0.3}
* slot 1 starts at the clock edge 81 clocks after the one that samples line_start (220 ns); N clocks a slot
.param mode={eco} tslot1=3460n tslot={(1+mode)*1.2u}
.csparam tstop={tslot1+3*tslot+100n}

* supplies, logic inputs, IMON held at VDDA/2 through an ammeter
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vls ls_a 0 PWL(0 0 190n 0 191n 1 230n 1 231n 0)
Veco eco_a 0 {mode}
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0

* the tap: an ideal level stepping 10 ns after s_latch with 20 ns edges, behind 20 kOhm
Vlvl lvl 0 PWL(0 {vlo} {tslot1+tslot+10n} {vlo} {tslot1+tslot+30n} {vhi} {tslot1+2*tslot+10n} {vhi} {tslot1+2*tslot+30n} {vlo})
Xtap lvl VIN VSS tap

* the channel
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel

* twelve columns; the three driven ones precharged to what they leave, the rest at mid-supply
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
.ic v(COL1)=0.3 v(xc1.n1)=0.3 v(xc1.n2)=0.3 v(xc1.n3)=0.3 v(xc1.n4)=0.3 v(xc1.n5)=0.3
.ic v(COL2)=0.3 v(xc2.n1)=0.3 v(xc2.n2)=0.3 v(xc2.n3)=0.3 v(xc2.n4)=0.3 v(xc2.n5)=0.3
.ic v(COL3)={vdd-0.3} v(xc3.n1)={vdd-0.3} v(xc3.n2)={vdd-0.3} v(xc3.n3)={vdd-0.3} v(xc3.n4)={vdd-0.3} v(xc3.n5)={vdd-0.3}
.ic v(COL4)={vdd/2} v(xc4.n1)={vdd/2} v(xc4.n2)={vdd/2} v(xc4.n3)={vdd/2} v(xc4.n4)={vdd/2} v(xc4.n5)={vdd/2}
.ic v(COL5)={vdd/2} v(xc5.n1)={vdd/2} v(xc5.n2)={vdd/2} v(xc5.n3)={vdd/2} v(xc5.n4)={vdd/2} v(xc5.n5)={vdd/2}
.ic v(COL6)={vdd/2} v(xc6.n1)={vdd/2} v(xc6.n2)={vdd/2} v(xc6.n3)={vdd/2} v(xc6.n4)={vdd/2} v(xc6.n5)={vdd/2}
.ic v(COL7)={vdd/2} v(xc7.n1)={vdd/2} v(xc7.n2)={vdd/2} v(xc7.n3)={vdd/2} v(xc7.n4)={vdd/2} v(xc7.n5)={vdd/2}
.ic v(COL8)={vdd/2} v(xc8.n1)={vdd/2} v(xc8.n2)={vdd/2} v(xc8.n3)={vdd/2} v(xc8.n4)={vdd/2} v(xc8.n5)={vdd/2}
.ic v(COL9)={vdd/2} v(xc9.n1)={vdd/2} v(xc9.n2)={vdd/2} v(xc9.n3)={vdd/2} v(xc9.n4)={vdd/2} v(xc9.n5)={vdd/2}
.ic v(COL10)={vdd/2} v(xc10.n1)={vdd/2} v(xc10.n2)={vdd/2} v(xc10.n3)={vdd/2} v(xc10.n4)={vdd/2} v(xc10.n5)={vdd/2}
.ic v(COL11)={vdd/2} v(xc11.n1)={vdd/2} v(xc11.n2)={vdd/2} v(xc11.n3)={vdd/2} v(xc11.n4)={vdd/2} v(xc11.n5)={vdd/2}
.ic v(COL12)={vdd/2} v(xc12.n1)={vdd/2} v(xc12.n2)={vdd/2} v(xc12.n3)={vdd/2} v(xc12.n4)={vdd/2} v(xc12.n5)={vdd/2}

.control
set num_threads=1
save v(lvl) v(slat) v(SEL2) v(COL2) v(xc2.n1) v(xc2.n2) v(xc2.n3) v(xc2.n4) v(xc2.n5) v(SEL3) v(COL3) v(xc3.n1) v(xc3.n2) v(xc3.n3) v(xc3.n4) v(xc3.n5)
tran 5n $&tstop
let mean2 = (v(xc2.n1)+v(xc2.n2)+v(xc2.n3)+v(xc2.n4)+v(xc2.n5))/5
let mean3 = (v(xc3.n1)+v(xc3.n2)+v(xc3.n3)+v(xc3.n4)+v(xc3.n5))/5
wrdata settle.dat v(lvl) v(slat) v(SEL2) v(SEL3) v(COL2) v(COL3) mean2 mean3
.endc
.end
