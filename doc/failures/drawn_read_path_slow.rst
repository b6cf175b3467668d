Read path slower on the drawn column
====================================

With column 0 extracted, read access at tt, 1.8 V grew from 2.17 ns to 2.82 ns (macro_fast with
the probe saves below, /work/runs/ext_tt0, the schematic columns still on 12 fF bitlines). The
heavier bitline is not the cause. At SAE the drawn column's bitlines were already 1.29 V apart
(1.83 V on a schematic column), and a schematic run with the drawn bitline load on all 16 columns
had kept the access at 2.168 ns. The time went after SAE. From SAE to OUTB the drawn column took
0.51 ns against 0.16 ns for its schematic neighbour, and from OUTB to Q 0.55 ns against 0.25 ns.

The column bench with the amplifier's and the output latch's inner nets saved (column
configuration, ss, -40 C, 1.62 V, extracted) showed which nodes. The amplifier decides about
0.3 ns after SAE, as on the schematic. Its minimum first buffers (0.42 um PMOS) then took 0.7 ns to
raise LATCH_N and LATCHB_N, which carry 8 fF of drawn wire each. In the output latch, SET rose
through two 0.84 um PMOS in series against 8 fF of wire. SAE to Q came to 1.9 ns at ss, and in
the macro at ss Q rose only as SAE fell (access 4.84 ns). A read is lost if the output latch has
not set before SAE falls, because the amplifier's reset then lifts OUTB again.

Fix: the amplifier's first buffers went to 1.26 um and 0.65 um, equal on both sides, and the
output latch's SET pull-up stack to 1.26 um, in cells/sense_amp.sp, cells/out_latch.sp and the
drawn tiles. The tiles kept their size, and the column passed DRC and LVS. SAE to Q at ss came
down to 1.31 ns on the same bench (/work/runs/colp_ss2).
