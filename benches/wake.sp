wake: whole channel, wake-up from the PD pin to mid-scale within 10 mV on a loaded column; t_us
* Stimulus: SEL1 on, boost off, mode {eco}. Run 1: column settled at 0.3 V, PD high for 10 us (the longest
* blanking) while the tap moves to mid-scale, then PD falls (R4). Run 2: from the fully settled DC state with
* PD high (a blanking of any length: every floating net at its DC value), tap at mid-scale, then PD falls.
* Figures by benches/post_wake.py: t_us for each run; pd_ua, the VDDA current settled in power-down (run 2).
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param p_sel1=1 p_boost=0 p_eco={eco}
.param vlo=0.3 vmid={0.3+128*(vdd-0.6)/255}
* dcstart = 0: run 1 (10 us of power-down); 1: run 2 (from the DC state with PD high)
.param dcstart=0
.param tpd_up=0.5u tpd_dn={dcstart > 0.5 ? 1.5u : 10.5u} vstart={dcstart > 0.5 ? vmid : vlo}
.csparam tstop={tpd_dn+4u}
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 PWL(0 {dcstart*vddd} {tpd_up} {dcstart*vddd} {tpd_up+1n} {vddd} {tpd_dn} {vddd} {tpd_dn+1n} 0)
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
* the tap moves to mid-scale 0.5 us into the power-down
Vlvl lvl 0 PWL(0 {vstart} {tpd_up+0.5u} {vstart} {tpd_up+0.52u} {vmid})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column
.ic v(COL1)=0.3 v(xc1.n1)=0.3 v(xc1.n2)=0.3 v(xc1.n3)=0.3 v(xc1.n4)=0.3 v(xc1.n5)=0.3

.control
set num_threads=1
save v(PD) v(COL1) v(lvl) i(Vdda)
tran 5n $&tstop
wrdata wake_blank.dat v(PD) v(COL1) v(lvl)
alterparam dcstart=1
reset
save v(PD) v(COL1) v(lvl) i(Vdda)
tran 5n $&tstop
let idda = -i(Vdda)
wrdata wake_dc.dat v(PD) v(COL1) v(lvl) idda
.endc
.end
