Network sizing
==============

Each gate's networks are sized by a sweep on the schematic, before the cell is drawn. All
network nfets of a gate share one width wn and all network pfets one width wp. The output
inverter of drive 1 takes its widths from the rule table (``inv_wn`` 0.65 um and ``inv_wp``
1.00 um). The slice is 4.08 um tall whatever the widths, and a cell's width follows from its
count of devices, so the area of a gate is the same for every point of the sweep. Wider
devices load the inputs more, which the choice below weighs.

Method
------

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
procedure (``tcl/gates/``) and in the hand-written CDL.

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
----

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
----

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
------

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
------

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
--------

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
