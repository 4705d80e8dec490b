ITEMS reference manual
======================

ITEMS measures the delay, transition, internal energy, hidden energy, pin capacitance and leakage of IHP
SG13G2 standard cells with ngspice 45 on the kit's transistor netlists and PSP models, and writes them as a
Liberty library. The nominal flow is built for sg13g2_nand2b_2, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_mux2_1
and sg13g2_a221oi_1 at typ.
The mismatch part is described at the end: ``items probe``, the statistics file, the three methods (brute, smos
and bpv) on the CI sample, the sigma CSV files, the replays, the sigma-space check of the smos generator, the bpv
round trip and the proof run.

Flow
----

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
     - fails when
   * - ``items sample --cells LIST --corner typ``
     - the kit's CDL, SPICE, LEF and Liberty header, decks/
     - build/typ/nominal/CELL.json, the rendered decks in build/typ/decks/
     - an ngspice run fails, a measurement is missing, a slot does not settle, or a hidden event moves its
       output
   * - ``items sample --run ci`` (or ``--cells LIST --n N --seed S``)
     - as above, data/statistics.toml, data/monte_carlo.toml
     - build/typ/monte_carlo/brute/CELL.json and step_scatter.json
     - the statistics file is refused, an ngspice run or a measurement fails, or a figure is not a number
   * - ``items fit --method brute --run ci``
     - the Monte Carlo and measurement files
     - build/typ/fit/brute/CELL.json
     - a file is missing or garbled, a row lacks samples, or the sigma point is off the nominal grid
   * - ``items sample --run ci --method smos|round_trip``
     - as above, build/typ/monte_carlo/brute/step_scatter.json for the ceiling, data/round_trip.toml for the round
       trip's factors, sample count and seed
     - build/typ/monte_carlo/smos/CELL.json or build/typ/monte_carlo/round_trip/CELL.json
     - as above, or the round-trip file is refused
   * - ``items fit --method smos|bpv --run ci``
     - the Monte Carlo files of the method (bpv: the round-trip runs), data/statistics.toml
     - build/typ/fit/METHOD/CELL.json
     - as above, or the offsets of a run are missing, nearly collinear or fewer than the sensitivities
   * - ``items check round-trip --plan --run ci``
     - the brute Monte Carlo files, data/statistics.toml, data/round_trip.toml
     - build/typ/round_trip/ci.plan.json with the expected error of every constant
     - a file is missing or garbled
   * - ``items check round-trip --run ci``
     - the plan, the brute and round-trip Monte Carlo files, signoff/pending
     - build/typ/round_trip/ci.json
     - an observable constant misses the limit on an unlisted row, an unobservable constant is not listed, a listed
       row passes, or the plan belongs to other runs
   * - ``items lib --corner typ -o build/items_typ.lib``
     - the measurement files, the brute, smos and bpv fits, signoff/pending
     - the Liberty library, build/items_typ_all.lib with the left-out cells as well, and build/items_typ/CELL.csv
       for every fitted cell
     - a table has a hole, or an unlisted cell has no measurement file
   * - ``items compare --against kit --hist build/hist/``
     - build/items_typ_all.lib, the kit's Liberty
     - a PNG histogram per class, build/hist/kit_points.csv, build/typ/verdicts/kit.json
     - the median energy error of a class of the library's cells exceeds the limit, a class has events but
       none compared, or an output event has no kit counterpart
   * - ``items compare --against direct``
     - build/items_typ_all.lib, the measurement files, signoff/pending
     - build/typ/direct.csv, build/typ/verdicts/direct.json
     - an off-grid point of a cell in the library exceeds the limit, or a cell has no compared point
   * - ``items check paths``
     - the library, tests/cases/paths/designs.toml and its designs
     - build/paths/
     - a path edge exceeds the wider bound of ``[paths]``, a bound is missing or not a number, the wider one
       lies below the bound or above twice it, a mapped netlist does not compute its RTL, or a tool fails
   * - ``items check sigma-space --run ci``
     - data/statistics.toml, data/monte_carlo.toml, the kit's CDL, device positions from items/geometry.py,
       signoff/pending
     - the printed figures
     - a figure misses its limit on an unlisted row, a listed row passes, or the positions are missing or
       garbled
   * - ``items pending --build build``
     - signoff/pending, build/CORNER/verdicts/
     - the printed list
     - an accuracy gate stands on the list, a row is garbled, or a present row of a cell with a deck template
       lacks its miss, is stale or has no verdict to stand on
   * - ``items probe``
     - the kit's CDL and SPICE of sg13g2_inv_1, the compiled PSP model
     - build/probe.md
     - the model's parameter list does not parse, one of the flow's four offsets has no effect, the delvto or
       factuo effect is off its estimate by more than 20 %, or an ngspice run fails
   * - ``items report`` (``--proof`` for build/proof/)
     - build/run.txt and the stage table, the logs, fits, verdicts and round-trip files of the run,
       build/signoff/items/report.json, signoff/pending
     - build/report.md and its figures beside it (``--output`` names another path)
     - a section has no data, a corner is neither built nor listed, a fault has no verdict, or a figure passes
       200 kB

The limits come from the locked spec/limits.toml. A command that needs data from another one stops with a
message that names the command to run first.

``items sample`` and ``items lib`` take cell names with or without the kit's ``sg13g2_`` prefix, so
``--cells nand2b_2`` and ``--cells sg13g2_nand2b_2`` name the same cell, and the full name is used in every
file and message. A name that matches no cell of the kit, or more than one, is refused with exit status 2 and a
list of candidates (the cells whose names contain it, else the closest names).

Cells and events
----------------

A cell is read from the kit's files.

.. list-table::
   :header-rows: 1

   * - fact
     - source
   * - port directions
     - ``*.PININFO`` of the kit's CDL
   * - W, L and ng of each device
     - the kit's CDL
   * - as, ad, ps and pd of each device
     - the kit's SPICE netlist (the two must name the same devices with the same nodes, W and L)
   * - area
     - the SIZE of the cell's macro in the kit's LEF
   * - function and three-state condition
     - DC operating points over every input vector, with each output pulled to vdd/2 through 1 MΩ
   * - leakage
     - DC operating points over every input vector with no pull, vdd times the VDD current

An output counts as 1 above 0.9 vdd, as 0 below 0.1 vdd and as released between 0.4 and 0.6 vdd, and any
other voltage is an error. The function is written as a minimal sum of products, with the released rows as
don't-cares because Liberty reads the function only where the three-state condition is false (sg13g2_ebufn_2
gives ``A`` and ``three_state : "TE_B"``).

An event is one edge of one input while the other inputs hold a side state. An edge that moves an output is an
output event and becomes a timing group and an internal_power group of that output, with a ``when`` naming the
side state. An edge that leaves every output still is a hidden event and becomes an internal_power group on
the input pin with its ``when``. sg13g2_nand2b_2 has four output and four hidden events, sg13g2_xnor2_1 eight
output events (A and B are positive unate when the other input is high and negative unate when it is low) and
sg13g2_buf_8 two output events. A cell whose every edge moves its output has no hidden group.

sg13g2_mux2_1 has 12 output and 12 hidden events. Its select input S is non-unate: X rises with S when A0 is
low and A1 high (``!A0&A1``, positive unate) and falls with it when A0 is high and A1 low (``A0&!A1``,
negative unate), and each side state has its own timing and internal_power group. sg13g2_a221oi_1 has 42
output events, all negative unate, and 118 hidden events: each of A1, A2, B1 and B2 moves Y in 3 of its 16 side
states and C1 in 9. tests/cases/events/ holds a hand table of the truth, side states and senses of each cell,
and the tests compare both the derived events and the simulated truth table with it.

An edge that drives an output from or to the released state is a three-state event. sg13g2_ebufn_2 has two
output events (A while TE_B is low), two hidden events (A while TE_B is high) and four three-state events: TE_B
falling enables Z to the level of A, and TE_B rising disables it, each with A low and with A high.

Decks
-----

decks/cell.sp.j2 is the common template, and each cell has its own template that extends it. The direct
template decks/direct.sp.j2 extends it too but includes the kit's sg13g2_stdcell.spice and instantiates the
kit's subcircuit as shipped. Rendering uses StrictUndefined.

Cell decks instantiate the cell through the netlist reader: each transistor becomes an ``items_lv_nmos`` or
``items_lv_pmos`` instance, a wrapper that includes the kit's parameter file and instantiates the PSP model
with the device's geometry and four offsets (``dvt``, ``dmu``, ``dl``, ``dw``). With zero offsets the wrapper
carries the same current as the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``.

A transient deck holds every event of one kind (output or hidden) of one input pin of a cell, and one ngspice
session steps through every grid point with ``alterparam`` and ``reset``, prints each measurement as ``name = value`` and
runs ``destroy all`` after each point. Output events run on the slew and load grid. Hidden events run on the
slew index at the cell's smallest load. One deck per input pin keeps the longest deck short enough to share
the cores: as one deck, the output events of sg13g2_a221oi_1 took 804 s on one core. The runner starts the
decks with the most measurements first.

Each (input, side state) pair has five slots of equal length: a setup slot in which the side inputs move,
an unmeasured rise and fall of the input (the preconditioning pair), and the measured rise and fall.
A hidden pair has a sixth slot ahead of the setup, the conditioning slot, in which every side input takes the
opposite of its side value with the input low. The setup edge then drives the stack nodes that the input's own
edges leave floating, so they no longer keep what the earlier pairs of the deck left on them.

In sg13g2_a221oi_1 with A1 and A2 high, net1 (between the A and B pull-up devices) and net3 (between the B
devices and MP2) are cut off from VDD, and with C1 high as well no B edge drives them. The pair alone starts
them at their DC level of 1.150 V. In the B2 deck the pair before it (A1&A2&B1&!C1) had pulled them toward Y
through MP2 and left 0.41 V and 0.19 V, and the B2 fall when A1&A2&B1&C1 at 0.0576 ns gave -0.368 fJ alone and
-0.505 fJ in the deck. The conditioning slot holds A1 and A2 low before the setup, and net1 and net3 start the
measured pair at 1.200 V in both decks. Every hidden event of the cell now agrees with its pair alone within
0.0012 fJ at every slew of the index, where they differed by up to 0.142 fJ before.
Where a node sits at a pmos threshold above a low output (A1&A2&!C1), it still sinks by subthreshold current,
and the conditioned energy differs from a start at the DC level by up to 0.11 fJ (B2 rise when A1&A2&B1&!C1 at
0.0186 ns, 0.675 fJ against 0.561 fJ).

Output pairs are not conditioned, because their edges drive the output and the nodes on its path. The output
events of sg13g2_a221oi_1 agree with their pairs alone within 0.007 fJ without it (first, middle and last slew
at the first, fifth and last load).

A slot lasts the input ramp plus 1 ns plus 4.6 times the load times a drive resistance, 4 kΩ µm over half the
narrowest width of the nmos or pmos devices on the output, whichever gives more. Each moved output is measured
at the end of its slot and must lie within 1 % of vdd of its rail, so a slot too short for its load is refused.

Every charge of an event is integrated from the start of its slot to its end, and the slot length follows from
the output's load and drive alone. An internal node that floats after the edge and is moved only by subthreshold
current is still moving when the slot ends, so its later charge is not counted and the event energy grows slowly
with the slot. In sg13g2_xnor2_1, when A falls with B low, net3 is charged from Y through MN3 alone, which is
then near its threshold. At a slew of 0.3678 ns and a load of 21.5 fF, net3 reaches 0.81 V at the end of the
2.68 ns slot and 0.88 V at ten times the slot, and the event energy is 3.717 fJ, 3.767 fJ with the slot doubled
and 3.880 fJ at ten times the slot. Doubling the slot must move an event energy by no more than the integration
bound of the nominal decks (0.1 fJ or 0.5 %, whichever is larger). tests/test_slot_length_spice.py checks this
for that event and for sg13g2_nand2b_2 A_N when B is high at the first point (A_N rising gives 11.280 fJ and
11.348 fJ). The tables hold the energy up to the end of the slot as defined above. These figures were measured
at commit cf2581f with the decks of that test, the net3 voltages with a probe added to its deck.

A released output floats, so the template of a three-state cell (decks/sg13g2_ebufn_2.sp.j2) adds a holder on
it: an ideal source in series with a voltage-controlled switch of 1 Ω on and 1 TΩ off, both driven by PWL
sources that follow the slots. The level of the source moves 1 ps before the switch closes.

The library writes the output's own capacitance with the driver off, and OpenSTA adds it to the net's load
(tests/test_opensta_load.py), so the load index of a three-state output is the whole net. A first deck measures
the capacitance: in every input vector that releases the output, the holder sweeps it from vss to vdd and back
twice with no load, and the charge of the second cycle less the load's, over the measured swing, is taken. The
largest value over the vectors and both directions, rounded to four digits, is written (5.216 fF for
sg13g2_ebufn_2, against 4.44 fF with A low). The load index is then the kit's external loads (its rise index less its
own rise capacitance of 4.4993 fF) with the first interval split as for any cell, plus that capacitance, so the first point is 1 fF
outside the cell. Every deck of the cell loads the output with the table's load less the written capacitance.

Each three-state pair has seven slots.

.. list-table::
   :header-rows: 1

   * - slot
     - input
     - holder
     - measured
   * - setup
     - side inputs move, output enabled
     - closes 300 ps before the end, 10 % of vdd off the driven level toward the other rail
     - no
   * - disable
     - disabling edge
     - stays at that level
     - disable delay
   * - hold
     - none
     - ramps to the other rail, opens 100 ps before the end
     - no
   * - enable
     - enabling edge
     - open
     - no (preconditioning)
   * - disable
     - disabling edge
     - open, the output floats
     - disable energy and pin capacitance; the output must not reach a slew threshold
   * - hold
     - none
     - closes at the driven level, ramps to the other rail, opens 100 ps before the end
     - no
   * - enable
     - enabling edge
     - open, the output starts at the other rail
     - enable delay, transition and energy

In the hidden decks of a three-state cell the holder is closed through every slot at the output's level before
the slot, so an edge that drives the output shows as charge in the holder. Where the output is released, the
bus level is not named by any ``when``, and the deck runs twice, with the bus held at vss and at vdd. The table
holds the mean, and ``items sample`` prints the largest change between the two (for sg13g2_ebufn_2 A falling,
0.39 fJ to 0.55 fJ, up to 13 %, in a probe of 2026-12-20).

Solver settings
~~~~~~~~~~~~~~~

Nominal and direct decks use ``.option reltol=1e-5 trtol=2 chgtol=1e-15`` and a 100 ps step ceiling, which
``make bench`` chose. Before the benchmark they used ``reltol=1e-5 trtol=0.5`` and a 50 ps ceiling, and at
ngspice's default tolerances the transition at 1 fF was up to 64 % off (doc/design_review.rst, F1).

``items bench`` simulates a fixed subset of grid points (data/bench.toml) at a reference setting and at each
candidate setting, and scores every delay, transition, energy and switching capacitance of the subset against the
reference in units of its bound:

.. list-table::
   :header-rows: 1

   * - quantity
     - bound, the larger of
   * - delay, transition (including the disable delay)
     - 1 % and 0.5 ps
   * - energy
     - 0.5 % and 0.1 fJ
   * - switching capacitance, at the first grid point of output and three-state events, where the library takes it
     - 0.5 % and 0.07 fF (the energy's 0.1 fJ over vdd squared)

The subset holds the output decks of sg13g2_nand2b_2, sg13g2_xnor2_1 and sg13g2_buf_8 at the slews 0.0186,
0.3294 and 2.5074 ns by four loads from the smallest to the largest, sg13g2_mux2_1 and sg13g2_a221oi_1 output
points at small and middle slews and loads, the hidden decks of sg13g2_a221oi_1 and sg13g2_nand2b_2, and the
three-state deck of sg13g2_ebufn_2 at the three slews by its smallest and largest load. Every deck runs one
input pin to a transient, as items sample runs it (doc/design_review.rst, S6). The reference is
``reltol=1e-6 trtol=0.5 chgtol=1e-15`` with a 1 ps ceiling (``chgtol=1e-16`` stops the three-state deck with a
time step too small). It is run again at a 2 ps ceiling with ``chgtol=1e-14``, and the benchmark fails unless the
two agree within 0.1 of every bound.

Each candidate runs the subset five times, the candidates interleaved within each repeat, without the cache.
The iteration count is the transient's Newton iterations that ngspice's ``rusage traniter`` prints, and the CPU
time the user and system time of each ngspice process, each summed over the subset and divided by the figure
of the earlier setting (``before``) in the same repeat. Settings whose worst score in every quantity stays
within 0.75 are kept, so that a quarter of each bound is left for the points and cells outside the subset.
Those within 0.10 of the fewest iterations count as equally cheap, and the one with the smallest worst score
among them is chosen. The choice ranks on iterations because they repeat exactly: on CPU time, the 100 ps and
150 ps settings changed places between runs. doc/samples/bench_typ.md holds the result of the run that the
figures below come from, which read its charges with ``meas integ`` (Measurements) and has not been repeated
since.

.. list-table::
   :header-rows: 1

   * - setting
     - ceiling
     - delay
     - transition
     - energy
     - capacitance
     - iterations
     - CPU time
   * - ``reltol=1e-5 trtol=0.5`` (before)
     - 50 ps
     - 0.69
     - 1.00
     - 0.54
     - 1.13
     - 1
     - 1
   * - ``reltol=1e-5 trtol=2 chgtol=1e-15`` (chosen)
     - 100 ps
     - 0.28
     - 0.61
     - 0.42
     - 0.57
     - 0.925
     - 1.021 (0.766 to 1.182)

The earlier setting misses the transition and capacitance bounds, and ``chgtol=1e-15`` is what mends them: alone
it takes the worst scores to 0.30 and under, at 1.36 times the iterations. The longer ceiling and ``trtol=2``
give those iterations back. The chosen setting is an accuracy fix at about the earlier cost, not the speed-up
that the plan hoped for: the probe behind the plan found 1.47 times less CPU time on output decks of two cells,
and this subset shows 0.925 of the iterations and no CPU saving that the scatter of the repeats resolves.
``trtol`` of 3 or 4, ``reltol=2e-5`` and a 200 ps ceiling each gave a worst score above 0.75. The step-halving
test of R3 (doc/design_review.rst) runs at the chosen ceiling and at half of it, on the sg13g2_buf_8
middle point as before, on the hidden decks of sg13g2_nand2b_2 and on the three-state deck of sg13g2_ebufn_2
(1 % or 0.1 fJ in energy, 1 % or 0.5 ps in delay and transition). The step-scatter check of the Monte Carlo
decks (Mismatch) keeps the same 100 ps ceiling for them.

On 2 cores the sample stage of ``make test`` took 534.4 s before the change and 512.9 s after it, and the
direct check 174.3 s and 156.4 s (clean clones at 91cc692 and 36b0632 under ``taskset -c 0,1``, 2026-12-20,
doc/samples/report_typ_2cores.md). Both runs shared the machine with other ngspice jobs on the remaining cores,
and in them the stages whose work did not change moved by up to 36 % (signoff, 59.5 s and 81.0 s), so the
stage times resolve no change of cost either. A later clean clone at e937d6a took 527.7 s and 187.2 s, the
direct check past the 180 s budget of then. The architecture now gives the nominal grids 11 min and the direct
runs 4 min on 2 cores, and a clean clone at 953f114, with the conditioned hidden pairs and the trapezoid charges,
took 398.3 s and 119.5 s (``taskset -c 0,1``, 2026-12-20, other jobs on the remaining cores, stage times in
doc/samples/stages_typ_2cores_953f114.tsv). A clean clone at 08832f6, with the brute Monte Carlo stages, took
464.8 s and 134.5 s, and one at 57a5415, with smos as well, 402.0 s and 143.4 s, each while ``make proof`` ran on the
other six cores (doc/samples/stages_typ_2cores_08832f6.tsv and stages_typ_2cores_57a5415.tsv). In the later run
the two pytest stages took 121.7 s against their 2 min, and the sigma-space command tests now share one run of
their draws. A clean clone at 639f951 with no other run on the machine took 79.0 s for the pytest stages, 400.1 s
and 103.3 s for the nominal grids and the direct runs, 659.0 s for the Monte Carlo stages and 1369.7 s in all
(doc/samples/report_typ_2cores.md). The clean clone at 320a844, with bpv, the round trip, the leakage decks and the report
with its figures, took 95.4 s for the pytest stages, 455.3 s and 134.9 s for the nominal grids and the direct runs,
1099.9 s for the Monte Carlo stages and 1919.3 s in all, with no other run on the machine
(doc/samples/stages_typ_2cores_320a844.tsv, copied from that run's build/stages.tsv).

Simulation
----------

items/runner.py gives each worker a run folder build/runs/wN/ with the kit's .spiceinit, starts
``ngspice -b`` there with ``PDK=ihp-sg13g2`` and one thread, and caches the parsed results in build/cache/
under the SHA-256 of the deck, the .spiceinit, every included file, every OSDI model that the .spiceinit loads
and the ngspice version. A cache entry is written to a temporary file and renamed, and it is checked on reading
by the same rules as a fresh run. A run fails when ngspice exits non-zero, prints an error (a redefined subcircuit counts as one), or
leaves an expected measurement missing, failed or not a number. A failed deck and its output are kept in
build/runs/failed/, and no failed run ever gets a value.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - delay
     - input crossing of the input threshold to output crossing of the output threshold (50 % and 50 %)
   * - transition
     - time between the lower and upper slew thresholds (20 % and 80 %), divided by the slew derate
   * - rail energy
     - vdd times the charge through the rail over the slot, less vdd times the load charge that the rail
       carries (VDD on a rising output, VSS on a falling one), less the leakage energy of the slot
   * - internal and hidden energy
     - the mean of the VDD and VSS rail energies of the measured edge, which every internal_power group and
       every energy row of the sigma CSV holds as it is
   * - load charge
     - the charge through a 0 V source in series with the load capacitor
   * - leakage over a slot
     - the leakage of the state before the edge up to the middle of the input ramp, and of the state after it
       for the rest of the slot, for each rail
   * - output still
     - every output of a hidden event takes a net charge through its load of less than 10 % of the load times
       vdd over the slot, ends within 10 % of vdd of its start level, and never reaches the output threshold
   * - pin capacitance
     - the charge into the pin from the start of its edge to the input threshold, divided by that share of the
       swing (half of vdd), for rise and fall, averaged over the pin's output, enable and disable events at the
       slowest slew and the smallest load; a three-state output writes its whole charge with the driver off
       (Decks)
   * - switching capacitance
     - the charge into the pin over the slot divided by vdd, averaged over the same events at the first slew and
       the smallest load
   * - enable delay, transition and energy
     - as for an output event, with the output starting at the other rail
   * - disable delay
     - input crossing of the input threshold to the holder current falling to half of its value at the edge
   * - disable transition
     - none: the floating output must not reach a slew threshold after the edge, and the table holds the
       smaller of the data and enable transitions of the same edge
   * - disable energy
     - the mean of the rail energies of the disabling edge, with the output floating
   * - rail energy of an edge that moves a three-state output
     - as for any output, less vdd times the written capacitance of the output times vdd as well, because a power
       engine counts that capacitance with the net
   * - held output still
     - over each slot, the charge through the holder divided by the load plus the output's own capacitance
       stays short of vdd, and over the measured rise and fall the net charge stays under 10 % of that
       capacitance times vdd

A full input ramp lasts the table slew times the slew derate divided by the share of the swing between the slew
thresholds (0.6).

Every charge is the running trapezoid integral of its source current (``integ`` in the control language) read at
the two ends of its window. ngspice's ``meas integ`` is not used, because it switches to Simpson's rules wherever
neighbouring time steps are equal, which misreads the currents of the trapezoidal solver at the step ceiling.
sg13g2_nand2b_2 B falling when !A_N at 0.0576 ns and 0.6 pF gave 3.926 fJ with it, against 3.860 fJ with the
trapezoid and 3.860 fJ at a 1 ps ceiling, and the change moved no energy of sg13g2_nand2b_2 or sg13g2_xnor2_1 by
more than 0.065 fJ. The released capacitance of sg13g2_ebufn_2 went from 5.215 fF to 5.216 fF (5.2157 fF at a
1 ps ceiling).

The pin capacitance is the load that the delay of the driving stage sees. A receiving cell draws part of its input
charge through the Miller coupling of its input devices once its own output moves, and much of that charge arrives
after the driving edge has passed its delay threshold. The charge up to the threshold therefore sets the driver's
delay. At a slower edge the receiver switches earlier in the edge, so more of its Miller charge arrives before the
threshold (sg13g2_buf_8 A rising: 6.93 fF at 0.0186 ns, 7.53 fF at 0.3294 ns and 8.05 fF at 2.5074 ns), and the
slowest slew of the index sets the written value. What the charge after the threshold does to the next stage is
described with the path check. The written values and the switching capacitance of the pins that the path check
loads most are below (``items sample`` and ``items lib`` at typ on 2026-12-21, and the slews other than the slowest
from the same measurement in a deck of its own with 5 fF on X, on the same day).

.. list-table::
   :header-rows: 1

   * - pin
     - pin capacitance, rise and fall (fF)
     - switching capacitance (fF)
   * - sg13g2_buf_8 A
     - 8.049, 7.757
     - 9.689
   * - sg13g2_nand2b_2 B
     - 5.538, 5.876
     - 6.642
   * - sg13g2_a221oi_1 C1
     - 3.287, 2.836
     - 3.749
   * - sg13g2_xnor2_1 B
     - 4.845, 5.001
     - 5.102

The switching capacitance is the charge that a driver delivers to the pin over the whole edge, over vdd. A net's
switching energy priced at the written capacitances falls short of the whole charge by half of vdd squared times
the switching less the written capacitance of each receiving pin (1.18 fJ on a rising and 1.39 fJ on a falling
sg13g2_buf_8 A edge, 0.79 fJ and 0.55 fJ on sg13g2_nand2b_2 B, from the table above). The energy groups do not
make up that share, because each holds the cell's own energy as the measurement rows define it. OpenSTA 3.1.0
prices both edges of a net at the larger of the rise and fall capacitance, which counts half of vdd squared times
their difference more on the edge with the smaller one (0.21 fJ on a falling sg13g2_buf_8 A edge, 0.32 fJ on a
falling sg13g2_a221oi_1 C1 edge). A hidden side state can take less charge than the written capacitance
(sg13g2_nand2b_2 B when A_N 4.23 fF rising and 4.24 fF falling against 5.538 fF and 5.876 fF), and there OpenSTA
3.1.0, which prices both edges at 5.876 fF, counts 1.19 fJ more on a rising and 1.18 fJ more on a falling edge
than the pin draws (the cell's hidden and output decks at the first and last slew of the index and the smallest
load, run on 2026-12-21 by a script that is not part of the project).

An RC network with a second input capacitor behind a resistor, whose time constant equals the input ramp, gives
the pin capacitance and the switching capacitance of the hand calculation, and rail energies that the input's
charge leaves as they were (tests/test_energy_spice.py): the late capacitor has reached 0.1065 of the swing when
the input crosses half of it, so it adds 0.2131 of its capacitance to the pin capacitance, and all but 8e-5 of it
to the switching capacitance.

The still guard looks at charge rather than the peak voltage, because coupling from the cell's own input lifts a
driven output for a few picoseconds while almost no charge stays on the load. On sg13g2_a221oi_1 at 0.0186 ns
and 1 fF, B1 rising with B2 low lifts Y by 127.8 mV, more than 10 % of vdd, and Y returns within the slot
(``items sample --cells sg13g2_a221oi_1``). An edge that really moves the output carries the whole load charge
(1200 aC at 1 fF) and stays at the other rail. A glitch that reaches the output threshold and comes back is
refused as well, because it is a logic event whose energy grows with the load, and hidden tables are measured at
the smallest load alone. The largest peak of each cell is printed by ``items sample``
and in the report.

A held output is judged by the charge through its holder, converted to the move that it would give the
unheld output. Each A edge of a disabled sg13g2_ebufn_2 pushes 3 fC to 3.7 fC through the holder, the channel
charge of the output devices, and the opposite edge takes it back (net 0.09 fC over the pair in a hand deck of
2026-12-20). At the smallest load of the whole-net index (1 fF outside the cell, 6.21 fF in all) the charge would
move a floating bus by up to 0.60 V, which is as far as the output threshold: a disabled sg13g2_ebufn_2 on an
undriven bus that light is upset by its own A input. The 10 % bound is therefore held by the net charge of the
pair, and each edge is held short of a full swing, which an edge that drives Z against the holder exceeds many
times over (215.98 fC at the first point in signoff's run of the planted fault). The largest per-edge move is
printed by ``items sample``.

The driver's disable is timed by the holder current rather than by the output voltage, because a held output does
not move and a pull resistor would make the delay that of the resistor and the load. At a tenth of the start
current the delay jumped by 17 ps between neighbouring slews, because the coupling of TE_B through the output
devices adds to the holder current during the ramp, so half the start current is used (a probe of the
three-state deck at twenty slews on 2026-12-20). The delay is then negative at slow slews for Z from 1, because
the pull-up of sg13g2_ebufn_2 is gated by TE_B itself and its current halves before TE_B reaches 50 %, as the
enable delay of Z rising is at slow slews and small loads. It also depends on how far the holder sits off the
driven level (-341.9 ps at 5 % of vdd and -551.0 ps at 20 %, at 2.51 ns), which stands on the pending list as
``own:disable_offset:sg13g2_ebufn_2/typ``.

A released output makes no transition, and the disable slot refuses an output that reaches a slew threshold
after its driver lets go. OpenSTA merges the slew of every arc at the output, the largest into the max and the
smallest into the min. A disable transition taken from the holder current (1.25 ns at a 2.51 ns enable slew)
slowed a data path through the output by 108 %, and a transition of 0 made a min path 18 % short (runs of
OpenSTA in the two reviews of 2026-12-20). The disable transition tables therefore hold the smaller of the data
and enable transitions of the same edge at each point, which moves neither merge; they are not a measurement
of the disable.

Grid
----

The slew index is the kit header's template with every interval split at its midpoint (13 points). The load
index is the kit's index for the cell with the first interval split into four geometric steps (10 points),
because delay and energy bend most there (doc/design_review.rst, F4). Any further point stands in
data/grid.toml with the check that showed the need, and the report lists it. sg13g2_ebufn_2 has five more
slews (22.5 ps, 26.3 ps, 32.7 ps, 45.1 ps and 2.174 ns) and five more loads (9.7 fF, 10.8 fF, 14.2 fF, 16.7 fF
and 34.6 fF), because its disable delay bends at fast slews and its enable delay of Z rising bends with the load
at slow slews.

The off-grid check points of a two-axis table are the combinations of the geometric midpoints of the first, the
middle and the last interval of the slew axis with those of the first, the middle and the last interval of the
load axis and of every sub-interval of its split first interval (18 points), and a one-axis table has the three
midpoints of its slew axis.

Liberty
-------

The written library carries the kit header's units, thresholds, slew derate, nominal conditions and operating
conditions, without the wire-load groups, because liberty-parser rewrites their unquoted names and OpenSTA
then warns. It has a voltage_map for VDD and VSS, and for each cell its area, leakage per input vector, pg_pin
groups, pins with related_power_pin and related_ground_pin, input capacitances, timing groups and
internal_power groups, each internal_power group with its related_pg_pin. Energies are written in the
library's energy unit (capacitive load unit times voltage unit squared, pJ here).

A three-state output carries ``three_state``, its capacitance with the driver off (the same value for
``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, because the index adds one value), and two timing
groups for its enable pin without ``when``: ``three_state_enable`` (negative unate for TE_B), whose rise tables
are Z to 1 and fall tables Z to 0, and ``three_state_disable`` (positive unate), whose rise tables are 0 to Z and
fall tables 1 to Z. Where several side states give one of these transitions the slower is written. The enable and
disable energy is an internal_power group on the enable pin per side state, with that side state as ``when``:
the enabling edge's table holds the enable and the other edge's the disable, both over slew at the smallest
load, so that rise plus fall is one whole cycle. OpenSTA weights an output's group by the output's toggles, which
a released output does not make, and in a run of OpenSTA on 2026-12-20 it counted no enable or disable energy from
groups on Z. The direct check holds the enable table to the energy at every load.

Checks
------

``items compare --against kit`` compares the energy that the library and the kit's Liberty assign to each
event, because the kit places part of some events' energy on the input pin. sg13g2_nand2b_2 A_N carries an
internal_power group with no ``when`` beside its ``!B`` group, and the kit's Y group for A_N leaves that energy
out. The same split is found on sg13g2_mux2_1 S and on both inputs of sg13g2_ebufn_2. At the first kit point
(18.6 ps, 1 fF) the A_N to Y rise table of the library is 11.3 fJ against 3.8 fJ in the kit, whereas the event
totals are 11.3 fJ and 10.4 fJ (``items compare --against kit`` on the five-cell typ library at commit db757ad).

Every internal_power group of the library is one event, and the side state of the event is the assignment of the
other inputs under which its ``when`` holds. Each library's energy for the event is taken by the default-group
rule of Liberty in that side state:

* An output event takes the output group of its related pin whose ``when`` holds, else the one with no
  ``when``, plus the related pin's own group whose ``when`` holds, else its group with no ``when``. The input
  table is that of the input edge which the cell function pairs with the output edge (Y of sg13g2_nand2b_2
  rises on the rise of A_N while B is high, and on the fall of B while A_N is low).
* A hidden event takes the input pin's group whose ``when`` holds, else its group with no ``when``.

The error at each point of the kit's table is the difference of the event totals over the kit's total. The median
of each energy class (output rise, output fall, hidden rise, hidden fall, three-state enable and three-state
disable) must not exceed the kit limit of spec/limits.toml. The medians of table against table, without the
input-pin share, are printed beside them and are not gated. Timing tables are compared group to group by the same
rule and printed.

The library's groups and the kit's are compared as written. The class medians at typ are output rise 10.26 %,
output fall 16.77 %, hidden rise 13.17 % and hidden fall 17.55 %, and the per-cell median of sg13g2_a221oi_1
output fall, which is printed and not gated, is 26.96 % (``make test`` on 2026-12-21).

An input-pin group of a pin that a three-state condition names holds the enable on its enabling edge and the
disable on the other. The kit's total for the enable adds its output table of the enabled output's edge at the
kit's smallest load, because the library's group is measured there, and the kit's output tables count on the
enable alone, because a released output neither rises nor falls. The kit's sg13g2_ebufn_2 bears this out: its
TE_B rise_power (0.40, -0.05, -0.06, 0.18, 0.90, 2.75 and 6.91 fJ over the kit's slews) follows the disable energy
of the library within 0.3 fJ, dip below zero included, while its Z fall_power for TE_B grows to 156 fJ at the
largest load, which no disable can draw.

The kit's index of a three-state output is the whole net too, but with its own capacitance of each edge (1 fF
plus 4.4993 fF on the rise tables and plus 7.40361 fF on the fall tables of sg13g2_ebufn_2). Each kit load is
therefore taken to its outside load with the capacitance of the table's edge and read from the library at that
load plus the library's own capacitance.

The two libraries also define the energy of an edge that moves a three-state output differently. The library
leaves the charge of the output's own capacitance to the net, because OpenSTA counts that capacitance as part of
the net's load (Measurements), while the kit's output tables keep it. The check therefore adds half of vdd squared
times the library's own capacitance of the output of that edge (3.756 fJ for 5.216 fF at 1.2 V) to each library
energy of an edge that moves the output, which is every output group of the output and the enable, and to no
other, and then compares event totals as for every other cell. The CSV column ``ours_own`` holds the part added.
A second simulation holds the conversion at the kit's first point of sg13g2_ebufn_2 (18.6 ps, 1 fF outside Z).
The kit's subcircuit with only the outside load's charge taken off gives an A rise plus fall of 17.37 fJ, the
kit's Z tables give 9.315 plus 8.134 fJ, and the converted library energy is 17.36 fJ. The library's energy
without the conversion, 9.85 fJ, misses by 44 %, and a conversion put on a third edge would miss by 21 %
(tests/test_three_state_spice.py, 2026-12-20). The kit also has an A input-pin group without a ``when``, whose
values follow the hidden energy of A while the output is disabled (3.64 and 3.05 fJ at 18.6 ps), and OpenSTA adds
that group to every A edge. Under Liberty's default-group rule it is part of the kit's event total of an A to Z
edge, and the library has no such group, so the converted output classes are compared against 24.14 fJ at that
point.

On the six-cell library of ``make test`` on 2026-12-21 the converted classes of sg13g2_ebufn_2 are output rise
23.31 %, output fall 16.94 %, three-state enable 21.56 % and three-state disable 62.39 %, against 49.51 %, 47.95 %
and 45.61 % for the first three before the conversion (``make test`` on 2026-12-20 at the earlier settings of
Measurements). The disable energies of the kit cross zero and the library's agree within 0.3 fJ, so the relative
error is large where both are near zero, and the disable class still misses. The cell stays out of the library in
any case, because signoff's arcs check loads Z at another convention (the direct check below, and
doc/design_review.rst, G1).

A hidden event for which the kit has no input-pin group is counted and printed as not compared. This holds for
sg13g2_nand2b_2 B while A_N is high, sg13g2_mux2_1 A0 and A1, and every input of sg13g2_a221oi_1. An energy class
that has events of which none could be compared fails, as does a run without any energy point. The check also
fails when an output event has no kit group, when two groups hold in one side state, when the kit's conditions
split a side state of the library, when a ``when`` or a function does not parse or names a pin that is not a side
input, when the kit's function of an output differs, and when a chosen group lacks the table of the edge.

The command also prints a verdict for each cell, with its energy and timing medians, and writes the verdicts to
build/CORNER/verdicts/kit.json. A cell's verdict is not gated, because the gate is the class median over the
library's cells, and it serves the pending list for a left-out cell. A cell passes when the median of each energy
class of its own events that the kit can total is within the limit, misses when one is past it, and is an error
when it is not in the kit's Liberty, has an error, or has no compared energy point at all. The figure names the
worst class and its median, the median of each energy class, and the classes with nothing compared. sg13g2_a221oi_1 passes on its output classes,
and its hidden classes, for which the kit has no group, are named as not compared (the direct check covers
them). The file of an earlier run is removed first, so a run that stops early leaves none.

``items compare --against direct`` runs each off-grid point of every energy table as its own deck on the
kit's subcircuit (one event, preconditioned), with the truth table and leakage taken from its own DC runs of
that subcircuit. The library's value, interpolated as OpenSTA does, must lie within 5 % or 0.5 fJ of the
direct run, whichever is larger. For a three-state cell it also times every arc into the three-state output at
the off-grid points, with the table's load as the whole net: the data arcs, the enable arcs and the disable
delay. Their delay and transition must lie within 5 % or 2 ps of the direct run, which is signoff's bound for
the arcs that it simulates. signoff notes that it does not simulate ``three_state_disable`` groups, and its arcs
check loads a three-state output with the table's load as an outside capacitor, on top of the output's own. The
row ``own:disable_timing:sg13g2_ebufn_2/typ`` and the cell's present row say so with reasons that start with
``tool:``.

``items check paths`` times each design of tests/cases/paths/designs.toml at each of its input slews with OpenSTA,
and runs the same netlist at transistor level in ngspice. Each whole path delay must lie within 20 % of ngspice,
``wider_relative`` of ``[paths]`` in spec/limits.toml. That is the specification's wider bound, one figure for the
class of the stage arcs of every whole timed path whose nets end at cell inputs, which is every design of the
check, at twice the specification's 10 % (``relative``). Its measured reason is given below. The check prints every
path edge past 10 % as past the specification's 10 % and within its wider bound, and fails an edge past 20 %. The
first design, tests/cases/paths/paths.v, is mapped by ABC onto generic gates (``abc -g
NAND,ORNOT,XNOR,MUX,AOI3,AOI4``), and yosys/cells_map.v makes each gate one cell of the library. The inverter is
sg13g2_nand2b_2 with A_N low, and NAND and the three- and four-input and-or-inverts are sg13g2_a221oi_1 with the
unused inputs low. ABC's own mapping onto the library leaves a wire wherever it needs an inverter, because none of
the five cells is one, and its netlist does not compute the design's function. The check proves the mapped netlist
equal to the RTL with Yosys's SAT solver on a miter, once with the cell functions of the kit's Liberty of the
corner and once with those of the written library, and fails when either proof fails. Every sensitisable route is
timed under case analysis of its side inputs at a 0.12 ns input ramp with 30 fF on every output. The design maps
onto all five combinational cells (sg13g2_nand2b_2, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_mux2_1 and
sg13g2_a221oi_1). The mapping fails, naming the cell, where the library lacks a cell of the technology map, and the
mapped netlist must use at least three cells. The other designs instantiate the cells themselves.
tests/cases/paths/fanout.v holds chains of one, two and nine sg13g2_a221oi_1 stages from C1, with A1, A2, B1 and B2
on one input held low. Each inner net drives the next stage, three sg13g2_buf_8 A inputs and three sg13g2_nand2b_2
B inputs (A_N held low), and the last net drives three sg13g2_buf_8 A inputs. tests/cases/paths/chains.v, which
chains.py beside it writes, holds chains of one and nine sg13g2_nand2b_2 stages from B (A_N held low), whose inner
nets drive the next stage, three sg13g2_buf_8 A and three sg13g2_nand2b_2 B inputs, and chains of one and nine
sg13g2_xnor2_1 stages from A (B held high), whose inner nets drive the next stage and three sg13g2_xnor2_1 B inputs
(A held low). The last net of each drives three sg13g2_buf_8 A inputs. Every load cell has 5 fF on its output, so
most of each stage's load is input capacitance. A path ends at the last net, which carries no capacitor of its own,
and the chains are timed at input ramps of 0.05 ns and 1.2 ns. Each design names its held inputs, its path ends,
its output load and the stage count that its routes must keep. An edge has 3 ns after its ramp, or 0.6 ns a stage
where that is longer, to reach the end of the path and settle within 1 % of the rails.

.. list-table::
   :header-rows: 1

   * - design
     - OpenSTA against ngspice at 0.05 ns, output rise and fall
     - the same at 1.2 ns
   * - fanout_1
     - +6.24 %, +6.91 %
     - +2.14 %, +2.68 %
   * - fanout_2
     - -5.53 %, -2.56 %
     - -1.85 %, -3.08 %
   * - fanout_9
     - -6.96 %, -7.34 %
     - -6.17 %, -6.27 %
   * - nand_1
     - +6.25 %, +6.76 %
     - +0.71 %, +1.03 %
   * - nand_9
     - -16.44 %, -16.54 % (past 10 %)
     - -12.47 %, -12.18 % (past 10 %)
   * - xnor_1
     - +3.34 %, +5.12 %
     - +1.53 %, +2.09 %
   * - xnor_9
     - +10.59 % (past 10 %), +3.89 %
     - +11.40 % (past 10 %), +5.86 %

The mapped design's routes lie between -5.09 % (d, _15_, _16_, drive, w falling) and +4.20 % (the same route
rising). The figures are from ``make test`` on 2026-12-21. Six path edges are past the specification's 10 % and
within its wider bound: nand_9 at -16.44 % rising and -16.54 % falling at 0.05 ns and at -12.47 % and -12.18 % at
1.2 ns, and xnor_9 rising at +10.59 % at 0.05 ns and +11.40 % at 1.2 ns.

OpenSTA's delay calculation merges at a stage output the slews of every arc into it, including arcs from inputs
that case analysis holds and conditional arcs that it has turned off. The check therefore disables, for each
path, the arcs from the held inputs of every stage (``set_disable_timing``), because those arcs carry no edge in
the simulated circuit. The route k, _28_, _29_, spread, v falls 7.87 % slow without that and 2.13 % fast with it.
The conditional arcs of the path's own input whose ``when`` is false stay enabled, so their slews are still
merged. The route d, _15_, _16_, drive, w passes the sg13g2_xnor2_1 _16_ from B with A held high, and its rise is
4.20 % slow with the slew of the B to Y arc when !A merged and 2.96 % fast with that arc disabled
(``items check paths`` on the library of ``make test`` of 2026-12-21, with copies of tcl/paths.tcl that leave out
the held-input disables or also disable each edge that OpenSTA reports as ``is_disabled_constant``).

Two causes put the nine-stage chains past 10 %. The first is the receivers' Miller charge. A receiver draws much of
its input charge once its own output moves, after the driving net has passed its delay threshold, and that charge
slows the second half of the driving edge. The written capacitance, the charge up to the threshold, times the
driving stage's delay, but the stage's transition table, which is measured into a capacitor as signoff's arcs check
measures it, gives the net's slew too fast. On the inner nets of nand_9 at 0.05 ns OpenSTA reads 0.107 ns and
0.143 ns where ngspice gives 0.179 ns and 0.208 ns, and each stage after the first is timed 13 % to 22 % fast. With
ngspice's 20 % to 80 % slews set on every stage output (``sta::set_annotated_slew``) the same chain reads 3.1 % and
2.7 % fast, so the delay tables and the written capacitances hold, and the transition that a capacitor stands in
for does not. The whole charge written as the capacitance slows the slews only to 0.127 ns and 0.168 ns, and times
the first stage too slow: nand_9 then reads -2.33 %, -2.25 % and +0.03 %, +0.08 %, but fanout_1 +22.63 %, +22.82 %,
nand_1 +17.55 %, +22.41 % and xnor_1 +12.56 %, +19.01 % at 0.05 ns. No single capacitance of a pin gives both. Nor
does one shape of the input edge under which the tables are measured, because the slow second half differs from net
to net. Over twice the first half (20 % to 50 % of the swing), the 20 % to 80 % slew of a net with its receivers is
1.24 rising and 1.28 to 1.30 falling on the inner nets of nand_9, 1.02 rising and 1.57 to 1.65 falling in fanout_9,
and 0.94 rising and 0.92 falling on the mapped design's net _22_ (the check's ngspice decks on 2026-12-21, read at
each net by the script named below). OpenSTA 3.1.0 does not use a receiver model that would: with a pin-level
receiver_capacitance group on sg13g2_buf_8 A and sg13g2_nand2b_2 B (three times the written value after the
threshold) and a SPEF of 1 ohm wires, nand_9's rising output arrived at 1.233 ns with and without the groups under
arnoldi (1.233049 ns), ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole and prima (1.233005 ns). The library has no
output current tables, and prima falls back to the table models without them, so the run does not show what OpenSTA
would do with current-source drivers.

The second cause is the slew merge above. The transition of sg13g2_xnor2_1 Y from A when !B is about twice that
when B, and with B held high OpenSTA times each stage of xnor_9 with it (0.195 ns against ngspice's 0.105 ns on the
inner rising nets at 1.2 ns). Disabling every timing edge for which OpenSTA reports ``is_disabled_constant`` brings
xnor_9 to -5.82 %, +1.90 % at 0.05 ns and -4.96 %, +1.75 % at 1.2 ns, but the sg13g2_a221oi_1 chains depend on the
merge: the slower C1 slews of the other side states stand in there for the receivers' charge, and without them
fanout_9 reads 16.22 % to 19.36 % fast at the two slews and fanout_2 12.56 % fast on its falling output at 0.05 ns.
The check keeps OpenSTA's merge of the conditional arcs of the path's own input. The figures of this paragraph and
the one before come from ``items check paths`` on the library of ``make test`` of 2026-12-21, with copies of
tcl/paths.tcl and of the library changed as said. The per-stage slews and the annotated run come from a script of
the same day that compares OpenSTA's point arrivals and pin slews with each net's crossings in the check's ngspice
deck; the script is not part of the project.

The two causes are the measured reason for the wider bound. The annotated run shows that the delay tables and the
written capacitances hold, and each of the three attempts above (the whole charge as the capacitance, the arcs that
case analysis turns off disabled, and receiver_capacitance groups) left a chain past 10 %. The library is not
changed for the bound.

Power read through OpenSTA 3.1.0 has a limit of its own. OpenSTA weights an output internal_power group by the
toggle rate of its related pin and the Boolean difference of the function, and does not look at the group's
``when``, so the conditional groups of one related pin share the weight equally. Input-pin groups are weighted by
their ``when``. The library keeps one group per side state, because each group is correct for its event. With one
sg13g2_xnor2_1 read from the five-cell typ library at commit db757ad, A toggling 0.2 times per 10 ns clock period
at a slew of 120 ps into 30 fF, and B held at 1, ``report_power`` gives 6.31 fJ per A transition. That is the mean
of the groups A to Y when B (7.73 fJ) and when !B (4.88 fJ), 18 % below the energy of the event, and 29 % above it
with B held at 0. B must be held with ``set_power_activity -activity 0`` as well as ``set_case_analysis``, because
case analysis alone leaves B at the default input activity of OpenSTA and adds its groups to the result.

A three-state output has two more limits in OpenSTA 3.1.0, found by a fresh review on 2026-12-20. OpenSTA takes the
activity of the output from its function alone, so it counts no switching of a bus that an enable moves, and the
enable groups on TE_B assume that the bus moves on every enable: with A at the level the bus already holds, a TE_B
cycle draws 5.79 fJ in ngspice against 7.79 fJ from the groups. With TE_B held high, OpenSTA prices an A edge at
13.30 fJ against the 4.19 fJ of the hidden group, because it adds the A to Z groups without their ``when`` and the
switching of the released Z. Annotating the activity of Z (``set_power_activity`` on the driver pin) removes the
switching part. Both stand on the pending list as ``own:power_reading:sg13g2_ebufn_2/typ``.

``signoff run signoff/items.toml`` judges the library's logic, Liberty, arcs and reference, and plants the
faults of signoff/items.toml in a copy of the project.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - the side state of every hidden event inverted, so its ``when`` names a state in which the edge moves
       the output
     - tests/faults/inverted_hidden_when.patch
     - the output-still guard of ``items sample`` on sg13g2_nand2b_2, and the held-output guard on
       sg13g2_ebufn_2, where A edges with TE_B low drive Z against its holder (215.98 fC at the first point)
   * - the length of XN1 of sg13g2_nand2b_2 doubled
     - tests/faults/doubled_length.patch
     - signoff's arcs check after ``items lib`` rebuilds the cell
   * - W times L of smos taken in square metres
     - tests/faults/wl_unit.patch
     - the hand calculation of one device's smos sigma (tests/test_sigma_space.py)
   * - the eigenvector matrix of the principal components transposed
     - tests/faults/pca_transposed.patch
     - the covariance check and, as a second entry, the correlation check of ``items check sigma-space`` on the
       positions of tests/cases/sigma_space/cells.toml (``test_case_passes`` in tests/test_sigma_space.py)
   * - the bpv model without the correlations of the statistics file (finding R7)
     - tests/faults/bpv_correlations.patch
     - the backward step on a synthetic model with equal and opposite threshold and mobility sensitivities,
       against sigmas computed from the covariance of the draws (tests/test_bpv.py)
   * - the round trip's sensitivities fitted on the round-trip runs that it inverts (case C2)
     - tests/faults/round_trip_reuse.patch
     - the independence test of tests/test_bpv.py, whose round-trip runs answer with 1.3 times the brute
       sensitivities
   * - whole timed paths passed within twice the wider bound of ``[paths]``
     - tests/faults/paths_wider_doubled.patch
     - the test of an edge just past the wider bound in tests/test_paths.py

Pending list
------------

signoff/pending holds one row for every part of the specification that is not built or not met, each with
its reason. A cell that is not in the library stands as ``items:liberty:CELL/CORNER/present``, and
``items lib`` leaves it out. The project's own rows use the name ``own`` (``own:CHECK:ITEM``), because signoff
takes every row under the configuration's name ``items`` as one of its own checks (doc/design_review.rst, F2).
An own check that misses on a listed row prints the miss and passes, one that misses on an unlisted row fails,
and one that passes on a listed row fails and asks for the row to be removed. The accuracy gates (``arcs``,
``reference``, ``nominal``, ``kit``, ``paths``) never honour the list, and ``items pending`` fails if one of
them stands on it.

A cell that has a deck template (decks/CELL.sp.j2) is left out only because a check measured a miss, and its
row gives that miss and the run that measured it as the whole reason, for example::

   items:liberty:sg13g2_xnor2_1/typ/present   miss: kit hidden fall median 45.10 % (run: make test at commit HASH)

Each clause has the form ``miss: CHECK FIGURE (run: COMMAND at commit HASH)``, where CHECK is ``kit`` or
``direct``, FIGURE is one of the ``;``-separated parts of the figure that the check printed for the cell, word
for word, the hash names a commit of this repository and ``on YYYY-MM-DD`` may stand for the commit. A cell
that misses both checks has two clauses separated by ``; ``. The row must be exactly
``CELL/CORNER/present``, and any other liberty row that names ``present`` is refused, because a present row takes
a cell out of the library. A cell without a deck template needs no miss.

Every check still runs on a left-out cell. Beside the library, ``items lib`` writes ``<stem>_all.lib`` (for
example build/items_typ_all.lib), which holds every listed cell that has a measurement file, the left-out ones
included, and says in its header that it is not a release library. The kit and direct checks run on that file,
and the path check and signoff on the library. Each of the two checks writes its verdict for every cell it
judged to build/CORNER/verdicts/kit.json and direct.json.

``items pending --build build`` judges every such present row at the corner the row names.

.. list-table::
   :header-rows: 1

   * - the row
     - the verdict files
     - ``items pending``
   * - has no miss, or a garbled one
     - any
     - fails and names the row
   * - names a corner the kit does not have
     - any
     - fails
   * - names its misses
     - a file is missing or garbled, or does not hold the cell
     - fails, because a check that can't run is never a pass
   * - names its misses
     - both checks pass the cell
     - fails as stale and asks for the row to be removed
   * - names a check that now passes the cell, or that could not judge it (an error)
     - the other check misses
     - fails and asks for the misses measured now
   * - quotes a figure that the check did not print, or a commit that the repository lacks
     - every named check misses the cell
     - fails and asks for the misses measured now
   * - names its misses
     - every named check misses the cell
     - prints the listed miss with both figures and passes

A cell that signoff itself can't judge is written whole or not at all, because OpenSTA reads a missing
``rise_power`` or ``fall_power`` as zero without a warning. Its present row starts with a clause on what signoff
does, with the figures that showed it and the run, and then quotes what the kit or direct check prints for the
cell, pass or miss::

   items:liberty:CELL/CORNER/present   tool: WHAT, WITH FIGURES (run: ...); kit FIGURE (run: ...)

``items pending`` refuses such a row without a figure or a run in the first clause, or without a quoted figure
after it, and fails it when a quoted figure is not one that the check printed or the check could not judge the
cell. Passing checks do not make the row stale, because the cause lies in signoff. sg13g2_ebufn_2 stands so at
typ (doc/design_review.rst, G1).

The five corners of the kit that are not built stand as ``own:corners:CORNER`` with their process section,
voltage and temperature, under the corner names of items/kit.py (slow, fast, typ_1p50, slow_1p35 and
fast_1p65). ``make release`` builds them and runs ``signoff run --release`` on signoff/release.toml, and neither
is written yet. Once it is, a row that only the release run judges carries the name ``release``
(``release:liberty:CORNER/present``, ``release:liberty:CELL/CORNER/present``) or the form
``own:CHECK:release/ITEM``. ``items pending`` in CI prints such rows as judged by ``make release``, does not take
a cell out of the CI library for them, and still fails an accuracy gate under that name.

Mismatch
--------

Transistor mismatch reaches the PSP model through four instance parameters of each device, which the project's
wrapper subcircuits take as offsets: ``dvt`` is added to ``delvto`` in V, ``dmu`` multiplies the mobility as
``factuo = 1 + dmu``, and ``dl`` and ``dw`` are added to the length and width in m. ``items probe`` shows that
the compiled model honours each of them (Instance parameters below).

Statistics file
~~~~~~~~~~~~~~~

data/statistics.toml holds, for nmos and pmos, the area and gradient constants of threshold (mV µm, mV/µm),
mobility (% µm, %/µm), length and width (nm µm, nm/µm), and a correlation matrix of the four parameters in that
order. Its first key says that the values are assumed and not measured on silicon. They are typical published
figures for a 130 nm process, not the kit's. The constants describe the difference of a pair of devices, so one
device carries the area constant over the square root of 2 W L, with W and L in µm (W = 0.74 µm, L = 0.13 µm and
3 mV µm give 6.8 mV for one device and 9.7 mV for the difference of two). The correlations are of the size that
short-channel devices show, several above 0.3 in magnitude (nmos threshold and length 0.55, threshold and
mobility -0.45). items/statistics.py refuses a file whose first key is not that statement, any missing, extra or
non-numeric key, an area constant that is not positive, a negative gradient constant, and a matrix that is not
symmetric, has no unit diagonal, holds an entry outside -1 to 1 or is not positive definite.

Brute draws
~~~~~~~~~~~

``items sample --run ci`` (or ``--cells LIST --n N --seed S``) draws every device of every cell on its own: its
four offsets are normal with the covariance D R D, where R is the correlation matrix of its type and D holds its
per-device area sigmas. The generator of a cell is seeded by the run's seed and the cell's name, so a cell's
draws do not depend on the other cells of the run, and the first k samples are the same for any sample count.
The brute method leaves out the gradient term, which belongs to smos. The CI run (``ci``) is
sg13g2_nand2b_2, sg13g2_xnor2_1 and sg13g2_ebufn_2 with 200 samples and seed 7, in data/monte_carlo.toml, and
``make proof`` takes the cells, count and seed of ``[proof]`` in spec/limits.toml. sg13g2_ebufn_2 is sampled
although it is left out of the library, because its sigmas do not depend on signoff's load convention.

smos
~~~~

The smos generator (items/sigma_space.py) follows Statistical Modeling of Device Mismatch for Analog MOS
Integrated Circuits, sections II-A to II-D. The variance of the difference of a parameter between two devices of
one type is A²/(2 W1 L1) + A²/(2 W2 L2) + S² D², where A and S are the area and gradient constants of the
statistics file, W and L are in µm and D is the distance of the two devices in µm. Each device carries the
per-device area sigma of brute times its own correlated unit normals. The gradient term enters through
sigma-space coordinates, which are built for each device type by the triangular construction of section II-B with
the first device at the origin. The construction is done as a pivoted Cholesky factorisation of the Gram matrix of
the device positions, so that the coordinates lie exactly as far apart as the devices. An axis whose pivot falls
below 1e-12 of the largest is dropped, so the devices of one row give one axis. Each axis has one set of
correlated unit normals, which every device of the type shares, and a device's gradient offset is its coordinate
on each axis times the gradient constant times the normals of that axis. Devices of different types are
independent.

The correlated normals come from a principal component analysis of the correlation matrix of the type (section
II-C). With the eigenvectors V and eigenvalues Λ from ``numpy.linalg.eigh``, V Λ^½ z turns independent unit normals
z into correlated ones. All four components are kept unless a retained share of the variance is asked for. The
generator is seeded by the run's seed and the cell name, as brute is, and gives its offsets in the same form.

Device positions are the centroids of the gate fingers of each device, which items/geometry.py reads from the
kit's LVS of the cell. The cell is copied out of the kit's GDS, and the kit's own deck
(libs.tech/klayout/tech/lvs/run_lvs.py, ``--run_mode=deep``) compares it with the kit's CDL on one core. The deck
exits 0 even when the netlists differ, so a run passes only when its log says that the netlists match and the
lvsdb pairs the cell and every device. The cross-reference of the lvsdb gives each CDL device its layout device,
and its fingers are the polygons of GatPoly (5/0) over Activ (1/0), the layer numbers read from the deck's
layers_definitions.lvs, that lie inside the device's gate terminal shapes. A device's finger count must equal its
``ng`` in the CDL. The positions are cached under build/geometry/ by the SHA-256 of the GDS, the CDL and the cell
name. All six proof cells pass, each in 3 to 6 s, and the devices of sg13g2_nand2b_2 lie at (0.515, 1.02) µm (N0),
(1.81, 0.935) µm (N2, two fingers) and (2.84, 0.935) µm (N1, two fingers), with the pmos devices above them,
which agrees with the centroids read from the GDS records without KLayout (tests/test_geometry.py).
Positions that lack a device of the cell, name another device, hold a coordinate that is not a finite number, or
put two devices of one type at one point are refused.

``items check sigma-space`` takes the positions of every cell of the CI run (``--run proof`` for the six cells)
and draws 100,000 samples with the run's seed, without simulation. Pairs are taken within one device type, and
every pair is judged for each of the four parameters.

.. list-table::
   :header-rows: 1

   * - key
     - figure
     - limit
   * - ``own:sigma_space:RUN/pairwise_gradient``
     - pairwise sigma of the gradient component alone, with the area terms at zero, against S D
     - 1 %
   * - ``own:sigma_space:RUN/pairwise``
     - pairwise sigma of the whole generator against the square root of A²/(2 W1 L1) + A²/(2 W2 L2) + S² D²
     - 1 %
   * - ``own:sigma_space:RUN/correlation``
     - sample correlations of the first device's area normals and of each axis's normals against the
       statistics file
     - 0.01
   * - ``own:sigma_space:RUN/covariance``
     - exact covariance of the generator, whole and gradient alone, against the target, each entry over the
       product of the largest target sigmas of its two parameters
     - 1e-9

The whole pairwise figure can't see the gradient term, because in these cells the area part of a pair is several
hundred times the gradient part, so the gradient component is judged alone as well. The target covariance is
built from brute's per-device sigmas and the Gram matrix of the positions, and the generator's from the
coordinates and the principal components, so the exact check compares two separate constructions. The command
prints the worst item of each figure and judges it with the pending list. A check that can't run fails, as does
a run without positions or without a device pair.

At 100,000 draws a sample correlation has a standard error of about 0.003, so a correct generator exceeds 0.01 on
one of the 96 correlation items of the CI sample at about one seed in 20 (14 of 300 seeds on the positions of
tests/cases/sigma_space/cells.toml), and on one of the about 216 items of the six cells at about one seed in
eight. The seed is fixed, so the verdict is reproducible. The exact covariance check has no such spread.

The same command recomputes two claims of the paper and prints them without a verdict. Section II-D says that the
generated correlations deviate from their targets by less than 1 %. The command prints the check's worst
correlation error with all components and with the 96 % share that section II-C retains. For the four parameters
of the statistics file, that share keeps all four components, and three components would keep 92.6 % (nmos) and
90.2 % (pmos) with exact correlation errors of 0.21 and 0.30. Section II-A says that the distance of two devices
matters little when they are small. The command prints the largest ratio of S D to the area sigma of a pair in
every cell, and the same ratio for the first row of the paper's Table I (VFB, 0.0623 V µm and 7.33e-5 V/µm) on
its test transistors (W/L of 3/2, 20/2 and 20/4 µm at 50, 100 and 150 µm), where it runs from 0.144 to 1.58.

Monte Carlo decks
~~~~~~~~~~~~~~~~~

One deck for each sample holds every event of its cell at the sigma point, the middle point of the kit's index
(0.3294 ns, the fourth load of the kit's index of the cell, for a three-state output the whole net). The plans of
the nominal decks, the three-state events, the output events and the hidden events (for a three-state cell at both
bus levels), run in turn in one transient, with an unmeasured slot between two plans that carries the inputs from
the end of one to the start of the next and lets a holder take the next plan's level with its switch open. Hidden
and three-state events therefore run at the sigma point's load, which their one-axis tables do not index. The decks
carry the tolerances of the nominal decks. The leakage taken off each slot is the nominal leakage of the cell's
states, not the sample's, which moves an energy by less than 1e-3 fJ over a slot. A second deck of each sample, the
DC leakage deck of the nominal flow with the sample's offsets, gives the leakage power of every input vector. A deck
with zero offsets is run at the same settings, and each row's mean is the nominal table value plus the shift of the
Monte Carlo mean from that deck. The enable and disable timing tables of a three-state cell keep the slower side
state, so those rows have no nominal value of their own and carry the Monte Carlo mean. An energy row samples the
cell's own energy, as its group holds it. The capacitance rows are the switching capacitance, and the written pin
capacitance has no sigma row (``own:sigma_csv:typ/pin_capacitance``).

With zero offsets the deck of sg13g2_nand2b_2 gives the output energies of the pin decks within 0.02 fJ and the
delays within 0.5 ps, and a higher nmos threshold slows the falls of Y (tests/test_monte_carlo_spice.py).

Step scatter
~~~~~~~~~~~~

A step error that differs from sample to sample adds to the sigma and does not cancel. Before the Monte Carlo
run, the first 20 draws of each cell are simulated at the nominal 100 ps ceiling and at each longer candidate
(200 ps and 400 ps). A candidate passes when, for every row of every cell, the sample sigma of the differences
between the two ceilings stays within 10 % of the row's sigma at the nominal ceiling. The Monte Carlo ceiling is
the longest candidate that passes together with every shorter one, and the nominal ceiling when none does.
The command prints each candidate's worst row, build/CORNER/monte_carlo/brute/step_scatter.json keeps the
figures, and the report gives the chosen ceiling.

On 2 cores the brute run of the CI sample took 274.7 s and its replay 105.8 s (clean clone at 08832f6). The
brute run simulated 241 decks of each cell (200 samples, 40 at the longer step-scatter ceilings and the
zero-offset deck), about 1.1 s of wall time a sample of the three cells, so the 800 samples of the three methods
and the replays come to about 16 min. With smos as well, the Monte Carlo stages took 677.1 s of their 30 min at
57a5415: brute 209.5 s, the sigma-space check with the kit's LVS of the three cells 13.0 s, the brute replay with
the finite differences 112.0 s, smos 225.3 s and its replay 117.3 s (doc/samples/stages_typ_2cores_57a5415.tsv).
With bpv, the round trip and a leakage deck for every sample, the clean clone at 7284576 took 1208.2 s for the
Monte Carlo stages and 1900.1 s in all: brute 297.8 s, its replay 157.5 s, the round trip 281.4 s, smos 304.7 s
and its replay 134.5 s, while a proof run used the other six cores.

smos Monte Carlo and the method comparison
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``items sample --run ci --method smos`` runs the same decks with the offsets of the smos generator (smos above),
200 samples with seed 7, at the ceiling that the step-scatter check chose for brute, which it reads from
build/CORNER/monte_carlo/brute/step_scatter.json. ``items fit --method smos`` fits them as brute's, and
``items lib`` writes the smos sigma of every row into the sigma_smos column of the cell's CSV, refusing a smos fit
of another run or seed or with other rows. ``items replay --method smos`` replays the smos column against its own
generator with seed 8 and 100 samples, at the same family-wise level.

``items compare --against brute --run ci`` reads the sigma CSV files of the run's cells and takes, for every
energy row, the ratio of the smos sigma to the brute sigma. The rows fall into the six energy classes (output
rise and fall by the output's edge, hidden rise and fall and the three-state enable and disable by the input's
edge), and the median ratio of each class must lie within the specification's 20 % of 1. The worst row of each
class, the one furthest from 1, is printed, and a histogram of each class is written to build/hist/ as
methods_smos_CLASS.png. A class without rows fails, because nothing was compared, as do a CSV with a missing or
extra column, a sigma that is not a number and a row without a smos sigma. Each class is judged under
``own:methods:RUN/smos/CLASS``.

On 2026-12-20 the CI sample gave class medians of 0.985 (output rise), 0.992 (output fall), 1.027 (hidden rise),
0.969 (hidden fall), 0.866 (three-state enable, two rows) and 0.893 (three-state disable, two rows), and the smos
replay put all 70 rows inside their interval (``items compare --against brute`` and ``items replay --method smos``
on the samples of that day in build/). With gradient constants of a few µV/µm the gradient term adds about 0.2 %
to a pair's sigma in these cells, so smos and brute differ mostly by their draws.

Fit and sigma files
~~~~~~~~~~~~~~~~~~~

``items fit --method brute`` takes the sample sigma (n - 1) and the mean of every row and writes
build/CORNER/fit/brute/CELL.json. It fails when the Monte Carlo or nominal file of a cell is missing or garbled,
when a row has fewer finite samples than the run, and when the sigma point does not lie on the nominal grid.
``items lib`` then writes one CSV for every fitted cell beside the library, in build/items_CORNER/CELL.csv, with
the columns cell, pin, related_pin, when, edge, kind, slew_ns, load_pf, mean, sigma_brute, sigma_smos, sigma_bpv,
samples, seed and run. Its comment lines name the command, say which column is empty and why, name the seed of
the round-trip runs that the bpv column comes from, and give the units. The seed column is that of the brute
runs.

.. list-table::
   :header-rows: 1

   * - kind
     - pin, related_pin and edge
     - unit
   * - output_energy, delay, transition
     - the output, the input, the output's edge
     - fJ, ns
   * - hidden_energy, enable_energy, disable_energy
     - the input, none, the input's edge
     - fJ
   * - enable_delay, enable_transition, disable_delay
     - the three-state output, the enable input, the edge of Liberty's table (rise for 0 to Z on a disable)
     - ns
   * - switching_capacitance
     - the input, none, its edge, the mean over the output, enable and disable events of the pin
     - pF
   * - leakage
     - none, none, none; when is the input vector, and slew_ns and load_pf are empty
     - pW

Replay
~~~~~~

``items replay --run ci`` runs the brute Monte Carlo of the run again with 100 samples and the run's seed plus
one, at the ceiling of the fit, and compares the sigma of every row with the fitted one. Under a correct flow the
ratio of the fitted to the replayed sample sigma is that of two samples of one normal population, so its
interval comes from the F distribution with 199 and 99 degrees of freedom. The level is the specification's
0.003 shared over the R rows checked (0.003/R for each row), so a correct flow fails one run in about 330
whatever the row count. The 70 rows of the CI sample give an interval of 0.709 to 1.457, and about 360 rows would
give 0.69 to 1.51, where one row 1.5 times off is caught only about half the time. The test therefore scales
every row. The command prints the interval, the five rows furthest from 1 and the verdict under
``own:replay:RUN/brute``.

The same command simulates Monte Carlo sigmas a second way. For the output event A_N to Y rise when B, the
hidden event A_N rise when !B and the leakage when !A_N&B (the leakage state with the largest sigma) of
sg13g2_nand2b_2, the decks of every event and of the leakage are run with each parameter of each device moved
alone by one per-device sigma down and up, and the central differences give the sensitivity of each row to every
device parameter. Each device's sensitivities are combined with its per-device sigmas and the correlation of its
type, and the devices add in variance, because they are drawn independently. The brute sigma must lie within the
sampling interval of a sample sigma of 200 samples at the same family-wise level (0.838 to 1.168 of the result for
three rows), under ``own:replay:RUN/finite_difference``. The leakage depends on the threshold exponentially, so
its linear sigma from the differences is expected to lie a little below the sampled one.

On 2026-12-20 the replay of the CI sample put all 82 rows (with the leakage rows) inside their interval, the
furthest at 1.208 (sg13g2_xnor2_1 A to Y rise transition when B), and the finite differences gave 0.05467 fJ,
0.05329 fJ and 18.92 pW against the brute 0.05636 fJ, 0.05372 fJ and 20.35 pW, ratios of 1.031, 1.008 and 1.076
(``items replay --run ci`` on the samples of an ``items sample --run ci`` run of that day in build/, 8 workers,
at the working tree of the bpv commit).

bpv and the round trip
~~~~~~~~~~~~~~~~~~~~~~

bpv follows Unified Statistical Modeling for Circuit Simulation, section 5: every row of a cell (energy, delay,
transition, leakage and pin capacitance at the sigma point) is taken as linear in the offsets of every device
parameter, and its variance is carried forward from the parameters, or the parameters' variances are solved
backward from the rows.

Regression (items/regression.py). Each Monte Carlo file keeps the offsets of every sample, device by device in the
order dvt, dmu, dl, dw. Every row is fitted by ordinary least squares with an intercept (scikit-learn's
LinearRegression), with the columns scaled to their own spread so that volts and metres do not differ by six
orders, and the standard error of each sensitivity is the residual variance (over n - p - 1) times the diagonal of
the inverse of X'X of the centred offsets. A fit with fewer than p + 2 samples, a parameter that does not vary, a
column-scaled condition number of the offsets past 1e6, or a value that is not a number fails. On the CI sample
the linear model carries 97 % to 99.99 % of every row's variance (the least, 97.2 %, is the leakage of
sg13g2_xnor2_1 when !A&!B, whose dependence on the threshold is exponential).

The model (items/bpv.py). With c the eight area constants (nmos and pmos threshold, mobility, length and width,
in the units of the statistics file), the variance of a row is the sum over the devices of (g b)' R (g b), where
b holds the row's sensitivities to the device's four parameters, g the per-device sigma of each parameter for a
constant of 1 (its unit scale over the square root of 2 W L m), and R the correlation matrix of the device's type.
This is c' Q c for one 8 by 8 matrix Q of each row, which the forward and backward steps share. A test computes
the same sigma as b' S b with the covariance S that the brute draws use.

Forward step, ``items fit --method bpv --run ci``. The sensitivities are fitted on the round-trip runs (below), and
each row's sigma is the square root of c' Q c at the constants of the statistics file. The sigma is the linear
part alone: the residual variance is not added. The fit writes build/typ/fit/bpv/CELL.json with the sigma, the
share of variance explained, and every sensitivity with its standard error, and ``items lib`` writes the sigma
into the sigma_bpv column.

Round-trip runs, ``items sample --run ci --method round_trip``. data/round_trip.toml multiplies each area constant
of the statistics file by a fixed factor between 0.7 and 1.4 (nmos threshold 1.3, mobility 0.8, length 1.2, width
0.7; pmos threshold 0.75, mobility 1.4, length 0.9, width 1.1) and gives the sample count, 200, and the seed, 11.
The draws of each cell are normal, centred, whitened by their own sample covariance and coloured by the injected
covariance, so that their sample covariance equals the injected one to rounding (tests/test_draws.py). A cell needs
at least two more samples than offsets (sg13g2_mux2_1 has 12 devices and 48 offsets). The generator is named apart
from brute's, so no seed repeats brute's normals.

Backward step, ``items check round-trip --run ci``. The sensitivities and residual variances come from the brute
runs, and the round-trip runs give only the sample sigma of every row, never their offsets. Fitted on the runs
that it inverts, the regression would meet the backward equations by construction (case C2 of the second plan
review), and a test whose round-trip runs answer with 1.3 times the brute sensitivities shows that the check then
recovers constants 1.3 times too large. The constants are found by scipy.optimize.least_squares (trust-region
reflective, lower bound zero, started from the statistics file) on the relative error of every row's sigma, the
model sigma being the square root of c' Q c plus the brute residual variance, with the correlations inside Q. The
condition number of the Jacobian at the solution, with its columns scaled to unit length, is printed; a constant
that no row sees makes it infinite. Each recovered constant is compared with the injected one against the
specification's 10 %.

Expected errors, ``items check round-trip --plan --run ci``. Before the round-trip runs, the plan takes the brute
sensitivities and residuals as the truth and repeats the whole arrangement 200 times on that linear model: a brute
run of 200 normal draws with residuals drawn as random mixtures of the fitted residual rows, fitted again, a
moment-matched round-trip run of 200 samples, and the backward step with the refitted sensitivities. The
root-mean-square relative error of each constant over the trials is its expected error. A constant whose expected
error at three standard deviations is within 10 % is gated on its measured error under
``own:round_trip:RUN/CONSTANT``. Any other cannot be observed at this sample count: its row
``own:round_trip:RUN/CONSTANT/observable`` must stand on signoff/pending with the expected error, the check fails
it while three times the expected error exceeds 10 %, and its measured error is printed and not gated, because a
pass at one seed would be chance. The plan holds a hash of the brute files, and the check refuses a plan made from
other runs or another round-trip file.

Second simulation, ``items replay --run ci --method bpv``. The central differences of the brute replay (Replay
above) give the slope of the A_N to Y rise energy when B of sg13g2_nand2b_2 to every device parameter; the
parameter whose slope times its per-device sigma is largest is chosen from the differences alone, and the bpv
sensitivity to it must lie within its standard error of the difference, under ``own:replay:RUN/sensitivity``.
The same command holds the bpv column to the methods limit against the sigmas of the brute replay (seed 8, 100
samples), by class median, under ``own:replay:RUN/bpv/CLASS``, and ``items compare --against brute`` judges bpv
as it judges smos, under ``own:methods:RUN/bpv/CLASS``.

The clean-clone CI run at 7284576 on 2 cores (``taskset -c 0,1``, 2026-12-20, with a proof run on the other six
cores) took 281.4 s for the round-trip runs, 9.5 s for the plan and 3.0 s for the check. Its plan found nmos and
pmos width unobservable at 200 samples (expected errors 3.57 % and 4.04 %), and the check recovered the six
observable constants within 0.73 % (pmos threshold) with a condition number of 7.08, while the two widths came out
+3.66 % and -4.54 %. bpv over brute gave class medians of 0.918 to 0.993, bpv over the brute replay 0.987 to
1.098, and the bpv sensitivity of the A_N to Y rise energy when B to the threshold of N0 was -4.3327 fJ/V with a
standard error of 0.0279 against a central difference of -4.3498 fJ/V, 0.62 standard errors apart.

The proof run at d8c99e5 (six cells, 440 rows) found only nmos width unobservable (expected error 3.58 %) and a
condition number of 9.46. Its measured errors were larger than their expected errors: nmos mobility -6.36 %
against 1.34 % expected (4.7 expected errors), nmos threshold +1.93 % against 0.57 % and nmos length +2.07 %
against 0.89 %, all within the 10 % limit, and nmos width -9.92 %. The trials take the brute slopes and residuals
as true in the round trip as well. The response is not linear over the wider round-trip spread (nmos threshold at
1.3 times its constant), so its slopes there differ from the brute ones: the round-trip sigmas of
sg13g2_a221oi_1 and sg13g2_mux2_1 scatter by 1.16 % and 1.13 % about their prediction from the brute slopes, and by
0.02 % about the prediction from slopes fitted on the round-trip runs themselves (a fit made outside the flow for
this comparison), while their residuals carry about 0.1 % of the variance. These two cells alone recover nmos
mobility 9.9 % and 7.5 % low. The expected errors of the proof arrangement are therefore optimistic, and a constant
gated on them can miss more often than three standard deviations suggest. Synthetic cells with a cube term on the
nmos threshold (1.08 % off against 0.08 % expected) and with a square term (3.96 % against 0.64 %) show the same,
and stand as listed xfails in tests/test_bpv.py under own:round_trip:nonlinear_expected_error.

Proof run
~~~~~~~~~

``make proof`` (tests/proof.sh) runs the whole flow on the six proof cells at typ, using every core, in build/proof/
with the ngspice cache of build/: ``items sample`` and ``items probe``, the brute, smos and round-trip Monte Carlo
with their fits (200 samples with seed 7, the round trip its own 200 with seed 11), ``items check sigma-space``, the
round-trip plan and check, ``items lib``, ``items compare --against brute``, the three replays, the kit, direct and
path checks, ``signoff run signoff/items.toml``, ``items pending`` and ``items report --proof``. The locked
configuration of signoff names build/items_typ.lib, and its planted faults rebuild the nominal files of build/, so
the run writes the same nominal files and library there as well (from the cache, in a few seconds).

doc/samples/proof_typ.md and its figures come from the run at b14e968 on 6 cores, which found every ngspice run in
the cache of earlier runs and took 299.1 s in all. A proof row that misses stands on signoff/pending under
``own:CHECK:proof/ITEM`` with its figure, and the CI run judges only its own ``ci`` rows, as the keys of the two
runs never match each other. The run at 7284576 took 1496 s
on 6 cores with the brute transients of earlier proof runs in the cache, 454 s of it for smos and 558 s for the
round trip; the run at 57a5415 took 1894.0 s on 6 cores from an empty cache for brute and smos alone. In the run at
d8c99e5 the ceiling stayed at 100 ps, all 440 rows of brute and of smos lay inside their replay intervals, the class
medians of smos over brute were 0.866 to 0.999 and of bpv over brute 0.918 to 1.028, and bpv over the brute replay
0.975 to 1.004.

Report
~~~~~~

``items report`` gathers one run into a single document: build/report.md after ``make test`` and
build/proof/report.md after ``make proof``, whose last stage it is. tests/stages.sh and tests/proof.sh write
run.txt as they start (commit, uncommitted changes, date, core count), and the report names that run at its top,
in the first line of every section and in the footer of every figure. The sections come in this order.

.. list-table::
   :header-rows: 1

   * - section
     - contents
   * - Library
     - per cell the arcs by kind, hidden and three-state power groups, leakage states and grid size, whether the
       cell is in the library (a left-out cell with its pending row); the kit's six corners, built or pending with
       their rows; the grid points added and why
   * - Nominal accuracy
     - the kit comparison by class over the library's cells (from kit_classes.json, which
       ``items compare --against kit`` writes beside its histograms) and one figure of the error histograms of
       every class; the kit and direct verdict of every cell; the direct check's worst off-grid point; the worst
       timed path and the pending path energy; signoff's verdict and each of its checks, an open item with its row
   * - Instance parameters
     - build/probe.md
   * - Statistics file
     - the area and gradient constants and the correlation matrices of data/statistics.toml, with its statement
   * - Methods
     - the median sigma of each class for brute, smos and bpv, the step scatter, the class medians of smos and bpv
       over brute with the worst row (the log of ``items compare --against brute``), a figure of the smos and bpv
       over brute sigma of every energy event, one figure a cell of the bpv sensitivity of each energy event to
       each device parameter (the regression coefficient times the parameter's per-device sigma), and the sigma of
       every row by every method
   * - Replay
     - the three replays with their intervals and the finite-difference figures
   * - Sigma space
     - the four figures of ``items check sigma-space``
   * - Round trip
     - every constant injected and recovered, its error, expected error and state (pass, a listed miss, or not
       observable with its pending row, and how many expected errors off it lies when that is more than three),
       the condition number, and a figure of the recovery
   * - Claims of the smos paper
     - the claims of sections II-A and II-D recomputed by ``items check sigma-space``
   * - Planted faults
     - every ``[[fault]]`` entry of signoff/items.toml with the first paragraph of its patch, the check that must
       catch it and signoff's verdict
   * - Stage times
     - every stage with its status and time against the 2-core budget, and the budget groups
   * - Pending list
     - every row of signoff/pending with its reason

A section whose input is missing or garbled stops the report with the file it lacks, because a section without
data would read as a pass. A part that stands on signoff/pending is printed as pending with its row, never as a
pass: a corner that is neither built nor listed, and an unobservable round-trip constant that is not listed, are
errors or failures. Figures are PNG files beside the report, named after it (build/report_kit.png), at 90 dpi
with a palette of 256 colours, and a figure past 200 kB stops the report (the 160 events of sg13g2_a221oi_1 made
a 245 kB sensitivity map before the palette). doc/samples/proof_typ.md and its figures doc/samples/proof_typ_*.png
are written by ``items report --proof --build build/proof --output doc/samples/proof_typ.md`` after
``make proof``.

Instance parameters
~~~~~~~~~~~~~~~~~~~

Mismatch offsets reach the PSP model through instance parameters of the compiled OSDI model (psp103va). The flow
uses four of them: ``delvto`` (added to the threshold, V), ``factuo`` (the zero-field mobility factor, 1 plus the
offset), ``l`` and ``w`` (added, m). The wrappers take them as ``dvt``, ``dmu``, ``dl`` and ``dw``. ``items probe``
checks that each of the four moves the drain current as expected, and finds which other instance parameters move
it at all.

The candidates are the ``in`` and ``inout`` instance parameters that ``devhelp -csv psp103va`` prints in an
ngspice session. Every line of that section must parse, and every candidate must be stepped or left out with a
reason, so a model that gains a parameter stops the probe. The multipliers (``m``, ``_mfactor``, ``mult``), the
finger count ``nf``, the gate contact count ``ngcon`` and the temperatures (``temp``, ``dt``, ``dta``, ``trise``)
are left out, because they set the device count, the layout or the temperature rather than a device offset.

The devices are those of sg13g2_inv_1 with the kit's junction geometry (nmos 0.74 µm by 0.13 µm, pmos 1.12 µm by
0.13 µm) at typ. decks/probe.sp.j2 extends the cell template, so the four offsets go through the wrappers
themselves. Every other parameter is stepped on a direct instance of the model, in a subcircuit that includes the
kit's parameter file as the wrapper does. The direct instance without a step must carry the wrapper's current to
1e-9, and every step is read back from its instance, so that a step the model ignores is not taken for a parameter
without effect. Each device has its own drain source, and one ngspice session for each device type holds them
all, with the currents printed to 15 digits.

.. list-table::
   :header-rows: 1

   * - quantity
     - \|Vgs\|
     - \|Vds\|
   * - change of every step, and whether it moves the current
     - 1.2 V
     - 1.2 V
   * - square-law fit of the threshold Vt and gain k
     - 0.7 V and 1.0 V
     - 1.2 V
   * - delvto effect against its estimate
     - 0.85 V
     - 1.2 V
   * - factuo effect against its estimate
     - 0.6 V
     - 0.05 V

The square law sqrt(Id) = sqrt(k) (Vgs - Vt) is fitted through the two points, which lie in saturation and at
least 0.27 V above the threshold. The delvto estimate is the relative change of k (Vgs - Vt)² at the middle point
when Vt grows by the step. The factuo estimate is the step itself, against the change in the linear region. factuo scales the gain of
the channel but not the model's series resistance, so the change falls short of the step as the channel
resistance falls. The pmos gave 0.908 of the step at 0.6 V, 0.740 at 0.85 V and 0.583 at 1.2 V, and with the
kit's series resistance factors (``sg13g2_lv_nmos_rsw1``, ``sg13g2_lv_pmos_rsw1``) set to 1e-6 both types gave
1.000 at all three (hand decks of 2026-12-20). The factuo point therefore sits about 0.2 V above the threshold, where the
channel resistance dominates.

The probe fails when one of the four moves the current at 1.2 V by less than 0.1 %, when a ratio of measured to
estimated effect lies outside 0.8 to 1.2, when a step is not read back, or when an ngspice run fails or leaves a
value missing. It writes build/probe.md, which ``items report`` includes. ``items probe`` of 2026-12-20 gave these
figures (pmos voltages, currents and thresholds are magnitudes).

.. list-table::
   :header-rows: 1

   * - parameter
     - step
     - nmos change
     - pmos change
   * - ``delvto`` (``dvt``)
     - +10 mV
     - -2.18 %
     - -2.16 %
   * - ``factuo`` (``dmu``)
     - +0.02
     - +1.79 %
     - +1.39 %
   * - ``l`` (``dl``)
     - +2 nm
     - -0.201 %
     - -2.38 %
   * - ``w`` (``dw``)
     - +4 nm
     - +0.58 %
     - +0.352 %

.. list-table::
   :header-rows: 1

   * - device
     - Vt
     - delvto measured, estimate, ratio
     - factuo measured, estimate, ratio
   * - nmos
     - 0.4267 V
     - -4.73 %, -4.67 %, 1.013
     - +1.95 %, +2 %, 0.974
   * - pmos
     - 0.3713 V
     - -4.18 %, -4.13 %, 1.011
     - +1.82 %, +2 %, 0.908

A positive delvto lowers the current of both types, so it raises the threshold magnitude of the pmos as it does
that of the nmos, and tests/test_probe.py checks that sign. The nmos ``l`` step is the closest to the floor, at
twice it. None of the 23 other parameters moves the current. The stress (``sa``, ``sb``, ``sd``), well proximity
(``sc``, ``sca``, ``scb``, ``scc``), edge transistor (``delvtoedge``, ``factuoedge``), gate resistance (``xgw``),
diffusion square (``nrs``, ``nrd``) and junction (``as``, ``ps``, ``absource``, ``lssource``, ``lgsource``, ``jw``,
and their drain counterparts) parameters change the current at 1.2 V by nothing within 15 digits, except ``ad``
and ``pd`` at 1e-14 to 2e-13 of it. The kit's parameter file leaves the edge transistor off (``swedge`` = 0) and sets
the stress and well proximity coefficients and the diffusion sheet resistance to 0.
