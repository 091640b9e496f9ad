* Ideal stand-in for the fdccii cell, included only by the bench tests
* Zx = r1 + (r2 || l); ZAN copies through a pole at 1/(2 pi rpole cpole), so its error is complex.

.param pi_=3.141592653589793
.param fq=3meg cq=1n
.param qa=1.5 qb=1.0
.param r1a=40 r2a=300 la=191u
.param r1b=25 r2b=200 lb=100u
.param kap1=1.03 kap2=0.98 kan=1.0 kbp=0.995 kbn=1.012
.param rpole=1k cpole=159.155p
.param rnoise=2k
.param iq=123u ileak=0
.param a2=0 a3=0

.subckt fdccii Y1 Y2 Y3 Y4 XA XB ZAP1 ZAP2 ZAN ZBP ZBN IB ISB VDD VSS

* side A
BUA ua 0 V = (V(Y1)-V(Y2)+V(Y3)) + {a2}*(V(Y1)-V(Y2)+V(Y3))*(V(Y1)-V(Y2)+V(Y3)) + {a3}*(V(Y1)-V(Y2)+V(Y3))*(V(Y1)-V(Y2)+V(Y3))*(V(Y1)-V(Y2)+V(Y3))
RQA ua qa {1/(2*pi_*fq*cq*qa)}
LQA qa ra {1/((2*pi_*fq)*(2*pi_*fq)*cq)}
CQA ra 0 {cq}
EA ea 0 ra 0 1
VIXA ea xa1 0
R1A xa1 xa2 {r1a}
R2A xa2 XA {r2a}
LXA xa2 XA {la}

* side B
BUB ub 0 V = (V(Y2)-V(Y1)+V(Y4)) + {a2}*(V(Y2)-V(Y1)+V(Y4))*(V(Y2)-V(Y1)+V(Y4)) + {a3}*(V(Y2)-V(Y1)+V(Y4))*(V(Y2)-V(Y1)+V(Y4))*(V(Y2)-V(Y1)+V(Y4))
RQB ub qb {1/(2*pi_*fq*cq*qb)}
LQB qb rb {1/((2*pi_*fq)*(2*pi_*fq)*cq)}
CQB rb 0 {cq}
EB eb 0 rb 0 1
VIXB eb xb1 0
R1B xb1 xb2 {r1b}
R2B xb2 XB {r2b}
LXB xb2 XB {lb}

* Z copies
FZAP1 0 ZAP1 VIXA {kap1}
FZAP2 0 ZAP2 VIXA {kap2}
HAN han 0 VIXA 1
RPA han lan {rpole}
CPA lan 0 {cpole}
GZAN ZAN 0 lan 0 {kan}
FZBP 0 ZBP VIXB {kbp}
FZBN ZBN 0 VIXB {kbn}
RNZ ZAP1 0 {rnoise}

* supplies and bias pins
IQ VDD VSS {iq}
ILEAK VDD 0 {ileak}
RIB IB VSS 10k
RISB ISB VSS 10k
.ends
