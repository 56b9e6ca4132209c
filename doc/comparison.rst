Kit comparison
==============

Each drawn cell below is set beside a cell of the kit's sky130_fd_sc_hd library that computes its set function, and the two are simulated together at each corner. Both netlists are extracted by ``signoff extract`` from their layouts, the drawn cell from the views under test and the kit cell from the kit's own layout. The figures are a report and not a limit.

.. csv-table::
   :header: "drawn cell", "kit cell", "set function", "hold networks"

   th23_1, sky130_fd_sc_hd__maj3_1, ``A*B+A*C+B*C``, yes
   th12_1, sky130_fd_sc_hd__or2_1, ``A+B``, none
   th13_1, sky130_fd_sc_hd__or3_1, ``A+B+C``, none
   th33_1, sky130_fd_sc_hd__and3_1, ``A*B*C``, yes

One ngspice deck for each pair and corner holds both cells, each with its own supply, inputs and load, and both start with every input low. Each cell runs one cycle for every input and every side state that lets the input complete the function, with every edge at the point's input slew (20 % to 80 %) and each step as long as the characteriser's settle time. A cycle of a drawn cell with hold networks raises the side state and then the input (the DATA arc), lowers the side state while Z holds, and lowers the input last (the NULL arc). A cycle of a kit cell raises the side state and the input (rise), lowers the input (fall) and then the side state. The run fails unless Z ends every step within 2 % of VDD of its rail and starts every measured arc within 10 % of the other rail. The transient steps at most 2.5 ps, so that the fastest output edges, about 25 ps, span eight steps or more.

th12_1 and th13_1 have no hold networks, because each input sets the gate alone. The side state of every DATA arc is then empty, and a cycle has no hold step. The input rises with every other input low (the DATA arc, Z rising) and falls again (the NULL arc, Z falling as the last input falls).

Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The energy of an arc is the supply's energy over its step, less the energy that the supply delivers into the load on a rising output (C VDD times the output's swing in the step), so it is the cell's internal energy with its leakage over the step. The cycle energy is the supply's energy over a whole cycle with the load included, averaged over the cycles of the run. Input capacitance is the charge of the input's source over its swing, with the other inputs low. Where the input sets the cell alone, the output switches during that swing, and the charge includes the output's coupling back to the input. Leakage is the supply's power at the operating point.

The second method holds the kit cell's slowest rise and fall of each input at 0.1 ns and 5 fF against the kit's own Liberty for the corner, and every figure of the drawn cell at that point against the project's Liberty, within 15 %. The load term of the cycle energy is checked by hand at the corners of the grid. A figure outside its bound fails ``make comparison`` after the page is written, and the page shows the row.

This page was written by ``make comparison OUT=.`` (tools/comparison.tcl) from the runs of the tree of commit d9a9f5e.

Summary
-------

Area in um2, from the drawn cell's LEF and the kit's Liberty.

.. csv-table::
   :header: "drawn cell", "area", "kit cell", "area", "ratio"

   th23_1, 24.40, sky130_fd_sc_hd__maj3_1, 10.01, 2.44
   th12_1, 11.26, sky130_fd_sc_hd__or2_1, 6.26, 1.80
   th13_1, 13.14, sky130_fd_sc_hd__or3_1, 6.26, 2.10
   th33_1, 20.64, sky130_fd_sc_hd__and3_1, 6.26, 3.30

The slowest DATA and NULL arc of each drawn cell over every input and side state against the slowest rise and fall of its kit cell, at 0.1 ns and 5 fF, in ps.

.. csv-table::
   :header: "drawn cell", "corner", "DATA", "rise", "ratio", "NULL", "fall", "ratio"

   th23_1, tt, 293.0, 188.0, 1.56, 322.5, 407.7, 0.79
   th23_1, ss, 480.9, 298.7, 1.61, 482.4, 687.9, 0.70
   th12_1, tt, 135.3, 130.7, 1.03, 150.1, 276.7, 0.54
   th12_1, ss, 194.4, 188.9, 1.03, 204.7, 456.9, 0.45
   th13_1, tt, 146.9, 139.2, 1.06, 211.2, 431.8, 0.49
   th13_1, ss, 215.3, 202.7, 1.06, 298.2, 747.7, 0.40
   th33_1, tt, 279.8, 184.7, 1.51, 308.7, 216.4, 1.43
   th33_1, ss, 460.5, 310.8, 1.48, 459.8, 330.2, 1.39

The cycle energy at the same point in fJ, and the largest input capacitance, rise or fall, in fF with its pin.

.. csv-table::
   :header: "drawn cell", "corner", "cycle", "kit cycle", "largest input", "kit largest input"

   th23_1, tt, 80.7, 43.8, 7.18 (C), 2.88 (C)
   th23_1, ss, 65.9, 35.3, 7.12 (C), 2.82 (C)
   th12_1, tt, 43.8, 36.1, 2.72 (A), 1.62 (A)
   th12_1, ss, 35.5, 29.0, 2.69 (A), 1.57 (A)
   th13_1, tt, 47.5, 37.9, 2.83 (A), 1.83 (A)
   th13_1, ss, 38.5, 30.6, 2.80 (A), 1.78 (A)
   th33_1, tt, 67.3, 38.2, 4.58 (C), 1.45 (C)
   th33_1, ss, 54.8, 30.7, 4.55 (C), 1.41 (C)

Leakage in nW from VPWR at the operating point with every input low and with every input high, at gmin 1e-15 S (the tables of each corner give it at the default gmin too).

.. csv-table::
   :header: "drawn cell", "corner", "all low", "all high", "kit all low", "kit all high"

   th23_1, tt, 0.5127, 0.0122, 0.0027, 0.0124
   th23_1, ss, 2.8301, 0.2827, 0.0072, 0.0129
   th12_1, tt, 0.5128, 0.0074, 0.0028, 0.0043
   th12_1, ss, 2.8269, 0.2267, 0.0055, 0.0093
   th13_1, tt, 0.5128, 0.0047, 0.0029, 0.0043
   th13_1, ss, 2.8287, 0.1220, 0.0070, 0.0094
   th33_1, tt, 0.5127, 0.0172, 0.0027, 0.0124
   th33_1, ss, 2.8283, 0.3695, 0.0054, 0.0125

th23_1 against sky130_fd_sc_hd__maj3_1
--------------------------------------

th23_1 is set beside sky130_fd_sc_hd__maj3_1, the kit gate that a user would otherwise pick for a majority of three. th23_1 holds its output between DATA and NULL and sky130_fd_sc_hd__maj3_1 does not, so th23_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 293.0 ps (B with C) against 188.0 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.56 times), and its slowest NULL arc 322.5 ps against 407.7 ps for the slowest fall. A cycle takes 80.7 fJ against 43.8 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 480.9 ps (B with C) against 298.7 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.61 times), and its slowest NULL arc 482.4 ps against 687.9 ps for the slowest fall. A cycle takes 65.9 fJ against 35.3 fJ. The pfets of th23_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__maj3_1 sky130_fd_pr__pfet_01v8_hvt.

th23_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 254.4, 181.5, 97.6, 76.0, 18.68, 7.41
   A, B, 241.4, 181.3, 99.4, 78.0, 16.56, 6.72
   B, C, 293.0, 188.0, 98.6, 79.9, 19.70, 7.25
   B, A, 239.5, 184.9, 99.3, 77.9, 11.43, 8.02
   C, B, 279.1, 180.1, 98.4, 79.8, 17.51, 5.66
   C, A, 252.1, 187.6, 97.6, 76.0, 13.56, 7.69

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 286.7, 368.5, 97.2, 80.7, 39.69, 19.88
   A, B, 286.5, 401.4, 97.1, 77.7, 39.68, 20.92
   B, C, 322.5, 362.0, 100.3, 79.9, 44.89, 18.62
   B, A, 321.8, 327.8, 100.2, 82.5, 44.85, 17.52
   C, B, 319.6, 407.7, 102.2, 77.7, 46.59, 21.43
   C, A, 320.3, 328.9, 102.6, 82.5, 46.64, 18.78

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 293.0, 188.0, 1.56, 322.5, 407.7, 0.79, 80.7, 43.8
   0.01, 0.5, 228.9, 115.6, 1.98, 263.5, 338.4, 0.78, 66.9, 29.7
   0.01, 150.0, 1036.2, 1231.2, 0.84, 844.4, 912.1, 0.93, 554.3, 512.6
   1.50, 0.5, 565.9, 325.7, 1.74, 556.5, 893.4, 0.62, 70.1, 29.0
   1.50, 150.0, 1391.9, 1457.1, 0.96, 1187.4, 1503.7, 0.79, 554.5, 514.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 4.00, 4.11
   th23_1, B, 6.95, 6.89
   th23_1, C, 7.18, 7.13
   sky130_fd_sc_hd__maj3_1, A, 2.71, 2.68
   sky130_fd_sc_hd__maj3_1, B, 2.03, 2.12
   sky130_fd_sc_hd__maj3_1, C, 2.88, 2.88

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 0.5323, 0.0276, 0.5127, 0.0122
   sky130_fd_sc_hd__maj3_1, 0.0158, 0.0253, 0.0027, 0.0124

The slowest rise and fall of each input of sky130_fd_sc_hd__maj3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th23_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__maj3_1, A cell_rise, 181.5, 178.6, 1.016, yes
   sky130_fd_sc_hd__maj3_1, A cell_fall, 401.4, 377, 1.065, yes
   sky130_fd_sc_hd__maj3_1, B cell_rise, 188, 176.3, 1.067, yes
   sky130_fd_sc_hd__maj3_1, B cell_fall, 362, 357.3, 1.013, yes
   sky130_fd_sc_hd__maj3_1, C cell_rise, 187.6, 187.3, 1.002, yes
   sky130_fd_sc_hd__maj3_1, C cell_fall, 407.7, 378.5, 1.077, yes
   th23_1, A cell_rise, 254.4, 254, 1.002, yes
   th23_1, A rise_transition, 97.57, 98.3, 0.993, yes
   th23_1, A rise_power, 18.68, 18.67, 1.000, yes
   th23_1, A cell_fall, 286.7, 286.2, 1.002, yes
   th23_1, A fall_transition, 97.17, 96.76, 1.004, yes
   th23_1, A fall_power, 39.69, 39.69, 1.000, yes
   th23_1, A rise_capacitance, 4.004, 3.955, 1.012, yes
   th23_1, A fall_capacitance, 4.115, 4.122, 0.998, yes
   th23_1, B cell_rise, 293, 292.6, 1.002, yes
   th23_1, B rise_transition, 98.58, 99.49, 0.991, yes
   th23_1, B rise_power, 19.7, 19.72, 0.999, yes
   th23_1, B cell_fall, 322.5, 322, 1.002, yes
   th23_1, B fall_transition, 100.3, 99.89, 1.004, yes
   th23_1, B fall_power, 44.89, 44.89, 1.000, yes
   th23_1, B rise_capacitance, 6.947, 6.708, 1.036, yes
   th23_1, B fall_capacitance, 6.894, 6.908, 0.998, yes
   th23_1, C cell_rise, 279.1, 278.6, 1.002, yes
   th23_1, C rise_transition, 98.42, 99.04, 0.994, yes
   th23_1, C rise_power, 17.51, 17.5, 1.001, yes
   th23_1, C cell_fall, 320.3, 318.6, 1.005, yes
   th23_1, C fall_transition, 102.6, 101.8, 1.008, yes
   th23_1, C fall_power, 46.64, 46.57, 1.001, yes
   th23_1, C rise_capacitance, 7.18, 7.003, 1.025, yes
   th23_1, C fall_capacitance, 7.129, 7.13, 1.000, yes
   th23_1, leakage !A&!B&!C, 0.5323, 0.5323, 1.000, yes
   th23_1, leakage A&B&C, 0.02762, 0.02762, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 68.3, 65.3, 1.045, yes
   th23_1, cycle at 1.5 ns, 68.5, 68.5, 1.000, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 26.6, 28.1, 0.948, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 28.5, 27.4, 1.043, yes

th23_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 406.6, 293.3, 143.7, 111.0, 15.43, 6.28
   A, B, 379.3, 293.4, 146.9, 115.0, 13.66, 5.74
   B, C, 480.9, 298.7, 146.8, 118.9, 16.70, 6.11
   B, A, 380.2, 292.0, 146.9, 114.8, 9.57, 6.70
   C, B, 461.3, 290.6, 146.0, 118.7, 14.94, 4.91
   C, A, 408.0, 297.6, 143.7, 111.0, 11.37, 6.47

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 429.5, 621.4, 154.1, 128.1, 32.14, 15.85
   A, B, 429.2, 675.4, 153.9, 121.7, 32.13, 16.65
   B, C, 482.4, 609.6, 159.5, 126.9, 36.41, 15.06
   B, A, 481.4, 553.2, 159.3, 132.6, 36.37, 14.20
   C, B, 480.5, 687.9, 163.2, 121.7, 37.74, 17.21
   C, A, 481.7, 555.9, 163.8, 132.7, 37.77, 15.09

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 480.9, 298.7, 1.61, 482.4, 687.9, 0.70, 65.9, 35.3
   0.01, 0.5, 396.0, 201.8, 1.96, 397.0, 590.0, 0.67, 54.7, 23.9
   0.01, 150.0, 1454.4, 1755.2, 0.83, 1269.5, 1477.8, 0.86, 440.1, 407.7
   1.50, 0.5, 918.8, 621.6, 1.48, 697.4, 1240.9, 0.56, 54.4, 22.5
   1.50, 150.0, 1993.6, 2187.2, 0.91, 1629.3, 2132.4, 0.76, 438.3, 406.6

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 4.01, 4.11
   th23_1, B, 6.92, 6.87
   th23_1, C, 7.12, 7.08
   sky130_fd_sc_hd__maj3_1, A, 2.63, 2.60
   sky130_fd_sc_hd__maj3_1, B, 2.00, 2.09
   sky130_fd_sc_hd__maj3_1, C, 2.82, 2.82

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 2.8455, 0.2948, 2.8301, 0.2827
   sky130_fd_sc_hd__maj3_1, 0.0174, 0.0231, 0.0072, 0.0129

The slowest rise and fall of each input of sky130_fd_sc_hd__maj3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th23_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__maj3_1, A cell_rise, 293.4, 328.2, 0.894, yes
   sky130_fd_sc_hd__maj3_1, A cell_fall, 675.4, 790.7, 0.854, yes
   sky130_fd_sc_hd__maj3_1, B cell_rise, 298.7, 314.3, 0.950, yes
   sky130_fd_sc_hd__maj3_1, B cell_fall, 609.6, 780.9, 0.781, no
   sky130_fd_sc_hd__maj3_1, C cell_rise, 297.6, 337.1, 0.883, yes
   sky130_fd_sc_hd__maj3_1, C cell_fall, 687.9, 804.8, 0.855, yes
   th23_1, A cell_rise, 406.6, 405.4, 1.003, yes
   th23_1, A rise_transition, 143.7, 144.6, 0.994, yes
   th23_1, A rise_power, 15.43, 15.45, 0.999, yes
   th23_1, A cell_fall, 429.5, 428.2, 1.003, yes
   th23_1, A fall_transition, 154.1, 153.5, 1.004, yes
   th23_1, A fall_power, 32.14, 32.1, 1.001, yes
   th23_1, A rise_capacitance, 4.009, 3.966, 1.011, yes
   th23_1, A fall_capacitance, 4.11, 4.081, 1.007, yes
   th23_1, B cell_rise, 480.9, 479.6, 1.003, yes
   th23_1, B rise_transition, 146.8, 147.8, 0.994, yes
   th23_1, B rise_power, 16.7, 16.75, 0.997, yes
   th23_1, B cell_fall, 482.4, 481, 1.003, yes
   th23_1, B fall_transition, 159.5, 158.5, 1.007, yes
   th23_1, B fall_power, 36.41, 36.3, 1.003, yes
   th23_1, B rise_capacitance, 6.917, 6.699, 1.033, yes
   th23_1, B fall_capacitance, 6.867, 6.817, 1.007, yes
   th23_1, C cell_rise, 461.3, 460.3, 1.002, yes
   th23_1, C rise_transition, 146, 147, 0.994, yes
   th23_1, C rise_power, 14.94, 14.99, 0.997, yes
   th23_1, C cell_fall, 481.7, 478.7, 1.006, yes
   th23_1, C fall_transition, 163.8, 162.2, 1.010, yes
   th23_1, C fall_power, 37.77, 37.64, 1.003, yes
   th23_1, C rise_capacitance, 7.124, 6.968, 1.022, yes
   th23_1, C fall_capacitance, 7.075, 7.013, 1.009, yes
   th23_1, leakage !A&!B&!C, 2.845, 2.845, 1.000, yes
   th23_1, leakage A&B&C, 0.2948, 0.2948, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 56.1, 53.5, 1.049, yes
   th23_1, cycle at 1.5 ns, 54.3, 53.1, 1.022, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 23.7, 22.6, 1.050, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 22.6, 21.3, 1.062, yes

th12_1 against sky130_fd_sc_hd__or2_1
-------------------------------------

th12_1 is set beside sky130_fd_sc_hd__or2_1, the kit gate that a user would otherwise pick for an OR of two. th12_1 has no hold networks, because each input sets it alone, so it is a static OR with its output inverter, as sky130_fd_sc_hd__or2_1 is. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th12_1 takes 135.3 ps (B alone) against 130.7 ps for the slowest rise of sky130_fd_sc_hd__or2_1 (1.03 times), and its slowest NULL arc 150.1 ps against 276.7 ps for the slowest fall. A cycle takes 43.8 fJ against 36.1 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th12_1 takes 194.4 ps (B alone) against 188.9 ps for the slowest rise of sky130_fd_sc_hd__or2_1 (1.03 times), and its slowest NULL arc 204.7 ps against 456.9 ps for the slowest fall. A cycle takes 35.5 fJ against 29.0 fJ. The pfets of th12_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__or2_1 sky130_fd_pr__pfet_01v8_hvt.

th12_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th12_1 against the rise of sky130_fd_sc_hd__or2_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 124.7, 130.7, 56.6, 70.7, 8.33, 7.58
   B, none, 135.3, 126.0, 57.1, 70.5, 10.40, 7.06

The NULL arc of th12_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or2_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 139.8, 276.7, 38.7, 63.8, 17.23, 13.08
   B, none, 150.1, 262.3, 38.7, 63.8, 19.24, 12.10

The slowest DATA and NULL arc of th12_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or2_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th12_1", "cycle sky130_fd_sc_hd__or2_1"

   0.10, 5.0, 135.3, 130.7, 1.03, 150.1, 276.7, 0.54, 43.8, 36.1
   0.01, 0.5, 76.0, 62.6, 1.21, 98.9, 210.8, 0.47, 29.7, 21.6
   0.01, 150.0, 863.9, 1167.8, 0.74, 502.8, 748.0, 0.67, 515.4, 504.3
   1.50, 0.5, 282.7, 186.4, 1.52, 308.0, 685.2, 0.45, 38.5, 21.8
   1.50, 150.0, 1087.9, 1304.3, 0.83, 759.6, 1269.2, 0.60, 522.9, 507.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th12_1, A, 2.72, 2.72
   th12_1, B, 2.67, 2.67
   sky130_fd_sc_hd__or2_1, A, 1.62, 1.62
   sky130_fd_sc_hd__or2_1, B, 1.61, 1.61

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th12_1, 0.5225, 0.0143, 0.5128, 0.0074
   sky130_fd_sc_hd__or2_1, 0.0125, 0.0107, 0.0028, 0.0043

The slowest rise and fall of each input of sky130_fd_sc_hd__or2_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th12_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or2_1, A cell_rise, 130.7, 123.2, 1.061, yes
   sky130_fd_sc_hd__or2_1, A cell_fall, 276.7, 254.4, 1.088, yes
   sky130_fd_sc_hd__or2_1, B cell_rise, 126, 120.7, 1.044, yes
   sky130_fd_sc_hd__or2_1, B cell_fall, 262.3, 236.6, 1.109, yes
   th12_1, A cell_rise, 124.7, 124.2, 1.004, yes
   th12_1, A rise_transition, 56.55, 57.11, 0.990, yes
   th12_1, A rise_power, 8.334, 8.395, 0.993, yes
   th12_1, A cell_fall, 139.8, 139.4, 1.003, yes
   th12_1, A fall_transition, 38.73, 38.69, 1.001, yes
   th12_1, A fall_power, 17.23, 17.25, 0.999, yes
   th12_1, A rise_capacitance, 2.72, 2.686, 1.013, yes
   th12_1, A fall_capacitance, 2.72, 2.721, 1.000, yes
   th12_1, B cell_rise, 135.3, 135, 1.002, yes
   th12_1, B rise_transition, 57.07, 57.49, 0.993, yes
   th12_1, B rise_power, 10.4, 10.42, 0.998, yes
   th12_1, B cell_fall, 150.1, 149.4, 1.005, yes
   th12_1, B fall_transition, 38.66, 38.61, 1.001, yes
   th12_1, B fall_power, 19.24, 19.24, 1.000, yes
   th12_1, B rise_capacitance, 2.667, 2.63, 1.014, yes
   th12_1, B fall_capacitance, 2.668, 2.665, 1.001, yes
   th12_1, leakage !A&!B, 0.5225, 0.5225, 1.000, yes
   th12_1, leakage A&B, 0.01432, 0.01432, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th12_1, cycle at 0.01 ns, 29.4, 28.1, 1.047, yes
   th12_1, cycle at 1.5 ns, 36.9, 36.9, 1.000, yes
   sky130_fd_sc_hd__or2_1, cycle at 0.01 ns, 18.3, 20.0, 0.915, yes
   sky130_fd_sc_hd__or2_1, cycle at 1.5 ns, 21.5, 20.2, 1.065, yes

th12_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th12_1 against the rise of sky130_fd_sc_hd__or2_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 176.6, 188.9, 75.6, 99.2, 7.08, 6.35
   B, none, 194.4, 182.5, 76.8, 98.7, 8.84, 5.89

The NULL arc of th12_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or2_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 189.3, 456.9, 56.6, 101.0, 13.86, 10.43
   B, none, 204.7, 429.2, 56.5, 101.0, 15.54, 9.71

The slowest DATA and NULL arc of th12_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or2_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th12_1", "cycle sky130_fd_sc_hd__or2_1"

   0.10, 5.0, 194.4, 188.9, 1.03, 204.7, 456.9, 0.45, 35.5, 29.0
   0.01, 0.5, 121.4, 100.0, 1.21, 142.0, 367.9, 0.39, 24.1, 17.4
   0.01, 150.0, 1131.6, 1630.1, 0.69, 747.7, 1198.5, 0.62, 408.3, 401.0
   1.50, 0.5, 527.1, 429.2, 1.23, 355.8, 963.6, 0.37, 26.0, 16.5
   1.50, 150.0, 1558.2, 1973.1, 0.79, 1012.5, 1818.3, 0.56, 409.5, 400.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th12_1, A, 2.69, 2.69
   th12_1, B, 2.64, 2.64
   sky130_fd_sc_hd__or2_1, A, 1.57, 1.57
   sky130_fd_sc_hd__or2_1, B, 1.57, 1.57

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th12_1, 2.8346, 0.2321, 2.8269, 0.2267
   sky130_fd_sc_hd__or2_1, 0.0132, 0.0144, 0.0055, 0.0093

The slowest rise and fall of each input of sky130_fd_sc_hd__or2_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th12_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or2_1, A cell_rise, 188.9, 199.3, 0.948, yes
   sky130_fd_sc_hd__or2_1, A cell_fall, 456.9, 534.7, 0.854, yes
   sky130_fd_sc_hd__or2_1, B cell_rise, 182.5, 195.9, 0.932, yes
   sky130_fd_sc_hd__or2_1, B cell_fall, 429.2, 496.7, 0.864, yes
   th12_1, A cell_rise, 176.6, 176.5, 1.001, yes
   th12_1, A rise_transition, 75.57, 75.98, 0.995, yes
   th12_1, A rise_power, 7.075, 7.103, 0.996, yes
   th12_1, A cell_fall, 189.3, 188.6, 1.003, yes
   th12_1, A fall_transition, 56.6, 56.58, 1.000, yes
   th12_1, A fall_power, 13.86, 13.85, 1.001, yes
   th12_1, A rise_capacitance, 2.688, 2.659, 1.011, yes
   th12_1, A fall_capacitance, 2.688, 2.673, 1.005, yes
   th12_1, B cell_rise, 194.4, 194.2, 1.001, yes
   th12_1, B rise_transition, 76.81, 77.31, 0.994, yes
   th12_1, B rise_power, 8.84, 8.859, 0.998, yes
   th12_1, B cell_fall, 204.7, 203.7, 1.005, yes
   th12_1, B fall_transition, 56.53, 56.48, 1.001, yes
   th12_1, B fall_power, 15.54, 15.52, 1.002, yes
   th12_1, B rise_capacitance, 2.64, 2.618, 1.008, yes
   th12_1, B fall_capacitance, 2.64, 2.616, 1.009, yes
   th12_1, leakage !A&!B, 2.835, 2.835, 1.000, yes
   th12_1, leakage A&B, 0.2321, 0.2321, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th12_1, cycle at 0.01 ns, 24.3, 22.9, 1.065, yes
   th12_1, cycle at 1.5 ns, 25.5, 24.7, 1.030, yes
   sky130_fd_sc_hd__or2_1, cycle at 0.01 ns, 17.0, 16.1, 1.054, yes
   sky130_fd_sc_hd__or2_1, cycle at 1.5 ns, 16.5, 15.2, 1.086, yes

th13_1 against sky130_fd_sc_hd__or3_1
-------------------------------------

th13_1 is set beside sky130_fd_sc_hd__or3_1, the kit gate that a user would otherwise pick for an OR of three. th13_1 has no hold networks, because each input sets it alone, so it is a static OR with its output inverter, as sky130_fd_sc_hd__or3_1 is. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th13_1 takes 146.9 ps (C alone) against 139.2 ps for the slowest rise of sky130_fd_sc_hd__or3_1 (1.06 times), and its slowest NULL arc 211.2 ps against 431.8 ps for the slowest fall. A cycle takes 47.5 fJ against 37.9 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th13_1 takes 215.3 ps (C alone) against 202.7 ps for the slowest rise of sky130_fd_sc_hd__or3_1 (1.06 times), and its slowest NULL arc 298.2 ps against 747.7 ps for the slowest fall. A cycle takes 38.5 fJ against 30.6 fJ. The pfets of th13_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__or3_1 sky130_fd_pr__pfet_01v8_hvt.

th13_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th13_1 against the rise of sky130_fd_sc_hd__or3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 129.6, 139.2, 57.0, 69.6, 8.63, 7.88
   B, none, 140.1, 134.5, 57.6, 69.0, 10.79, 6.81
   C, none, 146.9, 130.2, 59.1, 68.8, 12.55, 6.94

The NULL arc of th13_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or3_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 178.6, 431.8, 49.7, 88.1, 18.70, 15.20
   B, none, 203.3, 413.7, 49.7, 88.1, 20.58, 14.90
   C, none, 211.2, 380.9, 49.7, 88.1, 22.50, 13.39

The slowest DATA and NULL arc of th13_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th13_1", "cycle sky130_fd_sc_hd__or3_1"

   0.10, 5.0, 146.9, 139.2, 1.06, 211.2, 431.8, 0.49, 47.5, 37.9
   0.01, 0.5, 85.8, 68.7, 1.25, 156.4, 359.7, 0.43, 33.2, 22.7
   0.01, 150.0, 877.1, 1176.3, 0.75, 590.4, 971.6, 0.61, 519.1, 507.0
   1.50, 0.5, 324.0, 224.2, 1.45, 396.4, 831.6, 0.48, 40.2, 23.9
   1.50, 150.0, 1131.4, 1346.7, 0.84, 876.5, 1476.7, 0.59, 524.3, 509.4

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th13_1, A, 2.83, 2.83
   th13_1, B, 2.74, 2.74
   th13_1, C, 2.68, 2.68
   sky130_fd_sc_hd__or3_1, A, 1.83, 1.81
   sky130_fd_sc_hd__or3_1, B, 1.80, 1.80
   sky130_fd_sc_hd__or3_1, C, 1.54, 1.55

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th13_1, 0.5258, 0.0118, 0.5128, 0.0047
   sky130_fd_sc_hd__or3_1, 0.0158, 0.0107, 0.0029, 0.0043

The slowest rise and fall of each input of sky130_fd_sc_hd__or3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th13_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or3_1, A cell_rise, 139.2, 129, 1.080, yes
   sky130_fd_sc_hd__or3_1, A cell_fall, 431.8, 398.1, 1.085, yes
   sky130_fd_sc_hd__or3_1, B cell_rise, 134.5, 126.8, 1.061, yes
   sky130_fd_sc_hd__or3_1, B cell_fall, 413.7, 375.1, 1.103, yes
   sky130_fd_sc_hd__or3_1, C cell_rise, 130.2, 123.6, 1.053, yes
   sky130_fd_sc_hd__or3_1, C cell_fall, 380.9, 337.3, 1.129, yes
   th13_1, A cell_rise, 129.6, 129.1, 1.004, yes
   th13_1, A rise_transition, 57.03, 57.6, 0.990, yes
   th13_1, A rise_power, 8.631, 8.669, 0.996, yes
   th13_1, A cell_fall, 178.6, 178.1, 1.003, yes
   th13_1, A fall_transition, 49.68, 49.47, 1.004, yes
   th13_1, A fall_power, 18.7, 18.72, 0.999, yes
   th13_1, A rise_capacitance, 2.83, 2.797, 1.012, yes
   th13_1, A fall_capacitance, 2.83, 2.834, 0.999, yes
   th13_1, B cell_rise, 140.1, 139.9, 1.002, yes
   th13_1, B rise_transition, 57.59, 58.04, 0.992, yes
   th13_1, B rise_power, 10.79, 10.79, 0.999, yes
   th13_1, B cell_fall, 203.3, 202.4, 1.004, yes
   th13_1, B fall_transition, 49.7, 49.5, 1.004, yes
   th13_1, B fall_power, 20.58, 20.58, 1.000, yes
   th13_1, B rise_capacitance, 2.743, 2.705, 1.014, yes
   th13_1, B fall_capacitance, 2.743, 2.742, 1.000, yes
   th13_1, C cell_rise, 146.9, 146.8, 1.001, yes
   th13_1, C rise_transition, 59.08, 59.45, 0.994, yes
   th13_1, C rise_power, 12.55, 12.57, 0.998, yes
   th13_1, C cell_fall, 211.2, 210.1, 1.005, yes
   th13_1, C fall_transition, 49.67, 49.49, 1.004, yes
   th13_1, C fall_power, 22.5, 22.49, 1.000, yes
   th13_1, C rise_capacitance, 2.676, 2.638, 1.014, yes
   th13_1, C fall_capacitance, 2.676, 2.669, 1.003, yes
   th13_1, leakage !A&!B&!C, 0.5258, 0.5258, 1.000, yes
   th13_1, leakage A&B&C, 0.01178, 0.01178, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th13_1, cycle at 0.01 ns, 33.1, 31.6, 1.048, yes
   th13_1, cycle at 1.5 ns, 38.3, 38.6, 0.992, yes
   sky130_fd_sc_hd__or3_1, cycle at 0.01 ns, 21.0, 21.0, 0.999, yes
   sky130_fd_sc_hd__or3_1, cycle at 1.5 ns, 23.4, 22.2, 1.050, yes

th13_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th13_1 against the rise of sky130_fd_sc_hd__or3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 184.8, 202.7, 76.7, 98.3, 7.30, 6.59
   B, none, 202.9, 196.3, 78.0, 97.1, 9.14, 5.66
   C, none, 215.3, 190.2, 80.6, 96.7, 10.64, 5.71

The NULL arc of th13_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or3_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 251.3, 747.7, 72.9, 142.1, 15.12, 12.34
   B, none, 285.5, 714.6, 72.8, 142.1, 16.67, 12.11
   C, none, 298.2, 658.3, 72.8, 142.1, 18.25, 10.94

The slowest DATA and NULL arc of th13_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th13_1", "cycle sky130_fd_sc_hd__or3_1"

   0.10, 5.0, 215.3, 202.7, 1.06, 298.2, 747.7, 0.40, 38.5, 30.6
   0.01, 0.5, 139.7, 111.4, 1.25, 228.1, 644.2, 0.35, 27.1, 18.8
   0.01, 150.0, 1156.5, 1646.1, 0.70, 875.7, 1599.3, 0.55, 411.5, 402.9
   1.50, 0.5, 585.2, 479.3, 1.22, 465.9, 1170.6, 0.40, 28.6, 18.3
   1.50, 150.0, 1620.6, 2029.3, 0.80, 1161.4, 2125.7, 0.55, 411.9, 402.3

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th13_1, A, 2.80, 2.80
   th13_1, B, 2.71, 2.71
   th13_1, C, 2.65, 2.65
   sky130_fd_sc_hd__or3_1, A, 1.78, 1.77
   sky130_fd_sc_hd__or3_1, B, 1.77, 1.77
   sky130_fd_sc_hd__or3_1, C, 1.51, 1.51

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th13_1, 2.8389, 0.1276, 2.8287, 0.1220
   sky130_fd_sc_hd__or3_1, 0.0172, 0.0145, 0.0070, 0.0094

The slowest rise and fall of each input of sky130_fd_sc_hd__or3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th13_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or3_1, A cell_rise, 202.7, 208.1, 0.974, yes
   sky130_fd_sc_hd__or3_1, A cell_fall, 747.7, 889.5, 0.841, no
   sky130_fd_sc_hd__or3_1, B cell_rise, 196.3, 203.9, 0.963, yes
   sky130_fd_sc_hd__or3_1, B cell_fall, 714.6, 840.4, 0.850, yes
   sky130_fd_sc_hd__or3_1, C cell_rise, 190.2, 200.6, 0.948, yes
   sky130_fd_sc_hd__or3_1, C cell_fall, 658.3, 763.3, 0.862, yes
   th13_1, A cell_rise, 184.8, 184.5, 1.001, yes
   th13_1, A rise_transition, 76.7, 77.26, 0.993, yes
   th13_1, A rise_power, 7.296, 7.317, 0.997, yes
   th13_1, A cell_fall, 251.3, 250.3, 1.004, yes
   th13_1, A fall_transition, 72.85, 72.68, 1.002, yes
   th13_1, A fall_power, 15.12, 15.11, 1.001, yes
   th13_1, A rise_capacitance, 2.798, 2.773, 1.009, yes
   th13_1, A fall_capacitance, 2.798, 2.779, 1.007, yes
   th13_1, B cell_rise, 202.9, 202.6, 1.002, yes
   th13_1, B rise_transition, 77.99, 78.53, 0.993, yes
   th13_1, B rise_power, 9.139, 9.146, 0.999, yes
   th13_1, B cell_fall, 285.5, 284.1, 1.005, yes
   th13_1, B fall_transition, 72.84, 72.59, 1.003, yes
   th13_1, B fall_power, 16.67, 16.65, 1.001, yes
   th13_1, B rise_capacitance, 2.715, 2.692, 1.008, yes
   th13_1, B fall_capacitance, 2.715, 2.691, 1.009, yes
   th13_1, C cell_rise, 215.3, 214.9, 1.002, yes
   th13_1, C rise_transition, 80.6, 81.19, 0.993, yes
   th13_1, C rise_power, 10.64, 10.66, 0.999, yes
   th13_1, C cell_fall, 298.2, 296.6, 1.005, yes
   th13_1, C fall_transition, 72.83, 72.67, 1.002, yes
   th13_1, C fall_power, 18.25, 18.24, 1.001, yes
   th13_1, C rise_capacitance, 2.647, 2.615, 1.012, yes
   th13_1, C fall_capacitance, 2.648, 2.619, 1.011, yes
   th13_1, leakage !A&!B&!C, 2.839, 2.839, 1.000, yes
   th13_1, leakage A&B&C, 0.1276, 0.1276, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th13_1, cycle at 0.01 ns, 27.5, 25.8, 1.064, yes
   th13_1, cycle at 1.5 ns, 27.9, 27.3, 1.023, yes
   sky130_fd_sc_hd__or3_1, cycle at 0.01 ns, 18.9, 17.5, 1.081, yes
   sky130_fd_sc_hd__or3_1, cycle at 1.5 ns, 18.3, 17.1, 1.073, yes

th33_1 against sky130_fd_sc_hd__and3_1
--------------------------------------

th33_1 is set beside sky130_fd_sc_hd__and3_1, the combinational gate with the same set function. The kit has no C-element, and the AND of three is what a user would place for the same DATA function without the hold networks, so the figures show what the hysteresis costs. th33_1 holds its output between DATA and NULL and sky130_fd_sc_hd__and3_1 does not, so th33_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 279.8 ps (A with B and C) against 184.7 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.51 times), and its slowest NULL arc 308.7 ps against 216.4 ps for the slowest fall. A cycle takes 67.3 fJ against 38.2 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 460.5 ps (B with A and C) against 310.8 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.48 times), and its slowest NULL arc 459.8 ps against 330.2 ps for the slowest fall. A cycle takes 54.8 fJ against 30.7 fJ. The pfets of th33_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__and3_1 sky130_fd_pr__pfet_01v8_hvt.

th33_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 279.8, 181.2, 108.0, 78.0, 15.14, 7.48
   B, "A, C", 278.8, 184.1, 109.1, 78.0, 14.51, 7.11
   C, "A, B", 272.8, 184.7, 108.0, 78.0, 13.35, 7.60

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 280.9, 185.3, 93.8, 45.5, 34.54, 12.46
   B, "A, C", 303.4, 199.6, 94.4, 46.5, 36.36, 14.42
   C, "A, B", 308.7, 216.4, 94.1, 47.6, 37.99, 15.72

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 279.8, 184.7, 1.51, 308.7, 216.4, 1.43, 67.3, 38.2
   0.01, 0.5, 217.6, 119.5, 1.82, 246.5, 147.4, 1.67, 53.9, 23.8
   0.01, 150.0, 1042.4, 1237.0, 0.84, 764.6, 653.1, 1.17, 540.6, 506.0
   1.50, 0.5, 512.2, 281.7, 1.82, 530.6, 669.0, 0.79, 57.6, 23.7
   1.50, 150.0, 1362.7, 1421.3, 0.96, 1101.5, 1221.8, 0.90, 541.8, 509.4

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 3.87, 3.97
   th33_1, B, 4.30, 4.30
   th33_1, C, 4.58, 4.54
   sky130_fd_sc_hd__and3_1, A, 1.16, 1.20
   sky130_fd_sc_hd__and3_1, B, 1.25, 1.25
   sky130_fd_sc_hd__and3_1, C, 1.45, 1.42

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 0.5290, 0.0351, 0.5127, 0.0172
   sky130_fd_sc_hd__and3_1, 0.0092, 0.0253, 0.0027, 0.0124

The slowest rise and fall of each input of sky130_fd_sc_hd__and3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th33_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__and3_1, A cell_rise, 181.2, 168.8, 1.073, yes
   sky130_fd_sc_hd__and3_1, A cell_fall, 185.3, 174.1, 1.064, yes
   sky130_fd_sc_hd__and3_1, B cell_rise, 184.1, 173.5, 1.061, yes
   sky130_fd_sc_hd__and3_1, B cell_fall, 199.6, 194.5, 1.026, yes
   sky130_fd_sc_hd__and3_1, C cell_rise, 184.7, 176.2, 1.048, yes
   sky130_fd_sc_hd__and3_1, C cell_fall, 216.4, 209.9, 1.031, yes
   th33_1, A cell_rise, 279.8, 279.2, 1.002, yes
   th33_1, A rise_transition, 108, 108.8, 0.993, yes
   th33_1, A rise_power, 15.14, 15.23, 0.994, yes
   th33_1, A cell_fall, 280.9, 280.1, 1.003, yes
   th33_1, A fall_transition, 93.78, 93.26, 1.006, yes
   th33_1, A fall_power, 34.54, 34.55, 1.000, yes
   th33_1, A rise_capacitance, 3.874, 3.825, 1.013, yes
   th33_1, A fall_capacitance, 3.973, 3.98, 0.998, yes
   th33_1, B cell_rise, 278.8, 278.8, 1.000, yes
   th33_1, B rise_transition, 109.1, 109.9, 0.992, yes
   th33_1, B rise_power, 14.51, 14.59, 0.994, yes
   th33_1, B cell_fall, 303.4, 302.6, 1.003, yes
   th33_1, B fall_transition, 94.43, 93.91, 1.006, yes
   th33_1, B fall_power, 36.36, 36.38, 1.000, yes
   th33_1, B rise_capacitance, 4.302, 4.24, 1.015, yes
   th33_1, B fall_capacitance, 4.303, 4.356, 0.988, yes
   th33_1, C cell_rise, 272.8, 272.2, 1.002, yes
   th33_1, C rise_transition, 108, 108.6, 0.994, yes
   th33_1, C rise_power, 13.35, 13.42, 0.995, yes
   th33_1, C cell_fall, 308.7, 307.4, 1.004, yes
   th33_1, C fall_transition, 94.11, 93.63, 1.005, yes
   th33_1, C fall_power, 37.99, 37.99, 1.000, yes
   th33_1, C rise_capacitance, 4.578, 4.417, 1.036, yes
   th33_1, C fall_capacitance, 4.543, 4.548, 0.999, yes
   th33_1, leakage !A&!B&!C, 0.529, 0.529, 1.000, yes
   th33_1, leakage A&B&C, 0.03513, 0.03513, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 54.6, 52.3, 1.045, yes
   th33_1, cycle at 1.5 ns, 55.8, 56.0, 0.996, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 20.0, 22.1, 0.902, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 23.4, 22.1, 1.060, yes

th33_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 457.4, 293.2, 165.5, 115.3, 12.64, 6.26
   B, "A, C", 460.5, 303.0, 167.2, 115.3, 12.08, 5.94
   C, "A, B", 454.3, 310.8, 165.3, 115.3, 11.14, 6.34

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 419.4, 282.6, 137.2, 70.9, 27.84, 10.02
   B, "A, C", 448.5, 304.1, 137.9, 72.1, 29.21, 11.49
   C, "A, B", 459.8, 330.2, 137.6, 73.7, 30.69, 12.49

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 460.5, 310.8, 1.48, 459.8, 330.2, 1.39, 54.8, 30.7
   0.01, 0.5, 374.6, 214.6, 1.75, 376.2, 242.6, 1.55, 43.9, 19.1
   0.01, 150.0, 1469.0, 1770.9, 0.83, 1140.4, 1022.7, 1.12, 428.6, 402.7
   1.50, 0.5, 835.6, 571.4, 1.46, 671.4, 924.9, 0.73, 43.6, 18.1
   1.50, 150.0, 1955.6, 2149.7, 0.91, 1490.9, 1732.5, 0.86, 427.3, 402.1

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 3.88, 3.97
   th33_1, B, 4.30, 4.30
   th33_1, C, 4.55, 4.52
   sky130_fd_sc_hd__and3_1, A, 1.14, 1.18
   sky130_fd_sc_hd__and3_1, B, 1.24, 1.23
   sky130_fd_sc_hd__and3_1, C, 1.41, 1.38

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 2.8411, 0.3835, 2.8283, 0.3695
   sky130_fd_sc_hd__and3_1, 0.0106, 0.0228, 0.0054, 0.0125

The slowest rise and fall of each input of sky130_fd_sc_hd__and3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th33_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__and3_1, A cell_rise, 293.2, 316.2, 0.927, yes
   sky130_fd_sc_hd__and3_1, A cell_fall, 282.6, 326.9, 0.865, yes
   sky130_fd_sc_hd__and3_1, B cell_rise, 303, 330, 0.918, yes
   sky130_fd_sc_hd__and3_1, B cell_fall, 304.1, 367.6, 0.827, no
   sky130_fd_sc_hd__and3_1, C cell_rise, 310.8, 343.7, 0.904, yes
   sky130_fd_sc_hd__and3_1, C cell_fall, 330.2, 396.1, 0.834, no
   th33_1, A cell_rise, 457.4, 456.1, 1.003, yes
   th33_1, A rise_transition, 165.5, 166, 0.997, yes
   th33_1, A rise_power, 12.64, 12.64, 1.000, yes
   th33_1, A cell_fall, 419.4, 417.6, 1.004, yes
   th33_1, A fall_transition, 137.2, 137.4, 0.999, yes
   th33_1, A fall_power, 27.84, 27.81, 1.001, yes
   th33_1, A rise_capacitance, 3.878, 3.836, 1.011, yes
   th33_1, A fall_capacitance, 3.97, 3.943, 1.007, yes
   th33_1, B cell_rise, 460.5, 460.1, 1.001, yes
   th33_1, B rise_transition, 167.2, 168, 0.995, yes
   th33_1, B rise_power, 12.08, 12.11, 0.998, yes
   th33_1, B cell_fall, 448.5, 446.8, 1.004, yes
   th33_1, B fall_transition, 137.9, 137.9, 1.000, yes
   th33_1, B fall_power, 29.21, 29.15, 1.002, yes
   th33_1, B rise_capacitance, 4.3, 4.246, 1.013, yes
   th33_1, B fall_capacitance, 4.301, 4.313, 0.997, yes
   th33_1, C cell_rise, 454.3, 453.1, 1.003, yes
   th33_1, C rise_transition, 165.3, 165.8, 0.997, yes
   th33_1, C rise_power, 11.14, 11.18, 0.997, yes
   th33_1, C cell_fall, 459.8, 457.6, 1.005, yes
   th33_1, C fall_transition, 137.6, 137.7, 0.999, yes
   th33_1, C fall_power, 30.69, 30.64, 1.002, yes
   th33_1, C rise_capacitance, 4.55, 4.407, 1.032, yes
   th33_1, C fall_capacitance, 4.516, 4.481, 1.008, yes
   th33_1, leakage !A&!B&!C, 2.841, 2.841, 1.000, yes
   th33_1, leakage A&B&C, 0.3835, 0.3835, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 44.6, 42.6, 1.046, yes
   th33_1, cycle at 1.5 ns, 43.3, 42.4, 1.021, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 18.7, 17.8, 1.049, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 18.1, 16.8, 1.080, yes
