set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
source [file join $repo tests extracted.tcl]
set cases [file join $repo tests cases rbl]
cd $repo
source [file join $repo benches rbl.tcl]

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}

# HELPERS
proc fails {script} {
    expr {[catch {uplevel 1 $script}] ? "error" : "no error"}
}

# A read deck's printed values, with names changed by overrides
proc read_output {args} {
    set values [dict create rbl_low 0.002 rbl_high 1.795 charge 3.99e-14 rwl_time 2.84e-9 \
        rbl_time 3.40e-9 dout_time 3.70e-9 rbl_start 1.82 dout_start 1.8 rbl_end 0.001 dout_end 0.0 \
        window_end 7.7e-9]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines {}
    dict for {name value} $values {
        lappend lines "m_$name = $value" "$name = $value"
    }
    return [join $lines \n]
}

proc times_ps {figures} {
    lmap name {rbl dout} {format %.1f [expr {1e12 * [dict get $figures $name]}]}
}

# A flat column in the form of the extraction: the precharge, the keeper
# and the sense's first inverter on pieces of rbl[0]
proc column_text {args} {
    set devices [dict create \
        precharge "X1 rbl\[0\]__label0xt1 PCB__label3xt0 VDD__label37xt1 VDD__label37xt2 sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
        keeper "X2 VDD__label37xt3 xsense_0_x__a_1_2t0 rbl\[0\]__label0xt2 VDD__label37xt3 sky130_fd_pr__pfet_01v8 w=0.42 l=1" \
        sense "X3 xsense_0_x rbl\[0\] VDD__label37xt4 VDD__label37xt4 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15" \
        stack "X4 rbl\[0\]__label0xt3 RWL\[0\] xcell_0_0_r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    foreach {name line} $args {
        dict set devices $name $line
    }
    set lines [list "* sram11t_col16, extracted by Magic" ".subckt sram11t_col16 [join [column_ports]]"]
    dict for {name line} $devices {
        if {$line ne ""} {
            lappend lines $line
        }
    }
    lappend lines "C1 rbl\[0\]__label0xt1 VSS 1e-15" ".ends"
    return [join $lines \n]
}

# PORTS
case ports_of_column {the column's ports come from the tile netlist writer} -body {
    set ports [column_ports]
    join [list [llength $ports] [join [lrange $ports 0 1]] [join [lrange $ports 15 17]] [join [lrange $ports end-6 end]]] |
} -result {38|WL[0] WL[1]|WL[15] RWL[0] RWL[1]|RWL[15] D[0] DOUT[0] WE PCB VDD VSS}

case port_nodes {row lines take their row number, the column's data lines drop it, VSS is ground} -body {
    lmap port {WL[3] RWL[15] D[0] DOUT[0] WE PCB VDD VSS} {port_node $port}
} -result {wl3 rwl15 d dout we pcb vdd 0}

case column_ports_checked {a subckt with other ports or none fails} -body {
    set good [column_text]
    set swapped [string map {"DOUT\[0\] WE" "WE DOUT\[0\]"} $good]
    set other [string map {".subckt sram11t_col16" ".subckt sram11t_col8"} $good]
    list [fails {check_column $good [column_ports]}] [fails {check_column $swapped [column_ports]}] \
        [fails {check_column $other [column_ports]}] [fails {check_column "" [column_ports]}]
} -result {{no error} error error error}

# AMMETER NETLIST
case ammeter_netlist_lines {the precharge takes VDDQ, the keeper an ammeter on its RBL side, the sense inverter stays} -body {
    set lines [split [ammeter_netlist [column_text]] \n]
    set found [list [lindex [lsearch -inline $lines {.subckt*}] end]]
    foreach pattern {{X1 *} {vkeeper *} {X2 *} {X3 *}} {
        lappend found [join [lrange [split [lsearch -inline $lines $pattern]] 0 4]]
    }
    join $found |
} -result {VDDQ|X1 rbl[0]__label0xt1 PCB__label3xt0 VDDQ VDD__label37xt2|vkeeper rbl[0]__label0xt2 keeper_rbl 0|X2 VDD__label37xt3 xsense_0_x__a_1_2t0 keeper_rbl VDD__label37xt3|X3 xsense_0_x rbl[0] VDD__label37xt4 VDD__label37xt4}

case ammeter_needs_both {a column without its keeper, or with two, fails} -body {
    set second "X5 rbl\[0\] xsense_0_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1"
    list [fails {ammeter_netlist [column_text keeper ""]}] \
        [fails {ammeter_netlist [column_text extra $second]}] \
        [fails {ammeter_netlist [column_text precharge ""]}] \
        [fails {ammeter_netlist ""}]
} -result {error error error error}

case ammeter_needs_vdd {a precharge pfet whose other terminal is not on VDD fails} -body {
    set precharge "X1 rbl\[0\] PCB net_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    fails {ammeter_netlist [column_text precharge $precharge]}
} -result error

# INITIAL NETS
case initial_nets_listed {RBL and both storage nets of every row} -body {
    set nets [initial_nets 16]
    join [list [llength $nets] [lindex $nets 0] [join [lrange $nets 1 2]] [join [lrange $nets end-1 end]]] |
} -result {33|rbl[0]|xcell_0_0_q xcell_0_0_nq|xcell_15_0_q xcell_15_0_nq}

case initial_nets_present {the column must hold every net that the decks set, as a whole net or a piece} -body {
    set text "[column_text]\nR1 xcell_0_0_q__a_1_2t0 xcell_0_0_nq 1"
    list [fails {check_initial_nets $text {rbl[0] xcell_0_0_q xcell_0_0_nq}}] \
        [fails {check_initial_nets $text {rbl[0] xcell_0_0_q xcell_1_0_q}}] \
        [fails {check_initial_nets "" {rbl[0]}}]
} -result {{no error} error error}

case initial_condition_ignored {ngspice's warning of an ignored initial condition fails a run} -body {
    list [fails {check_initial_output "Warning : IC on non-existent node - xdut.xcell_3_0_q, ignored"}] \
        [fails {check_initial_output [read_output]}]
} -result {error {no error}}

# READ FIGURES
case read_crossed {RBL and DOUT times from RWL at VDD/2, and the capacitance above VDD/2} -body {
    set figures [read_figures [read_output] 1.8]
    list [times_ps $figures] [dict get $figures rbl_crossed] [dict get $figures dout_crossed] \
        [format %.2f [expr {1e15 * [dict get $figures capacitance]}]]
} -result {{560.0 860.0} 1 1 44.58}

case read_past_window {RBL or DOUT above VDD/2 at the window's end reads as the window, which fails rbl_delay} -body {
    set figures [read_figures [read_output rbl_time 7.71e-9 dout_time 7.72e-9 rbl_end 1.2 dout_end 1.8] 1.8]
    list [times_ps $figures] [dict get $figures rbl_crossed] [dict get $figures dout_crossed]
} -result {{4860.0 4860.0} 0 0}

case read_level_at_end {just under VDD/2 at the window's end is a crossing, just over is not} -body {
    set under [read_figures [read_output rbl_time 7.6999e-9 rbl_end 0.8999] 1.8]
    set over [read_figures [read_output rbl_time 7.6999e-9 rbl_end 0.9001] 1.8]
    list [lindex [times_ps $under] 0] [dict get $under rbl_crossed] [lindex [times_ps $over] 0] [dict get $over rbl_crossed]
} -result {4859.9 1 4860.0 0}

case read_crossing_after_end {a level under VDD/2 at the end with a crossing after it fails} -body {
    fails {read_figures [read_output dout_time 7.8e-9] 1.8}
} -result error

# Recorded from a read whose NM7 is 20 um long (first line of the file)
case read_weak_stack {a stack weaker than the keeper gives the window, above the 3 ns row} -body {
    set figures [read_figures [read_text [file join $cases weak_stack.txt]] 1.8]
    list [dict get $figures rbl_crossed] [expr {[dict get $figures rbl] > 3e-9}]
} -result {0 1}

case read_limits {RBL not precharged, PCB not restoring or DOUT low before the read fail, just past each limit} -body {
    set results {}
    foreach {name pass fail} {
        rbl_start 1.7101 1.7099
        dout_start 1.6201 1.6199
        rbl_low 0.0899 0.0901
        rbl_high 1.7821 1.7819
        charge 1e-18 0
    } {
        lappend results [fails {read_figures [read_output $name $pass] 1.8}] [fails {read_figures [read_output $name $fail] 1.8}]
    }
    set results
} -result {{no error} error {no error} error {no error} error {no error} error {no error} error}

case read_rwl_late {an RWL that reaches VDD/2 only at the window's end fails} -body {
    fails {read_figures [read_output rwl_time 7.7e-9] 1.8}
} -result error

case read_garbled {a missing, garbled or doubled value fails} -body {
    set missing [join [lsearch -all -inline -not [split [read_output] \n] {*rbl_end*}] \n]
    list [fails {read_figures $missing 1.8}] [fails {read_figures [read_output charge nan] 1.8}] \
        [fails {read_figures [read_output rbl_time 3.4e-9x] 1.8}] \
        [fails {read_figures "[read_output]\nrbl_time = 3.5e-9" 1.8}] [fails {read_figures "" 1.8}]
} -result {error error error error error}

# WORST READ
case greatest_either_order {the slower read wins, whichever row comes first} -body {
    set slow [dict create rbl 0.9e-9 dout 1.1e-9]
    set fast [dict create rbl 0.8e-9 dout 1.2e-9]
    list [lrange [greatest [dict create 15 $slow 0 $fast] rbl] 0 1] [lrange [greatest [dict create 0 $fast 15 $slow] rbl] 0 1] \
        [lrange [greatest [dict create 15 $slow 0 $fast] dout] 0 1] [lrange [greatest [dict create 0 $fast 15 $slow] dout] 0 1]
} -result {{15 0.9e-9} {15 0.9e-9} {0 1.2e-9} {0 1.2e-9}}

case capacitance_agreement {the greater capacitance in either order, and reads more than 2 % apart fail} -body {
    set within [dict create 15 {capacitance 45.9e-15} 0 {capacitance 45e-15}]
    set reversed [dict create 15 {capacitance 45e-15} 0 {capacitance 45.9e-15}]
    set apart [dict create 15 {capacitance 45e-15} 0 {capacitance 45.91e-15}]
    set apart_reversed [dict create 15 {capacitance 45.91e-15} 0 {capacitance 45e-15}]
    list [format %.2f [expr {1e15 * [rbl_capacitance $within]}]] [format %.2f [expr {1e15 * [rbl_capacitance $reversed]}]] \
        [fails {rbl_capacitance $apart}] [fails {rbl_capacitance $apart_reversed}]
} -result {45.90 45.90 error error}

case within_band {a figure just inside the band on either side passes, just outside fails} -body {
    list [within 1.2999 1 0.3] [within 0.7001 1 0.3] [within 1.3001 1 0.3] [within 0.6999 1 0.3]
} -result {1 1 0 0}

# RUNS AT TT 27 C
# One bench run and one DC deck on the extracted column serve every
# second method below.
set bench_run {}
proc rbl_tt_27 {} {
    if {$::bench_run eq ""} {
        set folder [corner_folder tt_27 {sram11t_col16}]
        set output [run_bench $folder tt_27 27 rbl]
        set ::bench_run [list $folder [parse_values $output {t_half_ns read_delay_ns c_rbl_ff}]]
    }
    return $::bench_run
}

# Devices of the ammeter column with a terminal or the gate on RBL: name,
# model and the terminals on RBL (d, g, s)
proc rbl_devices {text} {
    set devices {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6} continue
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__[np]fet_01v8$} $model]} continue
        set on {}
        foreach terminal {d g s} node [lrange $words 1 3] {
            if {[piece_net $node] eq "rbl\[0\]"} {
                lappend on $terminal
            }
        }
        if {[llength $on]} {
            lappend devices [list [string tolower [lindex $words 0]] $model $on]
        }
    }
    return $devices
}

# Wiring capacitance on RBL: every C element with one end on a piece of
# rbl[0] and the other off it
proc rbl_wiring {text} {
    set total 0.0
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $words 0]] || [llength $words] < 4} continue
        set ends [lmap node [lrange $words 1 2] {piece_net $node}]
        if {("rbl\[0\]" in $ends) && [lindex $ends 0] ne [lindex $ends 1]} {
            set total [expr {$total + [lindex $words 3]}]
        }
    }
    return $total
}

# The column's currents at RBL = VDD/2 with row 15 storing Q = 0 and the
# others 1: the selected stack (RWL[15] high less low) and the keeper; then,
# at RBL = 3/4 VDD with every RWL low, the model capacitance of each device
# on RBL (junction and overlap on a drain or source, the whole gate on a
# gate).
set column_run {}
proc column_tt_27 {} {
    if {$::column_run ne ""} {
        return $::column_run
    }
    lassign [rbl_tt_27] folder
    set text [read_text [file join $folder column.spice]]
    set text [regsub -line {^(\.subckt sram11t_col16 .*VDDQ)$} $text {\1 rbl[0]}]
    write_text [file join $folder column_dc.spice] $text
    set ports [column_ports]
    set deck "* column currents and device capacitances on RBL
.include [file join $folder header.spice]
.include [file join $folder column_dc.spice]
vvdd vdd 0 1.8
vcharge vdd vddq 0
vrbl rbl 0 0.9
vpcb pcb 0 1.8
xdut [join [lmap port $ports {port_node $port}]] vddq rbl sram11t_col16
"
    set states {}
    foreach port $ports {
        set node [port_node $port]
        if {$node eq "rwl15"} {
            append deck "vrwl15 rwl15 0 1.8\n"
        } elseif {$node ni {vdd 0 pcb dout}} {
            append deck "v$node $node 0 0\n"
        }
        if {[regexp {^WL\[([0-9]+)\]$} $port -> row]} {
            set q [expr {$row == 15 ? 0 : 1.8}]
            lappend states "v(xdut.xcell_${row}_0_q)=$q" "v(xdut.xcell_${row}_0_nq)=[expr {1.8 - $q}]"
        }
    }
    append deck ".nodeset [join $states]
.control
op
let stack_on = -i(vrbl)
let keeper = -i(v.xdut.vkeeper)
print keeper
alter vrwl15 0
op
let stack = op1.stack_on + i(vrbl)
print stack
alter vrbl 1.35
op
let device_total = 0
"
    set names {stack keeper}
    foreach device [rbl_devices $text] {
        lassign $device name model on
        set instance "@m.xdut.$name.m$model"
        set terms {}
        foreach terminal $on {
            switch $terminal {
                d {lappend terms "$instance\[capbd\]" "$instance\[cgdo\]"}
                s {lappend terms "$instance\[capbs\]" "$instance\[cgso\]"}
                g {lappend terms "abs($instance\[cgg\])" "$instance\[cgdo\]" "$instance\[cgso\]"}
            }
        }
        append deck "let device_total = device_total + [join $terms { + }]\n"
    }
    append deck "print device_total
.endc
.end
"
    lappend names device_total
    set values [deck_values $folder column_dc $deck $names]
    dict set values wiring [rbl_wiring $text]
    dict set values devices [llength [rbl_devices $text]]
    set ::column_run $values
    return $values
}

# The three read devices of the sizes file in series, as drawn but without
# wiring: RWL and NQ at VDD, RBL at VDD/2
proc stack_devices_tt_27 {} {
    lassign [rbl_tt_27] folder
    set sizes {}
    foreach line [split [read_text [file join $::repo sizing sram11t.sizes]] \n] {
        if {[regexp {^(NM[567])\s+(\S+)\s+(\S+)\s*$} $line -> name width length]} {
            dict set sizes $name [list $width $length]
        }
    }
    set deck "* read stack of single devices
.include [file join $folder header.spice]
vrbl rbl 0 0.9
vgate gate 0 1.8
"
    foreach {name drain gate source} {NM5 rbl gate r1 NM6 r1 gate r2 NM7 r2 gate 0} {
        lassign [dict get $sizes $name] width length
        append deck "x$name $drain $gate $source 0 sky130_fd_pr__nfet_01v8 w=$width l=$length\n"
    }
    append deck ".control
op
let current = -i(vrbl)
print current
.endc
.end
"
    return [dict get [deck_values $folder stack_devices $deck {current}] current]
}

# C dV / I with C from the precharge's charge and I the selected stack's
# current at RBL = VDD/2 less the keeper's
case handcheck_rbl {t_half within 30 % of C dV / I at tt_27} -body {
    lassign [rbl_tt_27] folder figures
    set column [column_tt_27]
    set current [expr {[dict get $column stack] - [dict get $column keeper]}]
    set capacitance [expr {1e-15 * [dict get $figures c_rbl_ff]}]
    set estimate [expr {$capacitance * 0.9 / $current}]
    set bench [expr {1e-9 * [dict get $figures t_half_ns]}]
    puts "    rbl: bench [format %.1f [expr {1e12 * $bench}]] ps, C dV / I [format %.1f [expr {1e12 * $estimate}]] ps (C [format %.2f [expr {1e15 * $capacitance}]] fF, stack [format %.2f [expr {1e6 * [dict get $column stack]}]] uA, keeper [format %.2f [expr {1e6 * [dict get $column keeper]}]] uA)"
    within $bench $estimate 0.3
} -result 1

# The precharge's charge against the extracted C elements on RBL plus each
# device's model capacitance at RBL = 3/4 VDD
case capacitance_against_sum {the measured RBL capacitance within 20 % of wiring plus devices at tt_27} -body {
    lassign [rbl_tt_27] folder figures
    set column [column_tt_27]
    set wiring [dict get $column wiring]
    set devices [dict get $column device_total]
    set measured [expr {1e-15 * [dict get $figures c_rbl_ff]}]
    puts "    RBL capacitance: measured [format %.2f [expr {1e15 * $measured}]] fF, wiring [format %.2f [expr {1e15 * $wiring}]] fF and [dict get $column devices] devices [format %.2f [expr {1e15 * $devices}]] fF"
    within $measured [expr {$wiring + $devices}] 0.2
} -result 1

# The li1 of the cell's VSS column lies in the read stack's path, which the
# single devices leave out.
case stack_current_column {the selected stack on the extracted column keeps at least 90 % of the single devices' current at tt_27} -body {
    set column [column_tt_27]
    set devices [stack_devices_tt_27]
    set ratio [expr {[dict get $column stack] / $devices}]
    puts "    read stack at RBL = VDD/2: column [format %.2f [expr {1e6 * [dict get $column stack]}]] uA, single devices [format %.2f [expr {1e6 * $devices}]] uA, ratio [format %.3f $ratio]"
    expr {$ratio >= 0.9}
} -result 1

finish
