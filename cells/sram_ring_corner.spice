* sram_ring_corner: p+ guard ring tied to VSS, no devices
.subckt sram_ring_corner VSS
.ends
