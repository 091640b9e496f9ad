The FDCCII conveyor
===================

The conveyor ``fdccii`` is the cell that both halves of the biquad stand on. Each side is a
differential difference amplifier that drives a PMOS common-source output stage in unity
feedback. The output stage and every Z copy hang on one Miller node, so a copy repeats the X
current. This page describes the circuit as ``himsi size`` builds it, and where and why it departs
from the plan. The sizes themselves, with the reason for each, are in the sizing report that
``himsi size`` prints (``himsi report``).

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
ISB                     sink reference current in (10 uA), sunk by a diode to VSS
VDD, VSS                +vdd/2 and -vdd/2
======================  ==========================================================

Input stage
-----------

Side A has the NMOS pairs (Y1, Y2) and (Y3, XA), side B has (Y2, Y1) and (Y4, XB). The "+"
device of each pair (Y1 and Y3 on side A) works into the Miller node GA, the "-" device (Y2 and
XA) into the diode side DA of the PMOS mirror, which gives negative feedback from XA. Every pair
is split-tail: each device has its own weak-inversion tail, and the two sources are joined by
two res_xhigh_po halves whose centre tap is the body of the pair. The degeneration is sized so
that 0.2 V of differential input uses 60 % of the tail. The pair and its cascodes sit in their
own p-well in a deep n-well tied to VDD, so the body follows the sources.

The plan drives the mirror straight from the pair drains. We measured that at tt with hand sizes
in ngspice: a weak-inversion pair of pfet-loaded lvt devices gives a first-stage gain near 28,
and the X impedance came to 156 to 161 Ohm at 10 kHz against the 100 Ohm row. Three changes
give the first stage its gain back:

* Each pair device has an NMOS cascode in the same p-well. The cascode gate of a pair rides on
  the pair's centre tap: a diode-connected replica of the cascode stands on a resistor from the
  centre tap and is fed from VBQ, so the pair keeps a VDS of about I R at every corner and input
  level. A gate tied to a rail does not work here, because the pair sources follow the inputs by
  0.16 V while the room at slow_cold is a few tens of millivolts.
* The PMOS mirror is a wide-swing cascode with its own cascode bias, VCM.
* A PMOS bleed source supplies about a third of each pair current at the cascode source. The
  pair's Gm is unchanged, but the cascodes and the mirror carry only the rest, so the mirror's
  output resistance rises by the same factor. This matters because the mirror's output sits
  one driven-PMOS VSG below VDD, which at fast_hot is under 0.45 V, and a pfet_01v8_lvt at
  0.2 V of VSD has a gm ro of 10 to 30. The share is kept small because a pair driven to its
  linear range moves 60 % of its tail from one half to the other, and the starved half's
  cascode must keep some current. The bleeds and the cascode-gate replicas hang on VBQ, a PMOS
  diode fed by a copy of IB, so their share of the tail current holds whatever IB and ISB do.

Output stages
-------------

======================  ==========================================================
Output                  Stack, from VDD down
======================  ==========================================================
X, Z+                   driven PMOS (gate on the Miller node), PMOS cascode (VCP), pin,
                        NMOS cascode (VCN), NMOS sink (gate on ISB)
Z-                      driven PMOS, PMOS cascode, cascoded NMOS mirror whose output sinks at
                        the pin, and a cascoded PMOS bias source on VBP (cascode on VCQ) that
                        returns the class-A bias to the pin
======================  ==========================================================

Every driven PMOS and every sink carries 20 uA of class-A bias, four times the 5 uA signal peak
of the THD condition. The driven PMOS devices have at least 40 um2 of gate, because the
30-sample mismatch row allows 5 % on the worst of five outputs. Each driven PMOS of a Z output
has its own width entry in the worked case ([conveyor.copies]).

The loop is Miller-compensated from X to the Miller node through a nulling resistor in series
with the cap_mim_m3_1 capacitor; the resistor moves the zero into the left half plane, onto the
estimated second pole. ``himsi size`` picks the least Miller capacitor whose peaking stays under
the worked case's target (0.3 dB) at every corner, then the least tail current that meets the
X impedance at 250 kHz. The Miller capacitor is taken at each corner's cap_mim_m3_1 value
(the kit's cap corners move it by -11 % at fast_hot and +12 % at slow_cold). The target sits
below the specification's 1 dB because the prediction is still low at fast_hot: 0.26 dB
where the schematic netlist gives 0.51 dB and the extracted layout 0.73 dB (design review,
Runs). The rest of that gap is not found yet.

Bias network
------------

IB flows into a diode that sets every tail and, through an NMOS copy into a PMOS diode, VBQ for
the bleeds and the cascode-gate replicas. ISB flows into a diode that sets every sink and,
through an NMOS copy into a PMOS diode, VBP for the Z- bias sources. The reference diodes carry
their current at VDS = VGS while their copies sit lower, which moves the copies' DC current by a
few percent; the tool predicts the DC offset this leaves at every Z pin. The cascode gates come
from replicas:

==========  ================================================================================
Bias        Made from
==========  ================================================================================
VCP         a replica of the driven PMOS at its current density, plus I R (RCQ and RCP)
VCQ         the tap between RCQ and RCP, for the Z- bias sources and VBP's reference
VCN         a replica of the sink at its density, plus I R (RCN), fed by a mirror of VCP's
VCM         a replica of the mirror's lower device, plus I R (RCM)
==========  ================================================================================

Each lower device therefore sits at about I R over its replica at every corner. VCN is fed from
the VCP branch, which needs only ISB, so the network has no state without current.

Headroom
--------

``himsi size`` solves every device at both extremes of the THD swing, the swing taken from R on
silicon at each corner, at every corner of the worked case (the three locked corners), in two
cases: the inputs, X and the Z pins all at the swing (U1's pairs), and each pair driven
differentially by the swing while X sits at it (U2's pairs, which see V(XA) between their
gates). It refuses a sizing in which any device has VDS - VDSAT under 50 mV, naming the device,
the corner, the case and its margin. A cascode whose bleed takes nearly all its half's current
counts as a device without margin.

Stability is checked twice at every corner: with X loaded by 22.5 kOhm and 2 pF as in the
conveyor bench, and with X bare but for 20 fF, as U2.XB sits in the biquad. Only the loaded
case sets the Miller capacitor; the bare case is predicted and reported (4 to 6 dB), and the
biquad loads U2.XB with RXB (The filter's passives).

``himsi size --parasitics FILE`` puts the wiring capacitance of an extracted netlist, and a
junction estimate for every drain and source, into the small-signal network. ``make`` does not
use it: a second sizing on the first layout's parasitics changed the sizes, which changed the
layout, and the passes did not settle.

Crossings
---------

The worked case also lists the crossings of the plan that missed a conveyor row on the extracted
layout: fs at 1.98 V and 85 C with res and cap low, ff at 1.98 V and 85 C with res and cap high,
and ss at 1.62 V and 85 C with res and cap high. ``himsi size`` does not search over them, but
holds the sizing at each with the same targets and headroom as at the corners it sizes for. A
miss refuses the sizing unless the crossing is listed out of reach in the worked case, and the
report prints each crossing with its predictions and misses. All three are listed now: the
first because the PMOS mirror and its output cascode must fit in one driven-PMOS VSG, which the
kit's fs corner (a fast pfet_01v8_lvt) leaves at 0.35 V, the other two because the Miller MiM
that holds the peaking at cap low is 25 % larger at cap high. The analysis, the three attempts
behind each listing and every crossing's figures are in the design review (C1 to C4, and Runs,
Crossings). The gm/ID tables are swept at every process and temperature that a corner or a
crossing uses.

Layout
------

``layout/fdccii.tcl`` places the devices in rows inside their rings and wells, and routes every
net in the channels between rows: metal1 straps from each source, drain and gate column to a
metal2 track, and metal1 columns on both sides of the cell for the ports and for nets that span
several channels. VSS is the outermost column on the left, VDD on the right.

The X stage and its copies match only as well as their sources sit at one potential. Every
stack returns the signal current through the rails, so a rail resistance that X and a copy do
not share adds a signal VGS to one of them, and a bias source whose reference diode sits
elsewhere on the rail passes a share of the signal too. With 0.32 um rails the extracted layout
read 3.8 to 4.3 % of copy error where the schematic netlist reads under 1 %. The rails are
therefore drawn 2 um wide, tracks and columns alike, with via arrays along their width, and XA
and XB 1 um wide. XA and XB are labelled where the strap from the input pair's gate meets their
column, so that the wiring from the stack's drains to the pin stays inside the loop.

Sign-off extracts the layout with wire resistance (parasitics = "rc"), about 33,000 resistors.
The conveyor bench therefore solves under KLU, which is several times faster on that netlist,
and returns to SPARSE for the noise run, which ngspice 45 does not support under KLU. Each of its
analyses is held to the working state (every net within the rails by 0.1 V, neither rail at
1 mA, X within 50 mV of the grounded Y inputs) and rerun, or the run is refused, because the
kit's res_xhigh_po gives the conveyor DC states far outside the rails (design review, False DC
states of the kit's resistor).
