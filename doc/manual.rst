buoy-trip reference manual
==========================

buoy-trip characterises standard cells with ngspice 45 at the trip points that each kit's Liberty header declares, and writes one NLDM Liberty library per kit and corner. The delay and transition tables, the pin capacitances and the header's thresholds, derate and units in the written library come from the project's own ngspice runs and from the kit header of the same corner. Nothing is copied from a kit table except the index values of its axes.

Kits and corners
----------------

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - netlist
     - device models
     - supplies
   * - sky130_fd_sc_hd
     - tt_025C_1v80
     - kit SPICE
     - files of section ``tt`` of ``libs.tech/combined/sky130.lib.spice``, included directly
     - VPWR, VGND, VPB, VNB
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - kit CDL, converted
     - as hd
     - VPWR, VGND, VPB, VNB
   * - sg13g2_stdcell
     - typ_1p20V_25C
     - kit SPICE
     - ``cornerMOSlv.lib`` section ``mos_tt``, with the four OSDI models loaded in ``.spiceinit``
     - VDD, VSS

The kit paths are in ``buoytrip/kits.py`` relative to ``$PDK_ROOT``. The supply voltage and temperature of every deck are those of the header's default operating conditions.

Cells of this release
---------------------

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - arcs (side states)
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__a21oi_2
     - A1 and A2 to Y, negative unate (one state each); B1 to Y, negative unate (A1 A2 = 00, 01, 10)
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__mux2_1
     - A0 to X and A1 to X, positive unate (two states each); S to X, non-unate (A0 A1 = 10 negative, 01 positive)
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__buf_8
     - A to X, positive unate
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__inv_1
     - A to Y, negative unate
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__nand2_1
     - A to Y and B to Y, negative unate
   * - sky130_fd_sc_hd
     - sky130_fd_sc_hd__buf_1
     - A to X, positive unate
   * - sky130_fd_sc_hdll
     - sky130_fd_sc_hdll__nand2_1
     - A to Y and B to Y, negative unate
   * - sky130_fd_sc_hdll
     - sky130_fd_sc_hdll__inv_1
     - A to Y, negative unate
   * - sky130_fd_sc_hdll
     - sky130_fd_sc_hdll__buf_1
     - A to X, positive unate
   * - sg13g2_stdcell
     - sg13g2_xor2_1
     - A to X and B to X, non-unate (other input 0 positive, 1 negative)
   * - sg13g2_stdcell
     - sg13g2_inv_4
     - A to Y, negative unate
   * - sg13g2_stdcell
     - sg13g2_nand2_1
     - A to Y and B to Y, negative unate
   * - sg13g2_stdcell
     - sg13g2_buf_1
     - A to X, positive unate

The cell lists are ``cells/KIT.toml``. The inverter, NAND2 and buffer cells beyond those named by the specification are there so that Yosys can map a design onto every library, because ABC needs all three. sky130_fd_sc_hd__buf_1 gives the sample of extracted hd cells a buffer at about a seventh of buf_8's ngspice time (section Extracted netlists). Every sky130 cell is also characterised on its extracted netlist.

Flow
----

Each cell and corner is one job, ``python3 -m buoytrip characterize --kit KIT --corner CORNER --cell CELL``, and the Makefile is the job graph, so ``make -j N models`` fills N cores. A job writes to ``build/cells/KIT/CORNER/``:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - CELL.lib
     - the cell group, written only when every table passes the off-grid check
   * - CELL.miss
     - the worst off-grid error of each failing table, written in place of CELL.lib
   * - CELL.csv
     - every measured point: arc, side state, sense, slew, load, both delays, both transitions, input charges, run-length factor, whether the point is on the written grid, and for each table whether this state set the value of the group without a condition
   * - CELL.offgrid.csv
     - every off-grid comparison: timing group (its ``when``, or ``-``), table, point, table value, ngspice value, error and allowance
   * - CELL.json
     - summary: grids, refinement rounds, worst off-grid error per arc, points and transients (two per point), sessions (started, cached, and of the transient runs), retry passes and ngspice CPU seconds

The merge target of each library (``python3 -m buoytrip merge``) writes the kit header's units, the eight thresholds and the derate exactly as read, the operating conditions, the voltage map and one table template per table size, followed by the passing cells. A cell with a ``.miss`` file is left out and named on the console. The sg13g2 header has no ``voltage_map``, so the written library maps VDD to the operating voltage and VSS to 0 V.

Layout
------

The package has one subpackage per stage of the data flow. Imports run downward only, in the order of the table: ``kits.py``, then ``liberty``, ``characterize``, ``paths`` and ``views``, with ``cli.py`` on top. The modules of one subpackage may import each other, but no module imports a private name of another module. Every ``__init__.py`` is empty. ``tests/test_layout.py`` checks these rules on the syntax tree of every module with ``ast``. Its cases in ``tests/cases/layout/`` hold one small package for each broken rule, which must fail, and one that imports down and within its own room, which must pass.

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - buoytrip/kits.py
     - the base class ``BuoytripError`` of every project error, the TOML reader ``read_toml``, the kit paths relative to ``$PDK_ROOT``, the cell lists, and the commit and command that a cell's summary records
   * - buoytrip/liberty/reader.py
     - Liberty lexer and parser into nested groups, plain or gzipped
   * - buoytrip/liberty/header.py
     - the library header and its checks, the index values of a kit table, the cell area from the LEF
   * - buoytrip/liberty/writer.py
     - the written library: header, table templates, cell groups with ``when`` and ``sdf_cond``
   * - buoytrip/liberty/interp.py
     - bilinear interpolation as OpenSTA applies it, off-grid points and the 5 % or 2 ps allowance
   * - buoytrip/characterize/netlist.py
     - the plain per-cell netlist from kit SPICE or converted CDL, its ports, devices and power and ground pins
   * - buoytrip/characterize/extract.py
     - the netlist extracted from the kit's GDS by Magic (``magic/extract.tcl``), checked by netgen (``magic/compare.tcl``), and its cache
   * - buoytrip/characterize/truth.py
     - the truth-table deck at DC and its reading
   * - buoytrip/characterize/logic.py
     - the Liberty function, the arcs, their side states and unateness from the truth table
   * - buoytrip/characterize/spice.py
     - model setup per kit and corner, the ngspice runner and its cache, the deck folder ``DECKS``, the SPICE number formatter and the reading of measurements
   * - buoytrip/characterize/session.py
     - the thresholds in volts, one ngspice session per arc, expected values, run length and retries
   * - buoytrip/characterize/cell.py
     - one cell job: grid refinement, the off-grid check and the files of the job folder
   * - buoytrip/characterize/capacitance.py
     - pin capacitance from a constant-current drive, and the rise against fall split
   * - buoytrip/characterize/caseanalysis.py
     - OpenSTA's choice of conditional groups against ngspice (``caseanalysis``)
   * - buoytrip/paths/extension.py
     - the linear threshold extension and the net term between two libraries
   * - buoytrip/paths/chain.py
     - the chain specification, its Verilog netlists and the libraries that it reads
   * - buoytrip/paths/held.py
     - chain-only library copies of held cells
   * - buoytrip/paths/chain_sta.py
     - the OpenSTA run of a chain, with its path and ``report_dcalc`` read back
   * - buoytrip/paths/chain_spice.py
     - the chain deck, run in one ngspice session, and the crossings of every net
   * - buoytrip/paths/path_spice.py
     - the stub file, the ``write_path_spice`` export and its conversion into an ngspice deck
   * - buoytrip/paths/chain_check.py
     - the path figure and every net term of each chain against ngspice (``chains``)
   * - buoytrip/paths/ring.py
     - the ring specification, the broken netlist for OpenSTA and the closed one for ngspice
   * - buoytrip/paths/ring_sta.py
     - OpenSTA's two laps of the broken ring and the predicted period from ``report_dcalc``, with the ``loop_in`` slew iterated
   * - buoytrip/paths/ring_spice.py
     - the closed ring in ngspice and its measured period
   * - buoytrip/paths/ring_check.py
     - the predicted period and each lap against the ``write_path_spice`` laps and the closed ring (``rings``)
   * - buoytrip/paths/correlate.py
     - measured ring frequencies against the predicted periods (``correlate``)
   * - buoytrip/views/verilog.py
     - the Verilog model of each cell with its specify block, and the compile check
   * - buoytrip/views/mapping.py
     - the Yosys mapping of a design onto a written library, proven equal
   * - buoytrip/views/sdf.py
     - the SDF reader and writer, the COND resolution, the edge split and the fold of negative net delays
   * - buoytrip/views/icarus.py
     - the Icarus testbench of a chain and the transitions of ``out``
   * - buoytrip/views/sdf_check.py
     - the SDF of every chain, written and read back by OpenSTA and run in Icarus (``sdf``)
   * - buoytrip/views/shift.py
     - one delay per arc of a plain library against its extracted one (``shift``)
   * - buoytrip/views/datasheet.py
     - the datasheet of every cell of a written library, drawn with matplotlib's Agg backend (``datasheet``)
   * - buoytrip/cli.py
     - the subcommands of ``python3 -m buoytrip`` and the one-line report of a project error
   * - buoytrip/__main__.py
     - the entry point of ``python3 -m buoytrip``

The Makefile's ``SOURCES`` covers the modules of the subpackages (``buoytrip/*/*.py``) as well as those at the top, so an edited module remakes every cell (review N5).

Header
------

``buoytrip/liberty/header.py`` reads the library group up to the first cell. It requires the eight ``*_threshold_pct_*`` attributes, ``slew_derate_from_library``, ``time_unit``, ``capacitive_load_unit``, ``voltage_unit``, ``nom_voltage``, ``nom_temperature``, ``nom_process`` and the default ``operating_conditions`` group with its voltage, process and temperature. A missing or garbled attribute, a percentage outside 0 to 100, a derate that is not positive or a lower slew threshold that is not below the upper one raises an error that names the attribute and the file, and nothing is written.

Logic
-----

The function, pin directions and arcs come from the plain netlist. A signal port that reaches a transistor's source or drain is an output, and one that reaches gates only is an input. An ngspice DC run (``decks/truth.sp``) applies every input vector and classifies each output at 10 % and 90 % of the supply. An arc exists where some assignment of the other inputs (a side state) makes the output depend on the input, and it is non-unate where the states disagree in polarity. The function is the minimal sum of products from sympy's ``SOPform``. Power and ground pins are classified from the device terminals they reach: a pfet or nfet bulk alone makes an nwell or pwell pin, a pfet or nfet source or drain a primary power or ground pin.

Arc measurement
---------------

One ngspice session (``decks/arc.sp``, with one block of ``decks/arc_point.sp`` per point) runs every arc, side state and point of a cell in one ``.control`` loop. Every input of the cell has a PWL source whose starting and final levels are parameters, so the switching input and the side inputs of each point are set with ``alterparam`` before each ``reset``. A point is two transients, one for each input edge, and each starts from the DC operating point of its side state and its starting level, so no value depends on what ran before it. An input slew index value S is a ramp whose time between the slew thresholds of its edge is S times ``slew_derate_from_library``, so the whole ramp lasts S × derate × 100 / (upper − lower).

.. list-table::
   :header-rows: 1

   * - figure
     - trigger
     - target
   * - delay
     - input at ``input_threshold_pct`` of its edge
     - output at ``output_threshold_pct`` of its edge, searched from the start of the input ramp
   * - rising transition
     - output at ``slew_lower_threshold_pct_rise``
     - output at ``slew_upper_threshold_pct_rise``
   * - falling transition
     - output at ``slew_upper_threshold_pct_fall``
     - output at ``slew_lower_threshold_pct_fall``
   * - input charge
     - integral of the input source current from the start of the ramp to the end of the run
     -
   * - 20 to 80 % time of the output edge
     - output at 20 % (rising) or 80 % (falling) of the supply
     - output at 80 % (rising) or 20 % (falling)
   * - 10 to 90 % time of the output edge
     - output at 10 % (rising) or 90 % (falling) of the supply
     - output at 90 % (rising) or 10 % (falling)

A written transition is the measured time divided by the derate. The 20 to 80 % and 10 to 90 % times are measured in the same transient as the tables, whatever the library's slew thresholds, and are written to ``build/cells/KIT/CORNER/CELL.csv`` for the datasheets (see Datasheets), never to Liberty. A point that lacks either of them runs again like one that lacks its transition. Negative delays are written as measured, because the search starts at the ramp, not at the input's trip point.

Each run lasts the lead (50 ps), the ramp, the expected delay and 2.5 × 60 / (upper − lower) expected output slews, with the slew thresholds of the output edge, so that a 30-70 % edge runs as far past its slew window as a 20-80 % one. The maximum time step is one twentieth of the smaller of the input ramp and the expected output slew of the faster input. The control block computes both from the ``meas`` results of earlier points with ``let`` and passes them to ``alterparam`` and ``tran`` as variables. The points of a side state run in rows of rising input slew. A point is expected from the points at its load (or the two loads around it) in the nearest row of faster input, with half the extra ramp added to delay and slew. The first row has no faster row, so a two-point pilot at the fastest grid slew and the two smallest grid loads, run first from a fixed guess, is extrapolated linearly in load. A point that was measured in an earlier session serves as a written-in number, and may then also serve a new load in its own row.

The ramp bound on the step matters at large loads. At 0.63 ns and 5 pF a twentieth of the 6.5 ns output edge of buf_8 moved its delay by 44 ps against a step 64 times finer, and the ramp bound leaves 0.2 ps.

A point is accepted only when every measurement exists, the output lies within 1 % of its rail at the start of the ramp and at the end of each run, and the first and last crossings of the delay trip point in each run are the same crossing. The control block checks all but the last of these itself. Before a point runs, the four values that later points expect from it are set to a sentinel (−1e30), and they take the measured values only when the point passes. A point whose parent still holds the sentinel does not run, so no point ever runs on a stale expectation. At the end of the session every point that still holds the sentinel is named, and the session exits with status 3. A failed ``meas`` in a control loop does not stop ngspice, so the log is read as well. Python rejects the session when a point named measured lacks a ``meas`` line, when a point named unmeasured has a complete log, when the exit status and the list disagree, or when any ``Error:`` line is not the failed measurement of an unmeasured point. Every rejection names the arc, side state, slew and load of the point.

A cell with a stacked internal node switches faster shortly after an opposite edge than from rest, because the node has not settled. sky130_fd_sc_hd__a21oi_2 A1 falling at 0.023 ns into 0.5 fF gave 43.4 ps 0.1 ns after the rising edge and 50.1 ps from the operating point, and the first release, which ran the falling edge a few expected slews after the rising one in the same transient, wrote 46.54 ps. Every edge now starts from rest, as each stage of a ``write_path_spice`` run does, and the table holds 50.11 ps. The same point run alone or after other points, and at twice its run length, gives the same value within 0.05 ps (``test_point_alone_and_after_others_agree``, ``test_retry_length_does_not_move_the_value``), and a single-edge deck written in the test agrees with the committed table within 0.1 ps (``test_single_edge_deck_agrees_with_the_sample``).

A point that does not cross or does not settle runs again at double length in a retry pass, together with the points that expected from it, at most three doublings. A point that still fails, an output that does not start at its rail, more than one crossing or any other ngspice error fails the cell. No value is ever substituted.

The starting grid and its off-grid points run in the first session, and each refinement round of the off-grid check runs one more, so a cell takes one session for its truth table, one for its grid and one for each refinement round and retry pass. Every session runs in the cell's folder under ``build/run`` with one thread (``OMP_NUM_THREADS=1``, ``set num_threads=1``) and writes its log with ``-o``, which keeps the echo, measurement and error lines in order. Output is cached in ``build/cache`` with its exit status, under the SHA-256 of the rendered deck, the ``.spiceinit`` lines, the contents of every included model and netlist file and the ngspice version string. Only a log that has been read and accepted is cached.

.. list-table:: One session per cell against one per slew row (``make -j3 models`` on clean builds of commit 35747ec and of the change that brought one session per cell, on the same 8-core machine)
   :header-rows: 1

   * - cell
     - sessions before
     - sessions after
     - transients
     - ngspice CPU before
     - ngspice CPU after
     - largest change of a written table value
   * - sky130_fd_sc_hd__buf_8
     - 57
     - 3
     - 522
     - 239 s
     - 216 s
     - −0.73 ps (cell_fall, 0.03 %)
   * - sky130_fd_sc_hdll__nand2_1
     - 49
     - 2
     - 450
     - 47 s
     - 28 s
     - 0.31 ps (fall_transition, 0.03 %)
   * - sg13g2_inv_4
     - 103
     - 5
     - 480
     - 45 s
     - 21 s
     - 0.50 ps (rise_transition, 0.04 %)

The session counts include the truth table. The grids, refinement rounds and worst off-grid errors are the same before and after. The table values move by rounding alone, because the control block passes its expectations on with six significant digits, which sets slightly different run lengths and steps.

Tables and capacitance
----------------------

Every sensitising side state of an arc is simulated. An arc with one state is written as one timing group. An arc with more is written as one group per state, whose ``when`` and ``sdf_cond`` name the state (``!A1&A2`` and ``A1 == 1'b0 && A2 == 1'b1``), whose ``timing_sense`` is that of the state and whose tables are measured in that state alone. One group without a condition follows. At every grid point it holds the largest delay over the states for each output edge and the largest transition over the same states, and it is ``non_unate`` where the states disagree in sense. A tie goes to the first state. The state that set each of its values is marked in ``CELL.csv``.

OpenSTA times a design whose side inputs are constants, tied in the netlist or set by ``set_case_analysis``, with the group whose ``when`` holds, and any other design with the worst. Note that it gives the output pin the largest transition of every group even when the side input is held.

The grid of an arc starts from the index values of the kit's own table for that cell (axes only), plus the midpoint of the last interval of each axis.

Rise and fall capacitance of an input is the charge that its source delivers over the whole edge, from the start of the ramp to the end of the run, divided by the supply voltage. The run ends when the output has settled within 1 % of its rail, so the charge includes the gate-drain (Miller) charge of the switching output, which a driver in a chain must deliver. It is taken at the first grid slew and the smallest grid load, in the first sensitising state of the input's first arc, and ``capacitance`` is the mean of the two edges. The first release wrote the charge between the input's slew thresholds over the voltage between them, which left out most of the Miller charge and was 5.2 % (sg13g2_xor2_1 B) to 28.2 % (sg13g2_nand2_1 A) below the charge of the whole edge, comparing the means of the committed samples before and after. Chains of identical stages with no wire were then predicted 7.7 to 13.4 % short by OpenSTA (review C1).

By charge conservation the two edges carry the same charge once every node of the cell has settled. ``python3 -m buoytrip capsplit``, run by ``make capacitance`` on every written library, requires rise and fall within 0.5 % of their mean on every input pin. A pin whose internal node settles below threshold long after the output misses it, because one edge still gains or loses charge when the run ends. These pins stand in ``signoff/pending`` under ``spec:capacitance:split:CELL/PIN`` with their figures, and ``capsplit`` fails when a pin misses without such a row or a row stands for a pin that no longer misses.

.. list-table:: Pins that miss the 0.5 % split (``make capacitance`` in the run of the Results section)
   :header-rows: 1

   * - pin
     - rise (fF)
     - fall (fF)
     - split
   * - sky130_fd_sc_hd__a21oi_2 A1
     - 4.0444
     - 4.0734
     - 0.715 %
   * - sky130_fd_sc_hd__a21oi_2 A2
     - 3.9749
     - 3.9527
     - 0.562 %
   * - sky130_fd_sc_hd__nand2_1 B
     - 2.0213
     - 1.9967
     - 1.228 %
   * - sky130_fd_sc_hdll__nand2_1 B
     - 2.2196
     - 2.1935
     - 1.181 %
   * - sg13g2_nand2_1 B (the r70f30 variant the same)
     - 3.6918
     - 3.6102
     - 2.234 %
   * - sg13g2_xor2_1 B
     - 4.9137
     - 5.0499
     - 2.735 %

On sky130_fd_sc_hd__a21oi_2 A1 the rising edge reaches 4.0576 fF only after 64 times its run length and 4.0688 fF after 744 ns, as node a_27_297# of the pmos stack falls towards its operating point. Such a tail arrives long after the driver's edge, so it does not load the driver and is not written.

Sign-off compares pin capacitance only within a factor of 1.35, so ``make capacitance`` holds five input pins to a second simulation of another kind (``python3 -m buoytrip capcheck``, ``decks/capacitance.sp``). The pin is held at its starting rail by a switch and released into a constant current I, and C = I·t/VDD, where t is the time the pin takes to reach the far rail, Miller plateau included. The side inputs and the load are those of the first simulation. A first run from a 5 fF guess sets the current of the second, so that t lands near 2.5 ns, and the second decides. It fails when t is under 2 ns, or when the output is more than 1 % of the supply from its final rail as the pin arrives, because a faster drive stops counting while Miller charge is still arriving (sky130_fd_sc_hd__buf_8 A gave 5.34 fF in 39 ps against 6.17 fF for the whole edge). Clamps 10 % beyond each rail hold the pin once it has crossed, so that the first run stays in range. Each edge must agree with the written value within 1 % of the second simulation's value, or the check fails. The two agree within 0.3 % on every pin checked, and a pin capacitance 15 % high still lets the sg13g2 rings pass their 10 % gate (review AA3), so the bound is far tighter than that gate.

.. list-table:: Written capacitance against the constant-current drive (``make capacitance`` and ``build/signoff/NAME/report.json`` in the run of the Results section)
   :header-rows: 1

   * - pin
     - edge
     - first release (fF)
     - written (fF)
     - constant current (fF)
     - difference
     - sign-off charge over swing (fF)
   * - sky130_fd_sc_hd__buf_8 A
     - rise
     - 5.468
     - 6.168
     - 6.168
     - −0.00 %
     - 6.166 to 6.168
   * - sky130_fd_sc_hd__buf_8 A
     - fall
     - 5.213
     - 6.169
     - 6.165
     - +0.06 %
     -
   * - sky130_fd_sc_hd__a21oi_2 B1
     - rise
     - 3.708
     - 4.112
     - 4.112
     - −0.02 %
     - 2.567 to 4.111
   * - sky130_fd_sc_hd__a21oi_2 B1
     - fall
     - 3.208
     - 4.113
     - 4.106
     - +0.16 %
     -
   * - sky130_fd_sc_hd__a21oi_2 A1
     - rise
     - –
     - 4.044
     - 4.042
     - +0.07 %
     - 3.602 to 4.071
   * - sky130_fd_sc_hd__a21oi_2 A1
     - fall
     - –
     - 4.073
     - 4.070
     - +0.08 %
     -
   * - sky130_fd_sc_hdll__nand2_1 A
     - rise
     - 1.797
     - 2.257
     - 2.255
     - +0.06 %
     - 1.633 to 2.256
   * - sky130_fd_sc_hdll__nand2_1 A
     - fall
     - 1.815
     - 2.256
     - 2.254
     - +0.09 %
     -
   * - sg13g2_inv_4 A
     - rise
     - 10.307
     - 12.627
     - 12.660
     - −0.27 %
     - 12.66
   * - sg13g2_inv_4 A
     - fall
     - 9.975
     - 12.650
     - 12.653
     - −0.03 %
     -

A deliberate-bug patch, ``tests/faults/windowed_capacitance.patch``, writes the windowed charge of the first release again. ``test_windowed_charge_fails_the_current_drive`` applies it to a copy of the package, measures the first grid point of sg13g2_inv_4 A there and compares it with the drive, which it must miss by more than 1 % (it misses by about −20 %). A doubled value, a drive that reaches the rail before the output settles and a missing or garbled result each fail in ``tests/test_capacitance.py``.

The first release also held sg13g2_buf_1 A to the load it puts on a buffer of its kit (``loadcheck``), because sign-off's charge over the whole swing (2.797 fF) was 1.362 times the windowed value then written. Sign-off was right. The pin is now written at 2.797 and 2.798 fF, and the effective-load check is retired (review X3).

Off-grid check
--------------

For every written table a direct transient is run at the midpoint of every interval in both axes: the slew midpoints at every grid load, the load midpoints at every grid slew and the centre of every grid cell, the last intervals included. These points run in the same session as the grid they check, in every side state. The table of a conditional group is compared with the run in its own state, and the table of the group without a condition with the worst over the states, each through the bilinear interpolation that OpenSTA applies to the written table (``buoytrip/liberty/interp.py``). The bound is the specification's: 5 % or 2 ps, whichever is larger, on every point.

A failing point that lies off the grid in one axis splits its interval of that axis. A failing point off the grid in both axes splits both of its intervals, unless one of them is split already. Each interval is split at the geometric mean of its ends, and the new rows and columns and the midpoints of the new grid are simulated in one session for all arcs of the cell. The check is then made again on those midpoints and on every earlier off-grid point, at most three rounds per axis.

Note that the plan splits at the arithmetic midpoint. Delay bends most near the small end of the log-spaced kit axes, and sg13g2_inv_4 cell_rise in its first load interval (1 fF to 93.6 fF) still missed after three arithmetic splits (−5.30 ps against 4.49 ps allowed at 0.95 ns and 6.8 fF), where three geometric splits pass. Both figures are from ``python3 -m buoytrip characterize --kit sg13g2_stdcell --corner typ_1p20V_25C --cell inv_4`` before and after the change.

A table that still misses leaves its cell out of the library and writes ``CELL.miss``. ``python3 -m buoytrip misses`` (run by ``make signoff``) fails when a left-out cell is not on the pending list as ``KIT:liberty:CELL/CORNER/present``, or when a listed cell passes.

Extracted netlists
------------------

The sky130 cells are also characterised on the netlist that Magic extracts from the kit's layout, because the kit's own tables were measured on extracted cells and a silicon ring carries the layout's capacitance. ``python3 -m buoytrip characterize ... --extracted`` writes to ``build/cells/KIT/CORNER__extracted/``, and make merges ``build/liberty/buoytrip_KIT__CORNER__extracted.lib`` and its Verilog models. Grid, refinement, off-grid check and files are those of the plain cells, and only the netlist that the decks include differs. Ports, pin directions, power pins and the truth table still come from the plain netlist. The cells are the ``[extracted]`` table of ``cells/KIT.toml``: every hd and hdll cell of the release.

.. list-table:: Extraction of one cell (``buoytrip/characterize/extract.py``)
   :header-rows: 1

   * - step
     - how
     - fails on
   * - Magic
     - ``magic -dnull -noconsole -rcfile sky130A.magicrc`` runs ``magic/extract.tcl``: ``gds read`` of the kit's GDS (``sky130A/libs.ref/sky130_fd_sc_hd/gds``, ``sky130_fd_sc_hdll/gds``), ``load`` of the cell, every port of the plain netlist that is a label but not a port made a port (``findlabel``, ``port make``), ``extract all`` with the default options less resistance (capacitance to substrate and between nets, overlap adjustment), ``ext2spice`` with ``cthresh 0``, no hierarchy and the cell as a subcircuit
     - a cell that the GDS does not hold; a port of the plain netlist with no label in the layout; a log line with ``BUOYTRIP ERROR:`` or an error of Magic's own; a log without the script's last line; an empty netlist
   * - netlist
     - the ports in the plain netlist's order; the transistors as Magic writes them, with their drain and source areas and perimeters (``ad``, ``as``, ``pd``, ``ps``), which the plain hd netlist lacks; the capacitors sorted by node pair, because Magic's order varies from run to run, with zero values and a node to itself left out
     - a port set unlike the plain netlist's; a line that is neither a transistor nor a capacitor; a value that does not read or is negative; no transistor; an unknown device model
   * - netgen
     - ``netgen -batch`` runs ``magic/compare.tcl``: ``lvs`` of the transistors, capacitors left out, against the plain netlist that ngspice runs, with the kit's ``sky130A_setup.tcl``
     - anything but ``Final result: Circuits match uniquely.`` with nothing after it: a match with property errors ends with the same words and then ``Property errors were found.`` (review N1)
   * - cache
     - ``build/cache/extract/HASH.sp``, HASH over the GDS, the magicrc and the tech files it loads (``sky130A.tech``, ``sky130A.tcl``), the netgen set-up, both scripts, ``extract.py``, the cell, its plain netlist and the Magic and netgen versions
     -

One extraction with its netgen comparison takes about 3.5 s. ``tests/test_extract.py`` extracts sky130_fd_sc_hdll__nand2_1, whose GDS labels A as a net only, and holds its ports to the plain order, its 4 transistors and its capacitors, and the match. It fails the made-up cell sky130_fd_sc_hd__nokit_inv_1, a port ``Q`` that the layout lacks, the netlist less one transistor, the netlist with its capacitors, the pfets at 1.5 µm in place of 1 µm, Magic logs with an error line or without their end, and garbled or empty netlists.

The netlists that sign-off extracts on its own for the extracted configurations (``build/signoff/NAME/netlists``) were compared with the project's for the six cells of CI's sample: the same transistors with the same sizes, areas and perimeters, and the same capacitance on every net to the digit (for example 2.2338 fF in all of hdll nand2_1), with other names for internal nets.

CI's sample
~~~~~~~~~~~

Every extracted cell is a job of its own, so the cost follows the plain cells' with the extra capacitance (review N3). ``make models`` builds every cell of the ``[extracted]`` tables. ``make test`` builds the ``sample`` of each table (``SAMPLE=ci``), the cheapest cells that give both kits Yosys's inverter, NAND2 and buffer and give ``ring_hdll``, ``ring_mixed`` and the chains ``kit_hd_hdll``, ``kit_hdll_hd`` and ``kit_hdll`` their cells. ``signoff/hd_extracted.toml`` and ``signoff/hdll_extracted.toml`` list exactly these cells, because sign-off fails a listed cell that the library lacks (review N2), and ``signoff/hd_extracted_all.toml`` lists every extracted hd cell for ``make signoff`` after ``make models``. The hdll sample is the whole hdll set. An extracted cell that misses the off-grid check is left out of its library like a plain one, and ``python3 -m buoytrip misses`` then wants it on the pending list as ``hd_extracted*:liberty:CELL/CORNER/present`` (or ``hdll_extracted*``), a key that covers the sample's configuration and the whole set's.

.. list-table:: ngspice CPU of the first run of each sky130 cell in the local build of commit b94a467 (``make models``, with up to twelve jobs on six cores, so above the two-core figures of section Results)
   :header-rows: 1

   * - cell
     - plain
     - extracted
     - in CI's sample
   * - sky130_fd_sc_hd__a21oi_2
     - 480.4 s
     - 419.3 s
     - no
   * - sky130_fd_sc_hd__mux2_1
     - 535.2 s
     - 602.3 s
     - no
   * - sky130_fd_sc_hd__buf_8
     - 282.9 s
     - 189.2 s
     - no
   * - sky130_fd_sc_hd__inv_1
     - 30.9 s
     - 30.5 s
     - yes
   * - sky130_fd_sc_hd__nand2_1
     - 81.7 s
     - 62.1 s
     - yes
   * - sky130_fd_sc_hd__buf_1
     - 27.7 s
     - 28.5 s
     - yes
   * - sky130_fd_sc_hdll__nand2_1
     - 54.1 s
     - 60.9 s
     - yes
   * - sky130_fd_sc_hdll__inv_1
     - 22.1 s
     - 24.8 s
     - yes
   * - sky130_fd_sc_hdll__buf_1
     - 26.7 s
     - 26.8 s
     - yes

An extracted cell costs 0.67 to 1.13 times its plain one, not the 1.2 to 1.5 times that the plan estimated, because the slower edges need fewer refinement points (a21oi_2 2,808 transients extracted against 3,384 plain, buf_8 732 against 1,044).

Sign-off of the extracted libraries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The configurations set ``parasitics = "c"``, so sign-off extracts the kit's layout on its own and simulates its arcs on that netlist, and holds the median error against the kit's tables to the specification's 10 % for extracted netlists. No locked limits file names an extracted library.

.. list-table::
   :header-rows: 1

   * - configuration
     - cells
     - last line
     - kit median error
     - run
   * - ``signoff/hd_extracted_all.toml``
     - every extracted hd cell (6)
     - SIGNOFF PASS hd_extracted_all: 5 passed; not applicable: spec, rebuilt, goals, faults
     - 7.24 %
     - ``signoff run signoff/hd_extracted_all.toml`` after ``make models`` in the local build of commit b94a467
   * - ``signoff/hd_extracted.toml``
     - CI's sample (3)
     - SIGNOFF PASS hd_extracted: 5 passed; not applicable: lock, spec, goals, faults
     - 9.23 %
     - the clean-clone run of ``.ci/run`` on commit b94a467 (section Sign-off and CI)
   * - ``signoff/hdll_extracted.toml``
     - every extracted hdll cell (3), CI's sample
     - SIGNOFF PASS hdll_extracted: 5 passed; not applicable: lock, spec, goals, faults
     - 9.50 %
     - the clean-clone run of ``.ci/run`` on commit b94a467 (section Sign-off and CI)

Each cell's median error against the kit's tables, plain and extracted, is the ``kit med %`` of ``python3 -m buoytrip datasheet``, which reads sign-off's ``models/reference.CORNER.csv``. The plain medians are from the clean-clone run of ``.ci/run`` on commit b94a467 (section Sign-off and CI), the extracted hd ones from ``python3 -m buoytrip datasheet sky130_fd_sc_hd:extracted=hd_extracted_all`` after the sign-off run above, and the extracted hdll ones from the clean-clone run of ``.ci/run`` on commit b94a467 (section Sign-off and CI).

.. list-table:: sky130_fd_sc_hd: each cell's median error against the kit's tables
   :header-rows: 1

   * - cell
     - kit median error, plain
     - kit median error, extracted
   * - sky130_fd_sc_hd__a21oi_2
     - 8.74 %
     - 3.84 %
   * - sky130_fd_sc_hd__mux2_1
     - 17.45 %
     - 9.08 %
   * - sky130_fd_sc_hd__buf_8
     - 14.60 %
     - 8.92 %
   * - sky130_fd_sc_hd__inv_1
     - 12.67 %
     - 9.93 %
   * - sky130_fd_sc_hd__nand2_1
     - 8.10 %
     - 8.68 %
   * - sky130_fd_sc_hd__buf_1
     - 11.77 %
     - 9.90 %
   * - the kit (sign-off's figure)
     - 13.42 % (``signoff/hd.toml``)
     - 7.24 % (``signoff/hd_extracted_all.toml``); 9.23 % over CI's sample

.. list-table:: sky130_fd_sc_hdll: each cell's median error against the kit's tables
   :header-rows: 1

   * - cell
     - kit median error, plain
     - kit median error, extracted
   * - sky130_fd_sc_hdll__nand2_1
     - 8.15 %
     - 8.36 %
   * - sky130_fd_sc_hdll__inv_1
     - 7.84 %
     - 7.40 %
   * - sky130_fd_sc_hdll__buf_1
     - 8.84 %
     - 12.66 %
   * - the kit (sign-off's figure)
     - 8.13 % (``signoff/hdll.toml``)
     - 9.50 % (``signoff/hdll_extracted.toml``)

Extraction brings every hd cell but nand2_1 closer to the kit's tables, and the hd kit median from 13.42 % to 7.24 %. The hdll cells were already within 10 % plain, and extraction moves them slightly away from the kit, buf_1 to 12.66 %, with the kit median at 9.50 % against the bound of 10 %. Of the three hdll cells the buffer moves most (+49 to +54 % at the second slew and load below). Why the hdll kit's tables lie nearer the plain netlists than the hd kit's do was not looked into. No extraction setting was changed to move a median: the options are the plan's, and sign-off's own extraction of the same cells gives the same capacitance to the digit.

One delay per arc moves from plain to extracted as below: ``python3 -m buoytrip shift --plain PLAIN.lib --extracted EXTRACTED.lib`` looks up the ``cell_rise`` and ``cell_fall`` of the timing group without ``when`` in both libraries at the second slew and the second load of the plain table, the point of the Verilog models, by bilinear interpolation. The figures are from the local build of commit b94a467 after ``make models``. ``tests/test_shift.py`` holds the lookup to a hand calculation on a two-by-two extracted table off its grid in both axes and in the last interval.

.. list-table:: sky130_fd_sc_hd, plain to extracted
   :header-rows: 1

   * - arc
     - slew, load
     - cell_rise plain, extracted
     - shift
     - cell_fall plain, extracted
     - shift
   * - sky130_fd_sc_hd__a21oi_2 A1 to Y
     - 23.1 ps, 1.26 fF
     - 56.72, 75.50 ps
     - +33.1 %
     - 27.61, 32.76 ps
     - +18.7 %
   * - sky130_fd_sc_hd__a21oi_2 A2 to Y
     - 23.1 ps, 1.26 fF
     - 74.61, 96.81 ps
     - +29.8 %
     - 30.70, 37.49 ps
     - +22.1 %
   * - sky130_fd_sc_hd__a21oi_2 B1 to Y
     - 23.1 ps, 1.26 fF
     - 58.82, 70.94 ps
     - +20.6 %
     - 16.58, 19.37 ps
     - +16.8 %
   * - sky130_fd_sc_hd__mux2_1 A0 to X
     - 23.1 ps, 1.32 fF
     - 75.22, 108.02 ps
     - +43.6 %
     - 186.38, 271.45 ps
     - +45.6 %
   * - sky130_fd_sc_hd__mux2_1 A1 to X
     - 23.1 ps, 1.32 fF
     - 75.35, 110.69 ps
     - +46.9 %
     - 186.39, 280.24 ps
     - +50.4 %
   * - sky130_fd_sc_hd__mux2_1 S to X
     - 23.1 ps, 1.32 fF
     - 122.31, 187.42 ps
     - +53.2 %
     - 208.18, 298.58 ps
     - +43.4 %
   * - sky130_fd_sc_hd__buf_8 A to X
     - 28.2 ps, 2.32 fF
     - 52.61, 64.61 ps
     - +22.8 %
     - 78.86, 95.47 ps
     - +21.1 %
   * - sky130_fd_sc_hd__inv_1 A to Y
     - 23.1 ps, 0.82 fF
     - 25.52, 32.75 ps
     - +28.3 %
     - 15.55, 19.48 ps
     - +25.3 %
   * - sky130_fd_sc_hd__nand2_1 A to Y
     - 23.1 ps, 0.81 fF
     - 27.76, 36.33 ps
     - +30.8 %
     - 21.83, 28.09 ps
     - +28.7 %
   * - sky130_fd_sc_hd__nand2_1 B to Y
     - 23.1 ps, 1.32 fF
     - 40.24, 49.49 ps
     - +23.0 %
     - 28.18, 34.99 ps
     - +24.1 %
   * - sky130_fd_sc_hd__buf_1 A to X
     - 23.1 ps, 1.26 fF
     - 47.61, 66.20 ps
     - +39.0 %
     - 55.24, 78.51 ps
     - +42.1 %

.. list-table:: sky130_fd_sc_hdll, plain to extracted
   :header-rows: 1

   * - arc
     - slew, load
     - cell_rise plain, extracted
     - shift
     - cell_fall plain, extracted
     - shift
   * - sky130_fd_sc_hdll__nand2_1 A to Y
     - 23.1 ps, 1.24 fF
     - 28.39, 41.96 ps
     - +47.8 %
     - 24.55, 29.68 ps
     - +20.9 %
   * - sky130_fd_sc_hdll__nand2_1 B to Y
     - 23.1 ps, 1.24 fF
     - 35.87, 51.72 ps
     - +44.2 %
     - 28.28, 33.70 ps
     - +19.1 %
   * - sky130_fd_sc_hdll__inv_1 A to Y
     - 23.1 ps, 0.79 fF
     - 22.62, 33.64 ps
     - +48.7 %
     - 14.96, 17.76 ps
     - +18.7 %
   * - sky130_fd_sc_hdll__buf_1 A to X
     - 23.1 ps, 1.19 fF
     - 47.64, 70.77 ps
     - +48.6 %
     - 56.39, 86.61 ps
     - +53.6 %

The shifts are the size that the plan expected from sign-off's own extraction of the plain hd cells (a21oi_2 7 to 28 % above the plain tables): a21oi_2 rises by 17 to 33 %, and the cells with an internal stage (buf_1, buf_8, mux2_1) by up to 54 %, where the extracted capacitance of the internal node and the drain and source junctions of both stages add up.

Case analysis
-------------

``python3 -m buoytrip caseanalysis`` (``sta/case_analysis.tcl``) shows that OpenSTA picks the conditional groups as intended. It reads a written sg13g2 library and times sg13g2_xor2_1 A to X at the second index value of each axis three ways: with B tied to 1'b1 in the netlist, with B a port held by ``set_case_analysis``, and with B free. The first two must give the B=1 group's table value and the third the value of the group without a condition, within 1 fs. A direct ngspice run of the same point in each state must agree with the B=1 figure and with the worst state within 5 % or 2 ps, and the two groups must differ by more than that bound, or the case shows nothing. The delays are read from the path that the search chose, because ``report_dcalc`` lists every group, held or not.

.. list-table:: sg13g2_xor2_1 A to X at 0.0966 ns and 4.84 fF (``python3 -m buoytrip caseanalysis`` on the committed sg13g2 sample)
   :header-rows: 1

   * - output edge
     - B=1 group, netlist constant and case analysis
     - ngspice at B=1
     - group without a condition, B free
     - ngspice worst state (B=0)
   * - rise
     - 109.006 ps
     - 109.006 ps (0.00 %)
     - 126.468 ps
     - 126.467 ps (0.00 %)
   * - fall
     - 89.618 ps
     - 89.618 ps (0.00 %)
     - 128.222 ps
     - 128.222 ps (0.00 %)

Mapping
-------

``make mapping`` maps ``tests/cases/mapping/small.v`` onto each written library, the variant and extracted libraries included, with ``python3 -m buoytrip mapcheck``. The script ``yosys/map.ys`` reads the library with ``read_liberty -lib``, flattens and synthesises the design and maps it with ``dfflibmap`` and ``abc -liberty``. Every instance in the JSON netlist must be a cell of that library. ``yosys/equiv.ys`` then reads the cells' functions with ``read_liberty``, which ignores the pg_pin groups, and proves the mapped netlist equal to the design with ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``. A Yosys error, a missing output, a foreign cell or an unproven signal fails the check with a message that names the design and the library. Note that Yosys 0.69 caches converted libraries under the library path alone, so the script turns that cache off and each run keeps its temporary files in its own folder under ``build/mapping``. Yosys 0.69 and its ABC process also wait on each other for ever when ``TERM`` is unset or ``dumb``, as it is in CI, so the run sets ``TERM=xterm``. The proof uses the same ``function`` strings as ABC, so a wrong function is caught by sign-off's logic check, not here.

.. list-table:: Mapping of the small design (``make mapping`` in the run of the Results section)
   :header-rows: 1

   * - library
     - cells used
     - instances
   * - sky130_fd_sc_hd tt_025C_1v80
     - inv_1 ×3, mux2_1 ×1, nand2_1 ×6
     - 10
   * - sky130_fd_sc_hdll tt_025C_1v80
     - inv_1 ×4, nand2_1 ×9
     - 13
   * - sg13g2_stdcell typ_1p20V_25C
     - inv_4 ×2, nand2_1 ×6, xor2_1 ×1
     - 9
   * - sky130_fd_sc_hd tt_025C_1v80, variant r30f70
     - inv_1 ×4, nand2_1 ×9
     - 13
   * - sky130_fd_sc_hdll tt_025C_1v80, variant r70f30
     - inv_1 ×4, nand2_1 ×9
     - 13
   * - sg13g2_stdcell typ_1p20V_25C, variant r70f30
     - inv_4 ×4, nand2_1 ×9
     - 13
   * - sky130_fd_sc_hd tt_025C_1v80, extracted (CI's sample)
     - inv_1 ×4, nand2_1 ×9
     - 13
   * - sky130_fd_sc_hdll tt_025C_1v80, extracted
     - inv_1 ×4, nand2_1 ×9
     - 13

The two extracted rows are from the clean-clone run of commit b94a467 (section Sign-off and CI), in which the other rows, hd with its buf_1 included, came out as above. A flip-flop design fails in ``dfflibmap`` ("D flip-flops are not supported"), and a library of hdll nand2_1 and inv_1 alone fails in ABC ("Current library is not available").

Threshold extension
-------------------

A net between two libraries whose trip points differ is timed with the linear extension of "Trip points in SoC timing analysis", section 8 (``buoytrip/paths/extension.py``). The edge at the driver pin is taken as a straight line, so with S the slew at the driver pin in the driver library's units the time between the driver's slew thresholds is t = S × derate of the driver library. The net term from the driver's output trip point p to the load's input trip point q is (q − p) / (upper − lower) × t on a rising edge and (p − q) / (upper − lower) × t on a falling edge, with p, q and the driver's slew thresholds in percent of the supply. It is negative when the load's trip point is reached first. The slew at the load, in the load library's units, is t × (upper − lower of the load) / ((upper − lower of the driver) × derate of the load). Every value comes from the two written library headers, and a missing, non-numeric or out-of-range value, or a slew threshold pair out of order, fails.

Where the driver's slew thresholds lie outside 20 % and 80 % and both trip points lie between them, the straight line runs through the edge's own 20 % and 80 % points, the linear region of "Trip points in SoC timing analysis", section 2, in place of the slew thresholds. The term is then (q − p) / 60 × k × t on a rising edge and (p − q) / 60 × k × t on a falling one, where k is the driver's own time from 20 % to 80 % over its time between the slew thresholds. The characterisation measures both times at every point (``CELL.csv``), and k is interpolated bilinearly on the grid of the arc and side state that the ties select, at the driver's input slew and the net's whole capacitance (wire and every load pin of the edge). Only the rising edge of the hd variant (10-90 %) qualifies, and on the grids of its inv_1, nand2_1 and buf_1 k lies between 0.618 and 0.690, where a straight edge would give 0.75. A slew through 10 % and 90 % takes in the bend of the edge's top, so the straight line through those points is slower between 30 % and 50 % than the edge itself (review AB1).

OpenSTA 3.1 applies the same slew conversion, but its net term uses S in place of t, always on the line through the slew thresholds. Outside the linear region OpenSTA's term less the project's is therefore (1 − derate) times OpenSTA's term, which is zero for hd (derate 1.0) and a quarter of OpenSTA's term for hdll (derate 0.75). The share k is not in the Liberty, so a term in the linear region, and the path figure and INTERCONNECT value that carry it, need the driver's measurements beside its library (review AF6). OpenSTA adds no term between two cells of one library.

On a resistive net OpenSTA's net delay is its wire delay, from the driver pin to the load pin at the driver's output trip point, plus its term, and OpenSTA takes S from the edge at the load pin, in the driver's slew thresholds, before converting that slew to the load's (``thresholdAdjust``). The project does the same: S is the slew that OpenSTA reports at the load pin, taken back to the driver's thresholds (``extension.driver_view``), and the project's figure replaces OpenSTA's term alone and keeps its wire delay (review W6). The next stage's delay takes the same slew from OpenSTA, so one slew serves both at every pin. On a lumped net the edge at the load pin is the driver's, so both forms agree. Where p equals q the term is zero and needs no share. A ring whose net qualifies for the linear region would fail, because the ring laps take no share, and no ring of ``rings/rings.toml`` has one.

.. list-table:: Review case S2, hand calculation (``tests/test_extension.py``)
   :header-rows: 1

   * - crossing
     - S
     - project's term
     - OpenSTA's term
     - slew at the load
   * - hdll variant, derate 0.75, 70 % rising, into hd at 50 %
     - 0.40 ns
     - (50 − 70) / 60 × 0.40 × 0.75 = −0.100 ns
     - (50 − 70) / 60 × 0.40 = −0.133 ns
     - 0.400 ns (the hd variant's 10-90 % rising thresholds)

Variant libraries
~~~~~~~~~~~~~~~~~

The kits all declare 50 % delay trip points, so three variant headers in ``tests/cases/headers`` move them. Each holds its kit header's units, operating conditions and derate (a test compares them with the kit header). The trip points and slew thresholds of the hd and hdll variants are chosen so that none of one mirrors one of the other: a swap of a driver's output trip point with a load's input trip point moves every term by at least 5 points of the swing, and the slew spans of the two differ by more than 25 % on each edge. The sg13g2 variant moves only the output trip points, so that its inv_4 driving kit stages gives the negative net delay of the threshold chain. The variant's cells, named in the ``[variants.NAME]`` table of ``cells/KIT.toml``, are characterised by the same flow (``python3 -m buoytrip characterize --variant NAME``), checked off the grid in the same way and merged into a library of their own, ``buoytrip_KIT__CORNER__variant_NAME``. Their results go to ``build/cells/KIT/CORNER__variant_NAME`` and their runs to ``build/run/KIT/CORNER__variant_NAME``, apart from the kit job of the same cell, which make runs at the same time (review Y2), and a left-out cell is listed under the key ``SHORT_NAME:liberty:CELL/CORNER/present``. Each variant holds an inverter, a NAND2 and a buffer, so that ``make mapping`` maps the small design onto it as onto the kit libraries.

.. list-table:: Variant libraries
   :header-rows: 1

   * - library
     - output trip points, rise and fall
     - input trip points, rise and fall
     - slew thresholds, rise and fall
     - derate
     - cells
   * - sky130_fd_sc_hd, variant r30f70 (``signoff/hd_r30f70.toml``)
     - 30 % and 70 %
     - 50 % and 45 %
     - 10-90 % and 30-70 %
     - 1.0
     - inv_1, nand2_1, buf_1
   * - sky130_fd_sc_hdll, variant r70f30 (``signoff/hdll_r70f30.toml``)
     - 70 % and 30 %
     - 40 % and 60 %
     - 20-80 % on both edges
     - 0.75
     - inv_1, nand2_1, buf_1
   * - sg13g2_stdcell, variant r70f30 (``signoff/sg13g2_r70f30.toml``)
     - 70 % and 30 %
     - 50 % and 50 %
     - 20-80 % on both edges
     - 1.0
     - inv_4, nand2_1, buf_1

No locked limits file names a variant, so each configuration holds the kind, kit and corner itself. Each sets ``unlike_kit``, because the kit's own tables are measured at 50 % and 20-80 %, so sign-off compares no variant table with the kit's. The variant tables are held to ngspice by the off-grid check and by sign-off's arcs check. The run length of a point scales its slew term by 60 / (upper − lower), so a 30-70 % falling edge runs as far past its slew window as a 20-80 % one, and the hd variant cells need no retry pass (review W11).

Mixed chains
~~~~~~~~~~~~

``rings/chains.toml`` specifies the mixed chains, the threshold chains and the kit chains of Chains and rings. Each starts at port ``in`` with a transition of 0.1 ns (0.5 ns on ``threshold_sg13g2``). Every net driven by a stage carries 50 µm of met1 (sky130) or Metal1 (sg13g2), and one net of each chain but the short ones (section Short chains) carries 1 mm (see Wires). The load cell drives port ``out``, whose wire ends on a pin load of 20 fF in every chain, and serves the SDF check. ``python3 -m buoytrip chains --verilog`` writes the netlists ``rings/NAME.v`` from it, and the check fails when a committed netlist differs from the one the specification gives. OpenSTA takes the trip points of a port from the library that it reads first, so ``sta/chain.tcl`` reads the libraries in the listed order, and both the first stage and the load cell must belong to the first library. The chain check times each chain to the load cell's input pin, never to an output port, and fails if OpenSTA gives the port net a term. A variant read with its own kit is renamed in the netlist and in a Liberty copy (see SDF of the chains). A stage may name ``extra_loads = N`` in place of a wire: N copies of the next stage's cell with its ties hang on its output net with their outputs open (instances ``fSTAGE_1`` and on), as in the fanout-4 rings, and that net carries no wire, because a wired net has one load. The copies are in the netlist, the chain deck, the path deck and the SDF, and the load cell's pin is still the one timed.

.. list-table:: Chains
   :header-rows: 1

   * - chain
     - libraries, read in this order
     - stages (50 µm on the output net unless marked)
   * - kit_hd_hdll
     - hd, hdll
     - hd inv_1 (1 mm), hdll inv_1, hd inv_1 load
   * - kit_hdll_hd
     - hdll, hd
     - hdll inv_1 (1 mm), hd inv_1, hdll inv_1 load
   * - kit_mixed
     - hd, hdll
     - hd buf_8 (1 mm), hdll nand2_1 with B at 1, hd a21oi_2 load at A1 with A2 at 1 and B1 at 0
   * - variant_hd_hdll
     - hd r30f70, hdll r70f30
     - hd inv_1 (1 mm), hdll inv_1, hd inv_1 load
   * - variant_hdll_hd
     - hdll r70f30, hd r30f70
     - hdll inv_1 (the crossing of review case S2), hd inv_1 (1 mm, so that its IOPATH exceeds the fold of n1), hdll inv_1 load
   * - variant_hd_same
     - hd r30f70, hdll r70f30
     - hd inv_1 (1 mm), hd inv_1, hdll inv_1, hd inv_1 load
   * - threshold_sg13g2
     - sg13g2 r70f30, sg13g2
     - variant inv_4 (1 mm), inv_4, inv_4, variant inv_4 load
   * - threshold_xor_sg13g2
     - sg13g2 r70f30, sg13g2
     - variant inv_4, xor2_1 with B at 1 (1 mm), inv_4, variant inv_4 load
   * - variant_hd_fo4
     - hd r30f70
     - inv_1 (1 mm), nand2_1 with A at 1 and three extra inv_1 loads (no wire), inv_1 load
   * - threshold_fo4_sg13g2
     - sg13g2 r70f30
     - inv_4 (1 mm), inv_4 with three extra inv_4 loads (no wire), inv_4 load

For each start edge at ``in``, OpenSTA's path to the load pin gives the arrival, the edge and the slew at every pin (``buoytrip/paths/chain_sta.py``). Every stage delay and output slew on the path must equal what ``report_dcalc`` prints for that arc, and exactly one timing group of each stage may be enabled by its tied inputs. On an RC net the slew of the driver pin is the ``Driver waveform slew`` line of the report, not the table's slew at the effective capacitance. The reports go to ``build/chains/NAME/sta/dcalc.rpt``. Note that ``report_dcalc`` prints nothing for a net in OpenSTA 3.1, so net delays are read from the path. The project's path figure is OpenSTA's arrival at the load pin less OpenSTA's threshold terms plus the project's, both at the slew that OpenSTA gives the load pin, so OpenSTA's wire delays stay in it. The term applies to every net, also between two cells of one library whose output and input trip points differ, where OpenSTA adds none.

The same chain runs in one ngspice session (``decks/chain.sp``, ``buoytrip/paths/chain_spice.py``) built from the plain per-cell netlists, with tied inputs on the rails and the RC line of every wire. Port ``in`` gets one rising and one falling straight ramp shaped as in characterisation, from the first library's thresholds. Each net is measured at the driver pin at the driver library's output trip point p, and at the load pin at p and at the load library's input trip point q. The time from the driver pin to the load pin at p is the wire delay, and the time from p to q at the load pin is the net's threshold term, which is held to the extension at the slew that ngspice gives the load pin between the driver's slew thresholds. The load pin's slew between the load's thresholds and the driver pin's slew are measured too. Every level must be crossed exactly once each way, inside the window of the input edge that caused it, and every node must lie within 1 % of its rail before each edge and at the end. The time step and run length are estimated from the written tables. The measured chain delay runs from ``in`` at the first library's input trip point to the load pin at the load library's input trip point.

The check fails when, on any chain and start edge:

* the project's path figure differs from ngspice by more than 10 % (the specification's bound for timed paths);
* a net's term at ngspice's own slew at the load pin and the threshold term that ngspice measures there differ in sign, or are not both exactly zero at equal trip points;
* where the project's term and OpenSTA's form of it differ, the project's term at ngspice's slew is not the nearer of the two to the term that ngspice measures;
* on a net without resistance, OpenSTA's net delay is not its own form of the term, S × (q − p) / (upper − lower) on a rising edge or S × (p − q) / (upper − lower) on a falling edge, within 0.01 ps, or is not zero between two cells of one library, or OpenSTA's slew at the load is not the extension's within 0.01 % (review T1). Outside the linear region this form less the project's term is (1 − derate) × S × (q − p) / (upper − lower) on a rising edge;
* on a resistive net, OpenSTA's wire delay (its net delay less its term) is below −0.01 ps, or its slew at the load is faster than the driver's converted to the load's thresholds;
* on a resistive net, OpenSTA's wire delay differs from ngspice's by more than 35 % of ngspice's plus 0.1 ps (the largest differences measured are 16 % across 1 mm and 26 % of 0.48 ps across 50 µm, review AB2), which a factor of 2 in the resistance or capacitance of a 1 mm wire exceeds;
* the edge of a net differs between OpenSTA and ngspice.

A path past the 10 % bound, on either deck, is a listed miss where ``signoff/pending`` holds the row ``spec:chains:CHAIN/START`` (``spec:chains_extracted:`` on extracted netlists), and a path whose two decks lie more than 1 % apart is one where it holds ``spec:chains:decks:CHAIN/START``. The check reads the list named by ``--pending`` (default ``signoff/pending``, and a missing file fails), prints each listed miss and fails for a miss without its row, for a row whose path no longer misses and for a row that names no path of the specification. Every other failure fails the check whatever the list holds. The listed paths are those of the short chains (section Short chains) and the rising path of ``threshold_fo4_sg13g2``.

In ``make chains`` the checks on a net without resistance run on the fanout nets of ``variant_hd_fo4`` and ``threshold_fo4_sg13g2``, each within one library, and on every other kind of net in ``tests/test_chaincheck.py`` and ``tests/test_chain_sta.py`` (the variant chain timed without its wires).

``make chains`` runs it, and ``make test`` runs ``make chains``. It writes ``build/chains/paths.csv`` and ``build/chains/nets.csv``.

.. list-table:: Whole chains (``python3 -m buoytrip chains`` in the local build of commit b209262; the short chains are in section Short chains). The chain deck is the project's own, the path deck the one that write_path_spice exports.
   :header-rows: 1

   * - chain
     - start edge
     - OpenSTA arrival
     - project's path figure
     - chain deck
     - error
     - path deck
     - error
   * - kit_hd_hdll
     - rise
     - 546.38 ps
     - 546.38 ps
     - 550.00 ps
     - −0.66 %
     - 549.90 ps
     - −0.64 %
   * - kit_hd_hdll
     - fall
     - 864.30 ps
     - 864.30 ps
     - 862.48 ps
     - +0.21 %
     - 862.38 ps
     - +0.22 %
   * - kit_hdll_hd
     - rise
     - 571.44 ps
     - 571.44 ps
     - 572.29 ps
     - −0.15 %
     - 572.24 ps
     - −0.14 %
   * - kit_hdll_hd
     - fall
     - 777.87 ps
     - 777.87 ps
     - 773.19 ps
     - +0.61 %
     - 773.11 ps
     - +0.62 %
   * - kit_mixed
     - rise
     - 283.87 ps
     - 283.87 ps
     - 292.99 ps
     - −3.11 %
     - 293.04 ps
     - −3.13 %
   * - kit_mixed
     - fall
     - 292.16 ps
     - 292.16 ps
     - 302.24 ps
     - −3.33 %
     - 302.25 ps
     - −3.34 %
   * - variant_hd_hdll
     - rise
     - 513.67 ps
     - 526.23 ps
     - 540.50 ps
     - −2.64 %
     - 540.44 ps
     - −2.63 %
   * - variant_hd_hdll
     - fall
     - 955.83 ps
     - 954.85 ps
     - 885.74 ps
     - +7.80 %
     - 885.55 ps
     - +7.83 %
   * - variant_hdll_hd
     - rise
     - 662.52 ps
     - 650.32 ps
     - 615.03 ps
     - +5.74 %
     - 615.02 ps
     - +5.74 %
   * - variant_hdll_hd
     - fall
     - 375.62 ps
     - 383.21 ps
     - 376.00 ps
     - +1.92 %
     - 375.95 ps
     - +1.93 %
   * - variant_hd_same
     - rise
     - 475.26 ps
     - 618.43 ps
     - 620.50 ps
     - −0.33 %
     - 620.47 ps
     - −0.33 %
   * - variant_hd_same
     - fall
     - 696.98 ps
     - 1021.57 ps
     - 962.02 ps
     - +6.19 %
     - 961.99 ps
     - +6.19 %
   * - threshold_sg13g2
     - rise
     - 302.76 ps
     - 302.76 ps
     - 331.45 ps
     - −8.66 %
     - 331.43 ps
     - −8.65 %
   * - threshold_sg13g2
     - fall
     - 342.46 ps
     - 342.46 ps
     - 345.36 ps
     - −0.84 %
     - 345.36 ps
     - −0.84 %
   * - kit_hd
     - rise
     - 853.59 ps
     - 853.59 ps
     - 860.06 ps
     - −0.75 %
     - 860.07 ps
     - −0.75 %
   * - kit_hd
     - fall
     - 1069.10 ps
     - 1069.10 ps
     - 1071.12 ps
     - −0.19 %
     - 1072.15 ps
     - −0.28 %
   * - kit_hdll
     - rise
     - 639.92 ps
     - 639.92 ps
     - 644.47 ps
     - −0.71 %
     - 644.43 ps
     - −0.70 %
   * - kit_hdll
     - fall
     - 992.56 ps
     - 992.56 ps
     - 980.83 ps
     - +1.20 %
     - 980.76 ps
     - +1.20 %
   * - kit_sg13g2
     - rise
     - 346.55 ps
     - 346.55 ps
     - 339.84 ps
     - +1.97 %
     - 339.84 ps
     - +1.97 %
   * - kit_sg13g2
     - fall
     - 303.55 ps
     - 303.55 ps
     - 304.68 ps
     - −0.37 %
     - 306.25 ps
     - −0.88 %
   * - threshold_xor_sg13g2
     - rise
     - 709.56 ps
     - 709.56 ps
     - 692.36 ps
     - +2.48 %
     - 692.35 ps
     - +2.49 %
   * - threshold_xor_sg13g2
     - fall
     - 540.52 ps
     - 540.52 ps
     - 525.55 ps
     - +2.85 %
     - 526.55 ps
     - +2.65 %
   * - held_xor_sg13g2
     - rise
     - 465.49 ps
     - 465.49 ps
     - 458.56 ps
     - +1.51 %
     - 458.57 ps
     - +1.51 %
   * - held_xor_sg13g2
     - fall
     - 820.90 ps
     - 820.90 ps
     - 796.79 ps
     - +3.03 %
     - 796.94 ps
     - +3.01 %
   * - variant_hd_fo4
     - rise
     - 382.00 ps
     - 570.20 ps
     - 587.79 ps
     - −2.99 %
     - 587.81 ps
     - −3.00 %
   * - variant_hd_fo4
     - fall
     - 592.19 ps
     - 982.49 ps
     - 906.78 ps
     - +8.35 %
     - 907.54 ps
     - +8.26 %
   * - threshold_fo4_sg13g2
     - rise
     - 246.45 ps
     - 169.40 ps
     - 189.54 ps
     - −10.63 %
     - 189.64 ps
     - −10.67 %
   * - threshold_fo4_sg13g2
     - fall
     - 253.07 ps
     - 200.90 ps
     - 203.96 ps
     - −1.50 %
     - 203.96 ps
     - −1.50 %

Every net of the chains whose names start with ``kit_`` has a term of exactly zero in OpenSTA, in the extension and in ngspice, so these chains test the slew conversion and the cells alone.

.. list-table:: Nets between unequal trip points (the local build of commit b209262). S is OpenSTA's slew at the load pin between the driver's slew thresholds, and the last two columns are the project's term and OpenSTA's form of it at ngspice's own slew there.
   :header-rows: 1

   * - chain, start edge
     - net and its edge
     - S
     - project's term
     - OpenSTA's term
     - ngspice term at the load pin
     - project's term at ngspice's slew
     - OpenSTA's form at ngspice's slew
   * - variant_hd_hdll, rise
     - n1 fall, hd r30f70 into hdll r70f30
     - 227.47 ps
     - +56.87 ps
     - +56.87 ps
     - +57.87 ps
     - +61.50 ps
     - +61.50 ps
   * - variant_hd_hdll, rise
     - n2 rise, hdll r70f30 into hd r30f70
     - 150.79 ps
     - −37.70 ps
     - −50.26 ps
     - −38.95 ps
     - −44.37 ps
     - −59.15 ps
   * - variant_hd_hdll, fall
     - n1 rise, hd r30f70 into hdll r70f30
     - 1387.78 ps
     - +158.14 ps
     - +173.47 ps
     - +134.36 ps
     - +156.82 ps
     - +172.02 ps
   * - variant_hd_hdll, fall
     - n2 fall, hdll r70f30 into hd r30f70
     - 229.59 ps
     - −43.05 ps
     - −57.40 ps
     - −35.42 ps
     - −39.91 ps
     - −53.22 ps
   * - variant_hdll_hd, rise
     - n1 fall, hdll r70f30 into hd r30f70
     - 49.87 ps
     - −9.35 ps
     - −12.47 ps
     - −7.95 ps
     - −8.97 ps
     - −11.96 ps
   * - variant_hdll_hd, rise
     - n2 rise, hd r30f70 into hdll r70f30
     - 1387.24 ps
     - +158.08 ps
     - +173.41 ps
     - +134.40 ps
     - +157.06 ps
     - +172.29 ps
   * - variant_hdll_hd, fall
     - n1 rise, hdll r70f30 into hd r30f70 (review S2)
     - 91.03 ps
     - −22.76 ps
     - −30.34 ps
     - −21.79 ps
     - −21.70 ps
     - −28.93 ps
   * - variant_hdll_hd, fall
     - n2 fall, hd r30f70 into hdll r70f30
     - 227.47 ps
     - +56.87 ps
     - +56.87 ps
     - +58.11 ps
     - +61.64 ps
     - +61.64 ps
   * - variant_hd_same, rise
     - n1 fall, hd r30f70 into hd r30f70
     - 226.99 ps
     - +141.87 ps
     - 0 (one library)
     - +147.96 ps
     - +153.43 ps
     - +0.00 ps
   * - variant_hd_same, rise
     - n2 rise, hd r30f70 into hdll r70f30
     - 191.22 ps
     - +21.00 ps
     - +23.90 ps
     - +24.56 ps
     - +23.65 ps
     - +26.92 ps
   * - variant_hd_same, rise
     - n3 fall, hdll r70f30 into hd r30f70
     - 67.39 ps
     - −12.64 ps
     - −16.85 ps
     - −11.37 ps
     - −12.52 ps
     - −16.69 ps
   * - variant_hd_same, fall
     - n1 rise, hd r30f70 into hd r30f70
     - 1384.50 ps
     - +315.53 ps
     - 0 (one library)
     - +276.10 ps
     - +312.92 ps
     - +0.00 ps
   * - variant_hd_same, fall
     - n2 fall, hd r30f70 into hdll r70f30
     - 112.95 ps
     - +28.24 ps
     - +28.24 ps
     - +29.23 ps
     - +26.05 ps
     - +26.05 ps
   * - variant_hd_same, fall
     - n3 rise, hdll r70f30 into hd r30f70
     - 108.73 ps
     - −27.18 ps
     - −36.24 ps
     - −23.54 ps
     - −25.49 ps
     - −33.99 ps
   * - threshold_sg13g2, rise
     - n1 fall, sg13g2 r70f30 into sg13g2 kit
     - 252.24 ps
     - −84.08 ps
     - −84.08 ps
     - −51.26 ps
     - −57.88 ps
     - −57.88 ps
   * - threshold_sg13g2, fall
     - n1 rise, sg13g2 r70f30 into sg13g2 kit
     - 185.58 ps
     - −61.86 ps
     - −61.86 ps
     - −62.71 ps
     - −67.56 ps
     - −67.56 ps
   * - threshold_xor_sg13g2, rise
     - n1 fall, sg13g2 r70f30 into sg13g2 kit
     - 28.45 ps
     - −9.48 ps
     - −9.48 ps
     - −8.00 ps
     - −9.10 ps
     - −9.10 ps
   * - threshold_xor_sg13g2, fall
     - n1 rise, sg13g2 r70f30 into sg13g2 kit
     - 31.97 ps
     - −10.66 ps
     - −10.66 ps
     - −9.54 ps
     - −10.76 ps
     - −10.76 ps
   * - variant_hd_fo4, rise
     - n1 fall, hd r30f70 into hd r30f70
     - 226.84 ps
     - +141.77 ps
     - 0 (one library)
     - +147.94 ps
     - +153.36 ps
     - +0.00 ps
   * - variant_hd_fo4, rise
     - n2 rise, hd r30f70 into hd r30f70
     - 212.39 ps
     - +46.43 ps
     - 0 (one library)
     - +63.99 ps
     - +54.62 ps
     - +0.00 ps
   * - variant_hd_fo4, fall
     - n1 rise, hd r30f70 into hd r30f70
     - 1383.94 ps
     - +315.41 ps
     - 0 (one library)
     - +276.46 ps
     - +312.79 ps
     - +0.00 ps
   * - variant_hd_fo4, fall
     - n2 fall, hd r30f70 into hd r30f70
     - 119.82 ps
     - +74.89 ps
     - 0 (one library)
     - +73.29 ps
     - +80.05 ps
     - +0.00 ps
   * - threshold_fo4_sg13g2, rise
     - n1 fall, sg13g2 r70f30 into sg13g2 r70f30
     - 155.75 ps
     - −51.92 ps
     - 0 (one library)
     - −29.01 ps
     - −29.20 ps
     - +0.00 ps
   * - threshold_fo4_sg13g2, rise
     - n2 rise, sg13g2 r70f30 into sg13g2 r70f30
     - 75.41 ps
     - −25.14 ps
     - 0 (one library)
     - −42.23 ps
     - −29.08 ps
     - +0.00 ps
   * - threshold_fo4_sg13g2, fall
     - n1 rise, sg13g2 r70f30 into sg13g2 r70f30
     - 105.93 ps
     - −35.31 ps
     - 0 (one library)
     - −39.12 ps
     - −38.24 ps
     - +0.00 ps
   * - threshold_fo4_sg13g2, fall
     - n2 fall, sg13g2 r70f30 into sg13g2 r70f30
     - 50.59 ps
     - −16.86 ps
     - 0 (one library)
     - −34.47 ps
     - −26.28 ps
     - +0.00 ps

The project's term at ngspice's own slew misses the term measured at the load pin by 36.8 ps at most (``variant_hd_same`` n1 rising, after 1 mm, where ngspice gives the load pin 1.373 ns between the hd variant's 10 % and 90 %). The inv_1 edge into 87 fF bends at its top, and the line through its own 20 % and 80 % points (section Threshold extension) takes +312.92 ps from 30 % to 50 % where the line through 10 % and 90 % took +343.26 ps and ngspice measures +276.10 ps (review AB1). The edge into the four gate loads of ``variant_hd_fo4`` n2 is another shape. There the 20-80 % line misses by −9.37 ps rising, where the line through 10 % and 90 % would miss by −1.52 ps, because the gates' Miller charge slows the edge between 30 % and 50 % more than a capacitor does (review AF2). On the S2 crossing (``variant_hdll_hd`` n1 rising, 50 µm) the project's term misses by +0.09 ps where OpenSTA's form misses by −7.14 ps, and OpenSTA's term less the project's is −7.59 ps, which is (1 − 0.75) × 91.03 ps × (50 − 70) / 60 (review T1).

The chains with extra loads test the terms where a pin sets the load. ``variant_hd_fo4`` is +8.35 % falling at ``in``, after +11.72 % with the line through 10 % and 90 %. ``threshold_fo4_sg13g2`` misses the 10 % bound rising at ``in``, at −10.63 % against the chain deck and −10.67 % against its path deck, and stands in ``signoff/pending``. After the sg13g2 variant's inv_4 falls at 30 % into 1 mm, OpenSTA's DMP calculation gives the load pin 155.75 ps where ngspice gives 87.59 ps, so the term at OpenSTA's slew is −51.92 ps against −29.01 ps (review AB2). The term of n2 is 17 ps short (−25.14 ps against −42.23 ps) on the edge into four inv_4 pins, the edge shape of review AA2. Probe runs on copies of the build (review AF1) found the next stage about 29 ps slow at OpenSTA's slew and about 26 ps fast from its fanout of gates. A term at a slew of the project's own (87.42 ps) gave +1.39 %, but only by these offsetting errors, and with that slew at the next stage too the path is −11.2 %. The falling start is −1.50 %.

Chains and rings
----------------

Wires
~~~~~

Every net of a chain or ring specification names a routing layer and a length (``wire = {layer = "met1", length_um = 50.0}``), except on the fanout-4 rings, which carry none. The layer is read from one technology LEF per kit, named in ``buoytrip/kits.py``: ``sky130_fd_sc_hd__nom.tlef`` for both sky130 kits, because the hdll LEF holds macros only and hdll uses the same metal stack, and ``sg13g2_tech.lef`` for sg13g2 (review T4). The resistance per µm is RPERSQ / WIDTH and the capacitance per µm is CPERSQDIST × WIDTH + 2 × EDGECAPACITANCE (``buoytrip/paths/spef.py``). A layer that is missing or given twice, a missing or repeated attribute, a garbled or non-positive value, or a unit factor other than 1 in the file's ``UNITS`` fails with the layer and the file named.

.. list-table:: Per-unit values (``tests/test_spef.py`` holds both by hand)
   :header-rows: 1

   * - kit
     - layer
     - WIDTH
     - RPERSQ
     - CPERSQDIST
     - EDGECAPACITANCE
     - resistance
     - capacitance
     - 50 µm
     - 1 mm
   * - hd, hdll
     - met1
     - 0.14 µm
     - 0.125 Ω
     - 25.7784e-6 pF/µm²
     - 40.567e-6 pF/µm
     - 0.8929 Ω/µm
     - 84.74 aF/µm
     - 44.6 Ω, 4.24 fF
     - 893 Ω, 84.7 fF
   * - sg13g2
     - Metal1
     - 0.16 µm
     - 0.135 Ω
     - 3.49e-5 pF/µm²
     - 3.16e-5 pF/µm
     - 0.8438 Ω/µm
     - 68.78 aF/µm
     - 42.2 Ω, 3.44 fF
     - 844 Ω, 68.8 fF

Each wire is a distributed RC line of ten π sections from the driver pin to its one load, which sits at the far end, so a section holds a tenth of the resistance and the two ends a twentieth of the capacitance each. The SPEF of a chain or ring (IEEE 1481, fF, Ω and ps) holds every wired net, with no pin capacitance, which OpenSTA takes from Liberty. It is written beside the OpenSTA run (``build/chains/NAME/sta/NAME.spef`` and the like) and read with ``read_spef`` after ``link_design``, and a warning from OpenSTA fails the run. The 20 fF on port ``out`` is a pin load (``set_load -pin_load``) at the far end of the load cell's wire. The chain deck and the closed ring carry the same sections as resistors and capacitors (``rwire_NET_K``, ``cwire_NET_K``, the load on node ``NET_end``). write_path_spice writes the parasitics of the SPEF into its own deck, so the converter adds no lumped capacitor there and refuses to put one on a node of a net that has parasitics (review AA7). Every deck is held to the SPEF net by net before ngspice runs: the total resistance and capacitance of each wired net in the chain deck and the closed ring must equal the SPEF's within 1e-5, which their seven printed digits allow, and those of each net that write_path_spice exports within 0.1 %, which its four digits allow, and a net that only one side holds fails (review AC1, AC2). It adds the pin load of ``out``, and in a ring lap the copy of the last stage drives ``loop_in`` through the ring's wire.

With equal trip points OpenSTA's net delay is its wire delay alone. Across 1 mm after an hd or hdll inv_1 or mux2_1, whose edges are slow against the line's time constant, it lies within 2 % of the Elmore delay of the line into the load pin, R × (C / 2 + pin), and within 3 % of ngspice's wire delay (``make chains``, ``build/chains/nets.csv``). After the fast edges of hd buf_8 and sg13g2 inv_4 it is up to 10.6 % under Elmore, and after buf_8 rising 11.3 % under ngspice. On the falling edge after the hd r30f70 inv_1, the rows of the variant chains, OpenSTA's DMP calculation fails to converge and falls back without a message on the Elmore delay and the driver's slew at the load pin (review AC3). ``tests/test_chain_sta.py`` holds OpenSTA's wire delay of one 1 mm net to a hand calculation: hd inv_1 into hdll inv_1 A (2.258 fF) gives 893 Ω × (42.35 + 2.258) fF = 39.83 ps, and OpenSTA 39.12 ps falling and 39.63 ps rising.

.. list-table:: Nets of 1 mm, wire delay from the driver pin to the load pin at the driver's output trip point (``python3 -m buoytrip chains`` in the local build of commit b209262). Elmore is R × (C / 2 + the written pin capacitance of the load).
   :header-rows: 1

   * - chain, net
     - driver into load
     - OpenSTA, falling and rising
     - ngspice, falling and rising
     - Elmore
   * - kit_hd_hdll n1
     - hd inv_1 into hdll inv_1
     - 39.12 ps, 39.63 ps
     - 39.97 ps, 40.69 ps
     - 39.85 ps
   * - kit_hdll_hd n1
     - hdll inv_1 into hd inv_1
     - 39.00 ps, 39.43 ps
     - 39.79 ps, 40.31 ps
     - 39.67 ps
   * - kit_mixed n1
     - hd buf_8 into hdll nand2_1
     - 35.91 ps, 36.99 ps
     - 37.44 ps, 41.69 ps
     - 39.85 ps
   * - kit_hd n3
     - hd mux2_1 into hd inv_1
     - 39.02 ps, 39.45 ps
     - 39.69 ps, 40.33 ps
     - 39.67 ps
   * - kit_hdll n1
     - hdll inv_1 into hdll nand2_1
     - 39.17 ps, 39.60 ps
     - 39.97 ps, 40.51 ps
     - 39.85 ps
   * - variant_hd_hdll n1
     - hd r30f70 inv_1 into hdll r70f30 inv_1
     - 39.85 ps, 39.33 ps
     - 39.58 ps, 39.91 ps
     - 39.85 ps
   * - variant_hdll_hd n2
     - hd r30f70 inv_1 into hdll r70f30 inv_1
     - 39.85 ps, 39.33 ps
     - 39.52 ps, 39.91 ps
     - 39.85 ps
   * - variant_hd_same n1
     - hd r30f70 inv_1 into hd r30f70 inv_1
     - 39.67 ps, 39.16 ps
     - 39.46 ps, 39.72 ps
     - 39.67 ps
   * - kit_sg13g2 n1
     - inv_4 into xor2_1
     - 30.46 ps, 30.83 ps
     - 30.95 ps, 33.94 ps
     - 33.91 ps
   * - held_xor_sg13g2 n2
     - xor2_1 into nand2_1
     - 31.40 ps, 31.96 ps
     - 32.02 ps, 32.00 ps
     - 32.18 ps
   * - threshold_sg13g2 n1
     - sg13g2 r70f30 inv_4 into inv_4
     - 35.47 ps, 39.23 ps
     - 42.17 ps, 45.82 ps
     - 39.69 ps
   * - threshold_xor_sg13g2 n2
     - xor2_1 into inv_4
     - 39.18 ps, 39.37 ps
     - 40.09 ps, 41.35 ps
     - 39.69 ps
   * - variant_hd_fo4 n1
     - hd r30f70 inv_1 into hd r30f70 nand2_1 B
     - 39.61 ps, 39.13 ps
     - 39.46 ps, 39.67 ps
     - 39.63 ps
   * - threshold_fo4_sg13g2 n1
     - sg13g2 r70f30 inv_4 into sg13g2 r70f30 inv_4
     - 33.90 ps, 45.33 ps
     - 44.03 ps, 45.26 ps
     - 39.69 ps

OpenSTA's RC delay calculation is furthest from ngspice where the driver's output trip point lies far from 50 %. On ``threshold_sg13g2`` n1, where the sg13g2 variant's inv_4 falls at 30 % into 1 mm of Metal1, OpenSTA gives the driver pin a slew of 241.16 ps and the load pin 252.24 ps, where ngspice measures 156.26 ps and 173.65 ps, and a wire delay of 35.47 ps against 42.17 ps. The term at OpenSTA's slew is then −84.08 ps against −51.26 ps in ngspice, and the rising path is 8.7 % under ngspice (review AB2). On ``threshold_fo4_sg13g2``, whose 1 mm net is followed by an inv_4 with four inv_4 pins on its output, the rising path misses the 10 % bound (section Mixed chains).

Kit chains
~~~~~~~~~~

Each kit has one chain of the plan in ``rings/chains.toml``. Every listed cell is a timed stage, and the chain ends on a load cell of the kit, so the stage after each held cell is timed with the slew that the held cell gives. Every net carries 50 µm of the kit's first metal, except one of 1 mm on each chain, and port ``out`` a pin load of 20 fF. In ``kit_hd`` the 1 mm net follows the held mux2_1 and in ``held_xor_sg13g2`` the held xor2_1, so that OpenSTA's effective capacitance and wire slew act on a held cell's edge (review X2). The kit chains run through ``make chains`` and ``make sdf`` like the mixed ones.

.. list-table:: Kit chains
   :header-rows: 1

   * - chain
     - stages (switching pin, side inputs)
     - load cell
   * - kit_hd
     - buf_8 (A), a21oi_2 (A1, A2 at 1, B1 at 0), mux2_1 (A0, S at 0, A1 at 0), inv_1 (A)
     - inv_1
   * - kit_hdll
     - inv_1 (A), nand2_1 (A, B at 1), inv_1 (A)
     - inv_1
   * - kit_sg13g2
     - inv_4 (A), xor2_1 (A, B at 1), nand2_1 (A, B at 1)
     - inv_4
   * - mixed hd/hdll
     - kit_mixed of the mixed chains
     - a21oi_2

Short chains
~~~~~~~~~~~~

Six sg13g2 chains of ``rings/chains.toml`` place a small cell between two inv_4 with 50 µm of Metal1 on every net, so that the A pin of the load inv_4 sets most of the small cell's load and the path ends at that pin. Four are of the kit library, and two repeat the nand2_1 ones in the r70f30 variant, whose outputs switch at 70 % rising and 30 % falling, so that every net also carries a threshold term. Port ``in`` has a transition of 0.1 ns and ``out`` a pin load of 20 fF, as on the other chains.

.. list-table:: Short chains (``python3 -m buoytrip chains`` in the local build of commit b209262, whose libraries are byte for byte the committed samples)
   :header-rows: 1

   * - chain
     - small cell (switching pin, side input)
     - start edge
     - project's path figure
     - chain deck
     - error
     - path deck
     - error
   * - short_nand2_b_sg13g2
     - nand2_1 (B, A at 1)
     - rise
     - 111.370 ps
     - 102.032 ps
     - +9.15 %
     - 102.044 ps
     - +9.14 %
   * - short_nand2_b_sg13g2
     - nand2_1 (B, A at 1)
     - fall
     - 142.332 ps
     - 126.662 ps
     - **+12.37 %**
     - 127.944 ps
     - **+11.25 %**
   * - short_nand2_a_sg13g2
     - nand2_1 (A, B at 1)
     - rise
     - 107.656 ps
     - 97.896 ps
     - +9.97 %
     - 97.915 ps
     - +9.95 %
   * - short_nand2_a_sg13g2
     - nand2_1 (A, B at 1)
     - fall
     - 136.932 ps
     - 122.274 ps
     - **+11.99 %**
     - 122.288 ps
     - **+11.98 %**
   * - short_xor_a_sg13g2
     - xor2_1 (A, B at 1)
     - rise
     - 193.416 ps
     - 175.240 ps
     - **+10.37 %**
     - 175.272 ps
     - **+10.35 %**
   * - short_xor_a_sg13g2
     - xor2_1 (A, B at 1)
     - fall
     - 157.395 ps
     - 141.862 ps
     - **+10.95 %**
     - 143.102 ps
     - +9.99 %
   * - short_xor_b_sg13g2
     - xor2_1 (B, A at 1)
     - rise
     - 184.006 ps
     - 165.926 ps
     - **+10.90 %**
     - 165.968 ps
     - **+10.87 %**
   * - short_xor_b_sg13g2
     - xor2_1 (B, A at 1)
     - fall
     - 149.958 ps
     - 136.468 ps
     - +9.88 %
     - 136.460 ps
     - +9.89 %
   * - short_nand2_b_r70f30_sg13g2
     - r70f30 nand2_1 (B, A at 1)
     - rise
     - 111.459 ps
     - 102.032 ps
     - +9.24 %
     - 102.049 ps
     - +9.22 %
   * - short_nand2_b_r70f30_sg13g2
     - r70f30 nand2_1 (B, A at 1)
     - fall
     - 142.257 ps
     - 126.681 ps
     - **+12.30 %**
     - 127.946 ps
     - **+11.18 %**
   * - short_nand2_a_r70f30_sg13g2
     - r70f30 nand2_1 (A, B at 1)
     - rise
     - 108.156 ps
     - 97.896 ps
     - **+10.48 %**
     - 97.917 ps
     - **+10.46 %**
   * - short_nand2_a_r70f30_sg13g2
     - r70f30 nand2_1 (A, B at 1)
     - fall
     - 115.581 ps
     - 122.274 ps
     - −5.47 %
     - 122.291 ps
     - −5.49 %

Seven of the twelve paths miss the specification's 10 % bound on whole timed paths, by up to +12.37 %, and stand in ``signoff/pending`` with their figures. The chain deck of ``short_nand2_b_sg13g2`` falling also lies 1.01 % from its path deck and is listed for that too, because its falling edge follows the rising one and the stack node of nand2_1 has not settled. With four and sixteen times the hold between the two edges the chain deck gives 126.92 and 127.17 ps, against 127.94 ps from rest.

The error lies in the small cell's stage, whose load is mostly the A pin of the load inv_4. Its written capacitance (12.64 fF) is the charge of the whole edge, Miller charge included, and the path ends when that pin crosses its 50 % trip point. A probe run outside the build, on ``short_nand2_b_sg13g2`` with a current probe at that pin, found 9.09 fF (falling) and 9.39 fF (rising) of charge before the trip point, and the nand2_1 stage into a capacitor gave the same delay as into the pin at 9.1 and 9.4 fF. In a ring the charge after the trip point still slows the next stage's input, which the straight ramp of the tables does not show (review AA2), so the rings need the whole edge.

No pin capacitance of inv_4 A holds both. The table gives the sg13g2 chains and rings timed again with other values of that pin in a copy of the built libraries (both the kit and the r70f30 one), against the same ngspice runs. The short chains pass at 0.93 of the whole edge and miss at 0.95, while ``ring_sg13g2_fo4`` passes at the whole edge and misses at 0.97. Tables measured with the edge of a cell in place of a straight ramp make the short chains worse. In a probe run, nand2_1 B into 16.08 fF at a slew of 28.6 ps took 101.74 ps with the ramp and 106.09 ps with the edge of an inv_4 into four inv_4 pins of the same 20-80 % time, so that the stage would match ngspice only at 7.9 fF on the pin (0.63 of the whole edge). What such tables would do to the rings was not measured.

.. list-table:: inv_4 A capacitance against the sg13g2 paths (``python3 -m buoytrip chains`` and ``rings`` on a copy of the libraries of the local build)
   :header-rows: 1

   * - inv_4 A (rise / fall)
     - worst short chain of the kit library
     - ring_sg13g2
     - ring_sg13g2_fo4
     - threshold_sg13g2 rising
   * - 12.627 / 12.650 fF, the whole edge (written)
     - +12.37 %
     - −4.47 %
     - −8.01 %
     - −8.66 %
   * - 0.97 of it
     - +11.15 %
     - −6.05 %
     - **−10.41 %**
     - −9.09 %
   * - 0.95
     - +10.33 %
     - −7.10 %
     - **−11.99 %**
     - −9.38 %
   * - 0.93
     - +9.51 %
     - −8.16 %
     - **−13.58 %**
     - −9.67 %
   * - 0.90
     - +8.29 %
     - −9.74 %
     - **−15.96 %**
     - **−10.10 %**
   * - 9.39 / 9.09 fF, the charge before the trip point
     - +0.87 %
     - **−18.60 %**
     - **−29.18 %**
     - **−12.44 %**

The ring figures are against the closed ring, the chain figures against the chain deck. The library keeps the whole edge, so every ring and every other chain but the rising path of ``threshold_fo4_sg13g2`` (section Mixed chains) holds its bound, and the seven short paths stay listed. The miss is not confined to short wires. A small cell that drives inv_4 A pins behind 1 mm of Metal1 can miss too: xor2_1 B (A at 1) into four inv_4 A pins fails the bound on the rising edge at in. A receiver model that takes the charge before the trip point for the delay and the rest for the next stage would serve both, but the delay calculation of OpenSTA 3.1 that the chain and ring checks run takes each load pin as one capacitance.

Held cells
~~~~~~~~~~

OpenSTA 3.1 gives an output pin the largest transition of every timing group of an arc, even when the tied inputs disable all but one group, so the stage after a held cell would see the slew of the worst side state. A chain or ring therefore reads each library that holds a held cell from a chain-only copy under its run folder (``build/chains/NAME/sta/liberty``, ``build/rings/NAME/sta/liberty``, ``build/sdf/NAME/liberty``), in which the held cell keeps its name and the arc of its switching pin keeps only the timing group whose ``when`` the ties decide true (``buoytrip/paths/held.py``). The worst-state group and the groups of other states are removed, the kept group loses its ``when`` and ``sdf_cond``, so that the SDF carries it as a plain IOPATH that Icarus reads, and every other byte of the library is kept. OpenSTA's own effective capacitance, driver waveform and wire slew still apply, which a slew set with ``set_assigned_transition`` would overwrite on a resistive net (review X2). A cell may be held in one state only in one netlist, and never held in one instance and free in another. An arc with a single group, such as nand2_1 A with B at 1 or a21oi_2 A1 with A2 at 1 and B1 at 0, is left as it is. The SDF is written from the copies too, because with the plain library a held cell in its faster state would pass the worst state's slew into the next IOPATH (review AA4).

``make chains`` also times each chain with the plain libraries and reports that prediction beside the gated one (``predicted_without_copy_ps`` in ``build/chains/paths.csv``). The output slew of the held stage is not checked against ``report_dcalc`` in that run, because it is the worst group's.

.. list-table:: Chains with a held cell that has more than one side state (``python3 -m buoytrip chains`` in the local build of commit b209262)
   :header-rows: 1

   * - chain
     - start edge
     - with the held copy
     - without it
     - difference
     - chain deck
   * - kit_hd
     - rise
     - 853.586 ps
     - 853.587 ps
     - −0.002 ps
     - 860.057 ps
   * - kit_hd
     - fall
     - 1069.097 ps
     - 1069.097 ps
     - +0.000 ps
     - 1071.120 ps
   * - kit_sg13g2
     - rise
     - 346.553 ps
     - 346.727 ps
     - −0.173 ps
     - 339.843 ps
   * - kit_sg13g2
     - fall
     - 303.547 ps
     - 304.071 ps
     - −0.524 ps
     - 304.678 ps
   * - threshold_xor_sg13g2
     - rise
     - 709.564 ps
     - 709.566 ps
     - −0.003 ps
     - 692.357 ps
   * - threshold_xor_sg13g2
     - fall
     - 540.517 ps
     - 540.517 ps
     - +0.000 ps
     - 525.550 ps
   * - held_xor_sg13g2
     - rise
     - 465.493 ps
     - 512.214 ps
     - −46.721 ps
     - 458.557 ps
   * - held_xor_sg13g2
     - fall
     - 820.903 ps
     - 822.652 ps
     - −1.750 ps
     - 796.790 ps
   * - short_xor_a_sg13g2
     - rise
     - 193.416 ps
     - 193.416 ps
     - +0.000 ps
     - 175.240 ps
   * - short_xor_a_sg13g2
     - fall
     - 157.395 ps
     - 157.395 ps
     - −0.000 ps
     - 141.862 ps
   * - short_xor_b_sg13g2
     - rise
     - 184.006 ps
     - 184.006 ps
     - −0.000 ps
     - 165.926 ps
   * - short_xor_b_sg13g2
     - fall
     - 149.958 ps
     - 149.958 ps
     - −0.000 ps
     - 136.468 ps

In ``kit_hd``, ``kit_sg13g2``, ``threshold_xor_sg13g2`` and the two short xor chains the held state is the worst one, whose transitions the group without a condition repeats, so the copy moves the predictions by 0.52 ps at most (``kit_sg13g2`` falling). ``held_xor_sg13g2`` holds xor2_1 at B = 0, its faster state (review AA5), and there the plain library gives nand2_1 the worst state's slew and the prediction from a rising edge 46.7 ps more, +11.7 % against the chain deck and past the 10 % bound, where the copy gives +1.5 %. The xor chains are held to ngspice now where they were timed for the SDF check only.

Path decks
~~~~~~~~~~

``sta/path_spice.tcl`` exports the path of each chain, from ``in`` through the load pin, and the two laps of each ring with ``write_path_spice``. OpenSTA takes the last token of every X line of the subcircuit file as a subcircuit name, so it is given a stub file with one ``.subckt`` line and ``.ends`` per cell, in the pin order of the plain netlist (review R8). ``buoytrip/paths/path_spice.py`` then makes the deck that ngspice runs:

#. The model include becomes the kit's model set-up and the stub include becomes the plain cell netlists. Every stub that OpenSTA copied must match a netlist's pins in order.
#. Every side input that write_path_spice sets must be the netlist's tie.
#. OpenSTA 3.1 writes the input ramp as the slew over the span of the slew thresholds and leaves out ``slew_derate_from_library``. The ramp is checked against that form and set to the derated one (0.1667 ns becomes 0.125 ns for the hdll kit, derate 0.75). Without this the hdll chains ran 5 to 6 % slower in the path deck than in the chain deck.
#. write_path_spice joins the pins of a net without parasitics by 1e-4 Ω. Under these the operating point of the fanout-4 decks needed gmin stepping, which the log check refuses, so they are raised to 0.01 Ω, whose time constant with the pin loads is under 1 fs.
#. write_path_spice writes the parasitics of each net from the SPEF, and writes no ``set_load``, so the pin load of port ``out`` goes in as a capacitor at ``out``. A lumped wire capacitor on a node of a net with parasitics is refused, because it would count the net's capacitance twice (review AA7). A ring lap also gets a copy of stage 1 with its ties at ``loop_out``, which in the closed ring is stage 1's input, and a copy of the last stage drives ``loop_in`` through the ring's wire (see Rings).
#. The run is three times OpenSTA's stop time, with a step of one twentieth of the fastest full-swing edge on the path. The start port and the end pin (the load pin of a chain, ``loop_out`` of a lap) are measured at the input trip point of the library whose cell they feed, each crossed exactly once and settled within 1 % of its rail at the end.

The path deck and the chain deck are two simulations of one path, built apart, so they must agree within 1 %. The largest difference in the local build of commit b209262 is 1.01 % (``short_nand2_b_sg13g2`` falling, a listed miss, section Short chains). Eight paths differ by more than 0.03 %. Seven of them start with a falling edge through nand2_1, xor2_1 or mux2_1, where the chain deck's falling edge follows its rising one and the path deck starts from rest, and the eighth is ``threshold_fo4_sg13g2`` rising at 0.05 %.

Rings
~~~~~

``rings/rings.toml`` specifies one ring per kit and a mixed one, each of five stages with 50 µm of met1 or Metal1 on every net (see Wires). Every ring is built twice: ``NAME`` with its wire, and ``NAME_fo4`` with no wire and three extra loads on every stage output. An extra load is a copy of the next stage's cell with its ties, its switching pin on the net and its output open, so that pin capacitance sets most of each stage's load. ``python3 -m buoytrip rings --verilog`` writes the netlists ``rings/NAME.v``, and the check fails when a committed one differs.

.. list-table:: Rings
   :header-rows: 1

   * - ring
     - stages
   * - ring_hd
     - 5 × sky130_fd_sc_hd__a21oi_2, A1 switching, A2 at 1, B1 at 0
   * - ring_hdll
     - 5 × sky130_fd_sc_hdll__nand2_1, A switching, B at 1
   * - ring_sg13g2
     - 5 × sg13g2_inv_4
   * - ring_mixed
     - sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hdll__inv_1 alternated, hd first and last

The ring is broken at the input of stage 1. Port ``loop_in`` drives stage 1, and port ``loop_out`` is the last stage's output, loaded with stage 1's ``rise_capacitance`` and ``fall_capacitance`` (``set_load -pin_load -rise`` and ``-fall``) at the far end of the ring's wire. Stage 1 belongs to the library that OpenSTA reads first, whose trip points both ports take. ``loop_in`` starts at 0.1 ns on both edges. Each OpenSTA run times the lap from a rising and a falling edge at ``loop_in`` to ``loop_out`` (``sta/chain.tcl``), and the next run gives ``loop_in`` the rising and falling slews that ``loop_out`` produced. A lap inverts the edge, so each comes from the lap that ends on that edge. The laps are accepted when neither slew changes by 1 % or more, and five runs without that are an error. Every ring in the run of the Results section is accepted at the second run, because five stages wash out the slew at ``loop_in``.

The predicted period is the lap delay from a rising start plus the lap delay from a falling start. Each lap is the sum of the ``report_dcalc`` delays of its five stages, each checked against the path, plus OpenSTA's delay of every net with its threshold term replaced by the project's, both at OpenSTA's slew at the load pin, the closing net from the last stage into stage 1 included. Every net of these rings joins trip points of 50 %, so the terms are zero and the net delays are OpenSTA's wire delays, and OpenSTA must give ``loop_in`` no term.

Both laps are exported and run as path decks. In each, the ramp that write_path_spice puts on ``loop_in`` is moved to the input of a copy of the last stage, which drives ``loop_in`` through the last stage's wire or with its extra loads, so that stage 1 sees the edge of a real cell as in the closed ring. The ramp takes OpenSTA's slew at the last stage's input on the needed edge. With the ramp straight on ``loop_in``, the lap sums were up to 4.4 % shorter (``ring_sg13g2_fo4``, 620.49 ps against 648.91 ps), nearly all of it in stages 1 and 2, and the difference was reported as rest against running (review AA1). The ring is also closed in ngspice (``decks/ring.sp``, ``buoytrip/paths/ring_spice.py``): stage 1's input is the far end of the last stage's wire (``loop_out`` itself in a fanout-4 ring), ``.ic v(loop_out)=0`` holds one node while the operating point is found, and the run lasts 14 predicted periods with a step of 1/400 of one. The period is the time from the 4th to the 9th rising crossing of ``loop_out`` at stage 1's input trip point, over five. The same five periods on n2's falling crossings must agree within 0.5 %, every single period must lie within 2 % of their mean, and every net must reach both rails within 1 % in that window. The gate is the specification's bound on the ring period: the prediction must lie within 10 % of the sum of the two write_path_spice laps and within 10 % of the closed ring. Each predicted lap must also lie within 10 % of its own write_path_spice lap, because laps swapped between the edges would cancel in the period (review AA6). The laps switch each stage once from rest, and the closed ring runs, so the rest-against-running offset (the lap sum less the closed period, over the closed period) is given for each ring (review X5).

.. list-table:: Rings (``make rings`` in the run of the Results section)
   :header-rows: 1

   * - ring
     - fanout
     - predicted period
     - predicted laps, rising and falling start
     - write_path_spice laps
     - error
     - closed ring
     - error
     - rest against running
     - ngspice CPU
   * - ring_hd
     - 1
     - 1003.85 ps
     - 477.88 + 525.97 ps
     - 483.06 + 528.51 ps
     - −0.76 %
     - 997.33 ps
     - +0.65 %
     - +1.43 %
     - 3.4 s
   * - ring_hd_fo4
     - 4
     - 1621.57 ps
     - 771.71 + 849.86 ps
     - 778.33 + 851.00 ps
     - −0.48 %
     - 1615.26 ps
     - +0.39 %
     - +0.87 %
     - 13.3 s
   * - ring_hdll
     - 1
     - 798.07 ps
     - 393.80 + 404.28 ps
     - 421.69 + 435.44 ps
     - −6.89 %
     - 859.99 ps
     - −7.20 %
     - −0.33 %
     - 1.6 s
   * - ring_hdll_fo4
     - 4
     - 1053.31 ps
     - 519.87 + 533.43 ps
     - 552.67 + 579.51 ps
     - −6.97 %
     - 1136.11 ps
     - −7.29 %
     - −0.35 %
     - 4.9 s
   * - ring_sg13g2
     - 1
     - 247.05 ps
     - 123.04 + 124.00 ps
     - 128.67 + 127.49 ps
     - −3.56 %
     - 258.60 ps
     - −4.47 %
     - −0.94 %
     - 2.2 s
   * - ring_sg13g2_fo4
     - 4
     - 600.54 ps
     - 299.54 + 301.00 ps
     - 327.22 + 321.69 ps
     - −7.45 %
     - 652.82 ps
     - −8.01 %
     - −0.60 %
     - 4.9 s
   * - ring_mixed
     - 1
     - 626.46 ps
     - 292.51 + 333.95 ps
     - 306.64 + 347.33 ps
     - −4.21 %
     - 656.84 ps
     - −4.63 %
     - −0.44 %
     - 1.4 s
   * - ring_mixed_fo4
     - 4
     - 812.98 ps
     - 376.64 + 436.34 ps
     - 397.08 + 459.52 ps
     - −5.09 %
     - 859.50 ps
     - −5.41 %
     - −0.34 %
     - 3.0 s

Every ring meets the gate, but every ring other than the hd ones is predicted 3.6 to 8.0 % fast, ``ring_sg13g2_fo4`` by 8.0 % against its closed ring and by 8.5 % on its rising lap. The tables are right at their own conditions (a straight ramp into a capacitor), and the difference comes from the edge of a real cell into a real gate load, which is slower than the ramp of characterisation (review AA2). The rest-against-running offsets are small beside it: the hd rings run 0.9 and 1.4 % faster closed than their laps from rest, in the direction of review X5, and the others 0.3 to 0.9 % slower. ``make rings`` writes ``build/rings/rings.csv`` and the closed-ring frequencies ``build/rings/frequencies.csv``.

Rings and chains on extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make rings`` and ``make chains`` run every sky130 ring and chain whose libraries are kit libraries (not variants) a second time with ``--extracted``: timed by OpenSTA with the extracted libraries and run in ngspice on the extracted netlists, path decks and closed rings both, under the same 10 % gate, in ``build/rings_extracted`` and ``build/chains_extracted``. After ``make models`` every such ring and chain has its cells extracted. ``make test`` adds ``--sample`` and takes those whose every cell is in CI's sample (``ring_hdll``, ``ring_mixed``, ``kit_hd_hdll``, ``kit_hdll_hd``, ``kit_hdll``), and names each of the others with the reason it stays on plain netlists. The ring table keeps each ring's plain figures, read from ``build/rings/rings.csv``, beside the extracted ones, and a missing or garbled plain table, or one without the ring, fails.

.. list-table:: Rings on extracted netlists and plain (``make rings`` after ``make models`` in the local build of commit b94a467)
   :header-rows: 1

   * - ring
     - predicted, extracted
     - closed ring, extracted
     - error
     - write_path_spice laps, extracted
     - error
     - predicted, plain
     - closed ring, plain
     - error
   * - ring_hd
     - 1212.78 ps
     - 1196.99 ps
     - +1.32 %
     - 1228.20 ps
     - −1.26 %
     - 1003.85 ps
     - 997.33 ps
     - +0.65 %
   * - ring_hd_fo4
     - 1991.07 ps
     - 1953.53 ps
     - +1.92 %
     - 1983.83 ps
     - +0.36 %
     - 1621.57 ps
     - 1615.26 ps
     - +0.39 %
   * - ring_hdll
     - 997.57 ps
     - 1072.84 ps
     - −7.02 %
     - 1068.76 ps
     - −6.66 %
     - 798.07 ps
     - 859.99 ps
     - −7.20 %
   * - ring_hdll_fo4
     - 1412.41 ps
     - 1505.62 ps
     - −6.19 %
     - 1499.20 ps
     - −5.79 %
     - 1053.31 ps
     - 1136.11 ps
     - −7.29 %
   * - ring_mixed
     - 752.98 ps
     - 789.00 ps
     - −4.57 %
     - 785.33 ps
     - −4.12 %
     - 626.46 ps
     - 656.84 ps
     - −4.63 %
   * - ring_mixed_fo4
     - 1044.71 ps
     - 1090.14 ps
     - −4.17 %
     - 1085.78 ps
     - −3.78 %
     - 812.98 ps
     - 859.50 ps
     - −5.41 %

On extracted netlists every sky130 ring runs 20 to 33 % slower in ngspice than on plain ones, ``ring_hdll_fo4`` the most (1505.62 against 1136.11 ps closed). The STA error against the closed ring stays that of the NLDM model (review E1): the hdll and mixed rings are still predicted 4.2 to 7.0 % fast, and the hd rings 1.3 and 1.9 % slow, where they were 0.4 and 0.7 % slow plain.

.. list-table:: Chains on extracted netlists (``make chains`` after ``make models`` in the local build of commit b94a467; path figure against the chain deck and the write_path_spice deck)
   :header-rows: 1

   * - chain
     - start
     - predicted
     - chain deck
     - error
     - path deck
     - error
   * - kit_hd_hdll
     - rise
     - 597.70 ps
     - 605.76 ps
     - −1.33 %
     - 605.68 ps
     - −1.32 %
   * - kit_hd_hdll
     - fall
     - 860.60 ps
     - 858.56 ps
     - +0.24 %
     - 858.44 ps
     - +0.25 %
   * - kit_hdll_hd
     - rise
     - 562.93 ps
     - 568.94 ps
     - −1.06 %
     - 568.89 ps
     - −1.05 %
   * - kit_hdll_hd
     - fall
     - 911.17 ps
     - 908.59 ps
     - +0.28 %
     - 908.50 ps
     - +0.29 %
   * - kit_mixed
     - rise
     - 303.37 ps
     - 312.81 ps
     - −3.02 %
     - 312.82 ps
     - −3.02 %
   * - kit_mixed
     - fall
     - 338.96 ps
     - 352.99 ps
     - −3.97 %
     - 352.99 ps
     - −3.97 %
   * - kit_hd
     - rise
     - 1010.81 ps
     - 1020.99 ps
     - −1.00 %
     - 1021.00 ps
     - −1.00 %
   * - kit_hd
     - fall
     - 1172.39 ps
     - 1178.79 ps
     - −0.54 %
     - 1181.41 ps
     - −0.76 %
   * - kit_hdll
     - rise
     - 669.12 ps
     - 683.02 ps
     - −2.04 %
     - 682.98 ps
     - −2.03 %
   * - kit_hdll
     - fall
     - 1145.97 ps
     - 1132.82 ps
     - +1.16 %
     - 1132.75 ps
     - +1.17 %


Measured frequencies
~~~~~~~~~~~~~~~~~~~~

``python3 -m buoytrip correlate --measured FILE`` reads measured ring frequencies and writes the correlation table ``build/rings/correlation.csv`` against the predicted periods of ``build/rings/rings.csv`` (``--predicted``).

.. list-table:: Measured frequencies file
   :header-rows: 1

   * - column
     - content
   * - ``ring``
     - a ring of ``rings/rings.toml``, for example ``ring_hd_fo4``
   * - ``corner``
     - the corner of the ring's libraries, for example ``tt_025C_1v80``
   * - ``frequency_mhz``
     - the measured frequency in MHz, greater than zero

Other columns are ignored, and blank lines and lines starting with ``#`` are skipped. A missing column, an unknown ring or corner, a ring and corner given twice, a row of the wrong length, or a frequency that is not a positive finite number fails with the file and line, and nothing is written. The predictions file must have the columns ``ring``, ``corner``, ``predicted_period_ps`` and ``closed_period_ps``, as ``build/rings/rings.csv`` and ``build/rings_extracted/rings.csv`` do. The table has the columns ``ring``, ``corner``, ``predicted_mhz``, ``measured_mhz``, ``ratio`` (measured over predicted), ``error_pct`` ((predicted − measured) / measured), ``spice_mhz`` (the closed ring's frequency in ngspice) and ``spice_error_pct`` ((spice − measured) / measured), so that a measured ring is held to the circuit as well as to sign-off (review E1). A sky130 ring is best compared with ``--predicted build/rings_extracted/rings.csv``, whose netlists carry the layout's capacitance as the silicon does. ``make rings`` reads its own closed-ring frequencies back this way, for the plain and the extracted rings (so ``spice_error_pct`` is zero there), and ``make ring-cases`` copies them with the predictions into ``tests/cases/rings``, where a test holds each error to the ring check's.

SDF and Verilog
---------------

Verilog models
~~~~~~~~~~~~~~

``python3 -m buoytrip verilog`` writes one file per written library, ``build/verilog/LIBRARY.v``, and ``make models`` writes them beside the libraries and compiles each with ``iverilog -gspecify``. Each cell is a module whose ports are its signal pins in Liberty order. Each output is a continuous assignment of its Liberty function, and a function that holds anything but pins, constants, ``!``, ``&``, ``|``, ``^`` and parentheses fails, as does ``^`` mixed with ``&`` or ``|`` without parentheses. The timescale is 1 ns with a precision of 1 fs, the resolution of the SDF's six decimals.

The specify block holds one path per input and output of each arc. Its delays are the entries at the second slew index and the second load index of ``cell_rise`` and ``cell_fall`` of the arc's timing group without a ``when``, which every arc of these libraries has (the worst side state). An arc without such a group fails.

.. list-table:: Specify paths
   :header-rows: 1

   * - timing sense
     - path
   * - positive_unate, negative_unate
     - ``(A => Y) = (rise, fall);``
   * - non_unate
     - ``(posedge A => (X : A)) = (rise, fall);`` and ``(negedge A => (X : A)) = (rise, fall);`` with the same values, so that the split IOPATH entries of the SDF find their path

Each sign-off configuration names its library's file (``verilog`` in ``[library]``), so ``signoff run`` checks every module's logic against the transistors and every specify delay against the range of its tables. Which table entry each delay is, is checked by ``tests/test_verilog.py`` on a library whose entries all differ.

SDF of the chains
~~~~~~~~~~~~~~~~~

Every chain of ``rings/chains.toml`` gets an SDF. The chain netlists have an output port ``out`` driven by the load cell, and every load cell drives its 50 µm wire and a pin load of 20 fF on it, so that the SDF check times through the load cell and a fold into its IOPATH stays on the path (review W3). The ngspice check of ``make chains`` is still timed to the load cell's input pin. A held cell is read from its chain-only copy (see Held cells), so its switching arc is one unconditional IOPATH of the held state. The edge split, the COND resolution and a decided-false COND entry are therefore exercised on the SDF that OpenSTA writes for ``threshold_xor_sg13g2`` from the plain libraries, in ``tests/test_sdfcheck.py``.

OpenSTA 3.1 times every cell of a corner with the tables of the last library read that holds its name, whatever library the instance was linked to, and ``report_dcalc`` still names the linked library. A variant read in one chain with its own kit is therefore renamed: its cells become ``CELL__variant_NAME`` in a Liberty copy under the chain's run folder, in the chain netlist and in the chain's Icarus model (review Y1). A variant read without its kit keeps the kit's names.

``sta/sdf.tcl`` reads the libraries in the chain's order, the netlist, the SPEF of the wires, the input transition and the pin load of ``out``, prints every point of the max and the min path from each edge at ``in`` to port ``out`` with its arrival and its max and min slew, and writes ``build/sdf/NAME/opensta.sdf`` with ``write_sdf -include_typ -digits 6``. ``buoytrip/views/sdf.py`` then makes ``build/sdf/NAME/NAME.sdf`` in these steps:

#. VOLTAGE, PROCESS and TEMPERATURE get their typical value, which ``write_sdf`` leaves out and Icarus needs.
#. Each COND entry that the netlist's tied inputs decide true gives its values to the unconditional IOPATH between the same pins, because Icarus ignores COND entries. COND entries stay in the file for OpenSTA, which annotates the arc of the matching ``when`` group.
#. Each IOPATH of a non-unate arc, unconditional or under a COND, is split into a ``(posedge A)`` and a ``(negedge A)`` entry with the same values (review R6).
#. Every INTERCONNECT between two instances takes the project's value: OpenSTA's value less OpenSTA's threshold term plus the project's extension, each at the load pin's min slew for the min element and at its max slew for the max element. The typical element is the mean of the two, as ``write_sdf`` makes it. What OpenSTA's value holds beyond its threshold term is wire delay, which must not be below minus twice the SDF's rounding on a resistive net and must be within it of zero on a net without resistance (review W6, Z6). The load cell's net to port ``out`` keeps OpenSTA's value, its wire delay, and takes no term, because no cell loads the port.
#. Each negative element is added to the same element of every IOPATH entry of the load instance that starts at the load pin and is not ruled out by a tied input. A unate entry takes the rising amount in its rising output triple when positive-unate and in its falling one when negative-unate. A split entry takes the rising amount in both triples of its posedge entry and the falling amount in both triples of its negedge entry. The INTERCONNECT element becomes zero. An entry that would go below zero is an error, and no SDF is written.
#. A chain's ``out`` takes the trip points of its driver, so its term is zero. At an output port a value that the project does not give, or a negative one, is an error, because OpenSTA takes the port's trip points from the library read first and a term there is no net's. The non-negative wire delay that the project gives the wired net of ``out`` stays on the INTERCONNECT. The one exception is a broken ring's ``loop_out``, whose value uses the trip points of the stage it feeds in the closed ring. A negative element there is added to the output triple of its edge in every IOPATH entry of the driving instance that ends at that pin, except those of tied inputs and those ruled out by them, and the port must be the net's only load. A positive element stays on the INTERCONNECT.

Every fold and every resolution is listed in ``build/sdf/NAME/NAME.folds.csv``, one row per element.

.. list-table:: Fold list
   :header-rows: 1

   * - column
     - content
   * - kind
     - ``fold`` (a net between instances), ``loop_out`` (the port of a broken ring) or ``resolve`` (a COND decided by tied inputs)
   * - instance
     - the instance whose IOPATH entry changes
   * - pin
     - the load pin of the net, the driver pin at ``loop_out``, or the input pin of the resolved entry
   * - edge
     - the edge of the net, or the output edge of the resolved triple
   * - element
     - min, typ or max
   * - amount_ns
     - the negative value folded, empty for a resolution
   * - entry
     - the IOPATH entry and its output triple, for example ``IOPATH A Y fall`` or ``COND B == 1'b1 IOPATH A X into IOPATH A X``
   * - before_ns, after_ns
     - the entry's element before and after

The fold of the threshold chain's first net can be checked by hand. OpenSTA's slew at the load pin u2/A is 185.575 ps rising and 252.243 ps falling, so the terms are (50 − 70) / 60 × 185.575 = −61.858 ps and −(50 − 30) / 60 × 252.243 = −84.081 ps. OpenSTA's wire delays of the 1 mm net are 39.228 ps rising and 35.472 ps falling, so the net's values are −22.630 ps and −48.609 ps. u2 is an inverter, so the rising amount lands in its falling entry (67.928 ps to 45.298 ps) and the falling amount in its rising entry (78.385 ps to 29.776 ps).

The check
~~~~~~~~~

``make sdf`` (``python3 -m buoytrip sdf``) runs OpenSTA a second time on each chain, reads the folded SDF with ``read_sdf`` and prints the same paths. Any line that OpenSTA prints beyond the expected ones fails, warnings included. The project's path figure of the first run is OpenSTA's arrival at ``out`` less its threshold terms on the path plus the project's, so that its wire delays stay in, on the max path with the terms at the load pins' max slew and on the min path with those at the min slew. Each comparison below allows half the last digit of every SDF value on the path plus four single-precision steps of the arrival, and 1 fs more where Icarus is compared.

.. list-table:: SDF checks, on each chain and start edge
   :header-rows: 1

   * - compared
     - with
   * - OpenSTA's max and min arrival at ``out`` after ``read_sdf``
     - the project's max and min path figure
   * - Icarus with ``-Tmax`` and with ``-Tmin``
     - the same two figures
   * - the sum of the min, typ and max elements on the path in the folded SDF, as Icarus reads it
     - the same sum of OpenSTA's own SDF, with the IOPATH of the state that the ties select and the project's net values, exactly
   * - Icarus with ``-Ttyp``
     - the folded SDF's typical sum, within 1 fs
   * - Icarus with ``-Ttyp``
     - Icarus without the SDF, which must differ by more than 1 fs

Comparing OpenSTA's arrival before and after ``read_sdf`` would fail on every hdll-driven crossing of unequal trip points, because the SDF carries the project's term and not OpenSTA's (review T1). The typical element is the mean of min and max and is no path of OpenSTA's, so it is held to its own sum only (review Z2).

Icarus runs the chain with ``iverilog -gspecify -ginterconnect`` and a testbench that calls ``$sdf_annotate`` on the folded SDF, drives ``in`` up at 10 ns and down at 20 ns, and stops at 30 ns. The models are the modules of the chain's cells taken from their libraries' model files. Any line with ``SDF ERROR`` or ``SDF WARNING``, any other complaint, an ``out`` that does not change exactly once after each edge, and an SDF value without a typical element (which Icarus drops without a word) fail. ``make test`` runs ``make sdf``, which writes ``build/sdf/paths.csv``.

.. list-table:: SDF of every chain (``python3 -m buoytrip sdf`` in the local build of commit b209262). The Liberty figures are the project's path figures to ``out``, on the max and the min path. OpenSTA after ``read_sdf`` and Icarus at ``-Tmax`` and ``-Tmin`` give the same within 2.1 fs on every row.
   :header-rows: 1

   * - chain
     - start edge
     - Liberty max
     - Liberty min
     - Icarus typ
     - Icarus without SDF
     - folds
     - largest fold
   * - kit_hd_hdll
     - rise
     - 677.134 ps
     - 677.134 ps
     - 677.133 ps
     - 53.714 ps
     - 0
     - –
   * - kit_hd_hdll
     - fall
     - 1127.022 ps
     - 1127.022 ps
     - 1127.021 ps
     - 65.997 ps
     - 0
     - –
   * - kit_hdll_hd
     - rise
     - 712.564 ps
     - 712.564 ps
     - 712.565 ps
     - 55.437 ps
     - 0
     - –
   * - kit_hdll_hd
     - fall
     - 1026.197 ps
     - 1026.197 ps
     - 1026.197 ps
     - 60.784 ps
     - 0
     - –
   * - kit_mixed
     - rise
     - 542.934 ps
     - 542.934 ps
     - 542.934 ps
     - 133.871 ps
     - 0
     - –
   * - kit_mixed
     - fall
     - 407.521 ps
     - 407.521 ps
     - 407.521 ps
     - 134.858 ps
     - 0
     - –
   * - variant_hd_hdll
     - rise
     - 619.125 ps
     - 619.125 ps
     - 619.124 ps
     - 61.753 ps
     - 6
     - 42.862 ps
   * - variant_hd_hdll
     - fall
     - 1133.008 ps
     - 1133.008 ps
     - 1133.009 ps
     - 74.827 ps
     - 6
     - 42.862 ps
   * - variant_hdll_hd
     - rise
     - 1256.165 ps
     - 1256.165 ps
     - 1256.163 ps
     - 70.979 ps
     - 6
     - 22.573 ps
   * - variant_hdll_hd
     - fall
     - 861.745 ps
     - 861.745 ps
     - 861.744 ps
     - 83.588 ps
     - 6
     - 22.573 ps
   * - variant_hd_same
     - rise
     - 750.890 ps
     - 750.890 ps
     - 750.892 ps
     - 88.133 ps
     - 6
     - 26.996 ps
   * - variant_hd_same
     - fall
     - 1103.927 ps
     - 1103.927 ps
     - 1103.926 ps
     - 87.978 ps
     - 6
     - 26.996 ps
   * - threshold_sg13g2
     - rise
     - 346.007 ps
     - 346.007 ps
     - 346.008 ps
     - 131.132 ps
     - 6
     - 48.609 ps
   * - threshold_sg13g2
     - fall
     - 380.619 ps
     - 380.619 ps
     - 380.621 ps
     - 131.132 ps
     - 6
     - 48.609 ps
   * - kit_hd
     - rise
     - 985.495 ps
     - 985.495 ps
     - 985.496 ps
     - 307.663 ps
     - 0
     - –
   * - kit_hd
     - fall
     - 1330.835 ps
     - 1330.835 ps
     - 1330.833 ps
     - 251.856 ps
     - 0
     - –
   * - kit_hdll
     - rise
     - 841.191 ps
     - 841.191 ps
     - 841.190 ps
     - 80.929 ps
     - 0
     - –
   * - kit_hdll
     - fall
     - 1115.890 ps
     - 1115.890 ps
     - 1115.890 ps
     - 84.742 ps
     - 0
     - –
   * - kit_sg13g2
     - rise
     - 408.374 ps
     - 408.374 ps
     - 408.373 ps
     - 241.276 ps
     - 0
     - –
   * - kit_sg13g2
     - fall
     - 352.947 ps
     - 352.947 ps
     - 352.946 ps
     - 231.988 ps
     - 0
     - –
   * - threshold_xor_sg13g2
     - rise
     - 785.839 ps
     - 785.839 ps
     - 785.839 ps
     - 226.492 ps
     - 6
     - 10.341 ps
   * - threshold_xor_sg13g2
     - fall
     - 606.675 ps
     - 606.675 ps
     - 606.675 ps
     - 230.056 ps
     - 6
     - 10.341 ps
   * - held_xor_sg13g2
     - rise
     - 525.264 ps
     - 525.264 ps
     - 525.264 ps
     - 230.178 ps
     - 0
     - –
   * - held_xor_sg13g2
     - fall
     - 904.297 ps
     - 904.297 ps
     - 904.296 ps
     - 243.086 ps
     - 0
     - –
   * - short_nand2_b_sg13g2
     - rise
     - 161.679 ps
     - 161.679 ps
     - 161.679 ps
     - 106.019 ps
     - 0
     - –
   * - short_nand2_b_sg13g2
     - fall
     - 203.893 ps
     - 203.893 ps
     - 203.893 ps
     - 122.697 ps
     - 0
     - –
   * - short_nand2_a_sg13g2
     - rise
     - 156.587 ps
     - 156.587 ps
     - 156.588 ps
     - 101.956 ps
     - 0
     - –
   * - short_nand2_a_sg13g2
     - fall
     - 198.506 ps
     - 198.506 ps
     - 198.506 ps
     - 116.618 ps
     - 0
     - –
   * - short_xor_a_sg13g2
     - rise
     - 265.996 ps
     - 265.996 ps
     - 265.996 ps
     - 185.064 ps
     - 0
     - –
   * - short_xor_a_sg13g2
     - fall
     - 221.101 ps
     - 221.101 ps
     - 221.100 ps
     - 190.438 ps
     - 0
     - –
   * - short_xor_b_sg13g2
     - rise
     - 254.647 ps
     - 254.647 ps
     - 254.646 ps
     - 163.615 ps
     - 0
     - –
   * - short_xor_b_sg13g2
     - fall
     - 213.662 ps
     - 213.662 ps
     - 213.662 ps
     - 162.315 ps
     - 0
     - –
   * - short_nand2_b_r70f30_sg13g2
     - rise
     - 172.283 ps
     - 172.283 ps
     - 172.283 ps
     - 126.483 ps
     - 12
     - 33.120 ps
   * - short_nand2_b_r70f30_sg13g2
     - fall
     - 216.785 ps
     - 216.785 ps
     - 216.784 ps
     - 147.719 ps
     - 12
     - 33.120 ps
   * - short_nand2_a_r70f30_sg13g2
     - rise
     - 167.243 ps
     - 167.243 ps
     - 167.242 ps
     - 121.332 ps
     - 12
     - 53.197 ps
   * - short_nand2_a_r70f30_sg13g2
     - fall
     - 208.617 ps
     - 208.617 ps
     - 208.618 ps
     - 141.638 ps
     - 12
     - 53.197 ps
   * - variant_hd_fo4
     - rise
     - 677.523 ps
     - 677.523 ps
     - 677.523 ps
     - 57.101 ps
     - 0
     - –
   * - variant_hd_fo4
     - fall
     - 1163.493 ps
     - 1163.493 ps
     - 1163.492 ps
     - 72.429 ps
     - 0
     - –
   * - threshold_fo4_sg13g2
     - rise
     - 229.261 ps
     - 229.261 ps
     - 229.260 ps
     - 104.611 ps
     - 27
     - 25.138 ps
   * - threshold_fo4_sg13g2
     - fall
     - 255.907 ps
     - 255.907 ps
     - 255.907 ps
     - 107.567 ps
     - 27
     - 25.138 ps


On the threshold chain the folded amount is 48.609 ps of the 346.007 ps path from a rising edge at ``in`` (14.0 %), where n1 falls, and 22.630 ps of the 380.619 ps path from a falling one (5.9 %). A fold that is zeroed in place of folded therefore moves the path from a rising edge by more than the 10 % bound of timed paths and the one from a falling edge by less, and the fault ``zeroed_interconnect`` (``tests/faults/zeroed_interconnect.patch``, a ``[[fault]]`` of ``signoff/sg13g2_r70f30.toml``) is caught by the read_sdf comparison.

Datasheets
----------

``make datasheets`` (``python3 -m buoytrip datasheet``) writes a datasheet of every cell of every written library, the variant and extracted libraries included, after ``make signoff``. An extracted library is named ``KIT:extracted``, and ``KIT:extracted=hd_extracted_all`` reads the run of that configuration in place of the library's own, as ``make datasheets`` does after ``make models``. ``make test`` runs it after the sign-off runs. Each cell gets ``build/datasheets/LIBRARY/CELL.pdf`` and, for each page, ``CELL.pNN.png`` and ``CELL.pNN.csv``, which holds every plotted value. ``build/datasheets/LIBRARY/summary.csv`` holds one row of figures per cell. matplotlib draws with its Agg backend, which needs no display.

.. list-table:: Pages of a datasheet
   :header-rows: 1

   * - page
     - contents
     - data
   * - first
     - each output's function, each pin's capacitance, rise and fall capacitance, the library's trip points, slew thresholds, derate and operating conditions, and the commit and command that made the measurements and the datasheet
     - the written library; ``made_by`` of ``build/cells/KIT/CORNER/CELL.json``
   * - one per timing group
     - ``cell_rise`` and ``cell_fall`` against load, one line per grid slew, and against slew, one line per grid load; filled marks are the measured points on the grid, open ones the direct runs off the grid along the plotted axis
     - the group's tables; the measured points of ``CELL.csv``, of the group's side state, or the worst over the states for the group without a condition
   * - one per arc
     - the 20 to 80 % and the 10 to 90 % time of each output edge against load, one line per grid slew, and their ratio
     - ``CELL.csv`` at the grid points, from the side state that sets the transition table without a condition there
   * - last
     - a histogram of the error against the kit's tables, and one of the error against the off-grid runs, each with its count, median and worst
     - sign-off's ``build/signoff/NAME/models/reference.CORNER.csv``; ``CELL.offgrid.csv``

The kit histogram shows each entry of sign-off's reference table as (own − kit) / kit in %, the measure whose median sign-off holds to its limit. The median that the page states is that of the magnitudes, as sign-off takes it, and the run fails unless the median over all entries of the table agrees with sign-off's ``kit_median_error_CORNER_plain_pct`` (``_extracted_pct`` for an extracted library) in ``report.json`` within 0.1 %, so the page reads the same entries that sign-off judged. Entries at delays near zero reach hundreds of %, so the axis ends at ±50 % and the entries beyond it are counted in the end bins. A variant library, which sign-off does not compare with the kit (``unlike_kit``), gives the reason in place of that histogram. The off-grid histogram shows each comparison of the off-grid check as its error over its allowance (5 % or 2 ps), so that 1 is the bound, because a percentage of a delay near zero says nothing. Its worst entry is the one of largest share, given in ps and % as well.

The run fails with one line that names the library and the file when a library, a cell's ``CELL.csv``, ``CELL.offgrid.csv`` or ``CELL.json``, sign-off's reference table or ``report.json`` is missing, when a row is short, a number is garbled or not finite, a timing group lacks a table, the report lacks the median or disagrees with the table, or a cell that sign-off compared has no entry. A missing ``made_by`` fails too.

The figures below come from a local build on the 8-core machine: ``make models`` and ``make signoff`` on the tree that became commit 93fd26e (its later edits touched only the datasheet module, its tests and the documents), then every ``CELL.json`` written afresh at commit f5d0c65 from the ngspice cache (``make models`` after removing them), so that each first page names that commit, and ``make datasheets`` at f5d0c65. The two commits write the same libraries and figures, and the libraries are byte for byte the committed samples. ``make datasheets`` alone took 214 s of wall time and 204 s of CPU on two cores (``taskset -c 6,7``) for 21 cells and 119 pages, and 257 s at 93fd26e while other jobs shared the machine, with the same figures. The ratio is the 10 to 90 % time over the 20 to 80 % time of the same edge, over both edges of every arc at every grid point of the edge that sets the transition table without a condition. A straight ramp gives 4/3.

.. list-table:: Datasheet figures per library (local build of f5d0c65)
   :header-rows: 1

   * - library
     - cells, pages
     - ratio: points, median, least, greatest
     - kit entries, median |error|, worst
     - off-grid entries, median |share|, worst share
   * - hd
     - 5, 39
     - 1,638, 1.469, 1.341, 1.853
     - 6,000, 13.50 %, −507 % (a21oi_2)
     - 17,196, 0.051, −0.977 (inv_1, −11.83 ps)
   * - hdll
     - 3, 14
     - 546, 1.480, 1.424, 1.641
     - 1,092, 8.13 %, −76.8 % (inv_1)
     - 2,880, 0.039, −0.914 (nand2_1, −5.92 ps)
   * - sg13g2
     - 4, 24
     - 1,084, 1.490, 1.426, 1.607
     - 3,528, 2.38 %, +26.9 % (inv_4)
     - 10,848, 0.041, +0.984 (xor2_1, +1.98 ps)
   * - hd r30f70
     - 3, 14
     - 722, 1.470, 1.427, 1.617
     - not compared (``unlike_kit``)
     - 4,424, 0.068, −0.970 (nand2_1, −5.19 ps)
   * - hdll r70f30
     - 3, 14
     - 512, 1.480, 1.424, 1.641
     - not compared (``unlike_kit``)
     - 2,576, 0.025, +0.814 (nand2_1, +1.77 ps)
   * - sg13g2 r70f30
     - 3, 14
     - 744, 1.488, 1.426, 1.583
     - not compared (``unlike_kit``)
     - 4,680, 0.041, +0.828 (buf_1, +2.82 ps)

The kit medians are sign-off's own figures of the same build (``kit_median_error_CORNER_plain_pct``), which the run checks. No output edge is a straight ramp: every ratio lies above 4/3, and the median lies between 1.47 and 1.49 in every library, so a slew quoted between 10 and 90 % is about 1.48 times the 20 to 80 % figure of the same edge, not 4/3 of it. The least and greatest ratios are both on the falling output of sky130_fd_sc_hd__a21oi_2 B1 to Y at 0.5 fF: 1.853 at an input slew of 10 ps and 1.341 at 429 ps. ``test_straight_ramp_gives_four_thirds`` runs the arc deck on a follower cell whose output is the input ramp and finds 100.0 ps and 133.3 ps for a 0.1 ns slew, and ``test_inverter_edge_is_rounder_than_a_ramp`` holds each edge of sky130_fd_sc_hd__inv_1 at 0.1 ns and 10 fF between 1.2 and 1.7, with its 20 to 80 % time equal to the table's own transition. A run of the same two points gave 100.0 ps and 133.3 ps for the ramp, and 53.70 ps and 80.17 ps (1.493) for the inverter's falling output and 111.23 ps and 167.86 ps (1.509) for its rising one.

``doc/datasheets/`` holds the datasheets of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hdll__inv_1 and sg13g2_inv_4 from this build as samples, each named with the commit of the run, ``CELL.f5d0c65.pdf``. They are generated files: ``make datasheets`` writes them to ``build/datasheets`` and they were copied from there.

Sign-off and CI
---------------

``signoff/hd.toml``, ``signoff/hdll.toml`` and ``signoff/sg13g2.toml`` include the locked limits files and name the cells and the Verilog models. ``signoff/hd_r30f70.toml``, ``signoff/hdll_r70f30.toml`` and ``signoff/sg13g2_r70f30.toml`` sign off the variant libraries, and ``signoff/hd_extracted.toml`` and ``signoff/hdll_extracted.toml`` the extracted ones (section Extracted netlists). The plain hdll configurations point sign-off at the converted netlists in ``build/netlist``, so that it simulates the very netlist that was characterised; the extracted ones have sign-off extract the kit's layout itself. ``make test`` characterises the cells with CI's sample of extracted cells (``make -j JOBS models SAMPLE=ci``, where ``.ci/run`` gives ``JOBS`` as the machine's core count), merges the libraries, writes their models, runs the misses check and ``signoff run`` on each of the eight configurations, writes each library's datasheets after its sign-off run, runs the capacitance, mapping, chain, SDF and ring checks, runs pytest and prints ``signoff/pending``. It fails when any of these fails. ``.ci/run`` no longer runs ``make models`` before ``make test``, because ``make models`` builds every extracted cell.

The checks after ``make models`` run as one graph of make targets, two at a time (``make -k -j2 --output-sync=target test-checks``), because ``.ci/run`` has two cores. ``make -k`` runs every check whatever the others give, and each check's output is printed whole when it ends. The hd sign-off run, whose fault remakes buf_8, starts first, and beside it the chains, SDF, rings and pytest run in turn (``test-paths``), because they write to the same ``build/chains`` and ``build/rings`` folders. Each ``signoff run`` is started without the make variables of the graph (``env -u MAKEFLAGS``), so that the make runs of its fault builds stay sign-off's own and take no job slot. The clean-clone run of commit 0136259, which ran the checks one after the other, took 56 min 59 s on two cores of this machine, whose ngspice runs are now about twice as slow as in the Results section (sky130_fd_sc_hd__a21oi_2 660.75 s of ngspice CPU against 329 s). The clean-clone run of commit b94a467, the first with the extracted sample (``env -i PATH=... PDK_ROOT="$PDK_ROOT" HOME=EMPTY taskset -c 0,1 bash .ci/run``), ended with status 0 in 32 min 35 s, while other jobs ran on the machine's other cores, with eight SIGNOFF PASS lines, the three faults caught in 409 s (hd), 20 s (hdll) and 13 s (sg13g2_r70f30), and pytest 1,101 passed. Its ngspice CPU for the extracted sample was 26.2, 55.9 and 20.9 s (hd inv_1, nand2_1, buf_1) and 26.9, 62.4 and 28.2 s (hdll inv_1, nand2_1, buf_1), 220 s in all, and 25.1 s for the plain hd buf_1. The same run on a clean clone of commit 40902fb, which changes the documents and the pending key of an extracted cell, with the machine otherwise idle, ended with status 0 in 33 min 30 s, with the same eight SIGNOFF PASS lines and kit medians, the faults caught in 429 s, 20 s and 15 s, and pytest 1,101 passed; its libraries are byte for byte the committed samples. The plan's limit for CI is 45 minutes on two cores, the specification's 60.

.. list-table:: Deliberate-bug faults
   :header-rows: 1

   * - fault
     - patch
     - build
     - caught by
   * - slew_lower_delay
     - ``tests/faults/slew_lower_delay.patch`` measures the buf_8 delay at the slew lower threshold at the largest load (5 pF)
     - remakes buf_8 and the merged hd library only
     - ``python3 -m buoytrip misses``: the last load interval keeps failing the off-grid check, so buf_8 is left out and is not on the pending list
   * - extension_sign
     - ``tests/faults/extension_sign.patch`` takes p − q where q − p is right, so every term between unequal trip points changes sign
     - none; the chain runs come from the copied ngspice cache
     - ``python3 -m buoytrip chains``: ``variant_hd_same`` falling at ``in`` is predicted at 341.79 ps against 962.02 ps in ngspice (−64.47 %) and rising at 329.18 ps against 620.50 ps (−46.95 %), against both the chain deck and the path deck. Every net between unequal trip points fails its sign check, and every 1 mm net between them its wire delay against ngspice (``variant_hd_hdll`` n1 153.58 ps against 39.58 ps). Where the driver's derate is 1.0 the wrong term is taken off and put back alike, so the path figure of ``threshold_sg13g2`` does not move and only its net checks fail
   * - zeroed_interconnect
     - ``tests/faults/zeroed_interconnect.patch`` sets every negative INTERCONNECT element between two instances to zero and folds nothing
     - none; the check reads the copied libraries and models
     - ``python3 -m buoytrip sdf``: OpenSTA's path after ``read_sdf`` exceeds the Liberty path by the dropped amount on every chain with a negative net, on the threshold chain by +48.61 ps of 346.01 ps rising and +22.63 ps of 380.62 ps falling

Results
-------

The figures below come from ``bash .ci/run`` on a clean clone of commit 6dc45a6, with an empty HOME and ``TERM`` unset, limited to two cores with ``taskset -c 0,1``. It took 27 min 32 s and ended with status 0, and pytest gave 870 passed. The verdicts and the median error against the kit's tables are from ``build/signoff/NAME/report.json``, and the off-grid figures, sessions and ngspice CPU from ``build/cells/KIT/CORNER/CELL.json``. The libraries and the chain, SDF and ring figures of this run are the same to the digit as those of the local build from which the committed samples and ``tests/cases/rings`` were copied. An earlier clean-clone run of commit 0a900ff gave the same libraries and chain, SDF and ring figures. Commits after 6dc45a6 make a garbled ``.tran`` line or side-input source of an exported deck and an error of the closed ring listed failures, and change the documents, not a deck or a compared figure. The move of the package into subpackages (section Layout) was run the same way on a clean clone of commit 61a0a22: 31 min 51 s, status 0, six SIGNOFF PASS lines with the three faults caught in 375 s, 98 s and 12 s, and pytest 902 passed. Its libraries, Verilog models, ``build/chains/paths.csv`` and ``build/sdf/paths.csv`` are byte for byte those of a clean build of daa8206, the commit before the move, and ``build/rings/rings.csv`` differs only in its ``ngspice_cpu_s`` column, which is the measured CPU time of each ring's runs and differed in each of the three clean builds compared (before the move, 61a0a22, and c6c4418 on six cores). The SPEF wires were run the same way on a clean clone of commit 2b36247: 25 min 41 s, status 0, six SIGNOFF PASS lines with the three faults caught in 268 s, 140 s and 9 s, and pytest 978 passed. Its libraries are byte for byte those of the local build, and so are ``build/chains/paths.csv``, ``build/chains/nets.csv``, ``build/sdf/paths.csv`` and ``build/rings/frequencies.csv``, from which the chain, wire, SDF and ring figures of this manual are taken, and ``build/rings/rings.csv`` differs from it only in ``ngspice_cpu_s``. Commit 5cd1170 then holds every deck to the SPEF before ngspice runs, names the chain deck's open net ``out`` and takes the closed ring's reported slew at stage 1's input, and the commits around it change documents only. A local build of it gives the same four files byte for byte and ``build/rings/rings.csv`` the same but for ``ngspice_cpu_s``, so no figure of this manual moved.

.. list-table::
   :header-rows: 1

   * - configuration
     - last line
     - kit median error
     - deliberate-bug fault
   * - ``signoff/hd.toml``
     - SIGNOFF PASS hd: 6 passed; not applicable: lock, spec, goals
     - 13.5 %
     - slew_lower_delay caught in 360 s
   * - ``signoff/hdll.toml``
     - SIGNOFF PASS hdll: 6 passed; not applicable: lock, spec, goals
     - 8.1 %
     - extension_sign caught in 81 s
   * - ``signoff/sg13g2.toml``
     - SIGNOFF PASS sg13g2: 5 passed; not applicable: lock, spec, goals, faults
     - 2.4 %
     - none
   * - ``signoff/hd_r30f70.toml``
     - SIGNOFF PASS hd_r30f70: 4 passed; not applicable: lock, reference, spec, goals, faults
     - not compared (``unlike_kit``)
     - none
   * - ``signoff/hdll_r70f30.toml``
     - SIGNOFF PASS hdll_r70f30: 4 passed; not applicable: lock, reference, spec, goals, faults
     - not compared (``unlike_kit``)
     - none
   * - ``signoff/sg13g2_r70f30.toml``
     - SIGNOFF PASS sg13g2_r70f30: 5 passed; not applicable: lock, reference, spec, goals
     - not compared (``unlike_kit``)
     - zeroed_interconnect caught in 10 s

The lock check is not applicable in a clean clone, which has no shared lock folder beside it. Sessions include the truth table, and a cell whose truth table another job left in the cache counts it as a cached session. Each grid point is two transients, one for each input edge. The worst off-grid error is the check nearest to or furthest past its allowance over every timing group of the cell, and ``when`` names the group where it is conditional.

.. list-table::
   :header-rows: 1

   * - cell
     - side states per input
     - grids
     - transients
     - sessions
     - retry passes
     - ngspice CPU
     - worst off-grid error (allowed)
     - at slew, load
   * - sky130_fd_sc_hd__a21oi_2
     - A1 1, A2 1, B1 3
     - 8 × 8, 8 × 8, 9 × 11
     - 3,384
     - 3
     - 0
     - 329 s
     - cell_fall, A1 to Y, −12.04 ps (13.21 ps)
     - 0.467 ns, 35.5 fF
   * - sky130_fd_sc_hd__mux2_1
     - A0 2, A1 2, S 2
     - 8 × 8, 8 × 8, 8 × 8
     - 2,700
     - 2
     - 0
     - 374 s
     - cell_rise when A1&!S, A0 to X, −4.50 ps (7.53 ps)
     - 0.467 ns, 0.912 fF
   * - sky130_fd_sc_hd__buf_8
     - A 1
     - 11 × 11
     - 1,044
     - 3
     - 0
     - 200 s
     - cell_rise, A to X, −5.28 ps (6.13 ps)
     - 0.427 ns, 1.41 fF
   * - sky130_fd_sc_hd__inv_1
     - A 1
     - 9 × 11
     - 828
     - 3
     - 0
     - 21 s
     - cell_fall, A to Y, −11.83 ps (12.11 ps)
     - 0.863 ns, 17.5 fF
   * - sky130_fd_sc_hd__nand2_1
     - A 1, B 1
     - 9 × 10, 10 × 9
     - 1,464
     - 3
     - 0
     - 53 s
     - cell_fall, A to Y, −5.05 ps (5.21 ps)
     - 0.202 ns, 6.3 fF
   * - sky130_fd_sc_hdll__nand2_1
     - A 1, B 1
     - 8 × 8, 8 × 8
     - 900
     - 2
     - 0
     - 39 s
     - cell_fall, A to Y, −5.92 ps (6.48 ps)
     - 0.467 ns, 5.32 fF
   * - sky130_fd_sc_hdll__inv_1
     - A 1
     - 9 × 9
     - 636
     - 3
     - 0
     - 18 s
     - cell_fall, A to Y, −3.35 ps (3.67 ps)
     - 0.202 ns, 5.54 fF
   * - sky130_fd_sc_hdll__buf_1
     - A 1
     - 8 × 8
     - 450
     - 2
     - 0
     - 18 s
     - cell_rise, A to X, −2.57 ps (4.95 ps)
     - 0.467 ns, 0.843 fF
   * - sg13g2_xor2_1
     - A 2, B 2
     - 8 × 10, 9 × 10
     - 2,736
     - 4
     - 0
     - 287 s
     - rise_transition, B to X, +1.98 ps (2.01 ps)
     - 0.135 ns, 1 fF
   * - sg13g2_inv_4
     - A 1
     - 10 × 11
     - 960
     - 5
     - 0
     - 16 s
     - cell_rise, A to Y, −3.89 ps (4.08 ps)
     - 0.952 ns, 5.34 fF
   * - sg13g2_nand2_1
     - A 1, B 1
     - 9 × 10, 10 × 10
     - 1,584
     - 4
     - 0
     - 53 s
     - cell_rise, A to Y, −5.15 ps (6.67 ps)
     - 0.952 ns, 2.92 fF
   * - sg13g2_buf_1
     - A 1
     - 8 × 9
     - 540
     - 3
     - 0
     - 24 s
     - rise_transition, A to X, +2.82 ps (3.41 ps)
     - 0.641 ns, 12.2 fF
   * - sky130_fd_sc_hd__inv_1, variant r30f70
     - A 1
     - 9 × 12
     - 924
     - 3
     - 0
     - 34 s
     - fall_transition, A to Y, +2.81 ps (3.07 ps)
     - 0.202 ns, 20.5 fF
   * - sky130_fd_sc_hd__nand2_1, variant r30f70
     - A 1, B 1
     - 9 × 11, 9 × 10
     - 1,560
     - 3
     - 0
     - 83 s
     - cell_fall, B to Y, −5.19 ps (5.35 ps)
     - 1.29 ns, 6.3 fF
   * - sky130_fd_sc_hd__buf_1, variant r30f70
     - A 1
     - 8 × 8
     - 450
     - 2
     - 0
     - 28 s
     - cell_rise, A to X, −2.51 ps (3.88 ps)
     - 0.467 ns, 0.882 fF
   * - sky130_fd_sc_hdll__inv_1, variant r70f30
     - A 1
     - 8 × 8
     - 450
     - 2
     - 0
     - 13 s
     - rise_transition, A to Y, +1.54 ps (2.09 ps)
     - 0.0878 ns, 2.21 fF
   * - sky130_fd_sc_hdll__nand2_1, variant r70f30
     - A 1, B 1
     - 8 × 8, 8 × 8
     - 900
     - 2
     - 0
     - 44 s
     - rise_transition, A to Y, +1.77 ps (2.17 ps)
     - 0.0878 ns, 2.15 fF
   * - sky130_fd_sc_hdll__buf_1, variant r70f30
     - A 1
     - 8 × 8
     - 450
     - 2
     - 0
     - 18 s
     - cell_fall, A to X, −2.33 ps (7.57 ps)
     - 0.202 ns, 2 fF
   * - sg13g2_inv_4, variant r70f30
     - A 1
     - 10 × 11
     - 960
     - 5
     - 0
     - 18 s
     - cell_rise, A to Y, −3.62 ps (4.43 ps)
     - 0.485 ns, 5.34 fF
   * - sg13g2_nand2_1, variant r70f30
     - A 1, B 1
     - 9 × 10, 10 × 10
     - 1,584
     - 4
     - 0
     - 67 s
     - rise_transition, A to Y, +1.58 ps (2.23 ps)
     - 0.0695 ns, 7.74 fF
   * - sg13g2_buf_1, variant r70f30
     - A 1
     - 8 × 9
     - 540
     - 3
     - 0
     - 23 s
     - rise_transition, A to X, +2.82 ps (3.41 ps)
     - 0.641 ns, 12.2 fF

The twelve kit cells took 17,226 transients (8,613 points, as in the first release) and 1,432 s of ngspice CPU, the six hd and hdll variant cells 4,734 transients and 220 s, and the three sg13g2 variant cells 3,084 transients and 108 s. The hd variant cells take no retry pass, where the first release needed 5 to 11 each (review W11). In the same run the capacitance checks passed with the figures of the section "Tables and capacitance" and the mapping check with the cell counts of the mapping table. The ring figures of the section "Chains and rings" are those of the clean-clone run of commit 2b36247, with the SPEF wires, where the ring check took 32.0 s of ngspice CPU in lap decks and closed rings. The chain, net and SDF figures of the sections "Threshold extension", "Chains and rings" and "SDF and Verilog" are those of the local build of commit b209262, whose libraries are byte for byte the committed samples and whose rings give the same periods.
