v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: one CMOS transmission gate of the 1:12 demultiplexer. A = buffer side, B = column side, S/SB = 5 V select pair.} -600 -360 0 0 0.3 0.3 {}
T {Ron <= 600 Ohm over 0.3 .. VDDA-0.3 V at ss 4.5 V, -40 C and 85 C; <= 30 fF at A when off. A sits on the shared drain of both two-finger devices.} -600 -320 0 0 0.3 0.3 {}
C {iopin.sym} -560 -240 0 0 {name=p1 lab=A}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=B}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=S}
C {ipin.sym} -560 -120 0 0 {name=p4 lab=SB}
C {iopin.sym} -560 -80 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -560 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN_D lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l_MN_G lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l_MN_S lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l_MN_B lab=VSS}
T {MN W/L 8/0.5 nf 2: carries 0.3 .. 2.5 V; with MP 462 Ohm worst at ss 85 C 4.5 V (4/0.5 gave 1.13 kOhm)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP L=0.5 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP_S lab=B}
C {lab_pin.sym} 380 0 0 1 {name=l_MP_G lab=SB}
C {lab_pin.sym} 420 30 0 0 {name=l_MP_D lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l_MP_B lab=VDDA}
T {MP W/L 22/0.5 nf 2: carries 2.5 .. VDDA-0.3 V where the nfet's body effect cuts it off; sets the peak Ron near 3.2 V} 460 -10 0 0 0.2 0.2 {}
