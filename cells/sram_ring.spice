* sram_ring: p+ guard ring tied to VSS, no devices
.subckt sram_ring VSS
.ends
