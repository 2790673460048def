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
| bitcell benches | hold, hold_published, read, write, ncurve, leak and retention on the extracted unit at all eleven corners, read and write over 40 mismatch samples |
| 6T peer, periphery, tiles, views | not built yet; each is a row of `signoff/pending` |

The 11T cell keeps the paper's device names (PM1, PM2, NM1 to NM7, NA1, NA2)
and the ports BL NBL RBL LW RW WL RWL VDD VSS. Column lines (BL, NBL, RBL, LW,
RW) run vertically on metal2, and row lines (WL, RWL) with the VDD line and the
two VSS rails run horizontally on metal1. The n-well is a horizontal band, so
that a tap strap placed beside the cells in a row reaches every well.

## Sizes

`sizing/size_cell.tcl` derives the widths from single-device ngspice decks at
tt, ss, ff, sf and fs, each at -40, 27 and 125 C. The table below is what
`make sizing` printed on 2026-12-25 and wrote to `sizing/sram11t.sizes`.

| devices | W / L (um) | set by |
|---|---|---|
| PM1, PM2 | 0.42 / 0.15 | model minimum, so that the access devices win the write |
| NM1 to NM4 | 0.42 / 0.935 | footed inverter trips at VDD/2 at tt 27 C; the stack needs less than the minimum width, so its length grows |
| NA1, NA2 | 0.485 / 0.15 | access current at WL = 1.5 V at least 1.2 times the pull-up's, worst at fs 125 C |
| NM5 to NM7 | 0.42 / 0.15 | 16-row RBL (23.35 fF, estimated from the drawn pitch) falls by VDD/2 in 0.526 ns at ss 125 C, under 1.5 ns |

As drawn by `make` (from the cell scripts' output), sram11t_cell is
6.290 x 5.065 um (31.86 um2), sram_tap is 0.860 x 5.065 um and sram11t_unit is
7.150 x 5.065 um (36.21 um2).

## Bitcell results

The worst corner of each binding row of the bitcell, from the
`signoff run signoff/sram11t.toml` of `make test` on 2026-12-25 on the
extracted unit (build/signoff/sram11t):

| row | limit | worst | corner |
|---|---|---|---|
| hold_snm | at least 400 mV | 565.09 mV | fs_125 |
| read_snm | at least 380 mV | 565.08 mV | fs_125 |
| read_snm_mc | mean - 3 sigma at least 250 mV | 599.2 mV (mean 622.9, sigma 7.92) | tt_125 |
| write_margin | at least 300 mV | 609.5 mV | fs_m40 |
| write_margin_mc | mean - 3 sigma at least 200 mV | 631.0 mV (mean 724.9, sigma 31.31) | tt_m40 |
| leakage | at most 100 pA | 14.693 pA | tt_27 |
| hold_xcheck, read_xcheck | 0.9 to 1.11 | 1.0068 to 1.0116 | ff_m40 highest |
| write_xcheck | 0.9 to 1.11 | 1.0 | every corner, both methods at the window |

The read SNM equals the hold SNM, because the read stack (NM5 to NM7) only
senses NQ through a gate. The published hold signalling (RW low) loses
Q = 1 at DC at 27 C and 125 C; doc/signalling.rst gives its figures.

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
