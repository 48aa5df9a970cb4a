startup: whole channel, reference start-up from a dead supply; t_us to IMON within 5% of final, iref_ua
* Stimulus: VDDD up, PD high (the PD pin held by its kit buffer), trim code 8 from tie cells; VDDA ramps
* from 0 V in {tramp} with every node at 0 V (uic). IMON is held at VDDA/2 through an ammeter.
* Figures by benches/post_startup.py: t_us from the ramp's end; iref_ua, the final IMON current (R9).
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice

.param p_sel1=0 p_boost=0 p_eco=0 tr={tramp}
.csparam tstop={tr+60u}
.csparam tstep={tr/200}
Vdda VDDA 0 PWL(0 0 {tr} {vdd})
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 {vddd}
Ehalf imon_hold 0 VDDA 0 0.5
Vimon imon_hold IMON 0
Vlvl lvl 0 0
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column

.control
set num_threads=1
save i(Vimon) v(VDDA)
tran $&tstep $&tstop uic
let imon = i(Vimon)
wrdata startup.dat v(VDDA) imon
.endc
.end
