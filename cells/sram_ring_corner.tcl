# sram_ring_corner: corner of the p+ guard ring, joining a segment along x on
# its right to one along y above it; the tiler mirrors it for the other corners.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_ring_corner.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

start_cell sram_ring_corner

foreach {layer band} [list psubstratepdiff $ring(tap) locali $ring(li) metal1 $ring(metal)] {
    lassign $band a b
    rect $layer $a $a $ring_width $b
    rect $layer $a $a $b $ring_width
}
ring_contact $ring(contact) $ring(contact)

lassign $ring(metal) a b
port_label VSS metal1 $a $a $b $b 1

write_views sram_ring_corner
puts "sram_ring_corner: [fmt $ring_width] x [fmt $ring_width] um"
quit -noprompt
