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
| `rppd_resistor` | rppd resistors, straight or folded on Metal1, inside a ptap ring | one rppd a resistor, total length | A B VSS, or NAME_A NAME_B ... VSS |
| `spiral` | octagonal spiral on TopMetal2 in the kit's inductor2 marker | L1 inductor2 | LA LB VSS |
| `transformer` | primary on TopMetal2 over a secondary on TopMetal1, in the kit's inductor3 marker | T1 inductor3 | LA LC LB VSS |

The returned `Primitive` holds the items below.

| Item | Contents |
|---|---|
| `layout`, `cell` | the klayout.db layout and its top cell, alive as long as the object |
| `parameters` | the sizes as drawn after rounding to the grid, with the capacitance (F), resistance (ohm) or inductance (H) that the model gives |
| `devices` | each kit device with its nodes and the parameters the LVS deck measures |
| `netlist()` | the subcircuit, ports in the order of the table above |
| `write(folder)` | writes NAME.gds and NAME.spice side by side |
| `record` | the generator's own record (rows, units, turns, terminal boxes) |

The mirror's dummies have gate, source and drain at VSS, and the netlist leaves them out, because LVS drops shorted devices. A folded rppd is written as one rppd of the total length, which LVS compares with the segments merged in series. The generators in the submodules (`russet.layout.mim.mim_array` and the others) take the layout to draw in as their first argument and refuse to run without one, because a layout made inside the call would be freed on return together with its cell.

The command line draws any primitive from a TOML file. Each table of the file is one cell: its name is the top cell's, its key `primitive` names the function, and the other keys are that function's parameters.

```toml
[lo_coil]
primitive  = "spiral"
width      = 8.0
spacing    = 2.1
turns      = 3
inductance = 3e-9
```

`python3 -m russet.layout.build lo_coil --parameters mine.toml --output build/gds` writes build/gds/lo_coil.gds and build/gds/lo_coil.spice, and `--name` gives another top-cell name. An unknown primitive fails with the list of valid ones, an unknown table with the list of the file's tables, and `--list` prints every primitive with its parameters.

## 2 Parameters

The parameters of each primitive are listed below, with the limit the generator holds and the rule that sets it. Lengths are in um and lie on the 5 nm grid unless stated.

| Primitive | Parameter | Unit | Range | Set by |
|---|---|---|---|---|
| cascode_pair | m1_fingers, m2_fingers | | 1 or more | |
| | m1_finger_width, m2_finger_width | um | 0.96 or more | two Metal2 bands with one Via1 each (V1.a, M2.c1, M2.e, Cnt.c) |
| | length | um | 0.13 or more | Gat.a1 |
| | clearance | um | 0.33 or more | pSD.j, pSD.d and M1.e with pSD.c1 |
| | ring_width | um | 0.3 or more | Cnt.a with Cnt.c each side |
| guard_ring | fingers, finger_width, length, clearance, ring_width | | as cascode_pair | |
| | strip | | true or false | a tie strip across the ring above the device |
| bias_mirror | reference_fingers | | 1 or more | |
| | output_fingers | | an even whole multiple of reference_fingers | common centroid |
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
| | resistance | ohm | 100 to 50000, instead of length | generator, at res_typ and 27 C |
| | segments | | 1 to 16 | generator |
| | spacing | um | 0.18 or more | Gat.b, M1.b |
| | resistors | | list of tables with name and the keys above | |
| | clearance | um | 0.34 or more | EXT.c with pSD.c1 |
| spiral | width | um | 2.0 to below 30, 45 degree parts under 30 | TM2.a, Slt.c.TM2 |
| | spacing | um | 2.0 or more | TM2.b |
| | turns | | 1 or more | |
| | inner_diameter | um | on the 10 nm grid, from the least the crossings and leads need (at least the kit's inductor_minD) to 300 | generator, marker at most 400 um (GFil.i) |
| | inductance | H | instead of inner_diameter | solved in the model library |
| | winding | | ls, la or ln, instead of the sizes | designs/lna.toml |
| transformer | width, spacing, turns, inner_diameter, inductance | | as spiral, for the primary; the secondary at least 1.64 um wide | TM1.a for the secondary |
| | primary | | lp, instead of the sizes | designs/lna.toml |

The model library covers a narrower range than the generators: 1 to 5 turns for a spiral and 1 to 3 for a transformer, spacings of 2 to 4 um, an outer diameter up to 380 um, and the widths fitted for each turn count (*Spiral and transformer model*, section 1.5). A spiral or transformer drawn outside it still draws and passes DRC and LVS, and its `parameters` say that the model refuses it. Asked for by inductance, a winding must also reach the inductance between the generator's least inner diameter and the largest of the fitted range, and otherwise the call fails with the span it can reach.

## 3 Inductance figures

Three functions give an inductance for a winding, and they give different figures on purpose. The one to quote is the model library's, which is what every simulation of the LNA uses.

| Function | Figure | Use |
|---|---|---|
| `russet.layout.spiral()` and `transformer()`, `parameters`; `russet.models.spiral.figures()` and `values()` | series inductance and DC resistance at 27 C of the model library's subcircuit (lsum, plsum, slsum, rdc), the fit to the summation over the drawn path | the figure of the cell |
| `russet.analysis.inductors.model(...).reading(f, temp_c)` | L, R and Q at one frequency and temperature of the whole subcircuit (series branch, skin-effect ladders and the capacitance between turns) as a network, against LB | band figures; the shunt cell is left out, so the capacitance to the substrate is not in it |
| ngspice on `build/models/inductors.lib` with the `*_shunt` cell | the same subcircuit with the substrate branches | a bench; `tests/test_models.py` holds Python and ngspice equal within 1e-5 |
| `russet.models.winding.solve()` and `winding()` | current-sheet inductance (Mohan et al.) and the resistance of the winding's own metal | the earlier estimate, kept as a second one; it reads 4.6 to 7.8 % high on the LNA's windings (`python3 -m russet.analysis.inductors`, *Spiral and transformer model*, section 3) |

## 4 Test cells

The test cells are listed below. The first cell of each primitive is at the LNA's design point and has an xschem schematic, and the second is at a size that the band-select switch or the mixer will need and is checked against the netlist that `russet.layout` writes beside its GDS. The sizes are held in designs/primitives.toml, and `make` builds every GDS and netlist. Area and wiring capacitance are the figures of `signoff run signoff/lna.toml --only drawn` on the work tree of commit 68c55b7, and the solved sizes are those that `python3 -m russet.layout.build` drew there. A whole `signoff run signoff/lna.toml` in the work tree at a128296 gave the same figures. The areas of spiral_ls, spiral_la, spiral_ln and transformer_t1 are those of a whole `signoff run signoff/lna.toml` in the work tree after T1 was redrawn and the design point searched again (*Design point of the dual-band LNA*, section 1.2), in which DRC and LVS of every cell passed again. In both runs, and in the `.ci/run` of a clean clone at a128296, DRC and LVS of every cell passed, and extraction of all but the spirals and the transformers, which Magic can't extract.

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

## 5 Bias mirror

The mirror is one row of sg13_lv_nmos gate fingers of one width. The reference fingers sit at the centre and the output fingers are split evenly on both sides, so the two devices share one centroid along the row, and dummy fingers close each end. The reference is kept whole at the centre rather than interleaved, because with a few reference fingers interleaving gains little against a linear gradient and each interleaved finger would need diffusion breaks of its own. Devices share a diffusion only where it is VSS. Where a drain would meet the other device the Activ is broken, and the break is repeated at the mirrored place so that the centroids stay equal. The dummies have gate, source and drain on VSS, so the LVS match drops them as shorted dummies and the schematic holds only the two devices. The row sits inside the project's ptap guard ring.

The generator refuses an output count that is no whole multiple of the reference, an odd output count (no even split), a finger or dummy count below 1, a finger width below 0.96 um (two Metal2 bands with one Via1 each) or above 20.38 um (Metal2 bands wider than 10 um, which M2.f spaces at 0.6 um), and a length, clearance or ring width past its rule.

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

Each resistor is one or more straight rppd segments of width w, each with GatPoly heads, one row of contacts Rppd.c from the body end and a Metal1 pad over them. One SalBlock covers all the bodies, and pSD and EXTBlock cover all the poly. A folded resistor stands its segments side by side and joins them on Metal1, alternately at the top and the bottom, so that every segment is a plain straight rppd and the extraction merges them in series. The resistors sit in a ptap guard ring labelled VSS, which is the third terminal of each rppd. Without the ring the extraction left the substrate on a floating node.

Each segment is sized by `russet.kit.rppd_size`, the same function that sizes the bias resistors of the design point, for its share of the resistance with both of its end contacts. The test cell's RREF therefore has exactly the length of the design point's fixture. The generator refuses widths, lengths and spacings past the Rppd rules, sizes off the 5 nm grid, values outside about 100 ohm to 50 kOhm and fold counts it can't draw.

The schematic carries a folded resistor as one rppd with the total length. That instance has two end contacts where the drawing has two for each segment, so it simulates 2 (N - 1) x 35 ohm um / w below the drawn resistor, which is 210 ohm or 1.05 % for RM. The LNA's schematic should repeat one instance for each segment.

## 8 Spiral and transformer

The spiral is an octagon on TopMetal2 in which every turn is a separate piece, joined to the next by a crossing on TopMetal1, inside the PDK's marker structure (IND shape, IND pins at the ends, labels LA and LB, the inductor2 text) and a ptap ring that stays open where the leads leave. The PDK's LVS deck measures w, s, d and nr_r on it, and because nothing reaches past the outer flats and every 45 degree part is at least as wide as the flats, the measured d is the drawn inner diameter. `russet.layout.inductor.measured()` and `drawn()` therefore map the drawing to the deck's parameters one to one, and the schematics of the LNA's windings carry exactly those values (generated by `python3 -m russet.layout.inductor --schematics xschem/`). The drawn inner diameters of the LNA's windings are held in designs/lna.toml, where `python3 -m russet.analysis.design_point --windings` prints them beside the ones solved again for each inductance.

The transformer stacks the primary on TopMetal2 over a secondary on TopMetal1 with twice the turns in the same annulus, joined at the cold ends inside the marker, and the deck extracts it as an inductor3 with the primary's parameters. The pins lie LA (secondary), LC (primary), LB (cold ends) in x, the order of the PDK's symbol. The primary crosses over on TopMetal1, and the secondary drops to Metal5 under those bridges. Metal4 lies under every Metal5 piece of the secondary, tied to it by Via4 over the whole overlap, and the secondary's TopVia1 pads are one turn width long (the primary's TopVia2 pads half a turn), which keeps the loss of the dives low (*Design point of the dual-band LNA*, section 1.2). The dives, the secondary's own crossings and their TopVia1 are part of the secondary's drawn current path, which the model follows (*Spiral and transformer model*, section 1.2). The generators refuse a width below TM2.a, a spacing below TM2.b, a width of 30 um or more (Slt.c), an inner diameter below the PDK's least or what the crossings and leads need, a marker wider than 400 um (GFil.i), and a secondary narrower than TM1.a. `russet.layout.paths` returns the current path of each winding from the generator's own plan of the cell, with the cuts of every via array counted in the drawn cell, and the model of both cells is taken from it (*Spiral and transformer model*).
