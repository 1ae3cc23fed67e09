Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working by hand
calculation from the requirements and the plan. A second set of cases came later from a reading of
the plan and the specification, with nothing simulated. Each finding that held is kept here with
the test or run that covers it. "Pending" means the part that covers it is not built yet, and the
item stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - SAE and the precharge switched on the same latch edges, so a read restarted the precharge
       before SAE isolated the sense nodes, and clearing SAE on a released bitline stepped it
       towards the old data.
     - serious
     - SAE is cleared by the clock-edge pulse while the precharge is still on. PCH_B returns only
       after SAE has passed a high-threshold sense and RWL has fallen (``sram_ctrl``).
     - readpath at every corner with 30 samples: W0, W1, R0, R1, R0 with ``dv_sae`` signed,
       ``sae_to_pch`` and ``bl_dip`` printed; macro reads at every corner.
   * - R2
     - A replica wordline that skipped the decoder led the far wordline, so the far column's write
       window closed early.
     - serious
     - RWL has its own row NOR and driver in ``sram_rowdec``, a full row of gate loads and wire in
       ``sram_replica``, and WEN and the precharge are held until RWL has fallen.
     - macro inverse-write phase at every corner, column 15 included; readpath prints
       ``write_window`` at its far-end column.
   * - R3
     - With SAE low the isolation devices conduct, so a write dragged the sense node and the output
       followed the write data.
     - serious
     - The output latch of ``sram_sense`` is set and reset only through stacks gated by SAE.
     - macro strobes Q after writes and deselected cycles against the last value read; readpath
       strobes Q after its final write.
   * - R4
     - A read-path bench with only the wordline load fired SAE early, so its swing was not the
       macro's.
     - serious
     - readpath carries the other 15 columns' gate loads and wire on WL, SAE, PCH_B and WEN, with
       its column at the far end.
     - ``step50`` (the macro deck's settings on its first 24 cycles) against readpath at ss and
       fs without mismatch, on the first reads of a 0 and a 1 in the far column (row 0 in both,
       then row 1 in the macro and row 15 in readpath): CLK to SAE within 6.3 ps, DONE to SAE
       within 8.0 ps, SAE to the precharge's return within 8.0 ps, the signed bitline split at
       SAE within 3.6 mV. The first comparison found CLK to SAE 11 to 15 ps early in readpath,
       and its clock wire now carries whole registers.
   * - R5
     - The macro run at a 10 ps step could not finish inside signoff's 30-minute limit.
     - serious
     - The macro deck runs with a 50 ps maximum step, reltol 2e-4 and ``minutes = 45``. The
       one-bit-a-word pass runs in a deck of its own at tt, so the deck at every corner holds
       the 72 cycles of the checkerboard, its inverse and the deselected cycles.
     - One macro run at ss and one whole ``signoff run`` are timed and recorded in the README.
       ``step50`` against ``step10`` (9.9 ps cap, reltol 1e-4) at ss: ``t_access`` 3.419 ns
       against 3.367 ns, 1.5% above, with no bit error in either; the tolerance study behind
       reltol 2e-4 is in the design notes.
   * - R6
     - Planted faults rerun their row at every corner, and a fault caught by the macro would take
       the run past the CI limit.
     - serious
     - Circuit faults aim at the snm, wm and model rows, the logic fault at bist, the layout fault
       at the column's own DRC or LVS.
     - The cell fault (the pull-up typed as wide as the pull-down, aimed at ``write_margin``) and
       the layout fault (a bitline via moved onto the other bitline, caught by the column's LVS)
       in the whole CI run. In the CI run of 57dc422 the model fault was caught by the ss stage row
       alone (the model bench at one corner) and the logic fault by ``bist_bench`` at tt, and the
       faults of the macro's configuration took 204 s after its rows.
   * - R7
     - The model's access sum left out stages and read 19% short.
     - serious
     - The model sums six stage delays, each from a block deck with its macro load.
     - The CI run of 57dc422: the model's access is within 0.51% of the transistors' at every
       corner (3.180 ns against 3.190 ns at ss).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - In a checkerboard a word's data depends only on A0, so a decoder that merges two addresses
       still reads back every word correctly.
     - serious
     - An address deck writes word i with only bit i high to every address and reads all 16
       words back, in a row of the project's own (``address_tt``).
     - address at tt. A test of its measurement feeds a decoder that takes A2 for A3 and counts
       16 misses, where the checkerboard counts none.
   * - C2
     - Inputs held 1 ns after the clock hide a hold failure, and no setup or hold figure was stated.
     - serious
     - Setup (0.4 ns) and hold (0.05 ns) at the pins are stated in the port table, from the
       register bench, with hold below the fastest kit flip-flop's clock-to-output (about 0.12 ns
       at ff in the kit's Liberty).
     - The macro deck changes the checkerboard's inputs at the hold limit and the inverse's at the
       setup limit, and the address deck its reads at the setup limit, at every corner for the
       macro and at tt for the address deck. Use of the figures in the controller's flow
       constraints: pending.
   * - C3
     - No transistor bench ran a cycle with CS low, so a set pulse not gated by CS would pass.
     - serious
     - The macro deck adds deselected cycles: writes of the opposite data after each write phase,
       and a deselected read after each read phase.
     - macro at every corner (the stored words are read back afterwards and Q is strobed).
   * - C4
     - Mismatch runs never overwrote an opposite bit inside the replica-timed pulse.
     - serious
     - readpath starts each written cell from the opposite value by initial conditions and counts
       a failed write in ``sense_errors``.
     - readpath at every corner with 30 samples.

Second review: layout, model, logic, faults and run time
--------------------------------------------------------

Held after the first cut had landed, on the plan for the drawn column, the model, the controller
and the planted faults, by reading the specification, the plan and the landed netlists. Nothing
was simulated in the review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A pulse-generator length typed ten times too long moves the model's access at ss from about
       3.4 to 4.4 ns, under the 5 ns limit, so a planted model fault of that kind is never caught.
     - serious
     - The model bench prints each of its six stage delays, and own rows hold each stage to its
       budget at ss with a stated margin, besides the access time.
     - The CI run of 57dc422: the planted slip in the replica (its two discharging pass gates at
       1.4 um in place of 0.14 um) moved far-end RWL to DONE at ss from 0.359 to 0.943 ns, past
       its 0.5 ns row, while the model's access stayed at 3.80 ns, under 5 ns. Four stage rows are
       met at ss; DONE to SAE (0.244 ns against 0.15) and SAE to Q (1.229 ns against 0.5) stay in
       ``signoff/pending`` with three attempts each.
   * - S2
     - Once the column is drawn, each extracted column carries its own segment of WL, PCH_B, WEN
       and SAE, so the macro's across-array capacitance estimates count that wire twice, and
       readpath's gate-only stand-ins no longer match the macro.
     - serious
     - The across-array capacitance estimates of WL, PCH_B, WEN and SAE left the macro and
       readpath (their resistances stay), readpath's stand-ins for the other 15 columns carry the
       extracted column's wiring capacitance, and the replica's RWL and RBL wire comes from it.
     - ``step50`` against readpath at ss and fs without mismatch on the extracted column, with the
       SAE driver sized for the drawn columns' wire: CLK to SAE within 3.4 ps, SAE to the
       precharge's return within 3.9 ps and the bitline split within 0.4 mV at both, DONE to SAE
       8.9 ps at fs and 15.6 ps at ss, which stays listed in ``signoff/pending``. The design notes
       give the three attempts. On the control of the read stages' attempts (8769fc9), DONE to SAE
       is 14.3 ps at ss and 6.6 ps at fs, CLK to SAE within 7.4 ps, SAE to the precharge's
       return within 9.5 ps and the split within 2.7 mV.
   * - S3
     - Dropping one tie row leaves every N+ area within about 8 um of a tie, so LU.b holds and LVS
       still matches, and a planted fault of that kind is never caught.
     - serious
     - The layout fault moves a bitline via so that BL and BLB short, which LVS sees. The logic
       fault and the eight coupling faults of the controller's testbench come with the controller.
     - The layout fault in the column's configuration: LVS finds 73 nets in the layout against 69
       in the schematic. The logic fault (element 3 of March C- stepping up) gave 2 wrong verdicts
       in the CI run of 57dc422, with the eight coupling faults forced.
   * - S4
     - The ``bist`` bench cannot reach a parameter file written by the model bench, since benches
       share no results.
     - serious
     - The ``bist`` bench runs the characterisation at tt itself and writes its own parameter file.
     - The CI run of 57dc422: the ``bist`` bench characterised the model at tt in its own run folder
       and gave 0 wrong verdicts and 0 unknown outputs after reset.
   * - S5
     - Power and leak started after the 150 readpath runs, the column's configuration runs after
       the main one, and the first cut took 62 minutes.
     - serious
     - The long single runs start first, and power and leak set their stored words by initial
       conditions and measure over few cycles. Every transient deck runs with KLU.
     - The whole ``.ci/run`` on a clean clone of c6ce4ff took 55.1 minutes on 8 cores, with the
       extracted column and the column's configuration in, against the 60-minute cap. It is
       recorded in the README.

Third review: the macro as an array
-----------------------------------

Held after every row of the specification was met, on the landed netlists, the column's GDS and
the documented runs, with the kit's DRC on four abutted columns and an extraction of three. The
plan was then changed, and the changed plan was reviewed once more (U1 to U5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - BL of one column and BLB of the next ran 0.31 um apart on Metal2, 10.1 fF between them, and
       the column's own extraction left that coupling out.
     - serious
     - The column is drawn as a tile with a VSS shield on Metal2 at each edge, so its own
       extraction carries what it sees in the array (23.7 fF on each bitline).
     - ``match`` on the tile's middle column: BL against BLB 0.27%, against the column alone
       0.43%, both at most 2%.
   * - T2
     - The wordline ran in poly from column to column, about 1.5 kohm across the row.
     - serious
     - A 0.3 um Metal3 strap across every cell, contacted to both pass gates in each cell and
       continuous at the column edge; 12.8 ohm across 16 columns and the replica, 14.9 ohm at the
       high corner of the sheet resistance, which the macro and readpath now use (15 ohm).
     - LVS of the three-column tile with each wordline one net; the resistance is worked out in
       the design notes.
   * - T3
     - D and the control lines had no free track to the column's bottom edge.
     - serious
     - D, Q, PCH_B, WEN, SAE, SAEB, ISO and CLRB reach the bottom edge on tracks of their own,
       and each wordline its strap at the column edges.
     - DRC and LVS of the three-column tile with D and Q of each column wired to its bottom edge.
   * - T4
     - The sense amplifier was not drawn as a mirror image, which gave about 7 mV of systematic
       offset by estimate.
     - serious
     - The pairs, isolation devices, restore pull-ups, straps and their neighbours are mirror
       images about the centre line.
     - ``systematic_offset`` at tt, at most 2 mV: 4.22 mV, the same as before the redraw, so its
       source lies outside the drawing. It is on the open list.
   * - T5
     - The CLK pin drove 22 registers and the pulse generator, 68.5 fF.
     - serious
     - A clock buffer in ``sram_ctrl`` clocks the 22 registers and the pulse generator from its
       output CLKBUF, and the register's first data inverter is 0.5 um long to keep the hold at
       the pins.
     - ``cin_clk`` at tt, at most 10 fF: 8.41 fF. ``pin_timing`` at ss and ff with CLK edges of
       50 to 600 ps, in the datasheet.
   * - T6
     - The sense nodes were restored through the bitlines and left a residual split.
     - serious
     - After a read the clear pulse raises ISO, which holds the isolation off, and lowers CLRB,
       which pulls both sense nodes up once SAE is down.
     - readpath rows ``sense_restore``, ``bitline_residual``, ``write_window`` and
       ``sae_to_pch`` at every corner with 30 samples.
   * - T7
     - Only done reset the timing latch, so a late or missing done carried a wordline into the
       next cycle.
     - serious
     - The clear pulse resets the latch through its done side, and turns the precharge on, so the
       bitlines are restored before the next wordline even after a pulse that only the edge ended.
     - ``dead_replica`` at tt, ss and ff, 0 cells in error; 1 cell in error at tt and ss on a copy
       without the edge reset, and 2 at ss with the reset but without the precharge term.
   * - T8
     - The output latch's node OB rose only through a keeper, 1.229 ns from SAE to Q at ss.
     - serious
     - Both nodes are driven both ways, through NMOS enables on SAE and PMOS enables on SAEB.
     - ``stage_sae_q`` at ss: 0.470 ns against 0.5 ns on the extracted tile.
   * - T9
     - SAE carried 8.2 fF of wire a column, and DONE to SAE took 0.244 ns.
     - serious
     - SAE is one line a column with no spine, and the sense amplifier's clear logic moved into
       the control; the drawn SAE still carries 6.72 fF a column on its run to the bottom edge.
     - ``stage_done_sae`` at ss: 0.194 ns against 0.15 ns, on the open list with its attempts;
       ``energy`` before and after in the design notes.
   * - U1
     - CI came close to its 60-minute cap.
     - serious
     - readpath starts from initial conditions with five cycles, and the ``macro`` and ``step50``
       decks hold the 50 ps cap only where the circuit switches.
     - the whole ``.ci/run`` on a clean clone, with the time and core-minutes of each bench in the
       README.
   * - U2
     - A Metal2 shield seemed not to fit the 2.56 um pitch.
     - serious
     - The pitch was settled on a shielded pair of columns first and stayed at 2.56 um, with the
       bitlines stepping in away from the wordline contact; the column is 235.9 um².
     - the tile's DRC and LVS; ``area``; ``stage_rwl_done`` (0.408 ns with three replica cells);
       ``power``, which rose with the tile's wire and is on the open list.
   * - U3
     - Pull-ups driven from SAE would fight the cells, and the isolation turned on while the tail
       still held the resolved node low.
     - serious
     - ISO stays high from SAE through the clear pulse after a read, and CLRB falls four stages
       later, once SAE is down; both are lines from the control.
     - ``sense_restore`` and ``bitline_residual`` at every corner with 30 samples.
   * - U4
     - The buffered clock had no output to reach the registers.
     - serious
     - ``sram_ctrl`` has the output CLKBUF, which clocks the registers in the macro, readpath,
       powerup, dead_replica and the model's decks alike.
     - ``stage_clk_latch`` at ss: 0.890 ns against 0.9 ns. The comparison of readpath against the
       macro was not rerun on the new control and stays on the open list.
   * - U5
     - A count of cells changed outside each cycle's word could not fail, and a signed residual
       passed any maximum.
     - serious
     - ``dead_replica`` counts every cell outside the written word after all cycles, with every
       row holding the opposite bit and a deselected cycle with WE high; ``bitline_residual`` is a
       magnitude.
     - ``dead_replica`` on a copy without the edge reset: 1 cell in error at tt and at ss.
