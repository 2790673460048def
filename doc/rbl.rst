Read bit line of the 16-row column
==================================

A read discharges RBL through the selected cell's stack (NM5 and NM6 on
RWL, NM7 on NQ) against the sense's keeper, after PCB has precharged it.
On sram11t_col16 RBL carries the 16 cells' stacks, the NM5 drains of the
two dummy rows, the precharge pfet, the keeper and the gates of the first
sense inverter. The locked row rbl_delay holds the time from RWL at VDD/2 to
RBL at VDD/2 to at most 3 ns at every corner.

The rbl bench
-------------

``benches/rbl.tcl`` runs two decks on the RC-extracted column at each
corner. Each deck reads Q = 0, in row 15 (the top row, farthest from the
sense) and in row 0, while the other 15 cells store Q = 1, so that no
unselected stack leaks onto RBL and helps the discharge. The stored data
come from the operating point, set on the cells' storage nets, which the
extraction names after the schematic. RBL starts at VSS, PCB restores it for
2 ns, and the read row's RWL then rises through a sky130_fd_sc_hd__buf_2 on
its own supply. DOUT is loaded with 5 fF.

The bench prints the slower of the two reads for RWL at VDD/2 to RBL at
VDD/2 (t_half_ns, the rbl_delay row) and to DOUT at VDD/2 (read_delay_ns,
a stretch row). Each read is bounded by a window of 5 ns from the buffer's
input. Where RBL is still above VDD/2 at the window's end, the bench prints
the window, about 4.86 ns from RWL, so a stack weaker than the keeper fails
rbl_delay by its value and no measure fails.

The RBL capacitance (c_rbl_ff, a stretch row) is the charge of the
precharge from RBL at VDD/2 to the end of the precharge, over that rise.
An ammeter sits on the precharge pfet's supply terminal and another between
RBL and the keeper's drain. The keeper is measured on its RBL side because
its gate falls during the precharge and pulls charge through its source
that never reaches RBL (3.5 fC at tt_27, about 4 fF). The two reads'
capacitances must agree within 2 %.

The decks use a 100 ps time step. A rerun of the bench at a265fcf with a
5 ps step on 2026-12-26 gave t_half 0.5622 ns against 0.5594 ns at tt_27 and
0.9023 ns against 0.9023 ns at ss_125, a read delay 0.9 % longer at tt_27
and 0.2 % shorter at ss_125, and a capacitance 2.6 % and 2.2 % higher
(41.09 and 41.74 fF).

Results
-------

From ``signoff sim signoff/sram11t.toml rbl -j 4`` at commit a265fcf on
2026-12-26. Row 15 is the slower read at every corner, by 2 to 4 ps.

.. list-table:: rbl bench by corner
   :header-rows: 1

   * - Corner
     - t_half (ns)
     - Read delay (ns)
     - RBL capacitance (fF)
   * - tt_27
     - 0.5594
     - 0.8536
     - 40.06
   * - tt_m40
     - 0.4855
     - 0.8238
     - 40.15
   * - tt_125
     - 0.6568
     - 0.9167
     - 40.35
   * - ss_m40
     - 0.6489
     - 1.1027
     - 40.28
   * - ss_125
     - 0.9023
     - 1.2308
     - 40.85
   * - ff_m40
     - 0.3886
     - 0.6376
     - 39.24
   * - ff_125
     - 0.5140
     - 0.7252
     - 40.34
   * - sf_m40
     - 0.3828
     - 0.7286
     - 39.78
   * - sf_125
     - 0.5114
     - 0.8023
     - 39.52
   * - fs_m40
     - 0.6471
     - 0.9685
     - 40.49
   * - fs_125
     - 0.8692
     - 1.0690
     - 41.44

rbl_delay is met with 2.1 ns to spare at ss_125. The read delay of 0.85 ns
at tt_27 and 1.23 ns at ss_125 lies within the trial on a 16 x 2 array of
extracted units (0.69 to 0.92 ns at tt_27, 0.97 to 1.33 ns at ss_125).

Capacitance
-----------

The sizing script first sized the read stack against 24.20 fF at ss 125 C,
estimated from the drawn pitch. The column measures 39.24 to 41.44 fF, and
``sizing/inputs.tcl`` now holds the measured figure of every corner. The
stack stays at 0.42/0.15 um, with an estimated half discharge of 0.919 ns
at ss 125 C against the sizing target of 1.5 ns.

At tt_27 ``tests/test_rbl.tcl`` splits the measured 40.06 fF as follows (the
``make test`` of the clean-clone CI runs at 32affdc and 540f2d8 on
2026-12-26 printed the same figures, which this section and the next
quote):

- The extracted C elements on RBL, which hold only wiring, sum to
  29.46 fF. Of these, 10.55 fF couple to RW and 9.82 fF to NBL, the metal2
  tracks on either side of RBL, and 2.90 fF and 2.16 fF go to VSS and VDD.
- The 21 devices on RBL add 7.19 fF from their models at RBL = 3/4 VDD
  (junction and overlap capacitance where a drain or source is on RBL, the
  whole gate capacitance of the sense inverter).

Wiring is therefore about three quarters of the load. The sum of 36.65 fF
lies 9 % under the charge measurement, which also holds the sense
inverter's Miller charge while its output switches and the junctions'
larger capacitance below 3/4 VDD. The test holds the two within 20 %.

Hand check
----------

At tt_27 the selected stack on the extracted column carries 65.70 uA at
RBL = VDD/2 with RWL high (RWL high less RWL low), and the keeper supplies
0.80 uA there. C dV / I with 40.06 fF and 0.9 V gives 555.6 ps against the
bench's 559.4 ps. The test holds them within 30 %.

The three read devices alone (kit devices of the sizes file in series,
without wiring) carry 69.42 uA at the same bias, so the column keeps 94.6 %
of it. The li1 of the cell's VSS column, which took about 14 % of the
N-curve's read current, costs the read stack 5.4 % here.

The slow_read_stack fault
-------------------------

The fault draws NM7 2.00 um long at 0.42 um (``tests/faults/slow_read_stack.patch``).
The length comes from ss 125 C device decks: the stack with NM7 2.00 um long
sinks 12.35 uA averaged over RBL from VDD to VDD/2, the keeper with its gate
on VSS supplies 5.85 uA, and C dV / I with 40.85 fF gives 5.7 ns, about
twice the limit. The cell grows from 3.150 to 4.050 um wide. drc passed,
and lvs passed but for the four tap and ring rows of signoff/pending, in
``signoff run --only drc,lvs`` on a copy of the sources of 5b021b6 with the
patch applied (2026-12-26). The keeper is unchanged.

In the fault run of ``signoff run --only faults`` on a configuration holding
this fault alone, at a265fcf, rbl_delay failed at the five 125 C corners,
worst 4.8546 ns at fs_125 (RBL still above VDD/2 at the window's end), and
the eleven corners ranged from 1.4975 to 4.8546 ns.
