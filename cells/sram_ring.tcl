# sram_ring: one segment of the p+ guard ring around a tile, tied to VSS.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_ring.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

start_cell sram_ring

lassign $ring(tap) a b
rect psubstratepdiff 0 $a $ring_length $b
lassign $ring(li) a b
rect locali 0 $a $ring_length $b
lassign $ring(metal) a b
rect metal1 0 $a $ring_length $b

# CONTACTS
# Two contacts a segment, each 0.095 um from an end, so that the licon and mcon
# spacing also holds across the joint of two segments.
set step [expr {$ring_length / 2.0}]
foreach x [list 0.095 [expr {0.095 + $step}]] {
    ring_contact $x $ring(contact)
}

port_label VSS metal1 0.2 $a 0.5 $b 1

write_views sram_ring
puts "sram_ring: [fmt $ring_length] x [fmt $ring_width] um"
quit -noprompt
