<!-- ======================================================================
     design_point_devices.md  Bias currents and device values per corner
     ====================================================================== -->

## 1 Bias and device values

The cascode is biased by a resistor-fed mirror. RREF feeds the diode M3 from VDDI, and M3 is a 1:N replica of M1 with the finger width and length of M1, so N = m1_fingers / m3_fingers. The gate voltage of M3 reaches VB through RM, CB filters it to VSS, and RB carries it to the gate of M1. The gate of M2 is tied to VDDI, and RSUP drops the whole supply current between VDD and VDDI. LS and LA are DC shorts, so M1's source is at VSS and M2's drain is at VDDI. The element values are read from designs/lna.toml, and every figure below belongs to the values recorded in the header of tests/fixtures/device_values.json.

### 1.1 Bias testbench

Each corner is simulated with one ngspice deck of the DC bias path (kit sg13_lv_nmos for M1, M2 and M3, kit rppd for RREF, RM and RB, one thread). RSUP is an ideal resistor, and the dummy fingers of M3 are left out because they carry no current. RM and RB carry no DC current, so their corner values are read from copies of each resistor biased at 0.1 V in the same deck. The rppd sizes below give the design value at res_typ and 27 C, with both end contacts included, and are chosen by `python3 -m russet.analysis.devices --write tests/fixtures/device_values.json`.

| Resistor | w (um) | l (um) | Value at tt (kOhm) |
|---|---|---|---|
| RREF | 2.0 | 15.205 | 2.000 |
| RM   | 1.0 | 77.575 | 20.00 |
| RB   | 1.0 | 38.65  | 10.00 |

The lengths follow the design values, so they must be taken from the fixture header whenever designs/lna.toml changes.

### 1.2 Supply current

The hand model solves the mirror with the sag of VDDI across RSUP included:

    I_ref = (VDD - VGS3) / (RREF + RSUP (1 + N c))
    I_M1  = N c I_ref
    c     = 1 + (gds3 / I_D3) (V_X - VGS3)

VGS3, gds3 and I_D3 come from the M3 operating point in the fixture, and c corrects the mirror ratio for the drain voltage of M1 (node X) against that of the diode. RREF is taken at its corner from the kit's rppd sheet resistance and temperature coefficients. The worst-case current adds a mismatch allowance of 6 % to the mirrored branch only, because the reference branch is set by RREF alone.

The currents below are printed by `python3 -m russet.analysis.devices --report`. The ngspice columns are the fixture values written by `python3 -m russet.analysis.devices --write tests/fixtures/device_values.json`.

| Corner | I_ref hand (mA) | I_ref ngspice (mA) | I_M1 hand (mA) | I_M1 ngspice (mA) | I_DD hand (mA) | I_DD worst case (mA) | I_DD ngspice (mA) |
|---|---|---|---|---|---|---|---|
| tt         | 0.305 | 0.305 | 3.044 | 3.044 | 3.349 | 3.531 | 3.348 |
| ss_wcs_m40 | 0.251 | 0.251 | 2.335 | 2.330 | 2.586 | 2.726 | 2.581 |
| ss_wcs_125 | 0.276 | 0.276 | 2.779 | 2.779 | 3.055 | 3.222 | 3.055 |
| ff_bcs_m40 | 0.343 | 0.343 | 3.455 | 3.454 | 3.798 | 4.005 | 3.797 |
| ff_bcs_125 | 0.373 | 0.373 | 4.107 | 4.090 | 4.480 | 4.726 | 4.463 |

The greatest current is at ff_bcs_125, where the worst case is 4.73 mA, and the spread from tt to ff_bcs_125 is 33 %. The test `tests/test_devices.py::test_hand_current_follows_ngspice_at_ff_bcs_125` runs a fresh bias deck at ff_bcs_125 and requires the nominal hand current within 25 % of ngspice, with the worst-case figure above it. The nominal hand current reads 0.4 % above ngspice there, which is small against the drain-voltage correction of 10 % at that corner (X lies 143 mV above VGS3).

### 1.3 Bias nodes and filter

The node voltages and corner resistances below are ngspice values from the fixture, and CB is the design value scaled by the kit's cap_carea of the corner (0.9 at bcs, 1.1 at wcs). CB is an ideal capacitor in the deck, since it does not affect the operating point.

The bias filter corner is

    f_c = 1 / (2 pi (RM + 1/gm3 || 1/gds3 || RREF) CB)

because the filter is driven from the diode node of M3. The corners are printed by `python3 -m russet.analysis.devices --report`, and `tests/test_devices.py::test_bias_filter_corner_below_limit_at_every_corner` holds them below 5 MHz with RB between 5 and 20 kOhm.

| Corner | VDDI (V) | VB (V) | X (V) | RREF (kOhm) | RM (kOhm) | CB (pF) | gm3 (mS) | Filter corner (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt         | 1.167 | 0.557 | 0.557 | 2.000 | 20.00 | 5.00 | 3.47 | 1.57 |
| ss_wcs_m40 | 1.174 | 0.627 | 0.507 | 2.178 | 21.79 | 5.50 | 3.32 | 1.31 |
| ss_wcs_125 | 1.169 | 0.552 | 0.564 | 2.237 | 22.44 | 5.50 | 2.88 | 1.27 |
| ff_bcs_m40 | 1.162 | 0.548 | 0.560 | 1.789 | 17.84 | 4.50 | 4.03 | 1.96 |
| ff_bcs_125 | 1.155 | 0.471 | 0.614 | 1.836 | 18.37 | 4.50 | 3.52 | 1.90 |

The highest filter corner is 1.96 MHz at ff_bcs_m40.

### 1.4 Device values

The small-signal values of M1 and M2 below are ngspice operating-point values from the fixture, written by `python3 -m russet.analysis.devices --write tests/fixtures/device_values.json` and printed by `python3 -m russet.analysis.devices --report`. Cgs and Cgd include the overlap capacitance (cgs + cgsol, cgd + cgdol), and gamma is sid / (4 k T gm) at the corner temperature. `russet.analysis.devices.small_signal` returns the same values in the form that `russet.analysis.amplifier.analyse` takes.

The values of M1 are listed below.

| Corner | gm (mS) | Cgs (fF) | Cgd (fF) | gds (mS) | gamma | VGS (V) | VDS (V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| tt         | 34.7 | 147.5 | 82.3 | 2.03 | 0.814 | 0.557 | 0.557 | 0.171 |
| ss_wcs_m40 | 31.7 | 151.2 | 81.8 | 1.56 | 0.781 | 0.627 | 0.507 | 0.142 |
| ss_wcs_125 | 28.9 | 135.1 | 78.1 | 1.94 | 0.841 | 0.552 | 0.564 | 0.188 |
| ff_bcs_m40 | 40.5 | 162.0 | 86.4 | 2.03 | 0.786 | 0.548 | 0.560 | 0.164 |
| ff_bcs_125 | 37.3 | 146.5 | 82.0 | 2.44 | 0.848 | 0.471 | 0.614 | 0.212 |

The values of M2 are listed below.

| Corner | gm (mS) | Cgs (fF) | Cgd (fF) | gds (mS) | gamma | VGS (V) | VDS (V) | VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| tt         | 33.3 | 147.5 | 82.1 | 2.23 | 0.860 | 0.610 | 0.610 | 0.169 |
| ss_wcs_m40 | 30.5 | 149.8 | 80.3 | 1.49 | 0.837 | 0.667 | 0.667 | 0.138 |
| ss_wcs_125 | 27.9 | 134.5 | 78.0 | 2.23 | 0.889 | 0.606 | 0.606 | 0.185 |
| ff_bcs_m40 | 39.0 | 163.0 | 86.4 | 2.18 | 0.816 | 0.602 | 0.602 | 0.164 |
| ff_bcs_125 | 36.3 | 149.0 | 83.9 | 3.16 | 0.867 | 0.541 | 0.541 | 0.213 |

Note that Cgd is more than half of Cgs at every corner, because it is almost all overlap capacitance (82 fF of overlap against under 1 fF intrinsic for M1 at tt). M1 and M2 stay at least 0.32 V above VDSAT at every corner.
