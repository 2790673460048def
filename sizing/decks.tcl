# DECKS
# name, bias {source volts ...}, sweep {source start stop}
proc probes {} {
    global supply
    set half [expr {$supply / 2}]
    return [list read [list vd $supply vg $supply vs 0 vb 0] [list vd $half $supply]]
}

proc volts {value} {
    return [format %.6g $value]
}

proc sweep_points {start stop} {
    return [expr {round(($stop - $start) / $::sweep_step) + 1}]
}

proc deck_text {width length corner library} {
    global supply ramp_time sweep_step
    lassign $corner process temperature
    set w [format_um $width]
    set l [format_um $length]
    set area [format %.5g [expr {$width / 1000.0 * 0.29}]]
    set perimeter [format %.5g [expr {2 * $width / 1000.0 + 0.58}]]
    set lines [list \
        "* nfet w=$w l=$l [corner_label $corner]" \
        ".lib $library $process" \
        ".temp $temperature" \
        "vd d 0 0" "vg g 0 0" "vs s 0 0" "vb b 0 0" \
        "xdevice d g s b sky130_fd_pr__nfet_01v8 w=$w l=$l ad=$area pd=$perimeter as=$area ps=$perimeter" \
        ".control" \
        "set num_threads=1" \
        "set width=100000" \
        "set nobreak"]
    foreach {name bias sweep} [probes] {
        foreach {source value} $bias {
            lappend lines "alter $source dc=[volts $value]"
        }
        lassign $sweep source start stop
        lappend lines \
            "dc $source [volts $start] [volts $stop] $sweep_step" \
            "let ${name}_x = v([string range $source 1 end])" \
            "let ${name}_i = -i(vd)" \
            "print line ${name}_x ${name}_i"
    }

    # DRAIN CAPACITANCE
    # Gate off, drain ramped over the RBL swing, charge over voltage.
    set half [expr {$supply / 2}]
    lappend lines \
        "alter vd dc=[volts $half]" "alter vg dc=0" "alter vs dc=0" "alter vb dc=0" \
        "alter @vd\[pwl\] = \[ 0 [volts $half] $ramp_time [volts $supply] \]" \
        "tran [expr {$ramp_time / 1000}] $ramp_time" \
        "let drain_q = integ(-i(vd))" \
        "let drain_capacitance = drain_q\[length(drain_q)-1\] / [volts [expr {$supply - $half}]]" \
        "print line drain_capacitance"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}
