<!-- ====================================================================
     README.md  russet-lna: SG13G2 layout primitives and dual-band LNA
     ==================================================================== -->

# russet-lna

russet-lna is a concurrent 2.4 GHz and 5.2 GHz low-noise amplifier for the IHP SG13G2 process, supplied from a shared 1.2 V rail, together with `russet`, a Python library of klayout.db layout primitives from which the LNA and later blocks (a band-select switch, then a mixer) are drawn. Every device is an SG13G2 kit device drawn by the project's own generators, and each primitive is signed off as a cell of its own with the kit's DRC and LVS.

## 1 Library

`russet.layout` is the library's entry point, with one function for each primitive (cascode_pair, guard_ring, bias_mirror, mim_array, rppd_resistor, spiral, transformer). Each returns the live layout and top cell, the sizes as drawn, the kit devices at the parameters that the PDK's LVS deck measures, and the cell's SPICE subcircuit, so that LVS of a cell drawn at a team's own size needs no netlist typed by hand. A spiral and a transformer can be asked for by inductance.

```python
from russet import layout

coil = layout.spiral(width=8.0, spacing=2.1, turns=3, inductance=3e-9, name="lo_coil")
coil.write("build/gds")    # lo_coil.gds and lo_coil.spice
```

`python3 -m russet.layout.build CELL --parameters FILE --output FOLDER` draws the table CELL of a TOML file of one's own, and `--list` prints every parameter of every primitive with its unit and default. The transistor cells (cascode_pair, guard_ring, bias_mirror) report the gate resistance of each device from their drawn poly, contacts and Metal1, which `--list` shows at the defaults and `--gate-resistance` prints for every transistor cell of a parameter file. *Layout primitives* (in doc/) gives every parameter with its unit, range and rule, and says which function gives which inductance figure.

## 2 Status

Every primitive has three test cells, listed below, which are drawn and signed off in DRC and LVS, and in extraction all but the spirals and transformers, which wait for the own extractor. The first is at the LNA's design point and has an xschem schematic. The second is at a size that the band-select switch or the mixer will need and is checked against the netlist that the library writes beside its GDS. The third is at the least sizes that its generator accepts and is checked in the same way. Everything else of the specification, the LNA itself included, is listed in `signoff/pending` with its reason.

| Cell | Contents | Schematic |
|---|---|---|
| cascode_pair | M1 and M2 (sg13_lv_nmos, 0.13 um), M1 below M2, every diffusion contacted, node X strapped on Metal2, gate straps on both ends, inside a ptap ring | xschem/cascode_pair.sch |
| guard_ring | closed ptap ring with one tie strip around a small sg13_lv_nmos | xschem/guard_ring.sch |
| bias_mirror | 1:N sg13_lv_nmos mirror on one row, reference at the centre, shorted dummies at each end, inside a ptap ring | xschem/bias_mirror.sch |
| mim_array | cap_cmim units in rows and columns with shared plates | xschem/mim_array.sch |
| rppd_resistor | rppd resistors, straight or folded on Metal1, inside a ptap ring | xschem/rppd_resistor.sch |
| spiral_ls, spiral_la, spiral_ln | the LNA's LS, LA and LN as the PDK's inductor2: every turn a separate TopMetal2 piece, TopMetal1 crossings, IND marker, inside a ptap ring | xschem/spiral_*.sch (generated) |
| transformer_t1 | T1 as the PDK's inductor3: primary on TopMetal2 over a secondary with twice its turns on TopMetal1, cold ends joined | xschem/transformer_t1.sch (generated) |
| cascode_pair_mixer, guard_ring_switch, bias_mirror_mixer, mim_array_switch, rppd_resistor_switch, spiral_3n, transformer_balun | the second sizes | build/gds/CELL.spice, written by the library |
| cascode_pair_least, guard_ring_least, bias_mirror_least, mim_array_least, rppd_resistor_least, spiral_least, transformer_least | the least sizes, options on | build/gds/CELL.spice, written by the library |

The ports of the cells are listed in the table below. A second size has the ports of its first cell, except rppd_resistor_switch, whose resistors are RG and RB.

| Cell | Ports |
|---|---|
| cascode_pair | D, VC (M2 gate), G1 (M1 gate), S1 (M1 source), VSS (ring and body) |
| guard_ring | D, G, S, VSS |
| bias_mirror | REF (reference drain and both gates), OUT, VSS |
| mim_array | PLUS (top plate), MINUS (bottom plate) |
| rppd_resistor | RM_A, RM_B, REF_A, REF_B, VSS (ring and substrate terminal) |
| spiral_ls, spiral_la, spiral_ln | LA, LB, VSS (ring and substrate) |
| transformer_t1 | LA (secondary, NS), LC (primary, RFIN), LB (joined cold ends), VSS |

The sizes of the test cells are set in `designs/primitives.toml`, and *Layout primitives* describes each generator with its limits and the mirror ratio at every corner.

The hand analysis (`russet.analysis`) computes the transformer-coupled input, the whole amplifier's S11, S21 and noise figure with a breakdown by source, the fourth-order load, its ideal and finite-Q synthesis and a particle-swarm refinement of the load with the tap. It is described, with its comparison against the source papers and ngspice, in the hand-analysis study in doc/.

The design point of the LNA is held in `designs/lna.toml`, which `russet/design.py` reads for the generators, schematics, models and hand analysis alike. The file holds the drawn inner diameter of every winding, and the hand analysis holds the model's inductance of each to its design value within 0.5 %. The spiral and transformer model (`russet.models`, described in *Spiral and transformer model* in doc/) takes each winding's inductance from a partial-inductance summation over the current path that the generator draws, and its resistance from the same path with every crossing, dive and via array. The subcircuits carry the summation through a fit to a grid of drawn windings, which `python3 -m russet.models.fit --grid` computes outside CI into tests/cases/spiral_grid.csv (about 3.5 minutes on six cores) and `python3 -m russet.models.fit --fit` fits into russet/models/fit.json. In the hand model, with device values from ngspice operating points of the kit's transistors at every locked corner (`tests/fixtures/device_values.json`, taken with the windings' resistance in the bias path) and this model, the design point misses two binding rows at ss_wcs_125, S21 at 2.4 GHz (5.75 dB) and NF at 5.2 GHz (5.10 dB), and meets S11 at 2.4 and 5.2 GHz by only 0.13 and 0.06 dB, short of the 0.3 dB margin it asks. These figures carry the drawn gate resistance of M1 and M2 in series with their gates, with the transistors in the kit's default mode. *Transistor model modes* in doc/ compares that mode with the kit's RF mode (`python3 -m russet.analysis.model_modes`). It was searched again after T1's secondary was redrawn with Metal4 tied under its Metal5 dives (`python3 -m russet.analysis.transformer` compares the arrangements), and the searches are kept in designs/search/. It has not been searched since the windings' resistance entered the bias path, and the issue of the LNA schematic will search it on the schematic. `python3 -m russet.analysis.design_point` prints the figures, `python3 -m russet.analysis.lna_deck` compares them with ngspice on the whole LNA with the model library's windings, and *Design point of the dual-band LNA* in doc/ gives them with the bias, the supply network, the winding estimate and the predicted effect of each specification fault. No bench of the LNA has run yet, so every row of the specification stays in `signoff/pending`.

## 3 Set-up and commands

The project needs the tools of this machine kind on PATH: xschem, Magic, Netgen, ngspice, KLayout and `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and a `python3` of version 3.11 or later. Every Python command of the project runs in a virtual environment of the checkout's own, `build/venv`, so the project never installs into a shared interpreter and one checkout never re-points another. A distribution's own Python (Debian's 3.13 in /usr/bin) refuses `pip install` into itself, and the venv works with it as well as with any other `python3` first on PATH. `make` sets up what is missing, and only then:

| Missing | What `make` runs | Note |
|---|---|---|
| `build/venv` | `python3 -m venv build/venv`, with `apt-get install -y python3-venv` first where the venv module is missing | `BASE_PYTHON=...` selects another interpreter |
| klayout, numpy or pytest in the venv | `build/venv/bin/python -m pip install -e '.[test]'` | from PyPI, again whenever pyproject.toml changes; an editable install of this checkout into its own venv |
| `pdftotext` | `apt-get update` and `apt-get install -y poppler-utils` | needs root; the technology module reads the kit's process specification with it |

To use the library or run a command of the documents, activate the venv with `. build/venv/bin/activate`, after which `python3 -m russet.layout.build --list` and every other `python3 -m russet...` command runs in it, or call `build/venv/bin/python` directly. `make` and `make test` use the venv themselves.

| Command | What it does |
|---|---|
| `make` | sets up the venv and what else is missing, then builds the GDS and netlist of every test cell into `build/gds/`, the schematic netlists into `build/xschem/` and the model library into `build/models/` |
| `make test` | runs the tests (pytest) and then `signoff run signoff/lna.toml` whole |
| `bash .ci/run` | installs, builds, runs `make test`, prints `signoff/pending` and the time of each stage |

## 4 Sign-off

`signoff` is the project's sign-off tool and is needed to run `make test`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of the project until the LNA is built and meets its specification. The specification is `signoff/lna.limits.toml`, an unchanged copy of the locked specification, included by `signoff/lna.toml`.

`signoff/pending` is the one list of what is unmet or not built. Rows keyed `lna:...` are items that signoff judges. Rows keyed `unbuilt:...` are parts that signoff cannot see yet, such as a fault not yet planted, a cell not yet drawn or a hand-over view not yet written.

## 5 Faults

Two faults of the specification are planted now, each as a patch in `tests/faults/` that signoff applies to a copy of the project before `make gds`.

| Fault | Planted in | Must fail |
|---|---|---|
| cascode_gate_open | cascode_pair generator: the gate contacts of M2 are erased | lvs |
| metal_spacing_cut | row generator: the Metal1 gate strap is drawn 0.1 um from a diffusion strip | drc (M1.b) |

## 6 Layout

| Folder | Contents |
|---|---|
| russet/tech.py, russet/kit.py | layer numbers, rule values and metal stack of the kit, and device model values (rppd, cap_cmim corners) from its ngspice library |
| russet/design.py | reads designs/*.toml for the generators, schematics, models and hand analysis |
| russet/layout/ | the library's entry point, klayout.db generators of the primitives, the geometry of a winding, and the current path of each drawn winding |
| russet/models/ | the own lumped model of the spirals and the transformer, written as a SPICE library; partial inductance, the drawn-path figures, the fit to the grid, and the current-sheet estimate |
| russet/analysis/ | hand analysis, load synthesis, swarm refinement, the design point, and the readings and study of the spiral model |
| designs/ | design point of the LNA and sizes of the test cells |
| xschem/ | schematics of the cells |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, fault patches in tests/faults/ |
| doc/ | design review table and studies |
