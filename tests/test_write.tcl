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

# The unit as drawn now, extracted by signoff once a test run, with the
# header of a signoff run at tt and 27 C and the kit path of this machine.
set extracted ""
proc tt_folder {} {
    global cases repo
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {$::extracted eq ""} {
        if {[catch {exec signoff extract signoff/sram11t.toml sram11t_unit 2>@1} message]} {
            error "signoff extract: $message"
        }
        set ::extracted [file join $repo build extracted sram11t_unit.spice]
    }
    set folder [new_folder]
    set header [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [read_text [file join $cases header_tt_27.spice]]]
    write_text [file join $folder header.spice] $header
    file copy $::extracted [file join $folder cells.spice]
    return $folder
}

proc run_bench {folder args} {
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 \
        SIGNOFF_CORNER tt_27 SIGNOFF_SEED 1 SIGNOFF_WRITE_PULSE 1e-9]
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::bench {*}$args 2>@1} output options]} {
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

# DECKS
case ports_library {the library column map of both writes} -body {
    list [write_ports sram11t_unit one library] [write_ports sram11t_unit zero library]
} -result {{high low rbl low high wl rwl vdd 0} {low high rbl high low wl rwl vdd 0}}

case ports_uncut {the uncut column map holds both footers high} -body {
    list [write_ports sram11t_unit one uncut] [write_ports sram11t_unit zero uncut]
} -result {{high low rbl high high wl rwl vdd 0} {low high rbl high high wl rwl vdd 0}}

case footers_unknown {an unknown footer set fails} -body {
    fails {line_levels sram11t_unit one cut}
} -result error

proc footer_sources {footers} {
    set text ""
    foreach write {one zero} {
        append text [dict get [transient_circuit sram11t_unit header.spice 1e-9 1.8 $footers $write] text]
    }
    lmap line [lsearch -all -inline -regexp [split $text \n] {^v(lw|rw)_}] {
        lrange $line 0 3
    }
}

proc curve_decks {cell kind} {
    set text ""
    foreach write {one zero} {
        foreach side {left right} {
            append text [curve_deck $cell header.spice 1.8 $kind $write $side]
        }
    }
    return $text
}

case transient_uncut {the uncut transient holds LW and RW at VDD} -body {
    footer_sources uncut
} -result {{vlw_one lw_one 0 1.8} {vrw_one rw_one 0 1.8} {vlw_zero lw_zero 0 1.8} {vrw_zero rw_zero 0 1.8}}

case transient_library {the library transient takes LW low for write 1 and RW low for write 0} -body {
    footer_sources library
} -result {{vlw_one lw_one 0 pwl(0} {vrw_one rw_one 0 1.8} {vlw_zero lw_zero 0 1.8} {vrw_zero rw_zero 0 pwl(0}}

case uncut_files {the uncut decks write their vectors under the uncut_ prefix} -body {
    set text "[curve_decks sram11t_unit uncut][noise_deck sram11t_unit header.spice 1.8 one uncut][noise_deck sram11t_unit header.spice 1.8 zero uncut][fine_deck sram11t_unit header.spice 1.8 one {0.7 0.75 0.2} 0.68 uncut]"
    lmap {word file} [regexp -all -inline {wrdata (\S+)} $text] {set file}
} -result {uncut_left_one.txt uncut_right_one.txt uncut_left_zero.txt uncut_right_zero.txt uncut_noise_one.txt uncut_noise_zero.txt uncut_fine_one.txt}

case library_files {the library decks keep their vector names} -body {
    set text "[curve_decks sram11t_unit library][noise_deck sram11t_unit header.spice 1.8 one library][noise_deck sram11t_unit header.spice 1.8 zero library][fine_deck sram11t_unit header.spice 1.8 zero {0.7 0.2 0.75} 0.68 library]"
    lmap {word file} [regexp -all -inline {wrdata (\S+)} $text] {set file}
} -result {left_one.txt right_one.txt left_zero.txt right_zero.txt noise_one.txt noise_zero.txt fine_zero.txt}

case idle_lines {lines that a write leaves out keep their hold levels, and the 6T cell has none} -body {
    list [idle_levels sram11t_unit library] [idle_levels sram11t_unit uncut] [idle_levels sram6t_unit library]
} -result {{RBL 1 RWL 0} {RBL 1 RWL 0} {}}

case ports_6t {the 6T column map of both writes} -body {
    list [write_ports sram6t_unit one library] [write_ports sram6t_unit zero library]
} -result {{high low wl vdd 0} {low high wl vdd 0}}

case transient_6t {the 6T transient takes NBL low for write 1 and BL low for write 0, and drives no 11T line} -body {
    set text "[dict get [transient_circuit sram6t_unit header.spice 1e-9 1.8 library one] text][dict get [transient_circuit sram6t_unit header.spice 1e-9 1.8 library zero] text]"
    list [lmap line [lsearch -all -inline -regexp [split $text \n] {^v}] {lrange $line 0 3}] \
        [lsearch -all -inline -regexp [split $text \n] {^x}]
} -result {{{vvdd vdd 0 1.8} {vbl_one bl_one 0 1.8} {vnbl_one nbl_one 0 pwl(0} {vwl_one wl_one 0 pulse(0} {vvdd vdd 0 1.8} {vbl_zero bl_zero 0 pwl(0} {vnbl_zero nbl_zero 0 1.8} {vwl_zero wl_zero 0 pulse(0}} {{x1 bl_one nbl_one wl_one vdd 0 q_one nq_one q_one nq_one sram6t_probe} {x1 bl_zero nbl_zero wl_zero vdd 0 q_zero nq_zero q_zero nq_zero sram6t_probe}}}

case curves_6t {the 6T write-mode deck has supplies, WL and the two rails only} -body {
    set text [curve_deck sram6t_unit header.spice 1.8 library one left]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^v}] {lindex $line 0}
} -result {vvdd vwl vhigh vlow vforce}

# NOISE SEARCH
case noise_capped {new data at the top of the window is capped there, whatever follows below} -body {
    list [noise_restore {{1.8 1.37 0.2} {1.79 1.37 0.2} {-1.8 1.40 0.18}} one 1.8] \
        [noise_restore {{1.8 1.32 0.3} {1.43 1.34 0.21} {1.42 1.79 0.1} {-1.8 1.8 0.0}} one 1.8]
} -result {{noise 1.8 capped 1 floor 0} {noise 1.8 capped 1 floor 0}}

case noise_restored {the old data lost between two rows gives the noise halfway, and the last row that held it} -body {
    set result [noise_restore {{1.8 0.3 1.6} {0.401 0.35 1.55} {0.4 1.7 0.1} {0.399 1.75 0.05}} one 1.8]
    list [format %.4f [dict get $result noise]] [dict get $result capped] [dict get $result floor] [dict get $result last]
} -result {0.4005 0 0 {0.401 0.35 1.55}}

case noise_top_edges {the high-bit-line node at 0.899 V at the top of the window is the old data, at 0.901 V the new, for either write} -body {
    list [dict get [noise_restore {{1.8 0.899 0.2} {1.79 1.7 0.1} {-1.8 1.8 0.0}} one 1.8] capped] \
        [dict get [noise_restore {{1.8 0.901 0.2} {1.79 1.7 0.1} {-1.8 1.8 0.0}} one 1.8] capped] \
        [dict get [noise_restore {{1.8 0.2 0.899} {1.79 0.1 1.7} {-1.8 0.0 1.8}} zero 1.8] capped] \
        [dict get [noise_restore {{1.8 0.2 0.901} {1.79 0.1 1.7} {-1.8 0.0 1.8}} zero 1.8] capped]
} -result {0 1 0 1}

case noise_jump_edges {a node move of 0.149 V in one step is no jump, 0.151 V is, on either node} -body {
    list [dict get [noise_restore {{1.8 0.5 0.2} {1.79 0.649 0.2} {-1.8 0.7 0.2}} one 1.8] floor] \
        [dict get [noise_restore {{1.8 0.5 0.2} {1.79 0.651 0.2} {-1.8 0.7 0.2}} one 1.8] noise] \
        [dict get [noise_restore {{1.8 0.2 0.5} {1.79 0.2 0.649} {-1.8 0.2 0.7}} zero 1.8] floor] \
        [dict get [noise_restore {{1.8 0.2 0.5} {1.79 0.2 0.651} {-1.8 0.2 0.7}} zero 1.8] noise]
} -result {1 1.795 1 1.795}

case noise_jump_greater_node {the greater of the two node moves decides, in either order} -body {
    list [dict get [noise_restore {{1.8 0.5 0.2} {1.79 0.51 0.4} {-1.8 0.52 0.41}} one 1.8] noise] \
        [dict get [noise_restore {{1.8 0.2 0.5} {1.79 0.4 0.51} {-1.8 0.41 0.52}} one 1.8] noise]
} -result {1.795 1.795}

case noise_ends_new {a state that moves from the old data to the new without a jump is capped} -body {
    noise_restore {{1.8 0.5 0.2} {0.9 0.6 0.2} {0 0.7 0.2} {-0.6 0.8 0.2} {-1.2 0.9 0.2} {-1.8 0.95 0.2}} one 1.8
} -result {noise 1.8 capped 1 floor 0}

case fine_state_end {the fine search reads the first jump from a start past VDD/2, and a sweep without one gives none} -body {
    list [state_end {{0.77 1.0 0.2} {0.769 1.02 0.2} {0.768 1.78 0.05} {0.767 1.79 0.04}}] \
        [state_end {{0.77 1.0 0.2} {0.769 1.02 0.2} {0.768 1.05 0.2}}]
} -result {{noise 0.7685 last {0.769 1.02 0.2}} {}}

case noise_floor {an old state that never ends gives the last noise swept} -body {
    noise_restore {{1.8 0.1 1.7} {-1.8 0.2 1.6}} one 1.8
} -result {noise -1.8 capped 0 floor 1}

case noise_floor_zero {write 0 reads the old data from NQ} -body {
    list [noise_restore {{1.8 1.7 0.1} {-1.8 1.6 0.2}} zero 1.8] [noise_restore {{1.8 0.2 1.7} {-1.8 0.1 1.79}} zero 1.8]
} -result {{noise -1.8 capped 0 floor 1} {noise 1.8 capped 1 floor 0}}

case noise_empty {an empty noise sweep fails} -body {
    fails {noise_restore {} one 1.8}
} -result error

# Coarse noise sweep of write 1 with both footers on, from the bench on the
# schematic cell at fs and -40 C with NM1 to NM4 at 1.00/0.15 um and NA1,
# NA2, PM1 and PM2 at 0.42/0.15 um, copied unchanged. The state that the old
# data leads to ends between 0.69 and 0.68 V, where butterfly.py puts the
# neck of the same cell's uncut curves at 688.04 mV.
case noise_uncut_sweep {the uncut write's old state ends at 0.685 V} -body {
    set rows [read_rows [file join $cases uncut_noise_s100_fs_m40_one.txt]]
    set result [noise_restore $rows one 1.8]
    list [dict get $result noise] [dict get $result capped] [dict get $result floor] [expr {[lindex [dict get $result last] 0] + 0}]
} -result {0.685 0 0 0.69}

# Coarse noise sweep of write 1 with the footer cut, from the write bench
# on the extracted unit at ff -40 C in the signoff run of make test on
# 2026-12-25, copied unchanged. Q is 1.32 V at the top of the window, and
# the sweep jumps between two new-data states at 1.425 V; the fine search
# of that fold found a third state and stopped the bench in that run.
case noise_library_fold {the footer-cut write with new data at the top of the window is capped} -body {
    set result [noise_restore [read_rows [file join $cases library_noise_ff_m40_one.txt]] one 1.8]
    list [dict get $result capped] [dict get $result floor]
} -result {1 0}

case noise_deck_one_copy {each noise deck holds one probe copy, of its own write} -body {
    set one [noise_deck sram11t_unit header.spice 1.8 one uncut]
    set zero [noise_deck sram11t_unit header.spice 1.8 zero library]
    list [regexp -all {sram11t_probe} $one] [regexp -all {sram11t_probe} $zero] \
        [regexp {nodeset v\(q\)=0 v\(nq\)=1.8} $one] [regexp {nodeset v\(q\)=1.8 v\(nq\)=0} $zero]
} -result {1 1 1 1}

case fine_within_step {a fine result one coarse step from the coarse one is kept, a little more is refused} -body {
    list [fine_within 0.6985 0.6885] [fine_within 0.6785 0.6885] [fine_within 0.6986 0.6885] [fine_within 0.6784 0.6885]
} -result {1 1 0 0}

case coarse_followed_rows {a coarse row under the last one must lie on the fine state at its noise, in either node, and one must exist} -body {
    set last {0.59 0.36 0.37}
    set fine_rows {{0.59 0.36 0.37} {0.58 0.30 0.52} {0.57 0.23 0.70} {0.565 0.21 0.78} {0.564 0.0 1.77}}
    list [coarse_followed {{0.59 0.36 0.37} {0.58 0.305 0.52} {0.57 0.23 0.709} {0.56 0.0 1.77}} $fine_rows $last 0.5645] \
        [coarse_followed {{0.59 0.36 0.37} {0.58 0.30 0.52} {0.57 0.0 1.77}} $fine_rows $last 0.5645] \
        [coarse_followed {{0.59 0.36 0.37} {0.58 0.30 0.531} {0.57 0.23 0.70}} $fine_rows $last 0.5645] \
        [coarse_followed {{0.59 0.36 0.37} {0.58 0.30 0.52}} $fine_rows $last 0.585]
} -result {1 0 0 0}

case fine_start_state {the fine sweep must start on the last coarse row's state, within 10 mV on each node, at its noise} -body {
    set last {0.69 0.4 1.5}
    list [fine_start_matches {{0.69 0.409 1.491} {0.689 0.41 1.49}} $last] \
        [fine_start_matches {{0.69 0.4 1.511} {0.689 0.41 1.49}} $last] \
        [fine_start_matches {{0.69 0.389 1.5} {0.689 0.41 1.49}} $last] \
        [fine_start_matches {{0.689 0.4 1.5} {0.688 0.41 1.49}} $last]
} -result {1 0 0 0}

# Noise sweeps of the 6T peer's writes at ss 125 C on the extraction at
# PD1 and PD2 1.80/0.15 um, from the write bench on 2026-12-25, copied
# unchanged (write 1 from the signoff run of make test, write 0 from a run
# with the four-step fine window). The old state of write 1 moves 0.19 V
# between 0.58 and 0.57 V of noise, that of write 0 0.15 V between 0.59 and
# 0.58 V, which the coarse sweep reads as the jump; the fine sweep follows
# each state down to its real jump, where the write butterfly's geometry
# puts it too (564.8 and 567.5 mV).
case peer_steep_end {a fine end more than a coarse step under a coarse jump is kept where the coarse rows below lie on the fine state, for either write} -body {
    set result {}
    foreach write {one zero} {
        set coarse [noise_restore [read_rows [file join $cases peer_ss_125_noise_$write.txt]] $write 1.8]
        set rows [read_rows [file join $cases peer_ss_125_fine_$write.txt]]
        set fine [state_end $rows]
        lappend result [format %.4f [dict get $coarse noise]] [format %.4f [dict get $fine noise]] \
            [fine_start_matches $rows [dict get $coarse last]] [fine_within [dict get $fine noise] [dict get $coarse noise]] \
            [coarse_followed [read_rows [file join $cases peer_ss_125_noise_$write.txt]] $rows [dict get $coarse last] [dict get $fine noise]]
    }
    return $result
} -result {0.5750 0.5635 1 0 1 0.5850 0.5655 1 0 1}

case curves_loop_broken {each curve deck drives one inverter's gates from force and leaves both storage nodes free} -body {
    set text [curve_decks sram6t_unit library]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^x}] {lrange $line 6 9}
} -result {{q nq q force} {q nq force nq} {q nq q force} {q nq force nq}}

case one_cell_a_deck {every deck of the bench holds the one cell x1} -body {
    set text "[curve_decks sram11t_unit uncut][noise_deck sram11t_unit header.spice 1.8 one uncut][fine_deck sram11t_unit header.spice 1.8 zero {0.7 0.2 0.75} 0.68 uncut]"
    foreach write {one zero} {
        append text [dict get [transient_circuit sram11t_unit header.spice 1e-9 1.8 library $write] text]
    }
    lsort -unique [lmap line [lsearch -all -inline -regexp [split $text \n] {^x}] {lindex $line 0}]
} -result x1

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
proc margins {one one_capped zero zero_capped {one_old 1} {zero_old 1}} {
    return [dict create one [dict create margin_mv $one capped $one_capped old_state $one_old] \
        zero [dict create margin_mv $zero capped $zero_capped old_state $zero_old]]
}

proc ratio {geometric noise} {
    lindex [butterfly_lines $geometric $noise 1.8 uncut_] end
}

case both_capped {both methods at the window give no ratio and fail} -body {
    fails {butterfly_lines [margins 1596 1 1598 1] [margins 1800 1 1800 1] 1.8 uncut_}
} -result error

case geometric_at_edge {a capped geometric margin beside a found noise is taken at the data edge, for either write} -body {
    list [lrange [butterfly_lines [margins 1596 1 1598 1] [margins 900 0 1800 1] 1.8] end-1 end] \
        [lrange [butterfly_lines [margins 1598 1 1596 1] [margins 1800 1 900 0] 1.8] end-1 end]
} -result {{{butterfly_mv = 1596.0} {xcheck_ratio = 1.7733}} {{butterfly_mv = 1596.0} {xcheck_ratio = 1.7733}}}

case geometric_at_edge_named {the edge margin is named in the comments, not as capped} -body {
    set lines [butterfly_lines [margins 520 1 700 0] [margins 500 0 690 0] 1.8]
    list [expr {"# no neck inside the data, taken at the data edge" in $lines}] \
        [expr {"# capped at the sweep window" in $lines}] [lindex $lines end]
} -result {1 0 {xcheck_ratio = 1.0400}}

case integer_margins {whole-number margins still divide as reals} -body {
    lrange [butterfly_lines [margins 1596 0 1598 0] [margins 900 0 1800 1] 1.8] end end
} -result {{xcheck_ratio = 1.7733}}

case ratio_two {a geometric margin twice the noise gives 2} -body {
    ratio [margins 800 0 900 0] [margins 400 0 900 0]
} -result {xcheck_ratio = 2.0000}

case ratio_half {a geometric margin half the noise gives 0.5} -body {
    ratio [margins 400 0 900 0] [margins 800 0 900 0]
} -result {xcheck_ratio = 0.5000}

case ratio_root_two {a geometric margin root 2 times the noise} -body {
    ratio [margins 900 0 565.69 0] [margins 900 0 400 0]
} -result {xcheck_ratio = 1.4142}

case ratio_root_half {a noise root 2 times the geometric margin} -body {
    ratio [margins 900 0 400 0] [margins 900 0 565.69 0]
} -result {xcheck_ratio = 0.7071}

case ratio_inside {close margins give a ratio near 1} -body {
    ratio [margins 650 0 700 0] [margins 640 0 700 0]
} -result {xcheck_ratio = 1.0156}

case worse_by_geometric_one {write 1 of lesser geometric margin takes its own noise} -body {
    lrange [butterfly_lines [margins 600 0 700 0] [margins 650 0 350 0] 1.8 uncut_] end-1 end
} -result {{uncut_butterfly_mv = 600.0} {xcheck_ratio = 0.9231}}

case worse_by_geometric_zero {write 0 of lesser geometric margin takes its own noise} -body {
    lrange [butterfly_lines [margins 700 0 600 0] [margins 350 0 650 0] 1.8 uncut_] end-1 end
} -result {{uncut_butterfly_mv = 600.0} {xcheck_ratio = 0.9231}}

case tie_lower_noise {equal geometric margins take the write of lower noise, in both orders} -body {
    list [ratio [margins 600 0 600 0] [margins 500 0 640 0]] [ratio [margins 600 0 600 0] [margins 640 0 500 0]]
} -result {{xcheck_ratio = 1.2000} {xcheck_ratio = 1.2000}}

case ratio_negative {a write left bistable by both methods gives a positive ratio} -body {
    ratio [margins -300 0 500 0] [margins -310 0 520 0]
} -result {xcheck_ratio = 0.9677}

case ratio_opposite_signs {methods of opposite sign give a negative ratio} -body {
    ratio [margins -300 0 500 0] [margins 300 0 520 0]
} -result {xcheck_ratio = -1.0000}

case geometric_capped {a capped geometric margin against a finite noise is taken at the data edge} -body {
    lrange [butterfly_lines [margins 875 1 876 1] [margins 819 0 821 0] 1.8 uncut_] end-2 end
} -result {{# uncut write zero: geometric 876.0 mV, noise 821.0 mV} {uncut_butterfly_mv = 875.0} {xcheck_ratio = 1.0684}}

case noise_capped_finite_geometric {a capped noise takes the window against a finite geometric margin} -body {
    ratio [margins 900 0 1000 0] [margins 1800 1 1800 1]
} -result {xcheck_ratio = 0.5000}

case noise_floor_capped {an old state outliving the sweep counts as the bottom of the window} -body {
    ratio [margins -900 0 500 0] [margins -1800 1 520 0]
} -result {xcheck_ratio = 0.5000}

case ratio_zero_noise {a noise of zero fails} -body {
    fails {butterfly_lines [margins 300 0 500 0] [margins 0 0 520 0] 1.8 uncut_}
} -result error

case ratio_missing_write {margins without write 0 fail} -body {
    fails {butterfly_lines [dict create one [dict create margin_mv 300 capped 0]] [margins 300 0 520 0] 1.8 uncut_}
} -result error

case library_lines {the library write butterfly prints its capped lines and no ratio} -body {
    library_butterfly_lines [margins 1596 1 1598 1] [margins 1800 1 1800 1] 1.8
} -result {{# geometric write butterfly of write one and zero:} {# capped at the sweep window} {# noise write butterfly of write one and zero:} {# capped at the sweep window} {butterfly_mv = 1800.0}}

case library_lines_no_old_state {a geometry without the old state is named and counts as the window} -body {
    library_butterfly_lines [margins 1354.3 1 1596 1 0 1] [margins 1800 1 1800 1] 1.8
} -result {{# geometric write butterfly of write one and zero:} {# capped at the sweep window} {# geometric write butterfly of write one:} {# no old state at any noise that the curves reach} {# noise write butterfly of write one and zero:} {# capped at the sweep window} {butterfly_mv = 1800.0}}

case no_old_state_not_at_edge {a capped geometry without the old state beside a found noise is the window, not the data edge} -body {
    list [lrange [butterfly_lines [margins 620 1 700 0 0 1] [margins 600 0 690 0] 1.8] end-1 end] \
        [lrange [butterfly_lines [margins 620 1 700 0 1 1] [margins 600 0 690 0] 1.8] end-1 end]
} -result {{{butterfly_mv = 700.0} {xcheck_ratio = 1.0145}} {{butterfly_mv = 620.0} {xcheck_ratio = 1.0333}}}

case library_lines_least {the library butterfly_mv is the lesser margin, in both orders} -body {
    list [lindex [library_butterfly_lines [margins 700 0 1598 1] [margins 1800 1 1800 1] 1.8] end] \
        [lindex [library_butterfly_lines [margins 1596 1 700 0] [margins 1800 1 1800 1] 1.8] end]
} -result {{butterfly_mv = 700.0} {butterfly_mv = 700.0}}

case library_old_state_capped {a capped negative geometric margin is the bottom of the window} -body {
    lindex [library_butterfly_lines [margins -1200 1 1598 1] [margins 1800 1 1800 1] 1.8] end
} -result {butterfly_mv = -1800.0}

case bistable_stub {a negative geometric margin prints a negative butterfly_mv} -body {
    set stub [parse_butterfly [read_text [file join $cases butterfly_bistable.out]]]
    set lines [butterfly_lines [dict create one $stub zero [dict create margin_mv 1800 capped 1 old_state 1]] [margins -480 0 1800 1] 1.8]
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

# Uncut write 1 curves at WL = VDD from the bench on the extraction of the
# first sizes (stack 0.42 / 0.935 um, access 0.485 um) at tt 27 C, copied
# unchanged. The eye
# narrows to about 787 mV at u = -0.09 V and widens again to 875 mV at the
# data edge, wider than its 842 mV belly, and butterfly.py --write takes
# the edge as the widest point and reports the margin capped there.
case uncut_neck_inside {butterfly.py finds the neck of the uncut tt write 1 inside the data} -body {
    set folder [new_folder]
    file copy [file join $cases uncut_tt_27_left_one.txt] [file join $folder uncut_left_one.txt]
    file copy [file join $cases uncut_tt_27_right_one.txt] [file join $folder uncut_right_one.txt]
    set here [pwd]
    cd $folder
    set values [run_butterfly one uncut_]
    cd $here
    list [dict get $values capped] [expr {abs([dict get $values margin_mv] - 786.7) < 0.5}]
} -result {0 1}

# Geometric margins of both writes from a case's four curve files, copied
# as the bench names them
proc case_geometric {name prefix} {
    set folder [new_folder]
    foreach write {one zero} {
        foreach half {left right} {
            file copy [file join $::cases ${name}_${half}_$write.txt] [file join $folder ${prefix}${half}_$write.txt]
        }
    }
    set here [pwd]
    cd $folder
    set geometric [dict create one [run_butterfly one $prefix] zero [run_butterfly zero $prefix]]
    cd $here
    return $geometric
}

# Uncut write curves at WL = VDD from the write bench at ff -40 C on the
# weak_write fault's copy (PM1 and PM2 at 1.68 um), in the fault run of the
# signoff run of make test on 2026-12-25, copied unchanged. For write 1 the
# eye narrows steadily from its 769 mV belly to 464.6 mV at the data edge
# on the old state's side, so butterfly.py finds no neck inside the data
# and reports both writes capped at the edge. That run's noise searches
# found the old state at 458.5 and 465.5 mV. With the window standing in
# for the capped margins the ratio was 3.93; the edge value lies within
# 1.3 % of the noise search.
case uncut_edge_neck {the weak_write copy's uncut writes at ff -40 C give a ratio inside the band} -body {
    set geometric [case_geometric weak_write_uncut_ff_m40 uncut_]
    set value [lindex [split [ratio $geometric [margins 458.5 0 465.5 0]] " "] end]
    expr {$value >= 0.9 && $value <= 1.11}
} -result 1

# Uncut write curves and fine noise sweeps of mismatch sample 36 at tt
# 125 C, from the write bench on its one-cell decks, run in a folder that
# held signoff's header of that sample, its ngspice settings and the
# extraction of the clean-clone CI run at d9d3b51, copied unchanged. When the
# curves and the noise search came from different random cells, the same
# sample gave write 0 606.2 mV by geometry against 677.5 mV by noise.
case sample_36_one_cell {the uncut writes of sample 36 stay finite and give a ratio inside the band} -body {
    set geometric [case_geometric uncut_sample_36_tt_125 uncut_]
    set noise {}
    foreach write {one zero} {
        set end [state_end [read_rows [file join $cases uncut_sample_36_tt_125_fine_$write.txt]]]
        lappend noise [expr {1000.0 * [dict get $end noise]}] 0
    }
    set lines [butterfly_lines $geometric [margins {*}$noise] 1.8 uncut_]
    set value [lindex [split [lindex $lines end] " "] end]
    list [dict get $geometric one capped] [dict get $geometric zero capped] [lrange $lines end-3 end-2] \
        [expr {$value >= 0.9 && $value <= 1.11}]
} -result {0 0 {{# uncut write one: geometric 640.5 mV, noise 637.5 mV} {# uncut write zero: geometric 680.2 mV, noise 677.5 mV}} 1}

# Write curves of the 6T peer at WL = VDD from the write bench at fs 125 C
# on the extraction of a sweep candidate with PD1 and PD2 at 2.00/0.15 um
# (PG and PU 0.42/0.15 um), 2026-12-25, copied unchanged. Both eyes narrow
# to the data edge (518.8 and 525.2 mV there), and the noise searches of
# that run found the old state at 499.5 and 506.5 mV. With the window
# standing in for the capped margins the ratio was 3.60.
case peer_edge_neck {the 6T writes of a wide pull-down at fs 125 C give a ratio inside the band} -body {
    set geometric [case_geometric peer_pd200_fs_125 ""]
    set lines [butterfly_lines $geometric [margins 499.5 0 506.5 0] 1.8]
    set value [lindex [split [lindex $lines end] " "] end]
    list [dict get $geometric one capped] [lindex $lines end-1] [expr {$value >= 0.9 && $value <= 1.11}]
} -result {1 {butterfly_mv = 518.8} 1}

case butterfly_garbled {a butterfly output with capped not 0 or 1 fails} -body {
    fails {parse_butterfly "margin_mv = 12\ncapped = yes\ncrossings = 1\nold_state = 1"}
} -result error

case butterfly_old_state_garbled {a butterfly output without old_state, or with it not 0 or 1, fails} -body {
    list [fails {parse_butterfly "margin_mv = 12\ncapped = 0\ncrossings = 1"}] \
        [fails {parse_butterfly "margin_mv = 12\ncapped = 0\ncrossings = 1\nold_state = 2"}]
} -result {error error}

# BENCH AT TT AND 27 C
set bench_run {}
set bench_levels {}

proc printed_names {output} {
    lmap line [split $output \n] {
        if {[regexp {^(\w+) = \S+$} $line -> name]} {set name} else continue
    }
}

case bench_tt {the bench runs on the extraction and prints every figure} -body {
    set folder [tt_folder]
    set ::bench_folder $folder
    set ::bench_run [run_bench $folder sram11t_unit]
    set output [dict get $::bench_run output]
    puts $output
    foreach {footers label} {library {} uncut {uncut }} {
        if {[regexp -line "^# ${label}lowest WL level: write 0 (\\S+) V, write 1 (\\S+) V\$" $output -> zero one]} {
            dict set ::bench_levels $footers [dict create zero $zero one $one]
        }
    }
    if {[dict get $::bench_run code] != 0} {
        return "exit [dict get $::bench_run code]"
    }
    set values [parse_values $output {wm_mv delay_ps butterfly_mv uncut_wm_mv uncut_butterfly_mv xcheck_ratio}]
    dict with values {
        list [expr {$wm_mv > 0 && $wm_mv < 1800}] [expr {$delay_ps > 0}] $butterfly_mv \
            [string match "*# geometric write butterfly of write one and zero:\n# capped at the sweep window\n*" $output] \
            [expr {$uncut_wm_mv > 0 && $uncut_wm_mv < $wm_mv}] [expr {$xcheck_ratio > 0}] \
            [printed_names $output]
    }
} -result {1 1 1800.0 1 1 1 {wm_mv delay_ps butterfly_mv uncut_wm_mv uncut_butterfly_mv xcheck_ratio}}

case margin_mode {the margin argument prints only wm_mv and delay_ps, as the whole bench does} -body {
    if {$::bench_run eq ""} {
        return "no bench run"
    }
    set run [run_bench [tt_folder] sram11t_unit margin]
    if {[dict get $run code] != 0} {
        return "exit [dict get $run code]: [dict get $run output]"
    }
    set names {wm_mv delay_ps}
    list [printed_names [dict get $run output]] \
        [expr {[parse_values [dict get $run output] $names] eq [parse_values [dict get $::bench_run output] $names]}]
} -result {{wm_mv delay_ps} 1}

case unknown_argument {an argument other than margin fails} -body {
    set run [run_bench [new_folder] sram11t_unit hold]
    list [expr {[dict get $run code] != 0}] [string match "*usage: write.tcl CELL*" [dict get $run output]]
} -result {1 1}

case extra_argument {margin with a second argument fails} -body {
    set run [run_bench [new_folder] sram11t_unit margin margin]
    expr {[dict get $run code] != 0}
} -result 1

case unknown_cell {a cell that the bench does not know fails} -body {
    set run [run_bench [new_folder] sram99t_unit]
    list [expr {[dict get $run code] != 0}] [string match "*unknown cell 'sram99t_unit'*" [dict get $run output]]
} -result {1 1}

case no_cell {a run without a cell fails} -body {
    set run [run_bench [new_folder]]
    list [expr {[dict get $run code] != 0}] [string match "*usage: write.tcl CELL*" [dict get $run output]]
} -result {1 1}

# Second method: WL stepped on a 5 mV grid about each bisected level, on
# the unmodified extraction, a fresh transient at each level. The uncut
# write holds LW and RW at VDD.
proc sweep_deck {folder levels vdd footers} {
    global edge column_switch wl_start settle
    set pulse 1e-9
    set wl_end [expr {$wl_start + $edge + $pulse}]
    set release [expr {$wl_end + 2 * $edge}]
    set stop [expr {$release + $edge + $settle}]
    set fall [seconds [expr {$column_switch + $edge}]]
    set back [seconds [expr {$release + $edge}]]
    set low "pwl(0 $vdd [seconds $column_switch] $vdd $fall 0 [seconds $release] 0 $back $vdd)"
    set wl "pulse(0 $vdd [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1)"
    if {$footers eq "uncut"} {
        set lw_one high
        set rw_zero high
        set footer_sources ""
    } else {
        set lw_one lw_one
        set rw_zero rw_zero
        set footer_sources "vlw_one lw_one 0 $low\nvrw_zero rw_zero 0 $low\n"
    }
    set deck "* sram11t_unit write level sweep, $footers footers
.include [file join $folder header.spice]
.include [file join $folder cells.spice]
vvdd vdd 0 $vdd
vrbl rbl 0 $vdd
vrwl rwl 0 0
vhigh high 0 $vdd
${footer_sources}vnbl_one nbl_one 0 $low
vwl_one wl_one 0 $wl
x_one high nbl_one rbl $lw_one high wl_one rwl vdd 0 sram11t_unit
vbl_zero bl_zero 0 $low
vwl_zero wl_zero 0 $wl
x_zero bl_zero high rbl high $rw_zero wl_zero rwl vdd 0 sram11t_unit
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

case sweep_agrees {a 5 mV WL sweep finds the four lowest levels within 10 mV} -body {
    set result {}
    foreach footers {library uncut} {
        if {![dict exists $::bench_levels $footers]} {
            return "no bisected levels of the $footers write"
        }
        set folder $::bench_folder
        set deck [file join $folder sweep_$footers.sp]
        write_text $deck [sweep_deck $folder [dict get $::bench_levels $footers] 1.8 $footers]
        if {[catch {exec ngspice -b $deck 2>@1} output]} {
            return "$footers sweep failed: [lrange [split $output \n] end-5 end]"
        }
        if {[regexp -nocase -line {^\s*(error|fatal).*$} $output line]} {
            return "$footers sweep reported '$line'"
        }
        set trials [dict get [parse_trials $output] trials]
        check_trials $trials 21
        foreach write {one zero} {
            set stepped [first_written $trials $write 1.8]
            set bisected [dict get $::bench_levels $footers $write]
            puts [format "%-7s write %-4s bisected %.4f V, stepped %.4f V" $footers $write $bisected $stepped]
            lappend result [expr {abs($stepped - $bisected) <= 0.010}]
        }
    }
    return $result
} -result {1 1 1 1}

finish
