The bias generator
==================

The cell ``bias`` gives each conveyor its tail reference IB (5 uA) and its sink reference ISB
(10 uA). The current is set as VGS/R: the reference device MR runs at 0.1 uA/um, its gate A
sits on RREF in res_xhigh_po, and the follower MF closes the loop from MR's drain B to A. The
loop settles where MR's VGS equals I R. A PMOS mirror (MP1 as its diode, MP2 feeding MR) and
four cascoded PMOS outputs copy the loop's current to the pins. ``himsi bias`` sizes it from the
[bias] table of the worked case and writes design/bias.sch, design/bias.sym,
build/netlist/bias.spice and build/size/bias.txt, the report with the reason for each choice.

======  ===========================================================
Pin     Function
======  ===========================================================
IB1     5 uA out of the pin, into U1's IB diode
ISB1    10 uA out of the pin, into U1's ISB diode
IB2     5 uA, for U2
ISB2    10 uA, for U2
VDD     +vdd/2
VSS     -vdd/2
======  ===========================================================

Circuit
-------

===========  =========================================================================
Devices      Function
===========  =========================================================================
MR, RREF     the reference: VGS of MR at 0.1 uA/um across RREF
MF           follower from B to A, closing the loop
MP1, MP2     PMOS mirror; MP1 is the diode on C, MP2 feeds MR
CB           1 pF MiM on B, the loop's high-impedance node
MNC, MCB1,   the output cascodes' bias VCP: a fifth of IB through two stacked PMOS
MCB2         diodes, so each output device sits near the VSD of the mirror's diode
MO*, MC*     the four outputs, each a mirror device and its cascode; ISB outputs have
             twice the fingers of IB outputs
MSS, RPD,    start-up: while the mirror carries no current, RPD holds S at VSS and MSI
MSI          drives current into B; once the mirror runs, MSS pulls S to VDD and MSI is off
===========  =========================================================================

Without CB the loop rings. In a study on 25 December 2026 of the same circuit without it, the
outputs had not settled 60 us after supplies ramped from zero, at any corner. With 1 pF or 4 pF
on B they settled at the same time, so the smaller was taken.

The reference device runs in weak inversion, where its VGS falls fastest with temperature. On
silicon the resistor's declared tempco (tc1 of -2470 ppm/K) lowers R when hot, which the
falling VGS partly cancels. ngspice applies no tempco to res_xhigh_po, so the simulated spread
shows only the VGS part, and the tool prints the silicon figure beside it.

Predictions and simulation
--------------------------

``himsi bias`` solves VGS(MR) = I R from the gm/ID tables at each corner, with RREF as ngspice
sees it (process spread only) and on silicon (with the tempco). The supply current counts MP1,
MP2, MNC, the four outputs and RPD. On 25 December 2026 it printed, beside an ngspice operating
point of build/netlist/bias.spice with each output loaded by a diode like the conveyor's own
(combined models, 0 V sources sensing the outputs):

==========  ========  ========  =========  =========  ===============  ===========
Corner      IB uA     IB uA     VDD uA     VDD uA     IB on silicon    design
            tool      ngspice   tool       ngspice    tool             deviation
==========  ========  ========  =========  =========  ===============  ===========
tt          5.000     5.010     44.6       44.4       +0.6 %           +0.2 %
slow_cold   5.026     4.964     44.0       42.7       -15.3 %          -0.7 %
fast_hot    5.107     5.170     46.5       46.8       +21.2 %          +3.4 %
==========  ========  ========  =========  =========  ===============  ===========

The last column is ngspice's IB against 5 uA. The ISB outputs read twice IB to within 0.3 %.
``tests/test_bias.py`` reruns the tt point and holds the tool's IB, ISB and supply current to
it within 20 %, and the supply current within 5 %.

The tool also predicts IB1's output current noise from 1 kHz to 1 MHz, transistors only, as
ngspice computes it (ngspice gives res_xhigh_po no noise). The loop holds MR's current to MP2's
and RREF's to MF's, so with k = 1 / (gm_MR R - 1), about 0.08, the output carries (1 + k) of
MP1's noise current, k of MP2's and MR's, and all of its own mirror device's. At tt the tool
gives 1.24 nA, 54 % of the power from MP1 and 44 % from the output device, where an ngspice
noise analysis of the same netlist and loads gives 1.38 nA (25 December 2026); the test holds
them within 20 %. The silicon figures miss the +-15 % of the
bias_spread rows at both extremes; the rows judge the simulated figure, which meets them.

Start-up
--------

A study on 25 December 2026 ramped both supplies from zero over 10 us and ran 60 us at each
corner. Every output reached and stayed within 1 % of its final value at 7.4, 9.1 and 6.7 us
at tt, slow_cold and fast_hot, before the ramp ended. With MSI's gate tied to VDD, the
generator stayed off at tt and slow_cold for the whole run, and at fast_hot it started from
leakage at 24 us.
