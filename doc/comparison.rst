Kit comparison
==============

Each drawn cell below is set beside a cell of the kit's sky130_fd_sc_hd library that computes its set function, and the two are simulated together at each corner. Both netlists are extracted by ``signoff extract`` from their layouts, the drawn cell from the views under test and the kit cell from the kit's own layout. The figures are a report and not a limit.

.. csv-table::
   :header: "drawn cell", "kit cell", "set function", "hold networks"

   th23_1, sky130_fd_sc_hd__maj3_1, ``A*B+A*C+B*C``, yes
   th12_1, sky130_fd_sc_hd__or2_1, ``A+B``, none
   th13_1, sky130_fd_sc_hd__or3_1, ``A+B+C``, none
   th33_1, sky130_fd_sc_hd__and3_1, ``A*B*C``, yes

One ngspice deck for each pair and corner holds both cells, each with its own supply, inputs and load, and both start with every input low. Each cell runs one cycle for every input and every side state that lets the input complete the function, with every edge at the point's input slew (20 % to 80 %) and each step as long as the characteriser's settle time. A cycle of a drawn cell with hold networks raises the side state and then the input (the DATA arc), lowers the side state while Z holds, and lowers the input last (the NULL arc). A cycle of a kit cell raises the side state and the input (rise), lowers the input (fall) and then the side state. The run fails unless Z ends every step within 2 % of VDD of its rail and starts every measured arc within 10 % of the other rail.

th12_1 and th13_1 have no hold networks, because each input sets the gate alone. The side state of every DATA arc is then empty, and a cycle has no hold step. The input rises with every other input low (the DATA arc, Z rising) and falls again (the NULL arc, Z falling as the last input falls).

Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The energy of an arc is the supply's energy over its step, less the energy that the supply delivers into the load on a rising output (C VDD times the output's swing in the step), so it is the cell's internal energy with its leakage over the step. The cycle energy is the supply's energy over a whole cycle with the load included, averaged over the cycles of the run. Input capacitance is the charge of the input's source over its swing, with the other inputs low. Where the input sets the cell alone, the output switches during that swing, and the charge includes the output's coupling back to the input. Leakage is the supply's power at the operating point.

The second method holds the kit cell's slowest rise and fall of each input at 0.1 ns and 5 fF against the kit's own Liberty for the corner, and every figure of the drawn cell at that point against the project's Liberty, within 15 %. The load term of the cycle energy is checked by hand at the corners of the grid. A figure outside its bound fails ``make comparison`` after the page is written, and the page shows the row.

This page was written by ``make comparison OUT=build/compC`` (tools/comparison.tcl) from the runs of the working tree of this change.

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

   th23_1, tt, 293.2, 188.4, 1.56, 322.5, 407.2, 0.79
   th23_1, ss, 480.7, 298.6, 1.61, 482.4, 687.4, 0.70
   th12_1, tt, 135.5, 130.9, 1.03, 150.4, 276.5, 0.54
   th12_1, ss, 194.8, 189.2, 1.03, 204.6, 456.5, 0.45
   th13_1, tt, 147.7, 139.4, 1.06, 211.2, 431.5, 0.49
   th13_1, ss, 215.5, 203.0, 1.06, 298.2, 747.2, 0.40
   th33_1, tt, 279.8, 185.5, 1.51, 308.6, 216.1, 1.43
   th33_1, ss, 460.5, 311.0, 1.48, 459.6, 329.7, 1.39

The cycle energy at the same point in fJ, and the largest input capacitance, rise or fall, in fF with its pin.

.. csv-table::
   :header: "drawn cell", "corner", "cycle", "kit cycle", "largest input", "kit largest input"

   th23_1, tt, 80.6, 43.9, 7.17 (C), 2.88 (C)
   th23_1, ss, 65.9, 35.2, 7.13 (C), 2.83 (C)
   th12_1, tt, 43.8, 35.9, 2.70 (A), 1.60 (A)
   th12_1, ss, 35.6, 29.0, 2.67 (A), 1.56 (A)
   th13_1, tt, 47.5, 37.8, 2.81 (A), 1.81 (A)
   th13_1, ss, 38.6, 30.6, 2.78 (A), 1.77 (A)
   th33_1, tt, 67.4, 38.4, 4.57 (C), 1.44 (C)
   th33_1, ss, 54.7, 30.6, 4.55 (C), 1.41 (C)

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

th23_1 is set beside sky130_fd_sc_hd__maj3_1, the kit gate that a user would otherwise pick for a majority of three. th23_1 holds its output between DATA and NULL and sky130_fd_sc_hd__maj3_1 does not, so th23_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 293.2 ps (B with C) against 188.4 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.56 times), and its slowest NULL arc 322.5 ps against 407.2 ps for the slowest fall. A cycle takes 80.6 fJ against 43.9 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 480.7 ps (B with C) against 298.6 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.61 times), and its slowest NULL arc 482.4 ps against 687.4 ps for the slowest fall. A cycle takes 65.9 fJ against 35.2 fJ. The pfets of th23_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__maj3_1 sky130_fd_pr__pfet_01v8_hvt.

th23_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 254.5, 182.3, 99.4, 77.8, 18.78, 7.61
   A, B, 241.5, 182.1, 100.1, 79.8, 16.59, 6.90
   B, C, 293.2, 188.4, 100.5, 81.0, 19.69, 7.36
   B, A, 239.8, 185.4, 100.5, 79.4, 11.48, 8.12
   C, B, 279.4, 180.7, 99.7, 81.7, 17.66, 5.86
   C, A, 252.4, 188.0, 99.5, 77.0, 13.74, 7.83

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 286.6, 368.3, 97.3, 82.4, 39.63, 19.85
   A, B, 286.4, 401.1, 97.3, 79.4, 39.62, 20.91
   B, C, 322.5, 361.6, 100.6, 81.6, 44.82, 18.62
   B, A, 321.9, 327.5, 100.6, 84.0, 44.78, 17.49
   C, B, 319.7, 407.2, 102.7, 79.9, 46.52, 21.45
   C, A, 320.4, 328.8, 103.1, 83.9, 46.66, 18.75

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 293.2, 188.4, 1.56, 322.5, 407.2, 0.79, 80.6, 43.9
   0.01, 0.5, 228.8, 115.5, 1.98, 263.5, 338.4, 0.78, 66.9, 29.8
   0.01, 150.0, 1036.1, 1231.1, 0.84, 844.4, 912.1, 0.93, 554.3, 512.7
   1.50, 0.5, 565.6, 325.6, 1.74, 556.5, 893.0, 0.62, 70.2, 29.0
   1.50, 150.0, 1392.0, 1457.2, 0.96, 1187.4, 1503.8, 0.79, 554.5, 514.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 3.95, 4.08
   th23_1, B, 6.88, 6.84
   th23_1, C, 7.17, 7.13
   sky130_fd_sc_hd__maj3_1, A, 2.67, 2.66
   sky130_fd_sc_hd__maj3_1, B, 2.01, 2.11
   sky130_fd_sc_hd__maj3_1, C, 2.87, 2.88

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 0.5323, 0.0276, 0.5127, 0.0122
   sky130_fd_sc_hd__maj3_1, 0.0158, 0.0253, 0.0027, 0.0124

The slowest rise and fall of each input of sky130_fd_sc_hd__maj3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th23_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__maj3_1, A cell_rise, 182.3, 178.6, 1.021, yes
   sky130_fd_sc_hd__maj3_1, A cell_fall, 401.1, 377, 1.064, yes
   sky130_fd_sc_hd__maj3_1, B cell_rise, 188.4, 176.3, 1.069, yes
   sky130_fd_sc_hd__maj3_1, B cell_fall, 361.6, 357.3, 1.012, yes
   sky130_fd_sc_hd__maj3_1, C cell_rise, 188, 187.3, 1.004, yes
   sky130_fd_sc_hd__maj3_1, C cell_fall, 407.2, 378.5, 1.076, yes
   th23_1, A cell_rise, 254.5, 254, 1.002, yes
   th23_1, A rise_transition, 99.4, 99.09, 1.003, yes
   th23_1, A rise_power, 18.78, 18.67, 1.006, yes
   th23_1, A cell_fall, 286.6, 286.2, 1.002, yes
   th23_1, A fall_transition, 97.33, 97.17, 1.002, yes
   th23_1, A fall_power, 39.63, 39.68, 0.999, yes
   th23_1, A rise_capacitance, 3.955, 3.955, 1.000, yes
   th23_1, A fall_capacitance, 4.083, 4.122, 0.990, yes
   th23_1, B cell_rise, 293.2, 292.5, 1.002, yes
   th23_1, B rise_transition, 100.5, 100.1, 1.004, yes
   th23_1, B rise_power, 19.69, 19.69, 1.000, yes
   th23_1, B cell_fall, 322.5, 322, 1.002, yes
   th23_1, B fall_transition, 100.6, 100.4, 1.002, yes
   th23_1, B fall_power, 44.82, 44.89, 0.999, yes
   th23_1, B rise_capacitance, 6.883, 6.708, 1.026, yes
   th23_1, B fall_capacitance, 6.837, 6.908, 0.990, yes
   th23_1, C cell_rise, 279.4, 278.8, 1.002, yes
   th23_1, C rise_transition, 99.72, 99.92, 0.998, yes
   th23_1, C rise_power, 17.66, 17.51, 1.009, yes
   th23_1, C cell_fall, 320.4, 318.6, 1.006, yes
   th23_1, C fall_transition, 103.1, 102.3, 1.008, yes
   th23_1, C fall_power, 46.66, 46.59, 1.001, yes
   th23_1, C rise_capacitance, 7.174, 7.003, 1.024, yes
   th23_1, C fall_capacitance, 7.129, 7.13, 1.000, yes
   th23_1, leakage !A&!B&!C, 0.5323, 0.5323, 1.000, yes
   th23_1, leakage A&B&C, 0.02762, 0.02762, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 68.3, 65.3, 1.046, yes
   th23_1, cycle at 1.5 ns, 68.5, 68.5, 0.999, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 26.7, 28.2, 0.949, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 28.5, 27.4, 1.042, yes

th23_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 406.4, 293.5, 144.6, 111.7, 15.44, 6.26
   A, B, 379.2, 293.5, 147.8, 115.6, 13.65, 5.74
   B, C, 480.7, 298.6, 147.7, 120.3, 16.70, 6.13
   B, A, 380.3, 291.9, 147.7, 115.5, 9.51, 6.70
   C, B, 461.4, 290.7, 146.8, 119.3, 15.01, 4.94
   C, A, 408.1, 297.6, 144.7, 112.0, 11.42, 6.49

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 429.3, 621.0, 154.6, 129.2, 32.07, 15.82
   A, B, 429.0, 675.0, 154.5, 122.8, 32.06, 16.64
   B, C, 482.4, 609.2, 159.8, 128.0, 36.42, 15.05
   B, A, 481.4, 552.9, 159.5, 133.5, 36.31, 14.17
   C, B, 480.5, 687.4, 163.4, 123.1, 37.75, 17.21
   C, A, 481.7, 555.7, 164.1, 133.7, 37.78, 15.07

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 480.7, 298.6, 1.61, 482.4, 687.4, 0.70, 65.9, 35.2
   0.01, 0.5, 395.8, 201.7, 1.96, 397.0, 589.9, 0.67, 54.8, 23.9
   0.01, 150.0, 1454.3, 1755.1, 0.83, 1269.4, 1477.7, 0.86, 440.1, 407.7
   1.50, 0.5, 918.7, 621.5, 1.48, 697.4, 1240.8, 0.56, 54.4, 22.6
   1.50, 150.0, 1993.6, 2187.3, 0.91, 1629.4, 2132.5, 0.76, 438.3, 406.6

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th23_1, A, 3.97, 4.08
   th23_1, B, 6.85, 6.82
   th23_1, C, 7.13, 7.08
   sky130_fd_sc_hd__maj3_1, A, 2.61, 2.57
   sky130_fd_sc_hd__maj3_1, B, 1.98, 2.07
   sky130_fd_sc_hd__maj3_1, C, 2.83, 2.82

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th23_1, 2.8455, 0.2948, 2.8301, 0.2827
   sky130_fd_sc_hd__maj3_1, 0.0174, 0.0231, 0.0072, 0.0129

The slowest rise and fall of each input of sky130_fd_sc_hd__maj3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th23_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__maj3_1, A cell_rise, 293.5, 328.2, 0.894, yes
   sky130_fd_sc_hd__maj3_1, A cell_fall, 675, 790.7, 0.854, yes
   sky130_fd_sc_hd__maj3_1, B cell_rise, 298.6, 314.3, 0.950, yes
   sky130_fd_sc_hd__maj3_1, B cell_fall, 609.2, 780.9, 0.780, no
   sky130_fd_sc_hd__maj3_1, C cell_rise, 297.6, 337.1, 0.883, yes
   sky130_fd_sc_hd__maj3_1, C cell_fall, 687.4, 804.8, 0.854, yes
   th23_1, A cell_rise, 406.4, 405.4, 1.002, yes
   th23_1, A rise_transition, 144.6, 144.6, 1.000, yes
   th23_1, A rise_power, 15.44, 15.45, 1.000, yes
   th23_1, A cell_fall, 429.3, 428.2, 1.003, yes
   th23_1, A fall_transition, 154.6, 153.5, 1.007, yes
   th23_1, A fall_power, 32.07, 32.1, 0.999, yes
   th23_1, A rise_capacitance, 3.966, 3.966, 1.000, yes
   th23_1, A fall_capacitance, 4.082, 4.081, 1.000, yes
   th23_1, B cell_rise, 480.7, 479.6, 1.002, yes
   th23_1, B rise_transition, 147.7, 147.8, 0.999, yes
   th23_1, B rise_power, 16.7, 16.75, 0.997, yes
   th23_1, B cell_fall, 482.4, 481, 1.003, yes
   th23_1, B fall_transition, 159.8, 158.5, 1.009, yes
   th23_1, B fall_power, 36.42, 36.3, 1.003, yes
   th23_1, B rise_capacitance, 6.845, 6.699, 1.022, yes
   th23_1, B fall_capacitance, 6.815, 6.817, 1.000, yes
   th23_1, C cell_rise, 461.4, 460.3, 1.002, yes
   th23_1, C rise_transition, 146.8, 147, 0.999, yes
   th23_1, C rise_power, 15.01, 14.99, 1.002, yes
   th23_1, C cell_fall, 481.7, 478.7, 1.006, yes
   th23_1, C fall_transition, 164.1, 162.2, 1.011, yes
   th23_1, C fall_power, 37.78, 37.64, 1.004, yes
   th23_1, C rise_capacitance, 7.13, 6.968, 1.023, yes
   th23_1, C fall_capacitance, 7.082, 7.013, 1.010, yes
   th23_1, leakage !A&!B&!C, 2.845, 2.845, 1.000, yes
   th23_1, leakage A&B&C, 0.2948, 0.2948, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 56.1, 53.5, 1.050, yes
   th23_1, cycle at 1.5 ns, 54.3, 53.1, 1.022, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 23.7, 22.6, 1.050, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 22.6, 21.3, 1.061, yes

th12_1 against sky130_fd_sc_hd__or2_1
-------------------------------------

th12_1 is set beside sky130_fd_sc_hd__or2_1, the kit gate that a user would otherwise pick for an OR of two. th12_1 has no hold networks, because each input sets it alone, so it is a static OR with its output inverter, as sky130_fd_sc_hd__or2_1 is. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th12_1 takes 135.5 ps (B alone) against 130.9 ps for the slowest rise of sky130_fd_sc_hd__or2_1 (1.03 times), and its slowest NULL arc 150.4 ps against 276.5 ps for the slowest fall. A cycle takes 43.8 fJ against 35.9 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th12_1 takes 194.8 ps (B alone) against 189.2 ps for the slowest rise of sky130_fd_sc_hd__or2_1 (1.03 times), and its slowest NULL arc 204.6 ps against 456.5 ps for the slowest fall. A cycle takes 35.6 fJ against 29.0 fJ. The pfets of th12_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__or2_1 sky130_fd_pr__pfet_01v8_hvt.

th12_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th12_1 against the rise of sky130_fd_sc_hd__or2_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 125.1, 130.9, 58.0, 71.4, 8.28, 7.48
   B, none, 135.5, 125.9, 58.7, 71.8, 10.47, 6.77

The NULL arc of th12_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or2_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 139.9, 276.5, 42.2, 66.0, 17.21, 13.10
   B, none, 150.4, 261.7, 41.2, 65.3, 19.16, 12.06

The slowest DATA and NULL arc of th12_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or2_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th12_1", "cycle sky130_fd_sc_hd__or2_1"

   0.10, 5.0, 135.5, 130.9, 1.03, 150.4, 276.5, 0.54, 43.8, 35.9
   0.01, 0.5, 76.0, 62.6, 1.21, 98.8, 210.8, 0.47, 29.8, 21.7
   0.01, 150.0, 863.8, 1167.7, 0.74, 502.8, 748.0, 0.67, 515.4, 504.4
   1.50, 0.5, 282.7, 186.2, 1.52, 307.6, 685.1, 0.45, 38.5, 21.8
   1.50, 150.0, 1088.0, 1304.4, 0.83, 759.6, 1269.3, 0.60, 522.9, 507.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th12_1, A, 2.68, 2.70
   th12_1, B, 2.63, 2.65
   sky130_fd_sc_hd__or2_1, A, 1.60, 1.60
   sky130_fd_sc_hd__or2_1, B, 1.60, 1.60

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th12_1, 0.5225, 0.0143, 0.5128, 0.0074
   sky130_fd_sc_hd__or2_1, 0.0125, 0.0107, 0.0028, 0.0043

The slowest rise and fall of each input of sky130_fd_sc_hd__or2_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th12_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or2_1, A cell_rise, 130.9, 123.2, 1.062, yes
   sky130_fd_sc_hd__or2_1, A cell_fall, 276.5, 254.4, 1.087, yes
   sky130_fd_sc_hd__or2_1, B cell_rise, 125.9, 120.7, 1.043, yes
   sky130_fd_sc_hd__or2_1, B cell_fall, 261.7, 236.6, 1.106, yes
   th12_1, A cell_rise, 125.1, 124.5, 1.005, yes
   th12_1, A rise_transition, 57.96, 58.24, 0.995, yes
   th12_1, A rise_power, 8.276, 8.179, 1.012, yes
   th12_1, A cell_fall, 139.9, 139.3, 1.004, yes
   th12_1, A fall_transition, 42.19, 41.51, 1.017, yes
   th12_1, A fall_power, 17.21, 17.25, 0.998, yes
   th12_1, A rise_capacitance, 2.681, 2.686, 0.998, yes
   th12_1, A fall_capacitance, 2.698, 2.721, 0.992, yes
   th12_1, B cell_rise, 135.5, 135.2, 1.002, yes
   th12_1, B rise_transition, 58.66, 59.19, 0.991, yes
   th12_1, B rise_power, 10.47, 10.33, 1.013, yes
   th12_1, B cell_fall, 150.4, 149.4, 1.006, yes
   th12_1, B fall_transition, 41.15, 41.29, 0.997, yes
   th12_1, B fall_power, 19.16, 19.26, 0.995, yes
   th12_1, B rise_capacitance, 2.628, 2.63, 0.999, yes
   th12_1, B fall_capacitance, 2.645, 2.665, 0.993, yes
   th12_1, leakage !A&!B, 0.5225, 0.5225, 1.000, yes
   th12_1, leakage A&B, 0.01432, 0.01432, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th12_1, cycle at 0.01 ns, 29.4, 28.1, 1.046, yes
   th12_1, cycle at 1.5 ns, 36.9, 36.9, 1.001, yes
   sky130_fd_sc_hd__or2_1, cycle at 0.01 ns, 18.4, 20.1, 0.915, yes
   sky130_fd_sc_hd__or2_1, cycle at 1.5 ns, 21.5, 20.2, 1.064, yes

th12_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th12_1 against the rise of sky130_fd_sc_hd__or2_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 177.2, 189.2, 77.2, 100.0, 7.18, 6.40
   B, none, 194.8, 182.7, 78.2, 99.4, 8.97, 5.94

The NULL arc of th12_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or2_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 189.2, 456.5, 59.0, 102.7, 13.83, 10.40
   B, none, 204.6, 428.6, 57.8, 102.0, 15.54, 9.69

The slowest DATA and NULL arc of th12_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or2_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th12_1", "cycle sky130_fd_sc_hd__or2_1"

   0.10, 5.0, 194.8, 189.2, 1.03, 204.6, 456.5, 0.45, 35.6, 29.0
   0.01, 0.5, 121.3, 99.9, 1.21, 141.9, 367.8, 0.39, 24.1, 17.4
   0.01, 150.0, 1131.5, 1629.9, 0.69, 747.6, 1198.4, 0.62, 408.3, 401.0
   1.50, 0.5, 526.7, 428.9, 1.23, 355.5, 963.4, 0.37, 26.1, 16.5
   1.50, 150.0, 1558.3, 1973.2, 0.79, 1012.6, 1818.3, 0.56, 409.5, 400.5

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th12_1, A, 2.66, 2.67
   th12_1, B, 2.62, 2.62
   sky130_fd_sc_hd__or2_1, A, 1.55, 1.56
   sky130_fd_sc_hd__or2_1, B, 1.55, 1.55

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th12_1, 2.8346, 0.2321, 2.8269, 0.2267
   sky130_fd_sc_hd__or2_1, 0.0132, 0.0144, 0.0055, 0.0093

The slowest rise and fall of each input of sky130_fd_sc_hd__or2_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th12_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or2_1, A cell_rise, 189.2, 199.3, 0.949, yes
   sky130_fd_sc_hd__or2_1, A cell_fall, 456.5, 534.7, 0.854, yes
   sky130_fd_sc_hd__or2_1, B cell_rise, 182.7, 195.9, 0.933, yes
   sky130_fd_sc_hd__or2_1, B cell_fall, 428.6, 496.7, 0.863, yes
   th12_1, A cell_rise, 177.2, 176.8, 1.002, yes
   th12_1, A rise_transition, 77.16, 77.24, 0.999, yes
   th12_1, A rise_power, 7.181, 7.141, 1.006, yes
   th12_1, A cell_fall, 189.2, 188.5, 1.004, yes
   th12_1, A fall_transition, 58.96, 58.33, 1.011, yes
   th12_1, A fall_power, 13.83, 13.83, 0.999, yes
   th12_1, A rise_capacitance, 2.664, 2.659, 1.002, yes
   th12_1, A fall_capacitance, 2.669, 2.673, 0.998, yes
   th12_1, B cell_rise, 194.8, 194.5, 1.002, yes
   th12_1, B rise_transition, 78.25, 78.61, 0.995, yes
   th12_1, B rise_power, 8.97, 8.91, 1.007, yes
   th12_1, B cell_fall, 204.6, 203.7, 1.005, yes
   th12_1, B fall_transition, 57.82, 58.58, 0.987, yes
   th12_1, B fall_power, 15.54, 15.51, 1.002, yes
   th12_1, B rise_capacitance, 2.618, 2.618, 1.000, yes
   th12_1, B fall_capacitance, 2.617, 2.616, 1.001, yes
   th12_1, leakage !A&!B, 2.835, 2.835, 1.000, yes
   th12_1, leakage A&B, 0.2321, 0.2321, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th12_1, cycle at 0.01 ns, 24.3, 22.9, 1.064, yes
   th12_1, cycle at 1.5 ns, 25.5, 24.8, 1.028, yes
   sky130_fd_sc_hd__or2_1, cycle at 0.01 ns, 17.0, 16.1, 1.053, yes
   sky130_fd_sc_hd__or2_1, cycle at 1.5 ns, 16.5, 15.2, 1.085, yes

th13_1 against sky130_fd_sc_hd__or3_1
-------------------------------------

th13_1 is set beside sky130_fd_sc_hd__or3_1, the kit gate that a user would otherwise pick for an OR of three. th13_1 has no hold networks, because each input sets it alone, so it is a static OR with its output inverter, as sky130_fd_sc_hd__or3_1 is. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th13_1 takes 147.7 ps (C alone) against 139.4 ps for the slowest rise of sky130_fd_sc_hd__or3_1 (1.06 times), and its slowest NULL arc 211.2 ps against 431.5 ps for the slowest fall. A cycle takes 47.5 fJ against 37.8 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th13_1 takes 215.5 ps (C alone) against 203.0 ps for the slowest rise of sky130_fd_sc_hd__or3_1 (1.06 times), and its slowest NULL arc 298.2 ps against 747.2 ps for the slowest fall. A cycle takes 38.6 fJ against 30.6 fJ. The pfets of th13_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__or3_1 sky130_fd_pr__pfet_01v8_hvt.

th13_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th13_1 against the rise of sky130_fd_sc_hd__or3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 129.6, 139.4, 59.1, 70.9, 8.59, 7.85
   B, none, 140.8, 134.8, 58.0, 69.5, 10.89, 6.78
   C, none, 147.7, 130.4, 61.2, 69.9, 12.62, 6.77

The NULL arc of th13_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or3_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 178.5, 431.5, 52.2, 89.2, 18.71, 15.20
   B, none, 203.1, 413.5, 51.9, 89.1, 20.56, 14.87
   C, none, 211.2, 380.4, 52.0, 89.4, 22.47, 13.39

The slowest DATA and NULL arc of th13_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th13_1", "cycle sky130_fd_sc_hd__or3_1"

   0.10, 5.0, 147.7, 139.4, 1.06, 211.2, 431.5, 0.49, 47.5, 37.8
   0.01, 0.5, 85.7, 68.6, 1.25, 156.4, 359.7, 0.43, 33.3, 22.7
   0.01, 150.0, 877.0, 1176.2, 0.75, 590.4, 971.7, 0.61, 519.1, 507.0
   1.50, 0.5, 323.9, 224.1, 1.45, 396.2, 831.5, 0.48, 40.3, 23.9
   1.50, 150.0, 1131.5, 1346.8, 0.84, 876.6, 1476.8, 0.59, 524.3, 509.4

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th13_1, A, 2.79, 2.81
   th13_1, B, 2.70, 2.72
   th13_1, C, 2.67, 2.67
   sky130_fd_sc_hd__or3_1, A, 1.81, 1.79
   sky130_fd_sc_hd__or3_1, B, 1.78, 1.78
   sky130_fd_sc_hd__or3_1, C, 1.54, 1.55

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th13_1, 0.5258, 0.0118, 0.5128, 0.0047
   sky130_fd_sc_hd__or3_1, 0.0158, 0.0107, 0.0029, 0.0043

The slowest rise and fall of each input of sky130_fd_sc_hd__or3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th13_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or3_1, A cell_rise, 139.4, 129, 1.081, yes
   sky130_fd_sc_hd__or3_1, A cell_fall, 431.5, 398.1, 1.084, yes
   sky130_fd_sc_hd__or3_1, B cell_rise, 134.8, 126.8, 1.063, yes
   sky130_fd_sc_hd__or3_1, B cell_fall, 413.5, 375.1, 1.102, yes
   sky130_fd_sc_hd__or3_1, C cell_rise, 130.4, 123.6, 1.054, yes
   sky130_fd_sc_hd__or3_1, C cell_fall, 380.4, 337.3, 1.128, yes
   th13_1, A cell_rise, 129.6, 129.3, 1.002, yes
   th13_1, A rise_transition, 59.1, 58.59, 1.009, yes
   th13_1, A rise_power, 8.595, 8.494, 1.012, yes
   th13_1, A cell_fall, 178.5, 178.1, 1.003, yes
   th13_1, A fall_transition, 52.23, 51.32, 1.018, yes
   th13_1, A fall_power, 18.71, 18.74, 0.999, yes
   th13_1, A rise_capacitance, 2.789, 2.797, 0.997, yes
   th13_1, A fall_capacitance, 2.806, 2.834, 0.990, yes
   th13_1, B cell_rise, 140.8, 140.3, 1.003, yes
   th13_1, B rise_transition, 58.03, 59.59, 0.974, yes
   th13_1, B rise_power, 10.89, 10.75, 1.013, yes
   th13_1, B cell_fall, 203.1, 202.2, 1.004, yes
   th13_1, B fall_transition, 51.87, 51.89, 1.000, yes
   th13_1, B fall_power, 20.56, 20.61, 0.998, yes
   th13_1, B rise_capacitance, 2.705, 2.705, 1.000, yes
   th13_1, B fall_capacitance, 2.719, 2.742, 0.992, yes
   th13_1, C cell_rise, 147.7, 147.1, 1.004, yes
   th13_1, C rise_transition, 61.21, 60.57, 1.011, yes
   th13_1, C rise_power, 12.62, 12.6, 1.002, yes
   th13_1, C cell_fall, 211.2, 210, 1.006, yes
   th13_1, C fall_transition, 51.97, 51.85, 1.002, yes
   th13_1, C fall_power, 22.47, 22.56, 0.996, yes
   th13_1, C rise_capacitance, 2.665, 2.638, 1.010, yes
   th13_1, C fall_capacitance, 2.672, 2.669, 1.001, yes
   th13_1, leakage !A&!B&!C, 0.5258, 0.5258, 1.000, yes
   th13_1, leakage A&B&C, 0.01178, 0.01178, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th13_1, cycle at 0.01 ns, 33.1, 31.6, 1.048, yes
   th13_1, cycle at 1.5 ns, 38.3, 38.6, 0.992, yes
   sky130_fd_sc_hd__or3_1, cycle at 0.01 ns, 21.0, 21.1, 0.999, yes
   sky130_fd_sc_hd__or3_1, cycle at 1.5 ns, 23.4, 22.3, 1.048, yes

th13_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th13_1 against the rise of sky130_fd_sc_hd__or3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, none, 185.3, 203.0, 78.0, 99.0, 7.42, 6.64
   B, none, 203.4, 196.6, 79.8, 97.5, 9.22, 5.73
   C, none, 215.5, 190.4, 82.3, 97.7, 10.64, 5.75

The NULL arc of th13_1 is the fall of the input that set it, with every other input low, against the fall of sky130_fd_sc_hd__or3_1 with the same input.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, none, 251.1, 747.2, 74.6, 142.8, 15.08, 12.32
   B, none, 285.3, 714.1, 75.1, 142.9, 16.66, 12.08
   C, none, 298.2, 657.6, 74.1, 143.1, 18.25, 10.94

The slowest DATA and NULL arc of th13_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__or3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th13_1", "cycle sky130_fd_sc_hd__or3_1"

   0.10, 5.0, 215.5, 203.0, 1.06, 298.2, 747.2, 0.40, 38.6, 30.6
   0.01, 0.5, 139.6, 111.3, 1.25, 228.0, 644.1, 0.35, 27.1, 18.8
   0.01, 150.0, 1156.3, 1646.0, 0.70, 875.6, 1599.2, 0.55, 411.5, 402.9
   1.50, 0.5, 584.9, 479.1, 1.22, 465.6, 1170.3, 0.40, 28.6, 18.4
   1.50, 150.0, 1620.7, 2029.4, 0.80, 1161.4, 2125.6, 0.55, 411.9, 402.3

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th13_1, A, 2.78, 2.78
   th13_1, B, 2.69, 2.69
   th13_1, C, 2.65, 2.65
   sky130_fd_sc_hd__or3_1, A, 1.77, 1.76
   sky130_fd_sc_hd__or3_1, B, 1.75, 1.75
   sky130_fd_sc_hd__or3_1, C, 1.50, 1.51

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th13_1, 2.8389, 0.1276, 2.8287, 0.1220
   sky130_fd_sc_hd__or3_1, 0.0172, 0.0145, 0.0070, 0.0094

The slowest rise and fall of each input of sky130_fd_sc_hd__or3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th13_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__or3_1, A cell_rise, 203, 208.1, 0.975, yes
   sky130_fd_sc_hd__or3_1, A cell_fall, 747.2, 889.5, 0.840, no
   sky130_fd_sc_hd__or3_1, B cell_rise, 196.6, 203.9, 0.965, yes
   sky130_fd_sc_hd__or3_1, B cell_fall, 714.1, 840.4, 0.850, no
   sky130_fd_sc_hd__or3_1, C cell_rise, 190.4, 200.6, 0.949, yes
   sky130_fd_sc_hd__or3_1, C cell_fall, 657.6, 763.3, 0.862, yes
   th13_1, A cell_rise, 185.3, 184.9, 1.003, yes
   th13_1, A rise_transition, 78.05, 78.45, 0.995, yes
   th13_1, A rise_power, 7.418, 7.342, 1.010, yes
   th13_1, A cell_fall, 251.1, 250, 1.004, yes
   th13_1, A fall_transition, 74.59, 73.72, 1.012, yes
   th13_1, A fall_power, 15.08, 15.12, 0.997, yes
   th13_1, A rise_capacitance, 2.777, 2.773, 1.001, yes
   th13_1, A fall_capacitance, 2.777, 2.779, 0.999, yes
   th13_1, B cell_rise, 203.4, 202.9, 1.002, yes
   th13_1, B rise_transition, 79.77, 79.7, 1.001, yes
   th13_1, B rise_power, 9.218, 9.183, 1.004, yes
   th13_1, B cell_fall, 285.3, 284, 1.005, yes
   th13_1, B fall_transition, 75.1, 74.3, 1.011, yes
   th13_1, B fall_power, 16.66, 16.63, 1.002, yes
   th13_1, B rise_capacitance, 2.693, 2.692, 1.000, yes
   th13_1, B fall_capacitance, 2.691, 2.691, 1.000, yes
   th13_1, C cell_rise, 215.5, 215, 1.002, yes
   th13_1, C rise_transition, 82.31, 82.55, 0.997, yes
   th13_1, C rise_power, 10.64, 10.69, 0.995, yes
   th13_1, C cell_fall, 298.2, 296.6, 1.005, yes
   th13_1, C fall_transition, 74.13, 74.23, 0.999, yes
   th13_1, C fall_power, 18.25, 18.24, 1.001, yes
   th13_1, C rise_capacitance, 2.646, 2.615, 1.012, yes
   th13_1, C fall_capacitance, 2.645, 2.619, 1.010, yes
   th13_1, leakage !A&!B&!C, 2.839, 2.839, 1.000, yes
   th13_1, leakage A&B&C, 0.1276, 0.1276, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th13_1, cycle at 0.01 ns, 27.5, 25.8, 1.064, yes
   th13_1, cycle at 1.5 ns, 27.9, 27.3, 1.022, yes
   sky130_fd_sc_hd__or3_1, cycle at 0.01 ns, 18.9, 17.5, 1.080, yes
   sky130_fd_sc_hd__or3_1, cycle at 1.5 ns, 18.3, 17.1, 1.072, yes

th33_1 against sky130_fd_sc_hd__and3_1
--------------------------------------

th33_1 is set beside sky130_fd_sc_hd__and3_1, the combinational gate with the same set function. The kit has no C-element, and the AND of three is what a user would place for the same DATA function without the hold networks, so the figures show what the hysteresis costs. th33_1 holds its output between DATA and NULL and sky130_fd_sc_hd__and3_1 does not, so th33_1 carries the hold networks and the larger area. At tt, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 279.8 ps (A with B and C) against 185.5 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.51 times), and its slowest NULL arc 308.6 ps against 216.1 ps for the slowest fall. A cycle takes 67.4 fJ against 38.4 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th33_1 takes 460.5 ps (B with A and C) against 311.0 ps for the slowest rise of sky130_fd_sc_hd__and3_1 (1.48 times), and its slowest NULL arc 459.6 ps against 329.7 ps for the slowest fall. A cycle takes 54.7 fJ against 30.6 fJ. The pfets of th33_1 are sky130_fd_pr__pfet_01v8 and those of sky130_fd_sc_hd__and3_1 sky130_fd_pr__pfet_01v8_hvt.

th33_1 at TT (1.8 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 279.8, 181.6, 109.0, 79.8, 15.27, 7.61
   B, "A, C", 278.9, 184.7, 110.1, 79.7, 14.68, 7.28
   C, "A, B", 273.2, 185.5, 109.4, 79.6, 13.50, 7.76

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 280.5, 184.8, 94.6, 48.5, 34.59, 12.48
   B, "A, C", 303.0, 199.2, 94.9, 49.3, 36.32, 14.41
   C, "A, B", 308.6, 216.1, 94.2, 50.8, 37.89, 15.68

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 279.8, 185.5, 1.51, 308.6, 216.1, 1.43, 67.4, 38.4
   0.01, 0.5, 217.5, 119.4, 1.82, 246.4, 147.3, 1.67, 53.9, 23.8
   0.01, 150.0, 1042.3, 1236.9, 0.84, 764.6, 653.0, 1.17, 540.7, 506.0
   1.50, 0.5, 511.9, 281.6, 1.82, 530.5, 668.5, 0.79, 57.5, 23.7
   1.50, 150.0, 1362.8, 1421.4, 0.96, 1101.5, 1221.9, 0.90, 541.8, 509.4

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 3.82, 3.94
   th33_1, B, 4.25, 4.27
   th33_1, C, 4.57, 4.54
   sky130_fd_sc_hd__and3_1, A, 1.14, 1.19
   sky130_fd_sc_hd__and3_1, B, 1.23, 1.24
   sky130_fd_sc_hd__and3_1, C, 1.44, 1.42

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 0.5290, 0.0351, 0.5127, 0.0172
   sky130_fd_sc_hd__and3_1, 0.0092, 0.0253, 0.0027, 0.0124

The slowest rise and fall of each input of sky130_fd_sc_hd__and3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th33_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__and3_1, A cell_rise, 181.6, 168.8, 1.076, yes
   sky130_fd_sc_hd__and3_1, A cell_fall, 184.8, 174.1, 1.061, yes
   sky130_fd_sc_hd__and3_1, B cell_rise, 184.7, 173.5, 1.064, yes
   sky130_fd_sc_hd__and3_1, B cell_fall, 199.2, 194.5, 1.024, yes
   sky130_fd_sc_hd__and3_1, C cell_rise, 185.5, 176.2, 1.053, yes
   sky130_fd_sc_hd__and3_1, C cell_fall, 216.1, 209.9, 1.029, yes
   th33_1, A cell_rise, 279.8, 279.2, 1.002, yes
   th33_1, A rise_transition, 109, 109.6, 0.994, yes
   th33_1, A rise_power, 15.27, 15.27, 1.000, yes
   th33_1, A cell_fall, 280.5, 280, 1.002, yes
   th33_1, A fall_transition, 94.55, 93.49, 1.011, yes
   th33_1, A fall_power, 34.59, 34.52, 1.002, yes
   th33_1, A rise_capacitance, 3.825, 3.825, 1.000, yes
   th33_1, A fall_capacitance, 3.943, 3.98, 0.991, yes
   th33_1, B cell_rise, 278.9, 278.9, 1.000, yes
   th33_1, B rise_transition, 110.1, 110.7, 0.995, yes
   th33_1, B rise_power, 14.68, 14.59, 1.006, yes
   th33_1, B cell_fall, 303, 302.5, 1.002, yes
   th33_1, B fall_transition, 94.92, 94.36, 1.006, yes
   th33_1, B fall_power, 36.32, 36.35, 0.999, yes
   th33_1, B rise_capacitance, 4.251, 4.24, 1.003, yes
   th33_1, B fall_capacitance, 4.268, 4.356, 0.980, yes
   th33_1, C cell_rise, 273.2, 272.2, 1.004, yes
   th33_1, C rise_transition, 109.4, 108.9, 1.005, yes
   th33_1, C rise_power, 13.5, 13.39, 1.008, yes
   th33_1, C cell_fall, 308.6, 307.2, 1.005, yes
   th33_1, C fall_transition, 94.21, 94.08, 1.001, yes
   th33_1, C fall_power, 37.89, 38, 0.997, yes
   th33_1, C rise_capacitance, 4.566, 4.417, 1.034, yes
   th33_1, C fall_capacitance, 4.545, 4.548, 0.999, yes
   th33_1, leakage !A&!B&!C, 0.529, 0.529, 1.000, yes
   th33_1, leakage A&B&C, 0.03513, 0.03513, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 54.7, 52.3, 1.046, yes
   th33_1, cycle at 1.5 ns, 55.8, 55.9, 0.998, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 20.0, 22.2, 0.903, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 23.4, 22.1, 1.060, yes

th33_1 at SS (1.6 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DATA arc of th33_1 against the rise of sky130_fd_sc_hd__and3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, "B, C", 457.2, 293.1, 166.2, 115.9, 12.68, 6.27
   B, "A, C", 460.5, 303.1, 168.1, 116.7, 12.11, 5.93
   C, "A, B", 454.5, 311.0, 166.0, 116.1, 11.11, 6.30

The NULL arc of th33_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__and3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, "B, C", 419.1, 282.1, 138.2, 73.0, 27.84, 10.01
   B, "A, C", 448.2, 303.5, 138.4, 74.5, 29.22, 11.46
   C, "A, B", 459.6, 329.7, 138.5, 75.7, 30.65, 12.46

The slowest DATA and NULL arc of th33_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__and3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th33_1", "cycle sky130_fd_sc_hd__and3_1"

   0.10, 5.0, 460.5, 311.0, 1.48, 459.6, 329.7, 1.39, 54.7, 30.6
   0.01, 0.5, 374.4, 214.5, 1.75, 376.1, 242.4, 1.55, 44.0, 19.2
   0.01, 150.0, 1468.9, 1770.8, 0.83, 1140.4, 1022.6, 1.12, 428.6, 402.7
   1.50, 0.5, 835.4, 571.0, 1.46, 671.1, 924.6, 0.73, 43.7, 18.1
   1.50, 150.0, 1955.7, 2149.7, 0.91, 1490.9, 1732.5, 0.86, 427.2, 402.1

Input capacitance in fF, each input rising and falling alone at the first point.

.. csv-table::
   :header: "cell", "pin", "rise", "fall"

   th33_1, A, 3.84, 3.94
   th33_1, B, 4.25, 4.27
   th33_1, C, 4.55, 4.52
   sky130_fd_sc_hd__and3_1, A, 1.13, 1.17
   sky130_fd_sc_hd__and3_1, B, 1.22, 1.22
   sky130_fd_sc_hd__and3_1, C, 1.41, 1.38

Leakage in nW from VPWR at the operating point, at ngspice's default gmin (1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's leakage is mostly the simulator's gmin, so the second pair is the one to compare.

.. csv-table::
   :header: "cell", "all low", "all high", "all low, gmin 1e-15", "all high, gmin 1e-15"

   th33_1, 2.8411, 0.3835, 2.8283, 0.3695
   sky130_fd_sc_hd__and3_1, 0.0106, 0.0228, 0.0054, 0.0125

The slowest rise and fall of each input of sky130_fd_sc_hd__and3_1 at the first point against the kit's own Liberty for the corner, interpolated, and the same figures of th33_1 with its slews, energies, input capacitance and leakage against the project's Liberty. Units are those of the tables above. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "simulated", "Liberty", "ratio", "within"

   sky130_fd_sc_hd__and3_1, A cell_rise, 293.1, 316.2, 0.927, yes
   sky130_fd_sc_hd__and3_1, A cell_fall, 282.1, 326.9, 0.863, yes
   sky130_fd_sc_hd__and3_1, B cell_rise, 303.1, 330, 0.919, yes
   sky130_fd_sc_hd__and3_1, B cell_fall, 303.5, 367.6, 0.826, no
   sky130_fd_sc_hd__and3_1, C cell_rise, 311, 343.7, 0.905, yes
   sky130_fd_sc_hd__and3_1, C cell_fall, 329.7, 396.1, 0.832, no
   th33_1, A cell_rise, 457.2, 456.1, 1.003, yes
   th33_1, A rise_transition, 166.2, 166, 1.002, yes
   th33_1, A rise_power, 12.68, 12.64, 1.003, yes
   th33_1, A cell_fall, 419.1, 417.6, 1.003, yes
   th33_1, A fall_transition, 138.2, 137.4, 1.006, yes
   th33_1, A fall_power, 27.84, 27.81, 1.001, yes
   th33_1, A rise_capacitance, 3.836, 3.836, 1.000, yes
   th33_1, A fall_capacitance, 3.943, 3.943, 1.000, yes
   th33_1, B cell_rise, 460.5, 460.1, 1.001, yes
   th33_1, B rise_transition, 168.1, 168, 1.001, yes
   th33_1, B rise_power, 12.11, 12.11, 1.000, yes
   th33_1, B cell_fall, 448.2, 446.8, 1.003, yes
   th33_1, B fall_transition, 138.4, 137.9, 1.004, yes
   th33_1, B fall_power, 29.22, 29.15, 1.002, yes
   th33_1, B rise_capacitance, 4.253, 4.246, 1.002, yes
   th33_1, B fall_capacitance, 4.269, 4.313, 0.990, yes
   th33_1, C cell_rise, 454.5, 453.1, 1.003, yes
   th33_1, C rise_transition, 166, 165.8, 1.001, yes
   th33_1, C rise_power, 11.11, 11.18, 0.994, yes
   th33_1, C cell_fall, 459.6, 457.6, 1.004, yes
   th33_1, C fall_transition, 138.5, 137.7, 1.006, yes
   th33_1, C fall_power, 30.65, 30.64, 1.000, yes
   th33_1, C rise_capacitance, 4.555, 4.407, 1.034, yes
   th33_1, C fall_capacitance, 4.522, 4.481, 1.009, yes
   th33_1, leakage !A&!B&!C, 2.841, 2.841, 1.000, yes
   th33_1, leakage A&B&C, 0.3835, 0.3835, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th33_1, cycle at 0.01 ns, 44.6, 42.7, 1.044, yes
   th33_1, cycle at 1.5 ns, 43.2, 42.4, 1.020, yes
   sky130_fd_sc_hd__and3_1, cycle at 0.01 ns, 18.7, 17.9, 1.048, yes
   sky130_fd_sc_hd__and3_1, cycle at 1.5 ns, 18.1, 16.8, 1.079, yes
