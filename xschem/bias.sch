v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bias generator of the channel's buffer. Mirrors the reference's IOUT (1 uA) into four bias nets:} -600 -1300 0 0 0.3 0.3 {}
T {vb_p (PMOS sources, 2 uA a W/L 4/4 unit), vb_n (NMOS sources, 2 uA a unit), vb_nc and vb_pc (cascode gates).} -600 -1260 0 0 0.3 0.3 {}
T {ECO opens half of the master mirror, so every branch fed from vb_p or vb_n halves (economy).} -600 -1220 0 0 0.3 0.3 {}
T {BOOST: the buffer's parallel tail, folding and class-AB units hang on these same nets, one ratio (x3, R3); their switches' gates (GSN, GSP) and the auxiliary pair's (GAN, GAP) come from the boost drivers here, at the right: a quiet release (notes/19).} -600 -1180 0 0 0.3 0.3 {}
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
N -600 -700 11200 -700 {lab=VDDA}
N -600 800 11200 800 {lab=VSS}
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
C {ipin.sym} -600 680 0 0 {name=p14 lab=BSTH}
C {ipin.sym} -600 720 0 0 {name=p15 lab=BSTBH}
T {bias-net decoupling (notes/19): the boost units' switching kicks the shared bias nets through the units' gate capacitance} 5800 -1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 -560 0 0 {name=CDP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {CDP: MIM 32 x 32 um, about 2 pF, vb_p to VDDA:
holds the PMOS sources' Vsg as boost units switch} 5700 -900 0 0 0.2 0.2 {}
N 5900 -700 5900 -590 {lab=VDDA}
C {lab_pin.sym} 5900 -530 0 0 {name=l_cdp lab=vb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 -560 0 0 {name=CDPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {CDPC: MIM 22 x 22 um, about 1 pF, vb_pc to VDDA} 6000 -820 0 0 0.2 0.2 {}
N 6100 -700 6100 -590 {lab=VDDA}
C {lab_pin.sym} 6100 -530 0 0 {name=l_cdpc lab=vb_pc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 600 0 0 {name=CDN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {CDN: MIM 32 x 32 um, about 2 pF, vb_n to VSS} 5700 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 5900 570 0 0 {name=l_cdn lab=vb_n}
N 5900 630 5900 800 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 600 0 0 {name=CDNC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {CDNC: MIM 22 x 22 um, about 1 pF, vb_nc to VSS} 6000 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 6100 570 0 0 {name=l_cdnc lab=vb_nc}
N 6100 630 6100 800 {lab=VSS}
T {boost drivers (notes/19): the NMOS unit switches' gate GSN rests at a clamp VCLN (Vth + about 0.5 V) in boost and ramps} 6300 -1240 0 0 0.35 0.35 {}
T {down at about 10 V/us when BOOST falls, so the tail and class-AB units let go over some 100 ns; GSP likewise from VDDA.} 6300 -1200 0 0 0.35 0.35 {}
T {The auxiliary pair's switches (GAN, GAP) swing rail to rail, on at once, off at about 60 V/us. PD cuts both clamps.} 6300 -1160 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 -560 0 0 {name=MCFN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -560 0 1 {name=l_MCFN_k lab=VDDA}
C {lab_pin.sym} 6380 -560 0 0 {name=l_MCFN_g lab=vb_p}
T {MCFN: W/L 1/4 on vb_p: 0.5 uA into the clamp} 6450 -640 0 0 0.2 0.2 {}
N 6420 -700 6420 -590 {lab=VDDA}
N 6420 -530 6420 170 {lab=vcln}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 200 0 0 {name=MCLN L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 200 0 1 {name=l_MCLN_k lab=VSS}
T {MCLN: clamp diode W/L 0.42/12: VCLN = Vth + about 0.5 V at 0.5 uA,
enough for the unit switches to pass their current} 6450 130 0 0 0.2 0.2 {}
N 6380 200 6380 100 {lab=vcln}
N 6380 100 6420 100 {lab=vcln}
N 6420 230 6420 370 {lab=scn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 400 0 0 {name=SCN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 400 0 1 {name=l_SCN_k lab=VSS}
C {lab_pin.sym} 6380 400 0 0 {name=l_SCN_g lab=PDBH}
T {SCN: PD switch of the clamp} 6450 440 0 0 0.2 0.2 {}
N 6420 430 6420 800 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6700 600 0 0 {name=CRN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CRN: MIM 30 x 30 um, about 1.8 pF: VCLN dips
3 % as it charges GSN at BOOST's rise} 6740 640 0 0 0.2 0.2 {}
N 6420 0 6700 0 {lab=vcln}
N 6700 0 6700 570 {lab=vcln}
N 6700 630 6700 800 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7000 200 0 0 {name=PSN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7020 200 0 1 {name=l_PSN_k lab=VSS}
C {lab_pin.sym} 6980 200 0 0 {name=l_PSN_g lab=BSTH}
T {PSN: pass, VCLN to GSN in boost; small: its charge lands on GSN} 7050 130 0 0 0.2 0.2 {}
N 6700 0 7020 0 {lab=vcln}
N 7020 0 7020 170 {lab=vcln}
N 7020 230 7020 300 {lab=GSN}
N 7020 300 7800 300 {lab=GSN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7400 400 0 0 {name=KN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7420 400 0 1 {name=l_KN1_k lab=VSS}
C {lab_pin.sym} 7380 400 0 0 {name=l_KN1_g lab=vb_n}
T {KN1: W/L 2/4 on vb_n: 1 uA, GSN's ramp (about 10 V/us)} 7450 330 0 0 0.2 0.2 {}
N 7420 300 7420 370 {lab=GSN}
N 7420 430 7420 570 {lab=kn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7400 600 0 0 {name=KN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7420 600 0 1 {name=l_KN2_k lab=VSS}
C {lab_pin.sym} 7380 600 0 0 {name=l_KN2_g lab=BSTBH}
T {KN2: the ramp's switch, on once BOOST falls;
below the limiter, so it shares no charge with GSN} 7450 640 0 0 0.2 0.2 {}
N 7420 630 7420 800 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7600 360 0 0 {name=CGN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {CGN: MIM 5 x 5 um, about 50 fF:
sets GSN's ramp with the switches' gates} 7640 400 0 0 0.2 0.2 {}
N 7600 300 7600 330 {lab=GSN}
C {lab_pin.sym} 7600 390 0 1 {name=l_CGN_b lab=VSS}
C {capa.sym} 7700 600 0 0 {name=CWGSN m=1 value=15f footprint=1206 device="wire estimate"}
T {CWGSN: wire estimate: GSN to the buffer} 7740 680 0 0 0.2 0.2 {}
N 7700 300 7700 570 {lab=GSN}
N 7700 630 7700 800 {lab=VSS}
C {opin.sym} 7800 300 0 0 {name=p16 lab=GSN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8200 -560 0 0 {name=MCLP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8220 -560 0 1 {name=l_MCLP_k lab=VDDA}
T {MCLP: clamp diode W/L 0.42/8: VCLP = VDDA - Vth - about 0.5 V at 0.5 uA} 8250 -640 0 0 0.2 0.2 {}
N 8220 -700 8220 -590 {lab=VDDA}
N 8180 -560 8180 -480 {lab=vclp}
N 8180 -480 8220 -480 {lab=vclp}
N 8220 -530 8220 170 {lab=vclp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8200 200 0 0 {name=MCFP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8220 200 0 1 {name=l_MCFP_k lab=VSS}
C {lab_pin.sym} 8180 200 0 0 {name=l_MCFP_g lab=vb_n}
T {MCFP: W/L 1/4 on vb_n: 0.5 uA out of the clamp} 8250 130 0 0 0.2 0.2 {}
N 8220 230 8220 370 {lab=scp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8200 400 0 0 {name=SCP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8220 400 0 1 {name=l_SCP_k lab=VSS}
C {lab_pin.sym} 8180 400 0 0 {name=l_SCP_g lab=PDBH}
T {SCP: PD switch of the clamp} 8250 440 0 0 0.2 0.2 {}
N 8220 430 8220 800 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8500 -560 0 0 {name=CRP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CRP: MIM 30 x 30 um, about 1.8 pF, VCLP to VDDA} 8540 -620 0 0 0.2 0.2 {}
N 8500 -700 8500 -590 {lab=VDDA}
N 8500 -530 8500 -400 {lab=vclp}
N 8220 -400 8500 -400 {lab=vclp}
N 8500 -400 8820 -400 {lab=vclp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8800 -360 0 0 {name=PSP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8820 -360 0 1 {name=l_PSP_k lab=VDDA}
C {lab_pin.sym} 8780 -360 0 0 {name=l_PSP_g lab=BSTBH}
T {PSP: pass, VCLP to GSP in boost; small, as PSN} 8850 -300 0 0 0.2 0.2 {}
N 8820 -400 8820 -390 {lab=vclp}
N 8820 -330 8820 -200 {lab=GSP}
N 8820 -200 9500 -200 {lab=GSP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9200 -560 0 0 {name=KP2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9220 -560 0 1 {name=l_KP2_k lab=VDDA}
C {lab_pin.sym} 9180 -560 0 0 {name=l_KP2_g lab=BSTH}
T {KP2: the ramp's switch, on once BOOST falls; above the limiter} 9250 -640 0 0 0.2 0.2 {}
N 9220 -700 9220 -590 {lab=VDDA}
N 9220 -530 9220 -390 {lab=kp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9200 -360 0 0 {name=KP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9220 -360 0 1 {name=l_KP1_k lab=VDDA}
C {lab_pin.sym} 9180 -360 0 0 {name=l_KP1_g lab=vb_p}
T {KP1: W/L 2/4 on vb_p: 1 uA, GSP's ramp} 9250 -300 0 0 0.2 0.2 {}
N 9220 -330 9220 -200 {lab=GSP}
C {capa.sym} 9400 600 0 0 {name=CWGSP m=1 value=15f footprint=1206 device="wire estimate"}
T {CWGSP: wire estimate: GSP to the buffer (with it,
GSP's ramp is set by the switches' gates)} 9440 680 0 0 0.2 0.2 {}
N 9400 -200 9400 570 {lab=GSP}
N 9400 630 9400 800 {lab=VSS}
C {opin.sym} 9500 -200 0 0 {name=p17 lab=GSP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9900 -560 0 0 {name=AP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9920 -560 0 1 {name=l_AP1_k lab=VDDA}
C {lab_pin.sym} 9880 -560 0 0 {name=l_AP1_g lab=BSTBH}
T {AP1: GAN up at once as BOOST rises} 9950 -640 0 0 0.2 0.2 {}
N 9920 -700 9920 -590 {lab=VDDA}
N 9920 -530 9920 170 {lab=GAN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9900 200 0 0 {name=AN1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9920 200 0 1 {name=l_AN1_k lab=VSS}
C {lab_pin.sym} 9880 200 0 0 {name=l_AN1_g lab=vb_n}
T {AN1: W/L 4/8 on vb_n: 1 uA, GAN falls at about 60 V/us} 9950 130 0 0 0.2 0.2 {}
N 9920 230 9920 370 {lab=xan}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9900 400 0 0 {name=AN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9920 400 0 1 {name=l_AN2_k lab=VSS}
C {lab_pin.sym} 9880 400 0 0 {name=l_AN2_g lab=BSTBH}
T {AN2: GAN's fall switch, below the limiter (no charge shared with GAN)} 9950 440 0 0 0.2 0.2 {}
N 9920 430 9920 800 {lab=VSS}
N 9920 0 10150 0 {lab=GAN}
C {capa.sym} 10050 600 0 0 {name=CWGAN m=1 value=15f footprint=1206 device="wire estimate"}
T {CWGAN: wire estimate} 10090 680 0 0 0.2 0.2 {}
N 10050 0 10050 570 {lab=GAN}
N 10050 630 10050 800 {lab=VSS}
C {opin.sym} 10150 0 0 0 {name=p18 lab=GAN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10500 -560 0 0 {name=AP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10520 -560 0 1 {name=l_AP3_k lab=VDDA}
C {lab_pin.sym} 10480 -560 0 0 {name=l_AP3_g lab=BSTH}
T {AP3: GAP's rise switch, above the limiter (no charge shared with GAP)} 10550 -640 0 0 0.2 0.2 {}
N 10520 -700 10520 -590 {lab=VDDA}
N 10520 -530 10520 -390 {lab=xap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10500 -360 0 0 {name=AP2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10520 -360 0 1 {name=l_AP2_k lab=VDDA}
C {lab_pin.sym} 10480 -360 0 0 {name=l_AP2_g lab=vb_p}
T {AP2: W/L 4/8 on vb_p: 1 uA, GAP rises at about 30 V/us} 10550 -300 0 0 0.2 0.2 {}
N 10520 -330 10520 170 {lab=GAP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10500 200 0 0 {name=AN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10520 200 0 1 {name=l_AN3_k lab=VSS}
C {lab_pin.sym} 10480 200 0 0 {name=l_AN3_g lab=BSTH}
T {AN3: GAP down at once as BOOST rises} 10550 130 0 0 0.2 0.2 {}
N 10520 230 10520 800 {lab=VSS}
N 10520 0 10800 0 {lab=GAP}
C {capa.sym} 10700 600 0 0 {name=CWGAP m=1 value=15f footprint=1206 device="wire estimate"}
T {CWGAP: wire estimate} 10740 680 0 0 0.2 0.2 {}
N 10700 0 10700 570 {lab=GAP}
N 10700 630 10700 800 {lab=VSS}
C {opin.sym} 10800 0 0 0 {name=p19 lab=GAP}
C {lab_pin.sym} 6700 0 0 0 {name=l_vcln lab=vcln}
C {lab_pin.sym} 6420 370 0 0 {name=l_scn lab=scn}
C {lab_pin.sym} 7420 570 0 0 {name=l_kn lab=kn}
C {lab_pin.sym} 8500 -400 0 0 {name=l_vclp lab=vclp}
C {lab_pin.sym} 8220 370 0 0 {name=l_scp lab=scp}
C {lab_pin.sym} 9220 -390 0 0 {name=l_kp lab=kp}
C {lab_pin.sym} 9920 370 0 0 {name=l_xan lab=xan}
C {lab_pin.sym} 10520 -390 0 0 {name=l_xap lab=xap}
