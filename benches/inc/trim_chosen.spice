* trim_chosen: the trim pins at the code the trim bench chooses at tt (27 C, VDDA 5.0 V, on IMON), as a tester
* trims a part: code 9 in CI's run of 07900c3 (trim.code at tt). When the reference changes, the one line
* below takes the code of the new run. The bits drive TRIM0..TRIM3 through kit buffers on VDDD.
.param trim_code=9
Va_t0 a_t0 0 {vddd*(trim_code - 2*floor(trim_code/2))}
Va_t1 a_t1 0 {vddd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Va_t2 a_t2 0 {vddd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Va_t3 a_t3 0 {vddd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Xbt0 a_t0 VSS VSS VDDD VDDD TRIM0 sky130_fd_sc_hd__buf_2
Xbt1 a_t1 VSS VSS VDDD VDDD TRIM1 sky130_fd_sc_hd__buf_2
Xbt2 a_t2 VSS VSS VDDD VDDD TRIM2 sky130_fd_sc_hd__buf_2
Xbt3 a_t3 VSS VSS VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_2
