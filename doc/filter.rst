The filter's passives
=====================

``himsi size`` sizes the passives of the biquad from equation (5) of the reference paper (Gür
and Anday, section III), before it sizes the conveyor:

    w0 = 1 / sqrt(R1 C1 R2 C2),    Q = (1 / R3) sqrt(R1 R2 C1 / C2)

The worked case gives the targets (f0 of 250 kHz and Q of 0.7071, in [filter]), C1 of 20 pF
and C2 of 40 pF, and the rule R1 = R2 = R3. sympy solves equation (5) for R, and the tool
refuses the worked case if its r_ohm differs from that R on a 100 Ohm grid, or if the
capacitors cannot give the target Q with equal resistors (more than 0.5 % away). R1, R2 and R3
each have their own entry (r1_ohm to r3_ohm), which the faults change. Each is drawn as a
res_xhigh_po of 0.69 um width, and C1 and C2 as whole numbers of one cap_mim_m3_1 unit
(unit_pf, 0.25 pF), so that the trim can split them later. f0 and Q are then recomputed from
the drawn values, and the sensitivities d ln F / d ln x come from sympy.

``make`` on 24 December 2026 printed:

======  ===========  ===========  ==========================================
Part    Entry        Drawn        Geometry
======  ===========  ===========  ==========================================
R1      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
R2      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
R3      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
C1      20.000 pF    19.999 pF    80 MiM units, each 11.03 um square
C2      40.000 pF    39.998 pF    160 MiM units, each 11.03 um square
======  ===========  ===========  ==========================================

Equation (5) gives R = 22507.9 Ohm. The drawn values give f0 = 250.22 kHz and Q = 0.7071.
The drawn resistor is the tool's zero-bias model of the kit's res_xhigh_po, and the drawn MiM
is the kit's C = ca (w + dw) (l + dw) at the nominal corner.

========  =====  =====  =====  =====  =====
Figure    R1     R2     R3     C1     C2
========  =====  =====  =====  =====  =====
w0        -1/2   -1/2   0      -1/2   -1/2
Q         +1/2   +1/2   -1     +1/2   -1/2
========  =====  =====  =====  =====  =====

The tests hold equation (5) against a hand calculation, and hold each sensitivity against a
finite difference of +-1 % on the closed form at unequal element values. The test that the
plan asks for, against finite-difference reruns of the transistor-level biquad in ngspice, is
not written yet (pending row plan:test:sensitivity_ngspice).

The biquad cell
---------------

``himsi size`` writes design/biquad.sch and design/biquad.sym and netlists them through xschem
into build/netlist/biquad.spice, which holds the subcircuit biquad alone: xschem is told not to
descend into the conveyor, whose netlist is its own. ``himsi biquad`` (``make biquad``) does
the same from the worked case and the conveyor's symbol without sizing the conveyor, and
``himsi copies`` (``make copies``) rewrites the conveyor's schematic and netlist from its last
sizing with the copy ratios of the worked case, so that a change of R3 or of a Z copy ratio
rebuilds in seconds.

==================  ===============================================================
Instance            Connections
==================  ===============================================================
U1 (fdccii)         Y1 = Y2 = GND, Y3 = IN1 (node N), Y4 = C1N, ZA+ into C1N, ZB- from
                    N; XA on R1, XB on R2; ZA+ second copy, ZA- and ZB+ on GND
U2 (fdccii)         Y1 = N, Y2 = IN3 (the C2 node), Y3 = Y4 = GND, XA = IN2 on R3, first
                    ZA+ into the C2 node, ZA- from N, second ZA+ into OUT; XB on RXB; ZB+
                    and ZB- on GND
R1, R2, R3, RXB     res_xhigh_po from the X terminal to GND, body on VSS
C1, C2              80 and 160 MiM units, top plate on C1N or the C2 node, bottom on GND
==================  ===============================================================

The pins are IN1, IN2, IN3, OUT, VDD, VSS and GND, and IB1, ISB1, IB2 and ISB2, which the
benches feed from ideal sources (5 and 10 uA) until the bias generator is placed inside.

The ac bench on the schematic
-----------------------------

benches/ac.sch drives IN1, IN2 and IN3 in turn with 1 A of AC current from 100 Hz to 5 MHz at
50 points a decade, with OUT held at 0 V by a source that senses its current. It starts both
conveyors from the conveyor bench's guesses and solves the operating point under KLU without
gmin stepping: on the schematic at tt, mismatch sample 23 settled under the default solver on a
state with U2's KA2 at -24 V (Q read 11.2), a state of the kit's res_xhigh_po that no chip
reaches (pending row plan:dc:second_solution). ``signoff sim signoff/himsi.toml ac
--schematic`` on 25 December 2026 gave:

==================  ========  ===========  ==========  ==================
Figure              tt        slow_cold    fast_hot    tt, 30 samples
==================  ========  ===========  ==========  ==================
lp_f0_khz           255.35    196.54       341.41      244.36 to 261.19
bp_q                0.7027    0.7004       0.7044      0.659 to 0.747
lp_gain_10k_db      -0.023    -0.023       -0.029      -0.182 to 0.094
bp_centre_khz       244.5     186.9        331.0       234.6 to 250.1
bp_peak_db          -0.31     -0.37        -0.24       -0.49 to -0.11
hp_gain_2p5meg_db   0.19      -0.005       0.43        0.007 to 0.42
xb_peak_db          0         0            0           0 to 142
==================  ========  ===========  ==========  ==================

lp_f0 misses the 200 to 300 kHz row at slow_cold and fast_hot with fixed C1 and C2, as the
plan expects before the trim. The low-pass f0 reads 4 % above the band-pass centre at every
corner; the conveyors' X impedance and Z-node capacitance shift the two differently, which the
trim's search will see. xb_peak_db reads 142 dB in sample 3 because V(U2.XB) at 100 Hz falls
to 1.6e-7 V per A there (pending row plan:biquad:xb_low_value).

Faults
------

Two faults are written, each a patch in tests/faults/ that says it is a deliberate test bug.
They are not yet [[fault]] entries of sign-off: its fault check, whose clean run repeats the
conveyor's 30 samples with wire resistance, did not finish within 30 minutes on this machine,
so it is not verified that either is caught (pending rows plan:fault:r3_doubled and
plan:fault:zap2_half). Both builds ran in sign-off's copy: ``make biquad`` printed Q 0.3533,
and ``make copies`` set MPZAP2 to 6 fingers.

==============  =========================================  ===========  =====================
Fault           Patch                                      Build        Must fail
==============  =========================================  ===========  =====================
r3_doubled      R3 at 45 kOhm in the worked case           make biquad  bp_q on the schematic
zap2_half       ZAP2 at 0.5 in [conveyor.copies]           make copies  lp_gain on the schematic
==============  =========================================  ===========  =====================


The ac bench's figures
----------------------

The post script of the biquad's ac bench (benches/ac_post.py) reads one table for each drive,
IN1 (high-pass), IN2 (band-pass) and IN3 (low-pass), each with the current out of OUT into
the 0 V source that holds it, per ampere in, and the voltage at U2.XB. It refuses a sweep that
does not cover 100 Hz to 5 MHz or has fewer than 50 points a decade, and prints:

===================  ===================================================================
Figure               Meaning
===================  ===================================================================
lp_f0_khz            where the low-pass phase has turned 90 degrees from its value at
                     100 Hz, interpolated in log frequency
lp_gain_10k_db       low-pass gain at 10 kHz
bp_q                 band-pass centre over its -3 dB width; the centre is the geometric
                     mean of the two -3 dB points, which is f0 for a second-order band-pass
bp_centre_khz        that centre
bp_peak_db           the greatest band-pass gain in the sweep
hp_gain_2p5meg_db    high-pass gain at 2.5 MHz
xb_peak_db           peaking of V(U2.XB) over its value at 100 Hz, with IN3 driven
===================  ===================================================================

Its tests run it on made-up second-order responses (f0 and Q read back within 0.3 %, gains
against hand figures), on sweeps and responses just either side of each of its limits, on a
missing, a garbled and a real-valued table, and on the ideal biquad (ideal conveyors in
ngspice, 22.5 kOhm, 20 and 40 pF), which gives 250.19 kHz and Q 0.7069 against 250.09 kHz and
0.7071 by hand, and Q 0.3535 with R3 doubled. The bench deck itself (benches/ac.sch) and the
transistor-level biquad it drives are not built yet.
