* sram6t_tap: well-tap strap, n-tap to VDD and p-tap to VSS, no devices
.subckt sram6t_tap VDD VSS
.ends
