Weak p-section split in hold at sf
==================================

At sf, -40 C, 1.62 V the strike bench refused its two QP strikes one period after a write: QP
started 0.12 to 0.14 V from QPB (1.094 V against 1.233 V on row 0, 1.215 V against 1.094 V on row
2), against the 0.3 V that a section node must stand on its own side of its partner (seu_fast in
the CI run of commit 6357f30, schematic). At ss, tt and ff the same cases started well apart.

The p-section has no NMOS. Its low node is pulled down only through a PMOS set stack whose
source is CK, so it stops about a PMOS threshold above ground, and in hold the off PMOS of that
node leaks it up. With fast PMOS and slow NMOS the margin left between the two nodes is small.
The core kept its bit in every case, because the sections only assist it. This explanation comes
from the circuit and the two node levels; no run has isolated it yet.

Fix: none yet. Candidates are a longer P3 and P5, which leak less, or a stronger set stack. The case stays in the strike pattern and seu_fast stays open in
signoff/pending.
