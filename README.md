# euclid-sram-tiles

Hand-drawn SKY130 SRAM leaf cells and the Magic Tcl scripts that tile them, for
mixed-signal chips whose SRAM sits beside sky130_fd_sc_hd logic. The first
release centres on the 11T cell of "Process Tolerant and Power Efficient SRAM
Cell for Internet of Things Applications" (section 3), on nfet_01v8 and
pfet_01v8 at 1.8 V under ordinary logic rules.

## Status

| block | state |
|---|---|
| sram11t_cell | drawn in Magic Tcl (`cells/sram11t_cell.tcl`), sizes from `sizing/sram11t.sizes` |
| sram_tap | drawn (`cells/sram_tap.tcl`): n-tap, p-taps, metal2 VDD and VSS straps |
| sram11t_unit | one bitcell beside one tap strap; drc, lvs and pex in every CI run |
| bitcell benches | hold, hold_published, read, halfselect, write, ncurve, leak and retention on the extracted unit at all eleven corners, read and write over 40 mismatch samples |
| 6T peer, periphery, tiles, views | not built yet; each is a row of `signoff/pending` |

The 11T cell keeps the paper's device names (PM1, PM2, NM1 to NM7, NA1, NA2)
and the ports BL NBL RBL LW RW WL RWL VDD VSS. Column lines (BL, NBL, RBL, LW,
RW) run vertically on metal2, and row lines (WL, RWL) with the VDD line and the
two VSS rails run horizontally on metal1. The n-well is a horizontal band, so
that a tap strap placed beside the cells in a row reaches every well.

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
| NM5 to NM7 | 0.42 / 0.15 | 16-row RBL (24.20 fF, estimated from the drawn pitch) falls by VDD/2 in 0.545 ns at ss 125 C, under 1.5 ns |

At these sizes the sweep gives a worst hold SNM of 634.0 mV (sf 125 C), a
worst write margin of 600.3 mV (fs -40 C) and 14.80 pA at tt 27 C. The first
sizes of the library (stack 0.42 / 0.935 um, access 0.485 um) stand in the
table as its first candidate: 561.6 mV of hold SNM at fs 125 C, and no
half-select state at all at sf -40 C and sf 125 C.

As drawn by `make` (from the cell scripts' output), sram11t_cell is
3.150 x 5.330 um (16.79 um2), sram_tap is 0.860 x 5.330 um and sram11t_unit is
4.010 x 5.330 um (21.37 um2) in pitch. Signoff's figure
sram11t_unit.area_um2 (22.376 um2 in the run below) is the bounding box of
the GDS, in which the p+ implant of the tap strap's p-taps reaches 0.125 um
past the bottom and top row edges.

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
| read_snm_mc | mean - 3 sigma at least 250 mV | 622.33 mV (mean 651.09, sigma 9.58) | tt_125 | 599.2 mV (mean 622.9, sigma 7.92) | tt_125 |
| write_margin | at least 300 mV | 588.0 mV | fs_m40 | 609.5 mV | fs_m40 |
| write_margin_mc | mean - 3 sigma at least 200 mV | 590.04 mV (mean 712.36, sigma 40.77) | tt_m40 | 631.0 mV (mean 724.9, sigma 31.31) | tt_m40 |
| leakage | at most 100 pA | 14.734 pA | tt_27 | 14.693 pA | tt_27 |
| hold_xcheck, read_xcheck | 0.9 to 1.11 | 0.9995 to 1.0021 | fs_125 lowest, sf_125 highest | 1.0068 to 1.0116 | ff_m40 highest |
| write_xcheck | 0.9 to 1.11 | 1.0096 to 1.0265 (uncut write) | ss_m40 lowest, sf_125 highest | 1.0, two capped values | every corner |
| halfselect_snm (own) | at least 200 mV | 204.33 mV | sf_125 | not measured | |
| halfselect_xcheck (own) | 0.9 to 1.11 | 1.0092 to 1.0183 | ss_m40 lowest, ff_125 highest | not measured | |

The hold SNM now ranges from 631.51 mV (ff_125) to 762.5 mV (fs_m40) and
the half-select SNM from 204.33 mV (sf_125) to 423.61 mV (fs_m40). The
uncut write (both footers on, a bench configuration whose butterfly is
finite) has a write margin of 506.3 mV (fs_125) to 846.8 mV (sf_m40) and a
butterfly of 627.8 mV (fs_125) to 694.5 mV (fs_m40), against the library
write's 588.0 mV (fs_m40) to 917.6 mV (sf_125). The library write's
butterfly is capped at the sweep window at ten corners. At sf_m40 the
geometry finds a shallow neck of 1307.6 mV near the diagonal, while the
noise search already holds the new data at the top of its window and is
capped; no ratio is taken for the library write (doc/signalling.rst).

The read SNM equals the hold SNM to 0.01 mV, because the read stack (NM5 to
NM7) only senses NQ through a gate. The published hold signalling (RW low)
loses Q = 1 at DC at 27 C and 125 C; doc/signalling.rst gives its figures.

## Commands

On a fresh machine, from the repository root:

    make        # writes the netlists from the sizes file and every layout into build/
    make test   # own tests, then signoff run signoff/sram11t.toml, then signoff/pending

`make sizing` reruns the full derivation of the sizes from the kit's model card
and rewrites `sizing/sram11t.sizes` and the two generated netlists.
`.ci/run` installs what the build uses and calls `make test`.

## Tools

The build needs Magic, ngspice, netgen, KLayout, tclsh with tcllib, and the
sky130A kit under `$PDK_ROOT`. Sign-off needs the `signoff` command, which the
project uses as it is installed. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
fails is listed in `signoff/pending` with its reason, and no release is cut
while that list holds a row.

## Layout

| folder | contents |
|---|---|
| sizing/ | size_cell.tcl, its inputs and the sizes file |
| cells/ | leaf cell scripts (Magic Tcl) and schematics |
| benches/ | the bitcell benches (Tcl), lib.tcl and butterfly.py |
| signoff/ | sram11t.toml, the locked sram11t.limits.toml, pending |
| tests/ | own tests; faults/ holds planted faults |
| doc/ | design_review.rst, signalling.rst |
