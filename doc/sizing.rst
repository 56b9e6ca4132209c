Network sizing
==============

Each gate's networks are sized in two stages: a sweep on the schematic before the cell is
drawn, and then a study on the extracted netlist of the drawn cell. All network nfets of a gate
share one width wn and all network pfets one width wp. The output inverter of drive 1 takes its
widths from the rule table (``inv_wn`` 0.80 um and ``inv_wp`` 1.05 um since the study, 0.65 um
and 1.00 um before it). The slice is 4.08 um tall whatever the widths, and a cell's width
follows from its count of devices, so the area of a gate is the same for every width up to the
template's widest device (0.80 um nfet, 1.10 um pfet). Wider devices load the inputs more,
which both choices weigh.

Schematic sweep
---------------

Method
~~~~~~

``tools/sizing.tcl GATE CORNER WN WP`` builds the gate from its networks with the given widths
and simulates it in ngspice 45 with the kit's models (``libs.tech/combined``), one thread, at
0.1 ns input slew (20 % to 80 %) and 5 fF on Z. For each input it finds every side set of the
least size that the input completes, that is, the sets of other inputs that leave the set
function false on their own and make it true together with the input. Each input of TH23 and
of TH24comp has two such sets, while B of TH34w2 has only A. One deck walks every such
arc in turn from all NULL. It raises the side inputs, raises the input (the DATA arc, Z
rising), lowers the side inputs (Z holds) and lowers the input (the NULL arc, Z falling).
Delay is measured from 50 % of the input to 50 % of Z. The run fails unless Z lies below
10 % of VDD before each DATA arc and above 90 % of VDD before each NULL arc, and the error
names the input, the side set and the bound. A row gives the slowest DATA and NULL arc over
every input and side set, so it does not depend on the order of the pins. Corners are tt
(1.80 V, 25 C) and ss (1.60 V, 100 C).

The grid is wn in {0.42, 0.50, 0.60} um with wp in {0.64, 0.84, 1.00} um, and wn in
{0.42, 0.50} um with wp = 1.10 um, the widest pfet of the template. The worst ss delay of a
point is the larger of its DATA ss and NULL ss. The chosen point is the smallest wn + wp whose
worst ss delay lies within 3 % of the fastest point of the grid. A tie in wn + wp goes to the
lower worst ss delay and then to the smaller wn. The chosen widths are written in the gate
procedure (``tcl/gates/``) and in the hand-written CDL. The study on the extracted netlists
below later widened TH34w2's nfets to 0.60 um and the output inverter of every cell.

``make sizing`` runs the sweep over the gates of the drawn cells. ``tools/sizing.tcl grid``
lists the points as ``GATE_CORNER_WN_WP`` (``th23_ss_0.42_1.00``), and each point's result
line is kept in ``build/sizing/`` as a row of gate, corner, wn, wp and the DATA and NULL delay
in ps. ``tools/sizing.tcl table build/sizing`` then prints the tables below and makes the
choice. It stops with one error line on a missing row, a row of the wrong shape or a garbled
number.

The tables and the chosen sizes below are the output of that table command, unedited, from
``make -j6 sizing`` run on an empty ``build/sizing`` in the tree of commit 2f34d47. The run
covers all five gates in the set forms they are drawn with, and it took 2 min 19 s on six
cores. The measurement was compared with a hand calculation (RC ln 2 on a rising and a falling
step) and with a second simulation of TH22's A arcs by ``WHEN``, and both agree within 2 %
(``tests/sizing.test``).

The NULL arc is the slow one of the four-input gates at ss, because the reset chain holds four
pfets in series. It is what drives wp to the template's widest pfet for TH34w2, THand0 and
TH24comp. The slowest DATA arc of TH23 at every ss point is B rising with C as the side input,
which discharges Zb through the B*C stack.

TH22
~~~~

.. csv-table:: TH22 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 145.1, 179.3, 212.9, 257.1, 257.1
   0.42, 0.84, 150.4, 164.7, 221.9, 233.1, 233.1
   0.42, 1.00, 154.5, 158.3, 229.0, 222.8, 229.0
   0.42, 1.10, 156.9, 154.5, 233.1, 217.1, 233.1
   0.50, 0.64, 139.4, 182.8, 197.4, 262.3, 262.3
   0.50, 0.84, 144.2, 167.6, 205.1, 237.3, 237.3
   **0.50**, **1.00**, 147.9, 160.8, 211.1, 226.4, **226.4**
   0.50, 1.10, 150.1, 156.8, 214.6, 220.4, 220.4
   0.60, 0.64, 133.0, 187.5, 185.9, 268.9, 268.9
   0.60, 0.84, 137.3, 171.0, 192.5, 242.5, 242.5
   0.60, 1.00, 140.7, 163.9, 197.7, 230.9, 230.9

The chosen sizes are wn = 0.50 um and wp = 1.00 um (in bold).

TH23
~~~~

.. csv-table:: TH23 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 182.2, 258.9, 281.4, 390.9, 390.9
   0.42, 0.84, 197.2, 233.7, 310.0, 351.0, 351.0
   **0.42**, **1.00**, 209.0, 222.5, 332.8, 333.4, **333.4**
   0.42, 1.10, 216.2, 216.3, 346.3, 323.6, 346.3
   0.50, 0.64, 171.8, 267.5, 252.9, 404.0, 404.0
   0.50, 0.84, 184.6, 239.6, 275.8, 360.0, 360.0
   0.50, 1.00, 194.7, 227.7, 294.0, 341.2, 341.2
   0.50, 1.10, 200.9, 221.1, 304.9, 330.8, 330.8
   0.60, 0.64, 161.0, 277.8, 231.7, 420.4, 420.4
   0.60, 0.84, 171.7, 247.4, 250.4, 371.2, 371.2
   0.60, 1.00, 180.1, 234.0, 265.2, 350.9, 350.9

The chosen sizes are wn = 0.42 um and wp = 1.00 um (in bold).

TH34w2
~~~~~~

.. csv-table:: TH34w2 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 172.1, 334.3, 262.5, 514.8, 514.8
   0.42, 0.84, 183.4, 299.9, 282.4, 459.9, 459.9
   0.42, 1.00, 192.4, 283.7, 299.2, 434.6, 434.6
   **0.42**, **1.10**, 198.0, 274.8, 309.3, 420.5, **420.5**
   0.50, 0.64, 163.7, 345.4, 238.9, 532.2, 532.2
   0.50, 0.84, 173.5, 308.6, 255.0, 473.4, 473.4
   0.50, 1.00, 181.2, 291.3, 268.4, 446.4, 446.4
   0.50, 1.10, 186.0, 281.8, 276.5, 431.3, 431.3
   0.60, 0.64, 154.8, 359.2, 222.2, 554.0, 554.0
   0.60, 0.84, 163.1, 319.4, 235.4, 490.3, 490.3
   0.60, 1.00, 169.6, 300.7, 245.9, 460.9, 460.9

The chosen sizes are wn = 0.42 um and wp = 1.10 um (in bold).

THand0
~~~~~~

.. csv-table:: THand0 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 195.0, 334.9, 305.5, 511.5, 511.5
   0.42, 0.84, 213.4, 300.3, 340.8, 456.0, 456.0
   0.42, 1.00, 228.0, 284.2, 368.9, 430.8, 430.8
   **0.42**, **1.10**, 237.1, 275.2, 385.7, 416.6, **416.6**
   0.50, 0.64, 182.8, 346.0, 272.5, 528.8, 528.8
   0.50, 0.84, 198.5, 309.1, 300.6, 469.5, 469.5
   0.50, 1.00, 210.9, 291.8, 323.1, 442.4, 442.4
   0.50, 1.10, 218.6, 282.2, 336.5, 427.3, 427.3
   0.60, 0.64, 170.4, 359.7, 248.1, 550.4, 550.4
   0.60, 0.84, 183.4, 319.8, 270.9, 486.2, 486.2
   0.60, 1.00, 193.7, 301.1, 289.0, 456.8, 456.8

The chosen sizes are wn = 0.42 um and wp = 1.10 um (in bold).

TH24comp
~~~~~~~~

.. csv-table:: TH24comp network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 185.8, 333.0, 287.0, 507.5, 507.5
   0.42, 0.84, 201.4, 298.5, 316.3, 451.8, 451.8
   0.42, 1.00, 213.6, 282.4, 339.6, 426.7, 426.7
   **0.42**, **1.10**, 221.2, 273.4, 353.5, 412.4, **412.4**
   0.50, 0.64, 175.2, 344.1, 258.1, 524.7, 524.7
   0.50, 0.84, 188.5, 307.2, 281.6, 465.2, 465.2
   0.50, 1.00, 199.0, 289.9, 300.3, 438.2, 438.2
   0.50, 1.10, 205.5, 280.3, 311.5, 423.0, 423.0
   0.60, 0.64, 164.3, 357.8, 236.8, 546.3, 546.3
   0.60, 0.84, 175.4, 317.9, 256.0, 481.8, 481.8
   0.60, 1.00, 184.1, 299.2, 271.2, 452.5, 452.5

The chosen sizes are wn = 0.42 um and wp = 1.10 um (in bold).

The second batch's OR gates and C-element were swept in the same way. Each input of TH12 and
TH13 sets the gate alone, so its only side set is empty, and the slowest NULL arc is the last
input falling through the reset chain of two or three pfets. The tables below are the output
of ``sizing::table`` for TH12, TH13 and TH33, unedited, from their 66 points run with
``tools/sizing.tcl GATE CORNER WN WP`` two at a time in the tree of commit 8447928. The
same points of an earlier ``make -j6 sizing`` run over all eight gates gave the same rows.

TH12
~~~~

.. csv-table:: TH12 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 102.3, 143.0, 142.2, 196.4, 196.4
   0.42, 0.84, 105.3, 127.2, 146.7, 171.2, 171.2
   0.42, 1.00, 107.6, 119.8, 150.4, 159.6, 159.6
   **0.42**, **1.10**, 109.0, 115.4, 152.6, 153.6, **153.6**
   0.50, 0.64, 96.8, 145.0, 131.6, 199.5, 199.5
   0.50, 0.84, 99.7, 128.9, 135.4, 173.5, 173.5
   0.50, 1.00, 101.9, 121.1, 138.3, 161.6, 161.6
   0.50, 1.10, 103.2, 116.7, 140.2, 155.4, 155.4
   0.60, 0.64, 91.3, 147.6, 123.2, 203.3, 203.3
   0.60, 0.84, 93.8, 130.8, 126.3, 176.5, 176.5
   0.60, 1.00, 95.6, 122.8, 128.6, 164.1, 164.1

The chosen sizes are wn = 0.42 um and wp = 1.10 um (in bold).

TH13
~~~~

.. csv-table:: TH13 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 108.4, 200.2, 151.2, 283.9, 283.9
   0.42, 0.84, 112.9, 175.9, 158.1, 244.6, 244.6
   0.42, 1.00, 116.0, 164.5, 163.8, 226.7, 226.7
   **0.42**, **1.10**, 117.9, 158.0, 167.1, 217.0, **217.0**
   0.50, 0.64, 102.8, 204.3, 139.2, 290.2, 290.2
   0.50, 0.84, 106.5, 179.2, 144.8, 249.5, 249.5
   0.50, 1.00, 109.4, 167.3, 149.1, 230.8, 230.8
   0.50, 1.10, 111.3, 160.5, 151.9, 220.7, 220.7
   0.60, 0.64, 96.6, 209.5, 129.6, 298.2, 298.2
   0.60, 0.84, 100.1, 183.1, 134.1, 255.5, 255.5
   0.60, 1.00, 102.8, 170.7, 137.5, 235.9, 235.9

The chosen sizes are wn = 0.42 um and wp = 1.10 um (in bold).

TH33
~~~~

.. csv-table:: TH33 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 185.1, 256.1, 293.1, 381.2, 381.2
   0.42, 0.84, 193.7, 230.4, 308.5, 339.7, 339.7
   **0.42**, **1.00**, 200.4, 219.3, 320.9, 322.0, **322.0**
   0.42, 1.10, 204.3, 212.8, 328.2, 311.9, 328.2
   0.50, 0.64, 176.6, 263.4, 266.5, 392.7, 392.7
   0.50, 0.84, 184.1, 235.2, 279.2, 346.8, 346.8
   0.50, 1.00, 189.9, 223.4, 289.3, 328.2, 328.2
   0.50, 1.10, 193.4, 216.6, 295.2, 317.6, 317.6
   0.60, 0.64, 167.0, 272.6, 248.1, 407.2, 407.2
   0.60, 0.84, 173.4, 242.4, 258.6, 357.7, 357.7
   0.60, 1.00, 178.4, 228.5, 267.0, 335.8, 335.8

The chosen sizes are wn = 0.42 um and wp = 1.00 um (in bold).

Study on the extracted netlists
-------------------------------

The schematic has no diffusion areas or wiring, and the extracted cells rank their arcs
differently. At ss, 0.1 ns and 5 fF the schematic gives TH34w2 a slowest DATA arc of 309 ps at
its chosen sizes, while its extraction took 716 ps, which made DATA its slowest arc. The study
therefore starts from the netlist that ``signoff extract`` writes for each drawn cell and
measures changes to it.

Each variant is a set of changes to the extracted netlist, with the wiring left as drawn:

.. csv-table::
   :header: "change", "what is changed"

   ``set`` W, "every set nfet (an nfet gated by an input and not on a hold1 node) at W um"
   ``nfet`` W, "every network nfet at W um, as the template draws a gate's wn"
   ``inverter``, "the output inverter at 0.80 um (nfet) and 1.05 um (pfet)"
   ``zb``, "drains on Zb that hold a diffusion of their own, shared in pairs within a row"
   ``hvt``, "every pfet as pfet_01v8_hvt, as the kit's cells are drawn"

A widened device keeps its diffusion length, so its area grows with the width and its perimeter
by twice the growth times its share of the diffusion. A shared pair of Zb drains keeps half its
area and perimeter each, which is what a device order with one Zb contact fewer draws. An odd
drain on Zb in a row has no partner and keeps its diffusion, so ``zb`` changes only TH34w2 and
THand0, whose nfet rows hold four Zb contacts where three would do. The template draws one
network nfet width per gate and only pfet_01v8, so ``set`` alone and ``hvt`` are measured but
cannot be chosen. The larger inverter is the widest that routes in every core gate: with the
0.80 um nfet, a 1.10 um pfet leaves TH22 no device order that routes.

``tools/study.tcl run FOLDER CELL NETLIST CORNER`` puts every variant of a cell in one deck at
one corner and runs it with the comparison's measurement (``doc/comparison.rst``): a cycle for
every input and side state at 0.1 ns and 5 fF, from which it takes the slowest DATA and NULL
arc, the mean cycle energy and each pin's capacitance. ``make study OUT=build/views`` runs the
decks of every drawn cell at tt and ss and prints the tables with ``tools/study.tcl table``. The
choice for each cell is the variant that can be drawn with the least slowest arc at ss, DATA or
NULL, provided that it is faster there than the cell as drawn and that no pin's capacitance
rises by more than a quarter. The tables below are that command's output, unedited, from the
extraction of the cells as drawn at 64e337f, run in the tree of ca989e5. The pin ratio
is the largest ratio of a pin's capacitance to the drawn cell's.

th22_1
~~~~~~

.. csv-table:: th22_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   base, 203.8, 226.1, 302.4, 326.4, 326.4, 65.1, 52.8, 4.62, 1.000
   set60 (not drawn), 186.1, 226.9, 269.9, 327.8, 327.8, 65.5, 53.3, 4.75, 1.029
   set80 (not drawn), 161.4, 228.7, 228.2, 330.5, 330.5, 66.1, 53.9, 5.02, 1.086
   nfet60, 190.4, 230.2, 277.1, 332.9, 332.9, 66.7, 54.2, 4.83, 1.045
   **inverter**, 204.6, 217.4, 304.5, 313.1, **313.1**, 66.5, 54.0, 4.62, 1.000
   zb, 203.8, 226.1, 302.4, 326.4, 326.4, 65.1, 52.8, 4.62, 1.000
   inverter_zb, 204.6, 217.4, 304.5, 313.1, 313.1, 66.5, 54.0, 4.62, 1.000
   nfet60_inverter, 190.8, 221.2, 278.3, 319.0, 319.0, 68.2, 55.4, 4.83, 1.045
   nfet60_inverter_zb, 190.8, 221.2, 278.3, 319.0, 319.0, 68.2, 55.4, 4.83, 1.045
   set60_inverter_zb (not drawn), 186.6, 218.2, 271.1, 314.3, 314.3, 67.0, 54.4, 4.75, 1.029
   hvt (not drawn), 232.2, 264.5, 358.6, 399.0, 399.0, 64.1, 51.9, 4.43, 0.959

The chosen variant of th22_1 is inverter (in bold).

th23_1
~~~~~~

.. csv-table:: th23_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   base, 291.3, 334.3, 477.0, 503.1, 503.1, 79.0, 64.5, 7.17, 1.000
   set60 (not drawn), 235.0, 342.7, 354.7, 516.4, 516.4, 80.4, 65.8, 7.64, 1.065
   set80 (not drawn), 196.9, 352.1, 288.1, 530.7, 530.7, 81.9, 67.1, 8.16, 1.137
   nfet60, 243.8, 351.5, 369.4, 530.5, 530.5, 82.8, 67.9, 7.78, 1.084
   **inverter**, 292.7, 322.0, 480.0, 481.5, **481.5**, 80.6, 65.8, 7.17, 1.000
   zb, 291.3, 334.3, 477.0, 503.1, 503.1, 79.0, 64.5, 7.17, 1.000
   inverter_zb, 292.7, 322.0, 480.0, 481.5, 481.5, 80.6, 65.8, 7.17, 1.000
   nfet60_inverter, 244.0, 338.6, 370.3, 508.1, 508.1, 84.3, 69.1, 7.78, 1.084
   nfet60_inverter_zb, 244.0, 338.6, 370.3, 508.1, 508.1, 84.3, 69.1, 7.78, 1.084
   set60_inverter_zb (not drawn), 235.4, 330.3, 355.8, 494.7, 494.7, 81.9, 67.0, 7.64, 1.065
   hvt (not drawn), 319.2, 391.0, 530.4, 610.4, 610.4, 76.7, 61.9, 6.89, 0.960

The chosen variant of th23_1 is inverter (in bold).

th34w2_1
~~~~~~~~

.. csv-table:: th34w2_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   base, 412.9, 437.2, 716.4, 673.0, 716.4, 89.3, 73.4, 7.40, 1.000
   set60 (not drawn), 321.0, 444.1, 511.8, 684.1, 684.1, 90.8, 74.8, 7.82, 1.062
   set80 (not drawn), 257.8, 452.0, 400.3, 696.3, 696.3, 92.6, 76.2, 8.32, 1.131
   nfet60, 335.5, 459.2, 536.8, 708.5, 708.5, 93.9, 77.4, 7.95, 1.081
   inverter, 415.3, 422.1, 721.4, 644.2, 721.4, 90.9, 74.7, 7.40, 1.000
   zb, 410.0, 432.7, 710.3, 665.3, 710.3, 88.8, 72.9, 7.40, 1.000
   inverter_zb, 412.5, 417.7, 715.4, 636.6, 715.4, 90.4, 74.1, 7.40, 1.000
   nfet60_inverter, 336.4, 443.5, 538.8, 678.6, 678.6, 95.5, 78.7, 7.95, 1.081
   **nfet60_inverter_zb**, 333.7, 437.3, 533.4, 668.1, **668.1**, 94.7, 77.9, 7.95, 1.081
   set60_inverter_zb (not drawn), 319.3, 422.9, 508.5, 644.7, 644.7, 91.6, 75.3, 7.81, 1.062
   hvt (not drawn), 450.6, 509.6, 792.2, 802.4, 802.4, 85.3, 69.1, 7.09, 0.959

The chosen variant of th34w2_1 is nfet60_inverter_zb (in bold).

thand0_1
~~~~~~~~

.. csv-table:: thand0_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   base, 326.3, 425.0, 544.2, 651.1, 651.1, 83.4, 68.5, 7.11, 1.000
   set60 (not drawn), 258.3, 431.1, 396.2, 660.7, 660.7, 84.8, 69.7, 7.48, 1.051
   set80 (not drawn), 212.3, 437.7, 316.1, 671.3, 671.3, 86.3, 71.0, 7.88, 1.108
   nfet60, 268.6, 446.9, 413.9, 686.3, 686.3, 87.9, 72.5, 7.62, 1.074
   inverter, 327.6, 410.7, 547.1, 625.1, 625.1, 85.0, 69.7, 7.11, 1.000
   zb, 324.1, 420.4, 539.7, 643.3, 643.3, 82.9, 67.9, 7.11, 1.000
   **inverter_zb**, 325.5, 406.2, 542.7, 617.5, **617.5**, 84.4, 69.2, 7.11, 1.000
   nfet60_inverter, 268.8, 432.0, 414.8, 659.3, 659.3, 89.5, 73.7, 7.62, 1.074
   nfet60_inverter_zb, 266.7, 425.7, 410.7, 648.7, 648.7, 88.7, 72.9, 7.62, 1.074
   set60_inverter_zb (not drawn), 256.8, 411.4, 393.8, 625.4, 625.4, 85.6, 70.3, 7.48, 1.051
   hvt (not drawn), 354.4, 494.4, 597.4, 778.4, 778.4, 80.6, 65.2, 6.81, 0.961

The chosen variant of thand0_1 is inverter_zb (in bold).

th24comp_1
~~~~~~~~~~

.. csv-table:: th24comp_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   base, 298.6, 402.7, 494.7, 613.4, 613.4, 80.5, 65.8, 5.19, 1.000
   set60 (not drawn), 241.2, 408.0, 368.6, 621.5, 621.5, 81.8, 66.9, 5.45, 1.050
   set80 (not drawn), 201.7, 413.8, 299.9, 630.5, 630.5, 83.2, 68.2, 5.74, 1.105
   nfet60, 251.0, 422.7, 385.4, 645.2, 645.2, 84.8, 69.6, 5.59, 1.076
   **inverter**, 299.8, 389.5, 497.5, 590.0, **590.0**, 82.1, 67.0, 5.19, 1.000
   zb, 298.6, 402.7, 494.7, 613.4, 613.4, 80.5, 65.8, 5.19, 1.000
   inverter_zb, 299.8, 389.5, 497.5, 590.0, 590.0, 82.1, 67.0, 5.19, 1.000
   nfet60_inverter, 251.2, 408.9, 386.2, 620.9, 620.9, 86.4, 70.8, 5.59, 1.076
   nfet60_inverter_zb, 251.2, 408.9, 386.2, 620.9, 620.9, 86.4, 70.8, 5.59, 1.076
   set60_inverter_zb (not drawn), 241.5, 394.6, 369.6, 597.9, 597.9, 83.4, 68.1, 5.45, 1.050
   hvt (not drawn), 327.7, 467.1, 552.0, 733.8, 733.8, 78.0, 63.0, 4.99, 0.961

The chosen variant of th24comp_1 is inverter (in bold).

Wider network nfets buy the DATA arc, 22 % at ss for TH23 with 0.60 um, at 8 % more pin
capacitance, but they load Zb and slow the NULL arc, which is the slowest arc of TH22, TH23,
THand0 and TH24comp at ss. The larger inverter speeds the NULL arc by 3 to 5 % and leaves DATA
within 1 %. TH34w2, whose slowest arc is DATA, takes both. The sum of DATA and NULL would pick
the wider nfets for TH23 as well (878 ps against 962 ps at ss), but the slowest arc is what the
choice weighs.

Sizes drawn
~~~~~~~~~~~

The rule table now gives the inverter 0.80 um and 1.05 um, TH34w2 draws its network nfets at
0.60 um, and the hand-written CDL of every cell follows. Device orders are ranked by Zb contacts
after the band fit and the chain count, ahead of the densest band. THand0 routes in an order
with three Zb contacts in its nfet row. TH34w2 has no order with three that routes, so it keeps
four and is drawn as ``nfet60_inverter`` rather than the chosen ``nfet60_inverter_zb``. No
cell's width changed.

The same study on the extraction of the redrawn cells, run by ``make study OUT=build/views`` in
the tree of ca989e5, is the second method for the study's figures. Its rows for the cells as
drawn against the variant each was drawn as, predicted from the earlier extraction, in ps:

.. csv-table::
   :header: "cell", "drawn as", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "largest error"

   th22_1, inverter, 205.2 (204.6), 217.9 (217.4), 305.2 (304.5), 313.8 (313.1), 313.8 (313.1), 0.3 %
   th23_1, inverter, 293.2 (292.7), 322.5 (322.0), 480.7 (480.0), 482.4 (481.5), 482.4 (481.5), 0.2 %
   th34w2_1, nfet60_inverter, 335.6 (336.4), 441.5 (443.5), 537.5 (538.8), 675.8 (678.6), 675.8 (678.6), 0.5 %
   thand0_1, inverter_zb, 327.4 (325.5), 401.4 (406.2), 547.3 (542.7), 611.7 (617.5), 611.7 (617.5), 1.2 %
   th24comp_1, inverter, 300.4 (299.8), 390.3 (389.5), 498.3 (497.5), 591.2 (590.0), 591.2 (590.0), 0.2 %

Each entry is the drawn cell's figure with the prediction in parentheses. Every figure lies within 1.2 % of its prediction.

The slowest arc at ss of each cell before and after, from the two runs, in ps:

.. csv-table::
   :header: "cell", "before", "after", "change"

   th22_1, 326.4, 313.8, -3.9 %
   th23_1, 503.1, 482.4, -4.1 %
   th34w2_1, 716.4, 675.8, -5.7 %
   thand0_1, 651.1, 611.7, -6.1 %
   th24comp_1, 613.4, 591.2, -3.6 %

Second batch
~~~~~~~~~~~~

TH12, TH13 and TH33 were drawn at the sizes of the schematic sweep with the rule table's
inverter, so the ``inverter`` variant is their drawn cell. ``tools/study.tcl run`` ran each of
the three cells at tt and ss on the netlists that ``signoff extract`` wrote from the layouts of
8447928 (``make lib OUT=build/dev``), and the tables below are the output of
``acorn::study::table`` on those six runs, unedited. No variant that can be drawn is faster at
ss within the capacitance bound, so the three cells keep their sweep sizes. The 0.60 um nfets buy
the slowest DATA arc 17 to 19 % at ss and slow the NULL arc, which is then the slowest arc of
all three, and ``zb`` changes none of them.

th12_1
''''''

.. csv-table:: th12_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   **base**, 135.5, 150.4, 194.8, 204.6, **204.6**, 43.8, 35.6, 2.70, 1.000
   set60 (not drawn), 120.0, 154.1, 162.3, 210.1, 210.1, 44.3, 36.2, 2.97, 1.101
   set80 (not drawn), 107.4, 157.7, 144.8, 215.9, 215.9, 44.9, 36.8, 3.26, 1.213
   nfet60, 120.0, 154.1, 162.3, 210.1, 210.1, 44.3, 36.2, 2.97, 1.101
   inverter, 135.5, 150.4, 194.8, 204.6, 204.6, 43.8, 35.6, 2.70, 1.000
   zb, 135.5, 150.4, 194.8, 204.6, 204.6, 43.8, 35.6, 2.70, 1.000
   inverter_zb, 135.5, 150.4, 194.8, 204.6, 204.6, 43.8, 35.6, 2.70, 1.000
   nfet60_inverter, 120.0, 154.1, 162.3, 210.1, 210.1, 44.3, 36.2, 2.97, 1.101
   nfet60_inverter_zb, 120.0, 154.1, 162.3, 210.1, 210.1, 44.3, 36.2, 2.97, 1.101
   set60_inverter_zb (not drawn), 120.0, 154.1, 162.3, 210.1, 210.1, 44.3, 36.2, 2.97, 1.101
   hvt (not drawn), 150.5, 180.7, 222.0, 258.8, 258.8, 43.5, 35.1, 2.60, 0.965

No variant of th12_1 beats the drawn cell's slowest arc at ss within the capacitance bound.

th13_1
''''''

.. csv-table:: th13_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   **base**, 147.7, 211.2, 215.5, 298.2, **298.2**, 47.5, 38.6, 2.81, 1.000
   set60 (not drawn), 128.2, 219.1, 176.0, 310.6, 310.6, 48.5, 39.6, 3.07, 1.101
   set80 (not drawn), 115.5, 227.6, 155.5, 324.0, 324.0, 49.6, 40.7, 3.37, 1.213
   nfet60, 128.2, 219.1, 176.0, 310.6, 310.6, 48.5, 39.6, 3.07, 1.101
   inverter, 147.7, 211.2, 215.5, 298.2, 298.2, 47.5, 38.6, 2.81, 1.000
   zb, 147.7, 211.2, 215.5, 298.2, 298.2, 47.5, 38.6, 2.81, 1.000
   inverter_zb, 147.7, 211.2, 215.5, 298.2, 298.2, 47.5, 38.6, 2.81, 1.000
   nfet60_inverter, 128.2, 219.1, 176.0, 310.6, 310.6, 48.5, 39.6, 3.07, 1.101
   nfet60_inverter_zb, 128.2, 219.1, 176.0, 310.6, 310.6, 48.5, 39.6, 3.07, 1.101
   set60_inverter_zb (not drawn), 128.2, 219.1, 176.0, 310.6, 310.6, 48.5, 39.6, 3.07, 1.101
   hvt (not drawn), 162.6, 256.2, 241.9, 381.7, 381.7, 46.8, 37.7, 2.71, 0.966

No variant of th13_1 beats the drawn cell's slowest arc at ss within the capacitance bound.

th33_1
''''''

.. csv-table:: th33_1 variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF
   :header: "variant", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss", "cycle tt", "cycle ss", "pin tt", "pin ratio"

   **base**, 279.8, 308.6, 460.5, 459.6, **460.5**, 67.4, 54.7, 4.57, 1.000
   set60 (not drawn), 228.2, 310.8, 348.9, 462.9, 462.9, 68.3, 55.6, 4.80, 1.051
   set80 (not drawn), 191.9, 313.3, 286.0, 466.7, 466.7, 69.5, 56.5, 5.06, 1.107
   nfet60, 240.9, 320.2, 371.0, 477.9, 477.9, 70.6, 57.6, 4.94, 1.081
   inverter, 279.8, 308.6, 460.5, 459.6, 460.5, 67.4, 54.7, 4.57, 1.000
   zb, 279.8, 308.6, 460.5, 459.6, 460.5, 67.4, 54.7, 4.57, 1.000
   inverter_zb, 279.8, 308.6, 460.5, 459.6, 460.5, 67.4, 54.7, 4.57, 1.000
   nfet60_inverter, 240.9, 320.2, 371.0, 477.9, 477.9, 70.6, 57.6, 4.94, 1.081
   nfet60_inverter_zb, 240.9, 320.2, 371.0, 477.9, 477.9, 70.6, 57.6, 4.94, 1.081
   set60_inverter_zb (not drawn), 228.2, 310.8, 348.9, 462.9, 462.9, 68.3, 55.6, 4.80, 1.051
   hvt (not drawn), 318.7, 360.8, 540.9, 562.1, 562.1, 66.2, 53.3, 4.38, 0.958

No variant of th33_1 beats the drawn cell's slowest arc at ss within the capacitance bound.

With hold0's Z-gated pfet next to Zb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both stages were run again on the present networks: ``make -j2 sizing`` on an empty
``build/sizing`` in the tree of 2b15f44 (all eight gates, 12 min 21 s on two cores), and
``make study OUT=build/views JOBS=6`` on the extraction of the cells of d10139e in the same tree
(3 min 21 s on six cores). The NULL arcs no longer charge the hold-0 network through zb, so they
are faster, and at ss the slowest arc of TH22, TH23, THand0 and TH33 is now the DATA arc. Both
stages then choose wider network nfets for those gates than they are drawn with:

.. csv-table:: drawn sizes and the choices of the two stages on the present networks, with the slowest arc at ss, 0.1 ns and 5 fF, in ps
   :header: "gate", "drawn wn, wp (um)", "sweep's choice", "study's choice", "slowest, drawn", "slowest, study's choice"

   TH22, "0.50, 1.00", "0.60, 0.84", nfet60, 326.5, 295.6
   TH23, "0.42, 1.00", "0.60, 1.00", nfet60, 489.7, 425.4
   TH34w2, "0.60, 1.10", "0.42, 1.10", as drawn, 518.7, 518.7
   THand0, "0.42, 1.10", "0.50, 1.10", nfet60, 535.3, 516.5
   TH24comp, "0.42, 1.10", "0.50, 1.10", as drawn, 489.3, 489.3
   TH12, "0.42, 1.10", "0.42, 1.10", as drawn, 204.7, 204.7
   TH13, "0.42, 1.10", "0.42, 1.10", as drawn, 298.2, 298.2
   TH33, "0.42, 1.00", "0.60, 0.84", nfet60, 502.5, 395.3

The cells keep the sizes that the earlier runs above chose. A resize to the new choices moves
the hold margin, the arcs and every view, and has not been drawn or judged.
