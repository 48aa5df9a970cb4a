* trim8: the trim pins at the reset code 8 (TRIM3 high, the others low) from kit tie cells on VDDD.
Xtie0 VSS VSS VDDD VDDD tie_nc0 TRIM0 sky130_fd_sc_hd__conb_1
Xtie1 VSS VSS VDDD VDDD tie_nc1 TRIM1 sky130_fd_sc_hd__conb_1
Xtie2 VSS VSS VDDD VDDD tie_nc2 TRIM2 sky130_fd_sc_hd__conb_1
Xtie3 VSS VSS VDDD VDDD TRIM3 tie_nc3 sky130_fd_sc_hd__conb_1
