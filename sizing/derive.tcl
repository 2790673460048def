# DERIVATION
proc read_inputs {path} {
    require_file $path "inputs file"
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter invokehidden source $path} message]} {
            fail "$path: $message"
        }
        set values {}
        foreach name {rbl_capacitance rbl_width rbl_drains rbl_run} {
            if {![$interpreter eval [list info exists $name]]} {
                fail "$path does not set $name"
            }
            dict set values $name [$interpreter eval [list set $name]]
        }
    } finally {
        interp delete $interpreter
    }

    set width [parse_um [dict get $values rbl_width] "$path: rbl_width"]
    if {$width <= 0} {
        fail "$path: rbl_width [dict get $values rbl_width] um is not a positive width"
    }
    set drains [dict get $values rbl_drains]
    if {![string is integer -strict $drains] || $drains < 1} {
        fail "$path: rbl_drains '$drains' is not a positive whole number"
    }
    set run [string trim [dict get $values rbl_run]]
    if {$run eq ""} {
        fail "$path: rbl_run is empty"
    }
    return [dict create \
        rbl_capacitance [measured_capacitance [dict get $values rbl_capacitance] $path] \
        rbl_width $width rbl_drains [expr {int($drains)}] rbl_run $run]
}

# A corner and fF pair for each corner. Pairs are read in order, because a
# dict would keep the last of a repeated corner without a word.
proc measured_capacitance {pairs path} {
    if {![string is list $pairs] || [llength $pairs] % 2} {
        fail "$path: rbl_capacitance is not a list of corner and fF pairs"
    }
    set result {}
    foreach {key value} $pairs {
        if {![string is list $key] || [list {*}$key] ni [corners]} {
            fail "$path: rbl_capacitance gives an unknown corner '$key'"
        }
        set corner [list {*}$key]
        if {[dict exists $result $corner]} {
            fail "$path: rbl_capacitance gives [corner_label $corner] twice"
        }
        set capacitance [lindex [numbers [list $value] "$path: rbl_capacitance at [corner_label $corner]"] 0]
        if {$capacitance <= 0} {
            fail "$path: rbl_capacitance at [corner_label $corner] is $value fF, not above zero"
        }
        dict set result $corner $capacitance
    }
    foreach corner [corners] {
        if {![dict exists $result $corner]} {
            fail "$path: rbl_capacitance has no figure for [corner_label $corner]"
        }
    }
    return $result
}

proc rbl_comment {inputs read} {
    set corner [dict get $read corner]
    set source [format "measured on the extracted sram11t_col16 by benches/rbl.tcl (%s) with NM5 %s um" \
                    [dict get $inputs rbl_run] [format_um [dict get $inputs rbl_width]]]
    if {[dict get $read size] == [dict get $inputs rbl_width]} {
        return [format "rbl capacitance %.2f fF at %s, %s" [dict get $read capacitance] [corner_label $corner] $source]
    }
    return [format "rbl capacitance %.2f fF at %s with NM5 %s um: %.2f fF %s, its %d NM5 drains taken at %.3f fF in place of %.3f fF" \
                [dict get $read capacitance] [corner_label $corner] [format_um [dict get $read size]] \
                [dict get $inputs rbl_capacitance $corner] $source [dict get $inputs rbl_drains] \
                [dict get $read drain] [dict get $read measured_drain]]
}

# The read stack decks run first, so a broken ngspice stops the run before the sweep.
proc derive {inputs records} {
    global minimum
    measure $minimum(nfet,width) $minimum(nfet,length) [corners]
    if {$records eq ""} {
        set records [run_sweep]
    }
    set chosen [choose $records]
    set summary [candidate_summary [dict get $records $chosen]]
    set sizes [candidate_sizes $chosen]

    set read [iterate "read stack" $minimum(nfet,width) [list read_step $inputs] 1]
    set sizes [with_read $sizes [dict get $read size]]
    lassign [cell_size $sizes] width height

    set table {}
    foreach {figure label unit} {hold "hold SNM" mV halfselect "WL half-select SNM" mV write "write margin" mV} {
        lassign [dict get $summary $figure] value corner
        lappend table [list "worst $label" ">= [dict get $::targets $figure] $unit" "[format %.1f $value] $unit" $corner]
    }
    lassign [dict get $summary leakage] value corner
    lappend table [list "leakage" "<= [dict get $::targets leakage] pA" "[format %.2f $value] pA" $corner]
    lappend table [list "read stack half discharge" "<= [format %.2f $::read_time] ns" "[format %.3f [dict get $read value]] ns" [dict get $read corner]]

    set comments [list \
        [rbl_comment $inputs $read] \
        "NM1 to NM4 [format_um [lindex $chosen 0]]/[format_um [lindex $chosen 1]] and NA1 NA2 [format_um [lindex $chosen 2]] um: the smallest cell of the sweep in sizing/sram11t.sweep that meets every target" \
        [format "drawn cell %s x %s um" [format %.3f $width] [format %.3f $height]]]
    foreach row $table {
        lassign $row name target value corner
        lappend comments "$name $value at [corner_label $corner] (target $target)"
    }
    return [dict create sizes $sizes table $table comments $comments records $records]
}

proc derive_peer {records} {
    if {$records eq ""} {
        set records [run_sweep sram6t]
    }
    set chosen [choose_peer $records]
    set summary [peer_summary [dict get $records $chosen]]
    set sizes [candidate_sizes $chosen sram6t]
    lassign [cell_size $sizes sram6t] width height
    lassign [peer_ratios $sizes] cell_ratio pullup_ratio

    set table {}
    foreach {figure label} {hold "hold SNM" read "read SNM" write "write margin"} {
        lassign [dict get $summary $figure] value corner
        lappend table [list "worst $label" "[format %.1f $value] mV" $corner]
    }
    lassign [dict get $summary leakage] value corner
    lappend table [list leakage "[format %.2f $value] pA" $corner]

    set label {}
    foreach name {PD1 PG1 PU1} {
        lappend label "[format_um [lindex [dict get $sizes $name] 0]]/[format_um [lindex [dict get $sizes $name] 1]]"
    }
    lassign $label pulldown access pullup
    set comments [list \
        "PU1 PU2 $pullup um, the model minimum" \
        "PD1 PD2 $pulldown and PG1 PG2 $access um: the greatest lesser of worst read SNM and worst write margin in sizing/sram6t.sweep, of equal margins the smaller cell" \
        [format "cell ratio %.2f (PD over PG, W/L) and pull-up ratio %.2f (PG over PU, W/L)" $cell_ratio $pullup_ratio] \
        [format "lesser margin %.1f mV (worst %s)" [dict get $summary lesser] \
             [expr {[dict get $summary limit] eq "read" ? "read SNM" : "write margin"}]] \
        [format "drawn cell %s x %s um" [format %.3f $width] [format %.3f $height]]]

    # A choice at the widest pull-down or access device of the table may lie
    # short of the greatest lesser margin, so the sizes file says so.
    foreach {index label} {0 "pull-down" 2 "access device"} {
        set widest [tcl::mathfunc::max {*}[lmap candidate [dict keys $records] {lindex $candidate $index}]]
        if {[lindex $chosen $index] == $widest} {
            lappend comments "$label at the widest W of the sweep, past which the lesser margin may still grow"
        }
    }
    set choice $comments
    foreach row $table {
        lassign $row name value corner
        lappend comments "$name $value at [corner_label $corner]"
    }
    return [dict create sizes $sizes table $table choice $choice comments $comments records $records]
}

proc print_peer_table {table} {
    set format "%-28s %-12s %s"
    puts [format $format figure value corner]
    foreach row $table {
        lassign $row name value corner
        puts [format $format $name $value [corner_label $corner]]
    }
}

proc print_table {table} {
    set format "%-28s %-14s %-12s %s"
    puts [format $format figure target value corner]
    foreach row $table {
        lassign $row name target value corner
        puts [format $format $name $target $value [corner_label $corner]]
    }
}
