Design review
=============

The plan of the library was read in two rounds of design review before the cells were drawn,
in a third after the core had landed, and in a fourth and a fifth on the rest of the first
release and on the next release.
The project carries a fix for every finding. A row names the case that fails without the fix,
its severity, the fix, and the test or run that covers it. Where the part is not built yet,
the row names its line in ``signoff/pending``. The sign-off run that a row cites is the last
``.ci/run`` listed under run times below, which runs ``signoff run signoff/acorn.toml`` whole.

First round
-----------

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
     - The ``wavefront_match`` row of the sign-off run on the eight drawn cells at tt and ss,
       and the planted faults ``th23_hold1_cut_cdl`` and ``th23_hold1_z_removed``, caught by
       ``spec:wavefront_th23`` in its ``faults`` check (``doc/wavefront.rst``).
       ``tests/wavefront.test``: steps-held, compare-glitch, compare-flipped. The Zb label is
       placed by ``acorn::draw``, and ``tests/gate.test`` (geometry-2) finds Zb as a named net
       in every cell that its own build extracts.
   * - R2
     - fa4's per-bit pins share met2 tracks with the same pin of every other bit, so none of
       them is reachable by the met2 rule.
     - costs days
     - Leaf pins keep the met2 rule, and macro per-bit pins go on met3 tracks of their own
       bit. The rule table names the met3 tracks that the tiler may use (``tiler_met3``).
     - Not built: fa4 and pin access are pending (``acorn:drc:fa4``,
       ``acorn:spec:pins_on_track``, ``acorn:spec:pins_reachable``).
   * - R3
     - Views rebuilt over the committed ones were never compared with them.
     - costs hours
     - Every writer takes an output root and writes its views, extracted netlists and work
       folders under it. CI builds into ``build/views``, signoff judges that copy, and
       ``[[rebuilt]]`` holds the committed ``mag/``, ``lef/`` and the array's schematic
       equal to it.
     - The ``rebuilt`` check of the sign-off run. ``tests/gate.test``: build-1 (views,
       extracted netlists and an empty work folder under the test's own root), build-2 (the
       narrowest and widest cells build to the same bytes twice), error-9 (an output root
       that cannot be written stops with one line and leaves nothing).
   * - R4
     - Magic's ``lef write`` took the bounding box with the rails' overhang as SIZE, wrote
       labels without DIRECTION and whole pin nets as PIN on every layer.
     - costs hours
     - ``FIXED_BBOX`` is set to (0, 0, W, P) before writing, and every label has its class and
       use. ``acorn::lef_pins`` keeps signal pins on met2 and power pins on met1, moves the
       rest under OBS, and stops on a pin that keeps no shape.
     - The ``lef`` check of the sign-off run (size, pins, cover). ``tests/views.test``
       (lef-1, lef-2, lef-3) and ``tests/gate.test`` (geometry-1).
   * - R5
     - Netgen does not permute series devices, so a hand CDL and the layout could realise one
       function with different series orders.
     - costs hours per cell
     - One series-order rule: the first factor of a product next to Zb, hold1's Z-gated nfet
       next to VGND and hold0's Z-gated pfet next to Zb, the reset chain A to D from Zb to
       VPWR. The network code and every CDL follow it.
     - ``tests/network.test`` (order-1, order-2, dual-1, and complement over every gate,
       input vector and feedback state). The ``lvs`` check of the sign-off run on the eight
       drawn cells th22_1, th23_1, th34w2_1, thand0_1, th24comp_1, th12_1, th13_1 and th33_1
       against their hand-written CDL. The planted fault ``th23_hold1_cut``, caught by ``lvs:th23_1`` in
       the ``faults`` check of the same run.
   * - R6
     - ``make sim CORNER=tt`` named a corner that the plan called ``tt_025C_1v80``.
     - costs hours
     - Corners are named ``tt`` and ``ss`` in the locked limits file, and Liberty files keep
       the full names.
     - The ``lock`` check of the sign-off run holds ``signoff/acorn.limits.toml`` equal to
       the locked copy, which names ``tt`` and ``ss``. ``make sim CORNER=tt`` runs the
       wavefront bench, and any other corner stops it with one line.
   * - R7
     - A run started in a side or holding state powers up wrong (TH23 at A=1 has Z at its
       trip point at tt).
     - costs hours
     - Every characteriser, hold-margin and wavefront run starts all-NULL and walks its
       inputs to the state, and checks Z at the expected rail before the measured edge.
     - The characteriser walks every run from all NULL and checks Z before each measured
       edge. ``tests/char.test``: walk-held-high, walk-held-low, walk-impossible, run-null,
       rail-low-inside and rail-low-past, rail-high-inside and rail-high-past (10 % of VDD),
       stored-wrong-state (a stored th23_1 run whose side state had already set Z). The
       ``arcs`` check of the sign-off run on the eight drawn cells at tt and ss. The sizing
       sweep does the same, and ``tests/sizing.test`` holds its rail check at each bound.
       The wavefront bench walks every gate from all NULL and compares Z with the model from
       the first sample on. The hold-margin bench walks every holding state from all NULL
       and fails a run whose Z lies more than 10 % of VDD from its held rail before the pulse
       (``tests/hold_margin.test``: search-walk-inside and search-walk-past).
   * - R8
     - Qcrit compared with C x Vtrip cannot catch a factor of 2.
     - costs hours
     - A fixed pulse, and a second simulation with the Z-gated device held off that must
       equal C (Vtrip - V0) within 20 %.
     - ``tclsh benches/hold_margin.tcl hand`` on th23_1 at ca989e5: with the Z-gated nfet
       held off, Qcrit is 0.978 (ss) and 0.948 (tt) times C (Vtrip - V0), where C counts zb
       with hold1_n and set_n1; with zb alone it is 1.364 and 1.305 times
       (``doc/hold_margin.rst``). The
       bench's every run checks the pulse's charge within 1 %, and the row ``hold_margin``
       of the sign-off run reports Qcrit at tt and ss. ``tests/hold_margin.test``:
       hand-inside-high to hand-past-low, group-joined, group-alone, group-zb,
       search-shape-double.
   * - R9
     - The abutment array stacked only R0 over MX and only core cells, so a pin 0.05 um from
       the other edge escaped every check.
     - costs hours
     - ``abut_all`` holds every ordered pair of drawn cells side by side (R0|R0, R0|MY,
       MY|R0) and stacked both R0 under MX and MX under R0, and grows with each drawn cell.
       A pin closer than 0.07 um to the top or bottom edge stops the generator.
     - The ``drc`` and ``lvs`` checks of the sign-off run on ``abut_all``. It held the five
       drawn cells in 175 arrangements of two, and since the smaller array of the template page
       (Slice template, section Abutment array) it holds the same junctions in one row and one
       column walk, 140 instances for the five core cells and 348 for the eight drawn now, with ``tests/abut.test`` (coverage-seven, coverage-drawn,
       coverage-no-pair). ``tests/views.test`` (abut-1 to abut-6) and
       ``tests/wire.test`` (pins-2, and pins-edge at 0.065 um and 0.070 um from each edge).
       The pin-access reader is pending (``acorn:spec:pins_on_track``).
   * - R10
     - CI did not fit 60 minutes with drive 2 of every gate at three corners.
     - blocks the mission
     - The first release signs off tt and ss, drive 2 is ``th24w2_2`` only until a measured
       CI run shows more fits, and each step states its measured CI time.
     - ``.ci/run`` prints the time of each part and the core count, and the runs so far are
       listed under run times below. The locked limits file holds the two corners.
   * - R11
     - ``signoff run`` could not finish in 25 minutes with the adder in one deck.
     - costs days
     - Four adder decks split by carry-in and A[3], and the S0/S1 fault targets one quarter.
     - ``benches/adder_ci0_a0.sp`` to ``adder_ci1_a1.sp``, 128 additions each, phases 1.3
       times the Liberty path and a 100 ps step, with the rows ``adder_ci0_a0`` to
       ``adder_ci1_a1`` of the sign-off run at tt and ss, and the short chain deck
       ``adder_chain.sp`` for cycle time and energy (``doc/adder.rst``). The fault
       ``fa_s0_s1_swap`` named ``spec:adder_ci0_a0`` until 1a4676d and names the one-bit
       bench ``spec:fa1`` since (``doc/fa_bit.rst``). The times are in ``doc/budget.rst``.
   * - R12
     - Characterisation fit its budget only with settle-derived stops and one session per
       cell and corner.
     - costs days
     - One session per cell and corner with ``alter``, and side states at the grid's
       corners.
     - ``char/characterise.tcl`` drives one ``ngspice -p`` session per cell and corner with
       ``alter``, and ``char/char.tcl`` holds the settle rule. ``tests/char.test``:
       settle-rule, settle-high-inside and settle-high-past, settle-low-inside and
       settle-low-past (2 % of VDD at the stop), stored-short (a stored th23_1 run stopped
       early), slowest-held and slowest-not-held in both orders. The job times of the
       ``make corners`` run are in ``doc/characterisation.rst``.
   * - R13
     - The last step of the order of work held six gates, eleven drive-2 cells, datasheets
       and more corners.
     - costs days
     - The work is split into three parts: TH12, TH13 and TH33, then TH23w2, TH24w2 and
       THxor0 with the A/B fault, then ``th24w2_2`` and the datasheets.
     - The order of the open issues. The cells stand in ``signoff/pending``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - The CI budget had no line for the wavefront bench or the fault replays, and a fault
       that names a whole bench row replays every gate at both corners (about 59 minutes on 2
       cores at twelve cells).
     - blocks the mission
     - The TH23 faults name a row ``wavefront_th23`` whose deck holds th23_1 alone, the adder
       runs as four benches with a row each, and the budget table holds the bench and the
       replays, each measured.
     - The faults ``th23_hold1_cut_cdl``, ``th23_hold1_z_removed`` and
       ``udp_hold_row_wavefront`` name ``spec:wavefront_th23``, whose deck holds th23_1 alone.
       The adder runs as four benches with the rows ``adder_ci0_a0`` to ``adder_ci1_a1``, and
       ``fa_s0_s1_swap`` replays the one-bit bench ``fa1`` alone (until 1a4676d the quarter
       ``adder_ci0_a0``). The benches and the replays are measured in ``doc/budget.rst``.
   * - R15
     - A cell's Verilog that includes a shared UDP file does not compile from signoff's
       folder, so the logic check cannot run.
     - costs hours
     - Each ``verilog/<cell>.v`` holds its own UDP, and the configuration reads the Verilog
       and Liberty built into ``build/views`` with ``[[rebuilt]]`` entries for both.
     - ``tests/verilog.test``: compile-alone, compile-together and committed-th22_1 to
       committed-th24comp_1 (the committed models equal the writer's output). The ``logic``
       check of the sign-off run on the models in ``build/views/verilog`` at tt and ss, the
       ``rebuilt`` check on ``lib/`` and ``verilog/``, and the planted fault
       ``udp_hold_row``, caught by ``logic:th23_1/tt/verilog/Z``.
   * - R16
     - A holding vector has two leakage states, and a ``when`` that names the statetable's
       inner node makes OpenSTA warn, which fails the liberty check.
     - costs hours
     - A ``when`` that tells the two states apart names the output pin (``A&!B&!C&Z``).
     - ``tests/char.test`` leakage-th23 (eleven states, ``A&!B&!C&Z`` and ``A&!B&!C&!Z``
       among them). The ``liberty`` check of the sign-off run (no complaint from OpenSTA at
       either corner) and the leakage items of its ``arcs`` check, which simulate the held
       states of each cell.
   * - R17
     - A specify delay taken from the tt table lies below the least entry of the ss table.
     - costs hours
     - First each delay was clamped into the range that every corner's table shares, which made
       every delay of the five cells the ss table's least entry, so a simulation ran with
       neither corner's delay. Each delay is now a min:typ:max triple at 0.1 ns and 5 fF, the
       tt value as minimum and typical and the ss value as maximum, each inside its own
       corner's table, which sign-off's liberty check accepts part by part.
     - ``tests/verilog.test``: delay-triple, delay-triple-below, delay-triple-order,
       delay-corner (iverilog with ``-Tmin``, ``-Ttyp`` and ``-Tmax`` runs the tt, tt and ss
       delay), committed-hand (th23_1's B against the committed tables by hand), and
       committed-th22_1 to committed-th24comp_1, which hold every part of every committed
       delay inside its corner's committed table. The ``liberty`` check of the sign-off run
       on the built files.
   * - R18
     - The leaf LEF rule applied to fa4 writes a one-slice box with CO0 and CO1 outside it and
       the per-bit met3 pins under OBS, and no LEF of fa4 was judged.
     - costs hours
     - ``acorn::views`` takes the macro's height as N x P and its pin layers from the macro
       table, the configuration names fa4's LEF, and the pin reader takes each cell's pins
       from its CDL port list or the connection list.
     - ``acorn::views fa4`` sets the box to 27.60 um by N x 4.08 um and keeps the per-bit pins
       on met3 and the carries on met2 (``acorn::slices::pin_layers``). The configuration
       names ``build/views/lef/fa4.lef``, and the ``lef`` check of the sign-off run passes
       fa4's size, pins and cover. ``tests/slice.test``: macro-1, macro-2 and
       macro-committed hold every pin of fa1, fa2 and the committed fa4 against the macro
       table (layer, track, edge and bit), and macro-lef-pins fails a pin with no shape on its
       own layer. ``tools/pin_access.tcl`` takes the pins that each cell must have from its
       schematic's port list and fa4's from the connection list, and checks fa4's pins
       against the macro table (``doc/pin_access.rst``). ``tests/pin_access.test``:
       pin-missing and macro-bit-missing count a pin that the LEF lacks as unreachable, and
       macro-carry-short to macro-bit-short fail pins off their track or short of their
       edge. The rows ``pins_on_track`` and ``pins_reachable`` of the sign-off run.

Third round
-----------

One reviewer read the revised plan (the second batch, the filler slices, the Verilog delays, the
characteriser's repairs and the budget) against the requirements, the sign-off command's help
and the landed project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The budget's unit costs do not add up to the run's CPU time, and no line counts the
       abutment array, which grows with the square of the cell count (25 to 144 ordered
       pairs).
     - blocks the mission
     - Unit costs from the per-check logs of one run that add up to its CPU time, a term for
       the array's pairs and for the fillers, and the second batch only after a measured 2-core
       run plus its projection comes in at or under 55 minutes.
     - The budget page (Budgets, sections Unit costs and Projection for the first release):
       unit costs from the ``.ci/run`` of ed8d9cf on 2 cores with every check measured alone,
       which add up to 0.959 of its 4254 CPU-s (``tools/unit_costs.tcl``, ``tests/unit_costs.test``),
       the array's cost per instance, and the ``.ci/run`` of 72eb849 after the cuts, 1630 s. The
       projection for the first release is 3150 s on 2 cores; ``make test`` and ``make lib``
       pass their own lines in it and stand in ``signoff/pending`` as ``budget:make_test`` and
       ``budget:make_lib``.
   * - R20
     - fill_1 one track wide has a 0.82 um n-well, under nwell.1's 0.84 um, and without fillers
       a gap of one to three tracks between slices breaks nwell.2a.
     - costs hours
     - Every filler carries the rails and tap strips, and fill_1 draws its n-well 0.84 um wide.
       The template page names the gaps.
     - The gaps and their n-well spacing stand under Known limits in ``doc/template.rst``,
       with the OpenROAD probe's 17 nwell.2a and 24 hvi.5 errors. The fillers are not drawn
       yet: ``fill:fill_1`` to ``fill:fill_8`` in ``signoff/pending``.
   * - R21
     - The hold networks do not depend on the threshold: TH12 and TH13 would get hold networks
       that set and reset already cover (12 devices instead of 6 for TH12).
     - costs hours
     - The pull-down is derived from the threshold with the feedback weight m-1, and a network
       that set already covers is dropped.
     - ``tests/network.test``: count-or (6 devices for TH12 and 8 for TH13), count-th33 (16),
       count-core (the core gates keep 12, 20, 26, 22 and 20), hold-none (no hold network and
       no state for TH12), and the complement test of every gate. The ``lvs`` check of the
       sign-off run holds th12_1 and th13_1 against hand CDL of a static OR and its inverter.
   * - R22
     - A survey of the side states at the grid's centre and mid-edges that fails when another
       state is slower there can only stop CI, because the table holds one state; near ties
       are common (TH34w2's A with B, C or D). Before the fix the side states were surveyed at
       the four grid corners only and the check compared the sweep with the same runs, so it
       could not fail: a stand-in where {C} is 20 ps slower than {B} at every point but the
       corners gave 167.8 ps at 0.1225 ns and 8.66 fF, where {C} takes 187.8 ps.
     - costs hours
     - Every side state is surveyed at the grid's corners, centre and mid-edges; every state
       within 2 ps of the slowest at any surveyed point is swept, and each table entry is the
       slowest of those at that point. The survey stays as a guard for the states left out,
       with its 0.1 ps tolerance stated in ``doc/characterisation.rst``.
     - ``tests/char.test``: standin-centre (the table holds {C}'s 187.8 ps at the centre) and
       standin-corners, survey-points, near-c-inside, near-c-past, near-b-inside and
       near-b-past (2 ps either side, in both orders), near-other-point, and
       slowest-tolerance. The ``arcs`` check of the sign-off run on the tables so written.
   * - R23
     - The A-B swap of TH24w2 made in the gate procedure moves layout, Verilog and statetable
       together, so only LVS against the hand CDL fails; made in the layout alone, LVS fails
       and the logic check has no netlist.
     - costs hours
     - Two fault entries: the swap in the layout alone (fails lvs), and in the layout and the
       CDL with the gate table unchanged (fails logic and a one-gate TH24w2 wavefront deck).
     - Not covered yet: TH24w2 is not drawn. The two entries stand in ``signoff/pending`` as
       ``fault:th24w2_swap_ab_layout`` and ``fault:th24w2_swap_ab_cdl``.

Fourth round
------------

One reviewer read steps 8 to 10 of the plan, the filler and datasheet views, the hold-margin
bound, the budget and the repairs of the fourth review against the requirements, the sign-off
command's help and the landed project at 90a6905.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - fill_1 is one met2 pitch wide, so in the stack shifted one pitch to the right the upper
       cell starts where fill_1 ends, the junction finder records a corner, and
       ``acorn::abut::required`` stops ``make lib`` once the fillers join the walks.
     - blocks the step
     - The walks judge every filler edge, fill_1 included, with a one-pitch cell's shifted
       stack defined so that its rails and wells still meet, and a coverage case with fill_1
       that must pass.
     - Not covered yet: the fillers are not drawn. They stand in ``signoff/pending`` as
       ``fill:fill_1`` to ``fill:fill_8``.
   * - R25
     - The release does not fit: the projection of 3150 s grows by fillers in the walks and by
       a test that runs a whole ``make -jN lib``, to about 62 minutes, with runs of one tree
       spreading by 27 to 40 %.
     - blocks the release
     - The make -j test checks the dependency without building, filler junctions are judged
       at the least cost, the budget lines are make lib 7.5 minutes and corners and benches
       8.5 minutes with the whole still 55, and step 9 starts only when the measured
       projection after the project's own cuts is at most 55 minutes.
     - The budget page (Budgets) holds the lines and each step's measured runs on 2 cores.
       The budget rows of ``signoff/pending`` stand until three clean-clone runs in a row
       meet them.
   * - R26
     - Datasheets cannot be rebuilt as drafted: ``signoff run`` comes last and empties its
       folder first, so a page that needs the hold-margin results has none; TH12, TH13 and
       the fillers have no holding state; a page that names its own commit never equals the
       committed one.
     - costs hours
     - Pages are built from committed files only, with bench figures from a committed table
       that names its run and that the hold-margin check holds against its own run. A cell
       with no holding state says so.
     - Not covered yet: ``view:datasheets`` in ``signoff/pending``. The hold-margin page already
       lists th12_1 and th13_1 with no holding state.
   * - R27
     - Two readings give TH23w2 and TH24w2 different hold1 networks (every input, or only the
       inputs below the threshold), the function check passes both, and a hand CDL written from
       the other reading fails LVS.
     - costs hours
     - hold1 takes every input whose weight is below the threshold; an input that reaches it
       alone is a set branch with no hold1 device. reset stays every input in series.
     - ``tests/network.test``: hold-weighted (threshold 2, A of weight 2: hold1 is Z(B+C)),
       hold-weight-below (threshold 3, A of weight 2 keeps its device) and hold-equation (a
       gate given by an equation keeps every input). TH23w2_1 and TH24w2_1 are not drawn yet
       and stand in ``signoff/pending``.

Fifth round
-----------

One reviewer read the plan's section on the next release (row cells and the routed block,
registration gates with reset, completion trees, wider slices, corners and budget). These
parts belong to the next release, whose specification is not locked yet, so no row of this
release's pending list names them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - The registration gates' Liberty has only the ``clear`` and ``preset`` arcs, but releasing
       reset with A = B = 1 raises th22n_1's Z, and signoff notes the missing arcs.
     - costs hours
     - A release arc from the reset pin with its specify path, and the pulse width as a
       ``min_pulse_width`` timing group.
     - Not covered: the registration gates belong to the next release.
   * - R29
     - As row cells, today's layouts fail signoff's abutment check, which places each cell's
       own GDS: th22_1 beside th23_1 gave 42 nsdm.1 and 42 psdm.1 errors.
     - costs hours
     - The placer paints the nsdm and psdm bands over the full cell width, and the row step
       starts with signoff's abutment check on the first release's cells.
     - Not covered: the row form belongs to the next release. The configuration keeps
       ``row = false``.
   * - R30
     - The routed block as listed leaves out row cells that signoff's ``routed`` check asks for
       and holds cells of a later step.
     - costs hours
     - The block's netlist is written from the configuration's list of row cells, with a spare
       gate for each cell that the function has no use for, and a test.
     - Not covered: the routed block belongs to the next release.
   * - R31
     - The next release's budget leaves out the locked benches at every corner, the adder at
       lv, the routed flow and the wider slices, at least 12,250 CPU-s more.
     - blocks the mission
     - Every item is projected from unit costs before it lands and lands only within 55
       minutes on the machine that CI runs on; 60 minutes is never a pending row.
     - Not covered: the next release.

Cases found in the drawn core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - No row limited ``adder.errors``, so an fa4 whose S0 and S1 are exchanged in both layout
       and schematic passes LVS and reaches SIGNOFF PASS.
     - costs days
     - Project ``[[spec]]`` rows with max 0 on ``errors`` of each adder quarter in
       ``signoff/acorn.toml``, one of which the planted S0/S1 fault must fail.
     - The rows ``adder_ci0_a0`` to ``adder_ci1_a1`` and ``fa1`` of the sign-off run, and the
       fault ``fa_s0_s1_swap`` (S0 and S1 exchanged in ``tcl/slices/fa.list`` and in the
       tiler's tracks, so LVS passes). It was caught by ``spec:adder_ci0_a0`` with 512 errors
       at tt in ``signoff sim`` on the faulted build of 99c88b1, and since 1a4676d it is
       caught by ``spec:fa1``, with 48 errors at tt and at ss in a patched copy
       (``doc/fa_bit.rst``). ``tests/adder.test`` check-wrong-bit and ``tests/fa1.test``
       check-wrong-sum count a sum bit on the wrong rail.
   * - 2
     - Rail and tap cuts placed from each cell's left edge misalign when a cell sits one met2
       pitch to the right of the cell below it, and merge into illegal shapes.
     - costs hours
     - Every tap and rail cut sits at x = 0.23 + 0.46 k (``tap_cut_offset``,
       ``tap_cut_pitch``), and ``abut_all`` adds both stacks shifted by one met2 pitch.
     - The ``drc`` check of the sign-off run on ``abut_all``, whose stack column steps one
       pitch to the right between every ordered pair of cells (earlier the arrangements
       ``r0_mx_shift`` and ``mx_r0_shift``), and ``tests/abut.test``, which holds the shifted
       stacks among the required junctions.
   * - 3
     - NULL arcs ran up to 11.7 % past their tables after the other inputs stayed NULL 1 us.
     - costs days
     - hold0's Z-gated pfet next to zb; reset chains whole.
     - Row ``null_wait``, two tt arcs pending; ``tests/null_wait.test``.

Run times
---------

Each time is that of ``.ci/run`` on a clean clone of the named commit, on 2 cores
(``taskset -c 0,1``) of this machine, as the script prints it. The test time holds the check
for missing packages, which installed nothing on this machine. It stayed inside the three
minutes that the plan's budget gives to installation and ``make test`` up to 799df55 and is
past them at 8ea7a63. At 40c77a3 the
tests build every drawn cell once and the narrowest and widest cells a second time. From
9dd4ab6 ``make lib`` holds extraction and the typical Liberty, and ``corners`` is
``make corners``, which adds the slow Liberty. From 799df55 ``corners`` holds
``make benches`` too, and the sign-off run holds the wavefront benches and their faults.
From 8ea7a63 ``make lib`` holds fa4, ``make benches`` the adder decks, and the sign-off run
the adder and pin-access benches and their faults. From 72eb849 ``make lib`` holds fa1 and
the sign-off run its bench, which the S0/S1 fault replays. From 39436c3 the library holds TH12, TH13
and TH33 as well. From 2b15f44 the sign-off run holds the NULL-wait bench, and the hold-0
networks have their Z-gated pfet next to Zb. ``doc/budget.rst`` holds the runs
against the plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - commit
     - whole
     - test
     - lib
     - corners
     - signoff run
     - cells drawn
   * - 3f0d9d5
     - 17 s
     -
     -
     -
     - 7 s
     - 1
   * - b57a244
     - 101 s
     -
     -
     -
     - 30 s
     - 3
   * - b63d3b9
     - 180 s
     - 70 s
     - 25 s
     -
     - 85 s
     - 5
   * - cce2cda
     - 164 s
     - 61 s
     - 22 s
     -
     - 81 s
     - 5
   * - 40c77a3
     - 224 s
     - 92 s
     - 31 s
     -
     - 101 s
     - 5
   * - a495e92
     - 248 s
     - 102 s
     - 41 s
     -
     - 105 s
     - 5
   * - 9dd4ab6
     - 611 s
     - 121 s
     - 180 s
     - 178 s
     - 132 s
     - 5
   * - 3a9ab9a
     - 617 s
     - 117 s
     - 187 s
     - 200 s
     - 113 s
     - 5
   * - 799df55
     - 645 s
     - 119 s
     - 163 s
     - 209 s
     - 154 s
     - 5
   * - 8ea7a63
     - 2745 s
     - 255 s
     - 261 s
     - 327 s
     - 1902 s
     - 5 and fa4
   * - 844cfbf
     - 2211 s
     - 147 s
     - 194 s
     - 313 s
     - 1557 s
     - 5 and fa4
   * - ed8d9cf
     - 2464 s
     - 221 s
     - 183 s
     - 201 s
     - 1859 s
     - 5 and fa4
   * - 72eb849
     - 1630 s
     - 150 s
     - 195 s
     - 222 s
     - 1063 s
     - 5, fa4 and fa1
   * - 811ef9e
     - 974 s
     - 113 s
     - 131 s
     - 185 s
     - 545 s
     - 5, fa4 and fa1
   * - 39436c3
     - 1185 s
     - 103 s
     - 212 s
     - 175 s
     - 695 s
     - 8, fa4 and fa1
   * - 76a8140
     - 1136 s
     - 124 s
     - 169 s
     - 205 s
     - 638 s
     - 8, fa4 and fa1
   * - 05dd73d
     - 1998 s
     - 154 s
     - 342 s
     - 339 s
     - 1163 s
     - 8, fa4 and fa1
   * - 2b15f44
     - 1990 s
     - 143 s
     - 285 s
     - 365 s
     - 1197 s
     - 8, fa4 and fa1
