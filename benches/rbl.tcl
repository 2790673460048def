# Read of the extracted sram11t_col16: RWL at VDD/2 to RBL and to DOUT at
# VDD/2, reading Q = 0 in the top row and in the bottom row while the 15
# other cells store Q = 1, and the capacitance of RBL from the charge of the
# precharge before each read.
# Usage: tclsh benches/rbl.tcl

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tile sram11t_col16
set edge 100e-12
set precharge_start 0.2e-9
set precharge_time 2e-9         ;# PCB low, RBL restored from VSS
set read_setup 0.5e-9           ;# PCB high to the RWL buffer's input
set window 5e-9                 ;# bound of each read, from the RWL buffer's input
set time_step 100p
set dout_load 5f
set buffer sky130_fd_sc_hd__buf_2
set read_rows {15 0}            ;# the top row, farthest from the sense, then the bottom row
set agreement 0.02              ;# the two reads' capacitances, relative

# PORTS
proc column_ports {} {
    global repo_dir tile
    set tiles [interp create]
    try {
        $tiles eval [list source [file join $repo_dir tiles netlist.tcl]]
        set spec [dict get [$tiles eval {set tiles}] $tile]
        return [$tiles eval [list tile_ports [dict get $spec rows] [dict get $spec columns]]]
    } finally {
        interp delete $tiles
    }
}

proc check_column {text ports} {
    global tile
    set lines [spice_lines $text]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$tile\\s"]
    if {$start < 0} {
        error "no subckt $tile in the netlist"
    }
    set found [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    if {[string toupper $found] ne [string toupper $ports]} {
        error "subckt $tile has the ports '$found', not '$ports'"
    }
}

proc column_rows {ports} {
    return [llength [lsearch -all -regexp $ports {^WL\[}]]
}

# Node of each port in the decks: WL[3] on wl3, D[0] on d, VSS on ground
proc port_node {port} {
    switch -regexp -matchvar match -- $port {
        {^(WL|RWL)\[([0-9]+)\]$} {return "[string tolower [lindex $match 1]][lindex $match 2]"}
        {^(D|DOUT)\[0\]$} {return [string tolower [lindex $match 1]]}
        {^VSS$} {return 0}
        default {return [string tolower $port]}
    }
}

# The column of ammeter_netlist, with VDDQ last
proc column_line {ports} {
    global tile
    return "xdut [join [lmap port $ports {port_node $port}]] vddq $tile"
}

# CHARGE AMMETER
# Base name of an extracted net piece: rbl[0]__label0xt6 is rbl[0]
proc piece_net {node} {
    return [string tolower [regsub {__.*$} $node {}]]
}

# Copies the column with one more port, VDDQ, on which the precharge pfet
# (gate on PCB, a terminal on RBL) takes its supply terminal, and with an
# ammeter vkeeper between RBL and the keeper (the other pfet with a terminal
# on RBL). Together they see the charge that the two deliver to RBL. The
# keeper is measured on its RBL side because its gate falls during the
# precharge, and the charge that this couples into its source never reaches
# RBL.
proc ammeter_netlist {text} {
    global tile
    set out {}
    set inside 0
    set found {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $tile]} {
            set inside 1
            lappend out "$line VDDQ"
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {$inside && [regexp -nocase {^x} $first] && [llength $words] >= 6
            && [regexp -nocase {pfet} [lindex $words 5]]} {
            set nets [lmap node [lrange $words 1 4] {piece_net $node}]
            lassign $nets drain gate source body
            if {"rbl\[0\]" in [list $drain $source] && $gate ne "rbl\[0\]"} {
                if {$gate eq "pcb"} {
                    set supply [lsearch -exact [list $drain $source] vdd]
                    if {$supply < 0} {
                        error "the precharge pfet [lindex $words 0] has no terminal on VDD"
                    }
                    lset words [expr {$supply == 0 ? 1 : 3}] VDDQ
                    lappend found precharge
                } else {
                    set terminal [expr {$drain eq "rbl\[0\]" ? 1 : 3}]
                    set piece [lindex $words $terminal]
                    lset words $terminal keeper_rbl
                    lappend out "vkeeper $piece keeper_rbl 0"
                    lappend found keeper
                }
                set line [join $words]
            }
        }
        lappend out $line
    }
    if {[lsort $found] ne {keeper precharge}} {
        error "expected one precharge pfet and one keeper on RBL, found '[join $found {, }]'"
    }
    return "[join $out \n]\n"
}

# INITIAL NETS
# ngspice ignores an .ic on a net that does not exist with no more than a
# warning, which would leave the cells unwritten, so the nets that the decks
# set must be in the column and the warning fails a run.
proc initial_nets {rows} {
    set nets [list "rbl\[0\]"]
    for {set row 0} {$row < $rows} {incr row} {
        lappend nets xcell_${row}_0_q xcell_${row}_0_nq
    }
    return $nets
}

proc check_initial_nets {text nets} {
    set present {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[xrc]} [lindex $words 0]]} {
            foreach node [lrange $words 1 4] {
                dict set present [piece_net $node] 1
            }
        }
    }
    set missing {}
    foreach net $nets {
        if {![dict exists $present $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "the column has no net [join $missing {, }], on which the decks set the stored data"
    }
}

proc check_initial_output {output} {
    if {[regexp -line {IC on non-existent node.*$} $output line]} {
        error "ngspice ignored an initial condition: $line"
    }
}

# DECKS
# The cells store their data from the operating point: the read row Q = 0,
# the 15 others Q = 1. RBL starts at VSS, PCB restores it, and the read
# row's RWL then comes through a kit buffer on its own clean supply. The
# other RWL, every WL, WE and D are held low.
proc read_deck {context ports row} {
    global dout_load buffer edge precharge_start precharge_time read_setup window time_step
    set vdd [dict get $context vdd]
    set rows [column_rows $ports]
    set restored [expr {$precharge_start + $precharge_time}]
    set start [expr {$restored + $read_setup}]
    set end [expr {$start + $window}]
    set stop [expr {$end + 2 * $edge}]
    set pcb_fall [expr {$precharge_start + $edge}]
    set pcb_rise [expr {$restored + $edge}]
    set rwl_rise [expr {$start + $edge}]
    foreach name {precharge_start restored start end stop pcb_fall pcb_rise rwl_rise} {
        set $name [format %.4g [set $name]]
    }
    set deck "* $::tile read of 0 in row $row
.include [dict get $context header]
.include column.spice
.include [dict get $context cells]
vvdd vdd 0 $vdd
vcharge vdd vddq 0
vlogic logic 0 $vdd
[column_line $ports]
cdout dout 0 $dout_load
vpcb pcb 0 pwl(0 $vdd $precharge_start $vdd $pcb_fall 0 $restored 0 $pcb_rise $vdd)
vrwlin rwlin 0 pwl(0 0 $start 0 $rwl_rise $vdd)
xbuffer rwlin 0 0 logic logic rwl$row $buffer
vwe we 0 0
vd d 0 0
"
    set states [list "v(xdut.rbl\[0\])=0"]
    for {set other 0} {$other < $rows} {incr other} {
        append deck "vwl$other wl$other 0 0\n"
        if {$other != $row} {
            append deck "vrwl$other rwl$other 0 0\n"
        }
        set q [expr {$other == $row ? 0 : $vdd}]
        lappend states "v(xdut.xcell_${other}_0_q)=$q" "v(xdut.xcell_${other}_0_nq)=[expr {$vdd - $q}]"
    }
    set half [expr {$vdd / 2.0}]

    # RBL and DOUT are pushed below VDD/2 from the window's end, so each
    # measure finds a crossing, and their levels at the end tell a real one.
    append deck ".ic [join $states]
.options klu
.tran $time_step $stop
.control
set num_threads=1
run
let rbl_bounded = v(\"xdut.rbl\[0\]\") - 10 * (time ge $end)
let dout_bounded = v(dout) - 10 * (time ge $end)
meas tran m_low find v(xdut.rbl\[0\]) at=$precharge_start
meas tran m_high find v(xdut.rbl\[0\]) at=$restored
meas tran m_half when v(xdut.rbl\[0\])=$half rise=1
let charging = i(vcharge) - i(v.xdut.vkeeper)
meas tran m_charge integ charging from=\$&m_half to=$restored
meas tran m_rwl when v(rwl$row)=$half rise=1
meas tran m_rbl when rbl_bounded=$half fall=1 from=$start
meas tran m_dout when dout_bounded=$half fall=1 from=$start
meas tran m_rbl_start find v(xdut.rbl\[0\]) at=$start
meas tran m_dout_start find v(dout) at=$start
meas tran m_rbl_end find v(xdut.rbl\[0\]) at=$end
meas tran m_dout_end find v(dout) at=$end
let rbl_low = m_low
let rbl_high = m_high
let charge = m_charge
let rwl_time = m_rwl
let rbl_time = m_rbl
let dout_time = m_dout
let rbl_start = m_rbl_start
let dout_start = m_dout_start
let rbl_end = m_rbl_end
let dout_end = m_dout_end
let window_end = $end
print rbl_low rbl_high charge rwl_time rbl_time dout_time rbl_start dout_start rbl_end dout_end window_end
.endc
.end
"
    return $deck
}

# FIGURES
# One read's figures from its printed values: RWL to RBL and to DOUT at
# VDD/2, each the window where it is still above VDD/2 at the window's end,
# and the capacitance that took the precharge's charge from RBL at VDD/2 to
# the end of the precharge.
proc read_figures {output vdd} {
    set values [parse_values $output {
        rbl_low rbl_high charge rwl_time rbl_time dout_time rbl_start dout_start rbl_end dout_end window_end}]
    dict with values {}
    if {$rbl_low > 0.05 * $vdd} {
        error "RBL was at [mv $rbl_low] mV when PCB fell, not at VSS"
    }
    if {$rbl_high < 0.99 * $vdd} {
        error "the precharge restored RBL only to [mv $rbl_high] mV"
    }
    if {$charge <= 0} {
        error "the precharge's charge $charge C is not positive"
    }
    if {$rbl_start < 0.95 * $vdd} {
        error "RBL was at [mv $rbl_start] mV when the read began, not precharged"
    }
    if {$dout_start < 0.9 * $vdd} {
        error "DOUT was at [mv $dout_start] mV when the read began, not high"
    }
    if {$rwl_time >= $window_end} {
        error "RWL reached VDD/2 only at [ps $rwl_time] ps, after the window's end"
    }
    set result [dict create capacitance [expr {$charge / ($rbl_high - $vdd / 2.0)}]]
    foreach {name time level} [list rbl $rbl_time $rbl_end dout $dout_time $dout_end] {
        set crossed [expr {$level < $vdd / 2.0}]
        if {$crossed && $time > $window_end} {
            error "[string toupper $name] is under VDD/2 at the window's end but crossed only at [ps $time] ps"
        }
        dict set result $name [expr {($crossed ? $time : $window_end) - $rwl_time}]
        dict set result ${name}_crossed $crossed
    }
    return $result
}

# Row, value and figures of the read with the greatest value of name
proc greatest {reads name} {
    set worst {}
    dict for {row figures} $reads {
        if {$worst eq "" || [dict get $figures $name] > [lindex $worst 1]} {
            set worst [list $row [dict get $figures $name] $figures]
        }
    }
    return $worst
}

# Both reads precharge the same RBL, so their capacitances must agree.
proc rbl_capacitance {reads} {
    set values [lmap {row figures} $reads {dict get $figures capacitance}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high > $low * (1 + $::agreement)} {
        error "the reads' RBL capacitances [join [lmap value $values {format %.2f [expr {1e15 * $value}]}] { and }] fF differ by more than [expr {100 * $::agreement}] %"
    }
    return $high
}

proc main {arguments} {
    global read_rows
    if {[llength $arguments] != 0} {
        fail "usage: rbl.tcl"
    }
    set context [bench_context]
    cd [dict get $context dir]
    set ports [column_ports]
    set netlist [read_text [dict get $context netlist]]
    if {[catch {check_column $netlist $ports} message]} {
        fail $message
    }
    set rows [column_rows $ports]
    if {[catch {check_initial_nets $netlist [initial_nets $rows]} message]} {
        fail $message
    }
    if {[catch {ammeter_netlist $netlist} text]} {
        fail $text
    }
    write_text column.spice $text
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        fail "the kit's standard cells are missing: $cells"
    }
    dict set context cells $cells
    set vdd [dict get $context vdd]

    set reads {}
    foreach row $read_rows {
        write_text rbl_read_$row.sp [read_deck $context $ports $row]
        set output [run_ngspice rbl_read_$row.sp]
        if {[catch {check_initial_output $output} message]} {
            fail "row $row: $message"
        }
        if {[catch {read_figures $output $vdd} figures]} {
            fail "row $row: $figures"
        }
        dict set reads $row $figures
        set notes {}
        foreach name {rbl dout} {
            lappend notes "[string toupper $name] [ps [dict get $figures $name]] ps[expr {[dict get $figures ${name}_crossed] ? {} : { (no crossing, the window)}}]"
        }
        puts "# row $row: [join $notes {, }], RBL [format %.2f [expr {1e15 * [dict get $figures capacitance]}]] fF"
    }
    if {[catch {rbl_capacitance $reads} capacitance]} {
        fail $capacitance
    }

    figure t_half_ns [format %.4f [expr {1e9 * [lindex [greatest $reads rbl] 1]}]]
    figure read_delay_ns [format %.4f [expr {1e9 * [lindex [greatest $reads dout] 1]}]]
    figure c_rbl_ff [format %.2f [expr {1e15 * $capacitance}]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
