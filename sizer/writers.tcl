# Writers: netlists of the pass-switch arrays, counts, start points and the sizing report

source [file join [file dirname [info script]] dictfile.tcl]

namespace eval writers {
    variable devices {
        n {model sky130_fd_pr__nfet_g5v0d10v5 ports {VD VSS GN VDDA} drain VD gate GN source VSS body VSS}
        p {model sky130_fd_pr__pfet_g5v0d10v5 ports {VD VOUT GP VNW VSS} drain VD gate GP source VOUT body VNW}
    }
    # the finger cell is drawn at this length
    variable drawn_length_um 0.5
}

# sizing file of the engine, with the keys that the writers use
proc writers::read_sizing {path} {
    variable drawn_length_um
    set sizing [dictfile::read $path]
    dictfile::require $path $sizing {kit finger_width_um gate_length_um n1_fingers p1_fingers inputs corners loads start_columns start}
    foreach key {n1_fingers p1_fingers} {
        set value [dict get $sizing $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: $key must be a whole number above 0, not '$value'"
        }
    }
    if {[dict get $sizing gate_length_um] != $drawn_length_um} {
        error "$path: gate length [dict get $sizing gate_length_um] um, but the finger cell is drawn at $drawn_length_um um"
    }
    return $sizing
}

# One array of kind n or p as a subcircuit: one kit device with m set to the
# finger count, which simulates a third faster than repeated fingers and which
# netgen matches against the drawn fingers.
proc writers::array_subckt {kind cell counts} {
    variable devices
    variable drawn_length_um
    set count [dict get $counts ${kind}1_fingers]
    set width [dict get $counts finger_width_um]
    set device [dict get $devices $kind]
    dict with device {}
    return [join [list ".subckt $cell [join $ports]" \
        "XM1 $drain $gate $source $body $model W=$width L=$drawn_length_um m=$count" \
        ".ends $cell"] \n]
}

# text of the counts file for Magic, with the switch table of counts.tcl
proc writers::counts_text {sizing source} {
    set counts [dict create finger_width_um [dict get $sizing finger_width_um] \
        n1_fingers [dict get $sizing n1_fingers] p1_fingers [dict get $sizing p1_fingers]]
    set lines [list "# Written by sizer/write_outputs.tcl from $source"]
    dict for {key value} $counts {
        lappend lines [list $key $value]
    }
    lappend lines "switches \{"
    dict for {name switch} [counts::switches $counts] {
        lappend lines "    [list $name $switch]"
    }
    lappend lines "\}"
    return [join $lines \n]
}

# start points of the load testbenches, one row per bench, corner and width pair
proc writers::start_text {sizing source} {
    set lines [list "# Written by sizer/write_outputs.tcl from $source" \
        "# state at a rising zero crossing of VIN: VOUT and the voltage of C_IN (VD less VIN)," \
        "# and the Jacobian of the cycle's imbalances of C_IN and C_L, in percent of the load charge per volt" \
        [list columns [dict get $sizing start_columns]] "rows \{"]
    foreach row [dict get $sizing start] {
        lappend lines "    [list $row]"
    }
    lappend lines "\}"
    return [join $lines \n]
}

namespace eval writers {
    # figures of the report: name, unit, format, and the run that checks it
    variable report_rows {
        vout_v          V    %.3f {power-path testbench at tt and ss_hot; load_500, by hand}
        v_cin_v         V    %.3f {power-path testbench at tt and ss_hot (start point)}
        pce_pct         %    %.1f {load_500, by hand}
        ron_n1_ohm      ohm  %.3f {ron testbench on the netlist, every corner; extracted arrays in signoff, worst corner}
        ron_p1_ohm      ohm  %.3f {ron testbench on the netlist, every corner; extracted arrays in signoff, worst corner}
        dv_n1_v         V    %.3f {power-path testbench at tt and ss_hot}
        dv_p1_v         V    %.3f {power-path testbench at tt and ss_hot}
        n1_reverse_pct  %    %.2f {power-path testbench at tt and ss_hot; load_500, by hand}
        p1_reverse_pct  %    %.2f {power-path testbench at tt and ss_hot; load_500, by hand}
        n1_reverse_conduct_pct % %.2f {not measured}
        p1_reverse_conduct_pct % %.2f {not measured}
        n1_edge_pc      pC   %.2f {not measured}
        p1_edge_pc      pC   %.2f {not measured}
        n1_displacement_pc pC %.2f {not measured}
        p1_displacement_pc pC %.2f {not measured}
        n1_late_ns      ns   %.2f {not measured}
        p1_late_ns      ns   %.2f {not measured}
        n1_trip_at_peak -    %d   {not measured}
        p1_trip_at_peak -    %d   {not measured}
        n1_step_ratio   -    %.2f {not measured}
        p1_step_ratio   -    %.2f {not measured}
        n1_window_ns    ns   %.2f {not measured}
        p1_window_ns    ns   %.2f {not measured}
        p_load_mw       mW   %.2f {load_500, by hand}
        p_ron_mw        mW   %.2f {load_500, by hand}
        p_sw_mw         mW   %.2f {load_500, by hand}
        p_cmp_mw        mW   %.2f {input (VDDA current) times VOUT}
        drive_ua        uA   %.0f {load_500, by hand (drive_ua)}
        control_ua      uA   %.0f {input, not a prediction}
        n1_peak_ma      mA   %.0f {not measured}
        n1_rms_ma       mA   %.1f {not measured}
        n1_mean_ma      mA   %.2f {not measured}
        p1_peak_ma      mA   %.0f {not measured}
        p1_rms_ma       mA   %.1f {not measured}
        p1_mean_ma      mA   %.2f {not measured}
    }
}

# the sizing report in markdown
proc writers::report {sizing source} {
    variable report_rows
    set inputs [dict get $sizing inputs]
    set width [dict get $sizing finger_width_um]
    set corners [dict keys [dict get $sizing corners]]

    set lines [list "# Sizing of the active voltage doubler" "" \
        "Written by sizer/write_outputs.tcl from $source, which sizer/make_sizing.tcl wrote from the spec and the gm/ID and Ron tables." ""]

    # choice
    lappend lines "## Chosen widths" "" "| Switch | Fingers | Width (um) | Ron at tt (ohm) |" "|---|---|---|---|"
    foreach switch {n1 p1} {
        set fingers [dict get $sizing ${switch}_fingers]
        set ron [expr {[dict exists $sizing loads 500 tt] ? [format %.3f [dict get $sizing loads 500 tt ron_${switch}_ohm]] : "-"}]
        lappend lines "| [string toupper $switch] | $fingers | [expr {$fingers * $width}] | $ron |"
    }
    set choice [dict get $sizing choice]
    lappend lines "" [format "The widths maximise the least PCE over the corners at 500 ohm, %.2f%% at %s (%d width pairs tried), with the predicted reverse charge of each switch at or under %g%% and Ron 15%% under its limit at every corner." \
        [dict get $choice least_pce_pct] [dict get $choice corner] [dict get $choice pairs] [dict get $inputs reverse_target_pct]] ""

    # inputs
    lappend lines "## Inputs" "" \
        "These come from the spec and are not predictions. The comparators and drivers are not designed yet, so their trip points, delays and VDDA current are design targets." "" \
        "| Input | Value |" "|---|---|"
    foreach key {vin_peak_v fin_hz c_in_f c_load_f drive_v trip_on_v trip_off_v delay_on_ns delay_off_ns control_ua driver_taper gate_edge_ns reverse_target_pct ron_limit_ohm} {
        lappend lines "| $key | [dict get $inputs $key] |"
    }
    lappend lines ""

    # predictions at each load
    dict for {r_load evaluation} [dict get $sizing loads] {
        lappend lines "## Predictions at $r_load ohm" "" \
            "| Figure | Unit | [join $corners { | }] | Checked by |" \
            "|---|---|[string repeat ---| [llength $corners]]---|"
        foreach {name unit format checked} $report_rows {
            set cells {}
            foreach corner $corners {
                if {![dict exists $evaluation $corner $name]} {
                    error "$source: no $name at $corner, $r_load ohm"
                }
                lappend cells [format $format [dict get $evaluation $corner $name]]
            }
            if {$r_load != 500 && ![string match *input* $checked] && $checked ne "not measured"} {
                set checked [expr {$r_load == 160 ? "load_160, by hand" : "load_light, by hand"}]
            }
            lappend lines "| $name | $unit | [join $cells { | }] | $checked |"
        }
        lappend lines ""
    }

    lappend lines "The reverse charge is the negative part of the switch's pin current over a cycle, as a share of the positive part, which is how the load testbenches measure it. Besides reverse conduction (reverse_conduct_pct) it holds the gate charge that leaves through the drain while the gate opens (edge_pc), for a gate that swings in gate_edge_ns, and the charge that VD swings across the open switch's gate-to-drain capacitance (displacement_pc), which comes back forward later in the cycle." ""
    lappend lines "A trip at the peak (1) means the excess never reached the early-turn-off trip point after the closing, so the switch opened a delay after the peak. The step ratio is the largest change of the charge per cycle between offsets 2 mV apart, over 10 mV either way of the steady offset, divided by the mean change. A smooth charge gives about 1, and a step, which would leave no steady drop nearby, gives many times that." ""
    lappend lines "## Start points" "" \
        "build/sizer/avd.start holds VOUT, the C_IN voltage at a rising zero crossing of VIN and the Jacobian of the cycle imbalances for load_500 and load_160 at every corner and every width of both sweeps, and for load_light at the chosen widths ([llength [dict get $sizing start]] rows)." "" \
        "## Checks" "" \
        "The prediction check (make predictions, after sign-off) compares the figures whose runs are named above and writes build/sizer/avd_check.md. A figure marked \"by hand\" is compared only in the design note on the doubler, from a CI run, and one marked \"not measured\" is not compared."
    return [join $lines \n]
}
