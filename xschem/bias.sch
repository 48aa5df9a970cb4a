v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bias generator of the channel's buffer. Mirrors the reference's IOUT (1 uA) into four bias nets:} -1200 -1400 0 0 0.3 0.3 {}
T {vb_p (PMOS sources, 2 uA a W/L 4/4 unit), vb_n (NMOS sources, 2 uA a unit), vb_nc and vb_pc (cascode gates).} -1200 -1360 0 0 0.3 0.3 {}
T {ECO opens half of the master mirror, so every branch fed from vb_p or vb_n halves (economy).} -1200 -1320 0 0 0.3 0.3 {}
T {BOOST acts in the buffer: its parallel tail, folding and class-AB units hang on these same nets, one ratio (x3, R3).} -1200 -1280 0 0 0.3 0.3 {}
T {PD opens the master mirror's series switches; the IIN diode stays on and a trickle device keeps 20-50 nA in the vb_p} -1200 -1240 0 0 0.3 0.3 {}
T {diode, so every net rests at its weak-inversion level, a few hundred mV from its working voltage, for a power-down of any} -1200 -1200 0 0 0.3 0.3 {}
T {length (R4), and the buffer's own series switches cut its branches. Fast: about 10 uA from VDDA; PD: the trickle and its copies.} -1200 -1160 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -1080 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1160 -1040 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1160 -1000 0 0 {name=p3 lab=IIN}
C {ipin.sym} -1160 -960 0 0 {name=p4 lab=PDH}
C {ipin.sym} -1160 -920 0 0 {name=p5 lab=PDBH}
C {ipin.sym} -1160 -880 0 0 {name=p6 lab=BSTH}
C {ipin.sym} -1160 -840 0 0 {name=p7 lab=BSTBH}
C {ipin.sym} -1160 -800 0 0 {name=p8 lab=ECOH}
C {ipin.sym} -1160 -760 0 0 {name=p9 lab=ECOBH}
C {opin.sym} -1160 -720 0 0 {name=p10 lab=vb_n}
C {opin.sym} -1160 -680 0 0 {name=p11 lab=vb_p}
C {opin.sym} -1160 -640 0 0 {name=p12 lab=vb_nc}
C {opin.sym} -1160 -600 0 0 {name=p13 lab=vb_pc}
T {input diode: stays on in PD, so the reference's current keeps flowing and the mirrors' input is ready (R4)} -1200 -380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -140 0 0 {name=MNI L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l_MNI_t lab=IIN}
C {lab_pin.sym} -20 -140 0 1 {name=l_MNI_g lab=IIN}
C {lab_pin.sym} 20 -110 0 0 {name=l_MNI_b lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l_MNI_k lab=VSS}
T {MNI: W/L 4/4, the NMOS unit of every mirror here; L 4 for matching and output resistance} 60 -150 0 0 0.2 0.2 {}
T {master mirror into the vb_p diode: 2 + 2 uA fast; ECO opens the second half, PD both} -1200 60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MM1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MM1_t lab=vb_p}
C {lab_pin.sym} -20 300 0 1 {name=l_MM1_g lab=IIN}
C {lab_pin.sym} 20 330 0 0 {name=l_MM1_b lab=sm1}
C {lab_pin.sym} 20 300 0 0 {name=l_MM1_k lab=VSS}
T {MM1: two units: 2 uA, on in both modes} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=SM1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l_SM1_t lab=sm1}
C {lab_pin.sym} 1080 300 0 1 {name=l_SM1_g lab=PDBH}
C {lab_pin.sym} 1120 330 0 0 {name=l_SM1_b lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l_SM1_k lab=VSS}
T {SM1: PD series switch, W/L 2/0.5: a few mV at 2 uA} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=MM2 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l_MM2_t lab=vb_p}
C {lab_pin.sym} 2180 300 0 1 {name=l_MM2_g lab=IIN}
C {lab_pin.sym} 2220 330 0 0 {name=l_MM2_b lab=sm2}
C {lab_pin.sym} 2220 300 0 0 {name=l_MM2_k lab=VSS}
T {MM2: two units: 2 uA, the half that economy removes} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=SM2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_SM2_t lab=sm2}
C {lab_pin.sym} -20 520 0 1 {name=l_SM2_g lab=PDBH}
C {lab_pin.sym} 20 550 0 0 {name=l_SM2_b lab=se2}
C {lab_pin.sym} 20 520 0 0 {name=l_SM2_k lab=VSS}
T {SM2: PD series switch} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 520 0 0 {name=SE2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l_SE2_t lab=se2}
C {lab_pin.sym} 1080 520 0 1 {name=l_SE2_g lab=ECOBH}
C {lab_pin.sym} 1120 550 0 0 {name=l_SE2_b lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l_SE2_k lab=VSS}
T {SE2: ECO series switch: opens in economy, halving every branch} 1160 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 520 0 0 {name=MTK L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 490 0 0 {name=l_MTK_t lab=vb_p}
C {lab_pin.sym} 2180 520 0 1 {name=l_MTK_g lab=IIN}
C {lab_pin.sym} 2220 550 0 0 {name=l_MTK_b lab=VSS}
C {lab_pin.sym} 2220 520 0 0 {name=l_MTK_k lab=VSS}
T {MTK: trickle, W/L 0.42/20 (the kit's longest): 20-50 nA from IIN, keeps the diodes alive in PD (about 1 % of the fast current)} 2260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 740 0 0 {name=MPD L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l_MPD_t lab=VDDA}
C {lab_pin.sym} -20 740 0 1 {name=l_MPD_g lab=vb_p}
C {lab_pin.sym} 20 770 0 0 {name=l_MPD_b lab=vb_p}
C {lab_pin.sym} 20 740 0 0 {name=l_MPD_k lab=VDDA}
T {MPD: vb_p diode, two W/L 4/4 units at 4 uA: each PMOS unit on vb_p copies 2 uA (1 in economy)} 60 730 0 0 0.2 0.2 {}
T {vb_n: NMOS diode fed from one PMOS unit (a trickle of it in PD)} -1200 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1180 0 0 {name=MPN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l_MPN_t lab=VDDA}
C {lab_pin.sym} -20 1180 0 1 {name=l_MPN_g lab=vb_p}
C {lab_pin.sym} 20 1210 0 0 {name=l_MPN_b lab=vb_n}
C {lab_pin.sym} 20 1180 0 0 {name=l_MPN_k lab=VDDA}
T {MPN: one unit: 2 uA fast} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1180 0 0 {name=MND L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1150 0 0 {name=l_MND_t lab=vb_n}
C {lab_pin.sym} 1080 1180 0 1 {name=l_MND_g lab=vb_n}
C {lab_pin.sym} 1120 1210 0 0 {name=l_MND_b lab=VSS}
C {lab_pin.sym} 1120 1180 0 0 {name=l_MND_k lab=VSS}
T {MND: vb_n diode, W/L 4/4 at 2 uA: each NMOS unit on vb_n copies 2 uA (1 in economy)} 1160 1170 0 0 0.2 0.2 {}
T {cascode gate biases, 2 uA each (a trickle in PD)} -1200 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1620 0 0 {name=MPC1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_MPC1_t lab=VDDA}
C {lab_pin.sym} -20 1620 0 1 {name=l_MPC1_g lab=vb_p}
C {lab_pin.sym} 20 1650 0 0 {name=l_MPC1_b lab=vb_nc}
C {lab_pin.sym} 20 1620 0 0 {name=l_MPC1_k lab=VDDA}
T {MPC1: one unit: 2 uA} 60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1620 0 0 {name=MNC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1590 0 0 {name=l_MNC1_t lab=vb_nc}
C {lab_pin.sym} 1080 1620 0 1 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 1120 1650 0 0 {name=l_MNC1_b lab=VSS}
C {lab_pin.sym} 1120 1620 0 0 {name=l_MNC1_k lab=VSS}
T {MNC1: vb_nc diode W/L 1/8: about 1.5-1.7 V, leaves the NMOS mirror about 0.4 V of Vds under the NMOS cascodes} 1160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1620 0 0 {name=MNC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1590 0 0 {name=l_MNC2_t lab=vb_pc}
C {lab_pin.sym} 2180 1620 0 1 {name=l_MNC2_g lab=vb_n}
C {lab_pin.sym} 2220 1650 0 0 {name=l_MNC2_b lab=VSS}
C {lab_pin.sym} 2220 1620 0 0 {name=l_MNC2_k lab=VSS}
T {MNC2: one unit: 2 uA} 2260 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1840 0 0 {name=MPC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 0 {name=l_MPC2_t lab=VDDA}
C {lab_pin.sym} -20 1840 0 1 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 20 1870 0 0 {name=l_MPC2_b lab=vb_pc}
C {lab_pin.sym} 20 1840 0 0 {name=l_MPC2_k lab=VDDA}
T {MPC2: vb_pc diode W/L 1/8: about VDDA - 2 V, leaves the folding sources about 0.6 V of Vsd} 60 1830 0 0 0.2 0.2 {}
T {unused here: BSTH, BSTBH, ECOH and PDH enter for the buffer's switches and the plan's port list} -1200 2040 0 0 0.35 0.35 {}
