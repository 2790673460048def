# Shared procedures of the bitcell benches. A bench runs in $SIGNOFF_DIR,
# includes $SIGNOFF_HEADER and a probe copy of $SIGNOFF_NETLIST, and prints
# "name = value" lines for signoff.

set bench_dir [file dirname [file normalize [info script]]]
set repo_dir [file dirname $bench_dir]

proc fail {message} {
    puts stderr "bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CELLS
# Port order of each unit and the level of every line in each DC state, 1
# for VDD. A write set gives the column lines of write one and write zero;
# the lines that it leaves out keep their hold levels. The leakage lines are
# those whose current the leak bench sums in hold.
set cells {
    sram11t_unit {
        ports {BL NBL RBL LW RW WL RWL VDD VSS}
        states {
            hold           {BL 1 NBL 1 RBL 1 WL 0 RWL 0 LW 1 RW 1}
            hold_published {BL 1 NBL 1 RBL 1 WL 0 RWL 0 LW 1 RW 0}
            read           {BL 1 NBL 1 RBL 1 WL 0 RWL 1 LW 1 RW 1}
            halfselect     {BL 1 NBL 1 RBL 1 WL 1 RWL 0 LW 1 RW 1}
        }
        leakage {VDD BL NBL RBL}
        writes {
            library {one {BL 1 NBL 0 LW 0 RW 1} zero {BL 0 NBL 1 LW 1 RW 0} prefix "" xcheck 0}
            uncut   {one {BL 1 NBL 0 LW 1 RW 1} zero {BL 0 NBL 1 LW 1 RW 1} prefix uncut_ xcheck 1}
        }
    }
    sram6t_unit {
        ports {BL NBL WL VDD VSS}
        states {
            hold {BL 1 NBL 1 WL 0}
            read {BL 1 NBL 1 WL 1}
        }
        leakage {VDD BL NBL}
        writes {
            library {one {BL 1 NBL 0} zero {BL 0 NBL 1} prefix "" xcheck 1}
        }
    }
}

# An entry of a table, or an error that names the entries it holds
proc entry {table key what} {
    if {![dict exists $table $key]} {
        error "$what '$key' (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

proc cell_entry {cell} {
    return [entry $::cells $cell "unknown cell"]
}

# every port but the supplies
proc signal_ports {cell} {
    return [lmap port [dict get [cell_entry $cell] ports] {
        if {$port in {VDD VSS}} continue
        set port
    }]
}

proc probe_name {cell} {
    return [string map {_unit _probe} $cell]
}

proc states {cell} {
    return [dict keys [dict get [cell_entry $cell] states]]
}

# Levels of one state, which must give every signal port once
proc state_levels {cell state} {
    set levels [entry [dict get [cell_entry $cell] states] $state "$cell has no state"]
    if {[lsort [dict keys $levels]] ne [lsort [signal_ports $cell]] || [llength $levels] != 2 * [llength [signal_ports $cell]]} {
        error "state $state of $cell does not give each of [signal_ports $cell] once"
    }
    dict for {port level} $levels {
        if {$level ni {0 1}} {
            error "state $state of $cell sets $port to '$level', not 0 or 1"
        }
    }
    return $levels
}

proc write_sets {cell} {
    return [dict keys [dict get [cell_entry $cell] writes]]
}

# A write set drives the same column lines in both writes, never WL, which
# the bench pulses, and never a supply.
proc write_set {cell kind} {
    set entry [entry [dict get [cell_entry $cell] writes] $kind "$cell has no write set"]
    set lines [lsort [dict keys [dict get $entry one]]]
    if {$lines ne [lsort [dict keys [dict get $entry zero]]]} {
        error "write set $kind of $cell drives other lines in write one and write zero"
    }
    foreach write {one zero} {
        dict for {port level} [dict get $entry $write] {
            if {$port ni [signal_ports $cell] || $port eq "WL"} {
                error "write set $kind of $cell drives $port, which is no column line"
            }
            if {$level ni {0 1}} {
                error "write set $kind of $cell sets $port to '$level' in write $write, not 0 or 1"
            }
        }
    }
    return $entry
}

# Nodes of an instance in the cell's port order: VDD on vdd, VSS on ground,
# every other port on the node that nodes gives or on its own name.
proc port_nodes {cell {nodes {}}} {
    set result {}
    foreach port [dict get [cell_entry $cell] ports] {
        if {[dict exists $nodes $port]} {
            lappend result [dict get $nodes $port]
        } elseif {$port eq "VSS"} {
            lappend result 0
        } else {
            lappend result [string tolower $port]
        }
    }
    return [join $result]
}

# One source a line, at the line's level of VDD, lines in skip left out
proc line_sources {levels vdd {skip {}}} {
    set text ""
    dict for {port level} $levels {
        if {$port in $skip} continue
        set line [string tolower $port]
        append text "v$line $line 0 [expr {$level * $vdd}]\n"
    }
    return $text
}

# ENVIRONMENT
proc bench_context {} {
    set context [dict create]
    foreach {key name} {
        dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP corner SIGNOFF_CORNER
    } {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        dict set context $key $::env($name)
    }
    if {![string is double -strict [dict get $context vdd]]} {
        fail "SIGNOFF_VDD '[dict get $context vdd]' is not a number"
    }
    return $context
}

# PROBE NETLIST
# Folds SPICE continuation lines so that every element is one line.
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc net_of {node name} {
    return [regexp -nocase "^${name}(__\\S*)?\$" $node]
}

# Copies subckt $cell as $probe with four more ports: the storage nodes q and
# nq, and the gates of the two inverters, gq (gates that were on q) and gnq
# (gates that were on nq). An inverter's device has its gate on one storage
# node and its drain or source on the other; every other device keeps its
# gate. Tying gq to q and gnq to nq gives the intact cell back.
proc probe_netlist {text cell probe} {
    set lines [spice_lines $text]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subckt $cell in the netlist"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    if {[string toupper $ports] ne [dict get [cell_entry $cell] ports]} {
        error "subckt $cell has the ports '$ports', not [dict get [cell_entry $cell] ports]"
    }
    set out {}
    set moved {gq 0 gnq 0}
    set seen {q 0 nq 0}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            lappend out $line
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            lappend out [join [concat .subckt $probe [lrange $words 2 end] q nq gq gnq]]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            lappend out ".ends $probe"
            set inside 0
            break
        }
        foreach node [lrange $words 1 end] {
            if {[string equal -nocase $node q]} {dict set seen q 1}
            if {[string equal -nocase $node nq]} {dict set seen nq 1}
        }
        if {[regexp -nocase {^[xm]} $first] && [llength $words] >= 6 && [regexp -nocase {fet} [lindex $words 5]]} {
            lassign [lrange $words 1 4] drain gate source body
            set new $gate
            if {[net_of $gate q] && ([net_of $drain nq] || [net_of $source nq])} {
                set new gq
            } elseif {[net_of $gate nq] && ([net_of $drain q] || [net_of $source q])} {
                set new gnq
            }
            if {$new ne $gate} {
                dict incr moved $new
                lset words 2 $new
                set line [join $words]
            }
        }
        lappend out $line
    }
    if {$inside} {
        error "subckt $cell has no .ends"
    }
    foreach node {q nq} {
        if {![dict get $seen $node]} {
            error "the netlist has no net $node"
        }
    }
    foreach node {gq gnq} {
        if {[dict get $moved $node] == 0} {
            error "no inverter gate was found for $node"
        }
    }
    return [dict create text "[join $out \n]\n" moved $moved]
}

# Reads the environment, moves to the run folder and writes probe.spice.
proc prepare_bench {cell} {
    if {[catch {cell_entry $cell} message]} {
        fail $message
    }
    set context [bench_context]
    cd [dict get $context dir]
    if {[catch {probe_netlist [read_text [dict get $context netlist]] $cell [probe_name $cell]} probe]} {
        fail $probe
    }
    write_text probe.spice [dict get $probe text]
    if {[catch {draw_prints [dict get $probe text] [probe_name $cell]} prints]} {
        fail $prints
    }
    set ::draw_prints $prints
    if {[catch {mismatch_drawn [read_text [dict get $context header]]} drawn]} {
        fail "$drawn in [dict get $context header]"
    }
    dict set context sampled $drawn
    return $context
}

# MISMATCH DRAWS
# ngspice draws the kit's mismatch for every device instance as it reads a
# deck, in the order of the instances, so two copies of the cell in one deck
# are two random cells. Every probe deck therefore holds one cell, x1, and
# prints the threshold shift of each of its devices before its analysis. In
# the kit's nfet_01v8 and pfet_01v8, delvto is the one parameter that holds a
# mismatch draw (the other AGAUSS terms are commented out).
set draw_tolerance 1e-6                   ;# relative
set draws {}
set draw_prints ""

# Whether the header switches the kit's mismatch on. The last setting counts,
# and a header without one draws none.
proc mismatch_drawn {text} {
    set drawn 0
    foreach {line value} [regexp -all -inline -line -nocase {^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$} $text] {
        if {$value ni {0 1}} {
            error "MC_MM_SWITCH is '$value', not 0 or 1"
        }
        set drawn $value
    }
    return $drawn
}

# Print lines for the delvto of every kit device of the probe, as instance x1
proc draw_prints {text probe} {
    set prints {}
    set inside 0
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $probe]} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^x} $first] && [llength $words] >= 6 &&
                  [regexp -nocase {^sky130_fd_pr__[np]fet_01v8$} [lindex $words 5]]} {
            set model [string tolower [lindex $words 5]]
            lappend prints "print @m.x1.$first.m$model\[delvto\]"
        }
    }
    if {![llength $prints]} {
        error "subckt $probe holds no nfet_01v8 or pfet_01v8"
    }
    return "set numdgt=12\n[join $prints \n]\n"
}

# Device and delvto of each printed draw, in the order printed
proc parse_draws {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*@m\.x1\.(\S+)\[delvto\]\s*=\s*(\S*)\s*$} $line -> device value]} {
            if {[string first {[delvto]} [string tolower $line]] >= 0} {
                error "garbled draw line '[string trim $line]'"
            }
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "delvto '$value' of $device is not a number"
        }
        if {[dict exists $values $device]} {
            error "the draw of $device was printed twice"
        }
        dict set values $device $value
    }
    if {![dict size $values]} {
        error "no draw was printed"
    }
    return $values
}

# Every device of a deck's draws against those of the first deck
proc compare_draws {first draws} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $draws]]} {
        error "the devices [lsort [dict keys $draws]] are not those of the first deck, [lsort [dict keys $first]]"
    }
    dict for {device value} $first {
        set other [dict get $draws $device]
        if {abs($value - $other) > $::draw_tolerance * max(abs($value), abs($other))} {
            error "$device drew delvto $other V, against $value V in the first deck"
        }
    }
}

# A probe deck's run: its draws must equal those of the bench's first deck.
proc run_probe_deck {deck} {
    set output [run_ngspice $deck]
    if {[catch {parse_draws $output} draws]} {
        fail "$deck: $draws"
    }
    if {![llength $::draws]} {
        set ::draws [list $deck $draws]
    } elseif {[catch {compare_draws [lindex $::draws 1] $draws} message]} {
        fail "$deck is not the cell of [lindex $::draws 0]: $message"
    }
    return $output
}

# NGSPICE
proc run_ngspice {deck} {
    set log [file rootname $deck].log
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck: [lrange [split [read_text $log] \n] end-8 end]"
    }
    set output [read_text $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            fail "ngspice reported '$line' in $log"
        }
    }
    return $output
}

# Values printed as "name = number"; each name must appear exactly once.
proc parse_values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $names} continue
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "value '$value' of $name is not a number"
            }
            if {[dict exists $values $name]} {
                error "$name was printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
    }
    return $values
}

# The butterfly margin over the noise-injection flip voltage
proc xcheck_ratio {margin flip} {
    if {$flip <= 0} {
        error "flip voltage $flip mV is not positive"
    }
    return [expr {double($margin) / $flip}]
}

proc figure {name value} {
    puts "$name = $value"
}

# PERIPHERY
# The periphery benches load each cell as a 16-row, 16-column tile does, with
# repeated extracted units (no m=).
set rows 16

proc periphery_ports {cell} {
    global repo_dir
    if {![info exists ::periphery]} {
        uplevel #0 [list source [file join $repo_dir cells periphery.tcl]]
    }
    return [entry $::periphery $cell "unknown periphery cell"]
}

proc expected_ports {cell} {
    if {[dict exists $::cells $cell]} {
        return [dict get $::cells $cell ports]
    }
    return [dict get [periphery_ports $cell] ports]
}

# Every cell of the bench must be in the netlist with the port order meant
proc check_subckts {text names} {
    set lines [spice_lines $text]
    foreach cell $names {
        set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\s"]
        if {$start < 0} {
            error "no subckt $cell in the netlist"
        }
        set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
        if {[string toupper $ports] ne [expected_ports $cell]} {
            error "subckt $cell has the ports '$ports', not [expected_ports $cell]"
        }
    }
}

proc prepare_periphery_bench {names} {
    set context [bench_context]
    cd [dict get $context dir]
    if {[catch {check_subckts [read_text [dict get $context netlist]] $names} message]} {
        fail $message
    }
    return $context
}

# One unit instance: ports from nodes, VDD on vdd and VSS on ground
proc unit_line {name nodes} {
    set words [list x$name]
    foreach port [dict get $::cells sram11t_unit ports] {
        switch $port {
            VDD {lappend words vdd}
            VSS {lappend words 0}
            default {lappend words [dict get $nodes $port]}
        }
    }
    lappend words sram11t_unit
    return [join $words]
}

# Initial storage of a unit instance, for .ic or .nodeset
proc stored {name q vdd} {
    set high [expr {$q ? $vdd : 0}]
    set low [expr {$q ? 0 : $vdd}]
    return "v(x$name.q)=$high v(x$name.nq)=$low"
}

# A column of units on RBL, every line idle and WL low: the unselected
# rows l0, l1 ... store others on RWL low; the read cell s0, if read is
# given, stores read on RWL at node rwl. Returns the instance lines and the
# stored levels, for .ic or .nodeset.
proc rbl_column {vdd others {read ""}} {
    global rows
    set count [expr {$read eq "" ? $rows : $rows - 1}]
    set lines ""
    set states {}
    for {set row 0} {$row < $count} {incr row} {
        append lines [unit_line l$row {BL vdd NBL vdd RBL rbl LW vdd RW vdd WL 0 RWL 0}]\n
        lappend states [stored l$row $others $vdd]
    }
    if {$read ne ""} {
        append lines [unit_line s0 {BL vdd NBL vdd RBL rbl LW vdd RW vdd WL 0 RWL rwl}]\n
        lappend states [stored s0 $read $vdd]
    }
    return [list $lines [join $states]]
}

# Printed values in ps and mV
proc ps {seconds} {
    return [format %.1f [expr {1e12 * $seconds}]]
}

proc mv {volts} {
    return [format %.2f [expr {1e3 * $volts}]]
}
