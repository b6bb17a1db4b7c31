## 2 Winding loss

The series loss of every spiral in the design point is estimated from the kit's metal stack, and the spiral model of architecture section 4.1 will take its place once it exists. The figures are an estimate, because no field solver is installed. They come from `python3 -m russet.analysis.winding`, which prints the comparison and the tables of this section.

### 2.1 Method

Each winding is an octagonal planar spiral, because the kit's inductor2 and inductor3 cells are octagonal and the kit's LVS deck measures w, s, d and nr_r on such a winding (architecture section 4.3). The inner diameter d is taken across the flats of the innermost turn, as the kit's generator draws it. A square spiral is also computed, only so that the inductance can be checked against the other expressions of the same paper.

The outer diameter is d + 2nw + 2(n - 1)s for n turns, and the mean diameter and fill ratio follow from the inner and outer diameters. The length of the winding is the sum of the centre-line perimeters of its turns, which comes to n times the perimeter at the mean diameter. Leads, crossings and vias are not counted.

The inductance is the current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", IEEE JSSC 1999) with the octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19. For fill ratios of 0.15 and more the tests hold it within 5 % of the paper's modified Wheeler and monomial expressions for square and octagonal spirals.

The resistance at DC is the sheet resistance times the length over the width. The sheet resistances are the typical values of the kit's stack file, the only one it ships, so no metal corner spread is included. The skin effect uses the form of Yue and Wong (1998), R_ac = R_dc (t / delta) / (1 - exp(-t / delta)), where t is the metal thickness and the skin depth delta follows from the resistivity (sheet resistance times thickness) with the permeability of free space. The whole resistance is scaled by R(T) = R(27 C) (1 + tc1 (T - 27)) with the layer's tc1 from the kit, and the skin depth is held at its 27 C value. A SPICE resistor with tc1 behaves the same way. This overstates the rise at 5.2 GHz a little, which is the safe side at 125 C.

The stack values and the skin effect of the two top metals are listed below.

| Layer | Thickness (um) | Sheet resistance (mohm) | tc1 (1/K) | Skin depth at 2.4 / 5.2 GHz (um) | R_ac / R_dc at 2.4 / 5.2 GHz |
|---|---|---|---|---|---|
| TopMetal2 | 3.0 | 11 | 3.8e-3 | 1.87 / 1.27 | 2.01 / 2.61 |
| TopMetal1 | 2.0 | 18 | 3.7e-3 | 1.95 / 1.32 | 1.60 / 1.94 |

The form puts all of the current within one skin depth of one face of the turn, which makes it the more pessimistic of the usual choices. With the current shared by both faces the resistance at 5.2 GHz would be 0.65 times as large on TopMetal2 and 0.74 times as large on TopMetal1. This spread is the main uncertainty of the estimate.

A geometry is refused when w is below TM2.a (2 um) or TM1.a (1.64 um) or above Slt.c (30 um), when s is below TM2.b (2 um) or TM1.b (1.64 um), or when d is below the smallest inner diameter that the kit's generator draws for that w, s and n. The largest inner diameter accepted is 300 um, because a larger winding takes a fifth or more of the 0.6 mm2 area target. For a target inductance at a given w, s and n, the inner diameter is found by bisection and rounded to the generator's 0.01 um step.

### 2.2 Comparison with the kit's estimate

The kit's inductor cells (SG13_dev library, inductor2 and inductor3) carry the parameters lEstim and rEstim as fixed defaults. The source sets them once and never recomputes them, and KLayout instances of both cells at other w, d and nr_r kept the default values. The kit therefore gives a figure only at each cell's default geometry, and the comparison is made at those two geometries. The source names no frequency, temperature or terminal reference for the figures, so they are compared with the resistance at DC at 27 C.

The table lists the kit's figures against this estimate on TopMetal2 at 27 C.

| Cell | w / s / d (um) | Turns | L kit (pH) | L (pH) | L ratio | R kit (ohm) | R at DC (ohm) | R ratio | R at 2.4 / 5.2 GHz (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| inductor2 | 2 / 2.1 / 15.48 | 1 | 33.3 | 35.2 | 1.058 | 0.578 | 0.319 | 0.551 | 0.640 / 0.832 |
| inductor3 | 2 / 2.1 / 25.84 | 2 | 221.5 | 214.0 | 0.966 | 1.386 | 1.164 | 0.840 | 2.341 / 3.040 |

The inductance lies within 15 % of the kit's figure at both geometries (5.8 % and 3.4 %). The resistance of inductor3 lies within the factor of 1.5 that issue 4 asks for. The resistance of inductor2 misses it, and its test is marked as an expected failure with these figures.

The drawn cells show why no single reading fits both figures. The inductor2 figure is close to the DC resistance of the winding together with the cell's two 31 um TopMetal2 leads (0.66 ohm, ratio 1.14). The inductor3 figure is a little above its winding alone and far below the DC resistance of its drawn path from LA to LB, which adds two 37 um TopMetal1 leads, a TopMetal1 crossing and four single TopVia2 cuts of 1.1 ohm each (about 6.3 ohm in all). Taken at 2.4 GHz or 5.2 GHz, the estimate falls within the factor of 1.5 for inductor2 (1.11 and 1.44) and outside it for inductor3 (1.69 and 2.19).

### 2.3 Loss at 5.2 GHz

The tables give the series loss in ohm per nH at 5.2 GHz, at 27 C and at 125 C, for the inner diameter that gives each inductance at s = 2.1 um (the default spacing of the kit's cells). A dash marks a combination whose inner diameter would fall below the kit's minimum or above 300 um.

The loss on TopMetal2 is listed below.

| L (nH) | Turns | w = 6 um | w = 8 um | w = 10 um | w = 12 um | w = 15 um |
|---|---|---|---|---|---|---|
| 2 | 2 | 3.34 / 4.58 | 2.65 / 3.64 | 2.22 / 3.05 | 1.93 / 2.64 | 1.62 / 2.23 |
| 2 | 3 | 3.04 / 4.18 | - | - | - | - |
| 5 | 3 | 2.41 / 3.31 | 1.91 / 2.63 | 1.61 / 2.20 | 1.40 / 1.91 | 1.18 / 1.62 |
| 5 | 4 | 2.26 / 3.11 | 1.81 / 2.49 | 1.53 / 2.10 | - | - |
| 10 | 4 | 1.89 / 2.60 | 1.50 / 2.06 | 1.26 / 1.73 | 1.10 / 1.51 | 0.93 / 1.27 |
| 10 | 5 | 1.81 / 2.48 | 1.45 / 1.98 | 1.22 / 1.68 | 1.07 / 1.46 | - |

The loss on TopMetal1 is listed below.

| L (nH) | Turns | w = 6 um | w = 8 um | w = 10 um | w = 12 um | w = 15 um |
|---|---|---|---|---|---|---|
| 2 | 2 | 4.06 / 5.53 | 3.22 / 4.39 | 2.70 / 3.68 | 2.34 / 3.19 | 1.97 / 2.69 |
| 2 | 3 | 3.70 / 5.04 | - | - | - | - |
| 5 | 3 | 2.93 / 3.99 | 2.32 / 3.17 | 1.95 / 2.66 | 1.69 / 2.31 | 1.43 / 1.95 |
| 5 | 4 | 2.75 / 3.75 | 2.20 / 3.00 | 1.86 / 2.54 | - | - |
| 10 | 4 | 2.30 / 3.13 | 1.83 / 2.49 | 1.53 / 2.09 | 1.33 / 1.82 | 1.13 / 1.54 |
| 10 | 5 | 2.19 / 2.99 | 1.76 / 2.39 | 1.48 / 2.02 | 1.30 / 1.77 | - |

The command also searches widths from 6 to 30 um in 1 um steps for the narrowest winding within the 1.2 ohm per nH of architecture section 1.1. No width on either metal meets it at 125 C. The table gives the narrowest width that meets it at 27 C and the lowest loss that any width reaches at 125 C.

| Layer | L (nH) | Turns | Narrowest within 1.2 at 27 C | Lowest at 125 C |
|---|---|---|---|---|
| TopMetal2 | 2 | 2 | w 23 um, d 236.6 um, 1.18 | 1.40 at w 28 um |
| TopMetal2 | 5 | 3 | w 15 um, d 260.1 um, 1.18 | 1.41 at w 18 um |
| TopMetal2 | 10 | 4 | w 11 um, d 288.8 um, 1.17 | 1.27 at w 15 um |
| TopMetal2 | 10 | 5 | w 11 um, d 199.6 um, 1.14 | 1.38 at w 13 um |
| TopMetal1 | 5 | 3 | none | 1.70 at w 18 um |
| TopMetal1 | 10 | 4 | w 14 um, d 297.1 um, 1.19 | 1.54 at w 15 um |

The limit of 1.2 ohm per nH at 5.2 GHz is therefore not met at 125 C by any primary of 2 to 5 nH on TopMetal2 in this estimate, and the best reachable figures lie about 17 % above it. The spread between the two skin-effect forms in section 2.1 is larger than this gap, so the estimate alone cannot settle whether the limit is within reach.
