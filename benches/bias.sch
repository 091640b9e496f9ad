v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell testbench} -640 -620 0 0 0.6 0.6 {}
C {design/bias.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 120 -40 0 1 {name=p1 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 120 -20 0 1 {name=p2 sig_type=std_logic lab=ISB1}
C {lab_pin.sym} 120 0 0 1 {name=p3 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 120 20 0 1 {name=p4 sig_type=std_logic lab=ISB2}
C {lab_pin.sym} 0 -100 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {vsource.sym} -640 -480 0 0 {name=VDD value="\{vdd/2\}"}
C {lab_pin.sym} -640 -510 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {gnd.sym} -640 -450 0 0 {name=l8 lab=GND}
C {vsource.sym} -520 -480 0 0 {name=VSS value="\{-vdd/2\}"}
C {lab_pin.sym} -520 -510 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 -450 0 0 {name=l10 lab=GND}
C {vsource.sym} 320 -480 0 0 {name=VIB1 value=0}
C {lab_pin.sym} 320 -510 0 0 {name=p11 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 320 -450 0 0 {name=p12 sig_type=std_logic lab=DIB1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -480 0 0 {name=MDIB1
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -510 0 1 {name=p13 sig_type=std_logic lab=DIB1}
C {lab_pin.sym} 480 -480 0 0 {name=p14 sig_type=std_logic lab=DIB1}
C {lab_pin.sym} 520 -480 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -450 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {vsource.sym} 320 -300 0 0 {name=VIB2 value=0}
C {lab_pin.sym} 320 -330 0 0 {name=p17 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 320 -270 0 0 {name=p18 sig_type=std_logic lab=DIB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MDIB2
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=p19 sig_type=std_logic lab=DIB2}
C {lab_pin.sym} 480 -300 0 0 {name=p20 sig_type=std_logic lab=DIB2}
C {lab_pin.sym} 520 -300 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -270 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {vsource.sym} 320 -120 0 0 {name=VISB1 value=0}
C {lab_pin.sym} 320 -150 0 0 {name=p23 sig_type=std_logic lab=ISB1}
C {lab_pin.sym} 320 -90 0 0 {name=p24 sig_type=std_logic lab=DISB1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -120 0 0 {name=MDISB1
L=4
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=p25 sig_type=std_logic lab=DISB1}
C {lab_pin.sym} 480 -120 0 0 {name=p26 sig_type=std_logic lab=DISB1}
C {lab_pin.sym} 520 -120 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -90 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {vsource.sym} 320 60 0 0 {name=VISB2 value=0}
C {lab_pin.sym} 320 30 0 0 {name=p29 sig_type=std_logic lab=ISB2}
C {lab_pin.sym} 320 90 0 0 {name=p30 sig_type=std_logic lab=DISB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MDISB2
L=4
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=p31 sig_type=std_logic lab=DISB2}
C {lab_pin.sym} 480 60 0 0 {name=p32 sig_type=std_logic lab=DISB2}
C {lab_pin.sym} 520 60 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {Each output into a diode-connected nfet_01v8_lvt like the conveyor's own reference diodes,
through a 0 V source that senses its current} 300 -600 0 0 0.3 0.3 {}
C {code_shown.sym} -640 200 0 0 {name=MODELS only_toplevel=false value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.param vdd=1.8"}
C {code_shown.sym} -640 340 0 0 {name=CONTROL only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames
* The working state, which every analysis's own operating point is held to besides the rails
* (benches/netlist.sh writes out each checked analysis): neither rail carries 1 mA. The kit's
* res_xhigh_po false states carry mA to hundreds of mA
*@state (vecmax(abs(i(vdd))) gt 1e-3) + (vecmax(abs(i(vss))) gt 1e-3)
option klu
set bench_gmin = 1
*@checked op
wrdata bias_op.txt i(vib1) i(vib2) i(visb1) i(visb2)
.endc"}
