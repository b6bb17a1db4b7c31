<!-- ======================================================================
     spiral_model.md  Lumped model of the spirals and the stacked transformer
     ====================================================================== -->

# Spiral and transformer model

Every spiral of the LNA is simulated with the project's own lumped model, written as SPICE subcircuits to build/models/inductors.lib by `python3 -m russet.models.spiral build/models/inductors.lib`. The series inductance and the coupling of T1 come from a partial-inductance summation over the current path that the layout generator draws, and the series resistance from the same path with every via array counted. The model is an estimate, because no field solver is installed. Its element values follow from the four instance parameters that the kit's LVS deck measures, from the kit's metal stack and from a fit to a grid of summations, and the same expressions are evaluated by the Python side in russet/models/spiral.py (`values()`). russet/analysis/inductors.py evaluates the subcircuit as a network for its readings, which the tests hold equal to ngspice within 1e-5. Every table of sections 3 to 6 is printed by `python3 -m russet.analysis.inductors` from the windings drawn in designs/lna.toml at the time of the run.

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

### 1.2 Drawn geometry and current path

The model rebuilds the drawn winding from the measured parameters with the rule of `russet.layout.inductor.drawn()`, which is the identity (d is the inner diameter across flats). The secondary of inductor3 is `russet.layout.winding.stacked_secondary()` of the primary, with twice the primary's turns at the same spacing and inner diameter and a width that fills the primary's annulus, rounded down onto the 5 nm grid.

The current path of each winding is taken from the generator's own plan of the cell by `russet.layout.paths`. It runs from the hot end at the marker edge to the cold end, with the sense of the current, and holds every ring piece, the 45 degree jogs, the crossings with their via pads, the secondary's Metal5 dives under the primary's bridges and its own Metal5 crossings, and the leads inside the marker. The generator draws Metal4 under every Metal5 piece of the secondary and ties the two with Via4 over their whole overlap, so each Metal5 leg carries Metal4 as a layer tied under it. Each run of one layer and width is a leg of centre-line vertices, and each via array between two legs carries the number of cuts counted in the drawn cell. In T1 the secondary's cold lead from the join under the primary's cold lead to the marker edge carries both currents and is marked shared. `tests/test_paths.py` checks, for one to five turns of the spiral and one to three of the transformer, that every centre-line point lies on drawn metal of its layer, that every drawn piece inside the marker carries the path, that every cut belongs to exactly one via array of the path, that Metal4 covers exactly the Metal5 and every Via4 cut lies inside both with its enclosure, that each path runs from pin to pin, and that it turns clockwise once a turn.

### 1.3 Inductance from the drawn path

The inductance of a winding is the partial inductance of its whole path (`russet.models.partial`), the sum of the self and mutual partial inductances of all its straight segments with the sense of the current. Each segment is a bar of rectangular section at the mid-plane height of its metal, mitred at every bend of its leg, and split into filaments of at most 1 um across the width and three through the thickness, each carrying an equal share of the current. Two filaments couple by the Neumann integral in closed form for any relative position (Grover, *Inductance Calculations*, the chapter on straight filaments in any position), a parallel pair at the geometric mean distance of the two sub-rectangles, and a filament with itself by the self inductance of a rectangular bar. The vias are vertical and therefore couple with no horizontal segment, and their own inductance is left out. The mutual inductance of T1 is the sum of the cross terms of the two paths, with the self inductance of the shared lead added once. `russet.models.drawn.placed_mutual` gives the mutual inductance of two windings of separate cells at given positions, orientations and senses, which the extractor will take for each pair of spirals.

`tests/test_partial.py` holds the summation within 0.5 % of Grover's formula for a straight bar, of the closed form of a square loop and of mu0 R (ln(8R/g) - 2) for a 64-sided ring, holds two filaments to the closed form for parallel filaments within 1e-12 and the 45 and 135 degree cases to a numerical integral, and shows that halving the filament pitch moves a 100 x 15 x 3 um bar by 0.004 %. At 1 um and three layers a one-turn spiral of 2 um turns reads about 0.3 % above its settled value, because the pairs at its corners settle more slowly than a straight bar. The summation of the four LNA windings, with T1's mutual inductance and the split of its capacitance, takes about 11 s on one core.

### 1.4 Resistance of the drawn path

The series resistance is the sum over the legs of length over width times the sheet resistance of the leg's layer, with that layer's single-face skin-effect factor (R_ac / R_dc = (t / delta) / (1 - exp(-t / delta)), Yue and Wong) and its temperature coefficient from the process specification, and the resistance of each via array, the kit's resistance of one cut (TopVia2 1.1 ohm, TopVia1 2.2 ohm) over the cuts drawn. The kit gives no temperature coefficient for its vias, so they keep their 27 C value. `test_path_resistance_follows_a_hand_calculation` compares the path of LS with centre-line octagons, leads, one TopMetal1 bridge and the cuts in parallel, within 2.5 %, a tolerance that a missing via array (6 % of the total) does not meet. A Metal5 leg with Metal4 tied under it counts half its squares, because the two layers have the same thickness (0.49 um), sheet resistance (0.088 ohm) and temperature coefficient, and the Via4 ties, hundreds of cuts along each leg, are left out. `test_metal4_tied_under_a_leg_halves_its_squares` holds the count, and a layer of another conductor tied under a leg is refused.

### 1.5 Fit in the library

The SPICE subcircuits see only w, s, d and nr_r, so the summation is carried into them by a fit. A grid of 384 drawn geometries (240 spirals of one to five turns and 144 transformers of one to three primary turns, four widths, spacings of 2, 3 and 4 um, and four inner diameters from the generator's least to 300 um or the marker's limit) is computed once outside CI into tests/cases/spiral_grid.csv by `python3 -m russet.models.fit --grid --jobs 6`, which took 3 min 30 s on six cores after the secondary's dives took Metal4. `python3 -m russet.models.fit --fit` fits it into russet/models/fit.json. For each cell and turn count each quantity is a least-squares polynomial in ln w, ln s and ln d with 1/d and 1/w terms, and for inductor3 the log of the secondary's width as well. The quantities and the largest error of the fit over the grid are listed below, each error taken as the error it makes in the model (an inductance against itself, the squares of a metal as a share of the whole path resistance, a part of the capacitance between the windings as a share of the plate value).

| Cell | Quantity | Fitted as | Largest error |
|---|---|---|---|
| inductor2 | L | ratio to the current-sheet value | +0.27 % |
| inductor2 | squares on TopMetal2 | ratio to n x perimeter at the mean diameter over w | +0.18 % |
| inductor2 | squares on TopMetal1 (crossings) | squares | -0.09 % |
| inductor3 | L of the primary, of the secondary, M | ratio to the current-sheet value | -0.05 %, -0.07 %, +0.09 % |
| inductor3 | squares of the primary on TopMetal2, TopMetal1 | ratio, squares | +0.06 %, +0.00 % |
| inductor3 | squares of the secondary on TopMetal1, Metal5 | ratio, squares | +0.12 %, -0.03 % |
| inductor3 | split between the windings (hot, primary, secondary) | share of the plate value | +0.40 %, +0.23 %, +0.13 % |

The via arrays are not fitted. Their cuts follow from the generator's pad rule as expressions (two pads a crossing, the primary's join, and two pads a dive, four dives under each primary crossing; pads of half a turn width for the primary and of one turn width for the secondary), which `test_via_arrays_follow_the_drawn_cuts` holds to the counts drawn at every grid point. CI holds the fit to the committed grid, recomputes two grid rows and the LNA's windings, and holds the library within 1 % of the fresh summation (`tests/test_drawn.py`). A geometry outside the fitted range is refused by both the Python side and the subcircuits: more than five turns (three for inductor3), s above 4 um, w outside the fitted widths of its turn count (2 um up to 29.5, 28, 16.5, 14.5 and 13 um for one to five turns, and from 7.5 um for inductor3), and an outer diameter above 380 um. Between the kit's least inner diameter and the generator's, where the generator draws nothing, the fit is not checked.

The current-sheet expression of Mohan et al. stays in the library as a second estimate (lsheet, ksheet) and is the base of the inductance ratios.

### 1.6 Series branch

Each winding is a main inductor in series with a skin-effect ladder for its own metal, a second ladder for the metal of its crossings (TopMetal1 under TopMetal2, Metal5 under TopMetal1) and a resistor for its vias. The elements of inductor2 are listed below, and inductor3 holds one such branch for each winding, prefixed p and s. In inductor3 the main inductor is split into a coupled part (Lpri or Lsec) of L_sum - 2 sum R_k L_ladder,k(f_c) without tc1 and a hold inductor for each ladder (Lpholdm, Lpholdl and the same for s) of R_k L_ladder,k(f_c) with the opposite tc1 of its metal, placed in series outside the coupled pair.

| Element | Nodes | Value |
|---|---|---|
| Lmain | LA n1 | L_sum - sum R_k L_ladder,k(f_c), tc1 that holds the total at f_c |
| Rm0, Rm1..3 and Lm1..3 | n1 to n5 | ladder of the winding's metal on R_main, tc1 of that metal |
| Rl0, Rl1..3 and Ll1..3 | n5 to n9 | ladder of the crossing metal on R_below, tc1 of that metal |
| Rvias | n9 LB | via arrays, no tc1 |
| Cturns | LA LB | sidewall capacitance between turns |
| Cunder | LA LB | overlap of the crossings |

L_sum is the fitted summation and R_main and R_below the fitted squares times the sheet resistance of each metal. A winding without crossings keeps 1 uohm in R_below and Rvias, because ngspice refuses a resistor of 0 ohm. The resistances carry ngspice's tc1 at the default TNOM of 27 C. Each ladder follows the rise of its metal's resistance with frequency and carries inductance of its own, which is taken off the main inductor at the band centre f_c = sqrt(2.4 x 5.2) GHz = 3.533 GHz. Away from f_c the ladders move the total, by at most 1.5 % in either band for the LNA windings (section 4) and by much more below 1 GHz (section 5).

### 1.7 Capacitance between turns and between the windings

The capacitance between adjacent turns is the sidewall plate e t l / s for each pair of turns, weighted by (1/n)^2 for a potential that falls evenly turn by turn, and each of the n - 1 crossings adds a w x w overlap across the oxide to the next metal below.

The capacitance between the stacked windings of inductor3 follows the drawn winding order. Both paths are rastered at 0.25 um, and every cell where a layer of the primary lies over a layer of the secondary (TopMetal2 over TopMetal1 and over Metal5, and the primary's TopMetal1 bridges over the secondary's Metal5) takes the plate capacitance of the dielectric between them, weighted by the potentials a and b of the two windings there, which fall evenly along each path from 1 at the hot end to 0 at the cold end. The three capacitors that hold the same energy for any terminal voltages are sum C a b between the hot ends (Chot, LC to LA), sum C (a^2 - a b) from LC to LB (Cpcold) and sum C (b^2 - a b) from LA to LB (Cscold). `test_split_follows_a_line_integral` compares the split with an integral along the primary's centre lines for one to three primary turns, within 5 %.

### 1.8 Shunt cells

Each shunt branch is an oxide capacitor from the winding end to an inner node, and from there a substrate resistor in parallel with a silicon capacitor to SUB. The oxide capacitance is the winding's area over the dielectrics below its metal (11.63 um at er 4.18 under TopMetal2), half at each end. The substrate is taken as a disc of the winding's outer diameter D on a half space of the kit's substrate resistivity (RSBLK, 50 ohm cm, process specification section 2.13), so R = rho / 2D and C_si = 2 D e_si with e_si = 11.9, and each branch takes its share by its oxide capacitance. The substrate resistor has no temperature coefficient, because the kit gives none. In inductor3_shunt the secondary screens the primary from the substrate, so the secondary's area is placed half at LA and half at LB over the dielectrics below TopMetal1 (6.83 um at er 4.23), and only the primary's area beyond the secondary's half at LC and half at LB. The shunt cells take the current-sheet area and are not fitted.

### 1.9 Parameter checks

The Python side refuses a missing parameter, a value that is no number, the geometries that `russet.layout.inductor.drawn()` and `russet.layout.winding.stacked_secondary()` refuse, and a geometry outside the fitted range. The subcircuits carry the same checks as parameters that must not be negative, and a failed check turns every later value into NaN, so that ngspice stops on the first element with a non-zero exit status. A line without one of the four parameters fails the same way, because its default of -1 is refused.

## 2 Skin-effect ladder

The ladder is fitted when the library is written, to the single-face skin factor of each metal over 0.1 to 10 GHz. The weights a_k are a least-squares fit in relative error, the three corner frequencies are searched for the smallest largest error, and the generator refuses a fit worse than 1.5 %. The fit of each metal is listed below.

| Layer | Corners (GHz) | Weights a1 / a2 / a3 | Largest error | At 2.4 GHz | At 5.2 GHz | L_ladder(f_c) |
|---|---|---|---|---|---|---|
| TopMetal2 | 0.089 / 1.032 / 7.739 | 0.2822 / 0.6089 / 2.3907 | 0.87 % | -0.24 % | +0.01 % | 48.39 pH/ohm |
| TopMetal1 | 0.087 / 1.005 / 7.774 | 0.1733 / 0.3586 / 1.3549 | 0.66 % | -0.20 % | -0.03 % | 27.43 pH/ohm |
| Metal5 | 0.089 / 0.991 / 7.499 | 0.0379 / 0.0704 / 0.2230 | 0.19 % | -0.05 % | -0.03 % | 4.74 pH/ohm |

## 3 LNA windings

The instance parameters and the element values at 27 C are listed below. T1 is one inductor3 on the primary's parameters, and lsec is its secondary. R path is the drawn path's resistance at DC, split into the winding's metal, the metal of its crossings and the vias, and R sheet is the earlier estimate of length over width on the winding's metal alone.

| Winding | Cell | w (um) | d (um) | Turns | L_sheet (nH) | L_sum (nH) | R sheet (ohm) | R path (ohm) | R metal | R below | R vias | Cturns (fF) | Cunder (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lp (T1) | inductor3 | 13.2 | 247.11 | 2 | 2.2978 | 2.1600 | 1.5220 | 1.7841 | 1.5117 | 0.0585 | 0.2139 | 12.01 | 2.26 |
| lsec (T1) | inductor3 | 5.565 | 247.11 | 4 | 9.1913 | 8.7132 | 11.8149 | 13.6033 | 11.2265 | 1.5213 | 0.8556 | 6.01 | 3.97 |
| ls | inductor2 | 13.4 | 121.16 | 2 | 1.0019 | 0.9310 | 0.8164 | 0.9848 | 0.8133 | 0.0492 | 0.1222 | 6.45 | 2.33 |
| la | inductor2 | 13.8 | 206.81 | 3 | 3.8882 | 3.7000 | 2.0001 | 2.2845 | 1.9772 | 0.0977 | 0.2095 | 9.64 | 4.94 |
| ln | inductor2 | 16.1 | 274.87 | 3 | 5.2763 | 5.0499 | 2.2235 | 2.4298 | 2.1978 | 0.0945 | 0.1375 | 12.50 | 6.72 |

T1 has a spacing of 2.07 um and the spirals 2.1 um. T1 has a coupling of k = 0.8696 in the model (0.8470 by the current sheet) and, between its windings, 72.9 fF from LC to LA, 12.4 fF from LC to LB and 17.3 fF from LA to LB, out of a plate value of 263.5 fF for the secondary's area under the primary.

The same study recomputes the summation over each drawn path and compares it with the current sheet and with the model's series branch in both bands at 27 C.

| Winding | L summation (nH) | L current sheet (nH) | Sheet over summation | L model 2.4 GHz (nH) | L model 5.2 GHz (nH) | R path (ohm) | R sheet (ohm) | Path over sheet |
|---|---|---|---|---|---|---|---|---|
| lp | 2.1601 | 2.2978 | 1.0638 | 2.1783 | 2.1433 | 1.7841 | 1.5220 | 1.172 |
| lsec | 8.7126 | 9.1913 | 1.0549 | 8.7912 | 8.6426 | 13.6034 | 11.8149 | 1.151 |
| ls | 0.9317 | 1.0019 | 1.0754 | 0.9409 | 0.9219 | 0.9826 | 0.8164 | 1.204 |
| la | 3.7011 | 3.8882 | 1.0506 | 3.7240 | 3.6780 | 2.2823 | 2.0001 | 1.141 |
| ln | 5.0489 | 5.2763 | 1.0450 | 5.0765 | 5.0256 | 2.4305 | 2.2235 | 1.093 |

The current-sheet expression reads 4.5 to 7.5 % above the summation on every winding, and the drawn path's resistance lies 9 to 20 % above the earlier R_dc. T1's k is 0.8697 by the summation and 0.8696 in the model at the band centre. The secondary's crossings, dives and vias add 2.38 ohm at DC, 1.52 ohm of it on Metal5 with Metal4 tied under it and 0.86 ohm in its 14 TopVia1 arrays of 36 cuts each. Drawn with Metal5 alone and pads of half a turn, as before the redraw, the same secondary would carry 21 cuts an array (*Design point of the dual-band LNA*, section 1.2).

The shunt cells at the same windings hold the branches below (oxide C, substrate R, silicon C).

| Winding | LA branch | LC branch | LB branch |
|---|---|---|---|
| T1 | 55.8 fF, 1822 ohm, 28.9 fF | 6.0 fF, 16902 ohm, 3.1 fF | 61.8 fF, 1644 ohm, 32.0 fF |
| ls | 21.2 fF, 2794 ohm, 18.9 fF | | 21.2 fF, 2794 ohm, 18.9 fF |
| la | 55.1 fF, 1678 ohm, 31.4 fF | | 55.1 fF, 1678 ohm, 31.4 fF |
| ln | 83.3 fF, 1316 ohm, 40.0 fF | | 83.3 fF, 1316 ohm, 40.0 fF |

## 4 Inductance, resistance and Q against frequency

L and R are read between LA and LB of the series cell alone, without the shunt cell, and include the capacitance between turns. Q series is that of the series branch alone. Q in place is the single-ended reading with the shunt cell on the same nodes and LB and SUB grounded, which is the Q that `russet.layout.spiral()` and `transformer()` report (*Layout primitives*, section 3). Q sheet is the current-sheet inductance over the earlier resistance estimate of the design point study (section 6), kept as a second estimate.

The spirals at 27 C and 125 C are listed below.

| Winding | f (GHz) | L 27 C (nH) | R 27 C (ohm) | Q series 27 C | Q in place 27 C | Q sheet 27 C | L 125 C (nH) | R 125 C (ohm) | Q series 125 C | Q in place 125 C | Q sheet 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ls | 2.4 | 0.9427 | 1.839 | 7.75 | 7.65 | 9.21 | 0.9464 | 2.477 | 5.77 | 5.71 | 6.71 |
| ls | 5.2 | 0.9299 | 2.383 | 12.86 | 12.17 | 15.36 | 0.9264 | 3.222 | 9.48 | 9.05 | 11.19 |
| la | 2.4 | 3.7703 | 4.440 | 12.97 | 10.92 | 14.58 | 3.7792 | 6.012 | 9.60 | 8.35 | 10.63 |
| la | 5.2 | 3.9008 | 6.258 | 21.60 | 11.57 | 24.32 | 3.8911 | 8.497 | 15.87 | 9.44 | 17.72 |
| ln | 2.4 | 5.1913 | 4.911 | 16.30 | 11.13 | 17.80 | 5.2012 | 6.686 | 12.00 | 8.81 | 12.97 |
| ln | 5.2 | 5.6025 | 7.534 | 27.09 | 8.06 | 29.69 | 5.5904 | 10.269 | 19.83 | 7.03 | 21.63 |

The series Q of every LNA spiral lies 8 to 16 % below the earlier estimate, from the lower inductance and the higher resistance of the drawn path together. At 5.2 GHz the capacitance between turns puts the two-terminal inductance of ln 10.9 % and that of la 5.4 % above L_sum. In place, the substrate branch at LA and the approach to resonance lower the Q at 5.2 GHz and 27 C against the series cell alone by 5 % on ls, 43 % on la and 67 % on ln. The study prints 0.5, 1, 8 and 10 GHz as well, and -40 C is covered by the tests.

The series windings of T1 with the other winding open are listed below.

| Winding | f (GHz) | L series 27 C (nH) | R series 27 C (ohm) | Q series 27 C | Q in place 27 C | L series 125 C (nH) | R series 125 C (ohm) | Q series 125 C | Q in place 125 C |
|---|---|---|---|---|---|---|---|---|---|
| lp | 2.4 | 2.1783 | 3.339 | 9.84 | 8.60 | 2.1851 | 4.502 | 7.32 | 6.77 |
| lp | 5.2 | 2.1433 | 4.275 | 16.38 | 2.79 | 2.1371 | 5.786 | 12.07 | 2.51 |
| lsec | 2.4 | 8.7912 | 20.476 | 6.47 | 4.37 | 8.8195 | 27.557 | 4.83 | 3.36 |
| lsec | 5.2 | 8.6426 | 24.402 | 11.57 | 1.62 | 8.6170 | 32.905 | 8.56 | 1.32 |

The coupling of the series windings is 0.8621, 0.8696 and 0.8765 at 2.4 GHz, f_c and 5.2 GHz at 27 C, and 0.8593, 0.8696 and 0.8791 at 125 C. As the series cell alone, with the capacitances included and the other winding open, T1 resonates at 7.35 GHz with the primary driven and 7.23 GHz with the secondary driven at 27 C (7.48 and 7.26 GHz at 125 C). In place it resonates at 6.37 and 6.19 GHz at 27 C (6.49 and 6.19 GHz at 125 C), which keeps its Q in place at 5.2 GHz below 3. In the LNA neither winding is open, so these readings do not describe T1 in the circuit. None of the spirals resonates below 10 GHz in either reading.

## 5 Comparison with the kit's estimate

The kit's inductor2 and inductor3 cells carry lEstim and rEstim as fixed defaults that do not follow w, d or nr_r (design point, section 6.2), so the comparison is made at the two cells' default geometries, each on the inductor2 model of the winding that the kit draws from LA to LB. The project's inductor3 can't hold the kit's inductor3 geometry (its secondary would fall below TM1.a), and the model refuses it. The model's inductance is read at f_c, where the ladders are compensated, and at 0.5 GHz, and the resistance is compared at DC.

| Cell | w / s / d (um) | Turns | L kit (pH) | L at f_c (pH) | Ratio | L at 0.5 GHz (pH) | Ratio | R kit (ohm) | R at DC (ohm) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| inductor2 | 2 / 2.1 / 15.48 | 1 | 33.3 | 28.1 | 0.845 | 66.5 | 1.996 | 0.578 | 0.416 | 0.720 |
| inductor3 | 2 / 2.1 / 25.84 | 2 | 221.5 | 173.7 | 0.784 | 291.6 | 1.316 | 1.386 | 3.516 | 2.537 |

The inductance misses the 15 % at both geometries and both frequencies, by 15.5 % and 21.6 % at f_c, and all four cases are listed misses (tests/test_models.py, test_kit_inductance_within_15_percent, expected failures with these figures). The summation of the project's own drawing and the kit's figure for its own drawing differ in their leads and crossings, and the kit names no method for its figure. Below the band the ladders' uncompensated inductance is a large part of these small windings. The resistance of the two-turn winding is 2.5 times the kit's figure, because the generator's 2 um crossing pads hold a single TopVia2 cut each (2.2 ohm of the 3.5 ohm).

## 6 Consequences for the design point

The first evaluation of the design point with this model, without a new search, missed S11 at 5.2 GHz by 1.93 dB, S21 at 2.4 GHz by 0.43 dB and NF at 5.2 GHz by 0.09 dB, mainly because the secondary of T1 carried its crossings, dives and vias (31.2 ohm at 5.2 GHz and 125 C) and k rose from 0.853 to 0.877. T1 was then redrawn with Metal4 tied under the secondary's Metal5 and longer TopVia1 pads, and the point was searched again with this model (*Design point of the dual-band LNA*, sections 1.1 and 1.2). The changes between the first model's point and the present one are listed below.

| Item | First model, first point | This model, present point |
|---|---|---|
| Coupling of T1 | 0.853, current sheet | 0.870, summation |
| Secondary at 5.2 GHz and 125 C | 25.8 ohm, 3.12 ohm per nH | 32.9 ohm, 3.78 ohm per nH (5.565 um turns under a 13.2 um primary) |
| Capacitance between the windings | 144 fF plate value, half from RFIN to NS | 72.9 fF from RFIN to NS, 12.4 fF from RFIN and 17.3 fF from NS to VSS |

At the present point every binding row is met in the hand model, four of them by less than 0.05 dB.

## 7 Limits of the estimate

- No field solver is installed, so no figure of this study has been compared with a field solution or a measurement.
- The summation is a partial inductance with uniform current across each bar. Current crowding at 5.2 GHz, which lowers the inductance a little and raises the resistance, is in the resistance only, through the skin-effect factor.
- The sheet resistances are the typical values of the kit's stack file, and no metal corner spread is included. The vias have no temperature coefficient, because the kit gives none, which understates their resistance at 125 C.
- The skin effect is the single-face form of Yue and Wong, which the design point (section 6.1) names as the main uncertainty of the loss.
- The ladders' inductance is compensated only at f_c, and below 1 GHz the model's L and Q read high.
- The capacitance between turns assumes a potential that falls evenly turn by turn, and the crossings are counted as one w x w overlap each over the next metal down.
- The split between the windings assumes a potential that falls evenly along each path's length, and counts parallel plates only, with no fringe.
- The substrate branch is the spreading resistance of a disc on a half space, with no guard ring, no wafer thickness and no temperature coefficient, and it takes the current-sheet area.
- The fit is checked on its grid and on the LNA's windings, not between the kit's least inner diameter and the generator's.
