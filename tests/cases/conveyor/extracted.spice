* a small extracted netlist of fdccii, written for the parasitics tests
.subckt fdccii Y1 Y2 Y3 Y4 XA XB ZAP1 ZAP2 ZAN ZBP ZBN IB ISB VDD VSS
X0 ga vcp pxa VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=1.4 ps=10.5 w=5 l=1
X1 zca ga sky130_fd_pr__cap_mim_m3_1 l=17.1 w=17.1
C0 ga VSS 12f
C1 XA ga 0.5f
C2 ja1p VDD 3.3e-15
.ends
