Budgets
=======

CI must end within 60 minutes on 2 cores. Each line of the plan's budget table is held against
the ``.ci/run`` of 8ea7a63 on a clean clone, on 2 cores of this machine (``taskset -c 0,1``),
which built and signed off the five drawn cells and fa4 at tt and ss with the wavefront, adder
and pin-access benches and seven planted faults. The times inside the sign-off run are those
that ``signoff run`` prints for each check, or, for single bench runs and fault replays, the
time between the first and last file of the run's folder. Its checks run side by side, so
they overlap and do not add up to the run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - work
     - budget
     - measured at 8ea7a63
   * - ``make lib``, every drawn cell and fa4 with extraction and the typical Liberty
     - 6 min
     - 261 s for five cells and fa4 (the budget is set for twelve cells and fa4)
   * - ``make corners`` and ``make benches``, reusing the typical run
     - 10 min
     - 327 s
   * - ``signoff run signoff/acorn.toml``
     - 35 min
     - 1902 s
   * - installation and ``make test``
     - 3 min
     - 255 s, past the budget; within it since (below)
   * - wavefront bench at both corners, with its fault replays on the th23_1 deck
     - 4 min
     - ``wavefront`` 22 s at tt and 24 s at ss, ``wavefront_th23`` 2 s and 12 s, and the
       four faults that replay ``wavefront_th23`` or the logic check 4 to 85 s each, the
       slowest with a rebuild of the cells
   * - adder benches at both corners, with the S0/S1 fault replay (not a line of the plan)
     - none
     - each quarter 227 to 244 s at tt and 290 to 318 s at ss, the chain deck 90 s at tt and
       144 s at ss, and ``fa_s0_s1_swap`` 490 s (rebuild of fa4 and ``adder_ci0_a0`` at both
       corners). The ``spec`` check took 1322 s and the ``faults`` check 578 s.
   * - pin-access bench and its fault replay (not a line of the plan)
     - none
     - ``pins`` 27 s at tt and 5 s at ss, ``pin_half_track`` 49 s with a rebuild of the cells
   * - hold-margin bench at both corners (not a line of the plan)
     - none
     - measured in the ``.ci/run`` of e1c7515 on 2 cores: ``noise`` 208 s at tt and 328 s at
       ss from deck to trial log, beside the adder quarters; the ``spec`` check took 923 s
   * - ``.ci/run`` whole
     - 55 min
     - 2745 s
   * - one committed Liberty file
     - 1 MB
     - 135 kB for five cells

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
corners side by side, and ``make study OUT=build/views JOBS=8`` 48 s for its ten decks on eight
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
