v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: rail-to-rail class-AB unity-gain buffer. Complementary pairs fold into one summing circuit (PMOS cascodes above,} -1200 -1360 0 0 0.3 0.3 {}
T {NMOS cascodes and a mirror below), a floating current source MFP/MFN and a floating class-AB control MABP/MABN set the} -1200 -1320 0 0 0.3 0.3 {}
T {push-pull output MOP/MON; MIM Miller caps from OUT to the cascodes' sources. INN drives the mirror side (a1, b1), INP the output side.} -1200 -1280 0 0 0.3 0.3 {}
T {BOOST (BSTH): parallel tail, folding and class-AB bias units join in one ratio, x3 (R3), and the auxiliary pair MOPA/MONA} -1200 -1240 0 0 0.3 0.3 {}
T {joins the output through its switches. Units: every PMOS source a W/L 4/4 unit on vb_p (2 uA), every NMOS one on vb_n (2 uA).} -1200 -1200 0 0 0.3 0.3 {}
T {PD (PDH): series switches cut every branch, the class-AB nets and the output gates go to their off rails: OUT is high impedance.} -1200 -1160 0 0 0.3 0.3 {}
T {Fast, at rest: tails 8 uA each, folding sources 12 uA each, class-AB stacks 2 uA each, output near 16 uA on this schematic and near 19 uA on the drawn core (replicas at 1/8, notes/13 item 5); economy halves all.} -1200 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -1040 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1160 -1000 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1160 -960 0 0 {name=p3 lab=INP}
C {ipin.sym} -1160 -920 0 0 {name=p4 lab=INN}
C {opin.sym} -1160 -880 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1160 -840 0 0 {name=p6 lab=PDH}
C {ipin.sym} -1160 -800 0 0 {name=p7 lab=PDBH}
C {ipin.sym} -1160 -760 0 0 {name=p8 lab=BSTH}
C {ipin.sym} -1160 -720 0 0 {name=p9 lab=BSTBH}
C {ipin.sym} -1160 -680 0 0 {name=p10 lab=vb_n}
C {ipin.sym} -1160 -640 0 0 {name=p11 lab=vb_p}
C {ipin.sym} -1160 -600 0 0 {name=p12 lab=vb_nc}
C {ipin.sym} -1160 -560 0 0 {name=p13 lab=vb_pc}
T {NMOS input pair and its tail (8 uA, boost +16)} -1200 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN1 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l_MN1_t lab=a1}
C {lab_pin.sym} -20 -100 0 1 {name=l_MN1_g lab=INN}
C {lab_pin.sym} 20 -70 0 0 {name=l_MN1_b lab=tn}
C {lab_pin.sym} 20 -100 0 0 {name=l_MN1_k lab=VSS}
T {MN1: W/L 48/4: near weak inversion at 4 uA, so its gm outweighs the mirror's and the folding sources' (offset, R11); 192 um2} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MN2 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l_MN2_t lab=a2}
C {lab_pin.sym} 1080 -100 0 1 {name=l_MN2_g lab=INP}
C {lab_pin.sym} 1120 -70 0 0 {name=l_MN2_b lab=tn}
C {lab_pin.sym} 1120 -100 0 0 {name=l_MN2_k lab=VSS}
T {MN2: matched to MN1} 1160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MTN L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l_MTN_t lab=tn}
C {lab_pin.sym} 2180 -100 0 1 {name=l_MTN_g lab=vb_n}
C {lab_pin.sym} 2220 -70 0 0 {name=l_MTN_b lab=stn}
C {lab_pin.sym} 2220 -100 0 0 {name=l_MTN_k lab=VSS}
T {MTN: tail, four units: 8 uA} 2260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=STN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l_STN_t lab=stn}
C {lab_pin.sym} -20 120 0 1 {name=l_STN_g lab=PDBH}
C {lab_pin.sym} 20 150 0 0 {name=l_STN_b lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l_STN_k lab=VSS}
T {STN: PD series switch} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 120 0 0 {name=MTNB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l_MTNB_t lab=tn}
C {lab_pin.sym} 1080 120 0 1 {name=l_MTNB_g lab=vb_n}
C {lab_pin.sym} 1120 150 0 0 {name=l_MTNB_b lab=stnb}
C {lab_pin.sym} 1120 120 0 0 {name=l_MTNB_k lab=VSS}
T {MTNB: boost tail, eight units: +16 uA (x3, R3)} 1160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 120 0 0 {name=STNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l_STNB_t lab=stnb}
C {lab_pin.sym} 2180 120 0 1 {name=l_STNB_g lab=BSTH}
C {lab_pin.sym} 2220 150 0 0 {name=l_STNB_b lab=stn}
C {lab_pin.sym} 2220 120 0 0 {name=l_STNB_k lab=VSS}
T {STNB: boost switch} 2260 110 0 0 0.2 0.2 {}
T {PMOS input pair and its tail (8 uA, boost +16)} -1200 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MP1 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_MP1_t lab=tp}
C {lab_pin.sym} -20 560 0 1 {name=l_MP1_g lab=INN}
C {lab_pin.sym} 20 590 0 0 {name=l_MP1_b lab=b1}
C {lab_pin.sym} 20 560 0 0 {name=l_MP1_k lab=VDDA}
T {MP1: W/L 96/4: twice the NMOS width for a like gm near weak inversion; 384 um2} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 560 0 0 {name=MP2 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l_MP2_t lab=tp}
C {lab_pin.sym} 1080 560 0 1 {name=l_MP2_g lab=INP}
C {lab_pin.sym} 1120 590 0 0 {name=l_MP2_b lab=b2}
C {lab_pin.sym} 1120 560 0 0 {name=l_MP2_k lab=VDDA}
T {MP2: matched to MP1} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 560 0 0 {name=MTP L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l_MTP_t lab=stp}
C {lab_pin.sym} 2180 560 0 1 {name=l_MTP_g lab=vb_p}
C {lab_pin.sym} 2220 590 0 0 {name=l_MTP_b lab=tp}
C {lab_pin.sym} 2220 560 0 0 {name=l_MTP_k lab=VDDA}
T {MTP: tail, four units: 8 uA} 2260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=STP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_STP_t lab=VDDA}
C {lab_pin.sym} -20 780 0 1 {name=l_STP_g lab=PDH}
C {lab_pin.sym} 20 810 0 0 {name=l_STP_b lab=stp}
C {lab_pin.sym} 20 780 0 0 {name=l_STP_k lab=VDDA}
T {STP: PD series switch} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 780 0 0 {name=MTPB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l_MTPB_t lab=stpb}
C {lab_pin.sym} 1080 780 0 1 {name=l_MTPB_g lab=vb_p}
C {lab_pin.sym} 1120 810 0 0 {name=l_MTPB_b lab=tp}
C {lab_pin.sym} 1120 780 0 0 {name=l_MTPB_k lab=VDDA}
T {MTPB: boost tail, eight units: +16 uA} 1160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 780 0 0 {name=STPB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 750 0 0 {name=l_STPB_t lab=stp}
C {lab_pin.sym} 2180 780 0 1 {name=l_STPB_g lab=BSTBH}
C {lab_pin.sym} 2220 810 0 0 {name=l_STPB_b lab=stpb}
C {lab_pin.sym} 2220 780 0 0 {name=l_STPB_k lab=VDDA}
T {STPB: boost switch} 2260 770 0 0 0.2 0.2 {}
T {PMOS folding sources (12 uA each, boost +24 each): I_fold 1.5 I_tail in both states (R3)} -1200 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1220 0 0 {name=MF1 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l_MF1_t lab=sf}
C {lab_pin.sym} -20 1220 0 1 {name=l_MF1_g lab=vb_p}
C {lab_pin.sym} 20 1250 0 0 {name=l_MF1_b lab=a1}
C {lab_pin.sym} 20 1220 0 0 {name=l_MF1_k lab=VDDA}
T {MF1: six units of W/L 8/8 (the unit's W/L at four times its area, for matching): 12 uA} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1220 0 0 {name=MF2 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1190 0 0 {name=l_MF2_t lab=sf}
C {lab_pin.sym} 1080 1220 0 1 {name=l_MF2_g lab=vb_p}
C {lab_pin.sym} 1120 1250 0 0 {name=l_MF2_b lab=a2}
C {lab_pin.sym} 1120 1220 0 0 {name=l_MF2_k lab=VDDA}
T {MF2: matched to MF1} 1160 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1220 0 0 {name=SF L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1190 0 0 {name=l_SF_t lab=VDDA}
C {lab_pin.sym} 2180 1220 0 1 {name=l_SF_g lab=PDH}
C {lab_pin.sym} 2220 1250 0 0 {name=l_SF_b lab=sf}
C {lab_pin.sym} 2220 1220 0 0 {name=l_SF_k lab=VDDA}
T {SF: PD series switch of both} 2260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=MF1B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l_MF1B_t lab=sf1b}
C {lab_pin.sym} -20 1440 0 1 {name=l_MF1B_g lab=vb_p}
C {lab_pin.sym} 20 1470 0 0 {name=l_MF1B_b lab=a1}
C {lab_pin.sym} 20 1440 0 0 {name=l_MF1B_k lab=VDDA}
T {MF1B: boost, twelve units: +24 uA} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1440 0 0 {name=MF2B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1410 0 0 {name=l_MF2B_t lab=sf2b}
C {lab_pin.sym} 1080 1440 0 1 {name=l_MF2B_g lab=vb_p}
C {lab_pin.sym} 1120 1470 0 0 {name=l_MF2B_b lab=a2}
C {lab_pin.sym} 1120 1440 0 0 {name=l_MF2B_k lab=VDDA}
T {MF2B: boost, twelve units: +24 uA} 1160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1440 0 0 {name=SF1B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1410 0 0 {name=l_SF1B_t lab=sf}
C {lab_pin.sym} 2180 1440 0 1 {name=l_SF1B_g lab=BSTBH}
C {lab_pin.sym} 2220 1470 0 0 {name=l_SF1B_b lab=sf1b}
C {lab_pin.sym} 2220 1440 0 0 {name=l_SF1B_k lab=VDDA}
T {SF1B: boost switch} 2260 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1660 0 0 {name=SF2B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l_SF2B_t lab=sf}
C {lab_pin.sym} -20 1660 0 1 {name=l_SF2B_g lab=BSTBH}
C {lab_pin.sym} 20 1690 0 0 {name=l_SF2B_b lab=sf2b}
C {lab_pin.sym} 20 1660 0 0 {name=l_SF2B_k lab=VDDA}
T {SF2B: boost switch} 60 1650 0 0 0.2 0.2 {}
T {cascodes} -1200 1860 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MPC1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l_MPC1_t lab=a1}
C {lab_pin.sym} -20 2100 0 1 {name=l_MPC1_g lab=vb_pc}
C {lab_pin.sym} 20 2130 0 0 {name=l_MPC1_b lab=gpl}
C {lab_pin.sym} 20 2100 0 0 {name=l_MPC1_k lab=VDDA}
T {MPC1: PMOS cascode W/L 12/1: low Vov keeps a1 in saturation with the folding source} 60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2100 0 0 {name=MPC2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l_MPC2_t lab=a2}
C {lab_pin.sym} 1080 2100 0 1 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 1120 2130 0 0 {name=l_MPC2_b lab=gp}
C {lab_pin.sym} 1120 2100 0 0 {name=l_MPC2_k lab=VDDA}
T {MPC2: matched to MPC1} 1160 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2100 0 0 {name=MNC1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 0 {name=l_MNC1_t lab=gnl}
C {lab_pin.sym} 2180 2100 0 1 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 2220 2130 0 0 {name=l_MNC1_b lab=b1}
C {lab_pin.sym} 2220 2100 0 0 {name=l_MNC1_k lab=VSS}
T {MNC1: NMOS cascode W/L 6/1} 2260 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2320 0 0 {name=MNC2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2290 0 0 {name=l_MNC2_t lab=gn}
C {lab_pin.sym} -20 2320 0 1 {name=l_MNC2_g lab=vb_nc}
C {lab_pin.sym} 20 2350 0 0 {name=l_MNC2_b lab=b2}
C {lab_pin.sym} 20 2320 0 0 {name=l_MNC2_k lab=VSS}
T {MNC2: matched to MNC1} 60 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2320 0 0 {name=MB1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2290 0 0 {name=l_MB1_t lab=b1}
C {lab_pin.sym} 1080 2320 0 1 {name=l_MB1_g lab=gnl}
C {lab_pin.sym} 1120 2350 0 0 {name=l_MB1_b lab=sb}
C {lab_pin.sym} 1120 2320 0 0 {name=l_MB1_k lab=VSS}
T {MB1: bottom mirror W/L 12/4: 48 um2, its mismatch refers to the input nearly 1:1 at the low CM (R11)} 1160 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2320 0 0 {name=MB2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2290 0 0 {name=l_MB2_t lab=b2}
C {lab_pin.sym} 2180 2320 0 1 {name=l_MB2_g lab=gnl}
C {lab_pin.sym} 2220 2350 0 0 {name=l_MB2_b lab=sb}
C {lab_pin.sym} 2220 2320 0 0 {name=l_MB2_k lab=VSS}
T {MB2: matched to MB1} 2260 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2540 0 0 {name=SB L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2510 0 0 {name=l_SB_t lab=sb}
C {lab_pin.sym} -20 2540 0 1 {name=l_SB_g lab=PDBH}
C {lab_pin.sym} 20 2570 0 0 {name=l_SB_b lab=VSS}
C {lab_pin.sym} 20 2540 0 0 {name=l_SB_k lab=VSS}
T {SB: PD series switch of the mirror} 60 2530 0 0 0.2 0.2 {}
T {floating current source (left) and floating class-AB control (right)} -1200 2740 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2980 0 0 {name=MFP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2950 0 0 {name=l_MFP_t lab=gpl}
C {lab_pin.sym} -20 2980 0 1 {name=l_MFP_g lab=vb_abp}
C {lab_pin.sym} 20 3010 0 0 {name=l_MFP_b lab=gnl}
C {lab_pin.sym} 20 2980 0 0 {name=l_MFP_k lab=gpl}
T {MFP: floating source, copy of MABP so both branches carry alike; own n-well on its source, as MABP} 60 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2980 0 0 {name=MFN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2950 0 0 {name=l_MFN_t lab=gpl}
C {lab_pin.sym} 1080 2980 0 1 {name=l_MFN_g lab=vb_abn}
C {lab_pin.sym} 1120 3010 0 0 {name=l_MFN_b lab=gnl}
C {lab_pin.sym} 1120 2980 0 0 {name=l_MFN_k lab=gnl}
T {MFN: floating source, copy of MABN; isolated p-well on its source, as MABN} 1160 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2980 0 0 {name=MABP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2950 0 0 {name=l_MABP_t lab=gp}
C {lab_pin.sym} 2180 2980 0 1 {name=l_MABP_g lab=vb_abp}
C {lab_pin.sym} 2220 3010 0 0 {name=l_MABP_b lab=gn}
C {lab_pin.sym} 2220 2980 0 0 {name=l_MABP_k lab=gp}
T {MABP: class-AB control, W/L 24/4: with MDP1 sets MOP's rest current. It stands 2.5-3.5 V between the output gates: its n-well sits on its source, so its impact-ionisation body current stays inside the gp/gn node instead of leaving it to VDDA (note 04)} 2260 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3200 0 0 {name=MABN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l_MABN_t lab=gp}
C {lab_pin.sym} -20 3200 0 1 {name=l_MABN_g lab=vb_abn}
C {lab_pin.sym} 20 3230 0 0 {name=l_MABN_b lab=gn}
C {lab_pin.sym} 20 3200 0 0 {name=l_MABN_k lab=gn}
T {MABN: class-AB control, W/L 4/2: with MDN1 sets MON's rest current. Up to 4 V from drain to source at ff_hot: its p-well, isolated in a deep n-well, sits on its source so its body current stays in the gp/gn node (note 04)} 60 3190 0 0 0.2 0.2 {}
T {class-AB bias stacks: vb_abn = Vgs(MABN) + Vgs(MON) replica, vb_abp likewise; 2 uA each, boost x3} -1200 3400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3640 0 0 {name=MSP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l_MSP1_t lab=ssp1}
C {lab_pin.sym} -20 3640 0 1 {name=l_MSP1_g lab=vb_p}
C {lab_pin.sym} 20 3670 0 0 {name=l_MSP1_b lab=vb_abn}
C {lab_pin.sym} 20 3640 0 0 {name=l_MSP1_k lab=VDDA}
T {MSP1: one unit: 2 uA} 60 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 3640 0 0 {name=SSP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 3610 0 0 {name=l_SSP1_t lab=VDDA}
C {lab_pin.sym} 1080 3640 0 1 {name=l_SSP1_g lab=PDH}
C {lab_pin.sym} 1120 3670 0 0 {name=l_SSP1_b lab=ssp1}
C {lab_pin.sym} 1120 3640 0 0 {name=l_SSP1_k lab=VDDA}
T {SSP1: PD series switch} 1160 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3640 0 0 {name=MSP1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3610 0 0 {name=l_MSP1B_t lab=ssp1b}
C {lab_pin.sym} 2180 3640 0 1 {name=l_MSP1B_g lab=vb_p}
C {lab_pin.sym} 2220 3670 0 0 {name=l_MSP1B_b lab=vb_abn}
C {lab_pin.sym} 2220 3640 0 0 {name=l_MSP1B_k lab=VDDA}
T {MSP1B: boost, two units: +4 uA (x3)} 2260 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3860 0 0 {name=SSP1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=l_SSP1B_t lab=ssp1}
C {lab_pin.sym} -20 3860 0 1 {name=l_SSP1B_g lab=BSTBH}
C {lab_pin.sym} 20 3890 0 0 {name=l_SSP1B_b lab=ssp1b}
C {lab_pin.sym} 20 3860 0 0 {name=l_SSP1B_k lab=VDDA}
T {SSP1B: boost switch} 60 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 3860 0 0 {name=MDN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 3830 0 0 {name=l_MDN1_t lab=vb_abn}
C {lab_pin.sym} 1080 3860 0 1 {name=l_MDN1_g lab=vb_abn}
C {lab_pin.sym} 1120 3890 0 0 {name=l_MDN1_b lab=dn1}
C {lab_pin.sym} 1120 3860 0 0 {name=l_MDN1_k lab=dn1}
T {MDN1: replica of MABN, p-well on its source as MABN's} 1160 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 3860 0 0 {name=MDN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3830 0 0 {name=l_MDN2_t lab=dn1}
C {lab_pin.sym} 2180 3860 0 1 {name=l_MDN2_g lab=dn1}
C {lab_pin.sym} 2220 3890 0 0 {name=l_MDN2_b lab=VSS}
C {lab_pin.sym} 2220 3860 0 0 {name=l_MDN2_k lab=VSS}
T {MDN2: replica of MON at an eighth of its width: MON rests near 8 x 2 uA, its gm keeps the output pole above the unity-gain frequency} 2260 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4080 0 0 {name=MSN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4050 0 0 {name=l_MSN1_t lab=vb_abp}
C {lab_pin.sym} -20 4080 0 1 {name=l_MSN1_g lab=vb_n}
C {lab_pin.sym} 20 4110 0 0 {name=l_MSN1_b lab=ssn1}
C {lab_pin.sym} 20 4080 0 0 {name=l_MSN1_k lab=VSS}
T {MSN1: one unit: 2 uA} 60 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 4080 0 0 {name=SSN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4050 0 0 {name=l_SSN1_t lab=ssn1}
C {lab_pin.sym} 1080 4080 0 1 {name=l_SSN1_g lab=PDBH}
C {lab_pin.sym} 1120 4110 0 0 {name=l_SSN1_b lab=VSS}
C {lab_pin.sym} 1120 4080 0 0 {name=l_SSN1_k lab=VSS}
T {SSN1: PD series switch} 1160 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 4080 0 0 {name=MSN1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4050 0 0 {name=l_MSN1B_t lab=vb_abp}
C {lab_pin.sym} 2180 4080 0 1 {name=l_MSN1B_g lab=vb_n}
C {lab_pin.sym} 2220 4110 0 0 {name=l_MSN1B_b lab=ssn1b}
C {lab_pin.sym} 2220 4080 0 0 {name=l_MSN1B_k lab=VSS}
T {MSN1B: boost, two units: +4 uA (x3)} 2260 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4300 0 0 {name=SSN1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4270 0 0 {name=l_SSN1B_t lab=ssn1b}
C {lab_pin.sym} -20 4300 0 1 {name=l_SSN1B_g lab=BSTH}
C {lab_pin.sym} 20 4330 0 0 {name=l_SSN1B_b lab=ssn1}
C {lab_pin.sym} 20 4300 0 0 {name=l_SSN1B_k lab=VSS}
T {SSN1B: boost switch} 60 4290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4300 0 0 {name=MDP1 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4270 0 0 {name=l_MDP1_t lab=dp1}
C {lab_pin.sym} 1080 4300 0 1 {name=l_MDP1_g lab=vb_abp}
C {lab_pin.sym} 1120 4330 0 0 {name=l_MDP1_b lab=vb_abp}
C {lab_pin.sym} 1120 4300 0 0 {name=l_MDP1_k lab=dp1}
T {MDP1: replica of MABP, n-well on its source as MABP's} 1160 4290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4300 0 0 {name=MDP2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4270 0 0 {name=l_MDP2_t lab=VDDA}
C {lab_pin.sym} 2180 4300 0 1 {name=l_MDP2_g lab=dp1}
C {lab_pin.sym} 2220 4330 0 0 {name=l_MDP2_b lab=dp1}
C {lab_pin.sym} 2220 4300 0 0 {name=l_MDP2_k lab=VDDA}
T {MDP2: replica of MOP at an eighth of its width} 2260 4290 0 0 0.2 0.2 {}
T {power-down: class-AB nets and output gates to their off rails (OUT high impedance)} -1200 4500 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4740 0 0 {name=PK1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l_PK1_t lab=vb_abn}
C {lab_pin.sym} -20 4740 0 1 {name=l_PK1_g lab=PDH}
C {lab_pin.sym} 20 4770 0 0 {name=l_PK1_b lab=VSS}
C {lab_pin.sym} 20 4740 0 0 {name=l_PK1_k lab=VSS}
T {PK1: pulls vb_abn low: MABN and MFN off} 60 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4740 0 0 {name=PK2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4710 0 0 {name=l_PK2_t lab=VDDA}
C {lab_pin.sym} 1080 4740 0 1 {name=l_PK2_g lab=PDBH}
C {lab_pin.sym} 1120 4770 0 0 {name=l_PK2_b lab=vb_abp}
C {lab_pin.sym} 1120 4740 0 0 {name=l_PK2_k lab=VDDA}
T {PK2: pulls vb_abp high: MABP and MFP off} 1160 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4740 0 0 {name=PK3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4710 0 0 {name=l_PK3_t lab=VDDA}
C {lab_pin.sym} 2180 4740 0 1 {name=l_PK3_g lab=PDBH}
C {lab_pin.sym} 2220 4770 0 0 {name=l_PK3_b lab=gp}
C {lab_pin.sym} 2220 4740 0 0 {name=l_PK3_k lab=VDDA}
T {PK3: MOP gate to VDDA: off} 2260 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4960 0 0 {name=PK4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4930 0 0 {name=l_PK4_t lab=gn}
C {lab_pin.sym} -20 4960 0 1 {name=l_PK4_g lab=PDH}
C {lab_pin.sym} 20 4990 0 0 {name=l_PK4_b lab=VSS}
C {lab_pin.sym} 20 4960 0 0 {name=l_PK4_k lab=VSS}
T {PK4: MON gate to VSS: off} 60 4950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4960 0 0 {name=PK5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4930 0 0 {name=l_PK5_t lab=VDDA}
C {lab_pin.sym} 1080 4960 0 1 {name=l_PK5_g lab=PDBH}
C {lab_pin.sym} 1120 4990 0 0 {name=l_PK5_b lab=gpl}
C {lab_pin.sym} 1120 4960 0 0 {name=l_PK5_k lab=VDDA}
T {PK5: left cascode node parked high} 1160 4950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 4960 0 0 {name=PK6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4930 0 0 {name=l_PK6_t lab=gnl}
C {lab_pin.sym} 2180 4960 0 1 {name=l_PK6_g lab=PDH}
C {lab_pin.sym} 2220 4990 0 0 {name=l_PK6_b lab=VSS}
C {lab_pin.sym} 2220 4960 0 0 {name=l_PK6_k lab=VSS}
T {PK6: mirror gate parked low: MB1, MB2 off} 2260 4950 0 0 0.2 0.2 {}
T {output stage and the auxiliary pair that joins it in boost (R1: 1.5 mA peak)} -1200 5160 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5400 0 0 {name=MOP L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l_MOP_t lab=VDDA}
C {lab_pin.sym} -20 5400 0 1 {name=l_MOP_g lab=gp}
C {lab_pin.sym} 20 5430 0 0 {name=l_MOP_b lab=OUT}
C {lab_pin.sym} 20 5400 0 0 {name=l_MOP_k lab=VDDA}
T {MOP: W/L 48/0.5: 4.0 mA source at Vsg 2.5 V and Vsd 2.25 V (ss_cold, scratch DC run), against the 1.1 mA the first column section draws (R1)} 60 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 5400 0 0 {name=MON L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 5370 0 0 {name=l_MON_t lab=OUT}
C {lab_pin.sym} 1080 5400 0 1 {name=l_MON_g lab=gn}
C {lab_pin.sym} 1120 5430 0 0 {name=l_MON_b lab=VSS}
C {lab_pin.sym} 1120 5400 0 0 {name=l_MON_k lab=VSS}
T {MON: W/L 16/0.5: 3.5 mA sink at Vgs 2.5 V and Vds 2.25 V (ss_cold, scratch DC run)} 1160 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 5400 0 0 {name=MOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 5370 0 0 {name=l_MOPA_t lab=VDDA}
C {lab_pin.sym} 2180 5400 0 1 {name=l_MOPA_g lab=gp}
C {lab_pin.sym} 2220 5430 0 0 {name=l_MOPA_b lab=xa}
C {lab_pin.sym} 2220 5400 0 0 {name=l_MOPA_k lab=VDDA}
T {MOPA: auxiliary source, a copy of MOP; joins only in boost} 2260 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5620 0 0 {name=SOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5590 0 0 {name=l_SOPA_t lab=xa}
C {lab_pin.sym} -20 5620 0 1 {name=l_SOPA_g lab=BSTBH}
C {lab_pin.sym} 20 5650 0 0 {name=l_SOPA_b lab=OUT}
C {lab_pin.sym} 20 5620 0 0 {name=l_SOPA_k lab=VDDA}
T {SOPA: its switch, as wide as MOPA so it adds little drop} 60 5610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 5620 0 0 {name=MONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 5590 0 0 {name=l_MONA_t lab=xb}
C {lab_pin.sym} 1080 5620 0 1 {name=l_MONA_g lab=gn}
C {lab_pin.sym} 1120 5650 0 0 {name=l_MONA_b lab=VSS}
C {lab_pin.sym} 1120 5620 0 0 {name=l_MONA_k lab=VSS}
T {MONA: auxiliary sink, a copy of MON} 1160 5610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 5620 0 0 {name=SONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 5590 0 0 {name=l_SONA_t lab=OUT}
C {lab_pin.sym} 2180 5620 0 1 {name=l_SONA_g lab=BSTH}
C {lab_pin.sym} 2220 5650 0 0 {name=l_SONA_b lab=xb}
C {lab_pin.sym} 2220 5620 0 0 {name=l_SONA_k lab=VSS}
T {SONA: its switch} 2260 5610 0 0 0.2 0.2 {}
T {Miller compensation (kit MIM); the drawn core (layout/buffer.tcl) brings its own wiring} -1200 5820 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6060 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 6030 0 0 {name=l_CCP_t lab=a2}
C {lab_pin.sym} 0 6090 0 0 {name=l_CCP_b lab=OUT}
T {CCP: MIM 30 x 30 um, about 1.8 pF: boosted internal slew 24 uA / 1.8 pF, about 13 V/us; phase margin 55 deg needs it at mid-supply, ff_hot} 60 6050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 6060 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 6030 0 0 {name=l_CCN_t lab=b2}
C {lab_pin.sym} 1100 6090 0 0 {name=l_CCN_b lab=OUT}
T {CCN: matched to CCP} 1160 6050 0 0 0.2 0.2 {}
