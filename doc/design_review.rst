Design review
=============

The design review of the first-release plan found thirteen faults in it
before any layout was drawn. The table below restates each finding and
gives the library's answer, with the test or run that covers it.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 3 27 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RBL stays high when Q = 1, so a single sense inverter gives DOUT = 0
       for a stored 1. Every read of the pattern would return the inverse of D.
     - serious
     - sram_sense has two inverters, so DOUT follows Q. The keeper gate is
       taken from the first inverter, which keeps the DOUT load off the keeper.
     - Not built yet. The pattern bench will compare DOUT with the written D,
       and the Verilog model will run the same vectors.
   * - 2
     - LW and RW are column lines, so a write cuts one footer in every
       unselected cell of the written column for as long as WE is high. A
       cell whose low node loses its footer holds it only dynamically, and in
       a schematic trial it flipped after 179 ns at fs 125 C.
     - serious
     - The write driver cuts the footer only during a self-timed pulse P after
       WE rises, longer than the slowest write and far shorter than the
       disturb time. The disturb time is printed at every corner
       (halfselect_retention), and the datasheet gives the WE limit that
       follows from it.
     - Not built yet. The disturb bench on sram11t_col16 at every corner, and
       a col16 case that holds WE high for 2 us at ff 125 C and fs 125 C and
       then reads back every row.
   * - 3
     - A write margin taken as the largest square between write-mode curves
       cannot fail. With the footer cut the rising node has no pull-down, the
       eye opens to the sweep window. In a trial a WL sweep held for 1 us
       still wrote the cell with the weak_write sizes at 1.2 V.
     - serious
     - The margin is VDD minus the lowest WL level that writes the cell within
       a 1 ns WL pulse, the worse of write 0 and write 1, found by bisection.
       The write butterfly stays as a printed figure capped at the sweep
       window. Should the weak_write fault survive this definition, it is
       listed with the analysis and the design is not weakened to catch it.
     - benches/write.tcl at every corner and over 40 mismatch samples at
       tt_m40 and tt_125, and tests/test_write.tcl, which compares the
       bisection with a 5 mV WL sweep at tt 27 C. tests/test_butterfly.py
       holds the bistable write pair that must give a negative margin. The
       weak_write fault is planted and not caught (352 mV at fs_m40 in the
       fault run of make test on 2026-12-25), so it stays listed in
       signoff/pending.
   * - 4
     - A single dummy cell for the whole ring either ties WL and RWL to the
       off level where they cross the side dummies, or cuts them.
     - serious
     - Two dummies are drawn. sram_dummy_row ties its row lines off and serves
       the top and bottom rows and the corners. sram_dummy_col passes WL and
       RWL through, with its own gates cut from them and tied off. In the
       bitcell WL and RWL already run on metal1 across the cell and the tap
       strap.
     - Not built yet. LVS of tile8 and tile16 with WL[i] and RWL[i] distinct
       from VSS, and the pattern bench reading rows 0 and 15 and columns 0
       and 15.
   * - 5
     - Under a layout fault signoff can probe only nets labelled in the top
       cell. A pattern bench that probes RBL[j] or sets initial conditions on
       inner nodes would void its run under the RBL open and Q to NQ short
       faults, and a void run is not a catch.
     - serious
     - The tiler labels RBL[j] in the top cell. bit_errors is counted from
       DOUT alone, and the pattern writes every row before reading it, so no
       inner node needs an .ic.
     - Not built yet. rbl_open_pattern and q_nq_short_pattern, run on a clean
       build, must both be reported caught.
   * - 6
     - The pattern at 11 corners, and again at 11 for each pattern fault, does
       not fit in 60 minutes of CI. ngspice alone spent 3.5 minutes and
       2.9 GB setting up the 2,816 kit devices of a 16 x 16 array.
     - serious
     - The locked row pattern_tt holds the pattern at tt 27 C, and the faults
       aim at it, so each fault costs one run. One pattern run is held to
       10 minutes and its measured peak memory sets -j. If short accesses,
       fewer saved nodes and fewer dummy devices do not reach that, the choice
       between a trimmed array in CI and the full tile outside it is made
       openly.
     - Not built yet. A timed signoff sim of pattern at ss_125 under
       /usr/bin/time and a whole timed signoff run on 8 cores, both measured
       in the first tile issue.
   * - 7
     - The extracted C elements on RBL hold only the wiring, because the kit
       leaves junction capacitance to the device models. Sizing from them
       makes the read stack about half as wide as needed, and a C dV / I hand
       check gives half the simulated delay.
     - serious
     - sizing/size_cell.tcl estimates the RBL capacitance from the drawn
       pitch, a wire capacitance per um and the NM5 drain capacitance measured
       in a single-device deck, and records which value it used. The value
       measured on the column replaces the estimate once the column exists.
       The RBL hand check subtracts the keeper current from I, and the
       leakage hand check takes the two-device read stack from its own deck.
     - Built: the estimate and its record in size_cell.tcl, whose own tests
       are tests/test_sizing.tcl. Not built yet: the measured column value,
       the rbl hand check at tt within 30 %, and the comparison of the summed
       C elements with the charge-measured C.
   * - 8
     - The butterfly geometry breaks where the curves do not form two lobes.
       The published hold has one crossing, and an error there would void the
       binding hold rows at every corner.
     - moderate
     - The published table has its own bench (hold_published), and
       butterfly.py gives 0 for a missing lobe instead of an error.
     - tests/test_butterfly.py (unequal lobes in both orders, one crossing
       giving 0, garbled, empty and missing curve files), the hold_published
       bench at every corner, and tests/test_cell_dc.tcl, where Q = 1 is lost
       at DC with RW low. doc/signalling.rst gives the figures.
   * - 9
     - A faulted read stack weaker than the keeper never pulls RBL to VDD/2,
       so the measure fails and voids the run instead of catching the fault.
     - moderate
     - The rbl bench measures within a bounded window and prints the window
       length as t_half_ns when RBL does not cross, with that measure listed
       in may_fail. The keeper is not weakened for the fault.
     - Not built yet. A case in tests/cases with a stack weaker than the
       keeper must give a failing t_half_ns, and slow_read_stack must be
       reported caught.
   * - 10
     - Minimum-width read devices already meet the rbl_delay row, so the
       slow_read_stack fault needs NM7 about 4 to 9 um long, which a cell of
       fixed size cannot hold.
     - moderate
     - The cell scripts take every W and L from the sizes file and the cell
       grows to fit. The fault length comes from the same hand calculation
       with margin, and the faulted layout must stay DRC clean.
     - Partly built. cells/\*.tcl already read every W and L from
       sizing/sram11t.sizes, so the drawn cell grows with a size. Not built
       yet: the slow_read_stack fault, drc of its faulted copy, and rbl on the
       faulted column crossing after more than 3 ns.
   * - 11
     - ngspice places gmin (1e-12 S) across every junction, which adds 1.8 pA
       a junction at 1.8 V, about a third of a 30 pA cell.
     - moderate
     - The leakage benches and their hand-check decks set gmin to 1e-15 and
       state it.
     - benches/leak.tcl sets gmin to 1e-15. tests/test_benches.tcl compares
       its figure at tt 27 C with the off currents of the devices and of the
       two-device read stack in a deck of its own (14.69 against 14.74 pA).
       The run with both gmin values is not built yet.
   * - 12
     - A flip search stepped with alterparam and reset reloads the models at
       every step (about 2 s), so 1,400 steps take 45 minutes a run.
     - moderate
     - Each search is a single .dc sweep of the noise source from the stored
       state, read from the vector. Each bisection runs inside one ngspice
       process.
     - Under signoff's HSPICE-compatible ngspice mode every point after a
       flip needs gmin stepping, so each noise search runs a 10 mV sweep to
       find the flip and then the 1 mV sweep that is read, from the stored
       states. Measured by hand in signoff's run folders on 2026-12-25: hold
       3.3 s, read 2.7 s, and the whole write bench 14 s, of which the
       bisection in one ngspice process takes 1.9 s.
   * - 13
     - A Liberty file per corner from transient runs on tile16 (about 250
       runs a corner) would add 2 to 5 core hours to CI.
     - moderate
     - The characteriser works on the column with the row load taken from the
       tile extraction, and its cost is measured in its own issue before CI
       builds it.
     - Not built yet. A timed characterisation of one corner.

Of the parts these findings name, the library now has the sizing script, the
leaf cells sram11t_cell and sram_tap, the unit sram11t_unit, and the DC and
write benches of the unit with benches/butterfly.py. The unit is
signed off for drc (KLayout deck and Magic full rules), lvs and pex in every CI
run, through ``signoff run signoff/sram11t.toml`` called from ``make test``.
Every bench, cell, view and fault marked not built yet above is a row of
signoff/pending until it is built.

Cases from the second review
----------------------------

A second reading of the plan, without simulation, found three more cases. Each
concerns a part that is not built yet, and its fix is a rule written into that
part's description.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 34 36 30

   * - Case
     - Rule
     - State
   * - The footer is cut only once per WE rise, so a later row write under the
       same WE gets no cut. With WE held high, a second WL pulse 10 ns later
       sees LW = RW = 1, and the write then rests on NA2 overpowering PM2,
       which no row judges.
     - Each row write takes its own WE pulse. The WL pulse lies wholly inside
       the self-timed pulse P, D is stable throughout it, and a minimum WE low
       time re-arms P. The pattern bench, the Verilog model, the Liberty views
       and the datasheet use these limits.
     - Not built yet (pending row library:cell:sram_write_driver and the
       pattern bench).
   * - Precharging RBL during a write makes the precharge fight the write
       driver, because the same PCB drives the BL and NBL pull-ups. Every
       column then draws static current while WE is high, and the low bit line
       stays above VSS.
     - sram_precharge pulls up RBL only, under PCB. BL and NBL are held at 1
       by the idle write driver.
     - Not built yet (pending row library:cell:sram_precharge).
   * - Magic extracts every p-tap as one substrate node, so a guard ring with
       no metal connection to VSS passes every check. A tap strap or a VSS
       rail cut off from the supply metal hides in the same way.
     - ring_taps.lydrc also requires a path in metal only, through no well or
       substrate, from the ring and from every VSS strap and rail to the VSS
       port. One missing connection is planted as a fault.
     - Strap side built. sram_tap joins the bottom and top VSS rails with a
       metal2 VSS strap and carries a metal2 VDD strap, so inside sram11t_unit
       every VSS rail meets the VSS port in metal and not only through the
       substrate. The ring, ring_taps.lydrc and the tile-level path check are
       not built yet (pending rows).
