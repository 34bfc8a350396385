set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb

# BLOCK
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "cells $cells"
puts "cell_area_um2 [expr {$cell_area / $units / $units}]"
puts "die_area_um2 [expr {[$die dx] * [$die dy] / double($units) / $units}]"

if {$::env(FLOW_MODE) eq "timing"} {
    # TIMING
    set ::clock_tree_built 1
    read_sdc $::env(TOMVARA_ROOT)/flow/constraint.sdc
    read_spef $results/6_final.spef
    puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
    puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
    report_checks -path_delay max -group_path_count 3 -format end
    report_checks -path_delay min -group_path_count 3 -format end
    report_checks -path_delay max -fields {slew cap fanout}
    report_checks -path_delay min
    puts "antenna_violations [check_antennas]"
} else {
    # POWER
    # Both clocks at 62.5 MHz, and every register output and input port at the
    # toggle rate and duty that the logic bench's run gave it (FLOW_ACTIVITY).
    create_clock -name ref_half -period 16.0 [get_ports ref_half]
    create_clock -name fb_half -period 16.0 [get_ports fb_half]
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef
    source $::env(FLOW_ACTIVITY)

    set found 0
    set missing {}
    foreach port [all_inputs -no_clocks] {
        set name [get_full_name $port]
        if {[dict exists $activity $name]} {
            lassign [dict get $activity $name] density duty
            set_power_activity -input_ports $port -density $density -duty $duty
            incr found
        } else {
            lappend missing $name
        }
    }
    puts "annotated_inputs $found of [llength [all_inputs -no_clocks]]"

    # A register is looked up by its instance's name (the RTL register with the
    # mapper's suffix), then by the net on its output.
    set found 0
    set registers [all_registers -cells]
    foreach inst $registers {
        set outputs [get_pins -of_objects $inst -filter "direction == output"]
        set name [regsub {\$_.*$} [get_full_name $inst] ""]
        if {![dict exists $activity $name]} {
            set name [get_full_name [get_nets -of_objects [lindex $outputs 0]]]
        }
        if {![dict exists $activity $name]} {
            lappend missing [get_full_name $inst]
            continue
        }
        lassign [dict get $activity $name] density duty
        foreach pin $outputs {
            set level [expr {[get_property $pin lib_pin_name] eq "Q_N" ? 1.0 - $duty : $duty}]
            set_power_activity -pins $pin -density $density -duty $level
        }
        incr found
    }
    puts "annotated_registers $found of [llength $registers]"
    foreach name $missing { puts "not annotated: $name" }
    report_power
}
