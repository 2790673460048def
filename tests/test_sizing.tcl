package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set repo [file dirname [file dirname [file normalize [info script]]]]
set script [file join $repo sizing size_cell.tcl]
set cases [file join $repo tests cases sizing]
cd $repo
source $script

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}
set failed_cases {}
set folders {}

# HELPERS
proc case {name description args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list test $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_cases $name
    }
}

proc new_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base test_sizing.[pid].[llength $::folders]]
    file mkdir $folder
    lappend ::folders $folder
    return $folder
}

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

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
foreach folder $folders {
    file delete -force $folder
}
set unexpected {}
set missed {}
foreach name $failed_cases {
    if {$name in $known_misses} {
        lappend missed $name
    } else {
        lappend unexpected $name
    }
}
if {[llength $missed]} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
