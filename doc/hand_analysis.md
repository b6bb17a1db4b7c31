<!-- ======================================================================
     hand_analysis.md  Hand analysis of the dual-band LNA
     ====================================================================== -->

# Hand analysis

The hand analysis predicts the input match, gain and noise figure of the LNA from element values and small-signal device values, and synthesises the fourth-order concurrent load for the two bands. It is product code in `russet.analysis`, and every figure below names the test or command that made it. The design point at every corner is not part of this study.

## 1 Input network

The input of the LNA is the transformer-coupled match of *Analysis of Impact of Transformer Coupled Input Matching on Concurrent Dual-Band Low Noise Amplifier* (chapters 3 and 4) with the shunt capacitors C1 at RFIN and C2 at the secondary. The primary LP runs from RFIN to VSS and the secondary LSEC from VSS to NS, with M = k sqrt(LP LSEC). The two windings share their cold end at VSS, so the gate is fed through the DC block CG and biased through RB from VB. CD is placed across the gate and source of M1, and LS degenerates the source. Every winding and LS has a series resistance (RLP, RLSEC, RLS) that is an input of the analysis. The functions live in `russet.analysis.input` and take a scalar frequency or a numpy array of frequencies.

The dissertation's symbols map onto the project's names as below.

| Dissertation | Project | Meaning |
|---|---|---|
| L1, L2 | LP, LSEC | primary and secondary self-inductance |
| Cd | CD | capacitor across gate and source of M1 |
| Ct | Cgs + CD | total gate-source capacitance |
| C1, C2 | C1, C2 | shunt capacitors at the primary and the secondary |
| Rt | Rt | real part of the gate impedance |
| (none) | CG, RB | DC block and bias resistor of the gate |

### 1.1 Degenerated device

The gate impedance of the degenerated device (chapter 2, equations 2 and 10) is used with CD across Cgs and with the loss of LS. Writing ZS = s LS + RLS, the current through ZS is the gate current plus gm vgs, so

    Zt = 1 / (s Ct) + s LG + ZS (1 + gm / (s Ct))
       = 1 / (s Ct) + s (LG + LS) + RLS + gm LS / Ct + gm RLS / (s Ct)

The last term shows that the loss of LS also adds a small capacitive reactance. Without loss the real part is Rt = gm LS / Ct (equations 3 and 12), and the real part is matched when Rt = Rs. The series resonance is w0 = 1 / sqrt((LG + LS) Ct) (equation 4). At w0 the effective transconductance from the source EMF to the drain current is Gm = gm / (w0 (Rs + Rt) Ct) (equation 8).

The functions of this part are listed below with their equations.

| Function | Returns | Equations |
|---|---|---|
| `degenerated_impedance(frequency, gm, cgs, ls, lg=0, cd=0, rls=0)` | Zt in ohm (complex) | 2, 10 |
| `match_resistance(gm, cgs, ls, cd=0)` | Rt in ohm | 3, 12 |
| `resonance_frequency(cgs, ls, lg=0, cd=0)` | f0 in Hz | 4 |
| `effective_transconductance(frequency, gm, cgs, ls, rs=50, cd=0)` | Gm in S at the given w0 | 8 |

### 1.2 Transformer-coupled input

With the secondary loaded by Zt, the impedance at the primary is Zp = s LP - s^2 M^2 / (s LSEC + Zt). Over a common denominator, and with the three series resistances folded into its coefficients, this is equation 11 of chapter 3.

    D     = (1 + gm RLS) + s Ct (RLSEC + RLS + Rt) + s^2 Ct (LSEC + LS)
    Zp    = ((s LP + RLP) D - s^3 Ct M^2) / D
    vgs/v = s M / ((s LP + RLP) D - s^3 Ct M^2)

Here v is the voltage at the primary. With no loss the numerator of Zp is s LP + s^2 Ct LP Rt + s^3 Ct (LP LS + LP LSEC - M^2), which is the printed equation 11, and the gain reduces to the printed equation 14, k sqrt(LP LSEC) / (s^2 LP Ct (LSEC (1 - k^2) + LS) + s Rt LP Ct + LP). Both reductions are tests. The two functions of this part are listed below.

| Function | Returns | Equations |
|---|---|---|
| `transformer_impedance(frequency, lp, lsec, k, gm, cgs, ls, cd=0, rlp=0, rlsec=0, rls=0)` | Zp in ohm | 11, 28 |
| `transformer_gain(frequency, lp, lsec, k, gm, cgs, ls, cd=0, rlp=0, rlsec=0, rls=0)` | vgs / v(primary) | 14, 31 |

### 1.3 Input with the shunt capacitors

Chapter 4 adds C1 across the primary and C2 across the secondary (equations 18 to 21). In this circuit the secondary sees CG in series with Zt in parallel with RB.

    Zx  = 1 / (s CG) + (Zt || RB)                        (21, rewritten)
    Zn  = Zx / (1 + s C2 Zx)                              (20)
    Zi  = s LP + RLP - s^2 M^2 / (s LSEC + RLSEC + Zn)    (19)
    Zin = Zi / (1 + s C1 Zi)                              (18)

The gain to the gate follows the same chain. The secondary voltage is s M Zn / ((s LSEC + RLSEC + Zn) Zi) times v(RFIN), CG and RB divide it by (Zt || RB) / Zx, and vgs is the gate voltage divided by s Ct Zt. An infinite CG is a short and an infinite RB is open, so that with C1 = C2 = 0 the network is that of section 1.2. A test compares the two. The functions of this part are listed below.

| Function | Returns | Equations |
|---|---|---|
| `dual_band_impedance(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd=0, cg=inf, rb=inf, rlp=0, rlsec=0, rls=0)` | Zin at RFIN in ohm | 18 to 21 |
| `dual_band_gain(...)`, same arguments | vgs / v(RFIN) | 18 to 21, 14 |

Every closed form is compared with the nodal solver of section 2 on the same element values, from 1 to 7 GHz, in `tests/test_analysis_input.py`. The tests hold them to 1e-6 relative, and they agree to rounding.

### 1.4 Repairs to the printed equations

The text of the dissertation came through a conversion that damaged some equations. Each equation that this study uses was derived again from the circuit and checked against its neighbours. The table lists what was found and what is used instead.

| Equation | As printed | Used here | How it was settled |
|---|---|---|---|
| 3 | the definition of Rt without the condition that the text announces | Rt = Rs | real part of equation 2 set equal to the source |
| 6 | Vgs = Qin Cgs | Vgs = Qin Vs at w0 | dimensions, and equation 8 follows from it as Gm = gm Qin |
| 10, 27 | Zt with Cgs alone | Zt with Ct = Cgs + CD | CD is in parallel with Cgs, and the text defines Ct so |
| 12, 29 | Rt = gm Ls / Cgs | Rt = gm LS / Ct | equation 11 holds only with Rt defined by Ct, and the text gives Rt = wt Ls |
| (between 10 and 11) | the expression for Zp is missing | Zp = s L1 - s^2 M^2 / (s L2 + Zt) | two-port of coupled windings; it reproduces equation 11 term by term |
| 11, 28 | correct | used as printed, with losses added | derived again from Zp |
| 14, 31 | correct | used as printed, with losses added | derived again from the secondary current; v is the primary voltage |
| 21 | a parallel LC term sL / (1 + s^2 LC), a gate inductor Lg, and Cgs | 1 / (s CG) + (Zt \|\| RB) | neither figure 4.1 nor the chapter 4 text holds a gate tank or Lg, and figure 4.2 was lost |

Equations 2, 4, 8, 18, 19 and 20 came through intact. Note that the text of equation 25 calls Ain the gain from the source to vgs1, while equation 16 and the expression itself give the gain from the source to the primary.

## 2 Amplifier and noise

The whole amplifier is computed in `russet.analysis.amplifier` with a complex nodal solver (`russet.analysis.network`). The solver holds R, C, L with series R, mutual coupling K between two inductors, VCCS elements and a general impedance, and it carries each inductor current as an unknown so that coupling and series noise sources are exact. Every AC ground (VB, VDD, the M2 gate and the bulk) is node 0.

### 2.1 Network

The elements are passed as a mapping with the keys below, in SI units. The load is either the drawn tank LA || CA || (LN + CN) or one impedance `zload` (a complex number, or a function of the frequency in Hz), never both.

| Key | Element | Limit |
|---|---|---|
| lp, lsec, ls | windings and degeneration | above 0 |
| k | coupling of LP and LSEC | above 0 and below 1 |
| cg, rb, ct1 | DC block, bias resistor, tap to RFOUT | above 0 |
| la, ca, ln, cn | tank, unless zload is given | above 0 |
| c1, c2, cd, ct2 | shunt, gate-source and tap capacitors | at least 0, default 0 |
| rlp, rlsec, rls, rla, rln | series resistance of each inductor | at least 0, default 0 |

Each transistor is given by the small-signal values below. M1 has its gate at G1, drain at X and source at S1. M2 has its gate at AC ground, drain at D and source at X. Cgs, Cgd and Cgb are the whole capacitances, intrinsic and overlap together, and Csb and Cdb include the junctions.

| Key | Meaning | Limit |
|---|---|---|
| gm | transconductance | above 0 |
| cgs | gate-source capacitance | above 0 |
| cgd, gds | gate-drain capacitance, output conductance | at least 0 |
| gmb, cgb, csb, cdb | body transconductance, gate-bulk, source-bulk and drain-bulk capacitance | at least 0, default 0 |

S11 and S21 are taken between 50 ohm ports at RFIN and RFOUT. The voltage gain is v(D) / v(RFIN), as in equation 15 of the dissertation. A missing key, an unknown key, a value that is no finite number and a value past its limit raise `AnalysisError`.

### 2.2 Noise

The noise figure is referred to a source at T0 = 290 K. The source and load terminations are noiseless, the source noise is 4 k T0 Rs, and NF = 10 log10(total output noise / output noise due to the source). Every other noise source is taken at the simulation temperature, which is an input (27 C by default). The sources are listed below.

| Name | Noise source | Spectral density |
|---|---|---|
| m1, m2 | channel noise, drain to source | 4 k T gamma gm |
| lp, lsec, ls | series resistance of the winding, in series with it | 4 k T R |
| la, ln | series resistance of the tank inductors | 4 k T R |
| load | real part of a given zload, across it | 4 k T Re(1 / zload) |
| rb | bias resistor, across it | 4 k T / RB |

The design default is gamma = 1, which is pessimistic for the kit's transistors (section 5.3). gamma may also be given for M1 and M2 apart. Induced gate noise and its correlation with the channel noise are left out. The result carries, for each source, the noise factor that it adds, so that the noise factor is 1 plus their sum.

`worse_band(first, second, names)` takes two band results and returns the highest S11, the lowest S21 and the highest NF over both bands, each with the name of the band it came from. A band may hold one value or an array over the band for each figure.

## 3 Concurrent load

The drain of the cascode (node D) is loaded by the fourth-order tank LA || CA || (LN + CN) to VDDI, and D is tapped to RFOUT by CT1 in series and CT2 to VSS. The parallel resonances of the tank set the two bands and the series resonance of LN and CN puts a notch between them. The project's element names map to the source papers as shown in the table below.

| Project | Role | *PSO-based Output Matching Network for Concurrent Dual-Band LNA* | *Analysis of Impact of Transformer Coupled Input Matching on Concurrent Dual-Band Low Noise Amplifier*, equation (22) |
|---|---|---|---|
| LA | parallel inductor | L1 | L4 |
| CA | parallel capacitor | C1 | C4 |
| LN | notch inductor | L2 | L3 |
| CN | notch capacitor | C2 | C3 |

With ideal elements the impedance at D is

    Z(s) = s LA (1 + s^2 LN CN) / (1 + s^2 (LA CA + LN CN + LA CN) + s^4 LA CA LN CN)

which is equation (4) of *PSO-based Output Matching Network for Concurrent Dual-Band LNA*, section III.A (the PSO paper below), and, expanded, equation (22) of *Analysis of Impact of Transformer Coupled Input Matching on Concurrent Dual-Band Low Noise Amplifier*, section 4.4. Each inductor carries a series resistance, either omega L / Q or a given value. A Q written as L (1 - j/Q), as in equation (12) of the PSO paper, is the same model. A shunt capacitance (device and tap) and a shunt resistance can be added at D. The code is `russet.analysis.load.tank_impedance`, with `drain_impedance` and `output_reflection` for the node with the tap into 50 ohm.

The impedance is compared with other computations in the table below. Every figure of this section comes from `python3 -m pytest tests/test_analysis_load.py`.

| Comparison | Cases | Agreement |
|---|---|---|
| PSO paper equations (4) and (12), dissertation equation (22) | project tank, 1 to 8 GHz, lossless and Q = 7.5 | 1e-9 relative |
| ngspice .ac, tank with series resistors, 0.12 pF and 2 kohm at D | 1.5, 2.4, 3.8, 5.2 and 7.0 GHz | within 1 % |
| ngspice .ac, drain with 0.15 pF device capacitance and the tap, and impedance back into RFOUT | 2.4 and 5.2 GHz, Q = 10 | within 1 % |

## 4 Load synthesis

### 4.1 Ideal S-P synthesis

The ideal synthesis follows section III.A of the PSO paper. From the bands omega1 and omega2 it forms S = omega1^2 + omega2^2 (7) and P = omega1^2 omega2^2 (8), places the notch at omega0 = (omega1 + omega2)/2 (9), and takes LN = 1/(omega0^2 CN), 1/(LA CA) = P/omega0^2 (10) and 1/(LN CA) from (11). With (10) put into (11), 1/(LN CA) = -(omega0^2 - omega1^2)(omega0^2 - omega2^2)/omega0^2, which is positive only when the notch lies strictly between the bands. `ideal_synthesis` refuses any other notch, equal bands and a CN that is not positive.

Table I of the PSO paper (bands 1.8 and 2.4 GHz) is reproduced in the table below. The paper's values are held in tests/fixtures/pso_table1.csv. Every element lies within 1.3 % of the paper, which is the rounding of its two decimals, so no row is a miss. The table is printed by `python3 -m russet.analysis.load`.

| CN (pF) | LN (nH) | Table I | Error | CA (pF) | Table I | Error | LA (nH) | Table I | Error |
|---|---|---|---|---|---|---|---|---|---|
| 0.41 | 14.009 | 14.00 | +0.07 % | 5.048 | 5.00 | +0.97 % | 1.186 | 1.20 | -1.19 % |
| 0.60 | 9.573 | 9.58 | -0.07 % | 7.388 | 7.40 | -0.17 % | 0.810 | 0.81 | +0.03 % |
| 1.00 | 5.744 | 5.75 | -0.11 % | 12.313 | 12.33 | -0.14 % | 0.486 | 0.49 | -0.79 % |
| 2.00 | 2.872 | 2.87 | +0.07 % | 24.626 | 24.67 | -0.18 % | 0.243 | 0.24 | +1.28 % |

For the project's bands and CN = 0.5 pF the synthesis gives the values below, which agree with the design review (LN 3.51 nH, CA 0.953 pF, LA 2.46 nH). Equation (6) of the PSO paper returns the bands from these values, and with Q = 10 on both inductors the peaks of |Z| move by less than 0.5 %. The table is printed by `python3 -m russet.analysis.load`.

| Quantity | Value |
|---|---|
| LN | 3.508 nH |
| CA | 0.9533 pF |
| LA | 2.464 nH |
| Notch | 3.800 GHz |
| Peaks of \|Z\|, lossless | 2.400 and 5.200 GHz |
| Peaks of \|Z\|, Q = 10 | 2.390 and 5.208 GHz |

### 4.2 Finite-Q synthesis

Section III.B of the PSO paper gives a second procedure for inductors of finite Q. It forms S1 (17) and P1 (18) from the bands, takes LN = S1/(2 CN P1) (20), finds LA from (17), and then finds CA by making the real part of (14) equal to 50 ohm. `finite_q_equations` evaluates (17) to (20) exactly as printed and returns LA with its sign. `finite_q_ca` solves the last step at one frequency for every CA from 1 fF to 1 nF, with (14) either as printed or with the sign of its bd term corrected (the form "exact", which equals the real part of (12)). `finite_q_synthesis` runs the three steps in the paper's order. Table II gives no Q, so the Q = 7.5 of the paper's section IV is used for its rows.

The equations on the inputs of Table II are compared with Table II and with the ideal synthesis in the table below. The values are printed by `python3 -m russet.analysis.load` and pinned in `tests/test_analysis_load.py`.

| CN (pF) | LN from (20) (nH) | Table II | Ideal | LA from (17) (nH) | Table II | Ideal | Notch of (19) (GHz) | Notch of (20) (GHz) |
|---|---|---|---|---|---|---|---|---|
| 0.40 | 15.270 | 15.20 | 14.360 | -1.443 | 1.50 | 1.215 | 2.100 | 2.036 |
| 0.60 | 10.180 | 10.18 | 9.573 | -0.962 | 1.16 | 0.810 | 2.100 | 2.036 |
| 1.00 | 6.108 | 8.30 | 5.744 | -0.577 | 0.70 | 0.486 | 2.100 | 2.036 |
| 2.00 | 3.054 | 6.60 | 2.872 | -0.289 | 0.35 | 0.243 | 2.100 | 2.036 |

The paper's finite-Q procedure disagrees with itself, with the ideal synthesis and with Table II in the points below.

1. Equation (20) does not use the notch of (19). It sets LN CN = (1/omega1^2 + 1/omega2^2)/2, which puts the notch at 2.036 GHz for 1.8 and 2.4 GHz instead of 2.100 GHz, and at 3.082 GHz instead of 3.800 GHz for the project's bands. LN from (20) does not depend on Q, so it never returns to the ideal LN (10.180 nH against 9.573 nH at CN = 0.6 pF).
2. Equation (17) gives a negative LA for every pair of distinct bands and every Q. With (20) it reads LA CN = 2/((1 + 1/Q^2) S1) - S1/(2 P1), and 4 P1 is never larger than S1^2. The four rows give -1.443, -0.962, -0.577 and -0.289 nH against Table II's +1.50, +1.16, +0.70 and +0.35 nH. The same fault is in (15), whose discriminant 4 LN CN (LN CN - (1 + 1/Q^2)(LN CN + LA CN)) is negative for every positive LA, so (16) has no real root. Neither does (15) reduce to (5) as Q grows. `finite_q_synthesis` therefore raises AnalysisError for every valid input.
3. LN of Table II follows (20) in rows 1 and 2 (15.20 against 15.270 nH, 10.18 against 10.180 nH) but not in rows 3 and 4 (8.30 against 6.108 nH, 6.60 against 3.054 nH). Those two rows do not scale with 1/CN either, which both (9) and (20) require.
4. The real part in (14) is printed as (ac - bd)/(c^2 + d^2), while (a - jb)/(c - jd) has the real part (ac + bd)/(c^2 + d^2). The a of (13) also still contains s, so it is not the real part that (14) assumes. The code takes a, b, c and d as the real quantities. On Table II's values at 2.4 GHz and Q = 7.5 the printed form gives -37.62, -23.37, -10.15 and -3.83 ohm where the real part of (12) is 16.98, 9.02, 2.39 and 0.78 ohm.
5. The last step does not give Table II's CA. On Table II's own LA, LN and CN, the printed real part of (14) stays below 50 ohm for every CA from 1 fF to 1 nF at both bands (at most 25.2 ohm). The corrected form reaches 50 ohm in the cases of the table below, and no root lies within 10 % of Table II's CA.
6. Table II's values do not put the peaks of |Z| on the bands (second table below). Of all eight rows only the PSO row chosen in the paper's section IV (CN 0.5 pF, LN 12 nH, CA 6 pF, LA 1 nH) comes near, at 1.754 and 2.386 GHz with Q = 7.5.
7. The text refers to equation (2) for the roots of (5) and writes "writing (4) as" for (11), which follows from (7).

The CA that makes the corrected real part of (14) equal to 50 ohm on Table II's own LA, LN and CN is given in the table below (Q = 7.5). A dash means that no CA from 1 fF to 1 nF reaches 50 ohm.

| CN (pF) | CA of Table II (pF) | CA at 1.8 GHz (pF) | CA at 2.4 GHz (pF) |
|---|---|---|---|
| 0.40 | 5.30 | 2.906, 4.381 | 3.079, 4.379 |
| 0.60 | 7.60 | - | 4.480, 5.485 |
| 1.00 | 12.67 | - | 6.734, 7.697 |
| 2.00 | 25.67 | - | - |

The peaks of |Z| of every row of Table II are listed in the table below, lossless and with Q = 7.5.

| Half of Table II | CN (pF) | Peaks, lossless (GHz) | Peaks, Q = 7.5 (GHz) |
|---|---|---|---|
| non-ideal | 0.40 | 1.625, 2.242 | 1.611, 2.271 |
| non-ideal | 0.60 | 1.554, 2.221 | 1.543, 2.255 |
| non-ideal | 1.00 | 1.489, 1.983 | 1.470, 1.998 |
| non-ideal | 2.00 | 1.302, 1.787 | 1.268, 1.784 |
| PSO | 0.84 | 1.014, 1.535 | 1.008, 1.563 |
| PSO | 0.50 | 1.779, 2.373 | 1.754, 2.386 |
| PSO | 0.40 | 2.254, 2.974 | 2.214, 2.982 |
| PSO | 0.38 | 2.669, 3.629 | 2.607, 3.627 |

For the project's bands with CN = 0.5 pF and Q = 10, (20) gives LN = 5.334 nH and (17) gives LA = -2.276 nH, so the finite-Q synthesis has no positive solution there either. Applied to the ideal LA and LN instead, the corrected (14) reaches 50 ohm at CA of 0.436 or 1.443 pF at 2.4 GHz and 0.658 or 1.191 pF at 5.2 GHz, while the printed form reaches at most 18.5 ohm. No single CA gives 50 ohm at both bands, so the output match is left to the tap and the swarm below.

### 4.3 Swarm refinement

`swarm_refine` searches LA, CA, LN, CN, CT1 and CT2 within a lower and upper bound each, with the device capacitance at D and the Q of both inductors as inputs (DR7). Each particle moves in the logarithm of every element scaled to its bounds, with an inertia of 0.72, a pull of 1.49 towards its own best and towards the swarm's best (equation (21) of the PSO paper with an inertia term), and a step of at most 0.2 of the range per iteration. A particle leaving its bounds is held on the bound. The generator is numpy's default generator with a fixed seed, and a run uses exactly swarm size times iterations evaluations, the first iteration being the initial swarm. A given start is particle 0.

The cost of one set of elements is the larger of the two band costs. Each band cost is the sum of the four terms in the table below, evaluated with the tap into 50 ohm and the device capacitance at D.

| Term | Rewards |
|---|---|
| sin^2 of the phase of Z at D | a resonant drain (imaginary part near zero) |
| 100 ohm / \|Z at D\| | a large impedance at the drain |
| (miss of the nearest peak of \|Z at D\| / 1 %)^2 | the band peaks on 2.4 and 5.2 GHz |
| \|reflection at RFOUT\|^2, looking back into the tap | the match of RFOUT to 50 ohm, equal to the share of the available power of a current source at D that is not delivered into 50 ohm |

The peaks are found on 401 points spaced logarithmically from half the lower band to 1.5 times the upper band, refined by a parabola through the three points at each maximum.

The start is the ideal S-P tank at CN = 0.4 pF with the device capacitance and the shunt capacitance of the tap at the geometric mean of the bands (3.53 GHz) taken out of CA (`swarm_start`). The inputs of the case are listed in the table below. The device capacitance and Q are inputs of this case, not values from the device or spiral models.

| Input | Value |
|---|---|
| Bands | 2.4 and 5.2 GHz |
| Device capacitance at D | 0.15 pF |
| Q of LA and LN | 10 at every frequency |
| Start CT1, CT2 | 0.5 pF, 1.0 pF |
| Bounds | LA 0.5 to 5 nH, CA 0.1 to 3 pF, LN 1 to 8 nH, CN 0.2 to 1 pF, CT1 0.05 to 3 pF, CT2 0.1 to 5 pF |
| Swarm | 40 particles, 100 iterations, seed 1 |

The swarm lowers the cost from 2.814 to 0.662 in 4000 evaluations, as the tables below show. They are printed by `python3 -m russet.analysis.load` and the cost and count are asserted in `tests/test_analysis_load.py`.

| Elements | LA (nH) | CA (pF) | LN (nH) | CN (pF) | CT1 (pF) | CT2 (pF) | Cost |
|---|---|---|---|---|---|---|---|
| Start | 3.079 | 0.235 | 4.385 | 0.400 | 0.500 | 1.000 | 2.814 |
| Best | 2.665 | 0.233 | 4.642 | 0.435 | 0.529 | 0.802 | 0.662 |

The figures of each band at the start and at the best point are given in the table below.

| Elements | Band (GHz) | \|Z at D\| (ohm) | Phase (deg) | Peak (GHz) | S22 (dB) | Band cost |
|---|---|---|---|---|---|---|
| Start | 2.4 | 244.7 | -8.52 | 2.366 | -7.82 | 2.612 |
| Start | 5.2 | 167.7 | -0.88 | 5.275 | -8.84 | 2.814 |
| Best | 2.4 | 196.3 | +4.65 | 2.400 | -8.36 | 0.662 |
| Best | 5.2 | 165.9 | -8.40 | 5.202 | -14.39 | 0.662 |

The gain comes mostly from moving both peaks onto the bands. The start misses each by 1.4 %, because the shunt capacitance of the tap, taken out of CA at 3.53 GHz, is not the same at the bands. The best CN of 0.435 pF lies above the 0.35 to 0.4 pF of DR7, because this case bounds CN from 0.2 to 1 pF, and a run for the design point must bound CN to that range.

## 5 Model against ngspice

The hand model was compared with ngspice on the test deck `tests/cases/lna_hand_model.cir`, whose element values are also held in `tests/cases/lna_hand_model.toml`. The deck uses the kit's sg13_lv_nmos for M1 and M2 (W = 200 um, L = 0.13 um, 50 fingers each) at mos_tt and 27 C, ideal inductors with series resistors, and an ideal K element for the transformer. The gate is biased at VB = 0.53 V and the M2 gate and VDD are at 1.2 V, which gives 2.15 mA. The values match both bands reasonably, but they are not the design point.

### 5.1 Element values

The deck holds the element values below.

| Element | Value | Element | Value |
|---|---|---|---|
| LP | 2.2 nH, 2.2 ohm | LA | 3.2 nH, 3.2 ohm |
| LSEC | 9.5 nH, 11.4 ohm | CA | 0.25 pF |
| k | 0.77 | LN | 5.1 nH, 5.1 ohm |
| C1 | 0.8 pF | CN | 0.4 pF |
| C2 | 0.1 pF | CT1 | 0.3 pF |
| CG | 10 pF | CT2 | 0.3 pF |
| RB | 10 kohm | CD | 0.22 pF |
| LS | 1.65 nH, 2.0 ohm | | |

### 5.2 Device values

The small-signal values are read from the operating point of the same deck. The PSP model reports the intrinsic capacitances apart from the overlap and junction capacitances, so the hand model takes cgs + cgsol, cgd + cgdol, csb + cjs and cdb + cjd. Overlap is more than half of Cgs and nearly all of Cgd at this bias. The values used are listed below.

| Value | M1 | M2 | Read as |
|---|---|---|---|
| gm | 27.03 mS | 25.95 mS | gm |
| gmb | 3.03 mS | 2.19 mS | gmb |
| gds | 1.57 mS | 1.91 mS | gds |
| Cgs | 139.7 fF | 140.7 fF | cgs + cgsol |
| Cgd | 81.1 fF | 82.1 fF | cgd + cgdol |
| Cgb | 8.6 fF | 7.1 fF | cgb |
| Csb | 49.8 fF | 40.6 fF | csb + cjs |
| Cdb | 38.7 fF | 34.2 fF | cdb + cjd |
| gamma | 0.83 | 0.87 | sid / (4 k T gm) |

The gate resistance of the model (0.5 ohm) and its transcapacitances are not used.

### 5.3 Results

S11, S21 and the gain v(D) / v(RFIN) were swept at 11 points over each band. The worst difference over the band is given below, from `test_hand_model_follows_ngspice_over_each_band` in `tests/test_analysis_amplifier.py`, whose limit is 1.5 dB.

| Figure | 2.3 to 2.5 GHz | 5.1 to 5.3 GHz |
|---|---|---|
| S11 | 0.17 dB | 1.00 dB |
| S21 | 0.04 dB | 0.04 dB |
| Gain | 0.05 dB | 0.07 dB |

The table below gives the figures at the band edges and centres, ngspice first.

| Frequency | S11 (dB) | S21 (dB) | Gain (dB) |
|---|---|---|---|
| 2.3 GHz | -23.36 / -23.53 | 8.83 / 8.85 | 22.95 / 23.00 |
| 2.4 GHz | -20.53 / -20.48 | 9.78 / 9.76 | 24.20 / 24.21 |
| 2.5 GHz | -19.44 / -19.41 | 6.69 / 6.65 | 20.92 / 20.91 |
| 5.1 GHz | -17.85 / -18.41 | 5.80 / 5.82 | 15.47 / 15.44 |
| 5.2 GHz | -20.06 / -20.79 | 6.71 / 6.70 | 16.05 / 16.00 |
| 5.3 GHz | -23.02 / -24.02 | 6.97 / 6.93 | 16.05 / 15.98 |

The largest difference is in S11 near 5.3 GHz, where the match is deep. Close to a null a small error in the reflection coefficient is a large step in dB (0.063 in the hand model against 0.071 in ngspice at 5.3 GHz).

The noise figure was compared at 2.4 and 5.2 GHz in `test_hand_noise_figure_follows_ngspice`. The deck's source resistor is set to 290 K with dtemp and its load resistor is noiseless, and ngspice's NF is taken from the input-referred noise as 10 log10(inoise^2 / (4 k T0 50)). The limit of the test is 0.2 dB, because the hand model leaves out induced gate noise, its correlation with the channel noise and the kit model's transcapacitances. `test_default_gamma_reads_the_noise_figure_high` holds that gamma = 1 reads high. The figures are compared below, with the hand model's difference from ngspice in parentheses.

| Frequency | ngspice | Hand, gamma from sid | Hand, gamma = 1 |
|---|---|---|---|
| 2.4 GHz | 2.06 dB | 2.08 dB (+0.02) | 2.20 dB (+0.14) |
| 5.2 GHz | 3.88 dB | 3.97 dB (+0.09) | 4.31 dB (+0.43) |

The hand model's breakdown with gamma from sid is given below as the noise factor that each source adds.

| Source | 2.4 GHz | 5.2 GHz |
|---|---|---|
| M1 channel | 0.197 | 0.811 |
| LSEC | 0.187 | 0.131 |
| LP | 0.062 | 0.123 |
| M2 channel | 0.046 | 0.253 |
| LA | 0.049 | 0.044 |
| LN | 0.023 | 0.093 |
| RB | 0.033 | 0.021 |
| LS | 0.016 | 0.017 |

The secondary's loss of 11.4 ohm is the largest passive term at 2.4 GHz. M1 dominates at 5.2 GHz, because the voltage gain from the source to vgs falls from 1.01 at 2.4 GHz to 0.47 at 5.2 GHz.
