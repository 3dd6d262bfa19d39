# spoke-gates

spoke-gates is a library of state-holding asynchronous cells for the IHP SG13G2 kit: C-elements and NCL threshold gates with hysteresis, an H-trigger, and later a mutex and a four-phase latch controller. Every cell is drawn by a KLayout PCell written in Python, sits in the kit's 3.78 um row on the 0.48 um CoreSite, and abuts `sg13g2_stdcell`. It uses `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

You place a library cell where you would otherwise build a C-element from kit gates with a feedback wire. The cell holds its state in its own keeper, so static timing sees no combinational loop.

## Cells

| Cell | Function | Topology | Output stage | Transistors | Width | Area |
|---|---|---|---|---|---|---|
| spk_th22_su_1 | 2-input C-element (TH22) | Sutherland static | inverter | 12 | 3.84 um (8 sites) | 14.52 um2 |

For comparison, the C-element that is built today from `sg13g2_nand2_1`, `sg13g2_o21ai_1` and `sg13g2_nand2_1` with Q fed back takes 23.59 um2 in 13 sites. The area of spk_th22_su_1 is the figure `spk_th22_su_1.area_um2` of `signoff run signoff/spoke_gates.toml`.

The other cells of the plan (the van Berkel and Schmitt-output TH22, TH23, TH23w2, TH33, the TH22 with reset, the H-trigger, the X2 drives, the mutex and the latch controller) are not drawn yet. Each is a row of `signoff/pending`.

### spk_th22_su_1

Q rises when A and B are both high, falls when both are low, and holds otherwise. The set network (NMOS, A and B in series) and the reset network (PMOS, A and B in series) drive the internal node QB, which an inverter turns into Q. A keeper inverter from Q holds QB. Its pull-down is gated by A or B high (HOLD1) and its pull-up by A or B low (HOLD0), so the keeper never fights a switching stack.

| Port | Direction | Description |
|---|---|---|
| A | input | data input |
| B | input | data input |
| Q | output | C-element output |
| VDD | supply | 1.2 V |
| VSS | ground | |

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| output inverter | 0.74 / 0.13 | 1.12 / 0.13 |
| set and reset stacks, each device | 0.74 / 0.13 | 1.12 / 0.13 |
| keeper and hold devices | 0.42 / 0.13 | 0.42 / 0.13 |

The NMOS and PMOS rows are each one unbroken diffusion strip with the gate columns QB, B, A, Q, A, B from the left, and every gate is a straight poly column shared by both rows. The keeper devices are narrow, so each keeper diffusion and the keeper gate carry exactly one contact. QB crosses between the rows on a short Metal2 strap, which lets Q, A and B run underneath on Metal1. The LEF covers that strap with an obstruction, and every pin is on Metal1.

## Setting up and running

You need the SG13G2 kit under `PDK_ROOT`, Python 3 with venv, GNU make, Icarus Verilog, and the `signoff` command, which is installed on the machine and is the project's sign-off tool. The build sets `PDK=ihp-sg13g2` itself, because the machine's default PDK variable names another kit.

| Command | What it does |
|---|---|
| `make` | creates `.venv` (klayout 0.30.12 and pytest from PyPI), draws every cell of the catalogue into `build/gds/`, and writes its LEF into `build/lef/` |
| `make check` | runs the tests (`pytest`) and `signoff run signoff/spoke_gates.toml` on what `make` built |
| `make views` | copies the built LEF files into `lef/` when you mean to commit them |

`make` writes only under `build/`. Run `make views` and commit the result whenever a layout changes, because sign-off compares every committed view with the one just built. CI runs `.ci/run`, which installs the packages it uses, runs `make` and `make check`, and prints `signoff/pending`.

## Sign-off

`signoff run signoff/spoke_gates.toml` judges the library, and only a last line of SIGNOFF PASS means that it is signed off. The configuration is `signoff/spoke_gates.toml`, which includes the locked specification `signoff/spoke_gates.limits.toml` (corners `typ_1p20V_25C` and `slow_1p08V_125C`, and the `source_charge` row of the charge-injection source).

Every check that does not pass yet and every cell, view, fault and study that is not built yet has a row in `signoff/pending`. Until that list is empty the run ends SIGNOFF OPEN. At present spk_th22_su_1 passes drc, abutment, lvs, pex, lef, original, logic and rebuilt, and the fault `stale_view` (a pin of the committed LEF moved by `tests/faults/stale_view.patch`) is caught by rebuilt. Liberty, the routed block and the charge-injection testbench are open.

A cell enters `signoff/spoke_gates.toml` only once its drawn checks pass, because a new failing check would need a pending row that the locked list does not hold.

## Row rules

These values were measured from `sg13g2_stdcell.gds` and are confirmed by `tests/test_row_rules.py` on `sg13g2_inv_1`, `sg13g2_nand2_1`, `sg13g2_a21oi_1` and `sg13g2_dlhq_1`. The draw step holds every library cell to them.

| Rule | Value |
|---|---|
| Row height, site | 3.78 um, 0.48 um (CoreSite) |
| Cell boundary | prBoundary (189/4) from (0, 0) to (width, 3.78) |
| Metal1 rails | 0.44 um wide, centred on y = 0 and y = 3.78, full cell width |
| Substrate and well ties | Activ strips 0.30 um high centred under both rails, full width, Cont at a 0.48 um pitch from x = 0.16 um |
| pSD over the substrate tie | from y = -0.18 um to 0.18 um, 0.07 um past each side, none over the well tie |
| NWell | from y = 1.75 um to 4.17 um, at least 0.24 um past each side |
| pSD over the PMOS | from y = 1.76 um to 3.60 um, 0.07 um past each side |
| Pins | Metal1 on the pin purpose (8/2) with a label on 8/25, each signal pin holding the Metal1 of a Via1_XX or Via1_YY at one or more points of the 0.48 um by 0.42 um grid |
| Device widths | NMOS gates from y = 0.48 um, at most 0.96 um wide; PMOS gates up to y = 3.30 um, at most 1.24 um wide |

The NWell of `sg13g2_dlhq_1` reaches 0.25 um and 0.30 um past its sides, so the rule is a least reach. The library's cells draw exactly 0.24 um. Every cell carries its own ties, as the kit's cells do, so no tap cell is needed.

## Source tree

| Path | Contents |
|---|---|
| `spoke_gates/tech.py` | layers, row rules and design-rule values, each named by its kit rule |
| `spoke_gates/primitives.py` | PCells `MosStack`, `ContactRow` and `Tie`, each with a parameter check |
| `spoke_gates/gates.py` | parameter check, truth table and layout of the threshold gate |
| `spoke_gates/library.py` | loads the kit's `SG13_dev` and registers the library `SpokeGates` with the PCell `ThresholdGate` |
| `spoke_gates/catalog.py` | the list of cells and their PCell parameters |
| `spoke_gates/draw.py` | draws flat cells, refusing PCell errors, empty cells, a device count other than the CDL's and broken row rules |
| `spoke_gates/lef.py` | writes a cell's LEF from its GDS and CDL |
| `spoke_gates/rowrules.py` | measures a cell against the row rules |
| `cells/` | hand-written CDL netlists |
| `verilog/` | behavioural models |
| `lef/` | committed LEF, generated by `spoke_gates/lef.py` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, `tests/cases/` for inputs the project writes, `tests/fixtures/` for files from elsewhere, `tests/faults/` for planted faults |
| `doc/design_review.rst` | the review of the plan and what covers each finding |

## Using the PCells in KLayout

The PCells load in a KLayout session with technology sg13g2 beside the kit's `SG13_dev`. Start KLayout with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, make sure `spoke_gates` is importable by KLayout's Python, and run `import spoke_gates.library; spoke_gates.library.load()` in the macro console. The library `SpokeGates` then offers `ThresholdGate`, `MosStack`, `ContactRow` and `Tie`. `ThresholdGate` refuses a threshold below 1 or above the weight sum, a weight below 1, and any parameter set with no hold vector, and names any valid set that it does not draw yet.
