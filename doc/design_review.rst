Design review
=============

Three reviews bear on the conveyor. The plan's own review found thirteen faults before any
circuit existed. A second reviewer, who had no part in the conveyor, then read our change to the
plan's conveyor (cascoded input pairs, an internal bias network, and the Z- output stage) and
probed it in ngspice. A second review of the plan, filed as an issue, added two cases for parts
that come later. Each row below gives the failing case, its severity, what we did about it, and
the test or run that covers it. Figures name the run that made them.

The plan's review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An NMOS output sink driven from the pair drains left the pair 30 mV of headroom at tt
       and in triode at fast_hot; the check ran at slow_cold only.
     - serious
     - PMOS common-source output stage; ``himsi size`` checks VDS - VDSAT of every device at
       both swing extremes at all three corners.
     - ``check_headroom`` in ``himsi size``; ``test_headroom_refusal_just_past_the_limit``;
       conveyor zx rows at fast_hot in sign-off.
   * - 2
     - With Y at -0.16 V at slow_cold the tail had 0.115 V for 0.178 V of need.
     - serious
     - Pairs in deep n-well with the body on the degeneration centre tap, 0.1 uA/um, tails in
       weak inversion; the swing is taken from R on silicon at each corner.
     - The headroom check (the tails are its binding devices at slow_cold, swing -); the
       THD case below.
   * - 3
     - U2's pairs see up to 0.154 V of differential input, 97.7 % of a plain pair's tail.
     - serious
     - Split-tail pairs degenerated so that 0.2 V uses 60 % of the tail.
     - Conveyor THD bench at slow_cold over 30 mismatch samples (see below).
   * - 4
     - The tables stopped at VDS 0.9 V and VSB 0.4 V, short of the design's points.
     - serious
     - Tables to VDS 2.0 V and VSB 1.0 V; a lookup off the grid raises an error naming the
       device and the point.
     - ``tests/test_lookup.py`` (each grid edge passes and a step past it fails; missing and
       damaged tables fail) and ``tests/test_tables.py``.
   * - 5
     - An uncascoded X sink gave 5.1 to 6.1 % copy error; mismatch sigma 3.7 % at 10/1.
     - serious
     - The X stage and every copy are identical cascoded stacks with at least 40 um2 of gate
       on every driven device.
     - Rows conveyor_transfer and mc_conveyor_transfer in sign-off.
   * - 6
     - ngspice drops the kit's res_xhigh_po tempco, so f0 looks drift-free.
     - serious
     - The tool carries the kit's tc1 and tc2 (``passives.silicon_factor``) and takes the THD
       swing from it; the f0 study comes with the biquad.
     - ``test_silicon_factor_hand_calculation``; pending row plan:study:f0_tempco.
   * - 7
     - Halving a shared entry or the Z- mirror leaves the gain row unchanged.
     - serious
     - The driven PMOS of every Z output has its own entry ([conveyor.copies] in the worked
       case), and the fault zap2_half halves ZAP2's.
     - Sign-off's fault check: zap2_half caught by lp_gain on the schematic.
   * - 8
     - R3 doubled in the schematic alone is not seen by the layout.
     - minor
     - The fault patches the worked case and rebuilds with ``make biquad``, which remakes the
       schematic and netlist; the layout will read the same sizes once it exists.
     - Sign-off's fault check: r3_doubled caught by bp_q on the schematic.
   * - 9
     - A strong-inversion sink at gm/ID 7 gave p2/wu of 0.70 and 2 dB of peaking.
     - serious
     - ``himsi size`` predicts the peaking of every corner from a small-signal network of all
       devices and sizes the Miller capacitor (with a nulling resistor) for the worked case's
       peaking target, 0.3 dB, which leaves room for the model's miss at fast_hot (S5).
     - Row conveyor_peaking and the zx rows at all three corners.
   * - 10
     - A moderate-inversion reference spreads -19 % and +21 %.
     - minor
     - Bias generator, later.
     - Pending row plan:cell:bias and the stretch rows.
   * - 11
     - The noise budget missed the C1 node path.
     - minor
     - Five noise paths in the plan; the conveyor's ZA+ noise is predicted device by device.
     - Row conveyor_noise (stretch); the biquad noise row later.
   * - 12
     - 60 MiM units and the trim need 0.036 to 0.049 mm2.
     - minor
     - MiM array over the conveyors; the conveyor layout keeps metal3 and up free outside its
       Miller capacitors.
     - Pending row plan:spec:area.
   * - 13
     - Kit loading, dense noise grids and fault rebuilds threaten the 60 minutes.
     - minor
     - One ngspice process per device and corner; the tables build in about 20 s.
     - .ci/run prints the time of every stage.

Review of our change to the conveyor
------------------------------------

Our change added cascodes to the input pairs, an internal bias network and a Z- stage built
from an NMOS mirror. The reviewer worked on the first draft (hand sizes) with ngspice probes and
hand calculation. The table gives the reviewer's case and what the design does now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The pair cascode gate came from VDD, so at slow_cold the pairs went into triode for
       inputs above -0.06 V (simulated: -178 mV of margin at +0.16 V).
     - serious
     - Each pair's cascode gate now rides on its own centre tap: a replica of the cascode
       over a resistor, fed from VBP, so the pair's VDS is I R plus the replica's offset at
       every corner and input level.
     - The headroom check at +0.16 V, slow_cold.
   * - R2
     - The mirror's output cascode did not track the Miller node; at fast_hot it was in
       triode and Zx reached 610 Ohm at 10 kHz.
     - serious
     - The mirror has its own cascode bias (VCM, a replica of its lower device plus I R), and
       bleed sources (now on VBQ at a 30 % share, S1 and S2) supply part of each pair current
       at the cascode source, so the
       mirror carries little current and keeps its output resistance in the room the driven
       device's VSG leaves.
     - The headroom check at fast_hot; conveyor_zx_10k at fast_hot.
   * - R3
     - Zx at 250 kHz missed 500 Ohm at slow_cold and fast_hot; the plan's formula leaves out
       the Miller node's capacitance.
     - serious
     - The tool predicts Zx from the small-signal network (Miller node included) at every
       corner and raises the tail current until the least Miller capacitor that meets the
       peaking target also meets 420 Ohm.
     - conveyor_zx_250k at all corners; the sizing report's predictions.
   * - R4
     - Z- missed the 2 % row with no mismatch (2.1 %): mirror diode near triode, copy and sink
       output resistance.
     - serious
     - Replica cascode biases give every lower device its margin; reference cascodes are
       scaled copies of the output cascodes.
     - conveyor_transfer and mc_conveyor_transfer.
   * - R5
     - The VBP bias source sat in triode at every corner.
     - serious
     - VBP's reference cascode sits on a tap of the VCP resistor (VCQ) and is a scaled copy of
       the Z- bias sources' cascode.
     - The headroom check.
   * - R6
     - Single-diode cascode biases left sinks and mirror at 2 to 35 mV.
     - serious
     - Replica plus I R for VCP, VCN and VCM; the tool searches the drops for the largest
       worst-case margin.
     - The headroom check.
   * - R7
     - The four tails carry 39 % of the ZA+ noise.
     - minor
     - No change: the row is a stretch row and the prediction is under 10 nA.
     - conveyor_noise.
   * - R8
     - ngspice sees no thermal noise from res_xhigh_po, whose kit model is a voltage-dependent
       expression; about 1.7 nA of ZA+ noise is missing from the simulation.
     - minor
     - The tool's prediction includes it. For the biquad, the noise_resistors bench reruns the
       noise bench with each res_xhigh_po as a linear resistor (1.96 nA added at tt); the
       conveyor's bench and the binding noise row still leave it out.
     - Row noise_resistors; pending row plan:noise:res_xhigh_po.
   * - R9
     - With 2 pF and no resistor on X, peaking rises to 2 to 4 dB; U2.XB is unloaded in the
       biquad.
     - minor
     - For the biquad: U2.XB carries only its wiring; the biquad benches measure it.
     - Pending row plan:cell:biquad.
   * - R10
     - If ISB lags IB at start-up, XA swings to the rail for about 10 us.
     - minor
     - The start-up bench prints isb_delay_us. Both come from one mirror gate, and ISB enters
       its 1 % band 20 to 38 ns after IB on the extracted layout, a listed miss (The bias
       generator, Benches).
     - The start-up bench at every locked corner; pending row plan:bench:startup.
   * - R11
     - The design text was wrong after the change, and the tables' 50 mV VDS floor turned a
       headroom refusal into an off-grid error.
     - minor
     - The text is rewritten; the model looks a device up at the floor and still reports its
       own VDS - VDSAT.
     - ``test_headroom_names_a_device_below_the_table_floor``.

Second review of our change
---------------------------

A second reviewer, who had no part in the conveyor, read the revised design and probed the
first sized netlist that ``himsi size`` produced (bleed share 60 %, 40 um2 driven devices) in
ngspice. The design has since moved as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The bleeds starve a pair's cascode once the pair sees about 0.12 V of differential
       input; U2's pairs see 0.16 V, and the THD of V(XA) rose to 4.4 % (simulated). The
       headroom check applied the swing as common mode only.
     - serious
     - Bleed share cut to 30 %; the headroom check now also solves each pair driven
       differentially by the swing (U2's case), and a cascode left with under 5 % of its
       half's current counts as a device without margin.
     - The headroom check, differential case; the THD run below.
   * - S2
     - The bleeds followed ISB while the tails follow IB, so the bias generator's +-15 % on
       each moves the share.
     - serious
     - Bleeds and cascode-gate replica sources hang on VBQ, a PMOS diode fed by a copy of IB.
     - By construction; the bias generator's rows later.
   * - S3
     - The kit's pfet_01v8_lvt mismatch (about 10.9 mV um) gave 5.69 % worst copy error over
       30 samples with 40 um2 driven devices.
     - serious
     - Driven devices raised to 60 um2 of gate.
     - mc_conveyor_transfer in sign-off.
   * - S4
     - The sizing passed a predicted 2.16 % copy error at fast_hot.
     - serious
     - The sizing targets 1.2 % at every corner and lengthens the output cascodes until met.
     - conveyor_transfer.
   * - S5
     - With X bare (U2.XB in the biquad) the loop peaks by up to 9 dB; parasitics of tens of
       fF on the pair and cascode sources also push the loaded case over 1 dB.
     - serious
     - The sizing aims the loaded peaking at 0.3 dB, under the row's 1 dB. The model first
       took the Miller capacitor at its nominal value and predicted no peaking at fast_hot,
       where the kit's cap corner makes it 11 % smaller and the schematic netlist gave 0.71 dB;
       it now takes each corner's MiM value and predicts 0.26 dB, against 0.51 dB in the
       schematic netlist and 0.64 dB in the extracted layout (runs below; 0.73 dB with wire resistance, W1). The remaining
       gap is a listed miss.
       A sizing pass on the extracted parasitics (``himsi size --parasitics``) changed the
       layout it was fed from and did not settle, so ``make`` does not use it. The bare-X
       peaking is predicted and reported but is not met, so U2.XB will carry a load in the biquad.
     - conveyor_peaking at every corner; in the biquad RXB loads U2.XB and the ac bench's
       xb_peak_db reads 0 dB at the three corners.
   * - S6
     - Z- sank up to 1.84 uA of DC offset because its bias source did not track the sink.
     - serious
     - The model predicts the DC current of every Z pin and the bias search counts an offset
       over 1 uA against a setting; the reference diodes are plain diodes now.
     - The sizing report's offsets; a bench figure for them is not built.
   * - S7
     - Headroom at +0.2 V on every pin and at the crossings goes under 50 mV in places.
     - minor
     - Not yet: the check covers the THD swing at the locked corners; +0.2 V is the
       datasheet's range and the crossings run once outside CI.
     - Pending rows plan:crossings and plan:headroom:range.
   * - S8
     - X offset sigma of about 10 mV, mostly from 5 um2 bleeds.
     - minor
     - The bleeds now have the VBQ diode's L (4 um) and are a smaller share.
     - Not measured again.
   * - S9
     - A second DC solution (XB near VDD) appears at slow_cold with -0.22 V between Y1 and Y2.
     - minor
     - Not resolved. A related kind was seen in the THD run (Runs): the kit's res_xhigh_po
       turns negative at tens of volts, and ngspice can settle on a state no chip reaches. The
       THD bench now powers up from zero and its figure script refuses V(XA) outside the
       rails; the conveyor bench gives ngspice starting guesses on the working state. The
       reviewer's XB-near-VDD state was met later in the biquad at slow_cold (The biquad at
       schematic level).
     - Pending row plan:dc:second_solution.
   * - S10
     - The report's text and model disagreed with the netlist in places.
     - minor
     - The report shows each role's final choice and keeps the search in a list of its own.
     - The sizing report.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The fixed filter misses 200 to 300 kHz at slow_cold and fast_hot, and the trim that
       must fix it has no pins, array or codes until after layout and hand-over.
     - serious
     - Built with the biquad's schematic: code pins and polarity, switched units in a 1:2 ratio
       covering a C scale of 0.72 to 1.40, both capacitors switched together, and a code for
       each corner; the array's layout comes with the biquad's.
     - Rows lp_f0 and mc_lp_f0 on the schematic (The biquad at schematic level, T1 and T3);
       pending row plan:cell:biquad for the layout.
   * - P2
     - A bias generator that never starts passes settle_us when final is read at the end of
       the run.
     - serious
     - Final is the conducting operating point at full supplies, solved apart in the same deck
       and refused if an output is more than 30 % off its design current. A run where any
       output is outside 1 % of its final value at the end fails the figure.
     - ``test_an_output_that_never_settles_fails``,
       ``test_an_op_far_from_the_design_current_fails`` and
       ``test_a_start_up_branch_too_weak_to_start_fails_the_bench``; row bias_startup.

Review of the conveyor's landing
--------------------------------

The review of the landed conveyor signed it off once more with wire resistance extracted
(parasitics = "rc" on fdccii, nothing else changed). Its other findings (crossings, bias loops,
the resistor model) are taken up after this one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - With wire resistance the transfer error read 3.79, 4.32 and 3.95 % (worst output ZAN,
       limit 2 %) and 5.43 % over 30 samples (limit 5 %); X impedance at 10 kHz rose from 22,
       18 and 55 Ohm to 48, 51 and 82 Ohm. The spec stage took 2533 s against 172 s.
     - serious
     - The cause was the rails, not the circuit. Probed with an operating point and a 10 kHz
       solution of the extracted netlist at tt, VDD sagged 7 to 11 mV at the sources of the
       driven devices and carried about 10 mV of signal for 1 V at X (the four A-side stacks
       return 180 uA of signal through 0.32 um rails). The driven PMOS of ZAN saw 1.3 % more
       signal VGS than the X stage, and the Z- bias source on VBP, whose reference diode sits
       elsewhere on the rail, passed 3.6 % of the signal current. The layout generator now
       draws VDD and VSS as 2 um metal2 tracks and metal1 columns with via arrays, and XA and
       XB at 1 um. The same probe then gives at most 2.5 mV of DC drop on VDD (11 mV before),
       at most 1.9 mV of signal at any driven source, and copy errors 0.17 to 0.33 % above
       the schematic netlist's. XA and XB are labelled where the
       strap from the input pair's gate meets the bus, so the loop senses X at its pin. The
       cell grew from 32,354 to 37,366 um2. For time, the conveyor bench solves under KLU
       (noise under SPARSE, which ngspice 45 needs) and takes X impedance at 10 and 250 kHz
       only, and its gain sweep from 1 kHz at 25 points a decade; the spec stage now takes
       537 s with wire resistance.
     - Rows conveyor_transfer, mc_conveyor_transfer and conveyor_zx_10k in sign-off with
       parasitics = "rc" (Runs, wire resistance).
   * - W2
     - With wire resistance, tt mismatch sample 12 settled at a DC state with the node
       between XB's Miller resistor and capacitor at -0.81 GV and 2.07 mA flowing into the VDD
       source (found on the first sign-off of the wider rails).
     - serious
     - That node has no DC path but the resistor. The bench's 1 TOhm shunt to ground let the
       kit's res_xhigh_po, whose resistance turns negative at tens of volts, carry the shunt's
       0.8 mA. The conveyor bench has no rshunt now; the same sample then settles at 305 uA.
       The THD bench, which no row uses, keeps its shunt.
     - mc_conveyor_transfer over 30 samples in sign-off; pending row plan:dc:second_solution
       stays open for the other benches.

   * - W3
     - Model.diode and Model.stacked stopped after 60 steps and took the last value when
       their loop had not settled (miss 8 of the conveyor's landing).
     - minor
     - Both now raise SizingError naming the device and the corner, as the other loops do.
     - ``test_unsettled_diode_is_refused``, ``test_unsettled_cascode_is_refused`` and
       ``test_settling_diode_still_solves``; ``make`` sizes the worked case as before.
   * - C1
     - At the crossing fs, 1.98 V, 85 C, res and cap low, X impedance at 10 kHz read 131.7 Ohm
       on the landed layout (limit 100), and 142.4 Ohm on the layout with 2 um rails; peaking
       0.88 dB (limit 1 dB).
     - serious
     - Out of reach of the present topology; listed (pending row plan:crossing:fs_hot). The
       cause: in the kit's combined set, fs is the fast PMOS corner for the low-VT devices
       (pfet_01v8_lvt \|VTH\| 155 mV under tt and 0.165 V at 85 C; nfet_01v8_lvt 27 mV over
       tt). The first stage's output sits one driven-PMOS VSG under VDD, 0.354 V at fs_hot,
       and the mirror's lower device (VSD 0.238 V, VDSAT 0.184 V) and its output cascode
       MLAOC (VSD 0.116 V, VDSAT 0.088 V) must both fit in it; at the negative swing the
       cascode is 5 mV under VDSAT, its gm/gds falls from 38 at tt to 4.9, and the first-stage
       gain with it (the tool's model predicts 131.9 Ohm). The diode side has the same budget
       in one mirror VSG. Attempts (predictions of the tool's model with the crossings
       searched as corners): (1) the tool's own search over tails, at 12.5, 15 and 20 uA:
       136, 130 and 138 Ohm, and it did not settle in 28 minutes; then each a full bias search
       at a 15 uA tail: (2) the mirror at gm/ID 14 with its cascodes at 20, for less VDSAT:
       the search lost the sinks (MNXA 56 mV under VDSAT at fs_hot, 657 Ohm); (3) the driven
       devices at gm/ID 9, for more VSG: 97.2 Ohm and 40 mV at fs_hot, but 26 mV at slow_cold
       and 7 and 8 mV under VDSAT at ss_hot and ff_hot_high; (4) copy gates of 40 um2: 143.6
       Ohm and 31 mV. A level shift between the first stage and the driven gates, or a diode
       side with its own level, would give the room; either is a change to the architecture
       and needs its own review first.
     - ``test_earlier_sizing_is_refused_for_headroom_at_a_crossing``,
       ``test_earlier_sizing_misses_impedance_targets_at_the_crossings`` and
       ``test_listed_crossings_are_reported_with_their_misses``; ``himsi size`` prints the
       crossing with its misses; run of 24 December 2026 (Runs, Crossings).
   * - C2
     - At the crossing ff, 1.98 V, 85 C, res and cap high, X impedance at 250 kHz read 573 Ohm
       on the landed layout (limit 500), and 583.5 Ohm on the layout with 2 um rails.
     - serious
     - Out of reach at the plan's 20 uA class-A bias; listed (plan:crossing:ff_hot_high). The
       Miller capacitor is a MiM sized for peaking where it is least (cap low, fast_hot and
       fs_hot), and at cap high it is 25 % larger (2.23 against 1.78 fF/um2), while gm falls
       at 85 C. X impedance at 250 kHz then falls only slowly with the tail current, because
       the second pole (gm2 of 218 uS over 1.40 pF of copy gates and 2 pF at X) bounds the loop.
       Attempts (tool predictions, target 420 Ohm, sign-off reads about 1.15 times more): (1)
       tails of 12.5, 15 and 20 uA gave 505, 469 and 451 Ohm; (2) the weaker-inversion mirror
       of C1 gave 600 Ohm; (3) the driven devices at gm/ID 13, for more gm2, gave 401 Ohm
       but left 15, 12 and 7 mV of headroom at tt, slow_cold and fast_hot and 3 mV under
       VDSAT at fs_hot. The driven devices at gm/ID 9 gave 463 Ohm. Copy gates of 40 um2
       instead of 60, for less capacitance on the Miller node, gave 345 Ohm (and 318 Ohm at
       ss_hot), but 28 mV of headroom at slow_cold, 31 mV at fs_hot and 15 and 4 mV under
       VDSAT at ff_hot_high (the Z- mirror's cascode, whose gate VCN carries 15 % more I R at
       res high with an ideal ISB) and ss_hot (the driven cascode); with the driven devices
       at gm/ID 12 as well, 353 Ohm and 5 to 37 mV everywhere. More class-A current
       (the plan's 20 uA is the THD budget; the supply row leaves about 78 uA) or a
       process-tracking compensation capacitor would move it; both change the architecture.
     - ``test_earlier_sizing_misses_impedance_targets_at_the_crossings`` and
       ``test_listed_crossings_are_reported_with_their_misses``; run of 24 December 2026.
   * - C3
     - At the crossing ss, 1.62 V, 85 C, res and cap high, X impedance at 250 kHz read 527 Ohm
       on the landed layout and 536.3 Ohm on the layout with 2 um rails.
     - serious
     - Out of reach for the reason of C2; listed (plan:crossing:ss_hot). The attempts of C2
       gave 467 (the full search at 12.5 uA), 531, 354, 427, 318 and 320 Ohm in the same order;
       each figure under the 420 Ohm target came with the headroom losses of C2.
     - As C2.
   * - C4
     - Run once on the layout with 2 um rails, the crossing ff, 1.62 V, 85 C, res and cap low
       gave 493 kOhm at X, 5.65 % of transfer error and 271 uA of supply; the review's run on
       the landed layout met every row there.
     - serious (bench)
     - A second DC state, not a circuit fault: the pair-cascode gate KA2 settled at -26 V,
       where the kit's res_xhigh_po turns negative, and XA's loop was dead. The schematic
       netlist at the same crossing gives 54.2 Ohm (the tool predicts 55.0 Ohm), and an
       operating point of the extracted deck without the first Newton pass (``option
       noopiter``) lands on the same state. Listed under plan:dc:second_solution.
     - Run of 24 December 2026 (Runs, Crossings); pending row plan:dc:second_solution.

Review of the biquad revision
-----------------------------

The plan's review of the biquad revision (T1 to T6) bears on parts that later issues build;
each stands in signoff/pending under plan: until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A trim switch with its body on VSS is nearly off at slow_cold (25.8 kOhm at ss and
       -40 C); the filter then gave Q of 0.35 to 0.47.
     - serious
     - Built: switches in deep n-well with the body on GND, sized at slow_cold and -40 C.
     - The biquad at schematic level, row T1.
   * - T2
     - The kit's older model set reads res_xhigh_po 6 % low and drifts with temperature; the
       combined set, which sign-off includes, reads 22.49 kOhm at every temperature.
     - serious (partly wrong)
     - The tool's resistor value is the combined set's: process spread only, no tempco in
       simulation.
     - ``test_resistor_corner_against_ngspice`` (combined set, -40, 27 and 85 C, res high
       and low, within 1 %) and ``test_resistor_model_against_ngspice`` (tt).
   * - T3
     - ``reset`` after ``alterparam`` returns the analyses to the deck's temperature, so the
       trim search would run at the corner's temperature unseen.
     - minor
     - Built: the code steps by ``alter`` on the TRIM sources and the bench prints both
       temperatures, which its post script checks.
     - The biquad at schematic level, row T3.
   * - T4
     - A linear stand-in declared in a deck is ignored by ngspice, so a second noise figure
       would equal the first.
     - minor
     - The command bench noise_resistors rewrites the netlist that sign-off hands it, each
       res_xhigh_po as a linear resistor of its own value at the corner and sample, and the
       resistors' share is held against a calculation resistor by resistor through the tool's
       paths to OUT.
     - Row noise_resistors; the tests of the noise benches and of the rewriting; pending rows
       plan:noise:res_xhigh_po and plan:test:noise_share_by_hand.
   * - T5
     - The older set's body tc1 is -1.47e-3; the combined set declares -2.47e-3 at
       2000 Ohm/sq.
     - minor
     - The tool carries -2.47e-3 (worked case, [resistor]); the silicon drift will be given
       for both.
     - Pending row plan:study:f0_tempco.
   * - T6
     - A 2 % step at 0.72 of 20 pF needs a 0.29 pF least part, about 97 pF and 0.06 mm2 at
       full code.
     - minor
     - Budget in the plan; the area row is a stretch row.
     - The biquad layout's issue; pending row plan:spec:area.

The biquad at schematic level
-----------------------------

The biquad's first part (passives from equation (5), the cell's schematic and netlist, the ac
bench on the schematic, and the R3 and Z-copy faults) against the review of the biquad
revision and the plan's items it touches. Figures are from ``signoff sim signoff/himsi.toml ac
--schematic`` on 25 December 2026 (The filter's passives, The ac bench on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Finding or item
     - What the biquad does
     - Covered by
   * - Review, checked sound: U2.XB loaded with R carries -V(XA) and changes no DC current;
       LP gain at 10 kHz 0.996 to 0.997, Q 0.69 to 0.70 at the three corners
     - RXB loads U2.XB; on the schematic lp_gain reads -0.023 to -0.029 dB and bp_q 0.700 to
       0.704 at the three corners, xb_peak_db 0
     - Rows lp_gain and bp_q on the schematic in sign-off (the /schematic items);
       ``test_connections_are_the_plans``
   * - Plan, U2.XB load (second review of our change, S5)
     - Built: RXB of R at U2.XB
     - xb_peak_db of the ac bench: 0 dB at the three corners, 0 to 0.021 dB over 30 samples
       at tt (the 142 dB that sample 3 read came from the sweep's own operating point, below)
   * - T1, the trim switch nearly off at slow_cold with its body on VSS
     - Switches are nfet_01v8_lvt in deep n-well with the body on GND, sized at every corner
       for VGS - VTH of 0.1 V or more (191 mV at slow_cold, -40 C) and a zero above 20 f0 at
       cap high (9.4 MHz for the largest part)
     - ``test_switch_overdrive_just_either_side_of_its_limit``,
       ``test_switches_put_their_zeros_above_20_f0``, ``test_switch_resistance_against_ngspice``
       (slow_cold and tt, within 5 %); the ac bench at every corner (lp_f0 249.3 to 251.0 kHz,
       Q 0.697 to 0.704); the crossing ss, 1.62 V, -40 C, res and cap low run once (code 53,
       250.25 kHz, Q 0.702; The f0 trim)
   * - T3, ``reset`` undoes the search temperature
     - The search steps the code with ``alter`` on the VTRIM sources and the temperature with
       ``option temp``, never ``reset``; it prints both temperatures from a ``temper`` source,
       and the post script refuses a run where either is wrong
     - ``test_trim_lines_just_either_side_of_their_limits``,
       ``test_measurement_at_another_temperature_than_the_corners_fails``,
       ``test_search_runs_at_27_c_and_sweeps_at_the_corners`` (the ideal banked biquad at -40 C)
   * - Plan, the search takes the code nearest 250 kHz; the tool predicts it
     - Bisection, then the nearer of two neighbours; the tool runs the same bisection on its
       small-signal model of the biquad at 27 C
     - ``test_search_picks_the_nearer_of_two_unequal_codes`` (both orders, in ngspice),
       ``test_nearest_picks_the_nearer_of_two_unequal_candidates``,
       ``test_predicted_code_is_the_benchs_within_one`` (25, 6 and 52 at all three corners)
   * - Plan, a trim that runs out fails
     - A run at code 0 or the greatest code is measured like any other, and the ac bench prints
       trim_margin_codes, the codes between the searched code and the nearer end. The own rows
       trim_margin and mc_trim_margin hold it at 1 or more. Sign-off counted a refused run as an
       error rather than a failed row, so the post script no longer refuses an end code. The
       tool prints THE TRIM RUNS OUT beside a predicted code at either end and still writes the
       views, so that a changed filter (R3 doubled runs out at fast_hot) can be simulated and
       judged
     - ``test_a_trim_at_an_end_prints_its_figures_with_no_margin`` (the ideal banked biquad at
       codes 0 and 63), ``test_margin_counts_the_codes_to_the_nearer_end``,
       ``test_a_code_outside_its_range_or_garbled_fails``,
       ``test_a_trim_that_runs_out_is_reported_and_the_views_still_come``,
       ``test_worked_case_codes_lie_inside_the_range``
   * - Plan, Q and the low-pass gain do not move with the code
     - C2's bank is C1's doubled at every code
     - ``test_c2_bank_is_c1_doubled_at_every_code``; at tt, Q 0.697, 0.701 and 0.703 and gain
       -0.023 to -0.024 dB at codes 0, 25 and 63 (run once, The f0 trim)
   * - Plan, f0 and Q from the drawn values before any bench
     - ``himsi size`` and ``himsi biquad`` print them (250.22 kHz, 0.7071)
     - ``test_worked_case_comes_out_at_250_khz_and_0707``, ``test_equation_5_by_hand``
   * - Plan, sensitivities from sympy against the transistor-level biquad
     - sympy gives -1/2, 0 and -1 as the plan states; ngspice reruns of the transistor-level
       biquad at tt (+-1 % of one element) give all ten within 0.040 of sympy (The filter's
       passives, Sensitivities against ngspice)
     - ``test_sympy_sensitivities_hold_against_ngspice``, ``test_a_factor_of_two_fails``,
       ``test_the_sign_is_caught``; ``test_sensitivities_from_sympy`` on the closed form
   * - Plan, faults r3_doubled and zap2_half
     - Patches in tests/faults/, rebuilt by ``make biquad`` and ``make copies``, neither of
       which sizes the conveyor again
     - Sign-off's fault check: zap2_half caught by lp_gain on the schematic (-5.72 to -5.97 dB).
       r3_doubled caught by bp_q on the schematic at all three corners (Q 0.355 to 0.363), the
       fast_hot run measured at the greatest code now that an end code is no longer refused;
       ``test_biquad_rebuild_does_not_size_the_conveyor``
   * - A second DC state in the biquad (tt sample 23, U2's KA2 at -24 V, Q 11.2)
     - The ac bench solves under KLU without gmin stepping, and every analysis's own operating
       point is held to the working state (next row)
     - mc_bp_q on the schematic over 30 samples; False DC states of the kit's resistor
   * - An analysis's own operating point on another state while the op before it was right
       (seen on 25 December 2026: tt sample 3 under KLU and sample 25 under Sparse, U2's SB1N
       near +12 V, V(U2.XB) near zero, lp_f0 244.36 kHz and bp_q 0.7376 in sample 3 against
       247.60 kHz and 0.7447 on the working state; an op by transient put N at +0.138 V at
       fast_hot, Q 0.669 against 0.704)
     - Every analysis of the ac bench and the search is checked against the deck's working
       state and rerun under Sparse, then from a transient op; a run with none on the state is
       refused (The filter's passives, The ac bench on the schematic)
     - ``test_state_check_reruns_and_then_refuses_an_analysis_off_the_working_state``,
       ``test_a_run_with_an_analysis_off_the_working_state_fails``,
       ``test_each_analysis_is_written_out_with_its_operating_point``; mc_lp_f0, mc_bp_q and
       xb_peak_db on the schematic over 30 samples. Every other bench is checked the same way
       now (False DC states of the kit's resistor)
   * - Plan, the low-pass f0 does not move with R3 (equation (5))
     - On the transistor-level biquad the low-pass 90 degree point moves by +0.079 per unit
       change of ln R3; the band-pass centre by +0.013
     - ``test_the_low_pass_90_degree_point_does_not_move_with_r3``, a listed miss (pending
       row plan:test:lp_f0_moves_with_q)
   * - Plan, supply bench with the bias counted until the generator is inside
     - The supply bench feeds IB1, ISB1, IB2 and ISB2 from VDD; idd_ua 627.6 to 652.4 uA on
       the schematic; the tool predicts 626.5 to 649.6 uA
     - supply row on the schematic in sign-off; ``test_supply_current_against_the_bench``
       (within 20 %, half and double refused)
   * - Plan, a PSRR figure for a current-mode output
     - 20 log10((1 V / 22.5 kOhm) / I(OUT) per V of rail) at 10 kHz, worse rail; 78.8 to
       82.1 dB on the schematic
     - ``test_psrr_against_a_hand_case`` (40 dB from 2.25 MOhm into the C2 node, both orders)
   * - Plan, the input impedance at IN2 (U2's X resistance in parallel with R3)
     - The tool's model gives 22.3 kOhm at 10 kHz and tt, about R3: below f0 the loop through
       C2 holds U2's X current near zero, so the plan's figure does not hold
     - ``test_in2_impedance_against_ngspice`` (22322 Ohm from ngspice, within 20 %)
   * - T4, a linear stand-in declared in a deck is ignored; ngspice gives res_xhigh_po no
       noise
     - The noise_resistors bench reads 9.46, 8.86 and 9.99 nA against out_noise_na's 9.25,
       8.71 and 9.71 nA; the resistors add 1.96 nA at tt, 1.05 nA from the filter's and
       1.66 nA from the conveyors' degeneration (The filter's passives, Noise with the
       resistors)
     - ``test_resistor_share_against_its_calculation`` (within 4 %; the paths to OUT are the
       tool's),
       ``test_resistor_share_against_the_tool`` (within 2.5 %),
       ``test_tool_noise_with_resistors_against_the_bench``, tests/test_noise_resistors.py; row
       noise_resistors; pending row plan:noise:res_xhigh_po
   * - A noise analysis on its own operating point
     - Its gain at 10 kHz is held to a checked sweep's within 0.1 %, rerun from a transient op,
       then refused
     - ``test_noise_off_the_checked_gain_is_retried_then_refused``,
       ``test_noise_on_the_checked_state_passes``
   * - Finding 3 of the plan's review, U2's pairs near their tail current: the biquad's THD at
       5 uA peak and 10 kHz into IN3
     - The THD bench runs the trim search, then a checked transient from the DC operating point,
       and takes the THD of the OUT current from two coherent periods (2048 samples) after one
       of settling: 0.042 % at tt and 0.026 % at slow_cold on the schematic, the second
       harmonic the largest. fast_hot is refused (next row)
     - Row thd on the schematic in sign-off;
       ``test_one_percent_of_third_harmonic_reads_one_percent``,
       ``test_ideal_biquad_with_a_cubic_copy_reads_the_hand_thd`` (0.971 % against 0.01 / 1.03
       by hand), the record and fundamental limits of the post script either side
   * - The biquad at fast_hot has a pole pair in the right half-plane at 13.2 MHz (found by the
       THD bench, 25 December 2026)
     - Not fixed. The mode lives at N, the simulated inductor's node, and is damped at tt (Q 4)
       and slow_cold (Q 1.6). Undriven from its operating point the biquad oscillates at
       13.0 MHz, so no THD is measured at fast_hot. The ac bench sweeps to 5 MHz and an ac
       analysis cannot show the half-plane. A capacitor at N was proposed, probed and put to
       one reviewer, whose cases it fails, so it is not taken (The mode at N, below). With the
       bias generator inside, the stability bench reads the pole just inside the left
       half-plane at fast_hot (Q +312, code 53), and the THD run is still refused, its record
       not of a settled drive
     - The THD bench's refusal at fast_hot (The filter's passives, The THD bench); pending rows
       himsi:spec:thd/schematic and plan:stability:fast_hot
   * - Study, THD at slow_cold over 30 mismatch samples
     - 0.0048 to 0.0880 %, worst sample 30, all 30 measured (``signoff sim signoff/himsi.toml thd
       --schematic --corner slow_cold --samples 30``, 25 December 2026). Mismatch moves the C1
       node's DC by up to 95 mV, so the bench holds the middle of each filter node's swing
       within 0.2 V of GND rather than 50 mV
     - Run once outside CI (The filter's passives, The THD bench)
   * - S9 of the review of our change, a second DC state with XB near VDD
     - Seen in the biquad: U2's XB at 0.73 to 0.76 V with about 1 mA from VDD, where the
       transient's own operating point landed under KLU in slow_cold samples 2, 16 and 29. The
       THD bench's state refuses it and the retry under Sparse or from a transient op found the
       working state
     - ``test_a_swing_off_ground_is_refused_and_one_near_it_passes``; the slow_cold study

The low-pass f0 and the Miller current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic at tt the low-pass 90 degree point reads 255.35 kHz, 2 % over equation (5),
while the band-pass centre reads 244.4 kHz, 2.3 % under it. A study on 25 December 2026 measured
each conveyor's 11-pin small-signal admittance at its operating point inside the biquad, in
ngspice at tt and slow_cold, and rebuilt the biquad from those matrices in numpy (the scripts
were a study and are not kept). The matrices give the transistor-level figures back exactly
(255.54 kHz, 244.38 kHz, Q 0.7024, d ln f / d ln R3 of +0.079). Made ideal one group at a time:

==============================================  ===========  ==========  ======  ===============
Conveyors with only this departure              lp_f0 kHz    centre kHz  Q       lp_f0 to R3
==============================================  ===========  ==========  ======  ===============
none (equation (5) gives 250.34)                250.44       250.34      0.707   +0.001
X-node capacitance carried by the copies        266.96       241.96      0.668   +0.104
Y-to-X gain (-0.15 %, -2.3 degrees)             243.58       256.58      0.734   -0.026
X impedance (26.7 + j327 Ohm at 249 kHz)        247.63       251.76      0.717   +0.001
Z copy gain (+0.7 and +0.3 degrees)             252.81       248.67      0.699   +0.010
==============================================  ===========  ==========  ======  ===============

The X output device also supplies the Miller capacitor (about 1.75 pF, from X through the zero
resistor to the first stage's output), so each Z copy carries V(X) (1/R + j w Cx) with Cx near
1.9 pF: halving the Miller capacitor cut Cx to 1.05 pF. In the copy to OUT that is a zero at
1/(2 pi R3 Cx), near 3.7 MHz, which lifts the low-pass 90 degree point about 5 % over the pole
pair and makes it follow R3. In the pole pair itself the copied capacitance and the Y-to-X lag
nearly cancel, and the node capacitance at N, C1N and IN3 puts the centre 2.3 % low.

The tool's own small-signal model of the biquad (both conveyors from the sizing's model, with
junction capacitances and the filter's passives) carries the same terms. Run on 25 December
2026 with C1 and C2 fixed at 20 and 40 pF, before the banks were drawn, it gave 255.11, 196.35
and 340.67 kHz at tt, slow_cold and fast_hot, against 255.35, 196.54 and 341.41 kHz from the ac
bench on the schematic (``signoff sim`` of the same day). The trim's code prediction uses that
model, now with the banks in place.

The mode at N
~~~~~~~~~~~~~

A study on 25 December 2026 kicked N with a 1 ns current pulse from the DC operating point of
the schematic biquad and fitted 600 ns of V(N) with a matrix pencil at several model orders (the
fit did not move with the kick's size, the window or the step). The least-damped pole, at trim
codes 0, the searched code and 63:

=========================  ======================  ======================  =======================
Capacitance from N to GND  tt (25)                 slow_cold (6)           fast_hot (52)
=========================  ======================  ======================  =======================
none                       Q 3.75, 3.98, 4.16      Q 1.56, 1.57, 1.59      Q 59, -210, -157
                           at 15.8 MHz             at 22.8 MHz             at 13.25 MHz
0.25 pF                    1.78, 1.85, 1.91        1.31 to 1.33            4.9, 5.7, 5.8
0.5 pF                     1.20, 1.24, 1.27        1.34 to 1.35            2.7, 3.0, 3.0
1 pF                       0.73 to 0.78            1.38                    1.5, 1.6, 1.6
=========================  ======================  ======================  =======================

A negative Q is a pole in the right half-plane. N carries about 0.74 pF of its own (U2's two Y1
gates 0.38 pF, U1's Y3 gate 0.21 pF, U1's ZB- drain 0.15 pF). Against it, the current that U2's
ZA- draws from N, which should be the 1/R3 of the R3 and C2 branch, is at 13.2 MHz and fast_hot
62 uS at -83 degrees: U2's Y-to-X loop lags (0.51 at -97 degrees), the Z copies carry the X
node's Miller current (2.86 at +37 degrees of X's), and the ZA- mirror lags (0.82 at -23
degrees). Only +7 uS of conductance is left, and U1's Y3 pair, a source follower at that
frequency, takes 5.3 uS of it away. U2's X loop lags most at fast_hot, about half from 85 C and
half from the ff models. The tool's small-signal model of the biquad shows the same mode but is
optimistic: Q 3.0, 1.5 and 8.5 at tt, slow_cold and fast_hot at the searched codes, and 2.1 at
fast_hot with 0.5 pF.

A capacitor of two MiM units (0.5 pF) from N to GND was proposed, and one reviewer who had no
part in it probed it against the specification and the plan:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - With the capacitor the band-pass response rises again above its notch with the simulated
       inductor (1/(2 pi sqrt(L CN)), about 1.5 MHz): at 5 MHz it stands 3.6 dB under the peak at
       slow_cold, 2.8 dB with 150 fF more at N, and 2.9 to 3.0 dB in slow_cold mismatch samples
       5 and 7, so the ac post script, which looked for the upper -3 dB point from the end of
       the sweep, refused the run. 0.5 pF is needed at fast_hot and about 0.6 pF is the most
       slow_cold bears, before wiring and the IN1 source add theirs.
     - serious
     - The capacitor is not taken. The post script now takes the -3 dB points nearest the peak
       on either side.
     - ``test_band_pass_edges_are_the_crossings_nearest_the_peak``
   * - N2
     - Above 5 MHz the band-pass output has gain over its passband at every corner (+15.4 dB at
       tt and +43.7 dB at fast_hot without the capacitor, +8.1 and +12.4 dB with it); the high-pass
       output peaks 9.2 dB at 11.5 MHz at fast_hot with it.
     - minor (no row covers it)
     - Not fixed; the datasheet must state it once the mode is cured.
     - Pending row plan:stability:fast_hot
   * - N3
     - The damping falls with signal current in U2's copies: at fast_hot with the capacitor, Q
       2.97 at rest, 4.5 with +5 uA into IN3, 22 with +10 uA, right half-plane at +12.5 uA; a
       15 uA sine bursts at N every cycle (0.80 % THD). Four units do not cure it and make N1
       worse.
     - serious
     - Not taken. The lag that makes the mode lies in U2 (its Y-to-X loop, the Miller current
       its copies carry, and the ZA- mirror); a cure there is a change of the conveyor, which
       needs its own plan change and review.
     - Pending row plan:stability:fast_hot
   * - N4
     - Capacitance on IN2 brings the mode back: with the capacitor, 200 fF on IN2 gives Q 4.75
       at fast_hot and 1 pF oscillates (a bonded pad with ESD is about 1 pF).
     - serious
     - As N3.
     - Pending row plan:stability:fast_hot
   * - N5
     - No margin to the proposal's Q of 3: 2.68 to 3.37 over 30 fast_hot mismatch samples, 3.45
       at fs, 85 C; with and without ngspice's hsa mode the result moves (2.97 and 2.48 with
       the capacitor; without it, stable at +31 to +130 without hsa, unstable with it). No
       sign-off bench sees the mode: ac, noise and PSRR read met at fast_hot.
     - minor
     - The stability bench now kicks N and fits the mode at every corner, with the stretch row
       stability_q (Q from 0 to 2, no goal), which it misses at tt and fast_hot (The filter's
       passives, The stability bench). The THD row at fast_hot stays open.
     - ``tests/test_stability_bench.py``; pending rows himsi:spec:thd/schematic and
       plan:stability:fast_hot
   * - N6
     - With the capacitor, R3 doubled reads no bp_q at slow_cold: the run was refused as in N1.
     - minor
     - As N1; the fault is caught today without the capacitor.
     - Sign-off's fault check

The reviewer found the capacitor stable at every crossing tried and in the mismatch samples, the
THD at 5 uA met at fast_hot (0.063 %), the noise moved by under 1 %, and the trim's range still
covering slow_cold. The mode therefore stays open, with the thd row at fast_hot on the pending
list.

A second study of the mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

A second study on 25 December 2026 used the same kick and fit on copies of the schematic
netlists, with one change each, at the searched codes (25, 6 and 52). The scripts were a study
and are not kept. The least-damped pole seen at N, as Q at its frequency in MHz:

=======================================================  ==============  ==============  ==============
Change                                                   tt              slow_cold       fast_hot
=======================================================  ==============  ==============  ==============
none                                                     3.98 at 15.8    1.57 at 22.8    -210 at 13.3
0.1 pF from IN2 (U2's XA) to GND                         6.33 at 16.5    3.27 at 23.8    -18.6 at 13.4
0.25 pF from IN2 to GND                                  63.3 at 16.9    62.5 at 22.9    -8.96 at 13.6
0.5 pF from IN2 to GND                                   -6.48 at 16.7   -5.34 at 21.3   -4.86 at 13.6
1 pF from IN2 to GND                                     -3.06 at 15.9   -2.82 at 19.4   -2.99 at 13.3
U2's nulling resistors doubled                           5.68 at 18.7    7.83 at 27.2    -103 at 14.6
22.5 kOhm in series with U1's Y3 gate at N               2.46 at 16.6    2.43 at 27.4    12.2 at 13.7
22.5 kOhm in series with U2's Y1 gate at N               47.9 at 13.3    2.74 at 15.1    -5.57 at 11.8
N drawn on by U2's ZB+ instead of ZA- (no NMOS mirror)   3.20 at 23.1    3.27 at 33.0    6.30 at 18.2
0.5 pF and 22.5 kOhm in series, N to GND                 1.80 at 17.4    1.88 at 26.2    2.82 at 13.0
1 pF and 11 kOhm in series, N to GND                     1.42 at 18.7    1.95 at 28.0    1.56 at 12.7
1 pF and 5.6 kOhm in series, N to GND                    1.05 at 17.8    1.73 at 29.1    1.47 at 11.5
2 pF and 5.6 kOhm in series, N to GND                    1.21 at 20.4    1.89 at 29.7    0.99 at 12.4
the same, and 0.25 pF from IN2 to GND                    1.86 at 19.6    4.05 at 26.0    1.31 at 13.1
the same, and 0.5 pF from IN2 to GND                     2.53 at 18.1    6.34 at 23.2    1.72 at 13.0
the same, and 1 pF from IN2 to GND                       3.79 at 15.9    9.44 at 20.1    2.77 at 12.2
=======================================================  ==============  ==============  ==============

A negative Q is a pole in the right half-plane. A quarter of a picofarad on IN2, less than a
bond pad, leaves the biquad on the edge of oscillation at tt and slow_cold and oscillating at
fast_hot, and half a picofarad makes it oscillate at every locked corner. The layout's own
wiring of U2's XA net (R3 and the IN2 pin) adds capacitance there, so the extracted biquad is
expected to be worse than the schematic. A resistor and capacitor in series from N to GND (a
snubber) damps the mode at rest, but not against capacitance on IN2. With 2 pF and 5.6 kOhm the
ac bench read bp_q 0.778, 0.794 and 0.763 at tt, slow_cold and fast_hot (against 0.702, 0.697
and 0.704 without it), and the high-pass gain at 2.5 MHz fell to -2.1, -3.2 and -1.0 dB (against
+0.16, +0.04 and +0.29 dB). With a steady 12.5 uA into IN3 at fast_hot, a mode at 3.8 MHz had
Q 3.3. No snubber was taken.

The runs fit one loop. N is a high-impedance node of about 0.74 pF. U2 copies V(N) onto XA, and
its ZA- draws the whole current of the XA pin back out of N: the current of R3, of the X node's
Miller capacitor (about 1.9 pF seen from XA) and of anything else on IN2. The loop is an
integrator whose gain falls through one near 1 / (2 pi R3 C_N), about 10 MHz. Above that it
levels out at the capacitance on XA over the capacitance at N, about 2.6 with the Miller
capacitor alone, and only the follower's own roll-off brings it under one. U2's Y-to-X follower
has its unity-gain frequency near Gm / (2 pi Cc) = 38.9 uS / (2 pi 1.73 pF), about 3.6 MHz (the
sizing report's figures). So by 10 to 20 MHz it lags by about 100 degrees, and the mirror adds
20 more. Anything that adds capacitance on XA raises the loop's level; capacitance at N lowers
it.

A cure therefore needs one of these, each a change of the plan:

- A follower several times faster than 1 / (2 pi R3 C_N). The output stage sets its second
  pole, so this needs about three times the output-stage current of each conveyor. The nine
  output paths of 20 uA take 180 uA of the conveyor's 320 uA, so tripling them puts it near
  680 uA, beyond the conveyor_supply limit of 400 uA.
- Several picofarads at N. Then the band-pass from IN2 turns back up above the resonance of the
  simulated inductor with C_N. On ideal parts the XA current tends to
  -I(IN2) s C_N R3 / (1 + s C_N R3), so the band-pass returns to its passband gain above
  1 / (2 pi R3 C_N), which is near 3 MHz for 2.3 pF. With the 0.74 pF of today, that rising
  part alone is at -12 dB at 2.5 MHz on ideal parts, where the ideal band-pass stands at -17 dB.
- A change of the conveyor that keeps the Miller current out of the Z copies. This still leaves
  the filter sensitive to capacitance on IN2.
- A change of the filter's wiring, so that no copy of an X pin's whole current returns to N.
  This departs from the reference paper's circuit.

None of these is taken here, and the biquad's issues wait for the choice (pending row
plan:stability:fast_hot).

False DC states of the kit's resistor
-------------------------------------

The review of the biquad's schematic landing (F1) found a clean-clone CI red on its host: the
extracted conveyor's tt mismatch sample 19 settled with the centre tap CB2 at -1.54 MV, 2.8 mA
from VDD, and a copy error of 5602 %. The kit's combined res_xhigh_po multiplies its body by
1 - bp2 + bp2 sqrt(1 + (bq2 \|V\| Efac)^2) with bp2 = -0.1228, which passes zero at 8 to 9 V per
um of body (about 28 V across a 3.02 um degeneration half, 59 V across a 7.13 um filter
resistor) and is negative beyond, where the body carries mA whatever the voltage. The MOS
junctions break down at 12.6 V in the kit's models and can feed such a current. Each ngspice
analysis solves its own operating point from the start, and which state it finds depends on the
host. On this machine the schematic netlist's tt mismatch sample 11 lands on one in the first
operating point under KLU, with CA2 at -1.19 MV, 5.5 mA from VDD and XA dead at -0.43 V, and
sample 15's gmin stepping overflowed the nulling resistor's expression (``signoff sim
signoff/himsi.toml conveyor --schematic``, 25 December 2026, before the checks below). In
silicon, poly does not turn negative, and none of these states exists.

Nets of the conveyor whose DC paths run only through res_xhigh_po bodies, MiM plates, gates and
junctions that are reverse-biased in one direction:

=====================================  ===========================================  ================
Net                                    Its DC paths                                 Left open
=====================================  ===========================================  ================
CA1 to CB2, the pairs' centre taps     degeneration halves, RK, and the n+ of the   below
and p-well bodies                      pair, cascode and replica in that p-well
pair sources SA1P to SB2N              a degeneration half, the tail's drain        above
replica sources QA1 to QB2             RK, the replica's source in the p-well       above
J, K, D and G nets of each side        PMOS drains, and n+ in the pair's p-well     below, by C
ZCA, ZCB, the Miller nulling nets      RZ and the Miller MiM                        both
VCQ                                    RCQ, RCP and gates                           both
VRP, VCN, VRM                          a PMOS drain and a resistor                  below
VCP, VRN, VCM                          an NMOS drain and a resistor                 above
=====================================  ===========================================  ================

A ZC net carries no DC current but RZ's, so without a shunt it sits at X; the benches carry no
rshunt but the conveyor THD bench's, which no row uses. The biquad's own resistors (R1 to R3 and
RXB) run from an X pin to GND.

We proposed junction clamps for these nets: an off nfet_01v8_lvt drain on the substrate below
each net open downward and an off pfet_01v8_lvt drain in a VDD n-well above each net open
upward, 22 devices a conveyor, leaving ZC and VCQ bare. One reviewer who had no part in it read
the proposal against the issue, the plan and the specification, and probed the built netlists
with the clamps added in ngspice:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - The kit's subcircuit puts a linear head of about 92 Ohm between each terminal and the
       body, so the body can sit past its zero while its terminals stay near the rails, with
       V_zero / 184 Ohm in a loop (155 mA for a 3.02 um body). With the clamps, a nodeset on
       RA1P's internal nodes converged at every corner with the body at 28.6 V, SA1P at
       -1.56 V, CA1 at +2.62 V and XA dead; a second ran through the clamps at 67 mA.
     - serious
     - No clamp is added: a rail clamp cannot bound a body, so the clamps are a convergence
       aid, not a cure. The cure is the benches' check below, which holds every net to the
       rails and each rail under 1 or 2 mA.
     - ``test_a_forced_false_state_comes_back_or_is_refused`` (a degeneration body and a
       filter resistor's body forced across their zero)
   * - K2
     - The VRP and VCP clamps close a loop VSS, RCQ, RCP, VDD through VCQ: 287 mA at tt
       (269 and 328 mA at slow_cold and fast_hot), bodies at 63.6 and 99.7 V, held through a
       2 us transient. The argument that VCQ needs no clamp was wrong.
     - serious
     - As K1; the table above no longer claims VCQ is held.
     - As K1
   * - K3
     - The biquad's filter resistors have the same states with or without clamps: R1's body
       forced across its zero put U1's XA1 at +12.0 V with 258 mA from VDD.
     - serious
     - As K1. The only circuit cure is a resistor whose model is linear: res_high_po is linear
       in the combined set, but at 325 against 2000 Ohm/sq it needs about six times the length,
       and it would change the plan's resistor, its tempco study and its noise. Not taken in
       this repair; it stays with the plan (pending row plan:dc:second_solution).
     - ``test_a_forced_false_state_comes_back_or_is_refused`` (R1's body on the ac bench)
   * - K4
     - 22 more devices a conveyor renumber the mismatch draws: at one seed, U2.XB's offset in
       sample 19 moved from 4.8 to 18.4 mV. A green sample after the change proves nothing.
     - minor
     - No clamps, so the draws are unchanged; the forced-state tests carry the evidence, not a
       sample number.
     - ``test_a_forced_false_state_comes_back_or_is_refused``
   * - K5
     - The proposal's margins were optimistic: at slow_cold with +-0.2 V at the inputs the
       centre tap sits 0.118 V above VSS, not 0.2 V; the PMOS clamps see 1.36 V at fast_hot
       and leak 0.90 nA.
     - minor
     - No clamps; nothing forward-biased in the probe.
     - Not applicable

The reviewer found the clamps reverse-biased at every locked corner, over DC sweeps of the Y
inputs to +-0.3 V, with no visible effect on copy error, X impedance or noise; with a CB2 nodeset of
-1.5 MV at slow_cold the clamped netlist came back to the working state where the unclamped one
stayed with CB2 at -25.6 V. That probe used ngspice's defaults (Sparse, gmin stepping); on
the benches' settings below, the same nodeset returns without clamps.

So the benches carry the cure. Every analysis of every bench is written out by
benches/checked.py from benches/checked_analysis.spice and held to the working state: every net
of our cells within the rails by 0.1 V (from the cells' netlists, 67 nets of the conveyor and
150 of the biquad), neither rail over 1 mA (conveyor benches) or 2 mA (biquad benches), and the
deck's own conditions (X within 50 mV of the grounded Y inputs; the filter nodes within 50 mV of
GND). A transient is held at its extremes over the record, and a noise analysis, which leaves
no operating point, by its gain at one point against a checked sweep. An analysis off the state
is rerun under Sparse without gmin stepping, then from a 10 us transient operating point; a run
where none holds prints bench_state_failed and its post script refuses it. The conveyor benches
keep gmin stepping on the first try, because on the extracted netlist it solves an operating
point in 12 s where source stepping takes 29 s (a whole tt run 1 min 49 s against 4 min 58 s);
the biquad benches leave it out, as before. A transient operating point has the DC node
voltages but not the DC currents (444 against 309 uA from VDD in sample 15's first operating
point), so the conveyor and supply benches refuse a run in which an op rested on one; an ac or
noise analysis may, since its devices see the same voltages. In the first sign-off with the
checks, the extracted conveyor's tt samples 8 and 24 passed their noise analysis only from a
transient operating point. A check of
each body's own voltage, which would catch K1's states directly, cannot be written for the
extracted netlists, whose devices sign-off renumbers.

With the checks, ``signoff sim`` of every bench on the schematic at the three corners and over
30 samples at tt (25 December 2026) met every row the benches feed; the conveyor's samples 7 and
11 and the ac bench's samples 5, 6, 17, 20 and 26 left the state on the first try of one
analysis and held on the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Extracted conveyor, tt sample 19, on the review's host: CB2 at -1.54 MV, 5602 % copy
       error; CI red there and green where it landed.
     - serious
     - Every analysis of the conveyor, conveyor THD, ac, supply, PSRR and noise benches held to
       the working state, rerun or refused (above); no circuit change (K1 to K3).
     - ``test_a_forced_false_state_comes_back_or_is_refused`` (CB2 at -1.5 MV and a
       degeneration body on the conveyor bench; U1's KA2 at -26 V and R1's body on the ac
       bench, each back on the free run's figures within 1e-3 or refused);
       ``test_a_net_just_past_a_rail_is_rerun_then_refused``,
       ``test_a_transient_is_held_at_its_extremes``,
       ``test_a_transient_operating_point_is_refused_only_where_dc_currents_count``,
       ``test_trim_post_for_the_supply_refuses_a_transient_operating_point``; mc rows over 30
       samples in sign-off
   * - F2
     - R3 doubled was not caught: at fast_hot the search ends on code 63 and the post script
       refused the run, which sign-off counts as no catch.
     - serious
     - An end code is measured; the ac bench prints trim_margin_codes, held at 1 or more at
       every corner and over 30 samples by the own rows trim_margin and mc_trim_margin (stretch
       rows with goals on their schematic figures until the biquad has a layout, because the
       locked pending list has no row for them)
     - Sign-off's fault check: r3_doubled caught by bp_q on the schematic at all three corners
       (0.359, 0.363 and 0.355, fast_hot at code 63); ``test_margin_counts_the_codes_to_the_nearer_end``,
       ``test_a_trim_at_an_end_prints_its_figures_with_no_margin``
   * - F3
     - The tool sized the passives for R1 = R2 = R3 only, so a filter at 100 kHz and Q 2 was
       refused although equation (5) gives it directly.
     - moderate
     - R1 and R2 from f0 (with an optional ratio) and R3 from Q by sympy, the r1_ohm to r3_ohm
       entries optional and checked on the grid, each limit of the drawn parts refused with its
       own message, and the trim search aimed at the case's own f0 (The filter's passives).
       The conveyor's headroom takes the THD swing across the largest of R1 to R3, not the
       smallest that the repair issue named: the THD condition is a current, so the largest
       resistor swings its node furthest (0.28 V at the second filter's C1 node against 0.10 V
       across its R3). For set-up, make builds build/venv from pyproject.toml on first use and
       runs the tool, the tests and the post scripts there, so a clean clone needs only make
       and make test.
     - ``tests/test_passives.py`` (each limit just either side, a hand calculation of the
       second filter), ``test_another_filter_is_built_into_its_own_folder``,
       ``test_target_from_the_sizing_or_a_number``; the second filter's ac bench at tt (The
       filter's passives, A second filter), where Q reads 1.622 against 2.0005 because of the
       copied Miller current (pending row plan:filter:second_q); ``.ci/run`` on a clean clone
       with an empty HOME

Runs
----

Wire resistance (finding W1), on the sizing that ``make`` writes from the worked case (Miller
capacitor 1.71 pF). The first two columns are the landed layout (0.32 um rails): capacitance
only from the landing's CI run, wire resistance from the review's run. The last two are the
layout with 2 um rails: ``signoff run`` on a scratch copy of signoff/himsi.toml without the
parasitics key (``--only lvs,pex,spec``), and ``signoff run signoff/himsi.toml``, both on 24
December 2026 with the short KLU form of the conveyor bench. Each cell gives tt, slow_cold and
fast_hot.

=======================================  ==================  ==================  ==================  ==================
Row (limit)                              C, 0.32 um rails    RC, 0.32 um rails   C, 2 um rails       RC, 2 um rails
=======================================  ==================  ==================  ==================  ==================
X impedance at 10 kHz (100 Ohm)          22.3, 18.0, 55.2    48.1, 51.2, 81.9    22.3, 18.0, 55.2    26.2, 22.5, 61.2
X impedance at 250 kHz (500 Ohm)         403, 353, 432       367 to 446          403, 353, 433       411, 360, 442
Transfer error (2 %)                     0.56, 0.44, 1.03    3.79, 4.32, 3.95    0.56, 0.45, 1.03    0.77, 0.71, 1.27
Transfer error, 30 samples (5 %)         0.95 to 2.40        2.66 to 5.43        0.61 to 3.04        0.82 to 3.35
Peaking, X loaded (1 dB)                 0, 0, 0.64          0, 0, 0.75          0, 0, 0.67          0, 0, 0.73
Supply current (400 uA)                  321, 315, 324       323 to 330          321, 315, 324       322, 316, 325
=======================================  ==================  ==================  ==================  ==================

The samples' mismatch draws follow the extracted devices' order, which the new layout changed,
so a sample number names a different draw in the two layouts (the worst is sample 21 in both
runs of the new layout). The spec stage took 537 s with wire resistance and 84 s without.

The short form of the bench was held against its full form (SPARSE throughout, sweeps from
100 Hz at 50 points a decade) on one extracted netlist at tt, the layout with 3 um rails:
X impedance 24.898 against 24.908 Ohm at 10 kHz and 410.77 against 410.82 Ohm at 250 kHz,
transfer error 0.67893 against 0.67905 %, supply current 321.28 uA and noise 5.6336 nA in
both. The run took 127 s against 452 s.

KLU and Sparse. After the biquad's ac bench was found to sweep on another state in one mismatch
sample (The biquad at schematic level), the conveyor bench was run once more with its sweeps
under Sparse (``signoff sim`` of a scratch copy of signoff/himsi.toml, tt and 30 samples,
extracted with wire resistance, 25 December 2026). Every figure of every run agrees with the
KLU run of the same day to 1e-5 of its value (the largest, 9.5e-6, in sample 6), so the
conveyor bench keeps KLU and its own operating points. The Sparse run took 1257 s.

X impedance at 10 kHz still reads 3.9 Ohm (tt) to 6.1 Ohm (fast_hot) above the
capacitance-only figure, although X is now labelled at its sensing tap. A probe with a test
current into XA of the extracted netlist at tt shows the bias nodes IB and ISB moving by 2.6
and 2.8 mV per mA of X current, so the reference diodes see signal on their rail. The tool's
X impedance does not model it.

Sign-off of the conveyor (``signoff run signoff/himsi.toml``, 24 December 2026, on the sizing
that ``make`` writes from the worked case: peaking target 0.3 dB, MiM at its corner value,
Miller capacitor 1.73 pF; extracted layout, capacitance only). DRC, LVS and extraction pass;
every conveyor row is met at every corner:

=====================================  ========  ===========  ==========
Row (limit)                            tt        slow_cold    fast_hot
=====================================  ========  ===========  ==========
X impedance at 10 kHz (100 Ohm)        22.3      18.0         55.2
X impedance at 250 kHz (500 Ohm)       402.8     352.7        432.4
Z-to-X transfer error (2 %)            0.56      0.44         1.03
Peaking, X loaded (1 dB)               0.00      0.00         0.64
Supply current (400 uA)                320.7     314.6        323.8
ZA+ noise, stretch (10 nA rms)         5.46      5.40         5.40
=====================================  ========  ===========  ==========

Transfer error under mismatch at tt (5 %): 0.95 to 2.40 % over 30 samples, worst sample 12.
Supply current over those samples: 311 to 330 uA.

Before the conveyor bench had its starting guesses (the nodeset of its control block), the
same sizing failed mc_conveyor_transfer: tt sample 22 read 189 % because ngspice settled its
operating point with a centre tap at -24 V, a state of the kit's res_xhigh_po model that no
chip reaches (see the THD case below). Source stepping instead of gmin stepping settled the
nominal fast_hot run on such a state (288 uA). With the starting guesses, every corner and
sample is on the working state.

The schematic netlist at fast_hot on the same bench (``test_fast_hot_prediction_against_the_bench``)
gives 53.6 Ohm at 10 kHz, 387 Ohm at 250 kHz, 1.01 % transfer error and 0.51 dB of peaking;
the tool predicts 54.4 Ohm, 376 Ohm, 1.03 % and 0.26 dB. The peaking miss is listed
(``test_fast_hot_peaking_against_the_bench``, an expected failure), and is why the sizing aims
at 0.3 dB. A sizing for 0.5 dB, before the MiM corner was modelled, gave 0.99 dB at fast_hot.

THD case of finding 3 (0.2 V peak at 10 kHz between Y1 and Y2, X loaded by 22.5 kOhm), run
once with ``signoff sim signoff/himsi.toml conveyor_thd --corner slow_cold --samples 30``:

* From a DC operating point (the first form of the bench), 29 samples gave 0.05 to 0.33 %
  THD of V(XA). Sample 14 settled on a state with a pair's centre tap at -31 kV and 4.8 mA
  of supply current, and read 42 %. The kit's res_xhigh_po body resistance falls to zero at
  some tens of volts across it and turns negative beyond, so ngspice can solve for states
  that no chip reaches.
* From a power-up (supplies and references ramped from zero over 10 us) with 0.1 us steps,
  sample 16 jumped onto such a state in the ramp: V(XA) at -1.83 V, below VSS, and a Miller
  node at kilovolts. With steps of at most 10 ns it gave 0.31 %, as from its DC point.
* The bench now powers up with steps of at most 10 ns, and its figure script refuses a record
  in which V(XA) leaves the rails by more than 0.3 V. Run so on the sizing before the MiM
  corner was modelled (Miller capacitor 1.64 pF), the 30 samples gave 0.053 to 0.330 %
  (sigma 0.067 %). On the sizing of the table above (1.73 pF) they gave 0.031 to 0.589 %
  (sigma 0.108 %), under the biquad's 1 % THD row. The worst, sample 15, clips its positive
  peak: V(XA) reaches 0.188 V against -0.204 V, so at slow_cold some device of that sample
  is near the edge of saturation on the positive swing. Which device is not found yet.

CI stage times (finding 13), ``.ci/run`` on a clean clone of commit ecd896e with an empty HOME,
while the THD run above shared the eight cores: install 24 s, ``make`` 946 s (tables, sizing,
schematic, netlists, benches, layout and the rule script), ``make test`` 54 s, ``signoff run``
221 s; 1245 s in all, against the 60-minute bound.

CI stage times with wire resistance, ``.ci/run`` on a clean clone of commit f3525ed with an
empty HOME, while a second sizing run shared the eight cores: install 18 s, ``make`` 588 s,
``make test`` 42 s, ``signoff run`` 702 s (spec stage 701 s); 1350 s in all.

CI stage times with the crossings held by the tool and the faster search, ``.ci/run`` on a
clean clone of commit 1a73a67 with an empty HOME, while two sizing experiments shared the
eight cores during ``make``: install 37 s, ``make`` 829 s (sizing alone on the same tree
took 468 s), ``make test`` 75 s, ``signoff run`` 766 s (spec stage 765 s); 1707 s in all.

CI stage times with the f0 trim and the biquad's benches, ``.ci/run`` on clean clones with an
empty HOME, 25 December 2026: commit 85c0063, while other runs shared the cores, install 25 s,
``make`` 480 s, ``make test`` 125 s, ``signoff run`` 852 s, 1482 s in all; commit c8eee2c, with
runs sharing the cores during ``make`` and ``make test``, 33, 708, 508 and 570 s, 1819 s in all;
commit ea02d96, with nothing else running, 18, 425, 170 and 590 s, 1203 s in all.

Crossings
~~~~~~~~~

The plan's conveyor crossings, each run once with ``signoff sim`` on the extracted layout with
wire resistance (commit 81f342a, scratch configuration with the crossing as a corner,
``--samples 0``), 24 December 2026. Rows: X impedance at 10 and 250 kHz (100 and 500 Ohm),
transfer error (2 %), peaking (1 dB), supply (400 uA), noise (10 nA, stretch).

=========================================  ========  ========  ========  ========  ========  ========
Crossing                                   Zx 10k    Zx 250k   Err %     Peak dB   IDD uA    Noise
=========================================  ========  ========  ========  ========  ========  ========
fs, 1.98 V, 85 C, res and cap low          142.4     496.2     1.22      0.88      322.6     5.47
ff, 1.98 V, 85 C, res and cap high         73.2      583.5     0.71      0         326.9     6.29
ss, 1.62 V, 85 C, res and cap high         31.6      536.3     0.70      0         321.0     6.26
ff, 1.98 V, -40 C, res and cap low         21.3      290.6     0.90      0.10      321.8     5.05
ff, 1.62 V, 85 C, res and cap low          493 k     181 k     5.65      0.92      271.4     5.49
ss, 1.62 V, -40 C, res and cap low         20.5      264.1     0.88      0         313.4     5.01
ss, 1.98 V, -40 C, res and cap high        22.1      356.5     0.69      0         320.5     5.65
sf, 1.62 V, -40 C, res and cap high        22.7      342.8     0.73      0         318.2     5.67
fs, 1.62 V, -40 C, res and cap high        25.2      430.5     0.68      0         316.2     5.50
sf, 1.98 V, 85 C, res and cap low          27.0      383.2     1.33      0.28      323.7     5.60
=========================================  ========  ========  ========  ========  ========  ========

The first three are C1 to C3, the fifth is C4 (a second DC state; the schematic netlist there
gives 54.2 Ohm, 392.6 Ohm, 0.95 %, 0.53 dB and 319.3 uA). The others meet every row. The tool's
model, which ``himsi size`` now holds at the three listed crossings, predicted 131.9, 506 and
463 Ohm for the first three figures that miss.

