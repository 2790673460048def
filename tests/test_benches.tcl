set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
set cases [file join $repo tests cases benches]
cd $repo
source [file join $repo benches lib.tcl]
source [file join $repo benches ncurve.tcl]

# Cases that fail today. They are run and reported but do not fail the exit code.
# ncurve_currents_against_devices: since the re-sizing of issue 7 the stack
# of NM1 and NM3 is 0.75 um wide and carries about 150 uA at the N-curve's
# hump, and the extracted SINM lies about 14 % under the single-device
# current (150.8 uA against 175.2 uA at tt 27 C, on the layout with the
# second stack contacts). On that extraction with every resistor set to
# 1 mOhm the bench gave 172.3 uA; with only the VSS resistors so set
# 161.5 uA, with only those of Q 157.7 uA: the drop is the li1 of the VSS
# column under the stack and of the Q run from its gate contact to the
# diffusion, not the device sizes. The 5 % band stays; the layout that
# would meet it (wider or strapped li1 on Q and VSS) is not drawn yet.
set known_misses {ncurve_currents_against_devices}

set work [file join $repo build test_benches]
file delete -force $work
file mkdir $work/tcltest
::tcltest::configure -tmpdir $work/tcltest

# REWIRING
proc device_gates {text} {
    set gates {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]]} {
            lappend gates [lindex $words 0] [lindex $words 2]
        }
    }
    return $gates
}

case rewire_inverter_gates {exactly the gates of PM1, NM1, PM2 and NM2 move} -body {
    set probe [probe_netlist [read_text [file join $cases probe_unit.spice]] sram11t_unit sram11t_probe]
    device_gates [dict get $probe text]
} -result {X0 gnq X1 gq X2 gnq X3 gq X4 LW X5 RW X6 WL X7 WL X8 RWL X9 RWL X10 nq X11 q}

case rewire_rest_unchanged {every line but the moved gates, the subckt line and .ends is kept} -body {
    set original [spice_lines [read_text [file join $cases probe_unit.spice]]]
    set probe [spice_lines [dict get [probe_netlist [join $original \n] sram11t_unit sram11t_probe] text]]
    set changed {}
    foreach before [lrange $original 2 end] after [lrange $probe 1 end] {
        if {$before ne $after} {
            lappend changed [lindex $before 0]
        }
    }
    list [lindex $probe 0] $changed
} -result {{.subckt sram11t_probe BL NBL RBL LW RW WL RWL VDD VSS q nq gq gnq} {X0 X1 X2 X3 .ends}}

case rewire_counts {two gates move on each side} -body {
    dict get [probe_netlist [read_text [file join $cases probe_unit.spice]] sram11t_unit sram11t_probe] moved
} -result {gq 2 gnq 2}

case rewire_without_q {a netlist without Q is refused} -body {
    probe_netlist [read_text [file join $cases probe_no_q.spice]] sram11t_unit sram11t_probe
} -returnCodes error -match glob -result {*net q*}

case rewire_without_nq {a netlist without NQ is refused} -body {
    probe_netlist [read_text [file join $cases probe_no_nq.spice]] sram11t_unit sram11t_probe
} -returnCodes error -match glob -result {*net nq*}

case rewire_wrong_cell {a netlist without the subckt is refused} -body {
    probe_netlist [read_text [file join $cases probe_unit.spice]] sram6t_unit sram11t_probe
} -returnCodes error -match glob -result {*no subckt*}

case rewire_6t {the 6T pull-up and pull-down gates move, the access gates stay on WL} -body {
    set probe [probe_netlist [read_text [file join $cases probe_6t.spice]] sram6t_unit sram6t_probe]
    list [device_gates [dict get $probe text]] [dict get $probe moved]
} -result {{X0 gnq X1 gq X2 gnq X3 gq X4 WL X5 WL} {gq 2 gnq 2}}

case rewire_port_order {a subckt whose ports differ in order from the cell table is refused} -body {
    set text [string map {".subckt sram11t_unit BL NBL" ".subckt sram11t_unit NBL BL"} [read_text [file join $cases probe_unit.spice]]]
    probe_netlist $text sram11t_unit sram11t_probe
} -returnCodes error -match glob -result {*has the ports 'NBL BL RBL*}

# CELL TABLE
case states_complete {every state of both cells gives each signal port once, at 0 or 1} -body {
    set checked {}
    foreach cell {sram11t_unit sram6t_unit} {
        foreach state [states $cell] {
            state_levels $cell $state
            lappend checked $cell:$state
        }
    }
    set checked
} -result {sram11t_unit:hold sram11t_unit:hold_published sram11t_unit:read sram11t_unit:halfselect sram6t_unit:hold sram6t_unit:read}

proc with_cell {entry script} {
    set saved $::cells
    dict set ::cells test_unit $entry
    try {
        uplevel 1 $script
    } finally {
        set ::cells $saved
    }
}

case state_missing_port {a state that leaves out a signal port fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} states {hold {BL 1 WL 0}}} {state_levels test_unit hold}
} -returnCodes error -match glob -result {*does not give each of BL NBL WL once*}

case state_repeated_port {a state that gives a port twice fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} states {hold {BL 1 NBL 1 WL 0 BL 0}}} {state_levels test_unit hold}
} -returnCodes error -match glob -result {*does not give each*}

case state_bad_level {a level other than 0 or 1 fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} states {hold {BL 1 NBL 0.5 WL 0}}} {state_levels test_unit hold}
} -returnCodes error -match glob -result {*sets NBL to '0.5'*}

case state_unknown {a state that the cell does not have fails} -body {
    state_levels sram6t_unit halfselect
} -returnCodes error -match glob -result {*sram6t_unit has no state 'halfselect'*}

case cell_unknown {a cell that the table does not hold fails} -body {
    cell_entry sram99t_unit
} -returnCodes error -match glob -result {*unknown cell 'sram99t_unit'*}

case write_set_wl {a write set that drives WL fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} writes {library {one {BL 1 NBL 0 WL 1} zero {BL 0 NBL 1 WL 1}}}} {write_set test_unit library}
} -returnCodes error -match glob -result {*drives WL, which is no column line*}

case write_set_unknown_line {a write set that drives a line the cell lacks fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} writes {library {one {BL 1 RBL 0} zero {BL 0 RBL 1}}}} {write_set test_unit library}
} -returnCodes error -match glob -result {*drives RBL*}

case write_set_unequal {write one and write zero of a set must drive the same lines} -body {
    with_cell {ports {BL NBL WL VDD VSS} writes {library {one {BL 1 NBL 0} zero {BL 0}}}} {write_set test_unit library}
} -returnCodes error -match glob -result {*other lines in write one and write zero*}

case write_set_bad_level {a write level other than 0 or 1 fails} -body {
    with_cell {ports {BL NBL WL VDD VSS} writes {library {one {BL 1 NBL 0} zero {BL 0 NBL 2}}}} {write_set test_unit library}
} -returnCodes error -match glob -result {*sets NBL to '2' in write zero*}

case ports_in_order {instance nodes follow each cell's port order, with overrides} -body {
    list [port_nodes sram11t_unit] [port_nodes sram11t_unit {BL high VDD vdd_q1}] [port_nodes sram6t_unit {NBL low}]
} -result {{bl nbl rbl lw rw wl rwl vdd 0} {high nbl rbl lw rw wl rwl vdd_q1 0} {bl low wl vdd 0}}

case sources_of_levels {one source a line at its level of VDD, skipped lines left out} -body {
    line_sources [state_levels sram6t_unit read] 1.8 {NBL}
} -result "vbl bl 0 1.8\nvwl wl 0 1.8\n"

# CROSS-CHECK RATIO
# The band of hold_xcheck in the locked limits, against margins that are a
# factor of 2 or of root 2 off the flip voltage in either direction.
proc xcheck_band {} {
    set text [read_text [file join $::repo signoff sram11t.limits.toml]]
    if {![regexp {name = "hold_xcheck"[^\[]*?min = ([0-9.]+)\s+max = ([0-9.]+)} $text -> low high]} {
        error "no band for hold_xcheck in the limits"
    }
    return [list $low $high]
}

proc in_band {margin flip} {
    lassign [xcheck_band] low high
    set ratio [xcheck_ratio $margin $flip]
    expr {$ratio >= $low && $ratio <= $high}
}

case xcheck_factors {margins of 2, 1/2, root 2 and 1/root 2 times the flip voltage leave the band} -body {
    set flip 700.0
    lmap factor [list 2.0 0.5 [expr {sqrt(2)}] [expr {1 / sqrt(2)}]] {in_band [expr {$factor * $flip}] $flip}
} -result {0 0 0 0}

case xcheck_edges {a margin just inside each band edge passes and just outside fails} -body {
    lassign [xcheck_band] low high
    set flip 700.0
    lmap factor [list [expr {$low + 1e-4}] [expr {$high - 1e-4}] [expr {$low - 1e-4}] [expr {$high + 1e-4}]] {in_band [expr {$factor * $flip}] $flip}
} -result {1 1 0 0}

case xcheck_zero_flip {a flip voltage of zero fails} -body {
    xcheck_ratio 700 0
} -returnCodes error -match glob -result {*not positive*}

# PRINTED VALUES
case values_read {names are read once each, in any case} -body {
    parse_values "Leak_Q1 = 1.5e-11\nother = 3\nleak_q0 = 2e-11" {leak_q1 leak_q0}
} -result {leak_q1 1.5e-11 leak_q0 2e-11}

case values_garbled {a garbled number fails} -body {
    parse_values "a = 1.5e-1.1\nb = 1" {a b}
} -returnCodes error -match glob -result {*not a number*}

case values_nan {nan fails} -body {
    parse_values "a = nan\nb = 1" {a b}
} -returnCodes error -match glob -result {*not a number*}

case values_missing {a missing name fails} -body {
    parse_values "a = 1" {a b}
} -returnCodes error -match glob -result {*no value for b*}

case values_twice {a name printed twice fails} -body {
    parse_values "a = 1\na = 2\nb = 1" {a b}
} -returnCodes error -match glob -result {*twice*}

# N-CURVE
# A piecewise linear N-curve with A at 0.1 V, B at 0.9 V and C at 1.7 V.
proc synthetic_ncurve {} {
    set points {}
    for {set step 0} {$step <= 180} {incr step} {
        set volts [expr {$step / 100.0}]
        if {$volts <= 0.1} {
            set current [expr {-1e-6 * (0.1 - $volts) * 10}]
        } elseif {$volts <= 0.5} {
            set current [expr {20e-6 * ($volts - 0.1) / 0.4}]
        } elseif {$volts <= 0.9} {
            set current [expr {20e-6 * (0.9 - $volts) / 0.4}]
        } elseif {$volts <= 1.3} {
            set current [expr {-40e-6 * ($volts - 0.9) / 0.4}]
        } else {
            set current [expr {-40e-6 * (1.7 - $volts) / 0.4}]
        }
        lappend points [list $volts $current]
    }
    return $points
}

case ncurve_figures {SINM, WTI, SVNM and WTV of a known curve} -body {
    set figures [ncurve_figures [synthetic_ncurve]]
    lmap name {sinm_ua wti_ua svnm_mv wtv_mv} {format %.2f [dict get $figures $name]}
} -result {20.00 40.00 800.00 800.00}

case ncurve_no_trough {a curve without a negative hump fails} -body {
    ncurve_figures [lmap point [synthetic_ncurve] {list [lindex $point 0] [expr {abs([lindex $point 1])}]}]
} -returnCodes error -match glob -result {*no positive hump*}

case ncurve_garbled_file {a garbled curve file fails} -body {
    set path [file join $::work garbled.txt]
    write_text $path "0.0 1e-6\n0.1 x\n"
    try {
        read_points $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed*}

# LEAKAGE AGAINST OFF CURRENTS
# The leak bench on a fresh extraction of sram11t_unit at tt 27 C, against
# the sum of the off currents of single devices and of the read stack in a
# deck of its own. The worse state is compared with the worse sum.
proc sizes_of {} {
    set sizes {}
    foreach line [split [read_text [file join $::repo sizing sram11t.sizes]] \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+(\S+)$} $line -> device width length]} {
            dict set sizes $device "w=$width l=$length"
        }
    }
    return $sizes
}

# The run folder also gets the ngspice settings of signoff's runs, which
# read .spiceinit from the folder where ngspice starts.
proc tt_header {path} {
    write_text $path ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
    write_text [file join [file dirname $path] .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]\n
}

# A fresh extraction by signoff, once a test run for each cell
set extractions {}
proc extracted {cell} {
    if {![dict exists $::extractions $cell]} {
        if {[catch {exec signoff extract signoff/sram11t.toml $cell 2>@1} message]} {
            error "signoff extract: $message"
        }
        dict set ::extractions $cell [file join $::repo build extracted $cell.spice]
    }
    return [dict get $::extractions $cell]
}

proc run_leak_bench {} {
    set dir [file join $::work leak]
    file mkdir $dir
    tt_header [file join $dir header.spice]
    set environment [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[extracted sram11t_unit] \
        SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt_27]
    set output [exec env {*}$environment tclsh [file join $::repo benches leak.tcl] sram11t_unit]
    return [dict get [parse_values $output {cell_pa}] cell_pa]
}

proc off_current_sum {} {
    set dir [file join $::work off]
    file mkdir $dir
    set size [sizes_of]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set deck "* off currents of the devices of sram11t_cell
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15
vdd vdd 0 1.8
"
    # Q = 0: PM1, NM2 and NA1 off, and the read stack NM5 NM6 with NM7 on.
    # Q = 1: PM2, NM1 and NA2 off, and the whole read stack off.
    # An nfet's drain sits at 1.8 V on its own source; a pfet's drain at 0 V
    # on an ammeter, so both currents below count as leakage when positive.
    foreach name {pm1 pm2} device {PM1 PM2} {
        append deck "v$name d$name 0 0\nx$name d$name vdd vdd vdd $pfet [dict get $size $device]\n"
    }
    foreach name {nm1 nm2 na1 na2} device {NM1 NM2 NA1 NA2} {
        append deck "v$name d$name 0 1.8\nx$name d$name 0 0 0 $nfet [dict get $size $device]\n"
    }
    append deck "vstack2 dstack2 0 1.8
xnm5a dstack2 0 r1a 0 $nfet [dict get $size NM5]
xnm6a r1a 0 0 0 $nfet [dict get $size NM6]
vstack3 dstack3 0 1.8
xnm5b dstack3 0 r1b 0 $nfet [dict get $size NM5]
xnm6b r1b 0 r2b 0 $nfet [dict get $size NM6]
xnm7b r2b 0 0 0 $nfet [dict get $size NM7]
.control
set num_threads=1
op
let state_q0 = i(vpm1) - i(vnm2) - i(vna1) - i(vstack2)
let state_q1 = i(vpm2) - i(vnm1) - i(vna2) - i(vstack3)
print state_q0
print state_q1
.endc
.end
"
    write_text [file join $dir off.sp] $deck
    set output [exec ngspice -b [file join $dir off.sp] 2>@1]
    set values [parse_values $output {state_q0 state_q1}]
    return [expr {1e12 * max([dict get $values state_q0], [dict get $values state_q1])}]
}

proc within_percent {value reference percent} {
    expr {abs($value - $reference) <= $percent / 100.0 * abs($reference)}
}

case leak_band_edges {the 30 % band passes 29.9 % off and fails 30.1 % off, both ways} -body {
    list [within_percent 12.99 10 30] [within_percent 7.01 10 30] [within_percent 13.01 10 30] [within_percent 6.99 10 30]
} -result {1 1 0 0}

case leak_against_off_currents {the leak bench lies within 30 % of the off-current sum at tt 27 C} -body {
    set bench [run_leak_bench]
    set hand [off_current_sum]
    puts "leakage at tt 27 C: bench [format %.2f $bench] pA, off-current sum [format %.2f $hand] pA"
    within_percent $bench $hand 30
} -result 1

# N-CURVE AGAINST THE BUTTERFLY
# The N-curve's middle zero B is the cell's metastable point, which is also
# the middle crossing of the read-mode transfer curves: Q = f(g(Q)).
# The bench runs in build/test_benches/NAME_CELL on the cell's extraction.
proc run_bench {name cell args} {
    set dir [file join $::work ${name}_$cell]
    file mkdir $dir
    tt_header [file join $dir header.spice]
    set environment [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[extracted $cell] \
        SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt_27 SIGNOFF_WRITE_PULSE=1e-9]
    return [exec env {*}$environment tclsh [file join $::repo benches $name.tcl] $cell {*}$args]
}

proc interpolate {points x} {
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left x1 y1
        lassign $right x2 y2
        if {$x >= $x1 && $x <= $x2} {
            return [expr {$x1 == $x2 ? $y1 : $y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
    }
    error "$x lies outside the curve"
}

# The stable states sit on the rails, where the gap is zero to rounding, so
# only a crossing inside the middle 80 % of the supply counts.
proc metastable_point {left right vdd} {
    set previous {}
    set inner {}
    foreach point $right {
        lassign $point q nq
        set gap [expr {[interpolate $left $nq] - $q}]
        if {$previous ne "" && ($gap > 0) != ([lindex $previous 1] > 0)} {
            lassign $previous q_before gap_before
            set crossing [expr {$q_before + ($q - $q_before) * $gap_before / ($gap_before - $gap)}]
            if {$crossing > 0.1 * $vdd && $crossing < 0.9 * $vdd} {
                lappend inner $crossing
            }
        }
        set previous [list $q $gap]
    }
    if {[llength $inner] != 1} {
        error "the transfer curves cross [llength $inner] times inside the supply"
    }
    return [lindex $inner 0]
}

case metastable_point_edges {the crossing inside the supply is found, and curves without one fail} -body {
    set curve {{0 1.8} {0.5 1.75} {0.9 0.9} {1.3 0.05} {1.8 0}}
    set flat {{0 1.8} {1.8 1.8}}
    list [format %.3f [metastable_point $curve $curve 1.8]] [catch {metastable_point $flat $curve 1.8}]
} -result {0.900 1}

case ncurve_against_butterfly {SVNM plus A matches the metastable point of the read butterfly within 2 %} -body {
    run_bench dc_margin sram11t_unit read
    set dir [file join $::work dc_margin_sram11t_unit]
    set figures [parse_values [run_bench ncurve sram11t_unit] {svnm_mv wtv_mv sinm_ua wti_ua}]
    # A is the first rise of the current through zero, a few uV above 0 V
    set points [read_points [file join $::work ncurve_sram11t_unit ncurve.txt]]
    set a [lindex $points 0 0]
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        if {[lindex $left 1] <= 0 && [lindex $right 1] > 0} {
            set a [crossing $left $right]
            break
        }
    }
    set middle [metastable_point [read_points [file join $dir left.txt]] [read_points [file join $dir right.txt]] 1.8]
    set b [expr {$a + [dict get $figures svnm_mv] / 1000.0}]
    puts "metastable point: N-curve [format %.4f $b] V, read butterfly [format %.4f $middle] V"
    within_percent $b $middle 2
} -result 1

# N-CURVE CURRENTS AGAINST SINGLE DEVICES
# At the humps the current into Q is that of the NM1 and NM3 stack less
# that of PM1, with NM1 and PM1 gated by the NQ that the bench solved there.
# NA1 is off in read mode. The extraction puts about 0.6 kOhm of contact and
# diffusion in series with the source of PM1, which the bare devices lack and
# which lowers WTI by about 9 %, so WTI gets a 15 % band and SINM 5 %.
proc device_currents {q nq} {
    set dir [file join $::work devices]
    file mkdir $dir
    set size [sizes_of]
    write_text [file join $dir devices.sp] "* N-curve current from single devices
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8
vnq nq 0 $nq
vq q 0 $q
vstack stack 0 $q
xnm1 stack nq f1 0 sky130_fd_pr__nfet_01v8 [dict get $size NM1]
xnm3 f1 vdd 0 0 sky130_fd_pr__nfet_01v8 [dict get $size NM3]
vpull pull 0 $q
xpm1 pull nq vdd vdd sky130_fd_pr__pfet_01v8 [dict get $size PM1]
.control
set num_threads=1
op
let into_q = -i(vstack) - i(vpull)
print into_q
.endc
.end
"
    set output [exec ngspice -b [file join $dir devices.sp] 2>@1]
    return [dict get [parse_values $output {into_q}] into_q]
}

proc hump_and_trough {points} {
    set peak 0
    set trough 0
    for {set index 0} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] > [lindex $points $peak 1]} {set peak $index}
        if {[lindex $points $index 1] < [lindex $points $trough 1]} {set trough $index}
    }
    return [list $peak $trough]
}

case hump_and_trough_order {the hump and the trough are found in either order of their sizes} -body {
    list [hump_and_trough {{0 0} {0.4 2e-5} {0.9 0} {1.3 -4e-5} {1.8 0}}] \
        [hump_and_trough {{0 0} {0.4 4e-5} {0.9 0} {1.3 -2e-5} {1.8 0}}]
} -result {{1 3} {1 3}}

case ncurve_currents_against_devices {SINM within 5 % and WTI within 15 % of the single-device currents at tt 27 C} -body {
    set figures [parse_values [run_bench ncurve sram11t_unit] {svnm_mv wtv_mv sinm_ua wti_ua}]
    set points [read_points [file join $::work ncurve_sram11t_unit ncurve.txt]]
    set inner [read_points [file join $::work ncurve_sram11t_unit ncurve_nq.txt]]
    lassign [hump_and_trough $points] peak trough
    set sinm [expr {1e6 * [device_currents [lindex $points $peak 0] [lindex $inner $peak 1]]}]
    set wti [expr {-1e6 * [device_currents [lindex $points $trough 0] [lindex $inner $trough 1]]}]
    puts "N-curve at tt 27 C: SINM [dict get $figures sinm_ua] uA against [format %.2f $sinm] uA, WTI [dict get $figures wti_ua] uA against [format %.2f $wti] uA from single devices"
    list [within_percent [dict get $figures sinm_ua] $sinm 5] [within_percent [dict get $figures wti_ua] $wti 15]
} -result {1 1}

# SWEEP AGAINST THE EXTRACTED UNIT
# The sizing sweep's SNM of the committed sizes at tt 27 C, on the
# schematic, against the benches on the extraction: hold and half-select of
# the 11T cell, hold and read of the 6T peer. Each lobe of the extraction
# must lie within 5 % of the sweep's figure, which fails a factor of 2 and a
# lobe taken from the wrong region or state (the half-select lens around
# Q = NQ is a tenth of the outer lobes where it exists, and the 6T hold
# lobe is a third wider than its read lobe). The sizes file and the sweep
# table are read by the sizing script's own parsers, in an interpreter of
# their own.
proc sweep_figures {cell corner} {
    set devices {sram11t {NM1 NA1} sram6t {PD1 PG1}}
    set sizing [interp create]
    try {
        $sizing eval [list set argv0 ""]
        $sizing eval [list source [file join $::repo sizing size_cell.tcl]]
        set sizes [$sizing eval [list parse_sizes [read_text [file join $::repo sizing $cell.sizes]] $cell.sizes $cell]]
        set records [$sizing eval [list parse_sweep [read_text [file join $::repo sizing $cell.sweep]] $cell.sweep $cell]]
    } finally {
        interp delete $sizing
    }
    lassign [dict get $devices $cell] pulldown access
    set candidate [list {*}[dict get $sizes $pulldown] [lindex [dict get $sizes $access] 0]]
    if {![dict exists $records $candidate $corner]} {
        error "$cell.sweep has no line for the committed sizes ($candidate nm) at $corner"
    }
    return [dict get $records $candidate $corner]
}

proc bench_lobes {output} {
    if {![regexp -line {^# lobes (\S+) and (\S+) mV$} $output -> q1 q0]} {
        error "the bench printed no lobes"
    }
    return [list $q1 $q0]
}

case lobes_parsed {lobes are read from the bench, and a bench without them fails} -body {
    list [bench_lobes "snm_mv = 1\n# lobes 612.5 and 610.25 mV\n"] [catch {bench_lobes "snm_mv = 1\n"}]
} -result {{612.5 610.25} 1}

proc lobes_against_sweep {cell modes} {
    set sweep [sweep_figures $cell {tt 27}]
    set result {}
    foreach mode $modes {
        set output [run_bench dc_margin ${cell}_unit $mode]
        lassign [bench_lobes $output] q1 q0
        set expected [dict get $sweep $mode]
        puts "$cell $mode at tt 27 C: sweep $expected mV, extraction lobes $q1 and $q0 mV"
        lappend result [within_percent $q1 $expected 5] [within_percent $q0 $expected 5]
    }
    return $result
}

case sweep_against_extraction {hold and half-select lobes of the extraction within 5 % of the sweep at tt 27 C} -body {
    lobes_against_sweep sram11t {hold halfselect}
} -result {1 1 1 1}

case peer_sweep_against_extraction {hold and read lobes of the 6T extraction within 5 % of the sweep at tt 27 C} -body {
    lobes_against_sweep sram6t {hold read}
} -result {1 1 1 1}

# WRITE DELAY AGAINST A SECOND TRANSIENT
# A deck of its own drives both writes at WL = VDD with the columns switched
# first, writes the waveforms out, and the delay from WL at 50 % to the
# rising storage node at 50 % is read from them here, worse of the two.
proc rising_crossing {points level} {
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t1 v1
        lassign $right t2 v2
        if {$v1 < $level && $v2 >= $level} {
            return [expr {$t1 + ($level - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
        }
    }
    error "no rising crossing of $level V"
}

proc second_write_delay {} {
    set dir [file join $::work delay]
    file mkdir $dir
    set netlist [file join $::repo build extracted sram11t_unit.spice]
    write_text [file join $dir delay.sp] "* write delay at WL = VDD, second deck
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist
.temp 27
vvdd vdd 0 1.8
vrbl rbl 0 1.8
vrwl rwl 0 0
vwl wl 0 pulse(0 1.8 0.4n 50p 50p 0.95n 1)
vhigh high 0 1.8
vfall fall 0 pwl(0 1.8 0.1n 1.8 0.15n 0)
x_one high fall rbl fall high wl rwl vdd 0 sram11t_unit
x_zero fall high rbl high fall wl rwl vdd 0 sram11t_unit
.ic v(x_one.q)=0 v(x_one.nq)=1.8 v(x_zero.q)=1.8 v(x_zero.nq)=0
.control
set num_threads=1
tran 1p 2n 0 2p
wrdata [file join $dir wl.txt] v(wl)
wrdata [file join $dir q_one.txt] v(x_one.q)
wrdata [file join $dir nq_zero.txt] v(x_zero.nq)
.endc
.end
"
    exec ngspice -b [file join $dir delay.sp] > [file join $dir delay.log] 2>@1
    set wl [rising_crossing [read_points [file join $dir wl.txt]] 0.9]
    set one [expr {[rising_crossing [read_points [file join $dir q_one.txt]] 0.9] - $wl}]
    set zero [expr {[rising_crossing [read_points [file join $dir nq_zero.txt]] 0.9] - $wl}]
    return [expr {1e12 * max($one, $zero)}]
}

case rising_crossing_edges {a rising crossing is interpolated, and a falling-only curve fails} -body {
    list [format %.3f [rising_crossing {{0 0} {1 1} {2 2}} 1.5]] [catch {rising_crossing {{0 2} {1 1} {2 0}} 1}]
} -result {1.500 1}

case write_delay_against_second_deck {the write bench's delay lies within 5 % of a second transient at tt 27 C} -body {
    set figures [parse_values [run_bench write sram11t_unit] {wm_mv delay_ps butterfly_mv xcheck_ratio}]
    set second [second_write_delay]
    puts "write delay at tt 27 C: bench [dict get $figures delay_ps] ps, second deck [format %.1f $second] ps"
    within_percent [dict get $figures delay_ps] $second 5
} -result 1

# ONE CELL A SAMPLE
proc draw_text {values} {
    set text ""
    dict for {device value} $values {
        append text "@m.x1.$device\[delvto\] = $value\n"
    }
    return $text
}

case draws_parsed {printed draws are read by device, and other lines are passed over} -body {
    parse_draws "Circuit: x\n@m.x1.x0.msky130_fd_pr__nfet_01v8\[delvto\] = -6.35318554849e-02\nv(q) = 1\n@m.x1.x3.msky130_fd_pr__pfet_01v8\[delvto\] = 1.2e-02\n"
} -result {x0.msky130_fd_pr__nfet_01v8 -6.35318554849e-02 x3.msky130_fd_pr__pfet_01v8 1.2e-02}

case draws_garbled {no draw, a garbled draw, a non-number and a device printed twice all fail} -body {
    list [catch {parse_draws "v(q) = 1\n"}] \
        [catch {parse_draws "@m.x1.x0.msky130_fd_pr__nfet_01v8\[delvto\] =\n"}] \
        [catch {parse_draws "@m.x1.x0.msky130_fd_pr__nfet_01v8\[delvto\] = nan\n"}] \
        [catch {parse_draws "@m.x1.x0.m\[delvto\] = 1e-3\n@m.x1.x0.m\[delvto\] = 1e-3\n"}] \
        [catch {parse_draws "@m.x1.x0.m\[delvto\] 1e-3\n"}]
} -result {1 1 1 1 1}

case draws_tolerance {draws 0.9e-6 apart (relative) are one cell, 1.1e-6 apart are not, in both orders} -body {
    set first {x0.m 0.0400000 x1.m -0.0200000}
    list [catch {compare_draws $first {x0.m 0.040000036 x1.m -0.0200000}}] \
        [catch {compare_draws {x0.m 0.040000036 x1.m -0.0200000} $first}] \
        [catch {compare_draws $first {x0.m 0.040000044 x1.m -0.0200000}}] \
        [catch {compare_draws {x0.m 0.040000044 x1.m -0.0200000} $first}] \
        [catch {compare_draws $first {x0.m 0.04 x1.m -0.020000022}}]
} -result {0 0 1 1 1}

case draws_devices {a deck whose devices differ from the first deck's fails} -body {
    list [catch {compare_draws {x0.m 0.04 x1.m 0.02} {x0.m 0.04}}] [catch {compare_draws {x0.m 0.04} {x0.m 0.04 x1.m 0.02}}] \
        [catch {compare_draws {x0.m 0.04} {x9.m 0.04}}]
} -result {1 1 1}

case mismatch_switch {the header's last MC_MM_SWITCH decides, none draws nothing, and a garbled one fails} -body {
    list [mismatch_drawn ".param MC_MM_SWITCH=1\n.option seed=3\n"] [mismatch_drawn ".param mc_mm_switch = 0\n"] \
        [mismatch_drawn ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"] [mismatch_drawn ".lib x tt\n"] \
        [catch {mismatch_drawn ".param MC_MM_SWITCH=on\n"}]
} -result {1 0 0 0 1}

case draw_prints_devices {every kit device of the probe is printed as a device of x1} -body {
    set probe [dict get [probe_netlist [read_text [file join $cases probe_unit.spice]] sram11t_unit sram11t_probe] text]
    set prints [split [string trim [draw_prints $probe sram11t_probe]] \n]
    list [lindex $prints 0] [llength $prints] [lindex $prints 1] [catch {draw_prints $probe sram6t_probe}]
} -result {{set numdgt=12} 13 {print @m.x1.x0.msky130_fd_pr__pfet_01v8[delvto]} 1}

# The read and the write bench in mismatch sample 36 at tt 125 C, with
# signoff's header of that sample and its ngspice settings. Every deck that
# a bench wrote must have drawn the same cell.
proc sample_header {dir} {
    set header [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [read_text [file join $::cases header_tt_125_sample_36.spice]]]
    write_text [file join $dir header.spice] $header
    write_text [file join $dir .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]\n
}

proc run_sample {bench args} {
    set dir [file join $::work sample_$bench]
    file delete -force $dir
    file mkdir $dir
    sample_header $dir
    set environment [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[extracted sram11t_unit] SIGNOFF_VDD=1.8 SIGNOFF_TEMP=125 SIGNOFF_CORNER=tt_125 \
        SIGNOFF_SEED=36 SIGNOFF_WRITE_PULSE=1e-9]
    set output [exec env {*}$environment tclsh [file join $::repo benches $bench.tcl] sram11t_unit {*}$args]
    return [list $dir $output]
}

# Draws of every deck's log in a folder, against the first deck's
proc folder_draws {dir} {
    set decks [lsort [glob -directory $dir *.sp]]
    set first ""
    set spread 0.0
    foreach deck $decks {
        set draws [parse_draws [read_text [file rootname $deck].log]]
        if {$first eq ""} {
            set first $draws
            continue
        }
        compare_draws $first $draws
        dict for {device value} $first {
            set spread [expr {max($spread, abs($value - [dict get $draws $device]))}]
        }
    }
    set distinct [llength [lsort -unique -real [dict values $first]]]
    return [list [llength $decks] $distinct $spread]
}

case sample_one_cell {every deck of a read and of a write sample draws the same cell, and mismatch acts} -body {
    set result {}
    foreach {bench arguments names} {dc_margin read {snm_mv xcheck_ratio} write {} {wm_mv delay_ps uncut_butterfly_mv xcheck_ratio}} {
        lassign [run_sample $bench {*}$arguments] dir output
        puts "$bench sample 36 at tt 125 C:\n$output"
        lassign [folder_draws $dir] decks distinct spread
        set values [parse_values $output $names]
        set ratio [dict get $values xcheck_ratio]
        lappend result $decks [expr {$distinct > 6}] [expr {$spread == 0.0}] [expr {$ratio >= 0.9 && $ratio <= 1.11}] \
            [lsort [lmap line [split $output \n] {if {[regexp {^(\w+) = } $line -> name]} {set name} else continue}]]
    }
    return $result
} -result {6 1 1 1 {snm_mv xcheck_ratio} 10 1 1 1 {delay_ps uncut_butterfly_mv wm_mv xcheck_ratio}}

# Two copies of the probe in one deck of the same sample are two cells, so
# the comparison above can fail.
case sample_two_copies {two copies in one deck draw different cells} -body {
    set dir [file join $::work sample_copies]
    file delete -force $dir
    file mkdir $dir
    sample_header $dir
    set probe [probe_netlist [read_text [extracted sram11t_unit]] sram11t_unit sram11t_probe]
    write_text [file join $dir probe.spice] [dict get $probe text]
    set prints [draw_prints [dict get $probe text] sram11t_probe]
    write_text [file join $dir copies.sp] "* two copies
.include header.spice
.include probe.spice
vvdd vdd 0 1.8
x1 vdd vdd vdd vdd vdd 0 0 vdd 0 q1 nq1 q1 nq1 sram11t_probe
x2 vdd vdd vdd vdd vdd 0 0 vdd 0 q2 nq2 q2 nq2 sram11t_probe
.control
${prints}[string map {.x1. .x2.} [join [lrange [split $prints \n] 1 end] \n]].endc
.end
"
    set here [pwd]
    cd $dir
    catch {exec ngspice -b copies.sp 2>@1} output
    cd $here
    set second [parse_draws [string map {@m.x2. @m.x1.} [join [lsearch -all -inline [split $output \n] {@m.x2.*}] \n]]]
    set first [parse_draws [join [lsearch -all -inline [split $output \n] {@m.x1.*}] \n]]
    list [dict size $first] [catch {compare_draws $first $second}]
} -result {11 1}

finish
