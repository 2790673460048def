# N-curve of a bitcell unit in read mode: a source on Q swept from 0 to VDD,
# its current into the cell read against its voltage.
# Usage: tclsh benches/ncurve.tcl CELL

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Points are {volts amperes} with the current delivered into Q. The positive
# hump lies between A and B, the negative one between B and C.
proc ncurve_figures {points} {
    if {[llength $points] < 3} {
        error "the N-curve has [llength $points] points"
    }
    set peak 0
    set trough 0
    for {set index 0} {$index < [llength $points]} {incr index} {
        set current [lindex $points $index 1]
        if {$current > [lindex $points $peak 1]} {set peak $index}
        if {$current < [lindex $points $trough 1]} {set trough $index}
    }
    if {[lindex $points $peak 1] <= 0 || [lindex $points $trough 1] >= 0 || $trough < $peak} {
        error "the N-curve has no positive hump followed by a negative one"
    }
    set a [lindex $points 0 0]
    for {set index $peak} {$index > 0} {incr index -1} {
        if {[lindex $points $index-1 1] <= 0} {
            set a [crossing [lindex $points $index-1] [lindex $points $index]]
            break
        }
    }
    set b ""
    for {set index $peak} {$index < $trough} {incr index} {
        if {[lindex $points $index+1 1] <= 0} {
            set b [crossing [lindex $points $index] [lindex $points $index+1]]
            break
        }
    }
    set c [lindex $points end 0]
    for {set index $trough} {$index < [llength $points] - 1} {incr index} {
        if {[lindex $points $index+1 1] >= 0} {
            set c [crossing [lindex $points $index] [lindex $points $index+1]]
            break
        }
    }
    return [dict create \
        sinm_ua [expr {1e6 * [lindex $points $peak 1]}] \
        wti_ua [expr {-1e6 * [lindex $points $trough 1]}] \
        svnm_mv [expr {1000.0 * ($b - $a)}] \
        wtv_mv [expr {1000.0 * ($c - $b)}]]
}

proc crossing {left right} {
    lassign $left v1 i1
    lassign $right v2 i2
    if {$i1 == $i2} {
        return $v1
    }
    return [expr {$v1 + ($v2 - $v1) * $i1 / ($i1 - $i2)}]
}

proc read_points {path} {
    set points {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            error "$path: unparsed line '$line'"
        }
        lappend points $words
    }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        fail "usage: ncurve.tcl CELL"
    }
    set cell [lindex $argv 0]
    set context [prepare_bench $cell]
    set vdd [dict get $context vdd]
    write_text ncurve.sp "* $cell read-mode N-curve
.include [dict get $context header]
.include probe.spice
vvdd vdd 0 $vdd
[line_sources [state_levels $cell read] $vdd]x1 [port_nodes $cell] q nq q nq [probe_name $cell]
vq q 0 0
.control
set num_threads=1
dc vq 0 $vdd 0.002
let into_q = -i(vq)
wrdata ncurve.txt into_q
wrdata ncurve_nq.txt v(nq)
.endc
.end
"
    run_ngspice ncurve.sp
    if {[catch {ncurve_figures [read_points ncurve.txt]} figures]} {
        fail $figures
    }
    dict for {name value} $figures {
        figure $name [format %.4g $value]
    }
}
