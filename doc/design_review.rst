..  ======================================================================
..  design_review.rst  Design review findings and their cover
..  ======================================================================

=============
Design review
=============

1  Design under review
----------------------

The design is the concurrent 2.4 GHz and 5.2 GHz low-noise amplifier of
russet-lna on IHP SG13G2, as planned in *Dual-band LNA on SG13G2:
architecture*. The plan contains a transformer-coupled input match with the
shunt capacitors C1 and C2, a fourth-order concurrent load, a resistor-fed
1:N bias mirror, and a stacked transformer that the PDK's LVS deck extracts
as a three-terminal inductor (inductor3). Spiral models and R and C
extraction are the project's own.

The design review was made on the plan before any design work, by reviewers
who had only the requirements and the plan. Failing cases were estimated with
short scripts, and no simulator was run. Every figure in the findings below is
a hand estimate from that review and not a simulation result of this project.
The findings are those of *Design review of the dual-band LNA plan*, section 2,
and the plan has since taken in every fix listed.

2  Findings
-----------

Table 1 gives one row per finding. Severity S blocks the specification, C
blocks sign-off or CI, and M degrades margin. Step is the build step of
*Dual-band LNA on SG13G2: architecture*, section 9, that adds the cover.

.. list-table:: Table 1. Findings and their cover
   :header-rows: 1
   :widths: 6 5 30 27 22 6 9

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Step
     - Status
   * - DR1
     - S
     - Without C1 and C2 (LS 0.3 to 1 nH, k up to 0.85) the best worst-band
       S11 is -7.6 dB lossless and -8.9 dB with winding loss. The element
       values of the dissertation's chapter 5 give -8.4 dB.
     - Shunt capacitors C1 at RFIN and C2 at NS, after *Analysis of Impact
       of Transformer Coupled Input Matching on Concurrent Dual-Band Low
       Noise Amplifier*, chapter 4, equations 18 to 21. LS up to 2.5 nH and
       k up to 0.9. Better than -30 dB is then within reach.
     - Hand-analysis scan that fails when no point meets S11 at both bands
       at every corner, then the sp testbench at five corners.
     - 2, 5, 6
     - C1 and C2 are in the design point. With the drawn-path spiral model
       the hand model reaches -10.74 dB at 2.4 GHz and -8.07 dB at 5.2 GHz
       at the worst corners, 1.93 dB short at 5.2 GHz (design point study,
       section 2); listed misses in ``tests/test_design_point.py``, and the
       sp testbench is open
   * - DR2
     - C
     - With 40 fingers each and uncontacted middle diffusions, the deck sees
       40 separate X islands and extracts 80 transistors on 40 nets against
       two devices on one net.
     - Every X island is contacted and strapped on Metal1, adding a few tens
       of fF at X. In cascode_pair each X diffusion carries a Metal1 strip,
       and the strips of both rows are joined on one Metal2 piece.
     - signoff LVS of cascode_pair, and cascode_gate_open still failing LVS.
     - 1, 7
     - met for cascode_pair at 50 and 40 fingers (step 1) and at the
       design point's 60 and 30 fingers (signoff run of ``.ci/run``); the
       LNA layout follows in step 7
   * - DR3
     - S
     - The deck counts nr_r as the number of separate TopMetal2 pieces, and a
       continuous winding reads nr_r = 1. A drawn 2.5 nH, 3-turn LA then
       models as 0.48 nH, which moves both tank resonances up about 2.3
       times. LS models at 0.39 of its drawn value.
     - Every turn is a separate TopMetal2 piece joined by TopMetal1
       crossings. The schematic carries the measured w, s, d and nr_r, and
       the model rebuilds the drawn geometry with the generator's rule.
     - Test of inductance from the netlisted parameters against the drawn
       geometry for one to five turns, and signoff LVS of spiral.
     - 4
     - met: the deck reads back exactly the drawn w, s, d and nr_r
       (``test_deck_reads_the_drawn_winding``,
       ``test_netlisted_parameters_give_the_drawn_inductance``), and
       signoff LVS passes for spiral_ls, spiral_la, spiral_ln and
       transformer_t1
   * - DR4
     - C
     - inductor3 accepts LA and LB only on TopMetal1 and LC only on
       TopMetal2, and sorts the terminals by x. Pins placed otherwise do not
       match the schematic.
     - The primary's hot end (RFIN) is the LC pin on TopMetal2, placed
       between the secondary's hot end and the joined cold end.
     - signoff LVS of transformer.
     - 4
     - met: LA, LC, LB in x (``test_transformer_pins_lie_in_the_order_of_the_kit_symbol``)
       and signoff LVS of transformer_t1 passes
   * - DR5
     - S
     - A 6 mA core through a resistor-fed mirror rises 25 to 35 % at
       ff_bcs_125. With a 1:10 reference branch the supply current is 8.25
       to 8.9 mA against the 8 mA limit.
     - Core and reference together at most 5.4 mA at tt, or a bias with less
       spread. The lower current is carried into the gain and noise budgets.
     - Hand analysis prints the current at ff_bcs_125 before sizing. op
       testbench at both fast corners.
     - 2, 3, 6
     - met in the hand model with the windings' resistance in the bias
       path: 5.26 mA at tt and 6.73 mA at ff_bcs_125 with 6 % mismatch,
       against 6.35 mA nominal in ngspice there
       (``test_hand_current_follows_the_fixture_within_one_percent``,
       ``test_hand_supply_current_follows_the_whole_lna``); the op
       testbench is open
   * - DR6
     - S
     - With 8 um turns (1.78 ohm/nH on TopMetal2 and 2.43 ohm/nH on
       TopMetal1 at 5.2 GHz) and W = 100 um, NF at 5.2 GHz is 3.7 dB at tt
       and 5.0 to 5.4 dB at ss_wcs_125. The estimate is optimistic, because
       gamma was 1 and induced gate noise and substrate loss were left out.
     - Input winding loss at most 1.2 ohm/nH at 5.2 GHz, and M1 about
       200 um wide at the same current. Estimated NF is 3.4 dB at the worst
       corner.
     - Hand noise breakdown at ss_wcs_125 against the noise testbench on the
       schematic with the spiral models.
     - 2, 5, 6
     - NF at 5.2 GHz at ss_wcs_125 is 5.09 dB in the hand model with the
       drawn-path spiral model, gamma from the PDK model and winding loss at
       125 C, 0.09 dB over the limit. The winding guideline of 1.2 ohm/nH is
       not reached (LP 2.46, LSEC 3.75 at 125 C). The noise testbench is
       open
   * - DR7
     - S
     - With CN = 0.5 pF the tap and device capacitance use up CA. S21 at
       5.2 GHz at ss_wcs_125 is 6.3 dB, or 5.5 dB with spiral Q 20 % lower.
     - Tap and device capacitance included in the synthesis, with CN of 0.35
       to 0.4 pF. This gives 7.4 to 7.8 dB with 0.1 pF of CA left drawn.
     - Hand S21 at 5.2 GHz at ss_wcs_125 with the spiral models, against the
       sp testbench at that corner.
     - 2, 5, 6
     - S21 at 5.2 GHz at ss_wcs_125 is 6.12 dB in the hand model with the
       tap, the device capacitance and the spiral model at D, CN 0.378 pF
       and CA 0.100 pF drawn; the sp testbench is open
   * - DR8
     - S
     - Supply rejection was taken from the source behind the 1 nH and
       0.5 ohm harness, which filters the ripple against CDEC. With
       CDEC = 20 pF the figure is flattered by 8.8 dB at 2.4 GHz and 19.4 dB
       at 5.2 GHz.
     - The gain is read from the voltage at the block's VDD pin.
     - psr testbench printing both ratios, with one case at CDEC = 10 pF
       that shows the gap.
     - 5
     - open
   * - DR9
     - S
     - CDEC = 10 pF resonates with the 1 nH near 1.6 GHz. With slow devices
       and bcs passives psr_2g4 is about 17 to 18 dB, and the crossings were
       planned on the schematic only.
     - CDEC of at least 20 pF. Crossings are run again on the extracted
       netlist and after every change to the tank, tap, bias or CDEC.
     - Recorded crossing runs, and a test of the supply divider at 2.4 GHz
       with CDEC scaled by 0.9 against the hand value.
     - 5, 6, 8
     - CDEC 20 pF. Divider at 2.4 GHz with 0.9 CDEC is 0.31 to 0.39 and the
       harness resonance 1.07 to 1.25 GHz at the locked corners in the hand
       model; the crossing runs are open
   * - DR10
     - C
     - signoff simulates the extracted netlist only when it matches the
       schematic. A short LS or a missing CDEC in the layout alone makes pex
       refuse the netlist, which catches nothing.
     - Spec faults are planted in the design parameters that feed schematic,
       layout and models. decap_removed_lvs keeps the layout-only removal.
       LS keeps two turns or more.
     - signoff on each spec-fault copy, with lvs and pex passing and the
       named row failing with a figure.
     - 8
     - open
   * - DR11
     - C
     - Halving M1 moves S21 at 5.2 GHz by only 1.9 to 2.9 dB because Cgs
       halves too. A later gain improvement could stop the fault biting
       while the pending rule keeps its row from returning, and CI
       deadlocks.
     - A fault that does not bite is a listed miss with its figures. The hand
       analysis predicts each fault's change and aims it at the row where it
       bites hardest (S21 at 2.4 GHz falls 3.4 to 4.6 dB).
     - Predicted change printed beside the fault run's figure.
     - 8
     - predicted in the hand model: half width of M1 takes S21 at 2.4 GHz
       from 5.57 to 4.64 dB at ss_wcs_125 (weak) and S11 at 2.4 GHz from
       -11.38 to -4.71 dB at ff_bcs_m40; the fault runs are open
   * - DR12
     - M
     - Metal resistance had no temperature coefficient. Top-metal aluminium
       is about 1.39 times its 27 C resistance at 125 C and 0.73 times at
       -40 C, which moves S21 by about 2 dB and hides the NF loss at the hot
       corner.
     - Every series resistance in the models and the extractor carries its
       layer's temperature coefficient from the PDK. The coefficients of
       every metal are read into the technology module in step 1.
     - Model test that R(125 C)/R(27 C) equals 1 + 98 tc1 within 1 %, and
       spiral Q at three temperatures against the hand value.
     - 4
     - met for the spiral model (``test_resistance_follows_tc1``,
       ``test_spiral_q_and_l_follow_the_hand_estimate``); the extractor
       follows in step 8
   * - DR13
     - C
     - spec/values.csv exists only after signoff runs, and a fault whose
       build calls make repeats a full simulation pass of 3 to 4 minutes.
     - The datasheet is written after ``signoff run`` from that run, outside
       ``[[rebuilt]]``. Each fault's build remakes only what its patch
       touches.
     - ``.ci/run`` in a fresh clone with an empty build folder on 2 cores,
       with the time of each stage recorded.
     - 1 and every landing
     - recorded at each landing on 2 cores, ``.ci/run`` in a fresh clone
       with an empty HOME: step 1 install 13 s, build 1 s, tests and
       signoff 44 s; with the primitives, spirals, transformer and model
       library install 7 s, build 6 s, pytest 15 s, signoff 34 s. No
       benches of the LNA run yet
   * - DR14
     - M
     - Two-tone settling of 2 ns leaks into the IM3 bins at about -51 dBc.
     - At least 5 ns of settling before a coherent record.
     - IM3 slope check over two input levels.
     - 5
     - open
   * - DR15
     - M
     - The ranges of RM, CB and RB allowed a bias filter corner of 8 MHz.
     - Corner below 5 MHz at every corner.
     - Hand calculation of the filter corner.
     - 3
     - met in the hand model: highest corner 1.94 MHz at ff_bcs_m40, RB
       10 kOhm (``test_bias_filter_corner_below_limit_at_every_corner``),
       and with the mirror bench at every corner
       (``test_mirror_output_follows_the_hand_model``)
   * - DR16
     - M
     - The noise deck counted the load termination's noise and read NF about
       0.5 dB high at 125 C with 6 dB of gain.
     - Noiseless source and load resistors, with the source noise added as
       4kT0R at 290 K.
     - Hand NF against .noise on a static case.
     - 2, 5
     - hand NF against .noise met on the hand-model test deck within 0.1 dB
       (``test_hand_noise_figure_follows_ngspice``); the noise testbench is
       open

3  Second review cases
----------------------

Three further cases were found by reading the plan and the specification.
Each fix has been taken into the plan, and Table 2 lists them with their
cover. The supply divider of R2-2 was simulated alone in ngspice (test
``test_wire_inductance_to_cdec_triples_the_supply_gain``, deck
``tests/cases/supply_divider.cir``): the gain from VDD to VDDI at 5.2 GHz is
0.127 without the wire and 0.385 with 0.2 nH in series with CDEC, equal to
the hand values within 1 %, so the case holds. The mutual inductance of R2-3
follows from M = k (L1 L2)^0.5 = 0.02 (2 nH x 5 nH)^0.5 = 63 pH. R2-1 needs
the spiral and its layout check, and nothing was simulated for it.

.. list-table:: Table 2. Second review cases and their cover
   :header-rows: 1
   :widths: 6 31 29 19 6 9

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Step
     - Status
   * - R2-1
     - An open or shorted winding passes DRC, LVS, extraction and every row.
       With the TopVia2 left out at one crossing of LA the TopMetal2 pieces,
       and with them w, s, d and nr_r, are unchanged. Metal inside the IND
       shape is out of the deck's connectivity and the lumped model is a
       continuous winding, so all rows pass while M2 has no DC supply on
       silicon. An open secondary of T1, a missing cold-end joint or a
       primary crossing that touches the secondary pass in the same way.
     - The project's own layout check traces metal and vias inside each IND
       shape. It requires one continuous path per winding, no shorted turn,
       the cold-end joint of the transformer present, and secondary
       dimensions equal to the model's.
     - Tests of the layout check on a spiral and a transformer with an open
       turn, a shorted turn and no cold-end joint, then the check on the LNA
       layout.
     - 4, 7
     - the trace is built for the spiral and transformer cells
       (``test_trace_finds_an_open_crossing_and_a_shorted_turn``,
       ``test_trace_finds_a_broken_transformer``); the check on the LNA
       layout is not built yet and is listed in signoff/pending
   * - R2-2
     - The extractor writes no wire inductance. CDEC of 20 pF is -j1.5 ohm at
       5.2 GHz, but about 200 um of connection past the tank spirals adds
       about 0.2 nH (+j6.5 ohm), and the branch is near +j5 ohm. With
       RSUP = 12 ohm the gain from VDD to VDDI rises from 0.13 to 0.38, nearly
       10 dB. A layout that signs off at 25 dB of supply rejection gives about
       15 dB on silicon against the 20 dB limit. LS, which may be as small as
       0.5 nH, is detuned in the same way.
     - The extractor writes series inductance from a partial-inductance
       formula, and resistance, for the RF, VDDI and VSS wires, both CDEC
       connections included.
     - One wire's inductance and resistance against a hand calculation, then
       the psr and sp testbenches on the extracted netlist.
     - 8
     - not built yet; listed in signoff/pending
   * - R2-3
     - Magnetic coupling between separate spirals is modelled nowhere. T1,
       LS, LA and LN sit side by side in about 0.6 mm2, and no clearance is
       set between spirals. LA = 2 nH beside the 5 nH secondary with k = 0.02
       gives M = 63 pH. With S21 = 6 dB and a tap step-up of 2.5 the tank
       swings about 5 times the input, and LA induces about 0.16 of the input
       voltage in T1. The reflection can move by about 0.08, which turns an
       S11 of -11 dB (0.28) into 0.36 (-8.8 dB) while the signed-off netlist
       still shows -11 dB.
     - Mutual inductance of each spiral pair is computed from the drawn
       positions and winding senses and included in the extracted netlist of
       every bench.
     - Mutual inductance of one pair against a hand value, then every
       testbench on the extracted netlist with the coupling in place.
     - 8
     - the mutual inductance of two windings at their placements is built
       (``russet.models.drawn.placed_mutual``, tested for symmetry, sense,
       rotation and fall with distance); no extracted bench holds it yet,
       listed in signoff/pending

4  Review of the transformer as built
-------------------------------------

The transformer was built with three changes to the plan: the secondary has
twice the primary's turns in the same annulus, the primary crosses over on
TopMetal1 while the secondary drops to Metal5 under it, and the design point
takes every spiral and T1 from the project's own lumped model. One fresh
reviewer, with the plan, the code and the design point study, worked concrete
cases with short scripts and ngspice. The geometry rule was found sound (LSEC
is four times LP, and every secondary turn lies under a primary turn), the
crossings were found sound for LVS (the PDK's deck takes only TopMetal1 and
TopMetal2 inside the marker out of the connectivity), and the hand model's
nodes and values were found right, with the faults in Table 3.

.. list-table:: Table 3. Findings on the transformer as built
   :header-rows: 1
   :widths: 6 5 30 27 22 10

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R3-1
     - S
     - The hand model left out the capacitance between the turns of each
       winding of T1 (14.1 fF across the primary, 10.8 fF across the
       secondary). Through the model library S11 at 5.2 GHz read -9.33 dB at
       ss_wcs_m40 where the hand model read -9.89 dB.
     - Both capacitances are added to C1 and C2 in the hand model, across
       the windings as the model places them.
     - ``tests/test_design_point_spice.py`` against the model library,
       now at all five corners
     - fixed in the hand model. The difference of up to 0.8 dB in S11
       against ngspice with the model library came from the deck, which
       counted T1's capacitance between turns in C1 and C2 as well as in
       the library's inductor3; with that fixed they agree within 0.17 dB
   * - R3-2
     - M
     - The model's mutual inductance moved with temperature (3.566, 3.538
       and 3.495 nH at -40, 27 and 125 C), because the coupled inductors
       carried the tc1 that holds each winding's inductance at the band
       centre.
     - The temperature compensation moves into an inductor of its own
       outside the coupled pair.
     - ``test_transformer_mutual_inductance_holds_over_temperature``
     - fixed
   * - R3-3
     - M
     - The secondary's Metal5 dives under the primary's bridges, its own
       Metal5 crossings and their TopVia1 add about 3.7 ohm at 27 C (about
       5 ohm at 125 C), where the plan had estimated 1.8 ohm, and the model
       holds none of it. Adding 2.7 ohm took NF at 5.2 GHz at ss_wcs_125 up
       by about 0.2 dB. The bridges also add about 24 fF between the
       windings.
     - The model takes the dives, crossings and vias from w, s, d and nr_r,
       and a Metal4 strap under each dive saves about 0.9 ohm.
     - The own extractor's secondary resistance against the model's, within
       5 % (build step 8)
     - fixed in the model: the resistance follows the whole drawn path, dives,
       crossings and every via array included
       (``test_path_resistance_follows_a_hand_calculation``,
       ``test_model_follows_the_summation_on_the_lna_windings``); the
       extractor's comparison follows in step 8, and the Metal4 strap is
       left to the redrawn transformer
   * - R3-4
     - M
     - The model places half the capacitance between the stacked windings
       from RFIN to NS. Weighting the overlap by the potential along the
       drawn winding order gives about 80 fF from RFIN to NS and 16 fF from
       each to VSS instead of 143 fF, which moves S11 at 5.2 GHz by more
       than the rows miss by.
     - The split follows from the drawn winding order, written into
       inductor3.
     - A test of the split against a discretised potential integral for one
       to three primary turns
     - fixed: inductor3 holds the split of the drawn winding order through
       the fit (``test_split_follows_a_line_integral``,
       ``test_model_holds_the_grid``)
   * - R3-5
     - M
     - The design point's search accepted windings that the layout generator
       refuses: 20 of 245 two-turn primaries within the ranges had markers
       of 400.4 to 438.6 um against GFil.i (400 um).
     - The hand model refuses a winding the generator can't draw (marker
       and least inner diameter).
     - ``test_a_winding_the_generator_refuses_is_out_of_reach``
     - fixed

5  Review of the changed plan
----------------------------

The plan was changed so that the spiral model follows the drawn current path
(architecture, sections 4.1 and 4.2) and the resistor-fed bias stays (section
1.2). One fresh reviewer was given the requirements and the changed plan and
worked cases against the project's hand model and a partial-inductance
summation of the drawn windings. The four findings of *Design review of the
dual-band LNA plan*, section 4, are listed in Table 4, each with the cover that
this project gives it.

.. list-table:: Table 4. Findings on the changed plan
   :header-rows: 1
   :widths: 6 5 30 27 22 10

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R4-1
     - C
     - signoff accepts in a project's own extracted netlist only kit
       devices, resistors and capacitors, and shorts only resistors before
       the match, so an inductor in a VSS or VDDI wire splits its net and
       fails pex and every row judged on that netlist.
     - The netlist that signoff judges holds no L or K. The extractor writes
       a second netlist with the inductance, and the project's own re-run of
       the sp and psr benches on it stands in, with a pending row whose
       reason starts with 'tool:'.
     - The re-run at every locked corner, failing CI on a missed row (build
       step 8)
     - open, listed in signoff/pending
   * - R4-2
     - S
     - With the drawn-path resistance of the secondary (about 3.6 ohm more at
       DC) and k = 0.875, S11 at 5.2 GHz falls to -9.05 dB at ss_wcs_m40, S21
       at 2.4 GHz to 5.57 dB and NF at 5.2 GHz to 5.21 dB at ss_wcs_125, and a
       swarm over the tank, tap, LS and input capacitors stops at a least
       margin of -0.24 dB.
     - The secondary is redrawn for less loss, and the turn ratio and the
       coupling are searched with it, before the schematic is closed.
     - The design point re-evaluated with the corrected model, then every
       binding row on the schematic at every corner
     - T1 redrawn and the point searched again (design point study,
       sections 1.1 and 1.2, and section 6 below). With the windings'
       resistance in the bias path (section 7 below) S21 at 2.4 GHz and NF
       at 5.2 GHz are missed in the hand model, S11 at 5.2 GHz and S21 at
       2.4 GHz through the model library in ngspice, and S11 at both bands
       is short of 0.3 dB, so the four stay in signoff/pending with their
       figures
   * - R4-3
     - S
     - CDEC fed by a VDDI and a VSS strap of 100 x 10 um on TopMetal2, 25 um
       apart, has 0.065 nH of self inductance in each and 0.026 nH between
       them. The sum of the selves (0.131 nH) against the loop (0.078 nH)
       moves the supply divider at 5.2 GHz from -19.9 to -11.6 dB, more than
       the 4.7 dB margin of psr_5g2.
     - The extractor writes the whole partial-inductance matrix of each
       loop's wires, the VSS return included.
     - A test of the two-strap case against the loop formula, in the
       extractor step
     - the partial-inductance module holds the case
       (``test_two_strap_loop_follows_the_loop_formula``); the extractor
       is not built yet, listed in signoff/pending
   * - R4-4
     - C
     - At the filament density that settles the summation within 0.1 %, the
       grid of about 160 geometries that a 1 % fit needs takes 13 to 21
       minutes on one core, which does not fit CI.
     - The grid is computed once outside CI into tests/cases/ by its
       committed command. CI holds the fit to that grid and recomputes only
       the LNA's windings.
     - The CI stage times of the model step
     - fixed: ``python3 -m russet.models.fit --grid`` writes
       tests/cases/spiral_grid.csv, and ``tests/test_drawn.py`` holds the
       fit to it and recomputes the LNA's windings and two grid rows

6  Review of the redrawn transformer
------------------------------------

The plan for T1's redraw (architecture, section 1.2) compared four
arrangements by the loss of their drawn path and chose Metal4 tied under the
secondary's Metal5 dives and crossings, with TopVia1 pads of one turn, to be
searched with the primary's spacing and with one, two and three primary turns.
One fresh reviewer was given the requirements and that plan before the
arrangement was built. It had not reported after an hour, so a second fresh
reviewer was given the same plan while the arrangement was being built in the
work tree. Both reported, each worked its cases with the project's hand model
and short scripts of its own, and both sets of findings are listed, Table 5
for the first reviewer and Table 6 for the second. Where the two found the
same fault, the second's row names the first's.

.. list-table:: Table 5. Findings of the first reviewer on the redrawn transformer
   :header-rows: 1
   :widths: 6 5 30 27 22 10

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R5-1
     - S
     - Less loss in the secondary damps the match less at the fast cold
       corner. At the -0.055 dB point of the first search, the redrawn T1
       alone takes S11 at 5.2 GHz at ff_bcs_m40 from +0.048 to -0.327 dB
       while S21 at 2.4 GHz and NF at 5.2 GHz gain about 0.16 and 0.11 dB.
       Searched again it reaches only +0.009 and +0.007 dB, four rows tied
       within 0.02 dB.
     - Rank the arrangements by their searched margin, try a control that
       sets the 5.2 GHz match apart from the loss (the M1 and RREF steps
       of earlier runs), and keep the four rows pending meanwhile.
     - Runs 27 to 37 of the design point study, section 1.1, and
       ``test_committed_point_holds_its_margin_at_the_worst_corner``
     - open: the redrawn T1 gains about 0.06 dB of searched margin (run 28
       against run 27) and reaches +0.006 dB at the committed point; the
       estimated arrangements were not searched, and the M1 and RREF steps
       were not repeated with the redrawn T1; the four rows are listed
       misses of that test and stay in signoff/pending
   * - R5-2
     - C
     - With the primary's spacing searched, a secondary narrower than TM1.a
       (w = 6 um, s = 4 um gives 1.0 um turns) raises a LayoutError that the
       search cost does not catch, and the search stops. A spacing off the
       5 nm grid is refused the same way.
     - Report the generator's refusal as out of reach, and round the
       spacing in ``apply()``.
     - ``test_secondary_that_does_not_fit_the_wider_spacing_is_out_of_reach``
       and ``test_spacing_off_the_grid_is_rounded_and_drawn``
     - fixed: ``solve_inner_diameter`` raises UnreachableError for a
       geometry the generator refuses, and ``apply()`` rounds the spacing
       to 0.01 um
   * - R5-3
     - C
     - A 6.4 um dive holds a 13 x 13 Via4 array. The kit's full deck with
       its extra rules asks for V4.b1 (0.29 um) in arrays of more than
       three rows and columns, and for the V4.c1 and M5.c1 end caps.
     - A Via4 tie at the array space V4.b1 and the end-cap enclosure.
     - The kit's run_drc.py, extra rules included and density left out,
       on transformer_t1 and transformer_balun, once outside CI
     - fixed: the ties are drawn at 0.19 um cuts, 0.29 um space and
       0.05 um enclosure; both cells passed with no violation (45.7 and
       47.7 s on two cores)
   * - R5-4
     - C
     - The model and the layout can drift apart unseen by LVS, which
       measures TopMetal2 only. One pad ratio feeds every via stack and
       the model, and a Metal4 leg added in series would double the
       Metal5 resistance instead of halving it.
     - One pad ratio for each via stack, read by the generator and the
       model alike, and Metal4 as a tied layer of the Metal5 leg.
     - ``test_via_arrays_follow_the_drawn_cuts`` and
       ``test_model_holds_the_grid`` over the grid recomputed from the
       redrawn cells, ``test_metal4_is_tied_under_every_metal5_piece`` and
       ``test_metal4_tied_under_a_leg_halves_its_squares``
     - fixed: ``Stack`` carries its pad ratio (TopVia2 half a turn,
       TopVia1 one turn), and a Metal5 leg of the path names Metal4 as the
       layer tied under it

.. list-table:: Table 6. Findings of the second reviewer on the redrawn transformer
   :header-rows: 1
   :widths: 6 5 30 27 22 10

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R6-1
     - S
     - The same as R5-1: at the -0.055 dB point the redrawn T1 takes S11 at
       5.2 GHz at ff_bcs_m40 to -0.324 dB, and searched from the design
       file it reaches +0.006 dB.
     - As R5-1.
     - As R5-1
     - open, as R5-1
   * - R6-2
     - C
     - Neither the turn ratio nor the coupling is searched. The secondary
       keeps twice the primary's turns, and the spacing moves k only from
       0.8726 to 0.8710 between 2.0 and 3.5 um, so what it changes is the
       secondary's width.
     - Search a second derivation rule, or record that the ratio stays
       at 2.
     - Runs 34 to 37 of the design point study, with the turn ratio and the
       coupling of the drawn T1 searched as ideal scale factors
       (``--free-t1``), and ``test_free_t1_scales_the_secondary_and_the_coupling``
     - studied: the searches kept both factors within 0.4 % of 1 (design
       point study, section 1.1), so no second rule was drawn and the ratio
       stays at 2
   * - R6-3
     - C
     - No acceptance rule. The search leaves out k_min, the current and
       supply rejection at 100 MHz, and the point loses margin when it is
       rounded and again in ngspice.
     - Accept a point only after rounding and a full evaluation, every row
       with 0.3 dB in the hand model and in ngspice at all five corners, or
       keep the row pending.
     - ``test_committed_point_holds_its_margin_at_the_worst_corner`` and
       ``test_ngspice_row_holds_the_margin_at_its_worst_corner``, with the
       design point study's section 2.1
     - fixed as a rule: both tests judge the rounded point at every corner,
       and the four rows short of the margin are their listed misses
   * - R6-4
     - C
     - The same as R5-2 for a spacing off the 5 nm grid.
     - As R5-2.
     - As R5-2
     - fixed, as R5-2
   * - R6-5
     - M
     - The same as R5-3 for the Via4 space of V4.b1.
     - As R5-3.
     - As R5-3
     - fixed, as R5-3

7  Repairs from a new user and a mutation probe
----------------------------------------------

A chip team that adopted the library reported cases that it accepted and
got wrong, and a mutation probe of the test suite found changes to the
product code that left every test passing. The hand model's bias path was
also found to leave the windings out of M1's current (*Dual-band LNA on
SG13G2: architecture*, section 1.2). Table 7 lists each case with its fix and
the test that covers it. Each test of a mutant was run on a copy of the
project with the mutant applied and failed there, and passes on the
project.

.. list-table:: Table 7. Repairs and their cover
   :header-rows: 1
   :widths: 6 30 30 28 6

   * - ID
     - Case
     - Fix
     - Covered by
     - Status
   * - U-1
     - The bias deck of the device values held LS and LA as DC shorts, and
       the ngspice comparison bypassed every winding with 1 H. With the
       model library's windings in the bias path the current is 5 to 6 %
       lower (6.73 against 7.21 mA worst case at ff_bcs_125).
     - LS and LA are the model library's inductor2 in the bias deck, with
       the harness resistance. The hand current divides the mirrored ratio
       by 1 + (gm1 + gmb1) R_LS and corrects the drain-voltage step with the
       mean gds / I of M3 and M1. No deck bypasses a winding.
     - ``test_hand_supply_current_follows_the_whole_lna`` (1 % at tt and
       ff_bcs_125), ``test_hand_current_follows_the_fixture_within_one_percent``,
       ``test_fixture_winding_resistance_follows_the_model_library``,
       ``test_deck_holds_no_winding_bypass``
     - fixed; the design point now misses S21 at 2.4 GHz and NF at 5.2 GHz
       in the hand model (design point study, section 2)
   * - U-2
     - ``guard_ring`` with a strip at a clearance of 0.33 to 0.36 um fails
       pSD.b in the PDK's DRC.
     - The least clearance with a strip is pSD.b + 2 pSD.c1 (0.37 um), and
       a smaller one is refused with the rules named.
     - ``test_strip_just_below_its_least_clearance_is_refused``,
       ``test_least_strip_clearance_takes_the_larger_rule``, and
       guard_ring_least in signoff DRC
     - fixed
   * - U-3
     - No cell judged the least sizes that each generator accepts.
     - Seven cells at the least sizes, options on (cascode_pair_least,
       guard_ring_least, bias_mirror_least, mim_array_least,
       rppd_resistor_least, spiral_least, transformer_least), in
       signoff/lna.toml.
     - signoff DRC and LVS of each,
       ``test_least_cells_sit_at_the_limits_the_library_states``
     - met in DRC and LVS; pex of the two inductor cells waits for the own
       extractor
   * - U-4
     - ``m1_fingers = true`` wrote ``ng=True`` into the netlist, and
       ``strip = "false"`` drew a strip.
     - One table of parameter kinds and units. A bool for a whole number,
       or anything but a bool for a bool, is refused with the parameter's
       name, also from the command line.
     - ``test_bool_for_a_whole_number_is_refused``,
       ``test_other_kinds_for_a_bool_are_refused``,
       ``test_command_refuses_a_wrong_kind_by_its_name``
     - fixed
   * - U-5
     - ``rppd_resistor(width=0.5, length=0.5, segments=16)`` reported
       6302 ohm, and its netlist simulated 4203 ohm.
     - The netlist carries one rppd for each drawn segment in series, which
       simulates every segment's end contacts, and the schematic of the
       rppd_resistor cell does the same for RM.
     - ``test_reported_resistance_agrees_with_ngspice_on_the_written_netlist``
       (1 % over a grid of 83 sizes),
       ``test_schematic_simulates_the_drawn_resistance``
     - fixed
   * - U-6
     - The spiral's reading gave Q = 11.5 at 5.2 GHz where ngspice on the
       same subcircuit gave 8.1, because it left out the substrate branch.
     - The readings in place (winding and shunt cell, LB and SUB grounded)
       are reported at 1, 2.4, 5.2 and 8 GHz, and the series figures are
       named as such. The nodal solver moved to ``russet.network`` and the
       readings to ``russet.models.reading``, so the model package needs
       nothing from the hand analysis.
     - ``test_single_ended_readings_follow_ngspice`` (2 %),
       ``test_series_figures_follow_ngspice``
     - fixed; the model's frequency range is stated in *Layout primitives*,
       section 8.1
   * - U-7
     - The primitives datasheet called a mirror's output an even multiple
       of its reference and said sizes are rounded to the grid, but a 2:6
       mirror was accepted and an off-grid size refused.
     - The text says an odd ratio with an even output count is drawn
       mirror-symmetric, a size given off the grid is refused by name, and
       a size the library solves is rounded and returned as drawn.
       ``--list`` prints every parameter with its unit and default.
     - ``test_odd_and_even_ratios_draw_a_mirror_symmetric_row``,
       ``test_off_grid_size_is_refused_by_its_name``,
       ``test_command_lists_every_parameter_with_its_unit_and_default``,
       ``test_every_parameter_has_a_unit_entry``
     - fixed
   * - M-1
     - The drawn-diameter tolerance of the design point doubled from 0.5 to
       1 %.
     - A test with LS at 122.0 um (0.8 % high) and 120.3 um.
     - ``test_drawn_inner_diameter_just_past_the_tolerance_is_refused``
     - caught
   * - M-2
     - The arguments of the ladder call in the spiral model study swapped.
     - A test that calls the study and rebuilds each ladder row.
     - ``test_study_ladder_rows_follow_the_skin_factor_of_their_layer``
     - caught
   * - M-3
     - The turn widths of the winding-loss table changed.
     - A test that pins the widths and the loss at each.
     - ``test_loss_table_holds_the_loss_at_its_five_widths``
     - caught
   * - M-4
     - guard_ring's default ring width changed from 0.5 um.
     - A test that measures the drawn ring.
     - ``test_guard_ring_is_drawn_half_a_micron_wide_by_default``
     - caught
   * - M-5
     - The check of a VIA entry's FROM and TO layers dropped from the
       technology module.
     - A stack file without FROM or TO must raise KitError.
     - ``test_via_without_its_layers_is_a_kit_error``
     - caught
   * - M-6
     - The shape check of ``filament_self`` dropped.
     - Widths and thicknesses of unequal length must raise ModelError.
     - ``test_filament_self_refuses_sizes_of_unequal_length``
     - caught
   * - M-7
     - ``--write`` of the device values into a folder whose parent is
       missing.
     - A test writes into two missing folders.
     - ``test_write_makes_the_missing_folders_of_the_fixture``
     - caught
   * - M-8
     - The loop guard of a winding's links dropped.
     - A winding whose links loop must raise LayoutError, with the walk
       bounded by a count of steps.
     - ``test_winding_whose_links_loop_is_refused``
     - caught

8  Review of the bias levers and the gate resistance
----------------------------------------------------

The plan was changed so that the windings' resistance lies in the bias path,
RREF and the fingers of M1 and M2 become levers of the closing search, and the
drawn gate resistance of M1 and M2 is carried from the closing search on
(*Dual-band LNA on SG13G2: architecture*, sections 1.2 and 4.2). One fresh
reviewer worked cases on the committed-point deck with the kit's models at
ss_wcs_125 and ff_bcs_m40, on a single-transistor gate-impedance deck and on a
nodal RC of M1's drawn gate. The three findings of *Design review of the
dual-band LNA plan*, section 5, are listed in Table 8, each with the cover
that this project gives it.

.. list-table:: Table 8. Findings on the bias levers and the gate resistance
   :header-rows: 1
   :widths: 6 5 30 27 22 10

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R7-1
     - S
     - The gate's real part is 41.1 ohm with rfmode = 1 and 0.42 ohm with
       rfmode = 0. A 41 ohm resistor on the default mode adds 0.90 dB of NF
       at 5.2 GHz, while the RF mode with rgo and rshg set to 0 still adds
       0.95 dB of NF and costs 0.45 dB of S21 at 5.2 GHz at ss_wcs_125, six
       times the least margin of 0.17 dB.
     - The four variants (default, default with the drawn gate resistance,
       RF, RF without its gate terms) at every corner, the parameters in
       which the two model cards differ, and which of them carry the
       penalty, one at a time (*Transistor model modes*). On the present
       deck with M1 and M2 in the RF mode, M1's gate is 40.6 ohm (41.1 ohm
       is M2's), and without rgo and rshg NF at 5.2 GHz rises by 1.12 dB and
       S21 falls by 1.16 dB. The substrate resistances (rbulko, rwello)
       carry most of it and the charge offsets (dlq, dwq) the rest.
     - ``python3 -m russet.analysis.model_modes`` and
       tests/test_model_modes.py
     - open; the default card with RG1 and RG2 is taken for the drawn pair
       (*Transistor model modes*, section 4), and the RF card's substrate
       resistances and charge offsets, which the kit does not settle for
       the drawn pair (NF +1.12 dB and S21 -1.16 dB at 5.2 GHz at
       ss_wcs_125 with M1 and M2 in the RF mode), stay an open risk, listed
       in signoff/pending
   * - R7-2
     - S
     - The drawn gate of M1 (60 fingers of 4 um, both ends contacted, Metal1
       bars) has 2.3 ohm fed at the centre of its bar and 3.05 ohm fed at
       one end at 27 C, which takes about 0.10 dB off S21 at 2.4 GHz and
       puts NF at 5.2 GHz at 5.07 dB, and the plan first counted it at
       extraction.
     - cascode_pair, guard_ring and bias_mirror report the gate resistance
       of each device from the drawn poly, contacts, Metal1 bars and straps
       at the temperature asked (*Layout primitives*, section 9). The hand
       model and the ngspice deck of the design point carry RG1 and RG2 with
       their thermal noise at every corner, fed at both ends as the design
       file states, and the LVS schematic holds devices only. The reported
       figure is 3.45 ohm fed at one end and 1.38 ohm at both ends at 27 C,
       above the reviewer's because it narrows the bars by Metal1's line
       width delta.
     - ``test_two_finger_gate_follows_the_hand_calculation``,
       ``test_lna_pair_gate_follows_the_nodal_network``,
       ``test_drawn_gate_costs_the_same_in_hand_and_ngspice``,
       ``test_deck_holds_the_drawn_gate_resistance_of_m1_and_m2``
     - fixed; with RG1 and RG2 the design point misses S21 at 2.4 GHz by
       0.25 dB and NF at 5.2 GHz by 0.10 dB in the hand model (design point
       study, section 1.3)
   * - R7-3
     - M
     - The quoted RF-mode penalty named no corner or deck, and did not match
       the reviewer's runs (NF +1.87 dB, S21 -1.72 and -1.32 dB at
       ss_wcs_125).
     - The architecture names the corner and the deck behind each figure,
       and the model study prints every figure with the command that made it
       at all five corners.
     - *Transistor model modes*, section 2
     - fixed

9  Upkeep
---------

This table is updated when a covering test or run lands, and the row's status
changes with it. Every open item has a row in ``signoff/pending``, the
project's list of what is unmet.
