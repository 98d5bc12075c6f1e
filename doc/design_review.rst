Design review
=============

The plan was reviewed six times by reviewers who saw only the specification and the plan. The first review (R1 to R10) was shown with runs on this machine, and the plan was corrected before any code was written. The second review (S1 to S3) was worked on paper only. A third review (V1 to V4) took the plan as built for the first release, with the reference manual, and was shown with runs of the product and of ngspice. The plan was then changed for S1 to S3, and the changed plan was reviewed once more (T1 to T5), with runs on this machine. U1 was found by sign-off on the cells added for the first complete libraries. The threshold extension, its variant libraries and the mixed chains were reviewed by one more reviewer who saw only the specification, the plan and the changed part of the plan (W1 to W10), with OpenSTA and Yosys runs but no ngspice run. W11 was found by the variant runs. The release's own review at the third landing measured two faults of the characterisation with runs held out from the build (C1, H1), the plan was changed for both, and one more reviewer who saw only the specification and the changed plan worked cases through the change with ngspice and OpenSTA runs (X1 to X5). Each finding is kept here with the test or run that now covers it. A finding whose part is not built yet says so and has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - sky130_fd_sc_hd__buf_8 at 5 ns and 0.5 fF (and a21oi_2 B1 at 1.5 ns) crosses the output trip point before the input does, so a search that starts at the input's trip point finds nothing and the cell is dropped.
     - high
     - The output crossing is searched from the start of the input ramp (``td`` on the target), exactly one crossing must lie in the window, and negative delays are written as measured.
     - ``test_negative_delay_is_measured`` (buf_8 cell_rise measured negative) and ``test_a21oi_2_b1_rising_gives_a_negative_delay`` (B1 rising at 1.5 ns and 0.5 fF gives cell_fall −66.6, −69.2 and −61.7 ps in the states A1 A2 = 00, 01 and 10).
   * - R2
     - buf_8 at 0.01 ns and 5 pF needs delay plus 1.85 output slews to settle within 1 %, so a run of delay plus one slew fails its settle check.
     - high
     - Each half of a run is the lead, the ramp, the expected delay and 2.5 expected output slews. A missing crossing or an unsettled output doubles the length, at most three times, and then fails the cell.
     - ``test_largest_load_settles``; ``test_unsettled_point_fails_after_three_retries`` shows that a point too short after three doublings fails instead of being written.
   * - R3
     - A step of one fiftieth of the fastest edge took 29 s for one buf_8 point.
     - medium
     - The maximum step is one twentieth of the smaller of the input ramp and the output slew measured on the row of the next faster input. The output slew alone was not enough: at 0.63 ns and 5 pF a twentieth of the 6.5 ns edge moved the buf_8 delay by 44 ps. The ramp corners are breakpoints.
     - ``test_time_step_does_not_move_the_fastest_point`` (0.01 ns, 0.5 fF at the normal step and a quarter of it, within 0.2 ps) and ``test_time_step_at_the_largest_load`` (0.63 ns, 5 pF against a step 64 times finer, within 5 ps).
   * - R4
     - ``.lib sky130.lib.spice tt`` costs 7 to 8 s in every session.
     - medium
     - sky130 decks include the files of the section directly. The cache key hashes every included file.
     - ``test_section_files_match_lib_statement`` (both forms within 0.01 ps at one point).
   * - R5
     - All three kits use 50 % delay trip points, so no planned chain has a negative INTERCONNECT and the zeroing fault changes nothing.
     - high
     - A threshold chain from a variant header (70 % rise, 30 % fall output trip points) is added.
     - Not built yet (pending ``spec:sdf:write_and_fold`` and ``spec:fault:zeroed_interconnect``).
   * - R6
     - Folding both interconnect amounts into the one non-unate IOPATH of xor2_1 lowers each edge by the sum.
     - high
     - Non-unate IOPATHs are split into posedge and negedge entries, each folded with its own edge.
     - Not built yet (pending ``spec:sdf:write_and_fold``).
   * - R7
     - ``write_sdf`` leaves typ empty and Icarus reads only typ, so nothing is annotated and no error is printed.
     - high
     - ``write_sdf -include_typ``, ``-gspecify -ginterconnect``, completed VOLTAGE and TEMPERATURE triples, and a test that the annotated delay differs from an unannotated run.
     - Not built yet (pending ``spec:verilog:specify``).
   * - R8
     - ``write_path_spice`` reads the last token of every X line as a subcircuit, and every kit cell is built of X lines.
     - high
     - Stub subcircuits for write_path_spice, replaced by the plain netlists before ngspice runs.
     - Not built yet (pending ``spec:rings:sta_and_path_spice``).
   * - R9
     - A deck-level fault patch misses the cache for every cell, so the fault copy repeats the whole build.
     - medium
     - The slew-lower fault changes the decks of buf_8 only, and its build remakes only buf_8 and the merged hd library (``HD_CELLS=sky130_fd_sc_hd__buf_8``).
     - ``[[fault]] slew_lower_delay`` in ``signoff/hd.toml``, run by ``signoff run`` in CI.
   * - R10
     - buf_8 cell_rise in the last slew interval (1.77 to 5.0 ns) is 13.5 ps off at the midpoint on the kit grid.
     - low
     - The starting grid is the kit axes plus the midpoint of the last interval of each axis. Every failing interval gains its midpoint, at most three rounds.
     - The off-grid check of every built cell (``build/cells/*/*/*.offgrid.csv``). In ``make models`` buf_8 needed one round (three slews and two loads added) and sg13g2_inv_4 three load rounds.
   * - S1
     - The sg13g2 chain holds xor2_1 at B=1, but a non-unate table holds the worse of B=0 and B=1, so the chain prediction can be far slower than ngspice.
     - high
     - An arc with more than one side state is written as one timing group per state, with ``when``, ``sdf_cond`` and the sense of that state, followed by one group without a condition that holds the worst state at every grid point. OpenSTA 3.1 reads the written sg13g2 library and times xor2_1 A to X at 0.0966 ns and 4.84 fF (the second index of each axis). With B tied to 1'b1 in the netlist or held by ``set_case_analysis`` it reports the B=1 group (109.006 ps rise, 89.618 ps fall), and without case analysis the group without a condition (126.468 ps and 128.222 ps). A direct ngspice run at that point gives 109.006 ps and 89.618 ps at B=1, and 126.467 ps and 128.222 ps in the worst state (B=0), all within 5 % or 2 ps (the committed sample, every edge from rest). Note that OpenSTA takes the largest delay of every group whose condition can hold, and gives the output pin the largest transition of every group even when B is held (pending ``spec:review:held_state_output_slew`` until the chains allow for it).
     - ``tests/test_case_analysis.py`` (``python3 -m buoytrip.caseanalysis`` runs the same check on any written sg13g2 library), ``tests/test_conditional.py``.
   * - S2
     - OpenSTA's threshold term omits the driver's slew derate, so an hdll variant driver (derate 0.75, 70 % rise trip point) into hd at 0.40 ns gets -0.133 ns where -0.100 ns is right, and an OpenSTA-against-OpenSTA SDF check cannot see it.
     - high
     - Net terms between libraries come from the project's extension (``buoytrip/extension.py``) with the driver's derate, and the path figure is OpenSTA's arrival less its net delays plus the project's terms. The hdll variant r70f30 (derate 0.75, 70 % rising) drives hd variant r30f70 at 50 % on net n1 of chain ``variant_hdll_hd``. At OpenSTA's driver slew of 397.21 ps the project's term is −99.30 ps and OpenSTA's −132.40 ps, and ngspice measures −101.44 ps on the same waveform. The chain's path figure is within +0.36 % of ngspice, where OpenSTA's own arrival is −8.40 % off (``make chains`` with every edge from rest and the whole-edge capacitance). INTERCONNECT values carry the same figure once SDF is written (pending ``spec:sdf:write_and_fold``).
     - ``test_review_s2_hdll_variant_rising_into_fifty_percent`` (hand calculation of −0.100 ns and −0.133 ns at 0.40 ns), ``make chains`` (``build/chains/nets.csv``).
   * - S3
     - A negative INTERCONNECT that ends at an output port has no IOPATH to fold into, so the fold rule would drop it silently.
     - high
     - Not built yet. The rule for that part: fold into the driving cell's IOPATH where the port is its only load, and report an error otherwise. A chain that ends in such a port is a test case.
     - Pending ``spec:review:port_interconnect_fold``.
   * - V1
     - Only grid-cell centres were checked, and side midpoints only where a centre failed. On buf_8 the centre at 4.1 to 5 ns and 50 to 232 fF passed at −10.08 ps of 11.20 ps allowed, while the side midpoint at 5 ns and 141 fF missed (−10.80 ps of 10.23 ps allowed).
     - high
     - Every interval midpoint of both axes is checked in every round, as are all earlier off-grid points. buf_8 now passes with 11 × 11 points (worst −5.28 ps of 6.13 ps allowed).
     - The off-grid check of ``make models``; ``test_refinement_splits_only_the_bent_axis``.
   * - V2
     - Each written library holds one cell, so ABC stops with "Library with only 1 cell classes cannot be used" and Yosys maps no design.
     - high
     - Every library now holds an inverter, a NAND2 and a buffer. ``make mapping``, which ``make test`` runs, maps a small design (xor, and-or, 2:1 mux and inverter, one output driving two ports) onto each library with ``abc -liberty``, checks that every instance is a cell of that library and proves the mapped netlist equal to the design with ``equiv_status -assert``. A flip-flop design fails in ``dfflibmap`` and a library of hdll nand2_1 and inv_1 alone fails in ABC, each with an error that names the design and the library.
     - ``make mapping``; ``test_small_design_maps_onto_the_sample``, ``test_flip_flop_without_a_sequential_cell_fails``, ``test_nand_and_inverter_alone_fail``, ``test_changed_design_fails``, ``test_foreign_cell_fails``.
   * - V3
     - a21oi_2 passes the off-grid check in a probe run (worst −7.65 ps of 8.40 ps allowed), but stands in the pending list, whose row carries no measured error.
     - medium
     - Every cell of the specification is now built, and the ``spec:cell:`` rows are gone. Only a cell that is built and misses carries its measured error, from its ``.miss`` file.
     - ``python3 -m buoytrip misses`` in ``make signoff``.
   * - V4
     - The specification asks for one ngspice session per cell looping over the grid, and each side state ran one session per slew row (buf_8: 57 sessions with the truth table).
     - low
     - One session runs every arc, side state and grid point of a cell, with its off-grid points. The control block computes each point's run length and time step from earlier ``meas`` results, so the rows keep their expectation from the faster row. Each refinement round and each retry pass adds one session. buf_8 now takes 3 sessions (truth table, grid, one refinement round) and the same 522 transients, and no written table value moved by more than 0.73 ps.
     - ``test_one_session_per_cell_and_refinement_round`` (sg13g2_inv_4 on a 2 × 2 grid: grid sessions equal one plus its refinement rounds), ``test_control_block_expectation_matches_hand_calculation``, and the session counts in ``build/cells/*/*/*.json``.
   * - T1
     - With the project's extension in INTERCONNECT, OpenSTA's path before and after ``read_sdf`` cannot agree. An hdll-like driver (derate 0.75, 70 % rising trip point, 0.4 ns) into a 50 % load moved the arrival from 0.0667 ns to 0.1000 ns.
     - high
     - The chains are held to the project's path figure (OpenSTA's arrival less its net delays plus the project's terms), never to OpenSTA's arrival. At every net between two libraries OpenSTA's net delay less the project's term must be (1 − derate) × (q − p) / (upper − lower) × S within 0.01 ps. At the S2 crossing it is −33.10 ps at S = 397.21 ps. On a falling edge the share is (p − q) / (upper − lower) (W1). The ``read_sdf`` total is compared with the same path figure once SDF is written (pending ``spec:sdf:read_sdf``).
     - ``make chains``, ``test_opensta_term_off_by_more_than_its_rounding_fails``, ``test_opensta_nets_match_the_extension``.
   * - T2
     - A port takes the trip points of the library read first, so a chain that ends in another library gets a threshold term at its output port that no net has (−0.067 ns rise, +0.067 ns fall for a 30 % library read first and a 70 % library with derate 0.75 into ``out``).
     - medium
     - A chain names its libraries in read order, and its first stage and its load cell must belong to the first. It is timed to the load cell's input pin and has no output port. The chain check fails if OpenSTA gives the input port's net a term. With the libraries of ``variant_hdll_hd`` read the other way round, OpenSTA gives that net +12.50 ps rising ((40 − 30) / 80 × 100 ps) and +25.00 ps falling ((70 − 60) / 40 × 100 ps), and no warning. The rule for output ports in SDF is the fold's (pending ``spec:review:port_interconnect_fold``).
     - ``test_load_cell_of_another_library_fails``, ``test_first_stage_of_another_library_fails``, ``test_other_read_order_moves_the_port``, ``make chains``.
   * - T3
     - A failed ``meas`` in a control loop leaves a vector copied by ``let`` at the previous point's value, and ngspice exits 0 (sky130_fd_sc_hd__inv_1, a point too short to cross, carried the old 330 ps on).
     - medium
     - Every point's ``meas`` has its own name. The values a point passes on hold a sentinel until it has measured and settled, a point whose parent holds the sentinel does not run, and a surviving sentinel ends the session with exit status 3. The log is rejected when a named point lacks a ``meas`` line or an ``Error:`` line is not the failed measurement of an unmeasured point.
     - ``test_failed_point_stops_only_what_expects_from_it`` (buf_8 at 5 pF and 0.01 ns too short to cross, its child skipped, the next sound point run), ``test_point_that_fails_every_retry_is_named``, ``test_missing_measurement_line_rejects_the_log``, ``test_unexplained_error_line_rejects_the_log``, ``test_exit_status_must_agree_with_the_unmeasured_points``.
   * - T4
     - The hdll LEF holds macros only, with no routing layer, RPERSQ or CPERSQDIST, so an hdll ring's SPEF cannot be written from it.
     - medium
     - Not built yet. The rule for that part: one technology LEF per kit in ``kits.py`` (the hd nominal tech LEF for both sky130 kits, ``sg13g2_tech.lef``), and a layer without WIDTH, RPERSQ, CPERSQDIST or EDGECAPACITANCE is an error.
     - Pending ``spec:review:spef_tech_lef``.
   * - T5
     - Charge integrated until the output settles is the same on both edges, so rise and fall capacitance could not differ and a swap could not be caught. A charge-through-resistor fit was 15 % off on the falling edge of inv_1 A.
     - medium
     - Withdrawn by C1. The charge between the input's slew thresholds, which this finding brought in, left out most of the Miller charge and made every chain and ring fast. A swap of rise and fall is no longer a fault worth a test, because whole-edge rise and fall agree within 0.5 % on an unstacked pin (X4).
     - C1 and X4.
   * - U1
     - Sign-off measures pin capacitance as the charge over the whole swing. For sg13g2_buf_1 A it gave 2.797 fF against the 2.053 fF then written (charge between the slew thresholds), a factor of 1.362 where 1.35 is allowed.
     - medium
     - Sign-off was right (C1). The effective-load check (``loadcheck``) that held the pin to the load it put on a buffer is retired with the figures of X3, and so is its ``tool:`` row. The pin is now written at 2.797 fF rising and 2.798 fF falling, and sign-off passes it.
     - ``signoff run signoff/sg13g2.toml`` (arcs item ``sg13g2_buf_1/typ_1p20V_25C/capacitance/A``).
   * - W1
     - The rule "OpenSTA's term less the project's is (1 − derate) × (q − p) / (upper − lower) × S" has the wrong sign on a falling edge, where OpenSTA's term is (p − q) / (upper − lower) × S. As written it would fail correct results by about 27 ps (``variant_hd_hdll`` n2 falling).
     - high
     - The check takes the edge's share: OpenSTA's term less the project's is (1 − derate) × S times (q − p) / (upper − lower) rising and (p − q) / (upper − lower) falling. The manual says so.
     - ``test_falling_edge_by_hand``, ``make chains`` (every falling net of the variant chains).
   * - W2
     - A variant library of inv_1 alone cannot be mapped by Yosys ("Library with only 1 cell classes cannot be used"), and the specification asks for mapping onto every library written.
     - high
     - Each variant holds inv_1, nand2_1 and buf_1, and ``make mapping`` maps the small design onto all five libraries (13 cells on each variant).
     - ``make mapping``.
   * - W3
     - The SDF fold of a chain's last net lands in the load cell's IOPATH, and the load cell drives nothing, so its IOPATH can be smaller than the fold (``variant_hd_hdll`` n2 rising, −72.8 ps against an estimated 27 ps IOPATH). The fold would also lie past the chain's end point.
     - high
     - Not built yet. The rule for that part: the SDF check gives each load cell an output load and times through it, or names the chain as a case of the over-IOPATH error.
     - Pending ``spec:review:load_cell_fold``.
   * - W4
     - With every input trip point at 50 % and the variants' output trip points mirror images, a swap of the driver's output trip point with the load's input trip point gives the same value on every net, so no chain check could see it. With 20/80 % slew thresholds everywhere, a swap of driver and load spans is invisible too.
     - high
     - The hd variant's inputs are at 50 % rising and 45 % falling and its slew thresholds at 10-90 % rising and 30-70 % falling. The hdll variant's inputs are at 40 % and 60 %. A swap now moves every variant term by at least 5 points of the swing, and the spans of the two variants differ by more than 25 % on each edge. Review case S2 is unchanged (hdll 70 % rising into hd 50 % rising, 20-80 % on the driver).
     - ``test_no_threshold_of_the_variants_mirrors_the_other``, ``test_variant_headers_keep_the_kit_units_conditions_and_derate``.
   * - W5
     - A net between two cells of one library whose input and output trip points differ has a real threshold term, and OpenSTA adds none (three hd variant inv_1 in series: 0.0 ps in OpenSTA against +35.7 ps and +64.1 ps by the extension).
     - medium
     - The project's term applies to every net, and OpenSTA's term must be zero where driver and load share a library. Chain ``variant_hd_same`` joins two hd variant inv_1. Its n1 is +51.74 ps by the extension and +38.98 ps in ngspice (falling start), where OpenSTA has 0, and the path figure is within −0.49 % of ngspice.
     - ``make chains``.
   * - W6
     - With a resistive wire OpenSTA's net delay holds wire delay as well as its threshold term, so taking off its whole net delay would drop the wire delay (2 kΩ and 20 fF: −8.8 % on the path). The term must then come from the slew at the load pin, and ngspice must measure from the driver pin at p to the load pin at q.
     - medium
     - Not built yet. The chains carry lumped capacitance only, where OpenSTA's wire delay is zero. The rule for the SPEF part: take off OpenSTA's threshold term alone, and measure across the wire.
     - Pending ``spec:review:resistive_net_term``.
   * - W7
     - The per-net check held only the sign, so the derate, the project's one difference from OpenSTA, was never held to ngspice. With OpenSTA's term in place of the project's, three of four variant paths still passed the 10 % bound.
     - medium
     - At every net where the two differ, the extension at ngspice's own driver slew must lie nearer to the ngspice net delay than OpenSTA's form of it (zero between two cells of one library). On the S2 net the extension misses by +1.95 ps and OpenSTA's form by −31.22 ps.
     - ``test_the_derate_must_bring_the_term_nearer_to_ngspice``, ``make chains``.
   * - W8
     - The variant libraries would fail sign-off's comparison with the kit's tables, which are measured at other trip points (the hd variant gave a median of 42.0 % against 25 % allowed once its slew thresholds moved).
     - medium
     - Each variant configuration sets ``unlike_kit`` with the reason, sign-off's provision for a shifted corner. The variant tables are held to ngspice by the off-grid check and by sign-off's arcs check.
     - ``signoff run signoff/hd_r30f70.toml`` and ``signoff/hdll_r70f30.toml``.
   * - W9
     - The T1 tolerance of 0.01 ps needs more digits than OpenSTA prints by default (2 digits give −0.12 ns for −0.124201 ns).
     - low
     - ``sta/chain.tcl`` prints arrivals and slews in seconds to 10 significant digits and ``report_dcalc`` with 6 digits.
     - ``test_opensta_nets_match_the_extension``.
   * - W10
     - A slew at the load in a library of another time unit would be off by the ratio of the units.
     - low
     - The extension converts through seconds.
     - ``test_other_slew_thresholds_and_units`` (a ps library against a ns one).
   * - W11
     - Under 30-70 % falling slew thresholds the run length of a point (lead, ramp, expected delay and 2.5 expected slews) is too short for the output to settle, because the measured slew covers only 40 % of the swing. The hd variant's nand2_1 took 13 sessions of retry passes where 3 serve a 20-80 % library.
     - low
     - The slew term of each run is 2.5 × 60 / (upper − lower) expected slews of the output edge, so a 20-80 % deck is unchanged. The hd variant cells now take as many sessions as their kit twins and no retry pass (inv_1 2, nand2_1 2, buf_1 2, with the truth table from the cache).
     - ``test_run_length_scales_with_the_slew_window``; the session counts in ``build/cells/sky130_fd_sc_hd/tt_025C_1v80__variant_r30f70/*.json``.
   * - C1
     - Pin capacitance as the charge between the input's slew thresholds at the first grid slew is 10 to 25 % below the charge of the whole edge on every pin (sg13g2_inv_4 A 10.14 against 12.66 fF, sky130_fd_sc_hd__a21oi_2 A1 3.42 against 4.05 fF). Five-stage chains of one cell with one extra load on each output and no wire were predicted 7.7 to 13.4 % short by OpenSTA, their rings 7.4 to 16.9 % short. The mixed chains hid it, because their 10 fF wires make the pin a small part of each load.
     - high
     - Rise and fall capacitance are the charge that the input source delivers from the start of the ramp to the end of the run, when the output has settled within 1 % of its rail, over the supply voltage, each edge measured at the first grid slew and load. ``capacitance`` is their mean. The written means rose by 5.5 % (sg13g2_xor2_1 B) to 39.3 % (sg13g2_nand2_1 A), and sg13g2_inv_4 A is now 12.63 fF rising and 12.65 fF falling.
     - ``make capacitance`` (four pins within 0.3 % of a rail-to-rail constant-current drive), ``test_whole_edge_charge_passes_the_current_drive``, ``test_windowed_charge_fails_the_current_drive`` (the windowed charge of ``tests/faults/windowed_capacitance.patch`` misses the drive by about −20 %), ``make chains`` (ten of the twelve paths nearer to ngspice, the largest error 3.05 % where it was 4.38 %, see the manual). The fanout-4 rings that show pin capacitance best belong to the rings (pending ``spec:rings:sta_and_path_spice``).
   * - H1
     - The second edge of a two-edge transient followed the first by a few expected slews, before a stacked node had settled. sky130_fd_sc_hd__a21oi_2 A1 falling at 0.023 ns and 0.5 fF gave 43.4 ps 0.1 ns after the first edge and 50.1 ps from rest, and the table held 46.54 ps. At 0.01 ns and 1.26 fF sign-off's run gave 52.39 ps against 50.19 ps in the table.
     - medium
     - Every measured edge is its own transient from the DC operating point of its side state and starting level (``reset`` before each ``tran``). The table now holds 50.11 ps at 0.023 ns and 0.5 fF and 52.35 ps at 0.01 ns and 1.26 fF.
     - ``test_point_alone_and_after_others_agree`` and ``test_retry_length_does_not_move_the_value`` (within 0.05 ps), ``test_single_edge_deck_agrees_with_the_sample`` (a deck written in the test against the committed table, within 0.1 ps), sign-off's arcs check.
   * - X1
     - A constant-current drive that reaches the far rail in the first grid slew's time stops counting while Miller charge still arrives (sky130_fd_sc_hd__buf_8 A 5.34 fF at 39 ps against 6.169 fF for the whole edge).
     - medium
     - The second simulation drives the pin from rail to rail, C = I·t/VDD, with I set so that t lands near 2.5 ns, and fails when t is under 2 ns or the output is more than 1 % of the supply from its rail when the input arrives. buf_8 A gives 6.168 and 6.165 fF.
     - ``make capacitance``; ``test_drive_that_reaches_the_rail_before_the_output_settles_fails`` and the other drive tests of ``tests/test_capacitance.py``.
   * - X2
     - ``set_assigned_transition`` with the held group's slew overwrites the wire's slew on a resistive net (hd chain with 1 mm of met1 after mux2_1: inv_1 moved from −1.5 % to −8.0 % against ngspice).
     - medium
     - Not built yet. The rule for that part: a held instance is timed with a chain-only copy of its cell that holds only the held state's groups.
     - Pending ``spec:review:held_state_output_slew``.
   * - X3
     - The effective-load check fails the whole-edge values (sg13g2_buf_1 A 2.798 fF against effective loads of 1.92 and 1.89 fF, 1.46 and 1.48 where 1.35 is allowed), yet six buf_1 at fanout 1 were predicted within −1.8 and +0.9 % with 2.798 fF and −7.8 and −4.4 % with 2.053 fF, and six inv_4 within +3.5 and +2.7 % with 12.66 fF against −7.3 and −8.0 % with 10.14 fF.
     - low
     - The effective-load check, its decks and its tests are removed. Timed paths against ngspice are the proof that a capacitance serves timing.
     - ``make chains``; the rings and chains of each kit once built (pending ``spec:rings:sta_and_path_spice``).
   * - X4
     - Whole-edge rise and fall agreed within 0.1 % on the pins the reviewer tried (buf_1 A, inv_4 A), so a swap of the two cannot be caught and the swap test's 15.6 % split no longer exists.
     - low
     - The swap test and ``spec:capacitance:rise_fall_swap`` are removed. ``python3 -m buoytrip capsplit`` in ``make capacitance`` requires rise and fall within 0.5 % on every written pin. Note that the premise holds only where no internal node settles after the output: a21oi_2 A1 and A2 and the B pin of each nand2_1 and of sg13g2_xor2_1 split by 0.56 to 2.74 %, because one edge still gains or loses charge for hundreds of nanoseconds after the output has settled. These pins stand in ``signoff/pending`` with their figures.
     - ``test_split_just_inside_and_just_past``, ``test_listed_miss_passes_and_a_stale_row_fails``, ``make capacitance``.
   * - X5
     - Tables from rest are slow for a running ring with a stacked node (5 × a21oi_2 closed ring 646.0 ps against 657.3 ps for the same stages from rest, +1.75 %).
     - low
     - No change to the method. The ring correlation gives the offset of each ring.
     - Pending ``spec:rings:sta_and_path_spice``.
