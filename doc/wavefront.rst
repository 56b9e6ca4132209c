Wavefront bench
===============

The wavefront bench shows that every drawn gate switches and holds as its Verilog model says,
on the netlist extracted from its layout. LVS against the hand-written schematic cannot show
this, because a hold network cut in both layout and schematic still passes LVS. One ngspice
deck drives every drawn gate at once through alternating DATA and NULL wavefronts, and a
second deck holds th23_1 alone for the faults planted in TH23.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - row
     - limit
   * - wavefront
     - ``benches/wavefront.sp``, every drawn cell
     - ``wavefront_match`` (``wavefront.mismatches``), locked
     - 0
   * - wavefront_th23
     - ``benches/wavefront_th23.sp``, th23_1 alone
     - ``wavefront_th23`` (``wavefront_th23.mismatches``), the project's own
     - 0

Both decks are written by ``make benches`` (``tclsh benches/wavefront.tcl write DECK
FLIP_TIMES CELL...``) from the gate table and the flip times of Zb, and ``make sim CORNER=tt``
(or ``ss``) runs the whole bench through ``signoff sim`` and prints its figures. CI writes the
decks under ``build/views/benches`` from the netlists it has just extracted, and a
``[[rebuilt]]`` entry holds the committed decks equal to them.

Vectors
-------

During a DATA wavefront inputs only rise, and Z is the gate's set function of the inputs
asserted so far. During a NULL wavefront inputs only fall, and Z keeps the value that the DATA
wavefront left until every input is NULL. The one-input steps between the states that such
wavefronts reach are enumerated for each gate, and wavefront cycles (a rise order of some
inputs, then a fall order of the same inputs) are chosen greedily until every step is taken at
least once. Each cycle starts and ends with every input NULL.

.. list-table::
   :header-rows: 1

   * - gate
     - steps to take
     - cycles
     - steps in the deck
     - hold steps
   * - TH22
     - 10
     - 4
     - 12
     - 6
   * - TH23
     - 27
     - 9
     - 36
     - 15
   * - TH34w2
     - 74
     - 19
     - 106
     - 55
   * - THand0
     - 74
     - 18
     - 104
     - 54
   * - TH24comp
     - 72
     - 16
     - 96
     - 44
   * - TH12
     - 8
     - 2
     - 8
     - 0
   * - TH13
     - 24
     - 6
     - 30
     - 0
   * - TH33
     - 33
     - 12
     - 60
     - 42

A hold step is one after which some input is asserted and the set function is false, so that
the hold network alone keeps Z. From 0.3 ns after its input edge to the end of the step, a
current of 2 uA is driven into Zb against the held level (into Zb when Z is high, out of it
when Z is low) by a top-level source on the instance's ``zb`` net. An intact hold network moves
Zb by millivolts, while a Zb with no holding path is carried past the inverter's trip point.
The source carries no current outside the hold steps.

TH12 and TH13 have no hold step, because any one asserted input sets them, and they are drawn
without hold networks. Their sources stay at zero. TH33 keeps Z high while one or two inputs
are still DATA in a NULL wavefront, and keeps Z low while one or two inputs are DATA in a DATA
wavefront. A whole cycle of TH33 therefore has four hold steps of six, and a cycle of two inputs
has three of four. Each of the six pairs needs one cycle of each kind, because a pair falls from
Z high only after all three inputs rose and from Z low only when the third did not.

A step that switches Z lasts 4 ns. A hold step lasts three times the longest flip time of the
deck's cells with hold steps, rounded up to a whole ns, where the flip time is C_zb (VDD/2) /
2 uA with C_zb from ``benches/zb.tcl`` (``doc/hold_check.rst``) at tt and at ss. The flip times
of th12_1 and th13_1 therefore set nothing, and a deck of such cells alone has no hold step.
The typical corner gives the longer time, because VDD/2 grows more than C_zb shrinks. With the
flip times that ``make benches OUT=build/v2`` wrote from the layouts of d10139e, the
longest is th34w2_1's 6.261 ns at tt, so the hold steps of the whole deck last 19 ns, and
th23_1's 4.747 ns gives its own deck 15 ns.

Comparison
----------

The deck writes Z of every gate with ``wrdata``, at the solver's own time points, and the step
table is kept in the deck as ``*@ step`` comment lines. After each run,
``tclsh benches/wavefront.tcl check DECK build/views/verilog`` applies the same steps, one
input at a time, to each cell's Verilog model in iverilog, and reads the model's Z after each
step. A step is one mismatch when

- Z, interpolated 0.1 ns before the next edge, lies more than 10 % of VDD from the model's
  rail, or
- the model holds Z through the step and Z leaves that band anywhere within the step, or
- the model switches Z in the step and Z crosses VDD/2 other than once.

A step that follows a mismatch is judged by its sample alone, so that one fault is not
counted twice. The check prints ``mismatches_CELL`` for each cell and ``mismatches``, their
sum. Missing or garbled waveforms, a step table that cannot be read, and a failed iverilog or
vvp run stop it with one line and a non-zero exit.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - planted in
     - caught by
   * - ``th23_hold1_cut_cdl``
     - TH23's hold1 network cut between its input nfets and the Z-gated nfet, in the layout
       generator and in ``cdl/th23_1.cdl``
     - ``spec:wavefront_th23``
   * - ``th23_hold1_z_removed``
     - TH23's Z-gated hold1 nfet made unable to conduct (both terminals on VGND), in the
       layout generator and in the CDL
     - ``spec:wavefront_th23``
   * - ``udp_hold_row_wavefront``
     - one hold row of th23_1's UDP set, in the Verilog writer
     - ``spec:wavefront_th23``

With hold steps of 13 ns and 11 ns, a little shorter than the decks now hold, a run of
``signoff run signoff/acorn.toml --only spec,faults,rebuilt`` on the tree that followed
53e1775 caught every fault: both hold faults gave 6 mismatches and the UDP fault 3 at each
corner, and the intact gates gave none.

``signoff sim signoff/acorn.toml wavefront wavefront_th23 --corner tt`` and the same at ss, on
the layouts of d10139e with the decks of 2109610, gave 0 mismatches in every gate at both
corners, th12_1, th13_1 and th33_1 included.

``make sim CORNER=tt`` at 799df55 took 15 s of wall time on one core of this machine and
``make sim CORNER=ss`` 17 s, model loads included, each with 0 mismatches in every gate. The
sign-off run's share is in ``doc/budget.rst``.

Tests
-----

``tests/wavefront.test`` needs neither ngspice nor a built layout. Beside the comparison and the
inputs of the check, it counts the steps to take, the cycles, the steps in the deck and the hold
steps of TH12, TH13 and TH33 against the table above, checks that TH33 holds exactly while one
or two inputs are DATA (30 hold steps with Z low and 12 with Z high), and reads the committed
deck back. There every cell must take its gate's own steps, and the disturbance must cover each
hold step from 0.3 ns after its edge to its end with 2 uA against Z, and no other step. The
flip time of a cell without hold steps is shown to be unused when it is the longest and when it
is the shortest, in either order of the file's lines, and not needed when it is missing.
