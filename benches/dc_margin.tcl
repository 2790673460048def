# Hold, published hold and read margins of sram11t_unit: the butterfly of the
# intact cell and, beside it, the series noise that flips each stored state.
# Usage: tclsh benches/dc_margin.tcl hold|hold_published|read

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set mode [lindex $argv 0]
set signals {
    hold           {wl 0 rwl 0 lw 1 rw 1}
    hold_published {wl 0 rwl 0 lw 1 rw 0}
    read           {wl 0 rwl 1 lw 1 rw 1}
}
if {![dict exists $signals $mode]} {
    fail "usage: dc_margin.tcl hold|hold_published|read"
}
set context [prepare_bench]
set vdd [dict get $context vdd]

# DECKS
# Copies 1 and 2 are the intact cell with NQ and then Q forced; copies 3 and
# 4 hold Q = 1 and Q = 0 while the noise source pushes each towards a flip.
# They run as two decks, because the curve sweeps are slow to solve while
# the noise copies sit in the same circuit.
set bias ""
dict for {name level} [dict get $signals $mode] {
    append bias "v$name $name 0 [expr {$level * $vdd}]\n"
}
set ports "bl nbl rbl lw rw wl rwl vdd 0"
set common "* sram11t_unit $mode margin
.include [dict get $context header]
.include probe.spice
vvdd vdd 0 $vdd
vbl bl 0 $vdd
vnbl nbl 0 $vdd
vrbl rbl 0 $vdd
$bias"
write_text ${mode}_curves.sp "${common}x1 $ports q1 nq1 q1 nq1 sram11t_probe
vforce1 nq1 0 0
x2 $ports q2 nq2 q2 nq2 sram11t_probe
vforce2 q2 0 0
.control
set num_threads=1
dc vforce1 0 $vdd 0.002
wrdata left.txt v(q1)
dc vforce2 0 $vdd 0.002
wrdata right.txt v(nq2)
.endc
.end
"
run_ngspice ${mode}_curves.sp

# A lobe of falling transfer curves holds no square wider than VDD/2, so
# the search window ends a little past it. Every step after a flip needs gmin
# stepping under the kit's HSPICE-compatible mode, so a 10 mV sweep finds
# where the later flip lies (its coarse steps can flip a few mV early), and
# the 1 mV sweep that is read runs from the stored states at zero noise to
# 20 mV past it.
set noise [expr {$mode ne "hold_published"}]
if {$noise} {
    set half [expr {$vdd / 2.0}]
    set window [format %.3f [expr {0.6 * $vdd}]]
    write_text ${mode}_noise.sp "${common}x3 $ports q3 nq3 gq3 gnq3 sram11t_probe
e3l gnq3 nq3 noise 0 1
e3r gq3 q3 noise 0 -1
x4 $ports q4 nq4 gq4 gnq4 sram11t_probe
e4l gnq4 nq4 noise 0 -1
e4r gq4 q4 noise 0 1
vnoise noise 0 0
.nodeset v(q3)=$vdd v(nq3)=0 v(q4)=0 v(nq4)=$vdd
.control
set num_threads=1
dc vnoise 0 $window 0.01
meas dc coarse_q1 when v(q3)=$half fall=1
meas dc coarse_q0 when v(q4)=$half rise=1
let last = min(max(coarse_q1, coarse_q0) + 0.02, $window)
dc vnoise 0 \$&last 0.001
meas dc flip_q1 when v(q3)=$half fall=1
meas dc flip_q0 when v(q4)=$half rise=1
.endc
.end
"
    set output [run_ngspice ${mode}_noise.sp]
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
figure snm_mv $snm
if {$noise} {
    if {[catch {parse_values $output {flip_q1 flip_q0}} flips]} {
        fail "noise search: $flips"
    }
    set flip [expr {1000.0 * min([dict get $flips flip_q1], [dict get $flips flip_q0])}]
    if {[catch {xcheck_ratio $snm $flip} ratio]} {
        fail "noise search: $ratio"
    }
    puts "# lobes [dict get $lobes lobe_q1_mv] and [dict get $lobes lobe_q0_mv] mV, flips [dict get $flips flip_q1] and [dict get $flips flip_q0] V"
    figure xcheck_ratio [format %.4f $ratio]
}
