# spoke-gates

spoke-gates is a library of state-holding asynchronous cells for the IHP SG13G2 kit: C-elements and NCL threshold gates with hysteresis, an H-trigger, and later a mutex and a four-phase latch controller. Every cell is drawn by a KLayout PCell written in Python, sits in the kit's 3.78 um row on the 0.48 um CoreSite, and abuts `sg13g2_stdcell`. It uses `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

You place a library cell where you would otherwise build a C-element from kit gates with a feedback wire. The cell holds its state in its own keeper, so static timing sees no combinational loop.

## Cells

| Cell | Function | Topology | Output stage | Transistors | Width | Width rule | Area |
|---|---|---|---|---|---|---|---|
| spk_th22_su_1 | 2-input C-element (TH22) | Sutherland static | inverter | 12 | 3.84 um (8 sites) | 3.625 um (7.55 sites) | 14.515 um2 |
| spk_th22_vb_1 | 2-input C-element (TH22) | van Berkel symmetric | inverter | 12 | 4.80 um (10 sites) | 4.675 um (9.74 sites) | 18.144 um2 |
| spk_th22_su_st_1 | 2-input C-element (TH22) | Sutherland static | Schmitt trigger | 16 | 5.76 um (12 sites) | 5.645 um (11.76 sites) | 21.773 um2 |
| spk_th23_su_1 | 2-of-3 threshold gate with hysteresis (TH23) | Sutherland static | inverter | 20 | 6.24 um (13 sites) | 6.175 um (12.86 sites) | 23.587 um2 |
| spk_th33_su_1 | 3-input C-element (TH33) | Sutherland static | inverter | 16 | 4.80 um (10 sites) | 4.675 um (9.74 sites) | 18.144 um2 |
| spk_th23w2_su_1 | threshold 2 on weights A=2, B=1, C=1 (TH23w2) | Sutherland static | inverter | 16 | 4.80 um (10 sites) | 4.695 um (9.78 sites) | 18.144 um2 |

The width rule column is what the rule of the section "Gate plans" gives for the cell's plan before rounding up to whole sites. Each area is the figure `CELL.area_um2` of `signoff run signoff/spoke_gates.toml`.

For comparison, the C-element that is built today from `sg13g2_nand2_1`, `sg13g2_o21ai_1` and `sg13g2_nand2_1` with Q fed back takes 23.59 um2 in 13 sites.

The other cells of the plan (the TH22 with reset, the H-trigger, the X2 drives, the mutex and the latch controller) are not drawn yet. Each is a row of `signoff/pending`.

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

The NMOS and PMOS rows are each one unbroken diffusion strip with the gate columns A, B, Q, A, B and then the output inverter's QB, and every gate is a straight poly column shared by both rows. The two hold devices share their supply region at the left, the keeper gate Q follows, and the set (or reset) stack ends on the supply region that the output inverter shares. The keeper devices are narrow, so each keeper diffusion and the keeper gate carry exactly one contact. QB crosses from its NMOS drain to its PMOS drain on a Metal2 strap, which lets A, B and Q run over that column on Metal1. The LEF covers the strap with an obstruction, and every pin is on Metal1.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (0.96, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.351 um2 |
| B | (2.40, 2.10) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.351 um2 |
| Q | (3.36, 0.84) | Via1_YX, Via1_YY | ANTENNADIFFAREA 0.6324 um2 |

### spk_th22_vb_1

The van Berkel C-element has the function and ports of spk_th22_su_1. Its set network is two NMOS stacks in parallel, A over B and B over A, and its reset network is the same pair of PMOS stacks. A minimum device gated by Q joins the middle nodes of the two set stacks (set_a and set_b), and its PMOS twin joins those of the reset stacks (reset_a and reset_b). While Q is high and one input is high, QB is held low through one device of each stack and the joining device. While Q is low and one input is low, QB is held high the same way. The same networks therefore switch and hold QB, and the cell has no separate keeper.

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| output inverter | 0.74 / 0.13 | 1.12 / 0.13 |
| stack devices, each | 0.42 / 0.13 | 0.56 / 0.13 |
| joining devices (gate Q) | 0.42 / 0.13 | 0.42 / 0.13 |

Each stack is about half as wide as the Sutherland stack, so the two in parallel switch QB about as strongly as the Sutherland stack does. The gate columns are B, A, Q, B, A and then the output inverter's QB. The joining devices sit in a strip of their own between the two pairs of stack devices, so that set_a and set_b each join two neighbouring regions on one low track, and reset_a and reset_b on one high track. QB has a drain region on each side of that strip in both rows, and every Metal1 track passes over them, so QB is wired in Metal2. Each pair of QB drains is joined straight up, the two pairs are joined along the NMOS row, and only the right pair turns to the output inverter's gate at the pad height. A therefore takes its pin on its track above the Q column, where no Metal2 is near.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (1.92, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.2548 um2 |
| B | (0.48, 2.10) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.2548 um2 |
| Q | (4.32, 0.84) | Via1_YX, Via1_YY | ANTENNADIFFAREA 0.6324 um2 |

### spk_th22_su_st_1

This cell is spk_th22_su_1 with its output inverter replaced by a six-transistor Schmitt trigger that has both feedback devices. Two NMOS in series (gate QB) pull Q low through the node schmitt_n, and two PMOS in series pull Q high through schmitt_p. The NMOS feedback device (gate Q) lifts schmitt_n toward VDD while Q is high, and the PMOS feedback device lowers schmitt_p toward VSS while Q is low. The function and ports are those of spk_th22_su_1.

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| Schmitt series devices, each | 0.74 / 0.13 | 1.12 / 0.13 |
| Schmitt feedback devices | 0.42 / 0.13 | 0.42 / 0.13 |
| set, reset, keeper and hold devices | as in spk_th22_su_1 | as in spk_th22_su_1 |

The series pairs follow the gate's columns on its supply regions and end on Q, whose drains are joined straight up with every contact. Each feedback device has a column to itself with the other row left empty there, and its supply region runs straight to the far rail in Metal1 through that room. schmitt_n and schmitt_p pass under Q and the VDD run in Metal2, so Q takes its pin one grid row above the schmitt_n Metal2. The feedback gate's pad sits on Q's drain strap, and a GatPoly bar carries Q on to the PMOS feedback gate.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (0.96, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.351 um2 |
| B | (2.40, 2.10) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.351 um2 |
| Q | (3.84, 1.26) | Via1_YX, Via1_YY | ANTENNADIFFAREA 0.6324 um2 |

### spk_th23_su_1

Q rises when at least two of A, B and C are high, falls when all three are low, and holds otherwise. The set network is A(B + C) + BC in NMOS, with the middle nodes set1 and set2. The reset network is A, C and B in series in PMOS. The keeper inverter from Q is gated by HOLD1 (A, B and C in parallel, the complement of reset) and by HOLD0 (the set network's shape in PMOS, the complement of set, with the middle nodes hold0_1 and hold0_2).

| Port | Direction | Description |
|---|---|---|
| A | input | data input |
| B | input | data input |
| C | input | data input |
| Q | output | threshold gate output |
| VDD | supply | 1.2 V |
| VSS | ground | |

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| output inverter | 0.74 / 0.13 | 1.12 / 0.13 |
| set network, each device | 0.74 / 0.13 | |
| reset stack, each device | | 1.00 / 0.13 |
| keeper, HOLD1 and HOLD0 devices | 0.42 / 0.13 | 0.42 / 0.13 |

The HOLD1 devices share their supply regions under the reset stack, the keeper follows, and after a break the set network shares its columns with HOLD0 and ends on the supply region of the output inverter. set1 and hold0_1 each join two regions along their row in Metal2, and QB reaches the output inverter's gate in Metal2 at 2.60 um, far enough above the B track that B takes a Via1 on it. The input tracks rise from C to A, so that the first A gate climbs to its track past the others. The reset stack is 1.00 um wide, narrower than the 1.12 um of the two-high stacks, so that the first B gate's pad reaches the B track below it. By a first-order estimate (width over stack height, 0.33 um against 0.56 um) its reset stack is about 40% weaker than that of spk_th22_su_1. In the FO4 comparison below, its fall delay is 221.7 ps against 144.9 ps for spk_th22_su_1.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (0.96, 2.52) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| B | (4.80, 2.10) | Via1_XY | ANTENNAGATEAREA 0.4862 um2 |
| C | (0.96, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.4862 um2 |
| Q | (4.80, 1.26) | Via1_XY | ANTENNADIFFAREA 0.6324 um2 |

B and Q of this cell take only Via1_XY, whose Metal2 runs vertically, because QB's Metal2 from the set network passes 0.19 um beside the wider Metal2 of Via1_XX.

### spk_th33_su_1

Q rises when A, B and C are all high, falls when all three are low, and holds otherwise. The set network is A, C and B in series in NMOS and the reset network the same in PMOS. The keeper inverter from Q is gated by HOLD1 (A, B and C in parallel, the complement of reset) and by HOLD0 (A, B and C in parallel in PMOS, the complement of set).

| Port | Direction | Description |
|---|---|---|
| A | input | data input |
| B | input | data input |
| C | input | data input |
| Q | output | C-element output |
| VDD | supply | 1.2 V |
| VSS | ground | |

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| output inverter | 0.74 / 0.13 | 1.12 / 0.13 |
| set stack, each device | 0.74 / 0.13 | |
| reset stack, each device | | 1.00 / 0.13 |
| keeper, HOLD1 and HOLD0 devices | 0.42 / 0.13 | 0.42 / 0.13 |

The left half is that of spk_th23_su_1: the HOLD1 devices share their supply regions under the reset stack, and the keeper follows. The set stack then continues the NMOS strip from the keeper's QB drain, and the HOLD0 devices continue the PMOS strip from keep_p, so neither strip breaks and both end on the supply regions of the output inverter. QB rises from its NMOS drain and drops from its PMOS drain in Metal2, and reaches the output inverter's gate at 2.60 um. The input tracks rise from C (1.70 um) through B (2.05 um) to A (2.39 um), and the first A gate climbs to its track at the left edge of the cell. The keeper gate's pad is moved 0.05 um left, which keeps it Gat.d clear of the wider set-stack diffusion beside it, as in spk_th22_su_1.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (0.96, 2.52) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| B | (3.36, 2.10) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| C | (1.44, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| Q | (4.32, 0.84) | Via1_YX, Via1_YY | ANTENNADIFFAREA 0.6324 um2 |

B and C each take the grid column next to the one nearest their gate. B's nearest column (3.84 um) would reach QB's landing at the output gate, and C's (0.96 um) the stub of the first A gate.

### spk_th23w2_su_1

Q rises when A is high or when B and C are both high, falls when A, B and C are all low, and holds otherwise. This is the threshold gate of threshold 2 with A of weight 2 and B and C of weight 1. The set network is A in parallel with B and C in series in NMOS (A + BC, with the middle node set1), and the reset network A, B and C in series in PMOS. The keeper inverter from Q is gated by HOLD1 (A, B and C in parallel) and by HOLD0 (A in series with B and C in parallel in PMOS, the complement of set, with the middle node hold0). The cell holds only while A is low and exactly one of B and C is high.

| Port | Direction | Description |
|---|---|---|
| A | input | data input of weight 2 |
| B | input | data input of weight 1 |
| C | input | data input of weight 1 |
| Q | output | threshold gate output |
| VDD | supply | 1.2 V |
| VSS | ground | |

| Devices | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|
| output inverter | 0.74 / 0.13 | 1.12 / 0.13 |
| set network, each device | 0.74 / 0.13 | |
| reset stack, each device | | 1.00 / 0.13 |
| keeper, HOLD1 and HOLD0 devices | 0.42 / 0.13 | 0.42 / 0.13 |

The gate columns are B, C, A, Q, A, B and C. The NMOS strip holds the B over C branch of the set network from QB to VSS, HOLD1's A device, the keeper, the set network's A device back to VSS, and HOLD1's B and C devices. The PMOS strip holds HOLD0 (B and C from hold0 to VDD, then A to keep_p), the keeper and the reset stack from QB to VDD. In this order neither strip breaks, both end on the supply regions of the output inverter, and QB's second NMOS drain lies straight under its PMOS drain. QB joins its two NMOS drains along the row in Metal2, rises straight to the PMOS drain, and reaches the output inverter's gate in Metal2 at 2.60 um. hold0 joins its two regions along the PMOS row in Metal2, which leaves the Metal1 above the left half free for C's pin. The input tracks rise from A (1.70 um) through B (2.05 um) to C (2.39 um). The last C gate climbs to its track from a pad at 1.75 um, right of the other input gates, and the VDD region beside it takes one contact, which keeps its strap above that stub and clear of QB's landing. The keeper gate's pad is moved 0.05 um left as in spk_th33_su_1.

| Pin | Access point (um) | Via1 that fit | LEF antenna figure |
|---|---|---|---|
| A | (1.44, 1.68) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| B | (0.48, 2.10) | Via1_YX, Via1_YY | ANTENNAGATEAREA 0.3354 um2 |
| C | (0.96, 2.52) | Via1_XX, Via1_XY | ANTENNAGATEAREA 0.3354 um2 |
| Q | (4.32, 0.84) | Via1_YX, Via1_YY | ANTENNADIFFAREA 0.6324 um2 |

## Timing and power views

Each cell has Liberty at the typical corner (`typ_1p20V_25C`, 1.20 V, 25 C, `mos_tt`) and the slow corner (`slow_1p08V_125C`, 1.08 V, 125 C, `mos_ss`), in `lib/CORNER/spoke_gates_CORNER.lib`, and a Verilog model with a specify block in `verilog/CELL.v`. Both are generated by `python -m spoke_gates.characterise` from ngspice runs on the netlists that `signoff extract` writes, which are the netlists that `signoff run` simulates. The libraries use the kit's units, its 50% delay and 20% to 80% slew thresholds and its 7 by 7 index (input transition 18.6 ps to 2.507 ns, load 1 fF to 300 fF), so they sit beside `sg13g2_stdcell` in OpenROAD.

A cell's state is a `statetable` over its inputs with one internal node `IQ`, and Q has `state_function : "IQ"`. For the TH22 the table reads `L L : - : L, L H : - : N, H L : - : N, H H : - : H`. Every arc is positive unate and carries a `when` for the side inputs that let it switch Q, such as `B` for A to Q rising and `!B` for A to Q falling. The TH23's rising arcs have two side states each, for example `(!B&C)|(B&!C)` for A, and each table entry is the slower of the two. Each arc of the TH33 has one side state (`B&C` for A to Q rising, `!B&!C` for A to Q falling). The TH23w2's A to Q rise has three (`(!B&!C)|(!B&C)|(B&!C)`), because A sets Q alone, and its B to Q rise has one (`!A&C`).

| Figure | How it is measured |
|---|---|
| delay, slew | 50% to 50% and 20% to 80% of VDD, driven by a straight ramp whose 20% to 80% time is the index value |
| internal power | energy from VDD over the step, less the leakage of the state after it and, where Q rises, the C V^2 that charging the load takes |
| input internal power | the same for an input edge that leaves Q unchanged, at the 1 fF column |
| pin capacitance | charge from the input source over the swing, averaged over the pin's edges at 96.6 ps and 23.4 fF, rising and falling apart |
| leakage | operating point of each held state, summed over the supply and the inputs, with Q started at its rail so that a hold vector settles in the state asked for |
| max_capacitance | the load at which the largest slow-corner output slew reaches the kit's max_transition of 2.507 ns, interpolated between loads, and 300 fF where no slew reaches it |

Input internal power is negative on a rising input and positive on a falling one, because the input couples charge into VDD through the PMOS gate capacitance on a rise and draws it back on a fall. Only the sum over both edges is meaningful.

| Cell | max_capacitance (fF) |
|---|---|
| spk_th22_su_1 | 300 |
| spk_th22_vb_1 | 300 |
| spk_th22_su_st_1 | 194.5 |
| spk_th23_su_1 | 300 |
| spk_th33_su_1 | 300 |
| spk_th23w2_su_1 | 300 |

The Schmitt cell's slow-corner rise slew at 300 fF and a 2.507 ns input is 3.83 ns (the last entry of its rise_transition tables in the slow library), so its max_capacitance is the lowest. The same max_capacitance is written at both corners.

The Verilog model is the hand-written UDP in `cells/CELL.v` with a specify block added. Each path delay is the typical corner's table entry at 329.4 ps and 64.8 fF, and the generator refuses a delay that lies outside the range of its table at any corner. At 96.6 ps and 23.4 fF the typical delay of the TH23's A to Q fall lies below the least entry of its slow table, which is why the point sits in the middle of the grid.

### How the characteriser runs

At each grid point of each cell and corner, one ngspice transient walks the cell through every arc. The walk starts at the reset vector, whose operating point is unique, checks that Q is within 10% of its rail before the first edge, and reaches each arc and each input edge that leaves Q unchanged by the shortest path from where the last one ended. The TH22 walk has 10 edges: A up and down, B up, A up (Q rises), B down, A down (Q falls), A up, B up (Q rises), A down and B down (Q falls). The TH23 and TH33 walks have 24 and the TH23w2 walk 22. Each edge's window is the input ramp plus 0.1 ns and three times a high estimate of the output edge at that load and input transition, or the ramp plus 0.3 ns where Q does not move. Q must then lie within 5% of its rail, and a walk in which it does not is run again with twice the time, at most twice, before the characterisation fails. The maximum time step is a tenth of a low estimate of the output edge, because with ngspice's default step the delays of the 1 fF column were off by up to 1,174% (Design review, the finding on the characteriser's time step). The step must keep the delays and slews of `spk_th22_su_1` within 1% of a 0.5 ps step at 18.6 ps and 1 fF, 2.507 ns and 1 fF, and 174 ps and 180 fF, at every corner. A fifth of the estimate was tried on commit 765452e. Its A to Q rise delay at 174 ps and 180 fF lay 1.11% from the reference at the slow corner, and it moved Liberty delays by up to 2.1%, so the step stays at a tenth.

Every cell and corner runs in one ngspice session in pipe mode, in its own folder `build/characterise/CORNER/CELL/` with the kit's .spiceinit and `set num_threads=1`. The walks of a cell and corner share the circuit and the order of edges, and only the edge times, the windows, the load and the step differ. The session therefore loads one deck, `walks.sp`, whose source times and load capacitor are parameters, and each grid point sets them with `alterparam` and `reset` before its transient, so the model library is read once per session. Each grid point writes its log and data file in a folder of its own, `walk_I_J`, where I indexes the input transition and J the load. After the walks the session loads `states.sp`, whose input levels and starting Q are parameters, and runs the operating point of every held state, with the log in `leak_VECTOR_qQ`. A pool with one worker per core runs the sessions, those with the longest walks first.

ngspice exits 0 after "Timestep too small" and after other errors, so the runner fails on any error line of a point's log and on a data file that is missing, garbled or cut short. The failure names the cell, corner, input transition, load and folder of the point, and the session is killed. A crossing that a step should hold but does not is a failure, never a zero.

| Way of running one walk | Core-seconds per walk |
|---|---|
| a process of its own (`ngspice -b`) | 0.325 |
| one session, each walk's own deck sourced into it | 0.346 |
| one session, parameters of one deck set by `alterparam` and `reset` | 0.228 |

The table gives the 49 walks of `spk_th22_su_1` at the typical corner on commit 78e33c5, run one after another on one core of this machine. Sourcing a deck reads the model library again, which takes about 0.12 s, while the start of a process with the kit's .spiceinit and its OSDI models takes under 0.01 s and a `reset` about 0.02 s. A session of sourced decks saves nothing for that reason, and the characteriser sets parameters instead.

One characterisation is 588 walks and 106 operating points in 12 sessions. `make lib` on commit 78e33c5 took 45 s of wall time and 285 core-seconds on this machine's 8 cores, where one process per run on commit 1673248 took 44 s and 343 core-seconds just before it. The load average from other work rose from 0 to 5 over the two builds. On 8 cores the wall time is that of the longest session, `spk_th23_su_1` at the typical corner. Under `taskset -c 0,1` it took 144 s and 281 core-seconds on commit 78e33c5, against 169 s and 337 core-seconds on commit 1673248, at a load average of at most 2. In the clean-clone `.ci/run` of commit db3b318 under `taskset -c 0,1` it took 144 s and 276 core-seconds of ngspice, and on a clean clone of the same commit on 8 cores 44 s and 282 core-seconds for the whole of `make lib`. No walk needed a second run.

### Comparison with kit-built constructions

The table compares the cells at the typical corner with the circuits that are built today from kit gates with Q fed back, simulated the same way on the kit cells' extracted netlists. Each construction has the function of the library cells that it is compared with, and its row follows theirs.

| Construction | Compared with | Gates | Q | Sites |
|---|---|---|---|---|
| kit C-element | the TH22 cells | `sg13g2_nand2_1` (set_n from A and B), `sg13g2_o21ai_1` (hold_n from A, B and Q), `sg13g2_nand2_1` (Q from set_n and hold_n) | AB + (A + B)Q | 13 |
| kit TH33 | `spk_th33_su_1` | `sg13g2_and3_1` (set from A, B and C), `sg13g2_or3_1` (any from A, B and C), `sg13g2_a21o_1` (Q, with A1 = any, A2 = Q and B1 = set) | ABC + (A + B + C)Q | 21 |
| kit TH23w2 | `spk_th23w2_su_1` | `sg13g2_nand2_1` (set_n from B and C), `sg13g2_o21ai_1` (hold_n from B, C and Q), `sg13g2_nand3b_1` (Q, with A_N = A, B = set_n and C = hold_n) | A + BC + (B + C)Q | 16 |

The kit TH23w2 is the kit C-element on B and C whose output NAND is replaced by `sg13g2_nand3b_1`, so that A alone sets Q through the inverted input. It takes 29.03 um2, against 38.10 um2 for the construction from `sg13g2_a21o_1` (A + BC), `sg13g2_or3_1` and a second `sg13g2_a21o_1`. A TH33 of three inverting gates would need a three-input OAI gate, which the kit does not have, so the kit TH33 is built from non-inverting gates. Each construction's area is the sum of its gates' areas in the kit's typical Liberty.

Each cell drives four extracted `sg13g2_inv_1`, which have a supply of their own, and every input edge is a straight ramp of 96.6 ps. Delays are the slowest rising and falling arcs. Input capacitance is the mean over every input edge of the walk. Energy is the mean over the output transitions of the energy from the cell's supply, less leakage, so it includes the charge of the four inverter gates. Leakage is the mean over the held states. The figures were made by `make compare` (`python -m spoke_gates.characterise.compare`) in the clean-clone `.ci/run` of commit f4037ae.

| Cell | Area (um2) | FO4 rise (ps) | FO4 fall (ps) | Input capacitance (fF) | Energy per output transition (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|
| spk_th22_su_1 | 14.515 | 129.7 | 144.9 | 4.08 | 18.4 | 157 |
| spk_th22_vb_1 | 18.144 | 122.4 | 137.3 | 3.56 | 17.7 | 136 |
| spk_th22_su_st_1 | 21.773 | 226.5 | 236.8 | 4.09 | 28.1 | 189 |
| kit C-element | 23.587 | 125.4 | 201.0 | 5.44 | 22.4 | 284 |
| spk_th23_su_1 | 23.587 | 153.9 | 221.7 | 5.90 | 21.1 | 201 |
| spk_th33_su_1 | 18.144 | 156.6 | 200.5 | 4.07 | 18.9 | 169 |
| kit TH33 | 38.102 | 213.6 | 276.7 | 4.63 | 28.4 | 381 |
| spk_th23w2_su_1 | 18.144 | 145.4 | 216.4 | 4.28 | 20.2 | 170 |
| kit TH23w2 | 29.030 | 130.0 | 244.2 | 4.50 | 22.3 | 339 |

`spk_th22_su_1` takes 62% of the kit-built C-element's area, and its fall delay is 28% shorter, its leakage 45% lower and its input capacitance 25% lower. Its rise delay is 3% longer.

`spk_th33_su_1` takes 48% of the kit TH33's area. Its rise and fall delays are 27% and 28% shorter, its energy per output transition is 34% lower and its leakage 56% lower.

`spk_th23w2_su_1` takes 62.5% of the kit TH23w2's area, and its fall delay is 11% shorter and its leakage 50% lower. Its rise delay is 12% longer. The slowest rise of the cell comes from B or C, which pull QB down through two NMOS in series, and the rise from A lies within 3 ps of the kit TH23w2's.

Each construction is checked against its function in every state from the kit Liberty functions of its gates, and again by its FO4 walk, which fails when Q does not settle at the level that the function gives. `test_fo4_figures_agree_with_the_liberty_tables` holds the figures of `spk_th22_su_1` to its Liberty tables interpolated at the FO4 load, within 5% for the delays and the input capacitance, 1% for leakage and 10% for energy, and `test_readme_comparison_table_is_the_one_just_made` fails when this table differs in any row, or in the order of its rows, from the one that `make` has just made.

## Routed pipeline stage

`block/` holds a four-bit dual-rail NCL pipeline stage with completion detection, `spk_pipeline_stage`, which the OpenROAD flow scripts place and route on the ihp-sg13g2 platform. It proves that the cells place, route and pass DRC and LVS in a real block, and `signoff run` judges it in its `routed` check.

Each of the eight rails passes through a TH22 register with the incoming acknowledge `ki`. The two register outputs of each bit meet in a kit `sg13g2_or2_1`. A TH33 joins bits 0 to 2, and a TH22 joins the TH33 with bit 3. A kit `sg13g2_inv_1` turns the tree's output into `ko`, so `ko` has the sense of `ki` and stages chain directly.

Two TH23 cells form the dual-rail majority of bits 0 to 2 (`m_t`, `m_f`). The dual-rail output g is a OR (b AND c), where a is bit 3, b is bit 1 and c is bit 2. A TH23w2 makes its true rail `g_t`, with a on the weighted input A. A TH22 of the false rail of a and a kit `sg13g2_or2_1` of the false rails of b and c makes `g_f`. Both functions read the registered rails. A TH23 fires on two of its three rails, and `g_t` can fire on a alone, but the completion tree waits for every bit, so the stage stays input-complete. The kit OR of the false rails of b and c is an orphan while a is true, because `g_f` does not move and nothing waits for the OR to return to null. The stage therefore assumes that the OR settles within a null phase of the handshake, which lasts nanoseconds against the tenth of a nanosecond of the OR. With the OR delayed by about 3 ns (`block_slow_orphan.patch`), a stale high meets the next token's false rail of a and the testbench fails. You clear the stage by holding every rail and `ki` low, which needs no reset cell.

| Port | Direction | Description |
|---|---|---|
| `d_t[3:0]`, `d_f[3:0]` | input | true and false rails of the incoming word |
| `ki` | input | high asks for data, low asks for null |
| `q_t[3:0]`, `q_f[3:0]` | output | registered word |
| `m_t`, `m_f` | output | majority of bits 0 to 2 |
| `g_t`, `g_f` | output | g = bit 3 OR (bit 1 AND bit 2) |
| `ko` | output | high asks the stage before for data, low for null |

| Cell | Instances | Where |
|---|---|---|
| spk_th22_su_1 | 3 | registers of bit 0, false rail of g |
| spk_th22_vb_1 | 3 | registers of bit 1 and of bit 3 true |
| spk_th22_su_st_1 | 4 | registers of bit 2 and of bit 3 false, top of the tree |
| spk_th33_su_1 | 1 | tree of bits 0 to 2 |
| spk_th23_su_1 | 2 | majority |
| spk_th23w2_su_1 | 1 | true rail of g |
| sg13g2_or2_1 | 5 | completion of each bit, false rails of bits 1 and 2 for g |
| sg13g2_inv_1 | 1 | `ko` |

`make block` runs the flow with `block/config.mk` into `build/block/` and then the testbench on both netlists. The library's LEF, GDS and typical and slow Liberty come from `build/` through ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. The fast corner is not characterised yet, so ADDITIONAL_FAST_LIBS is empty. The block has no clock, and `block/constraint.sdc` bounds every path from an input to an output to 1.5 ns instead. The platform's power grid pairs its TopMetal1 straps 37.8 um apart from an offset of 13.6 um, so the core must be at least 54 um wide whatever the cell area. The die is therefore 95 um by 95 um.

In the clean-clone `.ci/run` of commit f4037ae on this machine's 8 cores, the flow placed 42 instances (the 20 above and 22 `sg13g2_buf_1` that the flow put on the ports) in a core of 59.52 um by 56.70 um (124 sites by 15 rows, 3,375 um2) at 14.2% utilisation, and added 263 fill and decap cells, which makes the 305 instances that `signoff run` counts. Detailed routing ended with no violation and the antenna check with none. The flow took 54 s of wall time, as `make block` prints it. On two cores (`taskset -c 0,1`) the flow of commit f4037ae took 63 s. `signoff run` then found the block clean in the kit's DRC and LVS (788 devices) and every row cell in it as now drawn. It does not check the block's timing, antennas or density.

### Block testbench

`block/tb_pipeline_stage.v` passes 20 tokens of a fixed seed through the stage with a four-phase handshake. A producer offers a word when `ko` is high and null when `ko` is low, 0.5 ns after `ko` moves. A consumer takes the word when every bit, the majority and g are complete, then drops `ki`, and raises it again when the outputs are null. The Verilog models of the library cells carry the delays of their specify blocks (Icarus runs with `-gspecify`), and the kit's models have none. The testbench fails on:

- a word, majority or g that differs from the one offered,
- an output with both rails high, at any time,
- a register output that rises while `ki` is low or falls while it is high,
- `m_t` or `m_f` rising on fewer than two of its rails, or falling before all three are null,
- `g_t` rising without the true rail of a or those of both b and c, `g_f` rising without the false rail of a and that of b or c, or either falling before its three rails are null,
- `ko` falling before the registered word is complete, or rising before it is null,
- a stage that is not clear after 20 ns with every rail and `ki` low,
- a late case of bit 1, 2 or 3 in which no token needs the late bit to complete g,
- fewer than 16 tokens asked for, or the 2,000 ns limit of simulated time reached first. The run then prints the outputs, which show what the consumer is waiting for.

| Case | Consumer delay | Late bit |
|---|---|---|
| `tokens` | 0.5 ns | none |
| `slow_consumer` | 5.5 ns, so that data and null are offered while `ki` still asks for the other | none |
| `late_bit0` | 0.5 ns | an input of the majority |
| `late_bit1`, `late_bit2` | 0.5 ns | an input of the majority and of g (b and c) |
| `late_bit3` | 0.5 ns | the weighted input of g (a) |

A late case measures the handshake over the first four tokens and from then on delays both edges of its bit by that much. With the fixed seed, g needs the late bit in 4, 5 and 8 of the 16 late tokens of bits 1, 2 and 3. `python -m spoke_gates.blocktb` compiles the testbench with a netlist and runs every case in a folder of its own. It fails on a run that does not echo the case it was given and on any line of the compiler or the simulator that it does not know. Icarus reports that it drops some parts of the kit's specify blocks, and the runner accepts those notices only from the kit's own model file. `make block` runs it on `block/pipeline_stage.v` and on the netlist that the flow writes after routing, and `tests/test_block.py` runs it again on both and on planted bugs from `tests/faults/`:

| Patch | Bug | Cases that fail it |
|---|---|---|
| `block_incomplete_tree.patch` | the TH33 of the completion tree reads bit 3 in place of bit 2 | `late_bit2` (`ko` falls before the word is complete) |
| `block_incomplete_bit0.patch` | the TH33 of the completion tree reads bit 1 in place of bit 0 | `late_bit0` (the same) |
| `block_crossed_rail.patch` | the false-rail register of bit 1 reads the false rail of bit 0 | all (both rails of bit 1 high) |
| `block_no_registers.patch` | kit buffers in place of the eight registers | `slow_consumer` (a register output rises while `ki` is low) |
| `block_plain_majority.patch` | a true-rail majority of kit gates, without hysteresis | all (`m_t` falls before its rails are null) |
| `block_th23w2_swapped.patch` | the TH23w2 of `g_t` with its weighted input A and its unit input B swapped | all (the second word has a alone high, g stays null and the stage stalls until the time limit) |
| `block_slow_orphan.patch` | eight TH22 cells wired as buffers, about 3 ns, after the kit OR of the false rails of b and c | all but `slow_consumer` (`g_f` rises without the rails that give it) |
| `block_zero_delay_loop.patch` | a kit NAND that feeds itself while `ki` is high, a loop of zero delay | `tokens`, the one case that its test runs (the watchdog below ends it) |

A stage that leaves one bit out of the completion tree passes every case in which that bit is not late, because the consumer waits for every output bit and so completes it itself. With seed 3, whose words put b alone high before a alone, the `tokens` case fails the swapped TH23w2 on `g_t` rising without the rails that give it, and `tests/test_block.py` runs that case as well.

The kit's cell models have no delay, so a loop through kit cells holds vvp at one time step, where the testbench's limit of simulated time never comes. Every run therefore carries a watchdog, a VPI module that `make` builds from `block/spk_watchdog.c` with the compiler flags of the Icarus installation on `PATH`. The runner reads every net of the netlist it is given (ports, declared nets, each bit of a vector on its own, escaped names, and nets that an instance or an assignment uses without a declaration), so the routed netlist gets the same watchdog as `block/pipeline_stage.v`. The watchdog counts each net's changes of logic value within one time step. When one count passes 1,000 it prints the net and the count, forces that net to x and, from then on, every watched net that changes again, so that every loop is cut, and ends the run. The runner then fails the case. The limit is a count and is given once, with its reason, in `spoke_gates/blocktb.py`. No net of either netlist changes more than once in one time step in the six cases, and each case passes with a limit of 1. On `block_zero_delay_loop.patch` the `tokens` case ends with `tb: FAIL: watchdog: net spin changed 1001 times at 20.500 ns, past the limit of 1000 changes of one net in one time step`. Two more planted loops are ended as well: a loop with an XOR tap whose output passes the limit first (`block_loop_glitch_tap.patch`) and two loops at once (`block_two_loops.patch`). A net of `tests/cases/block_burst.v` that changes 1,000 times within one time step passes, one that changes 1,001 times fails, and one that changes only its strength 1,001 times passes, each as a net and as a bit of a vector. The runner also fails a run whose first line is not the watchdog's, and the watchdog fails a run whose net list or limit it cannot read. The watchdog adds 7% to the testbench's wall time: 40 alternating runs of `python -m spoke_gates.blocktb` on both netlists on this machine took 309 ms on average with it and 288 ms with the runner of commit ac6032a, which has none.

## Critical charge

The charge-injection testbench strikes every node of a cell in every held state with a double-exponential current pulse (ta = 200 ps, tb = 50 ps) on the extracted netlist, and bisects the least charge that flips the cell, up to 30 fC. The source, the constants and their justification, the bench, the tables and the study's answer on the Schmitt output stage are in `doc/seu_study.md`. The CI tables and the spacing of the sensitive nodes are committed in `doc/seu/`, and the study's tables in `doc/seu/study/`.

CI strikes the four release 1 cells at both corners, and `spk_th33_su_1` and `spk_th23w2_su_1` at the typical corner only, whose slow-corner strikes are part of `make study`. The `corners` of a cell's rows `strike_runs_CELL` and `strike_table_CELL` in `signoff/spoke_gates.toml` name the corners at which CI strikes it, with the reason, and a cell whose rows name none is struck at every corner. `make seu` reads the same rows, searches every node in every held state at those corners on a pool of one worker per core, and writes the tables. Each strike run starts from the node voltages that the run of its state with no charge saved, and each search first strikes the two ends of its row in the committed table in `doc/seu/`, so that a row that has not moved takes 2 runs (1 above 30 fC) rather than 10, and a row that has moved is searched in full in at most 12 (`doc/seu_study.md`, sections "The testbench" and "Tables from CI"). `python -m spoke_gates.seu strike CELL --corner CORNER` does the same for one cell and corner. The strike benches of `signoff run` then strike each cell again on signoff's own extraction, at the two ends of each bracket of those tables, which takes at most two runs per strike. `make spacing` then measures the distance between the diffusions of every pair of nodes that upset below 30 fC, from a KLayout LVS of each cell against its CDL.

The run ceiling of each cell and corner allows a run with no charge per state and 4 runs per search on average, as the plan's section Budgets sets it. At the ceilings, `make seu` would take 3,156 runs, the strike benches 1,604 (two per strike) and the fault build of `keeper_width_table` 196 on one core. The clean-clone `.ci/run` of commit db3b318 under `taskset -c 0,1` took 983 s, and its `make seu` 247 s for 893 runs, at 0.54 core-seconds per run, and its strike benches 0.59 core-seconds per run. The runs beyond those of that CI run (2,263 in `make seu` and 711 in the strike benches, on two cores, and 114 in the fault build, on one) would add (2,263 × 0.54 + 711 × 0.59) / 2 + 114 × 0.54 = 882 s, which puts the worst case at 1,865 s (31 minutes), within the 60 minutes of the requirement. As measured, the 2-core run took 16.4 minutes (20.3 minutes on commit 1673248), within the 45 minutes of the budget, so every strike of the plan's CI scope for these cells stays in CI.

The runs and core-seconds of ngspice that `make seu` and the strike benches printed in the clean-clone `.ci/run` of commit db3b318 under `taskset -c 0,1` were as follows. Every search of `make seu` confirmed its committed row.

| Cell | Corner | Searches | `make seu` runs | `make seu` core-seconds | Strike bench runs | Strike bench core-seconds |
|---|---|---|---|---|---|---|
| spk_th22_su_1 | typical | 48 | 55 | 24.9 | 55 | 27.4 |
| spk_th22_vb_1 | typical | 48 | 60 | 26.7 | 60 | 29.4 |
| spk_th22_su_st_1 | typical | 56 | 63 | 31.6 | 63 | 35.2 |
| spk_th23_su_1 | typical | 108 | 119 | 71.9 | 119 | 79.8 |
| spk_th33_su_1 | typical | 192 | 215 | 121.4 | 215 | 131.8 |
| spk_th23w2_su_1 | typical | 64 | 71 | 40.0 | 71 | 43.4 |
| spk_th22_su_1 | slow | 48 | 58 | 26.1 | 58 | 28.8 |
| spk_th22_vb_1 | slow | 48 | 60 | 26.9 | 60 | 29.9 |
| spk_th22_su_st_1 | slow | 56 | 66 | 33.2 | 66 | 36.5 |
| spk_th23_su_1 | slow | 108 | 126 | 76.4 | 126 | 84.3 |

### CI time

The table gives the core-seconds (user and system time of the make target and everything it ran) of each step of `.ci/run` on a clean clone with an empty HOME on this machine's 8 cores, with each make target of `.ci/run` run and timed on its own in the order that `.ci/run` runs them. Commit 1673248 is the library before the saved start, the seeded searches and the characteriser's sessions, and commit db3b318 the library with them.

| Step | Commit 1673248 | Commit db3b318 |
|---|---|---|
| `make lib` (characterise) | 343 | 282 |
| `make seu` | 859 | 496 |
| `signoff run`, whole | 822 | 701 |
| of which the strike benches' ngspice | 630 | 525 |
| `make test` | 77 | 152 |
| `make block` | 58 | 60 |
| drawing, LEF, extraction, FO4 comparison, spacing and the second Python | 42 | 42 |
| all | 2,201 | 1,733 |
| wall time on 8 cores | 552 s | 504 s |
| wall time of `.ci/run` under `taskset -c 0,1` | 1,219 s | 983 s |

The tests take more than before because they now compare the saved start with the entry at one node of each release 1 cell, a cold search with seeded ones, and the characteriser's step with the 0.5 ps reference at both corners.

For the whole release 2 scope of CI (12 row cells characterised at three corners, every row cell struck at the typical corner, and the four release 1 X1 cells and `spk_th22_su_st_2` at the slow corner too), the steps of the 2-core run above, timed from the files that each step wrote, scale by their work. Each X2 cell and the H-trigger is taken to cost what its X1 or TH22 counterpart costs, the TH22 with reset what the TH23w2 costs plus its recovery and removal tables (at most 180 runs a corner), and each step of `signoff run` other than its strike benches to grow with the number of cells and corners.

| Step on 2 cores | db3b318, measured (s) | Factor | Release 2, projected (s) |
|---|---|---|---|
| characterise | 144 | 3.8 (12 to 36 cells and corners, and the reset tables) | 545 |
| `make seu` | 247 | 1.54 (10 to 17 cells and corners, by their measured core-seconds) | 380 |
| `signoff run` | 397 | 1.9 (strike benches 1.53, other checks 3) | 755 |
| tests, block, drawing and the rest | 189 | 1.3 | 246 |
| all | 977 | | 1,926 (32 minutes) |

A new cell's first landing has no committed table, so its searches start cold and take about 1.5 times the runs of a seeded one, which adds about a minute to that one run.

### The critical-charge study

`make study` runs the study, which CI never runs, and `make study-views` copies its tables into `doc/seu/study/` when you mean to commit them. `python -m spoke_gates.seu report` then prints the Markdown tables of `doc/seu_study.md` from the committed tables. The study needs only the extracted netlists, so on a clean clone it draws and extracts the cells first.

| Strikes | CI (`make seu` and `signoff run`) | `make study` |
|---|---|---|
| release 1 cells, every node and held state | typical and slow corners, searched to 30 fC | typical and slow corners, searched to 30 fC and carried on to 200 fC, with the transient charge |
| spk_th33_su_1 and spk_th23w2_su_1, every node and held state | typical corner, searched to 30 fC | typical and slow corners, as the release 1 cells |
| kit-built C-element | none | typical and slow corners, as the release 1 cells |
| source constants ta and tb halved and doubled | none | spk_th22_su_1 and spk_th22_su_st_1 at the typical corner |
| output-stage drive and hysteresis | none | every cell at both corners |

On a clean clone of commit 53d9775, `make study` took 1,312 s of wall time on this machine's 8 cores, with an empty HOME and the virtual environment, layouts and extraction built first. Its 8,941 strike runs in 1,560 searches took 1,291 s of that on a pool of one worker per core. Each search takes at most 20 runs, so the run ceilings that the study prints are counts, like those of CI.

## Setting up and running

You need the SG13G2 kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD, Yosys and KLayout, Python 3.11 or later with venv, a second Python release with venv, GNU make, Icarus Verilog with `iverilog-vpi`, a C compiler, ngspice 45, and the `signoff` command, which is installed on the machine and is the project's sign-off tool. The build sets `PDK=ihp-sg13g2` itself, because the machine's default PDK variable names another kit.

The second Python release is the one that `SECOND_PYTHON` names. When it is not set, the build takes the first interpreter named `python3.N` in the folders of `PATH` and then in `/usr/bin` (within a folder by N) whose release differs from that of `python3`, which made `.venv`, and prints which one it took. When there is none, `make test` and `make second` stop with one line that names every interpreter tried and says to set `SECOND_PYTHON`. An interpreter is passed over when its release is older than the `requires-python` of `pyproject.toml` or when it cannot make a venv with pip, and `SECOND_PYTHON` is refused for the same reasons and when it is of the build's own release. The folder searched after `PATH` is the make variable `SECOND_SYSTEM`. The pick is written to `build/second/python`, and `build/second/venv` is made again when it changes. On this machine, with its usual `PATH`, the build takes pyenv's `python3.13`, which runs Debian's 3.13.5. With `/usr/bin` first on `PATH`, `python3` is Debian's 3.13 and the build takes `/usr/bin/python3.11`, and with only a `python3` link to `/usr/bin/python3` ahead of the usual `PATH` it takes pyenv's `python3.11`.

| Command | What it does |
|---|---|
| `make` | creates `.venv` (klayout 0.30.12, psutil 7.2.2 and pytest from PyPI), draws every cell of the catalogue into `build/gds/`, writes its LEF into `build/lef/`, extracts the cells and the kit cells that the benches and the FO4 comparison use with `signoff extract` into `build/extracted/`, characterises the cells into `build/lib/` and `build/verilog/`, runs the FO4 comparison into `build/compare/`, places and routes the pipeline stage into `build/block/` and runs its testbench (`make block`), strikes every cell at the corners that CI strikes it into `build/seu/`, each search seeded from the committed table in `doc/seu/` (`make seu`), and writes the spacing of the sensitive nodes into `build/seu/spacing.csv` (`make spacing`) |
| `make check` | runs the tests (`pytest`), draws every cell again with a second Python release and compares the two layouts (`make second`), and runs `signoff run signoff/spoke_gates.toml` on what `make` built |
| `make views` | copies the built LEF, Liberty and Verilog files, the critical-charge tables and the spacing report into `lef/`, `lib/`, `verilog/` and `doc/seu/` when you mean to commit them, the tables with their file times so that the next `make` does not strike again |
| `make study` | runs the critical-charge study into `build/study/` (never in CI), and `make study-views` copies its tables into `doc/seu/study/` |

The kit's PCell library imports psutil and prints a warning for every cell drawn without it, so psutil is a dependency of the package although the library's own code does not use it. On import it also writes and deletes files of fixed names in the temporary folder, so `spoke_gates.library` imports it with a temporary folder of its own process, and two fault builds that run at once do not delete each other's files. `make` writes only under `build/`, and `make second` makes its own environment in `build/second/venv`. Run `make views` and commit the result whenever a layout, the characteriser or the strike testbench changes, because sign-off compares every committed view with the one just built. CI runs `.ci/run`, which installs the packages it uses, runs `make` and `make check`, and prints `signoff/pending`.

## Sign-off

`signoff run signoff/spoke_gates.toml` judges the library, and only a last line of SIGNOFF PASS means that it is signed off. The configuration is `signoff/spoke_gates.toml`, which includes the locked specification `signoff/spoke_gates.limits.toml` (corners `typ_1p20V_25C` and `slow_1p08V_125C`, and the `source_charge` row of the charge-injection source).

Every check that does not pass yet and every cell, view, fault and study that is not built yet has a row in `signoff/pending`, and no release is cut while it holds a row. A failing check that has a row makes the run end SIGNOFF OPEN. The rows of the parts not built yet are the project's own and are not checks, so with every configured check passing the run ends SIGNOFF PASS while the list still holds them. At present the four release 1 cells and `spk_th33_su_1` and `spk_th23w2_su_1` pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt at both corners, and spec at the corners where CI strikes them, and the pipeline stage passes routed.

The spec check runs the library's own benches at both corners on signoff's extraction:

| Bench | Command | Rows |
|---|---|---|
| `source` | `python -m spoke_gates.seu source`, the strike source into Q of `spk_th22_su_1` | `source_charge`: the charge recovered from the metered current lies within 1% of the 30 fC asked for, at the nominal constants and at ta = tb |
| `strike_CELL`, one per cell | `python -m spoke_gates.seu strike CELL`, which strikes every node in every held state at the ends of its bracket in the table that `make seu` built | `strike_runs_CELL`: a run with no charge per held state and one or two runs per strike; `strike_table_CELL`: every row of the table holds. Both rows of `spk_th33_su_1` and `spk_th23w2_su_1` hold at the typical corner only |

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| stale_view | moves a pin of the committed `lef/spk_th22_su_1.lef` | none | rebuilt |
| schmitt_feedback | removes the NMOS feedback device of the Schmitt stage from the plans | `make build/gds/spk_th22_su_st_1.gds` | lvs of spk_th22_su_st_1 |
| keeper_contact | leaves out the contact of every Q column's gate pad, which in spk_th22_su_1 is the keeper gate's only contact | `make build/gds/spk_th22_su_1.gds` | lvs of spk_th22_su_1 |
| source_half_charge | makes the source generator emit half the charge asked for | none | spec row source_charge |
| source_half_charge_test | the same patch | none (its command is the source integration test in pytest) | the test, which fails |
| keeper_width_table | widens the keeper and hold devices from 0.42 um to 0.62 um, in spk_th22_su_1's schematic too | draws and extracts spk_th22_su_1 and strikes it at the typical corner | rebuilt of `doc/seu/spk_th22_su_1.typ_1p20V_25C.csv` |
| th23w2_swap | exchanges A and C of spk_th23w2_su_1 in its gate plan and its schematic, so that C becomes the weighted input while drc and lvs still pass | `make build/gds/spk_th23w2_su_1.gds` | logic of spk_th23w2_su_1 (the extracted cell against its Verilog model) |

The patches are in `tests/faults/`. `tests/test_faults.py` plants each layout fault in a copy of the package and checks that its cell still draws and passes the draw step's pin check, with 15 of 16 transistors for schmitt_feedback, 11 nets where the clean cell has 10 for keeper_contact, and for th23w2_swap the clean cell's 16 transistors and nets with the A and C pins exchanged, so that a patch that breaks drawing is not counted as caught.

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
| Pins | Metal1 on the pin purpose (8/2) with a label on 8/25 at the access point, a point of the 0.48 um by 0.42 um grid at which the pin takes a Via1 clear of the cell's own Metal2 and Via1 (section "Gate plans") |
| Device widths | NMOS gates from y = 0.48 um, at most 0.96 um wide; PMOS gates up to y = 3.30 um, at most 1.24 um wide |

The NWell of `sg13g2_dlhq_1` reaches 0.25 um and 0.30 um past its sides, so the rule is a least reach. The library's cells draw exactly 0.24 um. Every cell carries its own ties, as the kit's cells do, so no tap cell is needed.

## Source tree

| Path | Contents |
|---|---|
| `spoke_gates/tech.py` | layers, row rules and design-rule values, each named by its kit rule |
| `spoke_gates/primitives.py` | PCells `MosStack`, `ContactRow` and `Tie`, each with a parameter check |
| `spoke_gates/plans.py` | gate plans and output fragments as data, the plan check, and the composition of a gate with its output stage at a drive |
| `spoke_gates/gates.py` | parameter check and truth table of the threshold gate, and the renderer that draws any plan from the primitives |
| `spoke_gates/library.py` | loads the kit's `SG13_dev` and registers the library `SpokeGates` with the PCell `ThresholdGate` |
| `spoke_gates/catalog.py` | the list of cells and their PCell parameters, which are the only sets the PCell draws |
| `spoke_gates/draw.py` | draws flat cells, refusing PCell errors, empty cells, cells with no transistor, broken row rules and pins that take no Via1 |
| `spoke_gates/pinaccess.py` | tries the kit's single-cut Via1 types at each pin's access point against the cell's own Metal1, Metal2 and Via1 |
| `spoke_gates/samelayout.py` | compares the cells drawn under two Python releases, shape by shape on every layer |
| `spoke_gates/lef.py` | writes a cell's LEF from its GDS and CDL, with the antenna figures measured from the layout |
| `spoke_gates/rowrules.py` | measures a cell against the row rules |
| `spoke_gates/blocktb.py` | compiles and runs the pipeline stage's testbench on a netlist with the watchdog on every net of the netlist, and judges its output |
| `spoke_gates/secondpython.py` | picks the second Python release of the build |
| `spoke_gates/characterise/` | walks and ngspice decks, the run pool, measurements, the Liberty and Verilog writers, and the FO4 comparison |
| `spoke_gates/seu/` | the double-exponential source, the strike bench and its critical-charge search, the source charge check, the tables, the node-spacing report, and the study with its output-stage runs and Markdown report |
| `cells/` | hand-written CDL netlists and behavioural models (Verilog UDPs without timing) |
| `lef/` | committed LEF, generated by `spoke_gates/lef.py` |
| `lib/` | committed Liberty per corner, generated by `spoke_gates/characterise/` |
| `verilog/` | committed models with specify blocks, generated by `spoke_gates/characterise/` |
| `block/` | the pipeline stage's netlist, flow configuration, constraints and testbench, and the testbench's watchdog (`spk_watchdog.c`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, `tests/cases/` for inputs the project writes, `tests/fixtures/` for files from elsewhere, `tests/faults/` for planted faults |
| `doc/design_review.rst` | the review of the plan and what covers each finding |
| `doc/seu_study.md`, `doc/seu/` | the charge-injection testbench, its constants, the study and its answer, the committed critical-charge tables and spacing report, and the study's tables in `doc/seu/study/` |

## Gate plans

Every threshold gate is drawn by one renderer from a gate plan, and a new cell needs a new plan in `spoke_gates/plans.py` and no new drawing code. A plan is data. It lists the gate columns from left to right and, for each row, the device under every column as its left diffusion net, gate net, right diffusion net and size class (stack, keeper or output). Two neighbouring devices share the diffusion between them, so their nets must agree unless the row has a break (`BREAK`) there. The plan also gives a Metal1 track height for each net that joins more than one place, the gate contact pads that do not sit on their net's track, any Metal2 crossing, contact counts where the default would block a track, and the pin access points.

The plan of `spk_th22_su_1` reads as follows. Regions between the gates are written between the columns.

| Row | | A | | B | | Q | | A | | B | | QB (output) | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PMOS | keep_p | keeper | VDD | keeper | keep_p | keeper | QB | stack | reset1 | stack | VDD | output | Q |
| NMOS | keep_n | keeper | VSS | keeper | keep_n | keeper | QB | stack | set1 | stack | VSS | output | Q |

| Net | Track (um) | Joins |
|---|---|---|
| keep_n | 1.02 | the two keep_n regions, over the narrow keeper devices |
| Q | 1.36 | the keeper gate (pad moved 0.05 um left) and the output drains |
| A | 1.70 | both A gates |
| B | 2.10 | both B gates, the stack gate through a stub from its pad at 1.75 |
| QB | 2.52 | the PMOS drain and the output gate, through a stub from its pad at 1.75; the NMOS drain comes up on Metal2 |
| keep_p | 2.76 | the two keep_p regions |

The output stage is a fragment of its own, which the renderer places after the gate's columns. It shares the gate's last supply region when the nets agree and starts a new strip when they do not. The drive scales the fragment's output and Schmitt feedback devices, and a device wider than the row allows (0.96 um NMOS, 1.24 um PMOS) is split into fingers, each a column, whose gates are joined in GatPoly. The keeper stays at minimum width at every drive. Drive 2 of `spk_th22_su_1` composes to 14 transistors in 9 sites. The Schmitt stage has Metal2 and GatPoly bars of its own, which the renderer cannot repeat for fingers, so no plan composes drive 2 with a Schmitt output yet.

| Size class | NMOS W (um) | PMOS W (um) | Used for |
|---|---|---|---|
| stack | 0.74 | 1.12 | set and reset stacks of two devices |
| split | 0.42 | 0.56 | each of the two parallel stacks of the van Berkel form |
| stack3 | 0.74 | 1.00 | stacks of three devices, narrowed so that a gate pad reaches the track below the PMOS row |
| keeper | 0.42 | 0.42 | keeper, HOLD0, HOLD1 and the van Berkel joining devices, at every drive |
| output | 0.74 | 1.12 | output inverter and Schmitt series devices, times the drive |
| feedback | 0.42 | 0.42 | Schmitt feedback devices, times the drive |

A net that no Metal1 track can reach gets a crossing, which leaves a region through a via on its contact strap and runs in Metal2. A crossing ends on the region straight above or below, on another region of its own row (a Metal2 join along the row), or on a gate pad. To a gate pad it runs across in Metal2 at the pad's height, or at a height that the plan gives with a Metal1 stub down or up to the pad. A supply region in the other row runs straight to its rail in Metal1 and needs the other row empty there. Vias on the rails are not used, because the abutment check of `signoff run` places cells above and below at other offsets, and a via on or beside the rail line then meets theirs. A plan may also join the gates of neighbouring columns of one net with a GatPoly bar, and a gate plan's pin takes the place of the output stage's pin of the same net.

The renderer derives everything else from the plan. A region is contacted when its net is a supply or appears anywhere else in the cell. Contacts start at the device edge nearest the rail, as many as the narrower neighbouring device holds. Gaps are the least that the contacts, the width steps between devices and the gate pads beside them allow: 0.38 um for a contacted gap, 0.35 um between gate pads side by side, and 0.265 um plus any pad shift beside a lone pad. A cell is as wide as its strips (0.34 um at each contacted end, the gaps, 0.13 um a gate, and 0.21 um with two contacted ends for each break) plus 0.105 um at each side, rounded up to whole sites, and the strips are centred in it. A pin's access point is the point of the 0.48 um by 0.42 um grid on the plan's grid row and nearest its anchor, which is a region or a gate column, moved by a whole number of grid columns where the plan gives a step, and the renderer draws the Metal1 of the plan's Via1 type there.

Every coordinate is an integer number of nanometres (the database unit), on the 5 nm grid, from the plan's values onward. The primitives refuse a coordinate that is not, so no float sum reaches a shape and a cell is drawn the same under every Python release. Where a length is halved, as when the strips are centred in the cell or a contact is placed between two gates, an odd number of grid steps leaves the smaller half on the left (or below), so the strips of spk_th22_su_st_1 start 5 nm nearer the left edge than the right one. An access point midway between two grid columns takes the left one, and a finger width that the grid does not divide is rounded down. `make check` draws every cell again under a second Python release and compares the shapes.

A plan is checked before anything is drawn. A plan that names a net with no track, a gate with no column or a diffusion region with two nets is refused with an error that names the plan and the fault. The renderer does not check spacing itself, so run the drawn checks of `signoff run` on every new plan.

The draw step then refuses a cell in which any signal pin cannot take a Via1 at its access point, because the router starts on Metal2. At least one of the kit's single-cut vias (Via1_XX, Via1_XY, Via1_YX and Via1_YY) must fit there with its Metal1 inside the pin shape, its Metal2 at least 0.21 um (M2.b, measured corner to corner as the kit's deck does) from every Metal2 shape of the cell, and its cut at least 0.22 um (V1.b) from every Via1 of the cell. The message names the pin, the via type that came nearest to fitting and the shape in its way. Each cell's section above lists the via types that fit at each pin.

## Using the PCells in KLayout

The PCells load in a KLayout session with technology sg13g2 beside the kit's `SG13_dev`. Start KLayout with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, make sure `spoke_gates` is importable by KLayout's Python, and run `import spoke_gates.library; spoke_gates.library.load()` in the macro console. The library `SpokeGates` then offers `ThresholdGate`, `MosStack`, `ContactRow` and `Tie`. `ThresholdGate` refuses a threshold below 1 or above the weight sum, a weight below 1, and any parameter set with no hold vector. It draws a parameter set only when a gate plan and an output fragment compose it and the catalogue holds it, because CI takes every catalogue cell through the drawn checks of `signoff run`. It names any other valid set as one that it does not draw yet, and says which of the two is missing. Some sets that the plans compose have drawn with DRC errors (the van Berkel TH22 or the TH23 with the Schmitt stage, and the TH23 at X2). The Sutherland and van Berkel TH22 at X2 passed drc, abutment and lvs in a separate configuration, and are drawn once their cells enter the catalogue with release 2. The TH33 and the TH23w2 with the Schmitt stage or at X2 compose as well, but have not been taken through the drawn checks.
