# TILES
# name {rows columns ring}
set tiles {
    sram11t_col16  {rows 16 columns 1  ring 0}
    sram11t_tile8  {rows 8  columns 8  ring 1}
    sram11t_tile16 {rows 16 columns 16 ring 1}
}

# STRAPS
# A tap strap column stands right of the last column and every strap_pitch
# columns to the left of it, so that no diffusion lies more than 12 um from
# a tap. The left dummy column takes its taps from the WL gates, the
# top-left strap and the write pulse generator.
set strap_pitch 4

# SPACING, in um
set periphery_gap 0.14          ;# write driver's VDD rail to the sense's VSS rail
set pulse_gap 0.21              ;# write pulse generator's n-well to the corner dummy's n-diffusion
set ring_gap 0.30               ;# everything else to the ring's cell edge
