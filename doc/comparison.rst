Kit comparison
==============

th23_1 is set beside sky130_fd_sc_hd__maj3_1, the kit gate that a user would otherwise pick for a majority of three. Both netlists are extracted by ``signoff extract`` from their layouts, the drawn cell from ``build/views`` and the kit cell from the kit's own layout. The figures are a report and not a limit. th23_1 holds its output between DATA and NULL and sky130_fd_sc_hd__maj3_1 does not, so th23_1 carries the hold networks and the larger area.

One ngspice deck for each corner holds both cells, each with its own supply, inputs and load, and both start with every input low. Each cell runs one cycle for every input and every side state that lets the input complete the function, with every edge at the point's input slew (20 % to 80 %) and each step as long as the characteriser's settle time. A cycle of th23_1 raises the side state and then the input (the DATA arc), lowers the side state while Z holds, and lowers the input last (the NULL arc). A cycle of sky130_fd_sc_hd__maj3_1 raises the side state and the input (rise), lowers the input (fall) and then the side state. The run fails unless Z ends every step within 2 % of VDD of its rail and starts every measured arc within 10 % of the other rail.

Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The energy of an arc is the supply's energy over its step, less the energy that the supply delivers into the load on a rising output (C VDD times the output's swing in the step), so it is the cell's internal energy with its leakage over the step. The cycle energy is the supply's energy over a whole cycle with the load included. Input capacitance is the charge of the input's source over its swing, with the other inputs low. Leakage is the supply's power at the operating point. The kit cell's slowest delays at the first point are held against the kit's own Liberty within 15 %, which is the second method for the delays.

The pages below were written by ``make comparison OUT=build/views`` from the runs of the tree of commit 41a8956.

Summary
-------

At tt, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 291.3 ps (B with C) against 188.4 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.55 times), and its slowest NULL arc 334.3 ps against 407.2 ps for the slowest fall. A cycle takes 78.9 fJ against 43.9 fJ. At ss, 0.1 ns and 5 fF, the slowest DATA arc of th23_1 takes 477.0 ps (B with C) against 298.6 ps for the slowest rise of sky130_fd_sc_hd__maj3_1 (1.60 times), and its slowest NULL arc 503.1 ps against 687.4 ps for the slowest fall. A cycle takes 64.5 fJ against 35.2 fJ. The largest input capacitance at tt is 7.17 fF against 2.88 fF, and with every input low th23_1 leaks 184 times as much as sky130_fd_sc_hd__maj3_1 at gmin 1e-15 S. Its pfets are pfet_01v8 and those of the kit cell pfet_01v8_hvt.

Area
----

.. csv-table::
   :header: "cell", "area (um2)", "ratio"

   th23_1, 24.40, 2.44
   sky130_fd_sc_hd__maj3_1, 10.01, 1.00

TT (1.8 V, 25 C)
----------------

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 252.7, 182.3, 101.0, 77.8, 17.99, 7.61
   A, B, 239.9, 182.1, 101.9, 79.8, 15.79, 6.90
   B, C, 291.3, 188.4, 102.0, 81.0, 18.87, 7.36
   B, A, 238.3, 185.4, 102.2, 79.4, 10.69, 8.12
   C, B, 277.7, 180.7, 101.5, 81.7, 16.88, 5.86
   C, A, 250.7, 188.0, 101.0, 77.0, 12.96, 7.83

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 297.9, 368.3, 110.0, 82.4, 38.67, 19.85
   A, B, 297.7, 401.1, 109.9, 79.4, 38.66, 20.91
   B, C, 334.3, 361.6, 113.5, 81.6, 43.87, 18.62
   B, A, 333.7, 327.5, 113.3, 84.0, 43.83, 17.49
   C, B, 331.8, 407.2, 115.7, 79.9, 45.57, 21.45
   C, A, 332.6, 328.8, 116.0, 83.9, 45.69, 18.75

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 291.3, 188.4, 1.55, 334.3, 407.2, 0.82, 78.9, 43.9
   0.01, 0.5, 225.7, 115.5, 1.95, 269.2, 338.4, 0.80, 65.2, 29.8
   0.01, 150.0, 1072.8, 1231.1, 0.87, 950.9, 912.1, 1.04, 552.4, 512.7
   1.50, 0.5, 558.7, 325.6, 1.72, 560.4, 893.0, 0.63, 68.1, 29.0
   1.50, 150.0, 1425.5, 1457.2, 0.98, 1296.7, 1503.8, 0.86, 552.7, 514.5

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

   th23_1, 0.5240, 0.0275, 0.5044, 0.0121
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
   th23_1, A cell_rise, 252.7, 252.2, 1.002, yes
   th23_1, A rise_transition, 101, 100.6, 1.004, yes
   th23_1, A rise_power, 17.99, 17.88, 1.007, yes
   th23_1, A cell_fall, 297.9, 297.3, 1.002, yes
   th23_1, A fall_transition, 110, 109.5, 1.004, yes
   th23_1, A fall_power, 38.67, 38.76, 0.998, yes
   th23_1, A rise_capacitance, 3.955, 3.955, 1.000, yes
   th23_1, A fall_capacitance, 4.083, 4.122, 0.990, yes
   th23_1, B cell_rise, 291.3, 290.7, 1.002, yes
   th23_1, B rise_transition, 102, 101.6, 1.004, yes
   th23_1, B rise_power, 18.87, 18.89, 0.999, yes
   th23_1, B cell_fall, 334.3, 333.6, 1.002, yes
   th23_1, B fall_transition, 113.5, 112.7, 1.007, yes
   th23_1, B fall_power, 43.87, 43.93, 0.999, yes
   th23_1, B rise_capacitance, 6.883, 6.708, 1.026, yes
   th23_1, B fall_capacitance, 6.837, 6.908, 0.990, yes
   th23_1, C cell_rise, 277.7, 276.9, 1.003, yes
   th23_1, C rise_transition, 101.5, 101.7, 0.999, yes
   th23_1, C rise_power, 16.88, 16.71, 1.010, yes
   th23_1, C cell_fall, 332.6, 330.5, 1.006, yes
   th23_1, C fall_transition, 116, 114.6, 1.012, yes
   th23_1, C fall_power, 45.69, 45.66, 1.001, yes
   th23_1, C rise_capacitance, 7.174, 7.003, 1.024, yes
   th23_1, C fall_capacitance, 7.129, 7.13, 1.000, yes
   th23_1, leakage !A&!B&!C, 0.524, 0.524, 1.000, yes
   th23_1, leakage A&B&C, 0.02754, 0.02754, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 66.4, 63.5, 1.045, yes
   th23_1, cycle at 1.5 ns, 66.7, 66.5, 1.004, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 26.7, 28.2, 0.949, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 28.5, 27.4, 1.042, yes

SS (1.6 V, 100 C)
-----------------

Every DATA arc of th23_1 against the rise of sky130_fd_sc_hd__maj3_1 with the same input and side state, at 0.10 ns and 5.0 fF. Delays and slews are in ps, energies in fJ.

.. csv-table::
   :header: "pin", "side state", "DATA delay", "rise delay", "DATA slew", "rise slew", "DATA energy", "rise energy"

   A, C, 402.7, 293.5, 146.2, 111.7, 14.78, 6.26
   A, B, 375.7, 293.5, 149.5, 115.6, 13.00, 5.74
   B, C, 477.0, 298.6, 149.5, 120.3, 16.03, 6.13
   B, A, 377.0, 291.9, 149.4, 115.5, 8.87, 6.70
   C, B, 457.7, 290.7, 148.7, 119.3, 14.34, 4.94
   C, A, 404.5, 297.6, 146.2, 112.0, 10.77, 6.49

The NULL arc of th23_1 has no side state, because Z falls only when the last input falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of sky130_fd_sc_hd__maj3_1 with that side state held.

.. csv-table::
   :header: "pin", "side state", "NULL delay", "fall delay", "NULL slew", "fall slew", "NULL energy", "fall energy"

   A, C, 449.1, 621.0, 173.0, 129.2, 31.37, 15.82
   A, B, 448.8, 675.0, 172.9, 122.8, 31.36, 16.64
   B, C, 503.1, 609.2, 179.1, 128.0, 35.68, 15.05
   B, A, 502.0, 552.9, 178.9, 133.5, 35.57, 14.17
   C, B, 501.8, 687.4, 183.1, 123.1, 37.00, 17.21
   C, A, 503.0, 555.7, 183.6, 133.7, 37.04, 15.07

The slowest DATA and NULL arc of th23_1 over every input and side state against the slowest rise and fall of sky130_fd_sc_hd__maj3_1, at the first point and at the corners of the Liberty grid. The cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ.

.. csv-table::
   :header: "slew (ns)", "load (fF)", "DATA", "rise", "ratio", "NULL", "fall", "ratio", "cycle th23_1", "cycle sky130_fd_sc_hd__maj3_1"

   0.10, 5.0, 477.0, 298.6, 1.60, 503.1, 687.4, 0.73, 64.5, 35.2
   0.01, 0.5, 390.4, 201.7, 1.94, 408.2, 589.9, 0.69, 53.4, 23.9
   0.01, 150.0, 1499.5, 1755.1, 0.85, 1434.1, 1477.7, 0.97, 438.6, 407.7
   1.50, 0.5, 909.8, 621.5, 1.46, 706.3, 1240.8, 0.57, 52.9, 22.6
   1.50, 150.0, 2036.5, 2187.3, 0.93, 1794.1, 2132.5, 0.84, 436.8, 406.6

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

   th23_1, 2.8429, 0.2948, 2.8276, 0.2827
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
   th23_1, A cell_rise, 402.7, 401.6, 1.003, yes
   th23_1, A rise_transition, 146.2, 146.3, 0.999, yes
   th23_1, A rise_power, 14.78, 14.76, 1.002, yes
   th23_1, A cell_fall, 449.1, 447.6, 1.003, yes
   th23_1, A fall_transition, 173, 171.7, 1.007, yes
   th23_1, A fall_power, 31.37, 31.41, 0.999, yes
   th23_1, A rise_capacitance, 3.966, 3.966, 1.000, yes
   th23_1, A fall_capacitance, 4.082, 4.081, 1.000, yes
   th23_1, B cell_rise, 477, 475.7, 1.003, yes
   th23_1, B rise_transition, 149.5, 149.3, 1.002, yes
   th23_1, B rise_power, 16.03, 16.02, 1.000, yes
   th23_1, B cell_fall, 503.1, 501.5, 1.003, yes
   th23_1, B fall_transition, 179.1, 177.7, 1.008, yes
   th23_1, B fall_power, 35.68, 35.65, 1.001, yes
   th23_1, B rise_capacitance, 6.845, 6.698, 1.022, yes
   th23_1, B fall_capacitance, 6.815, 6.817, 1.000, yes
   th23_1, C cell_rise, 457.7, 456.5, 1.003, yes
   th23_1, C rise_transition, 148.7, 148.4, 1.002, yes
   th23_1, C rise_power, 14.34, 14.27, 1.005, yes
   th23_1, C cell_fall, 503, 499.6, 1.007, yes
   th23_1, C fall_transition, 183.6, 181.5, 1.012, yes
   th23_1, C fall_power, 37.04, 36.92, 1.003, yes
   th23_1, C rise_capacitance, 7.131, 6.968, 1.023, yes
   th23_1, C fall_capacitance, 7.082, 7.013, 1.010, yes
   th23_1, leakage !A&!B&!C, 2.843, 2.843, 1.000, yes
   th23_1, leakage A&B&C, 0.2948, 0.2948, 1.000, yes

The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2 for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio outside 0.85 to 1.15 fails the comparison.

.. csv-table::
   :header: "cell", "item", "heavy load", "light load", "ratio", "within"

   th23_1, cycle at 0.01 ns, 54.6, 52.1, 1.049, yes
   th23_1, cycle at 1.5 ns, 52.8, 51.6, 1.025, yes
   sky130_fd_sc_hd__maj3_1, cycle at 0.01 ns, 23.7, 22.6, 1.050, yes
   sky130_fd_sc_hd__maj3_1, cycle at 1.5 ns, 22.6, 21.3, 1.061, yes
