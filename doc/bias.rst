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

Inside the biquad
-----------------

The biquad holds the generator as BIAS, with IB1 and ISB1 on U1 and IB2 and ISB2 on U2, so the
biquad's pins are only IN1 to IN3, OUT, the code pins, VDD, VSS and GND, and its supply row
counts the generator. The biquad benches give its nets starting guesses near the working state
beside the conveyors', because without them the first operating point at slow_cold overflowed
the expression of a conveyor's res_xhigh_po during gmin stepping, and sign-off fails a run whose
log holds an error. ``signoff sim signoff/himsi.toml supply --schematic`` on 25 December 2026
read 657.2, 637.1 and 689.4 uA at tt, slow_cold and fast_hot, where the tool predicts 656.0,
640.5 and 666.2 uA. The biquad's layout, with the generator inside, is not drawn yet.

Layout
------

layout/bias.tcl draws the cell from build/size/bias.tcl with the conveyor's layout library. RPD,
one straight body of 158.5 um, stands upright on the left, and the capacitor, the NMOS rows, the
PMOS rows and RREF lie in bands beside it. The cell is 36.6 by 166.5 um (6138 um2 as sign-off
measures it), and about 26 by 85 um of it beside RPD is empty: a folded RPD would roughly halve
the cell. Sign-off passes its DRC on the full deck, LVS with pins and device sizes, and its
extraction with wire resistance.

Benches
-------

Both benches load each output with a diode-connected nfet_01v8_lvt like the conveyor's own
reference diodes (2 fingers of 5 um at L 2 um for IB, at L 4 um for ISB) through a 0 V source.

======================  ===================================================================
Figure                  Meaning
======================  ===================================================================
ib_dev_pct              deviation from 5 uA of whichever IB output deviates more, signed
isb_dev_pct             the same for the ISB outputs against 10 uA
settle_us               from the end of a 10 us ramp of both supplies until every output is
                        within 1 % of its final value and stays there
isb_delay_us            when the later ISB output enters its band, less when the later IB
                        output does (negative when ISB comes first)
======================  ===================================================================

The final value is the conducting operating point at full supplies, solved apart in the same
deck, and the bench refuses it if an output is more than 30 % off its design current. A run in
which any output is outside its band at the end (60 us) fails the figure. On the extracted
layout, from ``signoff sim signoff/himsi.toml BENCH --corner CORNER`` on 25 December 2026:

==========  ==========  ===========  =========  ============
Corner      ib_dev_pct  isb_dev_pct  settle_us  isb_delay_us
==========  ==========  ===========  =========  ============
tt          +0.25       +0.18        0          +0.038
slow_cold   -0.73       -0.62        0          +0.020
fast_hot    +3.24       +3.18        0          +0.033
==========  ==========  ===========  =========  ============

Every output settles before the ramp ends, so settle_us reads 0. ISB enters its band 20 to 38 ns
after IB, where the review's R10 asks for no later (pending row plan:bench:startup); R10's
concern was a lag of microseconds.

tests/test_bias_startup_fault.py plants tests/faults/bias_weak_startup.patch in a copy of the
project: MSI's gate goes to VDD, so the start-up branch injects only leakage. The copy's tool
rebuilds the cell, the start-up bench runs at tt, and the post script must fail, with IB1 at
2.4e-5 uA at the end of the run. The same steps on the unchanged copy must pass. In a study of
the schematic netlist on the same day, the cell with that patch stayed off at tt and slow_cold
and started from leakage after 24 us at fast_hot.

Crossings
---------

Both benches ran once on the extracted layout at eleven crossings of the plan's corners
(25 December 2026, the sign-off decks with the kit's corner files changed, scripts not kept):

=====================================  ==========  =========  ============
Crossing                               ib_dev_pct  settle_us  isb_delay_us
=====================================  ==========  =========  ============
ss, 1.62 V, 85 C                       -4.6        0          +0.053
ss, 1.62 V, 85 C, res and cap high     -18.5       0          +0.046
ff, 1.98 V, -40 C                      +7.2        0          +0.034
ff, 1.98 V, -40 C, res and cap low     +27.9       0          +0.037
ff, 1.62 V, 85 C, res and cap low      +2.7        0          +0.067
sf, 1.8 V, 27 C                        -7.3        0          +0.019
fs, 1.8 V, 27 C                        +7.6        0          +0.024
sf, 1.62 V, -40 C, res and cap high    -11.6       0          -0.001
fs, 1.98 V, 85 C, res and cap low      +18.5       0          +0.027
ss, 1.62 V, -40 C, res and cap low     +37.7       refused    refused
ff, 1.98 V, 85 C, res and cap high     -26.9       0          +0.003
=====================================  ==========  =========  ============

The generator starts everywhere. A VGS/R reference carries the whole spread of the resistor, and
where it adds to the transistors' spread IB leaves the +-15 % of the stretch rows. At ss, -40 C
with res low the start-up bench refuses its final value as more than 30 % off the design
current. Nothing is mended, and the crossings stay listed (pending row plan:crossings). The
conveyors were sized for 5 and 10 uA and have not been run with these currents.
