# MEASUREMENTS
# Every deck holds one nfet at one corner. Results are kept for the whole run.
proc deck_key {width length corner} {
    lassign $corner process temperature
    return [string map {- m} "nfet_${width}_${length}_${process}_$temperature"]
}

proc measure {width length corners} {
    global measured
    set decks {}
    foreach corner $corners {
        set key [deck_key $width $length $corner]
        if {![info exists measured($key)]} {
            dict set decks $key [deck_text $width $length $corner $::library]
        }
    }
    dict for {key output} [run_decks $decks] {
        set measured($key) [parse_deck $key $output]
    }
    set result {}
    foreach corner $corners {
        dict set result $corner $measured([deck_key $width $length $corner])
    }
    return $result
}

# READ STACK
# The stack current is taken as a third of one device's current. A short-channel
# stack loses less than that, so the time comes out long, on the safe side.
proc discharge_integral {read} {
    set voltages [dict get $read x]
    set currents [dict get $read i]
    set total 0.0
    for {set k 0} {$k < [llength $voltages] - 1} {incr k} {
        set low [lindex $currents $k]
        set high [lindex $currents $k+1]
        if {$low <= 0 || $high <= 0} {
            fail "non-positive read current from ngspice"
        }
        set total [expr {$total + ([lindex $voltages $k+1] - [lindex $voltages $k]) * (3 / $low + 3 / $high) / 2}]
    }
    return $total
}

# The column was measured with the read stack at rbl_width, so at another width
# only the NM5 drains on RBL change: C(W') = C + drains x (drain(W') - drain(W)).
proc rbl_capacitance {inputs corner drain measured_drain} {
    set measured [dict get $inputs rbl_capacitance $corner]
    set drains [dict get $inputs rbl_drains]
    if {$measured <= $drains * $measured_drain} {
        fail [format "measured RBL capacitance %.2f fF at %s is no more than its %d NM5 drains at %s um (%.2f fF)" \
                  $measured [corner_label $corner] $drains [format_um [dict get $inputs rbl_width]] \
                  [expr {$drains * $measured_drain}]]
    }
    return [expr {$measured + $drains * ($drain - $measured_drain)}]
}

proc worst_corner {values mode} {
    set worst {}
    dict for {corner value} $values {
        if {$worst eq ""
            || ($mode eq "lowest" && $value < [lindex $worst 1])
            || ($mode eq "highest" && $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# ITERATION
# A step measures at one size and proposes the next. Currents do not scale exactly with
# size, so the proposal is measured again until it moves by less than the tolerance.
proc iterate {label start step one_sided} {
    set size $start
    set tried {}
    for {set count 1} {$count <= $::step_limit} {incr count} {
        set result [{*}$step $size]
        set next [dict get $result next]
        lappend tried [format_um $size]
        set change [expr {abs($next - $size) / double($size)}]
        if {$next == $size || ($change < $::tolerance && !($one_sided && $next > $size))} {
            return [dict replace $result size $size steps $count]
        }
        set size $next
    }
    fail "$label did not settle within $::step_limit steps (tried [join $tried {, }] um)"
}

# The time at another width W' follows from the measured one, taking current and drain
# charge as proportional to width: t(W') = fixed * J * W / W' + drains * drain * J.
proc read_step {inputs size} {
    global minimum read_time
    set drains [dict get $inputs rbl_drains]
    set reference [measure [dict get $inputs rbl_width] $minimum(nfet,length) [corners]]
    set times {}
    set details {}
    dict for {corner probes} [measure $size $minimum(nfet,length) [corners]] {
        set drain [dict get $probes drain]
        set capacitance [rbl_capacitance $inputs $corner $drain [dict get $reference $corner drain]]
        set integral [discharge_integral [dict get $probes read]]
        dict set times $corner [expr {$capacitance * $integral * 1e-6}]
        dict set details $corner [list $capacitance $drain $integral]
    }
    lassign [worst_corner $times highest] corner time
    lassign [dict get $details $corner] capacitance drain integral
    set own [expr {$drains * $drain * $integral * 1e-6}]
    if {$own >= $read_time} {
        fail "read stack cannot reach $read_time ns: its own drain load takes [format %.3f $own] ns at [corner_label $corner]"
    }
    set fixed [expr {($capacitance - $drains * $drain) * $integral * 1e-6}]
    set next [expr {max($minimum(nfet,width), [grid_up [expr {$size * $fixed / ($read_time - $own)}]])}]
    return [dict create value $time corner $corner next $next capacitance $capacitance drain $drain \
                measured_drain [dict get $reference $corner drain]]
}

proc with_read {sizes width} {
    foreach name {NM5 NM6 NM7} {
        dict set sizes $name [list $width $::minimum(nfet,length)]
    }
    return $sizes
}
