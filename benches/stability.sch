v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad stability testbench: a 1 ns kick of 2 uA into IN1 (node N) at the searched code} -640 -620 0 0 0.6 0.6 {}
C {design/biquad.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -120 -60 0 0 {name=p1 sig_type=std_logic lab=IN1}
C {lab_pin.sym} -120 -40 0 0 {name=p2 sig_type=std_logic lab=IN2}
C {lab_pin.sym} -120 -20 0 0 {name=p3 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 120 -60 0 1 {name=p4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 -160 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 160 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=p7 sig_type=std_logic lab=GND}
C {vsource.sym} -640 -480 0 0 {name=VDD value="\{vdd/2\}"}
C {lab_pin.sym} -640 -510 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {gnd.sym} -640 -450 0 0 {name=l13 lab=GND}
C {vsource.sym} -520 -480 0 0 {name=VSS value="\{-vdd/2\}"}
C {lab_pin.sym} -520 -510 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 -450 0 0 {name=l15 lab=GND}
C {isource.sym} -640 -300 2 0 {name=IIN1 value="0 ac 0 pulse(0 2u 5n 0.1n 0.1n 0.9n 1)"}
C {lab_pin.sym} -640 -330 0 0 {name=p24 sig_type=std_logic lab=IN1}
C {gnd.sym} -640 -270 0 0 {name=l25 lab=GND}
C {isource.sym} -520 -300 2 0 {name=IIN2 value="0 ac 0"}
C {lab_pin.sym} -520 -330 0 0 {name=p26 sig_type=std_logic lab=IN2}
C {gnd.sym} -520 -270 0 0 {name=l27 lab=GND}
C {isource.sym} -400 -300 2 0 {name=IIN3 value="0 ac 0"}
C {lab_pin.sym} -400 -330 0 0 {name=p28 sig_type=std_logic lab=IN3}
C {gnd.sym} -400 -270 0 0 {name=l29 lab=GND}
C {vsource.sym} 320 -300 0 0 {name=VOUT value="0"}
C {lab_pin.sym} 320 -330 0 0 {name=p30 sig_type=std_logic lab=OUT}
C {gnd.sym} 320 -270 0 0 {name=l31 lab=GND}
T {Input: 2 uA for 1 ns into IN1 at 5 ns, IN2 and IN3 at 0; OUT held at 0 V by a 0 V source} -640 -380 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 -20 0 1 {name=p40 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 0 0 1 {name=p41 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 120 20 0 1 {name=p42 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 120 40 0 1 {name=p43 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 120 60 0 1 {name=p44 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 120 80 0 1 {name=p45 sig_type=std_logic lab=TRIM5}
C {vsource.sym} 80 -480 0 0 {name=VTRIM0 value="\{-vdd/2\}"}
C {lab_pin.sym} 80 -510 0 0 {name=p50 sig_type=std_logic lab=TRIM0}
C {gnd.sym} 80 -450 0 0 {name=l60 lab=GND}
C {vsource.sym} 200 -480 0 0 {name=VTRIM1 value="\{-vdd/2\}"}
C {lab_pin.sym} 200 -510 0 0 {name=p51 sig_type=std_logic lab=TRIM1}
C {gnd.sym} 200 -450 0 0 {name=l61 lab=GND}
C {vsource.sym} 320 -480 0 0 {name=VTRIM2 value="\{-vdd/2\}"}
C {lab_pin.sym} 320 -510 0 0 {name=p52 sig_type=std_logic lab=TRIM2}
C {gnd.sym} 320 -450 0 0 {name=l62 lab=GND}
C {vsource.sym} 440 -480 0 0 {name=VTRIM3 value="\{-vdd/2\}"}
C {lab_pin.sym} 440 -510 0 0 {name=p53 sig_type=std_logic lab=TRIM3}
C {gnd.sym} 440 -450 0 0 {name=l63 lab=GND}
C {vsource.sym} 560 -480 0 0 {name=VTRIM4 value="\{-vdd/2\}"}
C {lab_pin.sym} 560 -510 0 0 {name=p54 sig_type=std_logic lab=TRIM4}
C {gnd.sym} 560 -450 0 0 {name=l64 lab=GND}
C {vsource.sym} 680 -480 0 0 {name=VTRIM5 value="\{-vdd/2\}"}
C {lab_pin.sym} 680 -510 0 0 {name=p55 sig_type=std_logic lab=TRIM5}
C {gnd.sym} 680 -450 0 0 {name=l65 lab=GND}
T {Code pins: all at VSS (the least C) until the trim search sets them} 80 -560 0 0 0.3 0.3 {}
C {code_shown.sym} -640 200 0 0 {name=MODELS only_toplevel=false value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fdccii.spice
.include ../netlist/biquad.spice
.include ../netlist/bias.spice
.param vdd=1.8
* temper on a node, for the trim search and the post script
BTEMPER temp_sense 0 V=temper"}
C {code_shown.sym} -640 340 0 0 {name=CONTROL only_toplevel=false value="* Starting guesses near the working state of both conveyors and the bias generator: the
* kit's res_xhigh_po turns negative at tens of volts, so the circuit has DC solutions that no
* chip reaches; ngspice releases the guesses before it converges
.nodeset
+ v(x1.xU1.SA1P)=-0.35 v(x1.xU1.SA1N)=-0.35 v(x1.xU1.CA1)=-0.35 v(x1.xU1.QA1)=-0.15 v(x1.xU1.KA1)=0.3 v(x1.xU1.JA1P)=-0.15 v(x1.xU1.JA1N)=-0.15
+ v(x1.xU1.SA2P)=-0.35 v(x1.xU1.SA2N)=-0.35 v(x1.xU1.CA2)=-0.35 v(x1.xU1.QA2)=-0.15 v(x1.xU1.KA2)=0.3 v(x1.xU1.JA2P)=-0.15 v(x1.xU1.JA2N)=-0.15
+ v(x1.xU1.SB1P)=-0.35 v(x1.xU1.SB1N)=-0.35 v(x1.xU1.CB1)=-0.35 v(x1.xU1.QB1)=-0.15 v(x1.xU1.KB1)=0.3 v(x1.xU1.JB1P)=-0.15 v(x1.xU1.JB1N)=-0.15
+ v(x1.xU1.SB2P)=-0.35 v(x1.xU1.SB2N)=-0.35 v(x1.xU1.CB2)=-0.35 v(x1.xU1.QB2)=-0.15 v(x1.xU1.KB2)=0.3 v(x1.xU1.JB2P)=-0.15 v(x1.xU1.JB2N)=-0.15
+ v(x1.xU1.ZCA)=0 v(x1.xU1.ZCB)=0
+ v(x1.xU2.SA1P)=-0.35 v(x1.xU2.SA1N)=-0.35 v(x1.xU2.CA1)=-0.35 v(x1.xU2.QA1)=-0.15 v(x1.xU2.KA1)=0.3 v(x1.xU2.JA1P)=-0.15 v(x1.xU2.JA1N)=-0.15
+ v(x1.xU2.SA2P)=-0.35 v(x1.xU2.SA2N)=-0.35 v(x1.xU2.CA2)=-0.35 v(x1.xU2.QA2)=-0.15 v(x1.xU2.KA2)=0.3 v(x1.xU2.JA2P)=-0.15 v(x1.xU2.JA2N)=-0.15
+ v(x1.xU2.SB1P)=-0.35 v(x1.xU2.SB1N)=-0.35 v(x1.xU2.CB1)=-0.35 v(x1.xU2.QB1)=-0.15 v(x1.xU2.KB1)=0.3 v(x1.xU2.JB1P)=-0.15 v(x1.xU2.JB1N)=-0.15
+ v(x1.xU2.SB2P)=-0.35 v(x1.xU2.SB2N)=-0.35 v(x1.xU2.CB2)=-0.35 v(x1.xU2.QB2)=-0.15 v(x1.xU2.KB2)=0.3 v(x1.xU2.JB2P)=-0.15 v(x1.xU2.JB2N)=-0.15
+ v(x1.xU2.ZCA)=0 v(x1.xU2.ZCB)=0
+ v(x1.IB1)=-0.4 v(x1.ISB1)=-0.4 v(x1.IB2)=-0.4 v(x1.ISB2)=-0.4
+ v(x1.xBIAS.A)=-0.45 v(x1.xBIAS.B)=0.1 v(x1.xBIAS.C)=0.25 v(x1.xBIAS.VCP)=-0.45 v(x1.xBIAS.S)=0.8
.control
set wr_singlescale
set wr_vecnames
* The working state, which every analysis's own operating point and the whole transient are held
* to besides the rails (benches/netlist.sh writes out each checked analysis). As in the THD bench,
* each filter node stays inside the rails with the middle of its swing within 0.2 V of GND, and
* neither rail carries 2 mA. The kick moves N by a few mV
*@state (vecmax(v(in1)) gt mean(v(vdd))) + (vecmin(v(in1)) lt mean(v(vss))) + (abs(vecmax(v(in1)) + vecmin(v(in1))) gt 0.4) + (vecmax(v(in2)) gt mean(v(vdd))) + (vecmin(v(in2)) lt mean(v(vss))) + (abs(vecmax(v(in2)) + vecmin(v(in2))) gt 0.4) + (vecmax(v(in3)) gt mean(v(vdd))) + (vecmin(v(in3)) lt mean(v(vss))) + (abs(vecmax(v(in3)) + vecmin(v(in3))) gt 0.4) + (vecmax(v(x1.c1n)) gt mean(v(vdd))) + (vecmin(v(x1.c1n)) lt mean(v(vss))) + (abs(vecmax(v(x1.c1n)) + vecmin(v(x1.c1n))) gt 0.4) + (vecmax(v(x1.xa1)) gt mean(v(vdd))) + (vecmin(v(x1.xa1)) lt mean(v(vss))) + (abs(vecmax(v(x1.xa1)) + vecmin(v(x1.xa1))) gt 0.4) + (vecmax(v(x1.xb1)) gt mean(v(vdd))) + (vecmin(v(x1.xb1)) lt mean(v(vss))) + (abs(vecmax(v(x1.xb1)) + vecmin(v(x1.xb1))) gt 0.4) + (vecmax(v(x1.xb2)) gt mean(v(vdd))) + (vecmin(v(x1.xb2)) lt mean(v(vss))) + (abs(vecmax(v(x1.xb2)) + vecmin(v(x1.xb2))) gt 0.4) + (vecmax(abs(i(vdd))) gt 2e-3) + (vecmax(abs(i(vss))) gt 2e-3)
* no gmin stepping: under the default solver it settled tt sample 23 with U2's KA2 at -24 V
option klu
set bench_gmin = 0
*@checked op
* The code search at 27 C, then back at the corner's temperature with that code (benches/netlist.sh
* puts the shared search here); the search ends on a checked operating point
*@trim_search
* The kick, from the checked operating point at the corner's temperature. The run is kept from 0,
* so that the post script takes V(IN1) before the kick as its starting value. The mode rings at
* 13 to 23 MHz, so the step is held to 0.1 ns and the record is put on a 0.25 ns step
*@checked tran 0.25n 600n 0 0.1n
linearize v(in1)
wrdata stability.txt v(in1)
.endc"}
