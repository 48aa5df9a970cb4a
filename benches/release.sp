release: whole channel, a settled column's movement as BOOST falls (the boost release, D13); move_mv
* Stimulus: slot sequencer (d_cosim) in mode {eco}; wake, then five slots of small steps (16 codes, 1/16 of the
* range): slot 1 mid-scale (code 128), slot 2 up to 144, slot 3 back to 128, slot 4 to code 16 (brings BUFOUT near
* the low rail; no figure), slot 5 down to code 0, onto the low rail. Each column is precharged to what it leaves.
* (A step onto the high rail is not in the set: there the buffer's last millivolts take past 0.4 of the slot, and the
* model bench's step set covers that rail.)
* Load: twelve 5 x (3 kOhm, 4 pF) columns. Figures by benches/post_release.py: for slots 2 and 3 (slot 5 a note), move_mv, the largest
* |V(COLk) - V(COLk at BOOST's fall)| from BOOST's fall to SELk's fall; the column must be within 2 mV of its
* level as BOOST falls (pre_mv, printed), else no figure.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/seq_pins.spice
.include benches/inc/trim8.spice

* code c at 0.3 + c (VDDA - 0.6)/255 V; slot 1 starts 3460 ns after time 0 (settle.sp)
.param lsb={(vdd-0.6)/255}
.param c128={0.3+128*lsb} c144={0.3+144*lsb} c0=0.3 c16={0.3+16*lsb} c255={vdd-0.3} c239={0.3+239*lsb}
.param mode={eco} tslot1=3460n tslot={(1+mode)*1.2u}
.csparam tstop={tslot1+5*tslot+100n}

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vls ls_a 0 PWL(0 0 190n 0 191n 1 230n 1 231n 0)
Veco eco_a 0 {mode}
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0

* the tap: an ideal level stepping 10 ns after each s_latch with 20 ns edges, behind 20 kOhm
Vlvl lvl 0 PWL(0 {c128}
+ {tslot1+tslot+10n} {c128} {tslot1+tslot+30n} {c144}
+ {tslot1+2*tslot+10n} {c144} {tslot1+2*tslot+30n} {c128}
+ {tslot1+3*tslot+10n} {c128} {tslot1+3*tslot+30n} {c16}
+ {tslot1+4*tslot+10n} {c16} {tslot1+4*tslot+30n} {c0})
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
.ic v(COL1)={c128} v(xc1.n1)={c128} v(xc1.n2)={c128} v(xc1.n3)={c128} v(xc1.n4)={c128} v(xc1.n5)={c128}
.ic v(COL2)={c128} v(xc2.n1)={c128} v(xc2.n2)={c128} v(xc2.n3)={c128} v(xc2.n4)={c128} v(xc2.n5)={c128}
.ic v(COL3)={c144} v(xc3.n1)={c144} v(xc3.n2)={c144} v(xc3.n3)={c144} v(xc3.n4)={c144} v(xc3.n5)={c144}
.ic v(COL4)={c128} v(xc4.n1)={c128} v(xc4.n2)={c128} v(xc4.n3)={c128} v(xc4.n4)={c128} v(xc4.n5)={c128}
.ic v(COL5)={c16} v(xc5.n1)={c16} v(xc5.n2)={c16} v(xc5.n3)={c16} v(xc5.n4)={c16} v(xc5.n5)={c16}
.ic v(COL6)={c128} v(xc6.n1)={c128} v(xc6.n2)={c128} v(xc6.n3)={c128} v(xc6.n4)={c128} v(xc6.n5)={c128}
.ic v(COL7)={c128} v(xc7.n1)={c128} v(xc7.n2)={c128} v(xc7.n3)={c128} v(xc7.n4)={c128} v(xc7.n5)={c128}
.ic v(COL8)={c128} v(xc8.n1)={c128} v(xc8.n2)={c128} v(xc8.n3)={c128} v(xc8.n4)={c128} v(xc8.n5)={c128}
.ic v(COL9)={c128} v(xc9.n1)={c128} v(xc9.n2)={c128} v(xc9.n3)={c128} v(xc9.n4)={c128} v(xc9.n5)={c128}
.ic v(COL10)={c128} v(xc10.n1)={c128} v(xc10.n2)={c128} v(xc10.n3)={c128} v(xc10.n4)={c128} v(xc10.n5)={c128}
.ic v(COL11)={c128} v(xc11.n1)={c128} v(xc11.n2)={c128} v(xc11.n3)={c128} v(xc11.n4)={c128} v(xc11.n5)={c128}
.ic v(COL12)={c128} v(xc12.n1)={c128} v(xc12.n2)={c128} v(xc12.n3)={c128} v(xc12.n4)={c128} v(xc12.n5)={c128}

.control
set num_threads=1
save v(lvl) v(BOOST) v(SEL2) v(SEL3) v(SEL5) v(COL2) v(COL3) v(COL5)
tran 2n $&tstop
wrdata release.dat v(lvl) v(BOOST) v(SEL2) v(SEL3) v(SEL5) v(COL2) v(COL3) v(COL5)
.endc
.end
