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

Time step
---------

Every transient has a largest time step of 20 ps. ngspice reads a measurement between its own
time points by straight lines, so an edge of Z that spans few of them reads slow. A DATA or
NULL run whose measured edge of Z, 20 % to 80 %, spans fewer than six steps is therefore
simulated again from the start at a step of an eighth of the slew it read, and the new run is
held to the same rule. A first reading is at most 30 % slow, which the margin between six and
eight covers, so a third run is rare, and a run that still falls short after two finer runs
stops the job with one line. The delay, slew and energy of a table entry all come from its last
run, and the result file keeps the step of each entry beside its side state. Leakage walks and
pin capacitance runs keep the 20 ps step.

The survey below took the first side state of every arc of the eight drawn cells at both
corners, at the three least loads and all seven input slews, at steps of 20, 10, 5 and 2.5 ps,
and held each slew against the same run at 1 ps. A reading is sorted by the number of its own
steps that the edge spans:

.. list-table::
   :header-rows: 1

   * - edge of Z over
     - readings
     - slowest
     - fastest
   * - fewer than 2 steps
     - 128
     - 29.0 % slow
     - 4.2 % slow
   * - 2 to 4 steps
     - 736
     - 17.9 % slow
     - 0.4 % fast
   * - 4 to 6 steps
     - 1053
     - 3.9 % slow
     - 0.7 % fast
   * - 6 to 8 steps
     - 968
     - 1.6 % slow
     - 0.3 % fast
   * - 8 steps or more
     - 5515
     - 0.8 % slow
     - 0.2 % fast

It was made by ``tclsh tests/cases/char/steps.tcl build/charA/build/extracted`` with the
characteriser of 81dad4e on the layouts of 8447928, and ``tests/char.test`` reads it (step-survey-kept and
step-survey-short). Six steps is the least whole count that keeps the error within a third of
sign-off's 5 %, since from five to six steps a reading was up to 2.0 % slow.

The fast edges of th12_1 and th13_1 were the ones that sign-off's arcs check failed at the
least load before the rule. The runs that the characteriser makes now, and the same deck at a
0.25 ps step, are kept in ``tests/cases/char/`` and read by ``tests/char.test`` (fast-th12 and
fast-th13):

.. list-table::
   :header-rows: 1

   * - arc
     - 20 ps step
     - characteriser
     - 0.25 ps step
     - sign-off
   * - th12_1 NULL arc of B, tt, 0.2823 ns, 0.5 fF
     - 30.17 ps
     - 25.22 ps at 3.772 ps
     - 25.10 ps
     - 25.07 ps
   * - th13_1 DATA arc of C, ss, 0.02305 ns, 0.5 fF
     - 44.07 ps
     - 40.23 ps at 5.509 ps
     - 40.01 ps
     - 40.27 ps

The characteriser's runs were written by ``tclsh tests/cases/char/fast_edge.tcl
build/charA/build/extracted`` and the sign-off figures come from ``signoff run
signoff/acorn.toml -D views=build/charA --out build/signoff-charA -j 2 --only
liberty,logic,arcs`` after ``make corners OUT=build/charA``, both with the characteriser of 81dad4e on the layouts of 8447928. In that run every liberty, logic and arcs item of the eight drawn cells passed, and
every slew of th12_1, th13_1 and th33_1 that it simulated lay within 0.9 % of its table.

A 2.5 ps step in every run would resolve a 25 ps edge as well, but with eight times as many
time points in every run. The rule runs again only the entries whose edge is short, which lie
at the least loads.

Arcs and tables
---------------

Every input has a DATA arc (Z rising, ``timing_type : combinational_rise``) and a NULL arc (Z
falling, ``combinational_fall``), in separate ``timing`` groups, both ``positive_unate``. The
tables follow the kit's: input slew from 0.01 to 1.5 ns and load from 0.5 fF to the drive's
limit (0.14 pF for drive 1), seven geometric steps each. Delay runs from 50 % of the input to
50 % of Z, and slew from 20 % to 80 %. The input is a straight ramp, so a slew s has a ramp of
s / 0.6 from rail to rail.

The drive's limit is the last load of the grid and the cell's ``max_capacitance``, and
``max_transition`` is 1.5 ns on every pin and as the library's default. The grid is cut so that
no transition table of either corner reaches 1.5 ns at or below the limit: on the grid that
ended at 0.15 pF, the ss rise transitions of the cells of ca989e5 with a 1.5 ns input slew were
1.54 to 1.55 ns at 0.15 pF and reached 1.5 ns at 0.145 to 0.146 pF, taken linearly between the
last two loads. At 0.14 pF the greatest ss transition of the eight drawn cells is 1.443 ns (th33_1,
in the Liberty of d10139e), and th34w2_1's is 1.439 ns. The Liberty writer checks every transition
entry of its corner and stops with one line, naming the cell, pin, table and grid point, when
one passes 1.5 ns, so a load limit that lets the slew pass max_transition cannot be written.

A DATA arc depends on the side state, the other inputs that are already DATA. Each side state in
which the input completes the set function is simulated at nine surveyed points of the grid:
its four corners, its centre and the middles of its four edges. Every side state that comes
within 2 ps of the slowest at any surveyed point is swept over the whole grid, and each table
entry is the slowest of the swept states at that point, so a near tie (TH34w2's A with B, C or
D) gives the slower state at every point. The sweep takes the surveyed points' runs from the
survey rather than simulating them again. After the sweep the survey is a guard for the states
that were left out: at each surveyed point the table must hold every surveyed state to within
0.1 ps, and the job fails with one line naming the state and the point when it does not. A
state left out is more than 2 ps faster than the slowest at all nine points; between them the
table is that of the swept states, and a state left out that overtook them between surveyed
points by more than 2 ps would not be seen. A NULL arc has one state: Z high with every other
input already NULL, the last of them having fallen one settle spacing before the measured edge
(0.70 ns at tt and 0.5 fF). Its tables hold for that wait, and a longer wait is slower. After
1 us the NULL-wait bench (``doc/null_wait.rst``) finds every NULL arc within 5 % of its table
at ss and all but two at tt, where the last input of a four-input reset chain at 0.01 ns and
0.5 fF is up to 5.5 % slower (thand0_1 D, 295.3 ps against 280.0 ps, in the sign-off run of a
clean clone of d10139e). No ``when`` is written on an arc, so each table is that of the slowest
side state.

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
   * - ``cell_leakage_power``
     - the mean over the input vectors, each equally likely; a vector that holds has two
       states, Z high and Z low, which are averaged first
   * - internal energy
     - supply charge times VDD from the start of the measured edge to the stop, less the leakage
       of the final state over that time and, for a rising Z, less the charge delivered into the
       load over the same window, C times the rise of Z from the edge to the stop, times VDD;
       in pJ, as ``rise_power`` (DATA) and ``fall_power`` (NULL) of each input

A run stops when Z is within 2 % of its rail, not at the rail, so the load term takes the rise
of Z that the run measured rather than the whole swing. With the whole C VDD^2 subtracted, the
rise energy of th23_1's A with B at tt, 0.01 ns and 0.15 pF was 0.01783 pJ, 5.8 % below the
0.01893 pJ of the same run held until Z had settled 9.2 ns after its edge; with the measured
rise it is 0.01883 pJ, 0.5 % below (``tests/char.test`` energy-heavy, on the stored session
output of th23_1 of ca989e5).

Leakage is taken at an operating point because the internal nodes of an off stack settle by
subthreshold current over hundreds of nanoseconds and more, which a transient average does not
reach. The state is first walked in a transient, and the operating point that follows starts Z
and Zb where the walk left them (``.nodeset`` through ``alterparam``), so a holding vector keeps
the level that the walk gave it. Z is checked against its rail again after the operating point.
A vector that holds has two leakage states. Their ``when`` names the output pin, as in
``A&!B&!C&Z``, because OpenSTA warns on a ``when`` that names the statetable's inner node.

A cell that holds its output has a ``statetable`` over its inputs and the inner node ``IQ``,
one row for each input vector: H where the set function is true, L where every input is NULL
and N (hold) otherwise. ``IQ`` is declared in its own ``pin`` group with ``direction :
"internal"`` and ``internal_node : "IQ"``, so OpenSTA reads it as an internal pin and Yosys
leaves it out of the cell's ports. Z has ``function : "IQ"`` rather than ``state_function``,
because OpenSTA leaves an output that carries only a ``state_function`` without a function.

A cell that holds nothing is written as a combinational cell, with no ``statetable`` and no
``IQ``. These are the gates in which every input sets Z alone (TH12 and TH13). The network
code gives them no hold networks, so Z is the set function of the present inputs.
Its ``function`` is the gate's set expression in Liberty's syntax, ``|`` for a sum and ``&``
for a product:

.. list-table::
   :header-rows: 1

   * - cell
     - set expression
     - ``function`` of Z
   * - th12_1
     - ``A+B``
     - ``A | B``
   * - th13_1
     - ``A+B+C``
     - ``A | B | C``

The writer decides from the gate definition whether a cell holds, so a new gate needs no list
of names. No vector of such a cell holds, so its leakage states carry no Z term. The area is
the LEF width times the 4.08 um slice height.

Verilog models
--------------

``tools/verilog.tcl`` writes ``verilog/<cell>.v`` from the gate table and both Liberty files.
Each file holds its own UDP, named after the cell, so each file compiles alone and all of them
compile together. A cell that holds its output has a sequential UDP (``<cell>_state``) with the
power-up state NULL. A cell that holds nothing has a combinational UDP (``<cell>_function``)
with one row for each input vector, as ``0 0 : 0;``, and no ``reg`` or ``initial``, so Z is
unknown until its inputs are driven and then follows the present inputs alone. The
``specify`` block gives each input a DATA (rise) and a NULL (fall) delay, each a min:typ:max
triple at 0.1 ns input slew and 5 fF load: the typical table's delay at that point as minimum
and typical, and the slow table's as maximum, each interpolated bilinearly in its own table
and rounded to 1 ps. A simulation with ``iverilog -gspecify -Ttyp`` (or ``-Tmin``) runs with
the tt delay and one with ``-Tmax`` with the ss delay. The writer takes the typical Liberty
first and the slow one second, and stops with one line when a slow delay lies below the
typical one. Each part lies inside its own corner's table, and sign-off's liberty check judges
each part of a triple against the range that the corners' tables span.

Results
-------

TH23 at 0.1 ns input slew and 5 fF, interpolated in the committed Liberty files of d10139e,
which were written by ``make lib OUT=build/v2`` and ``make corners OUT=build/v2`` on the
layouts of that commit. They are the parts of the Verilog triples, typical and slow:

.. list-table::
   :header-rows: 1

   * - input
     - DATA tt
     - NULL tt
     - DATA ss
     - NULL ss
   * - A
     - 261 ps
     - 253 ps
     - 421 ps
     - 360 ps
   * - B
     - 296 ps
     - 279 ps
     - 488 ps
     - 397 ps
   * - C
     - 283 ps
     - 280 ps
     - 472 ps
     - 400 ps

The time of each job, model load included, with the characteriser before the time-step rule
and with it. Times on this machine, which other work shares, varied by as much as 40 % from
one run to the next, so each cell and corner was characterised by both versions at the same
time, one on each of two cores (``taskset -c 2`` and ``taskset -c 3``), and again with the
cores swapped; the table gives the mean of the two. Each job was ``tclsh char/characterise.tcl
CELL CORNER build/charA/build/extracted/CELL.spice build/charA/lef/CELL.lef RESULT``, with
the ``char/`` of 8447928 and of 81dad4e. Each DATA arc surveys
every side state at nine points and sweeps the near ties, so th34w2_1 and thand0_1, with six
and four side states on an input, take the longest.

.. list-table::
   :header-rows: 1

   * - cell
     - tt, 20 ps step only
     - tt
     - ss, 20 ps step only
     - ss
   * - th22_1
     - 12.1 s
     - 14.9 s
     - 15.1 s
     - 18.9 s
   * - th23_1
     - 23.4 s
     - 31.7 s
     - 45.1 s
     - 51.3 s
   * - th34w2_1
     - 53.2 s
     - 72.6 s
     - 71.7 s
     - 73.9 s
   * - thand0_1
     - 50.6 s
     - 64.7 s
     - 62.0 s
     - 61.7 s
   * - th24comp_1
     - 31.3 s
     - 41.0 s
     - 69.9 s
     - 73.0 s
   * - th12_1
     - 10.1 s
     - 11.6 s
     - 7.9 s
     - 9.9 s
   * - th13_1
     - 12.0 s
     - 16.1 s
     - 10.9 s
     - 16.0 s
   * - th33_1
     - 17.8 s
     - 23.0 s
     - 33.5 s
     - 36.7 s
   * - all
     - 210.5 s
     - 275.6 s
     - 316.0 s
     - 341.4 s

The rule adds 31 % at tt and 8 % at ss, 17 % over both, because the edges that it runs again
lie at the least loads and are fastest at tt. Over the sixteen jobs of ``make corners
OUT=build/charA JOBS=2`` ngspice took 3.28 million time points, against 2.59 million in the
same sixteen jobs made by the ``char/`` of 8447928. That ``make corners``, under ``taskset -c
2,3``, took 4 min 40 s.
