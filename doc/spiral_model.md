<!-- ======================================================================
     spiral_model.md  Lumped model of the spirals and the stacked transformer
     ====================================================================== -->

# Spiral and transformer model

Every spiral of the LNA is simulated with the project's own lumped model, written as SPICE subcircuits to build/models/inductors.lib by `python3 -m russet.models.spiral build/models/inductors.lib`. The model is an estimate, because no field solver is installed. Its element values follow from the four instance parameters that the kit's LVS deck measures and from the kit's metal stack, and the same expressions are evaluated by the Python side in russet/models/spiral.py, which the tests hold equal to ngspice within 1e-5. Every table of sections 2 to 6 is printed by `python3 -m russet.models.spiral --study` from the design point in designs/lna.toml at the time of the run.

## 1 Model

### 1.1 Cells

The library holds four subcircuits. Each takes w, s, d and nr_r in metres as the netlist gives them (w=14.9u), and each defaults them to -1, which the parameter checks refuse. The nodes are in the order in which the kit's symbols (sg13g2_pr/inductor.sym and inductor3.sym) netlist their pins, which is also the x order in which the kit's LVS deck sorts the terminals.

| Cell | Nodes | Contents |
|---|---|---|
| inductor2 | LA LB SUB | spiral on TopMetal2 between LA and LB |
| inductor3 | LA LC LB SUB | stacked transformer, primary from LC to LB on TopMetal2, secondary from LA to LB on TopMetal1 |
| inductor2_shunt | LA LB SUB | oxide and substrate branches of an inductor2 |
| inductor3_shunt | LA LC LB SUB | oxide and substrate branches of an inductor3 |

The series cells hold no element to SUB. The shunt branches are a separate cell, because signoff counts only explicit C elements towards the wiring capacitance and Magic counts the spiral's capacitance to the substrate (architecture, section 4.1). A schematic therefore instantiates both cells on the same nodes before layout, and the extractor writes the shunt branches after layout.

### 1.2 Drawn geometry

The model rebuilds the drawn winding from the measured parameters with the rule of `russet.layout.spiral.drawn()`. That rule is the identity today (d is the inner diameter across flats), and the model writes it once as expressions. A test compares the two for one to five turns, together with the inductance from the netlisted parameters against the inductance of the drawn winding. If the generator's rule changes, that test fails until the expressions follow it.

The secondary of inductor3 is `winding.stacked_secondary()` of the primary. It has twice the primary's turns at the same spacing and inner diameter, and its width fills the primary's annulus, rounded down onto the 5 nm grid. With w = 2 w2 + s, every secondary turn lies under a primary turn.

### 1.3 Series branch

Each winding is a main inductor in series with a skin-effect ladder. The elements of inductor2 are listed below, and inductor3 holds one such branch for each winding, prefixed p and s. In inductor3 the main inductor is split into a coupled part (Lpri or Lsec) of L_sheet - 2 R_dc L_ladder(f_c) without tc1 and a separate inductor (Lphold or Lshold) of R_dc L_ladder(f_c) with tc1 = -tc1_metal, which is placed in series outside the coupled pair.

| Element | Nodes | Value |
|---|---|---|
| Lmain | LA n1 | L_sheet - R_dc L_ladder(f_c), tc1 = -tc1_metal R_dc L_ladder(f_c) / Lmain |
| R0 | n1 n2 | R_dc = R_sheet x length / w, tc1 of the metal |
| R1, L1 | n2 n3, in parallel | a1 R_dc and a1 R_dc tau1, tc1 of the metal |
| R2, L2 | n3 n4, in parallel | a2 R_dc and a2 R_dc tau2, tc1 of the metal |
| R3, L3 | n4 LB, in parallel | a3 R_dc and a3 R_dc tau3, tc1 of the metal |
| Cturns | LA LB | sidewall capacitance between turns |
| Cunder | LA LB | overlap of the crossings |

L_sheet is the current-sheet expression of Mohan et al. with the octagonal coefficients of winding.py, and the length is n times the octagon perimeter at the mean diameter. Leads, crossings and vias are not counted, as in the winding-loss estimate (design point, section 6.1). The resistances carry ngspice's tc1 at the default TNOM of 27 C, so R(125 C) / R(27 C) = 1 + 98 tc1. The ladder's inductors carry the same tc1, so the ladder's impedance scales as a whole and its skin depth stays at its 27 C value, as in winding.resistance.

A ladder that follows the rise of resistance with frequency must carry inductance of its own. L_ladder(f_c) is that inductance per ohm of R_dc at the band centre f_c = sqrt(2.4 x 5.2) GHz = 3.533 GHz, and it is taken off the main inductor. The main inductor's negative tc1 (in inductor3 that of Lphold and Lshold) follows the ladder's rise, so the total inductance at f_c equals L_sheet at every temperature. Away from f_c the ladder moves the total, by at most 1.5 % in either band for the LNA windings (section 4) and by much more below 1 GHz (section 5).

### 1.4 Capacitance between turns and windings

The capacitance between adjacent turns is the sidewall plate e t l / s for each pair of turns, where l is the perimeter along the gap and e the permittivity of the dielectric that embeds the metal in the stack file. The pairs are weighted by (1/n)^2, which holds for a potential that falls evenly turn by turn. Each of the n - 1 crossings adds a w x w overlap across the oxide to the next metal below (2.8 um to TopMetal1 under TopMetal2, 0.85 um to Metal5 under TopMetal1).

The capacitance between the stacked windings of inductor3 is the secondary's area across the 2.8 um of oxide between TopMetal1 and TopMetal2, at 12.96 aF/um2 (the process specification gives CATOPMET2 = 13 aF/um2). Half of it is placed between the hot ends LC and LA. The half at the cold ends falls away, because they are joined at LB.

### 1.5 Coupling

The coupling k is an expression of the geometry. The current-sheet expression rests on the geometric mean distance of the current sheet across its annulus. For the mutual inductance of two windings in the same annulus the sheet's own GMD, a exp(-3/2) for an annulus of width a, is replaced by the GMD of two strips of width a at the distance h between the mid-planes of the two metals (5.3 um). The mutual inductance is therefore the current-sheet expression of the primary with n_p n_s in place of n^2 and with ln(c2 / fill) reduced by

    shift = ln(1 + (h/a)^2) / 2 + 2 (h/a) atan(a/h) - (h/a)^2 / 2 ln(1 + (a/h)^2)

and k = M / sqrt(L_p L_s). A test compares the shift with a numerical double integral of ln(distance) across the two strips. The K element between Lpri and Lsec is M / sqrt(Lpri Lsec). Lpri and Lsec carry no tc1, and the temperature compensation sits in Lphold and Lshold outside the coupled pair, so the mutual inductance stays at M and the series windings couple with exactly k at f_c at every temperature.

### 1.6 Shunt cells

Each shunt branch is an oxide capacitor from the winding end to an inner node, and from there a substrate resistor in parallel with a silicon capacitor to SUB. The oxide capacitance is the winding's area over the dielectrics below its metal (11.63 um at er 4.18 under TopMetal2), half at each end, as in `design_point.shunt_capacitance`. The substrate is taken as a disc of the winding's outer diameter D on a half space of the kit's substrate resistivity (RSBLK, 50 ohm cm, process specification section 2.13). That gives R = rho / 2D and C_si = 2 D e_si with e_si = 11.9, so R C_si = rho e_si and the branch turns from resistive to capacitive near 3 GHz. Each branch takes its share of R and C_si by its oxide capacitance. The substrate resistor has no temperature coefficient, because the kit gives none.

In inductor3_shunt the secondary screens the primary from the substrate. The secondary's area is placed half at LA and half at LB over the dielectrics below TopMetal1 (6.83 um at er 4.23), and only the primary's area beyond the secondary's (its share over the secondary's gaps) is placed half at LC and half at LB.

### 1.7 Parameter checks

The Python side refuses a missing parameter, a value that is no number, and the geometries that `russet.layout.spiral.drawn()` and `winding.stacked_secondary()` refuse. The subcircuits carry the same checks as parameters that must not be negative (nr_r whole within 1e-6 and at least 1, w from TM2.a to Slt.c.TM2, s at least TM2.b, d from the kit's least inner diameter to 300 um, and the same rules on TopMetal1 for the secondary). A failed check turns every later value into NaN, and ngspice stops on the first element with "unknown parameter (-nan)" and a non-zero exit status. A line without one of the four parameters fails the same way, because its default of -1 is refused.

## 2 Skin-effect ladder

The ladder is fitted when the library is written, to winding.skin_factor of each metal over 0.1 to 10 GHz. The weights a_k are a least-squares fit in relative error, the three corner frequencies are searched for the smallest largest error, and the generator refuses a fit worse than 1.5 %. Each branch's time constant is tau_k = 1 / (2 pi f_k) for its corner f_k. The fit and its error against winding.resistance are listed below.

| Layer | Corners (GHz) | Weights a1 / a2 / a3 | Largest error | At 2.4 GHz | At 5.2 GHz | L_ladder(f_c) |
|---|---|---|---|---|---|---|
| TopMetal2 | 0.089 / 1.032 / 7.739 | 0.2822 / 0.6089 / 2.3907 | 0.87 % | -0.24 % | +0.01 % | 48.39 pH/ohm |
| TopMetal1 | 0.087 / 1.005 / 7.774 | 0.1733 / 0.3586 / 1.3549 | 0.66 % | -0.20 % | -0.03 % | 27.43 pH/ohm |

## 3 LNA windings

The instance parameters and the element values at 27 C are listed below. T1 is one inductor3 on the primary's parameters, and lsec is its secondary. For T1 the Lmain column holds the coupled parts Lpri and Lsec.

| Winding | Cell | w (um) | s (um) | d (um) | Turns | L_sheet (nH) | Lmain (nH) | R_dc (ohm) | Cturns (fF) | Cunder (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| lp (T1) | inductor3 | 14.9 | 2.1 | 229.78 | 2 | 2.0660 | 1.9421 | 1.2803 | 11.24 | 2.88 |
| lsec (T1) | inductor3 | 6.4 | 2.1 | 229.78 | 4 | 8.2641 | 7.7288 | 9.7552 | 5.62 | 5.25 |
| ls | inductor2 | 12.3 | 2.1 | 114.11 | 2 | 0.9460 | 0.9056 | 0.8346 | 6.05 | 1.96 |
| la | inductor2 | 14.1 | 2.1 | 214.86 | 3 | 4.0500 | 3.9519 | 2.0270 | 9.98 | 5.16 |
| ln | inductor2 | 16.2 | 2.1 | 271.61 | 3 | 5.1999 | 5.0939 | 2.1898 | 12.39 | 6.81 |

T1 has a coupling of k = 0.853 and 143.9 fF between LC and LA.

The shunt cells at the same windings hold the branches below (oxide C, substrate R, silicon C).

| Winding | LA branch | LC branch | LB branch |
|---|---|---|---|
| T1 | 60.9 fF, 1865 ohm, 28.2 fF | 5.8 fF, 19616 ohm, 2.7 fF | 66.7 fF, 1703 ohm, 30.9 fF |
| ls | 18.3 fF, 2985 ohm, 17.6 fF | | 18.3 fF, 2985 ohm, 17.6 fF |
| la | 58.2 fF, 1624 ohm, 32.4 fF | | 58.2 fF, 1624 ohm, 32.4 fF |
| ln | 83.1 fF, 1326 ohm, 39.7 fF | | 83.1 fF, 1326 ohm, 39.7 fF |

## 4 Inductance, resistance and Q against frequency

The readings are taken between LA and LB of the series cell, without the shunt cell. L, R and Q include the capacitance between turns, and the series values are those of the series branch alone, which is what the winding-loss estimate (design point, section 6) computes as Q hand.

The spirals at 27 C are listed below.

| Winding | f (GHz) | L (nH) | R (ohm) | Q | L series (nH) | R series (ohm) | Q series | Q hand |
|---|---|---|---|---|---|---|---|---|
| ls | 0.5 | 1.0230 | 1.168 | 2.75 | 1.0229 | 1.168 | 2.75 | 2.52 |
| ls | 1.0 | 0.9900 | 1.348 | 4.61 | 0.9897 | 1.347 | 4.62 | 4.43 |
| ls | 2.4 | 0.9575 | 1.680 | 8.60 | 0.9558 | 1.674 | 8.61 | 8.50 |
| ls | 5.2 | 0.9445 | 2.215 | 13.93 | 0.9369 | 2.180 | 14.05 | 14.18 |
| ls | 10.0 | 0.9494 | 2.993 | 19.93 | 0.9218 | 2.821 | 20.53 | 20.89 |
| la | 0.5 | 4.2394 | 2.840 | 4.69 | 4.2369 | 2.836 | 4.69 | 4.45 |
| la | 1.0 | 4.1664 | 3.288 | 7.96 | 4.1562 | 3.272 | 7.98 | 7.81 |
| la | 2.4 | 4.1316 | 4.181 | 14.90 | 4.0740 | 4.065 | 15.11 | 14.99 |
| la | 5.2 | 4.3080 | 6.056 | 23.24 | 4.0281 | 5.294 | 24.86 | 25.00 |
| la | 10.0 | 5.2398 | 11.814 | 27.87 | 3.9913 | 6.851 | 36.61 | 36.82 |
| ln | 0.5 | 5.4071 | 3.070 | 5.53 | 5.4018 | 3.064 | 5.54 | 5.29 |
| ln | 1.0 | 5.3359 | 3.563 | 9.41 | 5.3146 | 3.534 | 9.45 | 9.28 |
| ln | 2.4 | 5.3473 | 4.599 | 17.53 | 5.2258 | 4.392 | 17.94 | 17.81 |
| ln | 5.2 | 5.7895 | 7.156 | 26.43 | 5.1762 | 5.719 | 29.57 | 29.71 |
| ln | 10.0 | 8.4051 | 19.835 | 26.62 | 5.1365 | 7.401 | 43.61 | 43.76 |

The spirals at 125 C are listed below.

| Winding | f (GHz) | L (nH) | R (ohm) | Q | L series (nH) | R series (ohm) | Q series | Q hand |
|---|---|---|---|---|---|---|---|---|
| ls | 0.5 | 1.0516 | 1.603 | 2.06 | 1.0515 | 1.603 | 2.06 | 1.84 |
| ls | 1.0 | 1.0062 | 1.850 | 3.42 | 1.0060 | 1.849 | 3.42 | 3.23 |
| ls | 2.4 | 0.9611 | 2.305 | 6.29 | 0.9595 | 2.297 | 6.30 | 6.20 |
| ls | 5.2 | 0.9410 | 3.040 | 10.12 | 0.9336 | 2.991 | 10.20 | 10.33 |
| ls | 10.0 | 0.9398 | 4.105 | 14.39 | 0.9128 | 3.871 | 14.82 | 15.22 |
| la | 0.5 | 4.3090 | 3.897 | 3.47 | 4.3064 | 3.892 | 3.48 | 3.24 |
| la | 1.0 | 4.2060 | 4.513 | 5.86 | 4.1957 | 4.490 | 5.87 | 5.69 |
| la | 2.4 | 4.1406 | 5.739 | 10.88 | 4.0829 | 5.579 | 11.04 | 10.92 |
| la | 5.2 | 4.2982 | 8.309 | 16.90 | 4.0199 | 7.265 | 18.08 | 18.22 |
| la | 10.0 | 5.2008 | 16.156 | 20.23 | 3.9695 | 9.402 | 26.53 | 26.83 |
| ln | 0.5 | 5.4823 | 4.214 | 4.09 | 5.4769 | 4.205 | 4.09 | 3.85 |
| ln | 1.0 | 5.3787 | 4.890 | 6.91 | 5.3573 | 4.851 | 6.94 | 6.77 |
| ln | 2.4 | 5.3571 | 6.312 | 12.80 | 5.2354 | 6.027 | 13.10 | 12.98 |
| ln | 5.2 | 5.7777 | 9.817 | 19.23 | 5.1674 | 7.849 | 21.51 | 21.65 |
| ln | 10.0 | 8.3380 | 27.058 | 19.36 | 5.1129 | 10.157 | 31.63 | 31.89 |

In both bands and at -40, 27 and 125 C, the series Q of every LNA winding lies within 1.7 % of the winding-loss estimate and the series inductance within 1.5 % of L_sheet, the largest differences being those of ls at 125 C. At 5.2 GHz the capacitance between turns puts the two-terminal inductance of ln 11.3 % and that of la 6.4 % above L_sheet, and it lowers the two-terminal Q. Below 1 GHz the ladder's own inductance raises L and Q above the current-sheet values (section 1.3).

The series windings of T1 at 27 C and 125 C are listed below. The coupling is that of the series windings.

| Winding | f (GHz) | L 27 C (nH) | R 27 C (ohm) | Q 27 C | Q hand 27 C | L 125 C (nH) | R 125 C (ohm) | Q 125 C | Q hand 125 C |
|---|---|---|---|---|---|---|---|---|---|
| lp | 0.5 | 2.1840 | 1.791 | 3.83 | 3.59 | 2.2280 | 2.458 | 2.85 | 2.62 |
| lp | 1.0 | 2.1331 | 2.067 | 6.49 | 6.31 | 2.1581 | 2.836 | 4.78 | 4.60 |
| lp | 2.4 | 2.0811 | 2.568 | 12.22 | 12.10 | 2.0868 | 3.524 | 8.93 | 8.82 |
| lp | 5.2 | 2.0522 | 3.344 | 20.05 | 20.19 | 2.0470 | 4.589 | 14.57 | 14.71 |
| lp | 10.0 | 2.0290 | 4.327 | 29.46 | 29.74 | 2.0152 | 5.939 | 21.32 | 21.67 |
| lsec | 0.5 | 8.8006 | 12.146 | 2.28 | 2.13 | 8.9952 | 16.550 | 1.71 | 1.56 |
| lsec | 1.0 | 8.5641 | 13.389 | 4.02 | 3.89 | 8.6730 | 18.244 | 2.99 | 2.86 |
| lsec | 2.4 | 8.3302 | 15.570 | 8.07 | 7.99 | 8.3541 | 21.216 | 5.94 | 5.86 |
| lsec | 5.2 | 8.2042 | 18.903 | 14.18 | 14.28 | 8.1825 | 25.758 | 10.38 | 10.48 |
| lsec | 10.0 | 8.1042 | 23.148 | 22.00 | 22.28 | 8.0462 | 31.541 | 16.03 | 16.35 |

The coupling of the series windings is 0.8467, 0.8532 and 0.8592 at 2.4 GHz, f_c and 5.2 GHz at 27 C, and 0.8444, 0.8532 and 0.8614 at 125 C. With the capacitances included, T1 driven at one winding with the other open resonates at 7.15 GHz (primary driven) and 6.84 GHz (secondary driven) at 27 C, because of the 144 fF between the hot ends. At 125 C it resonates at 7.81 GHz with the primary driven and at 6.88 GHz with the secondary driven. None of the spirals resonates below 10 GHz. At 2.4 GHz the primary then reads 2.2091 nH and the secondary 9.3755 nH.

## 5 Comparison with the kit's estimate

The kit's inductor2 and inductor3 cells carry lEstim and rEstim as fixed defaults that do not follow w, d or nr_r (design point, section 6.2). The comparison can therefore be made only at the two cells' default geometries, and it is made there. The project's inductor3 is the stacked transformer, which the kit's inductor3 geometry can't hold (the three 2.1 um gaps between four secondary turns exceed the 6.1 um annulus, so the secondary's width falls below TM1.a), and the model refuses it. Both rows are therefore the inductor2 model of the kit cell's winding, which for inductor3 is the two-turn winding that the kit draws from LA to LB. The model's inductance is read at f_c, where the ladder is compensated, and at 0.5 GHz. The resistance is compared at DC, because the kit names no frequency.

The kit's figures against the model on TopMetal2 at 27 C are listed below.

| Cell | w / s / d (um) | Turns | L kit (pH) | L at f_c (pH) | Ratio | L at 0.5 GHz (pH) | Ratio | R kit (ohm) | R at DC (ohm) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| inductor2 | 2 / 2.1 / 15.48 | 1 | 33.3 | 35.2 | 1.058 | 64.6 | 1.940 | 0.578 | 0.319 | 0.551 |
| inductor3 | 2 / 2.1 / 25.84 | 2 | 221.5 | 214.0 | 0.966 | 321.3 | 1.450 | 1.386 | 1.164 | 0.840 |

At f_c the inductance lies within 15 % of the kit's figure at both geometries (5.8 % and 3.4 %). At 0.5 GHz both miss the 15 %, by 94 % and 45 %, and both are listed as misses (tests/test_models.py, test_kit_inductance_within_15_percent, marked as expected failures with these figures). The kit's small windings have a high R_dc per nH, so the ladder's uncompensated inductance below the band (29 pH and 107 pH here) is a large part of the total. The resistance figures are those of the design point, section 6.2, where their reading is discussed.

## 6 Consequences for the design point

The model differs from the first hand model of the design point in three ways that move the input match. The design point now takes all three from the model.

| Item | First hand model | Model | Note |
|---|---|---|---|
| Coupling of T1 | k from designs/lna.toml, searched from 0.70 to 0.85 | 0.853 from the geometry | designs/lna.toml now holds the model's k (0.853) |
| Capacitance between the windings of T1 | none | 143.9 fF from LC to LA | T1 with one winding open resonates at 6.84 to 7.81 GHz |
| Substrate shunt of the primary | full area of lp (82.2 fF) | 11.6 fF, the rest is screened by the secondary | the secondary's shunt is 121.8 fF in both |

The coupling of a secondary that fills the primary's annulus is set by the 5.3 um between the windings against an annulus of 31.9 um, which leaves little room below 0.85. A lower k needs the secondary offset from the primary or a different winding arrangement. The design point has been searched again with the model's k, the capacitance between the windings and the screened shunt (*Design point of the dual-band LNA*, section 1.1).

## 7 Limits of the estimate

- No field solver is installed, so no figure of this study has been compared with a field solution or a measurement.
- The sheet resistances are the typical values of the kit's stack file, and no metal corner spread is included.
- The skin effect is the single-face form of Yue and Wong, which the design point (section 6.1) names as the main uncertainty of the loss.
- The ladder's inductance is compensated only at f_c, and below 1 GHz the model's L and Q read high.
- The capacitance between turns assumes a potential that falls evenly turn by turn. A symmetric winding places turns of different halves side by side and can carry more.
- The crossings are counted as one w x w overlap each over the next metal down, and the leads are not counted. In the layout the primary of T1 crosses over on TopMetal1 and the secondary drops to Metal5 beneath, and these crossings are counted as over the next metal down all the same.
- The drawn secondary of T1 drops to Metal5 under the primary's crossings. The dives, the secondary's own Metal5 crossings and their TopVia1 add about 3.7 ohm at 27 C that the model leaves out (design review, finding R3-3).
- Half of the capacitance between the stacked windings is placed between the hot ends. With a potential that falls evenly along both windings, one third would hold the same energy.
- The substrate branch is the spreading resistance of a disc on a half space, with no guard ring, no wafer thickness and no temperature coefficient.
