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
``signoff run signoff/sram11t.toml`` of ``make test`` on 2026-12-25
(build/signoff/sram11t/spec). The lost state is the one whose butterfly lobe
is missing, as benches/butterfly.py reported it.

.. list-table:: Hold SNM (mV) of sram11t_unit
   :header-rows: 1

   * - Corner
     - Library table
     - Published table
     - State lost under the published table
   * - tt_27
     - 723.14
     - 0
     - Q = 1
   * - tt_m40
     - 764.44
     - 138.47
     - none
   * - tt_125
     - 629.82
     - 0
     - Q = 1
   * - ss_m40
     - 769.59
     - 220.13
     - none
   * - ss_125
     - 667.95
     - 0
     - Q = 1
   * - ff_m40
     - 741.99
     - 49.21
     - none
   * - ff_125
     - 583.76
     - 0
     - Q = 1
   * - sf_m40
     - 701.18
     - 239.25
     - none
   * - sf_125
     - 674.86
     - 0
     - Q = 1
   * - fs_m40
     - 746.11
     - 8.68
     - none
   * - fs_125
     - 565.09
     - 0
     - Q = 1

At 27 C and 125 C the published hold loses Q = 1 at DC at every process
corner, so under that table the cell is a dynamic memory for one data value.
At -40 C the off NM4 stack leaks more than the pull-ups and the state
survives, but with as little as 8.68 mV of margin at fs_m40. The library
table keeps at least 565.09 mV (fs_125) against the 400 mV of hold_snm.

The schematic-level check in tests/test_cell_dc.tcl shows the same loss on
the generated netlist at tt and 27 C: with RW low, a cell started at Q = 1
settles at Q = 0 in a DC operating point, while both states hold with both
footers on. It prints its table in every ``make test``.
