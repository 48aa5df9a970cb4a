* channel: one 5 V output channel of the LCD source driver (buffer, 1:12 demux, reference, bias, 19 level shifters).
* Ports: VDDA VDDD VSS VIN COL1..COL12 SEL1..SEL12 BOOST PD ECO TRIM0..TRIM3 IMON (channel_open adds FB BUFOUT).
* Assumes: 1.8 V logic pins from the sequencer's cells on VDDD; VIN from a DAC tap (about 20 kOhm); IMON held near VDDA/2.

.subckt channel_open VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON FB BUFOUT

* level shifters, 1.8 -> 5 V: selects, boost, economy and trim power up low (the sequencer's reset); PD powers up high (R9)
Xls1  VDDA VDDD VSS SEL1  s1  sb1  ls
Xls2  VDDA VDDD VSS SEL2  s2  sb2  ls
Xls3  VDDA VDDD VSS SEL3  s3  sb3  ls
Xls4  VDDA VDDD VSS SEL4  s4  sb4  ls
Xls5  VDDA VDDD VSS SEL5  s5  sb5  ls
Xls6  VDDA VDDD VSS SEL6  s6  sb6  ls
Xls7  VDDA VDDD VSS SEL7  s7  sb7  ls
Xls8  VDDA VDDD VSS SEL8  s8  sb8  ls
Xls9  VDDA VDDD VSS SEL9  s9  sb9  ls
Xls10 VDDA VDDD VSS SEL10 s10 sb10 ls
Xls11 VDDA VDDD VSS SEL11 s11 sb11 ls
Xls12 VDDA VDDD VSS SEL12 s12 sb12 ls
Xlsb  VDDA VDDD VSS BOOST bst_h bstb_h ls
Xlse  VDDA VDDD VSS ECO   eco_h ecob_h ls
Xlsp  VDDA VDDD VSS PD    pd_h  pdb_h  ls_hi
Xlst0 VDDA VDDD VSS TRIM0 t0_h  t0b_h  ls
Xlst1 VDDA VDDD VSS TRIM1 t1_h  t1b_h  ls
Xlst2 VDDA VDDD VSS TRIM2 t2_h  t2b_h  ls
Xlst3 VDDA VDDD VSS TRIM3 t3_h  t3b_h  ls

* reference (stays on in power-down): IOUT into the bias generator's diode, IMON to the pin
Xiref VDDA VSS t0_h t1_h t2_h t3_h iref_out IMON iref

* bias generator: ECO halves, PD opens the branches; its boost drivers turn BOOST into the buffer's switch gates:
* gsn, gsp (units, clamped and ramped off) and gan, gap (auxiliary pair, slowed off), a quiet release (notes/19)
Xbias VDDA VSS iref_out pdb_h ecob_h vb_n vb_p vb_nc vb_pc bst_h bstb_h gsn gsp gan gap bias

* buffer: unity-gain follower when FB is tied to BUFOUT
Xbuf VDDA VSS VIN FB BUFOUT pd_h pdb_h gan gap gsn gsp vb_n vb_p vb_nc vb_pc buffer

* demultiplexer: one gate a column
Xdmx BUFOUT COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 VDDA VSS demux12

* wire estimate: BUFOUT runs past twelve gates (about 600 um of metal 2, 0.1 fF/um)
Cw_bufout BUFOUT VSS 60f
* wire estimate: the feedback return from the demux end to the buffer's input (about 300 um)
Cw_fb FB VSS 30f
* wire estimate: VIN from the pad-side tap to the buffer's inputs (about 200 um)
Cw_vin VIN VSS 20f
* wire estimate: the reference's output to the bias generator (about 200 um)
Cw_iref iref_out VSS 20f
* wire estimate: each select pair from its shifter to its gate (about 100 um)
Cw_s1 s1 VSS 10f
Cw_s2 s2 VSS 10f
Cw_s3 s3 VSS 10f
Cw_s4 s4 VSS 10f
Cw_s5 s5 VSS 10f
Cw_s6 s6 VSS 10f
Cw_s7 s7 VSS 10f
Cw_s8 s8 VSS 10f
Cw_s9 s9 VSS 10f
Cw_s10 s10 VSS 10f
Cw_s11 s11 VSS 10f
Cw_s12 s12 VSS 10f
Cw_sb1 sb1 VSS 10f
Cw_sb2 sb2 VSS 10f
Cw_sb3 sb3 VSS 10f
Cw_sb4 sb4 VSS 10f
Cw_sb5 sb5 VSS 10f
Cw_sb6 sb6 VSS 10f
Cw_sb7 sb7 VSS 10f
Cw_sb8 sb8 VSS 10f
Cw_sb9 sb9 VSS 10f
Cw_sb10 sb10 VSS 10f
Cw_sb11 sb11 VSS 10f
Cw_sb12 sb12 VSS 10f
.ends channel_open

* channel: the IP, with the feedback wire closed
.subckt channel VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON
Xch VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON BUFOUT BUFOUT
+ channel_open
.ends channel
