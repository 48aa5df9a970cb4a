v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: rail-to-rail class-AB unity-gain buffer. Complementary pairs fold into one summing circuit (PMOS cascodes above,} -600 -1620 0 0 0.3 0.3 {}
T {NMOS cascodes and a mirror below), a floating current source MFP/MFN and a floating class-AB control MABP/MABN set the} -600 -1580 0 0 0.3 0.3 {}
T {push-pull output MOP/MON; MIM Miller caps from OUT to the cascodes' sources. INN drives the mirror side (a1, b1), INP the output side.} -600 -1540 0 0 0.3 0.3 {}
T {BOOST: parallel tail, folding and class-AB bias units join in one ratio, x3 (R3), through switches on GSN and GSP, and the auxiliary pair MOPA/MONA} -600 -1500 0 0 0.3 0.3 {}
T {joins the output through its switches on BSTH and BSTBH. The bias generator drives all four: GSN, GSP clamped near threshold and ramped off, BSTH, BSTBH rail to rail and slowed off (a quiet release, notes/19). Units: every PMOS source a W/L 4/4 unit on vb_p (2 uA), every NMOS one on vb_n (2 uA).} -600 -1460 0 0 0.3 0.3 {}
T {PD (PDH): series switches cut every branch, the class-AB nets and the output gates go to their off rails: OUT is high impedance.} -600 -1420 0 0 0.3 0.3 {}
T {Fast, at rest: tails 8 uA each, folding sources 12 uA each, class-AB stacks 2 uA each, output near 16 uA on this schematic and near 19 uA on the drawn core (replicas at 1/8, notes/13 item 5); economy halves all.} -600 -1380 0 0 0.3 0.3 {}
T {Sheet, left to right: the input pairs with their tails, the summing circuit with the floating source and the class-AB control, the output stage and the Miller caps, OUT;
then the class-AB bias stacks, the boost units, the auxiliary pair and the power-down switches, joined to the core by their net names.} -600 -1340 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1100 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -600 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -300 0 0 {name=p4 lab=INN}
C {opin.sym} 4300 -100 0 0 {name=p5 lab=OUT}
C {ipin.sym} -600 100 0 0 {name=p6 lab=PDH}
C {ipin.sym} -600 140 0 0 {name=p7 lab=PDBH}
C {ipin.sym} -600 180 0 0 {name=p8 lab=BSTH}
C {ipin.sym} -600 220 0 0 {name=p9 lab=BSTBH}
C {ipin.sym} -600 440 0 0 {name=p20 lab=GSN}
C {ipin.sym} -600 480 0 0 {name=p21 lab=GSP}
C {ipin.sym} -600 280 0 0 {name=p10 lab=vb_n}
C {ipin.sym} -600 320 0 0 {name=p11 lab=vb_p}
C {ipin.sym} -600 360 0 0 {name=p12 lab=vb_nc}
C {ipin.sym} -600 400 0 0 {name=p13 lab=vb_pc}
N -600 -1100 10800 -1100 {lab=VDDA}
N -600 900 10800 900 {lab=VSS}
T {PMOS input pair and its tail (8 uA, boost +16)} -550 -1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1000 0 0 {name=STP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -1000 0 0 {name=l_STP_g lab=PDH}
C {lab_pin.sym} 420 -1000 0 1 {name=l_STP_k lab=VDDA}
T {STP: PD series switch} 520 -1010 0 0 0.2 0.2 {}
N 420 -1100 420 -1030 {lab=VDDA}
N 420 -970 420 -940 {lab=stp}
N 420 -940 420 -900 {lab=stp}
C {lab_pin.sym} 420 -940 0 1 {name=l_stp lab=stp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -870 0 0 {name=MTP L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -870 0 0 {name=l_MTP_g lab=vb_p}
C {lab_pin.sym} 420 -870 0 1 {name=l_MTP_k lab=VDDA}
T {MTP: tail, four units: 8 uA} 520 -880 0 0 0.2 0.2 {}
N 420 -840 420 -800 {lab=tp}
N 420 -800 420 -760 {lab=tp}
C {lab_pin.sym} 420 -800 0 1 {name=l_tp lab=tp}
N 120 -760 720 -760 {lab=tp}
N 120 -760 120 -710 {lab=tp}
N 720 -760 720 -710 {lab=tp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -680 0 0 {name=MP1 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -680 0 1 {name=l_MP1_k lab=VDDA}
T {MP1: W/L 96/4: twice the NMOS width for a like gm
near weak inversion; 384 um2} 220 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -680 0 0 {name=MP2 L=4 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=l_MP2_k lab=VDDA}
T {MP2: matched to MP1} 820 -690 0 0 0.2 0.2 {}
N -600 -300 40 -300 {lab=INN}
N 40 -300 40 -680 {lab=INN}
N 40 -680 80 -680 {lab=INN}
N 40 -300 40 400 {lab=INN}
N 40 400 980 400 {lab=INN}
N -600 -200 640 -200 {lab=INP}
N 640 -200 640 -680 {lab=INP}
N 640 -680 680 -680 {lab=INP}
N 640 -200 1540 -200 {lab=INP}
N 1540 -200 1540 400 {lab=INP}
N 1540 400 1580 400 {lab=INP}
N 120 -650 120 40 {lab=b1}
N 120 40 2100 40 {lab=b1}
N 720 -650 720 80 {lab=b2}
N 720 80 3100 80 {lab=b2}
T {NMOS input pair and its tail (8 uA, boost +16)} 700 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MN1 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 1 {name=l_MN1_k lab=VSS}
T {MN1: W/L 48/4: near weak inversion at 4 uA,
so its gm outweighs the mirror's and the folding
sources' (offset, R11); 192 um2} 1120 390 0 0 0.2 0.2 {}
N 1020 370 1020 -600 {lab=a1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MN2 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 400 0 1 {name=l_MN2_k lab=VSS}
T {MN2: matched to MN1} 1720 390 0 0 0.2 0.2 {}
N 1620 370 1620 -560 {lab=a2}
N 1020 430 1020 480 {lab=tn}
N 1620 430 1620 480 {lab=tn}
N 1020 480 1620 480 {lab=tn}
N 1320 480 1320 550 {lab=tn}
C {lab_pin.sym} 1320 480 0 1 {name=l_tn lab=tn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 580 0 0 {name=MTN L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 580 0 0 {name=l_MTN_g lab=vb_n}
C {lab_pin.sym} 1320 580 0 1 {name=l_MTN_k lab=VSS}
T {MTN: tail, four units: 8 uA} 1420 570 0 0 0.2 0.2 {}
N 1320 610 1320 670 {lab=stn}
N 1320 670 1320 730 {lab=stn}
C {lab_pin.sym} 1320 670 0 1 {name=l_stn lab=stn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 760 0 0 {name=STN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 760 0 0 {name=l_STN_g lab=PDBH}
C {lab_pin.sym} 1320 760 0 1 {name=l_STN_k lab=VSS}
T {STN: PD series switch} 1420 750 0 0 0.2 0.2 {}
N 1320 790 1320 900 {lab=VSS}
T {PMOS folding sources (12 uA each, boost +24 each): I_fold 1.5 I_tail in both states (R3)} 1900 -1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -1000 0 0 {name=SF L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2560 -1000 0 0 {name=l_SF_g lab=PDH}
C {lab_pin.sym} 2600 -1000 0 1 {name=l_SF_k lab=VDDA}
T {SF: PD series switch of both} 2700 -1010 0 0 0.2 0.2 {}
N 2600 -1100 2600 -1030 {lab=VDDA}
N 2600 -970 2600 -880 {lab=sf}
C {lab_pin.sym} 2600 -880 0 1 {name=l_sf lab=sf}
N 2100 -880 3100 -880 {lab=sf}
N 2100 -880 2100 -790 {lab=sf}
N 3100 -880 3100 -790 {lab=sf}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -760 0 0 {name=MF1 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -760 0 0 {name=l_MF1_g lab=vb_p}
C {lab_pin.sym} 2100 -760 0 1 {name=l_MF1_k lab=VDDA}
T {MF1: six units of W/L 8/8 (the unit's W/L at four times its area, for matching): 12 uA} 2200 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -760 0 0 {name=MF2 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3060 -760 0 0 {name=l_MF2_g lab=vb_p}
C {lab_pin.sym} 3100 -760 0 1 {name=l_MF2_k lab=VDDA}
T {MF2: matched to MF1} 3200 -770 0 0 0.2 0.2 {}
N 2100 -730 2100 -600 {lab=a1}
N 2100 -600 2100 -530 {lab=a1}
N 1020 -600 2100 -600 {lab=a1}
C {lab_pin.sym} 2100 -600 0 1 {name=l_a1 lab=a1}
N 3100 -730 3100 -640 {lab=a2}
N 3100 -640 3100 -560 {lab=a2}
N 3100 -560 3100 -530 {lab=a2}
N 1620 -560 3100 -560 {lab=a2}
C {lab_pin.sym} 3100 -560 0 0 {name=l_a2 lab=a2}
T {cascodes} 1700 -650 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -500 0 0 {name=MPC1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -500 0 0 {name=l_MPC1_g lab=vb_pc}
C {lab_pin.sym} 2100 -500 0 1 {name=l_MPC1_k lab=VDDA}
T {MPC1: PMOS cascode W/L 12/1: low Vov keeps a1 in saturation with the folding source} 2200 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -500 0 0 {name=MPC2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3060 -500 0 0 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 3100 -500 0 1 {name=l_MPC2_k lab=VDDA}
T {MPC2: matched to MPC1} 3200 -510 0 0 0.2 0.2 {}
T {floating current source (left) and floating class-AB control (right)} 1900 -1240 0 0 0.35 0.35 {}
N 2100 -470 2100 -400 {lab=gpl}
N 2100 -400 2300 -400 {lab=gpl}
N 2100 -400 2100 -330 {lab=gpl}
N 2300 -400 2300 -330 {lab=gpl}
C {lab_pin.sym} 2300 -400 0 1 {name=l_gpl lab=gpl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -300 0 0 {name=MFP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -300 0 0 {name=l_MFP_g lab=vb_abp}
N 2100 -300 2140 -300 {lab=gpl}
N 2140 -300 2140 -360 {lab=gpl}
N 2140 -360 2100 -360 {lab=gpl}
T {MFP: floating source, copy of MABP so both branches carry alike;
own n-well on its source, as MABP} 2400 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -300 0 0 {name=MFN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 -300 0 0 {name=l_MFN_g lab=vb_abn}
N 2300 -300 2340 -300 {lab=gnl}
N 2340 -300 2340 -240 {lab=gnl}
N 2340 -240 2300 -240 {lab=gnl}
T {MFN: floating source, copy of MABN;
isolated p-well on its source, as MABN} 2400 -280 0 0 0.2 0.2 {}
N 2100 -270 2100 -200 {lab=gnl}
N 2300 -270 2300 -200 {lab=gnl}
N 2100 -200 2300 -200 {lab=gnl}
C {lab_pin.sym} 2300 -200 0 1 {name=l_gnl lab=gnl}
N 2100 -200 2100 -130 {lab=gnl}
N 1960 -200 2100 -200 {lab=gnl}
N 1960 -200 1960 140 {lab=gnl}
N 1960 140 2060 140 {lab=gnl}
N 1960 140 1960 240 {lab=gnl}
N 1960 240 3020 240 {lab=gnl}
N 3020 240 3020 140 {lab=gnl}
N 3020 140 3060 140 {lab=gnl}
N 3100 -470 3100 -400 {lab=gp}
N 3100 -400 3300 -400 {lab=gp}
N 3100 -400 3100 -330 {lab=gp}
N 3300 -400 3300 -330 {lab=gp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -300 0 0 {name=MABP L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3060 -300 0 0 {name=l_MABP_g lab=vb_abp}
N 3100 -300 3140 -300 {lab=gp}
N 3140 -300 3140 -360 {lab=gp}
N 3140 -360 3100 -360 {lab=gp}
T {MABP: class-AB control, W/L 24/4: with MDP1 sets MOP's rest current.
It stands 2.5-3.5 V between the output gates: its n-well sits on its source,
so its impact-ionisation body current stays inside the gp/gn node instead
of leaving it to VDDA (note 04)} 3380 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 -300 0 0 {name=MABN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 -300 0 0 {name=l_MABN_g lab=vb_abn}
N 3300 -300 3340 -300 {lab=gn}
N 3340 -300 3340 -240 {lab=gn}
N 3340 -240 3300 -240 {lab=gn}
T {MABN: class-AB control, W/L 4/2: with MDN1 sets MON's rest current.
Up to 4 V from drain to source at ff_hot: its p-well, isolated in a
deep n-well, sits on its source so its body current stays in the gp/gn
node (note 04)} 3380 -300 0 0 0.2 0.2 {}
N 3100 -270 3100 -200 {lab=gn}
N 3300 -270 3300 -200 {lab=gn}
N 3100 -200 3300 -200 {lab=gn}
N 3100 -200 3100 -130 {lab=gn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -100 0 0 {name=MNC1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -100 0 0 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 2100 -100 0 1 {name=l_MNC1_k lab=VSS}
T {MNC1: NMOS cascode W/L 6/1} 2200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -100 0 0 {name=MNC2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3060 -100 0 0 {name=l_MNC2_g lab=vb_nc}
C {lab_pin.sym} 3100 -100 0 1 {name=l_MNC2_k lab=VSS}
T {MNC2: matched to MNC1} 3200 -110 0 0 0.2 0.2 {}
N 2100 -70 2100 40 {lab=b1}
N 2100 40 2100 110 {lab=b1}
C {lab_pin.sym} 2100 40 0 1 {name=l_b1 lab=b1}
N 3100 -70 3100 20 {lab=b2}
N 3100 20 3100 80 {lab=b2}
N 3100 80 3100 110 {lab=b2}
C {lab_pin.sym} 3100 80 0 1 {name=l_b2 lab=b2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 140 0 0 {name=MB1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 140 0 1 {name=l_MB1_k lab=VSS}
T {MB1: bottom mirror W/L 12/4: 48 um2, its mismatch refers to the input nearly 1:1 at the low CM (R11)} 2200 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 140 0 0 {name=MB2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 140 0 1 {name=l_MB2_k lab=VSS}
T {MB2: matched to MB1} 3200 130 0 0 0.2 0.2 {}
N 2100 170 2100 320 {lab=sb}
N 3100 170 3100 320 {lab=sb}
N 2100 320 3100 320 {lab=sb}
N 2600 320 2600 390 {lab=sb}
C {lab_pin.sym} 2600 320 0 1 {name=l_sb lab=sb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 420 0 0 {name=SB L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2560 420 0 0 {name=l_SB_g lab=PDBH}
C {lab_pin.sym} 2600 420 0 1 {name=l_SB_k lab=VSS}
T {SB: PD series switch of the mirror} 2700 410 0 0 0.2 0.2 {}
N 2600 450 2600 900 {lab=VSS}
T {output stage and the auxiliary pair that joins it in boost (R1: 1.5 mA peak)} 3700 -1190 0 0 0.35 0.35 {}
N 3300 -400 3800 -400 {lab=gp}
N 3800 -400 3800 -760 {lab=gp}
N 3800 -760 3860 -760 {lab=gp}
C {lab_pin.sym} 3800 -400 0 1 {name=l_gp lab=gp}
N 3300 -200 3800 -200 {lab=gn}
N 3800 -200 3800 320 {lab=gn}
N 3800 320 3860 320 {lab=gn}
C {lab_pin.sym} 3800 -200 0 1 {name=l_gn lab=gn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3880 -760 0 0 {name=MOP L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 -760 0 1 {name=l_MOP_k lab=VDDA}
T {MOP: W/L 48/0.5: 4.0 mA source at Vsg 2.5 V and Vsd 2.25 V (ss_cold, scratch DC run),
against the 1.1 mA the first column section draws (R1)} 3980 -770 0 0 0.2 0.2 {}
N 3900 -1100 3900 -790 {lab=VDDA}
N 3900 -730 3900 -480 {lab=OUT}
N 3900 -480 3900 -100 {lab=OUT}
N 3900 -100 3900 200 {lab=OUT}
N 3900 200 3900 290 {lab=OUT}
N 3900 -100 4300 -100 {lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 320 0 0 {name=MON L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 320 0 1 {name=l_MON_k lab=VSS}
T {MON: W/L 16/0.5: 3.5 mA sink at Vgs 2.5 V and Vds 2.25 V (ss_cold, scratch DC run)} 3980 310 0 0 0.2 0.2 {}
N 3900 350 3900 900 {lab=VSS}
T {Miller compensation (kit MIM); the drawn core (layout/buffer.tcl) brings its own wiring} 3000 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -560 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CCP: MIM 30 x 30 um, about 1.8 pF:
boosted internal slew 24 uA / 1.8 pF,
about 13 V/us; phase margin 55 deg
needs it at mid-supply, ff_hot} 3540 -620 0 0 0.2 0.2 {}
N 3100 -640 3450 -640 {lab=a2}
N 3450 -640 3450 -590 {lab=a2}
N 3450 -530 3450 -480 {lab=OUT}
N 3450 -480 3900 -480 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 120 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CCN: matched to CCP} 3540 60 0 0 0.2 0.2 {}
N 3100 20 3450 20 {lab=b2}
N 3450 20 3450 90 {lab=b2}
N 3450 150 3450 200 {lab=OUT}
N 3450 200 3900 200 {lab=OUT}
T {class-AB bias stacks: vb_abn = Vgs(MABN) + Vgs(MON) replica, vb_abp likewise; 2 uA each, boost x3} 4780 -1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -1000 0 0 {name=SSP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4780 -1000 0 0 {name=l_SSP1_g lab=PDH}
C {lab_pin.sym} 4820 -1000 0 1 {name=l_SSP1_k lab=VDDA}
T {SSP1: PD series switch} 4920 -1010 0 0 0.2 0.2 {}
N 4820 -1100 4820 -1030 {lab=VDDA}
N 4820 -970 4820 -900 {lab=ssp1}
N 4820 -900 4820 -830 {lab=ssp1}
C {lab_pin.sym} 4820 -900 0 1 {name=l_ssp1_a lab=ssp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -800 0 0 {name=MSP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4780 -800 0 0 {name=l_MSP1_g lab=vb_p}
C {lab_pin.sym} 4820 -800 0 1 {name=l_MSP1_k lab=VDDA}
T {MSP1: one unit: 2 uA} 4920 -810 0 0 0.2 0.2 {}
N 4820 -770 4820 -680 {lab=vb_abn}
N 4820 -680 4820 -530 {lab=vb_abn}
C {lab_pin.sym} 4820 -680 0 1 {name=l_vbabn_a lab=vb_abn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -500 0 0 {name=MDN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4780 -500 4780 -600 {lab=vb_abn}
N 4780 -600 4820 -600 {lab=vb_abn}
N 4820 -500 4860 -500 {lab=dn1}
N 4860 -500 4860 -440 {lab=dn1}
N 4860 -440 4820 -440 {lab=dn1}
T {MDN1: replica of MABN, p-well on its source as MABN's} 4920 -510 0 0 0.2 0.2 {}
N 4820 -470 4820 -360 {lab=dn1}
N 4820 -360 4820 -330 {lab=dn1}
C {lab_pin.sym} 4820 -360 0 1 {name=l_dn1 lab=dn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -300 0 0 {name=MDN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -300 0 1 {name=l_MDN2_k lab=VSS}
N 4780 -300 4780 -400 {lab=dn1}
N 4780 -400 4820 -400 {lab=dn1}
T {MDN2: replica of MON at an eighth of its width:
MON rests near 8 x 2 uA, its gm keeps the output
pole above the unity-gain frequency} 4920 -310 0 0 0.2 0.2 {}
N 4820 -270 4820 900 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -1000 0 0 {name=MDP2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -1000 0 1 {name=l_MDP2_k lab=VDDA}
T {MDP2: replica of MOP at an eighth of its width} 5520 -1010 0 0 0.2 0.2 {}
N 5420 -1100 5420 -1030 {lab=VDDA}
N 5420 -970 5420 -900 {lab=dp1}
N 5420 -900 5420 -830 {lab=dp1}
C {lab_pin.sym} 5420 -900 0 1 {name=l_dp1 lab=dp1}
N 5380 -1000 5380 -930 {lab=dp1}
N 5380 -930 5420 -930 {lab=dp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -800 0 0 {name=MDP1 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 5420 -800 5460 -800 {lab=dp1}
N 5460 -800 5460 -860 {lab=dp1}
N 5460 -860 5420 -860 {lab=dp1}
T {MDP1: replica of MABP, n-well on its source as MABP's} 5520 -810 0 0 0.2 0.2 {}
N 5420 -770 5420 -680 {lab=vb_abp}
N 5420 -680 5420 170 {lab=vb_abp}
C {lab_pin.sym} 5420 -680 0 1 {name=l_vbabp_a lab=vb_abp}
N 5380 -800 5380 -720 {lab=vb_abp}
N 5380 -720 5420 -720 {lab=vb_abp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 200 0 0 {name=MSN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5380 200 0 0 {name=l_MSN1_g lab=vb_n}
C {lab_pin.sym} 5420 200 0 1 {name=l_MSN1_k lab=VSS}
T {MSN1: one unit: 2 uA} 5520 190 0 0 0.2 0.2 {}
N 5420 230 5420 300 {lab=ssn1}
N 5420 300 5420 370 {lab=ssn1}
C {lab_pin.sym} 5420 300 0 1 {name=l_ssn1_a lab=ssn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 400 0 0 {name=SSN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5380 400 0 0 {name=l_SSN1_g lab=PDBH}
C {lab_pin.sym} 5420 400 0 1 {name=l_SSN1_k lab=VSS}
T {SSN1: PD series switch} 5520 390 0 0 0.2 0.2 {}
N 5420 430 5420 900 {lab=VSS}
T {boost units (GSN, GSP from the bias generator's boost drivers): parallel tail, folding and class-AB bias units, one ratio (R3)} 6050 -1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 -900 0 0 {name=STPB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6080 -900 0 0 {name=l_STPB_g lab=GSP}
C {lab_pin.sym} 6120 -900 0 1 {name=l_STPB_k lab=VDDA}
T {STPB: boost switch; its gate GSP ramps off over some 100 ns} 6220 -910 0 0 0.2 0.2 {}
N 6120 -1000 6120 -930 {lab=stp}
C {lab_pin.sym} 6120 -1000 0 1 {name=l_stp_b lab=stp}
N 6120 -870 6120 -800 {lab=stpb}
N 6120 -800 6120 -730 {lab=stpb}
C {lab_pin.sym} 6120 -800 0 1 {name=l_stpb lab=stpb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 -700 0 0 {name=MTPB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6080 -700 0 0 {name=l_MTPB_g lab=vb_p}
C {lab_pin.sym} 6120 -700 0 1 {name=l_MTPB_k lab=VDDA}
T {MTPB: boost tail, eight units: +16 uA} 6220 -710 0 0 0.2 0.2 {}
N 6120 -670 6120 -600 {lab=tp}
C {lab_pin.sym} 6120 -600 0 1 {name=l_tp_b lab=tp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6100 200 0 0 {name=MTNB L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6080 200 0 0 {name=l_MTNB_g lab=vb_n}
C {lab_pin.sym} 6120 200 0 1 {name=l_MTNB_k lab=VSS}
T {MTNB: boost tail, eight units: +16 uA (x3, R3)} 6220 190 0 0 0.2 0.2 {}
N 6120 170 6120 100 {lab=tn}
C {lab_pin.sym} 6120 100 0 1 {name=l_tn_b lab=tn}
N 6120 230 6120 300 {lab=stnb}
N 6120 300 6120 370 {lab=stnb}
C {lab_pin.sym} 6120 300 0 1 {name=l_stnb lab=stnb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6100 400 0 0 {name=STNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6080 400 0 0 {name=l_STNB_g lab=GSN}
C {lab_pin.sym} 6120 400 0 1 {name=l_STNB_k lab=VSS}
T {STNB: boost switch; its gate GSN ramps off over some 100 ns} 6220 390 0 0 0.2 0.2 {}
N 6120 430 6120 500 {lab=stn}
C {lab_pin.sym} 6120 500 0 1 {name=l_stn_b lab=stn}
N 6720 -1000 7320 -1000 {lab=sf}
C {lab_pin.sym} 6720 -1000 0 0 {name=l_sf_b lab=sf}
N 6720 -1000 6720 -930 {lab=sf}
N 7320 -1000 7320 -930 {lab=sf}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6700 -900 0 0 {name=SF1B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6680 -900 0 0 {name=l_SF1B_g lab=GSP}
C {lab_pin.sym} 6720 -900 0 1 {name=l_SF1B_k lab=VDDA}
T {SF1B: boost switch} 6820 -910 0 0 0.2 0.2 {}
N 6720 -870 6720 -800 {lab=sf1b}
N 6720 -800 6720 -730 {lab=sf1b}
C {lab_pin.sym} 6720 -800 0 1 {name=l_sf1b lab=sf1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6700 -700 0 0 {name=MF1B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6680 -700 0 0 {name=l_MF1B_g lab=vb_p}
C {lab_pin.sym} 6720 -700 0 1 {name=l_MF1B_k lab=VDDA}
T {MF1B: boost, twelve units: +24 uA} 6820 -710 0 0 0.2 0.2 {}
N 6720 -670 6720 -600 {lab=a1}
C {lab_pin.sym} 6720 -600 0 1 {name=l_a1_b lab=a1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7300 -900 0 0 {name=SF2B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7280 -900 0 0 {name=l_SF2B_g lab=GSP}
C {lab_pin.sym} 7320 -900 0 1 {name=l_SF2B_k lab=VDDA}
T {SF2B: boost switch} 7420 -910 0 0 0.2 0.2 {}
N 7320 -870 7320 -800 {lab=sf2b}
N 7320 -800 7320 -730 {lab=sf2b}
C {lab_pin.sym} 7320 -800 0 1 {name=l_sf2b lab=sf2b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7300 -700 0 0 {name=MF2B L=4 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7280 -700 0 0 {name=l_MF2B_g lab=vb_p}
C {lab_pin.sym} 7320 -700 0 1 {name=l_MF2B_k lab=VDDA}
T {MF2B: boost, twelve units: +24 uA} 7420 -710 0 0 0.2 0.2 {}
N 7320 -670 7320 -600 {lab=a2}
C {lab_pin.sym} 7320 -600 0 1 {name=l_a2_b lab=a2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6700 200 0 0 {name=MSN1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6680 200 0 0 {name=l_MSN1B_g lab=vb_n}
C {lab_pin.sym} 6720 200 0 1 {name=l_MSN1B_k lab=VSS}
T {MSN1B: boost, two units: +4 uA (x3)} 6820 190 0 0 0.2 0.2 {}
N 6720 170 6720 100 {lab=vb_abp}
C {lab_pin.sym} 6720 100 0 1 {name=l_vbabp_b lab=vb_abp}
N 6720 230 6720 300 {lab=ssn1b}
N 6720 300 6720 370 {lab=ssn1b}
C {lab_pin.sym} 6720 300 0 1 {name=l_ssn1b lab=ssn1b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6700 400 0 0 {name=SSN1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6680 400 0 0 {name=l_SSN1B_g lab=GSN}
C {lab_pin.sym} 6720 400 0 1 {name=l_SSN1B_k lab=VSS}
T {SSN1B: boost switch} 6820 390 0 0 0.2 0.2 {}
N 6720 430 6720 500 {lab=ssn1}
C {lab_pin.sym} 6720 500 0 1 {name=l_ssn1_b lab=ssn1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7900 -900 0 0 {name=SSP1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7880 -900 0 0 {name=l_SSP1B_g lab=GSP}
C {lab_pin.sym} 7920 -900 0 1 {name=l_SSP1B_k lab=VDDA}
T {SSP1B: boost switch} 8020 -910 0 0 0.2 0.2 {}
N 7920 -1000 7920 -930 {lab=ssp1}
C {lab_pin.sym} 7920 -1000 0 1 {name=l_ssp1_b lab=ssp1}
N 7920 -870 7920 -800 {lab=ssp1b}
N 7920 -800 7920 -730 {lab=ssp1b}
C {lab_pin.sym} 7920 -800 0 1 {name=l_ssp1b lab=ssp1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7900 -700 0 0 {name=MSP1B L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7880 -700 0 0 {name=l_MSP1B_g lab=vb_p}
C {lab_pin.sym} 7920 -700 0 1 {name=l_MSP1B_k lab=VDDA}
T {MSP1B: boost, two units: +4 uA (x3)} 8020 -710 0 0 0.2 0.2 {}
N 7920 -670 7920 -600 {lab=vb_abn}
C {lab_pin.sym} 7920 -600 0 1 {name=l_vbabn_b lab=vb_abn}
T {auxiliary pair: joins OUT through SOPA and SONA in boost; their gates BSTH, BSTBH turn off slowly (charge onto OUT spread)} 8450 -1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8500 -900 0 0 {name=MOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8480 -900 0 0 {name=l_MOPA_g lab=gp}
C {lab_pin.sym} 8520 -900 0 1 {name=l_MOPA_k lab=VDDA}
T {MOPA: auxiliary source, a copy of MOP; joins only in boost} 8620 -910 0 0 0.2 0.2 {}
N 8520 -1100 8520 -930 {lab=VDDA}
N 8520 -870 8520 -800 {lab=xa}
N 8520 -800 8520 -730 {lab=xa}
C {lab_pin.sym} 8520 -800 0 1 {name=l_xa lab=xa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8500 -700 0 0 {name=SOPA L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8480 -700 0 0 {name=l_SOPA_g lab=BSTBH}
C {lab_pin.sym} 8520 -700 0 1 {name=l_SOPA_k lab=VDDA}
T {SOPA: its switch, as wide as MOPA so it adds little drop} 8620 -710 0 0 0.2 0.2 {}
N 8520 -670 8520 -250 {lab=OUT}
N 8520 -250 8520 170 {lab=OUT}
C {lab_pin.sym} 8520 -250 0 1 {name=l_out_b lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8500 200 0 0 {name=SONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8480 200 0 0 {name=l_SONA_g lab=BSTH}
C {lab_pin.sym} 8520 200 0 1 {name=l_SONA_k lab=VSS}
T {SONA: its switch} 8620 190 0 0 0.2 0.2 {}
N 8520 230 8520 300 {lab=xb}
N 8520 300 8520 370 {lab=xb}
C {lab_pin.sym} 8520 300 0 1 {name=l_xb lab=xb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8500 400 0 0 {name=MONA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8480 400 0 0 {name=l_MONA_g lab=gn}
C {lab_pin.sym} 8520 400 0 1 {name=l_MONA_k lab=VSS}
T {MONA: auxiliary sink, a copy of MON} 8620 390 0 0 0.2 0.2 {}
N 8520 430 8520 900 {lab=VSS}
T {power-down: class-AB nets and output gates to their off rails (OUT high impedance)} 9050 -1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9100 -900 0 0 {name=PK2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9080 -900 0 0 {name=l_PK2_g lab=PDBH}
C {lab_pin.sym} 9120 -900 0 1 {name=l_PK2_k lab=VDDA}
T {PK2: pulls vb_abp high: MABP and MFP off} 9220 -910 0 0 0.2 0.2 {}
N 9120 -1100 9120 -930 {lab=VDDA}
N 9120 -870 9120 -800 {lab=vb_abp}
C {lab_pin.sym} 9120 -800 0 1 {name=l_PK2_d lab=vb_abp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9100 400 0 0 {name=PK1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9080 400 0 0 {name=l_PK1_g lab=PDH}
C {lab_pin.sym} 9120 400 0 1 {name=l_PK1_k lab=VSS}
T {PK1: pulls vb_abn low: MABN and MFN off} 9220 390 0 0 0.2 0.2 {}
N 9120 370 9120 300 {lab=vb_abn}
C {lab_pin.sym} 9120 300 0 1 {name=l_PK1_d lab=vb_abn}
N 9120 430 9120 900 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9700 -900 0 0 {name=PK3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9680 -900 0 0 {name=l_PK3_g lab=PDBH}
C {lab_pin.sym} 9720 -900 0 1 {name=l_PK3_k lab=VDDA}
T {PK3: MOP gate to VDDA: off} 9820 -910 0 0 0.2 0.2 {}
N 9720 -1100 9720 -930 {lab=VDDA}
N 9720 -870 9720 -800 {lab=gp}
C {lab_pin.sym} 9720 -800 0 1 {name=l_PK3_d lab=gp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9700 400 0 0 {name=PK4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9680 400 0 0 {name=l_PK4_g lab=PDH}
C {lab_pin.sym} 9720 400 0 1 {name=l_PK4_k lab=VSS}
T {PK4: MON gate to VSS: off} 9820 390 0 0 0.2 0.2 {}
N 9720 370 9720 300 {lab=gn}
C {lab_pin.sym} 9720 300 0 1 {name=l_PK4_d lab=gn}
N 9720 430 9720 900 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10300 -900 0 0 {name=PK5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10280 -900 0 0 {name=l_PK5_g lab=PDBH}
C {lab_pin.sym} 10320 -900 0 1 {name=l_PK5_k lab=VDDA}
T {PK5: left cascode node parked high} 10420 -910 0 0 0.2 0.2 {}
N 10320 -1100 10320 -930 {lab=VDDA}
N 10320 -870 10320 -800 {lab=gpl}
C {lab_pin.sym} 10320 -800 0 1 {name=l_PK5_d lab=gpl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10300 400 0 0 {name=PK6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10280 400 0 0 {name=l_PK6_g lab=PDH}
C {lab_pin.sym} 10320 400 0 1 {name=l_PK6_k lab=VSS}
T {PK6: mirror gate parked low: MB1, MB2 off} 10420 390 0 0 0.2 0.2 {}
N 10320 370 10320 300 {lab=gnl}
C {lab_pin.sym} 10320 300 0 1 {name=l_PK6_d lab=gnl}
N 10320 430 10320 900 {lab=VSS}
