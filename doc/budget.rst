Budgets
=======

CI must end within 60 minutes on 2 cores. Each line of the plan's budget table is held against
the ``.ci/run`` of 799df55 on a clean clone, on 2 cores of this machine (``taskset -c 0,1``),
which built and signed off the five drawn cells at tt and ss with the wavefront benches and
five planted faults. The times inside the sign-off run are those that ``signoff run`` prints
for each check. Its checks run side by side, so they overlap and do not add up to the run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - work
     - budget
     - measured at 799df55
   * - ``make lib``, every drawn cell with extraction and the typical Liberty
     - 6 min
     - 163 s for five cells (the budget is set for twelve cells and fa4)
   * - ``make corners`` and ``make benches``, reusing the typical run
     - 10 min
     - 209 s
   * - ``signoff run signoff/acorn.toml``
     - 35 min
     - 154 s
   * - installation and ``make test``
     - 3 min
     - 119 s
   * - wavefront bench at both corners, with its fault replays on the th23_1 deck
     - 4 min
     - the ``spec`` check, which runs ``wavefront`` and ``wavefront_th23`` at tt and ss, took
       53 s, and the ``faults`` check 72 s, of which three faults replay the th23_1 deck at
       both corners and two rebuild the cells first
   * - ``.ci/run`` whole
     - 55 min
     - 645 s
   * - one committed Liberty file
     - 1 MB
     - 135 kB for five cells

The second batch of gates has not been measured. Its cells add characterisation jobs and the
sign-off checks of each cell in proportion, and the whole wavefront deck grows with the devices
it simulates at once, while the faults replay the th23_1 deck, which does not grow. Scaling the
per-cell parts of the 799df55 run by twelve cells over five gives about 23 minutes for
``.ci/run``, inside the budget. The next measured run replaces this estimate.
