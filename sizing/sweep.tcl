# SWEEP
# Each candidate is a W and L for the pull-downs (the stack NM1 to NM4 of
# sram11t, PD1 and PD2 of sram6t) and an access W, with minimum pull-ups and
# read stack. The schematic unit is run through the benches themselves at
# every corner, and each bench takes the unit as its first argument.
# figure, bench and its arguments after the unit, printed figure
dict set cells sram11t sweep {
    hold       {dc_margin.tcl hold geometry}       snm_mv
    halfselect {dc_margin.tcl halfselect geometry} snm_mv
    write      {write.tcl margin}                  wm_mv
    leakage    {leak.tcl}                          cell_pa
}
dict set cells sram11t pulldown stack
dict set cells sram6t sweep {
    hold       {dc_margin.tcl hold geometry}       snm_mv
    read       {dc_margin.tcl read geometry}       snm_mv
    write      {write.tcl margin}                  wm_mv
    leakage    {leak.tcl}                          cell_pa
}
dict set cells sram6t pulldown pull-down
set figure_labels {
    hold       "hold SNM"
    halfselect "WL half-select SNM"
    read       "read SNM"
    write      "write margin"
}

# The DC margins of a cell's sweep, hold first and write last
proc margin_figures {cell} {
    check_cell $cell
    set figures {}
    foreach {figure command name} [dict get $::cells $cell sweep] {
        if {$figure ne "leakage"} {
            lappend figures $figure
        }
    }
    return $figures
}

proc candidates {{cell sram11t}} {
    global stack_widths stack_length access_widths first_sizes
    global peer_pulldown_widths peer_access_widths peer_length
    check_cell $cell
    if {$cell eq "sram6t"} {
        set result {}
        foreach access $peer_access_widths {
            foreach pulldown $peer_pulldown_widths {
                lappend result [list $pulldown $peer_length $access]
            }
        }
        return $result
    }
    set result [list $first_sizes]
    foreach access $access_widths {
        foreach stack $stack_widths {
            lappend result [list $stack $stack_length $access]
        }
    }
    return $result
}

proc candidate_sizes {candidate {cell sram11t}} {
    global minimum
    lassign $candidate stack_width stack_length access_width
    set sizes {}
    foreach {name type gate drain source body} [cell_devices $cell] {
        switch -glob -- $name {
            PM? - PU? {dict set sizes $name [list $minimum(pfet,width) $minimum(pfet,length)]}
            NM[1-4] - PD? {dict set sizes $name [list $stack_width $stack_length]}
            NA? - PG? {dict set sizes $name [list $access_width $minimum(nfet,length)]}
            NM[5-7] {dict set sizes $name [list $minimum(nfet,width) $minimum(nfet,length)]}
            default {fail "no sweep size for device $name of $cell"}
        }
    }
    return $sizes
}

proc candidate_label {candidate} {
    lassign $candidate stack_width stack_length access_width
    return "[format_um $stack_width]/[format_um $stack_length] [format_um $access_width]"
}

proc corner_name {corner} {
    lassign $corner process temperature
    return [string map {- m} "${process}_$temperature"]
}

# The run folder gets the kit models at the corner and the ngspice settings of
# the sign-off runs, so that a figure here is the bench's on the schematic.
proc bench_folder {folder netlist corner} {
    global library supply
    lassign $corner process temperature
    file mkdir $folder
    write_file [file join $folder header.spice] [join [list \
        "* [corner_label $corner]" ".lib $library $process" ".option seed=1" \
        ".temp $temperature" ".param vdd=[volts $supply]"] \n]\n
    write_file [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]\n
    return [list env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=[volts $supply] SIGNOFF_TEMP=$temperature \
        SIGNOFF_CORNER=[corner_name $corner] SIGNOFF_SEED=1 SIGNOFF_WRITE_PULSE=1e-9]
}

proc bench_figure {output name what} {
    set values [regexp -all -line -inline "^$name = (\\S+)\$" $output]
    if {[llength $values] != 2} {
        fail "$what printed [expr {[llength $values] / 2}] values of $name"
    }
    return [lindex [numbers [list [lindex $values 1]] "$name of $what"] 0]
}

# The choice is made from the figures as the table records them, so that a
# run from the recorded table picks the same sizes.
proc run_sweep {{cell sram11t}} {
    global typical
    set benches [dict get $::cells $cell sweep]
    set commands {}
    set names {}
    foreach {figure command name} $benches {
        dict set names $figure $name
    }
    set index 0
    foreach candidate [candidates $cell] {
        set folder [file join $::workdir candidate[incr index]]
        file mkdir $folder
        set netlist [file join $folder ${cell}_unit.spice]
        write_file $netlist [netlist_text $cell ${cell}_unit [candidate_sizes $candidate $cell] "the sweep"]
        foreach corner [corners] {
            foreach {figure command name} $benches {
                if {$figure eq "leakage" && $corner ne $typical} {
                    continue
                }
                set environment [bench_folder [file join $folder [corner_name $corner]_$figure] $netlist $corner]
                set arguments [lassign $command script]
                dict set commands [list $candidate $corner $figure] \
                    [list {*}$environment [info nameofexecutable] [file join $::repo benches $script] \
                         ${cell}_unit {*}$arguments 2>@1]
            }
        }
    }
    set records {}
    dict for {key result} [run_commands $commands] {
        lassign $key candidate corner figure
        lassign $result status output
        set what "the $figure bench at [corner_label $corner] on [candidate_label $candidate]"
        if {$status != 0} {
            set tail [lrange [split [string trim $output] \n] end-2 end]
            fail "$what failed (exit $status): [join $tail { / }]"
        }
        dict set records $candidate $corner $figure [bench_figure $output [dict get $names $figure] $what]
    }
    return [parse_sweep [sweep_text $records $cell] "the sweep of $cell" $cell]
}

# SWEEP TABLE
# One line a candidate and corner; leakage only at tt and 27 C.
proc sweep_text {records {cell sram11t}} {
    global typical figure_labels
    lassign [margin_figures $cell] hold margin write
    set lines [list \
        "# generated by sizing/size_cell.tcl, do not edit" \
        "# schematic ${cell}_unit with the kit models at every corner, through benches/dc_margin.tcl hold and $margin (geometry), benches/write.tcl margin and benches/leak.tcl" \
        "# [dict get $::cells $cell pulldown] W/L um, access W um, corner, hold SNM mV, [dict get $figure_labels $margin] mV, write margin mV, leakage pA"]
    dict for {candidate by_corner} $records {
        foreach corner [corners] {
            set values [dict get $by_corner $corner]
            set leakage [expr {$corner eq $typical ? [format %.3f [dict get $values leakage]] : "-"}]
            lappend lines [format "%-11s %-6s %-7s %8.2f %8.2f %7.1f %8s" \
                [lindex [candidate_label $candidate] 0] [lindex [candidate_label $candidate] 1] [corner_name $corner] \
                [dict get $values $hold] [dict get $values $margin] [dict get $values $write] $leakage]
        }
    }
    return [join $lines \n]\n
}

proc parse_sweep {text origin {cell sram11t}} {
    global typical
    set figures [margin_figures $cell]
    set names {}
    foreach corner [corners] {
        dict set names [corner_name $corner] $corner
    }
    set records {}
    foreach {number line} [data_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || ![regexp {^([0-9.]+)/([0-9.]+)$} [lindex $fields 0] -> stack_width stack_length]} {
            fail "$origin line $number not understood: $line"
        }
        lassign $fields - access name hold margin write leakage
        if {![dict exists $names $name]} {
            fail "$origin line $number: unknown corner $name"
        }
        set corner [dict get $names $name]
        set pulldown [dict get $::cells $cell pulldown]
        set candidate [list [parse_um $stack_width "$pulldown W"] [parse_um $stack_length "$pulldown L"] [parse_um $access "access W"]]
        if {[dict exists $records $candidate $corner]} {
            fail "$origin line $number: [candidate_label $candidate] at [corner_label $corner] given twice"
        }
        set values {}
        foreach figure $figures value [list $hold $margin $write] {
            dict set values $figure [lindex [numbers [list $value] "$origin line $number"] 0]
        }
        if {$corner eq $typical} {
            dict set values leakage [lindex [numbers [list $leakage] "$origin line $number"] 0]
        } elseif {$leakage ne "-"} {
            fail "$origin line $number: leakage is taken at [corner_label $typical] only"
        }
        dict set records $candidate $corner $values
    }
    if {![dict size $records]} {
        fail "$origin holds no candidate"
    }
    if {![regexp -line "^# schematic ${cell}_unit\\s" $text]} {
        fail "$origin is no sweep table of ${cell}_unit: its header names another schematic or none"
    }
    dict for {candidate by_corner} $records {
        foreach corner [corners] {
            if {![dict exists $by_corner $corner]} {
                fail "$origin has no line for [candidate_label $candidate] at [corner_label $corner]"
            }
        }
    }
    return $records
}

# CHOICE
# Lowest value of a figure over the corners, and its corner
proc worst_figure {by_corner figure} {
    set values {}
    dict for {corner figures} $by_corner {
        dict set values $corner [dict get $figures $figure]
    }
    lassign [worst_corner $values lowest] corner value
    return [list $value $corner]
}

# Worst corner of each figure, and whether every target is met there.
proc candidate_summary {by_corner} {
    global targets typical
    set summary {}
    set meets 1
    foreach figure {hold halfselect write} {
        lassign [worst_figure $by_corner $figure] value corner
        dict set summary $figure [list $value $corner]
        if {$value < [dict get $targets $figure]} {
            set meets 0
        }
    }
    set leakage [dict get $by_corner $typical leakage]
    dict set summary leakage [list $leakage $typical]
    if {$leakage > [dict get $targets leakage]} {
        set meets 0
    }
    dict set summary meets $meets
    return $summary
}

# The smallest drawn cell that meets every target; of equal areas, the one
# with the larger worst half-select SNM.
proc choose {records} {
    set best {}
    dict for {candidate by_corner} $records {
        set summary [candidate_summary $by_corner]
        if {![dict get $summary meets]} {
            continue
        }
        lassign [cell_size [candidate_sizes $candidate]] width height
        set area [expr {round($width * $height * 1e6)}]
        set margin [lindex [dict get $summary halfselect] 0]
        if {$best eq "" || $area < [lindex $best 1]
            || ($area == [lindex $best 1] && $margin > [lindex $best 2])} {
            set best [list $candidate $area $margin]
        }
    }
    if {$best eq ""} {
        fail "no candidate of the sweep meets every target ($::targets)"
    }
    return [lindex $best 0]
}

proc summary_lines {records} {
    set lines [list [format "%-11s %-6s %-13s %-20s %-20s %-20s %-10s %s" \
        stack access "cell um2" "hold mV" "half-select mV" "write mV" "leak pA" meets]]
    dict for {candidate by_corner} $records {
        set summary [candidate_summary $by_corner]
        lassign [cell_size [candidate_sizes $candidate]] width height
        set row [list [lindex [candidate_label $candidate] 0] [lindex [candidate_label $candidate] 1] \
            [format %.2f [expr {$width * $height}]]]
        foreach figure {hold halfselect write} {
            lassign [dict get $summary $figure] value corner
            lappend row "[format %.1f $value] [corner_name $corner]"
        }
        lappend row [format %.2f [lindex [dict get $summary leakage] 0]] [expr {[dict get $summary meets] ? "yes" : "no"}]
        lappend lines [format "%-11s %-6s %-13s %-20s %-20s %-20s %-10s %s" {*}$row]
    }
    return $lines
}

# PEER CHOICE
# Worst corner of each figure, and the lesser of the worst read SNM and the
# worst write margin.
proc peer_summary {by_corner} {
    global typical
    set summary {}
    foreach figure {hold read write} {
        dict set summary $figure [worst_figure $by_corner $figure]
    }
    dict set summary leakage [list [dict get $by_corner $typical leakage] $typical]
    set read [lindex [dict get $summary read] 0]
    set write [lindex [dict get $summary write] 0]
    dict set summary lesser [expr {min($read, $write)}]
    dict set summary limit [expr {$read <= $write ? "read" : "write"}]
    return $summary
}

# Cell ratio (pull-down over access) and pull-up ratio (access over
# pull-up), each of W/L
proc peer_ratios {sizes} {
    foreach name {PU1 PD1 PG1} {
        lassign [dict get $sizes $name] width length
        set strength($name) [expr {double($width) / $length}]
    }
    return [list [expr {$strength(PD1) / $strength(PG1)}] [expr {$strength(PG1) / $strength(PU1)}]]
}

proc peer_area {candidate} {
    lassign [cell_size [candidate_sizes $candidate sram6t] sram6t] width height
    return [expr {round($width * $height * 1e6)}]
}

# Entries are {candidate margin area}. Equal margins and areas go to the
# narrower pull-down, then the shorter one, then the narrower access
# device, so that the order of the table never decides.
proc peer_better {entry best} {
    lassign $entry candidate margin area
    lassign $best best_candidate best_margin best_area
    if {$margin != $best_margin} {
        return [expr {$margin > $best_margin}]
    }
    if {$area != $best_area} {
        return [expr {$area < $best_area}]
    }
    foreach value $candidate other $best_candidate {
        if {$value != $other} {
            return [expr {$value < $other}]
        }
    }
    return 0
}

# The greatest lesser of worst read SNM and worst write margin; of equal
# margins, the smaller drawn cell.
proc choose_peer {records} {
    set best {}
    dict for {candidate by_corner} $records {
        set entry [list $candidate [dict get [peer_summary $by_corner] lesser] [peer_area $candidate]]
        if {$best eq "" || [peer_better $entry $best]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        fail "the sweep holds no candidate"
    }
    if {[lindex $best 1] <= 0} {
        fail "no candidate of the sweep keeps a read SNM and a write margin above zero at every corner"
    }
    return [lindex $best 0]
}

proc peer_summary_lines {records} {
    set format "%-11s %-6s %-10s %-13s %-9s %-18s %-18s %-18s %-8s %s"
    set lines [list [format $format pull-down access "cell ratio" "pull-up ratio" "cell um2" \
        "hold mV" "read mV" "write mV" "leak pA" "lesser mV"]]
    dict for {candidate by_corner} $records {
        set summary [peer_summary $by_corner]
        set sizes [candidate_sizes $candidate sram6t]
        lassign [cell_size $sizes sram6t] width height
        lassign [peer_ratios $sizes] cell_ratio pullup_ratio
        set row [concat [candidate_label $candidate] [list [format %.2f $cell_ratio] [format %.2f $pullup_ratio] \
            [format %.2f [expr {$width * $height}]]]]
        foreach figure {hold read write} {
            lassign [dict get $summary $figure] value corner
            lappend row "[format %.1f $value] [corner_name $corner]"
        }
        lappend row [format %.2f [lindex [dict get $summary leakage] 0]] \
            "[format %.1f [dict get $summary lesser]] [dict get $summary limit]"
        lappend lines [format $format {*}$row]
    }
    return $lines
}
