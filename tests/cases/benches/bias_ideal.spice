* Ideal bias cell: each kind of output follows the supply through an RC of its own (2 us for
* IB, 1 us for ISB), and IB2 and ISB1 are 2 % off their 5 and 10 uA
.subckt bias IB1 ISB1 IB2 ISB2 VDD VSS
ESUPPLY SUPPLY VSS VDD VSS 1
RIB SUPPLY NIB 2meg
CIB NIB VSS 1p
RISB SUPPLY NISB 1meg
CISB NISB VSS 1p
BIB1 VDD IB1 I = {5u / vdd} * V(NIB, VSS)
BIB2 VDD IB2 I = {5.1u / vdd} * V(NIB, VSS)
BISB1 VDD ISB1 I = {9.8u / vdd} * V(NISB, VSS)
BISB2 VDD ISB2 I = {10u / vdd} * V(NISB, VSS)
.ends
