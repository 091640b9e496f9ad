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
plan asks for, against finite-difference reruns of the transistor-level biquad in ngspice,
needs the biquad's schematic and bench, which are not built yet.
