powerup_pd: whole channel, PD raised in the middle of a slot with the select still on; the column holds
* Stimulus: from the operating point (PD low, fast mode, boost off, SEL1 on, column at the tap's level), the tap
* steps by a full scale at 1 us (up if {up} = 1, else down; 20 ns edges) and PD rises 0.6 us later, mid-slot;
* SEL1 stays on, so the column hangs on the powered-down output for 10 us (a reset would open it with PD).
* Load: column 1 (5 x 3 kOhm, 4 pF); trim code 8 from kit tie cells; IMON held at VDDA/2 through an ammeter.
* Corner use: tt, ss_cold, ff_hot. Figures by benches/post_powerup.py pd.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param p_sel1=1 p_boost=0 p_eco=0
.param vlo=0.3 vhi={vdd-0.3} vfrom={up > 0.5 ? vlo : vhi} vto={up > 0.5 ? vhi : vlo}
.param t_step=1u t_pd={1u+0.6u}
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 PWL(0 0 {t_pd} 0 {t_pd+1n} {vddd})
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
Vlvl lvl 0 PWL(0 {vfrom} {t_step} {vfrom} {t_step+20n} {vto})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column
.ic v(COL1)={vfrom} v(xc1.n1)={vfrom} v(xc1.n2)={vfrom} v(xc1.n3)={vfrom} v(xc1.n4)={vfrom} v(xc1.n5)={vfrom}

.control
set num_threads=1
save v(PD) v(lvl) v(COL1) v(xc1.n1) v(xc1.n2) v(xc1.n3) v(xc1.n4) v(xc1.n5)
tran 5n 11.8u
let mean1 = (v(xc1.n1)+v(xc1.n2)+v(xc1.n3)+v(xc1.n4)+v(xc1.n5))/5
wrdata powerup_pd.dat v(PD) v(lvl) v(COL1) mean1
.endc
.end
