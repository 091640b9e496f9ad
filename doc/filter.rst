The filter's passives
=====================

``himsi size`` and ``himsi biquad`` size the passives of the biquad from equation (5) of the
reference paper (Gür and Anday, section III) before anything else:

    w0 = 1 / sqrt(R1 C1 R2 C2),    Q = (1 / R3) sqrt(R1 R2 C1 / C2)

The [filter] table of a case gives the targets f0_hz and q, the capacitors c1_pf and c2_pf, the
MiM unit unit_pf and, if R1 and R2 are to differ, their ratio r1_r2 (1 when it is left out).
sympy solves equation (5) for R1 and R2 from f0 with that ratio, and for R3 from Q, so any f0
and Q can be asked for with the given capacitors. Each resistor is rounded to a 100 Ohm grid
and drawn as a res_xhigh_po of 0.69 um width, and C1 and C2 as whole numbers of one
cap_mim_m3_1 unit (0.25 pF) so that the trim can split them. The entries r1_ohm to r3_ohm are
optional. Where one is given it must equal its resistor on the grid, or the tool refuses the
case. The worked case gives all three, so a change of f0, Q or C that moves a resistor has to
show in the case file. f0 and Q are then recomputed from the drawn values, and the
sensitivities d ln F / d ln x come from sympy.

A filter that the drawn parts cannot give is refused before any sizing, with a message that
names the entry:

==============================================  ================================================
Case                                            Message (examples)
==============================================  ================================================
an entry missing, not a number, NaN or          [filter] has no number q
infinite
an entry of zero or less                        [filter] c1_pf is 0, but it must be positive
r1_ohm, r2_ohm or r3_ohm off its resistor       [filter] r3_ohm is 22600 Ohm, but equation (5)
on the grid                                     gives 22508 Ohm for Q 0.7071, 22500 Ohm on the
                                                100 Ohm grid
a resistor under the least res_xhigh_po         R3 for Q 10.3: 1500 Ohm needs 0.48 um of
length of 0.5 um (1500 Ohm or less on the       res_xhigh_po, under the 0.5 um minimum
grid)
C1 or C2 not a whole number of units            C1 of 20.1 pF is not a whole number of 0.25 pF
                                                units
a unit under the least MiM side of 2 um         the MiM unit of 0.009 pF: 9.0 fF is under the
                                                smallest MiM of 2.0 um
==============================================  ================================================

The tests hold each limit just either side, and a second filter against a hand calculation
(A second filter, below).

The conveyor's headroom check puts the THD condition's 5 uA peak across the largest of R1 to
R3. Every X pin of the filter carries that peak current, whatever its resistor, so the largest
resistor swings its nodes furthest. ``himsi size`` names the resistor in its report. For the
worked case all three are 22.5 kOhm and the swing is 0.112 V at tt.

``himsi size`` on 25 December 2026 printed:

======  ===========  ===========  ==========================================
Part    Value        Drawn        Geometry
======  ===========  ===========  ==========================================
R1      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
R2      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
R3      22500 Ohm    22489.5 Ohm  res_xhigh_po, w 0.69 um, l 7.13 um
C1      20.000 pF    19.999 pF    80 MiM units, each 11.03 um square
C2      40.000 pF    39.998 pF    160 MiM units, each 11.03 um square
======  ===========  ===========  ==========================================

Equation (5) gives R1 = R2 = 22507.9 Ohm and R3 = 22508.1 Ohm. The drawn values give
f0 = 250.22 kHz and Q = 0.7071.
The drawn resistor is the tool's zero-bias model of the kit's res_xhigh_po, and the drawn MiM
is the kit's C = ca (w + dw) (l + dw) at the nominal corner.

========  =====  =====  =====  =====  =====
Figure    R1     R2     R3     C1     C2
========  =====  =====  =====  =====  =====
w0        -1/2   -1/2   0      -1/2   -1/2
Q         +1/2   +1/2   -1     +1/2   -1/2
========  =====  =====  =====  =====  =====

The tests hold equation (5) against a hand calculation, and hold each sensitivity against a
finite difference of +-1 % on the closed form at unequal element values.

Sensitivities against ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second test reruns the transistor-level biquad (both conveyors' schematic netlist, the
combined models at tt) eleven times: once as drawn, and once with each of R1, R2, R3, C1 and C2
moved by +1 % and by -1 % of its drawn value. The change is a linear element added inside a copy
of the biquad's netlist, a resistor in series with the res_xhigh_po or a capacitor across the MiM
units, negative for -1 %, so the operating point does not move. Each run drives IN2 and IN3 from
100 Hz to 5 MHz at 200 points a decade and reads them with the ac bench's own functions. w0 is
the band-pass centre and Q the band-pass Q; the sensitivity is the central difference of
d ln F / d ln x. The test passes when every one of the ten differs from sympy's by 0.05 or
less, and it checks that sympy's values doubled, halved or with their sign turned fail. The
banks stand at the tool's tt code (25), and C1 and C2 are their drawn values there. Run of 25
December 2026:

===================  =======  =======  =======  =======  =======
Figure               R1       R2       R3       C1       C2
===================  =======  =======  =======  =======  =======
w0 (band-pass)       -0.526   -0.525   +0.011   -0.488   -0.498
Q                    +0.461   +0.461   -0.960   +0.483   -0.467
low-pass 90 degrees  -0.515   -0.515   +0.079   -0.522   -0.501
===================  =======  =======  =======  =======  =======

The unperturbed run gives a band-pass centre of 238.2 kHz, Q 0.7018 and a low-pass 90 degree
point of 249.5 kHz. The largest departures from sympy are Q to R1 and R2 (+0.461 against
+1/2), Q to C2 (-0.467 against -1/2) and the low-pass point to R3 (+0.079 against 0). The
low-pass point is what the row lp_f0 reads, so a change of Q moves lp_f0 on this circuit although equation (5) says it should not
(design review, The low-pass f0 and the Miller current). The test keeps that case as a listed
miss (pending row plan:test:lp_f0_moves_with_q).

The biquad cell
---------------

``himsi size`` writes design/biquad.sch and design/biquad.sym and netlists them through xschem
into build/netlist/biquad.spice, which holds the subcircuit biquad alone: xschem is told not to
descend into the conveyor or the bias generator, whose netlists are their own. ``himsi biquad``
(``make biquad``) does
the same from the worked case and the conveyor's symbol without sizing the conveyor, and
``himsi copies`` (``make copies``) rewrites the conveyor's schematic and netlist from its last
sizing with the copy ratios of the worked case, so that a change of R3 or of a Z copy ratio
rebuilds in seconds. ``himsi biquad CASE --out DIR`` builds another filter on the same
conveyor into DIR alone: trim.json and biquad.json, DIR/design/biquad.sch and .sym beside
copies of the conveyor's and the generator's symbols, and DIR/netlist/biquad.spice beside copies
of their netlists, so that a bench netlisted into DIR/benches includes all three.

==================  ===============================================================
Instance            Connections
==================  ===============================================================
U1 (fdccii)         Y1 = Y2 = GND, Y3 = IN1 (node N), Y4 = C1N, ZA+ into C1N, ZB- from
                    N; XA on R1, XB on R2; ZA+ second copy, ZA- and ZB+ on GND
U2 (fdccii)         Y1 = N, Y2 = IN3 (the C2 node), Y3 = Y4 = GND, XA = IN2 on R3, first
                    ZA+ into the C2 node, ZA- from N, second ZA+ into OUT; XB on RXB; ZB+
                    and ZB- on GND
BIAS (bias)         IB1 and ISB1 into U1's IB and ISB, IB2 and ISB2 into U2's
R1, R2, R3, RXB     res_xhigh_po from the X terminal to GND, body on VSS; RXB is drawn as
                    R3, so that U2's side B sees the load of its side A
C1, C2              banks of MiM units (The f0 trim), top plates on C1N or the C2 node;
                    the fixed part's bottom plates on GND, each switched part's on its
                    own node C1Bk or C2Bk
MSC1_k, MSC2_k      the switches: nfet_01v8_lvt in deep n-well from C1Bk or C2Bk to GND,
                    gate on TRIMk, body on GND
==================  ===============================================================

The pins are IN1, IN2, IN3, OUT, TRIM0 to TRIM5, VDD, VSS and GND. The bias generator BIAS
sits inside and feeds IB1, ISB1, IB2 and ISB2, the IB and ISB of U1 and U2 (The bias
generator).

The f0 trim
-----------

No fixed R and C puts the low-pass f0 inside 200 to 300 kHz at both slow_cold and fast_hot, so
C1 and C2 are banks of the same 0.25 pF MiM unit set by one binary code on TRIM0 (least weight)
to TRIM5. A pin at VDD switches its part in, and all pins at VSS give the least C. C2's bank is
C1's with every part doubled and both take the same bits, so C2 = 2 C1 and Q hold at every code.

``make`` on 25 December 2026 sized:

=================  ====================================================================
Quantity           Value
=================  ====================================================================
C1 bank            57 fixed units (14.25 pF) and parts of 1, 2, 4, 8, 16 and 32 units
C2 bank            C1's doubled: 114 fixed units and parts of 2 to 64 units
Node capacitance   53 fF on C1N and 84 fF on the C2 node (the conveyors' Z drains and Y
                   gates, from the kit's zero-bias junction and overlap values)
C scale            0.715 to 1.502 of 20 and 40 pF with the node capacitance counted
Least step         1.75 % of C, at code 0
Switches           one finger each (5 um by 0.35 um), nfet_01v8_lvt in deep n-well
=================  ====================================================================

The tool sizes the fixed part so that code 0 lies under 0.72 of nominal with the larger node
capacitance counted, takes the unit as the least part while one unit stays under 2 % of the
least C, and adds bits until the greatest code passes 1.40. Each switch is sized at every
corner for at least 0.1 V of VGS - VTH with its gate at VDD/2, and for a zero of its
on-resistance with its part at cap high above 20 times f0. The on-resistance comes from the
gm/ID tables, with the conductance at VDS = 0 taken from a parabola through 50, 75 and 100 mV.
slow_cold is the worst corner: one finger gives 948 Ohm with 191 mV of overdrive, and even the
largest part (C2's 32-unit part, 17.84 pF at cap high) then has its zero at 9.4 MHz, so every
switch is one finger. An open switch leaves its part in series with the switch's drain
capacitance (about 4 fF), which the tool counts.

==========  ==================  ==================  =======
Corner      Tool, 1 finger      ngspice, 1 mV       Error
==========  ==================  ==================  =======
slow_cold   947.6 Ohm           982.3 Ohm           -3.5 %
tt          714.1 Ohm           741.1 Ohm           -3.6 %
fast_hot    629.2 Ohm           655.5 Ohm           -4.0 %
==========  ==================  ==================  =======

The test of the switch holds the tool within 5 % of ngspice at slow_cold and at tt.

The search
~~~~~~~~~~

Every biquad bench starts with the same search, benches/trim_search.spice, which
benches/netlist.sh puts in place of the bench's ``*@trim_search`` line with the number of code
bits and the target f0 from the last sizing (build/size/trim.json, or the file that
TRIM_SIZING names). The target is the case's own f0, 250 kHz for the worked case. After the operating point at the corner, it reads the corner's
temperature from a ``temper`` source, sets 27 C with ``option temp``, and steps the code with
``alter`` on the VTRIM sources. It never uses ``reset``, which would return the circuit to the
deck's temperature and undo the code. A bisection of six low-pass sweeps (100 Hz to 2 MHz at 50
points a decade) finds the greatest code whose low-pass f0 is at or above the target, and the
search takes the nearer of that code and the next. It then restores the corner's temperature,
solves the operating point there, and prints trim_code, trim_code_max, trim_temp_search and
trim_temp_measure. The ac bench's post script refuses a run whose search was not at 27 C or
whose sweeps were not at the corner's temperature, and a code that is not a whole number from 0
to trim_code_max.

A code at either end of the range may mean that the trim could not reach its target, but the run
is still measured there like any other. The post script prints the figures at that code and also
trim_margin_codes, the number of codes between the searched code and the nearer end (0 at either
end, 5 at code 5 or 58 of 63). The project's own rows trim_margin and mc_trim_margin in
signoff/himsi.toml hold it at 1 or more at every corner and over the 30 samples at tt, so a
trim that runs out fails a row, and the rows that its figures feed are judged as well. The
supply, PSRR and noise benches measure at an end code too, and only the ac bench prints the
margin.

The tool predicts the code with its small-signal model of the biquad (The low-pass f0 and the
Miller current, in the design review) at 27 C with each corner's process, supply and passives,
with every part's switch in place, through the same bisection. This needed gm/ID tables of ss
and ff at 27 C as well. A predicted code at either end is printed as THE TRIM RUNS OUT, and the
views are still written, so that a changed filter can be simulated and judged by the bench
(with R3 doubled the low-pass 90 degree point rises, and the trim runs out at fast_hot).
``signoff sim signoff/himsi.toml ac --schematic`` on 25 December 2026:

==========  ==============  ===========  =========  =======  ==============
Corner      Predicted code  Bench code   lp_f0 kHz  bp_q     lp_gain_10k_db
==========  ==============  ===========  =========  =======  ==============
tt          25              25           249.33     0.7016   -0.023
slow_cold   6               6            251.01     0.6969   -0.023
fast_hot    52              52           250.68     0.7043   -0.029
==========  ==============  ===========  =========  =======  ==============

At tt, the same bench held at the least and the greatest code gives Q 0.697 and 0.703 and
low-pass gains of -0.023 and -0.024 dB (lp_f0 361.2 and 169.9 kHz), against 0.701 and -0.023 dB
at the searched code 25 (ngspice on the netlisted bench with the kit's tt models, 25 December
2026). The crossing ss, 1.62 V, -40 C with res and cap low, the weakest switch drive with the
least RC, searched code 53 and gave lp_f0 250.25 kHz, Q 0.702 and -0.030 dB in the same way.

The ac bench on the schematic
-----------------------------

benches/ac.sch drives IN1, IN2 and IN3 in turn with 1 A of AC current from 100 Hz to 5 MHz at
50 points a decade, with OUT held at 0 V by a source that senses its current, after the trim
search has set the code. It starts both conveyors from the conveyor bench's guesses and solves
under KLU without gmin stepping. Each ngspice analysis solves its own operating point from the
start, and a Newton path from the guesses can end on a state of the kit's res_xhigh_po that no
chip reaches (pending row plan:dc:second_solution): on the schematic at tt, mismatch sample 23
settled under the default solver with U2's KA2 at -24 V (Q read 11.2), and in samples 3 and 25
the op before the sweeps was right while the sweeps' own op landed, under KLU in sample 3 and
under Sparse in sample 25, on a state with U2's SB1N near +12 V. V(U2.XB) then read near zero
(xb_peak_db 142 dB) and Q moved by up to 0.06. An op by transient (ngspice's optran) settled
those two but put node N at +0.138 V at fast_hot, where Q read 0.669 against 0.704.

So every analysis of the bench, the search's included, is checked, as in every other bench
(design review, False DC states of the kit's resistor). The working state is every net of both
conveyors and of the biquad cell within the rails by 0.1 V, neither rail carrying 2 mA, and the
deck's own ``*@state`` conditions (the filter nodes within 50 mV of GND). benches/checked.py
writes out each ``*@checked`` analysis from benches/checked_analysis.spice: the analysis runs,
its own operating point (kept by ``option keepopinfo``) is held to the state, and a failing
analysis is rerun under Sparse, then under KLU from a 10 us transient op. A run where no try
passes prints bench_state_failed, and the post script refuses it. ``signoff sim signoff/himsi.toml ac --schematic`` on 25 December 2026, with
the trim search and the checked analyses, gave:

==================  ========  ===========  ==========  ==================
Figure              tt        slow_cold    fast_hot    tt, 30 samples
==================  ========  ===========  ==========  ==================
trim_code           25        6            52          20 to 29
trim_margin_codes   25        6            11          20 to 29
lp_f0_khz           249.33    251.01       250.68      248.48 to 251.44
bp_q                0.7016    0.6969       0.7043      0.640 to 0.741
lp_gain_10k_db      -0.023    -0.023       -0.029      -0.180 to 0.091
bp_centre_khz       238.3     236.2        242.7       236.6 to 241.4
bp_peak_db          -0.33     -0.44        -0.26       -0.49 to -0.13
hp_gain_2p5meg_db   0.16      0.04         0.29        -0.05 to 0.43
xb_peak_db          0         0            0           0 to 0.012
==================  ========  ===========  ==========  ==================

Every row that the ac bench feeds is met on the schematic at every corner and over the samples.
The trim_margin_codes row was read later, from the clean run of sign-off's fault check on the
same day, where every code and figure above came out the same.
In 5 of the 30 samples one or more analyses left the working state on their first try and
passed on the second. The low-pass f0 reads 4 to 5 % above the band-pass centre at every corner,
because each Z copy carries the X node's Miller current (design review, The low-pass f0 and the
Miller current). The samples' mismatch draws follow the netlist's device order, which the banks
changed, so a sample number names a different draw than before the trim.

Supply, PSRR and noise benches
------------------------------

These benches start with the same trim search and check their analyses as the ac bench does,
and their post script refuses a run whose search or analyses went wrong.

=======  ==================================================================================
Bench    Figure
=======  ==================================================================================
supply   idd_ua, the larger of the VDD and VSS currents at the searched code, the bias
         generator's included
psrr     psrr_db, 20 log10 of (1 V / 22.5 kOhm) over the OUT current that 1 V of AC at 10 kHz
         on one rail drives, for the worse rail. An input current of 1 V / 22.5 kOhm gives
         the same current at OUT in the passband, so the figure compares what a rail leaks to
         OUT with what a 1 V input through 22.5 kOhm gives
noise    out_noise_na, the current noise out of OUT over 1 kHz to 1 MHz, read through VOUT
         and a 1 Ohm CCVS. ngspice runs noise only under Sparse, and the noise analysis solves
         its own operating point, so its gain at 10 kHz (onoise over inoise) must agree within
         0.1 % with a checked sweep's, or it is rerun from a transient op and then refused
=======  ==================================================================================

The PSRR figure was checked on a hand case: the ideal banked biquad with 2.25 MOhm from one
rail into the C2 node and 225 MOhm from the other, measured by the bench's own lines, gives
40.00 and 80.00 dB against 20 log10(R / 22.5 kOhm) less the low-pass gain at 10 kHz, and
takes the worse rail in either order (test of the psrr bench's figure on a hand case).

The tool predicts the biquad's supply current from both conveyors' models and its output noise
from its small-signal model of the biquad, each device's noise carried through the whole
network to OUT, with every resistor (ngspice leaves out the res_xhigh_po bodies, see Noise
with the resistors). ``signoff sim ... --schematic`` and ``make`` on 25 December 2026:

=========================  ==========  ===========  ==========
Figure                     tt          slow_cold    fast_hot
=========================  ==========  ===========  ==========
idd_ua, bench              641.6       627.6        652.4
idd_ua, tool               641.4       626.5        649.6
psrr_db (VDD worse)        80.5        78.8         82.1
out_noise_na, bench        9.25        8.71         9.71
out_noise_na, tool         9.51        8.93         10.03
with resistors, bench      9.46        8.86         9.99
IN2 at 10 kHz, tool (Ohm)  22333       25686        18956
=========================  ==========  ===========  ==========

A test holds the tool's supply current within 20 % of the supply bench at tt, and its impedance
into IN2 at 10 kHz within 20 % of an ngspice run of the transistor-level biquad at tt with the
tool's code (22322 Ohm). That impedance is about R3, not U2's X resistance in parallel with R3:
well below f0 the loop through C2 drives U2's X current toward zero, so a current into IN2
flows through R3. The noise bench leaves out the resistors' bodies, so a test holds the tool's
noise without them (9.31 nA at tt) within 20 % of out_noise_na, and the tool's full figure
within 20 % of the noise_resistors bench's. Tests also plant a noise analysis whose gain is 1 %
off the checked sweep's on the ideal banked biquad, which is rerun and then refused.

The THD bench
-------------

benches/thd.sch drives IN3, the low-pass input, with 5 uA peak at 10 kHz and holds OUT at 0 V
through VOUT, whose current is the signal we measure. It starts with the same trim search, and
the transient then runs at the corner's temperature from the checked DC operating point. An
earlier draft powered up from zero with uic instead, and at fast_hot it stopped on a time step
too small. ``*@checked tran 97.65625n 300u`` keeps the run from 0, so the check sees the
transient's own operating point as well as every later sample. ``linearize`` puts the run on a
fixed step of 97.65625 ns, and the deck writes I(VOUT) and V(IN3).

The deck's working state differs from the ac bench's because the filter nodes swing with the
signal. Each of IN1, IN2, IN3, C1N, U1's XA and XB and U2's XB must stay inside the rails over
the run, with the middle of its swing within 0.2 V of GND, and neither rail may carry 2 mA. For
an op the middle of the swing is simply the node voltage. The C2 node swings by 112 mV at tt and
129 mV at slow_cold. A first run of the slow_cold study below held the middle within 50 mV, as the
ac bench does, and refused 6 of 30 samples whose C1 node sat 52 to 95 mV below GND on the working
state. The 0.2 V band passes those and still refuses the second DC state with U2's XB near VDD
(0.73 to 0.76 V, about 1 mA from VDD), on which the transient's own operating point landed under
KLU in three samples of the study. Sparse or a transient op found the working state in each.

benches/thd_post.py drops the first period as settling, takes the two periods after it (2048
samples) and reads their FFT. It prints:

=====================  ================================================================
Figure                 Meaning
=====================  ================================================================
thd_pct                rms of the 2nd to 9th harmonics of I(VOUT) over its fundamental
fundamental_ua         peak of the fundamental
largest_harmonic       order of the largest of the 2nd to 9th harmonics, and its level
                       (largest_harmonic_pct)
leakage_pct            largest bin between the harmonics, over the fundamental
c2_swing_mv            half the peak-to-peak of V(IN3) over the record
=====================  ================================================================

It refuses a run in any of these cases:

* The log shows bench_state_failed, or the search or the transient ran at the wrong
  temperature (as for the ac bench).
* The table is missing, garbled or complex.
* Time is off a fixed step by more than 1e-3 of a step.
* The record after the first period is not a whole number of periods within 1e-3 of a step,
  is shorter than two periods, has fewer than 256 samples a period, or has a number of samples
  that is not a power of two.
* The largest tone is not at 10 kHz, the fundamental is more than 10 % from 5 uA, or the
  leakage is over 0.01 %. A drive off 10 kHz, or a transient that has not died away, shows up
  as leakage, and the bench's own records hold it under 3e-6 %.

The tests hold the script to hand values on made-up records (1 % of third harmonic reads
1.00 %, the tenth harmonic is left out, the larger harmonic is named in either order) and just
either side of each limit above. On the ideal banked biquad in ngspice, with the bench's own
drive, state and transient, linear conveyors read no distortion and 112.5 mV at the C2 node,
and an output copy of i + k i^3 with k A^2 / 4 = 0.01 reads 0.971 %, as 0.01 / 1.03 gives by
hand. The state there passes a swing whose middle is 191 mV off GND and refuses one at 214 mV,
and it refuses a swing past a rail.

``signoff sim signoff/himsi.toml thd --schematic`` on 25 December 2026:

==================  ========  ===========  ==========
Figure              tt        slow_cold    fast_hot
==================  ========  ===========  ==========
trim_code           25        6            52
thd_pct             0.0423    0.0264       refused
fundamental_ua      4.986     4.987
largest harmonic    2nd       2nd
c2_swing_mv         112.2     129.0
Run time            34 s      35 s         67 s
==================  ========  ===========  ==========

Each corner ran on one core while other runs shared the machine. At tt, records of one
period, of 256 samples a period, after two periods of settling and with half the time step
all gave the same THD within 0.0001 %.

At fast_hot no try of the transient stays on the working state, so the run is refused and the
row is not measured there. The cause is the biquad, not the bench. At fast_hot, with the
searched code 52, the low-pass response from 5 to 40 MHz at the checked operating point peaks at
2.6 A/A at 13.25 MHz, and its phase rises by about 160 degrees through the peak, so the
operating point has a pole pair in the right half-plane. Undriven, from the same operating point
with steps of at most 5 ns, the swing at N grows from 0.11 mV in the first 5 us to 62 mV at 35 to
40 us, at 13.0 MHz. With the drive, the Sparse try left the working state at 127.6 us, with U1's
XA at -11.7 V and a centre tap of U1 near -1.7 kV. The try from a transient op started with N at
+0.138 V, the state that the ac bench once met, and left it at 7.7 us. Under KLU the transient's
own operating point was not found.

These figures are from before the bias generator was placed inside the biquad. With it, the
transient at fast_hot stays on the working state, but the post script refuses the record because
0.674 % of the fundamental lies between its harmonics, so the drive never settles (CI on 25
December 2026). The stability bench reads the pole there just inside the left half-plane (The
stability bench, below).

The same mode is damped at the other corners: Q about 4 at 15.8 MHz at tt and 1.3 at 20.8 MHz at
slow_cold, with falling phase. At fast_hot code 0 leaves it in the left half-plane (Q about 60 at
13.1 MHz), and codes 52 and 63 do not. In a scratch copy, 0.5 pF from N to GND moved the peak to
11.4 MHz with falling phase, while 0.5 pF at C1N or at the C2 node changed nothing, so the mode
lives at N, the simulated inductor's node, which carries only the conveyors' Y and Z
capacitance. The ac bench sweeps only to 5 MHz, and an ac analysis cannot tell in which
half-plane a pole lies, so no other bench showed it. These runs used sign-off's start-up file
(ngbehavior=hsa). Without it the same deck searched code 53 and peaked at 14.2 MHz with falling
phase, so this mode sits close to the edge and depends on how ngspice reads the kit's models.
The THD row stays pending until the biquad is stable at fast_hot (pending row himsi:spec:thd).

THD at slow_cold over 30 mismatch samples, ``signoff sim signoff/himsi.toml thd --schematic
--corner slow_cold --samples 30`` on 25 December 2026 (8 min 45 s on eight shared cores): every
sample was measured, from 0.0048 to 0.0880 % (sigma 0.026 %), the second harmonic the largest in
each. The worst is sample 30 at 0.0880 %, then samples 18 (0.0860 %) and 21 (0.0812 %). The codes
ran from 2 to 10, the fundamental from 4.86 to 5.08 uA and the C2 node's swing from 120 to
142 mV. In six samples an analysis needed a second or third try, and every sample ended on the
working state.

The stability bench
-------------------

benches/stability.sch kicks node N (pin IN1) with 2 uA for 1 ns at 5 ns, after the trim search
and from the checked operating point at the corner's temperature, and writes V(IN1) on a 0.25 ns
step to 600 ns. benches/stability_post.py fits V(IN1) from 21 ns, 15 ns after the kick, on a
0.5 ns grid with a matrix pencil at orders 8 to 16. It keeps the poles between 2 and 80 MHz that
three of the five orders agree on and prints the ringing frequency and Q of the least damped
(design review, The mode at N). A growing mode is fitted only until V(IN1) has moved 20 mV from
its start. On a kicked parallel RLC tank of 10 MHz and Q 3 in ngspice the script reads 9.860 MHz
and Q 3.000, as the hand figures give. The stretch row stability_q asks for a Q between 0 and 2
and has no goal. ``signoff sim signoff/himsi.toml stability --schematic --corner CORNER`` on
25 December 2026, the three corners side by side on one core each:

==================  ========  ===========  ==========
Figure              tt        slow_cold    fast_hot
==================  ========  ===========  ==========
trim_code           25        6            53
mode_mhz            15.86     22.69        13.56
mode_q              3.97      1.57         312
Run time            36 s      40 s         39 s
==================  ========  ===========  ==========

At tt and slow_cold the figures are those of the study within 1 %. The study read Q -210 at
fast_hot with code 52, before the bias generator was placed inside the biquad. Here the search
ends on code 53 and the pole lies just inside the left half-plane, with a damping ratio of
0.0016. A pole that near the axis can cross it with a change as small as one code, and we have
not run code 52 with the generator inside to tell which change moved it. The row is missed at tt
and fast_hot.

Noise with the resistors
------------------------

The kit's res_xhigh_po is two linear heads (about 92 Ohm each at 0.69 um) around a body whose
value is an expression of its own voltage. ngspice turns that body into a behavioural source,
which has no noise, so out_noise_na counts only the heads and leaves out nearly all of the
filter's resistors and of the conveyors' degeneration, replica, nulling and bias resistors. A
stand-in subcircuit of the same name declared in the deck does not help, because ngspice keeps
the kit's definition and ignores the second one (design review, T4).

The command bench noise_resistors (benches/noise_resistors.py) therefore works on the netlist
that sign-off hands it, the schematic's now and the extracted one once the biquad has a layout.
Every X instance of a res_xhigh_po, at any level of the hierarchy, becomes a plain resistor on
the same nodes. The kit's instance stays in the netlist at its place, on a probe of its own with
10 mV from r0 to ground and its substrate at -vdd/2. It has to stay because ngspice draws the
kit's mismatch parameters in the order of the instances, and without it every later transistor
of a sample would take another device's draw. On tt sample 2 the search stepped through the
same codes as the noise bench's, each f0 within 4 Hz.

The bench runs ngspice twice in its run folder, both times with sign-off's header:

1. The rewritten cells with every pin of the biquad on ground, which leaves only the probes
   conducting. Each probe's current gives the value of its instance, at the corner's
   temperature and again at 27 C.
2. The noise bench's deck (build/benches/noise.spice, with the same trim search and checked
   noise analysis) on the rewritten cells. Before the first analysis, ``alter`` sets each
   linear resistor by its flattened name (x1.xu1.rlin_xra1p) to its instance's value. The
   search gets the 27 C values and the measurement the corner's again, and every value is
   printed back and compared.

It prints out_noise_with_resistors_na. It exits non-zero when ngspice fails or prints an error,
when a probe's value is missing, zero or negative, when a resistor was not set to its value,
when the search or an analysis went wrong (the checks of trim_post.py), and when a line that
names res_xhigh_po is not an X instance on three nodes or the netlist loads another file.

Temperature enters in two places. ngspice gives a linear resistor the thermal noise 4kT/R at the
circuit's temperature, which is the corner's during the noise analysis, so the added noise
follows the corner. The values come from simulation at the corner as well. In the combined set
the body shows no tempco in simulation (ngspice does not apply the declared tc1 to a value that
depends on voltage), and only the heads' own tc moves a value, by less than 0.1 % between
-40 and 85 C. That was still enough to tip the search at fast_hot, where codes 52 and 53 lie
almost equally far from 250 kHz (251.06 and 248.80 kHz at 27 C). With the 85 C values
throughout, the search chose 53 against the noise bench's 52, so the search now takes the 27 C
values, as the kit's own resistors would have. The values read:

=====================================  ==========  ==========  ==========
Resistor                               tt          slow_cold   fast_hot
=====================================  ==========  ==========  ==========
R1 to R3 and RXB, l 7.13 um            22478.7     25841.8     19099.1
degeneration halves, l 3.02 um         9519.6      10938.1     8084.3
=====================================  ==========  ==========  ==========

``signoff sim signoff/himsi.toml noise_resistors --schematic`` on 25 December 2026, one corner
at a time, beside the noise bench's figures from the same day. The resistors' share is the
difference of the two figures in power, sqrt(with^2 - without^2), and the tool's share is that
of the resistor bodies only, since ngspice counts the heads in both figures:

=================================  ========  ===========  ==========
Figure (nA rms)                    tt        slow_cold    fast_hot
=================================  ========  ===========  ==========
out_noise_na                       9.25      8.71         9.71
out_noise_with_resistors_na        9.46      8.86         9.99
resistors' share, bench            1.96      1.59         2.35
resistors' share, tool             1.96      1.59         2.35
tool, with the resistors           9.51      8.93         10.03
trim code                          25        6            52
run time of the bench (s)          27        26           17
=================================  ========  ===========  ==========

The own row noise_resistors in signoff/himsi.toml holds out_noise_with_resistors_na to the
noise row's 40 nA. Like the trim margin rows it is a stretch row with a goal on its schematic
figure until the biquad has a layout, because the locked pending list cannot take a new row.

The resistors add almost twice the 1.05 nA that the filter's resistors alone give by the tool.
The twelve degeneration halves on paths to OUT add 1.66 nA of the 1.96 nA at tt. A half Rs puts
4kT Rs in series with its transistor's source, and because the pair's body is tied to the centre
tap, that voltage reaches X multiplied by n = 1 + gmb/gm (1.19 at tt). At X it drives R and
about 2 pF, the Miller capacitor and the pins, and the copies carry that current on like the
filter resistor's own. U2's B side copies only to GND, so RXB and that side's halves add
nothing.

The tests run both benches at tt outside sign-off. The difference, 3.83 nA^2, is held within
4 % of a calculation written out in tests/test_noise_bench.py (3.76 nA^2) and within 2.5 %
of the tool's share of the bodies (3.84 nA^2). The calculation follows the paragraph above
resistor by resistor, and takes each X pin's path to OUT from the tool's small-signal biquad,
because the conveyors' copies and Miller current move the ideal paths of equation (4) by 2 to
12 %. Over 1 kHz to 1 MHz, R2's high-pass path has a noise bandwidth of 706 kHz against 724 kHz,
R1's band-pass path 412 kHz against 431 kHz and R3's 379 kHz against 431 kHz. So it is not a
calculation by hand throughout, as the issue asked (pending row plan:test:noise_share_by_hand).
At 4 % the calculation catches any resistor counted twice, and any filter resistor or degeneration half of
U1's B side left out. A single half of an A side left out (4.4 to 4.9 % of the power) lies
inside it, and two cases marked as expected failures record that. The tool's check at 2.5 %
catches each resistor above 2.5 % of the power both ways. A test also holds the tool's noise
with the resistors within 20 % of out_noise_with_resistors_na at tt, and half and double fail.

The rewriting has its own tests on made-up netlists (tests/test_noise_resistors.py): every
res_xhigh_po instance replaced in cells nested two deep, an instance written over continuation
lines, a line that cannot be read failing (two or four nodes, a parameter before the model, an
R element with the kit's model, an include, a definition of the kit's subcircuit), a probe
whose value ngspice does not print failing, and a failed ngspice run failing the bench. A
divider of two unequal kit resistors, instantiated twice, gives the same mid-point voltage
within 2e-5 from the kit's resistors and from the linear ones at their read values, with and
without mismatch, so no two values are swapped and each instance keeps its own draw.

Noise by device at tt
~~~~~~~~~~~~~~~~~~~~~

With ``--breakdown`` the bench adds one summary point to its noise analysis, so that ngspice
keeps each device's integrated noise, and writes noise_by_device.csv in its run folder with the
devices named as the tool names them. Run outside CI on 25 December 2026 with the header and
netlist of the tt run above:

.. code-block:: sh

    run=build/signoff/himsi.sim.noise_resistors
    mkdir -p build/breakdown
    SPICE_USERINIT_DIR=$PWD/$run/spice SIGNOFF_HEADER=$PWD/$run/spec/noise_resistors/tt/header.spice \
    SIGNOFF_NETLIST=$PWD/$run/spec/noise_resistors/tt/cells.spice SIGNOFF_DIR=$PWD/build/breakdown \
    SIGNOFF_TEMP=27 SIGNOFF_VDD=1.8 build/venv/bin/python benches/noise_resistors.py --breakdown

The devices are summed by the groups of the tool's device table, both sides of a conveyor
together (nA rms, and the share of the output noise power of both conveyors):

=============================================  =======  =======  =======  =======  ========  ========
Group                                          U1       U1       U2       U2       share     share
                                               ngspice  tool     ngspice  tool     ngspice   tool
=============================================  =======  =======  =======  =======  ========  ========
X stage and Z sinks, NMOS, with Z- mirrors     4.09     4.13     4.24     4.33     38.8 %    39.6 %
bias network                                   3.17     3.19     3.17     3.18     22.5 %    22.4 %
X stage and Z copies, PMOS, with Z- bias       2.79     2.78     2.93     2.89     18.3 %    17.7 %
tails                                          2.65     2.67     1.53     1.54     10.5 %    10.5 %
PMOS mirrors and bleeds                        1.75     1.75     1.01     1.00     4.6 %     4.5 %
degeneration resistors                         1.44     1.44     0.83     0.83     3.1 %     3.1 %
input pairs and their cascodes                 0.82     0.83     0.47     0.47     1.0 %     1.0 %
nulling and replica resistors                  0.04     0.04     0.02     0.02     0.0 %     0.0 %
=============================================  =======  =======  =======  =======  ========  ========

The filter's resistors give 1.05 nA in both (1.2 % of the power), and the trim switches 0.03 nA
in ngspice, which the tool leaves out. In all, ngspice gives 9.46 nA and the tool 9.51 nA. The
loudest single devices are the same in both: each conveyor's MBPN (2.67 nA in ngspice, 2.69 nA
by the tool), U2's MNZAP2 on the unshaped path to OUT (2.44 and 2.50 nA) and the Z- mirrors
(2.01 and 2.03 nA each). No device above 0.3 nA differs by more than 6.3 % (U2's MNZAP1, 1.35
against 1.43 nA), and no resistor by more than 0.2 %.

Faults
------

Two faults are [[fault]] entries of sign-off, each a patch in tests/faults/ whose first lines
say that it is a deliberate test bug. ``signoff run signoff/himsi.toml --only faults`` on
25 December 2026, with the trim and the trim margin rows:

==============  =========================================  ===========  ========================  =========================================
Fault           Patch                                      Build        Must fail                 Result
==============  =========================================  ===========  ========================  =========================================
r3_doubled      q at 0.35355 and r3_ohm at 45000 in the    make biquad  bp_q on the schematic     caught: Q 0.359 (tt, code 36), 0.363
                worked case, R3 drawn at 45 kOhm                                                  (slow_cold, code 16) and 0.355
                                                                                                  (fast_hot, code 63, margin 0)
zap2_half       ZAP2 at 0.5 in [conveyor.copies]           make copies  lp_gain on the schematic  caught: -5.72 to -5.97 dB at the corners
==============  =========================================  ===========  ========================  =========================================

The r3_doubled results in the table are those of the earlier patch, which changed r3_ohm
alone. Since R3 comes from Q, that patch would be refused by the tool, which sign-off counts as
no catch, so the patch now halves q as well, to the 0.35355 that equation (5) gives with R3
doubled, and RXB follows R3 to 45 kOhm. Sign-off's fault check in the clean-clone CI run of
commit a47ae73 (25 December 2026) caught it by bp_q on the schematic at all three corners (0.355
to 0.363, the least at fast_hot) and zap2_half by lp_gain (-5.72 to -5.97 dB).

With R3 doubled the low-pass 90 degree point rises (design review, The low-pass f0 and the
Miller current), and at fast_hot even the greatest code leaves it at 251.6 kHz in the search
(251.46 kHz at 85 C). The post script used to refuse a run at an end code, and sign-off counts a
refused run as an error rather than a failed row, so the fault was not caught at fast_hot.
Now the run is measured at code 63 and bp_q fails there as at the other corners. That run also
prints trim_margin_codes 0, which the trim_margin row would fail, but the fault's entry judges
bp_q alone.

Neither build sizes the conveyor again. ``make copies`` rewrites the conveyor's schematic and
netlist only, not its layout, so zap2_half is caught on the schematic rows; once the biquad is
judged after extraction, the fault's build has to redraw the layout too.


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
trim_margin_codes    codes between the searched trim code and the nearer end of the range
===================  ===================================================================

Its tests run it on made-up second-order responses (f0 and Q read back within 0.3 %, gains
against hand figures), on sweeps and responses just either side of each of its limits, on a
missing, a garbled and a real-valued table, and on the ideal biquad (ideal conveyors in
ngspice, 22.5 kOhm, 20 and 40 pF), which gives 250.19 kHz and Q 0.7069 against 250.09 kHz and
0.7071 by hand, and Q 0.3535 with R3 doubled. The trim lines are tested at both ends of the code
range and next to them (margins 0 and 1), at unequal codes in both orders (5 and 58 of 63 both
give 5), and at -1, 64 and garbled codes, which fail. The ideal banked biquad with 20 pF and 2 pF
fixed ends its search on code 0 and code 63, and prints its figures there with a margin of 0.

A second filter
---------------

tests/cases/filters/f100k_q2.toml asks for f0 = 100 kHz and Q = 2 with the worked case's C1
and C2 of 20 and 40 pF. It holds only a [filter] table, and its ``base`` line takes the
corners, conveyor and trim from the worked case. Equation (5) gives R1 = R2 = 56269.8 Ohm and
R3 = 19894.4 Ohm, drawn as 56300 Ohm (l 17.85 um) and 19900 Ohm (l 6.31 um), and RXB is drawn
as R3. With the nominal C1 and C2 the drawn values give f0 = 99.94 kHz and Q = 2.0005. The
banks are the worked case's, and the tool predicts codes 24, 5 and 52 at tt, slow_cold and
fast_hot for 100 kHz. The conveyor was sized for the worked case and is not sized again, so
its headroom was checked for a swing of 0.112 V at tt, while the THD condition would swing this
filter's C1 node by about 5 uA times 56.3 kOhm, 0.28 V.

The run of 25 December 2026 built the filter and netlisted the benches against it:

    himsi biquad tests/cases/filters/f100k_q2.toml --out build/second
    TRIM_SIZING=build/second/trim.json sh benches/netlist.sh build/second/benches build/second/netlist

build/second/benches/ac.spice then ran in ngspice in a folder of its own at tt, with
$PDK_ROOT filled in (the kit's combined sky130.lib.spice tt) and sign-off's start-up lines in
.spiceinit (one thread), and benches/ac_post.py read it with SIGNOFF_TEMP=27. The search
stepped codes 31, 15, 23, 27, 25 and 24 against its target of 100 kHz and stopped on code 24
(100.01 kHz at 27 C).

===================  ==========  =================================================
Figure               Bench       Equation (5) or the ideal response
===================  ==========  =================================================
trim_code            24          24 predicted by the tool
trim_margin_codes    24
lp_f0_khz            100.03      99.94 as drawn, 98.42 with the banks at code 24 and
                                 the node capacitance
bp_q                 1.622       2.0005
bp_centre_khz        96.27       98.42 at code 24
bp_peak_db           -2.04       0
lp_gain_10k_db       +0.056      +0.076 for Q 2, +0.070 for Q 1.62
hp_gain_2p5meg_db    -0.29       +0.012
xb_peak_db           4.64        4.6, the peaking of a low-pass of Q 1.62
===================  ==========  =================================================

The trim finds this filter's own f0. Q misses by 19 %, and the reason is the Miller current
that each Z copy carries (design review, The low-pass f0 and the Miller current). Every copy
delivers V(X) (1/R + j w Cx) with Cx near 1.9 pF, and its cost in Q grows with Q. The ideal
biquad of the post script's tests, with only 1.9 pF added at each X pin inside the current
sense so that the copies carry it, gives Q 1.619, a centre of 97.26 kHz and a peak of -2.03 dB
for this filter (1.989 without it), and 0.674 for the worked case (0.707 without it). The
bench's 1.622 matches this term alone. In the worked case the conveyors' other departures
lift Q back to 0.70, and here they do not. The case was not tuned to pass: a smaller R3 would
bring the reading to 2, but the tool does not model this loss when it finds R3 from Q. The
low-pass 90 degree point sits 3.9 % above the band-pass centre, close to the 4 to 5 % of the
worked case, for the same reason.

The figures at fixed frequencies were chosen for 250 kHz. At 10 kHz this filter's low-pass is
at f0 / 10, not f0 / 25, and lifts by +0.07 dB even when ideal, so lp_gain_10k_db reads the
copy ratio plus that lift (the bench is 0.014 dB under the ideal figure at Q 1.62, against
0.023 dB in the worked case). 2.5 MHz is 25 f0 here, where the ideal high-pass reads +0.012
dB. There the figure reads the conveyors' own high-frequency departures rather than the filter
(the copied X capacitance alone gives -0.58 dB on the ideal circuit, and -0.83 dB for the
worked case, whose bench reads +0.16 dB). xb_peak_db reads the filter's own peaking, because
V(U2.XB) is -V(U2.XA), which is R3 times U2's X current, which with IN3 driven is the low-pass
response. A filter of Q 1.62 peaks by 4.6 dB, and the worked case's Q of 0.70 does not peak.
