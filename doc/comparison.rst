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

This page was written by ``make comparison OUT=build/views`` (tools/comparison.tcl) from the runs of the tree of commit 2d20055.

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

   th23_1, tt, 296.1, 188.0, 1.57, 281.1, 407.7, 0.69
   th23_1, ss, 489.7, 298.7, 1.64, 401.9, 687.9, 0.58
   th12_1, tt, 135.3, 130.7, 1.03, 150.1, 276.7, 0.54
   th12_1, ss, 194.4, 188.9, 1.03, 204.7, 456.9, 0.45
   th13_1, tt, 146.9, 139.2, 1.06, 211.2, 431.8, 0.49
   th13_1, ss, 215.3, 202.7, 1.06, 298.2, 747.7, 0.40
   th33_1, tt, 300.4, 184.7, 1.63, 259.4, 216.4, 1.20
   th33_1, ss, 502.5, 310.8, 1.62, 369.1, 330.2, 1.12

The cycle energy at the same point in fJ, and the largest input capacitance, rise or fall, in fF with its pin.

.. csv-table::
   :header: "drawn cell", "corner", "cycle", "kit cycle", "largest input", "kit largest input"

   th23_1, tt, 74.0, 43.8, 6.86 (C), 2.88 (C)
   th23_1, ss, 60.1, 35.3, 6.83 (B), 2.82 (C)
   th12_1, tt, 43.8, 36.1, 2.72 (A), 1.62 (A)
   th12_1, ss, 35.5, 29.0, 2.69 (A), 1.57 (A)
   th13_1, tt, 47.5, 37.9, 2.83 (A), 1.83 (A)
   th13_1, ss, 38.5, 30.6, 2.80 (A), 1.78 (A)
   th33_1, tt, 66.5, 38.2, 4.50 (C), 1.45 (C)
   th33_1, ss, 54.0, 30.7, 4.47 (C), 1.41 (C)

Leakage in nW from VPWR at the operating point with every input low and with every input high, at gmin 1e-15 S (the tables of each corner give it at the default gmin too).

.. csv-table::
   :header: "drawn cell", "corner", "all low", "all high", "kit all low", "kit all high"

   th23_1, tt, 0.5127, 0.0105, 0.0027, 0.0124
   th23_1, ss, 2.8301, 0.3184, 0.0072, 0.0129
   th12_1, tt, 0.5128, 0.0074, 0.0028, 0.0043
   th12_1, ss, 2.8269, 0.2267, 0.0055, 0.0093
   th13_1, tt, 0.5128, 0.0047, 0.0029, 0.0043
   th13_1, ss, 2.8287, 0.1220, 0.0070, 0.0094
   th33_1, tt, 0.5127, 0.0200, 0.0027, 0.0124
   th33_1, ss, 2.8283, 0.7142, 0.0054, 0.0125

th23_1 against sky130_fd_sc_hd__maj3_1
--------------------------------------

th23_1 is set beside sky130_fd_sc_hd__maj3_1, the kit gate that a user would otherwise pick for a majority of three. th23_1 holds its output between DATA and NULL and sky130_fd_sc_hd__maj3_1 does not, so th23_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 296.1 ps (B with C) against 188.0 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.57 times), and its slowest NULL arc 281.1 ps against 407.7 ps for the slowest fall. A cycle takes 74.0 fJ against 43.8 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 489.7 ps (B with C) against 298.7 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.64 times), and its slowest NULL arc 401.9 ps against 687.9 ps for the slowest fall. A cycle takes 60.1 fJ against 35.3 fJ. The pfets of th23_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__maj3_1 sky130_fd_pr__pfet_01v8_hvt.

th23_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 261.6, 181.5, 93.9, 76.0, 19.21, 7.41
   A, B, 254.6, 181.3, 95.7, 78.0, 17.82, 6.72
   B, C, 296.1, 188.0, 95.2, 79.9, 19.90, 7.25
   B, A, 246.8, 184.9, 95.5, 77.9, 12.13, 8.02
   C, B, 283.8, 180.1, 95.2, 79.8, 17.54, 5.66
   C, A, 256.8, 187.6, 93.9, 76.0, 13.57, 7.69

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 253.2, 368.5, 72.3, 80.7, 33.10, 19.88
   A, B, 253.3, 401.4, 72.3, 77.7, 33.10, 20.92
   B, C, 279.1, 362.0, 72.3, 79.9, 39.47, 18.62
   B, A, 278.6, 327.8, 72.3, 82.5, 39.45, 17.52
   C, B, 281.1, 407.7, 72.3, 77.7, 39.55, 21.43
   C, A, 281.0, 328.9, 72.3, 82.5, 39.56, 18.78

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 296.1, 188.0, 1.57, 281.1, 407.7, 0.69, 74.0, 43.8
   0.01, 0.5, 231.6, 115.6, 2.00, 229.9, 338.4, 0.68, 60.0, 29.7
   0.01, 150.0, 1043.4, 1231.2, 0.85, 676.2, 912.1, 0.74, 548.7, 512.6
   1.50, 0.5, 580.5, 325.7, 1.78, 518.8, 893.4, 0.58, 62.0, 29.0
   1.50, 150.0, 1408.1, 1457.1, 0.97, 999.9, 1503.7, 0.66, 548.6, 514.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 4.39, 4.56
   th23_1, B, 6.86, 6.85
   th23_1, C, 6.86, 6.80
   sky130_fd_sc_hd__maj3_1, A, 2.71, 2.68
   sky130_fd_sc_hd__maj3_1, B, 2.03, 2.12
   sky130_fd_sc_hd__maj3_1, C, 2.88, 2.88

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 0.5323, 0.0218, 0.5127, 0.0105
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
   th23_1, A cell_rise, 261.6, 261.2, 1.002, yes
   th23_1, A rise_transition, 93.92, 94.62, 0.993, yes
   th23_1, A rise_power, 19.21, 19.2, 1.000, yes
   th23_1, A cell_fall, 253.3, 252.9, 1.001, yes
   th23_1, A fall_transition, 72.32, 72.34, 1.000, yes
   th23_1, A fall_power, 33.1, 33.11, 1.000, yes
   th23_1, A rise_capacitance, 4.393, 4.338, 1.013, yes
   th23_1, A fall_capacitance, 4.556, 4.564, 0.998, yes
   th23_1, B cell_rise, 296.1, 295.6, 1.002, yes
   th23_1, B rise_transition, 95.16, 95.99, 0.991, yes
   th23_1, B rise_power, 19.9, 19.91, 1.000, yes
   th23_1, B cell_fall, 279.1, 278.6, 1.002, yes
   th23_1, B fall_transition, 72.28, 72.32, 0.999, yes
   th23_1, B fall_power, 39.47, 39.47, 1.000, yes
   th23_1, B rise_capacitance, 6.859, 6.674, 1.028, yes
   th23_1, B fall_capacitance, 6.85, 6.861, 0.998, yes
   th23_1, C cell_rise, 283.8, 283.3, 1.002, yes
   th23_1, C rise_transition, 95.19, 95.76, 0.994, yes
   th23_1, C rise_power, 17.54, 17.56, 0.999, yes
   th23_1, C cell_fall, 281.1, 280.3, 1.003, yes
   th23_1, C fall_transition, 72.26, 72.2, 1.001, yes
   th23_1, C fall_power, 39.55, 39.54, 1.000, yes
   th23_1, C rise_capacitance, 6.859, 6.668, 1.029, yes
   th23_1, C fall_capacitance, 6.804, 6.808, 1.000, yes
   th23_1, leakage !A&!B&!C, 0.5323, 0.5323, 1.000, yes
   th23_1, leakage A&B&C, 0.02177, 0.02177, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 62.7, 58.4, 1.074, yes
   th23_1, cycle at 1.5 ns, 62.6, 60.4, 1.037, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 26.6, 28.1, 0.948, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 28.5, 27.4, 1.043, yes

th23_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 422.6, 293.3, 137.4, 111.0, 15.88, 6.28
   A, B, 406.5, 293.4, 141.2, 115.0, 14.78, 5.74
   B, C, 489.7, 298.7, 140.0, 118.9, 16.79, 6.11
   B, A, 397.0, 292.0, 140.4, 114.8, 10.25, 6.70
   C, B, 472.7, 290.6, 140.1, 118.7, 14.90, 4.91
   C, A, 419.6, 297.6, 137.3, 111.0, 11.42, 6.47

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 361.1, 621.3, 104.9, 128.1, 26.60, 15.85
   A, B, 361.1, 675.4, 104.9, 121.7, 26.60, 16.65
   B, C, 397.8, 609.6, 104.8, 126.9, 31.78, 15.06
   B, A, 397.2, 553.2, 104.8, 132.6, 31.75, 14.20
   C, B, 401.9, 687.9, 104.8, 121.7, 31.85, 17.21
   C, A, 401.7, 555.9, 104.8, 132.7, 31.84, 15.09

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 489.7, 298.7, 1.64, 401.9, 687.9, 0.58, 60.1, 35.3
   0.01, 0.5, 405.1, 201.8, 2.01, 334.4, 589.9, 0.57, 48.7, 23.9
   0.01, 150.0, 1468.7, 1755.2, 0.84, 998.2, 1477.7, 0.68, 435.0, 407.7
   1.50, 0.5, 938.3, 621.6, 1.51, 632.6, 1240.9, 0.51, 47.7, 22.5
   1.50, 150.0, 2015.3, 2187.2, 0.92, 1330.0, 2132.4, 0.62, 433.1, 406.6

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 4.40, 4.55
   th23_1, B, 6.83, 6.82
   th23_1, C, 6.80, 6.75
   sky130_fd_sc_hd__maj3_1, A, 2.63, 2.60
   sky130_fd_sc_hd__maj3_1, B, 2.00, 2.09
   sky130_fd_sc_hd__maj3_1, C, 2.82, 2.82

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 2.8455, 0.3271, 2.8301, 0.3184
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
   th23_1, A cell_rise, 422.6, 421.4, 1.003, yes
   th23_1, A rise_transition, 137.4, 138.3, 0.993, yes
   th23_1, A rise_power, 15.88, 15.89, 0.999, yes
   th23_1, A cell_fall, 361.1, 360.1, 1.003, yes
   th23_1, A fall_transition, 104.9, 105.1, 0.998, yes
   th23_1, A fall_power, 26.6, 26.57, 1.001, yes
   th23_1, A rise_capacitance, 4.403, 4.355, 1.011, yes
   th23_1, A fall_capacitance, 4.554, 4.521, 1.007, yes
   th23_1, B cell_rise, 489.7, 488.3, 1.003, yes
   th23_1, B rise_transition, 140, 141.1, 0.992, yes
   th23_1, B rise_power, 16.79, 16.85, 0.996, yes
   th23_1, B cell_fall, 397.8, 396.8, 1.003, yes
   th23_1, B fall_transition, 104.8, 105.2, 0.997, yes
   th23_1, B fall_power, 31.78, 31.71, 1.002, yes
   th23_1, B rise_capacitance, 6.829, 6.662, 1.025, yes
   th23_1, B fall_capacitance, 6.821, 6.77, 1.008, yes
   th23_1, C cell_rise, 472.7, 471.8, 1.002, yes
   th23_1, C rise_transition, 140.1, 141.3, 0.992, yes
   th23_1, C rise_power, 14.9, 14.97, 0.995, yes
   th23_1, C cell_fall, 401.9, 400.5, 1.004, yes
   th23_1, C fall_transition, 104.8, 105.2, 0.996, yes
   th23_1, C fall_power, 31.85, 31.79, 1.002, yes
   th23_1, C rise_capacitance, 6.803, 6.636, 1.025, yes
   th23_1, C fall_capacitance, 6.751, 6.693, 1.009, yes
   th23_1, leakage !A&!B&!C, 2.845, 2.845, 1.000, yes
   th23_1, leakage A&B&C, 0.3271, 0.3271, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 51.0, 47.5, 1.074, yes
   th23_1, cycle at 1.5 ns, 49.1, 46.4, 1.058, yes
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

th33_1 is set beside sky130_fd_sc_hd__and3_1, the combinational gate with the same set function. The kit has no C-element, and the AND of three is what a user would place for the same DATA function without the hold networks, so the figures show what the hysteresis costs. th33_1 holds its output between DATA and NULL and sky130_fd_sc_hd__and3_1 does not, so th33_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 300.4 ps (A with B and C) against 184.7 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.63 times), and its slowest NULL arc 259.4 ps against 216.4 ps for the slowest fall. A cycle takes 66.5 fJ against 38.2 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 502.5 ps (A with B and C) against 310.8 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.62 times), and its slowest NULL arc 369.1 ps against 330.2 ps for the slowest fall. A cycle takes 54.0 fJ against 30.7 fJ. The pfets of th33_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__and3_1 sky130_fd_pr__pfet_01v8_hvt.

th33_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 300.4, 181.2, 103.3, 78.0, 16.81, 7.48
   B, "A, C", 297.8, 184.1, 104.0, 78.0, 16.09, 7.11
   C, "A, B", 291.1, 184.7, 103.1, 78.0, 14.92, 7.60

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 231.0, 185.3, 68.2, 45.5, 30.54, 12.46
   B, "A, C", 253.2, 199.6, 68.4, 46.5, 31.67, 14.42
   C, "A, B", 259.4, 216.4, 68.2, 47.6, 32.89, 15.72

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 300.4, 184.7, 1.63, 259.4, 216.4, 1.20, 66.5, 38.2
   0.01, 0.5, 236.8, 119.5, 1.98, 207.9, 147.4, 1.41, 52.9, 23.8
   0.01, 150.0, 1064.6, 1237.0, 0.86, 647.9, 653.1, 0.99, 541.3, 506.0
   1.50, 0.5, 557.8, 281.7, 1.98, 477.8, 669.0, 0.71, 55.6, 23.7
   1.50, 150.0, 1403.3, 1421.3, 0.99, 953.8, 1221.8, 0.78, 541.8, 509.4

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 4.35, 4.47
   th33_1, B, 4.39, 4.40
   th33_1, C, 4.50, 4.47
   sky130_fd_sc_hd__and3_1, A, 1.16, 1.20
   sky130_fd_sc_hd__and3_1, B, 1.25, 1.25
   sky130_fd_sc_hd__and3_1, C, 1.45, 1.42

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 0.5290, 0.0311, 0.5127, 0.0200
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
   th33_1, A cell_rise, 300.4, 299.8, 1.002, yes
   th33_1, A rise_transition, 103.3, 104, 0.993, yes
   th33_1, A rise_power, 16.81, 16.91, 0.994, yes
   th33_1, A cell_fall, 231, 230.8, 1.001, yes
   th33_1, A fall_transition, 68.23, 68.16, 1.001, yes
   th33_1, A fall_power, 30.54, 30.55, 1.000, yes
   th33_1, A rise_capacitance, 4.346, 4.289, 1.013, yes
   th33_1, A fall_capacitance, 4.466, 4.474, 0.998, yes
   th33_1, B cell_rise, 297.8, 297.7, 1.000, yes
   th33_1, B rise_transition, 104, 104.7, 0.993, yes
   th33_1, B rise_power, 16.09, 16.21, 0.993, yes
   th33_1, B cell_fall, 253.2, 253, 1.001, yes
   th33_1, B fall_transition, 68.42, 68.41, 1.000, yes
   th33_1, B fall_power, 31.67, 31.68, 1.000, yes
   th33_1, B rise_capacitance, 4.394, 4.327, 1.016, yes
   th33_1, B fall_capacitance, 4.398, 4.451, 0.988, yes
   th33_1, C cell_rise, 291.1, 290.5, 1.002, yes
   th33_1, C rise_transition, 103.1, 103.7, 0.994, yes
   th33_1, C rise_power, 14.92, 15.05, 0.992, yes
   th33_1, C cell_fall, 259.4, 258.6, 1.003, yes
   th33_1, C fall_transition, 68.16, 68.23, 0.999, yes
   th33_1, C fall_power, 32.89, 32.89, 1.000, yes
   th33_1, C rise_capacitance, 4.502, 4.358, 1.033, yes
   th33_1, C fall_capacitance, 4.467, 4.471, 0.999, yes
   th33_1, leakage !A&!B&!C, 0.529, 0.529, 1.000, yes
   th33_1, leakage A&B&C, 0.03108, 0.03108, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 55.3, 51.3, 1.079, yes
   th33_1, cycle at 1.5 ns, 55.8, 54.0, 1.034, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 20.0, 22.1, 0.902, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 23.4, 22.1, 1.060, yes

th33_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 502.5, 293.2, 158.2, 115.3, 14.09, 6.26
   B, "A, C", 502.2, 303.0, 158.9, 115.3, 13.45, 5.94
   C, "A, B", 494.5, 310.8, 157.4, 115.3, 12.50, 6.34

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 328.1, 282.6, 99.0, 70.9, 24.49, 10.02
   B, "A, C", 356.6, 304.1, 99.1, 72.1, 25.30, 11.49
   C, "A, B", 369.1, 330.2, 98.9, 73.7, 26.45, 12.49

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 502.5, 310.8, 1.62, 369.1, 330.2, 1.12, 54.0, 30.7
   0.01, 0.5, 417.6, 214.6, 1.95, 302.1, 242.6, 1.25, 43.0, 19.1
   0.01, 150.0, 1515.0, 1770.9, 0.86, 956.9, 1022.7, 0.94, 428.9, 402.7
   1.50, 0.5, 905.0, 571.4, 1.58, 576.0, 924.9, 0.62, 42.2, 18.1
   1.50, 150.0, 2018.3, 2149.7, 0.94, 1266.5, 1732.5, 0.73, 427.4, 402.1

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 4.35, 4.46
   th33_1, B, 4.39, 4.40
   th33_1, C, 4.47, 4.44
   sky130_fd_sc_hd__and3_1, A, 1.14, 1.18
   sky130_fd_sc_hd__and3_1, B, 1.24, 1.23
   sky130_fd_sc_hd__and3_1, C, 1.41, 1.38

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 2.8411, 0.7226, 2.8283, 0.7142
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
   th33_1, A cell_rise, 502.5, 501, 1.003, yes
   th33_1, A rise_transition, 158.2, 158.8, 0.996, yes
   th33_1, A rise_power, 14.09, 14.09, 1.000, yes
   th33_1, A cell_fall, 328.1, 327.3, 1.002, yes
   th33_1, A fall_transition, 98.98, 99.16, 0.998, yes
   th33_1, A fall_power, 24.49, 24.46, 1.001, yes
   th33_1, A rise_capacitance, 4.352, 4.302, 1.012, yes
   th33_1, A fall_capacitance, 4.464, 4.432, 1.007, yes
   th33_1, B cell_rise, 502.2, 501.7, 1.001, yes
   th33_1, B rise_transition, 158.9, 159.6, 0.996, yes
   th33_1, B rise_power, 13.45, 13.49, 0.997, yes
   th33_1, B cell_fall, 356.6, 355.8, 1.002, yes
   th33_1, B fall_transition, 99.12, 99.27, 0.998, yes
   th33_1, B fall_power, 25.3, 25.28, 1.001, yes
   th33_1, B rise_capacitance, 4.392, 4.334, 1.013, yes
   th33_1, B fall_capacitance, 4.396, 4.407, 0.997, yes
   th33_1, C cell_rise, 494.5, 493.2, 1.002, yes
   th33_1, C rise_transition, 157.4, 158.2, 0.995, yes
   th33_1, C rise_power, 12.5, 12.54, 0.996, yes
   th33_1, C cell_fall, 369.1, 367.7, 1.004, yes
   th33_1, C fall_transition, 98.9, 99.03, 0.999, yes
   th33_1, C fall_power, 26.45, 26.43, 1.001, yes
   th33_1, C rise_capacitance, 4.472, 4.346, 1.029, yes
   th33_1, C fall_capacitance, 4.439, 4.404, 1.008, yes
   th33_1, leakage !A&!B&!C, 2.841, 2.841, 1.000, yes
   th33_1, leakage A&B&C, 0.7226, 0.7226, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 44.9, 41.7, 1.077, yes
   th33_1, cycle at 1.5 ns, 43.4, 40.9, 1.060, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 18.7, 17.8, 1.049, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 18.1, 16.8, 1.080, yes
