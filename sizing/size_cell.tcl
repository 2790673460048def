#!/usr/bin/env tclsh

# CELLS
# name type gate drain source body
dict set cells sram11t devices {
    PM1 pfet NQ  Q   VDD VDD
    PM2 pfet Q   NQ  VDD VDD
    NM1 nfet NQ  Q   F1  VSS
    NM2 nfet Q   NQ  F2  VSS
    NM3 nfet LW  F1  VSS VSS
    NM4 nfet RW  F2  VSS VSS
    NA1 nfet WL  BL  Q   VSS
    NA2 nfet WL  NBL NQ  VSS
    NM5 nfet RWL RBL R1  VSS
    NM6 nfet RWL R1  R2  VSS
    NM7 nfet NQ  R2  VSS VSS
}
dict set cells sram11t ports {BL NBL RBL LW RW WL RWL VDD VSS}
dict set cells sram11t floorplan floorplan
# edge dummies: gate nets tied off, ports
dict set cells sram11t dummies {
    sram_dummy_row {ties {WL VSS RWL VSS} ports {BL NBL RBL LW RW VDD VSS}}
    sram_dummy_col {ties {WL VSS RWL VSS} ports {BL NBL RBL LW RW WL RWL VDD VSS}}
}

dict set cells sram6t devices {
    PU1 pfet NQ  Q   VDD VDD
    PU2 pfet Q   NQ  VDD VDD
    PD1 nfet NQ  Q   VSS VSS
    PD2 nfet Q   NQ  VSS VSS
    PG1 nfet WL  BL  Q   VSS
    PG2 nfet WL  NBL NQ  VSS
}
dict set cells sram6t ports {BL NBL WL VDD VSS}
dict set cells sram6t floorplan floorplan_6t
dict set cells sram6t dummies {}

set kits {sky130A}

# RULES
set supply 1.8                  ;# V
set processes {tt ss ff sf fs}
set temperatures {-40 125}
set typical {tt 27}
set rows 16
set read_time 1.5               ;# ns, half of the 3 ns row
set grid 5                      ;# nm
set sweep_step 0.005            ;# V
set ramp_time 1e-9              ;# s
set step_limit 8
set tolerance 0.01
set jobs_max 4

# SWEEP
# Targets at the worst corner, above the specification's limits.
set targets {hold 500 halfselect 200 write 400 leakage 50}
set stack_widths {420 500 550 600 650 700 750 800 850 900 1000 1100 1260}  ;# nm, NM1 to NM4
set stack_length 150                                                        ;# nm
set access_widths {420 485}                                                 ;# nm, NA1 NA2
set first_sizes {420 935 485}   ;# stack W and L, access W of the first release

# PEER SWEEP
# The 6T peer is a conventional cell with minimum pull-ups and no targets of
# its own. It keeps the pull-down and access sizes with the greatest lesser
# of worst read SNM and worst write margin.
set peer_pulldown_widths {420 500 600 700 800 900 1000 1100 1260 1400 1500 1600 1700 1800 2000}  ;# nm, PD1 PD2
set peer_access_widths {420 500 600}    ;# nm, PG1 PG2
set peer_length 150                     ;# nm

set repo [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    throw SIZING $message
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc check_cell {cell} {
    if {![dict exists $::cells $cell]} {
        fail "unknown cell '$cell' (supported: [join [dict keys $::cells] {, }])"
    }
}

proc cell_devices {cell} {
    check_cell $cell
    return [dict get $::cells $cell devices]
}

# UNITS
# Sizes are held as integer nm.
proc format_um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    regsub {0$} $text {} text
    return $text
}

proc grid_up {nm} {
    global grid
    return [expr {int(ceil($nm / double($grid) - 1e-9)) * $grid}]
}

proc parse_um {text what} {
    global grid
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]} {
        fail "$what '$text' is not a number"
    }
    set nm [expr {$text * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % $grid != 0} {
        fail "$what $text um is off the $grid nm grid"
    }
    return $rounded
}

# The specification's eleven corners: tt at 27 C and every process at both
# temperature extremes.
proc corners {} {
    set result [list $::typical]
    foreach process $::processes {
        foreach temperature $::temperatures {
            lappend result [list $process $temperature]
        }
    }
    return $result
}

proc corner_label {corner} {
    lassign $corner process temperature
    return "$process ${temperature}C"
}

# KIT
proc kit_files {kit} {
    global kits env
    if {$kit ni $kits} {
        fail "unknown kit '$kit' (supported: [join $kits {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set base [file join $env(PDK_ROOT) $kit libs.tech combined]
    return [dict create \
        library [file join $base sky130.lib.spice] \
        models [file join $base continuous models_fet.spice]]
}

proc require_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what not found: $path"
    }
}

# Bins come from the .model cards of each kit subcircuit, in metres.
proc read_bins {path} {
    require_file $path "model file"
    set text [read_file $path]
    set bins {}
    foreach type {nfet pfet} {
        set subckt sky130_fd_pr__${type}_01v8
        if {![regexp -indices -lineanchor "^\\.subckt\\s+$subckt\\s" $text start]
            || ![regexp -indices -lineanchor -start [lindex $start 0] \
                     "^\\.ends\\s+$subckt\\s*$" $text finish]} {
            fail "$path has no subcircuit $subckt"
        }
        set body [string range $text [lindex $start 0] [lindex $finish 0]]
        regsub -all {\n\+} $body { } body
        set list {}
        foreach line [split $body \n] {
            if {![regexp {^\.model\s} $line]} {
                continue
            }
            set limits {}
            foreach {- key value} [regexp -all -inline {(?:^|\s)(lmin|lmax|wmin|wmax)\s*=\s*(\S+)} $line] {
                if {![string is double -strict $value]} {
                    fail "$path: $key '$value' is not a number"
                }
                dict set limits $key [expr {round($value * 1e9)}]
            }
            if {[dict size $limits] == 4} {
                lappend list [dict get $limits lmin] [dict get $limits lmax] \
                    [dict get $limits wmin] [dict get $limits wmax]
            }
        }
        if {![llength $list]} {
            fail "$path: no model bins in $subckt"
        }
        dict set bins $type $list
    }
    return $bins
}

proc model_minimum {bins type} {
    set width Inf
    set length Inf
    foreach {lmin lmax wmin wmax} [dict get $bins $type] {
        set width [expr {min($width, $wmin)}]
        set length [expr {min($length, $lmin)}]
    }
    return [list $width $length]
}

proc check_size {name type width length bins} {
    lassign [model_minimum $bins $type] wmin lmin
    if {$width < $wmin} {
        fail "$name W [format_um $width] um is below the model minimum [format_um $wmin] um"
    }
    if {$length < $lmin} {
        fail "$name L [format_um $length] um is below the model minimum [format_um $lmin] um"
    }
    if {$width % $::grid || $length % $::grid} {
        fail "$name W [format_um $width] L [format_um $length] um is off the $::grid nm grid"
    }
    foreach {lmin lmax wmin wmax} [dict get $bins $type] {
        if {$length >= $lmin && $length <= $lmax && $width >= $wmin && $width <= $wmax} {
            return
        }
    }
    fail "$name W [format_um $width] L [format_um $length] um falls in no bin of sky130_fd_pr__${type}_01v8"
}

proc check_sizes {sizes bins {cell sram11t}} {
    foreach {name type gate drain source body} [cell_devices $cell] {
        check_size $name $type {*}[dict get $sizes $name] $bins
    }
}

# SIZES FILE
# Line numbers and trimmed lines of a text, blank lines and # comments left
# out
proc data_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

proc parse_sizes {text origin {cell sram11t}} {
    set types {}
    foreach {name type gate drain source body} [cell_devices $cell] {
        dict set types $name $type
    }
    set sizes {}
    foreach {number line} [data_lines $text] {
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> name width length]} {
            fail "$origin line $number not understood: $line"
        }
        if {![dict exists $types $name]} {
            fail "$origin line $number: unknown device $name"
        }
        if {[dict exists $sizes $name]} {
            fail "$origin line $number: $name given twice"
        }
        dict set sizes $name [list [parse_um $width "$name W"] [parse_um $length "$name L"]]
    }
    set ordered {}
    dict for {name type} $types {
        if {![dict exists $sizes $name]} {
            fail "$origin has no line for $name"
        }
        dict set ordered $name [dict get $sizes $name]
    }
    return $ordered
}

proc sizes_text {sizes comments} {
    set lines [list "# generated by sizing/size_cell.tcl, do not edit"]
    foreach comment $comments {
        lappend lines "# $comment"
    }
    dict for {name size} $sizes {
        lassign $size width length
        lappend lines "$name [format_um $width] [format_um $length]"
    }
    return [join $lines \n]\n
}

# NETLISTS
# A dummy of the cell takes its devices and sizes, its own ports and its
# tied gate nets.
proc netlist_text {cell subckt sizes origin {dummy {}}} {
    set ports [dict get $::cells $cell ports]
    set ties {}
    if {[dict size $dummy]} {
        set ports [dict get $dummy ports]
        set ties [dict get $dummy ties]
    }
    set lines [list "* $subckt, generated by sizing/size_cell.tcl from $origin, do not edit"]
    lappend lines ".subckt $subckt $ports"
    foreach {name type gate drain source body} [cell_devices $cell] {
        if {[dict exists $ties $gate]} {
            set gate [dict get $ties $gate]
        }
        lassign [dict get $sizes $name] width length
        lappend lines "X$name $drain $gate $source $body sky130_fd_pr__${type}_01v8\
            w=[format_um $width] l=[format_um $length]"
    }
    lappend lines ".ends $subckt"
    return [join $lines \n]\n
}

proc repo_label {path} {
    set full [file normalize $path]
    set root [file normalize $::repo]/
    if {[string first $root $full] == 0} {
        return [string range $full [string length $root] end]
    }
    return [file tail $full]
}

# Every output goes to a temporary file first, so a failure leaves the old files in place.
proc write_outputs {files} {
    set staged {}
    try {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set temporary $path.[pid].tmp
            lappend staged $temporary $path
            write_file $temporary $text
        }
        foreach {temporary path} $staged {
            file rename -force $temporary $path
        }
    } on error {message options} {
        foreach {temporary path} $staged {
            file delete $temporary
        }
        return -options $options $message
    }
}

# DECKS
# name, bias {source volts ...}, sweep {source start stop}
proc probes {} {
    global supply
    set half [expr {$supply / 2}]
    return [list read [list vd $supply vg $supply vs 0 vb 0] [list vd $half $supply]]
}

proc volts {value} {
    return [format %.6g $value]
}

proc sweep_points {start stop} {
    return [expr {round(($stop - $start) / $::sweep_step) + 1}]
}

proc deck_text {width length corner library} {
    global supply ramp_time sweep_step
    lassign $corner process temperature
    set w [format_um $width]
    set l [format_um $length]
    set area [format %.5g [expr {$width / 1000.0 * 0.29}]]
    set perimeter [format %.5g [expr {2 * $width / 1000.0 + 0.58}]]
    set lines [list \
        "* nfet w=$w l=$l [corner_label $corner]" \
        ".lib $library $process" \
        ".temp $temperature" \
        "vd d 0 0" "vg g 0 0" "vs s 0 0" "vb b 0 0" \
        "xdevice d g s b sky130_fd_pr__nfet_01v8 w=$w l=$l ad=$area pd=$perimeter as=$area ps=$perimeter" \
        ".control" \
        "set num_threads=1" \
        "set width=100000" \
        "set nobreak"]
    foreach {name bias sweep} [probes] {
        foreach {source value} $bias {
            lappend lines "alter $source dc=[volts $value]"
        }
        lassign $sweep source start stop
        lappend lines \
            "dc $source [volts $start] [volts $stop] $sweep_step" \
            "let ${name}_x = v([string range $source 1 end])" \
            "let ${name}_i = -i(vd)" \
            "print line ${name}_x ${name}_i"
    }

    # DRAIN CAPACITANCE
    # Gate off, drain ramped over the RBL swing, charge over voltage.
    set half [expr {$supply / 2}]
    lappend lines \
        "alter vd dc=[volts $half]" "alter vg dc=0" "alter vs dc=0" "alter vb dc=0" \
        "alter @vd\[pwl\] = \[ 0 [volts $half] $ramp_time [volts $supply] \]" \
        "tran [expr {$ramp_time / 1000}] $ramp_time" \
        "let drain_q = integ(-i(vd))" \
        "let drain_capacitance = drain_q\[length(drain_q)-1\] / [volts [expr {$supply - $half}]]" \
        "print line drain_capacitance"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Every command runs in the background, jobs_max at a time. Returns the
# exit status and the output of each command that ran. No command starts
# after one has failed, so that a broken bench ends a long sweep early.
proc run_commands {commands} {
    global jobs_max job_output job_status running job_failed
    array unset job_output
    array unset job_status
    set running 0
    set job_failed 0
    set pending [dict keys $commands]
    while {([llength $pending] && !$job_failed) || $running} {
        while {$running < $jobs_max && [llength $pending] && !$job_failed} {
            set pending [lassign $pending key]
            set command [dict get $commands $key]
            set job_output($key) ""
            if {[catch {open |$command r} channel]} {
                fail "cannot run [lindex $command 0]: $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect_job $channel $key]
            incr running
        }
        vwait running
    }
    set results {}
    foreach key [dict keys $commands] {
        if {[info exists job_status($key)]} {
            dict set results $key [list $job_status($key) $job_output($key)]
        }
    }
    return $results
}

proc collect_job {channel key} {
    global job_output job_status running job_failed
    append job_output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job_status($key) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set job_status($key) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        set job_failed 1
    }
    incr running -1
}

proc run_decks {decks} {
    set commands {}
    dict for {key deck} $decks {
        set path [file join $::workdir $key.spice]
        write_file $path $deck
        dict set commands $key [list {*}$::ngspice -b $path 2> $path.log]
    }
    set outputs {}
    dict for {key result} [run_commands $commands] {
        lassign $result status output
        if {$status != 0} {
            set log [file join $::workdir $key.spice.log]
            set tail [lrange [split [string trim [read_file $log]] \n] end-2 end]
            fail "ngspice failed on deck $key (exit $status): [join $tail { / }]"
        }
        dict set outputs $key $output
    }
    return $outputs
}

# RESULTS
# ngspice prints "name = ( v0 v1 ... )" for a vector and "name = v" for a single value.
proc parse_vectors {output} {
    set vectors {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = \(\s*(.*?)\s*\)\s*$} $line -> name values]
            || [regexp {^(\w+) = (\S+)\s*$} $line -> name values]} {
            dict set vectors $name [regexp -all -inline {\S+} $values]
        }
    }
    return $vectors
}

proc numbers {values what} {
    set result {}
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$what: '$value' is not a number"
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

proc parse_deck {key output} {
    set vectors [parse_vectors $output]
    set result {}
    foreach {name bias sweep} [probes] {
        lassign $sweep source start stop
        set count [sweep_points $start $stop]
        foreach suffix {x i} {
            set vector ${name}_$suffix
            if {![dict exists $vectors $vector]} {
                fail "ngspice gave no $vector in deck $key"
            }
            set values [numbers [dict get $vectors $vector] "$vector in deck $key"]
            if {[llength $values] != $count} {
                fail "ngspice gave [llength $values] points of $vector in deck $key, expected $count"
            }
            dict set result $name $suffix $values
        }
        set voltages [dict get $result $name x]
        if {abs([lindex $voltages 0] - $start) > 1e-6 || abs([lindex $voltages end] - $stop) > 1e-6} {
            fail "ngspice swept ${name}_x over the wrong range in deck $key"
        }
    }
    if {![dict exists $vectors drain_capacitance]} {
        fail "ngspice gave no drain_capacitance in deck $key"
    }
    set values [numbers [dict get $vectors drain_capacitance] "drain_capacitance in deck $key"]
    if {[llength $values] != 1 || [lindex $values 0] <= 0} {
        fail "ngspice gave an unusable drain_capacitance in deck $key"
    }
    dict set result drain [expr {[lindex $values 0] * 1e15}]
    return $result
}

# MEASUREMENTS
# Every deck holds one nfet at one corner. Results are kept for the whole run.
proc deck_key {width length corner} {
    lassign $corner process temperature
    return [string map {- m} "nfet_${width}_${length}_${process}_$temperature"]
}

proc measure {width length corners} {
    global measured
    set decks {}
    foreach corner $corners {
        set key [deck_key $width $length $corner]
        if {![info exists measured($key)]} {
            dict set decks $key [deck_text $width $length $corner $::library]
        }
    }
    dict for {key output} [run_decks $decks] {
        set measured($key) [parse_deck $key $output]
    }
    set result {}
    foreach corner $corners {
        dict set result $corner $measured([deck_key $width $length $corner])
    }
    return $result
}

# READ STACK
# The stack current is taken as a third of one device's current. A short-channel
# stack loses less than that, so the time comes out long, on the safe side.
proc discharge_integral {read} {
    set voltages [dict get $read x]
    set currents [dict get $read i]
    set total 0.0
    for {set k 0} {$k < [llength $voltages] - 1} {incr k} {
        set low [lindex $currents $k]
        set high [lindex $currents $k+1]
        if {$low <= 0 || $high <= 0} {
            fail "non-positive read current from ngspice"
        }
        set total [expr {$total + ([lindex $voltages $k+1] - [lindex $voltages $k]) * (3 / $low + 3 / $high) / 2}]
    }
    return $total
}

proc rbl_capacitance {inputs pitch drain} {
    return [expr {$::rows * ($pitch * [dict get $inputs wire_capacitance] + $drain)
                  + [dict get $inputs sense_allowance]}]
}

proc worst_corner {values mode} {
    set worst {}
    dict for {corner value} $values {
        if {$worst eq ""
            || ($mode eq "lowest" && $value < [lindex $worst 1])
            || ($mode eq "highest" && $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# ITERATION
# A step measures at one size and proposes the next. Currents do not scale exactly with
# size, so the proposal is measured again until it moves by less than the tolerance.
proc iterate {label start step one_sided} {
    set size $start
    set tried {}
    for {set count 1} {$count <= $::step_limit} {incr count} {
        set result [{*}$step $size]
        set next [dict get $result next]
        lappend tried [format_um $size]
        set change [expr {abs($next - $size) / double($size)}]
        if {$next == $size || ($change < $::tolerance && !($one_sided && $next > $size))} {
            return [dict replace $result size $size steps $count]
        }
        set size $next
    }
    fail "$label did not settle within $::step_limit steps (tried [join $tried {, }] um)"
}

# The time at another width W' follows from the measured one, taking current and drain
# charge as proportional to width: t(W') = fixed * J * W / W' + rows * drain * J.
# The RBL pitch is the drawn height of the cell with the read stack at that width.
proc read_step {inputs sizes size} {
    global minimum rows read_time
    set pitch [lindex [cell_size [with_read $sizes $size]] 1]
    set times {}
    set details {}
    dict for {corner probes} [measure $size $minimum(nfet,length) [corners]] {
        set drain [dict get $probes drain]
        set capacitance [rbl_capacitance $inputs $pitch $drain]
        set integral [discharge_integral [dict get $probes read]]
        dict set times $corner [expr {$capacitance * $integral * 1e-6}]
        dict set details $corner [list $capacitance $drain $integral]
    }
    lassign [worst_corner $times highest] corner time
    lassign [dict get $details $corner] capacitance drain integral
    set own [expr {$rows * $drain * $integral * 1e-6}]
    if {$own >= $read_time} {
        fail "read stack cannot reach $read_time ns: its own drain load takes [format %.3f $own] ns at [corner_label $corner]"
    }
    set fixed [expr {($capacitance - $rows * $drain) * $integral * 1e-6}]
    set next [expr {max($minimum(nfet,width), [grid_up [expr {$size * $fixed / ($read_time - $own)}]])}]
    return [dict create value $time corner $corner next $next capacitance $capacitance drain $drain pitch $pitch]
}

proc with_read {sizes width} {
    foreach name {NM5 NM6 NM7} {
        dict set sizes $name [list $width $::minimum(nfet,length)]
    }
    return $sizes
}

# CELL SIZE
# The drawn width and height of a cell come from its floorplan in the layout
# scripts, which needs no Magic to run.
proc cell_size {sizes {cell sram11t}} {
    global cell_floorplan
    if {![info exists cell_floorplan]} {
        set path [file join $::repo cells layout.tcl]
        require_file $path "layout script"
        set cell_floorplan [interp create]
        if {[catch {$cell_floorplan eval [list source $path]} message]} {
            fail "$path: $message"
        }
    }
    set um {}
    dict for {name size} $sizes {
        lassign $size width length
        dict set um $name [list [expr {$width / 1000.0}] [expr {$length / 1000.0}]]
    }
    set command [dict get $::cells $cell floorplan]
    if {[catch {$cell_floorplan eval [list $command $um]} plan]} {
        fail "$command: $plan"
    }
    return [list [dict get $plan width] [dict get $plan height]]
}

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

# DERIVATION
proc read_inputs {path} {
    require_file $path "inputs file"
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter invokehidden source $path} message]} {
            fail "$path: $message"
        }
        set inputs {}
        foreach name {wire_capacitance sense_allowance} {
            if {![$interpreter eval [list info exists $name]]} {
                fail "$path does not set $name"
            }
            set value [$interpreter eval [list set $name]]
            if {![string is double -strict $value] || $value < 0} {
                fail "$path: $name '$value' is not a non-negative number"
            }
            dict set inputs $name $value
        }
    } finally {
        interp delete $interpreter
    }
    return $inputs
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

    set read [iterate "read stack" $minimum(nfet,width) [list read_step $inputs $sizes] 1]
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
        [format "rbl capacitance %.2f fF at %s, estimated from drawn pitch %s um as %d x (%s um x %s fF/um + NM5 drain %.3f fF) + %s fF sense and keeper" \
             [dict get $read capacitance] [corner_label [dict get $read corner]] [dict get $read pitch] \
             $::rows [dict get $read pitch] [dict get $inputs wire_capacitance] [dict get $read drain] \
             [dict get $inputs sense_allowance]] \
        "rbl capacitance to be replaced by the value measured on the extracted column" \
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

# MAIN
proc parse_options {arguments} {
    set options [dict create netlist 0 cell "" out "" sizes "" sweep "" ngspice "" jobs $::jobs_max \
        kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist {dict set options netlist 1}
            -cell - -kit - -out - -sizes - -sweep - -ngspice - -jobs {
                if {![llength $arguments]} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 1 end] $value
            }
            default {
                fail "unknown option '$option' (use -netlist, -cell NAME, -kit NAME, -out DIR, -sizes FILE, -sweep FILE, -ngspice CMD, -jobs N)"
            }
        }
    }
    if {[dict get $options cell] ne ""} {
        check_cell [dict get $options cell]
    }
    if {[dict get $options sizes] ne "" && ![dict get $options netlist]} {
        fail "-sizes is read only with -netlist"
    }
    if {[dict get $options sweep] ne "" && [dict get $options netlist]} {
        fail "-sweep is read only without -netlist"
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        fail "-jobs '[dict get $options jobs]' is not a positive whole number"
    }

    # The benches run the ngspice on PATH, so -ngspice reaches only the read
    # stack decks of sram11t.
    if {[dict get $options ngspice] ne "" && ([dict get $options netlist] || [selected_cell $options] ne "sram11t")} {
        fail "-ngspice applies only to the sweep of sram11t"
    }
    if {[dict get $options ngspice] eq ""} {
        dict set options ngspice ngspice
    }
    return $options
}

# The sweep runs on -cell, sram11t by default. -netlist writes the netlists
# of -cell, of the cell of -sizes (sram11t unless -cell says otherwise), or
# of every cell.
proc selected_cell {options} {
    return [expr {[dict get $options cell] eq "" ? "sram11t" : [dict get $options cell]}]
}

proc netlist_cells {options} {
    if {[dict get $options cell] eq "" && [dict get $options sizes] eq ""} {
        return [dict keys $::cells]
    }
    return [list [selected_cell $options]]
}

proc output_paths {out cell} {
    global repo
    set tables $out
    set netlists $out
    if {$out eq ""} {
        set tables [file join $repo sizing]
        set netlists [file join $repo cells]
    }
    set paths [dict create \
        sizes [file join $tables $cell.sizes] \
        sweep [file join $tables $cell.sweep] \
        cell [file join $netlists ${cell}_cell.spice] \
        unit [file join $netlists ${cell}_unit.spice] \
        dummies {}]
    foreach dummy [dict keys [dict get $::cells $cell dummies]] {
        dict set paths dummies $dummy [file join $netlists $dummy.spice]
    }
    return $paths
}

proc netlists {paths cell sizes origin} {
    set files [dict create \
        [dict get $paths cell] [netlist_text $cell ${cell}_cell $sizes $origin] \
        [dict get $paths unit] [netlist_text $cell ${cell}_unit $sizes $origin]]
    dict for {dummy path} [dict get $paths dummies] {
        dict set files $path [netlist_text $cell $dummy $sizes $origin [dict get $::cells $cell dummies $dummy]]
    }
    return $files
}

proc run {arguments} {
    global minimum
    set options [parse_options $arguments]
    set ::jobs_max [dict get $options jobs]
    set files [kit_files [dict get $options kit]]
    set bins [read_bins [dict get $files models]]
    foreach type {nfet pfet} {
        lassign [model_minimum $bins $type] minimum($type,width) minimum($type,length)
    }

    if {[dict get $options netlist]} {
        set outputs {}
        foreach cell [netlist_cells $options] {
            set source [dict get $options sizes]
            if {$source eq ""} {
                set source [file join $::repo sizing $cell.sizes]
            }
            require_file $source "sizes file"
            set sizes [parse_sizes [read_file $source] $source $cell]
            check_sizes $sizes $bins $cell
            set outputs [dict merge $outputs \
                [netlists [output_paths [dict get $options out] $cell] $cell $sizes [repo_label $source]]]
        }
        write_outputs $outputs
        return
    }

    # A recorded sweep is read instead of run when -sweep names one.
    set cell [selected_cell $options]
    set paths [output_paths [dict get $options out] $cell]
    set records {}
    if {[dict get $options sweep] ne ""} {
        require_file [dict get $options sweep] "sweep table"
        set records [parse_sweep [read_file [dict get $options sweep]] [dict get $options sweep] $cell]
    }
    foreach candidate [candidates $cell] {
        check_sizes [candidate_sizes $candidate $cell] $bins $cell
    }
    require_file [dict get $files library] "model library"
    if {$cell eq "sram11t"} {
        set inputs [read_inputs [file join $::repo sizing inputs.tcl]]
    }
    set ::library [dict get $files library]
    set ::ngspice [dict get $options ngspice]
    set ::workdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       size_cell.[pid].[clock clicks]]
    file mkdir $::workdir
    try {
        if {$cell eq "sram11t"} {
            set result [derive $inputs $records]
        } else {
            set result [derive_peer $records]
        }
    } finally {
        file delete -force $::workdir
    }
    set sizes [dict get $result sizes]
    check_sizes $sizes $bins $cell
    set outputs [dict create \
        [dict get $paths sizes] [sizes_text $sizes [dict get $result comments]] \
        [dict get $paths sweep] [sweep_text [dict get $result records] $cell]]
    write_outputs [dict merge $outputs [netlists $paths $cell $sizes [repo_label [dict get $paths sizes]]]]
    if {$cell eq "sram11t"} {
        puts [join [summary_lines [dict get $result records]] \n]
        puts ""
        print_table [dict get $result table]
    } else {
        puts [join [peer_summary_lines [dict get $result records]] \n]
        puts ""
        puts [join [dict get $result choice] \n]
        puts ""
        print_peer_table [dict get $result table]
    }
}

proc main {arguments} {
    if {[catch {run $arguments} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "SIZING"} {
            puts stderr "size_cell: $message"
        } else {
            puts stderr "size_cell: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $::argv
}
