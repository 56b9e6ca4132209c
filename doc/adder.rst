Full adder
==========

One bit of the dual-rail full adder is built from four threshold gates. Two TH23 gates give
the carry rails and two TH34w2 gates give the sum rails, each sum gate taking the opposite
carry rail as its weight-2 input.

::

    Co1 = TH23(A1, B1, Ci1)            Co0 = TH23(A0, B0, Ci0)
    S1  = TH34w2(Co0; A1, B1, Ci1)     S0  = TH34w2(Co1; A0, B0, Ci0)

In TH34w2(W; X, Y, Z) the input W has weight 2 and X, Y and Z weight 1, and the threshold is
3. This is the optimised full adder of section 3.3 of "Implementation of NULL Conventional
Logic in COTS FPGA's" (M. Rajgara, M.S. thesis, Wright State University, 2008), which gives
its truth table as Table 11. The equations are derived again below by the threshold
combinational reduction (TCR) method of section 2.5 of the thesis. They agree with the thesis
except in S1, where the thesis prints Ci0 in two terms and the derivation gives Ci1.

.. list-table::
   :header-rows: 1

   * - output
     - gate
     - set function
   * - Co1
     - TH23
     - A1 B1 + A1 Ci1 + B1 Ci1
   * - Co0
     - TH23
     - A0 B0 + A0 Ci0 + B0 Ci0
   * - S1
     - TH34w2
     - Co0 A1 + Co0 B1 + Co0 Ci1 + A1 B1 Ci1
   * - S0
     - TH34w2
     - Co1 A0 + Co1 B0 + Co1 Ci0 + A0 B0 Ci0

Every gate asserts its output when the weights of its asserted inputs reach the threshold,
and holds it until every input is NULL (section 2.4 of the thesis).

Derivation
----------

Each signal X is carried on the rails X0 and X1 (section 2.3 of the thesis). DATA0 asserts
X0, DATA1 asserts X1, and NULL asserts neither. In a DATA wavefront exactly one rail of every
input is asserted, so X0 + X1 = 1 and X0 X1 = 0 may be used to reduce a sum of products. The
TCR method writes each output rail as the sum of the input minterms on which it is asserted,
reduces it under these rules and maps the result onto a gate of Table 6 of the thesis.

Co1 is asserted on the four input vectors with at least two ones.

::

    Co1 = A1 B1 Ci0 + A1 B1 Ci1 + A1 B0 Ci1 + A0 B1 Ci1

The first two terms merge into A1 B1 because Ci0 + Ci1 = 1. A1 B1 Ci1 merges in the same way
with A1 B0 Ci1 into A1 Ci1 and with A0 B1 Ci1 into B1 Ci1. The result A1 B1 + A1 Ci1 + B1 Ci1
is the set function AB + AC + BC of TH23 in Table 6. Co0 follows with every rail exchanged.

S1 is asserted on the three vectors with a single one and on the vector with three ones.

::

    S1 = A0 B0 Ci1 + A0 B1 Ci0 + A1 B0 Ci0 + A1 B1 Ci1

Co0 is asserted exactly when at least two inputs are zero. Co0 together with Ci1 therefore
implies A0 and B0, and A0 B0 Ci1 reduces to Co0 Ci1. The terms with A1 and with B1 reduce in
the same way, and the term with three ones has no carry rail to share.

::

    S1 = Co0 A1 + Co0 B1 + Co0 Ci1 + A1 B1 Ci1

This is AB + AC + AD + BCD, the set function of TH34w2 in Table 6, with Co0 on the weight-2
input A. S0 follows with every rail exchanged, and it is the S0 that the thesis prints.

Each term of S1 and S0 implies a DATA value on all three inputs, so a sum rail is asserted
only after every input has arrived. A carry rail may assert after two inputs, but the sum
completes the bit. When the inputs return to NULL, the asserted sum rail is held by its own
inputs and by its carry rail until every input is NULL.

Printed S1
----------

The thesis prints

::

    S1 = Co0 A1 + Co0 B1 + Co0 Ci0 + A1 B1 Ci0

which maps onto TH34w2(Co0; A1, B1, Ci0). It gives the values of Table 11 on four of the
eight vectors and fails on the other four.

.. list-table::
   :header-rows: 1

   * - A B Ci
     - S in Table 11
     - S0
     - printed S1
     - result
   * - 0 0 0
     - 0
     - 1
     - 1 (Co0 Ci0)
     - both sum rails asserted
   * - 0 0 1
     - 1
     - 0
     - 0
     - no sum rail asserted, so the bit never completes
   * - 1 1 0
     - 0
     - 1
     - 1 (A1 B1 Ci0)
     - both sum rails asserted
   * - 1 1 1
     - 1
     - 0
     - 0
     - no sum rail asserted, so the bit never completes

On 0 1 0 and 1 0 0 the printed S1 gives the right value but breaks input completeness. Once
A0 (or B0) and Ci0 have arrived, Co0 is asserted and Co0 with Ci0 reaches the threshold of 3,
so S1 is asserted before the third input arrives.

The fa bit slice
----------------

The bit is placed as the slice ``fa``, whose connection list ``tcl/slices/fa.list`` gives for
each gate the leaf cell, its orientation inside the bit and the net on each pin. The cells
are placed left to right in the order of the list.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - orientation
     - A
     - B
     - C
     - D
     - Z
   * - co0
     - th23_1
     - MY
     - A0
     - CI0
     - B0
     -
     - CO0
   * - s0
     - th34w2_1
     - R0
     - CO1
     - CI0
     - A0
     - B0
     - S0
   * - co1
     - th23_1
     - MY
     - B1
     - CI1
     - A1
     -
     - CO1
   * - s1
     - th34w2_1
     - R0
     - CO0
     - CI1
     - A1
     - B1
     - S1

CI0 and CI1 are the carry in (Ci) and CO0 and CO1 the carry out (Co). Pin A of th34w2_1 is
the weight-2 input, so each sum gate takes the opposite carry rail on A. The inputs of TH23
all have weight 1, and co1 takes its nets in a different pin order from co0.
``acorn::slice fa -bits 4`` tiles the bit four times into the macro fa4, which ripples the
carry from bit 0 to bit 3.

Layout
------

The four cells of a bit abut in one row 27.60 um wide (60 met2 pitches), so a bit is
27.60 um by 4.08 um (112.6 um2). ``acorn::slice fa -bits N`` stacks N bits, bit k placed R0
for even k and MX for odd k, so neighbouring bits share their VPWR or VGND rail. The leaf
cells keep their own met2 pins, and the tiler wires a bit on met3 tracks and on met2 in
columns between the pins. ``tcl/slices/fa.tcl`` holds the track of each net.

.. list-table::
   :header-rows: 1

   * - met3 track (y in the bit)
     - nets, left to right
   * - 0 (0.34 um)
     - CO0
   * - 1 (1.02 um)
     - CI0, CI1
   * - 2 (1.70 um)
     - B0, S0
   * - 3 (2.38 um)
     - A0, CO1, S1
   * - 4 (3.06 um)
     - A1
   * - 5 (3.74 um)
     - B1

A net reaches a leaf pin through a via2 on its track. Where the track lies outside the pin,
the pin is extended along its own met2 track to the via. Seven nets cross the weighted input
of s0 (A0, B0 and CI0 on their way to s0, CO0, A1 and B1 on their way to co1 and s1, and CO1
into s0), one more than the bit has met3 tracks. CO1 therefore drops to met2 on met2 track 8
of s0 (counted from 0) and runs to pin A of s0 at the height of track 4, above the input pins
of s0. The template first gave the tiler tracks 1 to 4 only, and ``tiler_met3`` was widened
to all six tracks for this bit (``doc/template.rst``).

The carries cross the bit edges on met2. Each rail has two columns: an up column that runs
from its via to the bit's own top edge and a down column that runs to its own bottom edge.
Because odd bits are mirrored, the carry out of an even bit leaves on the up column, which
the odd bit above meets as its carry in, and the carry out of an odd bit leaves on the down
column. The columns of rail 0 are met2 tracks 12 and 13 of the bit and those of rail 1 tracks
35 and 36, where no leaf has a pin.

.. list-table::
   :header-rows: 1

   * - macro pin
     - layer and place
   * - A0[i], A1[i], B0[i], B1[i]
     - met3 on tracks 3, 4, 2 and 5 of bit i, from the left edge
   * - S0[i], S1[i]
     - met3 on tracks 2 and 3 of bit i, to the right edge
   * - CI0, CI1
     - met2 on the down columns (x = 6.21 um and 16.79 um), at the bottom edge
   * - CO0, CO1
     - met2 at the top edge, on the down columns when N is even and on the up columns
       (x = 5.75 um and 16.33 um) when N is odd
   * - VPWR, VGND
     - the met1 rails, VGND at y = 0 and every rail at y = k x 4.08 um alternating

``acorn::views fa4`` writes the LEF with SIZE 27.60 by 16.32 um and each signal pin on the
layer of this table, and everything else under OBS. ``cdl/fa4.cdl`` is written by
``tools/slice_cdl.tcl`` from the same connection list and instantiates the hand-written
schematics of th23_1 and th34w2_1, so LVS holds the tiled layout against the list. The pieces
of VPWR and VGND are joined by the level above, as in a row of standard cells.

Adder bench
-----------

The bench runs every A and B pair with both carry-in values on the extracted fa4, DATA and
NULL alternating. The 512 additions are split by carry in and A[3] into four decks of 128,
``benches/adder_ci0_a0.sp`` to ``benches/adder_ci1_a1.sp``, each a bench with its own row of
the configuration (``adder_ci0_a0`` and so on, ``errors`` at most 0). The decks are written
by ``benches/adder.tcl write`` from the gate connections in ``cdl/fa4.cdl`` and both Liberty
files, and ``make benches`` writes them again with the wavefront decks.

Each DATA phase and each NULL phase lasts 1.3 times the Liberty delay of the longest path,
rounded up to 0.5 ns. The path runs from the carry in through the four TH23 carry stages (pin
B) to CO and through the weight-2 pin A of the last sum gate to S[3]. Each stage is read from
its table at its load and at the slew of the stage before. A load is the Liberty capacitance
of every pin on the net, 8 fF of wire for a net that runs to another cell's input and 10 fF on
a macro output. The carry out runs to the last sum gate and leaves the macro, so it takes
both; a sum bit runs to no cell and takes the output load alone.
The extracted fa4 holds 14 to 16 fF on each inner carry net, of which about 7 fF lie inside
the leaf pins that the Liberty capacitance already counts. One deck serves both corners and
takes its phases from the supply.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty DATA path
     - DATA phase
     - Liberty NULL path
     - NULL phase
   * - tt
     - 2.121 ns
     - 3.0 ns
     - 1.795 ns
     - 2.5 ns
   * - ss
     - 3.349 ns
     - 4.5 ns
     - 2.635 ns
     - 3.5 ns

These are the phases of the committed decks, written by ``make benches OUT=build/v2`` from
the Liberty files of d10139e. Until 844cfbf the sum bit also took the
8 fF of wire, which on these files made the last stage of the tt DATA path 0.365 ns instead
of 0.320 ns and the tt NULL path 2.323 ns, a 3.5 ns phase (``benches/adder.tcl`` with its
earlier load rule, run on the committed Liberty files).

Inputs ramp in 50 ps and the transient takes at most 100 ps a step. The post script
(``benches/adder.tcl check``) samples the ten outputs 0.1 ns before every input edge. A DATA
result is an error when a sum or carry-out bit differs from A + B + carry in, or when an
output does not have exactly one rail above 90 % of VDD with the other below 10 %. A NULL
result is an error when any output rail is above 10 % of VDD. Within each phase a rail may
cross VDD/2 only once, and only when it ends on the other side, so a pulse that is over
before the sample is an error too (``glitches``), counted once for its output and phase. The
script prints one line for each error and then ``errors = N``. A missing, garbled or short
data file stops it with one line on stderr and no count. In the sign-off run of 8ea7a63 all
four quarters gave ``errors = 0`` at tt and ss, and so they did on the build of 844cfbf.

The design review set a 50 ps step for the value checks. On one core of this machine the
first 16 additions of the tt deck took 36.6 s at a 50 ps cap and 22.0 s at 100 ps, model
loading included, and the whole tt quarter took 160 s at 100 ps. In the ``.ci/run`` of
6d4f851 on 2 cores, which was stopped during its fault replays, the ``spec`` check with the
four quarters at 50 ps took 2194 s, past the 35 minutes that the budget gives the whole
sign-off run (``doc/budget.rst``), so the cap is 100 ps. The quarter ``adder_ci0_a0`` at
tt was run both ways on the same extracted netlist. Both runs gave
``errors = 0`` and the same number of VDD/2 crossings on every output (128 on each sum rail,
200 on CO0 and 56 on CO1), and no crossing moved by more than 32 ps.

The decks select the KLU solver of ngspice (``.options klu``) in place of the default
Sparse 1.3, and a ``.save`` card keeps only the vectors that are read. These are the ten
output rails in a quarter, and in the chain deck the output rails that it measures and the
current of VPWR. Neither changes the step. The decks were run both ways at tt and ss on the fa4
extracted from ``build/views``, the build of the current tree (the layouts of 4e445c8, which
equal those of ca989e5). The runs with Sparse and every vector kept are those of the sign-off
run of a clean clone of 844cfbf, whose adder decks and extracted fa4 are the same as those of
4e445c8. The runs with KLU are ``signoff sim`` runs of each bench on the present decks.
``benches/adder.tcl compare`` pairs the VDD/2 crossings of each output rail in order between
two runs and prints the largest shift. In every quarter and corner both runs gave
``errors = 0`` and the same number of crossings on every rail (128 on each sum rail), and no
crossing moved by as much as 0.001 ps, because both runs took the same time points. The chain
deck printed the same four figures at both corners.

For the times, each deck was run again in both forms at the same moment on two cores, with the
ngspice settings that signoff gives its runs, and each of these runs wrote the same data, byte
for byte, as the run that it repeats. The machine was shared with other jobs, and the KLU deck
of ``adder_ci0_a0`` at tt took 98 s in its ``signoff sim`` run and 164 s of CPU time in its
pair, so only the ratio within a pair is meaningful. With KLU and the saved vectors a quarter
took 0.62 to 0.77 times the CPU time of the earlier deck. In the table below, the errors are
given for the Sparse run and then for the KLU run, the crossings are those of either run, and
the times come from the pairs.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - errors
     - crossings of CO0 and CO1
     - largest shift
     - CPU time, Sparse
     - CPU time, KLU
   * - ``adder_ci0_a0``
     - tt
     - 0 and 0
     - 200 and 56
     - below 0.001 ps
     - 212 s
     - 164 s
   * - ``adder_ci0_a0``
     - ss
     - 0 and 0
     - 200 and 56
     - below 0.001 ps
     - 317 s
     - 203 s
   * - ``adder_ci0_a1``
     - tt
     - 0 and 0
     - 72 and 184
     - below 0.001 ps
     - 233 s
     - 148 s
   * - ``adder_ci0_a1``
     - ss
     - 0 and 0
     - 72 and 184
     - below 0.001 ps
     - 366 s
     - 256 s
   * - ``adder_ci1_a0``
     - tt
     - 0 and 0
     - 184 and 72
     - below 0.001 ps
     - 155 s
     - 112 s
   * - ``adder_ci1_a0``
     - ss
     - 0 and 0
     - 184 and 72
     - below 0.001 ps
     - 153 s
     - 98 s
   * - ``adder_ci1_a1``
     - tt
     - 0 and 0
     - 56 and 200
     - below 0.001 ps
     - 106 s
     - 72 s
   * - ``adder_ci1_a1``
     - ss
     - 0 and 0
     - 56 and 200
     - below 0.001 ps
     - 162 s
     - 101 s
   * - ``adder_chain``
     - tt
     -
     -
     -
     - 45 s
     - 32 s
   * - ``adder_chain``
     - ss
     -
     -
     -
     - 91 s
     - 67 s

The short deck ``benches/adder_chain.sp`` runs the four longest carry chains (A = 15 with
B = 0 and A = 0 with B = 15, each with carry in 0 and 1) with a 5 ps step. ``data_ns`` is the
time from the middle of the DATA input edge until the last output rail to assert crosses
VDD/2, and ``null_ns`` the same from the NULL edge to the last rail to fall. Their sum is the
cycle time of an addition (``cycle_ns``), and ``energy_fj`` is the charge drawn from VPWR
between two DATA edges times VDD. Each figure is the worst of the four chains. The chain
post script adds the same sum of Liberty arcs that sets the phases, and the row
``adder_cycle_liberty`` holds the measured cycle within 20 % of it, as the second method for
figures that the sign-off tool does not judge.

.. list-table::
   :header-rows: 1

   * - corner
     - DATA
     - NULL
     - cycle
     - Liberty sum
     - deviation
     - energy
   * - tt
     - 2.227 ns
     - 1.813 ns
     - 4.040 ns
     - 3.916 ns
     - 3.16 %
     - 1040 fJ
   * - ss
     - 3.545 ns
     - 2.668 ns
     - 6.213 ns
     - 5.983 ns
     - 3.84 %
     - 834 fJ

These figures come from the ``adder_chain`` bench of the sign-off run of a clean clone of
d10139e (``.ci/run``), in which all four quarters and the fa1 bench gave ``errors = 0`` at tt
and ss with the phases above. On the build of 844cfbf (the cells of ca989e5), whose hold-0
networks still had their Z-gated pfet next to VPWR, the cycle was 4.482 ns at tt and 6.993 ns
at ss with 1138 fJ and 914 fJ, and the NULL half 2.242 ns and 3.433 ns. On the build of 99c88b1, before the resize
and with the wire on the sum bit, the cycle was 4.665 ns at tt and 7.313 ns at ss, 0.77 % and
0.15 % below the Liberty sums of that build. The same build of 99c88b1 gave ``errors = 0`` in ``adder_ci0_a0`` at tt and ss. With
S0 and S1 exchanged (the planted fault ``fa_s0_s1_swap``) the quarter gave
``errors = 512`` at tt, every sum bit of its 128 additions.

A bit of the slice is 112.6 um2, 5.6 times the 20.02 um2 of ``sky130_fd_sc_hd__fa_1``. The
kit's full adder is a single-rail static cell, so the bit carries the cost of dual rails and
hysteresis, and it takes four cells with their own rails and taps.

Checks
------

Table 11 is kept in ``tests/fixtures/full_adder_table11.txt`` as the plain-text conversion of
the thesis prints it. ``tests/fulladder.test`` reads the four gates from ``tcl/slices/fa.list``
through ``acorn::slices::bit fa`` and runs every row of the table through every order in
which the three inputs can arrive and every order in which they can leave, one rail at a
time. These are 36 walks of six steps for each row. The outputs after each step come from the
gate definitions in ``tcl/gates/`` and, in a second run, from the Verilog models
``verilog/th23_1.v`` and ``verilog/th34w2_1.v`` in iverilog. A step is a mismatch when

- an output rail that the row does not assert is asserted,
- an output falls while inputs arrive or rises while they leave,
- the outputs differ from the row after the last input has arrived or after the first has
  left,
- the outputs differ from NULL after the last input has left, or
- both sums and both carries are DATA before the last input has arrived, or every output is
  NULL before the last input has left.

The test also requires the models to give the outputs of the gate definitions after every
step. Copies of the list in ``tests/cases/fulladder/`` with the printed S1 and with S0 and S1
exchanged must fail. A copy of the table with a row one mark short, a mark other than D or X,
a missing row or an input on both rails stops the check with one error line.
