buffer_loop: the drawn buffer alone in unity gain, loop gain at the feedback wire by Tian's double injection; pm_deg
* One level of the project's cells around the buffer, as spice/channel.spice builds them, without the demultiplexer
* level: trim code 8 from kit tie cells through level shifters into the reference, the bias generator, level shifters
* for PD, BOOST and ECO (kit buffers on VDDD drive them), the buffer. Mode {eco}, BOOST held at {boost}; VIN through
* the DAC tap's 20 kOhm at 0.3 + cmpos (VDDA - 0.6). Load as the channel's: gate 1 of the demultiplexer (closed if
* {column}, with one column behind it) and the other eleven gates held open, plus the channel level's wire estimates.
* Vinj (voltage) and Iinj (current) are injected where FB meets BUFOUT, one run each, as benches/loop.sp does.
* Figures by benches/post_loop.py (pm_deg, ugf_mhz) from loop_v.dat and loop_i.dat.
* the buffer's neighbours as schematics (the configuration lists the drawn buffer alone)
.include build/netlist/iref.spice
.include build/netlist/bias.spice
.include build/netlist/ls.spice
.include build/netlist/ls_hi.spice
.include build/netlist/tgate.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param cm={cmpos} p_sel1={column} p_boost={boost} p_pd=0 p_eco={eco}
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {0.3+cm*(vdd-0.6)}
Xtap lvl VIN VSS tap

* level shifters, 1.8 -> 5 V: select 1, boost, economy, power-down and the trim pins
Xls1  VDDA VDDD VSS SEL1  s1    sb1    ls
Xlsb  VDDA VDDD VSS BOOST bst_h bstb_h ls
Xlse  VDDA VDDD VSS ECO   eco_h ecob_h ls
Xlsp  VDDA VDDD VSS PD    pd_h  pdb_h  ls_hi
Xlst0 VDDA VDDD VSS TRIM0 t0_h  t0b_h  ls
Xlst1 VDDA VDDD VSS TRIM1 t1_h  t1b_h  ls
Xlst2 VDDA VDDD VSS TRIM2 t2_h  t2b_h  ls
Xlst3 VDDA VDDD VSS TRIM3 t3_h  t3b_h  ls

* reference and bias generator
Xiref VDDA VSS t0_h t1_h t2_h t3_h iref_out IMON iref
Xbias VDDA VSS iref_out pdb_h ecob_h vb_n vb_p vb_nc vb_pc bst_h bstb_h gsn gsp gan gap bias

* the buffer under test: unity-gain follower once FB meets BUFOUT
Xbuf VDDA VSS VIN FB BUFOUT pd_h pdb_h gan gap gsn gsp vb_n vb_p vb_nc vb_pc buffer

* its load: demultiplexer gate 1 with one column, gates 2-12 held open (select low, its complement high)
Xtg1  BUFOUT COL1  s1  sb1  VDDA VSS tgate
Xc1 COL1 VSS panel_column
Xtg2  BUFOUT COL2  VSS VDDA VDDA VSS tgate
Xtg3  BUFOUT COL3  VSS VDDA VDDA VSS tgate
Xtg4  BUFOUT COL4  VSS VDDA VDDA VSS tgate
Xtg5  BUFOUT COL5  VSS VDDA VDDA VSS tgate
Xtg6  BUFOUT COL6  VSS VDDA VDDA VSS tgate
Xtg7  BUFOUT COL7  VSS VDDA VDDA VSS tgate
Xtg8  BUFOUT COL8  VSS VDDA VDDA VSS tgate
Xtg9  BUFOUT COL9  VSS VDDA VDDA VSS tgate
Xtg10 BUFOUT COL10 VSS VDDA VDDA VSS tgate
Xtg11 BUFOUT COL11 VSS VDDA VDDA VSS tgate
Xtg12 BUFOUT COL12 VSS VDDA VDDA VSS tgate

* wire estimates of the channel level (spice/channel.spice): BUFOUT past twelve gates, the feedback return,
* VIN from the tap, the reference's output, the select pair of gate 1
Cw_bufout BUFOUT VSS 60f
Cw_fb FB VSS 30f
Cw_vin VIN VSS 20f
Cw_iref iref_out VSS 20f
Cw_s1 s1 VSS 10f
Cw_sb1 sb1 VSS 10f

* the cut: FB = BUFOUT + Vinj; Iinj flows into BUFOUT
Vinj FB BUFOUT DC 0 AC 1
Iinj 0 BUFOUT DC 0 AC 0

.control
set num_threads=1
ac dec 40 1k 1G
wrdata loop_v.dat real(v(BUFOUT)) imag(v(BUFOUT))
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1k 1G
wrdata loop_i.dat real(i(Vinj)) imag(i(Vinj))
.endc
.end
