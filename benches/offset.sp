offset: whole channel, input offset before trim, V(COL1) - V(tap level) at DC
* Stimulus: DC, fast mode, boost off, SEL1 on; tap level 0.3 + cmpos (VDDA - 0.6) behind 20 kOhm.
* Load: column 1 (5 x 3 kOhm, 4 pF); no current flows at DC, so V(COL1) is the buffer's output.
* Corner use: the locked row runs 50 fixed-seed mismatch samples at cmpos 0, 0.5 and 1.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param cm={cmpos} p_sel1=1 p_boost=0 p_pd=0 p_eco=0
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {0.3+cm*(vdd-0.6)}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column

.control
set num_threads=1
op
let vos = 1000*(v(COL1) - v(lvl))
echo "vos_mv = $&vos"
.endc
.end
