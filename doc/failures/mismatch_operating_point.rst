Mismatch samples spent minutes on the operating point
=====================================================

With the 28-transistor cell, a mismatch_lv sample on the old slice (column 0 in full, and the
cells of rows 0 and 15 with the whole periphery in each other column) took 130 to 510 s, of which
the transient was only about 60 s. The rest went into finding the operating point: up to 9,400
Newton iterations of stepping, more for some draws than for others. The stub columns held 30 more
latching cells and 15 more sense amplifiers and output latches, none of which the bench reads.

Fix: the slice now keeps column 0 in full and stands in for the other columns with the gates and
diffusions that they put on the row lines, the column controls and the data lines
(benches/slice_loads.sp, shared with the strike slice). A sample takes about 80 s, and two samples
gave the same write ratio and split within 2% (build/lead/mm_lump, schematic).

Starting the run from all nodes at 0 V (uic) instead would have skipped the operating point, but
it raised write_ratio from 0.43 to between 0.73 and 0.80 on two samples, so the first writes
depend on the cells' starting state. That start was not adopted, and the dependence is not
understood yet.

The operating point still left one draw's cell 14 balanced near mid-rail after about 1,800
iterations of gmin stepping. The mismatch body now gives cells 1 to 14 of column 0 a ``.nodeset``
of alternating stored values, which brought that draw down to 70 iterations; some draws still fall
back on gmin stepping (build/mismatch_helper/s3, schematic). The loads of the other columns are now
capacitors of the same charge in the mismatch slice, and a sample takes 37 to 80 s in CI.

The same ``.nodeset`` on the strike slice made its operating point fail outright, so the strike
benches do not use it (doc/failures/strike_bench_cost.rst).

Most of what was left of the operating point's cost turned out to be ngspice's handling of
``.ic`` and ``.nodeset`` themselves. In each operating-point iteration ngspice clears the matrix
row of every such node by looking up every node of the circuit in it, about 2 ms a node and
iteration on the 10,564 equations of the slice. With 62 nodesets and 16 initial conditions, 75
iterations of a direct solve took 12 s, and the 1,500 to 2,100 iterations of gmin stepping on
some draws took 35 to 64 s. The bench now holds the same nodes, and the sections of cells 1 to 14
as well, through 10 mS sources that conduct only at time 0 (the records of commit 1a835fc, Cheaper mismatch
samples). Most draws still finish on gmin stepping, but in 93 to 332 iterations and 1 to 3 s
(39 of 40 samples).
