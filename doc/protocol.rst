Write and read protocol
=======================

The periphery turns the bitcells into a memory with one write pulse per row
write and a precharged single-ended read. Every figure below is a worst case
over the corners at which its bench runs, on the extracted cells with the
loads of a 16 x 16 tile (16 extracted sram11t_unit instances on each loaded
column and row). They come from the sign-off run of ``make test`` in a clean
clone at commit 62a27ac on 2026-12-25 (its spec/values.csv), whose figures of
these benches equal those of ``signoff sim`` at commit f02b929.

Periphery cells
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 26 30 26

   * - Cell
     - Ports
     - Function
     - Drawn size (um)
   * - sram_precharge
     - RBL PCB VDD VSS
     - pfet pull-up (1.00/0.15 um) on RBL only, on while PCB is low
     - 3.150 x 1.635
   * - sram_sense
     - RBL DOUT VDD VSS
     - two inverters from RBL to DOUT, and a 0.42/1.00 um pfet keeper on
       RBL whose gate is the first inverter's output
     - 3.150 x 3.475
   * - sram_write_driver
     - D P BL NBL LW RW VDD VSS
     - four NAND2 gates: LW = NBL = NAND(P, D), RW = BL = NAND(P, not D)
     - 3.150 x 7.585
   * - sram_wl_gate
     - WL P WLC VDD VSS
     - WLC = WL AND P, the cells' word line
     - 2.755 x 5.330
   * - sram_write_pulse
     - WE P VDD VSS
     - P = WE AND NOT (WE through five 1.00 um long inverters), buffered by
       three inverters
     - 16.535 x 4.130

The column cells are as wide as the bitcell and carry its column lines on
the same metal2 tracks, and the WL gate is as high as a row. The sizes are
in ``sizing/periphery.sizes``, and ``cells/periphery.tcl`` writes the
schematics from them.

Write
-----

A row write takes one WE pulse. D[j] and WL[i] are set up before WE rises
and held until P has ended, then WE falls and stays low long enough to
re-arm the pulse generator. The cells' word line is WL[i] AND P, so a WL
outside P never reaches a cell, and outside P the drivers hold BL, NBL, LW
and RW at 1.

.. list-table:: Write timing
   :header-rows: 1
   :widths: 30 22 48

   * - Parameter
     - Library value
     - Basis
   * - D and WL setup to WE rising
     - 0 ns
     - The write still succeeds with D arriving up to 2.15 ns and WL up to
       2.02 ns after WE rises (write_timing at ff_m40, the shortest P and
       the worst of the eleven corners in doc/write_timing.rst), so a setup
       of 0 keeps at least 2 ns of margin.
   * - D and WL hold after WE rising
     - 4.5 ns
     - P ends at most 3.98 ns after WE rises (371.0 ps start at ss_m40,
       3621.3 ps width at ss_125). The searched holds are shorter (D
       3.63 ns at ss_125, WL 1.13 ns at ss_m40, the worst corners in
       doc/write_timing.rst) because the write is complete before P ends.
   * - WE high time
     - at least 4.5 ns
     - P is WE AND the delayed, inverted WE, so a WE that falls early cuts P.
   * - WE low time
     - at least 4.5 ns
     - P comes back to 95 % of its width after 2.35 ns (ff_m40) to
       3.94 ns (ss_125) of WE low (doc/write_timing.rst).

P starts 279.0 ps (ff_125) to 371.0 ps (ss_m40) after WE rises and lasts
2127.5 ps (ff_m40) to 3621.3 ps (ss_125). The cells' word line rises 46.6 ps
or more after the driver has pulled the written lines to VDD/2, and falls
115.3 ps or more before the driver releases them (both at fs_125), so the
word line pulse lies inside the driven window at every corner. The time in
which the word line is high while the lines are driven is at least 2006.6 ps
(ff_m40), twice the 1 ns WL pulse of the write-margin row. A write of 1 and
of 0 into the loaded column succeeds at every corner, and the 15 other
cells of the column and of the row keep or take their data.

The driver cuts one footer of every cell of the written column for the
length of P. P stays under 3.7 ns, about a fiftieth of the 179 ns in which the
plan's trial (schematic, trial sizes, fs 125 C) saw an unselected cell lose
its cut node. The disturb bench will replace that trial figure.

Read
----

RBL is precharged while PCB is low. PCB rises before RWL[i] rises, since the
precharge would otherwise fight the read stack, and RWL[i] then discharges
RBL when the cell stores 0. The sense turns RBL into DOUT, which follows Q.

.. list-table:: Read timing
   :header-rows: 1
   :widths: 30 22 48

   * - Parameter
     - Library value
     - Basis
   * - PCB low time
     - at least 1 ns
     - RBL is restored from VSS to 90 % of VDD in at most 580.6 ps
       (ss_m40).
   * - PCB high to RWL rising
     - at least 0 ns
     - The precharge is off once PCB is high.
   * - RWL rising to DOUT valid
     - 3.5 ns
     - The rbl_delay row holds RBL at VDD/2 within 3 ns. On the extracted
       sram11t_col16, with RWL through a kit buffer, DOUT reached VDD/2
       0.6376 ns (ff_m40) to 1.2308 ns (ss_125) after RWL, and RBL 0.3828 ns
       (sf_m40) to 0.9023 ns (ss_125) (signoff sim of the rbl bench at
       a265fcf, doc/rbl.rst). DOUT follows RBL by 161.9 ps (fs_125) to
       409.2 ps (ss_m40) in the sense bench.
   * - RWL high time
     - no upper limit
     - With the read cell storing 1, the keeper holds RBL at least 773.03 mV
       above the trip point (fs_125) against 15 leaking stacks, however long
       RWL stays high.

The first sense inverter trips at 750.55 mV (sf_m40) to 1027.0 mV (fs_125).
The keeper carries at least 30804 times the leakage of 15 unselected stacks
storing Q = 0 (sf_125), and the selected stack carries at least 3.881 times
the keeper's current at the trip point (fs_125), so the keeper can at most
about 1.35 times lengthen the RBL delay.

Checks
------

The own rows of ``signoff/sram11t.toml`` hold the figures that the tile
needs at every corner: P at least 1 ns and under 17.9 ns, the word line
window at least 1 ns with both edges inside the driven window, no failed
write, the keeper at least ten times the leakage, the read stack at least
twice the keeper, RBL held above the trip point, and the restore within 1.5
ns. The setup, hold and re-arm searches cost about 35 transients of the
loaded tile each, so CI runs them at tt_27 only, as printed rows, and ``make
characterise`` runs them at all eleven corners and writes
doc/write_timing.rst. ``tests/test_periphery.tcl`` compares P's width with
the delay chain's measured gate delays, the keeper ratios, the trip point
and the sense delay with single kit devices, and the restore time with C dV
/ I at one corner each. The setup, hold and re-arm searches have no second
method yet.
