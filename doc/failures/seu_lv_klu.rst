Low-voltage strike bench stalled in KLU
=======================================

seu_lv never finished. Its operating point fell back on source stepping and then on ngspice's
transient operating point, and the transient took 35 to 50 Newton iterations a time point, even
while reset held every node still. The cause is the KLU solver, which the slice frame selects,
meeting the strike sources of the deck. The deck now selects Sparse 1.3 after the frame's
option, and the run goes through.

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
0 V until the strike. We did not find out why KLU handles these badly. A stored core state on every
cell (``.ic``) did not save the operating point, and Gear integration still took 42 iterations a
point.

Fix: seu_lv.sp asks for ``.option sparse`` after including the frame, which overrides the
frame's ``.option klu`` for this deck only. The circuit, the strikes and the post are unchanged.
