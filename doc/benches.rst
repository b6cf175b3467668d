Benches
=======

Every row of the specification is judged by ``signoff run signoff/batstore.toml`` from the
benches below. Each is a plain ngspice deck that signoff runs at every corner the row names, with
the models, temperature, supply and cells it supplies. Inputs come through kit buffers with
100 ps source edges and every Q drives a kit inverter and 20 fF. Measurements are Tcl scripts
that read the waveforms a deck writes (benches/waves.tcl holds the shared helpers), and each has
its test in tests/.

.. list-table::
   :header-rows: 1

   * - bench
     - circuit
     - what it does
     - figures
   * - macro_fast, macro_lv
     - whole macro
     - writes the complement of A5C3 to word 0 and A5C3 to word 15 and reads word 0, then
       writes A5C3 to word 0 and its complement to word 15 and reads each back, so that every
       write flips all 16 bits and every read changes all 16 outputs (idd is the mean over these
       four cycles); then resets from inside a write of word 5 (RST_N falls as that word's CK
       crosses half supply) and reads words 0 and 15 again; 20 ns and 100 ns periods
     - errors, access_ns, idd_ma
   * - seu_fast, seu_lv
     - slice: column 0 in full with the decoder, timing and control; the other 15 columns as the
       device loads that they put on every CK and CKB line and on PRE_N, WEP, SAE and the reset
     - writes the complement into rows 0 to 3 first, so that every struck cell has been
       flipped by a write, then writes each struck cell before its strike and reads it back
       after: Q and QB of rows
       holding either value 0.1 ns after a write, 0.1 ns after a read and one period after a
       write, QP and QNB one period after a write; CK and CKB of a row in hold during a write of
       opposite data; a high Q of another row during a read that keeps its bitline high; and four
       strikes on one cell between its write and its read (sequence_lost, a row of our own)
     - bits_lost, sequence_lost, read_errors, recovery_ns
   * - mismatch_lv
     - slice: column 0 in full, the other columns as device loads on rows 0 and 15 and the column controls
     - writes and reads both values in rows 0 and 15 with 30 ns cycles in low-voltage mode
     - margin_mv, write_ratio
   * - reset_fast
     - the strike benches' slice
     - writes a one into word 9 and reads it, then reads it with RST_N low for 0.5 ns from 0.2 ns
       after SAE, writes it with RST_N low for 0.5 ns inside the write, and reads it once more;
       the pulses are placed at pauses of the run, like the strikes
     - reset_errors
   * - standby
     - whole macro
     - writes several words, stops the clock and averages the supply current
     - istb_ua
   * - column_read (signoff/column.toml)
     - the drawn column, extracted, with its own precharge, write driver, sense amplifier and
       output latch
     - writes 1 and then 0 into row 0 and reads each back, with SAE 1.2 ns after CK0 and no
       replica
     - split_mv, read_errors

Strikes are scheduled by the deck, in one pass. A quarter period before each struck cycle's
clock edge the run pauses, measures the CK delay of the latest earlier access of that row by
that operation, and places a comb of trigger corners every 50 ps around the strike's expected
start. The run pauses again as the struck cycle's own CK crosses its reference level, measures
the crossing and moves the trigger's step there, so the step sits on a solver breakpoint. A pause
that falls within a fraction of a picosecond of a comb corner drops that corner and the chain of
corners after it, so a marker source with a second comb, half a step later, takes the same
moved step. The post checks every onset against the struck
pass's own CK edges within 10 ps. Section nodes are struck one period after the write only,
because 0.1 ns after CK falls both nodes of a section still sit at their access level, so
neither is yet 0.3 V beyond its partner.

What the benches leave out: the slices replace cells and periphery that the bench never reads by
lumped device loads (gates and diffusions of the same sizes, benches/slice_loads.sp), so only
column 0's output is read in the strike and mismatch benches. With the stub columns of rows 0
and 15 in place, a mismatch sample spent 130 to 510 s, most of it finding the operating point;
with the loads it took about 80 s and gave the same write ratio and split within 2% on two
samples (build/lead/mm_lump, schematic). The strike benches in CI cover the specification's four binding nodes.
Q2, QB2, QPB and QN are struck by ``make seu_full`` outside CI, on the same slice with the
pattern benches/seu_full_pattern.tcl (16 strikes in both stored states), and by the single-cell
bench.
mismatch_lv and mismatch_fast measure the offset of column 0's own sense amplifier in the same
run, after the pattern (benches/mismatch_offset.sp). Ideal sources take over BL0, BLB0 and SAE
through conductances that are exactly zero until then, and sixteen SAE pulses run two
successive-approximation searches, one for each read polarity, from 256 mV down to 2 mV. A
pulse that leaves the amplifier undecided counts as a wrong read, so each offset is the split
that the amplifier needs to read that value within the pulse. Column 0 starts from held values
through sources that conduct only during the operating point
(doc/failures/mismatch_operating_point.rst).

The drawn column has its own configuration, signoff/column.toml, of kind analog. ``make layout``
draws it with Magic from layout/column.tcl into build/layout, and the configuration checks DRC,
LVS and extraction of every tile and of the column, simulates column_read on the extracted
column at tt, ss (-40 C, 1.62 V) and ff (125 C, 1.98 V), and plants one layout fault. The
drawn column's schematic is cells/column.sp without its bitline wire estimate, written by
``make layout``. signoff/batstore.toml lists the drawn column too, so column 0 of the macro and
of every slice is its extraction, and the other macro columns are the schematic column_load.
