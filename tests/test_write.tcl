set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
set bench [file join $repo benches write.tcl]
set cases [file join $repo tests cases write]
cd $repo
source $bench

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}

# HELPERS
proc fails {script} {
    expr {[catch {uplevel 1 $script}] ? "error" : "no error"}
}

proc trial {number write level q_end} {
    return [list $number $write $level $q_end]
}

# The extraction at tt and 27 C, with the kit path of this machine.
proc tt_folder {} {
    global cases
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [new_folder]
    set header [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [read_text [file join $cases header_tt_27.spice]]]
    write_text [file join $folder header.spice] $header
    file copy [file join $cases sram11t_unit_tt_27.spice] [file join $folder cells.spice]
    return $folder
}

proc run_bench {folder} {
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 \
        SIGNOFF_CORNER tt_27 SIGNOFF_SEED 1 SIGNOFF_WRITE_PULSE 1e-9]
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::bench 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    foreach {name value} $environment {
        unset ::env($name)
    }
    return [dict create code $code output $output]
}

# DECISION
case decided_above_half {write 1 is decided one step above VDD/2} -body {
    list [written one 0.901 1.8] [written one 0.9 1.8] [written one 0.899 1.8]
} -result {1 0 0}

case decided_below_half {write 0 is decided one step below VDD/2} -body {
    list [written zero 0.899 1.8] [written zero 0.9 1.8] [written zero 0.901 1.8]
} -result {1 0 0}

case bracket_closed {the lowest level that wrote is taken} -body {
    set trials [list [trial 1 one 1.8 1.8] [trial 2 one 0 0.0] [trial 3 one 0.9 0.1] \
        [trial 4 one 1.35 1.79] [trial 5 one 1.3495 0.2] [trial 1 zero 1.8 1.8]]
    lowest_level $trials one 1.8 2.5 1e-3
} -result {level 1.35 state found}

case bracket_open {a bracket wider than the resolution fails} -body {
    fails {lowest_level [list [trial 1 one 1.8 1.8] [trial 2 one 1.0 0.0]] one 1.8 2.5 1e-3}
} -result error

case not_monotonic {a write below a level that did not write fails} -body {
    fails {lowest_level [list [trial 1 one 1.2 1.8] [trial 2 one 1.3 0.0]] one 1.8 2.5 1e-3}
} -result error

case capped_level {no write up to the cap gives the cap} -body {
    lowest_level [list [trial 1 zero 1.8 1.8] [trial 2 zero 2.4998 1.7]] zero 1.8 2.5 1e-3
} -result {level 2.5 state capped}

case capped_unreached {no write and no trial near the cap fails} -body {
    fails {lowest_level [list [trial 1 zero 1.8 1.8] [trial 2 zero 2.1 1.7]] zero 1.8 2.5 1e-3}
} -result error

case written_at_zero {a write at WL = 0 V gives level 0 and a margin of VDD} -body {
    set result [lowest_level [list [trial 1 one 1.8 1.8] [trial 2 one 0 1.8] [trial 3 one 0 1.8]] one 1.8 2.5 1e-3]
    expr {1000.0 * (1.8 - [worse_level [dict create one [dict get $result level] zero 0.0]])}
} -result 1800.0

case worse_write_zero {write 0 is the worse write} -body {
    worse_level {one 1.04 zero 1.11}
} -result 1.11

case worse_write_one {write 1 is the worse write} -body {
    worse_level {one 1.11 zero 1.04}
} -result 1.11

# OUTPUT OF THE BISECTION
set good_output "trial 1 one level 1.8 q_end 1.8
trial 1 zero level 1.8 q_end 4.492E-07
delay one 1.0595E-10
delay zero 1.07045E-10
trial 2 one level 0 q_end 3.40158E-07
trial 2 zero level 0 q_end 1.8"

case trials_parsed {a whole output is read} -body {
    set parsed [parse_trials $good_output]
    check_trials [dict get $parsed trials] 2
    list [llength [dict get $parsed trials]] [dict get $parsed delays]
} -result {4 {one 1.0595E-10 zero 1.07045E-10}}

case trial_missing {a missing trial line fails} -body {
    set parsed [parse_trials [join [lrange [split $good_output \n] 0 end-1] \n]]
    fails {check_trials [dict get $parsed trials] 2}
} -result error

case trial_garbled {a garbled trial line fails} -body {
    fails {parse_trials [string map {"q_end 1.8\ntrial 1 zero" "q_end 1.8x\ntrial 1 zero"} $good_output]}
} -result error

case trial_nan {a trial that is not a number fails} -body {
    fails {parse_trials "trial 1 one level 1.8 q_end nan"}
} -result error

case trial_truncated {a trial line cut short fails} -body {
    fails {parse_trials "trial 1 one level 1.8 q_end"}
} -result error

case delay_garbled {a garbled delay line fails} -body {
    fails {parse_trials "delay one 1.2e-10 s"}
} -result error

case delay_twice {a delay printed twice fails} -body {
    fails {parse_trials "delay one 1.2e-10\ndelay one 1.3e-10"}
} -result error

# NOISE SEARCH
case noise_capped {an old state absent at the top of the window is capped} -body {
    noise_restore {{1.8 1.37 0.2} {1.799 1.37 0.2}} one 1.8
} -result {noise 1.8 capped 1 floor 0}

case noise_vanishes {the old state's end is interpolated to VDD/2} -body {
    set result [noise_restore {{1.8 1.7 0.1} {0.401 1.6 0.2} {0.4 0.1 1.7} {0.399 0.0 1.8}} zero 1.8]
    format %.5f [dict get $result noise]
} -result 0.40053

case noise_one_node {Q on the old side with NQ not following is no old state} -body {
    noise_restore {{1.8 1.3 1.6} {1.7 1.0 1.6}} zero 1.8
} -result {noise 1.8 capped 1 floor 0}

case noise_other_node_leaves {the old state ends where NQ leaves its side though Q stays} -body {
    set result [noise_restore {{1.8 1.7 0.1} {0.5 1.6 0.8} {0.4 1.5 1.0}} zero 1.8]
    format %.4f [dict get $result noise]
} -result 0.4500

case noise_floor {an old state that never vanishes gives the last noise swept} -body {
    noise_restore {{1.8 0.1 1.7} {-1.8 0.2 1.6}} one 1.8
} -result {noise -1.8 capped 0 floor 1}

case noise_rows_columns {a noise file of two columns or of unequal sweep columns fails} -body {
    set path [file join [new_folder] noise_rows]
    write_text $path "1.8 1.7\n1.7 1.6\n"
    set two [catch {read_rows $path}]
    write_text $path "1.8 1.7 1.8 0.1\n1.7 1.6 1.69 0.1\n"
    set unequal [catch {read_rows $path}]
    file delete $path
    list $two $unequal
} -result {1 1}

# WRITE BUTTERFLY
proc margins {one one_capped zero zero_capped} {
    return [dict create one [dict create margin_mv $one capped $one_capped] zero [dict create margin_mv $zero capped $zero_capped]]
}

case both_capped {both methods at the window give a ratio of exactly 1} -body {
    butterfly_lines [margins 1596 1 1598 1] [margins 1800 1 1800 1] 1.8
} -result {{# geometric write butterfly of write one and zero:} {# capped at the sweep window} {# noise write butterfly of write one and zero:} {# capped at the sweep window} {butterfly_mv = 1800.0} {xcheck_ratio = 1.0}}

case one_capped {one method at the window gives the ratio that follows} -body {
    lrange [butterfly_lines [margins 1596 1 1598 1] [margins 900 0 1800 1] 1.8] end-1 end
} -result {{butterfly_mv = 1800.0} {xcheck_ratio = 2.0000}}

case integer_margins {whole-number margins still divide as reals} -body {
    lrange [butterfly_lines [margins 1596 0 1598 0] [margins 900 0 1800 1] 1.8] end end
} -result {{xcheck_ratio = 1.7733}}

case bistable_stub {a negative geometric margin prints a negative butterfly_mv} -body {
    set stub [parse_butterfly [read_text [file join $cases butterfly_bistable.out]]]
    set lines [butterfly_lines [dict create one $stub zero [dict create margin_mv 1800 capped 1]] [margins -480 0 1800 1] 1.8]
    set values [parse_values [join $lines \n] {butterfly_mv xcheck_ratio}]
    list [expr {[dict get $values butterfly_mv] < 0}] [dict get $values butterfly_mv] [dict get $values xcheck_ratio]
} -result {1 -512.3 1.0673}

case bistable_curves {butterfly.py finds the hold curves a bistable write pair} -body {
    set folder [new_folder]
    file copy [file join $cases hold_left.txt] [file join $folder left_one.txt]
    file copy [file join $cases hold_right.txt] [file join $folder right_one.txt]
    set here [pwd]
    cd $folder
    set values [run_butterfly one]
    cd $here
    expr {[dict get $values margin_mv] < 0 && [dict get $values capped] == 0}
} -result 1

case butterfly_garbled {a butterfly output with capped not 0 or 1 fails} -body {
    fails {parse_butterfly "margin_mv = 12\ncapped = yes\ncrossings = 1"}
} -result error

# BENCH AT TT AND 27 C
set bench_run {}
set bench_levels {}

case bench_tt {the bench runs on the extraction and prints every figure} -body {
    set folder [tt_folder]
    set ::bench_folder $folder
    set ::bench_run [run_bench $folder]
    if {[dict get $::bench_run code] != 0} {
        return "exit [dict get $::bench_run code]: [dict get $::bench_run output]"
    }
    set output [dict get $::bench_run output]
    puts $output
    set values [parse_values $output {wm_mv delay_ps butterfly_mv xcheck_ratio}]
    if {![regexp {# lowest WL level: write 0 (\S+) V, write 1 (\S+) V} $output -> zero one]} {
        return "no level line"
    }
    set ::bench_levels [dict create zero $zero one $one]
    list [expr {[dict get $values wm_mv] > 0 && [dict get $values wm_mv] < 1800}] \
        [expr {[dict get $values delay_ps] > 0}] [dict get $values xcheck_ratio]
} -result {1 1 1.0}

# Second method: WL stepped on a 5 mV grid about each bisected level, on
# the unmodified extraction, a fresh transient at each level.
proc sweep_deck {folder levels vdd} {
    global edge column_switch wl_start settle
    set pulse 1e-9
    set wl_end [expr {$wl_start + $edge + $pulse}]
    set release [expr {$wl_end + 2 * $edge}]
    set stop [expr {$release + $edge + $settle}]
    set fall [seconds [expr {$column_switch + $edge}]]
    set back [seconds [expr {$release + $edge}]]
    set low "pwl(0 $vdd [seconds $column_switch] $vdd $fall 0 [seconds $release] 0 $back $vdd)"
    set wl "pulse(0 $vdd [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1)"
    set deck "* sram11t_unit write level sweep
.include [file join $folder header.spice]
.include [file join $folder cells.spice]
vvdd vdd 0 $vdd
vrbl rbl 0 $vdd
vrwl rwl 0 0
vhigh high 0 $vdd
vnbl_one nbl_one 0 $low
vlw_one lw_one 0 $low
vwl_one wl_one 0 $wl
x_one high nbl_one rbl lw_one high wl_one rwl vdd 0 sram11t_unit
vbl_zero bl_zero 0 $low
vrw_zero rw_zero 0 $low
vwl_zero wl_zero 0 $wl
x_zero bl_zero high rbl high rw_zero wl_zero rwl vdd 0 sram11t_unit
.ic v(x_one.q)=0 v(x_one.nq)=$vdd v(x_zero.q)=$vdd v(x_zero.nq)=0
.control
set num_threads=1
"
    for {set step -10} {$step <= 10} {incr step} {
        foreach write {one zero} {
            set level [format %.3f [expr {0.005 * (round([dict get $levels $write] / 0.005) + $step)}]]
            append deck "alter @vwl_$write\[pulse\] = \[ 0 $level [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1 \]\n"
            dict set stepped $write $level
        }
        append deck "tran 1p [seconds $stop] 0 10p
let end_one = v(x_one.q)\[length(time) - 1\]
let end_zero = v(x_zero.q)\[length(time) - 1\]
echo \"trial [expr {$step + 11}] one level [dict get $stepped one] q_end \$&end_one\"
echo \"trial [expr {$step + 11}] zero level [dict get $stepped zero] q_end \$&end_zero\"
destroy all
"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# First stepped level that writes, after one that does not.
proc first_written {trials write vdd} {
    set previous {}
    foreach trial [lsort -real -index 2 [lsearch -all -inline -index 1 $trials $write]] {
        set wrote [written $write [lindex $trial 3] $vdd]
        if {$previous eq ""} {
            if {$wrote} {
                error "write $write already writes at the lowest stepped level"
            }
        } elseif {$wrote} {
            return [lindex $trial 2]
        }
        set previous $trial
    }
    error "write $write never writes in the stepped window"
}

case sweep_agrees {a 5 mV WL sweep finds both lowest levels within 10 mV} -body {
    if {[dict size $::bench_levels] != 2} {
        return "no bisected levels"
    }
    set folder $::bench_folder
    write_text [file join $folder sweep.sp] [sweep_deck $folder $::bench_levels 1.8]
    if {[catch {exec ngspice -b [file join $folder sweep.sp] 2>@1} output]} {
        return "sweep failed: [lrange [split $output \n] end-5 end]"
    }
    if {[regexp -nocase -line {^\s*(error|fatal).*$} $output line]} {
        return "sweep reported '$line'"
    }
    set trials [dict get [parse_trials $output] trials]
    check_trials $trials 21
    set result {}
    foreach write {one zero} {
        set stepped [first_written $trials $write 1.8]
        set bisected [dict get $::bench_levels $write]
        puts [format "write %-4s bisected %.4f V, stepped %.4f V" $write $bisected $stepped]
        lappend result [expr {abs($stepped - $bisected) <= 0.010}]
    }
    return $result
} -result {1 1}

finish
