The FDCCII conveyor
===================

The conveyor ``fdccii`` is the cell that both halves of the biquad stand on. Each side is a
differential difference amplifier that drives a PMOS common-source output stage in unity feedback.
The output stage and every Z copy are identical cascoded stacks hanging on one Miller node, so a
copy repeats the X current exactly. This page describes the circuit as Himsi builds it and where it
departs from the plan.

Pins
----

======================  ==========================================================
Pin                     Function
======================  ==========================================================
Y1, Y2, Y3, Y4          voltage inputs, gate only
XA                      V(XA) = V(Y1) - V(Y2) + V(Y3)
XB                      V(XB) = -V(Y1) + V(Y2) + V(Y4)
ZAP1, ZAP2              current out of the pin equals the current out of XA
ZAN                     current into the pin equals the current out of XA
ZBP                     current out of the pin equals the current out of XB
ZBN                     current into the pin equals the current out of XB
IB                      tail reference current in (5 uA), sunk by a diode to VSS
ISB                     sink reference current in (10 uA), sunk by a cascoded diode
VDD, VSS                +vdd/2 and -vdd/2
======================  ==========================================================

Input stage
-----------

Side A has the NMOS pairs (Y1, Y2) and (Y3, XA), side B has (Y2, Y1) and (Y4, XB). The "+" device
of each pair (Y1 and Y3 on side A) drains into the Miller node GA, the "-" device (Y2 and XA) into
the diode side DA of the PMOS mirror, which gives negative feedback from XA. Every pair is split-tail:
each device has its own weak-inversion tail of 5 uA, and the two sources are joined by two
res_xhigh_po halves whose centre tap is the body of the pair. The pair and its cascodes sit in their
own p-well inside a deep n-well tied to VDD, so the body follows the source and the pair sees almost
no source-body bias. The degeneration carries no DC current.

Each pair device has an NMOS cascode in the same p-well, with its gate at VCI, about 0.45 V below
VDD. The plan drives the mirror directly from the pair drains. We measured that first version at tt
(hand sizes, ngspice): the weak-inversion pair at L = 1 um has an intrinsic gain near 75, the split
tail only degenerates it by about 8, and the first stage reached a gain of about 28, which put the X
impedance at 156 to 161 Ohm at 10 kHz against the 100 Ohm row. With the cascodes and a cascoded
mirror, the same sizes gave 32 Ohm. The pair drains sit one PMOS VSG plus one cascode VDS below VDD,
and the pair keeps VDS - VDSAT well above 50 mV at both swing extremes because VCI follows VDD.

The PMOS mirror is a wide-swing cascode with its cascode gates at VCP, so both lower devices see the
same VSD and the mirror adds no systematic offset, whatever the Miller node voltage.

Output stages
-------------

======================  ==========================================================
Output                  Stack, from VDD down
======================  ==========================================================
X, Z+                   driven PMOS (gate on the Miller node), PMOS cascode (VCP), pin,
                        NMOS cascode (VCN), NMOS sink (gate on ISB)
Z-                      driven PMOS, PMOS cascode, cascoded NMOS mirror whose output sinks at
                        the pin, and a cascoded PMOS bias source (VBP) that returns the class-A
                        bias to the pin
======================  ==========================================================

Every driven PMOS and every sink carries 20 uA of class-A bias. The driven PMOS devices have at
least 40 um2 of gate, because the 30-sample mismatch row allows 5 % on the worst of five outputs.
The Miller capacitor, a cap_mim_m3_1, runs from X to the Miller node.

Bias network
------------

IB flows into a diode that sets every tail. ISB flows into a cascoded diode that sets every sink
and, through a cascoded NMOS and a wide-swing PMOS diode, VBP for the Z- bias sources. VCP is a
PMOS diode fed from ISB, VCN an NMOS diode fed by a PMOS mirror of the VCP branch, and VCI a PMOS
diode fed from ISB. VCN is not derived from VBP, because VBP itself needs VCN and the pair would
have a state with no current.
