Signalling of the 11T cell
==========================

The library drives the 11T cell with its own signalling table, which differs
from the paper's table 2 ("Process Tolerant and Power Efficient SRAM Cell for
Internet of Things Applications", section 3.2) only in the right footer RW
during read and hold. The paper holds RW low there, and the library holds it
high, so that both footers are on whenever the cell is not written.

.. list-table:: Control lines of the cell
   :header-rows: 1

   * - Signal
     - Write 1
     - Write 0
     - Read
     - Hold
   * - WL
     - 1
     - 1
     - 0
     - 0
   * - RWL
     - 0
     - 0
     - 1
     - 0
   * - LW
     - 0
     - 1
     - 1
     - 1
   * - RW (library)
     - 1
     - 0
     - 1
     - 1
   * - RW (published)
     - 1
     - 0
     - 0
     - 0
   * - BL, NBL
     - 1, 0
     - 0, 1
     - precharged
     - precharged

With RW low, NM4 is off and the right inverter has no pull-down. A stored
NQ = 0 is then held only by the balance of leakage between the off NM4
stack and the off PM2 and NA2, so the state Q = 1 exists at DC only where
the stack leaks more.

Hold margins
------------

The table gives the hold SNM of the extracted sram11t_unit at each corner
under both tables, as the hold and hold_published benches printed it in the
``signoff run signoff/sram11t.toml`` of ``make test`` on 2026-12-25 at the
re-sized cell (build/signoff/sram11t/spec/values.csv). The lost state is the
one whose butterfly lobe is missing, as benches/butterfly.py reported it.

.. list-table:: Hold SNM (mV) of sram11t_unit
   :header-rows: 1

   * - Corner
     - Library table
     - Published table
     - State lost under the published table
   * - tt_27
     - 706.03
     - 0
     - Q = 1
   * - tt_m40
     - 730.69
     - 130.45
     - none
   * - tt_125
     - 661.67
     - 0
     - Q = 1
   * - ss_m40
     - 742.11
     - 212.65
     - none
   * - ss_125
     - 685.94
     - 0
     - Q = 1
   * - ff_m40
     - 706.18
     - 39.46
     - none
   * - ff_125
     - 631.51
     - 0
     - Q = 1
   * - sf_m40
     - 647.34
     - 211.37
     - none
   * - sf_125
     - 631.75
     - 0
     - Q = 1
   * - fs_m40
     - 762.5
     - 7.04
     - none
   * - fs_125
     - 667.15
     - 0
     - Q = 1

At 27 C and 125 C the published hold loses Q = 1 at DC at every process
corner, so under that table the cell is a dynamic memory for one data value.
At -40 C the off NM4 stack leaks more than the pull-ups and the state
survives, but with as little as 7.04 mV of margin at fs_m40. The library
table keeps at least 631.51 mV (ff_125) against the 400 mV of hold_snm.

The schematic-level check in tests/test_cell_dc.tcl shows the same loss on
the generated netlist at tt and 27 C: with RW low, a cell started at Q = 1
settles at Q = 0 in a DC operating point, while both states hold with both
footers on. It prints its table in every ``make test``.

How the butterflies are taken
-----------------------------

benches/dc_margin.tcl takes each transfer curve with the loop broken at the
gates: the probe subcircuit drives one inverter's gates from a source and
leaves its output free, one deck for each curve. The earlier benches forced
a storage node of the intact cell, so the opposite inverter drove tens of uA
into the source through the supply resistance that both inverters share on
the extracted netlist, which made the extracted hold SNM about 1 %
optimistic. With the loop broken, the hold and read cross-check ratios
(butterfly SNM over the DC noise-injection flip voltage) of the run above
lie between 0.9995 (fs_125) and 1.0021 (sf_125), against 1.0068 to 1.0116
with the node forced at the first sizes. Each noise search runs its stored
state in a deck of its own, because gmin stepping at the flip of one copy
re-solves the whole circuit: with both copies in one deck, a read run at
tt_m40 (a mismatch sample) had the Q = 0 copy flip together with the Q = 1
copy, 27 mV before its flip in the coarse sweep.

Every deck of the hold, read, half-select and write benches holds exactly
one copy of the cell, x1. ngspice draws the kit's mismatch for each device
instance in the order in which it reads the instances, so two copies in one
deck are two random cells, while the first copy of every deck of a sample
draws the same values. Each deck prints the delvto of every device of x1
before its analysis (the kit's only mismatch parameter of nfet_01v8 and
pfet_01v8), and the bench fails when a deck's draws differ from the first
deck's by more than 1e-6 of their value. Until this was done, the curve
decks took the two curves from two copies and the noise searches ran on a
third, so a mismatch sample's butterfly joined two random cells; the section
on mismatch samples below gives the figures before and after.

WL half-select
--------------

A cell whose word line is high while BL = NBL = VDD and both footers are on
(WL = 1, RWL = 0, LW = RW = 1) is read through both access devices, as a 6T
cell is. In release 1 the WL gate keeps a WL outside the write pulse from
reaching a cell, but the next release's column mux puts every half-selected
column in this state. The bitcell is therefore sized to keep at least 200 mV
of this butterfly at its worst corner (a target of sizing/size_cell.tcl),
and the halfselect bench prints it at every corner with its noise-injection
cross-check; the own rows halfselect_snm (at least 200 mV) and
halfselect_xcheck (0.9 to 1.11) of signoff/sram11t.toml hold them. With the
first sizes (stack 0.42 / 0.935 um, access 0.485 um) the schematic cell lost
the state at sf_m40 and sf_125.

.. list-table:: WL half-select of sram11t_unit, signoff run of make test on 2026-12-25
   :header-rows: 1

   * - Corner
     - SNM (mV)
     - xcheck_ratio
   * - tt_27
     - 323.85
     - 1.0141
   * - tt_m40
     - 350.06
     - 1.0136
   * - tt_125
     - 291.51
     - 1.0145
   * - ss_m40
     - 381.87
     - 1.0092
   * - ss_125
     - 334.01
     - 1.0111
   * - ff_m40
     - 312.57
     - 1.0170
   * - ff_125
     - 251.84
     - 1.0183
   * - sf_m40
     - 261.46
     - 1.0120
   * - sf_125
     - 204.33
     - 1.0149
   * - fs_m40
     - 423.61
     - 1.0150
   * - fs_125
     - 363.38
     - 1.0134

The half-select ratios lie 0.9 % to 1.8 % above 1, against 0.05 % to
0.21 % for hold; the run above does not show why. The sizing sweep's
schematic figure at tt 27 C (319.74 mV) lies within 1.3 % of both lobes of
the extraction (323.85 and 323.86 mV in the test_benches run of the same
make test).

Write with both footers on
--------------------------

The write margin is VDD minus the lowest WL level that writes the cell
within a 1 ns WL pulse, under the library's write signalling, where one
footer is cut. With the footer cut the rising node has no pull-down, so no
gate noise holds the old state: the write butterfly and its noise search
both reach the end of their range, and the bench prints the library write's
butterfly as capped at the sweep window. The noise search counts a sweep
whose top already holds the new data as capped, although it meets a fold
between two new-data states near 1.4 to 1.5 V further down. No ratio is
taken for the library write.

At sf_m40 and sf_125 the geometry used to find a shallow neck near the
diagonal of that eye (1305.9 and 1561.2 mV). It is such a fold: the noise
search's sweep at sf_m40 jumps near 1.295 V from Q = 1.382 V, NQ = 0.093 V
to Q = 1.787 V, NQ = 0.025 V, and both states store the written 1.
butterfly.py therefore applies the noise search's own test to the state
that appears at the neck. It follows that state towards the data edge, the
way it moves as the noise grows, and keeps the neck only if the node on
the bit line that the write takes high (Q for a write of 1, NQ for a write
of 0) comes down to VDD/2 or below on that way. Otherwise it prints the
margin as capped, with old_state = 0, and the bench says that the curves
reach no old state. A test on the sign of Q - NQ would not serve here,
because the state that the uncut write's noise search follows crosses
Q = NQ only near 1.07 V of noise, where its gates lie beyond the rails
that the curves sweep. On the curves of the clean-clone CI run at d9d3b51,
the state born at the uncut write's neck comes down to 0.64 to 0.79 V at
the eleven corners, and that of the library write stays at 1.32 V or above.
The library write butterfly is now capped at every corner.

The write curves are taken with the loop broken at the gates, as the hold
curves are: each copy drives one inverter's gates from the sweep source
and leaves both storage nodes free. Until the 6T peer was measured they
were taken by forcing a storage node, which drew the opposite inverter's
current through the shared supply resistance. On the peer's 1.80 um
pull-downs at ff_m40 that folded one curve back on itself, and on the 11T
cell it lifted the uncut write butterfly by 0.5 % to 2.3 % (write_xcheck
1.0096 to 1.0265 then, 1.0015 to 1.0051 now).

The write geometry is cross-checked on the uncut write instead: the same
bit-line values with both footers on (LW = RW = 1, WL = VDD), a bench
configuration chosen because its butterfly is finite, not a state that the
write driver produces. Its geometric margin and its noise search give
write.xcheck_ratio, and its margin shows what the footer cut buys.

.. list-table:: Writes of sram11t_unit, signoff run of make test on 2026-12-25
   :header-rows: 1

   * - Corner
     - write_margin, library (mV)
     - uncut write margin (mV)
     - uncut butterfly (mV)
     - write_xcheck (uncut)
   * - tt_27
     - 748.4
     - 666.2
     - 668.5
     - 1.0045
   * - tt_m40
     - 735.6
     - 678.5
     - 683.0
     - 1.0037
   * - tt_125
     - 780.0
     - 654.8
     - 647.6
     - 1.0033
   * - ss_m40
     - 670.6
     - 624.5
     - 682.5
     - 1.0044
   * - ss_125
     - 693.0
     - 585.8
     - 637.8
     - 1.0035
   * - ff_m40
     - 796.7
     - 726.0
     - 673.9
     - 1.005
   * - ff_125
     - 869.2
     - 711.0
     - 647.8
     - 1.0051
   * - sf_m40
     - 890.8
     - 846.8
     - 638.5
     - 1.0015
   * - sf_125
     - 917.6
     - 816.1
     - 632.5
     - 1.0032
   * - fs_m40
     - 588.0
     - 519.4
     - 689.9
     - 1.005
   * - fs_125
     - 661.4
     - 506.3
     - 621.2
     - 1.0028

At every corner the footer cut buys write margin: the library write's
margin lies 44.0 mV (sf_m40) to 158.2 mV (ff_125) above the uncut write's,
which is weakest at fs_125 (506.3 mV).

Mismatch samples
----------------

signoff runs the read and write benches over 40 fixed-seed mismatch
samples at tt_m40 and tt_125. read_snm_mc and write_margin_mc hold mean
minus 3 sigma of the samples, and the own rows read_xcheck_mc and
write_xcheck_mc hold every sample's cross-check ratio to the corners' band
of 0.9 to 1.11. A sample of the write bench computes only what these rows
judge: the library write's margin and the uncut write's butterfly with its
noise search.

The "before" figures come from the clean-clone CI run at d9d3b51, whose
decks took the curves and the noise searches from different copies of the
cell. The "after" figures come from the clean-clone CI run at 666b519 on
2026-12-26, with one cell in every deck. The per-sample ranges are read
from the run folders.

.. list-table:: Mismatch samples of sram11t_unit
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - read_snm_mc, worst corner tt_125 (mV)
     - 622.33 (mean 651.09, sigma 9.59)
     - 619.09 (mean 651.69, sigma 10.87)
   * - read_snm_mc at tt_m40 (mV)
     - 685.67 (mean 719.80, sigma 11.38)
     - 680.76 (mean 719.65, sigma 12.96)
   * - write_margin_mc, worst corner tt_m40 (mV)
     - 590.04 (mean 712.36, sigma 40.77)
     - 613.84 (mean 726.29, sigma 37.48)
   * - write_margin_mc at tt_125 (mV)
     - 627.64 (mean 755.30, sigma 42.56)
     - 654.12 (mean 768.62, sigma 38.17)
   * - read xcheck_ratio over the 80 samples
     - 0.9417 to 1.0638
     - 0.9998 to 1.0022
   * - write xcheck_ratio over the 80 samples
     - 0.8948 to 1.0375
     - 1.0026 to 1.0053

The two margins move within their sampling spread. Each lobe and each
write rests on the devices of one half of the cell, which were independent
draws before as well, so the fix changes which random devices a figure
sees but not its statistics. The cross-check ratios now spread as little
as at the corners (0.9995 to 1.0051). Sample 36 at tt_125,
where the uncut write 0 gave 606.2 mV by geometry against 677.5 mV by
noise (ratio 0.8948), gives 680.2 against 677.5 mV, and its curves are a
case of tests/test_write.tcl.

The half-select bench is not sampled in CI. A ``signoff sim`` of it over 40
samples at sf_125, with an added study row, run on 2026-12-26 with the
benches of 666b519 (main at 399134c), gave cross-check ratios of 1.0133 to
1.0268, against 0.72 to 1.33 with two cells at the periphery review. Its SNM
ranged from 115.83 to 235.76 mV (sigma 29.1 mV) over those samples, against
204.33 mV at the corner; the Monte Carlo study at the worst corners, outside
CI, is still to be run.
