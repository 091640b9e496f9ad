v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Conveyor testbench} -640 -620 0 0 0.6 0.6 {}
C {design/fdccii.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -120 -60 0 0 {name=p1 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -120 -40 0 0 {name=p2 sig_type=std_logic lab=Y2}
C {lab_pin.sym} -120 -20 0 0 {name=p3 sig_type=std_logic lab=Y3}
C {lab_pin.sym} -120 0 0 0 {name=p4 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 120 -60 0 1 {name=p5 sig_type=std_logic lab=XA}
C {lab_pin.sym} 120 -40 0 1 {name=p6 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 -20 0 1 {name=p7 sig_type=std_logic lab=ZAP1}
C {lab_pin.sym} 120 0 0 1 {name=p8 sig_type=std_logic lab=ZAP2}
C {lab_pin.sym} 120 20 0 1 {name=p9 sig_type=std_logic lab=ZAN}
C {lab_pin.sym} 120 40 0 1 {name=p10 sig_type=std_logic lab=ZBP}
C {lab_pin.sym} 120 60 0 1 {name=p11 sig_type=std_logic lab=ZBN}
C {lab_pin.sym} -120 40 0 0 {name=p12 sig_type=std_logic lab=IB}
C {lab_pin.sym} -120 60 0 0 {name=p13 sig_type=std_logic lab=ISB}
C {lab_pin.sym} 0 -100 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {vsource.sym} -640 -480 0 0 {name=VDD value="\{vdd/2\}"}
C {lab_pin.sym} -640 -510 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {gnd.sym} -640 -450 0 0 {name=l17 lab=GND}
C {vsource.sym} -520 -480 0 0 {name=VSS value="\{-vdd/2\}"}
C {lab_pin.sym} -520 -510 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 -450 0 0 {name=l19 lab=GND}
C {isource.sym} -400 -480 2 0 {name=IIB value=5u}
C {lab_pin.sym} -400 -510 0 0 {name=p20 sig_type=std_logic lab=IB}
C {gnd.sym} -400 -450 0 0 {name=l21 lab=GND}
C {isource.sym} -280 -480 2 0 {name=IISB value=10u}
C {lab_pin.sym} -280 -510 0 0 {name=p22 sig_type=std_logic lab=ISB}
C {gnd.sym} -280 -450 0 0 {name=l23 lab=GND}
C {vsource.sym} -640 -300 0 0 {name=VY1 value="0 ac 1"}
C {lab_pin.sym} -640 -330 0 0 {name=p24 sig_type=std_logic lab=Y1}
C {gnd.sym} -640 -270 0 0 {name=l25 lab=GND}
C {vsource.sym} -520 -300 0 0 {name=VY2 value=0}
C {lab_pin.sym} -520 -330 0 0 {name=p26 sig_type=std_logic lab=Y2}
C {gnd.sym} -520 -270 0 0 {name=l27 lab=GND}
C {vsource.sym} -400 -300 0 0 {name=VY3 value=0}
C {lab_pin.sym} -400 -330 0 0 {name=p28 sig_type=std_logic lab=Y3}
C {gnd.sym} -400 -270 0 0 {name=l29 lab=GND}
C {vsource.sym} -280 -300 0 0 {name=VY4 value=0}
C {lab_pin.sym} -280 -330 0 0 {name=p30 sig_type=std_logic lab=Y4}
C {gnd.sym} -280 -270 0 0 {name=l31 lab=GND}
C {vsource.sym} 320 -480 0 0 {name=VXA value=0}
C {lab_pin.sym} 320 -510 0 0 {name=p32 sig_type=std_logic lab=XA}
C {lab_pin.sym} 320 -450 0 0 {name=p33 sig_type=std_logic lab=LOADA}
C {res.sym} 440 -480 0 0 {name=RXA value=22.5k}
C {lab_pin.sym} 440 -510 0 0 {name=p34 sig_type=std_logic lab=LOADA}
C {gnd.sym} 440 -450 0 0 {name=l35 lab=GND}
C {capa.sym} 560 -480 0 0 {name=CXA value=2p}
C {lab_pin.sym} 560 -510 0 0 {name=p36 sig_type=std_logic lab=LOADA}
C {gnd.sym} 560 -450 0 0 {name=l37 lab=GND}
C {isource.sym} 680 -480 2 0 {name=IXA value="0 ac 0"}
C {lab_pin.sym} 680 -510 0 0 {name=p38 sig_type=std_logic lab=LOADA}
C {gnd.sym} 680 -450 0 0 {name=l39 lab=GND}
C {vsource.sym} 320 -300 0 0 {name=VXB value=0}
C {lab_pin.sym} 320 -330 0 0 {name=p40 sig_type=std_logic lab=XB}
C {lab_pin.sym} 320 -270 0 0 {name=p41 sig_type=std_logic lab=LOADB}
C {res.sym} 440 -300 0 0 {name=RXB value=22.5k}
C {lab_pin.sym} 440 -330 0 0 {name=p42 sig_type=std_logic lab=LOADB}
C {gnd.sym} 440 -270 0 0 {name=l43 lab=GND}
C {capa.sym} 560 -300 0 0 {name=CXB value=2p}
C {lab_pin.sym} 560 -330 0 0 {name=p44 sig_type=std_logic lab=LOADB}
C {gnd.sym} 560 -270 0 0 {name=l45 lab=GND}
C {isource.sym} 680 -300 2 0 {name=IXB value="0 ac 0"}
C {lab_pin.sym} 680 -330 0 0 {name=p46 sig_type=std_logic lab=LOADB}
C {gnd.sym} 680 -270 0 0 {name=l47 lab=GND}
C {vsource.sym} 320 260 0 0 {name=VZAP1 value=0}
C {lab_pin.sym} 320 230 0 0 {name=p48 sig_type=std_logic lab=ZAP1}
C {gnd.sym} 320 290 0 0 {name=l49 lab=GND}
C {vsource.sym} 440 260 0 0 {name=VZAP2 value=0}
C {lab_pin.sym} 440 230 0 0 {name=p50 sig_type=std_logic lab=ZAP2}
C {gnd.sym} 440 290 0 0 {name=l51 lab=GND}
C {vsource.sym} 560 260 0 0 {name=VZAN value=0}
C {lab_pin.sym} 560 230 0 0 {name=p52 sig_type=std_logic lab=ZAN}
C {gnd.sym} 560 290 0 0 {name=l53 lab=GND}
C {vsource.sym} 680 260 0 0 {name=VZBP value=0}
C {lab_pin.sym} 680 230 0 0 {name=p54 sig_type=std_logic lab=ZBP}
C {gnd.sym} 680 290 0 0 {name=l55 lab=GND}
C {vsource.sym} 800 260 0 0 {name=VZBN value=0}
C {lab_pin.sym} 800 230 0 0 {name=p56 sig_type=std_logic lab=ZBN}
C {gnd.sym} 800 290 0 0 {name=l57 lab=GND}
C {ccvs.sym} 920 260 0 0 {name=HZAP1 vnam=VZAP1 value=1}
C {lab_pin.sym} 920 230 0 0 {name=p58 sig_type=std_logic lab=NZAP1}
C {gnd.sym} 920 290 0 0 {name=l59 lab=GND}
T {X loads, with a test current into each X in turn} 300 -580 0 0 0.3 0.3 {}
T {Z pins held at 0 V, each through a 0 V source that senses its current} 300 170 0 0 0.3 0.3 {}
C {code_shown.sym} -640 200 0 0 {name=MODELS only_toplevel=false value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fdccii.spice
.param vdd=1.8"}
C {code_shown.sym} -640 340 0 0 {name=CONTROL only_toplevel=false value="* The kit's res_xhigh_po body resistance falls to zero at some tens of volts across it and
* turns negative beyond, so the circuit has DC solutions that no chip reaches. From a zero
* start, gmin stepping settled tt mismatch sample 22 on one (a centre tap at -24 V), and
* source stepping did so at fast_hot; every AC and noise analysis solves the operating
* point again. Starting guesses near the working state for the pairs' sources, centre taps,
* cascode gates and bleed nodes and the Miller resistors' far ends keep Newton on the
* physical branch; ngspice releases them before it converges. Values for every corner:
* they only start the solve
.nodeset
+ v(x1.SA1P)=-0.35 v(x1.SA1N)=-0.35 v(x1.CA1)=-0.35 v(x1.QA1)=-0.15 v(x1.KA1)=0.3 v(x1.JA1P)=-0.15 v(x1.JA1N)=-0.15
+ v(x1.SA2P)=-0.35 v(x1.SA2N)=-0.35 v(x1.CA2)=-0.35 v(x1.QA2)=-0.15 v(x1.KA2)=0.3 v(x1.JA2P)=-0.15 v(x1.JA2N)=-0.15
+ v(x1.SB1P)=-0.35 v(x1.SB1N)=-0.35 v(x1.CB1)=-0.35 v(x1.QB1)=-0.15 v(x1.KB1)=0.3 v(x1.JB1P)=-0.15 v(x1.JB1N)=-0.15
+ v(x1.SB2P)=-0.35 v(x1.SB2N)=-0.35 v(x1.CB2)=-0.35 v(x1.QB2)=-0.15 v(x1.KB2)=0.3 v(x1.JB2P)=-0.15 v(x1.JB2N)=-0.15
+ v(x1.ZCA)=0 v(x1.ZCB)=0
* No rshunt: the node between each Miller resistor and its capacitor has no DC path but the
* resistor, and with 1 TOhm to ground ngspice settled tt mismatch sample 12 of the extracted
* netlist with wire resistance at -0.8 GV there, where the kit's res_xhigh_po conducts the
* shunt's 0.8 mA with a negative resistance. Without a shunt that node can only sit at the
* potential of the resistor's other end
.control
set wr_singlescale
set wr_vecnames
* The working state, which every analysis's own operating point is held to besides the rails
* (benches/netlist.sh writes out each checked analysis): X follows the grounded Y inputs, and
* neither rail carries 1 mA. The kit's res_xhigh_po false states carry mA to hundreds of mA
*@state (abs(v(xa)) gt 0.05) + (abs(v(xb)) gt 0.05) + (vecmax(abs(i(vdd))) gt 1e-3) + (vecmax(abs(i(vss))) gt 1e-3)
* KLU solves the extracted netlist with wire resistance several times faster than the default
* solver, and gmin stepping twice as fast as source stepping; ngspice 45 has no noise analysis
* under KLU, so the checked noise runs under Sparse
option klu
set bench_gmin = 1
*@checked op
wrdata conveyor_op.txt i(vdd) i(vss)

* Y1 drives both sides: gain, peaking and Z copies
*@checked ac dec 25 1k 100meg
wrdata conveyor_y.txt v(y1) v(xa) v(xb) i(vxa) i(vxb) i(vzap1) i(vzap2) i(vzan) i(vzbp) i(vzbn)

* test current into each X pin in turn
alter @vy1[acmag]=0
alter @ixa[acmag]=1
*@checked ac lin 3 10k 250k
wrdata conveyor_zxa.txt v(xa) i(vxa)
alter @ixa[acmag]=0
alter @ixb[acmag]=1
*@checked ac lin 3 10k 250k
wrdata conveyor_zxb.txt v(xb) i(vxb)
alter @ixb[acmag]=0
alter @vy1[acmag]=1

* ZA+ current noise through HZAP1 at 1 V/A
*@checked noise v(nzap1) vy1 dec 20 1k 1meg
setplot previous
wrdata conveyor_noise.txt onoise_spectrum
.endc"}
