# Write margin, delay and write butterfly of a bitcell unit, for each write
# set of the cell in benches/lib.tcl.
# Usage: tclsh benches/write.tcl CELL [margin]
# where margin stops after the first set's bisection, for the sizing sweep.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The 11T cell's library write cuts a footer, and there both butterfly
# methods stop at the sweep window, so its cross-check runs on the uncut
# set, both footers on, which no write driver produces.
set writes {one zero}
set wl_cap 2.5
set bisection_steps 12
set resolution 1e-3
set edge 50e-12
set column_switch 100e-12
set wl_start 300e-12
set settle 4e-9
set coarse_step 0.01               ;# V, noise sweep before the 1 mV one
set jump 0.15                      ;# V, node move in one noise step that ends a state
set fine_steps 4                   ;# coarse steps under the last coarse row, fine sweep
set same_state 0.01                ;# V, fine sweep's first row against the coarse row

# DECISION
# A write is decided from Q at the end of the settling time, strictly past
# VDD/2, so a cell left at VDD/2 counts as not written.
proc written {write q_end vdd} {
    set half [expr {$vdd / 2.0}]
    if {$write eq "one"} {
        return [expr {$q_end > $half}]
    }
    return [expr {$q_end < $half}]
}

proc parse_number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$what '$text' is not a number"
    }
    return $text
}

# Reads the lines "trial N WRITE level V q_end V" and "delay WRITE SECONDS"
# (or "delay WRITE none").
proc parse_trials {text} {
    set trials {}
    set delays [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match trial* $line]} {
            if {![regexp {^trial\s+(\d+)\s+(one|zero)\s+level\s+(\S+)\s+q_end\s+(\S+)$} $line -> number write level q_end]} {
                error "garbled trial line '$line'"
            }
            lappend trials [list $number $write [parse_number $level level] [parse_number $q_end q_end]]
        } elseif {[string match delay* $line]} {
            if {![regexp {^delay\s+(one|zero)\s+(\S+)$} $line -> write value]} {
                error "garbled delay line '$line'"
            }
            if {[dict exists $delays $write]} {
                error "delay of write $write printed twice"
            }
            if {$value ne "none"} {
                parse_number $value "delay of write $write"
            }
            dict set delays $write $value
        }
    }
    return [dict create trials $trials delays $delays]
}

# Lowest WL level that wrote, from every trial of one write. Every level that
# wrote must lie above every level that did not, and the two must close to
# the resolution. No write up to the cap gives the cap.
proc lowest_level {trials write vdd cap resolution} {
    set wrote {}
    set kept {}
    foreach trial $trials {
        lassign $trial number name level q_end
        if {$name ne $write} continue
        if {[written $write $q_end $vdd]} {
            lappend wrote $level
        } else {
            lappend kept $level
        }
    }
    if {[llength $wrote] + [llength $kept] == 0} {
        error "no trial of write $write"
    }
    if {[llength $wrote] == 0} {
        if {[tcl::mathfunc::max {*}$kept] < $cap - $resolution} {
            error "write $write never wrote, but no trial reached the cap of $cap V"
        }
        return [dict create level $cap state capped]
    }
    set lowest [tcl::mathfunc::min {*}$wrote]
    if {[llength $kept] == 0} {
        if {$lowest != 0} {
            error "write $write wrote at every trial, but none was at 0 V"
        }
        return [dict create level 0.0 state at_zero]
    }
    set highest [tcl::mathfunc::max {*}$kept]
    if {$highest >= $lowest} {
        error "write $write is not monotonic in WL: not written at $highest V, written at $lowest V"
    }
    if {$lowest - $highest > $resolution} {
        error "write $write closed only to [expr {$lowest - $highest}] V"
    }
    return [dict create level $lowest state found]
}

# Every trial from 1 to count must be printed once for each write.
proc check_trials {trials count} {
    foreach write {one zero} {
        set numbers [lsort -integer [lmap trial [lsearch -all -inline -index 1 $trials $write] {lindex $trial 0}]]
        set expected {}
        for {set number 1} {$number <= $count} {incr number} {
            lappend expected $number
        }
        if {$numbers ne $expected} {
            error "write $write printed trials [list $numbers], expected 1 to $count"
        }
    }
}

proc worse_level {levels} {
    return [tcl::mathfunc::max {*}[dict values $levels]]
}

# Noise search vectors: rows of "noise v(q) v(nq)" in the order swept, from
# the top of the window down, following the state that the old data leads
# to. The written cell is bistable where that state ends in a jump to
# another one, and the noise halfway across the jump is returned, with the
# last row on the followed state, as the geometric neck is where a second
# state first appears. The old data is read from the node on the high bit
# line, Q for write 1 and NQ for write 0, because the access device on the
# low bit line holds the other node below VDD/2 in every state; that node
# strictly past VDD/2 is the new data, as in the write's decision. Where
# the top of the window already holds the new data, no noise in the window
# keeps the old state: capped at the top, whatever jumps follow between
# new-data states (with a footer cut the sweep meets such a fold at 1.4 to
# 1.5 V). Without a jump one state holds over the whole window: capped at
# the top where it ends on the new data, or the bottom of the window
# (floor) where the old data outlives the sweep.
proc noise_restore {rows write vdd} {
    set half [expr {$vdd / 2.0}]
    set column [expr {$write eq "one" ? 1 : 2}]
    if {![llength $rows]} {
        error "empty noise sweep"
    }
    if {[lindex $rows 0 $column] > $half} {
        return [dict create noise [lindex $rows 0 0] capped 1 floor 0]
    }
    set end [state_end $rows]
    if {$end ne ""} {
        return [dict merge $end {capped 0 floor 0}]
    }
    if {[lindex $rows end $column] > $half} {
        return [dict create noise [lindex $rows 0 0] capped 1 floor 0]
    }
    return [dict create noise [lindex $rows end 0] capped 0 floor 1]
}

# The first jump of a swept state: the noise halfway across it and the last
# row before it, or "" where the state holds over every row. The fine
# search starts on the followed state, which may lie past VDD/2 already, so
# it reads the jump alone.
proc state_end {rows} {
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set move [expr {max(abs([lindex $row 1] - [lindex $previous 1]), abs([lindex $row 2] - [lindex $previous 2]))}]
            if {$move > $::jump} {
                set noise [expr {([lindex $previous 0] + [lindex $row 0]) / 2.0}]
                return [dict create noise $noise last $previous]
            }
        }
        set previous $row
    }
    return ""
}

# The fine search runs from the last coarse row on the old state down to
# fine_steps coarse steps below it, from that row's nodes, and must start on
# that row's state. Its end must lie within one coarse step of the coarse
# one, unless the coarse rows under the coarse end still lie on the state
# that the fine search follows: near its end the old state can move by more
# than a jump in one coarse step, and the coarse sweep then takes that steep
# stretch for the jump (the 6T peer's write 0 at ss 125 C moved 0.15 and
# 0.17 V in the two coarse steps above its end).
proc fine_window {last} {
    return [format %.3f [expr {[lindex $last 0] - $::fine_steps * $::coarse_step}]]
}

proc fine_start_matches {rows last} {
    set first [lindex $rows 0]
    return [expr {abs([lindex $first 0] - [lindex $last 0]) < 1e-9
                  && abs([lindex $first 1] - [lindex $last 1]) <= $::same_state
                  && abs([lindex $first 2] - [lindex $last 2]) <= $::same_state}]
}

proc fine_within {fine coarse} {
    return [expr {abs($fine - $coarse) <= $::coarse_step + 1e-9}]
}

# Whether every coarse row under the last one and above the fine end has a
# fine row at its noise on the same state, and at least one such row exists
proc coarse_followed {coarse_rows fine_rows last fine} {
    set checked 0
    foreach row $coarse_rows {
        set noise [lindex $row 0]
        if {$noise >= [lindex $last 0] - 1e-9 || $noise <= $fine} continue
        set match ""
        foreach candidate $fine_rows {
            if {abs([lindex $candidate 0] - $noise) < 1e-9} {
                set match $candidate
            }
        }
        if {$match eq "" || ![fine_start_matches [list $match] $row]} {
            return 0
        }
        incr checked
    }
    return [expr {$checked > 0}]
}

# wrdata of two vectors writes "sweep q sweep nq" on each line
proc read_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "garbled line '$line' in $path"
        }
        lassign $words sweep q again nq
        set sweep [parse_number $sweep "sweep value in $path"]
        if {[parse_number $again "sweep value in $path"] != $sweep} {
            error "the two sweep columns differ in '$line' in $path"
        }
        lappend rows [list $sweep [parse_number $q "node voltage in $path"] [parse_number $nq "node voltage in $path"]]
    }
    if {[llength $rows] < 2} {
        error "$path holds no sweep"
    }
    return $rows
}

# BUTTERFLY FIGURES
# Margins of both writes by one method, each a dict of margin_mv and
# capped. A capped margin counts as the window, negative where the old
# state outlives the sweep.
proc margin_value {margin vdd} {
    set value [dict get $margin margin_mv]
    if {[dict get $margin capped]} {
        return [expr {$value < 0 ? -1000.0 * $vdd : 1000.0 * $vdd}]
    }
    return $value
}

# Comment lines naming the capped writes of each method given
proc capped_lines {label margins_by_method} {
    set lines {}
    foreach {method margins} $margins_by_method {
        set capped_writes [lmap write {one zero} {
            if {[dict get $margins $write capped]} {set write} else continue
        }]
        if {[llength $capped_writes]} {
            lappend lines "# ${label}$method write butterfly of write [join $capped_writes { and }]:"
            lappend lines "# capped at the sweep window"
        }
        set lost [lmap write {one zero} {
            if {[dict exists $margins $write old_state] && ![dict get $margins $write old_state]} {set write} else continue
        }]
        if {[llength $lost]} {
            lappend lines "# ${label}$method write butterfly of write [join $lost { and }]:"
            lappend lines "# no old state at any noise that the curves reach"
        }
    }
    return $lines
}

# A geometric margin capped at the data edge, beside a noise search that
# finds the old state, is taken at its value there: the eye narrows all the
# way to the edge, and the old state appears at about that noise (within
# 1.3 % and 3.9 % in the two cases of tests/test_write.tcl). Otherwise a
# capped margin counts as the window.
proc at_edge {geometric noise write} {
    return [expr {[dict get $geometric $write capped] && [dict get $geometric $write old_state]
                  && ![dict get $noise $write capped]}]
}

proc geometric_value {geometric noise write vdd} {
    if {[at_edge $geometric $noise $write]} {
        return [dict get $geometric $write margin_mv]
    }
    return [margin_value [dict get $geometric $write] $vdd]
}

# The write of least geometric margin. On a tie the one of lower noise is
# taken.
proc worse_write {geometric noise vdd} {
    set worse {}
    foreach write {one zero} {
        set key [list [geometric_value $geometric $noise $write $vdd] [margin_value [dict get $noise $write] $vdd]]
        if {$worse eq "" || [lindex $key 0] < [lindex $worse 1 0] ||
            ([lindex $key 0] == [lindex $worse 1 0] && [lindex $key 1] < [lindex $worse 1 1])} {
            set worse [list $write $key]
        }
    }
    return [lindex $worse 0]
}

# Geometric margin over noise of the one write. Two capped values give no
# ratio, because each only says that the sweep window was reached. A capped
# noise search counts as the window.
proc write_xcheck {geometric noise write vdd} {
    set noise_margin [dict get $noise $write]
    if {[dict get $geometric $write capped] && [dict get $noise_margin capped]} {
        error "write $write: the geometric margin and the noise search both stop at the sweep window, so there is no xcheck_ratio"
    }
    set noise_mv [margin_value $noise_margin $vdd]
    if {abs($noise_mv) < 1e-9} {
        error "write $write: the noise search restored the old state at zero noise"
    }
    return [format %.4f [expr {double([geometric_value $geometric $noise $write $vdd]) / $noise_mv}]]
}

# Lines of the cross-checked write butterfly, printed with the prefix
proc butterfly_lines {geometric noise vdd {prefix ""}} {
    set label [string map {_ " "} $prefix]
    set windowed $geometric
    set edges {}
    foreach write {one zero} {
        if {[at_edge $geometric $noise $write]} {
            dict set windowed $write capped 0
            lappend edges $write
        }
    }
    set lines [capped_lines $label [list geometric $windowed noise $noise]]
    if {[llength $edges]} {
        lappend lines "# ${label}geometric write butterfly of write [join $edges { and }]:"
        lappend lines "# no neck inside the data, taken at the data edge"
    }
    set write [worse_write $geometric $noise $vdd]
    set ratio [write_xcheck $geometric $noise $write $vdd]
    foreach write_name {one zero} {
        lappend lines [format "# %swrite %s: geometric %.1f mV, noise %.1f mV" $label $write_name \
            [geometric_value $geometric $noise $write_name $vdd] [margin_value [dict get $noise $write_name] $vdd]]
    }
    foreach {method margins} [list geometric $windowed noise $noise] {
        if {[dict get $margins $write capped]} {
            lappend lines "# xcheck_ratio takes the window for the $method margin of write $write"
        }
    }
    lappend lines "${prefix}butterfly_mv = [format %.1f [geometric_value $geometric $noise $write $vdd]]"
    lappend lines "xcheck_ratio = $ratio"
    return $lines
}

# Lines of the library write butterfly. Its margins stop at the sweep
# window, so its noise search is printed in comments and takes no ratio.
proc library_butterfly_lines {geometric noise vdd} {
    set lines [capped_lines "" [list geometric $geometric noise $noise]]
    foreach write {one zero} {
        if {![dict get $noise $write capped]} {
            lappend lines [format "# noise write butterfly of write %s: %.1f mV" $write [dict get $noise $write margin_mv]]
        }
    }
    set least [tcl::mathfunc::min {*}[lmap write {one zero} {margin_value [dict get $geometric $write] $vdd}]]
    lappend lines "butterfly_mv = [format %.1f $least]"
    return $lines
}

proc parse_butterfly {text} {
    set values [parse_values $text {margin_mv capped crossings old_state}]
    foreach name {capped old_state} {
        if {[dict get $values $name] ni {0 1}} {
            error "$name is '[dict get $values $name]', not 0 or 1"
        }
    }
    return $values
}

# DECKS
proc seconds {value} {
    return [format %.6g $value]
}

# Levels of the column lines, 1 for VDD, during one write of a set
proc line_levels {cell write kind} {
    return [dict get [write_set $cell $kind] $write]
}

# Levels of the lines that a write set leaves out, but WL
proc idle_levels {cell kind} {
    set idle [state_levels $cell hold]
    foreach port [concat WL [dict keys [line_levels $cell one $kind]] [dict keys [line_levels $cell zero $kind]]] {
        dict unset idle $port
    }
    return $idle
}

proc file_prefix {cell kind} {
    return [dict get [write_set $cell $kind] prefix]
}

# One intact cell for one write. It starts in hold with the old state, takes
# its column lines from their hold levels to the write values, gets a WL
# pulse and returns to hold to settle. The pulse width is taken between the
# 50 % points. The two writes run as two decks of the same cell.
proc transient_circuit {cell header pulse vdd kind write} {
    global edge column_switch wl_start settle
    set wl_end [expr {$wl_start + $edge + $pulse}]
    set release [expr {$wl_end + 2 * $edge}]
    set stop [expr {$release + $edge + $settle}]
    set deck "* $cell write margin, $kind write $write
.include $header
.include probe.spice
vvdd vdd 0 $vdd
[line_sources [idle_levels $cell $kind] $vdd]"
    set hold [state_levels $cell hold]
    set nodes [dict create WL wl_$write]
    dict for {port level} [line_levels $cell $write $kind] {
        set line [string tolower $port]
        set before [expr {[dict get $hold $port] * $vdd}]
        set during [expr {$level * $vdd}]
        if {$before == $during} {
            append deck "v${line}_$write ${line}_$write 0 $during\n"
        } else {
            append deck "v${line}_$write ${line}_$write 0 pwl(0 $before [seconds $column_switch] $before [seconds [expr {$column_switch + $edge}]] $during [seconds $release] $during [seconds [expr {$release + $edge}]] $before)\n"
        }
        dict set nodes $port ${line}_$write
    }
    append deck "vwl_$write wl_$write 0 pulse(0 $vdd [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1)
x1 [port_nodes $cell $nodes] q_$write nq_$write q_$write nq_$write [probe_name $cell]
"
    set old [expr {$write eq "one" ? "v(q_one)=0 v(nq_one)=$vdd" : "v(q_zero)=$vdd v(nq_zero)=0"}]
    append deck ".ic $old\n"
    return [dict create text $deck stop $stop]
}

# One transient at the WL level held in level_WRITE, with the final Q
# printed as a trial line.
proc trial_block {number write pulse stop} {
    global edge wl_start
    return "alter @vwl_$write\[pulse\] = \[ 0 \$&level_$write [seconds $wl_start] [seconds $edge] [seconds $edge] [seconds [expr {$pulse - $edge}]] 1 \]
tran 1p [seconds $stop] 0 10p
let end_$write = v(q_$write)\[length(time) - 1\]
echo \"trial $number $write level \$&level_$write q_end \$&end_$write\"
"
}

# Bisection of one write. The first trial at VDD also gives the delay. A
# write that fails there is searched between VDD and the cap. Control
# vectors must not share a node's name (vdd), because after a tran the
# node's vector hides the one of the same name in the const plot.
proc bisection_control {write pulse stop vdd} {
    global wl_cap bisection_steps
    set half [expr {$vdd / 2.0}]
    set wrote [expr {$write eq "one" ? "end_one > threshold" : "end_zero < threshold"}]
    set node [expr {$write eq "one" ? "q_one" : "nq_zero"}]
    set text ".control
set num_threads=1
${::draw_prints}let supply = $vdd
let threshold = $half
let ceiling = $wl_cap
let level_$write = supply
let end_$write = 0
let low_$write = 0
let high_$write = supply
let delay_$write = 0
"
    append text [trial_block 1 $write $pulse $stop]
    append text "if $wrote
  meas tran time_$write trig v(wl_$write) val=$half rise=1 targ v($node) val=$half rise=1
  let delay_$write = time_$write
  echo \"delay $write \$&delay_$write\"
else
  echo \"delay $write none\"
  let low_$write = supply
  let high_$write = ceiling
end
destroy all
let level_$write = 0
"
    append text [trial_block 2 $write $pulse $stop]
    append text "if high_$write eq supply and $wrote
  let high_$write = 0
end
destroy all
"
    for {set step 1} {$step <= $bisection_steps} {incr step} {
        append text "let level_$write = (low_$write + high_$write) / 2
"
        append text [trial_block [expr {$step + 2}] $write $pulse $stop]
        append text "if $wrote
  let high_$write = level_$write
else
  let low_$write = level_$write
end
destroy all
"
    }
    append text ".endc\n.end\n"
    return $text
}

# Write-mode curves at WL = VDD and the noise search of each write, whose
# series sources favour the old state. Each curve and each noise search runs
# as a deck of its own on the one cell x1, so that a mismatch sample draws
# the same cell in all of them.
# Supplies of a write-mode deck at WL = VDD, and the column lines of each
# write taken from the rails high and low.
proc write_ports {cell write kind} {
    set nodes {}
    dict for {port level} [line_levels $cell $write $kind] {
        dict set nodes $port [expr {$level ? "high" : "low"}]
    }
    return [port_nodes $cell $nodes]
}

proc write_mode_deck {cell title header vdd kind} {
    return "* $cell write butterfly, $title
.include $header
.include probe.spice
vvdd vdd 0 $vdd
vwl wl 0 $vdd
[line_sources [idle_levels $cell $kind] $vdd]vhigh high 0 $vdd
vlow low 0 0
"
}

# One transfer curve: the gates of one inverter on the forcing source and
# both storage nodes free. A forced storage node would draw the opposite
# inverter's current through the supply resistance that both inverters
# share, and with the 6T peer's 1.80 um pull-downs at ff -40 C that coupling
# folded the curve back on itself.
proc curve_deck {cell header vdd kind write side} {
    set gates [dict get {left "q force" right "force nq"} $side]
    set output [dict get {left q right nq} $side]
    return "[write_mode_deck $cell "$side curve of write $write, $kind write" $header $vdd $kind]x1 [write_ports $cell $write $kind] q nq $gates [probe_name $cell]
vforce force 0 0
.control
set num_threads=1
${::draw_prints}dc vforce 0 $vdd 0.002
wrdata [file_prefix $cell $kind]${side}_$write.txt v($output)
.endc
.end
"
}

# The noise copy of one write, in a deck of its own: gmin stepping at a
# jump of one copy re-solves the whole circuit and can throw a second copy
# in the same deck into its other state. The sweep runs from top to bottom
# in steps of step, from the nodes of nodeset, into the file named file.
proc noise_sweep_deck {cell title header vdd write kind nodeset top bottom step file} {
    set ports [write_ports $cell $write $kind]
    set sign [expr {$write eq "one" ? 1 : -1}]
    return "[write_mode_deck $cell "$title of write $write, $kind write" $header $vdd $kind]x1 $ports q nq gq gnq [probe_name $cell]
el gnq nq noise 0 $sign
er gq q noise 0 [expr {-$sign}]
vnoise noise 0 0
.nodeset $nodeset
.control
set num_threads=1
${::draw_prints}dc vnoise $top $bottom $step
wrdata [file_prefix $cell $kind]${file}_$write.txt v(q) v(nq)
.endc
.end
"
}

# Sweeping up from zero would follow the written state past the point where
# the old one appears, so the sweep runs down from the window's top, from
# the old data, and follows that state until it vanishes. It goes on below
# zero so that a write left bistable gives a negative noise. Under the
# kit's HSPICE-compatible mode many points of this sweep need gmin
# stepping, so it runs in 10 mV steps and a second deck repeats the step
# that brackets the change in 1 mV steps.
proc noise_deck {cell header vdd write kind} {
    set old [expr {$write eq "one" ? "v(q)=0 v(nq)=$vdd" : "v(q)=$vdd v(nq)=0"}]
    return [noise_sweep_deck $cell "noise search" $header $vdd $write $kind $old $vdd -$vdd -$::coarse_step noise]
}

# The 1 mV sweep of one write's noise copy across the coarse step in which
# its old state vanished, from the last coarse row on the followed state.
proc fine_deck {cell header vdd write last bottom kind} {
    lassign $last top q nq
    return [noise_sweep_deck $cell "fine noise search" $header $vdd $write $kind "v(q)=$q v(nq)=$nq" $top $bottom -0.001 fine]
}

proc run_butterfly {write {prefix ""}} {
    global bench_dir
    set name [dict get {one q1 zero q0} $write]
    if {[catch {exec python3 [file join $bench_dir butterfly.py] --write $name ${prefix}left_$write.txt ${prefix}right_$write.txt 2>@1} output]} {
        error "butterfly.py --write $name: $output"
    }
    if {[catch {parse_butterfly $output} values]} {
        error "butterfly.py --write $name output: $values"
    }
    return $values
}

proc write_pulse {} {
    if {![info exists ::env(SIGNOFF_WRITE_PULSE)] || $::env(SIGNOFF_WRITE_PULSE) eq ""} {
        fail "SIGNOFF_WRITE_PULSE is not set"
    }
    set pulse $::env(SIGNOFF_WRITE_PULSE)
    if {![string is double -strict $pulse]} {
        fail "SIGNOFF_WRITE_PULSE '$pulse' is not a number"
    }
    if {$pulse <= $::edge} {
        fail "SIGNOFF_WRITE_PULSE $pulse s is no longer than the WL edges"
    }
    return $pulse
}

# Bisection of the WL level of one write set. Prints its comment lines and
# returns the worse lowest level and the slower delay.
proc write_margin {cell header pulse vdd kind} {
    global writes wl_cap resolution bisection_steps
    set prefix [file_prefix $cell $kind]
    set label [string map {_ " "} $prefix]

    set output ""
    foreach write $writes {
        set circuit [transient_circuit $cell $header $pulse $vdd $kind $write]
        write_text ${prefix}write_margin_$write.sp "[dict get $circuit text][bisection_control $write $pulse [dict get $circuit stop] $vdd]"
        append output [run_probe_deck ${prefix}write_margin_$write.sp]
    }
    if {[catch {parse_trials $output} parsed]} {
        fail "${label}write margin: $parsed"
    }
    if {[catch {check_trials [dict get $parsed trials] [expr {$bisection_steps + 2}]} message]} {
        fail "${label}write margin: $message"
    }
    set levels [dict create]
    foreach write $writes {
        if {[catch {lowest_level [dict get $parsed trials] $write $vdd $wl_cap $resolution} result]} {
            fail "${label}write margin: $result"
        }
        dict set levels $write [dict get $result level]
        switch [dict get $result state] {
            capped {puts "# ${label}write $write fails even at WL = $wl_cap V"}
            at_zero {puts "# ${label}write $write writes at WL = 0 V"}
        }
    }
    puts "# ${label}lowest WL level: write 0 [format %.4f [dict get $levels zero]] V, write 1 [format %.4f [dict get $levels one]] V"

    # DELAY
    set delays [dict get $parsed delays]
    set window [expr {[dict get $circuit stop] - $::wl_start - $::edge / 2.0}]
    set slowest {}
    foreach write $writes {
        if {![dict exists $delays $write]} {
            fail "no delay line for ${label}write $write"
        }
        set first [lsearch -inline -index 1 [dict get $parsed trials] $write]
        set wrote [written $write [lindex $first 3] $vdd]
        set delay [dict get $delays $write]
        if {$wrote != ($delay ne "none")} {
            fail "delay of ${label}write $write disagrees with its trial at VDD"
        }
        if {$delay eq "none"} {
            puts "# ${label}write $write does not write at WL = VDD, so its delay is the window"
            set delay $window
        }
        if {$slowest eq "" || $delay > $slowest} {
            set slowest $delay
        }
    }
    return [dict create level [worse_level $levels] delay $slowest]
}

# Write-mode curves and noise search of one write set. Returns the
# geometric and noise margins of both writes.
proc write_butterfly {cell header vdd kind} {
    global writes
    set prefix [file_prefix $cell $kind]
    set label [string map {_ " "} $prefix]

    foreach write $writes {
        foreach side {left right} {
            write_text ${prefix}curve_${side}_$write.sp [curve_deck $cell $header $vdd $kind $write $side]
            run_probe_deck ${prefix}curve_${side}_$write.sp
        }
        write_text ${prefix}noise_$write.sp [noise_deck $cell $header $vdd $write $kind]
        run_probe_deck ${prefix}noise_$write.sp
    }
    set geometric [dict create]
    set noise [dict create]
    foreach write $writes {
        if {[catch {run_butterfly $write $prefix} values]} {
            fail "${label}write butterfly: $values"
        }
        dict set geometric $write $values
        if {[catch {read_rows ${prefix}noise_$write.txt} coarse_rows]} {
            fail "${label}noise search: $coarse_rows"
        }
        if {[catch {noise_restore $coarse_rows $write $vdd} restored]} {
            fail "${label}noise search: $restored"
        }

        # The fine sweep starts from the last coarse point on the followed
        # state, with that point's nodes as the starting guess, because the
        # old data alone can lead ngspice to another state where the cell is
        # bistable.
        if {![dict get $restored capped] && ![dict get $restored floor]} {
            set coarse [dict get $restored noise]
            set last [dict get $restored last]
            write_text ${prefix}fine_$write.sp [fine_deck $cell $header $vdd $write $last [fine_window $last] $kind]
            run_probe_deck ${prefix}fine_$write.sp
            if {[catch {read_rows ${prefix}fine_$write.txt} rows]} {
                fail "${label}fine noise search: $rows"
            }
            if {![fine_start_matches $rows $last]} {
                fail "the fine noise search of ${label}write $write starts at [lrange [lindex $rows 0] 1 2] V, off the coarse state [lrange $last 1 2] V"
            }
            set end [state_end $rows]
            if {$end eq ""} {
                fail "the fine noise search of ${label}write $write finds no end of the old state within [expr {$::fine_steps}] coarse steps under [lindex $last 0] V"
            }
            set restored [dict merge $end {capped 0 floor 0}]
            set fine [dict get $restored noise]
            if {![fine_within $fine $coarse]} {
                if {![coarse_followed $coarse_rows $rows $last $fine]} {
                    fail "the fine noise search of ${label}write $write ends at [format %.4f $fine] V, the coarse one at [format %.4f $coarse] V"
                }
                puts "# ${label}write $write: the fine noise search ends at [format %.4f $fine] V, the coarse one at [format %.4f $coarse] V on a steep stretch of the old state"
            }
        }

        # An old state that outlives the sweep is capped at the bottom of
        # the window, as one absent at its top is capped there.
        if {[dict get $restored floor]} {
            puts "# ${label}noise search: the old state of write $write survives the whole sweep"
        }
        set capped [expr {[dict get $restored capped] || [dict get $restored floor]}]
        dict set noise $write [dict create margin_mv [expr {1000.0 * [dict get $restored noise]}] capped $capped]
    }
    return [dict create geometric $geometric noise $noise]
}

# A mismatch sample computes only what the sampled rows judge: the library
# write's margin and the cross-checked butterfly.
proc main {arguments} {
    lassign $arguments cell mode
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || $mode ni {"" margin}} {
        fail "usage: write.tcl CELL \[margin\]"
    }
    if {[catch {write_sets $cell} kinds]} {
        fail $kinds
    }
    set context [prepare_bench $cell]
    set pulse [write_pulse]
    set vdd [dict get $context vdd]
    set header [dict get $context header]
    set sampled [dict get $context sampled]

    foreach kind $kinds {
        set prefix [file_prefix $cell $kind]
        set xcheck [dict get [write_set $cell $kind] xcheck]
        if {!$sampled || $prefix eq ""} {
            set margin [write_margin $cell $header $pulse $vdd $kind]
            figure ${prefix}wm_mv [format %.1f [expr {1000.0 * ($vdd - [dict get $margin level])}]]
            if {$prefix eq ""} {
                figure delay_ps [format %.1f [expr {1e12 * [dict get $margin delay]}]]
            }
        }
        if {$mode eq "margin"} {
            return
        }
        if {$sampled && !$xcheck} {
            puts "# mismatch sample: no [string map {_ " "} $prefix]write butterfly, which no sampled row judges"
            continue
        }
        set margins [write_butterfly $cell $header $vdd $kind]
        if {!$xcheck} {
            puts [join [library_butterfly_lines [dict get $margins geometric] [dict get $margins noise] $vdd] \n]
        } elseif {[catch {butterfly_lines [dict get $margins geometric] [dict get $margins noise] $vdd $prefix} lines]} {
            fail "[string map {_ " "} $prefix]$lines"
        } else {
            puts [join $lines \n]
        }
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
