* Ideal biquad of the plan (The filter), hand-written for the ac post script's tests: ideal
* conveyors, R 22.5 kOhm, C1 20 pF, C2 40 pF
.param rr=22.5k r3=22.5k c1=20p c2=40p

.subckt idcc Y1 Y2 Y3 Y4 XA XB ZAP1 ZAP2 ZAN ZBP ZBN
EXA xai 0 value={V(Y1)-V(Y2)+V(Y3)}
VXA xai XA 0
EXB xbi 0 value={-V(Y1)+V(Y2)+V(Y4)}
VXB xbi XB 0
FAP1 0 ZAP1 VXA 1
FAP2 0 ZAP2 VXA 1
FAN ZAN 0 VXA 1
FBP 0 ZBP VXB 1
FBN ZBN 0 VXB 1
.ends

* U1: the grounded inductor R1 R2 C1 at N
XU1 0 0 n c1n u1xa u1xb c1n 0 0 0 n idcc
R1 u1xa 0 {rr}
R2 u1xb 0 {rr}
C1 c1n 0 {c1}
* U2: series R3 and C2 from N, copied to OUT
XU2 n c2n 0 0 u2xa u2xb c2n out n 0 0 idcc
R3 u2xa 0 {r3}
RXB u2xb 0 {rr}
C2 c2n 0 {c2}
VOUT out 0 0
IIN1 0 n dc 0 ac 0
IIN2 0 u2xa dc 0 ac 0
IIN3 0 c2n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @iin1[acmag]=1
ac dec 50 100 5meg
let xb = v(u2xb)
wrdata ac_in1.txt i(vout) xb
alter @iin1[acmag]=0
alter @iin2[acmag]=1
ac dec 50 100 5meg
let xb = v(u2xb)
wrdata ac_in2.txt i(vout) xb
alter @iin2[acmag]=0
alter @iin3[acmag]=1
ac dec 50 100 5meg
let xb = v(u2xb)
wrdata ac_in3.txt i(vout) xb
.endc
.end
