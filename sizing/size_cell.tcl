#!/usr/bin/env tclsh

set repo [file dirname [file dirname [file normalize [info script]]]]

source [file join $repo sizing cells.tcl]
source [file join $repo sizing decks.tcl]
source [file join $repo sizing jobs.tcl]
source [file join $repo sizing results.tcl]
source [file join $repo sizing read_stack.tcl]
source [file join $repo sizing sweep.tcl]
source [file join $repo sizing derive.tcl]
source [file join $repo sizing netlists.tcl]

# MAIN
proc parse_options {arguments} {
    set options [dict create netlist 0 cell "" out "" sizes "" sweep "" ngspice "" jobs $::jobs_max \
        kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist {dict set options netlist 1}
            -cell - -kit - -out - -sizes - -sweep - -ngspice - -jobs {
                if {![llength $arguments]} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 1 end] $value
            }
            default {
                fail "unknown option '$option' (use -netlist, -cell NAME, -kit NAME, -out DIR, -sizes FILE, -sweep FILE, -ngspice CMD, -jobs N)"
            }
        }
    }
    if {[dict get $options cell] ne ""} {
        check_cell [dict get $options cell]
    }
    if {[dict get $options sizes] ne "" && ![dict get $options netlist]} {
        fail "-sizes is read only with -netlist"
    }
    if {[dict get $options sweep] ne "" && [dict get $options netlist]} {
        fail "-sweep is read only without -netlist"
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        fail "-jobs '[dict get $options jobs]' is not a positive whole number"
    }

    # The benches run the ngspice on PATH, so -ngspice reaches only the read
    # stack decks of sram11t.
    if {[dict get $options ngspice] ne "" && ([dict get $options netlist] || [selected_cell $options] ne "sram11t")} {
        fail "-ngspice applies only to the sweep of sram11t"
    }
    if {[dict get $options ngspice] eq ""} {
        dict set options ngspice ngspice
    }
    return $options
}

# The sweep runs on -cell, sram11t by default. -netlist writes the netlists
# of -cell, of the cell of -sizes (sram11t unless -cell says otherwise), or
# of every cell.
proc selected_cell {options} {
    return [expr {[dict get $options cell] eq "" ? "sram11t" : [dict get $options cell]}]
}

proc netlist_cells {options} {
    if {[dict get $options cell] eq "" && [dict get $options sizes] eq ""} {
        return [dict keys $::cells]
    }
    return [list [selected_cell $options]]
}

proc output_paths {out cell} {
    global repo
    set tables $out
    set netlists $out
    if {$out eq ""} {
        set tables [file join $repo sizing]
        set netlists [file join $repo cells]
    }
    set paths [dict create \
        sizes [file join $tables $cell.sizes] \
        sweep [file join $tables $cell.sweep] \
        cell [file join $netlists ${cell}_cell.spice] \
        unit [file join $netlists ${cell}_unit.spice] \
        dummies {}]
    foreach dummy [dict keys [dict get $::cells $cell dummies]] {
        dict set paths dummies $dummy [file join $netlists $dummy.spice]
    }
    return $paths
}

proc run {arguments} {
    global minimum
    set options [parse_options $arguments]
    set ::jobs_max [dict get $options jobs]
    set files [kit_files [dict get $options kit]]
    set bins [read_bins [dict get $files models]]
    foreach type {nfet pfet} {
        lassign [model_minimum $bins $type] minimum($type,width) minimum($type,length)
    }

    if {[dict get $options netlist]} {
        set outputs {}
        foreach cell [netlist_cells $options] {
            set source [dict get $options sizes]
            if {$source eq ""} {
                set source [file join $::repo sizing $cell.sizes]
            }
            require_file $source "sizes file"
            set sizes [parse_sizes [read_file $source] $source $cell]
            check_sizes $sizes $bins $cell
            set outputs [dict merge $outputs \
                [netlists [output_paths [dict get $options out] $cell] $cell $sizes [repo_label $source]]]
        }
        write_outputs $outputs
        return
    }

    # A recorded sweep is read instead of run when -sweep names one.
    set cell [selected_cell $options]
    set paths [output_paths [dict get $options out] $cell]
    set records {}
    if {[dict get $options sweep] ne ""} {
        require_file [dict get $options sweep] "sweep table"
        set records [parse_sweep [read_file [dict get $options sweep]] [dict get $options sweep] $cell]
    }
    foreach candidate [candidates $cell] {
        check_sizes [candidate_sizes $candidate $cell] $bins $cell
    }
    require_file [dict get $files library] "model library"
    if {$cell eq "sram11t"} {
        set inputs [read_inputs [file join $::repo sizing inputs.tcl]]
    }
    set ::library [dict get $files library]
    set ::ngspice [dict get $options ngspice]
    set ::workdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       size_cell.[pid].[clock clicks]]
    file mkdir $::workdir
    try {
        if {$cell eq "sram11t"} {
            set result [derive $inputs $records]
        } else {
            set result [derive_peer $records]
        }
    } finally {
        file delete -force $::workdir
    }
    set sizes [dict get $result sizes]
    check_sizes $sizes $bins $cell
    set outputs [dict create \
        [dict get $paths sizes] [sizes_text $sizes [dict get $result comments]] \
        [dict get $paths sweep] [sweep_text [dict get $result records] $cell]]
    write_outputs [dict merge $outputs [netlists $paths $cell $sizes [repo_label [dict get $paths sizes]]]]
    if {$cell eq "sram11t"} {
        puts [join [summary_lines [dict get $result records]] \n]
        puts ""
        print_table [dict get $result table]
    } else {
        puts [join [peer_summary_lines [dict get $result records]] \n]
        puts ""
        puts [join [dict get $result choice] \n]
        puts ""
        print_peer_table [dict get $result table]
    }
}

proc main {arguments} {
    if {[catch {run $arguments} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "SIZING"} {
            puts stderr "size_cell: $message"
        } else {
            puts stderr "size_cell: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $::argv
}
