# Critical charge of the spoke-gates cells

This study measures how much collected charge flips each node of each cell, on the netlist that `signoff extract` writes from the cell's layout, with the kit's models at the typical and slow corners. It answers whether a Schmitt-trigger output stage lowers the output node's critical charge at small drives on this process. The tables that CI makes are committed under `doc/seu/`, and those of the study, which `make study` makes outside CI, under `doc/seu/study/`.

## The strike source

A particle strike is modelled as a current pulse into the struck node,

    I(t) = Q / (ta - tb) * (exp(-t/ta) - exp(-t/tb))

which collects exactly Q. The constant tb sets the rise of the pulse (the time to establish the ionised track), and ta its decay (the time to collect the charge). Where ta equals tb the formula is 0/0, and the generator uses its limit Q t / ta^2 exp(-t/ta). This is the source of the Schmitt-trigger paper (Guazzelli et al., "Schmitt Trigger on Output Inverters of NCL Gates for Soft Error Hardening: is it Enough?", Section III), which names the two constants but gives no values for them.

`spoke_gates/seu/source.py` writes the pulse into the deck as a PWL with points tb/5 apart over the first 10 tb and ta/10 apart after that, up to the end of the window. ngspice takes every PWL point as a breakpoint, so the rise is resolved however coarse the rest of the run is, and a global maximum step of 10 ps serves the decay. The PWL values are written as multiples of the parameter `qfc`, so that a search changes the charge with `alterparam qfc=...` and `reset` without reloading the models.

| Constant | Value |
|---|---|
| ta (collection) | 200 ps |
| tb (track establishment) | 50 ps |

These constants were chosen for SG13G2 as follows.

- SG13G2 is a bulk process with 1.2 V core devices, with no buried oxide or epitaxial layer that would cut charge collection short. In bulk junctions the prompt drift collection is over within tens of picoseconds and the diffusion collection that follows lasts hundreds of picoseconds, so the pulse is given a rise in the tens and a decay in the hundreds of picoseconds.
- With ta = 200 ps the pulse lasts longer than the FO4 delay of every cell of the library (122 ps to 237 ps at the typical corner, in the section "Comparison with kit-built constructions" of the README), so the keeper and the output stage act while charge is still being collected. That is the regime in which the Sutherland keeper and the Schmitt stage differ.
- ta is 4 tb, the least ratio at which every setting of the study's sweep (ta halved or doubled, tb halved or doubled) keeps ta at least 2 tb. With ta halved to 100 ps, or tb doubled to 100 ps, the ratio is exactly 2.
- tb = 50 ps puts the PWL points 10 ps apart over the rise, the same as the maximum step. A strike run at tb = 5 ps needed a 1 ps step and took 1.94 s against 0.40 s (Design review, the finding on strike run time).

No heavy-ion or device-simulation data for SG13G2 were available for this study, so these constants are not measured for the kit. The study sweeps each constant from half to twice its value, and the section "Sweep of the source constants" shows how much each figure depends on them.

The generator refuses a tb longer than ta, and the testbench refuses ta below 2 tb. `tests/test_seu_source.py` checks the formula and its limit against hand calculations, the PWL spacing, and the charge that ngspice collects from the PWL, which must lie within 1% of Q at the nominal constants and at ta = tb. The sign-off bench `source` does the same into `spk_th22_su_1` and is held to the specification's `source_charge` row of at most 1% at both corners. In the `signoff run` of the clean-clone CI run of commit ac70fc2, 30 fC came back as 29.977 fC at the nominal constants (0.076%) and 29.900 fC at ta = tb = 200 ps (0.333%) at both corners. The small loss is the linear interpolation of the PWL between its points.

## The testbench

`python -m spoke_gates.seu` builds one bench per cell and corner on the extracted netlist:

| Part | Choice |
|---|---|
| Drivers | each input is driven from an ideal source through two kit `sg13g2_inv_1` |
| Load | Q drives four kit inverters of the cell's drive (`sg13g2_inv_1` at X1) |
| Nodes | every net of the extracted cell but VDD and VSS |
| Sense | from the diffusions on the node in the bench netlist: an n diffusion pulls the node down, a p diffusion pushes it up, and a node with both is struck both ways. Inputs touch only gates inside the cell, so they take both senses from the drains of their driving inverter |
| States | every input vector on which the cell holds, with Q at 0 and at 1 |
| Entry | from the reset vector, all inputs high and then the hold vector for Q = 1, or the hold vector's high inputs for Q = 0, then 2 ns of settling before the strike. A run with no charge in each state must hold to the end of the window, and it saves every node voltage 0.1 ns before its strike time |
| Start | each strike run starts from the saved voltages of its state with the inputs held at the hold vector, and strikes 0.1 ns after t = 0, so that the cell has settled exactly as long as in the entry |
| Upset | Q on the wrong side of VDD/2 at the end of a window of 20 ta after the strike, with the storage node `qb` agreeing |
| Search | one run at 30 fC, then bisection from 0 fC to 30 fC down to a bracket of 0.1 fC or less, 10 runs in all. In `make seu` the ends of the committed bracket are struck first (section "Tables from CI") |

Each search of one node in one state runs in one ngspice process in pipe mode, and each run changes the charge with `alterparam` and `reset`. The start voltages are a `.ic` for every node of the bench but the strike meter's node and the nodes that ideal sources hold (the supplies and the input sources). They come from the run with no charge in the same invocation as the strikes, so that signoff's extraction and every fault copy take their own, and the first run of each search lists the deck's nodes with `wrnodev` and fails when they are not the saved ones. The saved start skips the entry, which took 22% of a strike run's time points (1,445 against 1,126 at `set1` of `spk_th22_su_1` in A=1 B=0 Q=0).

The voltages are saved early, rather than the strike made late, because a node that is still settling moves the critical charge. The set-stack node `set1` of `spk_th23_su_1` in A=1 B=0 C=0 Q=0 moves it by 0.029 fC per ns of settling, and its critical charge lies 0.0004 fC below a point of the bisection's grid (17.05078 fC). A strike 0.1 ns after voltages saved at the entry's strike time moved its bracket one grid step up, and a strike at t = 0 moved it as well, by 0.0007 fC, because ngspice starts a transient at the release of the `.ic` clamps with steps of its own. With the voltages saved 0.1 ns early the critical charge there moves by about 0.00006 fC and stays 0.0003 fC below the grid point, so the bracket is the entry's, and every row of every CI table is the same from either start. A run fails the testbench when its log holds an ngspice error or a failed measure, because ngspice exits 0 after both. It also fails when it takes more than 3,000 accepted time points, when an input, Q or `qb` is more than 10% of VDD from the level of its state at the strike time, and when Q and `qb` disagree at the end of the window. The testbench also fails on a node with no diffusion in the bench, on a cell with no held state, and on a search that would pass the run ceiling of its cell and corner, which it prints before it starts. The ceiling is a run with no charge per state and 4 runs per search on average, so that `.ci/run` stays within the 60 minutes of the requirement on 2 cores even in its worst case (README, section "Critical charge"). Release 1 measured 1.5 to 2.6 runs per search.

`tests/test_seu_sim.py` checks the sense of a strike on a floating node of 2 fF with only an n diffusion, which 1 fC must pull down by 0.5 V, and with only a p diffusion, which it must push up by 0.5 V. The kit's device models add a little junction capacitance, so the steps measured are -0.46 V and +0.47 V. The same file checks one bisection against a linear sweep at 0.1 fC steps from 1 fC below to 1 fC above its result.

## Tables from CI

`make seu` strikes every cell into `build/seu/CELL.CORNER.csv` at the corners that CI strikes it (both corners for the release 1 cells, the typical corner for `spk_th33_su_1` and `spk_th23w2_su_1`), and `make views` copies the tables into `doc/seu/`. Each row gives a held state, a node, the sense of the strike, the critical charge (the upper end of the final bracket to 0.01 fC, or "above 30") and the exact ends of the bracket. A search is one node struck one way in one held state. The committed tables must equal the built ones in `signoff run`, so a change that moves a critical charge fails sign-off until the tables are committed again.

Each search of `make seu` first strikes the two ends of its row in the committed table: the upper end must upset and the lower end hold, or 30 fC must hold for a row listed above 30 fC. Both ends lie on the bisection's grid of 30/512 fC and the upset grows with the charge, so a confirmed row is the bracket that a bisection from 0 fC would give, in 2 runs (1 above 30 fC) where the bisection takes 10. A row whose ends do not confirm is searched in full from 30 fC, and takes the runs at its ends where the bisection meets them, in at most 12 runs. A table that is missing, has no header, or names another cell, corner or source constants seeds nothing, and a garbled or repeated row, or one whose ends are off the grid, seeds nothing for its search. The log of `make seu` prints how many searches each table seeded, how many confirmed, and each row that was searched with its bracket and runs. The study's searches are never seeded, because their continuation from 30 fC to 200 fC lies on another grid and their transient search starts from every run of the upset search.

In `signoff run`, one bench per cell strikes the cell again at the same corners on signoff's own extraction. It runs each held state with no charge and strikes every node at the ends of its bracket in the table that `make seu` built, where the upper end must upset and the lower end must not, or at 30 fC for a node listed above 30 fC, which must hold. That takes at most two runs per strike, and a row that does not hold fails the bench's `strike_table_CELL` row.

In the clean-clone CI run of commit f4037ae, only the storage node `qb` and the set-stack and reset-stack nodes upset below 30 fC. The inputs, Q and the keeper nodes held at 30 fC in every state at every corner struck, so the output node's critical charge is resolved only by the study's longer searches. The run ceilings below are those that `make seu` prints, and the runs and core-seconds of each cell are in the README, section "Critical charge".

| Cell | Corner | Searches | Run ceiling | Least upset charge |
|---|---|---|---|---|
| spk_th22_su_1 | typical | 48 | 196 | 17.17 fC, set1 down in A=1 B=0 Q=0 |
| spk_th22_vb_1 | typical | 48 | 196 | 15.59 fC, set_b down in A=0 B=1 Q=0 |
| spk_th22_su_st_1 | typical | 56 | 228 | 24.96 fC, set1 down in A=1 B=0 Q=0 |
| spk_th23_su_1 | typical | 108 | 438 | 14.59 fC, set2 down in A=0 B=1 C=0 Q=0 |
| spk_th33_su_1 | typical | 192 | 780 | 16.88 fC, qb down in A=0 B=1 C=1 Q=0 |
| spk_th23w2_su_1 | typical | 64 | 260 | 15.41 fC, set1 down in A=0 B=1 C=0 Q=0 |
| spk_th22_su_1 | slow | 48 | 196 | 12.07 fC, set1 down in A=1 B=0 Q=0 |
| spk_th22_vb_1 | slow | 48 | 196 | 11.19 fC, qb down in A=0 B=1 Q=0 |
| spk_th22_su_st_1 | slow | 56 | 228 | 17.99 fC, set1 down in A=1 B=0 Q=0 |
| spk_th23_su_1 | slow | 108 | 438 | 10.78 fC, set2 down in A=0 B=1 C=0 Q=0 |

## The study

`make study` runs outside CI. It strikes every cell of the library and the kit-built C-element at both corners with every search carried past 30 fC, which gives the slow-corner strikes of `spk_th33_su_1` and `spk_th23w2_su_1` that CI leaves out, sweeps the source constants on the plain and the Schmitt TH22, and measures the drive and hysteresis of each output stage. `make study-views` copies its tables into `doc/seu/study/`.

| Part | Cells | Corners | Searches |
|---|---|---|---|
| Critical and transient charge up to 200 fC | the six cells and the kit-built C-element | typical and slow | 1,144 |
| Sweep of ta and tb, four settings besides the nominal one | spk_th22_su_1 and spk_th22_su_st_1 | typical | 416 |
| Output-stage drive and hysteresis, one DC and one transient run each | the six cells | typical and slow | none |

A study search starts as the CI search does, at 30 fC, and bisects down to 0.1 fC when that run upsets, so its bracket below 30 fC is exactly the one in the CI table (`tests/test_seu_study.py::test_study_agrees_with_ci_below_30` compares the committed tables row by row). A search that holds at 30 fC goes on with a run at 200 fC and, where that upsets, bisects from 30 fC to 200 fC down to 0.1 fC, which is 12 runs with the one at 200 fC. A node that holds at 200 fC is given as above 200.

Every run also records the extremes of Q after the strike. The transient charge is the least charge that takes Q past VDD/2 at any time after the strike, whether or not the cell then flips. It is searched from the tightest bracket that the runs of the upset search left, in at most 7 more runs. Those runs reach 0.1 fC only from a bracket of 12.8 fC or less, and a bracket still wider than 0.1 fC after them is given by its two ends. A search therefore takes at most 20 runs, and the study fails when one would take more.

The kit-built C-element is the circuit that the customer builds today: `set_n` is the NAND of A and B (`sg13g2_nand2_1`), `hold_n` is the OAI21 of A, B and Q (`sg13g2_o21ai_1`), and Q is the NAND of `set_n` and `hold_n` (`sg13g2_nand2_1`). Each gate is its kit cell as `signoff extract` writes it. The bench gives it the drivers, the load of four `sg13g2_inv_1` and the held states of `spk_th22_su_1`, and takes `hold_n`, the inverse of Q in every held state, as its storage node. The nodes inside the kit cells are struck too, under their instance path (`xset.net1` is the stack node of the first NAND). The three gates are not placed and routed here, so `set_n`, `hold_n` and Q carry the capacitance of the kit cells but no wiring between them, which puts the critical charge of those nodes a little low against a placed version.

The tables of this study were made by `make study` on a clean clone of commit 53d9775, which took 1,312 s of wall time on this machine's 8 cores, 1,291 s of it in 8,941 strike runs. Each table names that commit in its third line. The study's searches now start from the saved voltages of their state, as the CI searches do (section "The testbench"), and its tables have not been made again since. Struck from the saved start at both ends of every upset and transient bracket of the typical tables of `spk_th22_su_1` and `spk_th22_su_st_1` at the nominal constants (86 runs on commit 81660e3), each end still upset, held, crossed or stayed short of VDD/2 as its table says. The Markdown tables below are printed by `python -m spoke_gates.seu report` from the committed tables, and `tests/test_seu_report.py` checks that this page holds each of them as printed.

## Critical charge by node class

Each entry is the least critical charge of a class of nodes over every node, strike sense and held state of the cell. The 30 fC columns answer the requirement as it is written, with the search ending at 30 fC, and come from the CI tables. For the kit-built C-element, and for `spk_th33_su_1` and `spk_th23w2_su_1` at the slow corner, where CI does not strike them, they come from the first part of the study's own searches. The 200 fC columns give the same classes with every search carried on to 200 fC. The storage node is `qb` in the library cells and `hold_n` in the kit-built C-element, the stack nodes lie between series devices, the keeper nodes are those of the keeper and its hold networks, and a gate output is `set_n` of the kit-built C-element.

| Cell | Node class | 30 fC typ | 200 fC typ | 30 fC slow | 200 fC slow |
|---|---|---|---|---|---|
| spk_th22_su_1 | input | above 30 | 77.48 | above 30 | 50.09 |
| spk_th22_su_1 | storage | 17.34 | 17.34 | 12.13 | 12.13 |
| spk_th22_su_1 | stack | 17.17 | 17.17 | 12.07 | 12.07 |
| spk_th22_su_1 | keeper | above 30 | 167.21 | above 30 | 122.72 |
| spk_th22_su_1 | Q | above 30 | 85.12 | above 30 | 60.96 |
| spk_th22_vb_1 | input | above 30 | 77.07 | above 30 | 49.59 |
| spk_th22_vb_1 | storage | 15.64 | 15.64 | 11.19 | 11.19 |
| spk_th22_vb_1 | stack | 15.59 | 15.59 | 11.25 | 11.25 |
| spk_th22_vb_1 | Q | above 30 | 94.33 | above 30 | 68.93 |
| spk_th22_su_st_1 | input | above 30 | 83.12 | above 30 | 54.90 |
| spk_th22_su_st_1 | storage | 25.31 | 25.31 | 18.28 | 18.28 |
| spk_th22_su_st_1 | stack | 24.96 | 24.96 | 17.99 | 17.99 |
| spk_th22_su_st_1 | keeper | above 30 | above 200 | above 30 | above 200 |
| spk_th22_su_st_1 | Schmitt | above 30 | above 200 | above 30 | above 200 |
| spk_th22_su_st_1 | Q | above 30 | 54.07 | above 30 | 40.38 |
| spk_th23_su_1 | input | above 30 | 85.12 | above 30 | 57.72 |
| spk_th23_su_1 | storage | 14.71 | 14.71 | 10.84 | 10.84 |
| spk_th23_su_1 | stack | 14.59 | 14.59 | 10.78 | 10.78 |
| spk_th23_su_1 | keeper | above 30 | 174.27 | above 30 | 127.37 |
| spk_th23_su_1 | Q | above 30 | 91.59 | above 30 | 67.10 |
| spk_th33_su_1 | input | above 30 | 82.05 | above 30 | 53.74 |
| spk_th33_su_1 | storage | 16.88 | 16.88 | 11.78 | 11.78 |
| spk_th33_su_1 | stack | 17.23 | 17.23 | 12.13 | 12.13 |
| spk_th33_su_1 | keeper | above 30 | 194.44 | above 30 | 144.72 |
| spk_th33_su_1 | Q | above 30 | 83.79 | above 30 | 59.80 |
| spk_th23w2_su_1 | input | above 30 | 82.54 | above 30 | 55.23 |
| spk_th23w2_su_1 | storage | 15.53 | 15.53 | 11.54 | 11.54 |
| spk_th23w2_su_1 | stack | 15.41 | 15.41 | 11.48 | 11.48 |
| spk_th23w2_su_1 | keeper | above 30 | 142.14 | above 30 | 131.85 |
| spk_th23w2_su_1 | Q | above 30 | 90.93 | above 30 | 66.69 |
| kit_c_element | input | above 30 | 81.96 | above 30 | 53.82 |
| kit_c_element | storage | above 30 | 52.99 | above 30 | 32.57 |
| kit_c_element | stack | above 30 | 53.49 | above 30 | 33.15 |
| kit_c_element | gate output | above 30 | 81.55 | above 30 | 52.16 |
| kit_c_element | Q | above 30 | 60.71 | above 30 | 39.63 |

In every library cell only the storage node and the stack nodes upset below 30 fC, and the least critical charge of the cell lies between 14.59 fC (`spk_th23_su_1`) and 24.96 fC (`spk_th22_su_st_1`) at the typical corner, and between 10.78 fC and 17.99 fC at the slow corner. The inputs need 77 fC to 85 fC at the typical corner and Q needs 54 fC to 94 fC. The kit-built C-element has no node below 30 fC at either corner. The TH33 and the TH23w2 fall within those ranges. The weakest node of `spk_th33_su_1` is `qb` struck down in A=0 B=1 C=1 Q=0 (16.88 fC at the typical corner), and that of `spk_th23w2_su_1` is its set-stack node `set1` struck down in A=0 B=1 C=0 Q=0 (15.41 fC).

## The output node

The table gives Q's critical charge and its transient charge in every held state, for the strike that pushes Q away from its level (down while Q is high, up while it is low). Two figures joined by "to" are the ends of a transient bracket that the 7 runs left wider than 0.1 fC.

| Cell | Held state | Strike | critical typ | transient typ | critical slow | transient slow |
|---|---|---|---|---|---|---|
| spk_th22_su_1 | A=0 B=1 Q=0 | up | 105.62 | 101.47 | 69.26 | 61.63 |
| spk_th22_su_1 | A=0 B=1 Q=1 | down | 85.12 | 76.90 | 60.96 | 49.92 to 50.09 |
| spk_th22_su_1 | A=1 B=0 Q=0 | up | 103.21 | 101.22 | 67.93 | 62.37 |
| spk_th22_su_1 | A=1 B=0 Q=1 | down | 87.61 | 77.23 | 62.87 | 49.76 to 49.92 |
| spk_th22_vb_1 | A=0 B=1 Q=0 | up | 114.34 | 104.29 | 75.82 | 61.88 to 62.21 |
| spk_th22_vb_1 | A=0 B=1 Q=1 | down | 94.33 | 78.64 to 78.81 | 68.93 | 50.25 to 50.42 |
| spk_th22_vb_1 | A=1 B=0 Q=0 | up | 115.66 | 105.04 to 105.70 | 77.23 | 62.54 to 62.87 |
| spk_th22_vb_1 | A=1 B=0 Q=1 | down | 96.32 | 78.97 to 79.14 | 70.67 | 50.25 to 50.42 |
| spk_th22_su_st_1 | A=0 B=1 Q=0 | up | 68.52 | 64.28 | 47.35 | 40.79 |
| spk_th22_su_st_1 | A=0 B=1 Q=1 | down | 54.07 | 47.10 to 47.27 | 40.38 | 31.83 |
| spk_th22_su_st_1 | A=1 B=0 Q=0 | up | 67.02 | 64.37 | 46.60 | 41.21 |
| spk_th22_su_st_1 | A=1 B=0 Q=1 | down | 55.23 | 47.10 to 47.27 | 41.29 | 31.83 |
| spk_th23_su_1 | A=0 B=0 C=1 Q=0 | up | 109.94 | 104.21 | 71.92 | 62.95 |
| spk_th23_su_1 | A=0 B=0 C=1 Q=1 | down | 91.59 | 78.31 | 67.10 | 50.75 to 50.92 |
| spk_th23_su_1 | A=0 B=1 C=0 Q=0 | up | 108.53 | 104.79 | 71.50 | 63.95 |
| spk_th23_su_1 | A=0 B=1 C=0 Q=1 | down | 94.33 | 78.31 to 78.48 | 69.10 | 50.59 to 50.75 |
| spk_th23_su_1 | A=1 B=0 C=0 Q=0 | up | 110.93 | 103.46 | 72.17 | 62.12 |
| spk_th23_su_1 | A=1 B=0 C=0 Q=1 | down | 96.32 | 78.48 to 78.64 | 70.59 | 50.59 to 50.75 |
| spk_th33_su_1 | A=0 B=0 C=1 Q=0 | up | 104.87 | 100.81 | 69.10 | 61.46 |
| spk_th33_su_1 | A=0 B=0 C=1 Q=1 | down | 83.87 | 77.07 | 59.88 | 50.09 to 50.25 |
| spk_th33_su_1 | A=0 B=1 C=0 Q=0 | up | 102.47 | 100.47 | 67.69 | 62.04 |
| spk_th33_su_1 | A=0 B=1 C=0 Q=1 | down | 83.79 | 77.07 | 59.80 | 50.09 to 50.25 |
| spk_th33_su_1 | A=0 B=1 C=1 Q=0 | up | 102.80 | 101.55 | 67.60 | 62.79 |
| spk_th33_su_1 | A=0 B=1 C=1 Q=1 | down | 84.79 | 76.65 | 60.71 | 49.76 to 49.92 |
| spk_th33_su_1 | A=1 B=0 C=0 Q=0 | up | 106.53 | 100.64 | 69.68 | 60.80 |
| spk_th33_su_1 | A=1 B=0 C=0 Q=1 | down | 86.36 | 77.40 | 61.71 | 49.92 to 50.09 |
| spk_th33_su_1 | A=1 B=0 C=1 Q=0 | up | 104.79 | 101.72 | 68.68 | 62.04 |
| spk_th33_su_1 | A=1 B=0 C=1 Q=1 | down | 89.60 | 77.15 | 64.20 | 49.42 to 49.59 |
| spk_th33_su_1 | A=1 B=1 C=0 Q=0 | up | 102.80 | 101.47 | 67.60 | 62.79 |
| spk_th33_su_1 | A=1 B=1 C=0 Q=1 | down | 87.44 | 76.98 | 62.87 | 49.59 to 49.76 |
| spk_th23w2_su_1 | A=0 B=0 C=1 Q=0 | up | 109.77 | 102.80 | 71.34 | 61.71 |
| spk_th23w2_su_1 | A=0 B=0 C=1 Q=1 | down | 90.93 | 77.98 | 66.69 | 50.42 to 50.59 |
| spk_th23w2_su_1 | A=0 B=1 C=0 Q=0 | up | 108.86 | 103.46 | 71.09 | 62.46 |
| spk_th23w2_su_1 | A=0 B=1 C=0 Q=1 | down | 93.83 | 77.98 to 78.14 | 68.68 | 50.25 to 50.42 |
| kit_c_element | A=0 B=1 Q=0 | up | 60.71 | 59.88 | 39.63 | 37.64 |
| kit_c_element | A=0 B=1 Q=1 | down | 75.32 | 74.58 | 50.25 | 48.59 |
| kit_c_element | A=1 B=0 Q=0 | up | 62.29 | 60.13 | 41.04 | 37.72 |
| kit_c_element | A=1 B=0 Q=1 | down | 75.32 | 74.66 | 50.34 | 48.59 |

The output stage of each cell drives Q as the next table gives. Q is held at VDD/2 by an ideal source while an ideal source holds QB at one rail and then the other, and the current into the Q source is the stage's pull-up (QB low) or pull-down (QB high) current. The hysteresis run sweeps QB from 0 V to VDD and back over 1 us each way with Q free and gives the QB levels at which Q crosses VDD/2. The plain inverter stages show 0.5 mV to 1.1 mV between the two levels, which is the lag of the sweep, not hysteresis. `spk_th22_su_1` drives Q with exactly the current of the kit's `sg13g2_inv_1`, whose devices have the same widths, within 2% at both corners (`tests/test_seu_study_sim.py::test_output_inverter_drives_as_the_kit_inverter`).

| Cell | Corner | Pull-down (uA) | Pull-up (uA) | QB where Q falls (V) | QB where Q rises (V) | Hysteresis (mV) |
|---|---|---|---|---|---|---|
| spk_th22_su_1 | typ_1p20V_25C | 253.3 | 193.6 | 0.6062 | 0.6056 | 0.5 |
| spk_th22_vb_1 | typ_1p20V_25C | 253.3 | 193.6 | 0.6062 | 0.6056 | 0.6 |
| spk_th22_su_st_1 | typ_1p20V_25C | 139.5 | 96.6 | 0.7451 | 0.4931 | 252.1 |
| spk_th23_su_1 | typ_1p20V_25C | 253.3 | 193.6 | 0.6062 | 0.6056 | 0.7 |
| spk_th33_su_1 | typ_1p20V_25C | 253.3 | 193.6 | 0.6062 | 0.6056 | 0.6 |
| spk_th23w2_su_1 | typ_1p20V_25C | 253.3 | 193.6 | 0.6062 | 0.6056 | 0.6 |
| spk_th22_su_1 | slow_1p08V_125C | 136.7 | 112.0 | 0.5458 | 0.5449 | 0.9 |
| spk_th22_vb_1 | slow_1p08V_125C | 136.7 | 112.0 | 0.5458 | 0.5449 | 0.9 |
| spk_th22_su_st_1 | slow_1p08V_125C | 75.7 | 55.6 | 0.6719 | 0.4451 | 226.8 |
| spk_th23_su_1 | slow_1p08V_125C | 136.7 | 112.0 | 0.5459 | 0.5448 | 1.1 |
| spk_th33_su_1 | slow_1p08V_125C | 136.7 | 112.0 | 0.5458 | 0.5449 | 0.9 |
| spk_th23w2_su_1 | slow_1p08V_125C | 136.7 | 112.0 | 0.5458 | 0.5449 | 0.9 |

## The answer on the Schmitt output stage

At X1, the Schmitt-trigger output stage lowers the output node's critical charge on this process. With the output inverter of `spk_th22_su_1` replaced by the Schmitt stage of the same device widths, which is the comparison of the Schmitt-trigger paper (Guazzelli et al., "Schmitt Trigger on Output Inverters of NCL Gates for Soft Error Hardening: is it Enough?", Section IV), Q struck down needs 54.07 fC and 55.23 fC instead of 85.12 fC and 87.61 fC at the typical corner, and 40.38 fC and 41.29 fC instead of 60.96 fC and 62.87 fC at the slow corner. Struck up, Q needs 68.52 fC and 67.02 fC instead of 105.62 fC and 103.21 fC at the typical corner, and 47.35 fC and 46.60 fC instead of 69.26 fC and 67.93 fC at the slow corner. That is 31% to 37% less in every state at both corners, and the transient charge falls by 34% to 39%. The same change raises the critical charge of the storage node from 17.34 fC to 25.31 fC and of the set-stack node from 17.17 fC to 24.96 fC at the typical corner, and that of the inputs from 77.48 fC to 83.12 fC. The output-node loss that the paper found at its smallest drives therefore appears here at X1, together with the gain at the inputs and internal nodes that the paper also found. Because the storage and stack nodes are the weakest nodes of both cells, the Schmitt cell's least critical charge is still the higher one, 24.96 fC against 17.17 fC at the typical corner.

The two stages do not give the same drive. At the same widths the Schmitt stage's series pairs give 55% of the inverter's pull-down current and 50% of its pull-up current at the typical corner, so this answer holds at equal device widths, and part of the loss may come from the weaker drive of Q rather than from the hysteresis. The comparison at equal output drive, `spk_th22_su_st_2` beside `spk_th22_su_1` with both loaded by four `sg13g2_inv_1`, follows with the release 2 drives and can give the opposite answer. It is a row of `signoff/pending` until then.

The paper's Table 1 (its X2 and X4 cells, on another bulk process) is context only. There the SU gate's output critical charge fell from 19.9 fC to 13.8 fC at X2 with the Schmitt stage, while its internal nodes rose from 8.5 fC to 13.8 fC. The figures here come from another process, another source and another pulse, and only the direction of each change is compared.

## Sweep of the source constants

The sweep repeats the study's searches on `spk_th22_su_1` and `spk_th22_su_st_1` at the typical corner with each constant halved and doubled. The table gives the least critical charge of Q and the least of all nodes, each with the node, sense and held state that gave it.

| Setting | ta (ps) | tb (ps) | spk_th22_su_1 Q | spk_th22_su_1 least | spk_th22_su_st_1 Q | spk_th22_su_st_1 least |
|---|---|---|---|---|---|---|
| nominal | 200 | 50 | 85.12 (Q down, A=0 B=1 Q=1) | 17.17 (set1 down, A=1 B=0 Q=0) | 54.07 (Q down, A=0 B=1 Q=1) | 24.96 (set1 down, A=1 B=0 Q=0) |
| ta halved | 100 | 50 | 63.62 (Q down, A=0 B=1 Q=1) | 12.89 (set1 down, A=1 B=0 Q=0) | 42.78 (Q down, A=0 B=1 Q=1) | 19.45 (set1 down, A=1 B=0 Q=0) |
| ta doubled | 400 | 50 | 126.46 (Q down, A=0 B=1 Q=1) | 25.37 (set1 down, A=1 B=0 Q=0) | 75.90 (Q down, A=0 B=1 Q=1) | 35.31 (set1 down, A=1 B=0 Q=0) |
| tb halved | 200 | 25 | 80.39 (Q down, A=0 B=1 Q=1) | 16.29 (set1 down, A=1 B=0 Q=0) | 52.08 (Q down, A=0 B=1 Q=1) | 24.08 (set1 down, A=1 B=0 Q=0) |
| tb doubled | 200 | 100 | 96.41 (Q down, A=0 B=1 Q=1) | 19.28 (set1 down, A=1 B=0 Q=0) | 59.22 (Q down, A=0 B=1 Q=1) | 27.30 (set1 down, A=1 B=0 Q=0) |

Every figure moves with the constants, ta most of all. Q's critical charge in `spk_th22_su_1` goes from 63.62 fC to 126.46 fC as ta goes from 100 ps to 400 ps, and the least critical charge of the cell from 12.89 fC to 25.37 fC, because a longer pulse delivers its charge more slowly against the same restoring current. Halving or doubling tb moves the figures by 3% to 13%. The answer does not move: in every setting the Schmitt cell's Q needs 60% to 67% of the plain cell's charge, and the set-stack node in A=1 B=0 Q=0 stays the weakest node of both cells. Absolute critical charges of this study therefore carry the uncertainty of ta, which is not measured for SG13G2, while the comparisons between cells do not.

## Node spacing

`make spacing`, part of `make` and so of CI, reads each cell's GDS, extracts its devices and nets with KLayout, and compares the extracted netlist with the cell's CDL. The cross-reference of that comparison gives every layout net its schematic name, because only the pins carry labels in the layout. For every pair of nodes that upset below 30 fC at either corner in the CI tables, it gives the least distance between the source and drain diffusions (Activ outside GatPoly) of the two nets. It fails when the comparison does not match, or when a sensitive node has no layout net or no diffusion. The report is committed as `doc/seu/spacing.csv` and compared with the one that each CI run builds.

| Cell | Node | Node | Distance (um) | First node, typ / slow (fC) | Second node, typ / slow (fC) |
|---|---|---|---|---|---|
| spk_th22_su_1 | qb | reset1 | 0.130 | 17.34 / 12.13 | 30.17 / 19.10 |
| spk_th22_su_1 | qb | set1 | 0.130 | 17.34 / 12.13 | 17.17 / 12.07 |
| spk_th22_su_1 | reset1 | set1 | 0.960 | 30.17 / 19.10 | 17.17 / 12.07 |
| spk_th22_vb_1 | qb | reset_a | 0.130 | 15.64 / 11.19 | 23.32 / 15.29 |
| spk_th22_vb_1 | qb | reset_b | 0.130 | 15.64 / 11.19 | 23.50 / 15.41 |
| spk_th22_vb_1 | qb | set_a | 0.130 | 15.64 / 11.19 | 15.70 / 11.31 |
| spk_th22_vb_1 | qb | set_b | 0.130 | 15.64 / 11.19 | 15.59 / 11.25 |
| spk_th22_vb_1 | reset_a | reset_b | 0.130 | 23.32 / 15.29 | 23.50 / 15.41 |
| spk_th22_vb_1 | reset_a | set_a | 1.840 | 23.32 / 15.29 | 15.70 / 11.31 |
| spk_th22_vb_1 | reset_a | set_b | 1.984 | 23.32 / 15.29 | 15.59 / 11.25 |
| spk_th22_vb_1 | reset_b | set_a | 1.984 | 23.50 / 15.41 | 15.70 / 11.31 |
| spk_th22_vb_1 | reset_b | set_b | 1.840 | 23.50 / 15.41 | 15.59 / 11.25 |
| spk_th22_vb_1 | set_a | set_b | 0.130 | 15.70 / 11.31 | 15.59 / 11.25 |
| spk_th22_su_st_1 | qb | reset1 | 0.130 | 25.31 / 18.28 | 41.04 / 26.72 |
| spk_th22_su_st_1 | qb | set1 | 0.130 | 25.31 / 18.28 | 24.96 / 17.99 |
| spk_th22_su_st_1 | reset1 | set1 | 0.960 | 41.04 / 26.72 | 24.96 / 17.99 |
| spk_th23_su_1 | qb | reset1 | 0.640 | 14.71 / 10.84 | 34.15 / 22.62 |
| spk_th23_su_1 | qb | reset2 | 0.130 | 14.71 / 10.84 | 31.49 / 20.33 |
| spk_th23_su_1 | qb | set1 | 0.130 | 14.71 / 10.84 | 17.05 / 12.89 |
| spk_th23_su_1 | qb | set2 | 0.130 | 14.71 / 10.84 | 14.59 / 10.78 |
| spk_th23_su_1 | reset1 | reset2 | 0.130 | 34.15 / 22.62 | 31.49 / 20.33 |
| spk_th23_su_1 | reset1 | set1 | 2.014 | 34.15 / 22.62 | 17.05 / 12.89 |
| spk_th23_su_1 | reset1 | set2 | 3.854 | 34.15 / 22.62 | 14.59 / 10.78 |
| spk_th23_su_1 | reset2 | set1 | 1.607 | 31.49 / 20.33 | 17.05 / 12.89 |
| spk_th23_su_1 | reset2 | set2 | 3.368 | 31.49 / 20.33 | 14.59 / 10.78 |
| spk_th23_su_1 | set1 | set2 | 0.640 | 17.05 / 12.89 | 14.59 / 10.78 |
| spk_th33_su_1 | qb | set1 | 0.130 | 16.88 / 11.78 | 17.23 / 12.13 |
| spk_th33_su_1 | qb | set2 | 0.640 | 16.88 / 11.78 | 18.81 / 13.54 |
| spk_th33_su_1 | set1 | set2 | 0.130 | 17.23 / 12.13 | 18.81 / 13.54 |
| spk_th23w2_su_1 | qb | set1 | 0.130 | 15.53 / 11.54 | 15.41 / 11.48 |

Most sensitive pairs are neighbouring diffusions across one gate, 0.130 um apart (the gate length): `qb` and the set-stack node across the A gate of the set stack, and `qb` and the reset-stack node across the A gate of the reset stack, so a single strike near that gate can charge both nodes at once. Such a strike would push both toward the same flip (the set-stack node down and `qb` down in A=1 B=0 Q=0), so a charge shared between them is at least as harmful as one collected by either node. The set-stack and reset-stack nodes of the Sutherland cells lie 0.960 um apart across the gap between the two rows. `tests/test_seu_spacing.py` checks the `qb` to `set1` distance (one gate length), `reset1` to `set1` (the gap between the stack rows) and `keep_n` to `set1` (the keeper gate, a contacted `qb` region and the A gate) of `spk_th22_su_1` against values worked out from the PCell's rules, and the measurement itself on two rectangles at known distances.

## Comparison with the kit-built C-element

The kit-built C-element upsets at no node below 30 fC. Its weakest node is `hold_n` struck up in A=0 B=1 Q=1, at 52.99 fC at the typical corner and 32.57 fC at the slow corner, against 17.17 fC and 12.07 fC for the set-stack node of `spk_th22_su_1`. Its internal nodes are the outputs of full-strength kit gates, whereas the storage node of a weak-keeper C-element is held by minimum-width keeper devices. Its output node is weaker than that of `spk_th22_su_1` (60.71 fC struck up and 75.32 fC struck down at the typical corner, against 103.21 fC and 85.12 fC), because Q is itself part of that circuit's feedback loop, so a dip on Q reaches `hold_n` through one full-strength gate, and Q is held low through two NMOS in series. The kit-built circuit takes 23.59 um2 in 13 sites against 14.515 um2 in 8 sites for `spk_th22_su_1`, and STA sees a combinational loop through it. The three TH22 cells therefore give up 28 fC to 37 fC of the least critical charge of the circuit that they replace at the typical corner, in exchange for area and a state that STA can see. On charge alone the library's cells do not win.

## Critical charge of every node

Each entry gives the critical charge at the typical corner and then at the slow corner, in fC, with every search carried on to 200 fC. A dash means no upset up to 200 fC, which is always the case for a strike that pushes a node toward its held level.

### spk_th22_su_1

| Node | Strike | A=0 B=1 Q=0 | A=0 B=1 Q=1 | A=1 B=0 Q=0 | A=1 B=0 Q=1 |
|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | 79.6 / 51.3 |
| A | up | 98.5 / 58.9 | - / - | - / - | - / - |
| B | down | - / - | 77.5 / 50.1 | - / - | - / - |
| B | up | - / - | - / - | 97.1 / 58.1 | - / - |
| Q | down | - / - | 85.1 / 61.0 | - / - | 87.6 / 62.9 |
| Q | up | 105.6 / 69.3 | - / - | 103.2 / 67.9 | - / - |
| keep_n | down | 171.7 / 128.9 | - / - | 167.2 / 122.7 | - / - |
| keep_p | up | - / - | - / - | - / - | - / - |
| qb | down | 18.2 / 12.9 | - / - | 17.3 / 12.1 | - / - |
| qb | up | - / - | 30.4 / 19.2 | - / - | 31.2 / 19.9 |
| reset1 | up | - / - | 30.2 / 19.1 | - / - | - / 151.5 |
| set1 | down | - / 167.5 | - / - | 17.2 / 12.1 | - / - |

### spk_th22_vb_1

| Node | Strike | A=0 B=1 Q=0 | A=0 B=1 Q=1 | A=1 B=0 Q=0 | A=1 B=0 Q=1 |
|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | 77.1 / 49.6 |
| A | up | 96.2 / 57.4 | - / - | - / - | - / - |
| B | down | - / - | 77.1 / 49.6 | - / - | - / - |
| B | up | - / - | - / - | 96.2 / 57.5 | - / - |
| Q | down | - / - | 94.3 / 68.9 | - / - | 96.3 / 70.7 |
| Q | up | 114.3 / 75.8 | - / - | 115.7 / 77.2 | - / - |
| qb | down | 15.6 / 11.2 | - / - | 15.8 / 11.3 | - / - |
| qb | up | - / - | 23.4 / 15.2 | - / - | 23.6 / 15.4 |
| reset_a | up | - / - | 23.3 / 15.3 | - / - | 115.4 / 82.5 |
| reset_b | up | - / - | 114.9 / 82.0 | - / - | 23.5 / 15.4 |
| set_a | down | 136.2 / 92.3 | - / - | 15.7 / 11.3 | - / - |
| set_b | down | 15.6 / 11.2 | - / - | 136.3 / 92.4 | - / - |

### spk_th22_su_st_1

| Node | Strike | A=0 B=1 Q=0 | A=0 B=1 Q=1 | A=1 B=0 Q=0 | A=1 B=0 Q=1 |
|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | 85.1 / 55.6 |
| A | up | 103.3 / 62.5 | - / - | - / - | - / - |
| B | down | - / - | 83.1 / 54.9 | - / - | - / - |
| B | up | - / - | - / - | 101.6 / 61.6 | - / - |
| Q | down | - / - | 54.1 / 40.4 | - / - | 55.2 / 41.3 |
| Q | up | 68.5 / 47.3 | - / - | 67.0 / 46.6 | - / - |
| keep_n | down | - / - | - / - | - / - | - / - |
| keep_p | up | - / - | - / - | - / - | - / - |
| qb | down | 25.7 / 18.6 | - / - | 25.3 / 18.3 | - / - |
| qb | up | - / - | 41.7 / 27.2 | - / - | 41.6 / 27.1 |
| reset1 | up | - / - | 41.0 / 26.7 | - / - | - / 188.0 |
| schmitt_n | down | - / - | - / - | - / - | - / - |
| schmitt_p | up | - / - | - / - | - / - | - / - |
| set1 | down | - / 195.4 | - / - | 25.0 / 18.0 | - / - |

### spk_th23_su_1

| Node | Strike | A=0 B=0 C=1 Q=0 | A=0 B=0 C=1 Q=1 | A=0 B=1 C=0 Q=0 | A=0 B=1 C=0 Q=1 | A=1 B=0 C=0 Q=0 | A=1 B=0 C=0 Q=1 |
|---|---|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | - / - | - / - | 85.1 / 57.7 |
| A | up | 100.6 / 60.8 | - / - | 99.9 / 60.3 | - / - | - / - | - / - |
| B | down | - / - | - / - | - / - | 88.4 / 59.1 | - / - | - / - |
| B | up | 103.1 / 63.0 | - / - | - / - | - / - | 102.5 / 62.5 | - / - |
| C | down | - / - | 86.6 / 58.4 | - / - | - / - | - / - | - / - |
| C | up | - / - | - / - | 101.2 / 61.9 | - / - | 103.5 / 63.5 | - / - |
| Q | down | - / - | 91.6 / 67.1 | - / - | 94.3 / 69.1 | - / - | 96.3 / 70.6 |
| Q | up | 109.9 / 71.9 | - / - | 108.5 / 71.5 | - / - | 110.9 / 72.2 | - / - |
| hold0_1 | up | - / - | - / - | - / - | - / - | - / - | - / - |
| hold0_2 | up | - / - | - / - | - / - | - / - | - / - | - / - |
| keep_n | down | 179.9 / 133.5 | - / - | 174.3 / 127.4 | - / - | 187.1 / 142.9 | - / - |
| keep_p | up | - / - | 191.2 / - | - / - | - / - | - / - | - / - |
| qb | down | 15.5 / 11.5 | - / - | 14.7 / 10.8 | - / - | 17.1 / 12.9 | - / - |
| qb | up | - / - | 31.7 / 20.4 | - / - | 32.6 / 21.1 | - / - | 34.0 / 22.3 |
| reset1 | up | - / - | - / 151.4 | - / - | - / - | - / - | 34.2 / 22.6 |
| reset2 | up | - / - | 31.5 / 20.3 | - / - | 125.9 / 93.4 | - / - | 34.2 / 22.7 |
| set1 | down | - / 179.2 | - / - | - / 174.8 | - / - | 17.1 / 12.9 | - / - |
| set2 | down | - / 166.9 | - / - | 14.6 / 10.8 | - / - | 31.5 / 24.1 | - / - |

### spk_th33_su_1

| Node | Strike | A=0 B=0 C=1 Q=0 | A=0 B=0 C=1 Q=1 | A=0 B=1 C=0 Q=0 | A=0 B=1 C=0 Q=1 | A=0 B=1 C=1 Q=0 | A=0 B=1 C=1 Q=1 | A=1 B=0 C=0 Q=0 | A=1 B=0 C=0 Q=1 | A=1 B=0 C=1 Q=0 | A=1 B=0 C=1 Q=1 | A=1 B=1 C=0 Q=0 | A=1 B=1 C=0 Q=1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | - / - | - / - | - / - | - / - | 82.0 / 54.7 | - / - | - / - | - / - | - / - |
| A | up | - / - | - / - | - / - | - / - | 98.7 / 59.3 | - / - | - / - | - / - | - / - | - / - | - / - | - / - |
| B | down | - / - | - / - | - / - | 82.3 / 53.7 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - |
| B | up | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | 99.4 / 60.2 | - / - | - / - | - / - |
| C | down | - / - | 82.6 / 54.5 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - |
| C | up | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | 99.2 / 59.8 | - / - |
| Q | down | - / - | 83.9 / 59.9 | - / - | 83.8 / 59.8 | - / - | 84.8 / 60.7 | - / - | 86.4 / 61.7 | - / - | 89.6 / 64.2 | - / - | 87.4 / 62.9 |
| Q | up | 104.9 / 69.1 | - / - | 102.5 / 67.7 | - / - | 102.8 / 67.6 | - / - | 106.5 / 69.7 | - / - | 104.8 / 68.7 | - / - | 102.8 / 67.6 | - / - |
| keep_n | down | - / 154.8 | - / - | 194.4 / 144.7 | - / - | - / - | - / - | - / 168.0 | - / - | - / - | - / - | - / - | - / - |
| keep_p | up | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - | - / - |
| qb | down | 21.9 / 15.2 | - / - | 20.6 / 14.1 | - / - | 16.9 / 11.8 | - / - | 23.6 / 16.6 | - / - | 18.8 / 13.4 | - / - | 17.4 / 12.2 | - / - |
| qb | up | - / - | 30.4 / 19.2 | - / - | 29.8 / 18.8 | - / - | 37.2 / 22.9 | - / - | 32.0 / 20.5 | - / - | 40.5 / 25.6 | - / - | 38.6 / 24.1 |
| reset1 | up | - / - | 199.9 / 143.6 | - / - | - / 183.5 | - / - | - / - | - / - | 32.1 / 20.8 | - / - | 80.1 / 60.6 | - / - | 106.0 / 121.7 |
| reset2 | up | - / - | 30.2 / 19.1 | - / - | 118.2 / 83.7 | - / - | 69.5 / 46.9 | - / - | 32.2 / 20.9 | - / - | 40.3 / 25.5 | - / - | 62.2 / 45.4 |
| set1 | down | 38.5 / 28.4 | - / - | 38.1 / 26.6 | - / - | 156.8 / 107.7 | - / - | 23.5 / 16.5 | - / - | 18.9 / 13.6 | - / - | 17.2 / 12.1 | - / - |
| set2 | down | 47.3 / 34.9 | - / - | - / - | - / - | - / 170.6 | - / - | 45.3 / 33.2 | - / - | 18.8 / 13.5 | - / - | - / 165.7 | - / - |

### spk_th23w2_su_1

| Node | Strike | A=0 B=0 C=1 Q=0 | A=0 B=0 C=1 Q=1 | A=0 B=1 C=0 Q=0 | A=0 B=1 C=0 Q=1 |
|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | - / - |
| A | up | 97.2 / 57.9 | - / - | 97.3 / 57.9 | - / - |
| B | down | - / - | - / - | - / - | 85.1 / 56.8 |
| B | up | 100.6 / 60.5 | - / - | - / - | - / - |
| C | down | - / - | 82.5 / 55.2 | - / - | - / - |
| C | up | - / - | - / - | 99.0 / 59.6 | - / - |
| Q | down | - / - | 90.9 / 66.7 | - / - | 93.8 / 68.7 |
| Q | up | 109.8 / 71.3 | - / - | 108.9 / 71.1 | - / - |
| hold0 | up | - / - | - / - | - / - | - / - |
| keep_n | down | 182.3 / 136.4 | - / - | 178.1 / 131.9 | - / - |
| keep_p | up | - / - | 142.1 / - | - / - | 157.7 / - |
| qb | down | 16.2 / 12.1 | - / - | 15.5 / 11.5 | - / - |
| qb | up | - / - | 31.5 / 20.2 | - / - | 32.7 / 21.3 |
| reset1 | up | - / - | 31.7 / 20.6 | - / - | 32.6 / 21.2 |
| reset2 | up | - / - | 31.6 / 20.4 | - / - | - / 158.4 |
| set1 | down | - / 168.8 | - / - | 15.4 / 11.5 | - / - |

### kit_c_element

| Node | Strike | A=0 B=1 Q=0 | A=0 B=1 Q=1 | A=1 B=0 Q=0 | A=1 B=0 Q=1 |
|---|---|---|---|---|---|
| A | down | - / - | - / - | - / - | 82.0 / 53.8 |
| A | up | 102.0 / 62.1 | - / - | - / - | - / - |
| B | down | - / - | 83.3 / 54.3 | - / - | - / - |
| B | up | - / - | - / - | 101.6 / 62.2 | - / - |
| Q | down | - / - | 75.3 / 50.3 | - / - | 75.3 / 50.3 |
| Q | up | 60.7 / 39.6 | - / - | 62.3 / 41.0 | - / - |
| hold_n | down | 56.6 / 37.6 | - / - | 58.3 / 39.0 | - / - |
| hold_n | up | - / - | 53.0 / 32.6 | - / - | 54.1 / 33.6 |
| set_n | down | 81.5 / 52.2 | - / - | 83.5 / 53.9 | - / - |
| set_n | up | - / - | - / - | - / - | - / - |
| xhold.net1 | down | - / - | - / - | - / - | - / - |
| xhold.net14 | up | - / - | - / - | - / - | 53.5 / 33.2 |
| xout.net1 | down | - / - | 74.7 / 49.9 | - / - | 74.8 / 50.0 |
| xset.net1 | down | - / - | - / - | 82.4 / 52.9 | - / - |

