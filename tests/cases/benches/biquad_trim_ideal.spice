* Ideal biquad with C1 and C2 as switched banks, hand-written for the trim search's tests:
* ideal conveyors, R1 = R2 = R3 = rr, C1 = cfix + code times cunit, C2 twice C1, each part
* switched by a behavioural conductance of 1 S or 1 pS (ngspice's S element stayed open in AC)
.param rr=22.5k cfix=14p cunit=0.25p vdd=1.8
.temp 85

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

* one part of both banks: cunit times weight on C1's node, twice that on C2's
.subckt part c1n c2n trim weight=1
C1P c1n b1 {weight*cunit}
BS1 b1 0 I = V(b1) * (V(trim) > 0 ? 1 : 1e-12)
C2P c2n b2 {2*weight*cunit}
BS2 b2 0 I = V(b2) * (V(trim) > 0 ? 1 : 1e-12)
.ends

XU1 0 0 n c1n u1xa u1xb c1n 0 0 0 n idcc
R1 u1xa 0 {rr}
R2 u1xb 0 {rr}
C1F c1n 0 {cfix}
XU2 n c2n 0 0 u2xa u2xb c2n out n 0 0 idcc
R3 u2xa 0 {rr}
RXB u2xb 0 {rr}
C2F c2n 0 {2*cfix}
XP0 c1n c2n trim0 part weight=1
XP1 c1n c2n trim1 part weight=2
XP2 c1n c2n trim2 part weight=4
XP3 c1n c2n trim3 part weight=8
XP4 c1n c2n trim4 part weight=16
XP5 c1n c2n trim5 part weight=32
VTRIM0 trim0 0 {-vdd/2}
VTRIM1 trim1 0 {-vdd/2}
VTRIM2 trim2 0 {-vdd/2}
VTRIM3 trim3 0 {-vdd/2}
VTRIM4 trim4 0 {-vdd/2}
VTRIM5 trim5 0 {-vdd/2}
VDD vdd 0 {vdd/2}
VSS vss 0 {-vdd/2}
BTEMPER temp_sense 0 V=temper
VOUT out 0 0
IIN3 0 c2n dc 0 ac 0

IIN1 0 n dc 0 ac 0
IIN2 0 u2xa dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
*@state (abs(v(n)) gt 0.05) + (abs(v(c1n)) gt 0.05) + (abs(v(c2n)) gt 0.05)
set bench_gmin = 0
op
*@trim_search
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
