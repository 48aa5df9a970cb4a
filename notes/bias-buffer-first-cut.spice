* First cut of the bias generator (biasg) and the class-AB buffer (bufr), plain SPICE, to be drawn as xschem/bias.sch and xschem/buffer.sch (not yet a cell of the channel).
.subckt biasg VDDA VSS IIN PDH PDBH BSTH BSTBH ECOH ECOBH vb_n vb_p vb_nc vb_pc
* input diode: stays on in PD
XMNI IIN IIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1
* master mirror x2 (fast) = 2+2 ; eco drops half
XMM1 vb_p IIN sw1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=2
XSM1 sw1 PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMM2 vb_p IIN sw2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=2
XSM2 sw2 PDBH sw2b VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XSM2b sw2b ECOBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
* PMOS diode: vb_p (4 uA fast)
XMPD vb_p vb_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=2
* NMOS diode vb_n fed from vb_p (2 uA)
XMPN vb_n vb_p swn VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=1
XSPN swn PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMND vb_n vb_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1
* cascode biases (1 uA each)
XMPCB1 vb_nc vb_p swc1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=1
XSPC1 swc1 PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMNCB1 vb_nc vb_nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8
XMNCB2 vb_pc vb_n swc2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1
XSNC2 swc2 PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMPCB2 vb_pc vb_pc VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8
.ends

.subckt bufr VDDA VSS INP INN OUT PDH PDBH BSTH BSTBH vb_n vb_p vb_nc vb_pc
.param wpp=24 lpp=4 wnp=12 lnp=4
* NMOS pair, tail from vb_n (x4 = 8 uA), boost adds x8
XMN1 a1 INN tn VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnp} L={lnp}
XMN2 a2 INP tn VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnp} L={lnp}
XMTN tn vb_n tns VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=4
XSTN tns PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XMTNB tn vb_n tnb VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=8
XSTNB tnb BSTH tns VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
* PMOS pair, tail from vb_p (x2 of 4 uA = 8), boost x4 more
XMP1 b1 INN tp VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wpp} L={lpp}
XMP2 b2 INP tp VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wpp} L={lpp}
XMTP tp vb_p tps VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=4
XSTP tps PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
XMTPB tp vb_p tpb VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=8
XSTPB tpb BSTBH tps VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
* top folding sources (12 uA each = x3 of vb_p), boost x6 more
XMF1 a1 vb_p fs VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=6
XMF2 a2 vb_p fs VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=6
XSF fs PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
XMF1B a1 vb_p fb1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=12
XMF2B a2 vb_p fb2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=12
XSF1B fb1 BSTBH fs VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
XSF2B fb2 BSTBH fs VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
* PMOS cascodes
XMPC1 gpl vb_pc a1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1
XMPC2 gp vb_pc a2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1
* floating current source (left) and class-AB control (right)
XMFP gnl vb_abp gpl VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1
XMFN gpl vb_abn gnl VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMABP gn vb_abp gp VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1
XMABN gp vb_abn gn VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
* NMOS cascodes and bottom mirror (gates at gnl)
XMNC1 gnl vb_nc b1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1
XMNC2 gn vb_nc b2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1
XMB1 b1 gnl bs VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2
XMB2 b2 gnl bs VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2
XSB bs PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5
* class-AB bias stacks: vb_abn = Vgs(MABN) + Vgs(MON) replica, vb_abp likewise; 2 uA each, boost x3
XMSP1 vb_abn vb_p sab1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=1
XSSP1 sab1 PDH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMSP1B vb_abn vb_p sab1b VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=2
XSSP1B sab1b BSTBH sab1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMDN1 vb_abn vb_abn dn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMDN2 dn1 dn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wmon/4} L=0.5
XMSN1 vb_abp vb_n sab2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=1
XSSN1 sab2 PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMSN1B vb_abp vb_n sab2b VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 m=2
XSSN1B sab2b BSTH sab2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMDP1 vb_abp vb_abp dp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1
XMDP2 dp1 dp1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wmop/4} L=0.5
* PD: class-AB gates collapse, output gates to their off rails
XPK1 vb_abn PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XPK2 vb_abp PDBH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XPK3 gp PDBH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XPK4 gn PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XPK5 gpl PDBH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XPK6 gnl PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
* output stage
XMOP OUT gp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wmop} L=0.5
XMON OUT gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wmon} L=0.5
* auxiliary pair behind boost switches
XMOPA xa gp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wmop} L=0.5
XSOPA OUT BSTBH xa VDDA sky130_fd_pr__pfet_g5v0d10v5 W={wmop} L=0.5
XMONA xb gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wmon} L=0.5
XSONA OUT BSTH xb VSS sky130_fd_pr__nfet_g5v0d10v5 W={wmon} L=0.5
* Miller caps to the cascode sources
XCCP a2 OUT sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc}
XCCN b2 OUT sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc}
.ends
.param wmop=48 wmon=16 wcc=25
