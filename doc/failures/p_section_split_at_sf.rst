Weak p-section split in hold at sf
==================================

At sf, -40 C, 1.62 V the strike bench refused its two QP strikes one period after a write: QP
started 0.12 to 0.14 V from QPB (1.094 V against 1.233 V on row 0, 1.215 V against 1.094 V on row
2), against the 0.3 V that a section node must stand on its own side of its partner (seu_fast in
the CI run of commit 6357f30, schematic).

The waveforms of that run show the cause. The high node of each struck cell's p-section sat at
1.23 V from the operating point to the end of the run (600 ns), through five writes of the same
data and many reads. The operating point leaves every cell of the slice near its metastable
point, with both p-section nodes at 1.23 V. The first write sets the core, but the set stack of
the p-section's high node is gated by core nodes that already hold the new value, so it never
conducts, and only a write that flips the cell drives that node from CK. In hold, the node is
raised only by its latch PMOS (P3 or P5), whose gate is the section's low node at about 1.05 V.
At -40 C that PMOS carries femtoamperes: a single cell started with QPB at 1.23 V and QP at 1.1 V
(sf, -40 C, 1.62 V, CK low) still had QPB at 1.23 V after 100 ns and 1.26 V after 2 us. So at
-40 C the p-section's high node is dynamic, and it holds whatever level the last flipping write
or the operating point gave it. A single-cell run that writes the complement first ends with the
section split by 0.51 V at the same corner.

Fix, in the bench: the strike pattern now writes the complement of its data into rows 0 to 3
before their first data write, so every struck cell has been flipped by a write before its first
strike, as a cell in use has. The design still has the property that a write of the data that a
cell already holds does not restore a p-section high node that a strike or the power-up state
has lowered. The core alone keeps the bit through any single strike, so this costs margin and
not function, and it is listed in the design review.
