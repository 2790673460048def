set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo tests harness.tcl]
source [file join $repo tiles netlist.tcl]
cd $repo

# Cases that fail today. They are run and reported but do not fail the exit code.
set known_misses {}

# HELPERS
# subcircuits of a file: name -> {ports {...} instances {{name nodes cell} ...}}
proc parse_netlist {text} {
    set circuits [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                dict set circuits $current ports [lrange $words 2 end]
                dict set circuits $current instances {}
            }
            .ends {set current ""}
            x* {
                while {[string match *=* [lindex $words end]]} {
                    set words [lrange $words 0 end-1]
                }
                set nodes [lrange $words 1 end-1]
                set cell [lindex $words end]
                dict with circuits $current {
                    lappend instances [list [lindex $words 0] $nodes $cell]
                }
            }
        }
    }
    return $circuits
}

proc tile_circuits {name} {
    global repo
    return [parse_netlist [read_text [file join $repo tiles $name.spice]]]
}

proc run_netlist {args} {
    global repo
    set status [catch {exec tclsh [file join $repo tiles netlist.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# CASES
case committed_netlists_current {the committed tile schematics equal freshly written ones} -body {
    set folder [new_folder]
    lassign [run_netlist -out $folder] status output
    set differ {}
    foreach name [dict keys $tiles] {
        if {[read_text [file join $folder $name.spice]] ne [read_text [file join $repo tiles $name.spice]]} {
            lappend differ $name
        }
    }
    list $status $differ
} -result {0 {}}

case instance_counts {every tile holds its cells, dummies and periphery once each} -body {
    set wrong {}
    dict for {name spec} $tiles {
        set rows [dict get $spec rows]
        set columns [dict get $spec columns]
        set expected [dict create sram11t_cell [expr {$rows * $columns}] \
            sram_dummy_row [expr {2 * ($columns + 2)}] sram_dummy_col [expr {2 * $rows}] \
            sram_wl_gate $rows sram_precharge $columns sram_sense $columns \
            sram_write_driver $columns sram_write_pulse 1]
        set counts [dict create]
        foreach instance [dict get [tile_circuits $name] $name instances] {
            dict incr counts [lindex $instance 2]
        }
        if {[lsort -stride 2 $counts] ne [lsort -stride 2 $expected]} {
            lappend wrong $name $counts
        }
    }
    set wrong
} -result {}

case instance_ports {every instance has as many nodes as its subcircuit has ports} -body {
    set wrong {}
    foreach name [dict keys $tiles] {
        set circuits [tile_circuits $name]
        foreach instance [dict get $circuits $name instances] {
            lassign $instance instance_name nodes cell
            if {![dict exists $circuits $cell]} {
                lappend wrong "$name $instance_name: no $cell"
            } elseif {[llength $nodes] != [llength [dict get $circuits $cell ports]]} {
                lappend wrong "$name $instance_name"
            }
        }
    }
    set wrong
} -result {}

case tile_ports {ports are WL, RWL, D and DOUT by index, then WE PCB VDD VSS, without list braces} -body {
    set circuits [tile_circuits sram11t_tile8]
    set ports [dict get $circuits sram11t_tile8 ports]
    list [join [lrange $ports 0 1]] [lindex $ports 8] [lindex $ports 16] [lindex $ports 24] [lrange $ports end-3 end] \
        [llength $ports] [string first "\{" [read_text [file join $repo tiles sram11t_tile8.spice]]]
} -result {{WL[0] WL[1]} {RWL[0]} {D[0]} {DOUT[0]} {WE PCB VDD VSS} 36 -1}

case no_multiplier {no instance carries m=} -body {
    set found {}
    foreach name [dict keys $tiles] {
        foreach line [split [read_text [file join $repo tiles $name.spice]] \n] {
            if {[regexp -nocase {^x.*\sm\s*=} $line]} {
                lappend found $name
            }
        }
    }
    set found
} -result {}

case dummy_ties {dummy columns sit on VSS column lines, dummy rows on no row line} -body {
    set wrong {}
    set circuits [tile_circuits sram11t_tile16]
    foreach instance [dict get $circuits sram11t_tile16 instances] {
        lassign $instance instance_name nodes cell
        switch -- $cell {
            sram_dummy_col {
                if {[lrange $nodes 0 4] ne {VSS VSS VSS VSS VSS} || [lindex $nodes 5] eq "VSS" || [lindex $nodes 6] eq "VSS"} {
                    lappend wrong $instance_name
                }
            }
            sram_dummy_row {
                if {[lsearch -glob $nodes WLC_*] >= 0 || [lsearch -glob $nodes RWL*] >= 0} {
                    lappend wrong $instance_name
                }
            }
        }
    }
    set wrong
} -result {}

case row_lines_distinct {each row's WLC and RWL reach only that row's cells and dummies} -body {
    set wrong {}
    set circuits [tile_circuits sram11t_tile16]
    foreach instance [dict get $circuits sram11t_tile16 instances] {
        lassign $instance instance_name nodes cell
        if {$cell ni {sram11t_cell sram_dummy_col}} continue
        regexp {_(\d+)(_\d+)?$} $instance_name - row
        if {[lindex $nodes 5] ne "WLC_$row" || [lindex $nodes 6] ne "RWL\[$row\]"} {
            lappend wrong $instance_name
        }
    }
    set wrong
} -result {}

case missing_leaf_fails {a leaf schematic that is missing stops the netlist} -body {
    set folder [new_folder]
    foreach path [glob [file join $repo cells *.spice]] {
        file copy $path $folder
    }
    file delete [file join $folder sram_dummy_col.spice]
    set out [new_folder]
    lassign [run_netlist -out $out -cells $folder] status output
    list $status [string match *sram_dummy_col.spice* $output] [glob -nocomplain -directory $out *.spice]
} -result {1 1 {}}

case garbled_leaf_fails {a leaf schematic without its subcircuit stops the netlist} -body {
    set folder [new_folder]
    foreach path [glob [file join $repo cells *.spice]] {
        file copy $path $folder
    }
    set fh [open [file join $folder sram_sense.spice] w]
    puts $fh "* sram_sense\n.subckt sense RBL DOUT VDD VSS\n.ends"
    close $fh
    set out [new_folder]
    lassign [run_netlist -out $out -cells $folder] status output
    list $status [string match {*does not define sram_sense*} $output]
} -result {1 1}

finish
