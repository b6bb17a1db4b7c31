<!-- ======================================================================
     primitives.md  Layout primitives of the russet library
     ====================================================================== -->

# Layout primitives

The primitives are klayout.db generators drawn on the PDK's layers, with rule values read from the PDK's DRC documentation and stack values from its process files. `russet.layout` is the library's one entry point. It has one function for each primitive, and each returns a `Primitive` that holds a live layout, its top cell, the sizes as drawn, the kit devices with the parameters that the PDK's LVS deck measures on the cell, and the cell's SPICE subcircuit. A chip team can therefore draw a cell at its own size and run LVS on it against the netlist that the library writes, without typing one.

```python
from russet import layout

coil = layout.spiral(width=8.0, spacing=2.1, turns=3, inductance=3e-9, name="lo_coil")
coil.write("build/gds")            # build/gds/lo_coil.gds and build/gds/lo_coil.spice
coil.parameters["inner_diameter"]  # solved in the model library
```

## 1 Entry point

The functions are listed below. Every function also takes `name`, the top-cell name (a letter first, then letters, digits and _), and `tech`, the technology module's kit, which is loaded when left out.

| Function | Cell | Kit devices in the netlist | Ports |
|---|---|---|---|
| `cascode_pair` | M1 below M2, node X strapped on Metal2, inside a ptap ring | M1, M2 sg13_lv_nmos | D VC G1 S1 VSS |
| `guard_ring` | one sg13_lv_nmos inside a closed ptap ring, with a tie strip | M1 sg13_lv_nmos | D G S VSS |
| `bias_mirror` | 1:N mirror on one row, reference at the centre, dummies at the ends | MREF, MOUT sg13_lv_nmos | REF OUT VSS |
| `mim_array` | cap_cmim units with shared plates | C1 cap_cmim, m = rows x columns | PLUS MINUS |
| `rppd_resistor` | rppd resistors, straight or folded on Metal1, inside a ptap ring | one rppd a segment, in series | A B VSS, or NAME_A NAME_B ... VSS |
| `spiral` | octagonal spiral on TopMetal2 in the kit's inductor2 marker | L1 inductor2 | LA LB VSS |
| `transformer` | primary on TopMetal2 over a secondary on TopMetal1, in the kit's inductor3 marker | T1 inductor3 | LA LC LB VSS |

The returned `Primitive` holds the items below.

| Item | Contents |
|---|---|
| `layout`, `cell` | the klayout.db layout and its top cell, alive as long as the object |
| `parameters` | the sizes as drawn, with the capacitance (F), resistance (ohm) or inductance (H) that the model gives, and for a spiral or transformer the L and Q of each winding in place (section 3) |
| `devices` | each kit device with its nodes and the parameters the LVS deck measures |
| `netlist()` | the subcircuit, ports in the order of the table above |
| `write(folder)` | writes NAME.gds and NAME.spice side by side |
| `record` | the generator's own record (rows, units, turns, terminal boxes) |
| `gate_resistance(temp_c)` | for cascode_pair, guard_ring and bias_mirror, the gate resistance of each transistor in ohm at temp_c (C) at each feed of its pin bar (section 9), also given at 27 C in `parameters` as `gate_resistance` |

Every parameter has one kind, held with its unit in a table of `russet.layout.parameters`. A count (fingers, dummies, rows, columns, segments, turns) must be a whole number given as an integer, and a bool, a float such as 4.0 or a string is refused with the parameter's name. `strip` must be true or false, and a string such as "false" or a number is refused in the same way. A size given by the user must lie on the 5 nm grid (an inner diameter on the 10 nm grid), and one off the grid is refused with the parameter's name, never rounded. The sizes that the library computes itself are rounded to the grid and returned in `parameters` as drawn. These are the unit side of a MIM array asked for by capacitance, the segment length of an rppd asked for by resistance, the inner diameter of a winding asked for by inductance (10 nm grid) and the width of a transformer's secondary (rounded down). A TOML file's true and false reach the function as bools, so the command line refuses the same values as a call.

The mirror's dummies have gate, source and drain at VSS, and the netlist leaves them out, because LVS drops shorted devices. A folded rppd is written as one rppd for each segment, in series (section 7). The generators in the submodules (`russet.layout.mim.mim_array` and the others) take the layout to draw in as their first argument and refuse to run without one, because a layout made inside the call would be freed on return together with its cell.

The command line draws any primitive from a TOML file. Each table of the file is one cell: its name is the top cell's, its key `primitive` names the function, and the other keys are that function's parameters.

```toml
[lo_coil]
primitive  = "spiral"
width      = 8.0
spacing    = 2.1
turns      = 3
inductance = 3e-9
```

`python3 -m russet.layout.build lo_coil --parameters mine.toml --output build/gds` writes build/gds/lo_coil.gds and build/gds/lo_coil.spice, and `--name` gives another top-cell name. An unknown primitive fails with the list of valid ones, an unknown table with the list of the file's tables, and `--list` prints every parameter of every primitive with its unit and its default, "(required)" where the function has none and "(none)" where leaving it out selects another way of sizing. For a transistor cell it also prints the gate resistance that the cell reports, with its value at the defaults. `--gate-resistance` prints the gate resistance of every transistor cell of the parameter file at -40, 27 and 125 C.

## 2 Parameters

The parameters of each primitive are listed below, with the limit the generator holds and the rule that sets it. Lengths are in um and must be given on the 5 nm grid unless stated, and counts are whole numbers.

| Primitive | Parameter | Unit | Range | Set by |
|---|---|---|---|---|
| cascode_pair | m1_fingers, m2_fingers | | 1 or more | |
| | m1_finger_width, m2_finger_width | um | 0.96 or more | two Metal2 bands with one Via1 each (V1.a, M2.c1, M2.e, Cnt.c) |
| | length | um | 0.13 or more | Gat.a1 |
| | clearance | um | 0.33 or more | pSD.j, pSD.d and M1.e with pSD.c1 |
| | ring_width | um | 0.3 or more | Cnt.a with Cnt.c each side |
| guard_ring | fingers, finger_width, length, clearance, ring_width | | as cascode_pair | |
| | clearance with the strip | um | 0.37 or more | pSD.b between the pSD of strip and ring, each pSD.c1 past its Activ |
| | strip | | true or false | a tie strip across the ring above the device |
| bias_mirror | reference_fingers | | 1 or more | |
| | output_fingers | | a whole multiple N of reference_fingers, and even (2:6 is drawn, 1:3 refused) | half on each side for a common centroid |
| | finger_width | um | 0.96 to 20.38 | Metal2 bands up to 10 um wide (M2.f) |
| | length, clearance, ring_width | um | as cascode_pair | |
| | dummies | | 1 or more at each end | |
| mim_array | rows, columns | | 1 to 16 | generator |
| | unit_width, unit_length | um | 1.14 or more, unit area 1.3 to 5625 um2 | MIM.a, MIM.f, MIM.g |
| | capacitance | F | instead of the unit sizes | square unit closest at cap_typ |
| | | | array MIM area at most 174800 um2 | MIM.gR |
| | terminal_width | um | 1.64 or more, below 29.4 | TM1.a, Slt.c.M5 and Slt.c.TM1 |
| rppd_resistor | width | um | 0.5 to 10 | Rppd.a, generator |
| | length (of each segment) | um | 0.5 to 200 | Rppd.e, generator |
| | resistance | ohm | 100 to 50000, instead of length | generator, at res_typ and 27 C with both end contacts of every segment |
| | segments | | 1 to 16, one rppd each in the netlist | generator |
| | spacing | um | 0.18 or more | Gat.b, M1.b |
| | resistors | | list of tables with name and the keys above | |
| | clearance | um | 0.34 or more | EXT.c with pSD.c1 |
| spiral | width | um | 2.0 to below 30, 45 degree parts under 30 | TM2.a, Slt.c.TM2 |
| | spacing | um | 2.0 or more | TM2.b |
| | turns | | 1 or more | |
| | inner_diameter | um | on the 10 nm grid, from the least the crossings and leads need (at least the kit's inductor_minD) to 300 | generator, marker at most 400 um (GFil.i) |
| | inductance | H | instead of inner_diameter | solved in the model library |
| | winding | | ls, la or ln, instead of the sizes | designs/lna.toml |
| transformer | width, spacing, turns, inner_diameter, inductance | | as spiral, for the primary; the secondary, (w - s) / 2 wide at any turn count, at least 1.64 um, so w at least s + 3.28 um | TM1.a for the secondary |
| | primary | | lp, instead of the sizes | designs/lna.toml |

The model library covers a narrower range than the generators: 1 to 5 turns for a spiral and 1 to 3 for a transformer, spacings of 2 to 4 um, an outer diameter up to 380 um, and the widths fitted for each turn count (*Spiral and transformer model*, section 1.5). A spiral or transformer drawn outside it still draws and passes DRC and LVS, and its `parameters` say that the model refuses it. Asked for by inductance, a winding must also reach the inductance between the generator's least inner diameter and the largest of the fitted range, and otherwise the call fails with the span it can reach.

## 3 Inductance figures

Apart from the current-sheet estimate at the end of this section, every inductance and Q that the library reports is read on the model library's subcircuits (*Spiral and transformer model*), and each figure is defined by the network it reads, the end that is driven and the ends that are grounded. L = Im Z / (2 pi f) and Q = Im Z / Re Z, where Z is the impedance at the driven end. The L and Q to quote for a winding are its single-ended reading in place, with the winding's cell and its shunt cell on the same nodes, as a schematic instantiates them (`xNAME` and `xNAME_shunt`). The series inductance is the figure by which the design point sizes its windings, and it is no reading in place.

The figures in `parameters` of `russet.layout.spiral()` and `transformer()`, which `russet.models.spiral.figures()` gives at 27 C, are listed below. A transformer gives each winding's figures with the prefix primary_ or secondary_.

| Figure | Network | Driven | Grounded | Quantity |
|---|---|---|---|---|
| `single_ended` | inductor2 or inductor3 with its shunt cell | LA (spiral, secondary) or LC (primary) | LB and SUB (the cell's VSS), with the other winding's hot end open | L and Q at 1, 2.4, 5.2 and 8 GHz, as a list of `frequency`, `inductance` and `quality` |
| `inductance` | the series branch, without the capacitances and the shunt cell | LA or LC | LB, with the other winding open | L at f_c = 3.533 GHz, where the skin-effect ladders are compensated, which is the fitted summation over the drawn path (lsum, plsum, slsum of `values()`) |
| `resistance` | the series branch | LA or LC | LB | R at DC (rdc, prdc, srdc) |
| `coupling` | the two series branches | LC and LA | LB | Im Z12 / sqrt(Im Z11 Im Z22) at f_c |

`russet.analysis.inductors.model()` builds the same network for any frequency and temperature. Its readings are listed below, each with port 0 at LA of an inductor2 or LC of an inductor3 and port 1 at LA of an inductor3.

| Method | Network | Grounded | Use |
|---|---|---|---|
| `single_ended(f, temp_c, port)` | series cell and shunt cell | LB and SUB, with the other winding open | the reading in place, as `single_ended` above |
| `reading(f, temp_c, capacitors, port)` | the series cell alone, or its series branch when capacitors is false | LB, with the other winding open | the two-terminal element that the LNA's hand model places between a winding's nodes, with the substrate branches at the nodes on their own |
| `impedance(f, temp_c, capacitors, shunt)` | either of the above | as above | the open-circuit impedance matrix of the ports |

The Q in place lies well below the series cell's at the upper frequencies, because the substrate branch at the driven end takes power and the capacitances draw the reading towards resonance. At 5.2 GHz LN reads Q = 8.06 in place, 24.30 as the series cell alone and 27.09 on its series branch.

`tests/test_readings.py` writes the library with `python3 -m russet.models.spiral`, runs ngspice on it (one deck a geometry, one thread) for the LNA's windings in spiral_ls, spiral_la, spiral_ln and both windings of transformer_t1 and for the second-size cells spiral_3n and transformer_balun, and reads on each deck the same network from the same ends as the library. It holds every figure of both tables within 2 % of ngspice: the readings at 1, 2.4, 5.2 and 8 GHz, the series inductance and the coupling at f_c, and the resistance at DC. The largest relative difference in its run was 1e-9.

`russet.models.winding.solve()` and `winding()` give the current-sheet inductance (Mohan et al.), the resistance of the winding's own metal and their ratio omega L / R at 2.4 and 5.2 GHz (q_2g4, q_5g2). They are the earlier estimate, kept as a second one, and no subcircuit holds them. The inductance reads 4.5 to 7.5 % above the summation on the LNA's windings (*Spiral and transformer model*, section 3).

The model is meant for use from 1 to 10 GHz, and for each winding below its first self-resonance in place (section 8.1).

## 4 Test cells

The test cells are listed below. The first cell of each primitive is at the LNA's design point and has an xschem schematic, and the second is at a size that the band-select switch or the mixer will need and is checked against the netlist that `russet.layout` writes beside its GDS. The third, named with _least, is drawn at the least sizes that its generator accepts, with the options on, so that the PDK's DRC judges every lower limit of section 2, and it is checked against the library's netlist as the second is. The sizes are held in designs/primitives.toml, and `make` builds every GDS and netlist. Area and wiring capacitance are the figures of `signoff run signoff/lna.toml --only drawn` on the work tree of commit 68c55b7, and the solved sizes are those that `python3 -m russet.layout.build` drew there. A whole `signoff run signoff/lna.toml` in the work tree at a128296 gave the same figures. The areas of spiral_ls, spiral_la, spiral_ln and transformer_t1 are those of a whole `signoff run signoff/lna.toml` in the work tree after T1 was redrawn and the design point searched again (*Design point of the dual-band LNA*, section 1.2), in which DRC and LVS of every cell passed again. In both runs, and in the `.ci/run` of a clean clone at a128296, DRC and LVS of every cell passed, and extraction of all but the spirals and the transformers, which Magic can't extract. The figures of the least cells are those of `signoff run signoff/lna.toml --only drc,lvs` and `--only pex` in the work tree before commit f26fbf2, which added them, where DRC and LVS of all 23 cells passed and extraction of every least cell but spiral_least and transformer_least. The `.ci/run` of a clean clone at 42f2b7e gave the same areas and the same verdicts.

| Cell | Primitive | Size | Ports | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| cascode_pair | cascode_pair | M1 60 x 4 um, M2 30 x 4 um, L = 0.13 um | D VC G1 S1 VSS | 465.7 | 102.6 |
| cascode_pair_mixer | cascode_pair | M1 and M2 16 x 2.5 um, ring 1.5 um off and 0.8 um wide | D VC G1 S1 VSS | 168.0 | 29.5 |
| guard_ring | guard_ring | one 1 um finger inside a ring with one tie strip | D G S VSS | 31.2 | 1.5 |
| guard_ring_switch | guard_ring | switch device 20 x 5 um, no strip, ring 2 um off and 1 um wide | D G S VSS | 209.8 | 27.5 |
| bias_mirror | bias_mirror | reference 2 x 4 um, output 60 x 4 um (N = 30), 2 dummies each end | REF OUT VSS | 295.5 | 64.8 |
| bias_mirror_mixer | bias_mirror | reference 2 x 1 um, output 8 x 1 um (N = 4), L = 0.5 um, 1 dummy each end | REF OUT VSS | 69.4 | 6.9 |
| mim_array | mim_array | 4 x 4 units of 28.815 um, 20.001 pF (CDEC) | PLUS MINUS | 14830 | 188.1 |
| mim_array_switch | mim_array | 2 x 3 units solved for 2 pF, 14.855 um | PLUS MINUS | 1713 | 33.5 |
| rppd_resistor | rppd_resistor | RM 20 kOhm folded in 4 (w = 1 um), RREF 3 kOhm straight (w = 2 um) | RM_A RM_B REF_A REF_B VSS | 295.0 | 22.5 |
| rppd_resistor_switch | rppd_resistor | RG 10 kOhm folded in 2, RB 2 kOhm straight, both w = 0.5 um | RG_A RG_B RB_A RB_B VSS | 108.0 | 3.9 |
| spiral_ls, spiral_la, spiral_ln | spiral | LS, LA and LN of designs/lna.toml (section 8) | LA LB VSS | 40907, 103237, 162542 | needs the own extractor |
| spiral_3n | spiral | 3 nH, w = 8 um, 3 turns, d = 164.05 um solved | LA LB VSS | 59412 | needs the own extractor |
| transformer_t1 | transformer | T1 of designs/lna.toml (section 8) | LA LC LB VSS | 107155 | needs the own extractor |
| transformer_balun | transformer | primary 0.75 nH, w = 10 um, s = 2.5 um, 1 turn, d = 281.21 um solved | LA LC LB VSS | 105300 | needs the own extractor |
| cascode_pair_least | cascode_pair | M1 and M2 1 x 0.96 um, L = 0.13 um, ring 0.33 um off and 0.3 um wide | D VC G1 S1 VSS | 17.0 | 3.8 |
| guard_ring_least | guard_ring | one 0.96 um finger with the strip, ring 0.37 um off and 0.3 um wide | D G S VSS | 12.5 | 1.9 |
| bias_mirror_least | bias_mirror | reference 1 x 0.96 um, output 2 x 0.96 um (N = 2), 1 dummy each end, ring 0.33 um off and 0.3 um wide | REF OUT VSS | 16.6 | 2.8 |
| mim_array_least | mim_array | one unit of 1.14 x 1.145 um (MIM.a, MIM.f), terminals 1.64 um (TM1.a) | PLUS MINUS | 11.9 | 0.97 |
| rppd_resistor_least | rppd_resistor | w = 0.5 um, two segments of 0.5 um 0.18 um apart, ring 0.34 um off and 0.3 um wide | A B VSS | 9.05 | 0.82 |
| spiral_least | spiral | w = s = 2 um, 2 turns, d = 25.38 um (inductor_minD) | LA LB VSS | 3681 | needs the own extractor |
| transformer_least | transformer | primary w = 5.28 um, s = 2 um, 2 turns, d = 55.45 um; secondary 4 turns of 1.64 um (TM1.a) | LA LC LB VSS | 10788 | needs the own extractor |

## 5 Bias mirror

The mirror is one row of sg13_lv_nmos gate fingers of one width. The reference fingers sit at the centre and the output fingers are split evenly on both sides, so the two devices share one centroid along the row, and dummy fingers close each end. The reference is kept whole at the centre rather than interleaved, because with a few reference fingers interleaving gains little against a linear gradient and each interleaved finger would need diffusion breaks of its own. Devices share a diffusion only where it is VSS. Where a drain would meet the other device the Activ is broken, and the break is repeated at the mirrored place so that the centroids stay equal. The dummies have gate, source and drain on VSS, so the LVS match drops them as shorted dummies and the schematic holds only the two devices. The row sits inside the project's ptap guard ring.

An odd N is drawn in the same way whenever the output count is even. A 2:6 mirror has three output fingers on each side of the two reference fingers, and the row is mirror symmetric in its fingers, its diffusion nets and its breaks. The generator refuses an output count that is no whole multiple of the reference, an odd output count (no even split, as in 1:3), a finger or dummy count below 1, a finger width below 0.96 um (two Metal2 bands with one Via1 each) or above 20.38 um (Metal2 bands wider than 10 um, which M2.f spaces at 0.6 um), and a length, clearance or ring width past its rule.

### 5.1 Mirror ratio at the locked corners

The bias branch of the LNA (RREF from VDDI into the diode M3, mirrored into M1 with M2 on top, RSUP in the supply) was simulated at the five locked corners with the PDK's sg13_lv_nmos and rppd by `python3 -m russet.analysis.devices --mirror build/mirror`, one ngspice run a corner. The hand figure is the model of *Design point of the dual-band LNA*, section 4.2, with the mirror ratio corrected for the drain voltage of M1 against that of the diode. The filter corner is that of RM and CB driven from the diode node.

| Corner | I_REF (mA) | I_OUT (mA) | Ratio | I_OUT hand (mA) | Ratio hand | Filter corner (MHz) |
|---|---|---|---|---|---|---|
| tt         | 0.184 | 5.056 | 27.41 | 5.077 | 27.54 | 1.56 |
| ss_wcs_m40 | 0.153 | 3.980 | 26.06 | 4.021 | 26.35 | 1.30 |
| ss_wcs_125 | 0.167 | 4.560 | 27.34 | 4.579 | 27.47 | 1.26 |
| ff_bcs_m40 | 0.207 | 5.777 | 27.85 | 5.796 | 27.95 | 1.94 |
| ff_bcs_125 | 0.224 | 6.589 | 29.39 | 6.591 | 29.40 | 1.88 |

The ratio stays below the drawn 30 because node X, the drain of M1, sits 0.03 to 0.25 V below the drain of the diode. `tests/test_devices.py` runs the same five decks and holds the output current and the ratio within 25 % of the hand figures, which catches a factor of 2, and the filter corner below 5 MHz at every corner.

## 6 MIM array

Each unit is one cap_cmim device: the MIM layer over a Metal5 bottom plate that encloses it by MIM.c, Vmim cuts of TV1.a kept MIM.d inside the MIM at a spacing of 0.84 um, and TopMetal1 over the cuts. The units sit two MIM.c apart, so their Metal5 plates join into one bottom plate, and one TopMetal1 sheet covers every MIM. PLUS (top plate) is a TopMetal1 strip along the top edge and MINUS (bottom plate) a Metal5 strip along the bottom edge. The two plates meet only through the MIM. No substrate port is drawn, because the cell holds no device in the substrate, and the extraction ties the substrate below the bottom plate to ground (about 118 fF from MINUS in the test cell).

The capacitance is taken from the PDK's cap_cmim model at cap_typ, C = 1.5 fF/um2 x w l + 2 x 40 aF/um x (w + l) for each unit, read from the model files. Given a target capacitance, the generator picks the square unit on the 5 nm grid that comes closest for the given rows and columns. It refuses a unit side below MIM.a, a unit area outside MIM.f to MIM.g, an array area above MIM.gR, a count outside 1 to 16 on a side, and a terminal strip narrower than TM1.a or wide enough to need slits.

## 7 rppd resistor

Each resistor is one or more straight rppd segments of width w, each with GatPoly heads, one row of contacts Rppd.c from the body end and a Metal1 pad over them. One SalBlock covers all the bodies, and pSD and EXTBlock cover all the poly. A folded resistor stands its segments side by side and joins them on Metal1, alternately at the top and the bottom, so that every segment is a plain straight rppd with its own two contacted heads. The PDK's LVS deck extracts one rppd for each segment, with the segment's w and l and b = 0, and by default merges rppd in series into one of the total length (its --no_series_res option keeps them apart). The resistors sit in a ptap guard ring labelled VSS, which is the third terminal of each rppd. Without the ring the extraction left the substrate on a floating node.

Each segment is sized by `russet.kit.rppd_size`, the same function that sizes the bias resistors of the design point, for its share of the resistance with both of its end contacts. The test cell's RREF therefore has exactly the length of the design point's fixture. The generator refuses widths, lengths and spacings past the Rppd rules, sizes off the 5 nm grid, values outside about 100 ohm to 50 kOhm and fold counts it can't draw.

The netlist that `russet.layout` writes carries one rppd for each segment, in series from A to B through the nodes of the Metal1 joins (NAME_J1, NAME_J2 and so on). It therefore simulates the end contacts of every segment as drawn, and it matches the extraction with and without the series merge. One rppd of the total length has only two end contacts, so it would simulate 2 (N - 1) x 35 ohm um / w below the drawn resistor (4203 ohm against 6302 ohm for 16 segments of 0.5 by 0.5 um) and would match only through the merge.

The resistance in `parameters` was compared with ngspice on the written netlist, with 0.1 V across each resistor at res_typ and 27 C. The grid held widths of 0.5 to 10 um, segment lengths of 0.5 to 200 um and 1, 2 and 16 segments, with a pair of sizes across each limit. Every one of the 55 drawn geometries and every resistor of the three test cells agreed within 0.002 %, and the other 28 geometries were refused by the generator (`test_reported_resistance_agrees_with_ngspice_on_the_written_netlist`). LVS of rppd_resistor, rppd_resistor_switch and rppd_resistor_least by the PDK's run_lvs.py matched both with the default options and with --no_series_res. The netlist was given to it with each X prefix changed to R, because the PDK's netlist reader takes only M, C, R, Q, L and D lines as devices.

The schematic of the rppd_resistor cell carries RM as four rppd of w = 1 um and l = 19.19 um in series, one for each drawn segment, so that it simulates the drawn 20.00 kOhm (`test_schematic_simulates_the_drawn_resistance`). One rppd of the total length had matched the layout in LVS only through the series merge and simulated 210 ohm (1.05 %) below the drawn RM.

## 8 Spiral and transformer

The spiral is an octagon on TopMetal2 in which every turn is a separate piece, joined to the next by a crossing on TopMetal1, inside the PDK's marker structure (IND shape, IND pins at the ends, labels LA and LB, the inductor2 text) and a ptap ring that stays open where the leads leave. The PDK's LVS deck measures w, s, d and nr_r on it, and because nothing reaches past the outer flats and every 45 degree part is at least as wide as the flats, the measured d is the drawn inner diameter. `russet.layout.inductor.measured()` and `drawn()` therefore map the drawing to the deck's parameters one to one, and the schematics of the LNA's windings carry exactly those values (generated by `python3 -m russet.layout.inductor --schematics xschem/`). The drawn inner diameters of the LNA's windings are held in designs/lna.toml, where `python3 -m russet.analysis.design_point --windings` prints them beside the ones solved again for each inductance.

The transformer stacks the primary on TopMetal2 over a secondary on TopMetal1 with twice the turns in the same annulus, joined at the cold ends inside the marker, and the deck extracts it as an inductor3 with the primary's parameters. The pins lie LA (secondary), LC (primary), LB (cold ends) in x, the order of the PDK's symbol. The primary crosses over on TopMetal1, and the secondary drops to Metal5 under those bridges. Metal4 lies under every Metal5 piece of the secondary, tied to it by Via4 over the whole overlap, and the secondary's TopVia1 pads are one turn width long (the primary's TopVia2 pads half a turn), which keeps the loss of the dives low (*Design point of the dual-band LNA*, section 1.2). The dives, the secondary's own crossings and their TopVia1 are part of the secondary's drawn current path, which the model follows (*Spiral and transformer model*, section 1.2). The generators refuse a width below TM2.a, a spacing below TM2.b, a width of 30 um or more (Slt.c), an inner diameter below the PDK's least or what the crossings and leads need, a marker wider than 400 um (GFil.i), and a secondary narrower than TM1.a. `russet.layout.paths` returns the current path of each winding from the generator's own plan of the cell, with the cuts of every via array counted in the drawn cell, and the model of both cells is taken from it (*Spiral and transformer model*).

### 8.1 Readings and frequency range

The readings of the test cells in place at 27 C are listed below as `parameters` gives them, with the series inductance and the first self-resonance in place, the lowest frequency up to 10 GHz at which the reactance falls through zero (`russet.analysis.inductors.resonance()`).

| Cell, winding | L series (nH) | L 1 GHz (nH) | Q 1 GHz | L 2.4 GHz (nH) | Q 2.4 GHz | L 5.2 GHz (nH) | Q 5.2 GHz | L 8 GHz (nH) | Q 8 GHz | Resonance (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| spiral_ls | 0.9310 | 0.976 | 4.07 | 0.945 | 7.65 | 0.939 | 12.17 | 0.953 | 14.74 | above 10 |
| spiral_la | 3.7000 | 3.834 | 6.59 | 3.848 | 10.92 | 4.264 | 11.57 | 5.349 | 8.48 | above 10 |
| spiral_ln | 5.0499 | 5.238 | 7.99 | 5.394 | 11.13 | 6.687 | 8.06 | 11.441 | 3.54 | above 10 |
| transformer_t1, primary | 2.1600 | 2.291 | 5.14 | 2.460 | 8.60 | 4.886 | 2.79 | -1.213 | -0.88 | 6.37 |
| transformer_t1, secondary | 8.7132 | 9.297 | 2.96 | 10.266 | 4.37 | 22.046 | 1.62 | -11.790 | -3.01 | 6.19 |
| spiral_3n | 3.0000 | 3.150 | 3.99 | 3.079 | 7.33 | 3.184 | 10.52 | 3.476 | 10.93 | above 10 |
| transformer_balun, primary | 0.7500 | 0.808 | 2.73 | 0.773 | 5.07 | 0.788 | 8.35 | 0.863 | 10.30 | above 10 |
| transformer_balun, secondary | 3.0219 | 3.311 | 1.54 | 3.147 | 2.89 | 3.290 | 4.28 | 3.774 | 4.35 | above 10 |

The model is meant for use from 1 to 10 GHz, and for each winding below its first self-resonance in place, for three reasons.

- The skin-effect ladders are fitted to the single-face skin factor over 0.1 to 10 GHz within 1.5 %, and nothing holds the resistance to it above 10 GHz. The single-face form is the main uncertainty of the loss, and current crowding is in the resistance only (*Spiral and transformer model*, section 7).
- The ladders' own inductance is taken off the main inductor at f_c alone. At 1 GHz the series branch reads 2.3 to 4.7 % above the summation on the LNA's windings and 7.5 and 9.4 % on transformer_balun, and at 0.5 GHz 4.1 to 8.3 % on the LNA's windings, which is the high reading below 1 GHz that the same document lists as a limit of the estimate. At 8 GHz it reads 1.0 to 2.1 % below on the LNA's windings and 3.3 and 4.0 % on transformer_balun.
- Each subcircuit is one lumped pi section, with the capacitance between turns and the branches to the substrate placed at the two ends of a distributed winding. Such a section gives the first self-resonance only approximately and nothing above it. Near the resonance the reading follows mostly the lumped capacitances, which rest on the plainest assumptions of the model (an even fall of potential, plates without fringe, a disc on a half space), and above it the reading is capacitive (L below zero) and no inductance.

With its other winding open, T1 resonates in place at 6.37 GHz driven at the primary and 6.19 GHz driven at the secondary, so its readings at 8 GHz lie past the resonance, and at 5.2 GHz its L in place is 2.3 and 2.5 times its series inductance. In the LNA neither winding of T1 is open, and the hand model and the benches take the whole subcircuit pair rather than these readings. No spiral of the table resonates in place below 10 GHz, but LN reads 2.3 times its series inductance at 8 GHz.

## 9 Gate resistance

The kit's transistor model, in the mode in which the kit's LVS deck extracts a drawn sg13_lv_nmos, holds no resistance of the gate's poly and metal, only a small silicide-to-poly term (*Transistor model modes*, section 1.1). cascode_pair, guard_ring and bias_mirror therefore report the gate resistance from the drawing. Every finger is contacted on a GatPoly bar at both ends, under a Metal1 gate bar that runs along the row. In cascode_pair and guard_ring a Metal1 strap at each end of the row joins the two bars, and the pin (G1, VC or G) lies on one bar. In bias_mirror the reference's drain strips join the two bars, and the gate is fed there. The figure is the real part of the impedance from the pin to the gate far below the fingers' RC corner, in which every finger draws an equal share of the gate current:

    R_G       = R_finger / n + R_bars + sum over the feeds of R_strap (I_feed / 2)^2
    R_finger  = R_end / 2 + R_channel / 12          finger contacted at both ends
              = R_end + R_channel / 3               finger contacted at one end
    R_end     = R_contact + R_poly (Gat.c / (L + dW_poly) + Cnt.d / (Cnt.a + dW_poly))
    R_channel = R_poly W_finger / (L + dW_poly)
    R_bars    = sum over the bar segments of R_M1 l / (2 (h + dW_M1)) I^2

n is the device's finger count, l the length of a bar segment between two contacts, h the drawn height of a bar (Cnt.a with M1.c1 on either side, 0.26 um) and I the share of the device's gate current that passes the segment. The two bars are taken at one potential at every x, so they act as one bar of half the resistance, and each strap carries half of its feed's current to the other bar. Where the gate is fed at both ends, the current splits so that both ends stay at one potential. The values of the kit are listed below, each taken at the temperature asked.

| Quantity | Value at 27 C | Temperature coefficient | Line width delta | Source |
|---|---|---|---|---|
| R_poly, salicided n+ GatPoly | 7.0 ohm per square | 3100 ppm/K, 0.3 ppm/K2 | +10 nm | stack file; process specification, section 2.7 (Rsil) |
| R_M1, Metal1 | 0.110 ohm per square | 3400 ppm/K | -24 nm | stack file; process specification, section 2.13 |
| R_contact, Cont on GatPoly | 15 ohm | none given | | stack file; process specification, section 2.14 |

The feeds are one_end (the pin bar fed at the strap of one end), both_ends (at both straps) and reference_drains (bias_mirror). The LNA feeds G1 and VC at both ends (*Design point of the dual-band LNA*, section 1.3). The figures of the test cells are listed below, printed by `python3 -m russet.layout.build --gate-resistance`.

| Cell | Device | Fingers | Feed | -40 C (ohm) | 27 C (ohm) | 125 C (ohm) |
|---|---|---|---|---|---|---|
| cascode_pair | M1 | 60 | one end | 2.704 | 3.454 | 4.554 |
| cascode_pair | M1 | 60 | both ends | 1.105 | 1.384 | 1.793 |
| cascode_pair | M2 | 30 | one end | 2.210 | 2.768 | 3.587 |
| cascode_pair | M2 | 30 | both ends | 1.300 | 1.589 | 2.015 |
| guard_ring | M1 | 1 | one end | 15.781 | 17.943 | 21.155 |
| guard_ring | M1 | 1 | both ends | 15.652 | 17.776 | 20.931 |
| bias_mirror | MREF | 2 | reference drains | 13.276 | 15.773 | 19.479 |
| bias_mirror | MOUT | 60 | reference drains | 1.461 | 1.845 | 2.408 |
| cascode_pair_mixer | M1, M2 | 16 | one end | 2.099 | 2.552 | 3.219 |
| cascode_pair_mixer | M1, M2 | 16 | both ends | 1.568 | 1.864 | 2.301 |
| guard_ring_switch | M1 | 20 | one end | 2.571 | 3.182 | 4.081 |
| guard_ring_switch | M1 | 20 | both ends | 1.852 | 2.250 | 2.839 |
| bias_mirror_mixer | MREF | 2 | reference drains | 5.495 | 5.957 | 6.641 |
| bias_mirror_mixer | MOUT | 8 | reference drains | 1.694 | 1.904 | 2.213 |
| cascode_pair_least | M1, M2 | 1 | one end | 15.646 | 17.773 | 20.932 |
| cascode_pair_least | M1, M2 | 1 | both ends | 15.518 | 17.607 | 20.711 |
| guard_ring_least | M1 | 1 | one end | 15.646 | 17.773 | 20.932 |
| guard_ring_least | M1 | 1 | both ends | 15.518 | 17.607 | 20.711 |
| bias_mirror_least | MREF | 1 | reference drains | 15.621 | 17.740 | 20.889 |
| bias_mirror_least | MOUT | 2 | reference drains | 7.972 | 9.079 | 10.723 |

Fed at one end, the Metal1 bars carry most of the LNA's M1 figure, and feeding both ends cuts it to 40 %.

The formula was compared with a hand calculation of a two-finger M1 at 27 and 125 C (9.169 ohm at 27 C, `test_two_finger_gate_follows_the_hand_calculation`) and with a second method, a nodal network of the drawn Metal1 bars, straps and gate contacts (read from the layout) and of each finger as a ladder of 24 poly segments that draw the gate current in equal shares, solved numerically (tests/test_gate.py). On the LNA's M1 and M2 the formula reads 1.3 to 2.8 % above the network at 27 and 125 C, at both feeds, and on the LNA's mirror 12 % above it for MOUT and 0.2 % for MREF, because the fingers also carry part of the other bar's current, which the formula sends through the strap alone. The formula therefore bounds the network from above, and the tests hold it within 5 % on the cascode pair and 15 % on the mirror.

The figure leaves out the spreading of the current in the poly next to a contact, which R_end takes as the straight poly of the endcap and the enclosure, the process spread of the sheets and contacts, and the rise of the gate's real part near the fingers' RC corner, which lies far above 10 GHz for the LNA's fingers.
