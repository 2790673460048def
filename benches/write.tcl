source [file join [file dirname [file normalize [info script]]] lib.tcl]

set writes {one zero}
set wl_cap 2.5
set bisection_steps 12
set resolution 1e-3
set edge 50e-12
set column_switch 100e-12
set wl_start 300e-12
set settle 4e-9
set coarse_step 0.01               ;# V, noise sweep before the 1 mV one

# DECISION
# A write is decided from Q at the end of the settling time, strictly past
# VDD/2, so a cell left at VDD/2 counts as not written.
proc written {write q_end vdd} {
    set half [expr {$vdd / 2.0}]
    if {$write eq "one"} {
        return [expr {$q_end > $half}]
    }
    return [expr {$q_end < $half}]
}

proc parse_number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$what '$text' is not a number"
    }
    return $text
}

# Reads the lines "trial N WRITE level V q_end V" and "delay WRITE SECONDS"
# (or "delay WRITE none").
proc parse_trials {text} {
    set trials {}
    set delays [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match trial* $line]} {
            if {![regexp {^trial\s+(\d+)\s+(one|zero)\s+level\s+(\S+)\s+q_end\s+(\S+)$} $line -> number write level q_end]} {
                error "garbled trial line '$line'"
            }
            lappend trials [list $number $write [parse_number $level level] [parse_number $q_end q_end]]
        } elseif {[string match delay* $line]} {
            if {![regexp {^delay\s+(one|zero)\s+(\S+)$} $line -> write value]} {
                error "garbled delay line '$line'"
            }
            if {[dict exists $delays $write]} {
                error "delay of write $write printed twice"
            }
            if {$value ne "none"} {
                parse_number $value "delay of write $write"
            }
            dict set delays $write $value
        }
    }
    return [dict create trials $trials delays $delays]
}

# Lowest WL level that wrote, from every trial of one write. Every level that
# wrote must lie above every level that did not, and the two must close to
# the resolution. No write up to the cap gives the cap.
proc lowest_level {trials write vdd cap resolution} {
    set wrote {}
    set kept {}
    foreach trial $trials {
        lassign $trial number name level q_end
        if {$name ne $write} continue
        if {[written $write $q_end $vdd]} {
            lappend wrote $level
        } else {
            lappend kept $level
        }
    }
    if {[llength $wrote] + [llength $kept] == 0} {
        error "no trial of write $write"
    }
    if {[llength $wrote] == 0} {
        if {[tcl::mathfunc::max {*}$kept] < $cap - $resolution} {
            error "write $write never wrote, but no trial reached the cap of $cap V"
        }
        return [dict create level $cap state capped]
    }
    set lowest [tcl::mathfunc::min {*}$wrote]
    if {[llength $kept] == 0} {
        if {$lowest != 0} {
            error "write $write wrote at every trial, but none was at 0 V"
        }
        return [dict create level 0.0 state at_zero]
    }
    set highest [tcl::mathfunc::max {*}$kept]
    if {$highest >= $lowest} {
        error "write $write is not monotonic in WL: not written at $highest V, written at $lowest V"
    }
    if {$lowest - $highest > $resolution} {
        error "write $write closed only to [expr {$lowest - $highest}] V"
    }
    return [dict create level $lowest state found]
}

# Every trial from 1 to count must be printed once for each write.
proc check_trials {trials count} {
    foreach write {one zero} {
        set numbers [lsort -integer [lmap trial [lsearch -all -inline -index 1 $trials $write] {lindex $trial 0}]]
        set expected {}
        for {set number 1} {$number <= $count} {incr number} {
            lappend expected $number
        }
        if {$numbers ne $expected} {
            error "write $write printed trials [list $numbers], expected 1 to $count"
        }
    }
}

proc worse_level {levels} {
    return [tcl::mathfunc::max {*}[dict values $levels]]
}

# Noise search vectors: rows of "noise v(q) v(nq)" in the order swept, from
# the top of the window down. The old state needs both nodes on its side of
# VDD/2: with a footer cut, noise on the gates alone can lift one node while
# the other never follows. Returns the noise at which the old state stops
# existing, the top of the window when it never exists there, or the last
# noise swept when it never stops.
proc noise_restore {rows write vdd} {
    set half [expr {$vdd / 2.0}]
    set old_high [expr {$write eq "zero"}]
    set previous {}
    foreach row $rows {
        lassign $row noise q nq
        if {$old_high} {
            set old [expr {$q > $half && $nq < $half}]
        } else {
            set old [expr {$q < $half && $nq > $half}]
        }
        if {$previous eq ""} {
            if {!$old} {
                return [dict create noise $noise capped 1 floor 0]
            }
        } elseif {!$old} {
            lassign $previous noise_before q_before nq_before
            if {($q > $half) != ($q_before > $half)} {
                set fraction [expr {($half - $q_before) / ($q - $q_before)}]
            } else {
                set fraction [expr {($half - $nq_before) / ($nq - $nq_before)}]
            }
            return [dict create noise [expr {$noise_before + $fraction * ($noise - $noise_before)}] capped 0 floor 0]
        }
        set previous $row
    }
    if {$previous eq ""} {
        error "empty noise sweep"
    }
    return [dict create noise [lindex $previous 0] capped 0 floor 1]
}

# wrdata of two vectors writes "sweep q sweep nq" on each line
proc read_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "garbled line '$line' in $path"
        }
        lassign $words sweep q again nq
        set sweep [parse_number $sweep "sweep value in $path"]
        if {[parse_number $again "sweep value in $path"] != $sweep} {
            error "the two sweep columns differ in '$line' in $path"
        }
        lappend rows [list $sweep [parse_number $q "node voltage in $path"] [parse_number $nq "node voltage in $path"]]
    }
    if {[llength $rows] < 2} {
        error "$path holds no sweep"
    }
    return $rows
}

# Butterfly figures from the margins of both writes by both methods, each a
# dict of margin_mv and capped. Returns the lines to print.
proc butterfly_lines {geometric noise vdd} {
    set window [expr {1000.0 * $vdd}]
    set lines {}
    set worse [dict create]
    foreach {method margins} [list geometric $geometric noise $noise] {
        set least {}
        set capped_writes {}
        foreach write {one zero} {
            set margin [dict get $margins $write]
            if {[dict get $margin capped]} {
                lappend capped_writes $write
                set value $window
            } else {
                set value [dict get $margin margin_mv]
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value [dict get $margin capped]]
            }
        }
        if {[llength $capped_writes]} {
            lappend lines "# $method write butterfly of write [join $capped_writes { and }]:"
            lappend lines "# capped at the sweep window"
        }
        dict set worse $method $least
    }
    lassign [dict get $worse geometric] geometric_mv geometric_capped
    lassign [dict get $worse noise] noise_mv noise_capped
    if {$geometric_capped && $noise_capped} {
        set ratio 1.0
    } else {
        if {abs($noise_mv) < 1e-9} {
            error "the noise search restored the old state at zero noise"
        }
        set ratio [format %.4f [expr {double($geometric_mv) / $noise_mv}]]
    }
    lappend lines "butterfly_mv = [format %.1f $geometric_mv]"
    lappend lines "xcheck_ratio = $ratio"
    return $lines
}

proc parse_butterfly {text} {
    set values [parse_values $text {margin_mv capped crossings}]
    if {[dict get $values capped] ni {0 1}} {
        error "capped is '[dict get $values capped]', not 0 or 1"
    }
    return $values
}

# DECKS
proc seconds {value} {
    return [format %.6g $value]
}

# Two intact cells, one per write. Each starts in hold with the old state,
# takes its column lines to the write values, gets a WL pulse and returns
# to hold to settle. The pulse width is taken between the 50 % points.
proc transient_circuit {header pulse vdd} {
    global edge column_switch wl_start settle
    set wl_end [expr {$wl_start + $edge + $pulse}]
    set release [expr {$wl_end + 2 * $edge}]
    set stop [expr {$release + $edge + $settle}]
    set deck "* sram11t_unit write margin
.include $header
.include probe.spice
vvdd vdd 0 $vdd
vrbl rbl 0 $vdd
vrwl rwl 0 0
"
    set signals {
        one  {bl 1 nbl 0 lw 0 rw 1}
        zero {bl 0 nbl 1 lw 1 rw 0}
    }
    foreach write {one zero} {
        dict for {line level} [dict get $signals $write] {
            if {$level} {
                append deck "v${line}_$write ${line}_$write 0 $vdd\n"
            } else {
                append deck "v${line}_$write ${line}_$write 0 pwl(0 $vdd [seconds $column_switch] $vdd [seconds [expr {$column_switch + $edge}]] 0 [seconds $release] 0 [seconds [expr {$release + $edge}]] $vdd)\n"
            }
        }
        append deck "vwl_$write wl_$write 0 pulse(0 $vdd [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1)
x_$write bl_$write nbl_$write rbl lw_$write rw_$write wl_$write rwl vdd 0 q_$write nq_$write q_$write nq_$write sram11t_probe
"
    }
    append deck ".ic v(q_one)=0 v(nq_one)=$vdd v(q_zero)=$vdd v(nq_zero)=0\n"
    return [dict create text $deck stop $stop]
}

# One transient of both cells at the WL levels held in level_one and
# level_zero, with the final Q of each printed as a trial line.
proc trial_block {number pulse stop} {
    global edge wl_start
    set text ""
    foreach write {one zero} {
        append text "alter @vwl_$write\[pulse\] = \[ 0 \$&level_$write [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1 \]\n"
    }
    append text "tran 1p [seconds $stop] 0 10p
let end_one = v(q_one)\[length(time) - 1\]
let end_zero = v(q_zero)\[length(time) - 1\]
echo \"trial $number one level \$&level_one q_end \$&end_one\"
echo \"trial $number zero level \$&level_zero q_end \$&end_zero\"
"
    return $text
}

# Bisection of both writes in lock step. The first trial at VDD also gives
# the delay. A write that fails there is searched between VDD and the cap.
# Control vectors must not share a node's name (vdd), because after a tran
# the node's vector hides the one of the same name in the const plot.
proc bisection_control {pulse stop vdd} {
    global wl_cap bisection_steps
    set half [expr {$vdd / 2.0}]
    set text ".control
set num_threads=1
let supply = $vdd
let threshold = $half
let ceiling = $wl_cap
let level_one = supply
let level_zero = supply
let end_one = 0
let end_zero = 0
let low_one = 0
let high_one = supply
let low_zero = 0
let high_zero = supply
let delay_one = 0
let delay_zero = 0
"
    append text [trial_block 1 $pulse $stop]
    append text "if end_one > threshold
  meas tran time_one trig v(wl_one) val=$half rise=1 targ v(q_one) val=$half rise=1
  let delay_one = time_one
  echo \"delay one \$&delay_one\"
else
  echo \"delay one none\"
  let low_one = supply
  let high_one = ceiling
end
if end_zero > threshold
  echo \"delay zero none\"
  let low_zero = supply
  let high_zero = ceiling
else
  meas tran time_zero trig v(wl_zero) val=$half rise=1 targ v(nq_zero) val=$half rise=1
  let delay_zero = time_zero
  echo \"delay zero \$&delay_zero\"
end
destroy all
let level_one = 0
let level_zero = 0
"
    append text [trial_block 2 $pulse $stop]
    append text "if high_one eq supply and end_one > threshold
  let high_one = 0
end
if high_zero eq supply and end_zero < threshold
  let high_zero = 0
end
destroy all
"
    for {set step 1} {$step <= $bisection_steps} {incr step} {
        append text "let level_one = (low_one + high_one) / 2
let level_zero = (low_zero + high_zero) / 2
"
        append text [trial_block [expr {$step + 2}] $pulse $stop]
        append text "if end_one > threshold
  let high_one = level_one
else
  let low_one = level_one
end
if end_zero < threshold
  let high_zero = level_zero
else
  let low_zero = level_zero
end
destroy all
"
    }
    append text ".endc\n.end\n"
    return $text
}

# Write-mode curves of the intact cell at WL = VDD (copies 1 to 4) and the
# noise copies, whose series sources favour the old state (copies 5 and 6).
# The transfer curves and the noise search run as two decks, because every
# point of a curve sweep is slow to solve while the noise copies sit in the
# same circuit.
# Supplies of a write-mode deck at WL = VDD, and the column lines of each
# write taken from the rails high and low.
set write_ports {one "high low rbl low high wl rwl vdd 0" zero "low high rbl high low wl rwl vdd 0"}

proc write_mode_deck {title header vdd} {
    return "* sram11t_unit write butterfly, $title
.include $header
.include probe.spice
vvdd vdd 0 $vdd
vwl wl 0 $vdd
vrwl rwl 0 0
vrbl rbl 0 $vdd
vhigh high 0 $vdd
vlow low 0 0
"
}

proc dc_deck {header vdd part} {
    set deck [write_mode_deck $part $header $vdd]
    set ports $::write_ports
    if {$part eq "curves"} {
        append deck "x1 [dict get $ports one] q1 nq1 q1 nq1 sram11t_probe
vforce1 nq1 0 0
x2 [dict get $ports one] q2 nq2 q2 nq2 sram11t_probe
vforce2 q2 0 0
x3 [dict get $ports zero] q3 nq3 q3 nq3 sram11t_probe
vforce3 nq3 0 0
x4 [dict get $ports zero] q4 nq4 q4 nq4 sram11t_probe
vforce4 q4 0 0
.control
set num_threads=1
dc vforce1 0 $vdd 0.002
wrdata left_one.txt v(q1)
dc vforce2 0 $vdd 0.002
wrdata right_one.txt v(nq2)
dc vforce3 0 $vdd 0.002
wrdata left_zero.txt v(q3)
dc vforce4 0 $vdd 0.002
wrdata right_zero.txt v(nq4)
.endc
.end
"
        return $deck
    }
    append deck "x5 [dict get $ports one] q5 nq5 gq5 gnq5 sram11t_probe
e5l gnq5 nq5 noise 0 1
e5r gq5 q5 noise 0 -1
x6 [dict get $ports zero] q6 nq6 gq6 gnq6 sram11t_probe
e6l gnq6 nq6 noise 0 -1
e6r gq6 q6 noise 0 1
vnoise noise 0 0
.nodeset v(q5)=0 v(nq5)=$vdd v(q6)=$vdd v(nq6)=0
"
    # Sweeping up from zero would follow the written state past the point
    # where the old one appears, so the sweep runs down from the window's
    # top and follows the old state until it vanishes. It goes on below
    # zero so that a write left bistable gives a negative noise. Under the
    # kit's HSPICE-compatible mode many points of this sweep need gmin
    # stepping, so it runs in 10 mV steps and a second deck repeats the
    # step that brackets the change in 1 mV steps.
    append deck ".control
set num_threads=1
dc vnoise $vdd -$vdd -$::coarse_step
wrdata noise_one.txt v(q5) v(nq5)
wrdata noise_zero.txt v(q6) v(nq6)
.endc
.end
"
    return $deck
}

# The 1 mV sweep of one write's noise copy across the coarse step in which
# its old state vanished, again from the old state at the top.
proc fine_deck {header vdd write top bottom} {
    set ports [dict get $::write_ports $write]
    set sign [expr {$write eq "one" ? 1 : -1}]
    set old [expr {$write eq "one" ? "v(q)=0 v(nq)=$vdd" : "v(q)=$vdd v(nq)=0"}]
    return "[write_mode_deck "fine noise search of write $write" $header $vdd]x1 $ports q nq gq gnq sram11t_probe
el gnq nq noise 0 $sign
er gq q noise 0 [expr {-$sign}]
vnoise noise 0 0
.nodeset $old
.control
set num_threads=1
dc vnoise $top $bottom -0.001
wrdata fine_$write.txt v(q) v(nq)
.endc
.end
"
}

proc run_butterfly {write} {
    global bench_dir
    set name [dict get {one q1 zero q0} $write]
    if {[catch {exec python3 [file join $bench_dir butterfly.py] --write $name left_$write.txt right_$write.txt 2>@1} output]} {
        error "butterfly.py --write $name: $output"
    }
    if {[catch {parse_butterfly $output} values]} {
        error "butterfly.py --write $name output: $values"
    }
    return $values
}

proc write_pulse {} {
    if {![info exists ::env(SIGNOFF_WRITE_PULSE)] || $::env(SIGNOFF_WRITE_PULSE) eq ""} {
        fail "SIGNOFF_WRITE_PULSE is not set"
    }
    set pulse $::env(SIGNOFF_WRITE_PULSE)
    if {![string is double -strict $pulse]} {
        fail "SIGNOFF_WRITE_PULSE '$pulse' is not a number"
    }
    if {$pulse <= $::edge} {
        fail "SIGNOFF_WRITE_PULSE $pulse s is no longer than the WL edges"
    }
    return $pulse
}

proc main {} {
    global writes wl_cap resolution bisection_steps
    set context [prepare_bench]
    set pulse [write_pulse]
    set vdd [dict get $context vdd]
    set header [dict get $context header]

    # WRITE MARGIN
    set circuit [transient_circuit $header $pulse $vdd]
    write_text write_margin.sp "[dict get $circuit text][bisection_control $pulse [dict get $circuit stop] $vdd]"
    set output [run_ngspice write_margin.sp]
    if {[catch {parse_trials $output} parsed]} {
        fail "write margin: $parsed"
    }
    if {[catch {check_trials [dict get $parsed trials] [expr {$bisection_steps + 2}]} message]} {
        fail "write margin: $message"
    }
    set levels [dict create]
    foreach write $writes {
        if {[catch {lowest_level [dict get $parsed trials] $write $vdd $wl_cap $resolution} result]} {
            fail $result
        }
        dict set levels $write [dict get $result level]
        switch [dict get $result state] {
            capped {puts "# write $write fails even at WL = $wl_cap V"}
            at_zero {puts "# write $write writes at WL = 0 V"}
        }
    }
    puts "# lowest WL level: write 0 [format %.4f [dict get $levels zero]] V, write 1 [format %.4f [dict get $levels one]] V"
    figure wm_mv [format %.1f [expr {1000.0 * ($vdd - [worse_level $levels])}]]

    # DELAY
    set delays [dict get $parsed delays]
    set window [expr {[dict get $circuit stop] - $::wl_start - $::edge / 2.0}]
    set slowest {}
    foreach write $writes {
        if {![dict exists $delays $write]} {
            fail "no delay line for write $write"
        }
        set first [lsearch -inline -index 1 [dict get $parsed trials] $write]
        set wrote [written $write [lindex $first 3] $vdd]
        set delay [dict get $delays $write]
        if {$wrote != ($delay ne "none")} {
            fail "delay of write $write disagrees with its trial at VDD"
        }
        if {$delay eq "none"} {
            puts "# write $write does not write at WL = VDD, so its delay is the window"
            set delay $window
        }
        if {$slowest eq "" || $delay > $slowest} {
            set slowest $delay
        }
    }
    figure delay_ps [format %.1f [expr {1e12 * $slowest}]]

    # WRITE BUTTERFLY
    foreach part {curves noise} {
        write_text write_$part.sp [dc_deck $header $vdd $part]
        run_ngspice write_$part.sp
    }
    set geometric [dict create]
    set noise [dict create]
    foreach write $writes {
        if {[catch {run_butterfly $write} values]} {
            fail $values
        }
        dict set geometric $write $values
        if {[catch {noise_restore [read_rows noise_$write.txt] $write $vdd} restored]} {
            fail "noise search: $restored"
        }
        if {![dict get $restored capped] && ![dict get $restored floor]} {
            set top [format %.3f [expr {min($vdd, [dict get $restored noise] + $::coarse_step)}]]
            set bottom [format %.3f [expr {[dict get $restored noise] - $::coarse_step}]]
            write_text fine_$write.sp [fine_deck $header $vdd $write $top $bottom]
            run_ngspice fine_$write.sp
            if {[catch {noise_restore [read_rows fine_$write.txt] $write $vdd} restored]} {
                fail "fine noise search: $restored"
            }
            if {[dict get $restored capped] || [dict get $restored floor]} {
                fail "the fine noise search of write $write did not bracket the coarse one"
            }
        }
        if {[dict get $restored floor]} {
            puts "# noise search: the old state of write $write survives the whole sweep"
        }
        dict set noise $write [dict create margin_mv [expr {1000.0 * [dict get $restored noise]}] capped [dict get $restored capped]]
    }
    if {[catch {butterfly_lines $geometric $noise $vdd} lines]} {
        fail $lines
    }
    puts [join $lines \n]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main
}
