v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Conveyor THD testbench} -640 -620 0 0 0.6 0.6 {}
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
C {vsource.sym} -640 -480 0 0 {name=VDD value="pwl(0 0 10u \{vdd/2\})"}
C {lab_pin.sym} -640 -510 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {gnd.sym} -640 -450 0 0 {name=l17 lab=GND}
C {vsource.sym} -520 -480 0 0 {name=VSS value="pwl(0 0 10u \{-vdd/2\})"}
C {lab_pin.sym} -520 -510 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 -450 0 0 {name=l19 lab=GND}
C {isource.sym} -400 -480 2 0 {name=IIB value="pwl(0 0 10u 5u)"}
C {lab_pin.sym} -400 -510 0 0 {name=p20 sig_type=std_logic lab=IB}
C {gnd.sym} -400 -450 0 0 {name=l21 lab=GND}
C {isource.sym} -280 -480 2 0 {name=IISB value="pwl(0 0 10u 10u)"}
C {lab_pin.sym} -280 -510 0 0 {name=p22 sig_type=std_logic lab=ISB}
C {gnd.sym} -280 -450 0 0 {name=l23 lab=GND}
C {vsource.sym} -640 -300 0 0 {name=VY1 value=0}
C {lab_pin.sym} -640 -330 0 0 {name=p24 sig_type=std_logic lab=Y1}
C {gnd.sym} -640 -270 0 0 {name=l25 lab=GND}
C {vsource.sym} -520 -300 0 0 {name=VY2 value="0 sin(0 0.2 10k)"}
C {lab_pin.sym} -520 -330 0 0 {name=p26 sig_type=std_logic lab=Y2}
C {gnd.sym} -520 -270 0 0 {name=l27 lab=GND}
C {vsource.sym} -400 -300 0 0 {name=VY3 value=0}
C {lab_pin.sym} -400 -330 0 0 {name=p28 sig_type=std_logic lab=Y3}
C {gnd.sym} -400 -270 0 0 {name=l29 lab=GND}
C {vsource.sym} -280 -300 0 0 {name=VY4 value=0}
C {lab_pin.sym} -280 -330 0 0 {name=p30 sig_type=std_logic lab=Y4}
C {gnd.sym} -280 -270 0 0 {name=l31 lab=GND}
T {0.2 V peak on Y2 alone, as in U2 of the biquad. There Y1 is the node N, which stays
within a few mV of ground at 10 kHz, and Y2 is the C2 node, which carries the swing.} -640 -200 0 0 0.25 0.25 {}
C {res.sym} 440 -480 0 0 {name=RXA value=22.5k}
C {lab_pin.sym} 440 -510 0 0 {name=p32 sig_type=std_logic lab=XA}
C {gnd.sym} 440 -450 0 0 {name=l33 lab=GND}
C {capa.sym} 560 -480 0 0 {name=CXA value=2p}
C {lab_pin.sym} 560 -510 0 0 {name=p34 sig_type=std_logic lab=XA}
C {gnd.sym} 560 -450 0 0 {name=l35 lab=GND}
C {res.sym} 440 -300 0 0 {name=RXB value=22.5k}
C {lab_pin.sym} 440 -330 0 0 {name=p36 sig_type=std_logic lab=XB}
C {gnd.sym} 440 -270 0 0 {name=l37 lab=GND}
C {capa.sym} 560 -300 0 0 {name=CXB value=2p}
C {lab_pin.sym} 560 -330 0 0 {name=p38 sig_type=std_logic lab=XB}
C {gnd.sym} 560 -270 0 0 {name=l39 lab=GND}
C {vsource.sym} 320 260 0 0 {name=VZAP1 value=0}
C {lab_pin.sym} 320 230 0 0 {name=p40 sig_type=std_logic lab=ZAP1}
C {gnd.sym} 320 290 0 0 {name=l41 lab=GND}
C {vsource.sym} 440 260 0 0 {name=VZAP2 value=0}
C {lab_pin.sym} 440 230 0 0 {name=p42 sig_type=std_logic lab=ZAP2}
C {gnd.sym} 440 290 0 0 {name=l43 lab=GND}
C {vsource.sym} 560 260 0 0 {name=VZAN value=0}
C {lab_pin.sym} 560 230 0 0 {name=p44 sig_type=std_logic lab=ZAN}
C {gnd.sym} 560 290 0 0 {name=l45 lab=GND}
C {vsource.sym} 680 260 0 0 {name=VZBP value=0}
C {lab_pin.sym} 680 230 0 0 {name=p46 sig_type=std_logic lab=ZBP}
C {gnd.sym} 680 290 0 0 {name=l47 lab=GND}
C {vsource.sym} 800 260 0 0 {name=VZBN value=0}
C {lab_pin.sym} 800 230 0 0 {name=p48 sig_type=std_logic lab=ZBN}
C {gnd.sym} 800 290 0 0 {name=l49 lab=GND}
C {code_shown.sym} -640 200 0 0 {name=MODELS only_toplevel=false value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fdccii.spice
.param vdd=1.8"}
C {code_shown.sym} -640 340 0 0 {name=CONTROL only_toplevel=false value="* 1 TOhm from every node to ground, far below any leakage of the chip: without it the
* kit's voltage-dependent res_xhigh_po lets some mismatch samples settle at a spurious
* operating point with the pairs' centre taps at kilovolts
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* power-up: the supplies and both references ramp from zero over 10 us and the run starts
* from every node at zero (uic), not from a DC solution. The kit's res_xhigh_po body
* resistance falls to zero at about 20 V across it, and the DC solver settled one
* slow_cold mismatch sample (14) on such a state, with a centre tap at -31 kV; a chip
* powering up cannot reach it. Steps of at most 10 ns keep each Newton solve near the last
* state: with 0.1 us steps, sample 16 jumped onto such a state in the ramp. The record is the
* two periods from 100 us, on a fixed 0.1 us step. Every net stays within the rails over the
* record and neither rail carries 1 mA, or the run is repeated under another solver, then refused
*@state (vecmax(abs(i(vdd))) gt 1e-3) + (vecmax(abs(i(vss))) gt 1e-3)
set bench_gmin = 1
*@checked tran 0.1u 300u 100u 10n uic
linearize v(xa) v(y2) v(vdd) v(vss)
wrdata conveyor_thd.txt v(xa) v(y2) v(vdd) v(vss)
.endc"}
