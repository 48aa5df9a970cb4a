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
T {PD opens a series switch in every branch and a pass switch between each diode and its net: the IIN diode stays on} -1200 -1240 0 0 0.3 0.3 {}
T {and each bias net keeps its voltage on the mirrors' gates through power-down (R4). Fast: 10 uA from VDDA, PD: none.} -1200 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -1120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1160 -1080 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1160 -1040 0 0 {name=p3 lab=IIN}
C {ipin.sym} -1160 -1000 0 0 {name=p4 lab=PDH}
C {ipin.sym} -1160 -960 0 0 {name=p5 lab=PDBH}
C {ipin.sym} -1160 -920 0 0 {name=p6 lab=BSTH}
C {ipin.sym} -1160 -880 0 0 {name=p7 lab=BSTBH}
C {ipin.sym} -1160 -840 0 0 {name=p8 lab=ECOH}
C {ipin.sym} -1160 -800 0 0 {name=p9 lab=ECOBH}
C {opin.sym} -1160 -760 0 0 {name=p10 lab=vb_n}
C {opin.sym} -1160 -720 0 0 {name=p11 lab=vb_p}
C {opin.sym} -1160 -680 0 0 {name=p12 lab=vb_nc}
C {opin.sym} -1160 -640 0 0 {name=p13 lab=vb_pc}
T {input diode: stays on in PD, so the reference's current keeps flowing and the mirrors' input is ready (R4)} -1200 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=MNI L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l_MNI_t lab=IIN}
C {lab_pin.sym} -20 -180 0 1 {name=l_MNI_g lab=IIN}
C {lab_pin.sym} 20 -150 0 0 {name=l_MNI_b lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l_MNI_k lab=VSS}
T {MNI: W/L 4/4, the NMOS unit of every mirror here; L 4 for matching and output resistance} 60 -190 0 0 0.2 0.2 {}
T {master mirror into the vb_p diode: 2 + 2 uA fast; ECO opens the second half} -1200 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MM1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_MM1_t lab=dp}
C {lab_pin.sym} -20 260 0 1 {name=l_MM1_g lab=IIN}
C {lab_pin.sym} 20 290 0 0 {name=l_MM1_b lab=sm1}
C {lab_pin.sym} 20 260 0 0 {name=l_MM1_k lab=VSS}
T {MM1: two units: 2 uA, on in both modes} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 260 0 0 {name=SM1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l_SM1_t lab=sm1}
C {lab_pin.sym} 1080 260 0 1 {name=l_SM1_g lab=PDBH}
C {lab_pin.sym} 1120 290 0 0 {name=l_SM1_b lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l_SM1_k lab=VSS}
T {SM1: PD series switch, W/L 2/0.5: a few mV at 2 uA} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 260 0 0 {name=MM2 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l_MM2_t lab=dp}
C {lab_pin.sym} 2180 260 0 1 {name=l_MM2_g lab=IIN}
C {lab_pin.sym} 2220 290 0 0 {name=l_MM2_b lab=sm2}
C {lab_pin.sym} 2220 260 0 0 {name=l_MM2_k lab=VSS}
T {MM2: two units: 2 uA, the half that economy removes} 2260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=SM2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_SM2_t lab=sm2}
C {lab_pin.sym} -20 480 0 1 {name=l_SM2_g lab=PDBH}
C {lab_pin.sym} 20 510 0 0 {name=l_SM2_b lab=se2}
C {lab_pin.sym} 20 480 0 0 {name=l_SM2_k lab=VSS}
T {SM2: PD series switch} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 480 0 0 {name=SE2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l_SE2_t lab=se2}
C {lab_pin.sym} 1080 480 0 1 {name=l_SE2_g lab=ECOBH}
C {lab_pin.sym} 1120 510 0 0 {name=l_SE2_b lab=VSS}
C {lab_pin.sym} 1120 480 0 0 {name=l_SE2_k lab=VSS}
T {SE2: ECO series switch: opens in economy, halving every branch} 1160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 480 0 0 {name=MPD L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l_MPD_t lab=VDDA}
C {lab_pin.sym} 2180 480 0 1 {name=l_MPD_g lab=vb_p}
C {lab_pin.sym} 2220 510 0 0 {name=l_MPD_b lab=dp}
C {lab_pin.sym} 2220 480 0 0 {name=l_MPD_k lab=VDDA}
T {MPD: vb_p diode, two W/L 4/4 units at 4 uA: each PMOS unit on vb_p copies 2 uA (1 in economy)} 2260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=SPP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l_SPP_t lab=dp}
C {lab_pin.sym} -20 700 0 1 {name=l_SPP_g lab=PDH}
C {lab_pin.sym} 20 730 0 0 {name=l_SPP_b lab=vb_p}
C {lab_pin.sym} 20 700 0 0 {name=l_SPP_k lab=VDDA}
T {SPP: PD pass: opens in PD, vb_p keeps its voltage on about 1 pF of mirror gates (R4)} 60 690 0 0 0.2 0.2 {}
T {vb_n: NMOS diode fed from one PMOS unit} -1200 900 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1140 0 0 {name=MPN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l_MPN_t lab=spn}
C {lab_pin.sym} -20 1140 0 1 {name=l_MPN_g lab=vb_p}
C {lab_pin.sym} 20 1170 0 0 {name=l_MPN_b lab=dn}
C {lab_pin.sym} 20 1140 0 0 {name=l_MPN_k lab=VDDA}
T {MPN: one unit: 2 uA fast} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1140 0 0 {name=SPN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1110 0 0 {name=l_SPN_t lab=VDDA}
C {lab_pin.sym} 1080 1140 0 1 {name=l_SPN_g lab=PDH}
C {lab_pin.sym} 1120 1170 0 0 {name=l_SPN_b lab=spn}
C {lab_pin.sym} 1120 1140 0 0 {name=l_SPN_k lab=VDDA}
T {SPN: PD series switch} 1160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1140 0 0 {name=MND L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 0 {name=l_MND_t lab=dn}
C {lab_pin.sym} 2180 1140 0 1 {name=l_MND_g lab=vb_n}
C {lab_pin.sym} 2220 1170 0 0 {name=l_MND_b lab=VSS}
C {lab_pin.sym} 2220 1140 0 0 {name=l_MND_k lab=VSS}
T {MND: vb_n diode, W/L 4/4 at 2 uA: each NMOS unit on vb_n copies 2 uA (1 in economy)} 2260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1360 0 0 {name=SNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_SNP_t lab=dn}
C {lab_pin.sym} -20 1360 0 1 {name=l_SNP_g lab=PDBH}
C {lab_pin.sym} 20 1390 0 0 {name=l_SNP_b lab=vb_n}
C {lab_pin.sym} 20 1360 0 0 {name=l_SNP_k lab=VSS}
T {SNP: PD pass: vb_n keeps its voltage (R4)} 60 1350 0 0 0.2 0.2 {}
T {cascode gate biases, 2 uA each} -1200 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MPC1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l_MPC1_t lab=spc1}
C {lab_pin.sym} -20 1800 0 1 {name=l_MPC1_g lab=vb_p}
C {lab_pin.sym} 20 1830 0 0 {name=l_MPC1_b lab=dnc}
C {lab_pin.sym} 20 1800 0 0 {name=l_MPC1_k lab=VDDA}
T {MPC1: one unit: 2 uA} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1800 0 0 {name=SPC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l_SPC1_t lab=VDDA}
C {lab_pin.sym} 1080 1800 0 1 {name=l_SPC1_g lab=PDH}
C {lab_pin.sym} 1120 1830 0 0 {name=l_SPC1_b lab=spc1}
C {lab_pin.sym} 1120 1800 0 0 {name=l_SPC1_k lab=VDDA}
T {SPC1: PD series switch} 1160 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1800 0 0 {name=MNC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l_MNC1_t lab=dnc}
C {lab_pin.sym} 2180 1800 0 1 {name=l_MNC1_g lab=vb_nc}
C {lab_pin.sym} 2220 1830 0 0 {name=l_MNC1_b lab=VSS}
C {lab_pin.sym} 2220 1800 0 0 {name=l_MNC1_k lab=VSS}
T {MNC1: vb_nc diode W/L 1/8: about 1.7 V, leaves the NMOS mirror 0.5 V of Vds under the NMOS cascodes} 2260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2020 0 0 {name=SNC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l_SNC1_t lab=dnc}
C {lab_pin.sym} -20 2020 0 1 {name=l_SNC1_g lab=PDBH}
C {lab_pin.sym} 20 2050 0 0 {name=l_SNC1_b lab=vb_nc}
C {lab_pin.sym} 20 2020 0 0 {name=l_SNC1_k lab=VSS}
T {SNC1: PD pass: vb_nc keeps its voltage (R4)} 60 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2020 0 0 {name=MNC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1990 0 0 {name=l_MNC2_t lab=dpc}
C {lab_pin.sym} 1080 2020 0 1 {name=l_MNC2_g lab=vb_n}
C {lab_pin.sym} 1120 2050 0 0 {name=l_MNC2_b lab=snc2}
C {lab_pin.sym} 1120 2020 0 0 {name=l_MNC2_k lab=VSS}
T {MNC2: one unit: 2 uA} 1160 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2020 0 0 {name=SNC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1990 0 0 {name=l_SNC2_t lab=snc2}
C {lab_pin.sym} 2180 2020 0 1 {name=l_SNC2_g lab=PDBH}
C {lab_pin.sym} 2220 2050 0 0 {name=l_SNC2_b lab=VSS}
C {lab_pin.sym} 2220 2020 0 0 {name=l_SNC2_k lab=VSS}
T {SNC2: PD series switch} 2260 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2240 0 0 {name=MPC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l_MPC2_t lab=VDDA}
C {lab_pin.sym} -20 2240 0 1 {name=l_MPC2_g lab=vb_pc}
C {lab_pin.sym} 20 2270 0 0 {name=l_MPC2_b lab=dpc}
C {lab_pin.sym} 20 2240 0 0 {name=l_MPC2_k lab=VDDA}
T {MPC2: vb_pc diode W/L 1/8: about VDDA - 1.9 V, leaves the folding sources 0.6 V of Vsd} 60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2240 0 0 {name=SPC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2210 0 0 {name=l_SPC2_t lab=dpc}
C {lab_pin.sym} 1080 2240 0 1 {name=l_SPC2_g lab=PDH}
C {lab_pin.sym} 1120 2270 0 0 {name=l_SPC2_b lab=vb_pc}
C {lab_pin.sym} 1120 2240 0 0 {name=l_SPC2_k lab=VDDA}
T {SPC2: PD pass: vb_pc keeps its voltage (R4)} 1160 2230 0 0 0.2 0.2 {}
T {unused here: BSTH, BSTBH, ECOH enter for the buffer's and a later revision's switches} -1200 2440 0 0 0.35 0.35 {}
