exact_loop: the same amplifier as tian_loop.sp, broken at the first stage's controlling input (exact T)
.param gm1=100u gm2=1m
Vp inp 0 0
G1 n1 0 inp ctl {gm1}
R1 n1 0 10meg
C1 n1 0 10f
G2 out 0 n1 0 {gm2}
R2 out 0 100k
C2 out 0 2p
Cc n1 out 1p
Rs out fb 1k
Cin fb 0 1p
Vt ctl 0 DC 0 AC 1
.control
set num_threads=1
ac dec 40 1k 10G
let t = -v(fb)/v(ctl)
wrdata exact.dat real(t) imag(t)
.endc
.end
