settle scratch
.include /work/scratch/hdr/tt.spice
.include /work/main/build/netlist/tgate.spice
.include /work/main/benches/inc/column.spice
.include /work/main/benches/inc/tap.spice
.include bb.spice
.param eco=0 tsl={eco>0.5?2.4u:1.2u} tb={0.4*tsl}
.param vlo=0.3 vhi={vdd-0.3}
Vdda VDDA 0 {vdd}
Vss VSS 0 0
Iin VDDA iin 1u
Vpd pdh 0 0
Vpdb pdbh 0 {vdd}
Vec ecoh 0 {eco*vdd}
Vecb ecobh 0 {(1-eco)*vdd}
Vb bsth 0 PWL(0 0 1u 0 1.001u {vdd} {1u+tb} {vdd} {1u+tb+1n} 0 {1u+tsl} 0 {1u+tsl+1n} {vdd} {1u+tsl+tb} {vdd} {1u+tsl+tb+1n} 0)
Vbb bstbh 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 {1u+tb} 0 {1u+tb+1n} {vdd} {1u+tsl} {vdd} {1u+tsl+1n} 0 {1u+tsl+tb} 0 {1u+tsl+tb+1n} {vdd})
Vl lvl 0 PWL(0 {vlo} 1.01u {vlo} 1.03u {vhi} {1u+tsl+10n} {vhi} {1u+tsl+30n} {vlo})
Xtap lvl VIN VSS tap
Xb VDDA VSS iin pdh pdbh bsth bstbh ecoh ecobh vb_n vb_p vb_nc vb_pc biasg
Xu VDDA VSS VIN OUT OUT pdh pdbh bsth bstbh vb_n vb_p vb_nc vb_pc bufr
Vs s 0 {vdd}
Vsb sb 0 0
Xt OUT COL s sb VDDA VSS tgate
Xc COL VSS column
.ic v(COL)=0.3 v(xc.n1)=0.3 v(xc.n2)=0.3 v(xc.n3)=0.3 v(xc.n4)=0.3 v(xc.n5)=0.3
.control
op
print i(vdda) v(out) v(xu.gp) v(xu.gn) v(xu.vb_abn) v(xu.vb_abp) v(vb_n) v(vb_p) v(vb_nc) v(vb_pc) v(xu.a2) v(xu.b2) v(xu.gpl) v(xu.gnl) v(xu.tn) v(xu.tp)
.endc
.csparam tstop={1u+2*tsl+0.1u}
.control
tran 2n $&tstop
meas tran iavg avg i(vdda) from=0.5u to=0.99u
wrdata st.dat v(col) v(out) v(lvl)

.endc
.end
