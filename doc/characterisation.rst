Characterisation
================

The Liberty files ``lib/acorn_tt_025C_1v80.lib`` and ``lib/acorn_ss_100C_1v60.lib`` are written
by the characteriser in ``char/`` from the netlist that ``signoff extract`` writes for each cell
from its built layout. That netlist is flat, carries the coupling capacitance that Magic
extracts, and is the one that sign-off simulates again, so the tables are judged against the
same circuit that made them. Simulation uses ngspice 45 with the kit's models
(``libs.tech/combined/sky130.lib.spice``), one thread per session.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - Liberty
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - ``lib/acorn_tt_025C_1v80.lib``
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - ``lib/acorn_ss_100C_1v60.lib``

``make lib`` writes the typical file with the other views, and ``make corners`` writes both.
Make runs one job for each cell and corner, as many at once as the machine has cores
(``JOBS``). Each job is ``tclsh char/characterise.tcl CELL CORNER NETLIST LEF RESULT``, and
``char/liberty.tcl`` gathers the results of a corner into its library. An unknown corner stops
make, or the characteriser, with one line that names it.

Sessions
--------

A job opens one ngspice session with ``ngspice -p`` and drives it from Tcl, so the models are
loaded once and every run that follows changes only the input sources and the load with
``alter``. Each run prints its measurements and a marker line, and the session output of every
cell and corner is kept in ``session.log`` in the job's folder under ``build/char/``.

Every run starts with every input NULL and walks its inputs to the state it needs, one input
at a time with 0.05 ns edges. Before the measured edge, Z must lie within 10 % of VDD of the
rail that the gate's own rule gives, and a run that finds Z elsewhere stops the job with one
line naming the cell, arc, side state and grid point. A run stops a fixed time after the start
of its measured edge, the input ramp plus an intrinsic time and a resistance times the load:

.. list-table::
   :header-rows: 1

   * - corner
     - intrinsic
     - resistance
   * - tt
     - 0.6 ns
     - 24 kOhm
   * - ss
     - 1.2 ns
     - 40 kOhm

At the stop Z must lie within 2 % of VDD of its new rail. A run that has not settled by then
fails and is not run again.

Arcs and tables
---------------

Every input has a DATA arc (Z rising, ``timing_type : combinational_rise``) and a NULL arc (Z
falling, ``combinational_fall``), in separate ``timing`` groups, both ``positive_unate``. The
tables follow the kit's: input slew from 0.01 to 1.5 ns and load from 0.5 fF to the drive's
limit (0.15 pF for drive 1), seven geometric steps each. Delay runs from 50 % of the input to
50 % of Z, and slew from 20 % to 80 %. The input is a straight ramp, so a slew s has a ramp of
s / 0.6 from rail to rail.

A DATA arc depends on the side state, the other inputs that are already DATA. Each side state in
which the input completes the set function is simulated at the four corners of the grid, and
the slowest at each corner is swept over the whole grid. Where two side states are slowest at
different corners both are swept and the slower is kept at each point. After the sweep the
characteriser checks that the table holds the slowest side state at each of the four corners,
and fails the job if it does not. A NULL arc has one state: Z high with every other input
already NULL. No ``when`` is written on an arc, so each table is that of the slowest side state.

.. list-table::
   :header-rows: 1

   * - quantity
     - method
   * - pin capacitance
     - charge from the input's source over a 0.1 ns ramp, divided by VDD, with every other input
       NULL; rise and fall separately, ``capacitance`` their mean
   * - leakage
     - the power of every source, inputs included, at the operating point of each reachable
       pair of input vector and Z
   * - internal energy
     - supply charge times VDD from the start of the measured edge to the stop, less the leakage
       of the final state over that time and, for a rising Z, the load's C VDD^2; in pJ, as
       ``rise_power`` (DATA) and ``fall_power`` (NULL) of each input

Leakage is taken at an operating point because the internal nodes of an off stack settle by
subthreshold current over hundreds of nanoseconds and more, which a transient average does not
reach. The state is first walked in a transient, and the operating point that follows starts Z
and Zb where the walk left them (``.nodeset`` through ``alterparam``), so a holding vector keeps
the level that the walk gave it. Z is checked against its rail again after the operating point.
A vector that holds has two leakage states. Their ``when`` names the output pin, as in
``A&!B&!C&Z``, because OpenSTA warns on a ``when`` that names the statetable's inner node.

Each cell has a ``statetable`` over its inputs and the inner node ``IQ``, one row for each
input vector: H where the set function is true, L where every input is NULL and N (hold)
otherwise. Z has ``function : "IQ"``. The area is the LEF width times the 4.08 um slice height.

Verilog models
--------------

``tools/verilog.tcl`` writes ``verilog/<cell>.v`` from the gate table and both Liberty files.
Each file holds its own sequential UDP, named after the cell, with the power-up state NULL, so
each file compiles alone and all of them compile together. The ``specify`` block gives each
input a DATA (rise) and a NULL (fall) delay. The value is the typical table's delay at 0.1 ns
and 5 fF, moved into the range that every corner's table shares and rounded to 1 ps, because
sign-off requires every specify delay to lie inside each corner's table. The typical delay at
that point lies below the least entry of the ss table for every arc of the five drawn cells, so
each of their 34 delays is that least entry.

Results
-------

TH23 at 0.1 ns input slew and 5 fF, interpolated in the committed Liberty files, which were
written by ``make lib OUT=build/views`` and ``make corners OUT=build/views`` on the layouts of
ca989e5:

.. list-table::
   :header-rows: 1

   * - input
     - DATA tt
     - NULL tt
     - DATA ss
     - NULL ss
   * - A
     - 254 ps
     - 286 ps
     - 405 ps
     - 428 ps
   * - B
     - 293 ps
     - 322 ps
     - 480 ps
     - 481 ps
   * - C
     - 279 ps
     - 319 ps
     - 460 ps
     - 479 ps

The time of each job, model load included, in the ``.ci/run`` of 9dd4ab6 on 2 cores
(``taskset -c 0,1``), where two jobs ran at once. ``make lib`` took 180 s there, with the
cells, the abutment array, extraction and the typical corner, and ``make corners`` 178 s for
the slow corner.

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ss
   * - th22_1
     - 16 s
     - 18 s
   * - th23_1
     - 33 s
     - 47 s
   * - th34w2_1
     - 70 s
     - 95 s
   * - thand0_1
     - 58 s
     - 78 s
   * - th24comp_1
     - 48 s
     - 65 s
