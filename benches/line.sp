line: whole channel, one fast line of 12 full-scale steps; err_mv per column as its select opens, and the held column
* Stimulus: slot sequencer (d_cosim) in fast mode; tap levels alternate VDDA-0.3 and 0.3 V, mid-scale in slots 5 and 9.
* Load: twelve 5 x (3 kOhm, 4 pF) columns, each precharged to VDDA minus its target; trim code 8 from tie cells.
* Figures by benches/post_line.py: err_mv per column as SELk falls (R1); mean_err_mv, the held column: the ladder's
* mean 0.3 us after gate k is off (its 5 V select pair at the rails), charge injection included (D17).
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/seq_pins.spice
.include benches/inc/trim8.spice

* levels: code 0, 255 and 128 (mid-scale) of 0.3 + c (VDDA - 0.6)/255
.param vlo=0.3 vhi={vdd-0.3} vmid={0.3+128*(vdd-0.6)/255}
* slot 1 starts at the clock edge 81 clocks after the one that samples line_start (220 ns); 30 clocks a slot
.param tslot1=3460n tslot=1.2u

* supplies, logic inputs, IMON held at VDDA/2 through an ammeter
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vls ls_a 0 PWL(0 0 190n 0 191n 1 230n 1 231n 0)
Veco eco_a 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0

* the tap: an ideal level stepping 10 ns after each s_latch with 20 ns edges, behind 20 kOhm
Vlvl lvl 0 PWL(0 {vlo}
+ {tslot1+0*tslot+10n} {vlo}
+ {tslot1+0*tslot+30n} {vhi}
+ {tslot1+1*tslot+10n} {vhi}
+ {tslot1+1*tslot+30n} {vlo}
+ {tslot1+2*tslot+10n} {vlo}
+ {tslot1+2*tslot+30n} {vhi}
+ {tslot1+3*tslot+10n} {vhi}
+ {tslot1+3*tslot+30n} {vlo}
+ {tslot1+4*tslot+10n} {vlo}
+ {tslot1+4*tslot+30n} {vmid}
+ {tslot1+5*tslot+10n} {vmid}
+ {tslot1+5*tslot+30n} {vlo}
+ {tslot1+6*tslot+10n} {vlo}
+ {tslot1+6*tslot+30n} {vhi}
+ {tslot1+7*tslot+10n} {vhi}
+ {tslot1+7*tslot+30n} {vlo}
+ {tslot1+8*tslot+10n} {vlo}
+ {tslot1+8*tslot+30n} {vmid}
+ {tslot1+9*tslot+10n} {vmid}
+ {tslot1+9*tslot+30n} {vlo}
+ {tslot1+10*tslot+10n} {vlo}
+ {tslot1+10*tslot+30n} {vhi}
+ {tslot1+11*tslot+10n} {vhi}
+ {tslot1+11*tslot+30n} {vlo})
Xtap lvl VIN VSS tap

* the channel
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel

* twelve columns, each precharged to VDDA minus its target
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
.ic v(COL2)={vdd-0.3} v(xc2.n1)={vdd-0.3} v(xc2.n2)={vdd-0.3} v(xc2.n3)={vdd-0.3} v(xc2.n4)={vdd-0.3} v(xc2.n5)={vdd-0.3}
.ic v(COL3)=0.3 v(xc3.n1)=0.3 v(xc3.n2)=0.3 v(xc3.n3)=0.3 v(xc3.n4)=0.3 v(xc3.n5)=0.3
.ic v(COL4)={vdd-0.3} v(xc4.n1)={vdd-0.3} v(xc4.n2)={vdd-0.3} v(xc4.n3)={vdd-0.3} v(xc4.n4)={vdd-0.3} v(xc4.n5)={vdd-0.3}
.ic v(COL5)={vdd-vmid} v(xc5.n1)={vdd-vmid} v(xc5.n2)={vdd-vmid} v(xc5.n3)={vdd-vmid} v(xc5.n4)={vdd-vmid} v(xc5.n5)={vdd-vmid}
.ic v(COL6)={vdd-0.3} v(xc6.n1)={vdd-0.3} v(xc6.n2)={vdd-0.3} v(xc6.n3)={vdd-0.3} v(xc6.n4)={vdd-0.3} v(xc6.n5)={vdd-0.3}
.ic v(COL7)=0.3 v(xc7.n1)=0.3 v(xc7.n2)=0.3 v(xc7.n3)=0.3 v(xc7.n4)=0.3 v(xc7.n5)=0.3
.ic v(COL8)={vdd-0.3} v(xc8.n1)={vdd-0.3} v(xc8.n2)={vdd-0.3} v(xc8.n3)={vdd-0.3} v(xc8.n4)={vdd-0.3} v(xc8.n5)={vdd-0.3}
.ic v(COL9)={vdd-vmid} v(xc9.n1)={vdd-vmid} v(xc9.n2)={vdd-vmid} v(xc9.n3)={vdd-vmid} v(xc9.n4)={vdd-vmid} v(xc9.n5)={vdd-vmid}
.ic v(COL10)={vdd-0.3} v(xc10.n1)={vdd-0.3} v(xc10.n2)={vdd-0.3} v(xc10.n3)={vdd-0.3} v(xc10.n4)={vdd-0.3} v(xc10.n5)={vdd-0.3}
.ic v(COL11)=0.3 v(xc11.n1)=0.3 v(xc11.n2)=0.3 v(xc11.n3)=0.3 v(xc11.n4)=0.3 v(xc11.n5)=0.3
.ic v(COL12)={vdd-0.3} v(xc12.n1)={vdd-0.3} v(xc12.n2)={vdd-0.3} v(xc12.n3)={vdd-0.3} v(xc12.n4)={vdd-0.3} v(xc12.n5)={vdd-0.3}

.control
set num_threads=1
set wr_singlescale=0
* the 5 V select pairs (gate k's S and SB, inside the channel) say when each gate is off
save v(lvl) v(SEL1) v(COL1) v(xc1.n1) v(xc1.n2) v(xc1.n3) v(xc1.n4) v(xc1.n5) v(SEL2) v(COL2) v(xc2.n1) v(xc2.n2) v(xc2.n3) v(xc2.n4) v(xc2.n5) v(SEL3) v(COL3) v(xc3.n1) v(xc3.n2) v(xc3.n3) v(xc3.n4) v(xc3.n5) v(SEL4) v(COL4) v(xc4.n1) v(xc4.n2) v(xc4.n3) v(xc4.n4) v(xc4.n5) v(SEL5) v(COL5) v(xc5.n1) v(xc5.n2) v(xc5.n3) v(xc5.n4) v(xc5.n5) v(SEL6) v(COL6) v(xc6.n1) v(xc6.n2) v(xc6.n3) v(xc6.n4) v(xc6.n5) v(SEL7) v(COL7) v(xc7.n1) v(xc7.n2) v(xc7.n3) v(xc7.n4) v(xc7.n5) v(SEL8) v(COL8) v(xc8.n1) v(xc8.n2) v(xc8.n3) v(xc8.n4) v(xc8.n5) v(SEL9) v(COL9) v(xc9.n1) v(xc9.n2) v(xc9.n3) v(xc9.n4) v(xc9.n5) v(SEL10) v(COL10) v(xc10.n1) v(xc10.n2) v(xc10.n3) v(xc10.n4) v(xc10.n5) v(SEL11) v(COL11) v(xc11.n1) v(xc11.n2) v(xc11.n3) v(xc11.n4) v(xc11.n5) v(SEL12) v(COL12) v(xc12.n1) v(xc12.n2) v(xc12.n3) v(xc12.n4) v(xc12.n5) v(xdut.xch.s1) v(xdut.xch.sb1) v(xdut.xch.s2) v(xdut.xch.sb2) v(xdut.xch.s3) v(xdut.xch.sb3) v(xdut.xch.s4) v(xdut.xch.sb4) v(xdut.xch.s5) v(xdut.xch.sb5) v(xdut.xch.s6) v(xdut.xch.sb6) v(xdut.xch.s7) v(xdut.xch.sb7) v(xdut.xch.s8) v(xdut.xch.sb8) v(xdut.xch.s9) v(xdut.xch.sb9) v(xdut.xch.s10) v(xdut.xch.sb10) v(xdut.xch.s11) v(xdut.xch.sb11) v(xdut.xch.s12) v(xdut.xch.sb12)
* column 12's select falls at 17.82 us and its gate is off a few ns later: run 0.3 us past that, and margin
tran 5n 18.3u
let mean1 = (v(xc1.n1)+v(xc1.n2)+v(xc1.n3)+v(xc1.n4)+v(xc1.n5))/5
let mean2 = (v(xc2.n1)+v(xc2.n2)+v(xc2.n3)+v(xc2.n4)+v(xc2.n5))/5
let mean3 = (v(xc3.n1)+v(xc3.n2)+v(xc3.n3)+v(xc3.n4)+v(xc3.n5))/5
let mean4 = (v(xc4.n1)+v(xc4.n2)+v(xc4.n3)+v(xc4.n4)+v(xc4.n5))/5
let mean5 = (v(xc5.n1)+v(xc5.n2)+v(xc5.n3)+v(xc5.n4)+v(xc5.n5))/5
let mean6 = (v(xc6.n1)+v(xc6.n2)+v(xc6.n3)+v(xc6.n4)+v(xc6.n5))/5
let mean7 = (v(xc7.n1)+v(xc7.n2)+v(xc7.n3)+v(xc7.n4)+v(xc7.n5))/5
let mean8 = (v(xc8.n1)+v(xc8.n2)+v(xc8.n3)+v(xc8.n4)+v(xc8.n5))/5
let mean9 = (v(xc9.n1)+v(xc9.n2)+v(xc9.n3)+v(xc9.n4)+v(xc9.n5))/5
let mean10 = (v(xc10.n1)+v(xc10.n2)+v(xc10.n3)+v(xc10.n4)+v(xc10.n5))/5
let mean11 = (v(xc11.n1)+v(xc11.n2)+v(xc11.n3)+v(xc11.n4)+v(xc11.n5))/5
let mean12 = (v(xc12.n1)+v(xc12.n2)+v(xc12.n3)+v(xc12.n4)+v(xc12.n5))/5
wrdata line.dat v(lvl) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7) v(COL8) v(COL9) v(COL10) v(COL11) v(COL12) mean1 mean2 mean3 mean4 mean5 mean6 mean7 mean8 mean9 mean10 mean11 mean12 v(xdut.xch.s1) v(xdut.xch.sb1) v(xdut.xch.s2) v(xdut.xch.sb2) v(xdut.xch.s3) v(xdut.xch.sb3) v(xdut.xch.s4) v(xdut.xch.sb4) v(xdut.xch.s5) v(xdut.xch.sb5) v(xdut.xch.s6) v(xdut.xch.sb6) v(xdut.xch.s7) v(xdut.xch.sb7) v(xdut.xch.s8) v(xdut.xch.sb8) v(xdut.xch.s9) v(xdut.xch.sb9) v(xdut.xch.s10) v(xdut.xch.sb10) v(xdut.xch.s11) v(xdut.xch.sb11) v(xdut.xch.s12) v(xdut.xch.sb12)
.endc
.end
