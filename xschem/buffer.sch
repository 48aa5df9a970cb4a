v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: rail-to-rail class-AB unity-gain buffer. Complementary pairs fold into one summing circuit (PMOS cascodes above,} -1200 -1400 0 0 0.3 0.3 {}
T {NMOS cascodes and a mirror below), a floating current source MFP/MFN and a floating class-AB control MABP/MABN set the} -1200 -1360 0 0 0.3 0.3 {}
T {push-pull output MOP/MON; MIM Miller caps from OUT to the cascodes' sources. INN drives the mirror side (a1, b1), INP the output side.} -1200 -1320 0 0 0.3 0.3 {}
T {BOOST (BSTH): parallel tail, folding and class-AB bias units join in one ratio, x3 (R3), and the auxiliary pair MOPA/MONA} -1200 -1280 0 0 0.3 0.3 {}
T {joins the output through its switches. Units: every PMOS source a W/L 4/4 unit on vb_p (2 uA), every NMOS one on vb_n (2 uA).} -1200 -1240 0 0 0.3 0.3 {}
T {PD (PDH): series switches cut every branch, the class-AB nets and the output gates go to their off rails: OUT is high impedance.} -1200 -1200 0 0 0.3 0.3 {}
T {Fast, at rest: tails 8 uA each, folding sources 12 uA each, class-AB stacks 2 uA each, output about 10 uA; economy halves all.} -1200 -1160 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -1080 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1160 -1040 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1160 -1000 0 0 {name=p3 lab=INP}
C {ipin.sym} -1160 -960 0 0 {name=p4 lab=INN}
C {opin.sym} -1160 -920 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1160 -880 0 0 {name=p6 lab=PDH}
C {ipin.sym} -1160 -840 0 0 {name=p7 lab=PDBH}
C {ipin.sym} -1160 -800 0 0 {name=p8 lab=BSTH}
C {ipin.sym} -1160 -760 0 0 {name=p9 lab=BSTBH}
C {ipin.sym} -1160 -720 0 0 {name=p10 lab=vb_n}
C {ipin.sym} -1160 -680 0 0 {name=p11 lab=vb_p}
C {ipin.sym} -1160 -640 0 0 {name=p12 lab=vb_nc}
C {ipin.sym} -1160 -600 0 0 {name=p13 lab=vb_pc}
T {NMOS input pair and its tail (8 uA, boost +16)} -1200 -380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -140 0 0 {name=MN1 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l_MN1_t lab=a1}
C {lab_pin.sym} -20 -140 0 1 {name=l_MN1_g lab=INN}
C {lab_pin.sym} 20 -110 0 0 {name=l_MN1_b lab=tn}
C {lab_pin.sym} 20 -140 0 0 {name=l_MN1_k lab=VSS}
T {MN1: W/L 48/4: near weak inversion at 4 uA, so its gm outweighs the mirror's and the folding sources' (offset, R11); 192 um2} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -140 0 0 {name=MN2 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l_MN2_t lab=a2}
C {lab_pin.sym} 1080 -140 0 1 {name=l_MN2_g lab=INP}
C {lab_pin.sym} 1120 -110 0 0 {name=l_MN2_b lab=tn}
C {lab_pin.sym} 1120 -140 0 0 {name=l_MN2_k lab=VSS}
T {MN2: matched to MN1} 1160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -140 0 0 {name=MTN L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l_MTN_t lab=tn}
C {lab_pin.sym} 2180 -140 0 1 {name=l_MTN_g lab=vb_n}
C {lab_pin.sym} 2220 -110 0 0 {name=l_MTN_b lab=stn}
C {lab_pin.sym} 2220 -140 0 0 {name=l_MTN_k lab=VSS}
T {MTN: tail, four units: 8 uA} 2260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=STN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l_STN_t lab=stn}
C {lab_pin.sym} -20 80 0 1 {name=l_STN_g lab=PDBH}
C {lab_pin.sym} 20 110 0 0 {name=l_STN_b lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l_STN_k lab=VSS}
T {STN: PD series switch} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 80 0 0 {name=MTNB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 0 {name=l_MTNB_t lab=tn}
C {lab_pin.sym} 1080 80 0 1 {name=l_MTNB_g lab=vb_n}
C {lab_pin.sym} 1120 110 0 0 {name=l_MTNB_b lab=stnb}
C {lab_pin.sym} 1120 80 0 0 {name=l_MTNB_k lab=VSS}
T {MTNB: boost tail, eight units: +16 uA (x3, R3)} 1160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 80 0 0 {name=STNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 50 0 0 {name=l_STNB_t lab=stnb}
C {lab_pin.sym} 2180 80 0 1 {name=l_STNB_g lab=BSTH}
C {lab_pin.sym} 2220 110 0 0 {name=l_STNB_b lab=stn}
C {lab_pin.sym} 2220 80 0 0 {name=l_STNB_k lab=VSS}
T {STNB: boost switch} 2260 70 0 0 0.2 0.2 {}
T {PMOS input pair and its tail (8 uA, boost +16)} -1200 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MP1 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_MP1_t lab=tp}
C {lab_pin.sym} -20 520 0 1 {name=l_MP1_g lab=INN}
C {lab_pin.sym} 20 550 0 0 {name=l_MP1_b lab=b1}
C {lab_pin.sym} 20 520 0 0 {name=l_MP1_k lab=VDDA}
T {MP1: W/L 96/4: twice the NMOS width for a like gm near weak inversion; 384 um2} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 520 0 0 {name=MP2 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l_MP2_t lab=tp}
C {lab_pin.sym} 1080 520 0 1 {name=l_MP2_g lab=INP}
C {lab_pin.sym} 1120 550 0 0 {name=l_MP2_b lab=b2}
C {lab_pin.sym} 1120 520 0 0 {name=l_MP2_k lab=VDDA}
T {MP2: matched to MP1} 1160 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 520 0 0 {name=MTP L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 490 0 0 {name=l_MTP_t lab=stp}
C {lab_pin.sym} 2180 520 0 1 {name=l_MTP_g lab=vb_p}
C {lab_pin.sym} 2220 550 0 0 {name=l_MTP_b lab=tp}
C {lab_pin.sym} 2220 520 0 0 {name=l_MTP_k lab=VDDA}
T {MTP: tail, four units: 8 uA} 2260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 740 0 0 {name=STP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l_STP_t lab=VDDA}
C {lab_pin.sym} -20 740 0 1 {name=l_STP_g lab=PDH}
C {lab_pin.sym} 20 770 0 0 {name=l_STP_b lab=stp}
C {lab_pin.sym} 20 740 0 0 {name=l_STP_k lab=VDDA}
T {STP: PD series switch} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 740 0 0 {name=MTPB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 710 0 0 {name=l_MTPB_t lab=stpb}
C {lab_pin.sym} 1080 740 0 1 {name=l_MTPB_g lab=vb_p}
C {lab_pin.sym} 1120 770 0 0 {name=l_MTPB_b lab=tp}
C {lab_pin.sym} 1120 740 0 0 {name=l_MTPB_k lab=VDDA}
T {MTPB: boost tail, eight units: +16 uA} 1160 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 740 0 0 {name=STPB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 710 0 0 {name=l_STPB_t lab=stp}
C {lab_pin.sym} 2180 740 0 1 {name=l_STPB_g lab=BSTBH}
C {lab_pin.sym} 2220 770 0 0 {name=l_STPB_b lab=stpb}
C {lab_pin.sym} 2220 740 0 0 {name=l_STPB_k lab=VDDA}
T {STPB: boost switch} 2260 730 0 0 0.2 0.2 {}
T {PMOS folding sources (12 uA each, boost +24 each): I_fold 1.5 I_tail in both states (R3)} -1200 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1180 0 0 {name=MF1 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l_MF1_t lab=sf}
C {lab_pin.sym} -20 1180 0 1 {name=l_MF1_g lab=vb_p}
C {lab_pin.sym} 20 1210 0 0 {name=l_MF1_b lab=a1}
C {lab_pin.sym} 20 1180 0 0 {name=l_MF1_k lab=VDDA}
T {MF1: six units of W/L 8/8 (the unit's W/L at four times its area, for matching): 12 uA} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1180 0 0 {name=MF2 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1150 0 0 {name=l_MF2_t lab=sf}
C {lab_pin.sym} 1080 1180 0 1 {name=l_MF2_g lab=vb_p}
C {lab_pin.sym} 1120 1210 0 0 {name=l_MF2_b lab=a2}
C {lab_pin.sym} 1120 1180 0 0 {name=l_MF2_k lab=VDDA}
T {MF2: matched to MF1} 1160 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1180 0 0 {name=SF L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1150 0 0 {name=l_SF_t lab=VDDA}
C {lab_pin.sym} 2180 1180 0 1 {name=l_SF_g lab=PDH}
C {lab_pin.sym} 2220 1210 0 0 {name=l_SF_b lab=sf}
C {lab_pin.sym} 2220 1180 0 0 {name=l_SF_k lab=VDDA}
T {SF: PD series switch of both} 2260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MF1B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l_MF1B_t lab=sf1b}
C {lab_pin.sym} -20 1400 0 1 {name=l_MF1B_g lab=vb_p}
C {lab_pin.sym} 20 1430 0 0 {name=l_MF1B_b lab=a1}
C {lab_pin.sym} 20 1400 0 0 {name=l_MF1B_k lab=VDDA}
T {MF1B: boost, twelve units: +24 uA} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MF2B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l_MF2B_t lab=sf2b}
C {lab_pin.sym} 1080 1400 0 1 {name=l_MF2B_g lab=vb_p}
C {lab_pin.sym} 1120 1430 0 0 {name=l_MF2B_b lab=a2}
C {lab_pin.sym} 1120 1400 0 0 {name=l_MF2B_k lab=VDDA}
T {MF2B: boost, twelve units: +24 uA} 1160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1400 0 0 {name=SF1B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l_SF1B_t lab=sf}
C {lab_pin.sym} 2180 1400 0 1 {name=l_SF1B_g lab=BSTBH}
C {lab_pin.sym} 2220 1430 0 0 {name=l_SF1B_b lab=sf1b}
C {lab_pin.sym} 2220 1400 0 0 {name=l_SF1B_k lab=VDDA}
T {SF1B: boost switch} 2260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1620 0 0 {name=SF2B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_SF2B_t lab=sf}
C {lab_pin.sym} -20 1620 0 1 {name=l_SF2B_g lab=BSTBH}
C {lab_pin.sym} 20 1650 0 0 {name=l_SF2B_b lab=sf2b}
C {lab_pin.sym} 20 1620 0 0 {name=l_SF2B_k lab=VDDA}
T {SF2B: boost switch} 60 1610 0 0 0.2 0.2 {}
T {cascodes} -1200 1820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2060 0 0 {name=MPC1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l_MPC1_t lab=a1}
C {lab_pin.sym} -20 2060 0 1 {name=l_MPC1_g lab=vb_pc}
C {lab_pin.sym} 20 2090 0 0 {name=l_MPC1_b lab=gpl}
C {lab_pin.sym} 20 2060 0 0 {name=l_MPC1_k lab=VDDA}
T {MPC1: PMOS cascode W/L 12/1: low Vov keeps a1 in saturation with the folding source} 60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2060 0 0 {name=MPC2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2030 0 0 {name=l_MPC2_t lab=a2}
C {lab_pin.sym} 1080 2060 0 1 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 1120 2090 0 0 {name=l_MPC2_b lab=gp}
C {lab_pin.sym} 1120 2060 0 0 {name=l_MPC2_k lab=VDDA}
T {MPC2: matched to MPC1} 1160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2060 0 0 {name=MNC1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2030 0 0 {name=l_MNC1_t lab=gnl}
C {lab_pin.sym} 2180 2060 0 1 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 2220 2090 0 0 {name=l_MNC1_b lab=b1}
C {lab_pin.sym} 2220 2060 0 0 {name=l_MNC1_k lab=VSS}
T {MNC1: NMOS cascode W/L 6/1} 2260 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2280 0 0 {name=MNC2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l_MNC2_t lab=gn}
C {lab_pin.sym} -20 2280 0 1 {name=l_MNC2_g lab=vb_nc}
C {lab_pin.sym} 20 2310 0 0 {name=l_MNC2_b lab=b2}
C {lab_pin.sym} 20 2280 0 0 {name=l_MNC2_k lab=VSS}
T {MNC2: matched to MNC1} 60 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2280 0 0 {name=MB1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2250 0 0 {name=l_MB1_t lab=b1}
C {lab_pin.sym} 1080 2280 0 1 {name=l_MB1_g lab=gnl}
C {lab_pin.sym} 1120 2310 0 0 {name=l_MB1_b lab=sb}
C {lab_pin.sym} 1120 2280 0 0 {name=l_MB1_k lab=VSS}
T {MB1: bottom mirror W/L 12/4: 48 um2, its mismatch refers to the input nearly 1:1 at the low CM (R11)} 1160 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2280 0 0 {name=MB2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2250 0 0 {name=l_MB2_t lab=b2}
C {lab_pin.sym} 2180 2280 0 1 {name=l_MB2_g lab=gnl}
C {lab_pin.sym} 2220 2310 0 0 {name=l_MB2_b lab=sb}
C {lab_pin.sym} 2220 2280 0 0 {name=l_MB2_k lab=VSS}
T {MB2: matched to MB1} 2260 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2500 0 0 {name=SB L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l_SB_t lab=sb}
C {lab_pin.sym} -20 2500 0 1 {name=l_SB_g lab=PDBH}
C {lab_pin.sym} 20 2530 0 0 {name=l_SB_b lab=VSS}
C {lab_pin.sym} 20 2500 0 0 {name=l_SB_k lab=VSS}
T {SB: PD series switch of the mirror} 60 2490 0 0 0.2 0.2 {}
T {floating current source (left) and floating class-AB control (right)} -1200 2700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2940 0 0 {name=MFP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l_MFP_t lab=gpl}
C {lab_pin.sym} -20 2940 0 1 {name=l_MFP_g lab=vb_abp}
C {lab_pin.sym} 20 2970 0 0 {name=l_MFP_b lab=gnl}
C {lab_pin.sym} 20 2940 0 0 {name=l_MFP_k lab=gpl}
T {MFP: floating source, copy of MABP so both branches carry alike; own n-well on its source, as MABP} 60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2940 0 0 {name=MFN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2910 0 0 {name=l_MFN_t lab=gpl}
C {lab_pin.sym} 1080 2940 0 1 {name=l_MFN_g lab=vb_abn}
C {lab_pin.sym} 1120 2970 0 0 {name=l_MFN_b lab=gnl}
C {lab_pin.sym} 1120 2940 0 0 {name=l_MFN_k lab=gnl}
T {MFN: floating source, copy of MABN; isolated p-well on its source, as MABN} 1160 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2940 0 0 {name=MABP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2910 0 0 {name=l_MABP_t lab=gp}
C {lab_pin.sym} 2180 2940 0 1 {name=l_MABP_g lab=vb_abp}
C {lab_pin.sym} 2220 2970 0 0 {name=l_MABP_b lab=gn}
C {lab_pin.sym} 2220 2940 0 0 {name=l_MABP_k lab=gp}
T {MABP: class-AB control, W/L 24/4: with MDP1 sets MOP's rest current. It stands 2.5-3.5 V between the output gates: its n-well sits on its source, so its impact-ionisation body current stays inside the gp/gn node instead of leaving it to VDDA (note 04)} 2260 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3160 0 0 {name=MABN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l_MABN_t lab=gp}
C {lab_pin.sym} -20 3160 0 1 {name=l_MABN_g lab=vb_abn}
C {lab_pin.sym} 20 3190 0 0 {name=l_MABN_b lab=gn}
C {lab_pin.sym} 20 3160 0 0 {name=l_MABN_k lab=gn}
T {MABN: class-AB control, W/L 4/2: with MDN1 sets MON's rest current. Up to 4 V from drain to source at ff_hot: its p-well, isolated in a deep n-well, sits on its source so its body current stays in the gp/gn node (note 04)} 60 3150 0 0 0.2 0.2 {}
T {class-AB bias stacks: vb_abn = Vgs(MABN) + Vgs(MON) replica, vb_abp likewise; 2 uA each, boost x3} -1200 3360 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3600 0 0 {name=MSP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l_MSP1_t lab=ssp1}
C {lab_pin.sym} -20 3600 0 1 {name=l_MSP1_g lab=vb_p}
C {lab_pin.sym} 20 3630 0 0 {name=l_MSP1_b lab=vb_abn}
C {lab_pin.sym} 20 3600 0 0 {name=l_MSP1_k lab=VDDA}
T {MSP1: one unit: 2 uA} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 3600 0 0 {name=SSP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 3570 0 0 {name=l_SSP1_t lab=VDDA}
C {lab_pin.sym} 1080 3600 0 1 {name=l_SSP1_g lab=PDH}
C {lab_pin.sym} 1120 3630 0 0 {name=l_SSP1_b lab=ssp1}
C {lab_pin.sym} 1120 3600 0 0 {name=l_SSP1_k lab=VDDA}
T {SSP1: PD series switch} 1160 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3600 0 0 {name=MSP1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3570 0 0 {name=l_MSP1B_t lab=ssp1b}
C {lab_pin.sym} 2180 3600 0 1 {name=l_MSP1B_g lab=vb_p}
C {lab_pin.sym} 2220 3630 0 0 {name=l_MSP1B_b lab=vb_abn}
C {lab_pin.sym} 2220 3600 0 0 {name=l_MSP1B_k lab=VDDA}
T {MSP1B: boost, two units: +4 uA (x3)} 2260 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3820 0 0 {name=SSP1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3790 0 0 {name=l_SSP1B_t lab=ssp1}
C {lab_pin.sym} -20 3820 0 1 {name=l_SSP1B_g lab=BSTBH}
C {lab_pin.sym} 20 3850 0 0 {name=l_SSP1B_b lab=ssp1b}
C {lab_pin.sym} 20 3820 0 0 {name=l_SSP1B_k lab=VDDA}
T {SSP1B: boost switch} 60 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 3820 0 0 {name=MDN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 3790 0 0 {name=l_MDN1_t lab=vb_abn}
C {lab_pin.sym} 1080 3820 0 1 {name=l_MDN1_g lab=vb_abn}
C {lab_pin.sym} 1120 3850 0 0 {name=l_MDN1_b lab=dn1}
C {lab_pin.sym} 1120 3820 0 0 {name=l_MDN1_k lab=dn1}
T {MDN1: replica of MABN, p-well on its source as MABN's} 1160 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 3820 0 0 {name=MDN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3790 0 0 {name=l_MDN2_t lab=dn1}
C {lab_pin.sym} 2180 3820 0 1 {name=l_MDN2_g lab=dn1}
C {lab_pin.sym} 2220 3850 0 0 {name=l_MDN2_b lab=VSS}
C {lab_pin.sym} 2220 3820 0 0 {name=l_MDN2_k lab=VSS}
T {MDN2: replica of MON at an eighth of its width: MON rests near 8 x 2 uA, its gm keeps the output pole above the unity-gain frequency} 2260 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4040 0 0 {name=MSN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4010 0 0 {name=l_MSN1_t lab=vb_abp}
C {lab_pin.sym} -20 4040 0 1 {name=l_MSN1_g lab=vb_n}
C {lab_pin.sym} 20 4070 0 0 {name=l_MSN1_b lab=ssn1}
C {lab_pin.sym} 20 4040 0 0 {name=l_MSN1_k lab=VSS}
T {MSN1: one unit: 2 uA} 60 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 4040 0 0 {name=SSN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4010 0 0 {name=l_SSN1_t lab=ssn1}
C {lab_pin.sym} 1080 4040 0 1 {name=l_SSN1_g lab=PDBH}
C {lab_pin.sym} 1120 4070 0 0 {name=l_SSN1_b lab=VSS}
C {lab_pin.sym} 1120 4040 0 0 {name=l_SSN1_k lab=VSS}
T {SSN1: PD series switch} 1160 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 4040 0 0 {name=MSN1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4010 0 0 {name=l_MSN1B_t lab=vb_abp}
C {lab_pin.sym} 2180 4040 0 1 {name=l_MSN1B_g lab=vb_n}
C {lab_pin.sym} 2220 4070 0 0 {name=l_MSN1B_b lab=ssn1b}
C {lab_pin.sym} 2220 4040 0 0 {name=l_MSN1B_k lab=VSS}
T {MSN1B: boost, two units: +4 uA (x3)} 2260 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4260 0 0 {name=SSN1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4230 0 0 {name=l_SSN1B_t lab=ssn1b}
C {lab_pin.sym} -20 4260 0 1 {name=l_SSN1B_g lab=BSTH}
C {lab_pin.sym} 20 4290 0 0 {name=l_SSN1B_b lab=ssn1}
C {lab_pin.sym} 20 4260 0 0 {name=l_SSN1B_k lab=VSS}
T {SSN1B: boost switch} 60 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4260 0 0 {name=MDP1 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4230 0 0 {name=l_MDP1_t lab=dp1}
C {lab_pin.sym} 1080 4260 0 1 {name=l_MDP1_g lab=vb_abp}
C {lab_pin.sym} 1120 4290 0 0 {name=l_MDP1_b lab=vb_abp}
C {lab_pin.sym} 1120 4260 0 0 {name=l_MDP1_k lab=dp1}
T {MDP1: replica of MABP, n-well on its source as MABP's} 1160 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4260 0 0 {name=MDP2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4230 0 0 {name=l_MDP2_t lab=VDDA}
C {lab_pin.sym} 2180 4260 0 1 {name=l_MDP2_g lab=dp1}
C {lab_pin.sym} 2220 4290 0 0 {name=l_MDP2_b lab=dp1}
C {lab_pin.sym} 2220 4260 0 0 {name=l_MDP2_k lab=VDDA}
T {MDP2: replica of MOP at an eighth of its width} 2260 4250 0 0 0.2 0.2 {}
T {power-down: class-AB nets and output gates to their off rails (OUT high impedance)} -1200 4460 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4700 0 0 {name=PK1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l_PK1_t lab=vb_abn}
C {lab_pin.sym} -20 4700 0 1 {name=l_PK1_g lab=PDH}
C {lab_pin.sym} 20 4730 0 0 {name=l_PK1_b lab=VSS}
C {lab_pin.sym} 20 4700 0 0 {name=l_PK1_k lab=VSS}
T {PK1: pulls vb_abn low: MABN and MFN off} 60 4690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4700 0 0 {name=PK2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4670 0 0 {name=l_PK2_t lab=VDDA}
C {lab_pin.sym} 1080 4700 0 1 {name=l_PK2_g lab=PDBH}
C {lab_pin.sym} 1120 4730 0 0 {name=l_PK2_b lab=vb_abp}
C {lab_pin.sym} 1120 4700 0 0 {name=l_PK2_k lab=VDDA}
T {PK2: pulls vb_abp high: MABP and MFP off} 1160 4690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4700 0 0 {name=PK3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4670 0 0 {name=l_PK3_t lab=VDDA}
C {lab_pin.sym} 2180 4700 0 1 {name=l_PK3_g lab=PDBH}
C {lab_pin.sym} 2220 4730 0 0 {name=l_PK3_b lab=gp}
C {lab_pin.sym} 2220 4700 0 0 {name=l_PK3_k lab=VDDA}
T {PK3: MOP gate to VDDA: off} 2260 4690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4920 0 0 {name=PK4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4890 0 0 {name=l_PK4_t lab=gn}
C {lab_pin.sym} -20 4920 0 1 {name=l_PK4_g lab=PDH}
C {lab_pin.sym} 20 4950 0 0 {name=l_PK4_b lab=VSS}
C {lab_pin.sym} 20 4920 0 0 {name=l_PK4_k lab=VSS}
T {PK4: MON gate to VSS: off} 60 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4920 0 0 {name=PK5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 4890 0 0 {name=l_PK5_t lab=VDDA}
C {lab_pin.sym} 1080 4920 0 1 {name=l_PK5_g lab=PDBH}
C {lab_pin.sym} 1120 4950 0 0 {name=l_PK5_b lab=gpl}
C {lab_pin.sym} 1120 4920 0 0 {name=l_PK5_k lab=VDDA}
T {PK5: left cascode node parked high} 1160 4910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 4920 0 0 {name=PK6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4890 0 0 {name=l_PK6_t lab=gnl}
C {lab_pin.sym} 2180 4920 0 1 {name=l_PK6_g lab=PDH}
C {lab_pin.sym} 2220 4950 0 0 {name=l_PK6_b lab=VSS}
C {lab_pin.sym} 2220 4920 0 0 {name=l_PK6_k lab=VSS}
T {PK6: mirror gate parked low: MB1, MB2 off} 2260 4910 0 0 0.2 0.2 {}
T {output stage and the auxiliary pair that joins it in boost (R1: 1.5 mA peak)} -1200 5120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5360 0 0 {name=MOP L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5330 0 0 {name=l_MOP_t lab=VDDA}
C {lab_pin.sym} -20 5360 0 1 {name=l_MOP_g lab=gp}
C {lab_pin.sym} 20 5390 0 0 {name=l_MOP_b lab=OUT}
C {lab_pin.sym} 20 5360 0 0 {name=l_MOP_k lab=VDDA}
T {MOP: W/L 48/0.5: 4.0 mA source at Vsg 2.5 V and Vsd 2.25 V (ss_cold, scratch DC run), against the 1.1 mA the first column section draws (R1)} 60 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 5360 0 0 {name=MON L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 5330 0 0 {name=l_MON_t lab=OUT}
C {lab_pin.sym} 1080 5360 0 1 {name=l_MON_g lab=gn}
C {lab_pin.sym} 1120 5390 0 0 {name=l_MON_b lab=VSS}
C {lab_pin.sym} 1120 5360 0 0 {name=l_MON_k lab=VSS}
T {MON: W/L 16/0.5: 3.5 mA sink at Vgs 2.5 V and Vds 2.25 V (ss_cold, scratch DC run)} 1160 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 5360 0 0 {name=MOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 5330 0 0 {name=l_MOPA_t lab=VDDA}
C {lab_pin.sym} 2180 5360 0 1 {name=l_MOPA_g lab=gp}
C {lab_pin.sym} 2220 5390 0 0 {name=l_MOPA_b lab=xa}
C {lab_pin.sym} 2220 5360 0 0 {name=l_MOPA_k lab=VDDA}
T {MOPA: auxiliary source, a copy of MOP; joins only in boost} 2260 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5580 0 0 {name=SOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5550 0 0 {name=l_SOPA_t lab=xa}
C {lab_pin.sym} -20 5580 0 1 {name=l_SOPA_g lab=BSTBH}
C {lab_pin.sym} 20 5610 0 0 {name=l_SOPA_b lab=OUT}
C {lab_pin.sym} 20 5580 0 0 {name=l_SOPA_k lab=VDDA}
T {SOPA: its switch, as wide as MOPA so it adds little drop} 60 5570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 5580 0 0 {name=MONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 5550 0 0 {name=l_MONA_t lab=xb}
C {lab_pin.sym} 1080 5580 0 1 {name=l_MONA_g lab=gn}
C {lab_pin.sym} 1120 5610 0 0 {name=l_MONA_b lab=VSS}
C {lab_pin.sym} 1120 5580 0 0 {name=l_MONA_k lab=VSS}
T {MONA: auxiliary sink, a copy of MON} 1160 5570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 5580 0 0 {name=SONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 5550 0 0 {name=l_SONA_t lab=OUT}
C {lab_pin.sym} 2180 5580 0 1 {name=l_SONA_g lab=BSTH}
C {lab_pin.sym} 2220 5610 0 0 {name=l_SONA_b lab=xb}
C {lab_pin.sym} 2220 5580 0 0 {name=l_SONA_k lab=VSS}
T {SONA: its switch} 2260 5570 0 0 0.2 0.2 {}
T {Miller compensation (kit MIM) and wire estimates} -1200 5780 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6020 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 5990 0 0 {name=l_CCP_t lab=a2}
C {lab_pin.sym} 0 6050 0 0 {name=l_CCP_b lab=OUT}
T {CCP: MIM 30 x 30 um, about 1.8 pF: boosted internal slew 24 uA / 1.8 pF, about 13 V/us; phase margin 55 deg needs it at mid-supply, ff_hot} 60 6010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 6020 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 5990 0 0 {name=l_CCN_t lab=b2}
C {lab_pin.sym} 1100 6050 0 0 {name=l_CCN_b lab=OUT}
T {CCN: matched to CCP} 1160 6010 0 0 0.2 0.2 {}
C {capa.sym} 2200 6020 0 0 {name=CWO m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 5990 0 0 {name=l_CWO_t lab=OUT}
C {lab_pin.sym} 2200 6050 0 0 {name=l_CWO_b lab=VSS}
T {CWO: wire estimate: OUT to the buffer's pin, about 200 um of metal 2} 2260 6010 0 0 0.2 0.2 {}
C {capa.sym} 0 6240 0 0 {name=CWGP m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 6210 0 0 {name=l_CWGP_t lab=gp}
C {lab_pin.sym} 0 6270 0 0 {name=l_CWGP_b lab=VSS}
T {CWGP: wire estimate: gp to MOP and MOPA, about 100 um} 60 6230 0 0 0.2 0.2 {}
C {capa.sym} 1100 6240 0 0 {name=CWGN m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 6210 0 0 {name=l_CWGN_t lab=gn}
C {lab_pin.sym} 1100 6270 0 0 {name=l_CWGN_b lab=VSS}
T {CWGN: wire estimate: gn to MON and MONA, about 100 um} 1160 6230 0 0 0.2 0.2 {}
