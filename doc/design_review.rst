Design review
=============

Before any design work, the plan (spoke-gates architecture) was reviewed by
reviewers who had no part in it and who read only the customer's requirements
and the plan. They worked concrete cases through it, several of them in ngspice
and ``signoff`` on this machine, and reported only faults they could show. The
plan was then fixed. The table gives each finding with the test or run that
covers it today, and a finding that is not covered yet names the part of the
work that will cover it. Finding 28 was found when a clean clone built with
Debian's Python failed sign-off, findings 29 and 30 by a reviewer who read
the landed release 1 cells and their LEF against the requirements and the plan,
and findings 31 to 37 by a reviewer who read the pipeline stage, its flow
configuration and its testbench against the same two documents before they
landed. Findings 38 to 43 come from a reviewer who read the charge-injection
testbench, its benches and its faults against the same two documents before
they landed, and findings 44 to 49 from a second reviewer who read the
testbench again after the fixes of findings 38 to 43. Findings 58 to 66
come from a reviewer who read the critical-charge study (its continued and
transient searches, the kit-built C-element's bench, the output-stage runs
and the node-spacing report) against the same two documents before it
landed, and findings 67 to 73 from a reviewer who read the block
testbench's watchdog and the build's pick of its second Python release in
the same way. Findings 74 to 79 come from a reviewer who read the TH33 and
the TH23w2, their strikes in CI and the pipeline stage's output g against
the same two documents before they landed. Findings 50 to 52 come from the
review of the landed release 1 library, and 53 to 57 from the review of the
release 2 part of the plan; each enters the table with the work that
repairs it. Findings 80 to 84 come from the review of the plan's faster
simulations, findings 85 and 86 from a reviewer who read the saved start
and the seeded searches of the strike testbench against the same two
documents before they landed, and findings 87 and 88 were found while
those levers were built and measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PCell change moves pin A of ``spk_th22_su_1`` by one track and only
       the PCell source is committed. ``make`` had rewritten the committed LEF
       in place, so sign-off compared it with itself and the stale file in git
       passed.
     - high
     - ``make`` writes only under build/, and ``make views`` copies the views
       into lef/, lib/, verilog/ and doc/seu/ for a commit. Every
       ``[[rebuilt]]`` entry pairs a committed glob with its build/ glob.
     - ``make`` writes only under build/, and ``make views`` copies views into
       their committed folders and never runs in CI. A ``[[rebuilt]]`` pair
       holds ``lef/*.lef`` equal to ``build/lef/*.lef``. The ``[[fault]]``
       entry ``stale_view`` (patch ``tests/faults/stale_view.patch``) moves
       one pin rectangle of ``lef/spk_th22_su_1.lef`` and must fail the
       ``rebuilt`` check of ``signoff run``. Two more pairs hold
       ``lib/*/*.lib`` and ``verilog/*.v`` equal to their build/ copies.
       The critical-charge tables are not covered yet and get their pair
       when they are built.
   * - 2
     - The plan's release 2 figures for 8 cores (characterise 4 min, strike
       10 min, route 2 min, sign-off 1 min) come to 62.5 minutes on 2 cores,
       before pytest and the fault builds.
     - high
     - The whole ``.ci/run`` is budgeted at 45 minutes on 2 cores and timed
       under ``taskset -c 0,1`` at every release. CI strikes every row cell at
       the typical corner, and at the slow corner only the release 1 X1 cells
       and the SU and Schmitt X2 cells. The
       sweep, transient charge, cross-check and remaining slow-corner strikes
       run in ``make study``, and each fault build remakes only its own cell.
     - CI strikes all four release 1 cells at both corners (a search in
       ``make seu``, and strikes at the ends of each bracket in the strike
       benches of ``signoff run``), and leaves no strike to ``make study``
       yet. The clean-clone ``.ci/run`` was timed on 8 cores and under
       ``taskset -c 0,1``, and its worst case at the run ceilings worked out
       from that time (README, section "Critical charge"). Each fault build
       remakes only its own cell.
   * - 3
     - A TH22 strike run took 0.40 s at tb = 50 ps with a 10 ps step and
       1.94 s at tb = 5 ps with a 1 ps step, which would stretch the release 1
       strikes to 48 minutes on 2 cores. The planned sweep also reached
       ta = tb.
     - high
     - The source is written as a PWL with points tb/5 apart for the first
       10 tb and ta/10 apart after that, under a global maximum step of 10 ps.
       The testbench checks a budget of accepted time points per run in the
       log, and the sweep keeps ta at least 2 tb.
     - ``tests/test_seu_source.py`` checks the PWL spacing and that
       ``check_setting`` accepts ta = 2 tb and refuses ta just below it.
       ``tests/test_seu_bench.py::test_judge_holds_the_point_budget`` passes
       3,000 accepted time points and fails 3,001. A TH22 run takes about
       1,450 points and 0.5 s.
   * - 4
     - In the extracted ``spk_th22_su_1`` the nets A and B touch only gates.
       Polarity taken from the cell's diffusions left 16 of the 48 TH22
       strikes unrun, and those are the input strikes the customer asked
       about.
     - high
     - Polarity is taken from the bench netlist, so each input gets both
       polarities from the drains of its driving inverter. The node list is
       built before any run, and a node left without a strike fails the
       testbench.
     - ``tests/test_seu_bench.py``: the TH22 gets exactly its 12 strikes per
       state, A and B each both ways from their drivers
       (``test_inputs_take_both_senses_from_their_drivers``), and a cell
       with a net that touches only gates fails
       (``test_node_on_gates_only_fails``).
   * - 5
     - With ``spk_th22_su_1`` holding A=1, B=0, Q=0, the set-stack node sits
       near VDD less a threshold. An inverted diffusion-to-direction map
       pushes it up, nothing flips and the table reads above 30 fC, while the
       integration test and the linear sweep still pass.
     - high
     - A hand case injects 1 fC into a floating 2 fF node and expects a 0.5 V
       drop with only n diffusion and a 0.5 V rise with only p diffusion.
     - ``tests/test_seu_sim.py::test_strike_moves_a_node_the_way_of_its_diffusion``
       takes the sense from the hand netlist's diffusions and measures
       -0.46 V and +0.47 V, within 0.05 V of the hand figures. The kit's
       models add a little junction capacitance.
   * - 6
     - KLayout 0.30.8, given a PCell that raises on threshold 3 with weights
       (1, 1), drew the error on its error layer, wrote a GDS with an empty
       top cell and exited 0. The empty cell passes DRC, so a broken fault
       patch would still count as caught.
     - medium
     - A plain function checks the parameters and the gate plan before the
       cell is created. The draw step fails on any error-layer shape, on an
       empty cell and on a cell with no transistor. It does not count devices
       against the CDL, because LVS in ``signoff run`` judges that and a
       fault that removes a device must still draw so that LVS can catch it.
     - ``tests/test_draw.py`` (an error-layer shape, an empty cell and a cell
       with no transistor each fail the draw step and leave no GDS) and
       ``tests/test_catalog.py::test_bad_entry_fails_make`` (a catalogue entry
       with threshold 4 on weights (1, 1, 1) makes ``make`` fail).
       ``tests/test_faults.py::test_patched_cell_still_draws`` plants each
       layout fault in a copy of the package and draws its cell there:
       ``schmitt_feedback`` leaves ``spk_th22_su_st_1`` with 15 of its 16
       transistors, and ``keeper_contact`` leaves ``spk_th22_su_1`` with 11
       nets where the clean cell has 10. The faults check of ``signoff run``
       reports both caught by ``lvs``.
   * - 7
     - The cell table gave TH23w2 threshold 3, which is TH33w2. Driving A=1
       with B=C=0 from NULL must set Q, yet the planned cell would hold 0 and
       pass every check, because every view is generated from the catalogue.
     - medium
     - Threshold 2 with weights A=2, B=1, C=1, and a test that checks the
       truth table of each catalogue entry against its name.
     - ``tests/test_catalog.py::test_truth_tables`` checks the truth table of
       each catalogue entry against its name. The catalogue holds the four
       release 1 cells, so TH23w2 itself is not covered yet and will be when
       it is added.
   * - 8
     - ``spk_th22_su_1`` has 48 strikes over 4 held states. Its upset search
       costs 174 runs, or 300 with a transient-charge search, and the linear
       cross-check (300 runs) and the sweep (700 to 1,200 runs) had no line in
       the budget.
     - medium
     - The transient charge is searched only in the study, from the bracket
       the upset bisection left, in at most 7 more runs. The cross-check spans
       1 fC either side of the result. The testbench prints its run ceiling
       per cell and corner, fails past it and prints the runs it made.
     - The testbench prints the run ceiling (a run with no charge per state
       and 10 runs per strike) before it starts and the runs and
       core-seconds after.
       ``tests/test_seu_bench.py::test_run_ceiling_just_reached_and_just_passed``
       passes a ceiling equal to the runs needed and fails one run less, and
       the ``strike_runs_CELL``
       rows of ``signoff run`` hold each cell and corner between one run per
       strike and its ceiling. ``tests/test_seu_sim.py::
       test_bisection_agrees_with_a_linear_sweep`` is the cross-check at one
       node. The study searches the transient charge from the bracket of the
       upset runs in at most 7 more runs, and fails a search past 20 runs.
       ``tests/test_seu_study.py::test_transient_is_searched_below_the_upset``
       and ``test_runs_of_a_search_stay_within_its_limit`` check both, and
       the study's 1,048 searches took 6,161 runs in the run that made its
       tables.
   * - 9
     - The release 1 routed stage used C-elements with reset, which arrive
       only in release 2. A TH23 dual-rail majority fires on two inputs, so a
       third input arriving one handshake late meets the next wave and both
       output rails go high.
     - medium
     - Release 1 registers are TH22 cells, cleared by holding every rail and
       the acknowledge low. The rails of every majority input also feed the
       completion tree, and an Icarus case that delays one majority input by
       a handshake must never see both output rails high.
     - ``block/pipeline_stage.v`` registers every rail in a TH22 with
       ``ki`` and is cleared with every rail and ``ki`` low, which the
       testbench checks after 20 ns. The TH23 majority reads bits 0 to 2,
       whose OR gates all feed the completion tree. The ``late_majority``
       case of ``tests/test_block.py`` delays both edges of bit 2 by a
       measured handshake and passes on the structural and the routed
       netlist, with the both-rails monitor on throughout.
       ``block_incomplete_tree.patch`` takes bit 2 out of the tree, and
       ``late_bit2`` fails it. That patch trips the acknowledge check
       rather than the both-rails monitor, because the testbench's consumer
       waits for every output bit and so completes bit 2 itself. The
       monitor is shown to work by ``block_crossed_rail.patch``.
   * - 10
     - Only pins carry labels, so KLayout names QB and the stack nodes
       ``$n``. In the state A=1, B=0, Q=0 both QB and the set-stack node are
       sensitive, and the pair cannot be tied to its diffusions.
     - medium
     - Layout nets are named from the cross-reference of a KLayout LVS run
       against the CDL. The report fails on a sensitive node with no layout
       net or no diffusion, and the TH22 pair of QB and the set-stack node is
       checked against a hand measurement.
     - ``make spacing`` (part of ``make``) names the nets of a KLayout LVS
       of each cell from its cross-reference with the CDL and fails on a
       mismatch. ``tests/test_seu_spacing.py`` checks the qb to set1
       distance of ``spk_th22_su_1`` (0.130 um, one gate length) and two
       more pairs against values worked out from the PCell's rules, two
       rectangles at known distances, and the failures on a node with no
       layout net, a net with no diffusion, a CDL with a device removed and
       missing or garbled inputs. ``doc/seu/spacing.csv`` has a
       ``[[rebuilt]]`` entry.
   * - 11
     - A change doubles the keeper width. Every QB critical charge moves and
       CI reruns and passes, but the committed table and the stated answer
       stay as they were.
     - low
     - The testbench writes its tables under build/seu/, the committed CSV
       files under doc/seu/ get ``[[rebuilt]]`` entries, and single-thread
       ngspice runs repeat exactly. A copy with the keeper width changed must
       fail CI.
     - The tables under ``doc/seu/`` have a ``[[rebuilt]]`` entry, and the
       strike benches of ``signoff run`` strike every row of the tables of
       ``make seu`` at the ends of its bracket on signoff's own extraction. The fault ``keeper_width_table`` widens the keeper to
       0.62 um (at 0.84 um the drawn cell no longer matched its schematic),
       rebuilds and strikes ``spk_th22_su_1``, and is caught by
       ``rebuilt``. In the run that tried it, the QB critical charges at the
       typical corner moved from 17.34 fC and 18.22 fC to 23.14 fC and
       24.02 fC.
   * - 12
     - A schematic Sutherland TH22 at X1 with drivers and FO4 load upset only
       at QB (about 26 fC) and at the reset-stack node (about 25 fC), while Q
       needed about 100 fC. Every cell would report Q as above 30 fC, and the
       Schmitt question at the output would get no numbers.
     - high
     - The 30 fC table answers the requirement as written. The study carries
       every search that ends above 30 fC on to 200 fC (a first run at
       200 fC, then bisection to 0.1 fC in at most 12 runs), and the answer
       cites both tables.
     - ``make study`` carries every search on to 200 fC, and the study's
       class table sets the 30 fC figures beside the 200 fC ones. Q upsets
       at 54.07 fC to 105.62 fC at the typical corner in the run of commit
       26cbd85, and the answer cites both.
       ``tests/test_seu_study.py::test_search_past_30_is_continued_to_200``
       checks the continued search just past 30 fC and at 200 fC, and
       ``test_search_just_past_200_is_above_200`` just past it.
   * - 13
     - With ngspice's default step, delays in the 1 fF column were off by up
       to 1,174% against a 0.5 ps reference, because the output edge there
       lasts 10 to 30 ps. A step of a twentieth of the input ramp still missed
       by 75% at 2.507 ns and 1 fF.
     - high
     - The maximum step follows the output edge expected at each load. A test
       compares three grid points, the 1 fF corner among them, with a
       reference run at 0.5 ps or less and requires agreement within 1%.
     - The characteriser sets the maximum step to a tenth of the output edge
       expected at the grid point's load and input transition.
       ``test_time_step_agrees_with_a_half_picosecond_reference`` walks
       ``spk_th22_su_1`` at 18.6 ps and 1 fF, 2.507 ns and 1 fF, and
       174 ps and 180 fF, once at that step and once at 0.5 ps, and requires
       every delay and slew within 1%.
   * - 14
     - At the kit's contacted poly pitch of 0.51 um, six gate columns in one
       strip need at least 3.37 um, just over 7 sites. A and B span
       overlapping columns, and QB must cross between the rows inside the
       span of A, which needs more Metal1 tracks than the gap holds.
     - medium
     - 8 sites is the floor for the Sutherland TH22, with NMOS at most
       0.96 um and PMOS at most 1.24 um wide. Metal2 may be used inside a
       cell with OBS over it in the LEF, and pins stay on Metal1.
     - ``spk_th22_su_1`` is drawn 8 sites wide from its gate plan, with QB
       crossing to the PMOS row on Metal2, OBS over it in the LEF and its
       pins on Metal1. The other release 1 cells use Metal2 in the same way
       (``spk_th22_vb_1`` 10 sites, ``spk_th22_su_st_1`` 12,
       ``spk_th23_su_1`` 13). The drawn checks of ``signoff run`` (drc,
       abutment, lvs, lef) cover all four.
   * - 15
     - A sweep "over a factor" with no stated settings can grow to thousands
       of runs. Four settings on the Schmitt cell at two corners already cost
       about 1,100 core-seconds.
     - low
     - Five settings (nominal, ta halved and doubled, tb halved and doubled)
       on the plain and Schmitt TH22 at the typical corner, run only in
       ``make study``.
     - ``study.SETTINGS`` holds the five settings, and
       ``tests/test_seu_study_sim.py::test_source_constants_of_the_sweep_keep_ta_at_least_2_tb``
       checks them. The sweep took 416 searches and 2,370 runs in the run
       of commit 26cbd85.
   * - 16
     - The kit's X2 cells carry a load index up to 600 fF and a maximum
       capacitance of 0.6 pF. A 300 fF limit on our X2 cells would make the
       router buffer loads that the kit's own X2 cells drive.
     - low
     - The load index follows the kit's for each drive, 1 fF to 300 fF at X1
       and 1 fF to 600 fF at X2.
     - Not covered yet. It comes with the release 2 cells.
   * - 17
     - With ``spk_th22_su_1`` at A=1, B=0 the operating point has two stable
       solutions and a third between them, and one run started with Q at
       0.52 V. Its first arc then measured a delay from an undefined state.
     - high
     - Every walk starts at the reset vector, where the operating point is
       unique, and the characteriser requires Q within 10% of its rail before
       the first edge. uic is never used.
     - Every walk of the characteriser starts from the operating point at
       the reset vector, without uic. ``test_walk_started_off_its_rail_fails``
       starts a walk 0.121 V and 0.52 V off its rail and requires a failure,
       and 0.119 V passes.
   * - 18
     - The Schmitt TH22 at X1, slow corner, 300 fF load and 2.507 ns input
       transition gave an output slew of about 3.8 ns on a schematic
       estimate, past the kit's max_transition of 2.507 ns. A window sized for
       the typical corner cut the edge off, and the table would have held a
       truncated value.
     - high
     - The window of each grid point is sized from its expected edge, and a
       run whose output has not settled within 5% of its rail fails. The
       max_capacitance of each output is the load at which its slow-corner
       slew reaches 2.507 ns.
     - Each settling time is 0.1 ns plus three times a high estimate of the
       output edge. A walk whose Q is more than 5% from its rail at the end
       of a window fails (``test_walk_that_has_not_settled_fails``), and is
       run again with twice the time, at most twice, before the
       characterisation fails
       (``test_walk_that_never_settles_is_run_three_times_and_fails``).
       The Schmitt cell's max_capacitance comes out below 300 fF, and
       ``test_slow_slew_at_max_capacitance_is_the_kit_max_transition``
       simulates it at that load and 2.507 ns and finds the slew within 3%
       of 2.507 ns.
   * - 19
     - ``spk_th22r_su_1`` holds Q=1 at A=1, B=0 and RESET_B is pulled low.
       The reset PMOS pulls QB up while the HOLD1 path holds it down, and the
       slow corner may lose that ratio fight.
     - high
     - RESET_B also gates an NMOS in series with the HOLD1 path and one in
       series with the set network. The statetable, Liberty and Verilog carry
       RESET_B with its arc to Q and its release timing.
     - Not covered yet. It comes with the release 2 cells.
   * - 20
     - ``signoff`` refused a deck with only the PWL source and a 0 V source,
       because a deck must instantiate a library cell fed from {vdd}, so the
       locked row ``source_charge`` could never pass. A signed error of
       -0.3% would also fail a lone maximum.
     - high
     - The ``source`` bench instantiates ``spk_th22_su_1`` fed from {vdd},
       injects the source into it through a 0 V source that meters the
       current, and prints the absolute error in percent.
     - The ``source`` bench of ``signoff run`` passes ``source_charge`` at
       both corners (0.076% and 0.333%). The fault ``source_half_charge``
       is caught by ``spec:source_charge`` (50.2%).
   * - 21
     - An ngspice run that stops on "Timestep too small", or whose ``.meas``
       fails, still exits 0 and leaves a figure missing. The default PDK
       variable on this machine names another kit, so a deck that takes its
       .spiceinit from the environment loads the wrong models.
     - high
     - The runner scans every log for errors and failed measures and
       requires every expected figure. The Makefile, ``.ci/run`` and every
       deck set PDK=ihp-sg13g2 themselves.
     - The Makefile and ``.ci/run`` set PDK=ihp-sg13g2, and so does the
       environment of every ngspice run of the characteriser, which writes
       the kit's .spiceinit into each run folder
       (``test_runs_name_the_kit_whatever_the_machine_default``). The runner fails on any
       error line of a log, on a data file that is missing, garbled or cut
       short, and on a figure that a step lacks (``test_failing_log_fails``,
       ``test_missing_or_garbled_data_fails``,
       ``test_output_that_never_crosses_fails``). The strike testbench reads
       every reply of its ngspice session for error lines and fails on an
       unknown subcircuit and on a measure past the end of the run
       (``tests/test_seu_bench.py``), and on a missing or unreadable figure.
   * - 22
     - Called with ta = tb = 100 ps, the source generator divides by zero and
       writes a PWL of NaN, which ngspice rejects or reads as zero.
     - medium
     - At ta = tb the generator uses the limit Q t/ta^2 e^(-t/ta), and the
       integration test recovers Q within 1% there.
     - ``tests/test_seu_source.py`` checks the limit form against a hand
       figure and against the general form at ta = tb (1 + 1e-6), and
       ``test_source_charge_recovered_through_ngspice`` recovers 29.900 fC of
       30 fC at ta = tb. The ``source`` bench runs the same case.
   * - 23
     - Threshold 1 on weights (1, 1) is an OR gate with no hold vector,
       threshold 0 always sets, and a weight of 0 leaves an input
       unconnected. The PCell drew each, and the strike testbench found no
       held state and reported nothing.
     - medium
     - The parameter check refuses a threshold below 1 or above the weight
       sum, a weight below 1 and any set with no hold vector. The testbench
       fails on an empty state list.
     - ``tests/test_gates.py::test_refused_parameters`` (threshold 0,
       threshold 1 on weights (1, 1), a weight of 0 and threshold 4 on
       weights (1, 1, 1) are refused before any cell is created, and no GDS
       is written). ``tests/test_seu_bench.py::
       test_cell_without_a_held_state_fails`` covers the empty state list.
   * - 24
     - A strike run with drivers, FO4 load and the extracted netlist took
       1.14 s against the budgeted 0.40 s, which puts the release 1 CI
       strikes at 23 minutes on 2 cores. A new cell with an LVS mismatch needs
       a pending row that the locked list does not hold, so ``signoff lock``
       fails.
     - medium
     - Each node-and-state search runs in one ngspice process with
       ``alterparam`` and ``reset``, and the testbench prints core-seconds
       per cell and corner, from which the CI strike scope is set at each
       release. A cell enters the sign-off configuration only once its drawn
       checks pass.
     - Each search runs in one ngspice process (``bench.Session``), and the
       testbench prints the core-seconds of each cell and corner, which
       ``tests/test_seu_sim.py::test_core_seconds_agree_with_the_kernel_count``
       holds to the kernel's count within 20%. A strike run took about 0.5 s
       alone and 0.7 s to 0.9 s with eight side by side. The lock failure
       is handled now by the rule that a cell enters the sign-off
       configuration only once its drawn checks pass. ``spk_th22_vb_1``,
       ``spk_th22_su_st_1`` and ``spk_th23_su_1`` passed drc, abutment,
       lvs, pex, lef and original in a separate configuration before they
       were added.
   * - 25
     - The rule "column pitches rounded up to whole sites" gives
       ``spk_th22_su_1`` six columns at 0.51 um, 3.06 um and 7 sites, while
       its strip alone is 3.37 um. Activ would cross the boundary, and beside
       ``sg13g2_o21ai_1``, whose Activ starts 0.11 um inside its edge, the
       space would be under Act.b (0.21 um).
     - medium
     - A cell is as wide as its strips (0.34 um at each contacted end, the
       plan's gaps, 0.13 um a gate, and 0.21 um with two contacted ends for
       each break) plus 0.105 um at each side, rounded up to whole sites.
       A draw test holds device Activ 0.105 um inside the prBoundary.
     - The renderer places every cell by this rule.
       ``tests/test_plans.py::test_th22_width_rule`` compares the gaps of
       ``spk_th22_su_1`` with a hand calculation (3.625 um, so 8 sites), and
       ``test_new_cell_width_rule`` does the same for the other three
       release 1 cells (10, 12 and 13 sites).
       ``tests/test_draw.py::test_activ_inside_boundary`` holds every
       catalogue cell to 0.105 um, and ``test_activ_margin_measure`` checks
       the measurement at 0.105 um and 0.100 um, with the near side on
       either side. The abutment check of ``signoff run`` places the cell
       beside itself and the kit's cells.
   * - 26
     - In the Schmitt TH22, N1 (VSS to x), N2 (x to Q) and N3 (x to VDD) all
       need x beside them, so one unbroken strip shorts a device. N3 and P3
       also need VDD in the NMOS row and VSS in the PMOS row, and a Metal1
       line between two contacts of the other row leaves 0.095 um each side,
       under M1.b.
     - medium
     - Each output stage is a plan fragment of its own, with its break or
       extra column, its joins and a Metal2 drop for the feedback rails, and
       the renderer places it after the gate's columns. The Schmitt cell's
       site count is stated when it is drawn.
     - The inverter and the Schmitt stage are fragments that
       ``plans.compose`` places after the gate's columns. The Schmitt
       fragment breaks its NMOS row, so N1 and N2 share x and N3 has x
       beside it in a strip of its own, and ``spk_th22_su_st_1`` is 12 sites
       wide and passes the drawn checks of ``signoff run``. The Metal2 drop
       to the rails was drawn and failed the abutment check of
       ``signoff run``, because a via on a rail comes within 0.03 um of the
       via of a cell in the next row, and centred on the rail line it meets
       the vias of cells placed at other offsets. The feedback devices
       therefore have a column each with the other row left empty, and
       their VDD and VSS regions run straight to the far rail in Metal1
       through that room. A crossing to a rail always runs in Metal1, so a
       plan cannot ask for a via on the rail. A crossing to the rail of the
       other supply is refused (``tests/test_plans.py::test_crossing_fault``,
       case "rail of the other supply"), and so is a supply region in the
       other row with no crossing (``test_plan_fault``). The renderer does
       not check that the other row is empty where such a run passes, and
       the drc check of ``signoff run`` is what catches a plan that gets it
       wrong. This change to the plan has not had a review of its own.
   * - 27
     - Re-rendering ``spk_th22_su_1`` from its plan moves pin A, so the hunk
       of ``tests/faults/stale_view.patch`` no longer applies, and a fault
       whose patch fails is no catch, so the faults check fails.
     - low
     - The patch is regenerated in the commit that re-renders the cell.
     - The patch was regenerated with the re-rendered cell and still moves
       the A pin pad one site to the left. The faults check of
       ``signoff run`` reports ``stale_view`` caught by ``rebuilt``.
   * - 28
     - A clean clone whose ``.venv`` was made from Debian's ``python3``
       (3.13) drew ``spk_th22_su_st_1`` with every column 5 nm left of the
       layout that Python 3.11 draws, so ``rebuilt`` failed on its LEF and
       ``lef`` found 17 Metal1 pieces under no pin or obstruction. The
       renderer centred the strips with ``round()`` on float micrometres,
       and Python 3.12 and later sum floats with compensation, so a
       half-grid value rounded the other way.
     - high
     - Every coordinate is an integer in nanometres from the plan's values
       onward, and the primitives refuse any other. A halved length gives
       the smaller half to the left or bottom, and an access point midway
       between grid columns takes the left one. ``make check`` draws every
       catalogue cell under a second Python release and compares the
       shapes.
     - ``make second``, which ``make check`` and so ``.ci/run`` run, makes
       ``build/second/venv`` from the second release that the build picks
       (finding 52; pyenv's ``python3.13``, which runs Debian's 3.13.5,
       with this machine's usual ``PATH``), draws
       the catalogue with it and runs ``python -m spoke_gates.samelayout``,
       which printed both releases and found all four cells the same. Run on
       the code before this change in a scratch copy, it named
       ``spk_th22_su_st_1``, layer 1/0 and an Activ box 5 nm apart.
       ``tests/test_samelayout.py`` covers a shape moved by one database
       unit in either file, a changed text, a layer on one side only, a
       missing, garbled or wrongly named GDS, and a second interpreter of the
       same release or none. ``tests/test_primitives.py`` holds the
       conversion, the halving rule and the refusal of a float or off-grid
       coordinate.
   * - 29
     - QB's Metal2 crossing to the output gate of ``spk_th23_su_1`` ran at
       y 2.00 um to 2.20 um from x 1.72 um to 5.73 um, over B's pad and most
       of B's track, and no Via1 of any type fitted at any point of B.
     - high
     - The crossing runs at 2.60 um, so that B takes a Via1 on its track,
       and the draw step refuses a cell in which any signal pin takes no
       Via1 at its access point.
     - ``spoke_gates.pinaccess``, called by the draw step, tries the kit's
       four single-cut Via1 types at each label, with the Metal1 inside the
       pin, the Metal2 0.21 um from every Metal2 shape (Euclidean) and the
       cut 0.22 um from every Via1. ``tests/test_pin_access.py`` holds its
       limits (0.205 um fails and 0.21 um passes, on both sides and at a
       corner, and a cut at 0.215 um and 0.22 um), a via whose Metal1 leaves
       the pin, an unlabelled pin, a label off the grid, a missing pin, the
       nearest of two shapes in both orders, and the via definitions against
       the kit's tech LEF. ``test_old_pins_refused`` draws the TH23 with the
       crossing at 2.10 um and the draw step refuses pin B. B now takes only
       Via1_XY, because the QB Metal2 from the set network passes 0.19 um
       beside the Metal2 of Via1_XX. The routed block will be the run that
       shows the pins reached.
   * - 30
     - The stated access points of Q (3.84, 0.84) and B (1.44, 2.10) of
       ``spk_th22_su_st_1`` and of A (0.96, 1.68) of ``spk_th22_vb_1`` took
       no legal Via1, and the README listed Via1_XX at pins where only
       Via1_XY fits.
     - medium
     - Q of ``spk_th22_su_st_1`` moves to (3.84, 1.26). B of the Sutherland
       TH22 plan moves to (2.40, 2.10) in ``spk_th22_su_1`` and
       ``spk_th22_su_st_1``, which share it. The QB drains of
       ``spk_th22_vb_1`` are joined in Metal2 along the NMOS row, only the
       right pair turns to the output gate, and A moves to (1.92, 1.68).
       Widths are unchanged. The README lists every via type that fits at
       each pin.
     - The same draw check as finding 29 passes every pin of the four cells,
       and ``test_old_pins_refused`` refuses the three old pins.
       ``test_readme_pin_table`` holds the README's access points and via
       types to the check and its antenna figures to the committed LEF. The
       drc, abutment and lvs checks of ``signoff run`` pass on the moved
       pins. The ``stale_view`` patch still applies, because pin A of
       ``spk_th22_su_1`` did not move.
   * - 31
     - A stage whose eight registers are kit buffers, so that ``ki`` reaches
       nothing, passed both cases, because the consumer always moved ``ki``
       before the producer moved the data.
     - high
     - A monitor fails any register output that rises while ``ki`` is low
       or falls while it is high, and a ``slow_consumer`` case answers
       5.5 ns late.
     - ``block_no_registers.patch`` fails ``slow_consumer`` in
       ``test_planted_bug_caught``. The structural and routed netlists pass
       it in ``test_stage_passes``.
   * - 32
     - Only bit 2 was ever late, so a tree that leaves out bit 0 (also an
       input of the majority) or bit 3 passed, and the testbench refused a
       late bit 3.
     - high
     - One late case per bit, ``late_bit0`` to ``late_bit3``.
     - ``block_incomplete_bit0.patch`` fails ``late_bit0`` only and
       ``block_incomplete_tree.patch`` fails ``late_bit2`` only. A planted
       bug that leaves out bit 1 or bit 3 is not written.
   * - 33
     - A kit NAND fed back on itself while ``ki`` is high holds vvp at one
       time step, where the limit of simulated time never comes, and the
       runner waits for ever.
     - medium
     - The reviewer proposed a time-out in seconds on the simulator. The
       project limits runs by count and not by seconds, so the case was
       first listed as a miss. Finding 51 repairs it with a watchdog that
       counts each net's value changes within one time step and fails the
       run past 1,000.
     - ``tests/test_block.py::test_zero_delay_loop_fails`` with
       ``block_zero_delay_loop.patch``, which runs and ends with the
       watchdog's message naming ``spin``.
   * - 34
     - A true-rail majority of kit gates with no hysteresis passed, although
       its output fell while one of its rails was still data.
     - low
     - A monitor fails ``m_t`` or ``m_f`` rising on fewer than two of its
       rails or falling before all three are null.
     - ``block_plain_majority.patch`` fails every case in
       ``test_planted_bug_caught``.
   * - 35
     - ``test_routed_netlist_holds_every_row_cell`` tested what the routed
       check of ``signoff run`` checks, and matched a cell name anywhere in
       the text.
     - low
     - The test is removed.
     - The routed check of ``signoff run`` (``uses`` items).
   * - 36
     - The flow configuration and the test listed the row cells by hand, so
       a new cell of the catalogue would not reach the flow.
     - low
     - The Makefile passes the catalogue's cells to the flow in
       ``SPOKE_CELLS``, and ``block/config.mk`` stops when it is empty.
     - ``make block`` in ``.ci/run``, and the routed check of
       ``signoff run``, which fails when a row cell is missing from the
       block.
   * - 37
     - ``judge`` took any line that begins with ``tb:`` and never read the
       case that the testbench echoed, so a misspelt plusarg would quietly
       rerun the plain case.
     - low
     - The run must echo exactly the case it was given, and every other
       line must match a known pattern.
     - ``test_judge_refuses``, with a wrong case line, a missing one, no
       output and an unknown ``tb:`` line.
   * - 38
     - A change that lets every search upset below 30 fC runs every search to
       its 10 runs. At the ceiling of 10 runs per strike, CI's two full
       strike passes (``make seu`` and the strike benches of ``signoff
       run``) came to about 52 minutes on 2 cores, past the 45-minute
       budget.
     - medium
     - The strike benches of ``signoff run`` no longer search. They strike
       every node in every held state at the two ends of the bracket that
       the table of ``make seu`` gives it, at most two runs per strike. A
       first fix, which allowed one run to a strike that pushes its node
       further into the rail it holds, was dropped: in ``spk_th23_su_1`` at
       the slow corner (A=1, B=0, C=0, Q=0), set2 sits at VSS between two
       off devices, and a down strike takes it below VSS, turns on the B
       device and flips QB. The run ceiling allows 8 runs per search on
       average (finding 44).
     - ``tests/test_seu_bench.py`` (``test_confirm_finds_a_bracket_that_does_not_hold``,
       ``test_confirm_finds_an_upset_below_30_listed_above``,
       ``test_confirm_finds_missing_and_extra_rows``), the
       ``strike_runs_CELL`` rows of ``signoff run``, and the 2-core time of
       ``.ci/run`` with its worst case at the run ceilings (README, section
       "Critical charge").
   * - 39
     - Nothing tied a state's label to the input levels applied. With the
       input vector reversed in the bench, the row A=1 B=0 Q=0 of set1 went
       from 17.17 fC to above 30 fC and every test passed.
     - medium
     - Every run measures each input at the strike time, and the run fails
       when one lies more than 10% of VDD from the level of its state.
     - ``test_judge_refuses_inputs_off_the_state`` and
       ``test_judge_held_margin_just_inside_and_just_past``, and on ngspice
       every run of ``make seu`` and of the strike benches.
   * - 40
     - The judge's two limits (VDD/2 for an upset and 10% of VDD for a held
       level) had no case just past them, so a margin of 24% or an upset
       threshold of 0.2 VDD passed every test.
     - medium
     - Cases 1 mV either side of each limit.
     - ``test_judge_upset_just_short_of_and_just_past_half_vdd`` and
       ``test_judge_held_margin_just_inside_and_just_past``.
   * - 41
     - No run had zero charge, so a held state that decays by itself within
       the window would enter the table as a critical charge of 0.0586 fC.
     - low
     - Each held state is first run with no charge, and the testbench fails
       when the cell flips in it.
     - ``test_state_that_flips_with_no_charge_fails``,
       ``tests/test_seu_sim.py::test_runs_with_no_charge_hold_in_every_state``,
       and every ``make seu`` and strike bench run.
   * - 42
     - The fault ``source_half_charge_test`` matched only the pytest
       ``FAILED`` line, which a missing netlist or a crash prints as well.
     - low
     - The test's assertion prints the charge recovered, and the fault's
       ``says`` is the line that the halved source gives (14.9885 fC).
     - The faults check of ``signoff run``.
   * - 43
     - ``doc/seu_study.md`` gave the FO4 range as 130 ps to 237 ps (the
       README's table starts at 122.4 ps), spoke of a sweep that does not
       exist yet, cited a finding by number, and the pending list still
       called the time constants unstated.
     - low
     - The text is corrected, the sweep is named as not run yet, the
       citation names the finding, the time-constant row is dropped and the
       critical-charge row is narrowed to the study's extended table.
     - ``tests/test_seu_table.py::test_study_table_is_the_committed_one``
       holds the study's table to the committed tables. The rest was read,
       not tested.
   * - 44
     - The README's worst case at the run ceilings counted ``make seu`` and
       the strike benches but left out the fault build of
       ``keeper_width_table``, a whole search of ``spk_th22_su_1`` on one
       core (ceiling 484 runs), and the strike runs of pytest.
     - medium
     - The worst case adds the fault build at its ceiling. The strike runs of
       pytest are a fixed number, already in the measured time. With the
       fault build added, a whole search per strike came to 46 minutes, so
       the run ceiling of each cell and corner is now 8 runs per search on
       average, for a worst case of 39 minutes.
     - README, section "Critical charge", from the 2-core ``.ci/run``.
   * - 45
     - ``table.read`` accepted a bracket that no search can end with (0 fC to
       30 fC, or a critical charge that is not the bracket's upper end), and
       the strike bench then confirmed it in two runs.
     - low
     - A row must hold the first charge alone above it, or a bracket exactly
       one final bisection step wide below 30 fC whose upper end is its
       critical charge.
     - ``tests/test_seu_table.py::test_missing_or_garbled_built_table_fails``.
   * - 46
     - The tables gave the bracket ends to 0.0001 fC, so the strike bench
       struck up to 0.00005 fC away from the charges that the search had run,
       and could rarely report a row that holds as differing.
     - low
     - The ends are written exactly (up to 10 significant digits), and the
       critical charge to 0.01 fC beside them.
     - ``tests/test_seu_table.py::test_table_rows_give_the_bracket_or_above_30``.
   * - 47
     - ``differing_rows`` counted disagreements, so a row that failed at both
       ends counted twice.
     - low
     - The bench counts the rows that the disagreements name.
     - ``tests/test_seu_bench.py::test_confirm_finds_missing_and_extra_rows``
       and ``test_confirm_finds_a_bracket_that_does_not_hold``.
   * - 48
     - The ``strike_runs_CELL`` rows of ``signoff run`` could not tell
       whether the runs with no charge were made, because dropping them left
       ``spk_th22_vb_1`` inside its bounds.
     - low
     - No change. Each strike bench makes the run with no charge of every
       state before its strikes and exits non-zero when one fails, and the
       run counts of the unit tests include them.
     - ``tests/test_seu_bench.py::test_run_ceiling_just_reached_and_just_passed``
       and ``tests/test_seu_sim.py::test_runs_with_no_charge_hold_in_every_state``.
   * - 49
     - The confirmation tests had no bracket end just past the upset
       threshold, and the study's table called its searches strikes, which
       the testbench's log uses for a node struck one way.
     - low
     - Cases with the upper end exactly at and 0.0001 fC below the threshold
       and the lower end exactly at it, and the column is named searches.
     - ``test_confirm_finds_a_bracket_that_does_not_hold``.
   * - 50
     - On the extracted X1 netlists, doubling the Schmitt stage's series
       devices, which gives it the inverter's output current, raised Q's
       critical charge of ``spk_th22_su_st_1`` above that of
       ``spk_th22_su_1``, while the plan compared the two stages only at
       equal device widths, where the Schmitt cell is the weaker. The
       single comparison confounds drive with hysteresis.
     - high
     - The study gives each output stage's drive and each Schmitt stage's
       hysteresis beside the comparison at equal widths, and states that
       its answer holds at equal widths only. The comparison at equal
       drive, ``spk_th22_su_st_2`` beside ``spk_th22_su_1``, comes with
       the X2 drives.
     - Partly covered. ``make study`` on a clean clone of 26cbd85 measured
       the drive (55% of the inverter's pull-down and 50% of its pull-up
       current at the typical corner) and the hysteresis, and
       ``tests/test_seu_study_sim.py`` checks the drive against the kit's
       ``sg13g2_inv_1``. The equal-drive comparison is not covered yet:
       ``signoff/pending`` holds ``plan:study:answer`` until the X2 drives
       give it.
   * - 51
     - With ``block_zero_delay_loop.patch``, vvp loops at one time step,
       the limit of simulated time never comes, and only CI's own time
       limit would end ``make block``.
     - medium
     - Every run of ``python -m spoke_gates.blocktb`` loads a watchdog, a
       VPI module built from ``block/spk_watchdog.c``, on every net that
       the runner reads from the netlist under test. It counts each net's
       value changes within one time step and, past 1,000, forces that net
       to x, names it and ends the run. The runner refuses a run whose
       first line is not the watchdog's.
     - ``tests/test_block.py``: ``test_zero_delay_loop_fails`` (the patch
       fails with ``net spin changed 1001 times``), a burst net of
       ``tests/cases/block_burst.v`` that changes 1,000 times in one time
       step (passes) and 1,001 times (fails), as a scalar and as a bit of
       a vector, two bursts in both orders (the one with more changes is
       named), both netlists' six cases at a limit of 1, the net reader on
       a netlist in the flow's form, on thirteen garbled ones, on a file with
       two stages and on a missing file, and the watchdog's refusal of a
       faulty net list, a faulty limit and a missing module.
   * - 52
     - With ``/usr/bin/python3`` (3.13) first on ``PATH``, a clean-clone
       ``.ci/run`` failed 13 tests of ``tests/test_samelayout.py`` because
       the build's second Python was ``/usr/bin/python3``, of the same
       release, although ``/usr/bin/python3.11`` is on the machine.
     - medium
     - When ``SECOND_PYTHON`` is not set, the build takes the first
       ``python3.N`` on ``PATH`` or in ``/usr/bin`` of a release other
       than its own and prints it, and fails with one line naming every
       interpreter it tried when there is none.
     - ``tests/test_secondpython.py``, with fake interpreters that print a
       release: the first of another release on ``PATH``, ``PATH`` order
       in both orders, ``/usr/bin`` after ``PATH``, interpreters that fail
       or print a garbled release, none at all, ``SECOND_PYTHON`` set to a
       good and a faulty interpreter, and the build's own rule with a fake
       first on ``PATH``. The clean-clone ``.ci/run`` of the commit that
       lands the repair, run once with the machine's ``PATH`` (second
       release pyenv's ``python3.13``) and once with a folder that holds
       only a ``python3`` link to ``/usr/bin/python3`` first on ``PATH``
       (build 3.13, second release pyenv's ``python3.11``).
   * - 55
     - Release 2 has about 1,250 searches in the plan's first scope of CI
       strikes. At 8 runs per search, ``make seu`` could take about 10,100
       runs and the strike benches about 2,590, about 71 minutes on 2 cores
       for the strikes alone.
     - high
     - The run ceiling of every cell and corner is a run with no charge per
       held state and 4 runs per search on average
       (``CEILING_PER_SEARCH`` in ``spoke_gates/seu/bench.py``). The TH33
       and the TH23w2 are struck at the typical corner only in CI, as the
       ``corners`` of their sign-off rows state, and at the slow corner in
       ``make study``. The whole ``.ci/run`` is measured on 2 cores.
     - The clean-clone ``.ci/run`` of commit f4037ae under ``taskset -c 0,1``
       (2,052 s, which is 34 minutes), and the worst case at every run ceiling worked from it in
       the README's section "Critical charge" (3,315 s, which is 55 minutes).
       ``tests/test_seu_table.py::test_study_table_is_the_committed_one``
       holds the ceilings that the study document quotes to 4 runs per
       search.
   * - 58
     - ``make`` wrote ``build/seu/spacing.csv``, and the ``[[rebuilt]]``
       entry of ``doc/seu/*.csv`` found 8 files committed and 9 built, so a
       clean-clone ``signoff run`` failed ``rebuilt``.
     - high
     - The report is committed as ``doc/seu/spacing.csv``, and
       ``make views`` copies it with the tables.
     - The ``rebuilt`` check of ``signoff run`` in the clean-clone
       ``.ci/run`` of the commit that lands the study.
   * - 59
     - Seven transient runs narrow a 30 fC bracket only to 0.23 fC and a
       170 fC bracket to 1.33 fC, while the table printed the upper end to
       0.01 fC as if it were resolved.
     - medium
     - A bracket still wider than 0.1 fC is written as its two ends, and
       the study says that the 7 runs resolve 0.1 fC only from a bracket of
       12.8 fC or less.
     - ``tests/test_seu_study.py::test_charge_text_gives_an_unresolved_bracket_its_ends``
       (a bracket of 0.1001 fC and one of 0.1 fC) and
       ``test_transient_is_searched_below_the_upset``.
   * - 60
     - The continued search, the transient search, the crossing measure,
       the floor of the bisection and the output-stage runs had no tests.
     - medium
     - Tests for each, with cases just past 30 fC and 200 fC, unequal
       values in both orders, and missing or garbled figures and tables.
     - ``tests/test_seu_study.py``, ``tests/test_seu_study_sim.py`` (Q's
       upset and transient brackets under ngspice's own EXP source, each
       end moved out by 3%, and the output inverter's drive against the
       kit's ``sg13g2_inv_1``), ``tests/test_seu_report.py`` and the floor
       cases of ``tests/test_seu_search.py``.
   * - 61
     - The study's tables did not name the run that made them, and
       ``make study-views`` left the tables of an older setting in place.
     - low
     - Each table names the commit of the tree that ran it in its third
       line, and ``make study-views`` empties ``doc/seu/study/`` first.
     - ``tests/test_seu_study.py::test_study_tables_read_back`` reads the
       commit line of every committed table.
   * - 62
     - The docstring of the output-stage deck said the inputs sat at a hold
       vector while all were low, and the plain stages showed 0.5 mV of
       hysteresis.
     - low
     - The docstring says the inputs are low and why that sets no figure,
       and the study calls the 0.5 mV to 1.1 mV of the plain stages the lag
       of the sweep.
     - ``tests/test_seu_study_sim.py::test_output_inverter_drives_as_the_kit_inverter``
       holds the plain stage's gap under 2 mV at both corners.
   * - 63
     - The kit-built C-element is struck without the wiring between its
       three gates, so ``set_n``, ``hold_n`` and Q lack the wire
       capacitance of a placed circuit, and their critical charge reads a
       little low against the library cells, which carry their own.
     - low
     - No change. The study states the bias beside the comparison.
     - Not covered. A placed and extracted kit-built C-element would cover
       it.
   * - 64
     - Once the X2 cells exist, the study would strike ``spk_th22_su_st_2``
       with four ``sg13g2_inv_2``, and the equal-drive comparison needs
       four ``sg13g2_inv_1`` on both cells.
     - low
     - The load of a study bench must be settable apart from the drive.
     - Not covered yet. It comes with the X2 drives.
   * - 65
     - An input that upsets below 30 fC has no diffusion inside the cell,
       so the spacing report would stop ``make`` on a physical result
       rather than on broken naming.
     - low
     - No change, because the plan asks the report to fail on a sensitive
       node without diffusion. No input upsets below 49.59 fC in any
       table today.
     - ``tests/test_seu_spacing.py::test_pairs_refuse_a_faulty_input``
       (the case of an input in a table copy).
   * - 66
     - ``study.read`` was never called, ``signoff/pending`` still listed
       the spacing and the kit-built C-element as not built, and the
       bisection's ceiling message left out its floor.
     - low
     - The report and the tests read the study's tables with
       ``study.read``, the settled rows are dropped, and the message names
       both ends.
     - ``tests/test_seu_study.py::test_study_table_refuses_garbled_input``
       and ``signoff run`` comparing ``signoff/pending`` with the lock.
   * - 67
     - A loop with an XOR tap on the loop net and its inverse, or two loops
       at once, printed the watchdog's FAIL line and then held vvp for ever,
       because only the first net past the limit was forced, and that net
       need not be in a loop that keeps running.
     - high
     - After the first net passes the limit, the watchdog forces every
       watched net that changes again, so that every loop through a net of
       the netlist is cut.
     - ``tests/test_block.py::test_zero_delay_loop_fails`` with
       ``block_loop_glitch_tap.patch`` and ``block_two_loops.patch``
       beside ``block_zero_delay_loop.patch``.
   * - 68
     - A net that only an ``assign`` used, such as
       ``assign spin = ~(ki & spin);`` with no declaration, was not
       watched, and the loop through it hung vvp.
     - medium
     - The net reader takes the nets of an assignment of nets or constants
       and refuses any other assignment.
     - ``tests/test_block.py::test_nets_of_a_flow_netlist`` (an
       undeclared net on the left of an assignment) and the ``expression``
       case of ``test_garbled_netlist_fails``.
   * - 69
     - A flattened escaped name (``\u_a.n1``), an escaped vector and a
       one-bit vector (``[0:0]``) were refused with a FAIL line, because
       the net list dropped the backslash, split the escaped vector wrongly
       and gave a bit to a vector that vvp treats as a net.
     - low
     - The net list keeps the escaped name, gives the bit of a vector
       apart from its name, and watches a one-bit vector as a net.
     - ``tests/test_block.py::test_nets_of_a_flow_netlist`` on
       ``tests/cases/watch_netlist.v``, which holds all three.
   * - 70
     - A net that changed only its strength 1,001 times in one time step
       failed as a net, while a bit of a vector did not.
     - low
     - The watchdog counts changes of logic value only, for nets and for
       bits of vectors.
     - ``tests/test_block.py::test_changes_of_strength_alone_are_not_counted``
       (a net and a bit of a vector).
   * - 71
     - The pick took the oldest ``python3.N`` of a folder, which could be
       older than the project's ``requires-python`` (3.9 with pyenv's
       ``PYENV_VERSION=3.11.7:3.9.18``), and never checked that the
       interpreter could make a venv.
     - medium
     - A release below the least that ``requires-python`` in
       ``pyproject.toml`` allows is passed over, and so is an interpreter
       that cannot import ``venv`` and ``ensurepip``. The list of tried
       interpreters gives the reason for each.
     - ``tests/test_secondpython.py::test_release_older_than_the_project_allows_is_passed_over``
       (3.10 passed over, 3.11 taken), ``test_least_release_refuses_a_faulty_project``
       and ``test_only_python3_n_that_runs_is_taken``.
   * - 72
     - ``SECOND_PYTHON`` of the build's own release was accepted and failed
       only after a whole second environment had been made.
     - low
     - The pick refuses a ``SECOND_PYTHON`` of the build's release, of a
       release older than the project allows, or one that gives no
       release.
     - ``tests/test_secondpython.py::test_second_python_set_to_one_of_no_use_fails``.
   * - 73
     - The make-level test of the pick ran the real ``.venv`` rule, which
       could make a venv in the tree, and the case with no second release
       could not be reached through make, because ``/usr/bin`` was fixed.
     - low
     - The folder searched after ``PATH`` is the make variable
       ``SECOND_SYSTEM`` (``/usr/bin``), and the tests run make with
       ``-o .venv/.installed``.
     - ``tests/test_secondpython.py::test_make_takes_the_first_on_path``
       and ``test_make_fails_when_there_is_none``.
   * - 74
     - The study's cells and its report took in the two new catalogue
       cells, but no study tables had been made for them, so
       ``python -m spoke_gates.seu report`` stopped on a missing table and
       no slow-corner critical charge of either cell existed.
     - high
     - ``make study`` ran on a clean clone of the commit that lands the
       cells, its tables are committed in ``doc/seu/study/``, and the study
       document's tables are printed from them.
     - ``tests/test_seu_report.py::test_doc_holds_every_table_of_the_report``
       and ``tests/test_seu_study.py::test_study_agrees_with_ci_below_30``.
   * - 75
     - The study document and the README still gave 8 runs per search and
       its ceilings (``test_study_table_is_the_committed_one`` failed with
       388 against 4 + 48 x 4), and the document's table of CI runs left
       out the new cells.
     - high
     - Both give the ceiling of 4 runs per search, the table holds a row
       for every committed CI table, and the README's budget is worked
       again from a 2-core run.
     - ``tests/test_seu_table.py::test_study_table_is_the_committed_one``,
       which now counts every committed CI table.
   * - 76
     - The 2-core budget had not been measured again. The TH33's strike
       bench alone took 1.58 core-seconds per run under a load of about 9,
       against 0.65 for the release 1 benches.
     - medium
     - The clean-clone ``.ci/run`` is measured on 2 cores once, and the
       README gives the runs and core-seconds of every cell and corner
       from the 8-core run.
     - The clean-clone ``.ci/run`` of commit f4037ae under ``taskset -c 0,1``
       (2,052 s, which is 34 minutes).
   * - 77
     - The kit OR of the false rails of b and c is an orphan while a is
       true, since nothing waits for it to return to null. Eight TH22 cells
       as buffers after it (about 3 ns) made five of the six cases fail
       with ``g_f`` rising without the rails that give it, because the kit
       models carry no delay and the testbench cannot see the assumption
       otherwise.
     - low
     - The README states the timing assumption, and the slowed OR is a
       planted bug that the testbench must catch. The construction is the
       plan's.
     - ``tests/test_block.py::test_planted_bug_caught[block_slow_orphan]``.
   * - 78
     - A catalogue cell with no strike rows in ``signoff/spoke_gates.toml``
       stops ``make seu``, so a new cell cannot be built by ``make`` before
       its rows are written.
     - low
     - Kept, because a cell with no rows would otherwise be struck at a
       default that nobody chose. The message says that a catalogue cell
       is struck only once its strike rows are there, and a new cell's
       rows land with its catalogue entry.
     - ``tests/test_seu_scope.py::test_faulty_scope_fails`` (no table row,
       no runs row).
   * - 79
     - The README's figures of the routed block (38 instances) were those
       of the stage before the output g.
     - low
     - The figures are taken again from the clean-clone run that lands the
       cells.
     - The clean-clone ``.ci/run`` of commit f4037ae on 8 cores.
   * - 80
     - Each row of a committed strike table held the runs of its search (10
       for ``qb`` down in A=0 B=1 Q=0 of ``spk_th22_su_1``). A confirmed seed
       takes 2, so on the first landing every table would differ from
       ``doc/seu/`` with no bracket moved, and a row that moves takes 2 seeds
       and 10 more runs, past a limit of 10 per search.
     - high
     - The committed tables drop the runs column, which the log of
       ``make seu`` prints for every row it searched. A seeded search may take
       12 runs, and it takes the runs at its seed's ends where the bisection
       meets them.
     - ``tests/test_seu_table.py::test_table_rows_give_the_bracket_or_above_30``,
       ``tests/test_seu_search.py::test_seed_one_grid_step_off_falls_back_to_the_cold_bracket``
       and the ``[[rebuilt]]`` pair of ``doc/seu/*.csv`` in the clean-clone
       runs of commit db3b318, whose tables equal the committed ones.
   * - 81
     - A single set of start voltages, made from the deck of the first strike
       with the meter node ``strike`` tied to input A, was copied into the
       deck that strikes ``qb``. It put ``strike`` at 1.2 V and ``qb`` at 0 V
       across a 0 V source, both started near 0.6 V, and the cell failed its
       held check or upset at too low a charge.
     - high
     - The start voltages leave out the meter node and every node that an
       ideal source holds, come from the run with no charge of the same
       invocation, and belong to one state and one netlist. The first run of
       every search lists the deck's nodes with ``wrnodev`` and fails when
       they differ from the saved ones.
     - ``tests/test_seu_bench.py::test_deck_from_saved_voltages_clamps_every_node_but_the_meter_and_the_held_ones``,
       ``test_held_nodes_follow_the_ideal_sources``,
       ``test_deck_refuses_the_voltages_of_another_state_or_netlist`` and
       ``test_garbled_saved_voltages_fail``, and
       ``tests/test_seu_sim.py::test_deck_with_other_nodes_than_the_saved_ones_fails``
       and ``test_saved_start_and_entry_give_the_same_bracket``.
   * - 82
     - The study's continuation from 30 fC to 200 fC lies on a grid of
       30 + k 170/2048 fC, and its transient search starts from every run of
       the upset search. Seeded, Q up in A=0 B=1 Q=0 of ``spk_th22_su_1``
       would start its transient search from 0 fC to 105.54 fC and leave
       0.82 fC unresolved after its 7 runs.
     - medium
     - Only the searches of ``make seu`` and of the ``strike`` command are
       seeded. The study's search job refuses a seed.
     - ``tests/test_seu_study.py::test_study_search_refuses_a_seed``.
   * - 83
     - The comparison of the characteriser's step with a 0.5 ps reference ran
       on ``spk_th22_su_1`` at the typical corner only, so a coarser step
       would have gone unchecked at the slow corner and at the fast corner to
       come.
     - medium
     - The comparison runs at every corner that the characteriser reads.
       The fast corner's edge estimate is taken from a measured edge when
       that corner is characterised.
     - ``tests/test_characterise_sim.py::test_time_step_agrees_with_a_half_picosecond_reference``,
       once for each corner.
   * - 84
     - At 18.6 ps and 300 fF the A-rise internal power of ``spk_th22_su_1``
       is 0.0074 pJ, what is left of about 0.439 pJ of supply energy once
       C V^2 is taken off, so a 0.01% change of the supply integral moves it
       by 0.6%, and a relative bound cannot hold.
     - medium
     - Delays and slews may move by at most 0.5% or 0.5 ps, and energies by
       at most 0.5 fJ.
     - A comparison of the Liberty files that ``make lib`` wrote on commit
       78e33c5 with those of commit 1673248, entry by entry (4,736 a
       corner): no entry moved at either corner, and the ``[[rebuilt]]``
       pair of ``lib/*/*.lib`` in the clean-clone runs of commit db3b318.
   * - 85
     - A committed table holding a byte that is not UTF-8, or a field longer
       than the CSV reader's limit, stopped ``make seu`` with
       ``'utf-8' codec can't decode byte 0xe9`` or a traceback before any
       run, for every cell, where a garbled table should only lose its seeds.
     - low
     - The seed reader decodes the file and reads its rows inside its own
       refusals, so such a table seeds nothing and its searches start at
       30 fC.
     - ``tests/test_seu_table.py::test_undecodable_or_overlong_table_seeds_nothing``.
   * - 86
     - ``make seu`` reads the committed tables as seeds, so ``make views``,
       which copied every table whether it had changed or not, made the next
       ``make`` strike every cell again (493 s on 2 cores).
     - low
     - ``make views`` copies the tables with their times, which are older
       than the stamp of the run that made them.
     - The recipe of ``make views`` in the Makefile (``cp -p``).
   * - 87
     - Started from voltages saved at the entry's strike time, the strike
       0.1 ns after t = 0 moved the bracket of ``set1`` down in
       A=1 B=0 C=0 Q=0 of ``spk_th23_su_1`` at the typical corner up by one
       grid step (16.99 to 17.05 fC became 17.05 to 17.11 fC). Its critical
       charge lies 0.0004 fC below a grid point, the node is still settling
       (0.029 fC per ns of settling), and a strike at t = 0 missed the entry's
       figure by 0.0007 fC.
     - high
     - The voltages are saved 0.1 ns before the entry's strike time, at the
       first time point from then, and the strike deck strikes exactly as
       long after t = 0, so the cell has settled as long as in the entry.
     - ``tests/test_seu_sim.py::test_saved_start_and_entry_give_the_same_bracket``,
       whose TH23 case is this row, and a cold and a seeded run of
       ``python -m spoke_gates.seu tables`` on the code of commit 81660e3,
       which both rebuilt all ten CI tables unchanged.
   * - 88
     - The plan's lever of a coarser characteriser step (a fifth of the
       expected output edge) missed: at the slow corner the A to Q rise
       delay of ``spk_th22_su_1`` at 174 ps and 180 fF lay 1.11% from the
       0.5 ps reference, and the Liberty delays moved by up to 2.1% (20.7 ps)
       and energies by up to 2.4 fJ.
     - medium
     - The step stays at a tenth of the expected edge, and the characteriser
       saves its time by one ngspice session per cell and corner instead.
     - ``tests/test_characterise_sim.py::test_time_step_agrees_with_a_half_picosecond_reference``
       at both corners (worst 0.25% typical and 0.44% slow at a tenth).
