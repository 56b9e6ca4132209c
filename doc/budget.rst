Budgets
=======

CI must end within 60 minutes on 2 cores, and the plan keeps it within 55. Each line of the
plan's budget table is held against ``.ci/run`` runs on clean clones under the project's
folder, with an empty HOME, on 2 cores of this machine (``taskset -c 0,1``), and a line is met
when three such runs in a row meet it. The run of ed8d9cf
gives the unit costs below. The run of 72eb849 followed the cuts of CI time (the adder decks'
solver and saved vectors, the one-bit bench for the slice fault, the smaller abutment array and
a shorter ``make test``). Both built and signed off the five drawn cells and fa4 at tt and ss.
The second also built fa1. ``.ci/run`` prints the wall time and the CPU-seconds of each part;
the CPU-seconds come from the shell's ``times``.

.. list-table::
   :header-rows: 1
   :widths: 34 10 16 16 24

   * - work
     - budget
     - ed8d9cf, wall and CPU
     - 72eb849, wall and CPU
     - first release, projected wall
   * - installation and ``make test``
     - 3 min
     - 221 s, 226 CPU-s
     - 150 s, 157 CPU-s
     - 201 s, past the budget
   * - ``make lib``, cells and fa4 at tt
     - 7.5 min
     - 183 s, 274 CPU-s
     - 195 s, 298 CPU-s
     - 425 s, past the budget
   * - ``make corners`` and ``make benches``
     - 8.5 min
     - 201 s, 341 CPU-s
     - 222 s, 357 CPU-s
     - 455 s
   * - ``signoff run signoff/acorn.toml``
     - 35 min
     - 1859 s, 3413 CPU-s
     - 1063 s, 2083 CPU-s
     - 2069 s
   * - ``.ci/run`` whole
     - 55 min
     - 2464 s, 4254 CPU-s
     - 1630 s, 2895 CPU-s
     - 3150 s (52.5 min)
   * - one committed Liberty file
     - 1 MB
     - 135 kB for five cells
     - 136 kB for five cells
     - 330 kB

Two runs of the same work on this machine have differed by a third in a part (the runs of
de9d5a7 and d90e477 below). The run of ed8d9cf shared the machine with other jobs on its other
six cores, and the run of 72eb849 shared it with the measurement of the checks below.

Unit costs
----------

The parts of the run of ed8d9cf come from its printed log and from each check of
``signoff run`` measured alone. ``tests/all.tcl`` prints each test file's time,
``tools/build.tcl`` each cell's build time and ``char/characterise.tcl`` each job's time, and
on 2 cores with at most two jobs at once these are CPU-seconds. Inside ``signoff run`` the
checks and their tools run side by side, more of them than there are cores, so the run's own
logs give no CPU time for a part. ``tools/measure_checks.sh`` therefore ran every check again on
the same build, alone with one job and pinned to one core (``signoff run --only CHECK -j 1``),
and took its CPU-seconds from bash's ``time``. ``tools/unit_costs.tcl`` shares each check's
CPU-seconds over its cells and benches in proportion to their tool runs, each timed from the
end of the run before it to the end of its log, and holds the checks' sum against the CI run's
signoff CPU-seconds within a tenth. Alone, the faults check first runs the clean checks that its
faults name, which a whole run takes from its own checks, so those runs (2594 CPU-s) are shared
out but not counted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - part
     - CPU-seconds
     - against the run
   * - test files
     - 220
     - 226 CPU-s of installation and ``make test``
   * - cell builds (five cells 24.7, abut_all 2.9, fa4 3.0) and tt characterisation (226.9)
     - 258
     - 274 of ``make lib``
   * - ss characterisation
     - 324
     - 341 of ``make corners`` and ``make benches``
   * - the checks alone
     - 3278
     - 3413 of ``signoff run``, ratio 0.960
   * - all parts
     - 4080
     - 4254 of the whole run, ratio 0.959

The checks alone, in CPU-seconds: spec 2156, faults 435 (3029 with the clean runs), logic 413,
lvs 75, pex 76, arcs 52, drc 50, original 10, lef 7, liberty 3, lock 1 and rebuilt 1. Inside
them, per cell and check:

.. list-table::
   :header-rows: 1

   * - part
     - th22_1
     - th23_1
     - th34w2_1
     - thand0_1
     - th24comp_1
     - fa4
     - abut_all
   * - build
     - 1.3
     - 2.8
     - 12.5
     - 5.3
     - 2.8
     - 3.0
     - 2.9
   * - characterisation tt
     - 14.0
     - 28.8
     - 60.7
     - 54.1
     - 69.3
     -
     -
   * - characterisation ss
     - 23.5
     - 63.5
     - 92.2
     - 80.4
     - 64.8
     -
     -
   * - logic, tt and ss
     - 4.0
     - 4.6
     - 13.6
     - 11.0
     - 10.7
     - 349 (the adder_ci0_a0 bench stands in)
     -
   * - arcs, tt and ss
     - 6.7
     - 7.7
     - 11.9
     - 10.5
     - 7.5
     -
     -
   * - lvs and pex checks, with their extraction
     - 6.6
     - 0.3
     - 5.9
     - 0.3
     - 6.0
     - 4.6
     - 127.2
   * - drc, lef, original and the other checks' extraction
     - 14.8
     - 7.8
     - 11.2
     - 13.3
     - 13.2
     - 8.3
     - 7.1

A tool run shorter than the resolution of the file times is counted as almost nothing, so the
small entries of th23_1 and thand0_1 lie below the others' by a second or two. The library-wide
Magic and KLayout DRC took 42.5 CPU-s and the Liberty readers 2.6. The abutment array of 350
instances (the 25 ordered pairs of five cells) took 127 CPU-s in lvs and pex, about 0.36 CPU-s
per instance. The array of the template page (Slice template, section Abutment array) holds
140 instances for five cells and 769 for twelve, and a stand-in of twelve cells took 220 s of
lvs in a shared run.

Benches at tt and ss, and the fault replays, in CPU-seconds alone:

.. list-table::
   :header-rows: 1

   * - bench or fault
     - tt
     - ss
   * - four adder quarters (Sparse, as at ed8d9cf)
     - 586
     - 846
   * - adder chain
     - 61
     - 89
   * - ``noise`` (hold margin, every drawn gate)
     - 212
     - 259
   * - ``wavefront`` (every drawn gate)
     - 32
     - 42
   * - ``wavefront_th23``, ``pins``
     - 1.3
     - 1.7
   * - ``fa_s0_s1_swap`` (fa4 rebuilt, ``adder_ci0_a0`` at both corners)
     - 253 in all
     -
   * - ``th23_hold1_cut`` (every cell rebuilt, lvs)
     - 75 in all
     -
   * - ``th23_hold1_cut_cdl``, ``th23_hold1_z_removed``, ``pin_half_track``
     - 31 to 34 each
     -
   * - ``udp_hold_row``, ``udp_hold_row_wavefront``
     - 4 to 5 each
     -

The cuts, measured since: the quarters with KLU and saved vectors take 0.62 to 0.77 times the
CPU time of the Sparse decks (Full adder, section Adder bench), the S0/S1 fault replays fa1 in
28.5 s with a 5.2 s rebuild instead of a quarter (Full-adder bit bench), ``make test`` shares
one Magic session among its refused calls and builds the extreme cells once more in all
(150 s against 221 s), and the abutment array has 140 instances instead of 350. The run of
72eb849 came in at 1630 s and 2895 CPU-s against 2464 s and 4254 CPU-s.

TH12, TH13 and TH33
-------------------

The three cells of the second batch's first step were measured with ``.ci/run`` before and
after, on clean clones under the project's folder with an empty HOME, on 2 cores
(``taskset -c 0,1``) and on all 8 cores of this machine. The run of 811ef9e signs off the five
core cells and the one of 39436c3 eight; da19b5d adds only a line of the README to 39436c3. The
characteriser of 39436c3 also simulates a measured edge again at a finer step when it spans
fewer than six time steps (Characterisation, section Time step). In paired runs that change
alone cost 31 % at tt and 8 % at ss. Each entry gives the wall time and the CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - work
     - budget
     - 811ef9e, 2 cores
     - 39436c3, 2 cores
     - 811ef9e, 8 cores
     - da19b5d, 8 cores
   * - installation and ``make test``
     - 3 min
     - 113 s, 115
     - 103 s, 106
     - 72 s, 76
     - 111 s, 121
   * - ``make lib``
     - 7.5 min
     - 131 s, 198
     - 212 s, 393
     - 55 s, 148
     - 104 s, 358
   * - ``make corners`` and ``make benches``
     - 8.5 min
     - 185 s, 293
     - 175 s, 310
     - 75 s, 208
     - 116 s, 419
   * - ``signoff run signoff/acorn.toml``
     - 35 min
     - 545 s, 1062
     - 695 s, 1342
     - 210 s, 1125
     - 269 s, 1399
   * - ``.ci/run`` whole
     - 55 min
     - 974 s, 1668
     - 1185 s, 2151
     - 412 s, 1557
     - 600 s, 2297

During the 2-core run of 811ef9e the other six cores were busy with the sizing sweep and the
builds of this step, and during the one of 39436c3 they were idle. The 8-core runs had the
machine to themselves. Within the sign-off run of 39436c3 on 2 cores, logic took 425 s, arcs
526 s, spec 595 s and faults 99 s, against 330 s, 352 s, 479 s and 65 s at 811ef9e. The
characterisation jobs of 39436c3 took 353 CPU-s at tt and 289 at ss, of which th12_1, th13_1
and th33_1 took 69 and 54.

The ``.ci/run`` of 76a8140, which adds documents and the pending list to da19b5d, took 1136 s
and 2044 CPU-s on 2 cores with the other cores idle (test 124 s, lib 169 s, corners and benches
205 s, signoff 638 s). Installation and ``make test`` took 159 s, 113 s, 103 s and 124 s in the
clean-clone runs of 90a6905, 811ef9e, 39436c3 and 76a8140 on 2 cores, four runs in a row under
the 3 minutes of the budget.

Projection after TH12, TH13 and TH33
------------------------------------

This is a projection, not a measurement. It takes the 2-core run of 39436c3 and adds
th23w2_1, th24w2_1, thxor0_1 and th24w2_2, the four fillers, the two TH24w2 faults and the
larger abutment array. Each new gate is taken at the means of the three four-input core cells
in that run (a build of 5.3 s, made twice, and characterisation of 77.4 CPU-s at tt and 60.1 at
ss) and at the unit costs above for its checks (33 CPU-s), the hold-margin bench (94) and the
wavefront bench (15). The array of twelve cells and four fillers holds 1356 instances against
348 now, and is taken at 830 CPU-s of lvs and pex, the twelve-cell figure of the projection
below with the design review's 151 s for the fillers in each check, against 250 now. The four
faults that rebuild every cell grow by 29 CPU-s each, the two TH24w2 faults take 130 and 95
CPU-s, and the fillers 40 in all. Parallel parts are divided by the cores that the run kept
busy (2 for characterisation, 1.93 for ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - line
     - projected
     - a third more
     - sum
   * - installation and ``make test``
     - 129 s
     - 172 s
     - 103 s and four cells built once more in ``tests/gate.test`` with their tests (26 s)
   * - ``make lib``
     - 398 s
     - 531 s, past the budget
     - 212 s, four builds and the larger array (31 s), and 310 CPU-s of tt characterisation
       on 2 cores (155 s)
   * - ``make corners`` and ``make benches``
     - 300 s
     - 400 s
     - 175 s, 240 CPU-s of ss characterisation on 2 cores (120 s) and the decks (5 s)
   * - ``signoff run``
     - 1488 s
     - 1984 s
     - 1342 CPU-s and 1529 more (per-cell checks 132, hold margin 376, wavefront 60, the
       array 580, faults 341, fillers 40), 2871 CPU-s on 1.93 cores
   * - ``.ci/run`` whole
     - 2315 s (38.6 min)
     - 3087 s (51.4 min)
     - under the 55 minutes of the plan, also with a third added for the spread of runs

``make lib`` is the one line that a third more would take past its budget, so it stands in
``signoff/pending`` as ``budget:make_lib``. Its largest growing part is the tt
characterisation, and the cuts that the plan names for step 9 (faults that rebuild only the
faulted cell, the hold-margin bisection at the resolution its bound needs, ``make test``'s
files two at a time) do not touch it.

NULL-wait bench
---------------

The NULL-wait bench (``doc/null_wait.rst``) and the hold-0 networks with their Z-gated pfet
next to Zb came in together. ``.ci/run`` on clean clones outside the project's folder, with an
empty HOME, on 2 cores (``taskset -c 0,1``) while the other cores ran builds of this step,
took the times below before (05dd73d) and after (2b15f44). Each entry gives the wall time and
the CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - work
     - budget
     - 05dd73d
     - 2b15f44
   * - installation and ``make test``
     - 3 min
     - 154 s, 160
     - 143 s, 154
   * - ``make lib``
     - 7.5 min
     - 342 s, 607
     - 285 s, 513
   * - ``make corners`` and ``make benches``
     - 8.5 min
     - 339 s, 613
     - 365 s, 663
   * - ``signoff run signoff/acorn.toml``
     - 35 min
     - 1163 s, 2248
     - 1197 s, 2293
   * - ``.ci/run`` whole
     - 55 min
     - 1998 s, 3628
     - 1990 s, 3623

The bench took 51 s at tt and 75 s at ss in the sign-off run of 2b15f44, each on one core, for
the 50 arcs of the eight drawn cells in one transient a corner. Its cost grows with the arcs,
about 1.25 CPU-s each. The zb flip time now counts the nets that the held state joins to zb, so
the wavefront decks' hold steps grew from 15 ns to 19 ns and from 12 ns to 15 ns. The NULL
arcs are faster without the hold-0 network on zb, which shortens the characterisation runs
that end on a NULL edge, and the run as a whole took the same time as before.

For the first release the bench holds 80 arcs (th23w2_1, th24w2_1, thxor0_1 and th24w2_2 add
15 inputs), about 200 CPU-s a run, and the longer hold steps add about 20 CPU-s to the wavefront
decks. On 1.93 cores that is 114 s more than the projection after TH12, TH13 and TH33 above:
``signoff run`` 1602 s and ``.ci/run`` 2429 s (40.5 min), 3239 s (54.0 min) with a third added
for the spread of runs, still under the 55 minutes of the plan, with 1 minute to spare.

Projection for the first release
--------------------------------

This is a projection, not a measurement. It takes the run of 72eb849 and adds the work of seven
more cells, four fillers and the two TH24w2 faults at the unit costs above. A cell adds its
build (7.3 s, the mean of 72eb849), its characterisation (47.6 CPU-s at tt and 66.6 at ss, the
means of 72eb849), about 33 CPU-s of per-cell checks, 94 CPU-s of the hold-margin bench and 15
of the wavefront bench, whose decks hold every drawn gate. The four faults that rebuild every
cell grow by 51 CPU-s each. The two TH24w2 faults are taken at 130 and 95 CPU-s, twelve-cell
rebuilds included. The twelve-cell abutment array is taken at 264 CPU-s in each of lvs and pex,
the stand-in's 220 s scaled by the ratio of CPU time to wall time that the five-cell array
showed. Parallel parts are divided by the cores that 72eb849 kept busy (2 for characterisation,
1.96 for ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - line
     - projected
     - sum
   * - installation and ``make test``
     - 201 s
     - 150 s and seven cells built once more in ``tests/gate.test`` (51 s)
   * - ``make lib``
     - 425 s
     - 195 s, seven builds (51 s), fillers and the larger array (12 s), and 333 CPU-s of tt
       characterisation on 2 cores (167 s)
   * - ``make corners`` and ``make benches``
     - 455 s
     - 222 s and 466 CPU-s of ss characterisation on 2 cores (233 s)
   * - ``signoff run``
     - 2069 s
     - 2083 CPU-s and 1972 more (per-cell checks 231, hold margin 658, wavefront 104, the
       array 492, DRC 70, fillers 10, faults 404, the one-gate TH24w2 deck 3), 4055 CPU-s on
       1.96 cores
   * - ``.ci/run`` whole
     - 3150 s
     - 52.5 minutes, under the 55 of the plan

Two lines pass their own budget in the projection: ``make test`` by about 21 s and ``make lib``
by about 65 s. Both stand in ``signoff/pending`` as ``budget:make_test`` and ``budget:make_lib``
until a measured run holds them. The largest growing parts are the hold-margin bench, which
simulates every drawn gate, the fault rebuilds of every cell, and the characterisation.

Earlier runs
------------

The repairs of the characteriser (844cfbf) took 2211 s and 3686 CPU-s in their ``.ci/run`` on 2
cores (test 147 s, lib 194 s, corners and benches 313 s, signoff 1557 s), against 2644 s and
4580 CPU-s at c18682b before them. The new-user repairs and the runner's times (ed8d9cf) took
the 2464 s of the table above, with its new tests of interrupted and repeated builds in
``make test``.

The adder quarters run at a 100 ps step. With the 50 ps step of the design review, the
``spec`` check of the ``.ci/run`` of 6d4f851 alone took 2194 s, and that run was stopped
during its fault replays (``doc/adder.rst``).

The second batch of gates has not been measured. Its cells add characterisation jobs and the
sign-off checks of each cell in proportion, and the whole wavefront deck grows with the devices
it simulates at once, while the faults replay the th23_1 deck and one adder quarter, which do
not grow. The adder runs (four quarters and the chain at both corners, and the fault replay)
take 2909 s of the 5490 core-seconds of the 8ea7a63 run (2745 s on two cores), so the growth
of the second batch lands on the other half, and it must be measured before it is drawn in
full.

The hold-margin bench came in with d7cc701. The ``.ci/run`` of e1c7515 on a clean clone with an empty HOME
on 2 cores took 1866 s (test 129 s, lib 197 s, corners and benches 268 s, signoff 1272 s),
against 1965 s for the ``.ci/run`` of 0e1103a before it (test 194 s, lib 225 s, corners and
benches 255 s, signoff 1291 s). The bench ran beside the adder quarters, and the ``spec``
check took 923 s against 896 s. Run alone on one core, ``signoff sim`` of the bench takes 168 s to
207 s at tt and 205 s at ss (``doc/hold_margin.rst``). That clone lay outside the project's
folder, so its ``lock`` check found no locked files to compare and was not applicable.

The kit comparison and the sizing study on the extracted netlists came in with 41a8956 and
db26653, and the cells were resized by the study in ca989e5 without a change of width. Neither
tool runs in CI. ``make comparison OUT=build/views`` took 27 s to 31 s of wall time with its two
corners side by side when it held th23_1 alone. With four pairs in eight decks at a step of at
most 2.5 ps, ``make comparison`` took 112 s of wall time and 201 CPU-s on 2 cores at 39436c3, and ``make study OUT=build/views JOBS=8`` 48 s for its ten decks on eight
cores. Their tests take under a second of ``make test``. The ``.ci/run`` of de9d5a7 on a clean clone
under the project's folder with an empty HOME on 2 cores took 1709 s and 2950 CPU-seconds (test
115 s, lib 179 s, corners and benches 221 s, signoff 1194 s, in which ``spec`` took 918 s and
``faults`` 273 s), against 1849 s for the ``.ci/run`` of 64e337f before this step (test 184 s,
lib 198 s, corners and benches 206 s, signoff 1261 s). The ``.ci/run`` of d90e477, which adds to de9d5a7 only
a refactor of the order ranking with the same result, its tests and documents, took 2169 s and
3642 CPU-seconds on the same two cores (test 160 s, lib 227 s, corners and benches 219 s,
signoff 1563 s, in which ``spec`` took 1167 s and ``faults`` 394 s). Test, lib and signoff took
27 to 39 % longer and corners and benches the same, so two runs of the same work on this
machine can differ by a third in a part, and the margin against the 55 minutes must allow for
it.

Installation and ``make test`` took 115 s, 160 s, 153 s and 142 s in the clean-clone runs of
de9d5a7, d90e477, 624c57c and 30fea6c on 2 cores, four runs in a row under the 3 minutes of the
budget, so ``budget:make_test`` has left ``signoff/pending``.
