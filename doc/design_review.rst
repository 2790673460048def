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
     - Partly built. sram_sense is drawn with both inverters and the keeper
       on the first one's output, and benches/sense.tcl reads a stored 0
       through the extracted column to DOUT at every corner. Not built yet:
       the pattern bench comparing DOUT with the written D, and the Verilog
       model running the same vectors.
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
     - Partly built. sram_write_pulse, sram_write_driver and sram_wl_gate are
       drawn, and benches/write_path.tcl measures P at every corner with WE
       held 6 ns: 2127.5 to 3621.3 ps (doc/protocol.rst). Not built yet:
       the disturb bench on sram11t_col16, and a col16 case that holds WE
       high for 2 us at ff 125 C and fs 125 C and then reads back every
       row.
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
       weak_write fault is planted and not caught (373.5 mV at fs_m40 at the
       re-sized cell, 352 mV at the first sizes, each in the fault run of
       the signoff run of make test on 2026-12-25), so it stays listed in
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
     - Partly built. tiles/tiler.tcl places both dummies, and lvs of
       sram11t_col16, sram11t_tile8 and sram11t_tile16 passes in every CI
       run with WL[i] and RWL[i] as ports of their own, distinct from VSS;
       tests/test_tiles.tcl holds every row's WLC and RWL on that row's
       cells and side dummies only. Not built yet: the pattern bench
       reading rows 0 and 15 and columns 0 and 15.
   * - 5
     - Under a layout fault signoff can probe only nets labelled in the top
       cell. A pattern bench that probes RBL[j] or sets initial conditions on
       inner nodes would void its run under the RBL open and Q to NQ short
       faults, and a void run is not a catch.
     - serious
     - The tiler labels RBL[j] in the top cell. bit_errors is counted from
       DOUT alone, and the pattern writes every row before reading it, so no
       inner node needs an .ic.
     - Partly built. The tiler labels RBL[j] in the top cell of every tile
       on the precharge's RBL line. Not built yet: the pattern bench and
       rbl_open_pattern and q_nq_short_pattern, which must both be reported
       caught on a clean build.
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
       /usr/bin/time and a whole timed signoff run on 8 cores. The tiles now
       exist, and by the third round's cases 4 and 5 the pattern is timed
       on sram11t_trim, which is not built yet.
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
     - Built: the measured column value in sizing/inputs.tcl (rbl.c_rbl_ff
       of signoff sim at a265fcf), against which size_cell.tcl sizes the read
       stack and which it records in the sizes file, with its own tests in
       tests/test_sizing.tcl. tests/test_rbl.tcl holds the rbl hand check at
       tt_27 (t_half against C dV / I with the keeper's current subtracted,
       within 30 %) and compares the charge-measured C with the extracted C
       elements on RBL plus each device's model capacitance (within 20 %).
       doc/rbl.rst gives the figures.
   * - 8
     - The butterfly geometry breaks where the curves do not form two lobes.
       The published hold has one crossing, and an error there would void the
       binding hold rows at every corner.
     - moderate
     - The published table has its own bench (hold_published), and
       butterfly.py gives 0 for a missing lobe instead of an error.
     - tests/test_butterfly.py (unequal lobes in both orders, one crossing
       giving 0, a curve that starts a fraction of a mV past the rail, five
       crossings of half-select curves near a lost state, garbled, empty and
       missing curve files), the hold_published
       bench at every corner, and tests/test_cell_dc.tcl, where Q = 1 is lost
       at DC with RW low. doc/signalling.rst gives the figures.
   * - 9
     - A faulted read stack weaker than the keeper never pulls RBL to VDD/2,
       so the measure fails and voids the run instead of catching the fault.
     - moderate
     - The rbl bench measures within a bounded window and prints the window
       length as t_half_ns when RBL does not cross, with that measure listed
       in may_fail. The keeper is not weakened for the fault.
     - Built. The rbl bench is a command bench, so its own script decides:
       it pushes RBL and DOUT below VDD/2 from the window's end, so every
       measure finds a crossing and none needs may_fail, and it prints the
       window wherever RBL is still above VDD/2 at the end. The recorded read
       of a column whose NM7 are 20 um long (tests/cases/rbl/weak_stack.txt)
       gives the window in tests/test_rbl.tcl, and slow_read_stack is
       reported caught in every CI run.
   * - 10
     - Minimum-width read devices already meet the rbl_delay row, so the
       slow_read_stack fault needs NM7 about 4 to 9 um long, which a cell of
       fixed size cannot hold.
     - moderate
     - The cell scripts take every W and L from the sizes file and the cell
       grows to fit. The fault length comes from the same hand calculation
       with margin, and the faulted layout must stay DRC clean.
     - Built. The hand calculation gives NM7 0.42/2.00 um, 5.7 ns by C dV /
       I at ss 125 C with the averaged stack and keeper currents
       (tests/faults/slow_read_stack.patch). The cell grows from 3.150 to
       4.050 um wide, and the write driver keeps its devices within the
       bitcell's main strip so that it follows. drc passed and lvs passed
       but for the four tap and ring rows of signoff/pending in ``signoff run
       --only drc,lvs`` on a copy of the sources of 5b021b6 with the patch
       applied (2026-12-26). The fault fails rbl_delay at the five 125 C
       corners (doc/rbl.rst).
   * - 11
     - ngspice places gmin (1e-12 S) across every junction, which adds 1.8 pA
       a junction at 1.8 V, about a third of a 30 pA cell.
     - moderate
     - The leakage benches and their hand-check decks set gmin to 1e-15 and
       state it.
     - benches/leak.tcl sets gmin to 1e-15. tests/test_benches.tcl compares
       its figure at tt 27 C with the off currents of the devices and of the
       two-device read stack in a deck of its own (14.73 against 14.78 pA in
       the make test of 2026-12-25 at the re-sized cell).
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
       state, one noise copy a deck. Each bench was timed, one after
       another on the idle 8-core machine, on the extracted unit at tt 27 C
       with the header of the signoff run of make test on 2026-12-25: hold
       6.1 s, read 5.7 s, halfselect 7.2 s, hold_published 5.3 s, write
       33.8 s (each bisection 4 to 6 s in one ngspice process, each set of
       four write-mode curves about 8 s in one sweep), ncurve 1.7 s, leak
       0.4 s and retention 17.7 s. In that signoff run the spec check took
       730 s on 8 cores, most of it the write bench's 91 runs (11 corners
       and 80 mismatch samples).
   * - 13
     - A Liberty file per corner from transient runs on tile16 (about 250
       runs a corner) would add 2 to 5 core hours to CI.
     - moderate
     - The characteriser works on the column with the row load taken from the
       tile extraction, and its cost is measured in its own issue before CI
       builds it.
     - Not built yet. A timed characterisation of one corner. The tile
       extraction that gives the row load exists (pex of sram11t_tile16 in
       every CI run).

Of the parts these findings name, the library now has the sizing script, the
leaf cells sram11t_cell and sram_tap, the unit sram11t_unit, the DC and
write benches of the unit with benches/butterfly.py, and the periphery
cells sram_precharge, sram_sense, sram_write_driver, sram_wl_gate and
sram_write_pulse with their benches, the dummies sram_dummy_row and
sram_dummy_col, the guard ring, the tiles sram11t_col16, sram11t_tile8
and sram11t_tile16 with checks/ring_taps.py and benches/geometry.py, and
the rbl bench on the extracted sram11t_col16 with the slow_read_stack
fault. The
unit, the periphery cells and the tiles are signed off for drc (KLayout deck
and Magic full rules), lvs and pex in every CI run, through ``signoff run
signoff/sram11t.toml`` called from ``make test``.
Every bench, cell, view and fault marked not built yet above is a row of
signoff/pending until it is built.

Cases from the second review
----------------------------

A second reading of the plan, without simulation, found three more cases
(the first three rows below). Each concerns a part that is not built yet,
and its fix is a rule written into that part's description. A later review
of the parts still to come and measurements at the review of the landed
bitcell added cases 4 to 10 of the plan's second round (the rows after
them), which the re-sizing of the bitcell answered where they concern the
cell and its benches.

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
     - Partly built. The write_path bench writes with one WE pulse per
       write, and write_timing measures the WE low time that re-arms P and
       the setup and hold of D and WL at tt_27 in CI and at all eleven
       corners in ``make characterise`` (doc/write_timing.rst);
       doc/protocol.rst states the limits. Not built yet: the pattern bench,
       the Verilog model, Liberty and the datasheet.
   * - Precharging RBL during a write makes the precharge fight the write
       driver, because the same PCB drives the BL and NBL pull-ups. Every
       column then draws static current while WE is high, and the low bit line
       stays above VSS.
     - sram_precharge pulls up RBL only, under PCB. BL and NBL are held at 1
       by the idle write driver.
     - Built. sram_precharge pulls up RBL only, and the write_path bench
       writes with BL and NBL driven by the write driver alone.
   * - Magic extracts every p-tap as one substrate node, so a guard ring with
       no metal connection to VSS passes every check. A tap strap or a VSS
       rail cut off from the supply metal hides in the same way.
     - The ring and tap check also requires a path in metal only, through no
       well or substrate, from the ring and from every VSS strap and rail to
       the VSS port. One missing connection is planted as a fault.
     - Built. sram_tap joins the bottom and top VSS rails with a metal2 VSS
       strap, and the tiler joins the guard ring to every VSS strap with a
       via1 where the strap crosses the ring. checks/ring_taps.py, run as the
       ring_taps bench on sram11t_tile8 and sram11t_tile16, counts the metal
       nets on a p-tap or labelled VSS that reach the VSS port only through
       tap, well or substrate (own rows ring_vss_metal and
       ring_vss_metal_tile8, at most 0), beside the closed ring, the tap
       distance and the strap pitch. The fault ring_vss_metal leaves the
       vias out: lvs and drc of tile16 still pass, and the ring_vss_metal
       row fails. ring_gap leaves one ring segment out and fails
       ring_closed.
   * - 4: A word line outside the write pulse P, with BL = NBL = 1 and both
       footers on, reads the cell through both access devices. With the
       first sizes (cell ratio near 0.07) the schematic lost the state at
       sf 125 C and sf -40 C.
     - The cells' word line is WL AND P, from one pulse generator a tile and
       a WL gate on every row. The bitcell is also sized to keep a WL
       half-select SNM of at least 200 mV at its worst corner.
     - Cell side built. sizing/size_cell.tcl takes the half-select SNM at
       every corner as a sizing target, and the halfselect bench
       (benches/dc_margin.tcl halfselect) prints it with its noise-injection
       cross-check on the extracted unit at all eleven corners, judged by
       the own rows halfselect_snm (at least 200 mV) and halfselect_xcheck
       in signoff/sram11t.toml. sram_write_pulse and sram_wl_gate are drawn,
       and the write_path bench holds the cells' word line inside the
       window that the driver holds the written lines at every corner (own
       rows write_wlc_lead and write_wlc_lag).
   * - 5: Liberty from separate transient runs costs about 36 core-hours
       over 11 corners.
     - One ngspice process a corner with alter on sources and loads.
     - Not built yet (pending row library:view:liberty).
   * - 6: The pattern on tile16 at 11 corners plus two faults may not fit
       60 minutes.
     - The pattern issue times one extracted tile16 run first.
     - Not built yet (pending rows of the pattern bench and sram11t_trim);
       sram11t_tile16 is built.
   * - 7: The disturb bench has no finite result at -40 C, where the cut
       state survives at DC.
     - A bounded window printed as a lower bound, the measure in may_fail,
       LW or RW forced by a source, and a hand check at 125 C.
     - Not built yet (pending row library:bench:disturb).
   * - 8: The hold and read butterflies forced a storage node of the intact
       extracted cell, so the opposite inverter drove current into the
       source through shared supply resistance, about 1 % optimistic.
     - The transfer curves are taken with the loop broken at the gates.
     - Built. benches/dc_margin.tcl drives one inverter's gates from a
       source and leaves its output free, for hold, hold_published, read
       and halfselect. The hold and read cross-check ratios of the signoff
       run named in README.md lie within 1.003 of 1. tests/test_benches.tcl
       compares the lobes of the extraction with the sizing sweep's
       schematic figures at tt 27 C within 5 %.
   * - 9: The footed pull-down was lengthened to 0.935 um for a trip point
       at VDD/2, which doubled the cell width and lowered the worst hold SNM.
     - The stack is sized by worst-corner margins per area.
     - Built. sizing/size_cell.tcl runs the benches on the schematic unit at
       all eleven corners for each candidate and keeps the smallest drawn
       cell that meets the sizing targets; its table is
       sizing/sram11t.sweep. README.md gives the chosen sizes and areas.
   * - 10: With a footer cut both write butterfly methods stop at the sweep
       window, and the write bench printed xcheck_ratio = 1.0 from two
       capped values.
     - The write geometry is cross-checked on the uncut write (both footers
       on), and two capped values give no ratio and fail the bench.
     - Built. benches/write.tcl runs the bisection, the butterfly and the
       noise search on the uncut write too, and prints uncut_wm_mv,
       uncut_butterfly_mv and xcheck_ratio from the uncut pair; the own
       stretch rows uncut_write_margin and uncut_write_butterfly print the
       first two at every corner. tests/test_write.tcl holds a capped pair
       that must fail. On the weak_write fault's copy at ff -40 C the uncut
       eye narrows to the data edge, and the geometric margin is reported
       capped. With the window standing in for it the ratio was 3.93,
       against a noise search within 1.3 % of the edge value. The 6T peer
       with a 2.00 um pull-down showed the same at fs 125 C (3.60, edge
       within 3.9 %). Since the 6T peer's sizing, a capped geometric margin
       beside a noise search that finds the old state is taken at the data
       edge; tests/test_write.tcl holds both pairs (uncut_edge_neck and
       peer_edge_neck).

Cases from the third review
---------------------------

The third round came after the periphery landed. Cases 1 to 3 and 8 are
measurements of that review, cases 4 to 7 came from a reading of the
changed plan. This release answers cases 1 to 3 and 7; the others concern
benches and studies that are not built yet.

.. list-table:: Cases from the third review
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1: A Monte Carlo sample's butterfly joined two random cells, because
       ngspice draws mismatch for each instance and the curve decks took
       the two curves from two copies, the noise searches from a third and
       the two writes from two more. The read cross-check over CI's 80
       samples spanned 0.9417 to 1.0638.
     - serious
     - Every deck of the hold, read, half-select and write benches holds the
       one cell x1, prints the delvto of its devices, and the bench fails
       when a deck's draws differ from the first deck's. The own rows
       read_xcheck_mc and write_xcheck_mc hold every sample's ratio to 0.9
       to 1.11.
     - Built. tests/test_benches.tcl runs the read and the write bench in
       sample 36 at tt_125 and compares the draws of every deck's log, and
       shows that two copies in one deck draw different cells. In the
       clean-clone CI run at 666b519 the read ratio spans 0.9998 to 1.0022
       and the write ratio 1.0026 to 1.0053 over the 80 samples
       (doc/signalling.rst).
   * - 2: The write cross-check fell to 0.8948 in sample 36 at tt_125
       (uncut write 0: geometric 606.2 mV, noise 677.5 mV), and no row
       judged a sample's cross-check.
     - serious
     - Case 1's fix. The curves keep their sweep from 0 to VDD.
     - Built. Sample 36 gives 680.2 against 677.5 mV (ratio 1.0047), and its
       curves and fine noise sweeps are the case sample_36_one_cell of
       tests/test_write.tcl, which must stay finite and inside the band.
   * - 3: CI took 67 core-minutes before any tile existed, of which the
       write bench's samples spent about half on figures that no sampled
       row judges, and write_timing ran at three corners.
     - serious
     - A write sample computes only the library margin and the uncut
       butterfly. write_timing runs at tt_27 in CI and at every corner in
       ``make characterise``, which writes doc/write_timing.rst.
     - Built. README.md gives the clean-clone CI run's wall time on 8 and
       on 2 cores, its core-minutes and the cost of each bench.
   * - 4 and 5: The pattern on tile16 costs about 173 core-minutes for the
       13 runs that CI needs, and the trimmed array with its ring, taps and
       buffers 30 to 39.
     - serious
     - CI judges the pattern on sram11t_trim within 40 core-minutes, and
       tile16 runs outside CI.
     - Not built yet (pending rows library:tile:sram11t_trim and
       library:bench:pattern).
   * - 6: The crossing of the passives against the transistor corner
       changes nothing through signoff's res and cap keys.
     - moderate
     - The crossings study scales a copy of the extracted netlist by the
       kit's ratios.
     - Not built yet (pending row library:study:crossings).
   * - 7: The library write's butterfly was not capped at sf (1305.9 mV at
       sf_m40, 1561.2 mV at sf_125), because the geometry took a fold
       between two states that both hold the written data for a margin.
     - moderate
     - butterfly.py follows the state that appears at the neck towards the
       data edge and keeps the neck only where the node on the bit line
       that the write takes high comes down to VDD/2, the noise search's
       own test. A sign test on Q - NQ within the swept curves would cap
       the uncut write at every corner, so it is not used.
     - Built. tests/test_butterfly.py holds the sf_m40 and sf_125 curves,
       which must print capped with old_state = 0, the uncut tt_27 curves,
       which must stay finite, and synthetic eyes with the node 1 mV on
       each side of VDD/2. write_butterfly is capped at all eleven corners
       in the run at 666b519.
   * - 8: The RBL bench held the 15 unselected cells at the data that
       helps the discharge.
     - moderate
     - The 15 other cells store Q = 1 for the delay.
     - Built in benches/rbl.tcl, whose two decks read Q = 0 in rows 15 and 0
       with the other cells at 1. The hand check at tt_27 in
       tests/test_rbl.tcl runs on the same decks.
