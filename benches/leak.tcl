# Standby current of sram11t_unit in hold with the bit lines and RBL
# precharged: the current of VDD, BL, NBL and RBL, worse stored state.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set context [prepare_bench]
set vdd [dict get $context vdd]

# One copy for each stored state, each with supplies of its own. ngspice's
# default gmin would put 1.8 pA across every junction, so it is set to 1e-15.
set deck "* sram11t_unit standby leakage
.include [dict get $context header]
.include probe.spice
.option gmin=1e-15
vwl wl 0 0
vrwl rwl 0 0
vlw lw 0 $vdd
vrw rw 0 $vdd
"
foreach state {q1 q0} {
    foreach supply {vdd bl nbl rbl} {
        append deck "v${supply}_$state ${supply}_$state 0 $vdd\n"
    }
    append deck "x$state bl_$state nbl_$state rbl_$state lw rw wl rwl vdd_$state 0 q_$state nq_$state q_$state nq_$state sram11t_probe\n"
}
append deck ".nodeset v(q_q1)=$vdd v(nq_q1)=0 v(q_q0)=0 v(nq_q0)=$vdd
.control
set num_threads=1
op
"
foreach state {q1 q0} {
    append deck "let leak_$state = -(i(vvdd_$state) + i(vbl_$state) + i(vnbl_$state) + i(vrbl_$state))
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
