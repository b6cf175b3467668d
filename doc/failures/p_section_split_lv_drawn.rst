Low-voltage p-section split on the drawn column
===============================================

The strike benches refuse a case whose struck section node does not start at least 0.3 V on its
own side of its partner. With column 0 extracted, seu_lv refused QP strikes at -40 C, 1.4 V: at
sf the cases one period after writes of rows 0 and 2 (QP against QPB 0.289 V and 0.278 V) and
the sequence case on row 3 (0.216 V), and at ss the sequence case (0.298 V)
(/work/runs/f_seul_sf and /work/runs/f_seul_ss, extracted column 0). No bit was lost in any case
that ran. The CI run before the drawn column entered the benches accepted every case at both
corners on the schematic.

The p-section's high node is dynamic at -40 C (doc/failures/p_section_split_at_sf.rst), so it
keeps the level that the last flipping write or strike gave it. On the drawn column each section
node carries 4.5 to 5 fF of wire that the schematic did not, so the set stacks leave it lower.

Tried, each on seu_lv at sf with everything else as in the CI run:

.. list-table::
   :header-rows: 1

   * - change
     - QP splits of the three refused cases
     - run
   * - WEP driver back to its width (it had moved WEP ahead of the sections)
     - 0.289, 0.278, 0.216 V
     - /work/runs/f_seul_sf
   * - low-voltage capacitor 42 to 60 um, a write pulse about 40% longer
     - 0.289, 0.287, 0.222 V
     - /work/runs/varE_seul_sf
   * - low-voltage capacitor 80 um
     - 0.288, 0.285, 0.227 V
     - /work/runs/varF_seul_sf

A longer pulse does not raise the node, so the limit is the set stack against the node's drawn
load and the section latch at -40 C, not the pulse. Not fixed: the rows seu_lv and
seu_sequence_lv are pending. Levers are wider p-section set stacks in the bit-cell tile, or less
wire on the section nodes.
