# CELLS
# name type gate drain source body
dict set cells sram11t devices {
    PM1 pfet NQ  Q   VDD VDD
    PM2 pfet Q   NQ  VDD VDD
    NM1 nfet NQ  Q   F1  VSS
    NM2 nfet Q   NQ  F2  VSS
    NM3 nfet LW  F1  VSS VSS
    NM4 nfet RW  F2  VSS VSS
    NA1 nfet WL  BL  Q   VSS
    NA2 nfet WL  NBL NQ  VSS
    NM5 nfet RWL RBL R1  VSS
    NM6 nfet RWL R1  R2  VSS
    NM7 nfet NQ  R2  VSS VSS
}
dict set cells sram11t ports {BL NBL RBL LW RW WL RWL VDD VSS}
dict set cells sram11t floorplan floorplan
# edge dummies: gate nets tied off, ports
dict set cells sram11t dummies {
    sram_dummy_row {ties {WL VSS RWL VSS} ports {BL NBL RBL LW RW VDD VSS}}
    sram_dummy_col {ties {WL VSS RWL VSS} ports {BL NBL RBL LW RW WL RWL VDD VSS}}
}

dict set cells sram6t devices {
    PU1 pfet NQ  Q   VDD VDD
    PU2 pfet Q   NQ  VDD VDD
    PD1 nfet NQ  Q   VSS VSS
    PD2 nfet Q   NQ  VSS VSS
    PG1 nfet WL  BL  Q   VSS
    PG2 nfet WL  NBL NQ  VSS
}
dict set cells sram6t ports {BL NBL WL VDD VSS}
dict set cells sram6t floorplan floorplan_6t
dict set cells sram6t dummies {}

set kits {sky130A}

# RULES
set supply 1.8                  ;# V
set processes {tt ss ff sf fs}
set temperatures {-40 125}
set typical {tt 27}
set read_time 1.5               ;# ns, half of the 3 ns row
set grid 5                      ;# nm
set sweep_step 0.005            ;# V
set ramp_time 1e-9              ;# s
set step_limit 8
set tolerance 0.01
set jobs_max 4

# SWEEP
# Targets at the worst corner, above the specification's limits.
set targets {hold 500 halfselect 200 write 400 leakage 50}
set stack_widths {420 500 550 600 650 700 750 800 850 900 1000 1100 1260}  ;# nm, NM1 to NM4
set stack_length 150                                                        ;# nm
set access_widths {420 485}                                                 ;# nm, NA1 NA2
set first_sizes {420 935 485}   ;# stack W and L, access W of the first release

# PEER SWEEP
# The 6T peer is a conventional cell with minimum pull-ups and no targets of
# its own. It keeps the pull-down and access sizes with the greatest lesser
# of worst read SNM and worst write margin.
set peer_pulldown_widths {420 500 600 700 800 900 1000 1100 1260 1400 1500 1600 1700 1800 2000}  ;# nm, PD1 PD2
set peer_access_widths {420 500 600}    ;# nm, PG1 PG2
set peer_length 150                     ;# nm

proc fail {message} {
    throw SIZING $message
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc check_cell {cell} {
    if {![dict exists $::cells $cell]} {
        fail "unknown cell '$cell' (supported: [join [dict keys $::cells] {, }])"
    }
}

proc cell_devices {cell} {
    check_cell $cell
    return [dict get $::cells $cell devices]
}

# UNITS
# Sizes are held as integer nm.
proc format_um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    regsub {0$} $text {} text
    return $text
}

proc grid_up {nm} {
    global grid
    return [expr {int(ceil($nm / double($grid) - 1e-9)) * $grid}]
}

proc parse_um {text what} {
    global grid
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]} {
        fail "$what '$text' is not a number"
    }
    set nm [expr {$text * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % $grid != 0} {
        fail "$what $text um is off the $grid nm grid"
    }
    return $rounded
}

# The specification's eleven corners: tt at 27 C and every process at both
# temperature extremes.
proc corners {} {
    set result [list $::typical]
    foreach process $::processes {
        foreach temperature $::temperatures {
            lappend result [list $process $temperature]
        }
    }
    return $result
}

proc corner_label {corner} {
    lassign $corner process temperature
    return "$process ${temperature}C"
}

# KIT
proc kit_files {kit} {
    global kits env
    if {$kit ni $kits} {
        fail "unknown kit '$kit' (supported: [join $kits {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set base [file join $env(PDK_ROOT) $kit libs.tech combined]
    return [dict create \
        library [file join $base sky130.lib.spice] \
        models [file join $base continuous models_fet.spice]]
}

proc require_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what not found: $path"
    }
}

# Bins come from the .model cards of each kit subcircuit, in metres.
proc read_bins {path} {
    require_file $path "model file"
    set text [read_file $path]
    set bins {}
    foreach type {nfet pfet} {
        set subckt sky130_fd_pr__${type}_01v8
        if {![regexp -indices -lineanchor "^\\.subckt\\s+$subckt\\s" $text start]
            || ![regexp -indices -lineanchor -start [lindex $start 0] \
                     "^\\.ends\\s+$subckt\\s*$" $text finish]} {
            fail "$path has no subcircuit $subckt"
        }
        set body [string range $text [lindex $start 0] [lindex $finish 0]]
        regsub -all {\n\+} $body { } body
        set list {}
        foreach line [split $body \n] {
            if {![regexp {^\.model\s} $line]} {
                continue
            }
            set limits {}
            foreach {- key value} [regexp -all -inline {(?:^|\s)(lmin|lmax|wmin|wmax)\s*=\s*(\S+)} $line] {
                if {![string is double -strict $value]} {
                    fail "$path: $key '$value' is not a number"
                }
                dict set limits $key [expr {round($value * 1e9)}]
            }
            if {[dict size $limits] == 4} {
                lappend list [dict get $limits lmin] [dict get $limits lmax] \
                    [dict get $limits wmin] [dict get $limits wmax]
            }
        }
        if {![llength $list]} {
            fail "$path: no model bins in $subckt"
        }
        dict set bins $type $list
    }
    return $bins
}

proc model_minimum {bins type} {
    set width Inf
    set length Inf
    foreach {lmin lmax wmin wmax} [dict get $bins $type] {
        set width [expr {min($width, $wmin)}]
        set length [expr {min($length, $lmin)}]
    }
    return [list $width $length]
}

proc check_size {name type width length bins} {
    lassign [model_minimum $bins $type] wmin lmin
    if {$width < $wmin} {
        fail "$name W [format_um $width] um is below the model minimum [format_um $wmin] um"
    }
    if {$length < $lmin} {
        fail "$name L [format_um $length] um is below the model minimum [format_um $lmin] um"
    }
    if {$width % $::grid || $length % $::grid} {
        fail "$name W [format_um $width] L [format_um $length] um is off the $::grid nm grid"
    }
    foreach {lmin lmax wmin wmax} [dict get $bins $type] {
        if {$length >= $lmin && $length <= $lmax && $width >= $wmin && $width <= $wmax} {
            return
        }
    }
    fail "$name W [format_um $width] L [format_um $length] um falls in no bin of sky130_fd_pr__${type}_01v8"
}

proc check_sizes {sizes bins {cell sram11t}} {
    foreach {name type gate drain source body} [cell_devices $cell] {
        check_size $name $type {*}[dict get $sizes $name] $bins
    }
}

# SIZES FILE
# Line numbers and trimmed lines of a text, blank lines and # comments left
# out
proc data_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

proc parse_sizes {text origin {cell sram11t}} {
    set types {}
    foreach {name type gate drain source body} [cell_devices $cell] {
        dict set types $name $type
    }
    set sizes {}
    foreach {number line} [data_lines $text] {
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> name width length]} {
            fail "$origin line $number not understood: $line"
        }
        if {![dict exists $types $name]} {
            fail "$origin line $number: unknown device $name"
        }
        if {[dict exists $sizes $name]} {
            fail "$origin line $number: $name given twice"
        }
        dict set sizes $name [list [parse_um $width "$name W"] [parse_um $length "$name L"]]
    }
    set ordered {}
    dict for {name type} $types {
        if {![dict exists $sizes $name]} {
            fail "$origin has no line for $name"
        }
        dict set ordered $name [dict get $sizes $name]
    }
    return $ordered
}

proc sizes_text {sizes comments} {
    set lines [list "# generated by sizing/size_cell.tcl, do not edit"]
    foreach comment $comments {
        lappend lines "# $comment"
    }
    dict for {name size} $sizes {
        lassign $size width length
        lappend lines "$name [format_um $width] [format_um $length]"
    }
    return [join $lines \n]\n
}

# CELL SIZE
# The drawn width and height of a cell come from its floorplan in the layout
# scripts, which needs no Magic to run.
proc cell_size {sizes {cell sram11t}} {
    global cell_floorplan
    if {![info exists cell_floorplan]} {
        set path [file join $::repo cells layout.tcl]
        require_file $path "layout script"
        set cell_floorplan [interp create]
        if {[catch {$cell_floorplan eval [list source $path]} message]} {
            fail "$path: $message"
        }
    }
    set um {}
    dict for {name size} $sizes {
        lassign $size width length
        dict set um $name [list [expr {$width / 1000.0}] [expr {$length / 1000.0}]]
    }
    set command [dict get $::cells $cell floorplan]
    if {[catch {$cell_floorplan eval [list $command $um]} plan]} {
        fail "$command: $plan"
    }
    return [list [dict get $plan width] [dict get $plan height]]
}
