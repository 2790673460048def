# Data retention voltage of a bitcell unit: the lowest supply on a 10 mV grid
# at which the hold butterfly still has both lobes, so that both stored
# states keep a hold SNM above zero.
# Usage: tclsh benches/retention.tcl CELL

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set step 0.01
set coarse_step 0.1
set lowest 0.05

if {[llength $argv] != 1} {
    fail "usage: retention.tcl CELL"
}
set cell [lindex $argv 0]
set context [prepare_bench $cell]
set vdd [dict get $context vdd]

# Every control line and bit line follows the supply, as in hold. The two
# transfer curves are taken at each supply of a list in one ngspice run.
proc sweep_supplies {name supplies} {
    global context vdd cell
    set high {}
    set low {}
    dict for {port level} [state_levels $cell hold] {
        if {$level} {
            dict set high $port vdd
        } else {
            dict set low $port 0
        }
    }
    set ports [port_nodes $cell $high]
    set deck "* $cell data retention voltage
.include [dict get $context header]
.include probe.spice
vvdd vdd 0 $vdd
[line_sources $low $vdd]x1 $ports q1 nq1 q1 nq1 [probe_name $cell]
vforce1 nq1 0 0
x2 $ports q2 nq2 q2 nq2 [probe_name $cell]
vforce2 q2 0 0
.control
set num_threads=1
"
    foreach supply $supplies {
        set resolution [format %.5f [expr {$supply / 100.0}]]
        append deck "alter vvdd $supply
dc vforce1 0 $supply $resolution
wrdata left_$supply.txt v(q1)
dc vforce2 0 $supply $resolution
wrdata right_$supply.txt v(nq2)
"
    }
    append deck ".endc
.end
"
    write_text $name.sp $deck
    run_ngspice $name.sp
}

proc grid {from to step} {
    set supplies {}
    for {set level [expr {round($from / $step)}]} {$level * $step >= $to - 1e-9} {incr level -1} {
        lappend supplies [format %.3f [expr {$level * $step}]]
    }
    return $supplies
}

# Near the retention voltage the gain falls to about one and the curves can
# cross five times. butterfly.py then measures only the lobe beside each
# stored state, so a supply holds where both of those lobes remain.
proc margin {supply} {
    global bench_dir
    if {[catch {exec python3 [file join $bench_dir butterfly.py] left_$supply.txt right_$supply.txt 2>@1} geometry]} {
        fail "butterfly.py at $supply V: $geometry"
    }
    if {[catch {parse_values $geometry {snm_mv}} values]} {
        fail "butterfly.py output at $supply V: $values"
    }
    return [dict get $values snm_mv]
}

# Lobes shrink as the supply falls, so a bisection over a list of supplies
# finds the last one that holds both states: first on a coarse grid, then
# on the fine grid inside the coarse step.
proc last_held {supplies} {
    set high 0
    set low [expr {[llength $supplies] - 1}]
    if {[margin [lindex $supplies $low]] > 0} {
        return $low
    }
    while {$low - $high > 1} {
        set middle [expr {($high + $low) / 2}]
        if {[margin [lindex $supplies $middle]] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# The coarse grid runs from VDD/2 down, after VDD itself. A state lost above
# VDD/2 is still found, on a longer fine grid.
set coarse [concat [format %.3f $vdd] [grid [expr {$vdd / 2.0}] $lowest $coarse_step]]
sweep_supplies coarse $coarse
if {[margin [lindex $coarse 0]] <= 0} {
    fail "the cell holds no state even at $vdd V"
}
set index [last_held $coarse]
set held [lindex $coarse $index]
if {$index < [llength $coarse] - 1} {
    set fine [grid [expr {$held - $step}] [expr {[lindex $coarse $index+1] + $step / 2.0}] $step]
    if {[llength $fine]} {
        sweep_supplies fine $fine
        set below [last_held [concat $held $fine]]
        set held [lindex [concat $held $fine] $below]
    }
} else {
    puts "# both states still held at the lowest supply tried"
}
figure drv_mv [format %.0f [expr {1000.0 * $held}]]

