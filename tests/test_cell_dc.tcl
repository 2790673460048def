# Schematic DC check of sram11t_cell at tt and 27 C: both states hold with
# both footers on, and under the published hold (RW low) Q = 1 is lost.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib.tcl]
set vdd 1.8

# CLASSIFICATION
# A state holds when the high node stays above 90 % of VDD and the low node
# below 10 %; it is lost when the node stored high ends below VDD/2.
proc state_of {high low vdd} {
    if {$high >= 0.9 * $vdd && $low <= 0.1 * $vdd} {
        return held
    }
    if {$high < 0.5 * $vdd} {
        return lost
    }
    return undecided
}

proc deck {lw rw q_start} {
    global repo_dir vdd env
    set nq_start [expr {$vdd - $q_start}]
    return [join [list \
        "* sram11t_cell dc hold check" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $repo_dir/cells/sram11t_cell.spice" \
        ".temp 27" \
        "xcell bl nbl rbl lw rw wl rwl vdd 0 sram11t_cell" \
        "vvdd vdd 0 $vdd" \
        "vbl bl 0 $vdd" \
        "vnbl nbl 0 $vdd" \
        "vrbl rbl 0 $vdd" \
        "vwl wl 0 0" \
        "vrwl rwl 0 0" \
        "vlw lw 0 $lw" \
        "vrw rw 0 $rw" \
        ".nodeset v(xcell.q)=$q_start v(xcell.nq)=$nq_start" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let q = v(xcell.q)" \
        "let nq = v(xcell.nq)" \
        "print q nq" \
        ".endc" \
        ".end"] \n]
}

proc run_case {name lw rw q_start} {
    global repo_dir
    set dir [file join $repo_dir build test_cell_dc]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh [deck $lw $rw $q_start]
    close $fh
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: [lrange [split $output \n] end-5 end]"
    }
    return [parse_values $output {q nq}]
}

# SELF TESTS OF THE CHECK
set failures 0
set passes 0
proc expect {label got want} {
    global failures passes
    if {$got eq $want} {
        incr passes
    } else {
        incr failures
        puts "FAIL $label: got $got, want $want"
    }
}
proc expect_error {label script} {
    global failures passes
    if {[catch {uplevel 1 $script}]} {
        incr passes
    } else {
        incr failures
        puts "FAIL $label: no error"
    }
}
expect "high node just at 90 %" [state_of 1.62 0.0 1.8] held
expect "high node just under 90 %" [state_of 1.619 0.0 1.8] undecided
expect "low node just over 10 %" [state_of 1.8 0.181 1.8] undecided
expect "high node just under half" [state_of 0.899 0.9 1.8] lost
expect "high node at half" [state_of 0.9 0.9 1.8] undecided
expect_error "garbled value" {parse_values "q = 1.2x\nnq = 0.1" {q nq}}
expect_error "missing value" {parse_values "q = 1.2" {q nq}}
expect_error "empty output" {parse_values "" {q nq}}
expect_error "printed twice" {parse_values "q = 1\nq = 1\nnq = 0" {q nq}}

# SIMULATIONS
set cases {
    library_q1   1.8 1.8 1.8 held
    library_q0   1.8 1.8 0.0 held
    published_q1 1.8 0.0 1.8 lost
    published_q0 1.8 0.0 0.0 held
}
puts [format "%-14s %-5s %-5s %-8s %-8s %-10s %s" case LW RW Q NQ state expected]
foreach {name lw rw q_start want} $cases {
    set values [run_case $name $lw $rw $q_start]
    set q [dict get $values q]
    set nq [dict get $values nq]
    if {$q_start > 0} {
        set state [state_of $q $nq $vdd]
    } else {
        set state [state_of $nq $q $vdd]
    }
    puts [format "%-14s %-5s %-5s %-8.4f %-8.4f %-10s %s" $name $lw $rw $q $nq $state $want]
    expect "$name state" $state $want
}

puts "test_cell_dc: $passes passed, $failures failed"
exit [expr {$failures > 0}]
