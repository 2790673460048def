# The write path of a 16-row, 16-column tile: sram_write_pulse, a
# sram_write_driver on every column and a sram_wl_gate on every row, with
# one column and one row loaded by extracted units. Prints P's start and
# width, the cells' WL pulse against the driven column lines, the result of
# a write of 1 and of 0, the WE low time that re-arms P, and the setup and
# hold of D and WL against WE.
# Usage: tclsh benches/write_path.tcl [timing]
# With timing it runs the searches of the re-arm time, setup and hold in
# place of the nominal writes.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set edge 100e-12
set we_high 6e-9           ;# WE held past P, as a slow bus holds it
set steps 6                ;# bisection steps of each timing search
set rearmed 0.95           ;# share of the first P's width that counts as re-armed

# Ranges of the searches, in s from the rising edge of WE; a setup counts
# before the edge, a hold after it.
set searches {
    d_setup  {signal d  kind setup low -6e-9 high 2.5e-9}
    d_hold   {signal d  kind hold  low 0     high 8e-9}
    wl_setup {signal wl kind setup low -6e-9 high 2.5e-9}
    wl_hold  {signal wl kind hold  low 0     high 8e-9}
}

proc seconds {value} {
    return [format %.4gs $value]
}

# The tile's write path. The target cell is unit c0, row 0 of column 0.
# Rows 1 to 15 of column 0 store alternate data; row 0's other cells sit on
# columns whose drivers write the same D.
proc circuit {context} {
    global rows
    set vdd [dict get $context vdd]
    set deck "* write path of a 16 x 16 tile
.include [dict get $context header]
.include [dict get $context netlist]
vvdd vdd 0 $vdd
vwe we 0 pulse(0 0 0 100p 100p 1n 2n)
vd d 0 pulse(0 0 0 100p 100p 1n 2n)
vwl wl0 0 pulse(0 0 0 100p 100p 1n 2n)
xpulse we p vdd 0 sram_write_pulse
"
    for {set column 0} {$column < $rows} {incr column} {
        append deck "xdriver$column d p bl$column nbl$column lw$column rw$column vdd 0 sram_write_driver\n"
    }
    for {set row 0} {$row < $rows} {incr row} {
        set wl [expr {$row == 0 ? "wl0" : "0"}]
        append deck "xgate$row $wl p wlc$row vdd 0 sram_wl_gate\n"
    }
    for {set row 0} {$row < $rows} {incr row} {
        append deck [unit_line c$row [list BL bl0 NBL nbl0 RBL vdd LW lw0 RW rw0 WL wlc$row RWL 0]]\n
    }
    for {set column 1} {$column < $rows} {incr column} {
        append deck [unit_line r$column [list BL bl$column NBL nbl$column RBL vdd LW lw$column RW rw$column WL wlc0 RWL 0]]\n
    }
    set initial [stored c0 0 $vdd]
    for {set row 1} {$row < $rows} {incr row} {
        append initial " [stored c$row [expr {$row % 2}] $vdd]"
    }
    for {set column 1} {$column < $rows} {incr column} {
        append initial " [stored r$column 0 $vdd]"
    }
    append deck ".ic $initial\n.options klu\n"
    return $deck
}

proc pulse {low high start width period} {
    global edge
    return "\[ $low $high [seconds $start] [seconds $edge] [seconds $edge] [seconds $width] [seconds $period] \]"
}

# NOMINAL WRITES
# Write 1 with WE rising at 2 ns, write 0 with WE rising at 16 ns, 8 ns
# after WE fell; WL0 is high throughout. Each edge is read at VDD/2.
proc nominal_control {vdd} {
    global we_high rows
    set half [expr {$vdd / 2.0}]
    set text "alter @vwe\[pulse\] = [pulse 0 $vdd 2e-9 $we_high 14e-9]
alter @vd\[pulse\] = [pulse $vdd 0 13e-9 20e-9 40e-9]
alter @vwl\[pulse\] = [pulse 0 $vdd 0.5e-9 30e-9 60e-9]
tran 10p 26n 0 50p
"
    foreach {write number lines} {one 1 {lw0 nbl0} zero 2 {rw0 bl0}} {
        append text "meas tran start_$write trig v(we) val=$half rise=$number targ v(p) val=$half rise=$number
meas tran p_rise_$write when v(p)=$half rise=$number
meas tran p_fall_$write when v(p)=$half fall=$number
meas tran wlc_rise_$write when v(wlc0)=$half rise=$number
meas tran wlc_fall_$write when v(wlc0)=$half fall=$number
"
        foreach line $lines {
            append text "meas tran ${line}_fall_$write when v($line)=$half fall=1 from=[expr {$number == 1 ? 0 : 13e-9}]
meas tran ${line}_rise_$write when v($line)=$half rise=1 from=[expr {$number == 1 ? 0 : 13e-9}]
"
        }
        append text "echo \"edges $write \$&start_$write \$&p_rise_$write \$&p_fall_$write \$&wlc_rise_$write \$&wlc_fall_$write"
        foreach line $lines {
            append text " \$&${line}_fall_$write \$&${line}_rise_$write"
        }
        append text "\"\n"
    }
    append text "meas tran q_one find v(xc0.q) at=13n
meas tran nq_one find v(xc0.nq) at=13n
let last = length(time) - 1
let q_zero = v(xc0.q)\[last\]
let nq_zero = v(xc0.nq)\[last\]
echo \"target cell \$&q_one \$&nq_one \$&q_zero \$&nq_zero\"
"
    for {set row 1} {$row < $rows} {incr row} {
        append text "let held = v(xc$row.q)\[last\] - v(xc$row.nq)\[last\]\necho \"column $row \$&held\"\n"
    }
    for {set column 1} {$column < $rows} {incr column} {
        append text "meas tran q_row find v(xr$column.q) at=13n
meas tran nq_row find v(xr$column.nq) at=13n
let row_one = q_row - nq_row
let row_end = v(xr$column.q)\[last\] - v(xr$column.nq)\[last\]
echo \"row $column \$&row_one \$&row_end\"
"
    }
    append text "destroy all\n"
    return $text
}

# RE-ARM
# Two WE pulses with a low time between them; the second P's width above
# VDD/2 against the first's. The bisection keeps the shortest low time that
# re-arms P.
proc rearm_control {vdd} {
    global we_high steps rearmed edge
    set half [expr {$vdd / 2.0}]
    set first 2e-9
    set text "let rearm_low = 0
let rearm_high = 6e-9
"
    set trial 0
    foreach value [concat high [lrepeat $steps middle]] {
        incr trial
        if {$value eq "high"} {
            append text "let gap = rearm_high\n"
        } else {
            append text "let gap = (rearm_low + rearm_high) / 2\n"
        }
        append text "let period = $we_high + 2 * $edge + gap
alter @vwe\[pulse\] = \[ 0 $vdd [seconds $first] [seconds $edge] [seconds $edge] [seconds $we_high] \$&period \]
alter @vd\[pulse\] = [pulse $vdd $vdd 0 40e-9 80e-9]
alter @vwl\[pulse\] = [pulse 0 0 0 40e-9 80e-9]
tran 10p [seconds [expr {$first + 2 * $we_high + 6e-9 + 5e-9}]] 0 50p
let second = $first + period
let above = v(p) gt $half
let early = above * (time lt second)
let late = above * (time ge second) * (time lt second + period)
let width_first = integ(early)
let width_second = integ(late)
let last = length(time) - 1
let ratio = width_second\[last\] / width_first\[last\]
let low_time = gap + $edge
echo \"rearm $trial \$&low_time \$&ratio\"
"
        if {$value eq "middle"} {
            append text "if ratio ge $rearmed
  let rearm_high = gap
else
  let rearm_low = gap
end
"
        }
        append text "destroy all\n"
    }
    append text "let low_time = rearm_high + $edge
echo \"found rearm \$&low_time\"
"
    return $text
}

# SETUP AND HOLD
# The target cell stores 0 and D = 1 writes it, with WE rising at 3 ns. In
# a setup trial the signal rises the given time before WE; in a hold trial
# it is high from the start and falls the given time after WE. A trial
# succeeds when the cell ends at 1; each search keeps the shortest time
# that succeeds, and first tries the long end, which must succeed.
proc timing_control {name search vdd} {
    global steps we_high
    set half [expr {$vdd / 2.0}]
    set rise 3e-9
    set stop [expr {$rise + 8e-9}]
    dict with search {}
    set source [expr {$signal eq "d" ? "vd" : "vwl"}]
    set other [expr {$signal eq "d" ? "vwl" : "vd"}]
    set text "let ${name}_low = $low
let ${name}_high = $high
"
    set trial 0
    foreach value [concat high [lrepeat $steps middle]] {
        incr trial
        if {$value eq "high"} {
            append text "let time_value = ${name}_high\n"
        } else {
            append text "let time_value = (${name}_low + ${name}_high) / 2\n"
        }
        if {$kind eq "setup"} {
            append text "let change = $rise - time_value\n"
            append text "alter @$source\[pulse\] = \[ 0 $vdd \$&change [seconds 100e-12] [seconds 100e-12] 40n 80n \]\n"
        } else {
            append text "let change = $rise + time_value\n"
            append text "alter @$source\[pulse\] = \[ $vdd 0 \$&change [seconds 100e-12] [seconds 100e-12] 40n 80n \]\n"
        }
        append text "alter @$other\[pulse\] = [pulse $vdd $vdd 0 40e-9 80e-9]
alter @vwe\[pulse\] = [pulse 0 $vdd $rise $we_high 80e-9]
tran 10p [seconds $stop] 0 50p
let last = length(time) - 1
let q_end = v(xc0.q)\[last\] - v(xc0.nq)\[last\]
echo \"$name $trial \$&time_value \$&q_end\"
"
        if {$value eq "middle"} {
            append text "if q_end gt 0
  let ${name}_high = time_value
else
  let ${name}_low = time_value
end
"
        }
        append text "destroy all\n"
    }
    append text "echo \"found $name \$&${name}_high\"\n"
    return $text
}

# OUTPUT
proc number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$what '$text' is not a number"
    }
    return $text
}

# Lines of one kind, each a list of words after the kind
proc lines_of {output kind} {
    set found {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $kind} {
            lappend found [lrange $words 1 end]
        }
    }
    return $found
}

proc single {output kind key count} {
    set matches {}
    foreach words [lines_of $output $kind] {
        if {[lindex $words 0] eq $key} {
            lappend matches [lrange $words 1 end]
        }
    }
    if {[llength $matches] != 1} {
        error "expected one '$kind $key' line, found [llength $matches]"
    }
    set values [lindex $matches 0]
    if {[llength $values] != $count} {
        error "'$kind $key' gives [llength $values] values, not $count"
    }
    return [lmap value $values {number $value "$kind $key"}]
}

# Edges of one write: P and WLC, and the two lines that the write drives low
proc write_edges {output write} {
    lassign [single $output edges $write 9] start p_rise p_fall wlc_rise wlc_fall fall1 rise1 fall2 rise2
    set driven [expr {max($fall1, $fall2)}]
    set released [expr {min($rise1, $rise2)}]
    return [dict create start $start width [expr {$p_fall - $p_rise}] \
        window [expr {min($wlc_fall, $released) - max($wlc_rise, $driven)}] \
        lead [expr {$wlc_rise - $driven}] lag [expr {$released - $wlc_fall}] \
        wlc_width [expr {$wlc_fall - $wlc_rise}]]
}

# Failed checks of the nominal writes: the target cell after each write,
# the other cells of the column, and the row's other cells
proc write_errors {output vdd} {
    global rows
    set errors {}
    lassign [single $output target cell 4] q_one nq_one q_zero nq_zero
    if {$q_one - $nq_one < 0.8 * $vdd} {
        lappend errors "write 1 left Q - NQ at [format %.3f [expr {$q_one - $nq_one}]] V"
    }
    if {$nq_zero - $q_zero < 0.8 * $vdd} {
        lappend errors "write 0 left NQ - Q at [format %.3f [expr {$nq_zero - $q_zero}]] V"
    }
    set columns [dict create]
    foreach words [lines_of $output column] {
        lassign $words row held
        dict set columns $row [number $held "column $row"]
    }
    for {set row 1} {$row < $rows} {incr row} {
        if {![dict exists $columns $row]} {
            error "no result for row $row of the column"
        }
        set sign [expr {$row % 2 ? 1 : -1}]
        if {$sign * [dict get $columns $row] < 0.8 * $vdd} {
            lappend errors "row $row of the column lost its data (Q - NQ = [dict get $columns $row] V)"
        }
    }
    set seen 0
    foreach words [lines_of $output row] {
        lassign $words column row_one row_end
        incr seen
        if {[number $row_one "row $column"] < 0.8 * $vdd || [number $row_end "row $column"] > -0.8 * $vdd} {
            lappend errors "column $column of the row did not take both writes"
        }
    }
    if {$seen != $rows - 1} {
        error "found results of $seen row cells, not [expr {$rows - 1}]"
    }
    return $errors
}

# The worse of the two writes for each edge figure, in s
proc nominal_figures {one zero} {
    return [dict create \
        p_start_ps [expr {max([dict get $one start], [dict get $zero start])}] \
        p_width_ps [expr {min([dict get $one width], [dict get $zero width])}] \
        p_width_long_ps [expr {max([dict get $one width], [dict get $zero width])}] \
        window_ps [expr {min([dict get $one window], [dict get $zero window])}] \
        wlc_lead_ps [expr {min([dict get $one lead], [dict get $zero lead])}] \
        wlc_lag_ps [expr {min([dict get $one lag], [dict get $zero lag])}]]
}

proc nominal {context output} {
    set vdd [dict get $context vdd]
    if {[catch {
        set one [write_edges $output one]
        set zero [write_edges $output zero]
        set errors [write_errors $output $vdd]
    } message]} {
        fail $message
    }
    foreach error $errors {
        puts "# $error"
    }
    foreach write {one zero} {
        set edges [set $write]
        puts "# write $write: P from [ps [dict get $edges start]] ps after WE for [ps [dict get $edges width]] ps, WLC [ps [dict get $edges wlc_width]] ps, lead [ps [dict get $edges lead]] ps, lag [ps [dict get $edges lag]] ps"
    }
    dict for {name value} [nominal_figures $one $zero] {
        figure $name [ps $value]
    }
    figure write_errors [llength $errors]
}

# Results of the searches. The long end of each search must succeed, and P
# must be re-armed at the longest low time, else the search found nothing.
proc timing_results {output} {
    global searches rearmed
    set results [dict create rearm_ps [lindex [single $output found rearm 1] 0]]
    set first [lindex [lines_of $output rearm] 0]
    if {[lindex $first 0] ne "1" || [number [lindex $first 2] "rearm ratio"] < $rearmed} {
        error "P is not re-armed at the longest WE low time ([lindex $first 1] s)"
    }
    dict for {name search} $searches {
        dict set results ${name}_ps [lindex [single $output found $name 1] 0]
        set first [lindex [lines_of $output $name] 0]
        if {[lindex $first 0] ne "1" || [number [lindex $first 2] "$name q_end"] <= 0} {
            error "$name fails at its long end ([dict get $search high] s)"
        }
    }
    return $results
}

proc timing {output} {
    if {[catch {timing_results $output} results]} {
        fail $results
    }
    dict for {name value} $results {
        figure $name [ps $value]
    }
}

proc main {arguments} {
    global searches
    if {$arguments ni {{} timing}} {
        fail "usage: write_path.tcl \[timing\]"
    }
    set context [prepare_periphery_bench {sram_write_pulse sram_write_driver sram_wl_gate sram11t_unit}]
    set vdd [dict get $context vdd]
    set control ".control\nset num_threads=1\n"
    if {$arguments eq "timing"} {
        append control [rearm_control $vdd]
        dict for {name search} $searches {
            append control [timing_control $name $search $vdd]
        }
        set deck write_timing.sp
    } else {
        append control [nominal_control $vdd]
        set deck write_path.sp
    }
    append control ".endc\n.end\n"
    write_text $deck "[circuit $context]$control"
    set output [run_ngspice $deck]
    if {$arguments eq "timing"} {
        timing $output
    } else {
        nominal $context $output
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
