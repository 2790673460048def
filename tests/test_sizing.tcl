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

proc within_percent {reported simulated percent} {
    expr {$simulated > 0 && abs($reported / $simulated - 1) <= $percent / 100.0 ? "pass" : "fail"}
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

proc write_verdict {output reported} {
    if {[catch {printed $output {i_access i_pull_up q_released}} values]} {
        return "fail $values"
    }
    set i_access [dict get $values i_access]
    set i_pull_up [dict get $values i_pull_up]
    set q_released [dict get $values q_released]
    if {$i_access <= 0 || $i_pull_up <= 0} {
        return "fail access current $i_access A, pull-up current $i_pull_up A"
    }
    set simulated [expr {$i_access / $i_pull_up}]
    if {[within_percent $reported $simulated 5] ne "pass"} {
        return [format "fail reported %.3f, simulated %.3f" $reported $simulated]
    }
    if {$q_released >= $::supply / 2} {
        return [format "fail Q released settles at %.3f V, not below %.3f V" $q_released [expr {$::supply / 2}]]
    }
    return pass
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

# Access and pull-up share Q, each through an ammeter. A second pair drives Q with no source.
proc write_pair_deck {corner} {
    set sizes [committed_sizes]
    concat [deck_header "write pair" $corner] [list \
        "vdd vdd 0 [volts $::supply]" \
        "vwl wl 0 [volts [expr {$::supply - $::wordline_drop}]]" \
        "vnq nq 0 0" \
        "vbl bl 0 0" \
        "vq q 0 [volts [expr {$::supply / 2}]]" \
        "vaccess q q_access 0" \
        "vpull_up q_pull_up q 0" \
        [instance na1 NA1 nfet {q_access wl bl 0} $sizes] \
        [instance pm1 PM1 pfet {q_pull_up nq vdd vdd} $sizes] \
        [instance na1_released NA1 nfet {released wl bl 0} $sizes] \
        [instance pm1_released PM1 pfet {released nq vdd vdd} $sizes] \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let i_access = i(vaccess)" \
        "let i_pull_up = i(vpull_up)" \
        "let q_released = v(released)" \
        "print i_access i_pull_up q_released" \
        ".endc" \
        ".end"]
}

set netlists {sram11t_cell.spice sram11t_unit.spice}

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
# The footed inverter of the committed sizes, simulated as a whole at tt and 27 C.
case inverter_trip {the footed inverter trips within 30 mV of 0.9 V} -body {
    set sizes [parse_sizes [read_file sizing/sram11t.sizes] sram11t.sizes]
    set folder [new_folder]
    set deck [file join $folder inverter.spice]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    write_file $deck [join [list \
        "* footed inverter" \
        ".lib $library tt" \
        ".temp 27" \
        "vsupply vdd 0 1.8" \
        "vin in 0 0" \
        "vfoot lw 0 1.8" \
        "xpm1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=[format_um [lindex [dict get $sizes PM1] 0]] l=[format_um [lindex [dict get $sizes PM1] 1]]" \
        "xnm1 out in foot 0 sky130_fd_pr__nfet_01v8 w=[format_um [lindex [dict get $sizes NM1] 0]] l=[format_um [lindex [dict get $sizes NM1] 1]]" \
        "xnm3 foot lw 0 0 sky130_fd_pr__nfet_01v8 w=[format_um [lindex [dict get $sizes NM3] 0]] l=[format_um [lindex [dict get $sizes NM3] 1]]" \
        ".control" \
        "set num_threads=1" \
        "dc vin 0 1.8 0.001" \
        "let gap = v(out) - v(in)" \
        "meas dc trip when gap=0" \
        ".endc" \
        ".end"] \n]\n
    set output [exec ngspice -b $deck 2> [file join $folder stderr]]
    if {![regexp -line {^trip\s*=\s*(\S+)} $output -> trip]} {
        error "no trip point in ngspice output"
    }
    expr {abs($trip - 0.9) <= 0.030 ? "within" : "off by [format %.3f [expr {$trip - 0.9}]] V"}
} -result within

# The read stack as three devices in a transient, at the corner and load the script reported.
case read_stack_transient {the half discharge estimate is at least the simulated time and under twice it} -body {
    lassign [reported "read stack half discharge"] estimate corner
    lassign [reported "rbl capacitance"] capacitance load_corner
    if {$load_corner ne $corner} {
        error "rbl capacitance at [corner_label $load_corner], read stack at [corner_label $corner]"
    }
    read_verdict [simulate read_stack [read_stack_deck $capacitance $corner]] $estimate
} -result pass

case write_ratio_pair {access and pull-up on one Q give the reported write ratio within 5 % and pull Q low} -body {
    lassign [reported "write current ratio"] ratio corner
    write_verdict [simulate write_pair [write_pair_deck $corner]] $ratio
} -result pass

# COMPARISON EDGES
case band_edges {the estimate fails at 0.99 and 2.0 times the simulated time and passes at 1.01 and 1.99} -body {
    lmap factor {0.99 1.01 1.99 2.0} {within_band [expr {$factor * 0.448}] 0.448}
} -result {fail pass pass fail}

case percent_edges {the ratio fails 5.1 % off either way and passes 4.9 % off either way} -body {
    lmap factor {0.949 0.951 1.049 1.051} {within_percent [expr {$factor * 1.204}] 1.204 5}
} -result {fail pass pass fail}

case read_verdict_edges {a half discharge time printed by ngspice is judged by the band, in ns} -body {
    lmap estimate {0.443 0.453 0.891 0.897} {lindex [read_verdict "half_time = 4.48e-10" $estimate] 0}
} -result {fail pass pass fail}

case write_verdict_sense {Q released at or above 0.9 V fails even with the right ratio} -body {
    lmap voltage {0.899 0.9 1.2} {
        lindex [write_verdict "i_access = 1.204e-04\ni_pull_up = 1.0e-04\nq_released = $voltage" 1.204] 0
    }
} -result {pass fail fail}

case write_verdict_swapped {swapped currents give the inverse ratio and fail} -body {
    write_verdict "i_access = 1.0e-04\ni_pull_up = 1.204e-04\nq_released = 0.65" 1.204
} -result {fail reported 1.204, simulated 0.831}

case write_verdict_sign {a current of the wrong sign fails} -body {
    write_verdict "i_access = -1.204e-04\ni_pull_up = -1.0e-04\nq_released = 0.65" 1.204
} -result {fail access current -0.0001204 A, pull-up current -0.0001 A}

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

case write_measurement_garbled {a missing or garbled write current fails} -body {
    list [write_verdict "i_access = 1.204e-04\nq_released = 0.65" 1.204] \
        [write_verdict "i_access = 1.204e-04\ni_pull_up = nan\nq_released = 0.65" 1.204] \
        [write_verdict "i_access = 1.204e-04\ni_pull_up = 1.0e-04" 1.204]
} -result {{fail ngspice printed no i_pull_up} {fail i_pull_up: 'nan' is not a number} {fail ngspice printed no q_released}}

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

case drawn_pitch {the RBL estimate uses the drawn height of sram11t_cell} -body {
    set drawn [read_file [file join build mag sram11t_cell.size]]
    set inputs [read_inputs [file join sizing inputs.tcl]]
    expr {[dict get $inputs cell_pitch] == [lindex $drawn 1] ? "equal" : "pitch [dict get $inputs cell_pitch], drawn [lindex $drawn 1]"}
} -result equal

finish
