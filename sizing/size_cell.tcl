#!/usr/bin/env tclsh

# CELL
# name type gate drain source body
set devices {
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
set ports {BL NBL RBL LW RW WL RWL VDD VSS}
set kits {sky130A}

# RULES
set supply 1.8                  ;# V
set processes {tt ss ff sf fs}
set temperatures {-40 27 125}
set typical {tt 27}
set write_ratio 1.2
set wordline_drop 0.3           ;# V, write_margin limit
set rows 16
set read_time 1.5               ;# ns, half of the 3 ns row
set grid 5                      ;# nm
set sweep_step 0.005            ;# V
set ramp_time 1e-9              ;# s
set step_limit 8
set tolerance 0.01
set jobs_max 4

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

proc corners {} {
    set result {}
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

proc check_sizes {sizes bins} {
    foreach {name type gate drain source body} $::devices {
        check_size $name $type {*}[dict get $sizes $name] $bins
    }
}

# SIZES FILE
proc parse_sizes {text origin} {
    set types {}
    foreach {name type gate drain source body} $::devices {
        dict set types $name $type
    }
    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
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
proc netlist_text {subckt sizes origin} {
    set lines [list "* $subckt, generated by sizing/size_cell.tcl from $origin, do not edit"]
    lappend lines ".subckt $subckt $::ports"
    foreach {name type gate drain source body} $::devices {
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
proc probes {type} {
    global supply wordline_drop
    set half [expr {$supply / 2}]
    if {$type eq "nfet"} {
        return [list \
            upper  [list vd $half vg $half vs 0 vb 0] [list vs 0 $half] \
            footer [list vd 0 vg $supply vs 0 vb 0] [list vd 0 $half] \
            access [list vd $half vg [expr {$supply - $wordline_drop}] vs 0 vb 0] [list vd $half $half] \
            read   [list vd $supply vg $supply vs 0 vb 0] [list vd $half $supply]]
    }
    return [list \
        trip  [list vd $half vg $half vs $supply vb $supply] [list vd $half $half] \
        write [list vd $half vg 0 vs $supply vb $supply] [list vd $half $half]]
}

proc volts {value} {
    return [format %.6g $value]
}

proc sweep_points {start stop} {
    return [expr {round(($stop - $start) / $::sweep_step) + 1}]
}

proc deck_text {type width length corner library} {
    global supply ramp_time sweep_step
    lassign $corner process temperature
    set w [format_um $width]
    set l [format_um $length]
    set area [format %.5g [expr {$width / 1000.0 * 0.29}]]
    set perimeter [format %.5g [expr {2 * $width / 1000.0 + 0.58}]]
    set sign [expr {$type eq "nfet" ? "-" : ""}]
    set lines [list \
        "* $type w=$w l=$l [corner_label $corner]" \
        ".lib $library $process" \
        ".temp $temperature" \
        "vd d 0 0" "vg g 0 0" "vs s 0 0" "vb b 0 0" \
        "xdevice d g s b sky130_fd_pr__${type}_01v8 w=$w l=$l ad=$area pd=$perimeter as=$area ps=$perimeter" \
        ".control" \
        "set num_threads=1" \
        "set width=100000" \
        "set nobreak"]
    foreach {name bias sweep} [probes $type] {
        foreach {source value} $bias {
            lappend lines "alter $source dc=[volts $value]"
        }
        lassign $sweep source start stop
        lappend lines \
            "dc $source [volts $start] [volts $stop] $sweep_step" \
            "let ${name}_x = v([string range $source 1 end])" \
            "let ${name}_i = ${sign}i(vd)" \
            "print line ${name}_x ${name}_i"
    }

    # DRAIN CAPACITANCE
    # Gate off, drain ramped over the RBL swing, charge over voltage.
    if {$type eq "nfet"} {
        set half [expr {$supply / 2}]
        lappend lines \
            "alter vd dc=[volts $half]" "alter vg dc=0" "alter vs dc=0" "alter vb dc=0" \
            "alter @vd\[pwl\] = \[ 0 [volts $half] $ramp_time [volts $supply] \]" \
            "tran [expr {$ramp_time / 1000}] $ramp_time" \
            "let drain_q = integ(-i(vd))" \
            "let drain_capacitance = drain_q\[length(drain_q)-1\] / [volts [expr {$supply - $half}]]" \
            "print line drain_capacitance"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc run_decks {decks} {
    global jobs_max deck_output deck_status running
    array unset deck_output
    array unset deck_status
    set running 0
    set pending [dict keys $decks]
    while {[llength $pending] || $running} {
        while {$running < $jobs_max && [llength $pending]} {
            set pending [lassign $pending key]
            set path [file join $::workdir $key.spice]
            write_file $path [dict get $decks $key]
            set deck_output($key) ""
            if {[catch {open |[list {*}$::ngspice -b $path 2> $path.log] r} channel]} {
                fail "cannot run ngspice ($::ngspice): $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect_deck $channel $key]
            incr running
        }
        vwait running
    }
    set outputs {}
    foreach key [dict keys $decks] {
        if {$deck_status($key) != 0} {
            set log [file join $::workdir $key.spice.log]
            set tail [lrange [split [string trim [read_file $log]] \n] end-2 end]
            fail "ngspice failed on deck $key (exit $deck_status($key)): [join $tail { / }]"
        }
        dict set outputs $key $deck_output($key)
    }
    return $outputs
}

proc collect_deck {channel key} {
    global deck_output deck_status running
    append deck_output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set deck_status($key) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set deck_status($key) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr running -1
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

proc parse_deck {key type output} {
    set vectors [parse_vectors $output]
    set result {}
    foreach {name bias sweep} [probes $type] {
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
    if {$type eq "nfet"} {
        if {![dict exists $vectors drain_capacitance]} {
            fail "ngspice gave no drain_capacitance in deck $key"
        }
        set values [numbers [dict get $vectors drain_capacitance] "drain_capacitance in deck $key"]
        if {[llength $values] != 1 || [lindex $values 0] <= 0} {
            fail "ngspice gave an unusable drain_capacitance in deck $key"
        }
        dict set result drain [expr {[lindex $values 0] * 1e15}]
    }
    return $result
}

# MEASUREMENTS
# Every deck holds one device at one corner. Results are kept for the whole run.
proc deck_key {type width length corner} {
    lassign $corner process temperature
    return [string map {- m} "${type}_${width}_${length}_${process}_$temperature"]
}

proc measure {specifications corners} {
    global measured
    set decks {}
    set types {}
    foreach specification $specifications {
        lassign $specification type width length
        foreach corner $corners {
            set key [deck_key $type $width $length $corner]
            if {![info exists measured($key)] && ![dict exists $decks $key]} {
                dict set decks $key [deck_text $type $width $length $corner $::library]
                dict set types $key $type
            }
        }
    }
    dict for {key output} [run_decks $decks] {
        set measured($key) [parse_deck $key [dict get $types $key] $output]
    }
    set result {}
    foreach specification $specifications {
        lassign $specification type width length
        foreach corner $corners {
            dict set result $specification $corner $measured([deck_key $type $width $length $corner])
        }
    }
    return $result
}

proc probe_current {probe} {
    set current [lindex [dict get $probe i] 0]
    if {$current <= 0} {
        fail "non-positive current $current A from ngspice"
    }
    return $current
}

# STACK POINT
# Upper device with its source at Vx against the footer with its drain at Vx.
proc stack_point {upper footer} {
    set voltages [dict get $upper x]
    set top [dict get $upper i]
    set bottom [dict get $footer i]
    for {set k 0} {$k < [llength $voltages] - 1} {incr k} {
        set before [expr {[lindex $top $k] - [lindex $bottom $k]}]
        set after [expr {[lindex $top $k+1] - [lindex $bottom $k+1]}]
        if {$before >= 0 && $after < 0} {
            set fraction [expr {$before / ($before - $after)}]
            set node [expr {[lindex $voltages $k] + $fraction * ([lindex $voltages $k+1] - [lindex $voltages $k])}]
            set current [expr {[lindex $bottom $k] + $fraction * ([lindex $bottom $k+1] - [lindex $bottom $k])}]
            return [list $node $current]
        }
    }
    fail "stack currents do not cross between 0 and [lindex $voltages end] V"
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

proc rbl_capacitance {inputs drain} {
    return [expr {$::rows * ([dict get $inputs cell_pitch] * [dict get $inputs wire_capacitance] + $drain)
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

proc stack_step {pull_up knob size} {
    global minimum typical
    if {$knob eq "width"} {
        set specification [list nfet $size $minimum(nfet,length)]
    } else {
        set specification [list nfet $minimum(nfet,width) $size]
    }
    set probes [dict get [measure [list $specification] [list $typical]] $specification $typical]
    lassign [stack_point [dict get $probes upper] [dict get $probes footer]] node current
    set ratio [expr {$current / $pull_up}]
    if {$knob eq "width"} {
        set next [grid_up [expr {$size / $ratio}]]
    } else {
        set next [grid_up [expr {$size * $ratio}]]
    }
    return [dict create value $ratio corner $typical next $next node $node current $current]
}

proc write_step {pull_ups size} {
    global minimum
    set specification [list nfet $size $minimum(nfet,length)]
    set ratios {}
    dict for {corner probes} [dict get [measure [list $specification] [corners]] $specification] {
        set access [probe_current [dict get $probes access]]
        dict set ratios $corner [expr {$access / [dict get $pull_ups $corner]}]
    }
    lassign [worst_corner $ratios lowest] corner ratio
    set next [expr {max($minimum(nfet,width), [grid_up [expr {$size * $::write_ratio / $ratio}]])}]
    return [dict create value $ratio corner $corner next $next]
}

# The time at another width W' follows from the measured one, taking current and drain
# charge as proportional to width: t(W') = fixed * J * W / W' + rows * drain * J.
proc read_step {inputs size} {
    global minimum rows read_time
    set specification [list nfet $size $minimum(nfet,length)]
    set times {}
    set details {}
    dict for {corner probes} [dict get [measure [list $specification] [corners]] $specification] {
        set drain [dict get $probes drain]
        set capacitance [rbl_capacitance $inputs $drain]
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
    return [dict create value $time corner $corner next $next capacitance $capacitance drain $drain]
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
        foreach name {cell_pitch wire_capacitance sense_allowance} {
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

proc derive {inputs} {
    global minimum typical
    set width $minimum(nfet,width)
    set length $minimum(nfet,length)
    set pull_up [list pfet $minimum(pfet,width) $minimum(pfet,length)]

    # single devices at minimum size, every corner
    set measured [measure [list $pull_up [list nfet $width $length]] [corners]]
    set trip_current [probe_current [dict get $measured $pull_up $typical trip]]
    set write_currents {}
    dict for {corner probes} [dict get $measured $pull_up] {
        dict set write_currents $corner [probe_current [dict get $probes write]]
    }

    # footed pull-down stack
    # With a minimum pull-up the stack can need less than the minimum width. Its width then
    # stays at the minimum and its length is raised instead until the currents match.
    set first [stack_step $trip_current width $width]
    if {[dict get $first next] >= $width} {
        set stack [iterate "trip point stack width" $width [list stack_step $trip_current width] 0]
        set stack_size [list [dict get $stack size] $length]
        set stack_note "width from the stack current"
    } else {
        set stack [iterate "trip point stack length" $length [list stack_step $trip_current length] 0]
        set stack_size [list $width [dict get $stack size]]
        set stack_note "held at minimum width (needs W [format_um [dict get $first next]] um), length from the stack current"
    }

    # access against the write
    set access [iterate "write current ratio" $width [list write_step $write_currents] 1]

    # read stack
    set read [iterate "read stack" $width [list read_step $inputs] 1]

    set sizes {}
    foreach {name type gate drain source body} $::devices {
        switch -glob -- $name {
            PM? {dict set sizes $name [list $minimum(pfet,width) $minimum(pfet,length)]}
            NM[1-4] {dict set sizes $name $stack_size}
            NA? {dict set sizes $name [list [dict get $access size] $length]}
            NM[5-7] {dict set sizes $name [list [dict get $read size] $length]}
        }
    }

    set table [list \
        [list "trip point stack In/Ip" "1.00 +- 1 %" [format %.3f [dict get $stack value]] [dict get $stack corner]] \
        [list "write current ratio" ">= [format %.2f $::write_ratio]" [format %.3f [dict get $access value]] [dict get $access corner]] \
        [list "read stack half discharge" "<= [format %.2f $::read_time] ns" "[format %.3f [dict get $read value]] ns" [dict get $read corner]]]

    set comments [list \
        [format "rbl capacitance %.2f fF at %s, estimated from drawn pitch %s um as %d x (%s um x %s fF/um + NM5 drain %.3f fF) + %s fF sense and keeper" \
             [dict get $read capacitance] [corner_label [dict get $read corner]] [dict get $inputs cell_pitch] \
             $::rows [dict get $inputs cell_pitch] [dict get $inputs wire_capacitance] [dict get $read drain] \
             [dict get $inputs sense_allowance]] \
        "rbl capacitance to be replaced by the value measured on the extracted column" \
        "NM1 to NM4 $stack_note"]
    foreach row $table {
        lassign $row name target value corner
        lappend comments "$name $value at [corner_label $corner] (target $target)"
    }
    return [dict create sizes $sizes table $table comments $comments]
}

proc print_table {table} {
    set format "%-28s %-14s %-12s %s"
    puts [format $format ratio target value corner]
    foreach row $table {
        lassign $row name target value corner
        puts [format $format $name $target $value [corner_label $corner]]
    }
}

# MAIN
proc parse_options {arguments} {
    set options [dict create netlist 0 out "" sizes "" ngspice ngspice \
        kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist {dict set options netlist 1}
            -kit - -out - -sizes - -ngspice {
                if {![llength $arguments]} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 1 end] $value
            }
            default {
                fail "unknown option '$option' (use -netlist, -kit NAME, -out DIR, -sizes FILE, -ngspice CMD)"
            }
        }
    }
    if {[dict get $options sizes] ne "" && ![dict get $options netlist]} {
        fail "-sizes is read only with -netlist"
    }
    return $options
}

proc output_paths {out} {
    global repo
    if {$out eq ""} {
        return [dict create \
            sizes [file join $repo sizing sram11t.sizes] \
            cell [file join $repo cells sram11t_cell.spice] \
            unit [file join $repo cells sram11t_unit.spice]]
    }
    return [dict create \
        sizes [file join $out sram11t.sizes] \
        cell [file join $out sram11t_cell.spice] \
        unit [file join $out sram11t_unit.spice]]
}

proc netlists {paths sizes origin} {
    return [dict create \
        [dict get $paths cell] [netlist_text sram11t_cell $sizes $origin] \
        [dict get $paths unit] [netlist_text sram11t_unit $sizes $origin]]
}

proc run {arguments} {
    global minimum
    set options [parse_options $arguments]
    set files [kit_files [dict get $options kit]]
    set bins [read_bins [dict get $files models]]
    foreach type {nfet pfet} {
        lassign [model_minimum $bins $type] minimum($type,width) minimum($type,length)
    }
    set paths [output_paths [dict get $options out]]

    if {[dict get $options netlist]} {
        set source [dict get $options sizes]
        if {$source eq ""} {
            set source [file join $::repo sizing sram11t.sizes]
        }
        require_file $source "sizes file"
        set sizes [parse_sizes [read_file $source] $source]
        check_sizes $sizes $bins
        write_outputs [netlists $paths $sizes [repo_label $source]]
        return
    }

    require_file [dict get $files library] "model library"
    set inputs [read_inputs [file join $::repo sizing inputs.tcl]]
    set ::library [dict get $files library]
    set ::ngspice [dict get $options ngspice]
    set ::workdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       size_cell.[pid].[clock clicks]]
    file mkdir $::workdir
    try {
        set result [derive $inputs]
    } finally {
        file delete -force $::workdir
    }
    set sizes [dict get $result sizes]
    check_sizes $sizes $bins
    set outputs [dict create [dict get $paths sizes] [sizes_text $sizes [dict get $result comments]]]
    write_outputs [dict merge $outputs [netlists $paths $sizes [repo_label [dict get $paths sizes]]]]
    print_table [dict get $result table]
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
