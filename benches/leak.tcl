# Standby current of a bitcell unit in hold with the bit lines and RBL
# precharged: the current of VDD and of every precharged line, worse stored
# state.
# Usage: tclsh benches/leak.tcl CELL

source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] != 1} {
    fail "usage: leak.tcl CELL"
}
set cell [lindex $argv 0]
set context [prepare_bench $cell]
set vdd [dict get $context vdd]
set levels [state_levels $cell hold]
set measured [dict get [cell_entry $cell] leakage]

# One copy for each stored state, each with supplies of its own. ngspice's
# default gmin would put 1.8 pA across every junction, so it is set to 1e-15.
set deck "* $cell standby leakage
.include [dict get $context header]
.include probe.spice
.option gmin=1e-15
[line_sources $levels $vdd $measured]"
foreach state {q1 q0} {
    set nodes {}
    foreach port $measured {
        set line [string tolower $port]
        append deck "v${line}_$state ${line}_$state 0 $vdd\n"
        dict set nodes $port ${line}_$state
    }
    append deck "x$state [port_nodes $cell $nodes] q_$state nq_$state q_$state nq_$state [probe_name $cell]\n"
}
append deck ".nodeset v(q_q1)=$vdd v(nq_q1)=0 v(q_q0)=0 v(nq_q0)=$vdd
.control
set num_threads=1
op
"
foreach state {q1 q0} {
    set sum [join [lmap port $measured {format "i(v%s_%s)" [string tolower $port] $state}] " + "]
    append deck "let leak_$state = -($sum)
let stored_$state = v(q_$state) - v(nq_$state)
print leak_$state stored_$state
"
}
append deck ".endc
.end
"
write_text leak.sp $deck
set output [run_ngspice leak.sp]
if {[catch {parse_values $output {leak_q1 leak_q0 stored_q1 stored_q0}} values]} {
    fail $values
}

# both states must still be held, else the leakage is of another state
if {[dict get $values stored_q1] < 0.8 * $vdd || [dict get $values stored_q0] > -0.8 * $vdd} {
    fail "a stored state was lost in hold: Q - NQ = [dict get $values stored_q1] and [dict get $values stored_q0] V"
}
set worst [expr {max([dict get $values leak_q1], [dict get $values leak_q0])}]
puts "# Q = 1: [format %.2f [expr {1e12 * [dict get $values leak_q1]}]] pA, Q = 0: [format %.2f [expr {1e12 * [dict get $values leak_q0]}]] pA"
figure cell_pa [format %.3f [expr {1e12 * $worst}]]
