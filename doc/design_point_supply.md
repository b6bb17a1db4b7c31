<!-- ======================================================================
     design_point_supply.md  Stability and supply rejection of the LNA
     ====================================================================== -->

## 3 Stability and supply rejection

The block draws its supply from the VDD pin through RSUP into the internal rail VDDI, which CDEC decouples to VSS. The tank, the gate of M2 and the reference branch (RREF into the diode M3, filtered to VB by RM and CB) all hang from VDDI. Every bench feeds the pin from an ideal source through the harness of 1 nH in series with 0.5 ohm. The hand model in `russet.analysis.amplifier` carries the supply path, the bias branch and the harness as optional elements. Left at their defaults, VDDI is AC ground and the model is the one of the hand analysis.

### 3.1 Definitions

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

### 3.2 Model inputs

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

### 3.3 Comparison with ngspice

The hand model was compared with ngspice on `tests/cases/lna_supply_model.cir`, whose values are also held in `tests/cases/lna_supply_model.toml`. It is the hand-model deck of the hand analysis with the supply path, the harness and the bias branch added, and with the M2 gate and the tank tied to VDDI. M3 is an sg13_lv_nmos of 20 um and 5 fingers (1:10 to M1). RREF (3 kohm) and RM (20 kohm) are ideal resistors in this deck only. The other values are RSUP 10 ohm, CDEC 20 pF, CB 5 pF and RB 10 kohm. The mirror sets VB to 0.530 V, the supply current is 2.33 mA at mos_tt and 27 C, and M3 runs at gm = 2.72 mS. The hand model takes its device values, M3 included, from the operating point of the same deck, read as in the hand analysis.

The S-parameters, K and mu were swept from 0.1 to 10 GHz at 40 points a decade. The table below gives them at a few of the sweep's points, ngspice first.

| Frequency | S22 (dB) | S12 (dB) | K | mu |
|---|---|---|---|---|
| 0.100 GHz | -0.00 / -0.00 | -128.75 / -128.75 | 85623 / 85620 | 1.00005 / 1.00005 |
| 1.000 GHz | -0.03 / -0.03 | -68.59 / -68.58 | 49.30 / 49.17 | 1.0035 / 1.0035 |
| 2.371 GHz | -6.28 / -6.28 | -41.12 / -41.11 | 14.08 / 14.07 | 1.956 / 1.958 |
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

### 3.4 Figures of the test deck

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

### 3.5 Limits of the hand model

The hand model leaves out the items below, each of which can move the figures on the schematic and the extracted netlist.

- The transcapacitances, gate resistance and non-quasi-static behaviour of the kit's transistor model.
- The substrate branches of the spiral models and the capacitance of the rppd resistors to the substrate, which add paths from VDDI and VB.
- The series resistance and inductance of CDEC and of its wiring. The review case in `tests/test_review_cases.py` shows that 0.2 nH in series with 20 pF triples the gain from VDD to VDDI at 5.2 GHz.
- Coupling through the substrate and between the bond wire of VDD and the RF pins.
- Any change of the operating point with the supply ripple. The model is linear about one operating point at one corner.
