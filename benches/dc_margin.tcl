# Hold, published hold, read and WL half-select margins of a bitcell unit:
# the butterfly with the loop broken at the gates and, beside it, the series
# noise that flips each stored state.
# Usage: tclsh benches/dc_margin.tcl CELL STATE [geometry]
# where geometry leaves out the noise search, for the sizing sweep.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

lassign $argv cell mode check
if {[llength $argv] < 2 || [llength $argv] > 3 || $check ni {"" geometry}} {
    fail "usage: dc_margin.tcl CELL STATE \[geometry\]"
}
if {[catch {state_levels $cell $mode} levels]} {
    fail $levels
}
set context [prepare_bench $cell]
set vdd [dict get $context vdd]

# DECKS
# Each transfer curve is taken with the gates of one inverter on a source and
# its output free. Forcing a storage node of the intact cell instead makes the
# opposite inverter drive tens of uA into the source through the supply
# resistance that both inverters share, which lifts the extracted SNM by
# about 1 %. Every deck holds the one cell x1, so under mismatch both
# curves and both noise searches come from the same random cell.
set ports [port_nodes $cell]
set probe [probe_name $cell]
set common "* $cell $mode margin
.include [dict get $context header]
.include probe.spice
vvdd vdd 0 $vdd
[line_sources $levels $vdd]"
foreach {side gates output} {left "q force" q right "force nq" nq} {
    write_text ${mode}_$side.sp "${common}x1 $ports q nq $gates $probe
vforce force 0 0
.control
set num_threads=1
${draw_prints}dc vforce 0 $vdd 0.002
wrdata $side.txt v($output)
.endc
.end
"
    run_probe_deck ${mode}_$side.sp
}

# FIGURES
if {[catch {exec python3 [file join $bench_dir butterfly.py] left.txt right.txt 2>@1} geometry]} {
    fail "butterfly.py: $geometry"
}
if {[catch {parse_values $geometry {snm_mv lobe_q1_mv lobe_q0_mv}} lobes]} {
    fail "butterfly.py output: $lobes"
}
set snm [dict get $lobes snm_mv]
if {![regexp -line {^lost = (none|q1|q0|both)$} $geometry -> lost]} {
    fail "butterfly.py printed no lost state"
}
puts "# lost state: $lost"
puts "# lobes [dict get $lobes lobe_q1_mv] and [dict get $lobes lobe_q0_mv] mV"
figure snm_mv $snm

# NOISE SEARCH
# A lobe of falling transfer curves holds no square wider than VDD/2, so
# the search window ends a little past it. Every step after a flip needs gmin
# stepping under the kit's HSPICE-compatible mode, so a 10 mV sweep finds
# where each flip lies (its coarse steps can flip a few mV early), and the
# 1 mV sweep that is read runs from the stored state 30 mV below that flip
# to 20 mV past it. The two sweeps run as two decks, because a second .dc
# in one run can start from the flipped end of the first one.
# Outside HSPICE-compatible mode a 1 mV sweep from zero noise was seen to
# drop the stored state at its second point, so it starts near the flip and
# a flip away from the coarse one fails. A lost state has nothing to flip, so
# its run prints no ratio and the cross-check row fails for want of a
# figure.
if {$mode eq "hold_published" || $check eq "geometry"} {
    exit 0
}
if {$lost ne "none"} {
    puts "# no noise search: lost state $lost"
    exit 0
}
set half [expr {$vdd / 2.0}]
set window [format %.3f [expr {0.6 * $vdd}]]
# One stored state a deck: gmin stepping at the flip of one copy re-solves
# the whole circuit. With both copies in one deck, a read run at tt -40 C
# had the Q = 0 copy flip in its 1 mV sweep together with the Q = 1 copy,
# 27 mV before its flip in the 10 mV sweep.
set copies {
    q1 {sign 1 nodeset "v(q)=VDD v(nq)=0" edge fall}
    q0 {sign -1 nodeset "v(q)=0 v(nq)=VDD" edge rise}
}
proc noise_copy {ports probe vdd sign nodeset} {
    return "x1 $ports q nq gq gnq $probe
el gnq nq noise 0 $sign
er gq q noise 0 [expr {-$sign}]
vnoise noise 0 0
.nodeset [string map [list VDD $vdd] $nodeset]
"
}
set flips [dict create]
dict for {state copy} $copies {
    set noise_copy [noise_copy $ports $probe $vdd [dict get $copy sign] [dict get $copy nodeset]]
    set edge [dict get $copy edge]
    write_text ${mode}_coarse_$state.sp "${common}${noise_copy}.control
set num_threads=1
${::draw_prints}dc vnoise 0 $window 0.01
meas dc coarse when v(q)=$half $edge=1
.endc
.end
"
    if {[catch {parse_values [run_probe_deck ${mode}_coarse_$state.sp] {coarse}} coarse]} {
        fail "coarse noise search of $state: $coarse"
    }
    set coarse [dict get $coarse coarse]
    set first [format %.3f [expr {max($coarse - 0.03, 0)}]]
    set last [format %.3f [expr {min($coarse + 0.02, $window)}]]
    write_text ${mode}_noise_$state.sp "${common}${noise_copy}.control
set num_threads=1
${::draw_prints}dc vnoise $first $last 0.001
let start = v(q)\[0\]
print start
meas dc flip when v(q)=$half $edge=1
.endc
.end
"
    set output [run_probe_deck ${mode}_noise_$state.sp]
    if {[catch {parse_values $output {flip start}} fine]} {
        fail "noise search of $state: $fine"
    }
    set start [dict get $fine start]
    if {($state eq "q1" && $start <= $half) || ($state eq "q0" && $start >= $half)} {
        fail "the noise search of $state did not start from the stored state: Q = $start V at $first V of noise"
    }
    if {abs([dict get $fine flip] - $coarse) > 0.015} {
        fail "the 1 mV noise search flips $state at [dict get $fine flip] V, the 10 mV one at $coarse V"
    }
    dict set flips flip_$state [dict get $fine flip]
}
set flip [expr {1000.0 * min([dict get $flips flip_q1], [dict get $flips flip_q0])}]
if {[catch {xcheck_ratio $snm $flip} ratio]} {
    fail "noise search: $ratio"
}
puts "# flips [dict get $flips flip_q1] and [dict get $flips flip_q0] V"
figure xcheck_ratio [format %.4f $ratio]
