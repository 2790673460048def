# euclid-sram-tiles

Hand-drawn SKY130 SRAM leaf cells and the Magic Tcl scripts that tile them, for
mixed-signal chips whose SRAM sits beside sky130_fd_sc_hd logic. The first
release centres on the 11T cell of "Process Tolerant and Power Efficient SRAM
Cell for Internet of Things Applications" (section 3), on nfet_01v8 and
pfet_01v8 at 1.8 V under ordinary logic rules, with a plain 6T cell drawn
and measured beside it under the same rules.

## Status

| block | state |
|---|---|
| sram11t_cell | drawn in Magic Tcl (`cells/bitcell.tcl`, called by `cells/sram11t_cell.tcl`), sizes from `sizing/sram11t.sizes` |
| sram_tap | drawn (`cells/sram_tap.tcl`): n-tap, p-taps, metal2 VDD and VSS straps |
| sram11t_unit | one bitcell beside one tap strap; drc, lvs and pex in every CI run |
| bitcell benches | hold, hold_published, read, halfselect, write, ncurve, leak and retention on the extracted unit at all eleven corners, read and write over 40 mismatch samples |
| sram6t_cell, sram6t_tap, sram6t_unit | the 6T peer, drawn in Magic Tcl (`cells/sram6t_cell.tcl`, the strap from the same procedure as sram_tap), sizes from `sizing/sram6t.sizes`; drc and pex of the strap and the unit and lvs of the unit in every CI run |
| 6T benches | hold_6t, read_6t, write_6t and leak_6t on the extracted sram6t_unit at all eleven corners |
| sram_precharge, sram_sense, sram_write_driver, sram_wl_gate, sram_write_pulse | drawn in Magic Tcl (`cells/<cell>.tcl`), sizes from `sizing/periphery.sizes`, schematics written by `cells/periphery.tcl`; drc, lvs and pex in every CI run |
| periphery benches | write_path, sense and precharge on the extracted cells with a 16 x 16 tile's loads at all eleven corners, write_timing at tt_27 in CI and at all eleven in `make characterise` |
| sram_dummy_row, sram_dummy_col | drawn by the bitcell's procedure (`cells/bitcell.tcl`), schematics written by `sizing/size_cell.tcl -netlist`; tapless like the bitcell, so drc, lvs and pex check them inside the tiles |
| sram_ring, sram_ring_corner | the p+ guard ring on tap, li1 and metal1 (`cells/sram_ring.tcl`, `cells/sram_ring_corner.tcl`); drc and pex in every CI run, lvs inside the tiles |
| sram11t_col16, sram11t_tile8, sram11t_tile16 | tiled by `tiles/tiler.tcl`, schematics typed out by `tiles/netlist.tcl`; drc, lvs and pex in every CI run, density on sram11t_tile16 |
| ring and tap check, geometry bench | `checks/ring_taps.py` (closed ring, VSS on metal, tap distance, strap columns) on sram11t_tile8 and sram11t_tile16, and `benches/geometry.py` (bitcell pitch area, tile area per bit) on sram11t_tile16, in every CI run |
| column read bench | rbl on the extracted sram11t_col16 at all eleven corners (RWL to RBL and to DOUT at VDD/2, RBL capacitance from the precharge's charge), with the slow_read_stack fault in every CI run |
| sram11t_trim, disturb and pattern benches, views | not built yet; each is a row of `signoff/pending` |

The 11T cell keeps the paper's device names (PM1, PM2, NM1 to NM7, NA1, NA2)
and the ports BL NBL RBL LW RW WL RWL VDD VSS. Column lines (BL, NBL, RBL, LW,
RW) run vertically on metal2, and row lines (WL, RWL) with the VDD line and the
two VSS rails run horizontally on metal1. The n-well is a horizontal band, so
that a tap strap placed beside the cells in a row reaches every well.

The 6T peer has the devices PU1, PU2, PD1, PD2, PG1 and PG2 and the ports BL
NBL WL VDD VSS. Its VSS rail runs along the bottom edge and its VDD rail and
n-well along the top edge, so that rows mirrored in y share both rails and
the well. Its tap strap sram6t_tap is drawn by the same procedure as sram_tap
(`tap_strap` in `cells/layout.tcl`), from the 6T row's height and bands.

## Sizes

`sizing/size_cell.tcl` chooses the pull-down stack (NM1 to NM4) and the
access devices (NA1, NA2) from a sweep of the schematic unit at the
specification's eleven corners. Each candidate is run through the benches
themselves: `benches/dc_margin.tcl` for the hold and WL half-select
butterflies, `benches/write.tcl margin` for the 1 ns write margin and
`benches/leak.tcl` at tt 27 C. The script keeps the smallest drawn cell that
meets its own targets at the worst corner, which lie above the
specification's limits:

| figure | target |
|---|---|
| hold SNM | at least 500 mV |
| WL half-select SNM (WL = 1, BL = NBL = VDD, both footers on) | at least 200 mV |
| write margin, 1 ns WL pulse | at least 400 mV |
| leakage at tt 27 C | at most 50 pA |

The cell area of each candidate comes from the floorplan of
`cells/layout.tcl`, so it is the area that `make` draws. The sweep of
2026-12-25 (`tclsh sizing/size_cell.tcl -jobs 8`, 12 minutes on 8 cores) is
committed as the generated table `sizing/sram11t.sweep`; the sizes file and
both netlists were then written from that table with
`tclsh sizing/size_cell.tcl -sweep sizing/sram11t.sweep`.

| devices | W / L (um) | set by |
|---|---|---|
| PM1, PM2 | 0.42 / 0.15 | model minimum, so that the access devices win the write |
| NM1 to NM4 | 0.75 / 0.15 | smallest stack whose worst WL half-select SNM reaches 200 mV (200.6 mV at sf 125 C) |
| NA1, NA2 | 0.42 / 0.15 | model minimum; a 0.485 um access device needs a 0.85 um stack for the same half-select SNM |
| NM5 to NM7 | 0.42 / 0.15 | model minimum; the 16-row RBL (40.85 fF at ss 125 C, measured on the extracted column) falls by VDD/2 in 0.919 ns at ss 125 C, under 1.5 ns |

At these sizes the sweep gives a worst hold SNM of 634.0 mV (sf 125 C), a
worst write margin of 600.3 mV (fs -40 C) and 14.80 pA at tt 27 C. The first
sizes of the library (stack 0.42 / 0.935 um, access 0.485 um) stand in the
table as its first candidate: 561.6 mV of hold SNM at fs 125 C, and no
half-select state at all at sf -40 C and sf 125 C.

The read stack (NM5 to NM7, all three of one width) must discharge the
16-row RBL by VDD/2 in 1.5 ns at the slowest corner, half of the 3 ns
rbl_delay row. The script takes the read current of a single device from its
own deck at each corner and treats the stack as passing a third of it, which
errs on the slow side. The RBL capacitance is the figure rbl.c_rbl_ff
measured on the extracted sram11t_col16 by
`signoff sim signoff/sram11t.toml rbl -j 4` at commit a265fcf on 2026-12-26
(39.24 to 41.44 fF over the eleven corners, 40.85 fF at ss 125 C), and
`sizing/inputs.tcl` holds it for each corner. The column was measured with
0.42 um read devices, and RBL carries 18 NM5 drains (16 rows and the two
dummy rows). For another stack width the script adds 18 times the change in
drain capacitance, which it measures in a single-device deck at that corner.

The first sizes were taken against 24.20 fF at ss 125 C, estimated from the
drawn pitch, and gave 0.545 ns. With the measured value the stack stays at
0.42 um and the estimate rises to 0.919 ns at ss 125 C
(`tclsh sizing/size_cell.tcl -sweep sizing/sram11t.sweep -jobs 3` on
2026-12-26, which left the netlists and the sweep table unchanged). The same
rbl run simulated 0.3828 to 0.9023 ns for the column's own half discharge
(rbl.t_half_ns), worst at ss_125.

### 6T peer

`tclsh sizing/size_cell.tcl -cell sram6t` sizes the 6T peer by the same kind
of sweep. The peer is a conventional cell: PU1 and PU2 stay at the model
minimum, and the pull-down W (0.42 to 2.00 um) and the access W (0.42, 0.50
and 0.60 um), all at L 0.15 um, are swept through the benches hold_6t and
read_6t (geometry), write_6t (margin) and leak_6t on the schematic unit at the
eleven corners. The script keeps the pair with the greatest lesser of the
worst read SNM (WL = 1 with both bit lines at VDD) and the worst 1 ns write
margin. A higher cell ratio (pull-down over access) raises the read SNM and
lowers the write margin, so the lesser margin peaks where the two cross. The
sweep of 2026-12-25 (`tclsh sizing/size_cell.tcl -cell sram6t -jobs 7`, 28
minutes) is committed as the generated table `sizing/sram6t.sweep`.

| devices | W / L (um) | set by |
|---|---|---|
| PU1, PU2 | 0.42 / 0.15 | model minimum |
| PD1, PD2 | 1.80 / 0.15 | greatest lesser margin, 414.8 mV: the worst write margin (fs 125 C), beside a worst read SNM of 417.6 mV (sf 125 C). At 1.70 um the read SNM limits it to 412.6 mV, at 2.00 um the write margin to 406.5 mV |
| PG1, PG2 | 0.42 / 0.15 | model minimum; the best pull-down with a 0.50 um access device keeps 408.1 mV, with 0.60 um 384.6 mV |

The cell ratio is 4.29 and the pull-up ratio (access over pull-up) 1.00. At
a cell ratio of 1.90 (pull-down 0.80 um) the worst read SNM would be 312.3
mV, so the peer pays area for its read disturb at sf 125 C.

As drawn by `make` (from the cell scripts' output), sram11t_cell is
3.150 x 5.330 um (16.79 um2), sram_tap is 0.860 x 5.330 um and sram11t_unit is
4.010 x 5.330 um (21.37 um2) in pitch. Signoff's figure
sram11t_unit.area_um2 (22.376 um2 in the run below) is the bounding box of
the GDS, in which the p+ implant of the tap strap's p-taps reaches 0.125 um
past the bottom and top row edges. sram6t_cell is 2.590 x 4.315 um (11.18
um2), sram6t_tap 0.860 x 4.315 um and sram6t_unit 3.450 x 4.315 um (14.89
um2) in pitch.

## Edge dummies

sram_dummy_row and sram_dummy_col are the bitcell, drawn by the same
procedure (`draw_bitcell` in `cells/bitcell.tcl`) and exactly its size, with
the same devices and sizes and the same column lines on the same metal2
tracks. Both are tapless, like the bitcell.

| cell | row lines | gates of NA1, NA2, NM5, NM6 | ports |
|---|---|---|---|
| sram_dummy_row | WL joined on metal1 to the bottom VSS rail, RWL to the top one | VSS, through the bitcell's own mcons to WL and RWL | BL NBL RBL LW RW VDD VSS |
| sram_dummy_col | WL and RWL pass through on metal1 and touch no device | VSS: no mcon to WL or RWL; the li1 of the access gate contacts runs down to the bottom rail, that of the read pass gate contact up to the top rail | BL NBL RBL LW RW WL RWL VDD VSS |

Their schematics, `cells/sram_dummy_row.spice` and
`cells/sram_dummy_col.spice`, are written with the bitcell's netlists from
the same device table and sizes file. Like the bitcell, a dummy alone fails
drc (its n-well holds no tap) and lvs (its two VSS rails meet only in the
tap strap), so the dummies are checked inside the tiles, which hold both
kinds in every x and y orientation beside bitcells, straps and each other.

## Bitcell results

The worst corner of each binding row of the bitcell, and of the own
half-select rows, on the extracted unit at the specification's eleven
corners. "Now" is the `signoff run signoff/sram11t.toml` of `make test` on
2026-12-25 at the sizes above (build/signoff/sram11t/spec/table.md and
values.csv of that run); "first sizes" is the signoff run of `make test`
at commit 170ee8a on 2026-12-25, before the re-sizing (stack 0.42 / 0.935
um, access 0.485 um, hold and read curves taken by forcing a storage node
of the intact cell).

| row | limit | now | corner | first sizes | corner |
|---|---|---|---|---|---|
| hold_snm | at least 400 mV | 631.51 mV | ff_125 | 565.09 mV | fs_125 |
| read_snm | at least 380 mV | 631.51 mV | ff_125 | 565.08 mV | fs_125 |
| read_snm_mc | mean - 3 sigma at least 250 mV | 619.09 mV (mean 651.69, sigma 10.87) | tt_125 | 599.2 mV (mean 622.9, sigma 7.92) | tt_125 |
| write_margin | at least 300 mV | 588.0 mV | fs_m40 | 609.5 mV | fs_m40 |
| write_margin_mc | mean - 3 sigma at least 200 mV | 613.84 mV (mean 726.29, sigma 37.48) | tt_m40 | 631.0 mV (mean 724.9, sigma 31.31) | tt_m40 |
| leakage | at most 100 pA | 14.734 pA | tt_27 | 14.693 pA | tt_27 |
| hold_xcheck, read_xcheck | 0.9 to 1.11 | 0.9995 to 1.0021 | fs_125 lowest, sf_125 highest | 1.0068 to 1.0116 | ff_m40 highest |
| write_xcheck | 0.9 to 1.11 | 1.0015 to 1.0051 (uncut write) | sf_m40 lowest, ff_125 highest | 1.0, two capped values | every corner |
| read_xcheck_mc (own) | 0.9 to 1.11, every sample | 0.9998 to 1.0022 | tt_m40 and tt_125, 80 samples | not measured | |
| write_xcheck_mc (own) | 0.9 to 1.11, every sample | 1.0026 to 1.0053 (uncut write) | tt_m40 and tt_125, 80 samples | not measured | |
| halfselect_snm (own) | at least 200 mV | 204.33 mV | sf_125 | not measured | |
| halfselect_xcheck (own) | 0.9 to 1.11 | 1.0092 to 1.0183 | ss_m40 lowest, ff_125 highest | not measured | |

The four Monte Carlo rows come from the sign-off run of `.ci/run` in a
clean clone at commit 666b519 on 2026-12-26, the first with one cell in
every deck of a sample; before it, read_snm_mc gave 622.33 mV and
write_margin_mc 590.04 mV (clean-clone run at d9d3b51), and doc/signalling.rst
gives both runs side by side. The corner rows of that run equal the ones
above.

The hold SNM now ranges from 631.51 mV (ff_125) to 762.5 mV (fs_m40) and
the half-select SNM from 204.33 mV (sf_125) to 423.61 mV (fs_m40). The
uncut write (both footers on, a bench configuration whose butterfly is
finite) has a write margin of 506.3 mV (fs_125) to 846.8 mV (sf_m40) and a
butterfly of 621.2 mV (fs_125) to 689.9 mV (fs_m40), against the library
write's 588.0 mV (fs_m40) to 917.6 mV (sf_125). The library write's
butterfly is capped at the sweep window at every corner, as its noise search
is; no ratio is taken for the library write. Until the run at 666b519 the
geometry printed a neck at sf_m40 and sf_125 (1305.9 and 1561.2 mV) that
joins two states both holding the written data, which butterfly.py now tests
for (doc/signalling.rst). The write curves are taken with the loop broken at
the gates since the 6T peer was added; forcing a storage node had lifted the
uncut write butterfly by 0.5 % to 2.3 %.

The read SNM equals the hold SNM to 0.01 mV, because the read stack (NM5 to
NM7) only senses NQ through a gate. The published hold signalling (RW low)
loses Q = 1 at DC at 27 C and 125 C; doc/signalling.rst gives its figures.

## 11T cell beside the 6T peer

Both cells are drawn under the same rules and measured by the same bench
code on their extracted units at the eleven corners. The figures are the
worst corner of each, from the same signoff run of `make test` on
2026-12-25 (values.csv of that run); the areas are the drawn pitch of the
cell and of the unit with its tap strap.

| figure | sram11t | corner | sram6t | corner |
|---|---|---|---|---|
| cell area | 16.79 um2 (3.150 x 5.330 um) | | 11.18 um2 (2.590 x 4.315 um) | |
| unit area in pitch, with tap strap (signoff's bounding box) | 21.37 um2 (22.376) | | 14.89 um2 (15.318) | |
| hold SNM | 631.51 mV | ff_125 | 598.58 mV | sf_125 |
| read SNM | 631.51 mV (RWL read, through NM5 to NM7) | ff_125 | 413.53 mV (WL = 1, BL = NBL = VDD) | sf_125 |
| WL half-select SNM, the 6T read state | 204.33 mV | sf_125 | 413.53 mV | sf_125 |
| write margin, 1 ns WL pulse | 588.0 mV | fs_m40 | 435.5 mV | fs_125 |
| write butterfly | capped at every corner; 621.2 mV uncut | fs_125 | 515.2 mV | fs_125 |
| leakage at tt 27 C | 14.734 pA | tt_27 | 15.403 pA | tt_27 |
| hold, read and write cross-checks | 0.9995 to 1.0051 | | 1.0000 to 1.0080 | |

The 11T cell buys 218 mV of worst read SNM and 152.5 mV of worst write
margin for 1.50 times the cell area (1.44 times the unit), and leaks 4 %
less at tt 27 C. Its weak point is the state that it shares with the 6T
read: a half-selected word line on a precharged column, where its footed
two-device stack keeps only 204.33 mV against the 6T's single 1.80 um
pull-down. The 6T peer's hold SNM lies 33 mV under the 11T cell's at its
worst corner.

The 6T read SNM has a second method at tt 27 C: tests/test_benches.tcl
holds both lobes of the extraction within 5 % of the sizing sweep's
schematic figure, which fails a factor of 2 and the hold lobe taken for the
read lobe (1.34 times the read lobe there). In the test_benches run of the
same `make test` the schematic gave 505.29 mV and the extraction 501.79 and
503.50 mV; the hold lobes were 675.12 mV against 672.74 and 673.29 mV.

For context only, the paper's table 12 gives at 45 nm and 1 V a hold SNM of
400 mV for both cells, a read SNM of 160 mV for its 6T cell and 460 mV for
its 11T cell, a write noise margin of 370 and 450 mV, and 2.42 times the 6T
cell's area for the 11T cell.

## Periphery

The periphery cells make one write pulse P per row write and a precharged,
single-ended read. doc/protocol.rst gives the write and read protocol that
follows from the measured P, and the own rows that hold it.

| cell | ports | drawn size (um) |
|---|---|---|
| sram_precharge | RBL PCB VDD VSS | 3.150 x 1.635 |
| sram_sense | RBL DOUT VDD VSS | 3.150 x 3.475 |
| sram_write_driver | D P BL NBL LW RW VDD VSS | 3.150 x 7.585 |
| sram_wl_gate | WL P WLC VDD VSS | 2.755 x 5.330 |
| sram_write_pulse | WE P VDD VSS | 16.535 x 4.130 |

The column cells (precharge, sense, driver) are exactly as wide as
sram11t_cell and stack under a column with the VSS rail on the bottom edge
and the VDD rail and n-well on the top edge, so that the tiler can flip
alternate cells. Each carries metal2 only on the column tracks that it
owns: RBL in the precharge and from the top edge down in the sense, DOUT
on the free track between BL and LW from the sense down, BL, NBL, LW and RW
from the driver up, and D on the RBL track from the driver's bottom edge.
The tiler draws the other column lines through. The WL gate is exactly a
row high, with the row's rails, VDD line and n-well band, its WLC on the
row's WL track at the right edge, P on metal2 over its full height and the
RWL track left free. The write pulse generator's P leaves on metal2 at its
top and right edges.

The periphery sizes are set by hand against the benches. With the first
sizes (driver pull-ups 0.84 um, WL gate output 1.00 um nfet and 1.60 um
pfet) the cells' word line fell within 1 ps of the driver releasing the
written lines at tt 27 C (write_path with the extracted WL gate and a
schematic driver). The driver's pull-ups are now 0.42 um, so that it
asserts fast and releases slowly, and the WL gate's output is a 1.50 um
nfet and a 0.84 um pfet, so that the word line rises slowly and falls
fast. The sizes file says which bench figure each size serves.

Worst corners from the sign-off run of `make test` in a clean clone at
commit 62a27ac on 2026-12-25 (spec/values.csv of that run; loads of 16
extracted units on the loaded column and row):

| row | limit | worst | corner |
|---|---|---|---|
| write_pulse_width | at least 1000 ps | 2127.5 ps | ff_m40 |
| write_pulse_disturb | at most 17900 ps | 3621.3 ps | ss_125 |
| write_window | at least 1000 ps | 2006.6 ps | ff_m40 |
| write_wlc_lead, write_wlc_lag | at least 0 ps | 46.6 ps, 115.3 ps | fs_125 |
| write_path_errors | 0 | 0 | every corner |
| sense_keeper_hold | at least 10 | 30804 | sf_125 |
| sense_stack_keeper | at least 2 | 3.881 | fs_125 |
| sense_hold_margin | at least 0 mV | 773.03 mV | fs_125 |
| precharge_restore | at most 1500 ps | 580.6 ps | ss_m40 |

## Tiles

`tiles/tiler.tcl` places the leaf cells with Magic `getcell`, from the
constants of `tiles/constants.tcl`, and writes sram11t_col16, sram11t_tile8
and sram11t_tile16 in one Magic run (`make tiles`). `tiles/netlist.tcl`
types out their schematics from the same constants into `tiles/`, with
every dummy and periphery instance repeated and the leaf subcircuits copied
in; these files are generated and committed beside the script.

| tile | array | dummies | periphery | drawn size (um) |
|---|---|---|---|---|
| sram11t_col16 | 16 x 1 | a row above and below, a column each side | precharge, sense and driver under the column, a WL gate on every row, the write pulse generator | 14.650 x 109.405 |
| sram11t_tile8 | 8 x 8 | a ring of dummies | the same under every column and on every row, one write pulse generator | 39.580 x 69.100 |
| sram11t_tile16 | 16 x 16 | a ring of dummies | the same | 66.940 x 111.580 |

From the bottom up a tile holds the guard ring, the write drivers, a 0.14
um gap between the drivers' VDD rail and the sense amplifiers' VSS rail,
the sense amplifiers, the precharge cells mirrored in y so that their VSS
rail meets the array's, the bottom dummy row, the rows (odd rows mirrored
in y), the top dummy row and the ring. Odd columns are mirrored in x,
periphery included, and the left dummy column with them. The column cells
abut on the bitcell's metal2 tracks, and the tiler draws each column line
through the cells that do not carry it: BL, NBL, LW and RW from the driver
through the sense and precharge, DOUT from the sense down through the
driver.

The left column holds a WL gate on every row, whose output meets the row's
word line in the dummy column. Below the WL gates stands the write pulse
generator, turned so that its length runs up the tile: WE leaves it at the
bottom, and P rises over it on metal2 from the drivers' P line to the WL
gates' P line. The generator's supplies come from the drivers' rails. The
bottom-left corner dummy shares the generator's n-well and n-tap, and an
sram_tap stands beside the top-left one.

A tap strap column stands right of the last column and every 4 columns
(strap_pitch) to the left: right of column 0 in col16, of columns 3 and 7
in tile8 and of columns 3, 7, 11 and 15 in tile16. It is sram_tap in every
row; in the periphery the tiler carries the cells' rails, lines and wells
across it and runs its metal2 VSS and VDD straps down to the tile's bottom
edge, with a via on every periphery rail. Each dummy column's five column
lines are tied to VSS on the top corner dummy's rail. The dummy rows tie
their row lines to VSS, and so do the straps between them.

The guard ring of tile8 and tile16 is a band of sram_ring segments (0.72
um long) with sram_ring_corner at the corners, p+ tap under li1 and metal1
in the middle 0.41 um of a 0.71 um band at the tile's edge, at least 0.30
um from everything inside. Signals cross it on metal2. It meets VSS in
metal through a via1 where each VSS strap crosses its bottom and top
sides.

| port | edge | layer |
|---|---|---|
| WL[i], RWL[i] | left, at the row | metal2 |
| D[j], DOUT[j] | bottom, on the column's RBL and DOUT tracks | metal2 |
| WE, PCB | bottom, under the left column and the left dummy column | metal2 |
| VDD, VSS | bottom, on the first strap column | metal2 |

RBL[j] is labelled in the top cell on the precharge's RBL line as a probe;
it is not a port.

### Tile sign-off

The figures below come from the sign-off run of `.ci/run` in a clean clone
of main at commit b5556e5 on 2026-12-25 (spec/values.csv and the drc, lvs
and pex logs of that run). drc (KLayout deck and Magic full rules), lvs and
pex pass for all three tiles; sram11t_col16 is extracted with wire
resistance, the others with capacitance only. Extraction times are those of
`signoff extract signoff/sram11t.toml TILE` (Magic's extraction and the
netgen match) in that clone after the run, on an otherwise idle machine.

| tile | area (signoff's bounding box) | transistors, schematic / drawn | strap columns | extraction |
|---|---|---|---|---|
| sram11t_col16 | 1604.6 um2 | 734 / 778 | 1 | 4.0 s |
| sram11t_tile8 | 2733.3 um2 | 1,360 / 1,388 | 2 | 3.2 s |
| sram11t_tile16 | 7466.4 um2 | 4,064 / 4,108 | 4 | 6.5 s |

The drawn count is higher because the WL gate's output stage and the write
pulse generator's buffers are drawn as fingers, which lvs merges.

| row | figure | limit | tile8 | tile16 |
|---|---|---|---|---|
| ring_closed | ring layers (tap, li1, metal1) open around the transistors | 0 | 0 | 0 |
| ring_vss_metal | metal nets on a p-tap or labelled VSS that reach VSS only through the substrate | 0 | 0 | 0 |
| tap_distance | largest distance from a diffusion to a tap of its well | at most 12 um | 9.065 um | 9.065 um |
| strap_pitch | strap column pairs not 4 columns apart | 0 | 0 | 0 |
| cell_area (stretch) | bitcell pitch area in the tile | | | 16.7895 um2 |
| tile_area_per_bit (stretch) | tile's bounding box over 256 bits | | | 29.1655 um2 |

Both areas agree with the drawn sizes: 3.150 x 5.330 um is 16.7895 um2,
and the drawn tile of 66.940 x 111.580 um gives 29.176 um2 a bit, 0.04 %
more than the bounding box, whose right edge lies 25 nm inside the ring
cell's edge. The strap columns stand 4 x 3.150 + 0.860 = 13.460 um apart,
as the check measures. The farthest diffusion from a tap is the left end of
column 1's pull-up diffusion, at x 12.215 um in each of the 16 rows that
have a WL gate. Its nearest n-tap is the first strap's at x 21.280 um,
9.065 um away, as the check prints; the WL gate's n-tap on the other side
ends at x 3.065 um. tests/test_geometry.py compares the geometry bench with
the drawn sizes of the built tile, and tests/test_ring_taps.py compares the
check with hand calculations on small layouts, with a case 5 nm on each
side of the 12 um limit.

sram11t_tile16 carries `density = true`. The kit's density deck, which
signoff runs, bounds the metal density of each layer from above (at least
40 % clear area, 24 % on metal5), and the tile has 85.4 % clear area on
li1, 70.1 % on metal1 and 62.4 % on metal2 and no metal3 to metal5 (density
log of that run). It therefore needs no fill, and the build generates none.

The two ring faults of `signoff/sram11t.toml` are caught in that run:
ring_gap, which leaves one bottom segment of the ring out, fails
ring_closed (3 layers open), and ring_vss_metal, which leaves out the vias
that join the ring to the VSS straps, fails ring_vss_metal (1 net). In a
copy with the ring_vss_metal patch applied, a scratch signoff run with
`--only drc,lvs` on 2026-12-25 passed drc and lvs of sram11t_tile16, which
is why the check exists. The check and the geometry bench read the extracted
netlist that signoff hands them and refuse a GDS whose transistor count or
ports differ from it, so their figures belong to the signed-off layout.
signoff runs both once a corner, although no corner changes them.

## Column read

`benches/rbl.tcl` reads Q = 0 in the top and the bottom row of the
extracted sram11t_col16, with the other 15 cells at 1 and RWL through a kit
buffer. In `signoff sim signoff/sram11t.toml rbl -j 4` at a265fcf on
2026-12-26, RBL reached VDD/2 in 0.3828 ns (sf_m40) to 0.9023 ns (ss_125)
against the 3 ns rbl_delay row, DOUT in 0.6376 ns (ff_m40) to 1.2308 ns
(ss_125), and one precharge gave an RBL capacitance of 39.24 to 41.44 fF.
`tests/test_rbl.tcl` checks t_half against C dV / I at tt_27, the
capacitance against the extracted wiring plus the devices' model
capacitance, and the selected stack's current on the column against the
single devices (0.946 of it in the CI run at 540f2d8). doc/rbl.rst gives the figures by corner, how
the capacitance splits and the slow_read_stack fault.

## Commands

On a fresh machine, from the repository root:

    make        # writes the netlists from the sizes files, every layout and the tiles into build/
    make test   # own tests, then signoff run signoff/sram11t.toml, then signoff/pending

`make sizing` reruns both sweeps from the kit's model card and rewrites the
sizes files, the sweep tables and the generated netlists of both cells and
of the two dummies.
`make characterise` runs what CI leaves out, outside CI: the write_timing
searches at all eleven corners of the limits file (about 27 core-minutes,
`CHARACTERISE_JOBS` sets signoff's cores), and rewrites the generated report
doc/write_timing.rst from that run.
`.ci/run` installs what the build uses and calls `make test`.

## CI cost

`.ci/run` in a clean clone at commit 32affdc on 2026-12-26, with an empty
HOME, took 1195 s on 8 cores and 60.0 core-minutes (3420.4 s user and 181.7
s system, from `/usr/bin/time`); its sign-off run took 665 s. The rbl bench,
the slow_read_stack fault (a rebuild and 11 rbl runs) and
tests/test_rbl.tcl came with that commit. The same run at 9c0070d took
842 s and 45.8 core-minutes, and at d9d3b51, before a mismatch sample of the
write bench was cut to what the sampled rows judge and write_timing to
tt_27, 874 s and 63.0 core-minutes. The cost of each bench below is the sum
over its run folders of the time from a run's first file to its last,
since every run is one single-threaded process.

| bench | runs | core-minutes at d9d3b51 | at 9c0070d | at 32affdc |
|---|---|---|---|---|
| write | 91 | 29.4 | 14.3 | 16.3 |
| read | 91 | 5.6 | 5.9 | 5.9 |
| rbl | 11 | | | 4.6 |
| write_timing | 3, now 1 | 6.4 | 2.0 | 2.4 |
| the 15 other benches | 11 each, leak 1 | 9.8 | 10.2 | 11.0 |
| all benches | | 51.2 | 32.4 | 40.1 |

## Tools

The build needs Magic, ngspice, netgen, KLayout, tclsh with tcllib, the
sky130A kit under `$PDK_ROOT`, and a Python with KLayout's `klayout.db`
module in `$PYTHON_EXE` for the ring and tap check and the geometry bench. Sign-off needs the `signoff` command, which the
project uses as it is installed. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
fails is listed in `signoff/pending` with its reason, and no release is cut
while that list holds a row.

## Layout

| folder | contents |
|---|---|
| sizing/ | size_cell.tcl (options and main), the parts it sources (cells.tcl, decks.tcl, jobs.tcl, results.tcl, read_stack.tcl, sweep.tcl, derive.tcl, netlists.tcl), its inputs, and the sizes file and sweep table of each cell |
| cells/ | leaf cell scripts (Magic Tcl), schematics, periphery.tcl, bitcell.tcl |
| tiles/ | tiler.tcl, netlist.tcl, constants.tcl and the generated tile schematics |
| benches/ | the bitcell, periphery and column benches (Tcl), lib.tcl, butterfly.py and geometry.py |
| checks/ | ring_taps.py, the tile check of ring, VSS metal, tap distance and strap columns, and tile_layout.py, which it shares with geometry.py |
| signoff/ | sram11t.toml, the locked sram11t.limits.toml and sram11t_lib.limits.toml (the Liberty limits, for the configuration not written yet), pending |
| tests/ | own tests, extracted.tcl (corner folders and bench runs on extracted cells, shared by the Tcl tests); faults/ holds planted faults |
| characterise/ | write_timing.tcl, which writes doc/write_timing.rst from a `make characterise` run |
| doc/ | design_review.rst, signalling.rst, protocol.rst, rbl.rst, and the generated write_timing.rst |
