set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
source [file join $repo tests extracted.tcl]
set cases [file join $repo tests cases periphery]
cd $repo
foreach bench {write_path sense precharge} {
    source [file join $repo benches $bench.tcl]
}
source [file join $repo cells periphery.tcl]
source [file join $repo cells layout.tcl]

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}

# HELPERS
proc fails {script} {
    expr {[catch {uplevel 1 $script}] ? "error" : "no error"}
}

# One write's edge line: start, P rise and fall, WLC rise and fall, then
# fall and rise of each of the two written lines, in ns
proc edges {write values} {
    return "edges $write [join [lmap value $values {expr {$value * 1e-9}}]]"
}

proc nominal_output {target columns rows} {
    set lines [list [edges one {0.3 2.3 5.0 2.6 5.3 2.5 5.4 2.55 5.45}] \
        [edges zero {0.3 16.3 19.0 16.6 19.3 16.5 19.4 16.55 19.45}] \
        "target cell $target"]
    foreach {row held} $columns {
        lappend lines "column $row $held"
    }
    foreach {column q_row row_end} $rows {
        lappend lines "row $column $q_row $row_end"
    }
    return [join $lines \n]
}

# Column rows 1 to 15 hold alternate data, 1 on odd rows; row cells take 1 then 0
proc good_columns {} {
    set result {}
    for {set row 1} {$row < 16} {incr row} {
        lappend result $row [expr {$row % 2 ? 1.8 : -1.8}]
    }
    return $result
}

proc good_rows {} {
    set result {}
    for {set column 1} {$column < 16} {incr column} {
        lappend result $column 1.8 -1.8
    }
    return $result
}

# The write path's searches as ngspice echoes them: the first trial of each
# at its long end, then the found value
proc timing_output {rearm_ratio hold_end} {
    set lines [list "rearm 1 6.1e-09 $rearm_ratio" "rearm 2 3.1e-09 1" "found rearm 2.9e-09"]
    foreach name {d_setup d_hold wl_setup wl_hold} {
        set end [expr {$name eq "d_hold" ? $hold_end : 1.8}]
        lappend lines "$name 1 2.5e-09 $end" "$name 2 1e-09 -1.8" "found $name 1.5e-09"
    }
    return [join $lines \n]
}

# One sense bench run at ff 125 C serves every second method of the sense
set sense_run {}
proc sense_ff_125 {} {
    if {$::sense_run eq ""} {
        set folder [corner_folder ff_125 {sram_sense sram_precharge sram11t_unit}]
        set ::sense_run [list $folder [run_bench $folder ff_125 125 sense]]
    }
    return $::sense_run
}

proc periphery_size {cell device} {
    return [dict get [cell_sizes [read_periphery_sizes [file join $::repo sizing periphery.sizes]] $cell] $device]
}

# WRITE PATH: EDGES
case edges_window {the write window is WLC high while both lines are driven} -body {
    set one [write_edges [edges one {0.3 2.3 5.0 2.6 5.3 2.5 5.4 2.55 5.45}] one]
    list [format %.3f [expr {1e9 * [dict get $one window]}]] [format %.3f [expr {1e9 * [dict get $one lead]}]] \
        [format %.3f [expr {1e9 * [dict get $one lag]}]] [format %.3f [expr {1e9 * [dict get $one width]}]]
} -result {2.700 0.050 0.100 2.700}

case edges_later_line_first {the later fall and earlier rise decide, lines in one order} -body {
    set one [write_edges [edges one {0.3 2.3 5.0 2.6 5.3 2.5 5.4 2.65 5.35}] one]
    list [format %.3f [expr {1e9 * [dict get $one lead]}]] [format %.3f [expr {1e9 * [dict get $one lag]}]]
} -result {-0.050 0.050}

case edges_later_line_second {the later fall and earlier rise decide, lines in the other order} -body {
    set one [write_edges [edges one {0.3 2.3 5.0 2.6 5.3 2.65 5.35 2.5 5.4}] one]
    list [format %.3f [expr {1e9 * [dict get $one lead]}]] [format %.3f [expr {1e9 * [dict get $one lag]}]]
} -result {-0.050 0.050}

case edges_garbled {a garbled edge value fails} -body {
    fails {write_edges "edges one 1e-10 2e-9 x 2.6e-9 5.3e-9 2.5e-9 5.4e-9 2.55e-9 5.45e-9" one}
} -result error

case edges_missing {a missing write fails} -body {
    fails {write_edges [edges one {0.3 2.3 5.0 2.6 5.3 2.5 5.4 2.55 5.45}] zero}
} -result error

case edges_short {an edge line with a value missing fails} -body {
    fails {write_edges "edges one 1e-10 2e-9 5e-9 2.6e-9 5.3e-9 2.5e-9 5.4e-9 2.55e-9" one}
} -result error

case edges_twice {a write printed twice fails} -body {
    set line [edges one {0.3 2.3 5.0 2.6 5.3 2.5 5.4 2.55 5.45}]
    fails {write_edges "$line\n$line" one}
} -result error

# WRITE PATH: WORSE OF TWO WRITES
proc write_dict {start width window lead lag} {
    dict create start $start width $width window $window lead $lead lag $lag
}

case worse_write_first {each figure takes the worse write, write one worse} -body {
    set figures [nominal_figures [write_dict 3 1 1 1 1] [write_dict 2 2 2 2 2]]
    dict values $figures
} -result {3 1 2 1 1 1}

case worse_write_second {each figure takes the worse write, write zero worse} -body {
    set figures [nominal_figures [write_dict 2 2 2 2 2] [write_dict 3 1 1 1 1]]
    dict values $figures
} -result {3 1 2 1 1 1}

# WRITE PATH: RESULTS OF THE WRITES
case writes_clean {two good writes give no error} -body {
    write_errors [nominal_output {1.8 0 0 1.8} [good_columns] [good_rows]] 1.8
} -result {}

case write_one_just_short {write 1 with Q - NQ just under 0.8 VDD is an error} -body {
    llength [write_errors [nominal_output {1.439 0 0 1.8} [good_columns] [good_rows]] 1.8]
} -result 1

case write_one_just_enough {write 1 with Q - NQ just over 0.8 VDD passes} -body {
    llength [write_errors [nominal_output {1.441 0 0 1.8} [good_columns] [good_rows]] 1.8]
} -result 0

case write_zero_just_short {write 0 with NQ - Q just under 0.8 VDD is an error} -body {
    llength [write_errors [nominal_output {1.8 0 0 1.439} [good_columns] [good_rows]] 1.8]
} -result 1

case column_cell_lost {a column cell that flipped is an error} -body {
    set columns [good_columns]
    lset columns 3 1.8
    llength [write_errors [nominal_output {1.8 0 0 1.8} $columns [good_rows]] 1.8]
} -result 1

case row_cell_unwritten {a row cell that missed write 0 is an error} -body {
    set row_cells [good_rows]
    lset row_cells end 1.8
    llength [write_errors [nominal_output {1.8 0 0 1.8} [good_columns] $row_cells] 1.8]
} -result 1

case column_missing {a missing column result fails} -body {
    fails {write_errors [nominal_output {1.8 0 0 1.8} [lrange [good_columns] 2 end] [good_rows]] 1.8}
} -result error

case rows_missing {a missing row result fails} -body {
    fails {write_errors [nominal_output {1.8 0 0 1.8} [good_columns] [lrange [good_rows] 3 end]] 1.8}
} -result error

case target_garbled {a garbled target value fails} -body {
    fails {write_errors [nominal_output {1.8 nan 0 1.8} [good_columns] [good_rows]] 1.8}
} -result error

# WRITE PATH: SEARCHES
case timing_found {the searches give each found value} -body {
    dict keys [timing_results [timing_output 1 1.8]]
} -result {rearm_ps d_setup_ps d_hold_ps wl_setup_ps wl_hold_ps}

case rearm_just_short {P at 94.9 % at the longest low time is not re-armed} -body {
    fails {timing_results [timing_output 0.949 1.8]}
} -result error

case rearm_just_enough {P at 95.1 % at the longest low time is re-armed} -body {
    fails {timing_results [timing_output 0.951 1.8]}
} -result {no error}

case search_long_end_fails {a search whose long end fails gives no value} -body {
    fails {timing_results [timing_output 1 -1.8]}
} -result error

case search_missing {a search with no found line fails} -body {
    set output [join [lsearch -all -inline -not [split [timing_output 1 1.8] \n] "found wl_hold *"] \n]
    fails {timing_results $output}
} -result error

# SENSE
proc sense_inputs {args} {
    set dc [dict create trip 0.9 keeper 1e-5 selected 6e-5 leak 1e-10 rbl_low 0.9 rbl_high 1.8]
    set hold [dict create rbl_held 1.7 dout_held 1.8 q_held 1.8 leaking 1.8]
    set timing [dict create delay 2e-10 rbl_half 5e-10 dout_before 1.8]
    foreach {name value} $args {
        foreach table {dc hold timing} {
            if {[dict exists [set $table] $name]} {
                dict set $table $name $value
            }
        }
    }
    return [list $dc $hold $timing 1.8]
}

case sense_ratios {the keeper ratios and the hold margin} -body {
    set figures [sense_figures {*}[sense_inputs]]
    list [dict get $figures keeper_leak_ratio] [dict get $figures stack_keeper_ratio] [dict get $figures hold_margin_mv]
} -result {100000.00 6.000 800.00}

case sense_trip_low_rail {a trip just under 5 % of VDD fails} -body {
    fails {sense_figures {*}[sense_inputs trip 0.0899 rbl_low 0.0899]}
} -result error

case sense_trip_low_ok {a trip just over 5 % of VDD passes} -body {
    fails {sense_figures {*}[sense_inputs trip 0.0901 rbl_low 0.0901]}
} -result {no error}

case sense_trip_high_rail {a trip just over 95 % of VDD fails} -body {
    fails {sense_figures {*}[sense_inputs trip 1.7101 rbl_low 1.7101]}
} -result error

case sense_currents_elsewhere {currents taken off the trip point fail} -body {
    fails {sense_figures {*}[sense_inputs rbl_low 0.91]}
} -result error

case sense_no_leak {a leakage of zero fails, never an endless ratio} -body {
    fails {sense_figures {*}[sense_inputs leak 0]}
} -result error

case sense_cell_lost {a read cell that lost Q = 1 in the hold run fails} -body {
    fails {sense_figures {*}[sense_inputs q_held 1.439]}
} -result error

case sense_cell_kept {a read cell just above 0.8 VDD in the hold run passes} -body {
    fails {sense_figures {*}[sense_inputs q_held 1.441]}
} -result {no error}

case sense_leaking_lost {a leaking cell just under 0.8 VDD in the hold run fails} -body {
    fails {sense_figures {*}[sense_inputs leaking 1.439]}
} -result error

case sense_dout_held_low {DOUT just under 0.9 VDD in the hold run fails} -body {
    fails {sense_figures {*}[sense_inputs dout_held 1.619]}
} -result error

case sense_dout_low {DOUT just under 0.9 VDD before the read fails} -body {
    fails {sense_figures {*}[sense_inputs dout_before 1.619]}
} -result error

case keeper_found {the keeper's gate is cut from X} -body {
    set probe [keeper_probe [read_text [file join $cases sense.spice]]]
    regexp -all -line {^X0 RBL xk VDD VDD} $probe
} -result 1

case keeper_absent {a sense with no keeper fails} -body {
    fails {keeper_probe [read_text [file join $cases sense_no_keeper.spice]]}
} -result error

case keeper_no_subckt {a netlist without sram_sense fails} -body {
    fails {keeper_probe [read_text [file join $cases sense_no_keeper.spice] | string map {sram_sense other}]}
} -result error

# PRECHARGE
case restore_value {the restore time is read} -body {
    restore_time "restore = 5e-10\nrbl_start = 0\nrbl_end = 1.8" 1.8
} -result 5e-10

case restore_start_high {RBL just over 5 % of VDD at the start fails} -body {
    fails {restore_time "restore = 5e-10\nrbl_start = 0.0901\nrbl_end = 1.8" 1.8}
} -result error

case restore_end_low {RBL just under 95 % of VDD at the end fails} -body {
    fails {restore_time "restore = 5e-10\nrbl_start = 0\nrbl_end = 1.7099" 1.8}
} -result error

case restore_garbled {a garbled restore time fails} -body {
    fails {restore_time "restore = abc\nrbl_start = 0\nrbl_end = 1.8" 1.8}
} -result error

# NETLIST
case ports_in_order {the bench's cells with their ports pass} -body {
    fails {check_subckts [read_text [file join $cases sense.spice]] sram_sense}
} -result {no error}

case ports_swapped {a cell with its ports in another order fails} -body {
    fails {check_subckts [string map {"sram_sense RBL DOUT" "sram_sense DOUT RBL"} [read_text [file join $cases sense.spice]]] sram_sense}
} -result error

case cell_missing {a cell missing from the netlist fails} -body {
    fails {check_subckts [read_text [file join $cases sense.spice]] {sram_sense sram_precharge}}
} -result error

# SECOND METHODS AT ONE CORNER
# The keeper ratios against single kit devices at the sizes of the sizes
# files, at ff 125 C where the leakage is largest: the keeper pfet with its
# gate at VSS and the three-device read stack, both at RBL on the bench's
# trip point, and one unselected stack at RBL = VDD, times 15. NM5 gets the
# drain junction drawn on RBL, whose leakage is part of the stack's.
case keeper_ratios_against_devices {keeper ratios within 30 % of single-device currents at ff_125} -body {
    lassign [sense_ff_125] folder output
    set figures [parse_values $output {trip_mv keeper_leak_ratio stack_keeper_ratio}]
    set trip [expr {[dict get $figures trip_mv] / 1e3}]
    lassign [periphery_size sram_sense MK] kw kl
    set stack [read_sizes sizing/sram11t.sizes $sram11t_devices]
    foreach device {NM5 NM6 NM7} {
        lassign [dict get $stack $device] stack_w($device) stack_l($device)
    }
    # NM5's drain junction on RBL as drawn, from the extracted unit
    if {![regexp -line -nocase {^X\S*\s+RBL\S*\s.*nfet_01v8\s+(ad=\S+ pd=\S+)} [extracted sram11t_unit] -> junction]} {
        error "no read pass device on RBL in the extracted unit"
    }
    set nfet sky130_fd_pr__nfet_01v8
    set deck "* keeper and read stack from single devices
.include [file join $folder header.spice]
.option gmin=1e-15
vvdd vdd 0 1.8
vtrip trip 0 $trip
vk trip kd 0
xk kd 0 vdd vdd sky130_fd_pr__pfet_01v8 w=$kw l=$kl
vs trip s0 0
xs5 s0 vdd s1 0 $nfet w=$stack_w(NM5) l=$stack_l(NM5) $junction
xs6 s1 vdd s2 0 $nfet w=$stack_w(NM6) l=$stack_l(NM6)
xs7 s2 vdd 0 0 $nfet w=$stack_w(NM7) l=$stack_l(NM7)
vl vdd l0 0
xl5 l0 0 l1 0 $nfet w=$stack_w(NM5) l=$stack_l(NM5) $junction
xl6 l1 0 l2 0 $nfet w=$stack_w(NM6) l=$stack_l(NM6)
xl7 l2 vdd 0 0 $nfet w=$stack_w(NM7) l=$stack_l(NM7)
.control
op
let keeper = abs(i(vk))
let selected = abs(i(vs))
let leak = 15 * abs(i(vl))
print keeper selected leak
.endc
.end
"
    set devices [deck_values $folder devices $deck {keeper selected leak}]
    dict with devices {}
    set leak_ratio [expr {$keeper / $leak}]
    set stack_ratio [expr {$selected / $keeper}]
    puts "    keeper over leakage: bench [dict get $figures keeper_leak_ratio], devices [format %.1f $leak_ratio]"
    puts "    stack over keeper: bench [dict get $figures stack_keeper_ratio], devices [format %.3f $stack_ratio]"
    list [within [dict get $figures keeper_leak_ratio] $leak_ratio 0.3] [within [dict get $figures stack_keeper_ratio] $stack_ratio 0.3]
} -result {1 1}

# The trip point from single devices: the input level at which the first
# inverter's nfet and pfet, each with drain and gate on that level, carry
# the same current.
case trip_against_devices {trip point within 3 % of the single-device balance at ff_125} -body {
    lassign [sense_ff_125] folder output
    set trip [expr {[dict get [parse_values $output {trip_mv}] trip_mv] / 1e3}]
    lassign [periphery_size sram_sense MN1] nw nl
    lassign [periphery_size sram_sense MP1] pw pl
    set deck "* trip of the first sense inverter from single devices
.include [file join $folder header.spice]
vvdd vdd 0 1.8
vin in 0 0
vn in n 0
xn n in 0 0 sky130_fd_pr__nfet_01v8 w=$nw l=$nl
vp p in 0
xp p in vdd vdd sky130_fd_pr__pfet_01v8 w=$pw l=$pl
.dc vin 0 1.8 0.001
.control
run
let balance = i(vn) - i(vp)
meas dc m_balance find v(in) when balance=0
let balanced = m_balance
print balanced
.endc
.end
"
    set balanced [dict get [deck_values $folder balance $deck {balanced}] balanced]
    puts "    trip: bench [format %.4f $trip] V, devices [format %.4f $balanced] V"
    within $trip $balanced 0.03
} -result 1

# The sense delay against the two inverters and the keeper as single kit
# devices, with RBL falling as a ramp that passes VDD/2 at the bench's
# printed RBL time after RWL rises. The stack slows near the trip, where the
# keeper fights it, so the ramp is a little steep.
case sense_delay_against_devices {sense delay within 30 % of single devices on a ramp at ff_125} -body {
    lassign [sense_ff_125] folder output
    set delay [expr {[dict get [parse_values $output {delay_ps}] delay_ps] * 1e-12}]
    if {![regexp {RBL at VDD/2 ([0-9.]+) ps after RWL} $output -> half]} {
        error "the sense bench printed no RBL time"
    }
    set deck "* sense delay from single devices
.include [file join $folder header.spice]
vvdd vdd 0 1.8
vrbl rbl 0 pwl(0 1.8 1n 1.8 [expr {1e-9 + 2 * $half * 1e-12}] 0)
"
    foreach {device type drain gate source} {MN1 nfet x rbl 0 MP1 pfet x rbl vdd MN2 nfet dout x 0 MP2 pfet dout x vdd MK pfet rbl x vdd} {
        lassign [periphery_size sram_sense $device] w l
        set body [expr {$type eq "nfet" ? 0 : "vdd"}]
        append deck "x$device $drain $gate $source $body sky130_fd_pr__${type}_01v8 w=$w l=$l\n"
    }
    append deck "cdout dout 0 5f
.tran 1p 5n
.control
run
meas tran m_delay trig v(rbl) val=0.9 fall=1 targ v(dout) val=0.9 fall=1
let ramp_delay = m_delay
print ramp_delay
.endc
.end
"
    set ramp [dict get [deck_values $folder ramp $deck {ramp_delay}] ramp_delay]
    puts "    sense delay: bench [format %.1f [expr {1e12 * $delay}]] ps, devices on a ramp [format %.1f [expr {1e12 * $ramp}]] ps"
    within $delay $ramp 0.3
} -result 1

# P's width against the chain's measured gate delay: one delay inverter
# driving an identical one, from an edge shaped by a third. WE rising
# passes the chain as fall, rise, fall, rise, fall, so the chain takes
# three falling and two rising output delays, and P lasts about that long.
case pulse_width_against_chain {P's width within 20 % of the chain's delay at tt_27} -body {
    set folder [corner_folder tt_27 {sram_write_pulse sram_write_driver sram_wl_gate sram11t_unit}]
    set output [run_bench $folder tt_27 27 write_path]
    set width [expr {[dict get [parse_values $output {p_width_ps}] p_width_ps] * 1e-12}]
    lassign [periphery_size sram_write_pulse ND1] nw nl
    lassign [periphery_size sram_write_pulse PD1] pw pl
    set deck "* gate delay of the delay chain
.include [file join $folder header.spice]
vvdd vdd 0 1.8
vin in 0 pulse(0 1.8 1n 100p 100p 5n 10n)
"
    foreach {stage input output} {a in a b a b c b c} {
        append deck "xn$stage $output $input 0 0 sky130_fd_pr__nfet_01v8 w=$nw l=$nl
xp$stage $output $input vdd vdd sky130_fd_pr__pfet_01v8 w=$pw l=$pl
"
    }
    append deck ".tran 1p 10n
.control
run
meas tran m_fall trig v(a) val=0.9 fall=1 targ v(b) val=0.9 rise=1
meas tran m_rise trig v(a) val=0.9 rise=1 targ v(b) val=0.9 fall=1
let output_rise = m_fall
let output_fall = m_rise
print output_rise output_fall
.endc
.end
"
    set delays [deck_values $folder chain $deck {output_rise output_fall}]
    set estimate [expr {3 * [dict get $delays output_fall] + 2 * [dict get $delays output_rise]}]
    puts "    P width: bench [format %.1f [expr {1e12 * $width}]] ps, chain [format %.1f [expr {1e12 * $estimate}]] ps"
    within $width $estimate 0.2
} -result 1

# The restore time against C dV / I: the RBL capacitance from a constant
# current charging the column with the precharge off, and the current of a
# single precharge pfet over RBL from VSS to 90 % of VDD, summed as C dV / I
# over the rise.
case restore_against_charge {restore time within 30 % of C dV / I at tt_27} -body {
    set folder [corner_folder tt_27 {sram_precharge sram_sense sram11t_unit}]
    set output [run_bench $folder tt_27 27 precharge]
    set restore [expr {[dict get [parse_values $output {t_restore_ps}] t_restore_ps] * 1e-12}]
    set deck "* RBL capacitance from a constant current
.include [file join $folder header.spice]
.include [file join $folder cells.spice]
vvdd vdd 0 1.8
vpcb pcb 0 1.8
iload 0 rbl 10u
xprecharge rbl pcb vdd 0 sram_precharge
xsense rbl dout vdd 0 sram_sense
cdout dout 0 5f
"
    lassign [rbl_column 1.8 0] units states
    append deck $units
    append deck ".ic v(rbl)=0 $states
.tran 5p 5n
.control
run
meas tran m_charge trig v(rbl) val=0.1 rise=1 targ v(rbl) val=1.5 rise=1
let capacitance = 10u * m_charge / 1.4
print capacitance
.endc
.end
"
    set capacitance [dict get [deck_values $folder capacitance $deck {capacitance}] capacitance]
    lassign [periphery_size sram_precharge MP] w l
    set deck "* precharge pfet current over the restore
.include [file join $folder header.spice]
vvdd vdd 0 1.8
vrbl rbl 0 0
xp rbl 0 vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l
.dc vrbl 0 1.62 0.01
.control
run
let current = abs(i(vrbl))
let inverse = 1 / current
meas dc m_integral integ inverse from=0 to=1.62
meas dc m_average avg current from=0 to=1.62
let integral = m_integral
let average = m_average
print integral average
.endc
.end
"
    set pfet [deck_values $folder pfet $deck {integral average}]
    set average [dict get $pfet average]
    set estimate [expr {$capacitance * [dict get $pfet integral]}]
    puts "    restore: bench [format %.1f [expr {1e12 * $restore}]] ps, C dV / I [format %.1f [expr {1e12 * $estimate}]] ps (C [format %.2f [expr {1e15 * $capacitance}]] fF, I [format %.1f [expr {1e6 * $average}]] uA)"
    within $restore $estimate 0.3
} -result 1

finish
