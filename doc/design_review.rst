Design review
=============

The plan was reviewed nine times by reviewers who saw only the specification and the plan. The first review (R1 to R10) was shown with runs on this machine, and the plan was corrected before any code was written. The second review (S1 to S3) was worked on paper only. A third review (V1 to V4) took the plan as built for the first release, with the reference manual, and was shown with runs of the product and of ngspice. The plan was then changed for S1 to S3, and the changed plan was reviewed once more (T1 to T5), with runs on this machine. U1 was found by sign-off on the cells added for the first complete libraries. The threshold extension, its variant libraries and the mixed chains were reviewed by one more reviewer who saw only the specification, the plan and the changed part of the plan (W1 to W10), with OpenSTA and Yosys runs but no ngspice run. W11 was found by the variant runs. The release's own review at the third landing measured two faults of the characterisation with runs held out from the build (C1, H1), the plan was changed for both, and one more reviewer who saw only the specification and the changed plan worked cases through the change with ngspice and OpenSTA runs (X1 to X5). The SDF landing found Y1 to Y4 with runs of OpenSTA, ngspice and Icarus on the built chains, and the plan as changed by it was given to one more reviewer who saw only the specification, the plan and the change, and worked cases through it with OpenSTA and Icarus runs on the built libraries (Z1 to Z7). The rings and kit chains were given to one more reviewer who saw only the specification, the plan and a text of the plan changes, and worked cases through them with ngspice and OpenSTA runs on the built libraries (AA1 to AA7). The plan was changed once more for the next release and for a package in subpackages, and one more reviewer who saw only the specification and the changed plan worked cases through it with Magic, netgen, ngspice and sign-off runs. Of its findings only N5 belongs to the move into subpackages. N1 to N4 belong to parts not built yet, which stand in ``signoff/pending`` as ``spec:next`` rows, and join the table with those parts. The SPEF wires found AB1 and AB2 in their own runs of OpenSTA and ngspice on the built chains, and closed T4, W6, Z6 and AA7. One more reviewer who saw only the specification, the plan and the manual's text of the change worked cases through the built wires with OpenSTA and ngspice runs on copies of the build, some with a deck or a term patched in a copy, and found AC1 to AC7. The datasheets found AD1 and AD2 in their own runs on the built libraries. The extracted netlists bring N1 to N3 into the table, and with them E1, a finding of the release's review at the sixth landing that the change to the plan answered for the rings. N4 belongs to the current-source extension, which is not built yet. The short sg13g2 chains found AE1 in their own runs, and the chains with extra loads AE2. The line through the 20 % and 80 % points, a slew of the project's own for its term and the extra loads were given to one more reviewer who saw only the specification, the plan and a text of the change, and worked cases through them with ngspice runs on copies of the build (AF1 to AF6). The project's own slew was taken out again after AF1. Each finding is kept here with the test or run that now covers it. A finding whose part is not built yet says so and has a row in ``signoff/pending``.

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
     - The threshold chain ``threshold_sg13g2``: the sg13g2 variant r70f30 inv_4 (70 % rising and 30 % falling output trip points) with 250 fF drives kit inv_4 stages. Its first net is −103.925 ps rising and −83.225 ps falling at OpenSTA's slews, both folded into u2, whose entries (191.2 and 200.5 ps) are larger. The folded amount is 12.4 % and 14.7 % of the two paths. The patch that zeroes the value without folding it moves the read_sdf path by +83.22 ps and +103.92 ps against the Liberty path.
     - ``make sdf``; ``[[fault]]`` ``zeroed_interconnect`` of ``signoff/sg13g2_r70f30.toml``; ``make chains`` (the chain within −0.16 % and −0.45 % of ngspice).
   * - R6
     - Folding both interconnect amounts into the one non-unate IOPATH of xor2_1 lowers each edge by the sum.
     - high
     - Non-unate IOPATHs, unconditional or under a COND, are split into posedge and negedge entries, each folded with its own edge. The Verilog models carry the matching edge-sensitive paths. ``kit_sg13g2`` holds xor2_1 with B at 1, whose split entries Icarus annotates as written.
     - ``test_non_unate_split_takes_each_amount_on_its_own_edge`` (unequal amounts in both orders), ``tests/test_icarus.py``, ``make sdf``.
   * - R7
     - ``write_sdf`` leaves typ empty and Icarus reads only typ, so nothing is annotated and no error is printed.
     - high
     - ``write_sdf -include_typ``, ``-gspecify -ginterconnect``, completed VOLTAGE, PROCESS and TEMPERATURE triples, and a check that the annotated delay differs from an unannotated run. Icarus 13 prints ``SDF ERROR: ... Chosen value not defined.`` for a ``1.200::1.200`` VOLTAGE, and drops a delay value without a typical element without a word, so the Icarus run fails on both.
     - ``make sdf`` (every chain within 1 fs of the SDF's typical sum, and away from the plain run), ``tests/test_icarus.py``.
   * - R8
     - ``write_path_spice`` reads the last token of every X line as a subcircuit, and every kit cell is built of X lines.
     - high
     - Stub subcircuits for write_path_spice, replaced by the plain netlists before ngspice runs. The converted deck also takes the derated input ramp, the wires and a 0.01 Ω short in place of 1e-4 Ω (manual, Path decks).
     - ``test_stub_file_holds_no_x_line_and_the_netlists_pin_order``, ``test_stub_in_another_pin_order_fails`` and the other tests of ``tests/test_path_spice.py``; ``make chains`` (every chain's path deck within 1 % of its chain deck) and ``make rings`` (both laps of every ring).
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
     - An arc with more than one side state is written as one timing group per state, with ``when``, ``sdf_cond`` and the sense of that state, followed by one group without a condition that holds the worst state at every grid point. OpenSTA 3.1 reads the written sg13g2 library and times xor2_1 A to X at 0.0966 ns and 4.84 fF (the second index of each axis). With B tied to 1'b1 in the netlist or held by ``set_case_analysis`` it reports the B=1 group (109.006 ps rise, 89.618 ps fall), and without case analysis the group without a condition (126.468 ps and 128.222 ps). A direct ngspice run at that point gives 109.006 ps and 89.618 ps at B=1, and 126.467 ps and 128.222 ps in the worst state (B=0), all within 5 % or 2 ps (the committed sample, every edge from rest). Note that OpenSTA takes the largest delay of every group whose condition can hold, and gives the output pin the largest transition of every group even when B is held. The chains and rings allow for that with a chain-only copy of the held cell (X2).
     - ``tests/test_case_analysis.py`` (``python3 -m buoytrip caseanalysis`` runs the same check on any written sg13g2 library), ``tests/test_conditional.py``.
   * - S2
     - OpenSTA's threshold term omits the driver's slew derate, so an hdll variant driver (derate 0.75, 70 % rise trip point) into hd at 0.40 ns gets -0.133 ns where -0.100 ns is right, and an OpenSTA-against-OpenSTA SDF check cannot see it.
     - high
     - Net terms between libraries come from the project's extension (``buoytrip/paths/extension.py``) with the driver's derate, and the path figure is OpenSTA's arrival less its net delays plus the project's terms. The hdll variant r70f30 (derate 0.75, 70 % rising) drives hd variant r30f70 at 50 % on net n1 of chain ``variant_hdll_hd``. At OpenSTA's driver slew of 397.21 ps the project's term is −99.30 ps and OpenSTA's −132.40 ps, and ngspice measures −101.44 ps on the same waveform. The chain's path figure is within +0.36 % of ngspice, where OpenSTA's own arrival is −8.40 % off (``make chains`` with every edge from rest and the whole-edge capacitance). The INTERCONNECT values of the SDF carry the same figure, at the driver's min and max slew for the min and max element.
     - ``test_review_s2_hdll_variant_rising_into_fifty_percent`` (hand calculation of −0.100 ns and −0.133 ns at 0.40 ns), ``make chains`` (``build/chains/nets.csv``).
   * - S3
     - A negative INTERCONNECT that ends at an output port has no IOPATH to fold into, so the fold rule would drop it silently.
     - high
     - A nonzero INTERCONNECT at an output port is an error, except at a broken ring's ``loop_out``, whose negative value is folded into the driving cell's IOPATH entries where the port is its only load, and is an error otherwise. On a two-stage chain whose hdll variant stage drives ``out`` with the hd variant read first, OpenSTA writes a port term and the SDF is refused. Taken as a ``loop_out``, the same port's rising and falling terms fold into the last stage and the read_sdf path equals the Liberty path.
     - ``test_term_at_an_output_port_is_an_error``, ``test_loop_out_folds_into_the_last_stage`` (OpenSTA runs), ``test_term_at_an_output_port_fails``, ``test_loop_out_folds_into_its_driver``, ``test_loop_out_with_a_second_load_fails``.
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
     - The chains are held to the project's path figure (OpenSTA's arrival less its net delays plus the project's terms), never to OpenSTA's arrival. At every net between two libraries OpenSTA's net delay less the project's term must be (1 − derate) × (q − p) / (upper − lower) × S within 0.01 ps. At the S2 crossing it is −33.10 ps at S = 397.21 ps. On a falling edge the share is (p − q) / (upper − lower) (W1). ``make sdf`` compares OpenSTA's arrival after ``read_sdf`` with the same path figure, carried to the load cell's output pin, within the SDF's rounding.
     - ``make chains``, ``test_opensta_term_off_by_more_than_its_rounding_fails``, ``test_opensta_nets_match_the_extension``.
   * - T2
     - A port takes the trip points of the library read first, so a chain that ends in another library gets a threshold term at its output port that no net has (−0.067 ns rise, +0.067 ns fall for a 30 % library read first and a 70 % library with derate 0.75 into ``out``).
     - medium
     - A chain names its libraries in read order, and its first stage and its load cell must belong to the first. It is timed to the load cell's input pin and has no output port. The chain check fails if OpenSTA gives the input port's net a term. With the libraries of ``variant_hdll_hd`` read the other way round, OpenSTA gives that net +12.50 ps rising ((40 − 30) / 80 × 100 ps) and +25.00 ps falling ((70 − 60) / 40 × 100 ps), and no warning. In SDF a nonzero term at an output port is an error (S3).
     - ``test_load_cell_of_another_library_fails``, ``test_first_stage_of_another_library_fails``, ``test_other_read_order_moves_the_port``, ``make chains``.
   * - T3
     - A failed ``meas`` in a control loop leaves a vector copied by ``let`` at the previous point's value, and ngspice exits 0 (sky130_fd_sc_hd__inv_1, a point too short to cross, carried the old 330 ps on).
     - medium
     - Every point's ``meas`` has its own name. The values a point passes on hold a sentinel until it has measured and settled, a point whose parent holds the sentinel does not run, and a surviving sentinel ends the session with exit status 3. The log is rejected when a named point lacks a ``meas`` line or an ``Error:`` line is not the failed measurement of an unmeasured point.
     - ``test_failed_point_stops_only_what_expects_from_it`` (buf_8 at 5 pF and 0.01 ns too short to cross, its child skipped, the next sound point run), ``test_point_that_fails_every_retry_is_named``, ``test_missing_measurement_line_rejects_the_log``, ``test_unexplained_error_line_rejects_the_log``, ``test_exit_status_must_agree_with_the_unmeasured_points``.
   * - T4
     - The hdll LEF holds macros only, with no routing layer, RPERSQ or CPERSQDIST, so an hdll ring's SPEF cannot be written from it.
     - medium
     - One technology LEF per kit in ``kits.py``: ``sky130_fd_sc_hd__nom.tlef`` for both sky130 kits and ``sg13g2_tech.lef``. Per-unit values come from WIDTH, RPERSQ, CPERSQDIST and EDGECAPACITANCE (met1 0.8929 Ω/µm and 84.74 aF/µm, Metal1 0.8438 Ω/µm and 68.78 aF/µm), and a missing layer or attribute, a garbled value or a unit factor other than 1 is an error that names the layer and the file.
     - ``tests/test_spef.py`` (met1 and Metal1 by hand, the hdll kit reading the hd file, one case file per error), ``make chains`` and ``make rings`` (every wired net of both sky130 kits and of sg13g2).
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
     - The load cell drives port ``out`` with 20 fF in every chain, and the SDF check times through it to its output pin. ``variant_hd_hdll`` n2 rising now folds −73.43 ps into a falling entry of 112.19 ps. Without the wire the fold is refused (4.32 ps entry).
     - ``make sdf``.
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
     - The project's figure takes off OpenSTA's threshold term alone, computed as OpenSTA does from its slew at the load pin taken back to the driver's slew thresholds, and keeps OpenSTA's wire delay. ngspice measures the wire delay from the driver pin to the load pin at p and the term at the load pin from p to q, and the extension is held to that term at ngspice's slew there. Every chain now carries one net of 1 mm. On ``variant_hdll_hd`` n2 (rising start, 1 mm) OpenSTA's net delay is +212.74 ps, of which 39.33 ps is wire, and taking off the whole of it would lose 5.9 % of the 665.64 ps path.
     - ``test_resistive_net_takes_off_the_term_at_the_load_slew_by_hand``, ``test_ngspice_term_is_taken_at_the_load_pin``, ``test_negative_wire_delay_fails``, ``test_wired_term_comes_from_the_load_slew``, ``make chains``, ``make rings``, ``make sdf``.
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
     - ``make capacitance`` (four pins within 0.3 % of a rail-to-rail constant-current drive), ``test_whole_edge_charge_passes_the_current_drive``, ``test_windowed_charge_fails_the_current_drive`` (the windowed charge of ``tests/faults/windowed_capacitance.patch`` misses the drive by about −20 %), ``make chains`` (ten of the twelve paths nearer to ngspice, the largest error 3.05 % where it was 4.38 %, see the manual). ``make rings``: the fanout-4 rings, whose load is mostly pins, are predicted within 10 % of their write_path_spice laps and closed rings (the manual's Rings table).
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
     - A held instance is timed with a chain-only copy of its library in which the held cell's switching arc keeps only the group of the held state (``buoytrip/paths/held.py``). ``kit_hd`` now carries the failing case's 1 mm of met1 after mux2_1, where the copy moves the prediction by 0.001 ps (mux2_1 at S = 0 is the worst state), and ``held_xor_sg13g2`` carries 1 mm after xor2_1 held at B = 0, where the copy gives +1.51 % against ngspice from a rising edge and the plain library +11.70 %.
     - ``tests/test_held.py`` (the copy read by OpenSTA gives xor2_1 X the held group's 142.187 ps where the library gives 142.192 ps), ``make chains`` (the prediction with and without the copy).
   * - X3
     - The effective-load check fails the whole-edge values (sg13g2_buf_1 A 2.798 fF against effective loads of 1.92 and 1.89 fF, 1.46 and 1.48 where 1.35 is allowed), yet six buf_1 at fanout 1 were predicted within −1.8 and +0.9 % with 2.798 fF and −7.8 and −4.4 % with 2.053 fF, and six inv_4 within +3.5 and +2.7 % with 12.66 fF against −7.3 and −8.0 % with 10.14 fF.
     - low
     - The effective-load check, its decks and its tests are removed. Timed paths against ngspice are the proof that a capacitance serves timing.
     - ``make chains`` and ``make rings``.
   * - X4
     - Whole-edge rise and fall agreed within 0.1 % on the pins the reviewer tried (buf_1 A, inv_4 A), so a swap of the two cannot be caught and the swap test's 15.6 % split no longer exists.
     - low
     - The swap test and ``spec:capacitance:rise_fall_swap`` are removed. ``python3 -m buoytrip capsplit`` in ``make capacitance`` requires rise and fall within 0.5 % on every written pin. Note that the premise holds only where no internal node settles after the output: a21oi_2 A1 and A2 and the B pin of each nand2_1 and of sg13g2_xor2_1 split by 0.56 to 2.74 %, because one edge still gains or loses charge for hundreds of nanoseconds after the output has settled. These pins stand in ``signoff/pending`` with their figures.
     - ``test_split_just_inside_and_just_past``, ``test_listed_miss_passes_and_a_stale_row_fails``, ``make capacitance``.
   * - X5
     - Tables from rest are slow for a running ring with a stacked node (5 × a21oi_2 closed ring 646.0 ps against 657.3 ps for the same stages from rest, +1.75 %).
     - low
     - No change to the method. The manual's Rings table gives the rest-against-running offset of each ring, the write_path_spice lap sum against the closed ring: +0.89 % for ``ring_hd`` and −0.12 % for ``ring_hd_fo4``, −1.5 to −5.0 % for the others, whose closed rings run slower than their laps.
     - ``make rings``.
   * - Y1
     - OpenSTA 3.1 times every cell of a corner with the tables of the last library read that holds its name, whatever library the instance was linked to, and ``report_dcalc`` still names the linked library. The threshold chain reads the sg13g2 variant and the kit, which share every cell name, so its variant inv_4 (u1) was timed with the kit's table: 372.5 ps at 0.5 ns and 0.263 pF where its own table gives 447.1 ps and ngspice 447.6 ps, and the chain missed ngspice by −12.1 % and −14.9 %.
     - high
     - A variant read in one chain with its own kit is renamed ``CELL__variant_NAME`` in a Liberty copy under the chain's run folder, in the chain netlist and in the chain's Icarus model. The threshold chain is then within −0.16 % and −0.45 % of ngspice.
     - ``test_variant_read_with_its_kit_is_renamed``, ``make chains``, ``make sdf``.
   * - Y2
     - A variant job and the kit job of the same cell shared the run folder ``build/run/KIT/CORNER/CELL``, and ``make -j`` runs them at once. Each job empties the folder at its start and writes decks and logs of the same names. The libraries rebuilt with an empty cache were equal to the committed samples, so no written number was changed by it.
     - medium
     - A variant job runs in ``build/run/KIT/CORNER__variant_NAME/CELL``.
     - ``test_variant_job_has_a_run_folder_of_its_own``.
   * - Y3
     - With 10 fF on u2 of ``variant_hdll_hd``, the fold of n1 rising (−99.30 ps) exceeded u2's falling entry (95.14 ps at the min slew), so the SDF of that chain was refused. The load's output reaches its own trip point (70 % falling on the hd variant) before the driver's output reaches its (70 % rising on the hdll variant), so the stage and net together are negative and no fold can keep the total.
     - medium
     - The refusal is right, and stands as the over-IOPATH case of the unit tests. The chain's u2 carries 20 fF, where its falling entry is 134.26 ps. The chain stays within −0.71 % and −0.64 % of ngspice.
     - ``test_negative_larger_than_the_entry_fails``, ``make sdf``, ``make chains``.
   * - Y4
     - With a wire on the load cell, ngspice ended the chain run of ``kit_hdll_hd`` a rounding short of its stop time, so the end-of-run level measurements found no value (``find(AT) : out of interval``).
     - low
     - The run goes two time steps past the last measurement.
     - ``make chains``.
   * - Z1
     - The min and typ elements of the folded SDF were held to nothing but themselves: ``read_sdf`` was compared on the max path only, and Icarus with the typ sum of the very SDF it read. With u2's fold of the threshold chain undone in the typ element only, OpenSTA still gave 671.005 and 707.762 ps and Icarus 754.230 and 811.687 ps, equal to that file's typ sum, so every check passed with Icarus 12 to 15 % late.
     - high
     - OpenSTA prints the min path too, and ``read_sdf`` must give the project's min figure as well as the max. Icarus runs with ``-Tmin`` and ``-Tmax`` and must give the project's min and max figures of the first OpenSTA run. For every element the folded path's sum must equal the sum of OpenSTA's own SDF with the held state's IOPATH and the project's nets, exactly. Icarus at typ is still held to the folded typ sum.
     - ``test_fold_that_moves_one_element_fails``, ``test_icarus_max_just_past_the_liberty_path_fails``, ``make sdf``.
   * - Z2
     - Icarus is not limited to typ: ``iverilog -Tmin`` and ``-Tmax`` pick the SDF's min and max elements. The typ element is the mean of min and max, which is no path of OpenSTA's (``kit_sg13g2`` falling: 193.401 ps at typ against 197.588 ps on the max path and 189.215 ps on the min path).
     - medium
     - The Icarus runs at min and max are held to OpenSTA's min and max figures (Z1). The manual gives typ as the mean of the two, not as a sign-off figure.
     - ``make sdf``.
   * - Z3
     - The ``loop_out`` fold went into every IOPATH entry that ends at the driver pin, also those of tied inputs, which OpenSTA writes as zero (the B entries of an hdll nand2_1 ring stage, the A2 and B1 entries of an a21oi_2 stage), so any negative ``loop_out`` on those rings would be refused.
     - medium
     - Entries from a tied input and COND entries ruled out by the ties take no ``loop_out`` fold, as at a load pin.
     - ``test_loop_out_skips_the_entries_of_a_tied_input``.
   * - Z4
     - The check compared the arrival at the load cell's output pin, upstream of the port net, so a ``loop_out`` fold that moves delay across that pin would fail the comparison, and a positive value left on the port net would never be compared.
     - medium
     - Both OpenSTA runs and Icarus are compared at port ``out``. Away from ``loop_out`` the port net must carry no delay in OpenSTA, and the check fails otherwise.
     - ``test_loop_out_folds_into_the_last_stage``, ``make sdf``.
   * - Z5
     - The project's term at a plain output port was not defined. Taken with the trip points of the library read first, as at ``loop_out``, ``variant_hd_same`` would get +80.3 ps rising at ``u4/Y`` to ``out``, where the SDF holds zero.
     - low
     - A chain's ``out`` takes the trip points of its driver, so its term is zero, and OpenSTA's own value there must be zero (S3). Only ``loop_out`` takes the trip points of the stage it feeds.
     - ``test_term_at_an_output_port_is_an_error``, ``make sdf``.
   * - Z6
     - A wired net cannot pass the SDF flow. With a 1 kΩ π network on n1 of the threshold chain OpenSTA wrote +21.549 ps rising and −52.440 ps falling, which is no threshold term at the driver's slew (−96.981 ps) and so is refused as holding wire delay.
     - low
     - The SDF check takes OpenSTA's INTERCONNECT as its wire delay plus its threshold term at the load pin's slew (review W6), replaces the term with the project's, and fails when the wire delay is below minus twice the SDF's rounding, or nonzero on a net without resistance. The load cell's net to port ``out`` keeps its wire delay and takes no term. Every chain net is wired, and the threshold chain's 1 mm n1 folds −22.630 ps rising and −48.609 ps falling into u2.
     - ``make sdf`` (24 paths, every net wired), ``tests/test_sdfcheck.py``.
   * - Z7
     - Every fold of the built chains went into an inverter's single-state entry with min, typ and max equal, so the split, COND and decided-false rules and min different from max were never exercised on an OpenSTA SDF.
     - low
     - ``threshold_xor_sg13g2`` in ``rings/chains.toml`` (timed for the SDF check only until the held copy of X2, and held to ngspice since): the sg13g2 variant inv_4 into xor2_1 with B at 1. n1 folds −14.735 ps rising and −12.190 ps falling into the split entries and the held state's COND entry, the decided-false entry takes none, and the min and max paths differ downstream (344.610 and 347.533 ps rising).
     - ``make sdf``.
   * - AA1
     - The write_path_spice laps drove stage 1 with a straight ramp at OpenSTA's converged ``loop_in`` slew (``ring_sg13g2_fo4``: 55.5 ps rising and 42.9 ps falling, where the closed ring runs at 69.3 and 58.2 ps). Stages 3 to 5 of the laps matched the closed ring within 0.15 ps, so the reported rest-against-running offsets of −2.2 to −5.0 % came from stages 1 and 2.
     - medium
     - A copy of the last stage with its wire and extra loads drives ``loop_in`` in each lap deck, its input ramp at OpenSTA's slew at the last stage's input. The lap sum of ``ring_sg13g2_fo4`` went from 620.49 to 648.91 ps (closed ring 652.82 ps), and the offsets are now +1.35 % (``ring_hd``), +0.87 % (``ring_hd_fo4``) and −0.3 to −0.9 % for the others.
     - ``test_lap_deck_drives_a_copy_of_stage_one_at_loop_out``, ``make rings``.
   * - AA2
     - The predictions run 2 to 8 % fast against the closed rings (``ring_hdll`` −6.97 %, ``ring_hdll_fo4`` −7.29 %, ``ring_sg13g2_fo4`` −8.01 %), which leaves about 2 % of the 10 % gate. The tables are right at their own conditions (hdll nand2_1 A falling into 9.026 fF: 112.7 ps with a ramp into a capacitor against 112.1 ps in the table), but a real cell's edge into a real gate load is slower (inv_4 at an equal 20-80 % slew of 69.3 ps: 57.2 ps with a ramp, 66.9 ps with the ring's edge).
     - medium
     - None yet. Characterising with the edge of a driver cell in place of a straight ramp would change every table and the sign-off comparison with the kit's tables, which are measured with ramps, so it is left for a later change, and whether OpenSTA 3.1 reads a ``normalized_driver_waveform`` would have to be checked first. The bound is not widened, and the manual's Rings table gives the error of each ring and lap.
     - ``make rings`` (every ring and lap within 10 %).
   * - AA3
     - A wrong pin capacitance passed the ring gate: sg13g2_inv_4 A scaled by 1.15 left the fo4 ring +4.14 % against its closed ring and +8.47 % against its laps, where 0.97 failed, because of AA2's bias. The constant-current comparison allowed 10 % although the two simulations agreed within 0.27 %, and a21oi_2 A1, the hd ring's switching pin, had no second simulation.
     - medium
     - The constant-current comparison allows 1 %, and a21oi_2 A1 is checked too (+0.07 % rising, +0.08 % falling).
     - ``make capacitance``, ``test_bound_just_inside_and_just_past``.
   * - AA4
     - The SDF was written from the plain libraries, so a held cell in its faster state passed the worst state's slew on. xor2_1 at B = 0 into nand2_1: u3's IOPATH A Y rising was 0.136918 : 0.159114 : 0.181310 ns, where the held copy gives 0.136918 ns, and Icarus reads the typical element, +22 ps on a 383.43 ps path.
     - medium
     - The SDF check writes and reads the SDF with the held copies, whose kept group has no condition, so the held arc is one unconditional IOPATH that Icarus reads. The COND resolution, the edge split and a decided-false entry are still exercised on OpenSTA's SDF of ``threshold_xor_sg13g2`` from the plain libraries.
     - ``test_held_xor_sdf_has_one_state``, ``test_plain_xor_sdf_resolves_splits_and_folds_into_cond_entries``, ``make sdf`` (``held_xor_sg13g2``).
   * - AA5
     - No chain exercised the held copy: xor2_1 at B = 1 and mux2_1 at S = 0, A1 = 0 are the worst-transition states already, so the copy moved the predictions by 0.15 ps at most.
     - low
     - ``held_xor_sg13g2`` holds xor2_1 at B = 0. From a rising edge the copy gives 279.63 ps and the plain library 296.94 ps, against 273.56 ps in the chain deck (+2.2 % against +8.5 %).
     - ``make chains``.
   * - AA6
     - A swapped edge cancels in the period: swapping ``loop_in``'s rising and falling slews moved the predicted periods by −0.04 to +0.40 %, and the laps were never compared one at a time (``ring_hd``: 510.8 and 561.3 ps against laps of 506.9 and 560.2 ps, so a swap would be +10.7 % on one lap).
     - low
     - Each predicted lap must lie within 10 % of its own write_path_spice lap.
     - ``test_swapped_laps_fail_where_the_period_passes``, ``make rings``.
   * - AA7
     - No chain or ring has a resistive wire yet, so OpenSTA's RC delay calculation, write_path_spice's parasitic export and the case of review X2 have no run, and the converter's lumped capacitor at each driver pin would count a SPEF net's capacitance twice.
     - low
     - Every chain and ring net is wired, so OpenSTA's RC delay calculation and write_path_spice's parasitic export run on every landing. The converter adds no lumped wire, and refuses one on a node of a net whose exported block has parasitics. The chain decks and path decks agree within 1 % on every chain.
     - ``tests/test_path_spice.py`` (a deck with parasitics, a lumped wire on it refused), ``make chains``, ``make rings``.
   * - E1
     - Every ring but the hd ones is predicted fast against its closed ring in ngspice, ``ring_sg13g2_fo4`` by 8.0 %. A ring stage is driven by a cell's edge and loaded by gates, where the tables have a ramp into a capacitor. No input waveform with one pin capacitance brings fanout 1 and fanout 4 within a few percent together (the plan's section "Edge shape" gives the closed rings under five such choices), and OpenSTA 3.1 reads no receiver model.
     - medium
     - No change of method: the straight ramp and the whole-edge capacitance are measured definitions, and no fitted share enters a library. The ring table gives each ring's STA error against its closed ring as the limit of the NLDM model, and the correlation table gives the closed ring's ngspice frequency (``spice_mhz``) and the measured frequency's error against it (``spice_error_pct``) beside the STA error, so that silicon is held to the circuit as well as to sign-off. The sky130 rings whose cells are extracted are given on the extracted libraries and netlists too, with the plain figures beside them.
     - ``test_one_ring_by_hand`` and ``test_fast_prediction_has_negative_error`` (``spice_mhz`` and its error by hand), ``test_plain_figures_beside_the_extracted_ones_by_hand``; ``make rings`` writes ``build/rings/correlation.csv`` and ``build/rings_extracted/correlation.csv``.
   * - N1
     - Magic writes ports in an order of its own (a21oi_2: VNB VPB VGND VPWR A2 A1 Y B1) and leaves out pins that the hdll GDS labels as nets only (A of nand2_1, X of buf_1), and netgen counts the extracted capacitors as devices and fails every cell.
     - high
     - ``magic/extract.tcl`` makes the label of every port of the plain netlist that is not a port yet a port before extraction, and fails on a port without a label. ``buoytrip/characterize/extract.py`` writes the ports in the plain netlist's order and fails on a port set unlike it. netgen (``magic/compare.tcl``, the kit's ``sky130A_setup.tcl``) compares the devices with the capacitors left out, and only "Circuits match uniquely." with no property error passes. A test found that a match with property errors (every pfet of hdll nand2_1 at 1.5 µm against 1 µm) still ends "Final result: Circuits match uniquely.", followed by "Property errors were found.", so the verdict is read to its end.
     - ``tests/test_extract.py``: ``test_label_of_a_net_becomes_a_port_in_the_plain_order`` (hdll nand2_1), ``test_port_without_label_fails``, ``test_cell_missing_from_the_gds_fails`` (nokit_inv_1), ``test_netlist_missing_a_device_fails_netgen``, ``test_netlist_with_capacitors_fails_netgen``, ``test_other_device_size_fails_netgen``, ``test_magic_log_with_an_error_or_no_end_fails``, ``test_garbled_or_empty_netlist_fails``.
   * - N2
     - Sign-off judges every listed cell at every corner of a configuration, so a library built as a sample fails on the cells it lacks (``sky130_fd_sc_hd__mux2_1/tt_sample/present``, SIGNOFF FAIL).
     - high
     - ``signoff/hd_extracted.toml`` and ``signoff/hdll_extracted.toml`` list exactly the cells of CI's sample, the ``sample`` of the ``[extracted]`` table of ``cells/KIT.toml``, which ``make test`` builds. ``signoff/hd_extracted_all.toml`` lists every extracted hd cell, and ``make signoff`` runs it in place of the sample's after ``make models``. The hdll sample is every extracted hdll cell. A library merged from one set is merged again when make is given the other, because its cell list is a prerequisite file rewritten only when it changes.
     - ``make test`` (both sample configurations whole); ``make signoff`` after ``make models`` (section "Extracted netlists" of the manual).
   * - N3
     - The CI sample as planned costs 107 to 113 CPU minutes, 56 to 59 minutes on two cores, before the new sign-off runs and the rings.
     - high
     - CI extracts a fixed sample chosen from measured ngspice CPU: hd inv_1, nand2_1 and buf_1 and hdll nand2_1, inv_1 and buf_1 (26, 56, 21, 62, 27 and 28 s of ngspice CPU in the clean-clone run of commit b94a467), the cheapest cells that give both extracted kits the inverter, NAND2 and buffer of Yosys and give ``ring_hdll``, ``ring_mixed`` and the chains ``kit_hd_hdll``, ``kit_hdll_hd`` and ``kit_hdll`` their cells. a21oi_2, mux2_1 and buf_8 extracted (419, 602 and 189 s in the local build) are built by ``make models`` only. An extracted cell costs 0.67 to 1.13 times its plain one, not the 1.2 to 1.5 times of the plan's estimate.
     - The clean-clone run of ``.ci/run`` on two cores in the manual's section "Sign-off and CI".
   * - N5
     - The Makefile's ``SOURCES = $(wildcard buoytrip/*.py)`` misses modules in subpackages, so an edited module would leave stale cells, and the four fault patches name paths that the move changes.
     - low
     - SOURCES covers ``buoytrip/*/*.py``, and the patches were regenerated at the new paths in the same change.
     - ``tests/test_layout.py`` (SOURCES against every module, with the old form shown to miss them; every patch of ``tests/faults`` applies with no offset or fuzz) and the ``[[fault]]`` entries of ``make test``.
   * - AB1
     - The linear extension overestimates the term of an RC-shaped edge. After 1 mm of met1 the rising edge of an hd r30f70 inv_1 takes 1.373 ns between 10 % and 90 % at the load pin in ngspice, and the extension at ngspice's slew gives +343.3 ps from 30 % to 50 % on ``variant_hd_same`` n1 where ngspice measures +276.1 ps. The three chains with 1 mm after such a stage lie +8.2 to +9.5 % over ngspice on that edge.
     - medium
     - Where the driver's slew thresholds lie outside 20 % and 80 % and both trip points inside, the line runs through the edge's own 20 % and 80 % points, with the driver's measured 20-80 % share of its edge (manual, Threshold extension). ``variant_hd_same`` n1 now misses by +36.8 ps where it missed by +67.2 ps, and every chain with an hd variant driver is within the 10 % gate. The bound is missed on ``threshold_fo4_sg13g2`` rising (−10.63 %, listed, AB2), whose 20-80 % slew thresholds this line does not change. A term read from the edge's whole shape belongs to the current-source extension of the next release.
     - ``make chains`` (``variant_hd_hdll``, ``variant_hdll_hd``, ``variant_hd_same`` and ``variant_hd_fo4``), ``test_line_through_the_edge_s_own_20_and_80_percent_points_by_hand``, ``test_linear_region_bounds_just_inside_and_just_past``, ``test_linear_share_off_the_grid_in_the_last_interval_by_hand``.
   * - AB2
     - OpenSTA's RC delay calculation is furthest from ngspice where the driver's output trip point lies far from 50 %. On ``threshold_sg13g2`` n1 the sg13g2 r70f30 inv_4 falls at 30 % into 1 mm of Metal1, and OpenSTA gives the driver pin 241.16 ps and the load pin 252.24 ps of slew where ngspice measures 156.26 ps and 173.65 ps, and a wire delay of 35.47 ps against 42.17 ps. The term at OpenSTA's slew is −84.08 ps against −51.26 ps in ngspice, and the rising path is 8.7 % under ngspice. At 50 % trip points OpenSTA's wire delay lies within 3 % of ngspice's after an hd or hdll inv_1 or mux2_1.
     - medium
     - None. The effective capacitance, driver waveform and wire delay are OpenSTA's own, and the project keeps them, so one slew serves the term and the next stage (AF1). The manual's Wires section gives OpenSTA's and ngspice's wire delay of every 1 mm net beside its Elmore delay. With a fanout of four inv_4 pins after the net, ``threshold_fo4_sg13g2`` rising misses the 10 % bound at −10.63 % and stands in ``signoff/pending``.
     - ``make chains`` (``opensta_wire_ps`` and ``ngspice_wire_ps`` of ``build/chains/nets.csv``, held within 35 % and 0.1 ps of each other on every wired net), ``test_wire_delay_against_ngspice_just_inside_and_past_in_both_orders``.
   * - AC1
     - The check of OpenSTA's wire delay against ngspice's did not catch a factor of 2 on a 50 µm net, as the manual said it did. With the chain deck's capacitance doubled on every wire under 100 µm, ``kit_hd_hdll`` n2 gave 0.186 ps in OpenSTA and 0.279 ps in ngspice against 0.198 ps allowed, and no net failed that check. The run still failed on the 1 % agreement of the two decks and on the path bound.
     - low
     - Every deck is held to the SPEF net by net before ngspice runs: the totals of each wired net's resistance and capacitance in the chain deck and the closed ring within 1e-5, and in each exported path deck within 0.1 %. The manual now says that the wire-delay check catches a factor of 2 on a 1 mm wire.
     - ``test_deck_wire_other_than_the_spef_fails``, ``test_exported_parasitics_must_be_the_spefs``, ``test_spef_totals_read_back``, ``make chains``.
   * - AC2
     - The ring check could not see the resistance of its wires. Doubling every ``rwire`` of the closed-ring decks moved the periods by 1.4 ps to 5.8 ps (``ring_sg13g2`` 258.75 to 264.50 ps), and the worst ring error went from −7.20 % to −7.36 %.
     - low
     - The closed ring and every lap deck are held to the ring's SPEF net by net, as in AC1.
     - ``test_ring_deck_wire_other_than_the_spef_fails``, ``make rings``.
   * - AC3
     - OpenSTA's DMP calculation fails without a message on the variant chains (12 cases with ``sta::set_debug dmp_ceff 1``, none on the kit chains or rings). On the falling 1 mm nets after the hd r30f70 inv_1 (driver resistance 671 Ω) it falls back on the Elmore delay, 892.857 Ω × 44.629 fF = 39.847 ps against 39.8463 ps in ``build/chains/nets.csv``, and gives the load pin the driver's slew (227.4695 ps at both pins).
     - low
     - None yet. The paths stay within their bounds and the project's figure follows what OpenSTA gives, so the fallback is OpenSTA's own. The manual's Wires section marks the rows. Listing each fallback needs OpenSTA's debug output parsed beside the report.
     - ``make chains`` (the variant rows of the 1 mm table equal their Elmore delay).
   * - AC4
     - No test held the ring's term at unequal trip points: with ``net_figures`` taking the term at the driver pin's slew, ``tests/test_ring_sta.py`` and ``tests/test_ringcheck.py`` passed, and so would ``make rings``, whose nets all join 50 % trip points.
     - low
     - The ring fixture is read once more with the sg13g2 r70f30 sample, so that every net of the lap, ``loop_out`` included, takes −S / 3 from its load pin's slew, which differs from the driver's by 0.04 ps on 50 µm.
     - ``test_project_term_at_unequal_trip_points_comes_from_the_load_slew``.
   * - AC5
     - No chain holds the derate part of the term to ngspice across a slowed edge. With the chain check taking the term at the driver pin's slew, every path of ``make chains`` still passed, because the project's term less OpenSTA's is zero for drivers of derate 1.0 and no hdll r70f30 stage drives 1 mm.
     - low
     - None in the runs. A 1 mm net after the hdll r70f30 inv_1 gives a fold larger than the next stage's IOPATH unless that stage drives 1 mm too, and each chain carries one such net. The unit tests catch the patch (four failures in ``tests/test_chaincheck.py``).
     - ``test_resistive_net_takes_off_the_term_at_the_load_slew_by_hand``, ``test_ngspice_term_is_taken_at_the_load_pin``.
   * - AC6
     - The manual said that the SDF check's path figure takes off OpenSTA's net delays, which would drop up to 39 ps of wire delay per 1 mm net. The code takes off the threshold terms only.
     - low
     - The manual's text was corrected.
     - ``tests/test_sdfcheck.py``.
   * - AC7
     - The closed ring measured the slew of ``loop_out`` at the last stage's output, where stage 1's input and OpenSTA's ``loop_out`` sit at the far end of the wire.
     - low
     - The slew is measured at stage 1's input, the far end of the wire. The field is reported only, so no figure of the gate moved.
     - ``test_closed_ring_slew_is_measured_at_stage_one``.
   * - AD1
     - A datasheet that matched measured points to the grid by exact equality drew every point at a refined index value as a run off the grid. An index value that the flow adds, the midpoint of the kit's last interval or a refinement's geometric mean, can have more digits than the 7 that Liberty is written with: sky130_fd_sc_hd__inv_1's added load is 0.12458615 pF in ``CELL.csv`` and 0.1245862 in the library, and its 124.6 fF line showed no measured point.
     - low
     - A coordinate within 1e-6 of an index value is that value. Each timing group's page now also fails unless every grid point has a measured point and that point's own or worst value is the table's within 1e-5, so a ``CELL.csv`` of another run than the library cannot be drawn beside it.
     - ``test_points_at_the_long_slew_are_on_the_grid``, ``test_damaged_input_fails_naming_the_file`` (its cases ``measured point not the table`` and ``missing grid point``); ``make datasheets`` on every written library.
   * - AD2
     - A percentage of a delay near zero says nothing about a table. sky130_fd_sc_hd__nand2_1 B to Y of the r30f70 variant has an off-grid entry of −0.51 ps at −0.20 ps, −261 %, well inside the check's 2 ps, and the kit comparison of a21oi_2 has an entry at −507 % of a kit value near zero. Drawn as they are, such entries squash every histogram into one bar.
     - low
     - The off-grid histogram shows each entry as its error over its allowance (5 % or 2 ps), the check's own measure, and names its worst entry in ps and % as well. The kit histogram keeps sign-off's percentage, whose median sign-off judges, and counts the entries beyond ±50 % in its end bins, saying how many.
     - ``test_offgrid_worst_is_the_largest_share_in_both_orders``, ``test_histogram_counts_equal_the_points_given``.
   * - AE1
     - ``short_nand2_b_sg13g2`` falling is timed +12.37 %: the load inv_4's whole-edge A capacitance (12.64 fF) overloads nand2_1, which reaches the pin's trip point after 9.1 fF.
     - medium
     - None. Any value passing the short chains puts ``ring_sg13g2_fo4`` past 10 %.
     - ``make chains``, ``signoff/pending``.
   * - AE2
     - ``variant_hd_fo4`` falling +11.72 % and ``threshold_fo4_sg13g2`` rising −10.63 %: terms on the 10-90 % line of a bent edge (AB1), and at OpenSTA's load-pin slew after a 30 % driver (AB2).
     - medium
     - AB1's fix gives +8.35 %. The second stays listed (AB2, AF1).
     - ``make chains``, ``signoff/pending``.
   * - AF1
     - A term at the project's own slew at the load pin (87.42 ps) passed ``threshold_fo4_sg13g2`` rising at +1.39 %, while the next stage still took OpenSTA's 155.75 ps (cell_rise 127.95 ps against 99.10 ps at 87.42 ps). With one slew for both the path is −11.2 %.
     - high
     - The project's own slew was taken out again before landing. The term takes OpenSTA's slew at the load pin, as the next stage's lookup does, and the path stands in ``signoff/pending``.
     - ``make chains``, ``test_resistive_net_takes_off_the_term_at_the_load_slew_by_hand``.
   * - AF2
     - The 20-80 % line is worse on an edge into gate loads. On ``variant_hd_fo4`` n2 rising (nand2_1 into four inv_1) it misses ngspice's +63.99 ps by −9.37 ps, where the 10-90 % line misses by −1.52 ps, because the pins' Miller charge bends the edge otherwise than a capacitor.
     - medium
     - Kept, because on every net where the driver's own bend dominates it brings the term nearer by 15 to 30 ps (AB1), and every path with it stays within 10 %. A term read from the edge's real shape belongs to the current-source extension.
     - ``make chains`` (``extension_error_ps`` of ``build/chains/nets.csv``).
   * - AF3
     - No bound holds a net's term to ngspice on its own. On ``threshold_fo4_sg13g2`` n2, no wire and four inv_4 pins, the term misses by 17.09 ps rising and 17.61 ps falling.
     - medium
     - None. The specification bounds whole timed paths, and the chain check holds each term's sign and, where the two forms differ, that the project's is nearer. The paths that miss are listed.
     - ``make chains``, ``signoff/pending``.
   * - AF4
     - The change's table left out paths that moved the wrong way, ``short_nand2_a_r70f30_sg13g2`` falling from −5.47 % to +10.92 % among them.
     - medium
     - That move came from the project's own slew, which was taken out (AF1). The manual's tables give every path of the build.
     - Manual, Mixed chains and Short chains.
   * - AF5
     - Edge cases raise. Equal trip points inside the linear region (30 % into 30 % on a 10-90 % driver) raised for want of a share. A ring net that qualifies raises too. The term jumps where q crosses 80 % (765.2 ps at 80 % and 839.5 ps at 80.01 %, k 0.6837, 1343 ps).
     - low
     - Equal trip points give zero without a share. No ring qualifies, and a ring that did would fail loudly. The jump is the switch between the two lines, and both sides are straight-line terms.
     - ``test_linear_region_bounds_just_inside_and_just_past``.
   * - AF6
     - The line's share comes from the cell's measurements, so a path figure or INTERCONNECT value across a qualifying net cannot be rebuilt from the Liberty and SPEF alone, and the gap between OpenSTA's term and the project's is no longer (1 − derate) of OpenSTA's there.
     - low
     - The written SDF carries the values, and Liberty has no attribute for the share. The manual's check list and Threshold extension section state both.
     - ``make sdf``, ``tests/test_sdfcheck.py`` (with ``tests/cases/measurements``).
