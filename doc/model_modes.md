<!-- ======================================================================
     model_modes.md  Default and RF mode of the kit's nmos
     ====================================================================== -->

# Transistor model modes

M1 and M2 are the kit's sg13_lv_nmos, a subcircuit with the parameter rfmode (default 0). With rfmode = 0 it instantiates the model card sg13g2_lv_nmos_psp of type psp103va, the quasi-static PSP model. With rfmode = 1 it instantiates sg13g2_lv_nmos_psp_rf of type pspnqs103va, the PSP model with non-quasi-static charge, and that card also sets a gate resistance, a substrate network and other charge-model offsets. The kit's LVS deck extracts the drawn cascode pair with rfmode = 0, and the project adds the gate resistance of the drawn poly, contacts and bars as a resistor in series with each gate (*Design point of the dual-band LNA*, section 1.3). At ss_wcs_125 the RF mode on M1 and M2 raises NF at 5.2 GHz by 2.51 dB and lowers S21 by 1.91 dB at 2.4 GHz and 2.62 dB at 5.2 GHz, which is many times the least margin of the design point. Which of the two cards stands for the drawn pair therefore decides whether the committed point can hold its rows.

Every figure of this datasheet is printed by `python3 -m russet.analysis.model_modes`. It reads both cards from the kit's parameter file, runs the committed-point deck of `russet.analysis.lna_deck` in every variant at the five locked corners and both bands, and runs one parameter group at a time at every corner. It made 320 ngspice runs in 29 s, two at a time on this machine. The figures are ngspice runs of the kit's models with the project's model library for the windings, and no bench of the specification ran on them.

## 1 The two model cards

The table lists every parameter whose text differs between the two cards, as written and as evaluated for the committed point's M1 (60 fingers, W = 240 um, L = 0.13 um) and M2 (30 fingers, W = 120 um), with rfmode = 0 in the default card, rfmode = 1 in the RF card and pre_layout = 1 as the subcircuit passes it. A parameter that a card does not write takes the default of the kit's PSP source. swnqs and munqso exist only in the NQS model, so psp103va has neither. All other parameters of the two cards are written alike.

| Parameter | Default card as written | RF card as written | Default, M1 | RF, M1 | Default, M2 | RF, M2 |
|---|---|---|---|---|---|---|
| model type | psp103va | pspnqs103va | | | | |
| swnqs  | not in psp103va | rfmode * 5.0 | 0 | 5 | 0 | 5 |
| munqso | not in psp103va | 1.0 | 1 | 1 | 1 | 1 |
| dlq    | -1.3721e-08 - (1 - pre_layout) * 2e-08 | the same + rfmode * (-1.5368e-08 + (ng < 3 ? 4e-08 : 0)) | -13.7 nm | -29.1 nm | -13.7 nm | -29.1 nm |
| dwq    | -1e-08 | -1e-08 + rfmode * 4.8062e-07 | -10 nm | 470.6 nm | -10 nm | 470.6 nm |
| cfrw   | 2e-16 / ng | ((1 - rfmode) * 2e-16 + rfmode * (1e-18 + pre_layout * 3.8525e-17)) / ng | 3.33 aF | 0.659 aF | 6.67 aF | 1.32 aF |
| rgo    | not written | rfmode * 40.0 | 0 | 40 ohm | 0 | 40 ohm |
| rshg   | not written | rfmode * 3.0 | 0 | 3 ohm/sq | 0 | 3 ohm/sq |
| rbulko | not written | rfmode * 0.002 * ng / w | 0 | 500 ohm | 0 | 500 ohm |
| rwello | not written | rfmode * 0.002 * ng / w | 0 | 500 ohm | 0 | 500 ohm |
| rjunso | not written | rfmode * 5000.0 * l / w | 0 | 2.71 ohm | 0 | 5.42 ohm |
| rjundo | not written | rfmode * 5000.0 * l / w | 0 | 2.71 ohm | 0 | 5.42 ohm |

In the PSP source these four values are the resistances of the whole device, so in the RF card the intrinsic body of M1 and of M2 is reached through 500 ohm (RBULK) and another 500 ohm (RWELL) from the bulk terminal, while the default card ties it straight to the terminal. dwq widens the width of the charge model by 0.48 um a finger (12 % of a 4 um finger), and dlq shortens its length by 15 nm.

### 1.1 Gate resistance in the PSP card

The PSP source writes the gate resistance of a device with NF fingers of width Wf as

    RG = RGO + ( RSHG (Wf / (3 NGCON) + XGW) / (NGCON L) + RINT / (Wf L) ) / NF

with NGCON = 2 from the subcircuit, XGW at its default of 0.1 um and RINT = 1.3025e-11 ohm m2 in both cards. RGO is a fixed 40 ohm a device whatever its finger count, and by the formula the sheet term adds only 0.147 ohm for M1. The table gives the gate resistance that each card runs, as ngspice prints it for the operating point (rg), which matches the formula to the printed digits, with the drawn gate resistance of variant (b) beside it.

| Device | Default card (ohm) | RF card (ohm) | Drawn gate at -40 / 27 / 125 C (ohm) |
|---|---|---|---|
| M1 | 0.417 (RINT only) | 40.565 | 1.11 / 1.38 / 1.79 |
| M2 | 0.835 (RINT only) | 41.130 | 1.30 / 1.59 / 2.02 |

Note that the default card is not free of gate resistance. It holds the contact term of RINT, and variant (b) carries the drawn RG1 and RG2 in series with it. The kit does not say whether RINT and the contact resistance that the cascode pair generator counts describe the same interface.

## 2 The four variants

The four variants are listed below. M3 is drawn by the project's mirror generator, which the kit's LVS deck also extracts with rfmode = 0, so it stays in the default mode in every variant. The RF variants carry no drawn gate resistance of their own, because the RF card models its own gate.

| Variant | M1 and M2 | Gate resistance in series |
|---|---|---|
| (a) | default card (rfmode = 0) | none |
| (b) | default card (rfmode = 0) | RG1 and RG2 of the drawn gate, the committed-point deck as it stands |
| (c) | RF card (rfmode = 1) | none |
| (d) | RF card (rfmode = 1) with rgo = rshg = 0 | none |

The table gives S11, S21 and NF in dB at both bands for each variant at the five corners, with the supply current at the operating point.

| Corner | Variant | S11 2.4 GHz | S21 2.4 GHz | NF 2.4 GHz | S11 5.2 GHz | S21 5.2 GHz | NF 5.2 GHz | Supply (mA) |
|---|---|---|---|---|---|---|---|---|
| tt         | (a) | -10.67 | 10.07 | 2.62 | -11.13 | 8.73 | 3.37 | 4.974 |
| tt         | (b) | -10.66 | 10.03 | 2.68 | -11.17 | 8.69 | 3.41 | 4.974 |
| tt         | (c) | -11.05 | 8.08  | 4.36 | -12.59 | 6.09 | 5.75 | 4.974 |
| tt         | (d) | -12.19 | 9.60  | 2.86 | -10.56 | 7.58 | 4.40 | 4.974 |
| ss_wcs_m40 | (a) | -11.50 | 8.49  | 1.80 | -9.82  | 9.12 | 2.51 | 3.976 |
| ss_wcs_m40 | (b) | -11.49 | 8.45  | 1.84 | -9.86  | 9.08 | 2.54 | 3.976 |
| ss_wcs_m40 | (c) | -11.80 | 6.47  | 3.33 | -11.37 | 6.30 | 4.58 | 3.976 |
| ss_wcs_m40 | (d) | -12.98 | 8.05  | 1.99 | -9.28  | 7.97 | 3.33 | 3.976 |
| ss_wcs_125 | (a) | -10.48 | 5.80  | 3.98 | -12.38 | 6.42 | 4.99 | 4.467 |
| ss_wcs_125 | (b) | -10.47 | 5.74  | 4.06 | -12.46 | 6.36 | 5.05 | 4.467 |
| ss_wcs_125 | (c) | -10.79 | 3.89  | 5.79 | -14.45 | 3.79 | 7.50 | 4.467 |
| ss_wcs_125 | (d) | -11.68 | 5.32  | 4.27 | -12.20 | 5.26 | 6.11 | 4.467 |
| ff_bcs_m40 | (a) | -10.89 | 13.90 | 1.77 | -9.81  | 9.63 | 2.36 | 5.704 |
| ff_bcs_m40 | (b) | -10.88 | 13.87 | 1.81 | -9.82  | 9.61 | 2.39 | 5.704 |
| ff_bcs_m40 | (c) | -11.54 | 12.05 | 3.40 | -10.62 | 7.39 | 4.55 | 5.704 |
| ff_bcs_m40 | (d) | -12.69 | 13.49 | 1.98 | -9.10  | 8.68 | 3.29 | 5.704 |
| ff_bcs_125 | (a) | -10.24 | 10.20 | 3.91 | -13.04 | 6.87 | 4.73 | 6.350 |
| ff_bcs_125 | (b) | -10.21 | 10.14 | 3.99 | -13.10 | 6.83 | 4.79 | 6.350 |
| ff_bcs_125 | (c) | -10.46 | 8.39  | 5.82 | -14.77 | 4.68 | 7.37 | 6.350 |
| ff_bcs_125 | (d) | -11.58 | 9.74  | 4.23 | -12.53 | 5.88 | 5.96 | 6.350 |

The supply current is the same in all four variants, because the cards differ only in charge and parasitic terms that carry no DC current. The drawn gate resistance (b against a) costs at most 0.06 dB of S21 and 0.08 dB of NF. The RF mode (c) costs 1.8 to 2.0 dB of S21 at 2.4 GHz and 2.2 to 2.8 dB at 5.2 GHz, and adds 2.1 to 2.6 dB of NF at 5.2 GHz. With rgo and rshg at 0 (d) there remain 0.41 to 0.48 dB of S21 at 2.4 GHz, 0.95 to 1.16 dB of S21 and 0.82 to 1.23 dB of NF at 5.2 GHz, and S11 at 5.2 GHz at ff_bcs_m40 rises from -9.81 to -9.10 dB. The match at 2.4 GHz improves by 1.2 to 1.8 dB in (d).

With the RF mode on M1 alone, NF at 5.2 GHz rises by 1.87 dB and S21 falls by 1.74 dB at 2.4 GHz and 1.34 dB at 5.2 GHz at ss_wcs_125. These match within 0.02 dB the figures that the architecture (section 4.2) and the design review (finding R7-3) give for the RF mode, which were therefore taken with M2 in the default mode. M2 in the RF mode alone adds 0.49 dB of NF and takes 1.08 dB of S21 at 5.2 GHz.

## 3 What carries the penalty of (d)

### 3.1 Method

Every step runs M1 and M2 on the RF card, patched, with a chosen set of the differing parameters at the values of the default card. M3 stays on the kit's own default card. The start (a') is the RF card with every differing parameter at its default-card value, a parameter that the default card does not write being removed. It reproduces (a) within 0.01 dB in every figure and within 0.1 % of the current at every corner and band (every printed difference is 0.00 dB), which shows that the list of section 1 is whole and that pspnqs103va with swnqs off runs as psp103va here. From (a') each group of section 1, and each parameter of a group alone, is moved to its RF value, and from (d) each group and parameter is moved back to its default value. The two directions bracket the interaction between the groups. A run takes under 0.2 s, so the method is run at every corner rather than at ss_wcs_125 alone.

A moved parameter is written into a patched copy of the kit's ngspice model folder in the run folder, outside the repository, in the form the kit writes it, with rfmode fixed to the mode of the card it comes from (for example rbulko = '1 * 0.002 * ng/w'), so ngspice evaluates it for each device exactly as for the kit's card. The kit's files are never edited and the copy is never committed. The copy's includes are written with absolute paths, because the kit's .spiceinit puts the kit's own model folder on the source path, and ngspice takes it ahead of the including file's folder. Every run prints the operating-point gate resistance of M1 and M2, and the command fails when it departs by more than 0.1 % from the card that the run was meant to run, so a copy that did not take effect can't pass. ngspice's altermod also works on these OSDI models. In two probes in a scratch folder it matched the patched copy in every printed digit (swnqs and rgo at M1's gate, and rbulko from 0 to 500 ohm on the committed-point deck). It was not used, because it needs ngspice's own names for the model copies inside each subcircuit instance, a parameter that is not written can only be imitated by its default, and an expression such as 0.002 ng / w would have to be evaluated outside ngspice for each device.

### 3.2 Steps at ss_wcs_125

The table gives the change of each figure in dB when one group or parameter is moved from (a') to its RF value. A negative change of S11 is a better match.

| Moved to RF | S11 2.4 GHz | S21 2.4 GHz | NF 2.4 GHz | S11 5.2 GHz | S21 5.2 GHz | NF 5.2 GHz |
|---|---|---|---|---|---|---|
| (d) against (a), for reference | -1.20 | -0.48 | +0.28 | +0.18 | -1.16 | +1.12 |
| NQS switch (swnqs, munqso) | -0.01 | -0.00 | +0.00 | -0.03 | -0.00 | +0.01 |
| charge-model offsets (dlq, dwq) | -0.92 | -0.20 | +0.02 | -0.11 | -0.30 | +0.10 |
| dlq alone | +0.87 | +0.15 | -0.01 | +0.13 | +0.29 | -0.14 |
| dwq alone | -2.06 | -0.39 | +0.03 | -0.18 | -0.61 | +0.26 |
| fringe capacitance (cfrw) | +0.08 | +0.02 | -0.00 | +0.01 | +0.03 | -0.01 |
| gate resistance (rgo, rshg) | +0.62 | -1.32 | +1.45 | -1.96 | -1.28 | +1.21 |
| rgo alone | +0.62 | -1.32 | +1.45 | -1.95 | -1.27 | +1.21 |
| rshg alone | -0.00 | -0.00 | +0.01 | -0.00 | -0.01 | +0.01 |
| substrate resistances (rbulko, rwello, rjunso, rjundo) | -0.39 | -0.29 | +0.26 | +0.13 | -0.85 | +0.98 |
| rbulko alone | -0.08 | -0.02 | +0.16 | -0.08 | -0.14 | +0.70 |
| rwello alone | -0.28 | -0.29 | +0.13 | +0.32 | -0.84 | +0.54 |
| rjunso alone | +0.00 | -0.00 | +0.00 | +0.00 | -0.00 | +0.00 |
| rjundo alone | +0.00 | -0.00 | +0.00 | +0.00 | -0.01 | +0.00 |

The table gives the change when one group or parameter is moved from (d) back to its default value. The gate resistance is already at 0 in (d).

| Moved back to default | S11 2.4 GHz | S21 2.4 GHz | NF 2.4 GHz | S11 5.2 GHz | S21 5.2 GHz | NF 5.2 GHz |
|---|---|---|---|---|---|---|
| NQS switch (swnqs, munqso) | +0.00 | +0.00 | -0.00 | +0.02 | +0.00 | -0.01 |
| charge-model offsets (dlq, dwq) | +0.90 | +0.20 | -0.03 | -0.07 | +0.33 | -0.14 |
| dlq alone | -1.36 | -0.20 | +0.02 | -0.19 | -0.28 | +0.18 |
| dwq alone | +1.91 | +0.36 | -0.03 | +0.18 | +0.60 | -0.31 |
| fringe capacitance (cfrw) | -0.11 | -0.02 | +0.00 | -0.01 | -0.04 | +0.02 |
| substrate resistances (rbulko, rwello, rjunso, rjundo) | +0.38 | +0.30 | -0.27 | -0.30 | +0.89 | -1.02 |
| rbulko alone | +0.09 | +0.00 | -0.13 | +0.13 | +0.02 | -0.46 |
| rwello alone | +0.32 | +0.28 | -0.11 | -0.32 | +0.76 | -0.35 |
| rjunso alone | +0.00 | -0.00 | +0.00 | -0.00 | -0.00 | -0.00 |
| rjundo alone | +0.00 | +0.00 | -0.00 | +0.00 | +0.00 | -0.00 |

The remaining penalty is carried by two groups. The substrate resistances carry most of it, about 0.9 dB of S21 and 1.0 dB of NF at 5.2 GHz, with rbulko setting most of the noise and rwello most of the loss. The charge-model offsets carry about 0.3 dB of S21 at 5.2 GHz and 0.2 dB at 2.4 GHz, because dwq adds gate capacitance and dlq takes about half of it back, and they also improve the match at 2.4 GHz by about 0.9 dB. The NQS switch, the fringe capacitance, rshg and the junction resistances rjunso and rjundo move S21 and NF by no more than 0.04 dB and S11 by no more than 0.11 dB. Both directions agree within 0.04 dB in S21 and NF for every group (within 0.17 dB in S11), and the groups moved from (a') add up to (d) within 0.04 dB in S21 and NF at 5.2 GHz, so they add nearly linearly.

### 3.3 Steps at every corner

The table gives the penalty of (d) against (a) and the share of the two groups that carry it, moved from (a'), at every corner.

| Corner | (d) S21 2.4 | (d) S21 5.2 | (d) NF 5.2 | Substrate S21 2.4 | Substrate S21 5.2 | Substrate NF 5.2 | Charge S21 2.4 | Charge S21 5.2 | Charge NF 5.2 |
|---|---|---|---|---|---|---|---|---|---|
| tt         | -0.47 | -1.15 | +1.03 | -0.29 | -0.90 | +0.92 | -0.20 | -0.23 | +0.07 |
| ss_wcs_m40 | -0.44 | -1.15 | +0.82 | -0.27 | -0.87 | +0.74 | -0.18 | -0.29 | +0.06 |
| ss_wcs_125 | -0.48 | -1.16 | +1.12 | -0.29 | -0.85 | +0.98 | -0.20 | -0.30 | +0.10 |
| ff_bcs_m40 | -0.41 | -0.95 | +0.93 | -0.25 | -0.81 | +0.84 | -0.17 | -0.11 | +0.05 |
| ff_bcs_125 | -0.46 | -0.99 | +1.23 | -0.28 | -0.79 | +1.09 | -0.20 | -0.17 | +0.09 |

The same two groups carry the penalty at every corner, and the NQS switch and the fringe capacitance stay within 0.03 dB of S21 and NF.

## 4 Intrinsic model of the drawn pair

The default card with the drawn gate resistance in series, variant (b), stands for the drawn pair in every figure of the project. The reasons are given below.

- The kit's LVS rule deck recognises an RF nmos only where the gate lies inside a ptap ring that carries the text rfnmos, as the kit's own rfnmos cell draws it with its gate ring and guard ring, and its RF MOS model mapping writes that device as sg13_lv_nmos with rfmode = 1. Every other nmos gate is extracted as sg13_lv_nmos with rfmode = 0, so the netlist that signoff compares, and every simulation of it, runs the default card for the drawn pair and for M3.
- The xschem symbol of the kit's RF nmos sets rfmode = 1 together with lvs_model = rfnmos, and the kit's Magic notes state that the RF versions of the MOS devices are enabled by passing rfmode, which Magic does not do. The kit thus ties the RF card to its own RF cell, not to any transistor used at RF.
- The RF card's gate is a fixed 40 ohm a device with a small sheet term, which belongs to the kit's cell. The drawn gate is computed from the drawn poly, contacts and bars of the cascode pair (1.11 to 1.79 ohm for M1 over the corner temperatures) and is carried as RG1 and RG2.

The kit does not settle whether the drawn pair also has the substrate network and the charge-model offsets of the RF card. The *SG13G2 Process Specification* gives only DC figures and the Miller and junction capacitance for the NMOS (section 2.1), and no gate resistance or substrate network of a MOS device (section 2.13 gives the substrate resistivity and refers the salicided GatPoly to itself without a value). The *SG13G2 Layout Rules* list no RF MOS device among the device layout rules (section 6). The *EM Simulation Overview* treats a transistor as a port of the EM model (section Some example simulations) and says nothing of its model. The kit's parameter file names neither the structure to which the RF card was fitted nor the frequency up to which the default card holds. The drawn pair sits inside a ptap ring of the project's own, some distance from its inner fingers, so it has some substrate resistance, which the default card does not hold and no step of the flow extracts. The penalty of (d) against (a), at ss_wcs_125 NF at 5.2 GHz +1.12 dB and S21 -1.16 dB at 5.2 GHz and -0.48 dB at 2.4 GHz, therefore stays an open risk of the design review and a stated caveat of this datasheet and of every figure of the design point, until an extraction or a measurement of the substrate network of the drawn pair settles it.

## 5 Tests

The tests of tests/test_model_modes.py take about 2 s on one core, and the full study is run outside CI. They are listed below.

| Test | Holds |
|---|---|
| `test_kit_file_holds_both_cards_of_their_model_types` | both cards found in the kit's parameter file, psp103va and pspnqs103va |
| `test_gate_terms_are_among_the_differences` | rshg 0 and 3.0, rgo 0 and 40.0 among the differences, rint not |
| `test_every_difference_falls_in_one_group` | the groups of section 3 cover every difference |
| `test_parser_refuses_a_bad_file` | a missing card, a card read twice and a garbled line (tests/cases/model_cards_*.lib) fail with a clear error |
| `test_parser_refuses_a_parameter_written_twice`, `test_parser_refuses_a_missing_file` | the same for a parameter written twice and a missing file |
| `test_unequal_values_are_found_in_both_orders` | unequal values, and parameters written in one card only, found with either card first |
| `test_expression_evaluates`, `test_expression_refuses_what_it_cannot_read` | the card expressions, ternaries included, and their refusals |
| `test_patched_card_takes_effect` | rgo and rshg at 0 in the patched copy drop the gate resistance of M1 from above 40 ohm to below 1 ohm |
| `test_gate_resistance_of_m1_follows_the_psp_card` | the real part of M1's gate impedance at 100 MHz in ngspice falls by rgo plus the sheet term of section 1.1 (40.147 ohm) within 1 %, and by the sheet term alone (0.147 ohm) within 5 % when only rgo is set to 0 |
| `test_hand_gate_resistance_reads_the_run` | the formula of section 1.1 against the printed operating-point rg |
| `test_rf_card_at_the_default_values_reproduces_the_default_mode` | (a') against (a) at ss_wcs_125 at both bands |
| `test_run_folder_refuses_the_repository` | no run folder, and so no patched copy, inside the repository |

## 6 Command

`python3 -m russet.analysis.model_modes` runs in a scratch folder that is removed afterwards. `--folder PATH` keeps every deck, its run folder and the patched model copies in PATH, which must be empty and outside the repository. `--corner NAME` (repeatable) restricts the study to the named corners. The command exits with status 1 and a message when a card can't be read, a run fails, a run's gate resistance departs from its card or (a') does not reproduce (a).
