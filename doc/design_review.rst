Design review
=============

Each finding of the review of the first plan is listed here with the case that fails without
its fix, its severity, the fix that the project carries, and the test or run that covers it.
A finding whose part is not built yet names its row in ``signoff/pending``. The cases of the
second review of the plan follow in their own table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - TH23 with its Z-gated hold1 nfet removed holds Zb by charge alone for microseconds, so a
       bench that samples every few nanoseconds counts no mismatch.
     - costs days
     - During every hold step the wavefront bench drives 2 uA into Zb against the held level.
       Zb is a named net in every CDL and a label on the feed-through in every layout.
     - Not built: the wavefront bench is pending (``acorn:spec:wavefront_match``). The Zb
       label is placed by ``acorn::draw``; ``tests/gate.test`` (geometry-2) finds Zb as a
       named net in every extracted cell.
   * - R2
     - fa4's per-bit pins share met2 tracks with the same pin of every other bit, so none of
       them is reachable by the met2 rule.
     - costs days
     - Leaf pins keep the met2 rule; macro per-bit pins go on met3 tracks of their own bit.
       The rule table names the met3 tracks that the tiler may use (``tiler_met3``).
     - Not built: fa4 and pin access are pending (``acorn:drc:fa4``,
       ``acorn:spec:pins_on_track``, ``acorn:spec:pins_reachable``).
   * - R3
     - Views rebuilt over the committed ones were never compared with them.
     - costs hours
     - Every writer takes an output root. CI builds into ``build/views``, signoff judges that
       copy, and ``[[rebuilt]]`` holds the committed ``mag/``, ``lef/`` and the array's
       schematic equal to it.
     - The ``rebuilt`` check of ``signoff run signoff/acorn.toml`` in ``.ci/run``;
       ``tests/gate.test`` (build-1, build-2: two builds give the same bytes).
   * - R4
     - Magic's ``lef write`` took the bounding box with the rails' overhang as SIZE, wrote
       labels without DIRECTION and whole pin nets as PIN on every layer.
     - costs hours
     - ``FIXED_BBOX`` is set to (0, 0, W, P) before writing; every label has its class and
       use; ``acorn::lef_pins`` keeps signal pins on met2 and power pins on met1 and moves
       the rest under OBS.
     - The ``lef`` check of ``signoff run`` (size, pins, cover); ``tests/views.test``
       (lef-1, lef-2); ``tests/gate.test`` (geometry-1).
   * - R5
     - Netgen does not permute series devices, so a hand CDL and the layout could realise one
       function with different series orders.
     - costs hours per cell
     - One series-order rule: the first factor of a product next to Zb, the Z-gated devices
       next to their rails, the reset chain A to D from Zb to VPWR. The network code and
       every CDL follow it.
     - ``tests/network.test`` (order-1, order-2, dual-1, and complement-* over every input
       vector and feedback state); the ``lvs`` check of ``signoff run`` on every drawn cell
       (th22_1, th23_1 and th34w2_1 against their hand-written CDL); the planted fault
       ``th23_hold1_cut``, caught by ``lvs:th23_1``.
   * - R6
     - ``make sim CORNER=tt`` named a corner that the plan called ``tt_025C_1v80``.
     - costs hours
     - Corners are named ``tt`` and ``ss`` in the locked limits file; Liberty files keep the
       full names.
     - ``tests/views.test`` (corners-1) reads both names from the sign-off configuration.
       ``make sim`` is not built yet (``acorn:spec:wavefront_match``).
   * - R7
     - A run started in a side or holding state powers up wrong (TH23 at A=1 has Z at its
       trip point at tt).
     - costs hours
     - Every characteriser, hold-margin and wavefront run starts all-NULL and walks its
       inputs to the state, and checks Z at the expected rail before the measured edge.
     - Not built: the characteriser and benches are pending (``acorn:liberty``,
       ``acorn:spec:wavefront_match``).
   * - R8
     - Qcrit compared with C x Vtrip cannot catch a factor of 2.
     - costs hours
     - A fixed pulse, and a second simulation with the Z-gated device held off that must
       equal C (Vtrip - V0) within 20 %.
     - Not built: the hold-margin bench is pending (stretch row ``hold_margin``, project row
       ``bench:hold_margin``).
   * - R9
     - The abutment array stacked only R0 over MX and only core cells, so a pin 0.05 um from
       the other edge escaped every check.
     - costs hours
     - ``abut_all`` holds every ordered pair of drawn cells side by side (R0|R0, R0|MY,
       MY|R0) and stacked both R0 under MX and MX under R0, and grows with each drawn cell.
       A pin closer than 0.07 um to the top or bottom edge stops the generator.
     - The ``drc`` and ``lvs`` checks of ``signoff run`` on ``abut_all``, which holds the five
       core cells (th22_1, th23_1, th34w2_1, thand0_1, th24comp_1) in 175 arrangements;
       ``tests/views.test`` (abut-1 to abut-5); ``tests/wire.test`` (pins-2).
   * - R10
     - CI did not fit 60 minutes with drive 2 of every gate at three corners.
     - blocks the mission
     - The first release signs off tt and ss; drive 2 is ``th24w2_2`` only until a measured
       CI run shows more fits; each step states its measured CI time.
     - ``.ci/run`` prints the time of each part and the core count; the locked limits file
       holds the two corners.
   * - R11
     - ``signoff run`` could not finish in 25 minutes with the adder in one deck.
     - costs days
     - Four adder decks split by carry-in and A[3]; the S0/S1 fault targets one quarter.
     - Not built: the adder bench is pending (``acorn:spec:adder_errors``).
   * - R12
     - Characterisation fit its budget only with settle-derived stops and one session per
       cell and corner.
     - costs days
     - One session per cell and corner with ``alter``; side states at the grid's corners.
     - Not built: the characteriser is pending (``acorn:liberty``).
   * - R13
     - The last step of the order of work held six gates, eleven drive-2 cells, datasheets
       and more corners.
     - costs days
     - Steps 7 to 9 split it.
     - The issues of steps 7 to 9.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - No row limits ``adder.errors``, so an fa4 whose S0 and S1 are exchanged in both layout
       and schematic passes LVS and reaches SIGNOFF PASS.
     - A project ``[[spec]]`` row ``adder_errors`` with max 0 in ``signoff/acorn.toml``; the
       planted S0/S1 fault is to fail that row.
     - The row is in the configuration and fails until the adder bench exists
       (``acorn:spec:adder_errors``); the fault is pending (``fault:fa_s0_s1_swap``).
   * - 2
     - Rail and tap cuts placed from each cell's left edge misalign when a cell sits one met2
       pitch to the right of the cell below it, and merge into illegal shapes.
     - Every tap and rail cut sits at x = 0.23 + 0.46 k (``tap_cut_offset``,
       ``tap_cut_pitch``). ``abut_all`` adds both stacks shifted by one met2 pitch.
     - The ``drc`` check of ``signoff run`` on ``abut_all`` (arrangements ``r0_mx_shift`` and
       ``mx_r0_shift``); ``tests/views.test`` (abut-2).
