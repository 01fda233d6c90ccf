Design review findings
======================

This table follows the findings of the design review of the plan, and of its second, third and fourth reviews, through the project. Each row gives the failing case in short, its severity, what the project does about it, and the test or run that covers it. Where the part is not built yet, the row names the step of the work order that brings it and the row of ``signoff/pending`` that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate-contact pads centred on contacted lines 0.42 um apart are 0.15 um apart, under poly.2.
     - blocks the release
     - ``place.gate_lines`` lets every pad slide by up to half the width it adds to its line, takes the middle of the leftmost and rightmost packings so that crowded pads end exactly poly.2 apart, and widens a gap only where sliding cannot make room. Neighbouring pads of one gate are joined in poly.
     - ``tests/test_build.py::test_poly_spacing_cut_moves_the_pads`` (clean gap 0.21 um); ``signoff run`` drc and abutment on NAND2_X1 and AOI21_X1 (six pad columns in a row). The placer does not draw the band's second pad row, and no cell of the library needs it (finding 13).
   * - 2
     - A lowered poly.2 that moves no shape leaves the poly_spacing_cut fault inert.
     - blocks the release
     - The pad gap is poly.2 itself, so any lowered value moves the pads.
     - The poly_spacing_cut fault in ``signoff/zone_knit.toml`` (fails drc) and ``test_poly_spacing_cut_moves_the_pads`` (planted gap 0.17 um, poly shapes differ).
   * - 3
     - A plain ring oscillator compares FO1 edges with the fit's FO4 edges and hides a swapped edge.
     - blocks the release
     - ``studies/logical_effort.py`` runs a five-stage INV_X1 ring in which every stage also drives three dummies, loaded in turn as the chain's copies are, so each stage is the chain at h = 4, and compares each edge at each corner with the fit's own line at h = 4. The 15 % and 25 % of the first plan gave way to 3 % after finding 14.
     - ``make logical-effort`` in CI, which fails when the cross-check fails: the loaded ring agreed with the fit within 0.2 % on each edge at both corners in the study run at commit faea779 (``reports/logical_effort.md``). ``tests/test_effort_tools.py::test_a_planted_fit_bug_fails_the_cross_check`` plants effort_edges_swapped: the plain ring then differs from g + p by -8.3 % and +9.4 % at tt and by -19.9 % and +25.3 % at ss, and the study fails (test run at commit 8c5cd48).
   * - 4
     - Lowering only the true inputs never weakens a complement-driven path of the DCVSL margin bench.
     - wrong result
     - ``benches/dcvsl_margin.sp`` is written by ``zone-knit margin-bench`` from the DCVSL cells' descriptions. For every path of either tree, from every legal state in which the other tree conducts, it lowers the high level of every input on the path, true or complement, and bisects that level; the figure is the highest level over all cases.
     - ``signoff run`` spec row dcvsl_xor2_overturn on the RC-extracted DCVSL_XOR2: 0.672 of vdd at ss_100C_1v60 and 0.616 at tt_025C_1v80, against 0.75, in the run of ``studies/dcvsl_load.py`` at commit 83b603b (``reports/dcvsl.md``). ``tests/test_margin.py`` widens the complement-side load in a patched copy and requires the figure to rise through the false tree's cases, including the all-complement path A_N & B_N, and runs the binding case once more with its level ramped over 400 ns (0.6731 against the bench's 0.6719 at ss, in the test run at commit e2ce0cc). The bench's reader refuses a missing case, a level that is not a finite number and a figure that is not the highest case level.
   * - 5
     - One unlisted failing case fails CI although 18 of 20 are clean.
     - blocks the release
     - Planned: a pending row for each miss, build failures recorded as misses.
     - Step 8; ``plan:cases:aoi_oai``.
   * - 6
     - Rail contacts of flipped rows sit 0.08 um apart.
     - blocks the release
     - ``route.rail_shapes`` centres every rail mcon and its li1 on the row edge at x = 0.23 + 0.46 j.
     - ``signoff run`` abutment (flipped rows sharing rails) on INV_X1, NAND2_X1 and TAP. The routed block comes with step 5.
   * - 7
     - With INV_X4 or BUF_X4 as the word-line driver, one of the two cells is never placed.
     - blocks the release
     - Planned: INV_X4 drives the word lines, BUF_X4 the block outputs.
     - Steps 5 and 7; ``plan:block:decoder``.
   * - 8
     - Half of nwell.2a from each side leaves INV_X1 an n-well 0.11 um wide.
     - blocks the release
     - nwell, nsdm, psdm, the rails, areaid.standardc and the boundary run from edge to edge; the n-well also reaches 0.19 um past the sides, so that a lone cell encloses its p diffusion by difftap.8.
     - ``signoff run`` drc and abutment on every cell.
   * - 9
     - An nfet_01v8 under 0.42 um passes the reader and cannot be simulated.
     - wrong result
     - ``netlist.py`` names the model by width in both directions.
     - ``tests/test_netlist.py`` at 0.36, 0.415 and 0.42 um, from both names.
   * - 10
     - Five hundred print points give a 20 ps largest step and a 26 % error on the fastest transition.
     - wrong result
     - ``zone_knit.characterise`` sizes each transient to its own table entry and gives ``tran`` an explicit largest step (row 39).
     - ``tests/test_characterise.py::test_the_fastest_entry_agrees_with_a_fine_step`` (INV_X1's fastest entry against a 0.1 ps step, within 1 ps or 2 %); ``signoff run`` arcs on every delay and slew table at both corners.
   * - 11
     - The brute-force oracle takes hours at 10 fingers.
     - costly
     - ``tests/oracle.py`` is a dynamic program over the fingers used of each device and the net at the right end, apart from ``order.py``; brute force checks it on rows of up to 7 fingers and the closed form from the networkx multigraph on rows of up to 12. ``order.py`` itself runs an A* search over both rows at once, exact up to 12 fingers a row, and an Euler heuristic above that which says so.
     - ``tests/test_oracle.py`` (12 fingers in about 0.15 s); ``tests/test_breaks.py`` compares the breaks drawn in every library cell, every netlist in ``tests/cases/order`` and the 27 unseen gates of ``tests/cases/gates`` with the oracle, and the networkx closed form with the oracle on every dual row. The rows of DCVSL_XOR2 and DIFFBUF are not dual and are listed in the test. A case that pays more breaks than the oracle gets a ``plan:breaks:`` row in ``signoff/pending``; in the test run at commit 83b603b none does.
   * - 12
     - The kit's decks do not code licon.9.
     - wrong result
     - ``rules/sky130.rules`` holds licon.9 and the template caps the pad licon at 2.04 - 0.11 um. ``rules/extra.drc`` checks licon.9 on every cell with its own value from the rule manual, not the table's.
     - ``make drc-extra`` in CI; ``tests/test_extra_drc.py`` (0.11 um passes, 0.105 um and a licon inside psdm fail); the licon9_table_cut fault.
   * - 13
     - Two pad levels cut the n finger budget to 0.795 um and fold the DCVSL trees.
     - costly
     - Pads stay on one level. ``order.py`` puts an n finger and a p finger of different gates in one column only when the n finger fits the two-level budget, and ``zone-knit template`` prints both budgets (1.335 um and 0.795 um). The build allows no such column, because the placer does not draw the second pad level.
     - ``tests/test_template.py``; ``tests/test_order.py::test_a_second_pad_level_pairs_unlike_gates_only_when_allowed`` (five columns become three) and ``::test_a_second_pad_level_refuses_an_n_finger_over_its_budget`` (0.8 um against 0.795 um). DCVSL_XOR2's tree fingers are 0.84 um, over the two-level budget, so its trees share no column with the loads: the build prints 12 columns and 1 break, the oracle's least, and ``signoff run`` drc, lvs and abutment pass on it. Its trees do not fold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One DCVSL switching event toggles Y and Y_N together, so a power tool adds the internal energy of both arcs and reports twice the supply energy.
     - wrong result
     - ``zone_knit.characterise`` shares the internal energy of an event that switches both outputs evenly between the Y and Y_N tables, so that the two sum to the event once.
     - ``tests/test_characterise.py``: for DCVSL_XOR2 at tt (A rising with A_N falling, B = 0, at the FO4 point), the two shares plus the load and leakage energy come to 73.4 fJ against 73.2 fJ from a separate supply-energy run, and counting the event twice (114.1 fJ) fails the comparison, in the test run at commit e2ce0cc.
   * - 14
     - With the chain method the loaded ring and the chain at h = 4 are one circuit, so a swapped edge (13.5 % apart at ss) and a doubled p (14 to 18 % at h = 4) pass a 25 % check. These figures come from the second review of the plan.
     - wrong result
     - Each edge at each corner within 3 %: the loaded ring against the fit at h = 4, the plain ring (h = 1) against g + p, where p is about 40 % of the stage delay, and the rings' difference over 3 against the slope. The patches effort_edges_swapped and effort_p_doubled in ``tests/faults/`` are planted in a copy of the project.
     - ``tests/test_effort_tools.py::test_a_planted_fit_bug_fails_the_cross_check`` on INV_X1 extracted by ``signoff extract``: swapped lines fail the plain ring on both edges at both corners, and a doubled p puts the plain ring 30.4 to 33.8 % under g + p; the clean fit holds (``::test_the_cross_check_holds_on_the_clean_fit``), all in the test run at commit 8c5cd48. ``tests/test_effort.py`` moves each of the four ring figures (plain and loaded, rise and fall) 3.15 % up and down and finds only that edge failing. Moved by 2.85 %, a plain ring keeps every comparison within 3 %; a loaded ring keeps its own comparison and every comparison of the other edge, while the rings' difference over 3 moves by 4.6 to 4.8 % with it and is not asserted.
   * - 15
     - Driving every point of the sweep with one FO4 ramp puts the input-slope term into p: INV_X1 p_inv 3.06 against 0.87 from a chain, with C-only extraction, in the second review of the plan.
     - wrong result
     - The chain method: the timed stage's input comes from a copy of the same cell at the same h, and every copy drives h copies in turn. Stage k of the chain stands for h^(k-1) copies through a multiplier on every element of a copy of the extracted netlist.
     - The study run at commit faea779: INV_X1 at tt has tau 21.08 ps and p_inv 0.90, and the plain ring agrees with g + p within 0.3 % on each edge at both corners. ``tests/test_effort_tools.py::test_a_scaled_copy_loads_like_separate_copies`` times INV_X1 into three copies as one scaled instance and as three instances (59.95 ps rising and 61.20 ps falling both ways, in the test run at commit 8c5cd48). ``::test_a_compound_row_agrees_with_a_chain_of_separate_instances`` times NAND2_X1's B row (A = 1) at h = 4 in a chain of 341 separate instances: 125.48 ps against g h + p of 125.87 ps rising (-0.31 %) and 107.94 ps against 107.44 ps falling (+0.47 %), within the 3 % it requires, in the same run.
   * - 16
     - C-only extraction hides the cells' li1 and poly resistance, about 10 % of INV_X1's FO4 delay.
     - wrong result
     - ``signoff/zone_knit.toml`` extracts every cell with devices with parasitics = "rc" (TAP keeps "c"), and ``zone-knit characterise`` simulates that netlist, ``build/extracted/NAME.spice`` from ``signoff extract``.
     - ``signoff run signoff/zone_knit.toml`` arcs: every delay and slew table of INV_X1, NAND2_X1, AOI21_X1 and DCVSL_XOR2 at both corners agrees with signoff's own runs on the RC netlist (234 items, with the transition tables taken as the largest over the side states, in the CI run at commit a250c06).
   * - 17
     - A draw that lowered licon.9 in the table to 0.09 um moved the pad licon under psdm, and ``make drc-extra`` passed because it read its limit from the same table. nsd.5b cut to 0.10 um moved TAP's n tap, and no deck fired.
     - wrong result
     - ``rules/extra.drc`` states every value itself, from the rule manual, and never opens the table. It checks licon.9, licon.14, licon.15, npc.4, the implant enclosures nsd.5a, nsd.5b, psd.5a and psd.5b, the opposite-implant spacings nsd.7 and psd.7, diffusion without implant (nsd.9, psd.9), and the n-well width nwell.1 on each cell alone, which a placed row hides by merging the n-well of neighbours (a table cut of nwell.1 to 0.67 um left TAP and FILL_X1 alone 0.67 um of n-well). nsd.7 and psd.7 found TAP's taps 0.125 um from the other implant; TAP now keeps the larger of each tap's enclosure and the other implant's spacing, so an nsd.5b cut alone no longer moves a shape.
     - The faults licon9_table_cut, nsd5b_table_cut (which also lowers psd.7, the rule that now governs that edge) and nwell1_table_cut fail ``make drc-extra`` in the ``signoff run`` faults check; ``tests/test_extra_drc.py`` runs the script on the cut geometry with a cut copy of the table beside it. Every table entry is read by the generator (``tests/test_rules.py::test_every_entry_is_read_by_the_generator``), and ``make drc-extra`` also runs on the unseen-gate set in CI.
   * - 18
     - Two cells a site apart leave their n-well overhangs 0.08 um apart, under nwell.2a, so the block cannot be clean without a fill cell.
     - blocks the release
     - FILL_X1, FILL_X2 and FILL_X4 (LEF class CORE SPACER) carry the rails, the n-well and both implant bands, and ``block/flow.tcl`` fills every gap with them after routing; TAP is CLASS CORE WELLTAP for ``tapcell``.
     - ``signoff run signoff/zone_knit.toml`` routed on the block that ``make block`` places and routes in CI: every row cell used as drawn, LVS of 248 devices, no Magic or KLayout DRC violation; the block has 92 fill cells (``reports/block.md``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Forty fingers a row do not hold every drive-4 gate of six inputs (AOI221_X4 needs 45 p fingers).
     - costly
     - Planned: rows of up to 40 fingers for drive-4 gates whose pull-up stacks are at most two deep, and AOI221_X4 refused with the limit named.
     - Step 8; ``plan:limit:forty_fingers``. The reader refuses a row of more than 20 fingers today (README, Limits).
   * - 20
     - The skew between a DCVSL pair grows at every stage, so a delay from one fixed pin of the pair has no fixed value (+236 ps at stage 3 and -114 ps at stage 4 from pin A).
     - wrong result
     - The logical effort chain of a DCVSL cell times each output edge from the input of its pair that moves the same way (the rising output from the rising input), which repeats at every stage, and prints the delay at h = 4 beside the Liberty arc from the same input. The driven bench and the skew at the parity tree's output come with step 7.
     - ``tests/test_effort.py::test_a_dcvsl_edge_is_timed_from_the_input_that_moves_the_same_way`` (both sides, both outputs, both edges of DCVSL_XOR2's A input); the DCVSL rows of ``reports/logical_effort.md`` from the study run at commit faea779, where the chain's falling outputs are 34 to 42 % faster than the Liberty arc, which ramps both inputs together. The study found the rising outputs' delay bent in h. Since each point is judged against 2 % of its own delay, every rising-output sweep of every side state misses at both corners, and one falling sweep at tt, in the study run at commit 8c5cd48 (``plan:effort:DCVSL_XOR2``); the kit's xor2_1 misses at h = 1 as well (``plan:effort:sky130_fd_sc_hd__xor2_1``). The driven bench and the block's skew figure: step 7, ``plan:bench:dcvsl_driven``.
   * - 21
     - Some datasheet figures have no committed source, and no CI step builds the datasheets.
     - blocks the release
     - Planned: ``reports/kit_cells.md`` from the project's characteriser and benches on each kit match, reports from the margin and driven benches, and ``make datasheets`` with its test as the last step of CI.
     - Step 9; ``plan:doc:datasheets``.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Outside a checkout the corners and TAP cannot be found, so a plain install stops before its first simulation.
     - blocks the release
     - Planned: the corner table and the sources of TAP and FILL as package data, and TAP and FILL built into the user's folder.
     - Step 9; ``plan:flow:user_cell``.
   * - 23
     - A user's configuration that includes the locked limits inherits the library's DCVSL margin rows, and has no block for the routed check, so it can never pass.
     - blocks the release
     - Planned: kind, kit and corners written from a packaged copy of the locked limits, and a small routed block of the user's cell.
     - Step 9; ``plan:flow:user_cell``.
   * - 24
     - A broken netlist rebuilt into a folder leaves that folder's earlier views empty.
     - wrong result
     - Planned: the flow works in a staging folder and replaces the user's files after its last step.
     - Step 9; ``plan:flow:user_cell``.
   * - 25
     - A one-terminal rule for misspelt nets would refuse a tie cell's output port on a single drain and a diode-connected node.
     - blocks the release
     - ``netlist.py`` refuses a net that is not a port and touches a single drain, gate or source, counting terminals and not devices, at the line of that terminal (a misspelt rail such as VGDN). A port on one drain stays legal, and a diode-connected node has two terminals on its own device. The reader also refuses a stage output, a net that both a pull-up and a pull-down reach, that is neither a port nor the gate of a device, so a NOR2 that lost Y from its ``.subckt`` line no longer builds a cell without an output.
     - ``tests/test_netlist.py``: ``test_misspelt_rail_is_named_at_its_own_line``, ``test_net_on_one_terminal`` (a drain, a source and a gate), ``test_tie_outputs_on_a_single_drain``, ``test_tie_with_a_diode_connected_node``, ``test_drain_and_gate_of_one_device_are_two_terminals``, ``test_nor2_without_its_output`` and ``test_nor2_without_its_output_writes_nothing``, ``test_stage_output_read_by_a_gate`` (BUF2 without its internal net as a port), and ``test_every_library_and_gate_netlist_reads`` over every library cell, unseen gate and order case. Both tie forms pass the reader and build (row 38).
   * - 26
     - A datasheet page with g and p takes far more than 30 s of one core (NAND2_X1's chains alone 23 s, a DCVSL cell's 481 s).
     - costly
     - Planned: a user's page takes the Liberty and layout figures, g and p come behind an option that states its cost, and the goal is 45 s of one core for a static two-input gate with its routed block.
     - Step 9; ``plan:flow:user_cell``.
   * - 27
     - A second cell built into the same folder replaced the first in its Liberty.
     - wrong result
     - Planned: one Liberty a corner and one configuration a folder, rewritten from every cell that the folder holds.
     - Step 9; ``plan:flow:user_cell``.
   * - 28
     - A user's NAND2_X1 with other widths got the library's specify block, because the lookup goes by name.
     - wrong result
     - Planned: the project's Liberty serves only a netlist equal to the library cell's schematic, with ``--liberty`` or the folder's own Liberty otherwise.
     - Step 9; ``plan:flow:user_cell``.

Unseen library review
---------------------

Rows 29 and 30 come from the review that fed the generator a public 32-cell generic-process library, its widths scaled to SKY130 and its devices renamed, kept outside the project. Rows 31 to 34 were found by the cases and probe netlists written for those two repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A 2:1 multiplexer, XOR2 and XNOR2 whose second stage pairs each data input with S or S_N (or with A_N and B_N) in both networks were refused as not complementary in the state S=1, S_N=1, which the inverter never gives.
     - blocks the release
     - ``verilog.check_stages`` walks every input state (an input X_N beside X is its complement) through the stages in order, with each gate that an earlier stage drives at that stage's level, as bit-parallel words; a stage that floats or fights in such a state is still refused, with the state and the levels of its internal gates. The sizer judges a written pull-up the same way, and now lets a pfet conduct with its gate low: before, a correct written pull-up such as ``A | B`` under ``A & B`` was refused.
     - ``tests/cases/gates``: MUX2I_PAIRED, MUX2_PAIRED, XOR2 and XNOR2_PAIRED, in the break test and in ``signoff/gates.toml`` (drc, lvs, lef and abutment); ``tests/test_verilog.py`` (their truth tables, EINV refused, a swapped pairing refused, X_N pairs); ``tests/test_sizing.py`` (MUX2I_PAIRED.toml, NAND2_PULLUP.toml, bad_pullup_swapped.toml).
   * - 30
     - A latch built as a combinational cell whose Verilog forgot the stored value with its clock low.
     - wrong result
     - A loop of stages (a stage output that reaches a gate of its own stage) is refused with its nets and the cycle when it holds more than one state or settles to none in some input state, or when its stages are all complementary; the message says that sequential cells are not built yet. A loop through a ratioed stage that settles to one state in every input state, as a DCVSL cell's cross-coupled load does, is still built.
     - ``tests/cases/gates/refused.toml`` (DLATCH, EINV, DFF_TG), ``tests/test_build.py::test_a_gate_that_must_be_refused_is_refused_with_its_reason``, ``tests/test_breaks.py``; ``tests/test_verilog.py`` (a cross-coupled pair, a keeper whose node floats in one of its two states, a ring at EN=1, ten and eleven inverters in a ring, a loop of complementary stages that settles).
   * - 31
     - The hand-drawn multiplexer's order with the fewest breaks does not route, though the same order read from the other end does.
     - blocks the release
     - Each order is tried as found and then mirrored before an order that weighs routing against breaks.
     - ``tests/test_build.py::test_an_order_that_does_not_route_is_tried_mirrored_first``, ``tests/test_order.py::test_a_mirrored_order_reads_the_same_columns_from_the_other_end``.
   * - 32
     - XNOR2_PAIRED built with a met1 fill 0.045 um wide between two via pads that met at a corner, which the sign-off's drc and abutment checks refused.
     - wrong result
     - Once the same-net gaps are filled, a fill that leaves a part that no square of the layer's width reaches is replaced by a join reaching the width into each shape, or the route fails and the next order is tried. Each library cell, unseen gate and order case that built before writes the same GDS, byte for byte, as before the change.
     - ``tests/test_route.py`` (three joins in both orders, with KLayout's width and space checks on the result as a second measure; a join that another net blocks; ``thin_area`` just under and at the width).
   * - 33
     - A flip-flop of transmission gates was refused for a stage output that nothing reads, which is not its fault.
     - misleading message
     - The reader refuses a device whose channel joins two nets that each touch an nfet and a pfet, naming it as a pass gate.
     - ``tests/test_netlist.py::test_transmission_gate``, ``test_a_pass_device_is_named_only_where_both_ends_touch_both_kinds``; DFF_TG in ``tests/cases/gates/refused.toml``.
   * - 34
     - The truth table of a cell with a feedback loop and ten inputs takes minutes to minimise, since the states where X = X_N are free rows.
     - costly
     - Not fixed; the eleven-input refusal has a test, the ten-input case does not.
     - Open; named in the closing note of this repair.

First release I
---------------

Row 35 comes from the third review's mapping of a real netlist onto the library. Rows 36 to 38 were found while the drivers, the buffer and the tie cell were built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Yosys's abc crashed on the library's Liberty with its default script, because the library had no buffer, and nothing faster than an X1 gate could drive a fanout of 16.
     - blocks the release
     - INV_X4, BUF_X4 (a unit inverter driving a four-unit one), AOI22_X1 and TIE join the library, each signed off at both corners. ``synth/check.py`` maps a design with abc's default script (DCVSL cells excluded, constants on TIE), refuses any cell that the library cannot place, and proves the netlist equal to its source in Yosys.
     - ``tests/test_synth.py`` (a 4-bit adder and a comparator of ``tests/cases/synth`` map and prove; a Liberty without BUF_X4 crashes abc and fails; DCVSL, generic and unknown cells and a flip-flop are refused; a wrong gate and a swapped cell fail the proof); ``make synth`` in CI.
   * - 36
     - BUF_X4's Liberty function named its internal net (``!(X)``), which abc could not read and Yosys's ``read_liberty`` accepted without a warning.
     - wrong result
     - An output whose stage reads a net that is not a pin takes its function from the settled truth table over the pins.
     - ``tests/test_characterise.py::test_liberty_functions_name_only_pins`` (BUF_X4, TIE, INV_X1); ``tests/test_synth.py`` reads every function of the committed Liberty.
   * - 37
     - BUF_X4's falling transition into 16 times its input load at ss was 12 % above a fine-step simulation, because the transient's largest step was sized from the buffer's input, a quarter of its output stage.
     - wrong result
     - The loads of the tables and the expected transition that sizes each step scale with the larger of the widest input's gate and the widest gate of an output's own stage, so BUF_X4's tables also reach the loads that its output stage drives (to 311 fF, as INV_X4's do, where they had stopped at 78 fF).
     - ``tests/test_characterise.py::test_a_buffer_edge_into_a_heavy_load_agrees_with_a_fine_step`` (within 3 %; 12.5 % with loads and step scaled from the input) and ``test_a_buffer_is_scaled_by_its_output_stage``; the sign-off's arcs check on BUF_X4 at both corners.
   * - 38
     - A tie cell could not be built, because its outputs have a network to one rail only and the Verilog writer found no stage for them.
     - blocks the release
     - A net that an output or a gate reads, with a network to one rail only, whose gates are rails or other such nets, is a constant at its rail's level; the build stops if its network is then off, or if an output is held only by a device gated by itself, a threshold from its rail. A diode-held node inside the cell may still bias a gate. The size stage writes TIE from ``kind = "tie"``, and characterisation gives a cell with no input its one leakage state and no timing group.
     - ``tests/test_verilog.py`` (TIE, a node held by a tie pair inside a NAND2, a diode-held tie-high, an output gated by itself, a tie net that nothing turns on, an open-drain output); ``tests/test_sizing.py`` (TIE's devices, three bad tie descriptions); ``tests/test_characterise.py::test_a_tie_cell_has_one_leakage_state_and_no_arc``; ``tests/test_liberty.py::test_a_tie_cell_reads_back_with_constant_outputs_and_one_leakage``; TIEHI_DIODE, TIE_RAIL and TIE_X2 in ``signoff/gates.toml``.
   * - 39
     - INV_X4's slow rise_transition lay 2.08 ps from a 1 ps step, each step being a fifth of a rough estimate.
     - wrong result
     - Each step is a fifth of the transition that earlier runs predict, and ``trtol`` is 1.
     - ``tests/test_characterise.py::test_every_committed_delay_and_transition_lies_near_a_fine_step``
   * - 40
     - The README gave the Liberty corners without saying that cells at 1.60 V are slower cold, so zk_ss_100C_1v60 bounds no colder die.
     - misleading documentation
     - The Characterisation section's Corners row says so.
     - None, a change to the README alone.
