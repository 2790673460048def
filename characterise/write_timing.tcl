set repo [file dirname [file dirname [file normalize [info script]]]]

# Figure rows of write_timing and their column headings
set figures {
    write_rearm    {Re-arm}
    write_d_setup  {D setup}
    write_d_hold   {D hold}
    write_wl_setup {WL setup}
    write_wl_hold  {WL hold}
}

proc fail {message} {
    puts stderr "write_timing.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LIMITS FILE
# Corner names in the order of their [[corner]] tables
proc limits_corners {path} {
    set corners {}
    set in_corner 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
        } elseif {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
        }
    }
    if {![llength $corners]} {
        error "$path names no corner"
    }
    return $corners
}

# VALUES
# One CSV line as a list of fields. Quoted fields may hold commas and
# doubled quotes, as signoff writes them for sample rows.
proc csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(.*)$} $rest -> field rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(.*)$} $rest -> field rest]} {
            lappend fields $field
        }
        if {$rest eq ""} {
            return $fields
        }
        if {[string index $rest 0] ne ","} {
            error "bad field"
        }
        set rest [string range $rest 1 end]
    }
}

# write_timing's figures from a spec/values.csv: row -> corner -> value.
# Rows of other benches are parsed and passed over.
proc read_values {path corners} {
    global figures
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: line 1 is not the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "$path: cannot parse line $number: $line"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $figures $row]} continue
        if {$where ni $corners} {
            error "$path: line $number: $row at '$where', which is not a corner of the limits file"
        }
        if {[dict exists $values $row $where]} {
            error "$path: line $number: second $row figure at $where"
        }
        if {$value eq ""} {
            error "$path: line $number: $row has no figure at $where"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: line $number: $row at $where is '$value', not a number"
        }
        if {$unit ne "ps"} {
            error "$path: line $number: $row at $where is in '$unit', not ps"
        }
        dict set values $row $where $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    foreach row [dict keys $figures] {
        foreach corner $corners {
            if {![dict exists $values $row $corner]} {
                error "$path: no $row figure at $corner"
            }
        }
    }
    if {[llength $netlists] != 1} {
        error "$path: the figures come from more than one netlist ([join $netlists {, }])"
    }
    return [list $values [lindex $netlists 0]]
}

# Largest value of a row and every corner that has it
proc worst {values row corners} {
    set largest ""
    set where {}
    foreach corner $corners {
        set value [dict get $values $row $corner]
        if {$largest eq "" || $value > $largest} {
            set largest $value
            set where [list $corner]
        } elseif {$value == $largest} {
            lappend where $corner
        }
    }
    return [list $largest $where]
}

# RUN
# Commit of the work tree, leaving the report itself out of the check for
# changes so that a second run does not call the first run's output a change.
proc describe_commit {output} {
    global repo
    set commit [exec git -C $repo rev-parse --short HEAD]
    set paths [list .]
    set output [file normalize $output]
    if {[string first $repo/ $output] == 0} {
        lappend paths ":(exclude)[string range $output [string length $repo/] end]"
    }
    set changes [exec git -C $repo status --porcelain -- {*}$paths]
    if {$changes ne ""} {
        append commit " plus uncommitted changes"
    }
    return $commit
}

# REPORT
proc report {values netlist corners command commit date} {
    global figures
    set source [expr {$netlist eq "layout" ? "the extracted layout" : "the $netlist netlists"}]
    set text ".. Generated by characterise/write_timing.tcl from make characterise.
   It must not be edited by hand. Run make characterise to renew it.

Write timing at every corner
============================

The write_timing bench drives the write path of a 16 x 16 tile, with one
column and one row loaded by sram11t_unit cells, and searches five figures
against WE rising. The re-arm time is the shortest WE low time after which
the next P is at least 95 % of the first. The D setup and WL setup are the
shortest times from the signal rising to WE rising for which the write
succeeds, and they are negative where the signal may come after WE. The D
hold and WL hold are the shortest times from WE rising to the signal
changing for which the written value stays. Each figure is the passing end
of a six-step bisection, so it lies up to 94 ps (re-arm), 125 ps (holds) or
133 ps (setups) above the exact value. The worst value of every figure is
the largest, which for a setup is the one that needs the signal earliest,
and the last row gives it with its corner.

CI runs the bench at tt_27 only, because every search costs about 35
transients of the loaded tile. The table gives every corner of the limits
file, on $source.

.. list-table:: Write timing by corner (ps)
   :header-rows: 1

   * - Corner
"
    foreach {row heading} $figures {
        append text "     - $heading\n"
    }
    foreach corner $corners {
        append text "   * - $corner\n"
        foreach row [dict keys $figures] {
            append text "     - [dict get $values $row $corner]\n"
        }
    }
    append text "   * - Worst\n"
    foreach row [dict keys $figures] {
        lassign [worst $values $row $corners] value where
        append text "     - $value ([join $where {, }])\n"
    }
    append text "
The figures come from the run at commit $commit on $date,
with this command::

   $command
"
    return $text
}

proc usage {} {
    fail "usage: tclsh characterise/write_timing.tcl -corners LIMITS\n\
       tclsh characterise/write_timing.tcl -limits LIMITS -command COMMAND VALUES_CSV OUTPUT"
}

proc main {arguments} {
    if {[lindex $arguments 0] eq "-corners"} {
        if {[llength $arguments] != 2} usage
        puts [join [limits_corners [lindex $arguments 1]] ,]
        return
    }
    if {[llength $arguments] != 6 || [lindex $arguments 0] ne "-limits" || [lindex $arguments 2] ne "-command"} usage
    lassign $arguments -> limits -> command path output
    set corners [limits_corners $limits]
    lassign [read_values $path $corners] values netlist
    set date [clock format [file mtime $path] -format %Y-%m-%d]
    set text [report $values $netlist $corners $command [describe_commit $output] $date]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $output"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
