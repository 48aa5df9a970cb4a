powerup_trim: whole channel, reference start-up from a dead supply at trim code {code}; t_us, iref_ua
* Stimulus: as the startup bench (VDDD up, PD high, VDDA from 0 V in 1 us, every node at 0 V), with the trim pins
* at code {code} (0 and 15: the ends of the trim) from kit buffers on VDDD. IMON held at VDDA/2 through an ammeter.
* Corner use: tt, ss_cold, ff_hot (R9). Figures by benches/post_startup.py: t_us from the ramp's end, iref_ua.
.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice

.param p_sel1=0 p_boost=0 p_eco=0 tr=1u
* the code's bits, each 0 or 1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
Vdda VDDA 0 PWL(0 0 {tr} {vdd})
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 {vddd}
Ehalf imon_hold 0 VDDA 0 0.5
Vimon imon_hold IMON 0
Vlvl lvl 0 0
Xtap lvl VIN VSS tap
Va_t0 a_t0 0 {b0*vddd}
Va_t1 a_t1 0 {b1*vddd}
Va_t2 a_t2 0 {b2*vddd}
Va_t3 a_t3 0 {b3*vddd}
Xbt0 a_t0 VSS VSS VDDD VDDD TRIM0 sky130_fd_sc_hd__buf_2
Xbt1 a_t1 VSS VSS VDDD VDDD TRIM1 sky130_fd_sc_hd__buf_2
Xbt2 a_t2 VSS VSS VDDD VDDD TRIM2 sky130_fd_sc_hd__buf_2
Xbt3 a_t3 VSS VSS VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_2
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
Xc1 COL1 VSS panel_column

.control
set num_threads=1
save i(Vimon) v(VDDA) v(xdut.xch.t0_h) v(xdut.xch.t1_h) v(xdut.xch.t2_h) v(xdut.xch.t3_h)
tran 5n 61u uic
let imon = i(Vimon)
wrdata startup.dat v(VDDA) imon
* the code the reference sees at the end: each shifted trim bit against VDDA/2
let last = length(imon) - 1
let half = v(VDDA)[last] / 2
let code_seen = (v(xdut.xch.t0_h)[last] gt half) + 2*(v(xdut.xch.t1_h)[last] gt half) + 4*(v(xdut.xch.t2_h)[last] gt half) + 8*(v(xdut.xch.t3_h)[last] gt half)
echo "code = $&code_seen"
.endc
.end
