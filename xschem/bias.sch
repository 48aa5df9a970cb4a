v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bias generator of the channel's buffer. Mirrors the reference's IOUT (1 uA) into four bias nets:} -1200 -1360 0 0 0.3 0.3 {}
T {vb_p (PMOS sources, 2 uA a W/L 4/4 unit), vb_n (NMOS sources, 2 uA a unit), vb_nc and vb_pc (cascode gates).} -1200 -1320 0 0 0.3 0.3 {}
T {ECO opens half of the master mirror, so every branch fed from vb_p or vb_n halves (economy).} -1200 -1280 0 0 0.3 0.3 {}
T {BOOST acts in the buffer: its parallel tail, folding and class-AB units hang on these same nets, one ratio (x3, R3).} -1200 -1240 0 0 0.3 0.3 {}
T {PD opens the master mirror's series switches; the IIN diode stays on and a trickle device keeps 20-50 nA in the vb_p} -1200 -1200 0 0 0.3 0.3 {}
T {diode, so every net rests at its weak-inversion level, a few hundred mV from its working voltage, for a power-down of any} -1200 -1160 0 0 0.3 0.3 {}
T {length (R4), and the buffer's own series switches cut its branches. Fast: about 10 uA from VDDA; PD: the trickle and its copies.} -1200 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -1040 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1160 -1000 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1160 -960 0 0 {name=p3 lab=IIN}
C {ipin.sym} -1160 -880 0 0 {name=p5 lab=PDBH}
C {ipin.sym} -1160 -720 0 0 {name=p9 lab=ECOBH}
C {opin.sym} -1160 -680 0 0 {name=p10 lab=vb_n}
C {opin.sym} -1160 -640 0 0 {name=p11 lab=vb_p}
C {opin.sym} -1160 -600 0 0 {name=p12 lab=vb_nc}
C {opin.sym} -1160 -560 0 0 {name=p13 lab=vb_pc}
T {input diode: stays on in PD, so the reference's current keeps flowing and the mirrors' input is ready (R4)} -1200 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MNI L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l_MNI_t lab=IIN}
C {lab_pin.sym} -20 -100 0 1 {name=l_MNI_g lab=IIN}
C {lab_pin.sym} 20 -70 0 0 {name=l_MNI_b lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l_MNI_k lab=VSS}
T {MNI: W/L 4/4, the NMOS unit of every mirror here; L 4 for matching and output resistance} 60 -110 0 0 0.2 0.2 {}
T {master mirror into the vb_p diode: 2 + 2 uA fast; ECO opens the second half, PD both} -1200 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MM1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l_MM1_t lab=vb_p}
C {lab_pin.sym} -20 340 0 1 {name=l_MM1_g lab=IIN}
C {lab_pin.sym} 20 370 0 0 {name=l_MM1_b lab=sm1}
C {lab_pin.sym} 20 340 0 0 {name=l_MM1_k lab=VSS}
T {MM1: two units: 2 uA, on in both modes} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 340 0 0 {name=SM1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 310 0 0 {name=l_SM1_t lab=sm1}
C {lab_pin.sym} 1080 340 0 1 {name=l_SM1_g lab=PDBH}
C {lab_pin.sym} 1120 370 0 0 {name=l_SM1_b lab=VSS}
C {lab_pin.sym} 1120 340 0 0 {name=l_SM1_k lab=VSS}
T {SM1: PD series switch, W/L 2/0.5: a few mV at 2 uA} 1160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 340 0 0 {name=MM2 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 310 0 0 {name=l_MM2_t lab=vb_p}
C {lab_pin.sym} 2180 340 0 1 {name=l_MM2_g lab=IIN}
C {lab_pin.sym} 2220 370 0 0 {name=l_MM2_b lab=sm2}
C {lab_pin.sym} 2220 340 0 0 {name=l_MM2_k lab=VSS}
T {MM2: two units: 2 uA, the half that economy removes} 2260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=SM2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_SM2_t lab=sm2}
C {lab_pin.sym} -20 560 0 1 {name=l_SM2_g lab=PDBH}
C {lab_pin.sym} 20 590 0 0 {name=l_SM2_b lab=se2}
C {lab_pin.sym} 20 560 0 0 {name=l_SM2_k lab=VSS}
T {SM2: PD series switch} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 560 0 0 {name=SE2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l_SE2_t lab=se2}
C {lab_pin.sym} 1080 560 0 1 {name=l_SE2_g lab=ECOBH}
C {lab_pin.sym} 1120 590 0 0 {name=l_SE2_b lab=VSS}
C {lab_pin.sym} 1120 560 0 0 {name=l_SE2_k lab=VSS}
T {SE2: ECO series switch: opens in economy, halving every branch} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 560 0 0 {name=MTK L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l_MTK_t lab=vb_p}
C {lab_pin.sym} 2180 560 0 1 {name=l_MTK_g lab=IIN}
C {lab_pin.sym} 2220 590 0 0 {name=l_MTK_b lab=VSS}
C {lab_pin.sym} 2220 560 0 0 {name=l_MTK_k lab=VSS}
T {MTK: trickle, W/L 0.42/20 (the kit's longest): 20-50 nA from IIN, keeps the diodes alive in PD (about 1 % of the fast current)} 2260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MPD L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_MPD_t lab=VDDA}
C {lab_pin.sym} -20 780 0 1 {name=l_MPD_g lab=vb_p}
C {lab_pin.sym} 20 810 0 0 {name=l_MPD_b lab=vb_p}
C {lab_pin.sym} 20 780 0 0 {name=l_MPD_k lab=VDDA}
T {MPD: vb_p diode, two W/L 4/4 units at 4 uA: each PMOS unit on vb_p copies 2 uA (1 in economy)} 60 770 0 0 0.2 0.2 {}
T {vb_n: NMOS diode fed from one PMOS unit (a trickle of it in PD)} -1200 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1220 0 0 {name=MPN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l_MPN_t lab=VDDA}
C {lab_pin.sym} -20 1220 0 1 {name=l_MPN_g lab=vb_p}
C {lab_pin.sym} 20 1250 0 0 {name=l_MPN_b lab=vb_n}
C {lab_pin.sym} 20 1220 0 0 {name=l_MPN_k lab=VDDA}
T {MPN: one unit: 2 uA fast} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1220 0 0 {name=MND L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1190 0 0 {name=l_MND_t lab=vb_n}
C {lab_pin.sym} 1080 1220 0 1 {name=l_MND_g lab=vb_n}
C {lab_pin.sym} 1120 1250 0 0 {name=l_MND_b lab=VSS}
C {lab_pin.sym} 1120 1220 0 0 {name=l_MND_k lab=VSS}
T {MND: vb_n diode, W/L 4/4 at 2 uA: each NMOS unit on vb_n copies 2 uA (1 in economy)} 1160 1210 0 0 0.2 0.2 {}
T {cascode gate biases, 2 uA each (a trickle in PD)} -1200 1420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1660 0 0 {name=MPC1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l_MPC1_t lab=VDDA}
C {lab_pin.sym} -20 1660 0 1 {name=l_MPC1_g lab=vb_p}
C {lab_pin.sym} 20 1690 0 0 {name=l_MPC1_b lab=vb_nc}
C {lab_pin.sym} 20 1660 0 0 {name=l_MPC1_k lab=VDDA}
T {MPC1: one unit: 2 uA} 60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1660 0 0 {name=MNC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1630 0 0 {name=l_MNC1_t lab=vb_nc}
C {lab_pin.sym} 1080 1660 0 1 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 1120 1690 0 0 {name=l_MNC1_b lab=VSS}
C {lab_pin.sym} 1120 1660 0 0 {name=l_MNC1_k lab=VSS}
T {MNC1: vb_nc diode W/L 1/8: about 1.5-1.7 V, leaves the NMOS mirror about 0.4 V of Vds under the NMOS cascodes} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1660 0 0 {name=MNC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 0 {name=l_MNC2_t lab=vb_pc}
C {lab_pin.sym} 2180 1660 0 1 {name=l_MNC2_g lab=vb_n}
C {lab_pin.sym} 2220 1690 0 0 {name=l_MNC2_b lab=VSS}
C {lab_pin.sym} 2220 1660 0 0 {name=l_MNC2_k lab=VSS}
T {MNC2: one unit: 2 uA} 2260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1880 0 0 {name=MPC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l_MPC2_t lab=VDDA}
C {lab_pin.sym} -20 1880 0 1 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 20 1910 0 0 {name=l_MPC2_b lab=vb_pc}
C {lab_pin.sym} 20 1880 0 0 {name=l_MPC2_k lab=VDDA}
T {MPC2: vb_pc diode W/L 1/8: about VDDA - 2 V, leaves the folding sources about 0.6 V of Vsd} 60 1870 0 0 0.2 0.2 {}
T {wire estimates: each bias net runs to the buffer core, about 150 um of metal 2 at 0.1 fF/um} -1200 2080 0 0 0.35 0.35 {}
C {capa.sym} 0 2320 0 0 {name=CWP m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2290 0 0 {name=l_CWP_t lab=vb_p}
C {lab_pin.sym} 0 2350 0 0 {name=l_CWP_b lab=VSS}
T {CWP: wire estimate: vb_p to the buffer} 60 2310 0 0 0.2 0.2 {}
C {capa.sym} 1100 2320 0 0 {name=CWN m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 2290 0 0 {name=l_CWN_t lab=vb_n}
C {lab_pin.sym} 1100 2350 0 0 {name=l_CWN_b lab=VSS}
T {CWN: wire estimate: vb_n to the buffer} 1160 2310 0 0 0.2 0.2 {}
C {capa.sym} 2200 2320 0 0 {name=CWNC m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 2290 0 0 {name=l_CWNC_t lab=vb_nc}
C {lab_pin.sym} 2200 2350 0 0 {name=l_CWNC_b lab=VSS}
T {CWNC: wire estimate: vb_nc to the buffer} 2260 2310 0 0 0.2 0.2 {}
C {capa.sym} 0 2540 0 0 {name=CWPC m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2510 0 0 {name=l_CWPC_t lab=vb_pc}
C {lab_pin.sym} 0 2570 0 0 {name=l_CWPC_b lab=VSS}
T {CWPC: wire estimate: vb_pc to the buffer} 60 2530 0 0 0.2 0.2 {}
