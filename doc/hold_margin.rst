Hold margin
===========

An NCL gate holds its output between wavefronts for as long as its slowest input takes, so the
charge that upsets a holding gate is the figure that a user weighs against a latch. The
hold-margin bench injects a current pulse on the state node zb of every drawn gate in each of
its holding states, and on the storage node of the kit's ``sky130_fd_sc_hd__dlxtp_1``, and finds
by bisection the least charge Qcrit that flips the output. It runs on the netlists that
``signoff extract`` writes, at tt and ss, as the bench ``noise`` of the sign-off run. Its row
``hold_margin`` (``noise.qcrit_min_fc``, the least Qcrit over every drawn gate and holding
state) must be at least 13.5 fC, about twice the kit latch's weakest state at ss (6.79 fC).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - output
   * - ``make benches``
     - ``benches/hold_margin.sp`` (``tclsh benches/hold_margin.tcl write DECK CELL...``), with
       the other bench decks; a ``[[rebuilt]]`` entry holds the committed deck equal to the one
       that CI writes under ``build/views``
   * - ``make sim CORNER=tt`` (or ``ss``)
     - the bench through ``signoff sim``, among the other benches
   * - ``tclsh benches/hold_margin.tcl check DECK``
     - the check that signoff runs after each run of the deck (``post``): it reads
       ``hold_margin.trials`` in ``$SIGNOFF_DIR`` and prints ``qcrit_STATE_fc`` for every
       state, ``qcrit_min_fc`` and ``latch_qcrit_min_fc``
   * - ``tclsh benches/hold_margin.tcl hand NETLIST``
     - the second simulation of th23_1 at ss and tt, with PASS or FAIL, in run folders under
       ``build/hold_margin/`` (or ``MARGIN_RUNS``)

Pulse
-----

The pulse is the double exponential I(t) = Q / (tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r))
with tau_r = 5 ps and tau_f = 50 ps, whose integral is Q. A behavioural source draws it against
the held level: into zb when Z is high (zb low), out of zb when Z is low, and the same for the
latch's storage node by its level. Its shape is a pwl source of 78 points up to 610 ps after
the start. The solver must take every point, so the injected charge does not depend on its
step. The deck measures the integral of the shape in every run, and the check fails a run in
which it is more than 1 % from 45 ps.

Holding states
--------------

A holding state leaves some inputs DATA while the set function of those inputs is false, so
only the hold network keeps Z. Z is high after every input rose as one DATA wavefront and the
others fell, and Z is low after only those inputs rose. Every state is reached from all inputs
NULL (design review R7), with 50 ps edges 1 ns apart from 1 ns. The pulse starts 1.5 ns after
the last edge of the deck, at 4.5 ns, and the output is sampled 1.5 ns after the start. Z
carries 5 fF. The latch takes D while GATE is high and holds it once GATE falls, after which D
stays or moves to the other level.

.. list-table::
   :header-rows: 1

   * - cell
     - states with Z high
     - states with Z low
   * - th22_1
     - 2
     - 2
   * - th23_1
     - 3
     - 3
   * - th34w2_1
     - 7
     - 7
   * - thand0_1
     - 7
     - 7
   * - th24comp_1
     - 6
     - 6
   * - th12_1
     - 0
     - 0
   * - th13_1
     - 0
     - 0
   * - th33_1
     - 6
     - 6
   * - sky130_fd_sc_hd__dlxtp_1
     - 2 (Q high)
     - 2 (Q low)

th12_1 and th13_1 have no holding state. Any one DATA input sets them, so the set function
is true whenever an input is DATA, and they are drawn without hold networks. The deck writer
gives them no state, since the network code reports that they hold nothing, and the deck names
them in its title only. th33_1 holds with one or two inputs DATA, three single inputs and three
pairs, each with Z high and with Z low.

The storage node of the latch is ``a_560_47``, the input of the inverter that drives the
output stage, named as in the kit's netlist and kept by the extraction. Q follows its level.

Search
------

All 66 states run in one deck, each with its own sources, and one transient serves every state
at once. Each state starts at the bounds 0.25 fC and 64 fC. The first run holds every state at
its lower bound and the second at its upper bound, and then 12 bisection steps each set a state
to the midpoint of its bracket. A run flips a state when its output lies past VDD/2 at the
sample. The bisection keeps the flipping charge as the new upper end and the holding one as the
new lower end, so Qcrit is reported as the least charge seen to flip, within 63.75 fC / 4096 =
0.016 fC above the true flip. The deck writes every run of every state to
``hold_margin.trials`` (charge, Z before the pulse, Z at the sample and the node's level at the
start of the pulse), and the search itself runs in ngspice's control language.

The check replays the search from that log rather than trusting the deck. It fails, with one
line naming the state and run, when

- the lower bound flips or the upper bound holds, so the bounds do not bracket the flip,
- no run below the upper bound flips, so the flip lies within the last step of the bound,
- a run's charge is not the midpoint that the earlier runs leave (within a relative 1e-4,
  because the log carries six digits),
- Z lies more than 10 % of VDD from its held rail just before the pulse,
- the pulse's integral is more than 1 % from 45 ps,
- the log is missing, cut short, holds a line or value it cannot read, lacks a state or names
  one that the deck does not list.

A run in which ngspice stops or reports an error is void in signoff, and the log it leaves is
cut short.

Results
-------

The figures below come from the noise bench of signoff sim at tt and ss on the layouts of
8447928 with the bench code of 81dad4e (``signoff sim signoff/acorn.toml wavefront noise --corner CORNER
-j 2`` on the views of ``make lib``, ``make corners`` and ``make benches`` with
``OUT=build/dev``), as the bench's post script printed them. The ratio is Qcrit over C (Vtrip -
V0) of th23_1 at the same corner from the second simulation below (9.029 fC at tt, 8.834 fC at
ss). It shows how much charge the hold network carries away during the pulse beside what a
bare node of that size would take.

.. list-table::
   :header-rows: 1

   * - corner
     - least Qcrit of the gates
     - state
     - least Qcrit of the latch
     - state
   * - tt
     - 19.24 fC
     - th23_1, Z low, A DATA
     - 8.53 fC
     - Q high
   * - ss
     - 16.34 fC
     - th33_1, Z high, B DATA
     - 6.79 fC
     - Q high

Every drawn gate needs more than twice the charge that upsets the kit's latch, at both
corners. The weakest state of th23_1 is Z low with A DATA, where hold0 keeps zb high through
four pfets in series, the B and C pfets of its first factor, the pair of its second factor and
the Z-gated pfet. The weakest of th33_1 at ss, and of every gate there, is Z high with B DATA,
where hold1 keeps zb low through the B nfet alone in series with the Z-gated nfet, both of
0.42 um. The latch holds its stored 1 through two pfet_01v8_hvt of 0.42 um in series
(the feedback pfet and the one that GATE's inverse turns on), against the 1.0 um and 1.1 um pfets of every
gate's hold0 network. D makes no difference
to the latch, because its input transmission gate is off.

.. list-table::
   :header-rows: 1

   * - cell
     - state
     - Qcrit tt (fC)
     - ratio tt
     - Qcrit ss (fC)
     - ratio ss
   * - th22_1
     - Z=1, A DATA
     - 22.62
     - 2.50
     - 17.60
     - 1.99
   * - th22_1
     - Z=1, B DATA
     - 21.82
     - 2.42
     - 17.23
     - 1.95
   * - th22_1
     - Z=0, A DATA
     - 19.97
     - 2.21
     - 17.04
     - 1.93
   * - th22_1
     - Z=0, B DATA
     - 21.67
     - 2.40
     - 18.60
     - 2.11
   * - th23_1
     - Z=1, A DATA
     - 22.62
     - 2.50
     - 17.59
     - 1.99
   * - th23_1
     - Z=1, B DATA
     - 22.54
     - 2.50
     - 17.85
     - 2.02
   * - th23_1
     - Z=1, C DATA
     - 21.98
     - 2.43
     - 17.73
     - 2.01
   * - th23_1
     - Z=0, A DATA
     - 19.24
     - 2.13
     - 16.76
     - 1.90
   * - th23_1
     - Z=0, B DATA
     - 22.37
     - 2.48
     - 19.52
     - 2.21
   * - th23_1
     - Z=0, C DATA
     - 25.04
     - 2.77
     - 21.91
     - 2.48
   * - th34w2_1
     - Z=1, A DATA
     - 30.79
     - 3.41
     - 24.64
     - 2.79
   * - th34w2_1
     - Z=1, B DATA
     - 30.66
     - 3.40
     - 25.03
     - 2.83
   * - th34w2_1
     - Z=1, C DATA
     - 29.77
     - 3.30
     - 24.75
     - 2.80
   * - th34w2_1
     - Z=1, D DATA
     - 29.84
     - 3.30
     - 24.95
     - 2.82
   * - th34w2_1
     - Z=1, BC DATA
     - 37.01
     - 4.10
     - 29.31
     - 3.32
   * - th34w2_1
     - Z=1, BD DATA
     - 35.53
     - 3.94
     - 28.16
     - 3.19
   * - th34w2_1
     - Z=1, CD DATA
     - 34.48
     - 3.82
     - 27.72
     - 3.14
   * - th34w2_1
     - Z=0, A DATA
     - 22.20
     - 2.46
     - 19.56
     - 2.21
   * - th34w2_1
     - Z=0, B DATA
     - 29.04
     - 3.22
     - 25.42
     - 2.88
   * - th34w2_1
     - Z=0, C DATA
     - 32.11
     - 3.56
     - 28.16
     - 3.19
   * - th34w2_1
     - Z=0, D DATA
     - 34.68
     - 3.84
     - 30.29
     - 3.43
   * - th34w2_1
     - Z=0, BC DATA
     - 27.55
     - 3.05
     - 24.14
     - 2.73
   * - th34w2_1
     - Z=0, BD DATA
     - 26.20
     - 2.90
     - 23.00
     - 2.60
   * - th34w2_1
     - Z=0, CD DATA
     - 29.93
     - 3.31
     - 26.35
     - 2.98
   * - thand0_1
     - Z=1, A DATA
     - 23.35
     - 2.59
     - 18.29
     - 2.07
   * - thand0_1
     - Z=1, B DATA
     - 23.33
     - 2.58
     - 18.65
     - 2.11
   * - thand0_1
     - Z=1, C DATA
     - 22.94
     - 2.54
     - 18.79
     - 2.13
   * - thand0_1
     - Z=1, D DATA
     - 22.85
     - 2.53
     - 18.68
     - 2.11
   * - thand0_1
     - Z=1, AC DATA
     - 26.82
     - 2.97
     - 20.42
     - 2.31
   * - thand0_1
     - Z=1, BD DATA
     - 26.71
     - 2.96
     - 20.70
     - 2.34
   * - thand0_1
     - Z=1, CD DATA
     - 26.16
     - 2.90
     - 20.67
     - 2.34
   * - thand0_1
     - Z=0, A DATA
     - 20.93
     - 2.32
     - 18.26
     - 2.07
   * - thand0_1
     - Z=0, B DATA
     - 24.48
     - 2.71
     - 21.37
     - 2.42
   * - thand0_1
     - Z=0, C DATA
     - 28.97
     - 3.21
     - 25.28
     - 2.86
   * - thand0_1
     - Z=0, D DATA
     - 30.46
     - 3.37
     - 26.48
     - 3.00
   * - thand0_1
     - Z=0, AC DATA
     - 20.28
     - 2.25
     - 17.71
     - 2.01
   * - thand0_1
     - Z=0, BD DATA
     - 23.77
     - 2.63
     - 20.72
     - 2.35
   * - thand0_1
     - Z=0, CD DATA
     - 27.66
     - 3.06
     - 24.20
     - 2.74
   * - th24comp_1
     - Z=1, A DATA
     - 23.35
     - 2.59
     - 18.24
     - 2.06
   * - th24comp_1
     - Z=1, B DATA
     - 24.45
     - 2.71
     - 19.64
     - 2.22
   * - th24comp_1
     - Z=1, C DATA
     - 21.96
     - 2.43
     - 17.59
     - 1.99
   * - th24comp_1
     - Z=1, D DATA
     - 22.49
     - 2.49
     - 18.24
     - 2.06
   * - th24comp_1
     - Z=1, AB DATA
     - 27.39
     - 3.03
     - 20.84
     - 2.36
   * - th24comp_1
     - Z=1, CD DATA
     - 25.29
     - 2.80
     - 19.63
     - 2.22
   * - th24comp_1
     - Z=0, A DATA
     - 20.98
     - 2.32
     - 18.16
     - 2.06
   * - th24comp_1
     - Z=0, B DATA
     - 25.32
     - 2.80
     - 22.04
     - 2.49
   * - th24comp_1
     - Z=0, C DATA
     - 24.67
     - 2.73
     - 21.51
     - 2.43
   * - th24comp_1
     - Z=0, D DATA
     - 28.03
     - 3.10
     - 24.41
     - 2.76
   * - th24comp_1
     - Z=0, AB DATA
     - 21.03
     - 2.33
     - 18.13
     - 2.05
   * - th24comp_1
     - Z=0, CD DATA
     - 24.53
     - 2.72
     - 21.32
     - 2.41
   * - th33_1
     - Z=1, A DATA
     - 21.37
     - 2.37
     - 16.59
     - 1.88
   * - th33_1
     - Z=1, B DATA
     - 20.76
     - 2.30
     - 16.34
     - 1.85
   * - th33_1
     - Z=1, C DATA
     - 20.84
     - 2.31
     - 16.55
     - 1.87
   * - th33_1
     - Z=1, AB DATA
     - 25.35
     - 2.81
     - 18.91
     - 2.14
   * - th33_1
     - Z=1, AC DATA
     - 24.30
     - 2.69
     - 18.13
     - 2.05
   * - th33_1
     - Z=1, BC DATA
     - 23.60
     - 2.61
     - 17.87
     - 2.02
   * - th33_1
     - Z=0, A DATA
     - 23.78
     - 2.63
     - 20.22
     - 2.29
   * - th33_1
     - Z=0, B DATA
     - 25.59
     - 2.83
     - 21.87
     - 2.48
   * - th33_1
     - Z=0, C DATA
     - 27.38
     - 3.03
     - 23.39
     - 2.65
   * - th33_1
     - Z=0, AB DATA
     - 20.83
     - 2.31
     - 17.73
     - 2.01
   * - th33_1
     - Z=0, AC DATA
     - 20.48
     - 2.27
     - 17.49
     - 1.98
   * - th33_1
     - Z=0, BC DATA
     - 22.27
     - 2.47
     - 19.14
     - 2.17
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=1, D=1
     - 8.53
     - 0.94
     - 6.79
     - 0.77
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=1, D=0
     - 8.53
     - 0.94
     - 6.79
     - 0.77
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=0, D=1
     - 15.10
     - 1.67
     - 9.26
     - 1.05
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=0, D=0
     - 15.10
     - 1.67
     - 9.26
     - 1.05

The least Qcrit of each gate is 19.97 fC at tt and 17.04 fC at ss for th22_1, 19.24 and 16.76
for th23_1, 22.20 and 19.56 for th34w2_1, 20.28 and 17.71 for thand0_1 (Z low with A and C
DATA), 20.98 and 17.59 for th24comp_1 (Z low with A DATA at tt, Z high with C DATA at ss), and
20.48 and 16.34 for th33_1 (Z low with A and C DATA at tt, Z high with B DATA at ss). Every
figure of the five older gates and of the latch equals the one that the same bench gave on the
layouts of ca989e5.
Before the sizes of the study in ``doc/sizing.rst``, whose larger output inverter loads zb
more, the same bench gave 18.93 fC at tt and 16.50 fC at ss for th23_1 (at d7cc701, on the
layouts of 0e1103a).

Second simulation
-----------------

The hand check runs the same search, from the same deck writer, on th23_1 in its zb.tcl held
state (Z high with A DATA), once intact and once with the gate of the Z-gated hold1 nfet (X10
in the extraction) tied to VGND, as ``doc/hold_check.rst`` describes. Held off, nothing
restores zb, so the charge that flips Z should be C (Vtrip - V0), where

- V0 is zb at the start of the pulse in the held-off run, from the trial log,
- Vtrip is the output inverter's switching point, where V(Z) = V(zb) in a DC sweep of a
  source that forces zb with the inputs at the held state,
- C is the capacitance of zb and of the nets that the conducting A nfets join to it (hold1_n
  and set_n1), at the intact held operating point, taken term by term as zb.tcl takes zb's
  own: the extracted capacitors to nets outside the group and each device's BSIM4 block over
  its terminals in the group.

The held-off Qcrit must lie within 20 % of C (Vtrip - V0). The results were made by ``tclsh
benches/hold_margin.tcl hand build/dev/build/extracted/th23_1.spice`` with the bench code of
81dad4e on the layouts of 8447928, with ``MARGIN_RUNS`` set to a folder of its own, in 52 s for both corners. Every
figure equals the one that the same command gave at commit ca989e5 on its layouts.

.. list-table::
   :header-rows: 1

   * - corner
     - Qcrit, X10 held off
     - C
     - Vtrip
     - V0
     - C (Vtrip - V0)
     - ratio
     - result
     - intact Qcrit
   * - ss
     - 8.639 fC
     - 12.106 fF
     - 0.801 V
     - 0.071 V
     - 8.834 fC
     - 0.978
     - PASS
     - 17.479 fC (1.98 times)
   * - tt
     - 8.561 fC
     - 11.630 fF
     - 0.851 V
     - 0.075 V
     - 9.029 fC
     - 0.948
     - PASS
     - 22.553 fC (2.50 times)

The first form of the check took C as zb's capacitance alone, which on these layouts is
8.682 fF at ss and 8.449 fF at tt and gives 6.335 fC and 6.559 fC, which the held-off Qcrit
exceeds by 1.364 and 1.305 times, a FAIL. The pulse spreads its charge over hold1_n and set_n1 as well, since the A nfets join
them to zb for the whole swing from V0 to Vtrip, and these nets add 3.4 fF at ss and 3.2 fF at
tt. The check prints both forms, and only the joined one is held to the 20 % limit. The intact
Qcrit here differs from the bench's 22.615 fC at tt by 0.3 %, because the hand deck holds one
state and starts its pulse 1 ns earlier.

Tests
-----

``tests/hold_margin.test`` needs neither ngspice nor a built layout. It counts the states of
each core gate, none for th12_1 and th13_1 and 12 for th33_1 with their walks, and 66 in the
deck of every drawn cell. It checks that each walk ends with its set function false, writes a
deck and reads its table back, and holds the committed deck equal to the writer's. The search
cases write a deck table and the log that the deck's search would write for states that flip
from a given charge up: unequal Qcrit of two states in both orders (the least is reported and
named), a flip below the lower bound, above the upper bound and at exactly the upper bound (each
fails), a flip just inside the upper bound (found), a run away from its midpoint, Z 9 % and 11 %
of VDD off its rail before the pulse, an output at exactly VDD/2 and just past it, a pulse 0.9 %
and 1.1 % short of its charge and one of twice its charge, a log cut short, missing, garbled in
a value or a line, without a listed state or with an unlisted one, and a deck without or with a
garbled table. A stored log of the held-off th23_1 at ss from the hand check gives 8.639 fC. The
hand check's comparison is taken just inside and just past 0.80 and 1.20, its group capacitance
on a small netlist with unequal drain and source terms and on th23_1's stored operating point
(zb alone gives zb.tcl's 8.239 fF), and a stand-in ngspice that exits with an error or prints
one stops it, and so does a netlist of th12_1, which has no hold network. The command is run
with no arguments, without ``SIGNOFF_DIR``, with a missing netlist and with an unknown cell,
which writes nothing.

Time
----

``signoff sim`` of the bench took 168 s to 207 s at tt and 205 s at ss on one core of this
machine with other jobs running, most of it in the 14 transients of 439 time points each. A
first draft that walked one input a nanosecond and drew the pulse with 215 points took 1126
points a transient, about 50 s each. With whole wavefronts in the walk and a pulse of 78 points,
a run of the deck in ngspice 45 on the same netlists took 280 s at tt, 202 s with ngspice's KLU
solver and 139 s when only the vectors that the check reads were also saved. The line in
``doc/budget.rst`` comes from the ``.ci/run`` of this step. With the 66 states of the deck
that holds th33_1, the noise bench of the runs in Results took 147 s at tt and 185 s at ss from
the writing of the deck to the check's output, on two cores shared with the wavefront bench.
