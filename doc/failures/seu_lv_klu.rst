Low-voltage strike bench stalled in KLU
=======================================

seu_lv never finished. Its operating point fell back on source stepping and then on ngspice's
transient operating point, and the transient took 35 to 50 Newton iterations a time point, even
while reset held every node still. The cause is the struck side of each strike's 0 V meter,
which had no diagonal entry in the circuit matrix, and KLU, which the slice frame selects, solves
such a matrix badly. A resistor of 1e30 ohm from that node to ground in the strike subcircuits
gives it the entry, and both strike benches now run on KLU.

We cut the deck to its first 300 ns with every strike idle and ran it at 1.4 V (schematic, run
folders under build/seulv/p, with the slice's row loads as committed):

.. list-table::
   :header-rows: 1

   * - probe
     - operating point
     - transient iterations / points
   * - tt, 27 C, MODE high
     - true gmin stepping
     - 2,554 / 421
   * - tt, 27 C, MODE low
     - true gmin stepping
     - 2,142 / 410
   * - ss, -40 C, MODE high
     - transient operating point
     - 16,985 / 735
   * - ss, -40 C, MODE low, same 100 ns period
     - true gmin stepping
     - 44,515 / 1,369

So the mode did not matter. In 20 ns pieces the ss probe spent 53 iterations a point over the
first 50 ns, where reset holds the slice still: the step went from 32 ps to 512 ps and back all
along, and no node moved by more than 1 mV. The fast bench hides most of this, because its
reset lasts 10 ns and not 50 ns.

Changes to the row loads first looked like the cure. At ss, capacitors in place of the wide
devices that lump the other columns' set-device sources took the reset from 14,818 iterations
over 279 points to 78 over 39. The same capacitors at tt then stalled instead (1,999 iterations
over the first 20 ns, 49 with the devices), so the loads only moved the solver onto another
path. In the stalled tt run the nodes that still moved were those of cell 3, which carries eight
of the strike sources. Over the first 20 ns at tt, with one change each:

.. list-table::
   :header-rows: 1

   * - change
     - operating point
     - iterations
   * - none (KLU)
     - true gmin stepping
     - 1,999
   * - strike sources and their 0 V meters removed
     - dynamic gmin stepping
     - 44
   * - 0 V meters kept, strike sources removed
     - dynamic gmin stepping
     - 44
   * - Sparse 1.3 in place of KLU
     - dynamic gmin stepping
     - 44

Each strike is a voltage-controlled current source of 7 mS from two RC sections that sit at
0 V until the strike. A stored core state on every cell (``.ic``) did not save the operating
point, and Gear integration still took 42 iterations a point.

Cause
-----

The strike source drives the node between the meter (``Vhit0 xdut.xcol0.xcell0.Q hit0 0``) and
the subcircuit. Nothing there stamps a diagonal: the meter puts its ones on the branch row and
column, and the source's transconductance sits in the columns of its two controlling nodes. The
meters alone did no harm (44 iterations in the table above), and without the source that node's
row holds only the meter's one. With the source the zero diagonal sits in a row that
reaches the rest of the slice. Sparse 1.3 copes with that and ngspice's KLU does not. We did not
trace what KLU does inside, because the machine has no ngspice source.

We cut seu_fast and seu_lv at ss, -40 C to their first 40 ns and 120 ns with every strike idle
and ran them with plain ngspice, one change each (run folders /work/runs/solver/p_*, schematic):

.. list-table::
   :header-rows: 1

   * - deck, change
     - transient iterations / accepted points
     - fill-in
     - transient time
   * - seu_fast, KLU as committed
     - 5,888 / 236
     - 3,024
     - 101 s
   * - seu_fast, Sparse 1.3
     - 960 / 155
     - 6,832
     - 26 s
   * - seu_fast, KLU, the 7 mS transconductances removed
     - 959 / 155
     - 1,725
     - 11.5 s
   * - seu_fast, KLU, 1e30 ohm from the struck side to ground
     - 960 / 155
     - 1,829
     - 10.9 s
   * - seu_fast, KLU, 1 zF there instead
     - 962 / 155
     - 1,829
     - 11.9 s
   * - seu_fast, KLU, 1 Tohm there instead
     - 961 / 155
     - 1,829
     - 11.2 s
   * - seu_lv, Sparse 1.3
     - 1,045 / 163
     - 7,086
     - 22.3 s
   * - seu_lv, KLU, 1e30 ohm there
     - 922 / 157
     - 1,829
     - 10.5 s

A conductance of 1e-30 S cannot change any pivot's value, so what KLU lacked was the entry
itself, not a conductance. The fast deck suffered as well, only less visibly: today's seu_fast
on KLU took about ten Newton iterations a point where the same run with the entry takes six.

Fix: benches/strike.sp puts ``Rdiag node 0 1e30`` into strike_out and strike_in, and seu_lv.sp
no longer overrides the frame's ``.option klu``. The strike current is unchanged (the resistor
carries 1.4e-30 A at 1.4 V, far below the post's 20 uA onset threshold), and the post is unchanged.
The whole runs are recorded in the records of commit 1a835fc, "Strike meters on KLU".
