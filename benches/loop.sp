loop: channel_open, loop gain at the feedback wire by Tian's double injection; pm_deg
* Stimulus: AC at the tap level 0.3 + cmpos (VDDA - 0.6); mode {eco}, BOOST held at {boost}; SEL1 on if {column},
* else every select open. Vinj (voltage) and Iinj (current) are injected where FB meets BUFOUT, one run each.
* Figures by benches/post_loop.py (pm_deg, ugf_mhz) from loop_v.dat and loop_i.dat.
.include spice/demux12.spice
.include spice/channel.spice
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
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON FB BUFOUT
+ channel_open
Xc1 COL1 VSS panel_column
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
