* sram_tap: well-tap strap, n-tap to VDD and p-taps to VSS, no devices
.subckt sram_tap VDD VSS
.ends
