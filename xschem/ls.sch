v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls: 1.8 V to 5 V cross-coupled level shifter, no static current. OUT = IN at VDDA level, OUTB its complement.} -600 -760 0 0 0.3 0.3 {}
T {Power-up with VDDD absent: skewed keepers make lat_outb track VDDA, so OUT comes up LOW. With VDDD up the input decides.} -600 -720 0 0 0.3 0.3 {}
T {All devices g5v0d10v5. Sizes checked at ss -40 C, VDDA 5.5 V, VDDD 1.62 V (weakest pull-down against the strongest pull-up).} -600 -680 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -560 -480 0 0 {name=p3 lab=VSS}
C {ipin.sym} -560 -440 0 0 {name=p4 lab=IN}
C {opin.sym} -560 -400 0 0 {name=p5 lab=OUT}
C {opin.sym} -560 -360 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l_MPI_S lab=VDDD}
C {lab_pin.sym} -220 -400 0 1 {name=l_MPI_G lab=IN}
C {lab_pin.sym} -180 -370 0 0 {name=l_MPI_D lab=in_n}
C {lab_pin.sym} -180 -400 0 0 {name=l_MPI_B lab=VDDD}
T {MPI W/L 2/0.5: VDDD inverter for the second write device; 2x the nfet for a balanced trip at 1.62 V} -140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l_MNI_D lab=in_n}
C {lab_pin.sym} -220 -200 0 1 {name=l_MNI_G lab=IN}
C {lab_pin.sym} -180 -170 0 0 {name=l_MNI_S lab=VSS}
C {lab_pin.sym} -180 -200 0 0 {name=l_MNI_B lab=VSS}
T {MNI W/L 1/0.5: drives 6 um of gate (about 10 fF): under 0.3 ns at ss -40 C} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MNA L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l_MNA_D lab=lat_outb}
C {lab_pin.sym} 180 -200 0 1 {name=l_MNA_G lab=IN}
C {lab_pin.sym} 220 -170 0 0 {name=l_MNA_S lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l_MNA_B lab=VSS}
T {MNA W/L 6/0.5: write: 490 uA at 1.62 V gate, ss -40 C, against 88 uA of MPA at 5.5 V (5.6x)} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=MNB L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MNB_D lab=lat_out}
C {lab_pin.sym} 580 -200 0 1 {name=l_MNB_G lab=in_n}
C {lab_pin.sym} 620 -170 0 0 {name=l_MNB_S lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l_MNB_B lab=VSS}
T {MNB W/L 6/0.5: write, the same as MNA: equal edges} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l_MPA_S lab=VDDA}
C {lab_pin.sym} 180 -400 0 1 {name=l_MPA_G lab=lat_out}
C {lab_pin.sym} 220 -370 0 0 {name=l_MPA_D lab=lat_outb}
C {lab_pin.sym} 220 -400 0 0 {name=l_MPA_B lab=VDDA}
T {MPA W/L 0.42/1: weak pull-up: min W, L 1 keeps the write ratio 5.6x at 5.5 V; full Vgs once the other side is low} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l_MPB_S lab=VDDA}
C {lab_pin.sym} 580 -400 0 1 {name=l_MPB_G lab=lat_outb}
C {lab_pin.sym} 620 -370 0 0 {name=l_MPB_D lab=lat_out}
C {lab_pin.sym} 620 -400 0 0 {name=l_MPB_B lab=VDDA}
T {MPB W/L 0.42/1: the same as MPA} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MKA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MKA_D lab=lat_outb}
C {lab_pin.sym} 180 0 0 1 {name=l_MKA_G lab=lat_out}
C {lab_pin.sym} 220 30 0 0 {name=l_MKA_S lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l_MKA_B lab=VSS}
T {MKA W/L 0.42/4: weak keeper, L 4: closes the latch (no both-high state) without setting the power-up side} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MKB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MKB_D lab=lat_out}
C {lab_pin.sym} 580 0 0 1 {name=l_MKB_G lab=lat_outb}
C {lab_pin.sym} 620 30 0 0 {name=l_MKB_S lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MKB_B lab=VSS}
T {MKB W/L 1/0.5: strong keeper: makes this node the low one as VDDA ramps with no VDDD (1 ms ramp, ss to ff, 10 mismatch seeds)} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MP1A L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l_MP1A_S lab=VDDA}
C {lab_pin.sym} 980 -400 0 1 {name=l_MP1A_G lab=lat_outb}
C {lab_pin.sym} 1020 -370 0 0 {name=l_MP1A_D lab=drv_outb}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MP1A_B lab=VDDA}
T {MP1A W/L 2/0.5: first buffer stage: small (about 5 fF) so the latch node moves fast} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MN1A L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MN1A_D lab=drv_outb}
C {lab_pin.sym} 980 -200 0 1 {name=l_MN1A_G lab=lat_outb}
C {lab_pin.sym} 1020 -170 0 0 {name=l_MN1A_S lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MN1A_B lab=VSS}
T {MN1A W/L 0.84/0.5: first stage nfet, 2.4x weaker than its pfet for a mid trip} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MP2A L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l_MP2A_S lab=VDDA}
C {lab_pin.sym} 1380 -400 0 1 {name=l_MP2A_G lab=drv_outb}
C {lab_pin.sym} 1420 -370 0 0 {name=l_MP2A_D lab=OUTB}
C {lab_pin.sym} 1420 -400 0 0 {name=l_MP2A_B lab=VDDA}
T {MP2A W/L 10/0.5: output: 0.3 pF of switch gates, edge about 1 ns at ss -40 C 4.5 V} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MN2A L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l_MN2A_D lab=OUTB}
C {lab_pin.sym} 1380 -200 0 1 {name=l_MN2A_G lab=drv_outb}
C {lab_pin.sym} 1420 -170 0 0 {name=l_MN2A_S lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l_MN2A_B lab=VSS}
T {MN2A W/L 4/0.5: output nfet, matched to MP2A's edge} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MP1B_S lab=VDDA}
C {lab_pin.sym} 980 0 0 1 {name=l_MP1B_G lab=lat_out}
C {lab_pin.sym} 1020 30 0 0 {name=l_MP1B_D lab=drv_out}
C {lab_pin.sym} 1020 0 0 0 {name=l_MP1B_B lab=VDDA}
T {MP1B W/L 2/0.5: the same as MP1A: equal load on both latch nodes} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MN1B L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l_MN1B_D lab=drv_out}
C {lab_pin.sym} 980 200 0 1 {name=l_MN1B_G lab=lat_out}
C {lab_pin.sym} 1020 230 0 0 {name=l_MN1B_S lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l_MN1B_B lab=VSS}
T {MN1B W/L 0.84/0.5: the same as MN1A} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP2B L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MP2B_S lab=VDDA}
C {lab_pin.sym} 1380 0 0 1 {name=l_MP2B_G lab=drv_out}
C {lab_pin.sym} 1420 30 0 0 {name=l_MP2B_D lab=OUT}
C {lab_pin.sym} 1420 0 0 0 {name=l_MP2B_B lab=VDDA}
T {MP2B W/L 10/0.5: the same as MP2A} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MN2B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l_MN2B_D lab=OUT}
C {lab_pin.sym} 1380 200 0 1 {name=l_MN2B_G lab=drv_out}
C {lab_pin.sym} 1420 230 0 0 {name=l_MN2B_S lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l_MN2B_B lab=VSS}
T {MN2B W/L 4/0.5: the same as MN2A} 1460 190 0 0 0.2 0.2 {}
