v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bias generator of the channel's buffer. Mirrors the reference's IOUT (1 uA) into four bias nets:} -600 -1300 0 0 0.3 0.3 {}
T {vb_p (PMOS sources, 2 uA a W/L 4/4 unit), vb_n (NMOS sources, 2 uA a unit), vb_nc and vb_pc (cascode gates).} -600 -1260 0 0 0.3 0.3 {}
T {ECO opens half of the master mirror, so every branch fed from vb_p or vb_n halves (economy).} -600 -1220 0 0 0.3 0.3 {}
T {BOOST acts in the buffer: its parallel tail, folding and class-AB units hang on these same nets, one ratio (x3, R3).} -600 -1180 0 0 0.3 0.3 {}
T {PD opens the master mirror's series switches; the IIN diode stays on and a trickle device keeps 20-50 nA in the vb_p} -600 -1140 0 0 0.3 0.3 {}
T {diode, so every net rests at its weak-inversion level, a few hundred mV from its working voltage, for a power-down of any} -600 -1100 0 0 0.3 0.3 {}
T {length (R4), and the buffer's own series switches cut its branches. Fast: about 10 uA from VDDA; PD: the trickle and its copies.} -600 -1060 0 0 0.3 0.3 {}
T {Signal path left to right: IIN, its diode, the master mirror into the vb_p diode, then the vb_n, vb_nc and vb_pc diodes; the bias nets leave at the right edge.} -600 -980 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -600 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 100 0 0 {name=p3 lab=IIN}
C {ipin.sym} -600 400 0 0 {name=p5 lab=PDBH}
C {ipin.sym} -600 560 0 0 {name=p9 lab=ECOBH}
C {opin.sym} 5700 0 0 0 {name=p10 lab=vb_n}
C {opin.sym} 5700 40 0 0 {name=p11 lab=vb_p}
C {opin.sym} 5700 -380 0 0 {name=p12 lab=vb_nc}
C {opin.sym} 5700 -300 0 0 {name=p13 lab=vb_pc}
N -600 -700 5700 -700 {lab=VDDA}
N -600 800 5700 800 {lab=VSS}
T {input diode: stays on in PD, so the reference's current keeps flowing and the mirrors' input is ready (R4)} -600 -160 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNI L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l_MNI_k lab=VSS}
T {MNI: W/L 4/4, the NMOS unit of every mirror here;
L 4 for matching and output resistance} 120 190 0 0 0.2 0.2 {}
N -600 100 2080 100 {lab=IIN}
N 20 100 20 170 {lab=IIN}
N -20 200 -20 100 {lab=IIN}
N 20 230 20 800 {lab=VSS}
T {master mirror into the vb_p diode: 2 + 2 uA fast; ECO opens the second half, PD both} 640 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MM1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 200 0 1 {name=l_MM1_k lab=VSS}
T {MM1: two units: 2 uA, on in both modes} 820 190 0 0 0.2 0.2 {}
N 680 200 680 100 {lab=IIN}
N 720 170 720 40 {lab=vb_p}
N 720 230 720 300 {lab=sm1}
N 720 300 720 370 {lab=sm1}
C {lab_pin.sym} 720 300 0 0 {name=l_sm1 lab=sm1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=SM1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 400 0 1 {name=l_SM1_k lab=VSS}
T {SM1: PD series switch, W/L 2/0.5: a few mV at 2 uA} 820 390 0 0 0.2 0.2 {}
N -600 400 680 400 {lab=PDBH}
N 720 430 720 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MM2 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l_MM2_k lab=VSS}
T {MM2: two units: 2 uA, the half that economy removes} 1520 190 0 0 0.2 0.2 {}
N 1380 200 1380 100 {lab=IIN}
N 1420 170 1420 40 {lab=vb_p}
N 1420 230 1420 300 {lab=sm2}
N 1420 300 1420 370 {lab=sm2}
C {lab_pin.sym} 1420 300 0 0 {name=l_sm2 lab=sm2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=SM2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l_SM2_k lab=VSS}
T {SM2: PD series switch} 1520 390 0 0 0.2 0.2 {}
N 600 400 600 480 {lab=PDBH}
N 600 480 1340 480 {lab=PDBH}
N 1340 480 1340 400 {lab=PDBH}
N 1340 400 1380 400 {lab=PDBH}
N 1420 430 1420 480 {lab=se2}
N 1420 480 1420 530 {lab=se2}
C {lab_pin.sym} 1420 480 0 0 {name=l_se2 lab=se2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 560 0 0 {name=SE2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 560 0 1 {name=l_SE2_k lab=VSS}
T {SE2: ECO series switch: opens in economy, halving every branch} 1520 550 0 0 0.2 0.2 {}
N -600 560 1380 560 {lab=ECOBH}
N 1420 590 1420 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MTK L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 200 0 1 {name=l_MTK_k lab=VSS}
T {MTK: trickle, W/L 0.42/20 (the kit's longest): 20-50 nA from IIN,
keeps the diodes alive in PD (about 1 % of the fast current)} 2220 190 0 0 0.2 0.2 {}
N 2080 200 2080 100 {lab=IIN}
N 2120 170 2120 40 {lab=vb_p}
N 2120 230 2120 800 {lab=VSS}
N 720 40 5700 40 {lab=vb_p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -560 0 0 {name=MPD L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -560 0 1 {name=l_MPD_k lab=VDDA}
T {MPD: vb_p diode, two W/L 4/4 units at 4 uA:
each PMOS unit on vb_p copies 2 uA (1 in economy)} 2920 -570 0 0 0.2 0.2 {}
N 2820 -700 2820 -590 {lab=VDDA}
N 2820 -530 2820 40 {lab=vb_p}
N 2780 -560 2780 -480 {lab=vb_p}
N 2780 -480 2820 -480 {lab=vb_p}
N 2820 -480 4180 -480 {lab=vb_p}
T {wire estimates: each bias net runs to the buffer core, about 150 um of metal 2 at 0.1 fF/um} 2900 700 0 0 0.35 0.35 {}
C {capa.sym} 3200 600 0 0 {name=CWP m=1 value=15f footprint=1206 device="wire estimate"}
T {CWP: wire estimate: vb_p to the buffer} 3240 590 0 0 0.2 0.2 {}
N 3200 40 3200 570 {lab=vb_p}
N 3200 630 3200 800 {lab=VSS}
T {vb_n: NMOS diode fed from one PMOS unit (a trickle of it in PD)} 3300 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -560 0 0 {name=MPN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -560 0 1 {name=l_MPN_k lab=VDDA}
T {MPN: one unit: 2 uA fast} 3620 -570 0 0 0.2 0.2 {}
N 3480 -560 3480 -480 {lab=vb_p}
N 3520 -700 3520 -590 {lab=VDDA}
N 3520 -530 3520 170 {lab=vb_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 200 0 0 {name=MND L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 200 0 1 {name=l_MND_k lab=VSS}
T {MND: vb_n diode, W/L 4/4 at 2 uA:
each NMOS unit on vb_n copies 2 uA
(1 in economy)} 3620 190 0 0 0.2 0.2 {}
N 3480 200 3480 100 {lab=vb_n}
N 3480 100 3520 100 {lab=vb_n}
N 3520 230 3520 800 {lab=VSS}
N 3520 0 5700 0 {lab=vb_n}
C {capa.sym} 3900 600 0 0 {name=CWN m=1 value=15f footprint=1206 device="wire estimate"}
T {CWN: wire estimate: vb_n to the buffer} 3940 590 0 0 0.2 0.2 {}
N 3900 0 3900 570 {lab=vb_n}
N 3900 630 3900 800 {lab=VSS}
T {cascode gate biases, 2 uA each (a trickle in PD)} 4100 -160 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -560 0 0 {name=MPC1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -560 0 1 {name=l_MPC1_k lab=VDDA}
T {MPC1: one unit: 2 uA} 4320 -570 0 0 0.2 0.2 {}
N 4180 -560 4180 -480 {lab=vb_p}
N 4220 -700 4220 -590 {lab=VDDA}
N 4220 -530 4220 170 {lab=vb_nc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 200 0 0 {name=MNC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 200 0 1 {name=l_MNC1_k lab=VSS}
T {MNC1: vb_nc diode W/L 1/8: about 1.5-1.7 V,
leaves the NMOS mirror about 0.4 V of Vds
under the NMOS cascodes} 4320 190 0 0 0.2 0.2 {}
N 4180 200 4180 100 {lab=vb_nc}
N 4180 100 4220 100 {lab=vb_nc}
N 4220 230 4220 800 {lab=VSS}
N 4220 -380 5700 -380 {lab=vb_nc}
C {capa.sym} 4600 600 0 0 {name=CWNC m=1 value=15f footprint=1206 device="wire estimate"}
T {CWNC: wire estimate: vb_nc to the buffer} 4640 590 0 0 0.2 0.2 {}
N 4220 60 4600 60 {lab=vb_nc}
N 4600 60 4600 570 {lab=vb_nc}
N 4600 630 4600 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 200 0 0 {name=MNC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4920 200 0 1 {name=l_MNC2_k lab=VSS}
T {MNC2: one unit: 2 uA} 5020 190 0 0 0.2 0.2 {}
N 4860 0 4860 200 {lab=vb_n}
N 4860 200 4880 200 {lab=vb_n}
N 4920 230 4920 800 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -560 0 0 {name=MPC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4920 -560 0 1 {name=l_MPC2_k lab=VDDA}
T {MPC2: vb_pc diode W/L 1/8: about VDDA - 2 V,
leaves the folding sources about 0.6 V of Vsd} 5020 -570 0 0 0.2 0.2 {}
N 4880 -560 4880 -500 {lab=vb_pc}
N 4880 -500 4920 -500 {lab=vb_pc}
N 4920 -700 4920 -590 {lab=VDDA}
N 4920 -530 4920 170 {lab=vb_pc}
N 4920 -300 5700 -300 {lab=vb_pc}
C {capa.sym} 5300 600 0 0 {name=CWPC m=1 value=15f footprint=1206 device="wire estimate"}
T {CWPC: wire estimate: vb_pc to the buffer} 5340 590 0 0 0.2 0.2 {}
N 4920 60 5300 60 {lab=vb_pc}
N 5300 60 5300 570 {lab=vb_pc}
N 5300 630 5300 800 {lab=VSS}
