Pin access
==========

A datapath is tiled from the slices by script, so every signal pin must sit on a routing
track and be reachable from outside the cell. ``tools/pin_access.tcl`` reads the LEF of every
drawn leaf cell and of fa4 and counts the pins that break either rule. The sign-off bench
``pins`` runs it on ``build/views`` and judges ``pins.off_track`` (row ``pins_on_track``)
and ``pins.unreachable`` (row ``pins_reachable``), each at most 0.

The pins that a cell must have are the ports of its schematic (``cdl/<cell>.cdl``), and for
fa4 the ports that ``acorn::slices::ports`` gives from the connection list, so a pin that is
missing from a LEF counts as unreachable. The sign-off bench also hands the reader fa4's
extracted netlist (``SIGNOFF_NETLIST``), and the reader stops unless the ports of fa4 there
are those of the connection list, so the LEF is held to the circuit that is judged. VPWR and VGND are the rails and are not counted.
Every number comes from the rule table in ``tcl/rules.tcl`` (``doc/template.rst``).

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - fault
     - a leaf pin has it when
   * - off track
     - its met2 shape is not centred on a met2 track (x = 0.23 + 0.46 k), is narrower than
       ``pin_width`` (0.26 um), or comes closer than ``pin_edge`` (0.07 um) to the top or
       bottom edge
   * - unreachable
     - it has no met2 shape or more than one, other met2 of the cell lies in the column of
       its track (the pin's width and ``m2_space`` on each side) above or below it, or no
       met3 track that it crosses by ``pin_met3_reach`` is free of met3 across the cell

Positions are compared to 0.001 um, so a pin 0.005 um off its track, 0.005 um too narrow or
0.065 um from an edge is a fault and one at 0.070 um is not.

fa4
---

The carries CI0 and CI1 must be met2 shapes centred on a met2 track that reach the bottom
edge, and CO0 and CO1 the same at the top edge. Each per-bit pin must be a single met3
shape centred on a met3 track (y = 0.34 + 0.68 j) inside its own bit, reaching the left edge
for A0, A1, B0 and B1 and the right edge for S0 and S1. A pin that reaches its edge has
nothing between itself and that edge.

Output
------

The reader prints one line for each fault, such as ``# th23_1 Z off_track: centre x =
5.520 um is not on a met2 track``, and then ``off_track = N`` and ``unreachable = N``. A
missing LEF or views folder, a LEF line that it does not read, a rectangle that is not four
numbers, a LEF that ends inside its macro or a pin with no shape stops it with one line on
stderr and a non-zero exit, and no count is printed.

The planted fault ``pin_half_track`` moves the met2 pin Z of th23_1 half a track (0.23 um)
in the generator while the met2 at its old place keeps the via enclosure, so DRC, LVS and
the LEF check pass. The reader reports the moved pin as off track (centre x = 5.520 um), and
the fault names ``spec:pins_on_track``.

Second opinion
--------------

``tools/pin_access_openroad.tcl`` runs OpenROAD's pin access (the access points of
``detailed_route``, through its ``pin_access`` command) on the same LEF files. It reads the
kit's technology LEF ``sky130_fd_sc_hd__nom.tlef``, places every leaf cell in each
orientation that its SYMMETRY allows in two rows of a 0.46 um by 4.08 um site, with fa4
above them, makes the met1 to met3 tracks of the rule table, gives every signal pin a net of
its own and counts the pins for which OpenROAD finds no access point (``make pins`` runs it
with the reader).

.. list-table::
   :header-rows: 1

   * - cell
     - orientations
     - signal pins
     - reader, off track and unreachable
     - OpenROAD, no access point
   * - th22_1
     - R0, MX, MY, R180
     - 3
     - 0
     - 0 in each
   * - th23_1
     - R0, MX, MY, R180
     - 4
     - 0
     - 0 in each
   * - th34w2_1
     - R0, MX, MY, R180
     - 5
     - 0
     - 0 in each
   * - thand0_1
     - R0, MX, MY, R180
     - 5
     - 0
     - 0 in each
   * - th24comp_1
     - R0, MX, MY, R180
     - 5
     - 0
     - 0 in each
   * - th12_1
     - R0, MX, MY, R180
     - 3
     - 0
     - 0 in each
   * - th13_1
     - R0, MX, MY, R180
     - 4
     - 0
     - 0 in each
   * - th33_1
     - R0, MX, MY, R180
     - 4
     - 0
     - 0 in each
   * - fa4
     - R0
     - 28
     - 0
     - 0

The figures come from ``make pins OUT=build/views``, both tools on the LEFs of d10139e, the
same counts as on the LEFs of e2bc671 (the five core cells and fa4) and of 8447928 (th12_1,
th13_1 and th33_1) before them. The two counts agree
there, but OpenROAD is the weaker check and its count can be lower. It accepts a pin when one
short stub or via at the pin is free of rule violations, and it does not ask whether the pin
lies on a template track or reaches the slice edges. On copies of th23_1 with the faults of
the reader's tests (a pin 0.005 um off its track or 0.25 um wide, a pin 0.065 um from an
edge, a pin moved half a track, met2 on the pin's track near an edge, met3 over both tracks
that the pins cross) OpenROAD found an access point every time, where the reader counts each
one. OpenROAD reports a pin only when it is narrower than the least met2 width or boxed in on
met2 and met3 (``tests/pin_openroad.test``). The cells are placed 0.92 um apart, so effects
between abutting neighbours are not part of this run, and fa4's met3 pins are reached along
met3 only, because met4 is not a routing layer here.
