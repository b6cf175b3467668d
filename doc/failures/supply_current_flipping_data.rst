Supply current over the limit when every bit flips
==================================================

macro_fast used to average idd over a write and read of word 0 and of word 15 right after
power-up. Word 0 comes up holding 0 and word 15 holding 1, so each of those writes flipped about
half of its bits. The pattern now first writes both words with the complements of what follows
and reads word 0, so that every write in the averaged cycles flips all 16 bits and every read
changes all 16 outputs. On the circuit of commit 6048254 that read 0.6216 mA at tt, 1.8 V with
column 0 extracted and 0.6040 mA on the schematic (``signoff sim signoff/batstore.toml
macro_fast --corner tt --at vdd=1.8``, /work/runs/i20_base_tt and, with ``--schematic``,
/work/runs/i20_base_sch_tt).

Cause
-----

In a write the row's CK rises about 0.75 ns before WEP, which waits for the replica sections. In
that wait the cell pulls the bitline on its old low side to below 0.1 V (nominal copy of the
mismatch slice at tt, 1.8 V, column 0 extracted, /work/runs/scr_tt2). If the write flips the
cell, the write driver then pulls the other bitline to ground, so both bitlines of the column
swing the whole supply. A write that finds the cell at its value swings one. In
/work/runs/i20_base_tt a write that flipped all 16 bits drew 14.5 and 15.2 pC, one that flipped
8 bits 12.8 and 13.0 pC, and every read 10.0 pC.

The wait cannot be shortened, because WEP ahead of the sections leaves a p-section split under
0.3 V at -40 C (doc/failures/wep_before_sections.rst). A read's bitline is at about 0.13 V when
SAE rises, 0.67 ns after CK, since the bitline falls about 2.5 V/ns, so that swing could only go
with a much earlier SAE. The charge was cut elsewhere in the same accesses. With the supply
split by block (scratch macro run at tt after the first fix below, column 0 extracted,
/work/runs/scr_split), an access drew 2.2 pC in the row decoder, which drove two rows (the
selected one and a dummy row with a full CK load) whatever the data, and 2.9 to 3.4 pC in the
timing block.

Attempts
--------

1. A write discharged the replica bitline through one replica cell of the two (the second cell's
   pull-downs gated by WE_N), with the write capacitor 14 um wide instead of 50 um. idd read
   0.6034 mA with column 0 extracted and 0.5849 mA on the schematic (/work/runs/i20_c14_tt,
   /work/runs/i20_c14_sch_tt), so the row was still missed. The fast-mode write pulse at sf,
   -40 C, 1.62 V went from 2.55 to 2.73 ns to 2.86 to 3.00 ns (``signoff sim
   benches/mismatch_fast_signoff.toml mismatch_fast --corner sf --at vdd=1.62 --samples 3``,
   /work/runs/i20_mmf_base and /work/runs/i20_mmf_c14). In low-voltage mode, though, the write
   pulse came to depend on the access before it. At ss, -40 C, 1.4 V a write after a read was
   9.28 ns long against 10.00 and 10.23 ns after writes, where the circuit before read 7.36 to
   7.50 ns either way (scratch slice runs, column 0 extracted, /work/runs/hist). RBL drops to
   about 0.5 V within 4 ns and then follows the write and low-voltage capacitors down through
   their switches, so DONE crawls through its threshold for about 6 ns and small differences
   downstream move the end of the pulse. seu_lv at ss then placed the strike after the
   sequence's write 42.9 ps early, because that write's CK fell 1.2 ns before the earlier write
   of the same row (/work/runs/i20_seulv). This attempt was taken back.
2. The decoder's dummy row is gone. Its address latches now reopen from the timing block's
   replica wordline RWL, which is the same row driver on the same load, so one row fewer swings
   in every access. With attempt 1 still in, idd read 0.5600 mA with column 0 extracted and
   0.5401 mA on the schematic (/work/runs/i20_m1_tt, /work/runs/i20_m1_sch_tt). The decoder's
   block bench gave the same decoding, CK delays and skew, and a latch reopen margin of 253.3 ps
   against 250.4 ps (benches/blocks/row_decoder.sp at tt, schematic, /work/runs/blk).

Fix: attempt 2 alone. idd reads 0.5806 mA with column 0 extracted and 0.5584 mA on the schematic
(/work/runs/i20_m2_tt, /work/runs/i20_m2_sch_tt). Before CI, single runs at the tightest
corners, with column 0 extracted, showed nothing moved. seu_lv at ss and sf, 1.4 V refused the
same four QP strikes as before with p-section splits within 5 mV (/work/runs/i20_m2_seulv,
/work/runs/base_seulv), seu_fast and reset_fast at sf passed, three mismatch samples read write
ratios of 0.396 to 0.441 (mismatch_lv) and 0.578 to 0.607 (fast mode at sf), and the timing
block bench at ff, -40 C, 1.98 V (schematic) gave an address margin of 183.2 ps against 184.2 ps
(/work/runs/blk).

A trial of the drawn column with BL and BLB half a slot further from their supply spines (tile
1.28 um wider, clean in DRC and LVS) cut their extracted wiring from 83.6 and 89.7 fF to 68.7
and 77.0 fF. It was not taken, because the row is met without it and it would move every wire
estimate.
