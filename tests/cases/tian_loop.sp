tian_loop: a two-stage Miller amplifier of ideal elements in unity gain, for the loop-gain measurement's tests
* Run A cuts the loop where the output meets the feedback wire (as the loop bench does) by Tian's double
* injection; run B breaks it at the first stage's controlling input, which draws no current, so
* T = -v(fb)/v(t) there is the exact loop gain. Both are written for tests/test_measure.py.
.param gm1=100u gm2=1m
Vp inp 0 0
G1 n1 0 inp ctl {gm1}
R1 n1 0 10meg
C1 n1 0 10f
G2 out 0 n1 0 {gm2}
R2 out 0 100k
C2 out 0 2p
Cc n1 out 1p
* the feedback wire: 1 kOhm and 1 pF of input load
Vinj fbx out DC 0 AC 1
Iinj 0 out DC 0 AC 0
Rs fbx fb 1k
Cin fb 0 1p
* run A: the controlling input is the feedback node; run B: it is the test source
Ectl ctl 0 fb 0 1
.control
set num_threads=1
ac dec 40 1k 10G
wrdata tian_v.dat real(v(out)) imag(v(out))
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1k 10G
wrdata tian_i.dat real(i(Vinj)) imag(i(Vinj))
.endc
.end
