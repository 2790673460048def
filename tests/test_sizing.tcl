set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
set script [file join $repo sizing size_cell.tcl]
set cases [file join $repo tests cases sizing]
cd $repo
source $script

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}

# HELPERS
# Runs the script in its own process and returns its exit code, output, stderr and the files left in -out.
proc run_script {arguments {environment {}}} {
    set errors [file join [new_folder] stderr]
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    foreach {name value} $environment {
        unset ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    set written {}
    set position [lsearch -exact $arguments -out]
    if {$position >= 0} {
        set written [glob -nocomplain -tails -directory [lindex $arguments $position+1] *]
    }
    return [dict create code $code output $output error [read_file $errors] written $written]
}

# Pass: exit 0 and two netlists. Fail: exit 1, the message on stderr and nothing written.
proc netlist_run {sizes} {
    run_script [list -netlist -sizes [file join $::cases $sizes] -out [new_folder]]
}

proc outcome {result} {
    if {[dict get $result code] == 0} {
        return "pass [lsort [dict get $result written]]"
    }
    return "fail [dict get $result code] [list [string trim [dict get $result error]]] written [list [dict get $result written]]"
}

proc fake_ngspice {name} {
    return [list [info nameofexecutable] [file join $::cases fake_ngspice_$name.tcl]]
}

# The benches run the ngspice on PATH, so a fake one goes in a folder ahead of it.
proc fake_ngspice_path {name} {
    set folder [new_folder]
    set path [file join $folder ngspice]
    write_file $path "#!/bin/sh\nexec [info nameofexecutable] [file join $::cases fake_ngspice_$name.tcl] \"\$@\"\n"
    file attributes $path -permissions 0755
    return $folder:$::env(PATH)
}

# Reported figures come from the comment lines of the committed sizes file.
proc reported {label} {
    set text [read_file [file join $::repo sizing sram11t.sizes]]
    if {![regexp -line "^# $label (\[0-9.\]+)(?: ns| fF)? at (\\w+) (-?\[0-9\]+)C" $text -> value process temperature]} {
        error "sram11t.sizes reports no $label"
    }
    set corner [list $process $temperature]
    if {$corner ni [corners]} {
        error "sram11t.sizes reports $label at an unknown corner [corner_label $corner]"
    }
    return [list $value $corner]
}

proc committed_sizes {} {
    parse_sizes [read_file [file join $::repo sizing sram11t.sizes]] sram11t.sizes
}

proc instance {label device type nodes sizes} {
    lassign [dict get $sizes $device] width length
    return "x$label $nodes sky130_fd_pr__${type}_01v8 w=[format_um $width] l=[format_um $length]"
}

proc deck_header {title corner} {
    lassign $corner process temperature
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [list "* $title [corner_label $corner]" ".lib $library $process" ".temp $temperature"]
}

# Runs from a folder of its own, because ngspice leaves bsim4v5.out in the working directory.
proc simulate {name lines} {
    set folder [new_folder]
    set deck [file join $folder $name.spice]
    write_file $deck [join $lines \n]\n
    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b $deck 2> [file join $folder stderr]]
    } finally {
        cd $here
    }
}

# Each name must be printed once as a single number.
proc printed {output names} {
    set vectors [parse_vectors $output]
    set result {}
    foreach name $names {
        if {![dict exists $vectors $name]} {
            fail "ngspice printed no $name"
        }
        set values [numbers [dict get $vectors $name] $name]
        if {[llength $values] != 1} {
            fail "ngspice printed [llength $values] values of $name"
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}

# COMPARISONS
# The estimate claims the safe side, so it may not be shorter than the simulation.
proc within_band {estimate simulated} {
    expr {$simulated > 0 && $estimate >= $simulated && $estimate < 2 * $simulated ? "pass" : "fail"}
}


proc read_verdict {output estimate} {
    if {[catch {printed $output half_time} values]} {
        return "fail $values"
    }
    set simulated [expr {[dict get $values half_time] * 1e9}]
    if {[within_band $estimate $simulated] eq "pass"} {
        return pass
    }
    return [format "fail estimate %.3f ns, simulated %.3f ns" $estimate $simulated]
}


# DECKS
# The three read devices discharge the script's RBL load from the supply, every gate high.
# R1 and R2 start at VSS, where NQ holds them before the read.
proc read_stack_deck {capacitance corner} {
    set sizes [committed_sizes]
    set high [volts $::supply]
    concat [deck_header "read stack" $corner] [list \
        "vrwl rwl 0 $high" \
        "vnq nq 0 $high" \
        "crbl rbl 0 ${capacitance}f" \
        [instance nm5 NM5 nfet {rbl rwl r1 0} $sizes] \
        [instance nm6 NM6 nfet {r1 rwl r2 0} $sizes] \
        [instance nm7 NM7 nfet {r2 nq 0 0} $sizes] \
        ".ic v(rbl)=$high v(r1)=0 v(r2)=0" \
        ".control" \
        "set num_threads=1" \
        "tran 1p [expr {2 * $::read_time}]n" \
        "meas tran half_time when v(rbl)=[volts [expr {$::supply / 2}]] fall=1" \
        "print half_time" \
        ".endc" \
        ".end"]
}


set netlists {sram11t_cell.spice sram11t_unit.spice sram_dummy_col.spice sram_dummy_row.spice}

# Other people work in the tree, so tcltest watches a folder of its own for stray files.
::tcltest::configure -tmpdir [new_folder]

# SIZE BOUNDS
case width_below_minimum {W 0.415 um is rejected} -body {
    outcome [netlist_run width_0.415.sizes]
} -match glob -result {fail 1 {*NA1 W 0.415 um is below the model minimum 0.42 um*} written {}}

case width_at_minimum {W 0.42 um is accepted} -body {
    outcome [netlist_run width_0.42.sizes]
} -result "pass $netlists"

case length_below_minimum {L 0.145 um is rejected} -body {
    outcome [netlist_run length_0.145.sizes]
} -match glob -result {fail 1 {*NM5 L 0.145 um is below the model minimum 0.15 um*} written {}}

case length_at_minimum {L 0.15 um is accepted} -body {
    outcome [netlist_run length_0.15.sizes]
} -result "pass $netlists"

case off_grid {a size off the 5 nm grid is rejected, not rounded} -body {
    outcome [netlist_run off_grid.sizes]
} -match glob -result {fail 1 {*NA2 W 0.4231 um is off the 5 nm grid*} written {}}

case width_top_bin {W 1010 um is inside the widest bin} -body {
    outcome [netlist_run width_1010.sizes]
} -result "pass $netlists"

case width_above_bins {W 1010.005 um is in no bin} -body {
    outcome [netlist_run width_1010.005.sizes]
} -match glob -result {fail 1 {*NM7 W 1010.005 L 0.15 um falls in no bin*} written {}}

case length_top_bin {L 20.2 um is inside the longest bin} -body {
    outcome [netlist_run length_20.2.sizes]
} -result "pass $netlists"

case length_above_bins {L 20.205 um is in no bin} -body {
    outcome [netlist_run length_20.205.sizes]
} -match glob -result {fail 1 {*NM3 W 0.42 L 20.205 um falls in no bin*} written {}}

# SIZES FILE
case missing_device {a sizes file without NM6 is rejected} -body {
    outcome [netlist_run missing_device.sizes]
} -match glob -result {fail 1 {*has no line for NM6*} written {}}

case extra_device {a sizes file with NM8 is rejected} -body {
    outcome [netlist_run extra_device.sizes]
} -match glob -result {fail 1 {*unknown device NM8*} written {}}

case repeated_device {a sizes file giving NM1 twice is rejected} -body {
    outcome [netlist_run repeated_device.sizes]
} -match glob -result {fail 1 {*NM1 given twice*} written {}}

case garbled_line {a line with a fourth field is rejected} -body {
    outcome [netlist_run garbled_line.sizes]
} -match glob -result {fail 1 {*line 4 not understood: NM2 0.42 0.935 oops*} written {}}

case non_numeric {a word in place of a width is rejected} -body {
    outcome [netlist_run non_numeric.sizes]
} -match glob -result {fail 1 {*PM2 W 'wide' is not a number*} written {}}

case empty_sizes {an empty sizes file is rejected} -body {
    outcome [netlist_run empty.sizes]
} -match glob -result {fail 1 {*has no line for PM1*} written {}}

# KIT AND SIMULATOR
case unknown_kit {kit nokit is refused before anything runs} -body {
    outcome [run_script [list -kit nokit -out [new_folder]]]
} -match glob -result {fail 1 {*unknown kit 'nokit'*} written {}}

case missing_models_full {an empty PDK_ROOT fails the full run} -body {
    outcome [run_script [list -out [new_folder]] [list PDK_ROOT [new_folder]]]
} -match glob -result {fail 1 {*model file not found*} written {}}

case missing_models_netlist {an empty PDK_ROOT fails -netlist} -body {
    outcome [run_script [list -netlist -out [new_folder]] [list PDK_ROOT [new_folder]]]
} -match glob -result {fail 1 {*model file not found*} written {}}

case ngspice_garbage {nonsense from ngspice fails the run} -body {
    outcome [run_script [list -ngspice [fake_ngspice garbage] -out [new_folder]]]
} -match glob -result {fail 1 {*ngspice gave*} written {}}

case ngspice_silent {no output from ngspice fails the run} -body {
    outcome [run_script [list -ngspice [fake_ngspice silent] -out [new_folder]]]
} -match glob -result {fail 1 {*ngspice gave no *_x in deck*} written {}}

case ngspice_exit {a non-zero exit of ngspice fails the run} -body {
    outcome [run_script [list -ngspice [fake_ngspice failing] -out [new_folder]]]
} -match glob -result {fail 1 {*ngspice failed on deck*exit 3*simulation aborted*} written {}}

# CELLS
case unknown_cell {cell sram99t is refused before anything runs, for a sweep and for -netlist} -body {
    list [outcome [run_script [list -cell sram99t -out [new_folder]]]] \
        [outcome [run_script [list -netlist -cell sram99t -out [new_folder]]]]
} -match glob -result {{fail 1 {*unknown cell 'sram99t' (supported: sram11t, sram6t)*} written {}} {fail 1 {*unknown cell 'sram99t'*} written {}}}

case cell_netlists {-netlist writes the netlists of every cell, or of the cell that -cell names} -body {
    list [outcome [run_script [list -netlist -out [new_folder]]]] \
        [outcome [run_script [list -netlist -cell sram6t -out [new_folder]]]] \
        [outcome [run_script [list -netlist -cell sram11t -out [new_folder]]]]
} -result {{pass sram11t_cell.spice sram11t_unit.spice sram6t_cell.spice sram6t_unit.spice sram_dummy_col.spice sram_dummy_row.spice} {pass sram6t_cell.spice sram6t_unit.spice} {pass sram11t_cell.spice sram11t_unit.spice sram_dummy_col.spice sram_dummy_row.spice}}

# Ports and devices of a written netlist, each device as drain gate source body and size
proc subckt_of {path} {
    set ports {}
    set devices {}
    foreach line [split [read_file $path] \n] {
        regexp {^\.subckt \S+ (.*)$} $line -> ports
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) \S+ (.*)$} $line -> name drain gate source body size]} {
            dict set devices $name [list $drain $gate $source $body $size]
        }
    }
    list $ports $devices
}

case dummy_netlists {the dummies get the bitcell's devices and sizes from the same sizes file, their own ports, and VSS on the gates of NA1, NA2, NM5 and NM6} -body {
    set folder [new_folder]
    set result [list [dict get [run_script [list -netlist -sizes [file join $cases width_1010.sizes] -out $folder]] code]]
    lassign [subckt_of [file join $folder sram11t_cell.spice]] - cell
    foreach dummy {sram_dummy_row sram_dummy_col} {
        lassign [subckt_of [file join $folder $dummy.spice]] ports devices
        set gates {}
        set others_equal [expr {[dict keys $devices] eq [dict keys $cell]}]
        dict for {name device} $devices {
            set own [dict get $cell $name]
            if {[lindex $device 1] ne [lindex $own 1]} {
                lappend gates $name [lindex $device 1]
            }
            if {[lreplace $device 1 1] ne [lreplace $own 1 1]} {
                set others_equal 0
            }
        }
        lappend result $ports $gates $others_equal
    }
    set result
} -result {0 {BL NBL RBL LW RW VDD VSS} {NA1 VSS NA2 VSS NM5 VSS NM6 VSS} 1 {BL NBL RBL LW RW WL RWL VDD VSS} {NA1 VSS NA2 VSS NM5 VSS NM6 VSS} 1}

case peer_sizes_of_other_cell {an 11T sizes file given for sram6t is rejected} -body {
    outcome [run_script [list -netlist -cell sram6t -sizes [file join $cases width_0.42.sizes] -out [new_folder]]]
} -match glob -result {fail 1 {*unknown device PM1*} written {}}

case peer_ngspice_option {-ngspice is refused for sram6t, whose benches run the ngspice on PATH} -body {
    outcome [run_script [list -cell sram6t -ngspice [fake_ngspice failing] -out [new_folder]]]
} -match glob -result {fail 1 {*-ngspice applies only to the sweep of sram11t*} written {}}

case peer_bench_exit {a non-zero exit of ngspice in a bench fails the 6T sweep} -body {
    outcome [run_script [list -cell sram6t -jobs 1 -out [new_folder]] [list PATH [fake_ngspice_path failing]]]
} -match glob -result {fail 1 {*the hold bench at tt 27C on 0.42/0.15 0.42 failed (exit 1)*simulation aborted*} written {}}

case peer_bench_silent {no output from ngspice in a bench fails the 6T sweep} -body {
    outcome [run_script [list -cell sram6t -jobs 1 -out [new_folder]] [list PATH [fake_ngspice_path silent]]]
} -match glob -result {fail 1 {*the hold bench at tt 27C on 0.42/0.15 0.42 failed (exit 1)*} written {}}

# WORST CORNER
case worst_lowest {the lowest value is picked in either order} -body {
    list [worst_corner {{sf -40} 1.31 {fs 125} 1.02} lowest] \
        [worst_corner {{fs 125} 1.02 {sf -40} 1.31} lowest]
} -result {{{fs 125} 1.02} {{fs 125} 1.02}}

case worst_highest {the highest value is picked in either order} -body {
    list [worst_corner {{ss 125} 0.52 {ff -40} 0.31} highest] \
        [worst_corner {{ff -40} 0.31 {ss 125} 0.52} highest]
} -result {{{ss 125} 0.52} {{ss 125} 0.52}}

# ITERATION
proc direct_step {target size} {
    dict create value 1.0 corner {tt 27} next $target
}

proc swinging_step {size} {
    dict create value 1.0 corner {tt 27} next [expr {$size == 420 ? 840 : 420}]
}

case iteration_settles {a step that proposes 840 nm settles there on the next step} -body {
    set result [iterate demo 420 {direct_step 840} 0]
    list [dict get $result size] [dict get $result steps]
} -result {840 2}

case iteration_within_tolerance {a move under 1 % ends the search, upwards only for a two-sided rule} -body {
    list [dict get [iterate demo 840 {direct_step 845} 0] size] \
        [dict get [iterate demo 840 {direct_step 845} 1] size] \
        [dict get [iterate demo 845 {direct_step 840} 1] size]
} -result {840 845 845}

case iteration_bounded {a step that swings between two sizes fails after the step limit} -body {
    list [catch {iterate demo 420 swinging_step 0} message] $message
} -match glob -result {1 {demo did not settle within 8 steps*}}

# UNITS
case grid_rounding {sizes are rounded up to the 5 nm grid} -body {
    list [grid_up 420] [grid_up 420.01] [grid_up 423.1] [format_um 420] [format_um 485] [format_um 935]
} -result {420 425 425 0.42 0.485 0.935}

# SECOND METHOD
# The read stack as three devices in a transient, at the corner and load the script reported.
case read_stack_transient {the half discharge estimate is at least the simulated time and under twice it} -body {
    lassign [reported "read stack half discharge"] estimate corner
    lassign [reported "rbl capacitance"] capacitance load_corner
    if {$load_corner ne $corner} {
        error "rbl capacitance at [corner_label $load_corner], read stack at [corner_label $corner]"
    }
    read_verdict [simulate read_stack [read_stack_deck $capacitance $corner]] $estimate
} -result pass


# COMPARISON EDGES
case band_edges {the estimate fails at 0.99 and 2.0 times the simulated time and passes at 1.01 and 1.99} -body {
    lmap factor {0.99 1.01 1.99 2.0} {within_band [expr {$factor * 0.448}] 0.448}
} -result {fail pass pass fail}

case read_verdict_edges {a half discharge time printed by ngspice is judged by the band, in ns} -body {
    lmap estimate {0.443 0.453 0.891 0.897} {lindex [read_verdict "half_time = 4.48e-10" $estimate] 0}
} -result {fail pass pass fail}

# GARBLED MEASUREMENTS
case read_measurement_failed {a half discharge that ngspice failed to measure fails} -body {
    read_verdict [read_file [file join $cases ngspice_half_time_failed.out]] 0.526
} -result {fail ngspice printed no half_time}

case read_measurement_garbled {a garbled or repeated half discharge time fails} -body {
    list [read_verdict "half_time = 4.4.8e-10" 0.526] \
        [read_verdict "half_time = failed" 0.526] \
        [read_verdict "half_time = ( 4.48e-10 4.49e-10 )" 0.526] \
        [read_verdict "" 0.526]
} -result {{fail half_time: '4.4.8e-10' is not a number} {fail half_time: 'failed' is not a number} {fail ngspice printed 2 values of half_time} {fail ngspice printed no half_time}}

# REPRODUCTION
case netlists_reproduce {-netlist on the committed sizes gives the committed netlists} -body {
    set folder [new_folder]
    set result [run_script [list -netlist -sizes sizing/sram11t.sizes -out $folder]]
    set differences {}
    foreach name $netlists {
        if {[read_file [file join $folder $name]] ne [read_file [file join cells $name]]} {
            lappend differences $name
        }
    }
    list [dict get $result code] $differences
} -result {0 {}}

case peer_netlists_reproduce {-netlist alone and -netlist on the committed 6T sizes give the committed netlists} -body {
    set every [new_folder]
    set single [new_folder]
    set codes [list [dict get [run_script [list -netlist -out $every]] code] \
        [dict get [run_script [list -netlist -cell sram6t -sizes sizing/sram6t.sizes -out $single]] code]]
    set differences {}
    foreach name [concat $netlists {sram6t_cell.spice sram6t_unit.spice}] {
        if {[read_file [file join $every $name]] ne [read_file [file join cells $name]]} {
            lappend differences $name
        }
    }
    foreach name {sram6t_cell.spice sram6t_unit.spice} {
        if {[read_file [file join $single $name]] ne [read_file [file join cells $name]]} {
            lappend differences "$name of -sizes"
        }
    }
    list $codes $differences
} -result {{0 0} {}}

case drawn_cell {the sizes file gives the drawn size of sram11t_cell} -body {
    set drawn [read_file [file join build mag sram11t_cell.size]]
    if {![regexp -line {^# drawn cell ([0-9.]+) x ([0-9.]+) um$} [read_file sizing/sram11t.sizes] -> width height]} {
        error "sram11t.sizes gives no drawn cell"
    }
    expr {$width == [lindex $drawn 0] && $height == [lindex $drawn 1] ? "equal" : "sizes $width x $height, drawn $drawn"}
} -result equal

# SWEEP
# Figures of one candidate at every corner, each figure at its own value
# everywhere but at one corner, where the value given for it stands.
set minimum(nfet,width) 420
set minimum(nfet,length) 150
set minimum(pfet,width) 420
set minimum(pfet,length) 150

proc figures_at {low_corner low_values {base {hold 650 halfselect 300 write 600 leakage 15}}} {
    set by_corner {}
    foreach corner [corners] {
        set values $base
        if {$corner eq $low_corner} {
            set values [dict merge $values $low_values]
        }
        dict set by_corner $corner $values
    }
    return $by_corner
}

# A small candidate with one figure at the given value at ss 125 C, beside
# a larger one that meets every target.
proc pick {figure value} {
    set records [dict create \
        {600 150 420} [figures_at {ss 125} [list $figure $value]] \
        {1000 150 420} [figures_at {ss 125} {}]]
    format_um [lindex [choose $records] 0]
}

case target_hold {hold SNM 499.99 mV at the worst corner loses, 500 mV wins} -body {
    list [pick hold 499.99] [pick hold 500]
} -result {1.00 0.60}

case target_halfselect {half-select SNM 199.99 mV loses, 200 mV wins} -body {
    list [pick halfselect 199.99] [pick halfselect 200]
} -result {1.00 0.60}

case target_write {write margin 399.99 mV loses, 400 mV wins} -body {
    list [pick write 399.99] [pick write 400]
} -result {1.00 0.60}

case target_leakage {leakage 50.01 pA at tt 27 C loses, 50 pA wins} -body {
    set records [dict create \
        {600 150 420} [figures_at {tt 27} {leakage 50.01}] \
        {1000 150 420} [figures_at {tt 27} {}]]
    set lost [format_um [lindex [choose $records] 0]]
    dict set records {600 150 420} [figures_at {tt 27} {leakage 50}]
    list $lost [format_um [lindex [choose $records] 0]]
} -result {1.00 0.60}

case target_none {a sweep where no candidate meets every target fails} -body {
    choose [dict create {600 150 420} [figures_at {sf 125} {halfselect 150}]]
} -returnCodes error -match glob -result {no candidate of the sweep meets every target*}

case summary_worst {the worst corner is found wherever it lies} -body {
    set early [candidate_summary [figures_at {tt -40} {halfselect 210}]]
    set late [candidate_summary [figures_at {fs 125} {halfselect 210}]]
    list [dict get $early halfselect] [dict get $late halfselect]
} -result {{210 {tt -40}} {210 {fs 125}}}

case smallest_area {of two candidates that meet every target the smaller cell is chosen, in either order} -body {
    set small [figures_at {ss 125} {}]
    set large [figures_at {ss 125} {}]
    list [choose [dict create {700 150 420} $small {900 150 420} $large]] \
        [choose [dict create {900 150 420} $large {700 150 420} $small]]
} -result {{700 150 420} {700 150 420}}

case equal_area {of equal cells the larger worst half-select SNM wins, in either order} -body {
    set weak [figures_at {sf 125} {halfselect 240}]
    set strong [figures_at {sf 125} {halfselect 260}]
    list [choose [dict create {500 150 485} $weak {500 150 420} $strong]] \
        [choose [dict create {500 150 420} $strong {500 150 485} $weak]]
} -result {{500 150 420} {500 150 420}}

# SWEEP TABLE
proc one_candidate_table {} {
    sweep_text [dict create {800 150 420} [figures_at {sf 125} {halfselect 250}]]
}

case table_round_trip {a written table reads back to the same records} -body {
    set records [dict create {800 150 420} [figures_at {sf 125} {halfselect 250.5}]]
    set parsed [parse_sweep [sweep_text $records] demo]
    list [dict keys $parsed] [dict get $parsed {800 150 420} {sf 125} halfselect] \
        [expr {[sweep_text $parsed] eq [sweep_text $records]}]
} -result {{{800 150 420}} 250.5 1}

case table_garbled {a garbled, short or unknown-corner line fails} -body {
    set text [one_candidate_table]
    list [catch {parse_sweep [string map {"0.80/0.15" "0.80-0.15"} $text] demo}] \
        [catch {parse_sweep [regsub -line {^(0.80/0.15 .* tt_27 .*)\s+\S+$} $text {\1}] demo}] \
        [catch {parse_sweep [string map {ss_125 ss_85} $text] demo}] \
        [catch {parse_sweep [string map {" 600.0 " " 6oo.0 "} $text] demo}]
} -result {1 1 1 1}

case table_missing_corner {a candidate without one of the eleven corners fails} -body {
    parse_sweep [regsub -line {^0.80/0.15 .* ff_125 .*\n} [one_candidate_table] {}] demo
} -returnCodes error -match glob -result {*no line for 0.80/0.15 0.42 at ff 125C}

case table_repeated {a candidate and corner given twice fails} -body {
    set text [one_candidate_table]
    regexp -line {^0.80/0.15 .* fs_125 .*$} $text line
    parse_sweep "$text$line\n" demo
} -returnCodes error -match glob -result {*given twice}

case table_leakage_corner {leakage printed at a corner other than tt 27 C fails} -body {
    parse_sweep [regsub -line {^(0.80/0.15 .* fs_125 .*)\s+-$} [one_candidate_table] {\1 14.000}] demo
} -returnCodes error -match glob -result {*leakage is taken at tt 27C only}

case table_empty {a table of comments alone fails} -body {
    parse_sweep "# generated\n" demo
} -returnCodes error -match glob -result {*holds no candidate}

case bench_figure_once {a figure printed twice, never or garbled fails} -body {
    list [bench_figure "# x\nsnm_mv = 612.5\n" snm_mv demo] \
        [catch {bench_figure "snm_mv = 1\nsnm_mv = 2\n" snm_mv demo}] \
        [catch {bench_figure "wm_mv = 1\n" snm_mv demo}] \
        [catch {bench_figure "snm_mv = 6.1.2\n" snm_mv demo}]
} -result {612.5 1 1 1}

# RBL CAPACITANCE
# The committed inputs with one substitution, read back or failed with its message.
proc inputs_with {pattern replacement} {
    set text [read_file [file join $::repo sizing inputs.tcl]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "inputs.tcl has no line matching $pattern"
    }
    set path [file join [new_folder] inputs.tcl]
    write_file $path $text
    if {[catch {read_inputs $path} message]} {
        return "fail $message"
    }
    return pass
}

case inputs_committed {the committed inputs give a measured figure at each of the eleven corners, the width and the drains} -body {
    set inputs [read_inputs sizing/inputs.tcl]
    list [expr {[dict keys [dict get $inputs rbl_capacitance]] eq [corners]}] \
        [dict get $inputs rbl_capacitance {ss 125}] [dict get $inputs rbl_capacitance {fs 125}] \
        [dict get $inputs rbl_width] [dict get $inputs rbl_drains] [dict get $inputs rbl_run]
} -result {1 40.85 41.44 420 18 {signoff sim at a265fcf}}

case inputs_missing {a missing corner or setting fails} -body {
    list [inputs_with {^\s*\{ff 125\}.*\n} {}] \
        [inputs_with {^\s*\{tt 27\}.*\n} {}] \
        [inputs_with {^set rbl_width .*$} {}] \
        [inputs_with {^set rbl_drains .*$} {}] \
        [inputs_with {^set rbl_run .*$} {}]
} -match glob -result {{fail *rbl_capacitance has no figure for ff 125C} {fail *rbl_capacitance has no figure for tt 27C} {fail *does not set rbl_width} {fail *does not set rbl_drains} {fail *does not set rbl_run}}

case inputs_extra {a corner outside the eleven or a corner given twice fails} -body {
    list [inputs_with {^(\s*\{ss 125\}.*)$} "\\1\n    {ss 85} 40.00"] \
        [inputs_with {^(\s*\{ss 125\}.*)$} "\\1\n    {ss 125} 30.00"] \
        [inputs_with {^(\s*\{ss -40\}.*)$} "\\1\n    {ss -40 3.3} 40.00"]
} -match glob -result {{fail *unknown corner 'ss 85'} {fail *gives ss 125C twice} {fail *unknown corner 'ss -40 3.3'}}

case inputs_garbled {a garbled figure, corner or list fails} -body {
    list [inputs_with {40\.85$} {40.8.5}] \
        [inputs_with {40\.85$} {40,85}] \
        [inputs_with {^\s*\{ss 125\}\s+40\.85$} {    ss_125 40.85}] \
        [inputs_with {^\s*\{ss 125\}\s+40\.85$} {    {ss 125}}] \
        [inputs_with {^\s*\{ss 125\}\s+40\.85$} "    \{ss 125 40.85"] \
        [inputs_with {^set rbl_width .*$} {set rbl_width 0.4231}] \
        [inputs_with {^set rbl_drains .*$} {set rbl_drains 18.5}] \
        [inputs_with {^set rbl_run .*$} {set rbl_run " "}]
} -match glob -result {{fail *rbl_capacitance at ss 125C: '40.8.5' is not a number} {fail *rbl_capacitance at ss 125C: '40,85' is not a number} {fail *unknown corner 'ss_125'} {fail *not a list of corner and fF pairs} {fail *missing close-brace*} {fail *rbl_width 0.4231 um is off the 5 nm grid} {fail *rbl_drains '18.5' is not a positive whole number} {fail *rbl_run is empty}}

case inputs_non_positive {a figure, width or drain count of zero or below fails, one just above zero is read} -body {
    list [inputs_with {40\.85$} {0}] \
        [inputs_with {40\.85$} {-40.85}] \
        [inputs_with {40\.85$} {0.01}] \
        [inputs_with {^set rbl_width .*$} {set rbl_width 0}] \
        [inputs_with {^set rbl_width .*$} {set rbl_width 0.005}] \
        [inputs_with {^set rbl_drains .*$} {set rbl_drains 0}] \
        [inputs_with {^set rbl_drains .*$} {set rbl_drains 1}]
} -match glob -result {{fail *rbl_capacitance at ss 125C is 0 fF, not above zero} {fail *rbl_capacitance at ss 125C is -40.85 fF, not above zero} pass {fail *rbl_width 0 um is not a positive width} pass {fail *rbl_drains '0' is not a positive whole number} pass}

# Deck results stand in for ngspice: the drain at each width, and a read
# current of 100 uA from VDD/2 to VDD, so that J is 27000 V/A.
proc fake_decks {drains} {
    dict for {width drain} $drains {
        foreach corner [corners] {
            set ::measured([deck_key $width 150 $corner]) \
                [dict create read {x {0.9 1.8} i {1e-4 1e-4}} drain $drain]
        }
    }
}

proc measured_at {width} {
    set inputs [read_inputs sizing/inputs.tcl]
    dict set inputs rbl_width $width
    return $inputs
}

case capacitance_scaling {away from the measured width C moves by 18 drains times the drain change, up and down} -body {
    set inputs [measured_at 500]
    lmap drain {0.38 0.46 0.32} {format %.4f [rbl_capacitance $inputs {ss 125} $drain 0.38]}
} -result {40.8500 42.2900 39.7700}

case capacitance_drains_limit {a measured figure no more than its NM5 drains fails, one just above is used} -body {
    set inputs [measured_at 420]
    list [catch {rbl_capacitance $inputs {ss 125} 1.0 2.2695} message] $message \
        [format %.4f [rbl_capacitance $inputs {ss 125} 1.0 2.2694]]
} -result {1 {measured RBL capacitance 40.85 fF at ss 125C is no more than its 18 NM5 drains at 0.42 um (40.85 fF)} 18.0008}

case read_step_widths {the read step takes the measured figure at the measured width and scales it at a wider and a narrower stack} -body {
    fake_decks {420 0.32 500 0.38}
    try {
        set result {}
        foreach {reference size} {420 420 420 500 500 420} {
            set step [read_step [measured_at $reference] $size]
            lappend result [dict get $step corner] [format %.4f [dict get $step capacitance]] [format %.4f [dict get $step value]]
        }
        set result
    } finally {
        array unset ::measured
    }
} -result {{fs 125} 41.4400 1.1189 {fs 125} 42.5200 1.1480 {fs 125} 40.3600 1.0897}

case derive_records_measured {derive sizes the stack against the measured figure and records it in the sizes file} -body {
    fake_decks {420 0.32}
    try {
        set result [derive [read_inputs sizing/inputs.tcl] [dict create {750 150 420} [figures_at {sf 125} {}]]]
    } finally {
        array unset ::measured
    }
    list [lindex [dict get $result sizes NM5] 0] \
        [lsearch -inline -glob [dict get $result comments] "rbl capacitance*"] \
        [lsearch -inline -glob [dict get $result comments] "read stack*"]
} -result {420 {rbl capacitance 41.44 fF at fs 125C, measured on the extracted sram11t_col16 by benches/rbl.tcl (signoff sim at a265fcf) with NM5 0.42 um} {read stack half discharge 1.119 ns at fs 125C (target <= 1.50 ns)}}

case rbl_comment_width {at another width the comment gives the measured figure and both drains} -body {
    rbl_comment [read_inputs sizing/inputs.tcl] {size 500 corner {ss 125} capacitance 41.93 drain 0.38 measured_drain 0.32}
} -result {rbl capacitance 41.93 fF at ss 125C with NM5 0.50 um: 40.85 fF measured on the extracted sram11t_col16 by benches/rbl.tcl (signoff sim at a265fcf) with NM5 0.42 um, its 18 NM5 drains taken at 0.380 fF in place of 0.320 fF}

# PEER CHOICE
# Figures of a 6T candidate, limited by its read SNM unless the base says otherwise
proc peer_figures {low_corner low_values {base {hold 700 read 250 write 500 leakage 12}}} {
    figures_at $low_corner $low_values $base
}
set write_limited {hold 700 read 400 write 300 leakage 12}

# The choice between two candidates, given in both orders
proc peer_pick {first first_figures second second_figures} {
    list [choose_peer [dict create $first $first_figures $second $second_figures]] \
        [choose_peer [dict create $second $second_figures $first $first_figures]]
}

set small_wins {{600 150 420} {600 150 420}}
set large_wins {{1000 150 420} {1000 150 420}}

case peer_areas {a wider pull-down draws a larger 6T cell, which the area cases below rely on} -body {
    expr {[peer_area {600 150 420}] < [peer_area {1000 150 420}]}
} -result 1

case peer_greater_margin {the greater lesser margin wins, whichever candidate holds it, in either order} -body {
    list [peer_pick {600 150 420} [peer_figures {sf 125} {read 240}] {1000 150 420} [peer_figures {sf 125} {read 260}]] \
        [peer_pick {600 150 420} [peer_figures {sf 125} {read 260}] {1000 150 420} [peer_figures {sf 125} {read 240}]]
} -result [list $large_wins $small_wins]

case peer_read_edge {a read SNM 0.01 mV under the larger cell's loses, an equal or 0.01 mV greater one wins} -body {
    lmap value {249.99 250 250.01} {
        peer_pick {600 150 420} [peer_figures {sf 125} [list read $value]] {1000 150 420} [peer_figures {sf 125} {}]
    }
} -result [list $large_wins $small_wins $small_wins]

case peer_write_edge {a write margin 0.01 mV under the larger cell's loses, an equal or 0.01 mV greater one wins} -body {
    lmap value {299.99 300 300.01} {
        peer_pick {600 150 420} [peer_figures {fs -40} [list write $value] $write_limited] \
            {1000 150 420} [peer_figures {fs -40} {} $write_limited]
    }
} -result [list $large_wins $small_wins $small_wins]

case peer_read_against_write {a read-limited and a write-limited candidate are judged by each one's lesser margin} -body {
    list [peer_pick {1000 150 420} [peer_figures {sf 125} {}] {600 150 500} [peer_figures {fs -40} {write 260} $write_limited]] \
        [peer_pick {1000 150 420} [peer_figures {sf 125} {}] {600 150 500} [peer_figures {fs -40} {write 240} $write_limited]]
} -result {{{600 150 500} {600 150 500}} {{1000 150 420} {1000 150 420}}}

case peer_area_first {of equal margins the smaller area wins over the narrower pull-down, in either order, and a greater margin over a smaller area} -body {
    list [peer_better {{1000 150 420} 250 7000000} {{600 150 420} 250 8000000}] \
        [peer_better {{600 150 420} 250 8000000} {{1000 150 420} 250 7000000}] \
        [peer_better {{1000 150 420} 250.01 8000000} {{600 150 420} 250 7000000}]
} -result {1 0 1}

case peer_equal_entries {of equal margins and areas the narrower pull-down, then the narrower access device wins, in either order} -body {
    list [peer_better {{700 150 500} 250 8000000} {{750 150 420} 250 8000000}] \
        [peer_better {{750 150 420} 250 8000000} {{700 150 500} 250 8000000}] \
        [peer_better {{750 150 420} 250 8000000} {{750 150 500} 250 8000000}] \
        [peer_better {{750 150 500} 250 8000000} {{750 150 420} 250 8000000}] \
        [peer_better {{750 150 420} 250 8000000} {{750 150 420} 250 8000000}]
} -result {1 0 1 0 0}

case peer_none {a sweep in which every candidate loses a state on read fails} -body {
    choose_peer [dict create {600 150 420} [peer_figures {sf 125} {read 0}] {1000 150 420} [peer_figures {sf -40} {read 0}]]
} -returnCodes error -match glob -result {no candidate of the sweep keeps a read SNM and a write margin above zero*}

case peer_summary_worst {worst corners are found wherever they lie, and the lesser margin names its figure} -body {
    set early [peer_summary [peer_figures {tt -40} {read 210 hold 650}]]
    set late [peer_summary [peer_figures {fs 125} {write 200}]]
    list [dict get $early read] [dict get $early hold] [dict get $early lesser] [dict get $early limit] \
        [dict get $late write] [dict get $late lesser] [dict get $late limit]
} -result {{210 {tt -40}} {650 {tt -40}} 210 read {200 {fs 125}} 200 write}

case peer_ratios {the cell ratio and the pull-up ratio are of W/L} -body {
    list [lmap ratio [peer_ratios [candidate_sizes {750 150 420} sram6t]] {format %.4f $ratio}] \
        [lmap ratio [peer_ratios {PU1 {420 150} PD1 {1000 300} PG1 {500 150}}] {format %.4f $ratio}]
} -result {{1.7857 1.0000} {1.0000 1.1905}}

case peer_edge_note {a choice at the widest pull-down or access device of the sweep is noted in the sizes file} -body {
    set notes {}
    foreach {narrow wide} {240 260 260 240} {
        set records [dict create {600 150 500} [peer_figures {sf 125} [list read $narrow]] \
            {1000 150 420} [peer_figures {sf 125} [list read $wide]]]
        lappend notes [lsearch -all -inline -glob [dict get [derive_peer $records] comments] "*widest*"]
    }
    set notes
} -result {{{pull-down at the widest W of the sweep, past which the lesser margin may still grow}} {{access device at the widest W of the sweep, past which the lesser margin may still grow}}}

# PEER TABLE
proc peer_table {} {
    sweep_text [dict create {750 150 420} [peer_figures {sf 125} {read 231.5}]] sram6t
}

case peer_table_round_trip {a written 6T table reads back to the same records and names its schematic and figures} -body {
    set parsed [parse_sweep [peer_table] demo sram6t]
    list [dict get $parsed {750 150 420} {sf 125} read] [expr {[sweep_text $parsed sram6t] eq [peer_table]}] \
        [regexp -line {^# schematic sram6t_unit .* hold and read \(geometry\)} [peer_table]] \
        [regexp -line {^# pull-down W/L um, access W um, corner, hold SNM mV, read SNM mV,} [peer_table]]
} -result {231.5 1 1 1}

case peer_table_garbled {a garbled, short, incomplete or repeated line of a 6T table fails, the table itself reads} -body {
    set text [peer_table]
    regexp -line {^0.75/0.15 .* fs_125 .*$} $text line
    list [catch {parse_sweep [string map {"0.75/0.15" "0.75-0.15"} $text] demo sram6t}] \
        [catch {parse_sweep [regsub -line {^(0.75/0.15 .* tt_27 .*)\s+\S+$} $text {\1}] demo sram6t}] \
        [catch {parse_sweep [string map {" 231.50 " " 23l.50 "} $text] demo sram6t}] \
        [catch {parse_sweep [regsub -line {^0.75/0.15 .* ff_m40 .*\n} $text {}] demo sram6t}] \
        [catch {parse_sweep "$text$line\n" demo sram6t}] \
        [catch {parse_sweep $text demo sram6t}]
} -result {1 1 1 1 1 0}

case peer_table_other_cell {a 6T table read as sram11t fails, as does an 11T table read as sram6t} -body {
    list [catch {parse_sweep [peer_table] demo sram11t} first] $first \
        [catch {parse_sweep [one_candidate_table] demo sram6t} second] $second
} -match glob -result {1 {demo is no sweep table of sram11t_unit*} 1 {demo is no sweep table of sram6t_unit*}}

case peer_sweep_files {a 6T table given by -sweep is read, and a garbled, incomplete or repeated line fails with nothing written} -body {
    lmap name {one garbled incomplete repeated} {
        outcome [run_script [list -cell sram6t -sweep [file join $cases sram6t_$name.sweep] -out [new_folder]]]
    }
} -match glob -result {{pass sram6t.sizes sram6t.sweep sram6t_cell.spice sram6t_unit.spice} {fail 1 {*line 10 not understood*oops*} written {}} {fail 1 {*no line for 0.75/0.15 0.42 at ff 125C*} written {}} {fail 1 {*0.75/0.15 0.42 at fs 125C given twice*} written {}}}

# The committed sizes must follow from the committed sweep.
case committed_choice {the committed sweep gives the committed stack and access sizes} -body {
    set records [parse_sweep [read_file sizing/sram11t.sweep] sram11t.sweep]
    lassign [choose $records] stack length access
    set sizes [committed_sizes]
    list [expr {[dict get $sizes NM1] eq [list $stack $length] && [dict get $sizes NM4] eq [list $stack $length]}] \
        [expr {[dict get $sizes NA1] eq [list $access 150] && [dict get $sizes NA2] eq [list $access 150]}] \
        [expr {[sweep_text $records] eq [read_file sizing/sram11t.sweep]}]
} -result {1 1 1}

case sweep_reproduces {-sweep on each committed table gives the committed sizes file, table and netlist devices} -body {
    lmap cell {sram11t sram6t} {
        set folder [new_folder]
        set result [run_script [list -cell $cell -sweep sizing/$cell.sweep -out $folder]]
        set differences {}
        foreach name [list sizing/$cell.sizes sizing/$cell.sweep] {
            if {[read_file [file join $folder [file tail $name]]] ne [read_file $name]} {
                lappend differences [file tail $name]
            }
        }
        # The first line names the sizes file in the -out folder.
        foreach name [list ${cell}_cell.spice ${cell}_unit.spice] {
            set written [lrange [split [read_file [file join $folder $name]] \n] 1 end]
            if {$written ne [lrange [split [read_file [file join cells $name]] \n] 1 end]} {
                lappend differences $name
            }
        }
        list [dict get $result code] $differences
    }
} -result {{0 {}} {0 {}}}

finish
