NULL-wait bench
===============

A NULL arc of the Liberty is taken from Z high with every other input already NULL. In use
those inputs may have been NULL for any time before the last one falls, so the bench holds
every NULL arc against its table after the other inputs have been NULL for 1 us. It runs on
the netlists that ``signoff extract`` writes, at tt and ss, as the bench ``null_wait`` of the
sign-off run, and its row ``null_wait`` (``null_wait.misses``) counts the arcs that lie more
than 5 % or 2 ps from the committed Liberty of the corner, whichever is larger, with a limit of
0. The row ``null_wait_worst`` (``null_wait.worst_pct``) reports the arc furthest from its
table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - output
   * - ``make benches``
     - ``benches/null_wait.sp`` (``tclsh benches/null_wait.tcl write DECK CELL...``) from the
       gate table, with the other bench decks; a ``[[rebuilt]]`` entry holds the committed
       deck equal to the one that CI writes under ``build/views``
   * - ``make sim CORNER=tt`` (or ``ss``)
     - the bench through ``signoff sim``, among the other benches
   * - ``tclsh benches/null_wait.tcl check DECK``
     - the check that signoff runs after each run of the deck (``post``): it reads
       ``null_wait.arcs`` in ``$SIGNOFF_DIR`` and prints a line for each arc, ``misses`` and
       ``worst_pct``

Runs
----

Every input of every drawn gate has an arc at two points, 0.01 ns with 0.5 fF and 0.1 ns with
5 fF. Each arc is the characteriser's NULL run (``doc/characterisation.rst``): from every input
NULL, every input rises in pin order and the others fall in pin order, one settle spacing apart
with 0.05 ns edges, and the input falls as a straight ramp of slew / 0.6 into a lumped load on
Z. Only the time from the start of the last walking edge to the start of the measured one is
changed, from one settle spacing to 1 us. TH12 and TH13 are set by one input, so their walk is
that input's rise alone.

All arcs of a corner run in one transient. Each walk starts as much later as it is shorter, so
every measured edge starts at the same time and the walks start from the same NULL state. Two
sources of zeros with a corner every 50 ps over the walks and every 5 ps over the measured
edges bound the solver's step there, and the hold takes steps of up to 10 ns. Against 20 ps
walk ticks, 2.5 ps edge ticks and a 1 ns hold step together, no delay moved by more than 0.2 ps
at tt and 0.1 ps at ss (the same deck written with those values, on the netlists of 05dd73d).
The deck tells the corners apart by the supply and runs nothing at another.

The check fails, with one line, when the results file is missing, names another corner, holds a
line or a value that it cannot read, lacks an arc of the deck, holds one twice or holds one that
the deck does not list, when Z lies more than 10 % of VDD from VDD before the edge or more than
2 % from ground at the stop, and when the Liberty lacks the cell or its ``cell_fall`` table. The
table is interpolated bilinearly at 0.1 ns and 5 fF, which lie between grid points.

The bench's delay of th34w2_1's A at tt, 0.1 ns and 5 fF was held against a plain deck of the
same arc written out by hand and run at 20 ps steps throughout
(``tests/cases/null_wait/second.tcl``): 298.9 ps against 298.6 ps (``tests/null_wait.test``,
second-simulation).

Tests
-----

``tests/null_wait.test`` needs neither ngspice nor a built layout. It checks the arcs of a gate,
the held walks of th34w2_1 and th12_1, that every measured edge of a corner starts at one time
after every walk, the corner branches and the tick windows, and the committed deck against the
writer's. The bound is taken just inside and just past 5 % in both senses and past 2 ps below
40 ps, the furthest arc is found with a slow and a fast arc in both orders, and stored results
against a made-up Liberty pass, miss slow and miss fast. Missing, garbled, doubled, extra and
lacking results, another corner, Z off its rail before the edge or unsettled at the stop, a
missing deck, Liberty or NULL table and an unknown corner each fail with one line, and so does
the command without ``SIGNOFF_DIR``.

Results
-------

The figures below come from the sign-off run of a clean clone of d10139e (``.ci/run``). At ss
every arc lies within the bound, the furthest being thand0_1's D at 0.01 ns and 0.5 fF, 4.8 %
slower after 1 us than its table. At tt two arcs lie outside it, both at 0.01 ns and 0.5 fF.

.. list-table::
   :header-rows: 1

   * - arc at tt, 0.01 ns, 0.5 fF
     - after 1 us
     - Liberty
   * - thand0_1 D
     - 295.3 ps
     - 280.0 ps (+5.5 %)
   * - th24comp_1 D
     - 296.1 ps
     - 280.8 ps (+5.4 %)
   * - th34w2_1 D
     - 317.9 ps
     - 302.9 ps (+5.0 %)

Every arc is slower after the wait, by at most 0.8 % for an input next to zb in the reset chain
and by more for each input further up it. With Z high and only the measured input DATA, the
reset nodes between zb and that input are joined to zb, which is low, through the pfets of the
NULL inputs, because every reset path holds every input. Those pfets pull the nodes down to
about a threshold voltage and then let them leak on toward zb, so the longer the wait, the more
charge zb must give them when it rises. The last input of a four-input chain has three such
nodes. On th24comp_1 they cost about 15 ps at tt with the chain's pfets at 0.8, 1.0 and 1.3
times their drawn width alike, because their charge and the chain's current both follow the
width, and 15 ps is 5 % of a NULL arc of 300 ps. The hold-0 network takes no part: its Z-gated pfet lies next to zb and is off while Z
is high, and the NULL inputs hold its inner nodes at VPWR.
