Zb hold check
=============

Every gate keeps its state on the inner node zb, which the output inverter turns into Z. While
Z is high and an input is asserted, the hold1 network holds zb low through the input's nfet in
series with the nfet gated by Z (``Xhold1_z`` in ``cdl/th23_1.cdl``), and hold0 holds zb high
while Z is low. TH12 and TH13 have neither network, as described below. The wavefront bench
tests these paths by driving 2 uA into zb against the held level in every hold step. A gate
without its holding path is carried to VDD/2 in about

    t_flip = C_zb (VDD/2) / 2 uA

where C_zb is the capacitance of zb in the extracted netlist, and every hold step must last at
least three times t_flip at either corner. ``benches/zb.tcl`` gives C_zb and t_flip for each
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

C_zb is the sum of the terms below. The device terms are the BSIM4 instance values at the held
operating point. Ngspice names each instance after the device inside the kit's subcircuit, for
example ``@m.xth23_1.x11.msky130_fd_pr__nfet_01v8[cdd]``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - connection to zb
     - terms
   * - extracted capacitor
     - every capacitor with one end on zb and the other on any other net
   * - drain
     - intrinsic self-capacitance ``cdd``, overlap ``cgdo`` and junction ``capbd``
   * - source
     - ``css``, ``cgso`` and ``capbs``
   * - gate (output inverter)
     - ``cgg`` and the overlaps ``cgdo``, ``cgso`` and ``cgbo``

These are the diagonal entries that ngspice stamps for the node. A device with two terminals on
zb would take their whole block, cross terms included. BSIM4 reports its intrinsic
capacitances in its own orientation, which swaps drain and source when vds is negative, so for
such a device a drain on zb takes ``css`` and a source takes ``cdd``. Overlap and junction terms
always belong to the named terminal. The hold devices sit at a vds of about a microvolt either
way, where the two values differ widely. X12 of th23_1, whose source is on zb, takes ``cdd`` of
0.289 fF at tt, where ``css`` is 0.120 fF.

The table was made by ``tclsh benches/zb.tcl capacitance CORNER`` with the eight netlists
``build/dev/build/extracted/CELL.spice`` in the order of the table, with the bench code of 81dad4e on the layouts of 8447928, once with ss and once with tt. They give the same figures as the flip times that ``make
benches OUT=build/dev`` wrote there. Each session took 12 s. The extracted capacitors are the
same at both corners.

.. list-table::
   :header-rows: 1

   * - cell
     - C_zb ss
     - t_flip ss
     - C_zb tt
     - t_flip tt
     - extracted capacitors
   * - th22_1
     - 7.528 fF
     - 3.011 ns
     - 7.335 fF
     - 3.301 ns
     - 2.367 fF
   * - th23_1
     - 8.682 fF
     - 3.473 ns
     - 8.449 fF
     - 3.802 ns
     - 3.174 fF
   * - th34w2_1
     - 11.531 fF
     - 4.612 ns
     - 11.073 fF
     - 4.983 ns
     - 4.216 fF
   * - thand0_1
     - 9.280 fF
     - 3.712 ns
     - 9.027 fF
     - 4.062 ns
     - 3.471 fF
   * - th24comp_1
     - 8.991 fF
     - 3.596 ns
     - 8.738 fF
     - 3.932 ns
     - 3.182 fF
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
     - 7.700 fF
     - 3.080 ns
     - 7.517 fF
     - 3.383 ns
     - 2.535 fF

Note that t_flip is about 9 % longer at tt than at ss. C_zb is 3 % smaller there, but VDD/2 is
12.5 % larger. The output inverter's gates are the largest device terms, 2.13 fF of the 8.449 fF
of th23_1 at tt.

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
end connects only to input nfets that lead to zb. In th23_1 this is X10, with X4, X12 and X16
gated by B, A and C. Both comparisons walk to the held state and then start 2 uA into zb from
a top-level current source on ``xdut.zb``, rising in 1 ps and kept on for three flip times.

.. list-table::
   :header-rows: 1
   :widths: 10 25 35 30

   * - name
     - netlist
     - measured
     - expected, and the limits of measured / expected
   * - flip
     - copy with the gate of X10 tied to VGND
     - time from the start of the current until zb reaches VDD/2
     - C_zb (VDD/2) / 2 uA, from 0.70 to 1.30
   * - shift
     - intact
     - zb at the end of the window less zb at the start of the current
     - R_on x 2 uA, from 0.50 to 2.00

R_on is the path that holds zb low in this state, the conducting input nfet (X12, gated by A) in
series with X10. Each is taken as 1/gds at the held operating point, where both sit at a vds of
about a microvolt. At tt each reads 5.38e-4 S (1.86 kOhm).

C_zb comes from the intact netlist at the same corner and in the same session as the shift,
because the intact cell is the one whose t_flip sets the hold steps. The held-off copy has no
held operating point, since nothing holds its zb after the walk, and the capacitance command
stops on it. X10 has no terminal on zb, so both netlists have the same capacitors and devices on
zb.

In the held-off copy zb has already risen when the current starts, to 0.177 V at ss and 0.202 V
at tt. When B and C fall, the pfets that they gate connect zb to the hold0 stack, whose nodes
were left charged high when Z rose, and the shared charge lifts zb. For that copy the check
therefore requires only that zb lies below VDD/2 when the current starts. The measured time
covers a swing about 22 % shorter than the formula assumes. Against that, hold1_n and set_n1
are tied to zb through the conducting A nfets (X12 and X9) and add capacitance that C_zb does
not count.

The results below were made by ``tclsh benches/zb.tcl check
build/dev/build/extracted/th23_1.spice`` with the bench code of 81dad4e on the layouts of 8447928, in 23 s for both
corners.

.. list-table::
   :header-rows: 1

   * - corner
     - comparison
     - measured
     - expected
     - ratio
     - result
   * - ss
     - flip, zb from 0.177 V
     - 3.446 ns
     - 3.473 ns (C_zb 8.682 fF)
     - 0.992
     - PASS
   * - ss
     - shift
     - 13.70 mV
     - 13.80 mV (R_on 6.900 kOhm)
     - 0.993
     - PASS
   * - tt
     - flip, zb from 0.202 V
     - 3.817 ns
     - 3.802 ns (C_zb 8.449 fF)
     - 1.004
     - PASS
   * - tt
     - shift
     - 8.34 mV
     - 7.44 mV (R_on 3.719 kOhm)
     - 1.121
     - PASS

Tests
-----

``tests/zb.test`` needs neither ngspice nor a built layout and runs in about 0.5 s. It takes
each limit just inside and just past in both directions, reads the hand-written netlists in
``tests/cases/zb/`` (capacitors with unit suffixes and a continued line, a missing netlist, a
netlist without zb, a resistor and a capacitance that is no number), and applies the
orientation rule with unequal ``cdd`` and ``css`` in both orders. The capacitance (8.239 fF)
and R_on (3.719 kOhm) of th23_1 are checked from an operating point stored from a check run at
tt on the extraction of 53e1775, and that output fails when cut inside a number or when it
carries an ngspice error. The netlist of th12_1 and its operating point, stored from a
``capacitance`` run at tt on the layouts of 8447928, hold the rule for a gate without
a hold network: it has no device gated by Z, ``capacitance`` gives its 4.850 fF and 2.182 ns,
and ``check`` stops on it with one line and writes nothing. The copy of th23_1 whose Z-gated
nfet has its gate on VGND keeps its Z-gated pfet, and stops on the count of hold1 nfets. A
stand-in ngspice (``fake_ngspice.tcl``) replays it in whole sessions, with a crash, a garbled
value, a walk that leaves Z low and a slow flip that makes ``check`` exit with 1. The command
itself is run with no arguments, a missing netlist, an unknown corner, the kit ``nokit`` and a
path without ngspice.
