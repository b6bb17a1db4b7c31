<!-- ======================================================================
     design_point.md  Design point of the dual-band LNA at every corner
     ====================================================================== -->

# Design point of the dual-band LNA

The element values of the LNA are held in designs/lna.toml, which the later generators, schematics and models read. They were chosen in the hand model before any layout of the LNA is drawn, with every spiral and the transformer taken from the project's own model (*Spiral and transformer model*). The point was searched again with the model that follows the drawn current path of every winding, after T1's secondary was redrawn for less loss (sections 1.1 and 1.2). The figures are taken with the resistance of the windings in the bias path (section 4.1) and with the gate resistance of the drawn M1 and M2 in series with their gates (section 1.3), and the point has not been searched again since. In the hand model it misses two binding rows at ss_wcs_125, S21 at 2.4 GHz (5.75 dB) and NF at 5.2 GHz (5.10 dB). Through the model library in ngspice it misses three, S11 at 5.2 GHz at ff_bcs_m40 (-9.82 dB), and S21 at 2.4 GHz (5.74 dB) and NF at 5.2 GHz (5.05 dB) at ss_wcs_125 (sections 2 and 2.1). No run reached the margin of 0.3 dB. The transistors are the kit's sg13_lv_nmos in its default mode, the mode in which the kit's LVS deck extracts them, with the drawn gate resistance in series. *Transistor model modes* takes that model for the drawn pair, because the kit maps only its own RF cell to the RF mode. With M1 and M2 in the kit's RF mode NF at 5.2 GHz reads 2.51 dB higher at ss_wcs_125, and 1.12 dB higher with the RF card's fixed gate terms taken out, mostly through its substrate resistances. The kit does not settle whether the drawn pair has that substrate network, so those 1.12 dB are a caveat of every figure here. Every figure of sections 1, 2, 3, 5.1 and 7 is printed by `python3 -m russet.analysis.design_point`, which evaluates the hand model with the device values of tests/fixtures/device_values.json (written by `python3 -m russet.analysis.devices --write tests/fixtures/device_values.json`) and exits with status 1 while a row is missed, after a last line that names every missed row with its worst corners. At this point its last line reads "missed: 2 binding rows (s21_2g4, nf_5g2), so the command exits with status 1: s21_2g4 at ss_wcs_125 (5.75), nf_5g2 at ss_wcs_125 (5.10)". Section 1.1 names the command of every search run, section 1.2 is printed by `python3 -m russet.analysis.transformer`, and section 2.1 by `python3 -m russet.analysis.lna_deck`. Each command takes about 4 s. The figures are hand-model predictions and ngspice runs of the model library, and no bench of the specification has run on them yet.

## 1 Element values

The devices and the bias path are listed below. M1 and M2 are sg13_lv_nmos, and M3 is a replica of M1 with the same finger width, so the mirror ratio N is m1_fingers / m3_fingers = 30.

| Element | Value | Notes |
|---|---|---|
| M1 | 60 fingers of 4 um, L = 0.13 um (240 um) | input device |
| M2 | 30 fingers of 4 um, L = 0.13 um (120 um) | cascode, gate at VDDI |
| RG1, RG2 | 1.38 and 1.59 ohm at 27 C | drawn gate resistance of M1 and M2, G1 and VC fed at both ends (section 1.3) |
| M3 | 2 fingers of 4 um, L = 0.13 um, 2 dummies | diode of the 1:30 mirror |
| RREF | 3.0 kOhm, rppd 2 x 22.945 um | sets the reference current |
| RM, CB | 20 kOhm (rppd 1 x 77.575 um), 5 pF | bias filter |
| RB | 10 kOhm, rppd 1 x 38.65 um | VB to the gate of M1 |
| RSUP, CDEC | 10 ohm, 20 pF | VDD pin to VDDI, VDDI to VSS |

The RF elements are listed below. The capacitors are cap_cmim values at cap_typ. LSEC and k follow from the geometry of T1, and the design file holds them only as a record that `read_design` holds to the geometry within 0.5 %. The file also holds the drawn inner diameter of every winding, and `read_design` holds the model's inductance of each drawn winding to its design value within 0.5 % as well.

| Element | Value | Element | Value |
|---|---|---|---|
| LP (primary) | 2.160 nH | LA | 3.70 nH |
| LSEC (secondary) | 8.71 nH | CA | 0.100 pF |
| k (model, 3.53 GHz) | 0.870 | LN | 5.05 nH |
| C1 | 0.379 pF | CN | 0.386 pF |
| C2 | 0.010 pF | CT1 | 0.455 pF |
| CG | 10 pF | CT2 | 0.477 pF |
| CD | 0.010 pF | LS | 0.931 nH |

C2 and CD ended at the lower ends of their search ranges, and CA at the 0.1 pF that the architecture (section 1.1) asks to stay drawn. The substrate branch of the secondary at NS takes the place of C2, and Cgs of the wider M1 takes the place of most of CD.

Every winding is an octagonal spiral. The spirals have a spacing of 2.1 um, and T1 has the 2.07 um that the search chose for it. The inner diameter is solved for the inductance in the spiral model, which holds the partial-inductance summation over the drawn current path (*Spiral and transformer model*, section 1.3), and the secondary lies under the primary with twice its turns in the same annulus (same inner and outer diameter), so its geometry and LSEC follow from the primary and the transformer's model rebuilds both windings from the primary's parameters alone. The secondary's dives and crossings are drawn on Metal5 with Metal4 tied under them (section 1.2). The resistance is that of the model's series branch at 5.2 GHz, which follows the whole drawn path with its crossings and vias. L sheet is the current-sheet value of section 6, kept as a second estimate.

| Winding | Layer | Turns | w (um) | d (um) | Outer (um) | L (nH) | R at 27 / 125 C (ohm) | Ohm per nH at 125 C | L sheet (nH) |
|---|---|---|---|---|---|---|---|---|---|
| LP   | TopMetal2 | 2 | 13.20 | 247.11 | 304.1 | 2.160 | 4.28 / 5.79   | 2.68 | 2.298 |
| LSEC | TopMetal1 | 4 | 5.57  | 247.11 | 304.1 | 8.713 | 24.40 / 32.91 | 3.78 | 9.191 |
| LS   | TopMetal2 | 2 | 13.40 | 121.16 | 179.0 | 0.931 | 2.34 / 3.17   | 3.40 | 1.002 |
| LA   | TopMetal2 | 3 | 13.80 | 206.81 | 298.0 | 3.700 | 5.56 / 7.55   | 2.04 | 3.888 |
| LN   | TopMetal2 | 3 | 16.10 | 274.87 | 379.9 | 5.050 | 6.06 / 8.26   | 1.64 | 5.276 |

In the hand model LS, LA and LN are the series impedance of their model at each frequency and temperature, which includes the capacitance between turns, so that at 5.2 GHz and 27 C LA reads 3.90 nH and LN 5.60 nH. T1 is its model's two series windings at each frequency and temperature with their coupling (0.862 at 2.4 GHz, 0.877 at 5.2 GHz), the capacitance between the turns of each winding across it, and the model's capacitance between the stacked windings split by the drawn winding order (72.9 fF from RFIN to NS, 12.4 fF from RFIN to VSS and 17.3 fF from NS to VSS). Each winding end that is not on VSS or VDDI carries the model's substrate branch, oxide capacitance in series with the substrate resistance.

### 1.1 How the point was found

The bias was set first. The starting values from the hand analysis ran M1 at 3.0 mA, which left S21 at 5.2 GHz near 0 dB at ss_wcs_125 once the winding loss of section 6 was included. The mirror ratio was raised to 25 and later 30, M2 was narrowed to 120 um to take capacitance off node X, and the current came to 5.26 mA at tt.

The RF elements and the widths of LP, LS, LA and LN were then searched together by the particle swarm of `russet.analysis.design_point.search` (the `--search` option of the command), with the device values, the bias, CG, the turn counts and the spacing held fixed in each run. The cost is the least margin over S11, S21, NF and supply rejection at both bands and all five corners, and the search ranges are those of the architecture (section 1.1) where it gives one. The model of the windings changed twice on the way. Runs 1 to 10 took ideal windings with series loss, an assumed k searched from 0.70 to 0.85 and the secondary's width solved for LSEC. Run 11 took the secondary in the primary's annulus. Runs 12 and later took the spiral and transformer model, in which k and the capacitance between the windings follow from the geometry. The runs are listed below, each starting from the best point of the run named.

| Run | Windings | M1, RREF | Turns LP / LSEC | Particles x iterations | Seed | Start | Least margin at the start | Least margin found |
|---|---|---|---|---|---|---|---|---|
| 1  | ideal | 200 um, 2.5 kOhm | 2 / 4 | 24 x 40 | 1  | hand-analysis values | -5.01 dB | 0.37 dB |
| 2  | ideal | 200 um, 2.5 kOhm | 2 / 4 | 32 x 60 | 2  | run 1 | 0.37 dB | 0.76 dB |
| 3  | ideal | 200 um, 2.5 kOhm | 2 / 3 | 32 x 60 | 3  | hand-analysis values | out of reach | -0.51 dB |
| 4  | ideal | 200 um, 2.5 kOhm | 2 / 4 | 32 x 60 | 4  | run 2 | 0.76 dB | 0.83 dB |
| 5  | ideal | 200 um, 2.5 kOhm | 3 / 5 | 32 x 60 | 5  | run 2 | out of reach | -0.96 dB |
| 6  | ideal | 200 um, 2.5 kOhm | 2 / 4 | 48 x 80 | 6  | run 4 | 0.83 dB | 0.91 dB |
| 7  | ideal | 240 um, 3.0 kOhm | 2 / 4 | 32 x 60 | 7  | run 4 | 0.76 dB | 1.08 dB |
| 8  | ideal | 160 um, 2.0 kOhm | 2 / 4 | 32 x 60 | 8  | run 4 | -2.03 dB | 0.66 dB |
| 9  | ideal | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 9  | run 7 | 1.08 dB | 1.11 dB |
| 10 | ideal | 280 um, 3.5 kOhm | 2 / 4 | 48 x 80 | 10 | run 7 | 0.92 dB | 1.14 dB |
| 11 | ideal, secondary in the annulus | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 11 | run 9 | 0.63 dB | 1.22 dB |
| 12 | model | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 12 | run 11 | -4.30 dB | -0.18 dB |
| 13 | model | 240 um, 3.0 kOhm | 2 / 4 | 40 x 60 | 13 | run 12 | -0.18 dB | -0.12 dB |
| 14 | model | 240 um, 3.0 kOhm | 1 / 2 | 40 x 60 | 14 | run 12 | out of reach | out of reach |
| 15 | model | 240 um, 3.0 kOhm | 3 / 6 | 40 x 60 | 15 | run 12 | out of reach | -1.12 dB |
| 16 | model | 280 um, 3.5 kOhm | 2 / 4 | 40 x 60 | 16 | run 12 | -0.37 dB | -0.11 dB |
| 17 | model | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 17 | run 13 | -0.12 dB | -0.105 dB |
| 18 | model | 280 um, 3.5 kOhm | 2 / 4 | 48 x 80 | 18 | run 16 | -0.11 dB | -0.091 dB |
| 19 | model | 240 um, 2.8 kOhm | 2 / 4 | 48 x 80 | 19 | run 13 | -0.15 dB | -0.075 dB |
| 20 | model, LA of 2 turns | 240 um, 3.0 kOhm | 2 / 4 | 40 x 60 | 23 | run 17 | out of reach | -0.19 dB |
| 21 | model, LA of 4 turns | 240 um, 3.0 kOhm | 2 / 4 | 40 x 60 | 24 | run 17 | out of reach | -0.27 dB |
| 22 | model, LN of 2 turns | 240 um, 3.0 kOhm | 2 / 4 | 40 x 60 | 25 | run 17 | out of reach | -4.26 dB |
| 23 | model, LN of 4 turns | 240 um, 3.0 kOhm | 2 / 4 | 40 x 60 | 26 | run 17 | out of reach | -0.12 dB |
| 24 | model with the fixes of the third review | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 27 | run 17 | -0.13 dB | -0.047 dB, LN not drawable |
| 25 | as run 24, windings the generator can't draw refused | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 28 | run 17 | -0.13 dB | -0.069 dB |
| 26 | as run 25 | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 29 | run 24 | out of reach | -0.079 dB |
| 27 | drawn-path model, T1 as drawn before the redraw | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 30 | run 25 rounded | -1.93 dB | -0.055 dB |
| 28 | redrawn T1 (section 1.2), LP spacing searched | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 31 | run 27 | -0.31 dB | +0.008 dB |
| 29 | as run 28 | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 32 | run 25 rounded | -2.15 dB | -0.032 dB |
| 30 | as run 28 | 240 um, 3.0 kOhm | 3 / 6 | 48 x 80 | 33 | run 28 | out of reach | -0.485 dB |
| 31 | as run 28, LS of 3 turns | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 34 | run 28 | out of reach | out of reach |
| 32 | as run 28 | 240 um, 3.0 kOhm | 1 / 2 | 48 x 80 | 35 | run 28 | out of reach | out of reach |
| 33 | as run 28 | 240 um, 3.0 kOhm | 2 / 4 | 64 x 120 | 36 | run 28 | +0.008 dB | +0.018 dB |
| 34 | as run 28, turn ratio and coupling free | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 37 | run 33 | +0.018 dB | +0.018 dB |
| 35 | as run 34 | 240 um, 3.0 kOhm | 2 / 4 | 64 x 120 | 38 | run 33 | +0.018 dB | +0.021 dB |
| 36 | as run 34 | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 39 | run 29 | -0.031 dB | -0.007 dB |
| 37 | as run 34 | 240 um, 3.0 kOhm | 2 / 4 | 48 x 80 | 40 | run 33 rounded | +0.006 dB | +0.018 dB |

Out of reach means that a winding of the starting values, or of every particle, can't be drawn. LA and LN have 3 turns and LS 2 except where the table names other counts. Runs 12, 13, 24 and 25 were run with the command (for example `--search 48 80 28 --jobs 4`), the others with the same function from a short script that set the turns, M1, RREF and the start. The third review (design review table, section 4) found that the hand model left out the capacitance between the turns of T1's windings, that the model's mutual inductance moved with temperature, and that the search accepted windings the layout generator refuses. Runs 24 to 26 were made after those fixes, and run 24's best point had a marker too wide for GFil.i. Three runs that narrowed the secondary to part of its slot in the annulus (to 85, 70 and 50 %) gained nothing and were not kept. Run 25 was taken. Runs 18 and 19 gained a few hundredths of a dB for 0.15 to 0.4 mA more current at ff_bcs_125, where the current has the least margin. Run 25's values were rounded to three figures (LP to four, widths to 0.1 um) and written to designs/lna.toml, which moved the least margin from -0.069 to -0.08 dB. Other turn counts of LS were not tried.

Runs 27 to 37 were made with the present model, whose inductance follows the summation over the drawn path and whose resistance holds the crossings, dives and vias. Run 27 still had T1 as drawn before the redraw of section 1.2, and runs 28 and later have the redrawn T1 and search the primary's spacing from 2.0 um (TM2.b) to 4.0 um (the largest of the fit) with the other values, because the spacing sets the width of the secondary's turns in the annulus and the split of the capacitance between the windings, while it moves k by little (0.8726 to 0.8710 from 2.0 to 3.5 um in the second reviewer's summation, *Design review*, section 6). The turn ratio was searched run by run, with the primary at one, two and three turns and the secondary at twice as many. A one-turn primary reaches at most 0.77 nH within the largest inner diameter (run 32), and a three-turn LS at least 2.2 nH at the kit's least inner diameter (run 31), so neither can be drawn at any point of the search ranges. A three-turn primary (run 30) stopped at -0.49 dB. Because the secondary always has twice the primary's turns, runs 34 to 37 searched T1's turn ratio and coupling as well, as ideal scale factors on the drawn T1 (`--free-t1`): LSEC and its loss scaled by the square of a ratio factor from 0.8 to 1.25, and k by a coupling factor from 0.85 to 1.1, with the capacitances as drawn. From three starts each run kept both factors within 0.4 % of 1 (run 35 at 0.9999 and 1, run 36 at 0.9986 and 0.9967) and none passed the best run with the ratio held by more than 0.003 dB (run 35, +0.021 against +0.018 dB), so neither the ratio nor the coupling is a lever at this point, and no second rule for the winding under the primary was drawn. Each of these runs was made with the command, and its output, headed by the command line, is committed in designs/search/ (for example `python3 -m russet.analysis.design_point --search 64 120 36 --jobs 4 --start designs/search/run28.txt`). `--turns NAME=TURNS` sets a winding's turns, and `--start FILE` starts from the values a run printed. Run 33 was taken, and its values were rounded to three figures (LP to four, widths to 0.1 um, the spacing to 0.01 um) and written to designs/lna.toml, which moved the least margin from +0.018 to +0.006 dB. No run reached the 0.3 dB margin that the binding rows ask (section 2). Every run was made with LS and LA as DC shorts in the bias deck. The committed point (run 33, rounded) was evaluated again with the resistance of the windings in the bias path, without a new search, and its least margin was then -0.19 dB (S21 at 2.4 GHz at ss_wcs_125). With the drawn gate resistance of M1 and M2 (section 1.3) it is -0.25 dB on the same row.

### 1.2 Arrangement of the transformer

T1's secondary adds most of the noise at 2.4 GHz and about a fifth of it at 5.2 GHz at ss_wcs_125 (section 3), so its loss was cut before the point was searched again. Four arrangements that the kit's LVS deck recognises as an inductor3 were compared on T1 as it was drawn before (w = 14.9 um, s = 2.1 um, d = 241.78 um, two primary turns), each by the loss of its drawn path at 5.2 GHz and 125 C over the summation's inductance (LP 2.066 nH, LSEC 8.327 nH). The referred loss is the loss of both windings referred to the secondary, (Rs + (LSEC / LP) Rp) / LSEC, because an ohm in the primary costs about four times as much as one in the secondary. The table is printed by `python3 -m russet.analysis.transformer`.

| Arrangement | Rp (ohm) | Rp per nH | Rs (ohm) | Rs per nH | Referred per nH | k | Plate C between windings (fF) |
|---|---|---|---|---|---|---|---|
| Metal4 tied under the Metal5 dives and crossings, pads of one turn (drawn) | 5.09 | 2.46 | 28.39 | 3.41 | 5.87 | 0.876 | 307.0 |
| Metal5 alone, pads of half a turn (as drawn before) | 5.09 | 2.46 | 31.24 | 3.75 | 6.22 | 0.876 | 307.0 |
| Layers exchanged, four-turn winding on TopMetal2 | 6.87 | 3.33 | 24.69 | 2.97 | 6.29 | 0.876 | 307.0 |
| Secondary at TM1.b, turns 6.745 um wide | 5.09 | 2.46 | 26.94 | 3.23 | 5.70 | 0.876 | 307.0 |

Only the first row is drawn by the generator, and the others are derived from its drawn path. The second takes Metal4 off the dives and crossings and recounts the shorter pads, and it gives the 31.24 ohm of the earlier drawing exactly (`test_metal5_alone_rebuilds_the_earlier_drawing`). The third moves the secondary's rings onto TopMetal2 with TopMetal1 crossings, and the primary onto TopMetal1 with Metal5 crossings and two dives under each of the secondary's crossings. It gains nothing, because the primary then takes TopMetal1's higher loss, and its referred loss is the highest of the four. The fourth scales the secondary's path to the wider turns that TopMetal1's own least spacing leaves in the annulus, and it would change the rule by which the model derives the winding that the deck does not measure, for 3 % of the referred loss. k and the plate capacitance are those of the drawn path in every row, and the two estimated rows would move them by a few percent.

The first arrangement was built. Metal4 is drawn under every Metal5 piece of the secondary and tied to it by Via4 (0.19 um cuts at the 0.29 um array space of V4.b1) over the whole overlap, and the TopVia1 pads of the secondary's dives and crossings are one turn wide instead of half, so a 6.4 um turn carries 49 cuts an array instead of 21. Metal4 and Metal5 have the same thickness, sheet resistance and temperature coefficient, so a tied Metal5 leg counts half its squares in the model. The secondary loses 9 % and the referred loss 6 % at the same geometry. The longer pads raise the least inner diameter of a two-turn transformer by about 2 %, because the dives must fit on the flats. `russet.layout.inductor.transformer_least_inner_diameter(14.9, 2.1, 2)` gives 134.95 um, where the model library held 132.185 um for the earlier drawing. The design review of this arrangement is recorded in *Design review*, section 6.

### 1.3 Gate resistance of the drawn pair

The kit's default card holds no resistance of the gate's poly and metal (rgo and rshg are zero), only a small silicide-to-poly term (RINT, 0.42 ohm on M1 and 0.84 ohm on M2, *Transistor model modes*, section 1.1). The drawn gate of M1 and M2 is therefore carried as a resistor in series with each gate, RG1 between G1 and M1's gate and RG2 between VDDI and M2's gate. Its value is the one that the cascode pair generator reports from its drawn poly, gate contacts, Metal1 bars and straps at each corner's temperature (*Layout primitives*, section 9), for the cascode pair at the design's sizes. The design file places the feed of G1 and VC at the straps of both ends of their gate bars (`gate_feed = "both_ends"`), which the LNA layout must route. RG1 and RG2 carry their thermal noise at the corner's temperature in the hand model and in the ngspice deck of section 2.1, while the schematic that LVS compares holds the devices only. The resistance is given below, as the cascode_pair rows of `python3 -m russet.layout.build --gate-resistance` print it. `python3 -m russet.analysis.design_point` prints RG1 and RG2 at each corner for the design's feed.

| Corner temperature | RG1, both ends (ohm) | RG2, both ends (ohm) | RG1, one end (ohm) | RG2, one end (ohm) |
|---|---|---|---|---|
| -40 C | 1.11 | 1.30 | 2.70 | 2.21 |
| 27 C  | 1.38 | 1.59 | 3.45 | 2.77 |
| 125 C | 1.79 | 2.02 | 4.55 | 3.59 |

The table below gives S21 at 2.4 GHz and NF at 5.2 GHz at ss_wcs_125 in the hand model, and the least margin of the S11, S21 and NF rows over the corners, without the drawn gate and with it at each feed, as `python3 -m russet.analysis.design_point` prints them.

| Drawn gate | S21 at 2.4 GHz (dB) | NF at 5.2 GHz (dB) | Least margin (dB) | Row |
|---|---|---|---|---|
| none | 5.81 | 5.05 | -0.19 | S21 at 2.4 GHz |
| fed at both ends (the design) | 5.75 | 5.10 | -0.25 | S21 at 2.4 GHz |
| fed at one end | 5.66 | 5.18 | -0.34 | S21 at 2.4 GHz |

Fed at both ends the gate takes 0.06 dB off S21 at 2.4 GHz and adds 0.05 dB to NF at 5.2 GHz, and fed at one end 0.15 and 0.13 dB. `test_drawn_gate_costs_the_same_in_hand_and_ngspice` holds the cost of the one-end figure in the hand model within 0.02 dB of its cost in ngspice at ss_wcs_125 for S21 at 2.4 GHz and NF at 5.2 GHz.

## 2 Predicted performance

The table gives every binding row at every corner, and the margin at the worst corner. The current is the worst case with the 6 % mismatch allowance of section 4.

| Row | Limit | tt | ss_wcs_m40 | ss_wcs_125 | ff_bcs_m40 | ff_bcs_125 | Margin | Worst corner |
|---|---|---|---|---|---|---|---|---|
| S11 at 2.4 GHz (dB) | <= -10 | -10.58 | -11.43 | -10.40 | -10.79 | -10.13 | 0.13 | ff_bcs_125 |
| S11 at 5.2 GHz (dB) | <= -10 | -11.39 | -10.07 | -12.64 | -10.06 | -13.34 | 0.06 | ff_bcs_m40 |
| S21 at 2.4 GHz (dB) | >= 6 | 10.03 | 8.46 | 5.75 | 13.87 | 10.15 | -0.25 | ss_wcs_125 |
| S21 at 5.2 GHz (dB) | >= 6 | 8.77 | 9.14 | 6.42 | 9.72 | 6.93 | 0.42 | ss_wcs_125 |
| NF at 2.4 GHz (dB) | <= 5 | 2.65 | 1.82 | 4.04 | 1.79 | 3.97 | 0.96 | ss_wcs_125 |
| NF at 5.2 GHz (dB) | <= 5 | 3.46 | 2.58 | 5.10 | 2.43 | 4.83 | -0.10 | ss_wcs_125 |
| Supply current (mA) | <= 8 | 5.26 | 4.19 | 4.72 | 6.03 | 6.73 | 1.27 | ff_bcs_125 |
| psr at 2.4 GHz (dB) | >= 20 | 27.87 | 30.82 | 31.01 | 25.82 | 25.33 | 5.33 | ff_bcs_125 |
| psr at 5.2 GHz (dB) | >= 20 | 25.41 | 26.41 | 25.14 | 25.09 | 23.95 | 3.95 | ff_bcs_125 |
| psr at 100 MHz (dB) | >= 20 | 46.07 | 44.88 | 42.23 | 47.93 | 45.21 | 22.23 | ss_wcs_125 |
| k_min | >= 1.001 | 8.87 | 7.40 | 12.02 | 5.15 | 9.59 | 4.15 | ff_bcs_m40 |

S21 is taken between 50 ohm ports, so it includes the capacitive tap CT1 and CT2 and the harness of 1 nH and 0.5 ohm at the VDD pin.

Two binding rows are missed in the hand model, both at ss_wcs_125: S21 at 2.4 GHz by 0.25 dB (5.75 dB) and NF at 5.2 GHz by 0.10 dB (5.10 dB). Two more are met with less than the 0.3 dB margin that the design point asks, S11 at 2.4 GHz (0.13 dB at ff_bcs_125) and S11 at 5.2 GHz (0.06 dB at ff_bcs_m40). The command therefore exits with status 1, and its last line names the two missed rows.

The search balances exactly these four rows, S11 at both bands, S21 at 2.4 GHz and NF at 5.2 GHz, and in runs 28 to 37 the best point's least margin never passed 0.021 dB. They pull against each other through the spread of M1 over the corners. gm rises by 42 % from ss_wcs_125 to ff_bcs_m40, and the real part of the input impedance follows it, so the match at the fast corners and the gain and noise at the slow hot corner meet at a common margin near zero. The redrawn T1 moved that margin by about 0.06 dB (run 28 against run 27), and the primary's spacing, the turn count, the turn ratio and the coupling by less (section 1.1). Through the model library in ngspice (section 2.1) S11 at 5.2 GHz is missed by 0.18 dB at ff_bcs_m40, S21 at 2.4 GHz by 0.26 dB and NF at 5.2 GHz by 0.05 dB at ss_wcs_125. The four rows stay in signoff/pending with these figures until the schematic in ngspice with the kit's models judges them.

The misses are the cost of the bias path and the drawn gate as they are now modelled. With LS and LA as the model library's windings and the harness's 0.5 ohm in the bias deck, the current fell by about 5 % at every corner (3.8 to 6.8 % in ngspice, from 5.24 to 4.97 mA at tt). This moved S21 at 2.4 GHz at ss_wcs_125 from 6.01 to 5.81 dB and NF at 5.2 GHz from 4.98 to 5.05 dB in the hand model, from margins of 0.01 and 0.02 dB with the windings as DC shorts. The drawn gate resistance then took S21 at 2.4 GHz to 5.75 dB and NF at 5.2 GHz to 5.10 dB (section 1.3). The point was not searched again.

The hand model has no mismatch, so the Monte Carlo twins of the binding rows are judged here only by the margin at tt, which is 0.58 dB on S11, 2.77 dB on S21, 1.54 dB on NF and 2.74 mA on the current. They stay open until the Monte Carlo bench runs.

### 2.1 Hand model against ngspice at the design point

The design point was also simulated in ngspice at the five locked corners, with the PDK's sg13_lv_nmos for M1, M2 and M3, the PDK's rppd for RREF, RM and RB, the harness, and each spiral and T1 as an instance of the project's model library (inductor2, inductor3 and their substrate subcircuits, written by `python3 -m russet.models.spiral`). Every winding of the model library sits in the deck with its resistance in the bias path, as in the bias deck of section 4.1, and none is bypassed. RG1 and RG2 of section 1.3 are resistors in series with the gates of M1 and M2 at their value at the corner's temperature. The figures below are printed by `python3 -m russet.analysis.lna_deck`, and the tests of tests/test_design_point_spice.py hold S11 and S21 within 1.5 dB and NF within 0.5 dB of the hand model. The deck places C1 and C2 at their MIM values, because the library's inductor3 holds T1's own capacitances, which the hand model adds to C1 and C2.

| Corner | Band | S11 hand (dB) | S11 ngspice (dB) | S21 hand (dB) | S21 ngspice (dB) | NF hand (dB) | NF ngspice (dB) |
|---|---|---|---|---|---|---|---|
| tt         | 2.4 GHz | -10.58 | -10.66 | 10.03 | 10.03 | 2.65 | 2.68 |
| tt         | 5.2 GHz | -11.39 | -11.17 | 8.77  | 8.69  | 3.46 | 3.41 |
| ss_wcs_m40 | 2.4 GHz | -11.43 | -11.49 | 8.46  | 8.45  | 1.82 | 1.84 |
| ss_wcs_m40 | 5.2 GHz | -10.07 | -9.86  | 9.14  | 9.08  | 2.58 | 2.54 |
| ss_wcs_125 | 2.4 GHz | -10.40 | -10.47 | 5.75  | 5.74  | 4.04 | 4.06 |
| ss_wcs_125 | 5.2 GHz | -12.64 | -12.46 | 6.42  | 6.36  | 5.10 | 5.05 |
| ff_bcs_m40 | 2.4 GHz | -10.79 | -10.88 | 13.87 | 13.87 | 1.79 | 1.81 |
| ff_bcs_m40 | 5.2 GHz | -10.06 | -9.82  | 9.72  | 9.61  | 2.43 | 2.39 |
| ff_bcs_125 | 2.4 GHz | -10.13 | -10.21 | 10.15 | 10.14 | 3.97 | 3.99 |
| ff_bcs_125 | 5.2 GHz | -13.34 | -13.10 | 6.93  | 6.83  | 4.83 | 4.79 |

S11 agrees within 0.24 dB, S21 within 0.11 dB and NF within 0.05 dB. S11 at 5.2 GHz reads 0.18 to 0.24 dB higher in ngspice at every corner, which takes that row below its limit at both cold corners (-9.86 dB at ss_wcs_m40 and -9.82 dB at ff_bcs_m40). NF at 5.2 GHz reads 0.05 dB lower in ngspice at ss_wcs_125, and with the drawn gate resistance it is missed there in both (5.05 against 5.10 dB). The agreement says nothing about what both leave out.

The same command runs a second deck at each corner for the other binding rows: the supply current at the operating point, Rollett K from two AC sweeps from 0.1 to 10 GHz at 40 points a decade (one driven at RFIN, one at RFOUT, each port in 50 ohm), and the supply rejection from S21 and from the gain v(RFOUT) / v(VDD pin) with the RF source off, as the hand model reads it. The table gives every binding row in ngspice and the margin at the worst corner. The current carries the hand model's 6 % mismatch allowance on the mirrored branch, taken as the hand model's ratio of worst-case to nominal current at each corner. `test_sweep_figure_follows_ngspice` holds K within 10 %, the supply rejection within 1.5 dB and the nominal current within 1 % of the hand model at every corner, and `test_hand_supply_current_follows_the_whole_lna` holds the hand supply current within 1 % of the whole LNA's operating point at tt and ff_bcs_125. K agrees within 2 %, the supply rejection within 0.12 dB, and the nominal current within 0.3 % (0.26 % low in the hand model at ss_wcs_m40, 0.06 % low at tt and 0.14 % high at ff_bcs_125). `test_ngspice_row_holds_the_margin_at_its_worst_corner` holds every row to the 0.3 dB margin in ngspice, and `test_committed_point_holds_its_margin_at_the_worst_corner` in the hand model, each with the rows short of it as listed misses.

| Row | Limit | tt | ss_wcs_m40 | ss_wcs_125 | ff_bcs_m40 | ff_bcs_125 | Margin | Worst corner |
|---|---|---|---|---|---|---|---|---|
| S11 at 2.4 GHz (dB) | <= -10 | -10.66 | -11.49 | -10.47 | -10.88 | -10.21 | 0.21 | ff_bcs_125 |
| S11 at 5.2 GHz (dB) | <= -10 | -11.17 | -9.86 | -12.46 | -9.82 | -13.10 | -0.18 | ff_bcs_m40 |
| S21 at 2.4 GHz (dB) | >= 6 | 10.03 | 8.45 | 5.74 | 13.87 | 10.14 | -0.26 | ss_wcs_125 |
| S21 at 5.2 GHz (dB) | >= 6 | 8.69 | 9.08 | 6.36 | 9.61 | 6.83 | 0.36 | ss_wcs_125 |
| NF at 2.4 GHz (dB) | <= 5 | 2.68 | 1.84 | 4.06 | 1.81 | 3.99 | 0.94 | ss_wcs_125 |
| NF at 5.2 GHz (dB) | <= 5 | 3.41 | 2.54 | 5.05 | 2.39 | 4.79 | -0.05 | ss_wcs_125 |
| Supply current (mA) | <= 8 | 5.26 | 4.20 | 4.72 | 6.03 | 6.72 | 1.28 | ff_bcs_125 |
| psr at 2.4 GHz (dB) | >= 20 | 27.91 | 30.86 | 31.07 | 25.85 | 25.37 | 5.37 | ff_bcs_125 |
| psr at 5.2 GHz (dB) | >= 20 | 25.44 | 26.44 | 25.16 | 25.13 | 23.97 | 3.97 | ff_bcs_125 |
| psr at 100 MHz (dB) | >= 20 | 45.99 | 44.87 | 42.22 | 47.82 | 45.11 | 22.22 | ss_wcs_125 |
| k_min | >= 1.001 | 8.98 | 7.45 | 12.13 | 5.18 | 9.73 | 4.18 | ff_bcs_m40 |

## 3 Noise at ss_wcs_125

The table gives the noise factor that each source adds at ss_wcs_125, so that the noise factor is one plus the sum of a row. The channel noise of each transistor is sid from the PDK model's operating point, which gives gamma = 0.83 for M1 and 0.87 for M2 at this corner. The substrate branches are those of the spiral model at NS, at D and at the node between LN and CN. Induced gate noise is not in the hand model.

| Band | RB | LP | LSEC | LS | RG1 | RG2 | M1 | M2 | LA | LN | Substrate at NS | at D | at LN, CN | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.4 GHz | 0.045 | 0.131 | 0.780 | 0.048 | 0.036 | 0.002 | 0.209 | 0.048 | 0.045 | 0.036 | 0.107 | 0.012 | 0.033 | 4.04 |
| 5.2 GHz | 0.046 | 0.238 | 0.402 | 0.091 | 0.018 | 0.010 | 0.891 | 0.180 | 0.064 | 0.094 | 0.118 | 0.067 | 0.015 | 5.10 |

At 5.2 GHz the channel noise of M1 adds the most, and the two input windings with the substrate under the secondary add about as much again. At 2.4 GHz the secondary dominates, because its 27.6 ohm at 125 C sits in series with the gate circuit where the input network has its voltage gain. The drawn gate resistance of M1 adds 0.036 at 2.4 GHz and 0.018 at 5.2 GHz, and that of M2, whose gate is AC ground through VDDI, 0.002 and 0.010. RSUP, RREF, RM and the substrate branches at RFIN and S1 add less than 0.003 each.

## 4 Supply current and bias

The cascode is biased by a resistor-fed mirror. RREF feeds the diode M3 from VDDI, the gate voltage of M3 reaches VB through RM, CB filters it to VSS, and RB carries it to the gate of M1. The gate of M2 is tied to VDDI, and RSUP drops the whole supply current between VDD and VDDI. M1's current flows through LS from its source (S1) to VSS and through LA from VDDI to the drain of M2, so S1 sits 3 to 8 mV above VSS and the drain of M2 7 to 19 mV below VDDI over the corners.

### 4.1 Bias testbench

Each corner is simulated with one ngspice deck of the DC bias path (kit sg13_lv_nmos for M1, M2 and M3, kit rppd for RREF, RM and RB, one thread). LS and LA are the model library's inductor2 cells at their drawn sizes, so their DC resistance, with the temperature coefficient of each layer at the corner's temperature, lies in the path of M1, whose source is at S1. The supply reaches the VDD pin through the harness's 0.5 ohm. RSUP is still an ideal resistor in this deck, and the dummy fingers of M3 are left out because they carry no current. The fixture records the resistance of LS and LA at each corner (rls and rla), read from the operating point as the voltage across each winding over the current of M1. RM and RB carry no DC current, so their corner values are read from copies of each resistor biased at 0.1 V in the same deck. The rppd lengths give the design value at res_typ and 27 C with both end contacts included, and the fixture header records them, so they must be taken from there whenever designs/lna.toml changes.

### 4.2 Supply current

The hand model solves the mirror with the degeneration of M1 by LS and the sag of VDDI across RSUP and the harness included:

    N'    = N c / (1 + (gm1 + gmb1) R_LS)
    I_ref = (VDD - VGS3) / (RREF + (RSUP + R_H) (1 + N'))
    I_M1  = N' I_ref
    c     = exp((gds3 / I_D3 + gds1 / I_D1) (VDS1 - VGS3) / 2)

VDD is the supply ahead of the harness, and R_H is the harness's 0.5 ohm. VGS3, gds3 and I_D3 come from the M3 operating point in the fixture, gm1, gmb1, gds1, I_D1 and VDS1 from that of M1, and R_LS is the fixture's rls at the corner. The term (gm1 + gmb1) R_LS lies between 0.040 and 0.077 over the corners. c corrects the mirror ratio for the step in drain voltage from the diode (VDS3 = VGS3) to M1, taking the mean of gds / I of M3 and M1 over the step. The step is largest at ss_wcs_m40 (0.25 V), where a straight line from gds3 / I_D3 alone reads the current 1 % high. RREF is taken at its corner from the kit's rppd sheet resistance and temperature coefficients. The worst-case current adds a mismatch allowance of 6 % to the mirrored branch only, because the reference branch is set by RREF alone.

The currents below are printed by `python3 -m russet.analysis.devices --report`, and the ngspice columns are the fixture values.

| Corner | I_ref hand (mA) | I_ref ngspice (mA) | I_M1 hand (mA) | I_M1 ngspice (mA) | I_DD hand (mA) | I_DD worst case (mA) | I_DD ngspice (mA) |
|---|---|---|---|---|---|---|---|
| tt         | 0.184 | 0.184 | 4.787 | 4.789 | 4.971 | 5.258 | 4.974 |
| ss_wcs_m40 | 0.153 | 0.153 | 3.813 | 3.823 | 3.965 | 4.194 | 3.976 |
| ss_wcs_125 | 0.167 | 0.167 | 4.297 | 4.300 | 4.464 | 4.722 | 4.467 |
| ff_bcs_m40 | 0.207 | 0.207 | 5.496 | 5.497 | 5.703 | 6.033 | 5.704 |
| ff_bcs_125 | 0.225 | 0.225 | 6.135 | 6.126 | 6.359 | 6.727 | 6.350 |

The greatest current is at ff_bcs_125, where the worst case is 6.73 mA against the limit of 8 mA, and the spread from tt to ff_bcs_125 is 28 %. The nominal hand current lies within 0.3 % of ngspice at every corner, 0.26 % low at ss_wcs_m40 and 0.14 % high at ff_bcs_125. `tests/test_devices.py::test_hand_current_follows_the_fixture_within_one_percent` holds it within 1 % of the fixture at every corner. The test `tests/test_devices.py::test_hand_current_follows_ngspice_at_ff_bcs_125` runs a fresh bias deck at ff_bcs_125 and requires the nominal hand current within 25 % of ngspice, with the worst-case figure above it.

The resistance of LS and LA that the fixture records at each corner is listed below. `tests/test_devices.py::test_fixture_winding_resistance_follows_the_model_library` holds each within 0.1 % of the model's network reading near DC (1 kHz, without capacitances).

| Corner | Temperature (C) | LS, rls (ohm) | LA, rla (ohm) |
|---|---|---|---|
| tt         | 27  | 0.985 | 2.285 |
| ss_wcs_m40 | -40 | 0.765 | 1.757 |
| ss_wcs_125 | 125 | 1.305 | 3.056 |
| ff_bcs_m40 | -40 | 0.765 | 1.757 |
| ff_bcs_125 | 125 | 1.305 | 3.056 |

### 4.3 Bias nodes and filter

The node voltages and corner resistances below are ngspice values from the fixture, and CB is the design value scaled by the kit's cap_carea of the corner (0.9 at bcs, 1.1 at wcs). The bias filter corner is

    f_c = 1 / (2 pi (RM + 1/gm3 || 1/gds3 || RREF) CB)

because the filter is driven from the diode node of M3. `tests/test_devices.py::test_bias_filter_corner_below_limit_at_every_corner` holds it below 5 MHz with RB between 5 and 20 kOhm.

| Corner | VDDI (V) | VB (V) | X (V) | RREF (kOhm) | RM (kOhm) | CB (pF) | gm3 (mS) | Filter corner (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt         | 1.148 | 0.594 | 0.450 | 3.000 | 20.00 | 5.00 | 1.84 | 1.56 |
| ss_wcs_m40 | 1.158 | 0.660 | 0.411 | 3.268 | 21.79 | 5.50 | 1.75 | 1.30 |
| ss_wcs_125 | 1.153 | 0.592 | 0.452 | 3.360 | 22.44 | 5.50 | 1.52 | 1.26 |
| ff_bcs_m40 | 1.140 | 0.584 | 0.450 | 2.680 | 17.84 | 4.50 | 2.13 | 1.94 |
| ff_bcs_125 | 1.133 | 0.514 | 0.490 | 2.755 | 18.37 | 4.50 | 1.85 | 1.88 |

The highest filter corner is 1.94 MHz at ff_bcs_m40.

### 4.4 Device values

The small-signal values below are ngspice operating-point values from the fixture. Cgs and Cgd include the overlap capacitance (cgs + cgsol, cgd + cgdol), and gamma is sid / (4 k T gm) at the corner temperature.

The values of M1 are listed below.

| Corner | gm (mS) | Cgs (fF) | Cgd (fF) | gds (mS) | gamma | VGS (V) | VDS (V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| tt         | 50.3 | 185.1 | 101.0 | 3.23 | 0.793 | 0.590 | 0.445 | 0.186 |
| ss_wcs_m40 | 46.9 | 188.7 | 100.0 | 2.54 | 0.762 | 0.657 | 0.409 | 0.157 |
| ss_wcs_125 | 41.4 | 170.7 | 95.8  | 3.08 | 0.826 | 0.587 | 0.447 | 0.202 |
| ff_bcs_m40 | 58.9 | 201.7 | 106.5 | 3.28 | 0.766 | 0.580 | 0.446 | 0.181 |
| ff_bcs_125 | 52.2 | 183.9 | 101.4 | 3.88 | 0.834 | 0.506 | 0.482 | 0.226 |

The values of M2 are listed below.

| Corner | gm (mS) | Cgs (fF) | Cgd (fF) | gds (mS) | gamma | VGS (V) | VDS (V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| tt         | 38.3 | 98.2  | 50.0 | 2.10 | 0.819 | 0.698 | 0.687 | 0.220 |
| ss_wcs_m40 | 35.6 | 98.2  | 48.8 | 1.51 | 0.787 | 0.747 | 0.740 | 0.188 |
| ss_wcs_125 | 31.2 | 91.9  | 47.5 | 2.00 | 0.872 | 0.701 | 0.688 | 0.233 |
| ff_bcs_m40 | 44.9 | 105.6 | 52.6 | 2.16 | 0.776 | 0.690 | 0.680 | 0.222 |
| ff_bcs_125 | 39.7 | 99.5  | 51.2 | 2.86 | 0.858 | 0.643 | 0.625 | 0.270 |

Note that Cgd is more than half of Cgs for M1 and about half for M2 at every corner, because it is almost all overlap capacitance. VDS of M2 lies below its VGS by the drop across LA. M1 stays at least 0.24 V above VDSAT and M2 at least 0.35 V, at every corner.

## 5 Supply network and stability

### 5.1 Figures of the design point

The block draws its supply from the VDD pin through RSUP into the internal rail VDDI, which CDEC decouples to VSS. The tank, the gate of M2 and the reference branch all hang from VDDI, and every bench feeds the pin from an ideal source through the harness of 1 nH in series with 0.5 ohm. The table gives, per corner, the series resonance of the harness with CDEC (at the corner's cap value and at 0.9 of it), the supply divider v(VDDI) / v(VDD pin) at 2.4 GHz with 0.9 CDEC, and the frequency of the least Rollett K.

| Corner | Harness resonance (GHz) | With 0.9 CDEC (GHz) | Divider at 2.4 GHz, 0.9 CDEC | k_min at (GHz) | mu_min |
|---|---|---|---|---|---|
| tt         | 1.13 | 1.19 | 0.349 | 7.50 | 1.000 |
| ss_wcs_m40 | 1.07 | 1.13 | 0.318 | 1.50 | 1.000 |
| ss_wcs_125 | 1.07 | 1.13 | 0.316 | 7.50 | 1.000 |
| ff_bcs_m40 | 1.19 | 1.25 | 0.387 | 1.58 | 1.000 |
| ff_bcs_125 | 1.19 | 1.25 | 0.380 | 7.50 | 1.000 |

The resonance lies well below 2.4 GHz at every corner, and CDEC sets the divider at 2.4 GHz, about 0.32 to 0.39 with a MIM spread of 10 %. The least K falls at 1.5 to 1.6 GHz at the cold corners and at 7.5 GHz at tt and the hot ones, and stays above 5.1 at every corner. mu_min lies just above 1 at 100 MHz, because S12 S21 is negligible there and mu tends to 1 / |S22| with S22 close to 0 dB.

### 5.2 Definitions

The figures of this section are defined as in the table below. S-parameters are taken between 50 ohm ports at RFIN and RFOUT with the harness in place, and the supply gain is read with the RF source off and RFIN terminated in 50 ohm.

| Figure | Definition |
|---|---|
| k_min | least Rollett K, (1 - \|S11\|^2 - \|S22\|^2 + \|Delta\|^2) / (2 \|S12 S21\|), over 0.1 to 10 GHz at 40 points a decade |
| mu_min | least mu, (1 - \|S11\|^2) / (\|S22 - conj(S11) Delta\| + \|S12 S21\|), over the same sweep |
| Supply gain | v(RFOUT) / v(VDD pin), in dB |
| psr_2g4_db, psr_5g2_db | S21 minus the supply gain at 2.4 and 5.2 GHz |
| psr_100m_db | the lower of S21 at 2.4 and 5.2 GHz minus the supply gain at 100 MHz |
| psr_100m_samefreq_db | S21 minus the supply gain, both at 100 MHz (for information) |
| Supply divider | v(VDDI) / v(VDD pin) at 2.4 GHz, with CDEC and with 0.9 CDEC |
| Harness resonance | 1 / (2 pi sqrt(1 nH x CDEC)) |

Because the gain is read at the pin, the harness does not change it, and a test holds this (`test_supply_gain_from_the_pin_does_not_see_the_harness`). The harness does change S21 and K, because the pin is not AC ground in the sp bench.

Note that K is finite only because the model carries reverse transmission. With neither Cgd nor gds the cascode is unilateral, S12 is zero and K is infinite (`test_unilateral_model_has_no_reverse_gain`). The model therefore includes Cgd and gds of M1 and M2, and the shared VDDI adds paths through the tank, the M2 gate and the mirror. Cgd of M1 sets most of S12. Without it k_min of the test deck rises from 3.73 to 14.6.

### 5.3 Model inputs

The elements below were added to the element mapping of the hand analysis, in SI units. The bias branch is all or nothing, so RREF, RM, CB and the device values of M3 must be given together.

| Key | Element | Limit |
|---|---|---|
| rsup | VDD pin to VDDI | at least 0, default 0 (short) |
| cdec | VDDI to VSS | at least 0, default 0 |
| lharness, rharness | harness from the ideal source to the pin | at least 0, default 0 (short) |
| rref | VDDI to the drain and gate of M3 | above 0 |
| rm | gate of M3 to VB | above 0 |
| cb | VB to VSS | above 0 |

M3 is given as `devices["m3"]` with the same keys as M1. It is stamped as a diode from its gate to VSS, so gm, gds and its capacitances to VSS count and its Cgd is shorted. The functions are listed below.

| Function | Returns |
|---|---|
| `two_port(frequency, elements, devices, z0=50)` | S11, S21, S12, S22, with K, mu and Delta as properties |
| `stability(elements, devices, start=0.1e9, stop=10e9, points_per_decade=40)` | k_min and mu_min with their frequencies, and the sweep |
| `lowest(frequency, values)` | least value and its frequency, a tie going to the lower frequency |
| `supply(frequency, elements, devices, cdec_scale=1)` | supply gain, supply divider, and v(VDD pin) over the source behind the harness |
| `supply_divider(frequency, elements, devices, cdec_scale=1)` | v(VDDI) / v(VDD pin) |
| `harness_resonance(elements, cdec_scale=1)` | resonance of the harness inductance with CDEC in Hz |
| `rejection(s21_db, gain_db)` | the four psr figures from S21 and the supply gain at 2g4, 5g2 and 100m |
| `supply_rejection(elements, devices, cdec_scale=1)` | the psr figures of the model, with the S21 and gain they came from |

A sweep of fewer than 40 points a decade, a missing key, a partial bias branch and a value that is no finite number or lies past its limit raise `AnalysisError`.

### 5.4 Comparison with ngspice

The hand model was compared with ngspice on `tests/cases/lna_supply_model.cir`, whose values are also held in `tests/cases/lna_supply_model.toml`. It is the hand-model deck of the hand analysis with the supply path, the harness and the bias branch added, and with the M2 gate and the tank tied to VDDI. M3 is an sg13_lv_nmos of 20 um and 5 fingers (1:10 to M1). RREF (3 kohm) and RM (20 kohm) are ideal resistors in this deck only. The other values are RSUP 10 ohm, CDEC 20 pF, CB 5 pF and RB 10 kohm. The mirror sets VB to 0.530 V, the supply current is 2.33 mA at mos_tt and 27 C, and M3 runs at gm = 2.72 mS. The hand model takes its device values, M3 included, from the operating point of the same deck, read as in the hand analysis.

The S-parameters, K and mu were swept from 0.1 to 10 GHz at 40 points a decade. The table below gives them at a few of the sweep's points, ngspice first.

| Frequency | S22 (dB) | S12 (dB) | K | mu |
|---|---|---|---|---|
| 0.100 GHz | -0.00 / -0.00 | -128.75 / -128.75 | 85623 / 85620 | 1.00005 / 1.00005 |
| 1.000 GHz | -0.03 / -0.03 | -68.59 / -68.58 | 49.30 / 49.17 | 1.0035 / 1.0035 |
| 2.371 GHz | -6.28 / -6.28 | -41.12 / -41.11 | 14.07 / 14.07 | 1.956 / 1.958 |
| 3.758 GHz | -0.15 / -0.15 | -57.27 / -57.17 | 101.8 / 101.0 | 1.0176 / 1.0176 |
| 5.309 GHz | -8.75 / -8.78 | -33.43 / -33.45 | 9.10 / 9.18 | 2.428 / 2.438 |
| 7.079 GHz | -0.24 / -0.24 | -40.27 / -40.33 | 4.46 / 4.54 | 1.0208 / 1.0209 |
| 9.441 GHz | -0.06 / -0.06 | -46.07 / -46.06 | 3.63 / 3.73 | 1.0062 / 1.0063 |

The worst difference over the sweep and the limit of each test are given below. The tests are in `tests/test_analysis_supply.py`.

| Figure | Worst difference | At | Limit | Test |
|---|---|---|---|---|
| S11 | 1.03 dB | 5.31 GHz | 1.5 dB | `test_scattering_follows_ngspice` |
| S21 | 0.09 dB | 5.62 GHz | 1.5 dB | `test_scattering_follows_ngspice` |
| S12 | 0.66 dB | 4.22 GHz | 1.5 dB | `test_scattering_follows_ngspice` |
| S22 | 0.07 dB | 5.01 GHz | 1.5 dB | `test_scattering_follows_ngspice` |
| K where K is below 10 (12 points, 5.3 to 10 GHz) | 2.6 % | 10 GHz | 10 % | `test_rollett_k_follows_ngspice` |
| k_min (3.63 in ngspice, 3.73 in the hand model) | 2.5 % | 9.44 GHz | 10 % | `test_rollett_k_follows_ngspice` |
| mu | 0.7 % | 5.01 GHz | 10 % | `test_rollett_k_follows_ngspice` |

The limits have the reasons below. The S-parameter limit of 1.5 dB is the one of the hand analysis, because the model leaves out the kit model's transcapacitances and gate resistance, which show most near a deep null such as S11 at 5.3 GHz. K divides a small difference of near-unity terms by \|S12 S21\|, so 0.5 dB of error in S12 alone moves it by 6 %, and above 10 the verdict does not depend on its value. The supply gain is held to 2 dB because the ripple reaches RFOUT along several paths (the tank, the M2 gate and the mirror into G1) that partly cancel, which makes the sum more sensitive than S21.

The supply gain and divider were taken from the VDD pin with an AC source behind the harness. They are compared below, ngspice first, in `test_supply_gain_follows_ngspice` and `test_supply_divider_follows_ngspice`.

| Figure | ngspice | Hand model | Limit |
|---|---|---|---|
| Supply gain at 100 MHz | -40.77 dB | -40.77 dB | 2 dB |
| Supply gain at 2.4 GHz | -16.53 dB | -16.53 dB | 2 dB |
| Supply gain at 5.2 GHz | -15.82 dB | -15.78 dB | 2 dB |
| Supply divider at 2.4 GHz | 0.3137 | 0.3137 | 1 % |

The divider also follows the closed form of RSUP into CDEC, 0.3147 with CDEC and 0.3441 with 0.9 CDEC, within 1 % (`test_divider_at_2g4_follows_rsup_into_cdec`). The block's own load on VDDI, a few hundred ohm against 3.3 ohm of CDEC at 2.4 GHz, is the difference.

### 5.5 Figures of the test deck

The hand model gives the figures below for the values and operating point of the test deck, pinned in `test_figures_of_the_deck_values`. They are not the design point. At 100 MHz the lower in-band S21 is the one at 5.2 GHz (6.61 dB against 9.64 dB at 2.4 GHz).

| Figure | CDEC = 20 pF | 0.9 CDEC |
|---|---|---|
| k_min | 3.73 at 9.44 GHz | |
| mu_min | 1.00005 at 0.1 GHz | |
| psr_2g4_db | 26.17 dB | 25.35 dB |
| psr_5g2_db | 22.39 dB | 21.49 dB |
| psr_100m_db | 47.38 dB | 47.36 dB |
| psr_100m_samefreq_db | -31.37 dB | -31.36 dB |
| Supply divider at 2.4 GHz | 0.314 | 0.344 |
| Harness resonance | 1.125 GHz | 1.186 GHz |

mu_min lies just above 1 at 100 MHz because S12 S21 is negligible there, so mu tends to 1 / \|S22\| with S22 close to 0 dB. The harness resonance moves to 1.59 GHz for a CDEC of 10 pF, and it does not enter the supply rejection as defined here, because the gain is read at the pin.


## 6 Winding loss

This section gives the first estimate of the series loss, from the current-sheet inductance and the winding's own metal alone. The design point takes the spiral model instead (*Spiral and transformer model*), whose inductance follows the summation over the drawn path and whose resistance holds the leads, crossings, dives and vias, and which reads 4.6 to 7.8 % less inductance and 12 to 35 % more resistance on the LNA's windings. The estimate stays as a second one, and its tables hold for sizing only. The figures are an estimate, because no field solver is installed. They come from `python3 -m russet.analysis.winding`, which prints the comparison and the tables of this section from the current-sheet expressions of russet/models/winding.py.

### 6.1 Method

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

### 6.2 Comparison with the kit's estimate

The kit's inductor cells (SG13_dev library, inductor2 and inductor3) carry the parameters lEstim and rEstim as fixed defaults. The source sets them once and never recomputes them, and KLayout instances of both cells at other w, d and nr_r kept the default values. The kit therefore gives a figure only at each cell's default geometry, and the comparison is made at those two geometries. The source names no frequency, temperature or terminal reference for the figures, so they are compared with the resistance at DC at 27 C.

The table lists the kit's figures against this estimate on TopMetal2 at 27 C.

| Cell | w / s / d (um) | Turns | L kit (pH) | L (pH) | L ratio | R kit (ohm) | R at DC (ohm) | R ratio | R at 2.4 / 5.2 GHz (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| inductor2 | 2 / 2.1 / 15.48 | 1 | 33.3 | 35.2 | 1.058 | 0.578 | 0.319 | 0.551 | 0.640 / 0.832 |
| inductor3 | 2 / 2.1 / 25.84 | 2 | 221.5 | 214.0 | 0.966 | 1.386 | 1.164 | 0.840 | 2.341 / 3.040 |

The inductance lies within 15 % of the kit's figure at both geometries (5.8 % and 3.4 %). The resistance of inductor3 lies within a factor of 1.5 of the kit's figure, which is the agreement the estimate must reach at one geometry. The resistance of inductor2 misses it, and its test is marked as an expected failure with these figures.

The drawn cells show why no single reading fits both figures. The inductor2 figure is close to the DC resistance of the winding together with the cell's two 31 um TopMetal2 leads (0.66 ohm, ratio 1.14). The inductor3 figure is a little above its winding alone and far below the DC resistance of its drawn path from LA to LB, which adds two 37 um TopMetal1 leads, a TopMetal1 crossing and four single TopVia2 cuts of 1.1 ohm each (about 6.3 ohm in all). Taken at 2.4 GHz or 5.2 GHz, the estimate falls within the factor of 1.5 for inductor2 (1.11 and 1.44) and outside it for inductor3 (1.69 and 2.19).

### 6.3 Loss at 5.2 GHz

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

The command also searches widths from 6 to 30 um in 1 um steps for the narrowest winding within the 1.2 ohm per nH of the architecture (section 1.1). No width on either metal meets it at 125 C. The table gives the narrowest width that meets it at 27 C and the lowest loss that any width reaches at 125 C.

| Layer | L (nH) | Turns | Narrowest within 1.2 at 27 C | Lowest at 125 C |
|---|---|---|---|---|
| TopMetal2 | 2 | 2 | w 23 um, d 236.6 um, 1.18 | 1.40 at w 28 um |
| TopMetal2 | 5 | 3 | w 15 um, d 260.1 um, 1.18 | 1.41 at w 18 um |
| TopMetal2 | 10 | 4 | w 11 um, d 288.8 um, 1.17 | 1.27 at w 15 um |
| TopMetal2 | 10 | 5 | w 11 um, d 199.6 um, 1.14 | 1.38 at w 13 um |
| TopMetal1 | 5 | 3 | none | 1.70 at w 18 um |
| TopMetal1 | 10 | 4 | w 14 um, d 297.1 um, 1.19 | 1.54 at w 15 um |

The limit of 1.2 ohm per nH at 5.2 GHz is therefore not met at 125 C by any primary of 2 to 5 nH on TopMetal2 in this estimate, and the best reachable figures lie about 17 % above it. The spread between the two skin-effect forms in section 6.1 is larger than this gap, so the estimate alone cannot settle whether the limit is within reach.

### 6.4 Capacitance to the substrate

The first estimate took each winding's drawn area (length times width) over the oxide below its layer, with the series permittivity of the dielectric layers of the stack file: 11.63 um at 4.18 under TopMetal2 and 6.83 um at 4.23 under TopMetal1. `tests/test_design_point.py::test_shunt_capacitance_against_a_hand_calculation` compares it with a hand calculation. The design point now takes the substrate branches of the spiral model instead, which add the substrate resistance under the oxide and let the secondary screen most of the primary from the substrate (*Spiral and transformer model*). `test_substrate_branch_against_a_hand_calculation` compares one branch's impedance with its elements.

## 7 Specification faults

The three faults of the specification that are planted in the design values were run through the hand model at every corner. Half the width of M1 halves the finger width, and M3 follows because it shares it, so the mirror ratio holds, but the current falls (5.88 against 6.73 mA worst case at ff_bcs_125). The halved fingers also lower M1's drawn gate resistance, because each finger has half the poly, which the prediction carries, so the fault's S21 loses less to the gate than the design point's does. Its device values come from tests/fixtures/device_values_half_input_width.json, written by `python3 -m russet.analysis.design_point --write-fault-devices tests/fixtures/device_values_half_input_width.json`. LS one turn short keeps the width, spacing and inner diameter, which takes LS from 1.00 to about 0.3 nH in the current sheet. Its prediction takes the nominal device values (section 8). CDEC removed sets it to zero. The table gives, for each fault, the rows that the command marks as missed at the corner of least margin, against the design point at the same corner. The design point itself misses S21 at 2.4 GHz and NF at 5.2 GHz at ss_wcs_125, so these rows are listed for every fault that does not lift them back within the limit.

| Fault | Row | Corner | Design point | With the fault | Change |
|---|---|---|---|---|---|
| half_input_width | S11 at 2.4 GHz | ss_wcs_m40 | -11.43 dB | -4.25 dB | +7.18 dB |
| half_input_width | S11 at 5.2 GHz | ss_wcs_m40 | -10.07 dB | -8.79 dB | +1.28 dB |
| half_input_width | S21 at 2.4 GHz | ss_wcs_125 | 5.75 dB | 4.79 dB | -0.97 dB |
| short_degeneration_turn | S11 at 5.2 GHz | ff_bcs_m40 | -10.06 dB | -6.42 dB | +3.64 dB |
| short_degeneration_turn | NF at 5.2 GHz | ss_wcs_125 | 5.10 dB | 5.41 dB | +0.31 dB |
| decap_removed_psr | psr at 2.4 GHz | ff_bcs_m40 | 25.82 dB | 16.10 dB | -9.72 dB |
| decap_removed_psr | psr at 5.2 GHz | ss_wcs_125 | 25.14 dB | 6.47 dB | -18.67 dB |
| decap_removed_psr | S21 at 2.4 GHz | ss_wcs_125 | 5.75 dB | 5.64 dB | -0.11 dB |
| decap_removed_psr | S21 at 5.2 GHz | ss_wcs_125 | 6.42 dB | 3.09 dB | -3.33 dB |
| decap_removed_psr | NF at 5.2 GHz | ss_wcs_125 | 5.10 dB | 5.10 dB | -0.00 dB |
| decap_removed_psr | k_min | ss_wcs_m40 | 7.40 | -0.32 | -7.72 |

Each fault should therefore be aimed as follows. half_input_width_s11 at S11 at 2.4 GHz, which it misses by 5.75 dB at ss_wcs_m40. half_input_width_s21 at S21 at 2.4 GHz, which it lowers by 0.97 dB at ss_wcs_125, where the design point already misses by 0.25 dB. `test_half_input_width_lowers_s21_at_2g4_by_a_decibel`, which asks for 1 dB, fails by 0.03 dB with the drawn gate resistance in the model and is a listed miss. short_degeneration_turn at S11 at 5.2 GHz, which it moves by 3.6 dB at ff_bcs_m40, past the 3 dB its test asks. decap_removed_psr at psr at 5.2 GHz (13.5 dB past the limit at ss_wcs_125). Without CDEC the amplifier becomes unstable in the hand model (K of -0.32 at ss_wcs_m40), so the bench of that fault may not settle to a clean figure. S21 at 2.4 GHz falls a further 0.11 dB without CDEC, to 5.64 dB, and NF at 5.2 GHz stays at the design point's own miss. The full tables are printed by the command.

## 8 Open items and limits

The items below are not met or not modelled, and each stays open until the part that settles it is built.

- S21 at 2.4 GHz and NF at 5.2 GHz are missed in the hand model by 0.25 and 0.10 dB at ss_wcs_125, and S11 at 2.4 GHz and S11 at 5.2 GHz are met by 0.13 and 0.06 dB at their worst corners, short of the 0.3 dB margin. Through the model library in ngspice S11 at 2.4 GHz holds 0.21 dB, and S11 at 5.2 GHz, S21 at 2.4 GHz and NF at 5.2 GHz are missed by 0.18, 0.26 and 0.05 dB (section 2.1). Every figure carries the drawn gate resistance fed at both ends (section 1.3). Runs 27 to 37 tried the redrawn transformer, the primary's spacing, primaries of one, two and three turns, and the turn ratio and coupling as free factors (section 1.1), all with LS and LA as DC shorts in the bias. The point has not been searched with the resistance of the windings in the bias path. The bias steps of earlier runs (M1 and RREF) were not repeated with the redrawn T1. Each row stays in signoff/pending with these figures.
- The loss of the input windings exceeds the 1.2 ohm per nH at 5.2 GHz that the architecture (section 1.1) sets as a guideline for NF at ss_wcs_125, a listed miss. The new secondary reaches 3.78 ohm per nH at 125 C in the spiral model (32.9 ohm for 8.71 nH) and LP 2.68. At the geometry of section 1.2 the redraw takes the secondary from 3.75 to 3.41 ohm per nH, and no arrangement compared there comes below 2.97. No width within the slit limit reaches 1.2 at 125 C on either layer in the estimate of section 6 either.
- The bias and the turn counts were not searched together with the RF elements, only run by run.
- The Monte Carlo twins are judged only by the margin at tt (section 2).
- The prediction of the short_degeneration_turn fault uses the nominal device values, although LS one turn short has less DC resistance (0.38 against 0.98 ohm at 27 C in the spiral model, 0.52 against 1.31 ohm at 125 C). With the shorter LS's resistance the hand current formula gives 2.2 to 3.9 % more current over the corners, which the prediction leaves out.
- RSUP is an ideal resistor in the bias deck and the hand model, with no corner spread.
- The drawn gate resistance assumes G1 and VC fed at both ends of their gate bars, which the LNA layout must route (section 1.3). Its sheet and contact values are the kit's typical ones, with no process spread.
- The transistors are the kit's default card with the drawn gate resistance, which *Transistor model modes* takes for the drawn pair (section 4 there). The RF card's substrate resistances and charge offsets, which the kit does not settle for the drawn pair, would raise NF at 5.2 GHz by 1.12 dB and lower S21 at 5.2 GHz by 1.16 dB at ss_wcs_125. The penalty stays an open risk of *Design review*, Table 8, and a row of signoff/pending until an extraction or a measurement of the drawn pair's substrate network settles it.
- The winding estimate of section 6 counts no leads or vias. The spiral model does.

The hand model also leaves out the items below, each of which can move the figures on the schematic and the extracted netlist.

- The transcapacitances and non-quasi-static behaviour of the kit's transistor model. The drawn gate resistance is carried (section 1.3).
- The substrate branches at the VDDI ends of LA and LN, and the capacitance of the rppd resistors to the substrate, which add paths from VDDI and VB.
- The series resistance and inductance of CDEC and of its wiring. The review case in `tests/test_review_cases.py` shows that 0.2 nH in series with 20 pF triples the gain from VDD to VDDI at 5.2 GHz.
- Coupling through the substrate and between the bond wire of VDD and the RF pins.
- Any change of the operating point with the supply ripple. The model is linear about one operating point at one corner.
