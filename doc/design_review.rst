Design review
=============

The first review of the plan, before any code was written, found R1 to R13, and each was fixed in the plan.
The table below keeps each of them with the test or run that now covers it, and says which ones the nominal
flow of the first three cells (sg13g2_nand2b_2, sg13g2_buf_8, sg13g2_xnor2_1) builds.
A finding whose part is not built yet stands on signoff/pending until that part lands.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 6 26 20 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - built
   * - R1
     - Internal energy from VDD alone put short-circuit charge on the wrong edge: sg13g2_nand2b_2 B at
       (0.0186 ns, 1 fF) gave -0.96 and 7.50 fJ, and five arcs gave a 49 % median against the kit.
     - high
     - Internal and hidden energy are the mean of the VDD and VSS rail energies, each less its own load
       charge and leakage.
     - ``items compare --against kit``; tests/test_energy_spice.py (rise plus fall of the mean equals the
       VDD-only sum within 0.1 fJ)
     - yes
   * - R2
     - A floating stack node kept the voltage of the previous slot, so the hidden energy of
       sg13g2_a221oi_1 A1 moved by 0.7 fJ with the slot order.
     - high
     - Every event is preconditioned by one unmeasured edge pair, in the cell and direct decks alike.
     - tests/test_energy_spice.py (swapping two slots moves no energy by more than 0.05 fJ)
     - yes
   * - R3
     - The load share computed as C times the swing carried another integration error than the supply
       charge (sg13g2_buf_8 at 0.3294 ns and 0.5184 pF gave 27.3, 35.5 and 1.0 fJ at 2, 50 and 100 ps).
     - high
     - The load charge is measured through a 0 V source. Nominal and direct steps are limited to 50 ps,
       and to 100 ps since the solver benchmark (manual, Solver settings).
     - tests/test_energy_spice.py (halving the step moves the buf_8 middle-point energy by less than 1 %)
     - yes
   * - R4
     - Per-row statistical gates fail a correct flow in most runs.
     - high
     - Replay at a family-wise level of 0.003/R with a fixed seed; methods gated by class median.
     - tests/test_replay.py (two sample sets of one generator pass and every sigma scaled by 1.5 fails at the
       CI sample's 70 rows; one row just inside and just past its interval on both sides); the methods part is
       not built (own:methods:*)
     - replay of brute
   * - R5
     - A disabled sg13g2_ebufn_2 output floats and moves by several hundred millivolts.
     - high
     - Z is held through a switch and judged still by the charge in the holding source; the charge rule was
       changed when built (H1 below).
     - tests/test_three_state_spice.py; the inverted-``when`` fault on sg13g2_ebufn_2 in signoff/items.toml
     - yes
   * - R6
     - One failure stopped ``make test`` before ``signoff run``.
     - high
     - Every stage runs after a failure; ``items lib`` leaves out listed cells; own checks honour listed
       rows; accuracy gates ignore the list.
     - tests/stages.sh; tests/test_pending.py (listed, unlisted and stale rows); ``items pending`` in CI
       refuses an accuracy row
     - yes
   * - R7
     - The bpv backward step without cross terms recovered every sigma 16 % low.
     - medium
     - Bounded least squares with the file's correlations.
     - tests/test_bpv.py (a synthetic model with equal and opposite threshold and mobility sensitivities is
       recovered within 1 % with the correlations and misses by more than 10 % without them); the
       bpv_correlations fault of signoff/items.toml
     - yes
   * - R8
     - The cache key left out the compiled PSP model and the included kit netlist.
     - medium
     - The key hashes every included and loaded file and the ngspice version; entries are checked on
       reading.
     - tests/test_runner.py (a changed include misses the cache; a damaged entry is simulated again)
     - yes
   * - R9
     - The CI budget did not hold at an accurate step.
     - high
     - Monte Carlo decks use step control; hidden events run on the slew axis only.
     - build/report.md prints each stage's time with the core count; the nominal part is built
     - partly
   * - R10
     - The round trip cannot see mobility and width at n = 200.
     - high
     - Moment-matched samples; expected errors computed first.
     - ``items check round-trip --plan`` prints the expected error of each constant before the round-trip
       runs, and ``items check round-trip`` the measured one; an unobservable constant stands as
       ``own:round_trip:RUN/CONSTANT/observable`` (tests/test_bpv.py)
     - yes
   * - R11
     - The 0.01 correlation check alone misses a transposed eigenvector matrix.
     - medium
     - An exact covariance check; realistic correlations.
     - ``items check sigma-space`` (covariance and correlation rows); the two pca_transposed faults of
       signoff/items.toml
     - yes
   * - R12
     - ABC refused a two-cell library, and its default script fails without an inverter.
     - high
     - Three cells in the first library; ABC maps onto generic gates that become cells (F3).
     - ``items check paths`` in CI
     - yes
   * - R13
     - The kit's 7 by 7 index is too coarse for 5 % between points.
     - high
     - Every slew interval is split at its midpoint; points are added where a check shows the need.
     - signoff's arcs check in CI; ``items compare --against direct`` (see F4 below)
     - yes

Findings while building the nominal flow
----------------------------------------

Each of these was found by a run of this flow on the kit, and is fixed in the design as the project builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 6 29 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - At ngspice's default tolerances a 50 ps ceiling leaves the fastest edges under-resolved.
       sg13g2_nand2b_2 at (0.0186 ns, 1 fF) gave an A_N to Y transition of 29.2 ps against 18.5 ps at a
       0.5 ps ceiling, and delays up to 3.5 ps off.
     - high
     - Nominal and direct decks set ``reltol=1e-5 trtol=0.5`` besides the 50 ps ceiling. Over four points
       of that cell the worst transition error fell to 0.53 %, the worst delay error to 0.16 ps and the
       worst energy error to 0.018 fJ, for about 1.5 times the run time (a probe of four grid points
       against a 0.5 ps ceiling, run while the flow was built and not kept in the repository).
     - tests/test_energy_spice.py (at the first grid point of sg13g2_nand2b_2 A_N, the nominal settings
       agree with a 1 ps ceiling within 2 % in transition and 0.5 ps in delay, and the default tolerances
       miss by more than 10 %); signoff's arcs check at grid points in CI
   * - F2
     - ``signoff run`` stops with SIGNOFF ERROR on a pending row such as ``items:sample:monte_carlo``,
       because it takes every row under the configuration's name as one of its own checks.
     - high
     - The project's own rows use the name ``own`` (``own:CHECK:ITEM``), and signoff's rows keep
       ``items``. The accuracy-gate guard looks at the check part whatever the name.
     - ``signoff run`` in CI reads the list; tests/test_pending.py
   * - F3
     - ABC's mapping onto the inverter-free library left wires where inverters belong; the netlist differed
       from the RTL.
     - medium
     - ABC maps onto generic gates that yosys/cells_map.v makes cells; a SAT proof against the RTL gates it.
     - ``items check paths``
   * - F4
     - The first load interval of the kit's index spans a factor of 23 to 187 and bends most.
       signoff's between-point check found sg13g2_xnor2_1 B to Y fall delay 9.6 % low at 796.4 ps and
       12.2 fF, then 5.9 % low at 6.6 fF once 12.2 fF was added. The direct check found the
       sg13g2_buf_8 energy 6.0 % high at 2.174 ns and 13.7 fF. A probe of sg13g2_nand2b_2 B to Y at
       2.5074 ns, run at five loads while the flow was built and not kept in the repository, put the fall
       delay at 23.9 fF 11 % above the straight line between 1 and 46.8 fF.
     - high
     - The first load interval of every cell is split into four geometric steps from the start.
       data/grid.toml holds any further point with the check that showed the need.
     - signoff's arcs check (between points) and ``items compare --against direct`` in CI
   * - F5
     - The kit has no hidden-power table for sg13g2_nand2b_2 B while A_N is high, so the kit comparison
       failed for want of a counterpart.
     - low
     - A hidden table that the kit lacks is printed as not compared. An output or timing table without a
       kit counterpart still fails.
     - tests/test_compare_kit.py

Cases from the second review of the plan
----------------------------------------

Three cases were raised by reading the plan. All three hold for the plan. Their rules are written into the
manual (doc/manual.rst, Mismatch); C1 and C3 are built with the brute method and C2 with the bpv round trip.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - case
     - finding
     - state
   * - C1
     - The area and gradient constants describe the difference of a pair of devices, so each device must be
       drawn with the area constant over the square root of 2 W L, or every sigma is 1.41 times too large.
     - built: items/draws.py takes the area constant over the square root of 2 W L (tests/test_draws.py,
       6.8 mV for one device and 9.7 mV for the difference of two at 3 mV µm, 0.74 µm by 0.13 µm, and the
       pair difference of drawn devices against A over the square root of W L)
   * - C2
     - Sensitivities fitted on the same moment-matched runs that are inverted make the round trip recover
       the injected constants whatever the sensitivities' errors.
     - built: ``items check round-trip`` fits its sensitivities on the brute runs and reads only the row
       sigmas of the round-trip runs (tests/test_bpv.py, round-trip runs that answer with 1.3 times the brute
       sensitivities recover constants 1.3 times too large, and their offsets are never read; the
       round_trip_reuse fault of signoff/items.toml)
   * - C3
     - Step-control error differs between Monte Carlo samples and adds to the sigma.
     - built: ``items sample --run ci`` runs the first 20 draws at the nominal ceiling and at 200 ps and
       400 ps, and keeps the longest ceiling whose scatter stays within 10 % of every row's sigma
       (tests/test_monte_carlo.py, just inside and just past the limit); it kept 100 ps (manual, Step
       scatter)

Review of the changed design
----------------------------

After F1 to F5 were built, a fresh review took the issues, the plan and the changed design (doc/manual.rst and
the findings above) and worked concrete cases through the code, with ngspice runs of its own outside the
repository. It raised ten findings. The figures in this table are that review's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - state and cover
   * - V1
     - The 10 % still guard refuses a correct sg13g2_a221oi_1: at 0.0186 ns and 1 fF the B1 edges couple
       127.7 mV into Y (four events over 120 mV), on the kit subcircuit and at a 1 ps step alike, while the
       net charge through the load is 0.1 to 0.2 aC against 120 aC for a 10 % move.
     - high
     - Judge a hidden event still by the net charge through the load and the output's end level, and print
       the peak as a figure. The inverted-``when`` fault moves 1200 aC and stays caught.
     - built (tests/test_measure.py at the limit, tests/test_energy_spice.py with a coupled step and a
       returning glitch); ``items sample`` prints the largest move, 127.8 mV on sg13g2_a221oi_1 B1 rise when
       ``!A1&A2&!B2&!C1``, and signoff's faults check still catches the inverted ``when``
   * - V2
     - The Monte Carlo settings of the plan (1 ns ceiling, default tolerances) put step error into the
       sigmas: on sg13g2_nand2b_2, 12 draws gave energy sigmas of 0.066 to 0.145 fJ against 0.033 to
       0.039 fJ at accurate settings, and a B fall transition sigma of 1.75 ps against 0.07 ps.
     - high
     - Monte Carlo decks carry the tolerances of F1; the step-scatter check of C3 covers delay and
       transition as well as energy; the Monte Carlo budget is planned again (sg13g2_a221oi_1 alone takes
       about 45 min for 800 samples on 2 cores at these settings).
     - built: Monte Carlo decks carry ``NOMINAL_OPTIONS`` and the step-scatter check covers every row,
       delay and transition included; the brute run of the CI sample is timed in the report
   * - V3
     - The nominal stage will not hold its budget with sg13g2_a221oi_1: its output deck alone took 804 s
       on one core, and sg13g2_mux2_1's 312 s.
     - high
     - Split a cell's output events into one deck for each input pin, each deck still stepping through every
       grid point in one session.
     - built (items/sample.py, one deck per kind and input pin; the runner starts the decks with the most
       measurements first, tests/test_runner.py). The five cells took 612.7 s on 2 cores against a budget of
       720 s (clean clone at dc4b0e3). With sg13g2_ebufn_2 the stage took 946.2 s (clean clone at
       d0ede02), then 534.4 s at 91cc692 and 512.9 s at the benchmark's solver settings (clean clones at
       36b0632, both while other jobs used the remaining six cores; doc/samples/report_typ_2cores.md). The
       direct check took 187.2 s against its 180 s budget in the clean clone at e937d6a, so
       ``own:budget:typ_2cores`` stands on the pending list
   * - V4
     - The kit has no hidden-power table for sg13g2_a221oi_1 at all, and none for mux2_1 A0 and A1, so the
       hidden classes of the kit comparison would rest on 3 of 67 groups.
     - medium
     - The comparison prints compared and total tables for every class. The direct check covers every
       hidden group on the kit's own subcircuit.
     - built (tests/test_compare_kit.py). A class that has events but none compared fails the run. A cell is
       judged on the classes that the kit can total and names the others (sg13g2_a221oi_1 has no hidden group
       in the kit, 0 of 59 hidden events per edge). A gate on the compared share needs a limit that the
       specification does not give
   * - V5
     - The pin capacitance was the mean over every event of the pin, so hidden side states pulled it
       down (sg13g2_a221oi_1 B1 2.70 fF against 3.60 fF on its switching edges).
     - medium
     - The capacitance is the mean over the pin's output events. The charge over the whole slot stays, because
       it is the charge that a driver delivers: for sg13g2_buf_8 A the charge during the ramp alone reaches
       the whole-slot value (9.69 fF) from a slew of 0.3294 ns.
     - built (tests/test_characterise_helpers.py)
   * - V6
     - The direct deck still held the wrapper definition of the cell, and was right only because ngspice keeps
       the first of two definitions.
     - medium
     - The direct deck defines no subcircuit of its own, and a run that prints a redefinition fails.
     - built (tests/test_energy_spice.py, tests/test_runner.py)
   * - V7
     - A pending row ``items:*`` or ``own:kit*:median`` passed the accuracy-row guard.
     - medium
     - The guard matches the row's check part as a pattern against every accuracy gate.
     - built (tests/test_pending.py)
   * - V8
     - data/grid.toml accepted a misspelt table or cell, an empty reason, a value given as text, and two
       points equal at six digits.
     - medium
     - The reader refuses each of them.
     - built (tests/test_characterise_helpers.py)
   * - V9
     - After the first-load split the off-grid check no longer looked inside the new sub-intervals (largest
       error found there 1.9 %).
     - low
     - The direct check adds the midpoints of every sub-interval of the split first load interval.
     - built (tests/test_direct_helpers.py, ``items compare --against direct``)
   * - V10
     - The report did not name the first-load split; the measurement file lost the kit's own index, which the
       Monte Carlo sigma point needs; a three-state level in the still guard would raise a TypeError.
     - low
     - The report names the split; the file keeps ``kit_slews`` and ``kit_loads``; the three-state case
       comes with sg13g2_ebufn_2.
     - built, except the three-state case (items:liberty:sg13g2_ebufn_2/typ/present)

Repairs after the first library
--------------------------------

A review of the first library by runs and by reading the code raised seven items (I1 to I7), and the runs that
brought sg13g2_mux2_1 and sg13g2_a221oi_1 into the library raised P1.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - state and cover
   * - I1
     - A row ``items:liberty:sg13g2_xnor2_1/typ/present  left out for now`` appended to signoff/pending let
       ``items pending`` exit 0 and ``items lib`` write a library without sg13g2_xnor2_1, although its deck
       template and measurement file exist, so signoff excused the cell and the kit, direct and path checks
       never judged it.
     - high
     - ``items lib`` also writes build/items_typ_all.lib with the left-out cells, and the kit and direct checks
       run on it, write per-cell verdicts and keep a left-out cell out of their gates. A present row of a cell
       with a deck template gives its measured miss and run (``miss: CHECK FIGURE (run: COMMAND at commit
       HASH)``). ``items pending`` refuses it without one, fails it when a verdict is missing or a named check
       now passes, and fails it as stale when both checks pass the cell.
     - built (tests/test_pending.py: a row without a miss, a garbled miss, a left-out cell that misses, a
       left-out cell that passes, a missing verdict file; tests/test_left_out.py; tests/test_compare_kit.py,
       a left-out cell out of the class medians)
   * - I2
     - The kit comparison matched tables, but the kit puts part of an event's energy on the input pin
       (sg13g2_nand2b_2 A_N has a group with no ``when`` beside its ``!B`` group, as do sg13g2_mux2_1 S and
       both inputs of sg13g2_ebufn_2). At 18.6 ps and 1 fF the A_N to Y rise table was 11.3 fJ against the
       kit's 3.8 fJ, while the event totals are 11.3 and 10.4 fJ.
     - medium
     - Each event is compared as a total by the default-group rule of Liberty in its side state: the output
       group whose ``when`` holds, else the one without, plus the related pin's group chosen the same way. A
       hidden event takes the input pin's group. Class medians of the event totals are gated, and the
       table-to-table medians are printed beside them.
     - built (tests/test_compare_kit.py with the hand-written pair tests/cases/liberty/events_ours.lib and
       events_kit.lib, where event medians are under 5 % and table medians over 80 %). On the five-cell
       library, nand2b_2 output rise is 10.2 % by events against 122 % by tables
   * - I3
     - Two tests could not fail on project code: ``test_rc_tolerance_tells_edges_and_factors_apart`` compared
       only its own constants, and ``test_project_grid_reads`` asserted nothing.
     - low
     - The rc test runs the bench again with the capacitors swapped and doubled and checks the measured
       energies. The grid test expects no added point for the built cells and reads one added point from a
       copy of the grid file.
     - built (tests/test_energy_spice.py, ``test_rc_energy_follows_the_capacitors``;
       tests/test_characterise_helpers.py)
   * - I4
     - OpenSTA 3.1.0 weights an output internal_power group by its related pin's toggle rate and the Boolean
       difference, not by its ``when``. One sg13g2_xnor2_1 with A toggling (120 ps, 30 fF) and B held at 1
       gives 6.31 fJ per transition, the mean of A to Y when B (7.73 fJ) and when !B (4.88 fJ), which is 18 %
       low, and 29 % high with B at 0.
     - low
     - The library keeps one group per side state, because each is correct for its event. The manual states
       the limit with this case, and that a held input needs ``set_power_activity -activity 0`` besides
       ``set_case_analysis``.
     - documented (doc/manual.rst, Checks)
   * - I5
     - The energy of a floating internal node depends on the slot length. In sg13g2_xnor2_1, A falling when
       !B at 0.3678 ns and 21.5 fF, net3 creeps up through MN3, and the event gives 3.717, 3.767 and
       3.880 fJ at one, two and ten times the slot.
     - low
     - The manual says where the slot ends and what that means for slow internal nodes. Doubling the slot
       must stay within 0.1 fJ or 0.5 %: it moves the xnor2_1 event by 0.050 fJ and sg13g2_nand2b_2 A_N when
       B by 0.068 fJ.
     - built (tests/test_slot_length_spice.py; a tenfold slot shows that the test can fail)
   * - I6
     - ``items sample --cells nand2b_2`` failed with "subcircuit nand2b_2 not found", although the
       specification's own command line names the cells without the kit's prefix.
     - medium
     - sample and lib resolve each name to the full name or to the one ``sg13g2_`` cell of that name. An
       unknown or ambiguous name exits 2 with its candidates.
     - built (tests/test_cli_names.py)
   * - I7
     - The kit ships six corners, and signoff/pending named none of the five that are not built.
     - medium
     - Rows ``own:corners:slow``, ``fast``, ``typ_1p50``, ``slow_1p35`` and ``fast_1p65`` give each corner's
       cornerMOSlv section, voltage and temperature until signoff/corners.toml signs them off.
     - built (tests/test_pending.py, every unbuilt corner is listed)
   * - P1
     - With sg13g2_a221oi_1 in the path design, the route k, _24_, spread, v was 13.6 % slow in OpenSTA against
       ngspice. OpenSTA took at the a221oi_1 output the 101 ps fall slew of arcs from inputs that case
       analysis holds, where the sensitised arc and ngspice give 54 ps.
     - high
     - The path check disables, for each path, the arcs from the held inputs of every stage, which carry no
       edge in the simulated circuit. The route is then 3.1 % slow.
     - built (tests/test_paths.py with tests/cases/paths/slews.lib, where a held input's slow arc must not
       reach the next stage; ``items check paths`` in CI)

Review of the design with five cells
------------------------------------

After I1 to I7 and P1 were built, a fresh review took the issues, the plan and the changed design (doc/manual.rst,
this table and the code behind them) and worked concrete cases, with runs of its own in a scratch copy. It raised
seven findings. It found no fault in the path check's disabled arcs (P1), because the side vector never toggles a
held input, or in the pairing of the event-total rule (I2), which it followed through build/hist/kit_points.csv.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - state and cover
   * - W1
     - The row ``items:liberty:sg13g2_xnor2_1//typ/present    left out for now`` took sg13g2_xnor2_1 out of the
       library, the kit and direct checks printed it as a passing left-out cell, and ``items pending`` exited 0,
       because the left-out cells and the judged rows were read by two different parses. A key with an extra
       part did the same.
     - high
     - One parse reads both. A liberty row that names ``present`` and is not exactly ``CELL/CORNER/present`` is
       refused when the list is read, so every command fails on it.
     - built (tests/test_pending.py, ``test_read_malformed_present_row_fails`` with four keys)
   * - W2
     - The charge guard let a hidden event through whose output swung to the other rail and came back: a
       full-swing glitch at 1 fF leaves no net charge and ends at its start level.
     - medium
     - A hidden event whose output reaches the output threshold of the header is refused as well, because it
       is a logic event whose energy grows with the load while hidden tables are measured at the smallest load.
       The largest peak of the five cells is 127.8 mV, against 600 mV.
     - built (tests/test_measure.py at the threshold in both directions; tests/test_energy_spice.py with a 90 %
       coupled glitch that a 3 kΩ hold pulls back)
   * - W3
     - A present row was accepted on a kit verdict that was an error of the comparison, not a measurement, and
       with a figure and a commit (0000000) that nothing checked.
     - medium
     - A verdict is ``pass``, ``miss`` or ``error``, and a row stands only on a ``miss``. The row's figure must be
       one of the parts of the figure that the check printed, word for word, and a commit must be one of this
       repository.
     - built (tests/test_verdicts.py; tests/test_pending.py: a check error, three figures the check did not
       print, an unknown commit)
   * - W4
     - The manual said that sg13g2_a221oi_1 fails its kit verdict, while the code judged a cell on the classes
       the kit can total and passed it.
     - low
     - The manual gives the rule that the code has.
     - doc/manual.rst, Checks
   * - W5
     - No check printed the timing of a left-out cell: the kit check kept it out of its timing table, the
       direct check covers energy alone, and the path check and signoff run on the library.
     - low
     - The kit check prints the timing medians of each cell beside its verdict.
     - ``items compare --against kit`` output; not gated, because the specification gives the kit timing no
       limit
   * - W6
     - A library cell whose own kit verdict missed was printed as FAIL while the kit check passed, so a left-out
       cell seemed held to a stricter rule than a cell in the library.
     - low
     - Per-cell verdicts are printed under a line that says they are not gated and why; the gate stays the
       class median over the library's cells.
     - ``items compare --against kit`` output; doc/manual.rst, Checks
   * - W7
     - One deck per pin still leaves the sg13g2_a221oi_1 C1 output deck with 43 % of the cell's output
       measurements (9 of its 21 side states), so on many cores that deck alone sets the stage time.
     - low
     - Not mended: on 2 cores the nominal stage of the five cells took 612.7 s against its 720 s budget, and
       the runner starts that deck first. With sg13g2_ebufn_2 the stage took 946.2 s at d0ede02 and
       512.9 s at 36b0632, the second with the benchmark's solver settings; a split by side state is not
       built.
     - doc/samples/report_typ_2cores.md

Findings while building the three-state cell
--------------------------------------------

Each of these was found by a run of the flow or of a hand deck on sg13g2_ebufn_2 while the cell was built. The
figures are from runs of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The planned rule for a held output, the charge through the holder per edge under the charge that moves
       the unheld output 10 % of vdd, refuses every A edge of a disabled sg13g2_ebufn_2. Each edge pushes 3 fC
       to 3.7 fC through the holder (the channel charge of MN2 and MP3), and the opposite edge takes it back (net
       0.09 fC over the pair). Held to the output threshold instead, the A rise at 1.89 ns with the bus at vdd
       was refused at the smallest load of the whole-net index (6.21 fF): 3.74 fC, a 0.602 V move against 0.600 V.
       An edge that drives Z against the holder carries 250 fC to 420 fC.
     - high
     - Each slot's holder charge, over the load plus the output's own capacitance, must stay short of a full
       swing, and the net charge of the measured rise and fall must stay under 10 % of that capacitance times
       vdd. The largest per-edge move, 605.5 mV, is printed by ``items sample``. A floating bus that light is
       upset by the cell's own A input, which the manual states.
     - tests/test_measure.py (both limits, both signs, both orders); tests/test_three_state_spice.py (driver
       off passes, driver on is refused, the held charge against a hand deck)
   * - H2
     - Timed by the holder current at a tenth of its start value, the disable delay of Z from 1 jumped from
       66 ps to 49 ps between slews of 77.1 ps and 96.6 ps, because the coupling of TE_B through the output
       devices adds up to 17 % of the start current during the ramp.
     - medium
     - The delay is timed to half of the start current. It is negative at slow slews for Z from 1 (-425 ps at
       2.51 ns), because the pull-up is gated by TE_B itself. Five slews were added where it bends.
     - ``items compare --against direct``; the offset dependence is T3 below
   * - H3
     - signoff notes "entry types that are not simulated: three_state_disable", so no signoff check judges the
       disable delay.
     - medium
     - The direct check times the disable delay at the off-grid points against signoff's own bound of 5 % or
       2 ps, and ``own:disable_timing:sg13g2_ebufn_2/typ`` stands on the pending list with a reason that starts
       with ``tool:``.
     - tests/test_direct_helpers.py; ``items compare --against direct``
   * - H4
     - Read as applying to both edges, the kit's Z tables for TE_B would give a disable up to 156 fJ at the
       largest load.
     - medium
     - The kit's output tables count on the enable alone. The kit's TE_B pin rise_power follows the library's
       disable energy within 0.3 fJ over slew, dip below zero included.
     - tests/test_compare_kit.py; doc/manual.rst, Checks
   * - H5
     - The kit gate is a relative median, and the kit's disable energies of sg13g2_ebufn_2 cross zero (-0.05 fJ
       and -0.06 fJ at 96.6 ps and 174 ps). The library agrees within 0.3 fJ at every kit slew and within 10 %
       from 0.64 ns, yet the three-state disable median is 63.72 %. With the output's own capacitance taken off
       the energy (T1 below), the enable median is 45.58 % and the cell's own output classes 49.51 % and
       47.98 %; before that, with the enable energy on Z, the enable median was 21.80 % and the cell's output
       classes were within the limit.
     - high
     - No gate is eased. sg13g2_ebufn_2 is left out of the typ library and stands on the pending list with its
       kit miss; it stays in the ``_all`` library that the kit and direct checks read, and passes the direct
       check. A relative median over a class whose reference crosses zero cannot hold; the limit of
       spec/limits.toml is the specification's, and an absolute floor for such a class would be its owner's
       decision.
     - ``items compare --against kit``; ``items pending``
   * - H6
     - signoff's arcs check loads a three-state output with the table's load as an outside capacitor on top of
       the cell's own, while OpenSTA adds the written capacitance of the output to the outside load. With the
       whole-net index, 12 of 339 arcs items failed, all of them on Z (the enable fall at 7.83 fF: 79.47 ps in
       the table, 92.44 ps from signoff, in ``make test`` with the cell in the library, and the energy of A when !TE_B, 9.856 fJ against 18.51 fJ counted with
       the outside load alone).
     - high
     - The index stays the whole net, as OpenSTA and the kit's own index read it. The direct check times every
       arc into Z at that convention, and ``own:load_convention:sg13g2_ebufn_2/typ`` stands on the pending list
       with a reason that starts with ``tool:``.
     - tests/test_opensta_load.py; ``items compare --against direct`` (180 delays and transitions)

Review of the three-state design
--------------------------------

After H1 to H4 were built, a fresh review took the issue, the plan and the changed design (doc/manual.rst and the
code behind it) and worked concrete cases, with ngspice decks of its own, cuts of the rendered decks and runs of
OpenSTA 3.1.0 on the written library and the kit's. It raised eleven findings. It found sound the timing senses
and the table that OpenSTA reads for each transition of the enable and disable arcs, the conversion of holder
charge to the unheld swing (315 mV and 322 mV predicted against 0.32 V unheld), the guard on the first kit point
of sg13g2_ebufn_4, sg13g2_ebufn_8, sg13g2_einvn_2 and sg13g2_einvn_8, and the slot timing at the largest load.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - OpenSTA adds the written capacitance of Z to the load, so with the decks loading Z with the index the A
       to Z delay at the smallest load came out 21 % slow in OpenSTA, and its switching power counted the
       output's own charge a second time.
     - high
     - The index is the whole net: the kit's outside loads plus the measured capacitance, and the decks load Z
       with the index less it. The charge of that capacitance is taken off the supplying rail of every edge
       that moves Z. signoff reads the other convention (H6).
     - tests/test_opensta_load.py; tests/test_measure.py; tests/test_characterise_helpers.py
   * - T2
     - The disable transition, a current fall time, reached 1.25 ns at a 2.51 ns enable slew, and OpenSTA
       merged it into the slew of Z on the data path, slowing it by 108 %.
     - high
     - A released output makes no transition: the disable slot refuses an output that reaches a slew
       threshold after its driver lets go. OpenSTA warns on a timing group without transition tables, and a 0
       made a min path short (U3), so they hold the smaller of the data and enable transitions.
     - tests/test_measure.py (check_released at both levels, past each threshold)
   * - T3
     - The disable delay depends on the holder offset: -341.9 ps at 5 % of vdd and -551.0 ps at 20 % (Z from 1,
       2.51 ns, 6.2 fF).
     - high
     - Not mended: a definition free of the fixture is not built. The case stands as a strict xfail and the
       row ``own:disable_offset:sg13g2_ebufn_2/typ``.
     - tests/test_three_state_spice.py (listed xfail)
   * - T4
     - OpenSTA counts no enable or disable energy from groups on Z, because it weights them by the toggles of
       Z.
     - high
     - The energy is an internal_power group on TE_B per side state, the enable on the enabling edge and the
       disable on the other, over slew at the smallest load; the direct check holds it to the energy at every
       load (114 points, none outside 0.5 fJ).
     - tests/test_liberty.py; ``items compare --against direct``
   * - T5
     - Pooled over both side states, the enable class hid a 69.9 % median for Z to 0, set against a kit table
       that grows 0.257 fJ per fF.
     - medium
     - The kit's output table is read at its smallest load only, where the library's group is measured; the
       class is still the specification's pool, and it misses (H5).
     - tests/test_compare_kit.py
   * - T6
     - The capacitance of Z was taken from a precharge that started off the rail and divided by vdd, 7 % to 9 %
       high, and its rise and fall values were tied to the level of A.
     - medium
     - A deck of its own sweeps Z twice in every releasing vector and measures the second cycle over the
       measured swing; the largest value is written once (5.214 fF; 4.44 fF with A low).
     - tests/test_three_state_spice.py (both levels of A against a hand deck); tests/test_characterise_helpers.py
   * - T7
     - The hidden energy depends on the level of the bus, which a ``when`` can't name: 0.53 fJ (13 %) between a
       bus at vss and at vdd.
     - medium
     - The hidden decks of a released output run at both levels, the table holds the mean, and ``items sample``
       prints the largest change (0.560 fJ).
     - tests/test_characterise_helpers.py (combine_held in both orders)
   * - T8
     - The guard could not see a pull toward the held level, and passed a partial enable that takes a floating
       Z to 0.616 V.
     - medium
     - The guard runs at both bus levels (T7), and the whole-net smallest load makes a 5.71 fC partial enable a
       0.92 V move. A per-slot 10 % limit was not taken (H1).
     - the hidden decks at vss and vdd
   * - T9
     - The guard was judged at 5.5 fF, not at the smallest load that the library allows.
     - medium
     - The first point of the whole-net index is 1 fF outside the cell, as in the kit's index, and the guard is
       judged there. No per-edge limit is written in spec/limits.toml, which is locked.
     - ``items sample``
   * - T10
     - The manual did not say how OpenSTA prices A edges while Z is released.
     - low
     - Measured again in the second review (U2) and stated in the manual.
     - ``own:power_reading:sg13g2_ebufn_2/typ``
   * - T11
     - The holder level stepped in the same picosecond as the switch closed, so the source was 25 % short of its
       level when it met Z.
     - low
     - The level moves 1 ps before the switch closes.
     - tests/test_decks.py

Second review of the three-state design
---------------------------------------

After T1 to T11, the cell was left out on its kit miss (H5), and a second fresh review took the issue, the plan,
the manual, this table and the pending list, with runs of OpenSTA 3.1.0 on the ``_all`` library and ngspice decks
on the kit's subcircuit. It raised six findings. It found sound the TE_B groups with their ``when`` (OpenSTA reads
them, 3.89 fJ per transition, the mean of the group's rise and fall), the charge taken off the data edges (OpenSTA
adds back 4.474 fJ per Z transition, half of 6.214 fF times vdd squared), the guard against the planted fault (at
least 29 times a full swing at both ends of the slew axis), the mean over the two bus levels, the whole-net index
with the first load 1 fF outside, and the three rows that name the cell.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - OpenSTA counts no switching of a three-state bus that an enable moves (0 W for two sg13g2_ebufn_2 on one
       net with TE_B toggling), while every enable had the whole net's charge taken off; and with A at the level
       the bus holds, a TE_B cycle draws 5.79 fJ in ngspice against 7.79 fJ from the groups.
     - high
     - Not mended in the library: the groups keep the enable measured from the other rail, as the plan asks.
       The manual states both limits and the annotation that removes the first.
     - ``own:power_reading:sg13g2_ebufn_2/typ``; doc/manual.rst, Checks
   * - U2
     - With TE_B held high, OpenSTA prices an A edge at 13.30 fJ against the hidden group's 4.19 fJ.
     - medium
     - Stated in the manual; the direct check of the hidden group stands in.
     - ``own:power_reading:sg13g2_ebufn_2/typ``
   * - U3
     - Disable transitions of 0 gave Z a min slew of 0 in OpenSTA, and a min path through a following
       sg13g2_buf_8 came out 18 % short (448 ps against 548 ps).
     - medium
     - The disable transition is the smaller of the data and enable transitions of the same edge at each point,
       which moves neither merge.
     - tests/test_characterise_helpers.py (in both orders, and without a driving arc)
   * - U4
     - The kit comparison read the library at the kit's index values, although the kit's whole-net index holds
       its own capacitance of each edge (4.4993 fF rise, 7.40361 fF fall): the A to Z fall transition was read
       33 % high at the kit's first point.
     - medium
     - Each kit load of a three-state output is taken to its outside load with the table's edge and read at
       that load plus the library's capacitance. The cell's kit medians did not move past the second decimal,
       except output fall (47.98 % to 47.99 %).
     - tests/test_compare_kit.py
   * - U5
     - The row for the disable arcs named 72 points and a disable transition, where the direct check compares 36
       delays.
     - low
     - The row gives 36 delays and says what the transition tables hold.
     - signoff/pending
   * - U6
     - Several figures disagreed with their runs: the enable fall of H6 (7.73 fF, 92.21 ps in the row against
       7.83 fF, 92.44 ps in the run), the planted fault (253 fC against 215.98 fC), the own capacitance in a comment
       (5.196 fF against 5.214 fF), and a docstring that described a tenth of the current.
     - low
     - Each figure is taken from the run named beside it.
     - signoff/pending, doc/manual.rst, data/grid.toml, items/measure.py

Review of the solver settings
-----------------------------

A fresh review was given the issue, the architecture and the changed design at 36b0632 (the manual's Solver
settings, items/bench.py, data/bench.toml, doc/samples/bench_typ.md and the two changed tests). It ran the
chosen setting, the earlier one and the reference on points outside the benchmark's subset (sg13g2_a221oi_1 and
sg13g2_mux2_1 output and hidden decks, sg13g2_ebufn_2 three-state points at middle slews and loads), whole output
decks of sg13g2_nand2b_2 and sg13g2_xnor2_1 with their process times, and the rc decks of the still guard. It
found sound the mux2_1 points (worst 0.57 of a bound), the ebufn_2 middle points (0.53), the peaks of the rc
glitches at 100 ps (within 0.0002 vdd of 1 ps) and the iteration counts across ``reset``. It raised five
findings, and a sixth came from mending the first.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The reference stopped with a time step too small on sg13g2_a221oi_1, the cell with 160 of the 210
       events: at 5 of 9 output points and 4 of 5 hidden slews (near 0.3 µs into decks that held every pair of
       the kind), so the setting was never scored on that cell.
     - high
     - The benchmark runs one input pin to a transient, as items sample does, in the reference and every
       setting alike, and sg13g2_a221oi_1 output and hidden points and sg13g2_mux2_1 output points join the
       subset. A failed reference run fails the benchmark.
     - doc/samples/bench_typ.md (the run of ae3afb6 scores both cells)
   * - S2
     - The choice followed CPU noise: with the committed rows, the 100 ps setting won only because its ratio
       0.842 lay inside the band edge 0.844, and at 0.917, one of the ratios the manual quotes, the 150 ps
       setting would have won.
     - medium
     - The choice ranks on Newton iterations, which repeat exactly, and CPU time is reported beside them.
     - tests/test_bench.py (choice in both orders, just inside and just past the band)
   * - S3
     - The cost overstated what CI saves: ``rusage trantime`` leaves out start-up, parsing and measurement,
       and whole output decks gave iteration ratios of 0.867 (nand2b_2) and 0.898 (xnor2_1) against the
       subset's 0.835, and CPU ratios of about 0.91 to 0.97.
     - medium
     - CPU time is the user and system time of each ngspice process (``os.wait4``), checked to hold the
       transient analysis time, and the settings run as items sample runs them. The 2-core stage times before
       and after stand in doc/samples/report_typ_2cores.md.
     - tests/test_bench.py (process time against the operating system's count for all children, and against
       the analysis time)
   * - S4
     - The architecture still gives ``reltol=1e-5 trtol=0.5`` with a 50 ps ceiling, a 1.47 speed-up and stage
       budgets built on it, and the step-scatter check ``at the 50 ps ceiling``.
     - low
     - The manual (Solver settings) gives the settings as built; the architecture lies outside the
       repository and is not edited, so the difference stands on the pending list. The step-scatter row names
       the nominal ceiling.
     - ``own:design:solver_settings``
   * - S5
     - Pin capacitance is written to the library but was not scored: mux2_1 A1 rise when !A0&S was 1.22 % off
       at the chosen setting (3.567 against 3.524 fF).
     - low
     - The benchmark scores the capacitance where the library takes it, at the first grid point of output and
       three-state events, against 0.5 % or 0.07 fF (the energy's 0.1 fJ over vdd squared).
     - tests/test_bench.py (bounds just inside and past, and no capacitance from hidden decks)
   * - S6
     - With the reference one pair to a transient (the first mend of S1), every setting scored 1.39 in
       energy: the sg13g2_a221oi_1 B1 and B2 hidden falls when A1&A2&C1 are -0.347 fJ with their pair alone
       and -0.505 fJ in the pin's deck (0.0576 ns), so an internal node keeps a state that the preconditioning
       pair does not set.
     - medium
     - The node is net1 and net3, which no B edge drives when A1, A2 and C1 are high. Every hidden pair now
       enters its side state from the opposite one in a conditioning slot (manual, Decks), and every charge is
       read from the running trapezoid integral, because ``meas integ`` left 0.074 fJ at 0.0186 ns by its
       Simpson rule (manual, Measurements). Every hidden event of the cell then agrees with its pair alone
       within 0.0012 fJ at every slew. The benchmark runs the reference in the same decks as the settings.
     - tests/test_energy_spice.py (every hidden event of the cell at three slews within 0.05 fJ)

Review repairs after the six-cell library
-----------------------------------------

The plan was changed after the six-cell library: the kit comparison converts the energy of an edge that moves a
three-state output to the kit's definition, a cell is written whole or not at all, sg13g2_ebufn_2 stays out on
a row that names signoff's load convention, rows that only ``make release`` judges carry its name, and the Monte
Carlo CI sample takes sg13g2_xnor2_1 in place of sg13g2_mux2_1. The review of that change (G1 to G5) is kept
here with the part of this repository that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - With its converted kit medians passing, sg13g2_ebufn_2 would be written, and signoff's arcs check then
       fails its Z items, because it loads Z with the table's load outside the cell's own capacitance. A run
       with the cell in the library at 74157f9 failed 12 of 339 items, all on Z (the TE_B to Z rise at 2341 ps
       and 15.45 fF: 68.09 ps in the table, 155.6 ps in signoff's ngspice), and the A to Z energy by a factor of
       1.88 (9.851 against 18.51 fJ).
     - high
     - The cell stays out on a present row whose reason starts with ``tool:`` and carries those figures and
       the run, then the converted kit medians. ``items pending`` accepts such a row only with figures and a
       run in the tool clause and figures that the kit or direct check printed, and does not find it stale when
       the checks pass. ``own:load_convention`` is folded into it. The direct check times every arc into Z.
     - tests/test_pending.py (tool rows: garbled, unprinted figure, check error, unknown commit, passing
       checks); ``items pending`` and ``signoff run`` in CI
   * - G2
     - Left out alone, the disable ``rise_power`` of the TE_B groups reads as zero in OpenSTA without a warning.
     - high
     - A cell is written whole or not at all. A three-state power entry without one of its tables raised a
       KeyError and is now refused by name, as a hidden or output group without one already was.
     - tests/test_liberty_whole.py (every power group written holds both tables; each missing table refused)
   * - G3
     - Rows of corners or cells that only ``make release`` builds would fail ``items pending`` in CI, which has
       no verdict for them.
     - high
     - Rows under the name ``release`` and ``own:CHECK:release/ITEM`` rows are printed by ``items pending`` as
       judged by ``make release``, take no cell out of the CI library, and still fail as accuracy gates.
       ``CORNER/present`` is read for a known corner. ``make release`` itself is not written, so the unbuilt
       corners stand as ``own:corners:CORNER`` and say so.
     - tests/test_pending.py (release rows read and left to ``make release``, a release accuracy row, an
       unknown corner); the release run's half is not built
   * - G4
     - sg13g2_mux2_1 costs 2.4 core-seconds a Monte Carlo sample, as much as the other CI cells together, so
       800 samples would take the whole 30 min stage.
     - medium
     - The CI sample is sg13g2_nand2b_2, sg13g2_xnor2_1 and sg13g2_ebufn_2 (n = 200, seed 7), in
       data/monte_carlo.toml, which ``sample.monte_carlo_run`` reads with the proof run of spec/limits.toml.
     - tests/test_monte_carlo_run.py (the sample, the proof run, and each garbled entry)
   * - G5
     - The conversion was justified against the kit's Z tables, while the gate compares event totals, which
       add the kit's A group without a ``when``.
     - medium
     - The manual (Checks) states both: the Z tables keep the own charge, and the A group holds the
       disabled-A hidden energy that OpenSTA adds to every A edge. ``items compare --against kit`` adds half of
       vdd squared times the library's own capacitance to every output group of the output and to the enable,
       and to nothing else. On 2026-12-20 the kit's subcircuit gave 17.37 fJ at the kit's first point with only
       the outside load taken off, the kit's Z tables 17.45 fJ, and the converted library 17.36 fJ, while the
       unconverted 9.85 fJ and a conversion on a third edge (21.12 fJ) miss 5 %.
     - tests/test_three_state_spice.py (the second simulation); tests/test_compare_kit.py (which groups are
       converted, by edge capacitance, and the refusals)

Mutants that survived the fast tests
------------------------------------

A random draw of 60 mutants of items/table.py, verdicts.py, pending.py, compare_kit.py, liberty.py, logic.py,
measure.py and direct.py (seed 20261220, against the fast tests at 3d2bf54) left eight survivors, each a real
change of behaviour. Tests were written for each, and each mutant below was applied alone to a copy of the tree
at 26578d9 and made ``pytest -m "not ngspice"`` fail. Where the draw named a behaviour and not the line, the
mutant was written here from the description and first run against 3d2bf54, where it survived.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - mutant
     - failing tests
   * - M1
     - items/direct.py ``direct_jobs``: ``kind == "hidden"`` made ``!=``, so hidden events run at every load
       and the others at the smallest
     - tests/test_direct_helpers.py ``test_direct_jobs_hold_hidden_events_to_the_smallest_load`` and both
       ``compare`` tests
   * - M2
     - items/direct.py ``compare``: the runner handed ``item[2]`` (the pair) instead of ``item[4]`` (the job)
     - ``test_compare_hands_the_runner_jobs``
   * - M3
     - items/direct.py ``compare``: the bus-level mean built from ``previous[:1]`` instead of ``previous[:-1]``
     - ``test_compare_averages_hidden_energy_over_both_bus_levels`` (1.0 fJ at vss and 2.0 fJ at vdd give
       1.5 fJ)
   * - M4
     - items/direct.py ``three_state_points``: ``event.sense == "negative_unate"`` made ``!=``, so the disable
       is judged against the enabling edge's table
     - ``test_three_state_points_take_the_enabling_edge_from_the_sense``, in both senses
   * - M5
     - items/liberty.py ``PREFIXES``: the femto factor 1e-15 made 5e-16 (and, written from the description as
       well, 1e-16)
     - tests/test_liberty.py ``test_scale_reads_the_prefix`` (four femto cases)
   * - M6
     - items/liberty.py ``PREFIXES``: the kilo factor 1e3 made 2000 (and 1e-3)
     - ``test_scale_reads_the_prefix`` (two kilo cases)
   * - M7
     - items/compare_kit.py ``draw``: a flat spread widened to ``high + 1.5`` instead of ``high + 0.5``
     - tests/test_compare_kit.py ``test_histogram_widens_a_flat_spread`` (spreads of 0 and 5e-6 widened,
       2e-5 not)
   * - M8
     - items/compare_kit.py ``draw``: the zero-kit-value note written when ``shown.size > errors.size``
     - ``test_histogram_title_counts_points_against_a_zero_kit_value``

Further one-token mutants of ``scale`` and ``draw`` that survived the old tests (other prefix factors, the
``.lower()`` of the prefix, the list length test, ``fullmatch`` made ``match``, the exponent's sign, the flat
bound's ``max``, the note's comparison) are killed by the same tests. Five assertions that used
``pytest.approx``'s default absolute tolerance of 1e-12 on figures of 1e-12 or less (tests/test_liberty.py
units, tests/test_characterise_helpers.py released and deck capacitance) are relative now, and fail with the
figures doubled. No mutant of the eight survives, so none stands on the pending list.

Findings while building the brute Monte Carlo
---------------------------------------------

Each of these was found by a run of the flow or of a hand deck while the probe, the statistics file and the brute
Monte Carlo were built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - One deck for each sample runs the plans of the three-state, output and hidden events in turn. With the
       sg13g2_ebufn_2 hidden plans at the two bus levels back to back, the holder stayed closed and its level
       stepped 2 ps before the end of the last measured slot at vss, so Z took -158 fC through the holder and the
       held-output guard refused the event.
     - high
     - An unmeasured slot that holds nothing stands between two plans, so the holder opens there and takes the
       next level before it closes again.
     - tests/test_monte_carlo.py (the level steps inside the slot between); tests/test_monte_carlo_spice.py
       (the deck of every event against the pin decks)
   * - B2
     - A longer Monte Carlo ceiling adds step error that differs from draw to draw: over the first 20 draws the
       sg13g2_nand2b_2 B to Y fall energy when !A_N scattered by 23.4 % of its sigma between 200 ps and 100 ps,
       and by 19.1 % at 400 ps (``items sample --run ci`` on 2026-12-20, 6 workers).
     - medium
     - The step-scatter check keeps the nominal 100 ps ceiling.
     - ``items sample --run ci`` in CI, and the report's Monte Carlo section
   * - B3
     - factuo scales the channel's gain and not the model's series resistance, so the current change falls
       short of the step at high gate voltage (pmos 0.583 of the step at 1.2 V), which a proportional estimate
       would call a 42 % miss.
     - low
     - ``items probe`` compares factuo in the linear region 0.2 V above the threshold (0.908 and 0.974 of the
       step for pmos and nmos), and says why.
     - tests/test_probe.py; manual, Instance parameters
   * - B4
     - The hidden and three-state events of a Monte Carlo deck run at the sigma point's load, while their
       one-axis tables are measured at the smallest load, and the leakage taken off each slot is the nominal
       one.
     - low
     - Each row's mean is the nominal value plus the shift from a zero-offset deck at the same settings, so
       the load enters only the sigma, and the CSV gives the load of the run. The leakage of a slot is under
       1e-3 fJ. Both are stated in the manual.
     - manual, Monte Carlo decks
   * - B5
     - The assumed gradient constants (0.004 mV/µm for the threshold) make the gradient term about 0.02 mV over
       a cell, against about 8 mV of area sigma, so smos will differ little from brute in these cells.
     - low
     - Kept, as the figures of the published range that the statistics file takes; smos and its claims are to
       be judged with them.
     - ``own:fit:smos``; data/statistics.toml

Findings while building the smos generator
------------------------------------------

Each of these was found by a run of the generator, its check or the kit's LVS deck while the first part of smos
was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The kit's run_lvs.py exits 0 when the layout and the CDL differ, so a cell with a widened device would
       have given positions.
     - high
     - A run passes only when the log says the netlists match and the lvsdb pairs the cell and every device;
       a finger count other than the CDL's ``ng`` is an error as well.
     - tests/test_geometry.py (nand2b_2 with N0 widened in its CDL fails and names the cell)
   * - K2
     - KLayout's terminal shapes of a multi-finger device leave out the fingers it merged into it, so taken
       alone they would place a two-finger device at one of its fingers.
     - medium
     - The fingers are the GatPoly over Activ polygons inside each device's gate terminal shapes, completed
       from the lvsdb's merged devices, and both sources must agree.
     - tests/test_geometry.py (nand2b_2 against the centroids read from the GDS records)
   * - K3
     - At 100,000 draws a sample correlation has a standard error of about 0.003, so the 0.01 limit fails a
       correct generator at about one seed in 20 on the CI sample's 96 correlation items and one in eight on
       the six cells (14 of 300 seeds on the positions of tests/cases/sigma_space/cells.toml).
     - low
     - Kept as the specification gives it, with the seed fixed so that a verdict repeats; the exact covariance
       check carries the proof, and a miss at the run's seed would stand on the pending list with its figure.
       Seed 7 passes on the kit's positions (worst 0.0074).
     - ``items check sigma-space --run ci`` in CI; manual, smos

Findings on whole timed paths
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - An sg13g2_a221oi_1 into three sg13g2_buf_8 A inputs timed 22.8 % slow: the pin capacitance held Miller
       charge arriving after the driver's threshold.
     - high
     - Capacitance up to the input threshold.
     - ``items check paths`` (fanout.v)
   * - P2
     - Energy groups and Monte Carlo rows carried input charge; sg13g2_nand2b_2 Y from B missed its direct
       runs by 2.1 times the bound.
     - high
     - Both hold the cell's own energy.
     - ``items compare --against direct``; tests/test_monte_carlo.py
   * - P3
     - Nine-stage sg13g2_nand2b_2 and sg13g2_xnor2_1 chains miss 10 % (to -16.54 %): receivers' Miller charge
       outlasts capacitor-measured transitions.
     - high
     - The specification's wider bound, 20 %, over stage arcs of whole timed paths, its reason measured.
     - ``items check paths`` (chains.v); tests/test_paths.py

Review of the pin capacitance change
------------------------------------

One fresh reviewer got the issues, the architecture and the changed design (the measurement rows, the energy
that the groups then carried beyond the cell's own, and the path designs), and worked cases with its own ngspice
and OpenSTA decks and edited copies of the library. It read no project code.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The fanout chains pass only while OpenSTA merges the slower slews of the other C1 arcs. Nine
       sg13g2_nand2b_2 stages from B, which have nothing to merge, read 16.5 % fast (-2.3 % with the whole
       charge), and one stage 22.4 % slow with it.
     - high
     - None within one capacitance a pin; the check holds the chains, the nine-stage sg13g2_nand2b_2 chain
       among them, to the specification's wider bound (P3).
     - ``items check paths`` (chains.v)
   * - C2
     - OpenSTA prices both edges of a net at the larger of the rise and fall capacitance, 0.21 fJ to 0.32 fJ
       more on one edge than that edge's own capacitance gives.
     - low
     - The manual states it; the written values keep each edge's own measurement.
     - manual, measurements
   * - C3
     - At other corners a pin's charge up to the threshold can exceed its whole charge (sg13g2_a221oi_1 C1
       rise at typ_1p50 and fast_1p65 in the reviewer's decks).
     - medium
     - The energy groups no longer depend on the difference (P2). The corners are not built
       (``own:corners:*`` rows); make release will judge them.
     - signoff/pending
   * - C4
     - The reviewer could not rebuild the manual's -2.07 fJ and feared signoff's energy items would fail.
     - medium
     - The groups hold the cell's own energy (P2), which signoff's energy items judge.
     - ``signoff run`` in CI
   * - C5
     - Monte Carlo energy rows sampled the cell's own energy only, so the spread of the input's charge that the
       groups carry was missing; the written capacitance has no sigma row.
     - medium
     - None: an energy row is the cell's own energy, as its group (P2). The written capacitance has no sigma
       row (``own:sigma_csv:typ/pin_capacitance``).
     - tests/test_monte_carlo.py (an energy row is the cell's own energy), signoff/pending
   * - C6
     - Manual sentences overstated (the threshold charge sets the driver's delay, not every stage's), the RC
       share was given as a share of the swing, and the three-state output's capacitance was not named.
     - low
     - Reworded.
     - manual

Review of the path mapping
--------------------------

A second fresh reviewer got the issues, the architecture and the changed mapping, and ran Yosys, OpenSTA and
ngspice on its own copies.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 29 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The technology map names four cells whatever the library holds; a library without sg13g2_mux2_1 still
       got one instantiated.
     - medium
     - The mapping fails first and names every cell of the map that the library or the cell list lacks.
     - tests/test_paths.py (the made-up library lacks sg13g2_a221oi_1)
   * - M2
     - A generic gate that the map does not cover would pass the proof, which models the gate itself.
     - low
     - Already refused: the netlist reader fails on any cell whose type starts with ``$``.
     - tests/test_paths.py (an unmapped ``$_AND_`` fails)
   * - M3
     - The proof read only the kit's cell functions, so a written function that differs would pass.
     - low
     - A second proof with the written library's functions; either failing fails the check.
     - tests/test_paths.py (a written xnor that computes an xor fails)
   * - M4
     - An x tie passes a SAT proof that treats x as a value.
     - low
     - Already refused: the netlist reader fails on any net value other than 0, 1 or a net.
     - tests/test_paths.py (an input tied to x fails)
