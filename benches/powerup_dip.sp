powerup_dip: whole channel, a VDDA dip to 3 V and back while a column is driven; IMON and the column after it
* Stimulus: from the operating point at VDDA {vdd} (PD low, fast mode, boost off, SEL1 on, tap at mid-scale),
* VDDA falls to 3 V in 1 us at 5 us, stays there 10 us and returns in 1 us; 45 us follow. VDDD stays up.
* Load: column 1 (5 x 3 kOhm, 4 pF); trim code 8 from kit tie cells; IMON held at VDDA/2 through an ammeter.
* Corner use: tt, ss_cold, ff_hot (R9). Figures by benches/post_powerup.py dip.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param p_sel1=1 p_boost=0 p_eco=0
.param vmid={0.3+128*(vdd-0.6)/255} vdip=3.0 t_dip=5u
Vdda VDDA 0 PWL(0 {vdd} {t_dip} {vdd} {t_dip+1u} {vdip} {t_dip+11u} {vdip} {t_dip+12u} {vdd})
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 0
Ehalf imon_hold 0 VDDA 0 0.5
Vimon imon_hold IMON 0
Vlvl lvl 0 {vmid}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column
.ic v(COL1)={vmid} v(xc1.n1)={vmid} v(xc1.n2)={vmid} v(xc1.n3)={vmid} v(xc1.n4)={vmid} v(xc1.n5)={vmid}

.control
set num_threads=1
save v(VDDA) v(lvl) v(COL1) v(xdut.xch.s1) v(xdut.xch.pd_h) i(Vimon)
tran 10n 62u
let imon = i(Vimon)
wrdata powerup_dip.dat v(VDDA) v(lvl) v(COL1) v(xdut.xch.s1) v(xdut.xch.pd_h) imon
.endc
.end
