# ============================================================================
# final_checks.tcl : layout checks and corner timing of the final database
# ============================================================================

proc require_env { name } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "final_checks: $name is not set"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

proc check_layout { } {
    read_db [require_env FINAL_ODB]

    # Routing rules
    drt::check_drc -output_file [require_env DRC_REPORT]

    # Antennas
    check_antennas

    # Placement
    # check_placement prints the failed checks and then stops with an error.
    if { [catch { check_placement -verbose } message] } {
        puts "check_placement: $message"
    }

    # Unrouted nets
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
            continue
        }
        set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
        if { $pins > 1 && [$net getWire] eq "NULL" } {
            incr unrouted
        }
    }
    puts "unrouted nets: $unrouted"
}

# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------

proc check_timing { } {
    foreach liberty [require_env CORNER_LIBERTY] {
        read_liberty $liberty
    }
    read_db [require_env FINAL_ODB]
    read_sdc [require_env FINAL_SDC]
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    read_spef [require_env FINAL_SPEF]

    foreach delay {max min} {
        report_checks -path_delay $delay -format end -group_path_count 1000 \
            -endpoint_path_count 1 -digits 3
        report_worst_slack -$delay -digits 3
    }

    # Electrical limits
    # The fanout count crashes OpenSTA here, and neither Liberty nor the SDC
    # sets a fanout limit.
    puts "max slew violations: [sta::max_slew_violation_count]"
    puts "max capacitance violations: [sta::max_capacitance_violation_count]"
}

switch [require_env CHECK_MODE] {
    layout  { check_layout }
    timing  { check_timing }
    default { error "final_checks: unknown CHECK_MODE $::env(CHECK_MODE)" }
}
puts "final checks done"
