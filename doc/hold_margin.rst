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

The figures below come from the noise bench of the sign-off run of a clean clone of d10139e
(``.ci/run``), as the bench's post script printed them. The ratio is Qcrit over C (Vtrip - V0)
of th23_1 at the same corner from the second simulation below (11.647 fC at tt, 11.292 fC at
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
     - 16.31 fC
     - th23_1, Z low, A DATA
     - 8.53 fC
     - Q high
   * - ss
     - 14.02 fC
     - th33_1, Z high, B DATA
     - 6.79 fC
     - Q high

Every drawn gate needs more than twice the charge that upsets the kit's latch, at both
corners. The weakest state of th23_1 is Z low with A DATA, where hold0 keeps zb high through
four pfets in series, the Z-gated pfet, the B and C pfets of its first factor and the pair of
its second factor. The weakest of th33_1 at ss, and of every gate there, is Z high with B DATA,
where hold1 keeps zb low through the B nfet alone in series with the Z-gated nfet, both of
0.42 um. With Z high the Z-gated pfet cuts the hold-0 network off from zb, so none of its
capacitance helps zb in a state that hold1 keeps. The latch holds its stored 1 through two
pfet_01v8_hvt of 0.42 um in series (the feedback pfet and the one that GATE's inverse turns
on), against the 1.0 um and 1.1 um pfets of every gate's hold0 network. D makes no difference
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
     - 21.25
     - 1.82
     - 16.02
     - 1.42
   * - th22_1
     - Z=1, B DATA
     - 20.47
     - 1.76
     - 15.69
     - 1.39
   * - th22_1
     - Z=0, A DATA
     - 18.18
     - 1.56
     - 15.52
     - 1.37
   * - th22_1
     - Z=0, B DATA
     - 19.89
     - 1.71
     - 17.09
     - 1.51
   * - th23_1
     - Z=1, A DATA
     - 20.86
     - 1.79
     - 15.64
     - 1.39
   * - th23_1
     - Z=1, B DATA
     - 20.98
     - 1.80
     - 16.03
     - 1.42
   * - th23_1
     - Z=1, C DATA
     - 19.92
     - 1.71
     - 15.33
     - 1.36
   * - th23_1
     - Z=0, A DATA
     - 16.31
     - 1.40
     - 14.10
     - 1.25
   * - th23_1
     - Z=0, B DATA
     - 19.22
     - 1.65
     - 16.69
     - 1.48
   * - th23_1
     - Z=0, C DATA
     - 21.09
     - 1.81
     - 18.37
     - 1.63
   * - th34w2_1
     - Z=1, A DATA
     - 27.49
     - 2.36
     - 21.15
     - 1.87
   * - th34w2_1
     - Z=1, B DATA
     - 27.07
     - 2.32
     - 21.15
     - 1.87
   * - th34w2_1
     - Z=1, C DATA
     - 25.46
     - 2.19
     - 20.00
     - 1.77
   * - th34w2_1
     - Z=1, D DATA
     - 25.43
     - 2.18
     - 19.99
     - 1.77
   * - th34w2_1
     - Z=1, BC DATA
     - 33.48
     - 2.87
     - 25.48
     - 2.26
   * - th34w2_1
     - Z=1, BD DATA
     - 31.97
     - 2.74
     - 24.36
     - 2.16
   * - th34w2_1
     - Z=1, CD DATA
     - 30.26
     - 2.60
     - 23.11
     - 2.05
   * - th34w2_1
     - Z=0, A DATA
     - 17.60
     - 1.51
     - 15.30
     - 1.35
   * - th34w2_1
     - Z=0, B DATA
     - 22.32
     - 1.92
     - 19.38
     - 1.72
   * - th34w2_1
     - Z=0, C DATA
     - 24.19
     - 2.08
     - 21.03
     - 1.86
   * - th34w2_1
     - Z=0, D DATA
     - 25.90
     - 2.22
     - 22.43
     - 1.99
   * - th34w2_1
     - Z=0, BC DATA
     - 22.01
     - 1.89
     - 19.13
     - 1.69
   * - th34w2_1
     - Z=0, BD DATA
     - 21.51
     - 1.85
     - 18.77
     - 1.66
   * - th34w2_1
     - Z=0, CD DATA
     - 23.56
     - 2.02
     - 20.59
     - 1.82
   * - thand0_1
     - Z=1, A DATA
     - 20.93
     - 1.80
     - 15.74
     - 1.39
   * - thand0_1
     - Z=1, B DATA
     - 20.95
     - 1.80
     - 16.06
     - 1.42
   * - thand0_1
     - Z=1, C DATA
     - 19.86
     - 1.71
     - 15.33
     - 1.36
   * - thand0_1
     - Z=1, D DATA
     - 19.84
     - 1.70
     - 15.33
     - 1.36
   * - thand0_1
     - Z=1, AC DATA
     - 24.37
     - 2.09
     - 17.84
     - 1.58
   * - thand0_1
     - Z=1, BD DATA
     - 24.37
     - 2.09
     - 18.18
     - 1.61
   * - thand0_1
     - Z=1, CD DATA
     - 23.21
     - 1.99
     - 17.39
     - 1.54
   * - thand0_1
     - Z=0, A DATA
     - 17.17
     - 1.47
     - 14.82
     - 1.31
   * - thand0_1
     - Z=0, B DATA
     - 20.23
     - 1.74
     - 17.53
     - 1.55
   * - thand0_1
     - Z=0, C DATA
     - 22.97
     - 1.97
     - 19.91
     - 1.76
   * - thand0_1
     - Z=0, D DATA
     - 24.44
     - 2.10
     - 21.09
     - 1.87
   * - thand0_1
     - Z=0, AC DATA
     - 16.89
     - 1.45
     - 14.60
     - 1.29
   * - thand0_1
     - Z=0, BD DATA
     - 20.30
     - 1.74
     - 17.57
     - 1.56
   * - thand0_1
     - Z=0, CD DATA
     - 22.51
     - 1.93
     - 19.55
     - 1.73
   * - th24comp_1
     - Z=1, A DATA
     - 21.28
     - 1.83
     - 16.00
     - 1.42
   * - th24comp_1
     - Z=1, B DATA
     - 21.88
     - 1.88
     - 16.76
     - 1.48
   * - th24comp_1
     - Z=1, C DATA
     - 19.89
     - 1.71
     - 15.35
     - 1.36
   * - th24comp_1
     - Z=1, D DATA
     - 19.86
     - 1.71
     - 15.33
     - 1.36
   * - th24comp_1
     - Z=1, AB DATA
     - 25.34
     - 2.18
     - 18.62
     - 1.65
   * - th24comp_1
     - Z=1, CD DATA
     - 23.21
     - 1.99
     - 17.39
     - 1.54
   * - th24comp_1
     - Z=0, A DATA
     - 17.71
     - 1.52
     - 15.21
     - 1.35
   * - th24comp_1
     - Z=0, B DATA
     - 20.67
     - 1.77
     - 17.87
     - 1.58
   * - th24comp_1
     - Z=0, C DATA
     - 21.46
     - 1.84
     - 18.63
     - 1.65
   * - th24comp_1
     - Z=0, D DATA
     - 23.42
     - 2.01
     - 20.30
     - 1.80
   * - th24comp_1
     - Z=0, AB DATA
     - 18.10
     - 1.55
     - 15.52
     - 1.37
   * - th24comp_1
     - Z=0, CD DATA
     - 21.65
     - 1.86
     - 18.80
     - 1.67
   * - th33_1
     - Z=1, A DATA
     - 19.19
     - 1.65
     - 14.20
     - 1.26
   * - th33_1
     - Z=1, B DATA
     - 18.63
     - 1.60
     - 14.02
     - 1.24
   * - th33_1
     - Z=1, C DATA
     - 18.72
     - 1.61
     - 14.23
     - 1.26
   * - th33_1
     - Z=1, AB DATA
     - 23.63
     - 2.03
     - 17.01
     - 1.51
   * - th33_1
     - Z=1, AC DATA
     - 22.55
     - 1.94
     - 16.23
     - 1.44
   * - th33_1
     - Z=1, BC DATA
     - 21.88
     - 1.88
     - 16.00
     - 1.42
   * - th33_1
     - Z=0, A DATA
     - 20.39
     - 1.75
     - 17.21
     - 1.52
   * - th33_1
     - Z=0, B DATA
     - 22.20
     - 1.91
     - 18.88
     - 1.67
   * - th33_1
     - Z=0, C DATA
     - 24.00
     - 2.06
     - 20.39
     - 1.81
   * - th33_1
     - Z=0, AB DATA
     - 18.57
     - 1.59
     - 15.75
     - 1.39
   * - th33_1
     - Z=0, AC DATA
     - 18.27
     - 1.57
     - 15.56
     - 1.38
   * - th33_1
     - Z=0, BC DATA
     - 20.08
     - 1.72
     - 17.23
     - 1.53
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=1, D=1
     - 8.55
     - 0.73
     - 6.79
     - 0.60
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=1, D=0
     - 8.53
     - 0.73
     - 6.79
     - 0.60
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=0, D=1
     - 15.11
     - 1.30
     - 9.26
     - 0.82
   * - sky130_fd_sc_hd__dlxtp_1
     - Q=0, D=0
     - 15.11
     - 1.30
     - 9.26
     - 0.82

The least Qcrit of each gate is 18.18 fC at tt and 15.52 fC at ss for th22_1, 16.31 and 14.10
for th23_1, 17.60 and 15.30 for th34w2_1, 16.89 and 14.60 for thand0_1 (Z low with A and C
DATA), 17.71 and 15.21 for th24comp_1, and 18.27 and 14.02 for th33_1 (Z low with A and C DATA
at tt, Z high with B DATA at ss), each with Z low and A DATA where no other state is named.

Second simulation
-----------------

The hand check runs the same search, from the same deck writer, on th23_1 in its zb.tcl held
state (Z high with A DATA), once intact and once with the gate of the Z-gated hold1 nfet (X16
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
benches/hold_margin.tcl hand build/v2/build/extracted/th23_1.spice`` on the layouts of d10139e,
with ``MARGIN_RUNS`` set to a folder of its own.

.. list-table::
   :header-rows: 1

   * - corner
     - Qcrit, X16 held off
     - C
     - Vtrip
     - V0
     - C (Vtrip - V0)
     - ratio
     - result
     - intact Qcrit
   * - ss
     - 10.802 fC
     - 10.987 fF
     - 0.801 V
     - -0.227 V
     - 11.292 fC
     - 0.957
     - PASS
     - 15.643 fC (1.39 times)
   * - tt
     - 11.176 fC
     - 10.549 fF
     - 0.851 V
     - -0.253 V
     - 11.647 fC
     - 0.960
     - PASS
     - 20.857 fC (1.79 times)

V0 lies below ground because the falls of B and C couple into zb, which nothing holds in the
held-off copy. zb's capacitance alone, 7.711 fF at ss and 7.516 fF at tt, would give 7.925 fC
and 8.298 fC, which the held-off Qcrit exceeds by 1.363 and 1.347 times. The pulse spreads its
charge over hold1_n and set_n1 as well, since the A nfets join them to zb for the whole swing
from V0 to Vtrip. The check prints both forms, and only the joined one is held to the 20 %
limit. The intact Qcrit here equals the bench's 20.86 fC at tt to 0.01 fC.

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
(the group of zb and the nets that A's nfets join to it gives zb.tcl's 10.549 fF), and a stand-in ngspice that exits with an error or prints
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
