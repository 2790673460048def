# RESULTS
# ngspice prints "name = ( v0 v1 ... )" for a vector and "name = v" for a single value.
proc parse_vectors {output} {
    set vectors {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = \(\s*(.*?)\s*\)\s*$} $line -> name values]
            || [regexp {^(\w+) = (\S+)\s*$} $line -> name values]} {
            dict set vectors $name [regexp -all -inline {\S+} $values]
        }
    }
    return $vectors
}

proc numbers {values what} {
    set result {}
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$what: '$value' is not a number"
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

proc parse_deck {key output} {
    set vectors [parse_vectors $output]
    set result {}
    foreach {name bias sweep} [probes] {
        lassign $sweep source start stop
        set count [sweep_points $start $stop]
        foreach suffix {x i} {
            set vector ${name}_$suffix
            if {![dict exists $vectors $vector]} {
                fail "ngspice gave no $vector in deck $key"
            }
            set values [numbers [dict get $vectors $vector] "$vector in deck $key"]
            if {[llength $values] != $count} {
                fail "ngspice gave [llength $values] points of $vector in deck $key, expected $count"
            }
            dict set result $name $suffix $values
        }
        set voltages [dict get $result $name x]
        if {abs([lindex $voltages 0] - $start) > 1e-6 || abs([lindex $voltages end] - $stop) > 1e-6} {
            fail "ngspice swept ${name}_x over the wrong range in deck $key"
        }
    }
    if {![dict exists $vectors drain_capacitance]} {
        fail "ngspice gave no drain_capacitance in deck $key"
    }
    set values [numbers [dict get $vectors drain_capacitance] "drain_capacitance in deck $key"]
    if {[llength $values] != 1 || [lindex $values 0] <= 0} {
        fail "ngspice gave an unusable drain_capacitance in deck $key"
    }
    dict set result drain [expr {[lindex $values 0] * 1e15}]
    return $result
}
