# Time for sram_precharge to restore RBL of a 16-row column from VSS to
# 90 % of VDD after PCB falls, with the column's units and its sense on RBL.
# Usage: tclsh benches/precharge.tcl

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set edge 100e-12
set start 0.5e-9
set stop 6e-9

# Every unit stores Q = 0, so its read driver is on and the unselected read
# stacks leak against the precharge as much as they can.
proc restore_deck {context} {
    global edge start stop
    set vdd [dict get $context vdd]
    set deck "* sram_precharge restore of RBL
.include [dict get $context header]
.include [dict get $context netlist]
vvdd vdd 0 $vdd
vpcb pcb 0 pwl(0 $vdd $start $vdd [expr {$start + $edge}] 0)
xprecharge rbl pcb vdd 0 sram_precharge
xsense rbl dout vdd 0 sram_sense
cdout dout 0 5f
"
    lassign [rbl_column $vdd 0] units states
    append deck $units
    append deck ".ic v(rbl)=0 $states
.tran 5p $stop
.control
set num_threads=1
run
meas tran m_restore trig v(pcb) val=[expr {$vdd / 2}] fall=1 targ v(rbl) val=[expr {0.9 * $vdd}] rise=1
meas tran m_start find v(rbl) at=$start
meas tran m_end find v(rbl) at=$stop
let restore = m_restore
let rbl_start = m_start
let rbl_end = m_end
print restore rbl_start rbl_end
.endc
.end
"
    return $deck
}

# The restore time from the printed values; RBL must start at VSS and end
# at VDD
proc restore_time {output vdd} {
    global stop
    set values [parse_values $output {restore rbl_start rbl_end}]
    dict with values {}
    if {$rbl_start > 0.05 * $vdd} {
        error "RBL started at [mv $rbl_start] mV, not at VSS"
    }
    if {$rbl_end < 0.95 * $vdd} {
        error "RBL reached only [mv $rbl_end] mV by [ps $stop] ps"
    }
    return $restore
}

proc main {arguments} {
    if {[llength $arguments] != 0} {
        fail "usage: precharge.tcl"
    }
    set context [prepare_periphery_bench {sram_precharge sram_sense sram11t_unit}]
    write_text precharge.sp [restore_deck $context]
    set output [run_ngspice precharge.sp]
    if {[catch {restore_time $output [dict get $context vdd]} restore]} {
        fail $restore
    }
    figure t_restore_ps [ps $restore]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
