# sram_sense on a 16-row column: trip point of the first inverter, delay
# from RBL at VDD/2 to DOUT at VDD/2, and the two keeper ratios, with the
# hold of RBL against 15 leaking read stacks.
# Usage: tclsh benches/sense.tcl

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set leaking [expr {$rows - 1}]
set dout_load 5f
set edge 100e-12

# Copies subckt sram_sense as sram_sense_probe with one more port xk, the
# keeper's gate, cut from X. The keeper is the pfet with its gate on X and
# its drain or source on RBL.
proc keeper_probe {text} {
    set out {}
    set inside 0
    set found 0
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] sram_sense]} {
            set inside 1
            lappend out [join [concat .subckt sram_sense_probe [lrange $words 2 end] xk]]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            lappend out ".ends sram_sense_probe"
            set inside 0
            break
        }
        if {[regexp -nocase {^[xm]} $first] && [llength $words] >= 6 && [regexp -nocase {pfet} [lindex $words 5]]} {
            lassign [lrange $words 1 4] drain gate source body
            if {[net_of $gate x] && ([net_of $drain rbl] || [net_of $source rbl])} {
                lset words 2 xk
                set line [join $words]
                incr found
            }
        }
        lappend out $line
    }
    if {$inside || ![llength $out]} {
        error "no complete subckt sram_sense in the netlist"
    }
    if {$found == 0} {
        error "no keeper (pfet with its gate on X and a terminal on RBL) in sram_sense"
    }
    return "[join $out \n]\n"
}

# Figures from the three runs. Each run's own checks come first: the
# currents at the points meant and positive, the trip off the rails, every
# cell still storing its data and DOUT high in the hold run, and DOUT high
# before the read.
proc sense_figures {dc hold timing vdd} {
    dict with dc {}
    dict with hold {}
    dict with timing {}
    if {abs($rbl_low - $trip) > 1e-6 || abs($rbl_high - $vdd) > 1e-6} {
        error "the currents were taken at RBL = $rbl_low and $rbl_high V, not at the trip point and VDD"
    }
    if {$keeper <= 0 || $selected <= 0 || $leak <= 0} {
        error "a keeper or stack current is not positive: keeper $keeper, leak $leak, selected $selected A"
    }
    if {$trip <= 0.05 * $vdd || $trip >= 0.95 * $vdd} {
        error "trip point [mv $trip] mV lies at a rail"
    }
    if {$q_held < 0.8 * $vdd} {
        error "the read cell lost Q = 1 in the hold run (Q - NQ = $q_held V)"
    }
    if {$leaking < 0.8 * $vdd} {
        error "a leaking cell lost Q = 0 in the hold run (NQ - Q = $leaking V)"
    }
    if {$dout_held < 0.9 * $vdd} {
        error "DOUT fell to [mv $dout_held] mV in the hold run, where the read cell stores 1"
    }
    if {$dout_before < 0.9 * $vdd} {
        error "DOUT was [mv $dout_before] mV before the read, not high after the precharge"
    }
    return [dict create \
        trip_mv [mv $trip] \
        delay_ps [ps $delay] \
        keeper_leak_ratio [format %.2f [expr {$keeper / $leak}]] \
        stack_keeper_ratio [format %.3f [expr {$selected / $keeper}]] \
        hold_margin_mv [mv [expr {$rbl_held - $trip}]]]
}

proc main {} {
    global leaking dout_load edge rows
    set context [prepare_periphery_bench {sram_sense sram_precharge sram11t_unit}]
    set vdd [dict get $context vdd]
    if {[catch {keeper_probe [read_text [dict get $context netlist]]} probe]} {
        fail $probe
    }
    write_text keeper_probe.spice $probe

    # Trip point: RBL swept on the sense alone
    set deck "* sram_sense trip point
.include [dict get $context header]
.include [dict get $context netlist]
vvdd vdd 0 $vdd
vrbl rbl 0 $vdd
xsense rbl dout vdd 0 sram_sense
.dc vrbl 0 $vdd 0.001
.control
set num_threads=1
run
let crossing = v(xsense.x) - v(rbl)
meas dc m_trip find v(rbl) when crossing=0
let trip = m_trip
print trip
.endc
.end
"
    write_text sense_trip.sp $deck
    set output [run_ngspice sense_trip.sp]
    if {[catch {parse_values $output {trip}} values]} {
        fail $values
    }
    set trip [dict get $values trip]

    # Currents at two operating points, RBL on the trip point and at VDD.
    # The keeper (gate at VSS), the 15 unselected stacks and the selected
    # stack each hang on RBL through an ammeter. The units hold Q = 0 with
    # WL high and BL low, so NQ is at VDD and the read driver NM7 is on, the
    # data at which a stack leaks most. gmin is 1e-15 as in the leak bench,
    # since the default would put 1.8 pA across every junction.
    set deck "* sram_sense keeper and read stack currents
.include [dict get $context header]
.include [dict get $context netlist]
.include keeper_probe.spice
vvdd vdd 0 $vdd
vrbl rbl 0 $trip
vkeeper rbl rk 0
xkeeper rk dout vdd 0 0 sram_sense_probe
vleak rbl rl 0
vselect rbl rs 0
vrwl rwl 0 $vdd
.option gmin=1e-15
"
    for {set row 0} {$row < $leaking} {incr row} {
        append deck [unit_line l$row {BL 0 NBL vdd RBL rl LW vdd RW vdd WL vdd RWL 0}]\n
    }
    append deck [unit_line s0 {BL 0 NBL vdd RBL rs LW vdd RW vdd WL vdd RWL rwl}]\n
    append deck ".control
set num_threads=1
op
let keeper = -i(vkeeper)
let selected = i(vselect)
let rbl_low = v(rbl)
print keeper selected rbl_low
alter vrbl = $vdd
op
let leak = i(vleak)
let rbl_high = v(rbl)
print leak rbl_high
.endc
.end
"
    write_text sense_currents.sp $deck
    set output [run_ngspice sense_currents.sp]
    if {[catch {parse_values $output {keeper selected leak rbl_low rbl_high}} dc]} {
        fail $dc
    }
    dict set dc trip $trip
    dict with dc {}
    puts "# keeper [format %.3f [expr {1e6 * $keeper}]] uA at the trip, 15 stacks leak [format %.3f [expr {1e9 * $leak}]] nA at VDD, selected stack [format %.2f [expr {1e6 * $selected}]] uA at the trip"

    # Hold: the selected cell stores Q = 1 (its stack is off) and the 15
    # others Q = 0. RWL stays high, so the operating point with RBL started
    # high is where RBL settles however long the read lasts.
    set deck "* sram_sense hold of RBL under leakage
.include [dict get $context header]
.include [dict get $context netlist]
vvdd vdd 0 $vdd
vpcb pcb 0 $vdd
vrwl rwl 0 $vdd
xprecharge rbl pcb vdd 0 sram_precharge
xsense rbl dout vdd 0 sram_sense
.option gmin=1e-15
"
    lassign [rbl_column $vdd 0 1] units states
    append deck $units
    append deck ".nodeset v(rbl)=$vdd $states
.control
set num_threads=1
op
let rbl_held = v(rbl)
let dout_held = v(dout)
let q_held = v(xs0.q) - v(xs0.nq)
print rbl_held dout_held q_held
"
    set names {rbl_held dout_held q_held}
    for {set row 0} {$row < $leaking} {incr row} {
        append deck "let leaking_$row = v(xl$row.nq) - v(xl$row.q)\nprint leaking_$row\n"
        lappend names leaking_$row
    }
    append deck ".endc
.end
"
    write_text sense_hold.sp $deck
    set output [run_ngspice sense_hold.sp]
    if {[catch {parse_values $output $names} hold]} {
        fail $hold
    }
    set lowest [tcl::mathfunc::min {*}[lmap name [lrange $names 3 end] {dict get $hold $name}]]
    dict set hold leaking $lowest
    foreach name [lrange $names 3 end] {
        dict unset hold $name
    }

    # Delay: the selected cell stores Q = 0 and the others Q = 1. RBL is
    # precharged, PCB rises, then RWL rises and the stack discharges RBL.
    set precharged 1e-9
    set read 1.5e-9
    set stop 6e-9
    set deck "* sram_sense delay from RBL to DOUT
.include [dict get $context header]
.include [dict get $context netlist]
vvdd vdd 0 $vdd
vpcb pcb 0 pwl(0 0 $precharged 0 [expr {$precharged + $edge}] $vdd)
vrwl rwl 0 pwl(0 0 $read 0 [expr {$read + $edge}] $vdd)
xprecharge rbl pcb vdd 0 sram_precharge
xsense rbl dout vdd 0 sram_sense
cdout dout 0 $dout_load
"
    lassign [rbl_column $vdd 1 0] units states
    append deck $units
    append deck ".ic $states
.tran 2p $stop
.control
set num_threads=1
run
meas tran m_delay trig v(rbl) val=[expr {$vdd / 2}] fall=1 targ v(dout) val=[expr {$vdd / 2}] fall=1
meas tran m_rbl trig v(rwl) val=[expr {$vdd / 2}] rise=1 targ v(rbl) val=[expr {$vdd / 2}] fall=1
meas tran m_before find v(dout) at=$read
let delay = m_delay
let rbl_half = m_rbl
let dout_before = m_before
print delay rbl_half dout_before
.endc
.end
"
    write_text sense_delay.sp $deck
    set output [run_ngspice sense_delay.sp]
    if {[catch {parse_values $output {delay rbl_half dout_before}} timing]} {
        fail $timing
    }
    puts "# RBL at VDD/2 [ps [dict get $timing rbl_half]] ps after RWL at VDD/2, with the keeper"
    if {[catch {sense_figures $dc $hold $timing $vdd} figures]} {
        fail $figures
    }
    dict for {name value} $figures {
        figure $name $value
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    main
}
