Zb hold check
=============

Every gate keeps its state on the inner node zb, which the output inverter turns into Z. While
Z is high and an input is asserted, the hold1 network holds zb low through the input's nfet in
series with the nfet gated by Z (``Xhold1_z`` in ``cdl/th23_1.cdl``), and hold0 holds zb high
while Z is low. TH12 and TH13 have neither network, as described below. The wavefront bench
tests these paths by driving 2 uA into zb against the held level in every hold step. A gate
without its holding path is carried to VDD/2 in about

    t_flip = C_zb (VDD/2) / 2 uA

where C_zb is the capacitance of zb in the extracted netlist together with the nets that
conducting devices join to zb in the held state, and every hold step must last at least three
times t_flip at either corner. ``benches/zb.tcl`` gives C_zb and t_flip for each
cell and checks the formula and the held level by hand on th23_1.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - output
   * - ``tclsh benches/zb.tcl capacitance CORNER NETLIST...``
     - one line for each netlist with the cell, C_zb in fF and t_flip in ns
   * - ``tclsh benches/zb.tcl check NETLIST``
     - the flip and shift comparisons at ss and then at tt, each with its ratio, limits and
       PASS or FAIL

The netlists are those that ``signoff extract`` writes, which ``make lib OUT=build/views``
places in ``build/views/build/extracted/``. ``benches/wavefront.tcl write`` reads the output of
``capacitance`` as its file of flip times. ``check`` exits with 0 when every comparison passes
and with 1 on a FAIL. When anything cannot be read or measured, either command prints one line
starting ``zb:`` and no result, and exits with 1. This covers a missing netlist, a netlist
without a net zb or with a line that is neither a kit transistor nor a capacitor, an ngspice
error, a value that is no number and a walk that does not reach the held state.

Each ngspice session runs with one thread in its own folder under ``build/zb/``, or under
``ZB_RUNS`` where that is set. ``capacitance-CORNER`` holds one session for all the netlists of
a corner, with every term of every cell in ``terms.txt``. The hand check uses
``check-CORNER-intact`` and ``check-CORNER-open``, the latter with the held-off copy of the
netlist in ``open.spice``. Every folder keeps its deck and ``session.log``.

Held state
----------

Every measurement is taken with the first input high alone and Z high, which is a hold1 state
in every gate that has a hold network.
From all inputs low, each input rises in port order and then every input but the first falls,
with 0.05 ns edges 2 ns apart starting at 1 ns. For th23_1, A, B and C rise and then B and C
fall. Two nanoseconds after the last edge, Z must lie within 10 % of VDD of VDD and zb within
10 % of VDD of ground, or the run stops. The device values are read at an operating point
that follows, with the inputs at their held levels and started by ``.nodeset`` with Z high and
zb low, and it is checked in the same way.

Capacitance of zb
-----------------

A gate without its holding path carries along with zb every net that a device conducting in
the held state joins to it, short of a rail: in th23_1 the nets set_n1 and hold1_n behind the
nfets that A holds on. The group is found from the held levels (the first input high, the rest
low, Z high, zb low) by joining the drain and source of each nfet whose gate is high and each
pfet whose gate is low. The reset and hold-0 networks join nothing to zb there, because A and
Z hold off the pfets next to it. C_zb is the sum of the terms below over the group. The device terms are the BSIM4 instance values at the held
operating point. Ngspice names each instance after the device inside the kit's subcircuit, for
example ``@m.xth23_1.x11.msky130_fd_pr__nfet_01v8[cdd]``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - connection to the group
     - terms
   * - extracted capacitor
     - every capacitor with one end in the group and the other outside it
   * - drain
     - intrinsic self-capacitance ``cdd``, overlap ``cgdo`` and junction ``capbd``
   * - source
     - ``css``, ``cgso`` and ``capbs``
   * - gate (output inverter)
     - ``cgg`` and the overlaps ``cgdo``, ``cgso`` and ``cgbo``

These are the diagonal entries that ngspice stamps for the node. A device with two terminals in
the group, such as an A nfet between zb and set_n1, takes their whole block, cross terms
included. BSIM4 reports its intrinsic capacitances in its own orientation, which swaps drain
and source when vds is negative, so for such a device a drain in the group takes ``css`` and a
source takes ``cdd``. Overlap and junction terms always belong to the named terminal. The hold
devices sit at a vds of a few microvolts either way. X15 of th23_1, whose source is on zb at a
vds of -2.5 uV, takes ``cdd`` of 0.0049 fF at tt, where ``css`` is -0.0009 fF.

The table was made by ``make benches OUT=build/v2`` on the layouts of d10139e with the bench
code of 2109610, which runs ``tclsh benches/zb.tcl capacitance CORNER`` on the eight netlists
in the order of the table, once with tt and once with ss. The extracted capacitors are those
between the group and the rest, the same at both corners.

.. list-table::
   :header-rows: 1

   * - cell
     - C_zb ss
     - t_flip ss
     - C_zb tt
     - t_flip tt
     - extracted capacitors
   * - th22_1
     - 9.824 fF
     - 3.930 ns
     - 9.456 fF
     - 4.255 ns
     - 2.136 fF
   * - th23_1
     - 10.987 fF
     - 4.395 ns
     - 10.549 fF
     - 4.747 ns
     - 2.752 fF
   * - th34w2_1
     - 14.722 fF
     - 5.889 ns
     - 13.914 fF
     - 6.261 ns
     - 2.825 fF
   * - thand0_1
     - 11.615 fF
     - 4.646 ns
     - 11.110 fF
     - 5.000 ns
     - 2.669 fF
   * - th24comp_1
     - 12.056 fF
     - 4.822 ns
     - 11.501 fF
     - 5.175 ns
     - 2.657 fF
   * - th12_1
     - 4.922 fF
     - 1.969 ns
     - 4.850 fF
     - 2.182 ns
     - 1.372 fF
   * - th13_1
     - 5.511 fF
     - 2.204 ns
     - 5.383 fF
     - 2.422 ns
     - 1.496 fF
   * - th33_1
     - 9.400 fF
     - 3.760 ns
     - 9.073 fF
     - 4.083 ns
     - 2.094 fF

Note that t_flip is about 8 % longer at tt than at ss. C_zb is 4 % smaller there, but VDD/2 is
12.5 % larger. The output inverter's gates are the largest device terms, 2.13 fF of the 10.549
fF of th23_1 at tt, and set_n1 and hold1_n add 3.0 fF to zb's own 7.5 fF. th12_1 and th13_1
join nothing to zb, because the first input's nfet runs straight to VGND.

Gates without a hold network
----------------------------

Any one DATA input sets TH12 and TH13, so they are drawn as a static OR with its inverter and
have neither hold network. In the netlist this shows as no device gated by Z, and ``zb.tcl``
decides by that rule alone.

- ``capacitance`` measures such a cell like any other. The walk ends with the first input DATA
  alone and Z high, which for TH12 and TH13 is a state that the input sets rather than holds,
  and the same limits on Z and zb apply. The wavefront bench gives these cells no hold step, so
  their t_flip is printed but sets no hold step.
- ``check`` stops with one line naming the cell and saying that it has no hold network, before
  any session starts, because there is no hold path to hold off or to measure.

A netlist that has a device gated by Z but no Z-gated hold1 nfet is a hold network with a fault,
and ``check`` stops on it with the count of Z-gated hold1 nfets that it found.

Hand check
----------

``check`` finds the Z-gated hold1 nfet as the nfet with gate Z and one end on VGND whose other
end connects only to input nfets that lead to zb. In th23_1 this is X16, with X0, X5 and X10
gated by B, C and A. Both comparisons walk to the held state and then start 2 uA into zb from
a top-level current source on ``xdut.zb``, rising in 1 ps and kept on for three flip times.

.. list-table::
   :header-rows: 1
   :widths: 10 25 35 30

   * - name
     - netlist
     - measured
     - expected, and the limits of measured / expected
   * - flip
     - copy with the gate of X16 tied to VGND
     - time from the start of the current until zb reaches VDD/2
     - C_zb (VDD/2) / 2 uA, from 0.70 to 1.30
   * - shift
     - intact
     - zb at the end of the window less zb at the start of the current
     - R_on x 2 uA, from 0.50 to 2.00

R_on is the path that holds zb low in this state, the conducting input nfet (X10, gated by A) in
series with X16. Each is taken as 1/gds at the held operating point, where both sit at a vds of
a few microvolts. At tt each reads 5.38e-4 S (1.86 kOhm).

C_zb comes from the intact netlist at the same corner and in the same session as the shift,
because the intact cell is the one whose t_flip sets the hold steps. The held-off copy has no
held operating point, since nothing holds its zb after the walk, and the capacitance command
stops on it. Tying X16's gate to VGND leaves its drain on hold1_n, so both netlists hold the
same devices and capacitors on the group.

In the held-off copy zb lies below ground when the current starts, at -0.106 V at ss and
-0.121 V at tt, because the falls of B and C couple into a zb that nothing holds, and the Z-gated
pfet of hold0 keeps that network's charge away from it. For that copy the check therefore
requires only that zb lies below VDD/2 when the current starts. The measured time covers a swing
about 13 % longer than the formula assumes.

The results below were made by ``tclsh benches/zb.tcl check
build/v2/build/extracted/th23_1.spice`` with the bench code of 2109610 on the layouts of d10139e.

.. list-table::
   :header-rows: 1

   * - corner
     - comparison
     - measured
     - expected
     - ratio
     - result
   * - ss
     - flip, zb from -0.106 V
     - 4.679 ns
     - 4.395 ns (C_zb 10.987 fF)
     - 1.065
     - PASS
   * - ss
     - shift
     - 15.71 mV
     - 13.80 mV (R_on 6.901 kOhm)
     - 1.139
     - PASS
   * - tt
     - flip, zb from -0.121 V
     - 5.146 ns
     - 4.747 ns (C_zb 10.549 fF)
     - 1.084
     - PASS
   * - tt
     - shift
     - 9.23 mV
     - 7.44 mV (R_on 3.720 kOhm)
     - 1.241
     - PASS

Tests
-----

``tests/zb.test`` needs neither ngspice nor a built layout and runs in about 0.5 s. It takes
each limit just inside and just past in both directions, reads the hand-written netlists in
``tests/cases/zb/`` (capacitors with unit suffixes and a continued line, a missing netlist, a
netlist without zb, a resistor and a capacitance that is no number), and applies the
orientation rule with unequal ``cdd`` and ``css`` in both orders. The group of zb in a small
hand-written netlist, a rail that stops it, and the capacitance (10.549 fF, with set_n1 and
hold1_n) and R_on (3.720 kOhm) of th23_1 are checked from an operating point stored from a
check run at tt on the extraction of d10139e, and that output fails when cut inside a number
or when it carries an ngspice error. The netlist of th12_1 and its operating point, stored from a
``capacitance`` run at tt on the layouts of 8447928, hold the rule for a gate without
a hold network: it has no device gated by Z, ``capacitance`` gives its 4.850 fF and 2.182 ns,
and ``check`` stops on it with one line and writes nothing. The copy of th23_1 whose Z-gated
nfet has its gate on VGND keeps its Z-gated pfet, and stops on the count of hold1 nfets. A
stand-in ngspice (``fake_ngspice.tcl``) replays it in whole sessions, with a crash, a garbled
value, a walk that leaves Z low and a slow flip that makes ``check`` exit with 1. The command
itself is run with no arguments, a missing netlist, an unknown corner, the kit ``nokit`` and a
path without ngspice.
