# Critical charge of the spoke-gates cells

This study measures how much collected charge flips each node of each cell, on the netlist that `signoff extract` writes from the cell's layout, with the kit's models at the typical and slow corners. The testbench and its source are described here. The critical-charge tables that CI makes are committed under `doc/seu/`, and the comparison with the kit-built C-element, the node spacing and the answer on the Schmitt output stage follow with the study.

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
- With ta = 200 ps the pulse lasts longer than the FO4 delay of every cell of the library (122 ps to 237 ps at the typical corner, in the section "Comparison with the kit-built C-element" of the README), so the keeper and the output stage act while charge is still being collected. That is the regime in which the Sutherland keeper and the Schmitt stage differ.
- ta is 4 tb, the least ratio at which every setting of the study's sweep (ta halved or doubled, tb halved or doubled) keeps ta at least 2 tb. With ta halved to 100 ps, or tb doubled to 100 ps, the ratio is exactly 2.
- tb = 50 ps puts the PWL points 10 ps apart over the rise, the same as the maximum step. A strike run at tb = 5 ps needed a 1 ps step and took 1.94 s against 0.40 s (Design review, the finding on strike run time).

No heavy-ion or device-simulation data for SG13G2 were available for this study, so these constants are not measured for the kit. The study will sweep each constant from half to twice its value to show how much each critical charge depends on them, and that sweep is not run yet.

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
| Entry | from the reset vector, all inputs high and then the hold vector for Q = 1, or the hold vector's high inputs for Q = 0, then 2 ns of settling before the strike. A run with no charge in each state must hold to the end of the window |
| Upset | Q on the wrong side of VDD/2 at the end of a window of 20 ta after the strike, with the storage node `qb` agreeing |
| Search | one run at 30 fC, then bisection from 0 fC to 30 fC down to a bracket of 0.1 fC or less, 10 runs in all |

Each search of one node in one state runs in one ngspice process in pipe mode, and each run changes the charge with `alterparam` and `reset`. A run fails the testbench when its log holds an ngspice error or a failed measure, because ngspice exits 0 after both. It also fails when it takes more than 3,000 accepted time points, when an input, Q or `qb` is more than 10% of VDD from the level of its state at the strike time, and when Q and `qb` disagree at the end of the window. The testbench also fails on a node with no diffusion in the bench, on a cell with no held state, and on a search that would pass the run ceiling of its cell and corner, which it prints before it starts. The ceiling is a run with no charge per state and 8 runs per search on average, so that `.ci/run` stays within 45 minutes on 2 cores even in its worst case (README, section "Critical charge").

`tests/test_seu_sim.py` checks the sense of a strike on a floating node of 2 fF with only an n diffusion, which 1 fC must pull down by 0.5 V, and with only a p diffusion, which it must push up by 0.5 V. The kit's device models add a little junction capacitance, so the steps measured are -0.46 V and +0.47 V. The same file checks one bisection against a linear sweep at 0.1 fC steps from 1 fC below to 1 fC above its result.

## Tables from CI

`make seu` strikes every cell at both corners into `build/seu/CELL.CORNER.csv`, and `make views` copies the tables into `doc/seu/`. Each row gives a held state, a node, the sense of the strike, the critical charge (the upper end of the final bracket to 0.01 fC, or "above 30"), the exact ends of the bracket and the runs that the search took. A search is one node struck one way in one held state. The committed tables must equal the built ones in `signoff run`, so a change that moves a critical charge fails sign-off until the tables are committed again.

In `signoff run`, one bench per cell strikes the cell again at both corners on signoff's own extraction. It runs each held state with no charge and strikes every node at the ends of its bracket in the table that `make seu` built, where the upper end must upset and the lower end must not, or at 30 fC for a node listed above 30 fC, which must hold. That takes at most two runs per strike where the search took up to 10, and a row that does not hold fails the bench's `strike_table_CELL` row.

In the clean-clone CI run of commit ac70fc2, only the storage node `qb` and the set-stack and reset-stack nodes upset below 30 fC. The inputs, Q and the keeper nodes held at 30 fC in every state at both corners, so the output node's critical charge is not resolved by this search. The runs below are those of `make seu` in that run, and the same in the run of commit fe508ab, which printed the run ceilings given here.

| Cell | Corner | Searches | Runs | Run ceiling | Least upset charge |
|---|---|---|---|---|---|
| spk_th22_su_1 | typical | 48 | 79 | 388 | 17.17 fC, set1 down in A=1 B=0 Q=0 |
| spk_th22_vb_1 | typical | 48 | 124 | 388 | 15.59 fC, set_b down in A=0 B=1 Q=0 |
| spk_th22_su_st_1 | typical | 56 | 87 | 452 | 24.96 fC, set1 down in A=1 B=0 Q=0 |
| spk_th23_su_1 | typical | 108 | 159 | 870 | 14.59 fC, set2 down in A=0 B=1 C=0 Q=0 |
| spk_th22_su_1 | slow | 48 | 106 | 388 | 12.07 fC, set1 down in A=1 B=0 Q=0 |
| spk_th22_vb_1 | slow | 48 | 124 | 388 | 11.19 fC, qb down in A=0 B=1 Q=0 |
| spk_th22_su_st_1 | slow | 56 | 114 | 452 | 17.99 fC, set1 down in A=1 B=0 Q=0 |
| spk_th23_su_1 | slow | 108 | 222 | 870 | 10.78 fC, set2 down in A=0 B=1 C=0 Q=0 |
