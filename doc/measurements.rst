Measurement files
=================

``items sample`` writes one JSON file for each cell and corner, ``build/CORNER/nominal/CELL.json``.
``items lib`` and the compare commands read only these files and the Liberty that is written from them.
Times are in ns, capacitances in pF, energies in fJ and leakage in pW.
Every table is indexed by slew first (rows) and load second (columns).

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - cell, corner, vdd, temp
     - the cell name, the corner name, the supply in V and the temperature in degrees C
   * - area
     - the SIZE of the cell in the kit's LEF, in square micrometres
   * - ports, directions
     - port order of the subcircuit, and ``input``, ``output`` or ``inout`` for each port
   * - supplies
     - ``{"VDD": "primary_power", "VSS": "primary_ground"}``
   * - function
     - the Boolean function of each output in Liberty syntax (``!``, ``&``, ``|``, ``^``, parentheses)
   * - three_state
     - the three-state condition of each output that has one, in the same syntax
   * - leakage
     - a list of ``{"when": ..., "value": pW}``, one entry for every input vector
   * - capacitance
     - ``{PIN: {"rise": pF, "fall": pF}}`` for every input, the mean over the pin's output events at the first
       slew and the smallest load
   * - slews, loads
     - the slew index (ns) and the load index (pF) of the output tables
   * - kit_slews, kit_loads
     - the kit's own indexes that the grid was made from (the header template's slews and the cell's loads)
   * - arcs
     - one entry for each input pin and side state that moves an output (see below)
   * - hidden
     - one entry for each input pin and side state that leaves every output still (see below)

An entry of ``arcs`` holds ``pin`` (the output), ``related_pin``, ``when`` (the side state, empty for a
single-input cell), ``sense`` (``positive_unate`` or ``negative_unate``), ``timing_type``
(``combinational``), and the tables ``cell_rise``, ``cell_fall``, ``rise_transition``,
``fall_transition``, ``rise_energy`` and ``fall_energy``.
Each table is a list of rows over ``slews``, each row a list over ``loads``.
``rise_energy`` is the internal energy of the event whose output rises.

An entry of ``hidden`` holds ``pin`` (the input), ``when`` and the lists ``rise_energy`` and
``fall_energy`` over ``slews``, taken at ``loads[0]``.
``rise_energy`` is the hidden energy of the rising input edge.
