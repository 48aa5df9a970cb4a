v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_hi: 1.8 V to 5 V cross-coupled level shifter, no static current. OUT = IN at VDDA level, OUTB its complement.} -560 -760 0 0 0.3 0.3 {}
T {Power-up with VDDD absent: skewed keepers make lat_out track VDDA, so OUT comes up HIGH. With VDDD up the input decides.} -560 -720 0 0 0.3 0.3 {}
T {All devices g5v0d10v5. Sizes checked at ss -40 C, VDDA 5.5 V, VDDD 1.62 V (weakest pull-down against the strongest pull-up):} -560 -680 0 0 0.3 0.3 {}
T {The ls bench (benches/ls.sp, PD's shifter) gives 2.0 ns at most, both edges, at every corner and crossing (doc/crossings.rst).} -560 -650 0 0 0.3 0.3 {}
C {iopin.sym} -520 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -520 -530 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -520 -500 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=IN}
C {opin.sym} 1500 100 0 0 {name=p5 lab=OUT}
C {opin.sym} 1500 -300 0 0 {name=p6 lab=OUTB}
T {input inverter (VDDD)} -260 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -180 -400 0 1 {name=l2 lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=VSS}
N -300 -300 -220 -300 {lab=IN}
N -220 -400 -220 -300 {lab=IN}
N -220 -300 -220 -200 {lab=IN}
N -220 -200 -220 -100 {lab=IN}
N -220 -100 140 -100 {lab=IN}
N 140 -100 140 -200 {lab=IN}
N 140 -200 180 -200 {lab=IN}
N -180 -370 -180 -300 {lab=in_n}
N -180 -300 -180 -230 {lab=in_n}
N -180 -300 -60 -300 {lab=in_n}
N -60 -300 -60 -40 {lab=in_n}
N -60 -40 560 -40 {lab=in_n}
N 560 -40 560 -200 {lab=in_n}
N 560 -200 580 -200 {lab=in_n}
C {lab_wire.sym} -100 -300 0 0 {name=l5 lab=in_n}
T {latch (VDDA): writes MNA, MNB; weak pull-ups MPA, MPB; keepers MKA, MKB} 140 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 620 -400 0 1 {name=l9 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MNA L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -200 0 0 {name=MKA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -200 0 0 {name=MKB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=MNB L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l17 lab=VSS}
N 220 -370 220 -300 {lab=lat_outb}
N 220 -300 220 -230 {lab=lat_outb}
N 220 -300 340 -300 {lab=lat_outb}
N 340 -300 340 -230 {lab=lat_outb}
N 340 -300 400 -300 {lab=lat_outb}
N 400 -480 400 -400 {lab=lat_outb}
N 400 -400 400 -300 {lab=lat_outb}
N 400 -300 400 -200 {lab=lat_outb}
N 400 -400 580 -400 {lab=lat_outb}
N 400 -200 460 -200 {lab=lat_outb}
N 400 -480 960 -480 {lab=lat_outb}
C {lab_wire.sym} 280 -300 0 0 {name=l18 lab=lat_outb}
N 620 -370 620 -300 {lab=lat_out}
N 620 -300 620 -230 {lab=lat_out}
N 620 -300 500 -300 {lab=lat_out}
N 500 -300 500 -230 {lab=lat_out}
N 500 -300 440 -300 {lab=lat_out}
N 440 -300 440 -350 {lab=lat_out}
N 440 -350 160 -350 {lab=lat_out}
N 160 -400 160 -350 {lab=lat_out}
N 160 -400 180 -400 {lab=lat_out}
N 160 -350 160 -260 {lab=lat_out}
N 160 -260 280 -260 {lab=lat_out}
N 280 -260 280 -200 {lab=lat_out}
N 280 -200 300 -200 {lab=lat_out}
N 620 -300 700 -300 {lab=lat_out}
N 700 -300 700 -100 {lab=lat_out}
N 700 -100 960 -100 {lab=lat_out}
C {lab_wire.sym} 560 -300 0 0 {name=l19 lab=lat_out}
T {output drivers (VDDA): two inverters a side, so both latch nodes see the same small load} 940 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MP1A L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 1020 -400 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MN1A L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l23 lab=VSS}
N 960 -480 960 -400 {lab=lat_outb}
N 960 -400 960 -200 {lab=lat_outb}
N 960 -400 980 -400 {lab=lat_outb}
N 960 -200 980 -200 {lab=lat_outb}
N 1020 -370 1020 -300 {lab=drv_outb}
N 1020 -300 1020 -230 {lab=drv_outb}
N 1020 -300 1340 -300 {lab=drv_outb}
N 1340 -400 1340 -300 {lab=drv_outb}
N 1340 -300 1340 -200 {lab=drv_outb}
N 1340 -400 1380 -400 {lab=drv_outb}
N 1340 -200 1380 -200 {lab=drv_outb}
C {lab_wire.sym} 1180 -300 0 0 {name=l24 lab=drv_outb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MP2A L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1420 -400 0 1 {name=l26 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MN2A L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l28 lab=VSS}
N 1420 -370 1420 -300 {lab=OUTB}
N 1420 -300 1420 -230 {lab=OUTB}
N 1420 -300 1500 -300 {lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP1B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MN1B L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSS}
N 960 -100 960 0 {lab=lat_out}
N 960 0 960 200 {lab=lat_out}
N 960 0 980 0 {lab=lat_out}
N 960 200 980 200 {lab=lat_out}
N 1020 30 1020 100 {lab=drv_out}
N 1020 100 1020 170 {lab=drv_out}
N 1020 100 1340 100 {lab=drv_out}
N 1340 0 1340 100 {lab=drv_out}
N 1340 100 1340 200 {lab=drv_out}
N 1340 0 1380 0 {lab=drv_out}
N 1340 200 1380 200 {lab=drv_out}
C {lab_wire.sym} 1180 100 0 0 {name=l33 lab=drv_out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP2B L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MN2B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l37 lab=VSS}
N 1420 30 1420 100 {lab=OUT}
N 1420 100 1420 170 {lab=OUT}
N 1420 100 1500 100 {lab=OUT}
T {MPI W/L 2/0.5: VDDD inverter for the second write device; 2x the nfet for a balanced trip at 1.62 V} -560 320 0 0 0.2 0.2 {}
T {MNI W/L 1/0.5: drives 6 um of gate (about 10 fF): under 0.3 ns at ss -40 C} -560 345 0 0 0.2 0.2 {}
T {MNA W/L 6/0.5: write: 490 uA at 1.62 V gate, ss -40 C, against 88 uA of MPA at 5.5 V (5.6x)} -560 370 0 0 0.2 0.2 {}
T {MNB W/L 6/0.5: write, the same as MNA: equal edges} -560 395 0 0 0.2 0.2 {}
T {MPA W/L 0.42/1: weak pull-up: min W, L 1 keeps the write ratio 5.6x at 5.5 V; full Vgs once the other side is low} -560 420 0 0 0.2 0.2 {}
T {MPB W/L 0.42/1: the same as MPA} -560 445 0 0 0.2 0.2 {}
T {MKA W/L 1/0.5: strong keeper: makes this node the low one as VDDA ramps with no VDDD (1 ms ramp, ss to ff, 10 mismatch seeds)} -560 470 0 0 0.2 0.2 {}
T {MKB W/L 0.42/4: weak keeper, L 4: closes the latch (no both-high state) without setting the power-up side} -560 495 0 0 0.2 0.2 {}
T {MP1A W/L 2/0.5: first buffer stage: small (about 5 fF) so the latch node moves fast} 700 320 0 0 0.2 0.2 {}
T {MN1A W/L 0.84/0.5: first stage nfet, 2.4x weaker than its pfet for a mid trip} 700 345 0 0 0.2 0.2 {}
T {MP2A W/L 10/0.5: output: 0.3 pF of switch gates, edge about 1 ns at ss -40 C 4.5 V} 700 370 0 0 0.2 0.2 {}
T {MN2A W/L 4/0.5: output nfet, matched to MP2A's edge} 700 395 0 0 0.2 0.2 {}
T {MP1B W/L 2/0.5: the same as MP1A: equal load on both latch nodes} 700 420 0 0 0.2 0.2 {}
T {MN1B W/L 0.84/0.5: the same as MN1A} 700 445 0 0 0.2 0.2 {}
T {MP2B W/L 10/0.5: the same as MP2A} 700 470 0 0 0.2 0.2 {}
T {MN2B W/L 4/0.5: the same as MN2A} 700 495 0 0 0.2 0.2 {}
