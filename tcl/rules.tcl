namespace eval acorn::rules {
    variable table
    variable reason

    # template
    set table {
        grid           0.005
        m1_pitch       0.34
        m1_offset      0.17
        m2_pitch       0.46
        m2_offset      0.23
        m3_pitch       0.68
        m3_offset      0.34
        bit_tracks     12
        height         4.08
        rail_width     0.48
        tap_height     0.29
        tap_cut_pitch  0.46
        tap_cut_offset 0.23
        nwell_bottom   2.00
        nwell_over_tap 0.18
        edge_diff      0.135
        pin_width      0.26
        pin_edge       0.07
        pin_met3_cross 2
        tiler_met3     {1 2 3 4}
        stack_even     R0
        stack_odd      MX
    }

    # device rows and gate contacts
    dict set table nrow_bottom   0.45
    dict set table prow_top      3.63
    dict set table nrow_wmax     0.80
    dict set table prow_wmax     1.10
    dict set table wmin          0.42
    dict set table gate_length   0.15
    dict set table pc_levels     {1.53 2.21}
    dict set table ncontact_top    0.855
    dict set table pcontact_bottom 2.885
    dict set table tracks_n      {1 2 3}
    dict set table tracks_gate   {3 4 5 6 7}
    dict set table tracks_p      {7 8 9 10}
    dict set table gencell_opts  {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0}

    # drawn sizes and clearances kept by the router (sky130 rules)
    dict set table contact_step  0.22
    dict set table diff_end      0.145
    dict set table diff_over_contact 0.06
    dict set table licon_size    0.17
    dict set table break_plain   0.66
    dict set table break_feed    0.88
    dict set table li_width      0.17
    dict set table li_space      0.17
    dict set table li_over_cut   0.08
    dict set table m1_width      0.14
    dict set table m1_space      0.14
    dict set table m1_min_area   0.083
    dict set table mcon_size     0.17
    dict set table mcon_space    0.19
    dict set table mcon_m1_long  0.06
    dict set table mcon_m1_short 0.03
    dict set table via1_size     0.26
    dict set table via1_m1_long  0.03
    dict set table poly_space    0.21
    dict set table pc_size       0.17
    dict set table pc_poly_x     0.05
    dict set table pc_poly_y     0.08
    dict set table poly_ext      0.13

    set reason {
        height       "12 met1 tracks; TH34w2 with its wiring on li1 and met1 fits"
        tap_height   "one 0.17 um licon with 0.06 um of tap above and below; the strip is continuous, so the 0.12 um enclosure holds along x"
        nwell_bottom "0.34 um above the tallest nfet row and 0.18 um below the lowest pfet"
        pc_levels    "gate contacts alternate between tracks 4 and 6, so the poly pads of neighbouring gates stay 0.21 um apart"
    }
}

proc acorn::rules::get {key} {
    variable table
    if {![dict exists $table $key]} {
        error "acorn: no template rule named '$key'"
    }
    dict get $table $key
}

# um to Magic internal units (0.005 um)
proc acorn::rules::iu {um} {
    set value [expr {round($um / 0.005)}]
    if {abs($value * 0.005 - $um) > 1e-6} {
        error "acorn: $um um is off the 0.005 um grid"
    }
    return $value
}

proc acorn::rules::height {} {
    expr {[get bit_tracks] * [get m1_pitch]}
}

proc acorn::rules::m1_track {index} {
    expr {[get m1_offset] + $index * [get m1_pitch]}
}

proc acorn::rules::m2_track {index} {
    expr {[get m2_offset] + $index * [get m2_pitch]}
}

proc acorn::rules::m3_track {index} {
    expr {[get m3_offset] + $index * [get m3_pitch]}
}
