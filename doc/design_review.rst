Design review
=============

The plan was reviewed before any circuit was drawn, and again later by reading the plan and
the specification. Each finding below has a failing case, a severity, the fix or the reason
for none, and the test or run that covers it. "Exists" means the test is in the project now
and runs in CI or as a recorded run; "pending" means it is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ss, -40 C, 1.4 V: a plain cross-coupled core with p- and n-sections leaves the
       section lows near 1.0 V and highs near 0.4 V, so the state-redundant devices stay off
       and a strike on Q one period after a write flips the cell.
     - high
     - Interlocked four-node core, which survives a single-node strike by itself.
       The published 18-transistor cell is kept as a test case.
     - seu_fast and seu_lv at every corner (exist; their rows are pending); the one-off
       comparison of both cells in doc/records.rst (exists).
   * - 2
     - Right after an access both sections sit at their access level, so the cell is a bare
       core for about 1 ns.
     - high
     - The interlocked core needs no settling. Strikes are timed 0.1 ns and one period after
       the struck row's CK falls below 10% of VDD.
     - seu benches (exist); the sweep of strike times 0.1, 0.3, 1 and 3 ns and one period
       (pending, a make target).
   * - 3
     - A strike source built to a 7 mA peak deposits 1.72 pC instead of 0.7 pC.
     - high
     - 7 mA times the difference of the 145 ps and 45 ps exponentials, in benches/strike.sp.
     - tests/strike_check.tcl integrates it to 0.70 pC within 1% and rejects a doubled, a
       swapped and a garbled source (exists); the landing check of the seu benches (exists).
   * - 4
     - The low-voltage split spread comes from the cell, so a longer pulse cannot fix it.
     - medium
     - Access devices of 0.13 um2 (0.65/0.20), four of them a cell; the low-voltage pulse
       comes from extra replica-bitline capacitance.
     - mismatch_lv, 40 samples at ss, -40 C, 1.4 V (exists); the 200-seed run (pending).
   * - 5
     - The sign-off run could overrun CI at 20 to 40 CPU-seconds a macro cycle.
     - medium
     - Short patterns, the CPU time of one cycle measured, four runs at a time for memory.
     - per-run CPU times printed by .ci/run (exists).
   * - 6
     - RST_N left Q unknown, and a reset inside a write could start precharge with CK high.
     - high
     - The output latch clears Q to 0; precharge waits for the replica wordline to fall on the
       reset path too.
     - macro_fast and macro_lv reset a write of word 5 from inside its wordline pulse, then
       check Q = 0 and read words 0 and 15 (exist); logic_reset (pending).
   * - 7
     - ss, -40 C, 1.4 V: WLEN rose before the decoded address settled.
     - high
     - The WLEN delay starts with a copy of the address flop at the same load, followed by
       copies of the decoder's address latch and predecoder.
     - benches/blocks/timing.sp prints the address margin at tt in both modes and at
       ss and ff (exists, outside CI).
   * - 8
     - A strike current reaches a read through the bitline, and a strike on a set-device
       diffusion lifts CK.
     - medium
     - One strike case runs during a read of another row of the same column; the CK hold
       NMOS (16 um) and CKB hold PMOS (96 um) are sized for the strike.
     - seu benches print read_errors and strike CK and CKB while another row is written
       (exist).
   * - 9
     - Standby at ff, 125 C, 1.98 V: about twelve devices a cell leak with the full supply.
     - low (stretch)
     - Long channels on the hold-only devices.
     - standby (exists, stretch row).
   * - 10
     - Strikes on schematic cells say nothing of the layout.
     - medium
     - All struck cells sit in column 0, the column that is drawn.
     - seu_fast and seu_lv with column 0 extracted, at every corner (CI).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - RST_N clears the address flops while a write is under way. If the address changes
       before WLEN falls, another row is selected with the bitlines driven and its word is
       overwritten.
     - high
     - The row decoder keeps its address in latches that are closed while WLEN is high and
       while the replica wordline, a copy of one row on the same load, is still above 10% of
       VDD, so the address cannot move while any CK can be high.
     - macro benches' reset case (exists); benches/blocks/timing.sp resets a write at tt, ss
       and ff and sees no other CK above 10% of VDD (exists, outside CI).
   * - R2
     - Fast mode at ss, -40 C, 1.62 V had no write-pulse rule, so a slow mismatched cell could
       pass the low-voltage row and still fail to write in fast mode.
     - medium
     - The 1/0.7 rule applies to the fast write pulse too; a write lengthens the pulse with
       extra replica-bitline capacitance.
     - make write_fast_mismatch at ss and sf on 40 samples (recorded on the schematic before the
       drawn column; write_fast_mismatch in signoff/pending).
   * - R3
     - A 0.7 pC strike on a set device's diffusion on CK of a hold row lifts that CK while
       another row is written, and could write the hold row.
     - high
     - The plan's datasheet alternative is dropped. The CK hold NMOS and the CKB hold PMOS are
       sized so that the line moves by less than 0.3 V at ss, -40 C, 1.4 V.
     - seu benches strike CK and CKB of a hold row during a write of opposite data and count
       the row in bits_lost (exist; at tt, 1.62 V the struck CK moved 0.16 V and no bit was lost,
       the rows are pending).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - A strike on Q of a cell holding a one drives Q below ground, and the single set device
       P1 then pulls QPB low and inverts the p-section until the next access. A fourth strike on
       one cell lost the bit at -40 C.
     - high
     - Each set device is a stack of two, gated by the two core nodes of one value. The replica
       section devices in the timing block have the same stacks.
     - benches/blocks/bitcell.sp, 48 strikes at three corners with no section inverted
       (recorded); seu_fast with every case on a freshly written cell and the project's
       seu_sequence_fast row (exist, CI).
   * - 12
     - seu_lv run to its end overruns CI.
     - medium
     - Strikes are placed on solver breakpoints from the struck cycle's own CK, so idle time
       takes long steps; each bench run's time is printed by .ci/run.
     - seu_fast took 6 to 14 minutes a corner in the CI run of commit 6357f30, with onsets within about 1 ps at four corners (exists).
       seu_lv still does not finish, because its operating point leaves column 0's cells in
       mixed states and the transient needs about 35 iterations a point (pending).
   * - 13
     - A section node in hold cannot reach the start level that the landing check asked of it.
     - medium
     - A section node is judged against its partner, at least 0.3 V on its own side.
     - tests/seu_post_test.tcl, with cases at 0.25 V and 0.35 V on both sections (exists).
   * - 14
     - A short RST_N pulse inside a read lets SAE fire again on the split bitlines, so Q holds
       the word.
     - high
     - A read-armed latch, set at the start of an access and cleared by reset, gates SAE.
     - reset_fast on the slice at every corner, with a 0.5 ns RST_N pulse inside a read and
       one inside a write (row reset_pulse, CI).
   * - 15
     - The strike during a read hit a low node, whose access device stays off.
     - medium
     - The case strikes a high Q of another row that faces the read's high bitline.
     - seu_fast's read_errors at every corner (exists, CI).
   * - 16
     - The trapezoidal rule rings in i(Vddm) after each access, and on a struck node held below
       ground.
     - low
     - The macro benches keep the trapezoidal rule, whose access and current figures are the
       pessimistic ones; the strike figures were compared with Gear at one corner.
     - doc/records.rst, "Earlier findings still in force" (recorded).
   * - 17
     - The CI pattern reads only words 0, 5 and 15, so thirteen decoder outputs are never read.
     - medium
     - A march over all 16 words with address-dependent data.
     - make march, recorded at tt, ss 1.62 V and ss 1.4 V (exists, outside CI).
   * - 18
     - A flipping write leaves the high bitline discharged by the cell's old low nodes, so the
       new high node ends the pulse at 0.7 V and a strike 0.1 ns after CK falls starts outside
       its band.
     - high
     - The write driver also pulls the other bitline up during WEP.
     - seu_fast's start-level check at every corner; doc/failures/write_high_bitline.rst
       (exist, CI).
   * - 19
     - At -40 C the p-section's high node is dynamic: its latch PMOS, gated by the section's low
       node at about 1.05 V, carries femtoamperes, and the node's set stack conducts only in a
       write that flips the cell. A same-data write or a read leaves that node at the level
       that the last flipping write, a strike or power-up gave it.
     - medium
     - Not fixed in the cell. The core alone keeps the bit through any single strike, so the
       loss is margin. The strike pattern flips every struck cell by a write before its first
       strike, as a cell in use is.
     - seu_fast at sf (the landing check refused two QP strikes before the pattern change);
       doc/failures/p_section_split_at_sf.rst (exists); recovery_fast and recovery_lv (stretch,
       CI).
   * - 20
     - Strike onsets still missed their references now and then (11.4 ps at fs in CI, 14.7 ps
       at ss in low-voltage mode, 9.9 ps at ff). The deck wrote each moved step into its alter
       command with $&, which keeps six digits: 10 ps past the first microsecond, and a step
       with equal start and finish.
     - medium
     - The moved step goes into the source as a vector, at full precision.
     - seu_fast and seu_lv at every corner, the post's 10 ps onset check (CI).
   * - 21
     - The low-voltage strike bench never finished: KLU stalled at 35 to 50 Newton iterations a
       time point on the slice with its strike circuits, even while reset held every node.
     - high
     - Each strike meter's struck side gets a diagonal entry (1e30 ohm to ground), and both
       strike decks stay on KLU.
     - seu_lv at every corner (CI); doc/failures/seu_lv_klu.rst.
   * - 22
     - The drawn column's bitlines carry 83 to 89 fF of wiring against the 12 fF estimate that
       the schematic and the replica bitline used; with column 0 extracted the access at tt grew
       by 31%.
     - high
     - Column 0 of every bench is the drawn column's extraction, and the other columns, the
       replica bitline and the row and column wires take their estimates from it. The access
       grew in the drawn amplifier's buffers and output latch, not on the bitline, and those
       were resized (doc/failures/drawn_read_path_slow.rst).
     - macro_fast, macro_lv, the strike, mismatch and reset benches at every corner (CI);
       doc/records.rst, "Where the access went on the drawn column".
   * - 23
     - The fast-mode write ratio misses 0.7 at sf, -40 C, 1.62 V on 19 of 40 samples (mean
       0.687), because the write pulse was tuned at ss.
     - high
     - The worst write was the first after power-up, whose write capacitor was only partly
       charged through a 0.42 um hold device (doc/failures/write_cap_after_power_up.rst). The
       holds are 4 um, and the write driver, WEP driver, replica sections and write capacitor
       were sized for the drawn bitline.
     - make write_fast_mismatch (not rerun on 40 samples; three samples at sf read 0.527 to
       0.553, doc/records.rst, "Write timing on the drawn bitline"); write_fast_mismatch in
       signoff/pending.
   * - 24
     - The WLEN-to-address margin is 148 ps at ff, -40 C, 1.98 V against the design's 150 ps.
     - low
     - One more inverter pair on READY, ahead of the WLEN NAND, so only WLEN's rising edge moves.
     - benches/blocks/timing.sp at five crossings, 181.5 ps at ff, -40 C, 1.98 V
       (doc/failures/address_margin_ff_cold.rst).
   * - 25
     - A 0.5 ns RST_N pulse inside a read or a write left Q at 1 at sf, -40 C, 1.62 V on the
       extracted column. RSTB reaches the column late over its drawn wire, the output latch's
       0.42 um pull-ups could not raise HOLD_N within the pulse, and the amplifier still held
       its decision when RSTB returned.
     - high
     - RSTB comes from a buf_8; the output latch's HOLD_N pull-ups and Q pull-down, and the
       amplifier's reset devices, are larger, in the schematic and the drawn tiles; the SAE
       driver is larger (doc/failures/reset_on_drawn_column.rst).
     - reset_fast at every corner (row reset_pulse, CI).
   * - 26
     - With every column drawn, the supply current at tt, 1.8 V, 50 MHz reads 0.627 mA against
       0.6 mA, where the row's circuit (column 0 drawn, the others schematic with the drawn
       bitline estimate) reads 0.567 mA. A write swings both bitlines of every column.
     - medium
     - Not fixed (doc/failures/supply_current_all_columns_drawn.rst).
     - a scratch macro with all 16 columns extracted (recorded); idd_all_columns_drawn in
       signoff/pending.
   * - 27
     - With writes flipping all 16 bits, idd read 0.622 mA at tt.
     - medium
     - The pattern flips every bit. The replica wordline times the decoder's latches in place
       of its dummy row.
     - idd on macro_fast at tt (CI).

Review of the drawn column
--------------------------

These are findings 16 to 20 of the plan's review of the drawn column.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P16
     - The bitline wire estimate was seven times too small, so the replica, write pulse and
       supply current were judged on too light a bitline.
     - high
     - As row 22 above: estimates from the extraction and column 0 extracted in every bench.
     - macro_fast, macro_lv, seu_fast, seu_lv, mismatch_lv and reset_fast at every corner with
       column 0 extracted (CI).
   * - P17
     - CI had no room left for the model, logic flow and faults.
     - high
     - The lock's twelve macro runs; a CPU budget for each bench; macro_fast takes 1 ns steps
       when idle.
     - the per-run CPU table that .ci/run prints; ci_time in signoff/pending.
   * - P18
     - The supply current loses most of its margin once every column carries the drawn
       bitline.
     - high
     - A read's wordline falls straight from the replica; the budget by component is in
       doc/records.rst, "Supply current". The split at SAE stays about 1.3 V at tt, because the
       gates from the replica to SAE take longer than the bitline takes to fall.
     - idd on macro_fast at tt with column 0 extracted (CI); row 26 above.
   * - P19
     - The CI budgets came from schematic runs.
     - medium
     - The budgets are checked against the CI run with column 0 extracted.
     - the per-run CPU table that .ci/run prints, and the CI cost table in doc/records.rst.
   * - P20
     - idd and function_tt share one run but the specification names different netlists.
     - low
     - idd is judged on the run with column 0 extracted, which is no lighter than the
       schematic, and the README says so.
     - macro_fast at tt (CI).
