Records
=======

These are the runs, made once outside CI, that today's figures rest on. Each gives its command,
its run folder, whether it ran on the schematic or on an extracted layout, and the commit of the
cells and decks that it used. Runs of circuits or benches that have changed since are left to
the history of this file.

Critical charge and strike times of one cell
--------------------------------------------

These runs strike one bit cell with its own kit drivers, precharge and write driver, loaded like
a row and a column of the macro (``benches/blocks/qcrit_body.sp``). Each run writes the
complement, then the bit, strikes one storage node a set time after the write's CK falls through
10% of VDD, and reads the cell one period after the write's access (two periods when the strike
itself comes one period after). The strike is the double exponential of ``benches/strike.sp``,
scaled by the height of its trigger step, so a scale of 1 is 0.70 pC. Every node is struck at
its reverse-biased drain. A core node takes outgoing charge when it is high and incoming charge
when it is low, the p-section nodes always take incoming charge and the n-section nodes outgoing.

A bit counts as lost when any of Q, Q2, QB and QB2 ends less than VDD/4 on its stored side of
VDD/2, sampled 3 ns after the read's CK falls. The bench has no sense amplifier, so this is the
single-cell rule (the core after the access that follows), not a read through the column.

Both targets ran from the repository root with the cells and decks of commit 6357f30, three
ngspice runs at a time with one thread each. All figures are from the schematic with estimated
wire loads, at ss and -40 C, with these CK pulses and WEP waits in the decks:

.. list-table::
   :header-rows: 1

   * - mode
     - supply
     - period
     - CK pulse
     - WEP wait
   * - low-voltage
     - 1.4 V
     - 100 ns
     - 5.9 ns
     - 1.67 ns
   * - fast
     - 1.62 V
     - 20 ns
     - 2.24 ns
     - 0.9 ns

Since these runs, cells/bitcell.sp, cells/precharge.sp and the three decks have not changed, and
benches/strike.sp has only gained a 1e30 ohm resistor on each meter's struck side (commit
f46b4eb). The write driver that the bench includes had its stacks widened 1.5 times in commit
54fcec2, and the pulses and waits above are those of the timing block before commits 54fcec2 and
8f1ac47. Neither target has been run again since, so the figures 0.1 ns after the write, which
depend on the write driver (see below), hold for the earlier driver.

Critical charge
~~~~~~~~~~~~~~~

``make critical_charge`` (``scripts/qcrit.tcl qcrit build/qcrit``, deck
``benches/blocks/qcrit.sp``) runs one ngspice process for each node, stored bit, corner and
strike time, in build/qcrit/CORNER/TIME/NODE_BIT/. Each process first makes a strike-free pass,
which must keep the bit and gives the CK fall that the strike is placed from. It then strikes at
the cap (20 pC) and stops there if the bit is kept, strikes at 0.70 pC, and bisects
geometrically for 8 steps between 0.70 pC and 20 pC, which brackets the critical charge within
1.3%. The script checks that every step ran to its end, sat within 5 ps of its scheduled onset
and was struck at the scale that the schedule calls for, and it fails if any cell or deck that it
includes changed during its runs. The table gives the smallest charge that flipped the cell, in
pC (build/qcrit/table.txt also gives the largest that did not).

.. list-table::
   :header-rows: 1

   * - node
     - stored Q
     - node level, strike
     - 1.4 V, 0.1 ns
     - 1.4 V, 100 ns
     - 1.62 V, 0.1 ns
     - 1.62 V, 20 ns
   * - Q
     - 1
     - high, out
     - 14.99
     - > 20
     - > 20
     - > 20
   * - Q
     - 0
     - low, in
     - > 20
     - > 20
     - > 20
     - > 20
   * - QB
     - 1
     - low, in
     - > 20
     - > 20
     - > 20
     - > 20
   * - QB
     - 0
     - high, out
     - 14.99
     - > 20
     - > 20
     - > 20
   * - Q2
     - 1
     - high, out
     - 11.69
     - 16.65
     - 18.01
     - > 20
   * - Q2
     - 0
     - low, in
     - > 20
     - > 20
     - > 20
     - > 20
   * - QB2
     - 1
     - low, in
     - 4.05
     - 4.05
     - 4.55
     - 4.55
   * - QB2
     - 0
     - high, out
     - 11.69
     - 16.65
     - 18.25
     - > 20
   * - QP, QPB
     - 1 and 0
     - either, in
     - > 20
     - > 20
     - > 20
     - > 20
   * - QN, QNB
     - 1 and 0
     - either, out
     - > 20
     - > 20
     - > 20
     - > 20

No node flips below 0.70 pC in any case, so there is no design finding. The lowest figure is
4.05 pC at QB2 with Q = 1 (QB2 low, incoming charge) at 1.4 V, 5.8 times the specification's
charge, and it is the same 0.1 ns and one period after the write. Every other core node needs at
least 11.7 pC, and only when it is high. A core node struck while low held at 20 pC except QB2,
and no section node flipped the cell at 20 pC, because a section set wrong by its own strike is
set again from the core at the next access. The cell is harder one period after the write than
0.1 ns after it, and harder at 1.62 V than at 1.4 V.

With the write driver as it was before its bitline pull-up stacks, the high core nodes flipped
with less charge 0.1 ns after the write (6.75 pC for Q2 and 8.65 pC for Q, with Q = 1 at 1.4 V,
the latter repeated in build/qcrit/check), while QB2 gave the same 4.05 pC and 4.55 pC. The
target took 10.3 minutes (64 processes, 3 at a time).

Each low-voltage case repeated its strike-free pass with 19 ps steps, because ngspice stopped
with "timestep too small" at the read's precharge corner (120 ns or 220 ns) on 20 ps steps. All
32 low-voltage strike-free passes then finished, kept the bit and gave the same CK fall.

Strike times
~~~~~~~~~~~~

``make strike_time_sweep`` (``scripts/qcrit.tcl sweep build/sweep``, deck
``benches/blocks/sweep.sp``) strikes Q, QB, QP and QNB in both states with 0.70 pC at 0.1, 0.3, 1
and 3 ns after the write's CK fall and one period after it, one ngspice process for each node,
state and corner in build/sweep/CORNER/all/NODE_BIT/. Recovery is measured from the strike's
onset to the read's CK. A core node has recovered once it stays within 10% of VDD of its rail. A
section node is judged against its partner: it has recovered once its difference from the other
node of its section stays within 10% of VDD of the same difference in the strike-free pass of
that run. Every strike landed (driven at least 0.3 V beyond a rail within 1 ns). Each case's
figures are in build/sweep/strikes.txt. The target took 3.7 minutes, and its figures did not
change between a run before and a run after the write driver gained its pull-up stacks.

.. list-table::
   :header-rows: 1

   * - supply
     - strike after CK falls
     - bits lost
     - worst core recovery
     - worst section recovery
   * - 1.4 V
     - 0.1 ns
     - 0 of 8
     - 1.84 ns (QB, Q = 0)
     - not back within 93.6 ns (QP, Q = 0)
   * - 1.4 V
     - 0.3 ns
     - 0 of 8
     - 1.86 ns (QB, Q = 0)
     - not back within 93.4 ns (QP, Q = 0)
   * - 1.4 V
     - 1 ns
     - 0 of 8
     - 1.90 ns (QB, Q = 0)
     - not back within 92.7 ns (QP, Q = 0)
   * - 1.4 V
     - 3 ns
     - 0 of 8
     - 1.91 ns (QB, Q = 0)
     - not back within 90.7 ns (QP, Q = 0)
   * - 1.4 V
     - 100 ns
     - 0 of 8
     - 2.01 ns (QB, Q = 0)
     - not back within 93.7 ns (QP, Q = 0)
   * - 1.62 V
     - 0.1 ns
     - 0 of 8
     - 1.43 ns (QB, Q = 0)
     - not back within 17.4 ns (QP, Q = 0)
   * - 1.62 V
     - 0.3 ns
     - 0 of 8
     - 1.46 ns (QB, Q = 0)
     - not back within 17.2 ns (QP, Q = 0)
   * - 1.62 V
     - 1 ns
     - 0 of 8
     - 1.47 ns (QB, Q = 0)
     - not back within 16.5 ns (QP, Q = 0)
   * - 1.62 V
     - 3 ns
     - 0 of 8
     - 1.51 ns (QB, Q = 0)
     - not back within 14.5 ns (QP, Q = 0)
   * - 1.62 V
     - 20 ns
     - 0 of 8
     - 1.55 ns (QB, Q = 0)
     - not back within 17.5 ns (QP, Q = 0)

No bit was lost. The core recovers within the specification's 2 ns stretch limit everywhere but
at 1.4 V one period after the write, where QB with Q = 0 takes 2.01 ns. The high p-node (QP with
Q = 0) never comes back before the read. The incoming strike lifts it to 3.64 V at 1.4 V and
3.86 V at 1.62 V, and from above VDD it drains only through P5, whose gate is the partner node
about 0.4 V to 0.6 V below VDD, so its current is subthreshold at -40 C. The same node already
sits 50 mV to 70 mV above VDD in hold in the strike-free pass. The core and the bit are not
affected, and the next access sets the section again. Apart from that node, the slowest section
recovery is QP with Q = 1 one period after the write (7.86 ns at 1.4 V, 3.32 ns at 1.62 V).

Note that 0.1 ns after CK falls the sections have not yet settled. The two p-nodes are then
0.1 V to 0.2 V apart, where hold keeps them 0.5 V to 0.7 V apart.

Not covered
~~~~~~~~~~~

These are single-cell runs at ss and -40 C only. The other process corners, the read and the
column's sense amplifier, and strikes during a read of another row are left to the macro
benches. The bisection's cap is 20 pC, so "> 20" gives no margin beyond it.

Product cell beside the published 18-transistor cell
----------------------------------------------------

``benches/blocks/cell_compare.sp`` writes the complement and then the bit into one cell of each
kind, each with its own drivers and bitlines, with the write drivers waiting for the sections as
they do in the macro. It strikes Q with 0.7 pC (outgoing when Q is high, incoming when low)
0.1 ns and one clock period after CK falls below 10% of VDD, with a solver time point on each
strike's start. The tt run is ``ngspice -b benches/blocks/cell_compare.sp`` from the repository
root (build/cross/compare2_tt, 27 s, 0.26 GB). The ss run is the same deck with the ``.lib``
section ss, ``.temp -40`` and ``.param supply=1.4 period=100n width=5.9n wait=1.7n``, as its
header says (build/cross/compare2_ss, 40 s, 0.26 GB). Both are schematic runs of the 28-transistor
cell with the set stacks, with the deck of commit 9e0beb6 and the cells of commit f28b62d.

.. list-table::
   :header-rows: 1

   * - corner
     - strike
     - product cell (28 T)
     - published cell (18 T)
   * - tt, 27 C, 1.8 V
     - 0.1 ns after CK falls, both states
     - kept
     - flipped
   * - tt, 27 C, 1.8 V
     - one period (20 ns) after, both states
     - kept
     - flipped
   * - ss, -40 C, 1.4 V
     - 0.1 ns after CK falls, both states
     - kept
     - flipped
   * - ss, -40 C, 1.4 V
     - one period (100 ns) after, both states
     - kept
     - flipped

Section levels one period after the access with Q = 1 stored (the Q = 0 case agrees within
1 mV):

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - QP (low)
     - QNB (high)
     - P6 overdrive
     - N2 overdrive
   * - tt, 1.8 V
     - product
     - 0.96 V
     - 1.05 V
     - -0.07 V
     - +0.51 V
   * - tt, 1.8 V
     - published
     - 0.94 V
     - 1.11 V
     - -0.02 V
     - +0.54 V
   * - ss, -40 C, 1.4 V
     - product
     - 0.93 V
     - 0.69 V
     - -0.54 V
     - +0.06 V
   * - ss, -40 C, 1.4 V
     - published
     - 0.93 V
     - 0.74 V
     - -0.54 V
     - +0.09 V

The low p-node and the high n-node of both cells stop about a threshold from their rails, so at
ss, -40 C and 1.4 V the state-redundant devices barely conduct in either cell. 0.1 ns after CK
falls the product cell's sections still sit near their access levels (QP 1.62 V, QNB 0.45 V at
tt, and 1.36 V, 0.37 V at ss), so both of its state-redundant devices are off and the core holds
the bit alone.

The bit cell, the precharge and the published cell (tests/cases/cell18t.sp) have not changed
since these runs. The write driver that both cells share had its stacks widened 1.5 times in
commit 54fcec2, the pulses and waits in the deck's header are those of the timing block before
that commit, and the deck was not run again after it.

Control block at the crossings
------------------------------

``make march_crossings`` (``tclsh benches/march_crossings.tcl OUT_DIR [CASE ...]``) runs each
block's shortest bench once at four crossings of the specification's ranges:

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, supply, mode, period
     - what it looks for
   * - ff_hot_1v62
     - ff, 125 C, 1.62 V, fast, 20 ns
     - hold and races at the fast mode's lowest supply
   * - ff_hot_1v4
     - ff, 125 C, 1.4 V, low-voltage, 100 ns
     - hold and races at the low-voltage mode's lowest supply
   * - ss_hot_1v4
     - ss, 125 C, 1.4 V, low-voltage, 100 ns
     - leakage against the dynamic nodes over one period
   * - ff_cold_1v98
     - ff, -40 C, 1.98 V, fast, 20 ns
     - decoder and WLEN races

Of these runs only the control block's still stands. cells/batstore_ctrl.sp and
``benches/blocks/ctrl.sp`` have not changed since commit a3a842c, while every other block bench
includes a cell that has changed since the crossings ran. The runs are from the first pass
(``tclsh benches/march_crossings.tcl build/cross/crossings``, two cases at a time, schematic).
Each ctrl run took 59 to 73 s of wall time and 0.83 GB at most, with one ngspice thread and
two runs at a time on a shared machine.

.. list-table:: ctrl: reset, one access and one idle cycle on the kit cells
   :header-rows: 1

   * - figure
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - CLK to GCLK
     - 0.226 ns
     - 0.280 ns
     - 0.458 ns
     - 0.162 ns
   * - CLK to address
     - 0.453 ns
     - 0.570 ns
     - 0.962 ns
     - 0.326 ns
   * - GCLK rise time
     - 73 ps
     - 86 ps
     - 108 ps
     - 57 ps

Drawn column
------------

``make layout`` runs layout/column.tcl in Magic. It draws the bit-cell tile (layout/bitcell.tcl)
from the kit's nfet and pfet generators, then the precharge, write driver, sense amplifier and
output latch as tiles of the same width, and steps the bit-cell tile 16 times above them into the
column. The devices of each tile lie in rows with one gate direction, the access devices and core
pull-downs included, and the sense amplifier's input pair is drawn as two chains (A B and B A)
with a shorted dummy at each end. Each bitline runs in metal 3 between a VSS and a VDD spine.

In the bit-cell tile, row B holds the core pull-ups and the p-section in one diffusion from MP0 to
MP3 (the set stacks, P3 and P5 share their contacts, and CK sits in the middle), and row D holds
the n-section in the same way. Row C runs VSS, Q, BL, Q2, VSS, QB2, BLB, QB, VSS from left to
right. A net's gates and drains in a channel share one track, nets with disjoint spans share a
track, and CK and CKB cross the tile on one track each, in the channel of the access gates, for
25 tracks in all. The drawing script stops if a riser passes another net's gate pad, and merges a
net's pads that sit closer than metal 1 spacing allows.

``signoff run -j 1 signoff/column.toml`` on the scripts of commit 9e0beb6 (build/tile/after,
extracted layout, 1 min 44 s wall, 0.48 GB peak) passed every check, and the planted layout fault
(tests/cases/fault_layout.patch, XA's drain left out of the tile script's list of access drains)
failed LVS. The same command on the committed scripts afterwards (build/lead/column3, 134 s)
passed again with the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - build/tile/after
   * - bit-cell tile, drawn
     - 10.31 um by 13.495 um
   * - bitcell.area_um2
     - 144.13
   * - bitcell.wiring_fF
     - 56.8
   * - column, drawn
     - 10.31 um by 261.325 um
   * - column.area_um2
     - 2791
   * - BL wiring, whole column
     - 83.0 fF
   * - BLB wiring, whole column
     - 89.1 fF

The bitline figures are the sums of every capacitor on BL and on BLB in the extracted column
netlist (build/tile/after/netlists/column.spice), and they are the bitline wire estimates of the
schematic columns. The bitlines are 6 fF apart because BLB joins its spine through a 3.3 um
metal 2 jog in the tile's second channel and BL through a 1.6 um one. The tile is 67% of the
first cut's height and area (20.215 um high, 215.9 um2), not the half that was aimed at.

layout/bitcell.tcl has not changed since, but commit 54fcec2 widened devices in the write driver,
sense amplifier and output latch tiles (layout/periphery.tcl) and commit 1079081 added labels in
layout/column.tcl, and whether the column's size and bitline wiring moved with them was not
checked here. The column's read_split of these runs went through the old periphery and is left to
the CI run.

Bench guards
------------

Copies of two single-cell decks of commit 9e0beb6, unchanged since, checked their guards at tt
(build/cross/guards). The bit-cell deck with a 4.162 ns pulse in a 5 ns slot stopped before
simulating (``Error: DIN margin of -4.12E-10 s after the first CK pulse is under 0.3 ns``), and
with the read's CK fall measured as a fourth fall, which does not exist, it stopped after the
first strike-free pass (``Error: CK edges missing from the strike-free pass of bit 1``). The cell
comparison deck with its measured CK fall moved to a third fall stopped after its first pass
(``Error: no second CK fall in the strike-free pass``).

Column 0 extracted in every bench
---------------------------------

signoff/batstore.toml lists the drawn column with its layout (build/layout/column.gds from
``make layout``), so wherever a deck instantiates ``column`` it gets Magic's extraction. That is
column 0 of macro_fast, macro_lv, both strike slices, the mismatch slice and the reset slice.
The 15 other macro columns are the schematic ``column_load`` with the wire estimates below, and
every struck or measured cell sits in column 0. The drawn column labels all eight storage
nodes of every row, so the benches reach them by their flat names (xdut.xcol0.xcell3_q).

``signoff extract signoff/batstore.toml column`` gives 504 devices. Every bulk is on VDD or VSS,
and every device carries drain and source areas and perimeters except the sense amplifier's
two shorted dummies, whose source area is zero. So the struck nodes have their junctions.

signoff prints the rows of these runs as met "on the schematic", because the timing block, the
row decoder and the control logic are not drawn yet. Only column 0 is extracted.

Wire estimates from the drawn column
------------------------------------

Each figure is the sum of every capacitor on the net in the drawn column's extraction (the tile
of commit 54fcec2). A tile is 10.31 um wide, so a row wire over the 15 schematic columns is 15
tiles of CK and CKB.

.. list-table::
   :header-rows: 1

   * - net
     - extracted, one column
     - estimate before
     - estimate now
     - where
   * - BL, BLB
     - 83.0 fF, 89.1 fF
     - 12 fF each
     - 83 fF, 89 fF
     - cells/column.sp, so column_load
   * - replica bitline RBL
     - (mean of BL and BLB)
     - 12 fF
     - 86 fF
     - cells/timing.sp
   * - CK, CKB of a row
     - 5.13 fF, 2.77 fF a tile
     - 17.4 fF each
     - 77.0 fF, 41.6 fF
     - cells/batstore.sp and both slices
   * - replica wordline RWL, RWLB
     - 16 tiles
     - 17.4 fF
     - 82 fF, 44.4 fF
     - cells/timing.sp
   * - PRE_N, WEP, SAE, RSTB
     - 2.09, 7.34, 6.47, 6.01 fF
     - 15.6 fF each
     - 31.4, 110, 97, 90 fF
     - cells/batstore.sp and both slices

The extraction also gives every cell's Q and QB about 10 fF, Q2 and QB2 7.6 fF and the section
nodes 4.5 to 5 fF, the amplifier's latch nodes 12 fF and OUT and OUTB 10 fF. The schematic
columns have no estimate for those, so the macro's supply current leaves out about 5 uA a
column (see "Supply current").

Where the access went on the drawn column
-----------------------------------------

With column 0 extracted and nothing else changed, read access at tt grew from 2.17 to 2.82 ns
(``signoff sim build/probe/probe.toml macro_probe_fast --corner tt``, /work/runs/ext_tt0, a copy
of macro_fast that saves the inner nodes). The bitline was not the cause. At SAE the drawn
column's bitlines were already 1.29 V apart, against 1.83 V on its schematic neighbour. The time
went after SAE:

.. list-table::
   :header-rows: 1

   * - read of word 0, tt, 1.8 V
     - SAE to OUTB
     - OUTB to Q
   * - column 1, schematic
     - 0.16 ns
     - 0.25 ns
   * - column 0, extracted
     - 0.51 ns
     - 0.55 ns

The column bench with the amplifier's and output latch's inner nodes saved (ss, -40 C,
1.62 V, extracted, /work/runs/colp_ss) showed the amplifier deciding in about 0.3 ns, and then
its minimum first buffers taking 0.7 ns to swing LATCH_N and LATCHB_N (8 fF of drawn wire each),
and the output latch's two 0.84 um PMOS in series taking 0.5 ns to raise SET (8 fF). SAE to Q
was 1.9 ns, and in the macro at ss Q rose only as SAE fell. The fix and its figures are in
doc/failures/drawn_read_path_slow.rst: SAE to Q at ss came down to 1.31 ns on the same bench
(/work/runs/colp_ss2), and the macro's access at ss, 1.62 V from 4.84 to 4.46 ns
(/work/runs/ewl_ss, /work/runs/wd_ss).

Write timing on the drawn bitline
---------------------------------

In a write the cell reads its old value onto its bitlines while WEP waits for the replica
sections, so by the time the write driver starts, the bitline that must end high has been
discharged to about 0 V. The heavier drawn bitline made the driver slower to pull it back and
the cell slower to flip, and the fast-mode write ratio at sf, -40 C, 1.62 V rose over 0.7 on the
extracted column. Each step below ran
``signoff sim benches/mismatch_fast_signoff.toml mismatch_fast --corner sf --at vdd=1.62
--samples 3 -j 3`` (extracted column 0):

.. list-table::
   :header-rows: 1

   * - change
     - write_ratio, samples 1 to 3
     - run
   * - write driver 1.5 times wider (pull-down 3 um, pull-up 4.5 um)
     - 0.697 to 0.778
     - /work/runs/mmf_sf_base
   * - replica section set stacks 1.5 times wider, WEP driver doubled
     - 0.657 to 0.716
     - /work/runs/mmf_sf_new
   * - write capacitor 40 to 50 um
     - 0.672 to 0.733
     - /work/runs/mmf_sf_cap50
   * - write and low-voltage capacitor holds 0.42 to 4 um
     - 0.527 to 0.553
     - /work/runs/mmf_probe2
   * - replica section set stacks back to their width, with the output latch and address-margin
       changes
     - 0.513 to 0.580
     - /work/runs/v2_mmf_sf

The worst write in every run up to the holds was the pattern's first, which came right after
power-up with the write capacitor only partly charged through its 0.42 um hold device, so the
wider capacitor could not lengthen it (doc/failures/write_cap_after_power_up.rst). At ss,
-40 C, 1.62 V in the macro (no mismatch) the section wait took 1.15 ns of the 1.74 ns from CK to
the flip (/work/runs/wd_ss). The wider section stacks and the doubled WEP driver shortened it,
but brought WEP in while the written cell's p-section was still charging, and both strike
benches then refused a QP strike (doc/failures/wep_before_sections.rst), so both went back to
their former width. The last row still has the doubled WEP driver, so the write ratio of the
design as it stands is a little above it; make write_fast_mismatch has not been run on it.

Supply current
--------------

idd is judged on macro_fast at tt, 1.8 V, 50 MHz with column 0 extracted and the other columns
on their drawn bitline estimates, the same run as function_tt. It is the mean over cycles 3 to 6
of the pattern, two writes that flip all 16 bits of their word and two reads that change all 16
outputs, so every write swings both bitlines of every column
(doc/failures/supply_current_flipping_data.rst). Outside CI, ``signoff sim
signoff/batstore.toml macro_fast --corner tt --at vdd=1.8`` read 0.5806 mA (/work/runs/i20_m2_tt)
and 0.5584 mA with ``--schematic`` (/work/runs/i20_m2_sch_tt). The supply delivered 13.5 and
14.4 pC in the two writes and 9.2 pC in each read. The CI run below gives the figure of record.

A scratch copy of that deck, column 0 extracted, with each block on its own supply (1 mOhm sense
resistors and ``.option rshunt=1e15``, run as plain ngspice, /work/runs/scr_split2) read
0.5767 mA and split the charge of one write and one read of the averaged cycles as below, in pC.

.. list-table::
   :header-rows: 1

   * - block
     - write
     - read
     - what swings
   * - 16 columns
     - 7.77
     - 4.49
     - a flipping write swings both bitlines of a column (2 x 125 fF x 1.8 V is 0.45 pC), a read
       one, plus the amplifier and output latch; column 0 extracted took 0.54 and 0.38 pC
   * - timing block
     - 4.10
     - 2.93
     - replica row, RBL with the write capacitor in writes (50 um by 4 um, swung about 1.1 V),
       the PRE_N, WLEN, SAE and WEP drivers and their wires
   * - row decoder
     - 1.46
     - 1.32
     - the selected row's driver, CK and CKB, address latches and predecoders
   * - control logic
     - 0.54
     - 0.46
     - flops, clock gate and the GCLK buffer
   * - total
     - 13.87
     - 9.20
     -

A write costs two bitline swings in this cell when it flips the cell. The cell reads its old
value onto the bitline that must end high while WEP waits for the sections, and the write driver
then pulls that bitline back up. A read's wordline falls straight from the replica, but the bitline
is at about 0.13 V when SAE rises, 0.38 ns after CK for the replica detector and 0.29 ns more for
the gates to SAE, while the bitline falls about 2.5 V/ns (nominal copy of the mismatch slice at tt,
1.8 V, column 0 extracted, /work/runs/scr_tt2). A split of 0.3 V at SAE, as the plan asked, would
need SAE within 0.1 ns of the wordline.

With every column extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the macro_fast deck at tt with all 16 columns taken from the extraction (the
row and column wire estimates removed because each extracted column carries its own, and
``.option rshunt=1e15``, see doc/failures/extracted_operating_point.rst), run as plain ngspice,
gave no error, access 2.987 ns and idd 0.6400 mA (/work/runs/all16). That is 59 uA, about 4 uA a
column, above the row's own circuit, for the wiring of the storage nodes, amplifier, output
latch and write driver that the schematic columns lack, and it is over the 0.6 mA limit
(doc/failures/supply_current_all_columns_drawn.rst).

Precharge
---------

Both bitlines of columns 0 and 1 and the replica bitline stood within 0.01 mV of VDD at every
clock edge after the first, at tt, 1.8 V and 50 MHz (/work/runs/cur_tt) and at ss, -40 C, 1.4 V
and 10 MHz (/work/runs/cur_lvss). At ss, -40 C, 1.62 V and 50 MHz, the slowest fast-mode case,
they were back within 10 mV of VDD 7.3 to 8.7 ns after the clock edge, 11 ns before the next one
(/work/runs/wd_ss, before the output latch and address-margin changes, which do not touch
precharge).

Address margin
--------------

One more inverter pair (2.0 um and 1.0 um) now takes READY to the WLEN NAND, so only WLEN's rising
edge moves and the pulses keep their width. The timing block bench (``benches/blocks/timing.sp``,
cut after its first pass, schematic, run as plain ngspice on a copy of the deck with ``.lib``,
``.temp`` and ``vdd`` edited, /work/runs/hA/before and /work/runs/hA/after2) read, before and
after:

.. list-table::
   :header-rows: 1

   * - crossing
     - address margin (design 150 ps)
     - GCLK to WLEN
   * - ff, -40 C, 1.98 V
     - 148.2 to 181.5 ps
     - 0.575 to 0.608 ns
   * - ff, 125 C, 1.98 V
     - 168.8 to 206.7 ps
     - 0.619 to 0.657 ns
   * - tt, 27 C, 1.8 V
     - 198.4 to 243.7 ps
     - 0.787 to 0.832 ns
   * - ss, -40 C, 1.62 V
     - 280.3 to 345.6 ps
     - 1.275 to 1.340 ns
   * - ss, -40 C, 1.4 V
     - 462.8 to 564.5 ps
     - 2.217 to 2.318 ns

access_errors was 0 at every crossing. These runs used the timing block of commit 1079081. This
landing also gave the WLEN NAND a third device in series (the read-done input), with the three at
1.5 um so that the stack pulls down about as hard as the two 1 um devices did. The margin was not
measured again on the present block. The pair first sat after the NAND (/work/runs/hA/after1,
185.3 ps at ff, -40 C), where it also delayed WLEN's fall and lengthened a fast read's pulse at ss,
1.4 V from 2.001 to 2.108 ns.

Input hold time
---------------

The README's hold-time figure comes from a case run outside the project's benches, whose
stimuli change their inputs half a period before the edge: fast mode, 50 MHz, inputs through kit
buf_2 cells with 100 ps source edges, each Q loaded by a kit inv_1 and 20 fF, writes and reads
of two words. With every input changing 0.1 ns after the rising CLK edge, the macro took the
next cycle's values at tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, -40 C); with 0.3 ns,
at ss, 1.62 V, -40 C. Its deck is not in the project, and its report gives neither a command, a
run folder nor whether column 0 was the drawn column, so none is recorded here.

Offset of column 0's own amplifier
----------------------------------

mismatch_lv and mismatch_fast measure the offset of column 0's own amplifier after the pattern,
in the same run (benches/mismatch_offset.sp, doc/benches.rst). A 3 GHz sine on a spare capacitor
during the first 1.5 ns of each search pulse holds the solver to about 30 ps steps there. On
sample 1 (seven steps from 128 mV, plain ngspice on a copy of the run deck, /work/runs/hC/dev)
the offsets for a one and a zero read 19.06 and 22.26 mV with the slice's own 5 ns step limit,
12.89 and 18.21 mV with the 3 GHz sine, 11.09 and 18.00 mV with a 10 GHz sine, and 11.54 and
18.00 mV on 20 ps steps everywhere.

The dependence on history (benches/mismatch_history.sp with its configuration
benches/mismatch_history_signoff.toml, samples 1 and 4, /work/runs/hC/dev): with 100 ns of SAE
low before the searched decision the last decision moved the offsets by 0.01 mV, and with 3 ns by
1.4 to 4.3 mV, because the amplifier has not finished its reset. Reads leave SAE low for about
27 ns in low-voltage mode, so the amplifier was left as it is. The earlier 15 to 65 mV came from
the old probe's 1.5 ns reset (doc/failures/offset_search_reset_time.rst).

On this landing's circuit at ss, -40 C, 1.4 V (``signoff sim signoff/batstore.toml mismatch_lv
--corner ss --samples 3 -j 3``, /work/runs/cur_mm_lv, before the output latch, address-margin and
replica-section changes): offsets 86.7 / -61.7, 32.9 / -6.4 and 21.6 / -4.1 mV, margin_mv 1306
to 1371, margin_lv 0.0255, write_ratio 0.363 to 0.410. A sample took 118 to 124 s of analysis
with two macro runs beside it. Two cheaper searches were tried on the same three samples: no
sine with a 6 ns SAE period (/work/runs/mm_fast6, offsets within 2.4 mV on samples 1 and 2 and
up to 14.5 mV off on sample 3, 87 to 93 s), and a 1 GHz sine with a 6 ns period
(/work/runs/mm_p1g, up to 8 mV off, 91 to 101 s). Neither is used.

Step size of the macro benches
------------------------------

macro_fast at tt with a 1 ns longest step against 200 ps, side by side on this landing's circuit
(/work/runs/cur_ms_tt and /work/runs/cur_tt): access 2.8563 against 2.8587 ns, idd 0.56643
against 0.56684 mA, 866 against 1,324 accepted time points, 292 against 351 s of analysis.
macro_fast now takes 1 ns. macro_lv with 4 ns against its 1 ns at ss, -40 C, 1.4 V
(/work/runs/lv4_ss) wrote word 15 early and read 17 wrong bits, so macro_lv keeps 1 ns.

CI run of commit 91d420f
------------------------

``.ci/run`` on a clean clone with an empty HOME took 4,833 s (80.6 minutes) and ended in SIGNOFF
OPEN for batstore (signoff 4,753 s wall, 14,053 CPU-s), where everything that failed is in
signoff/pending, and SIGNOFF PASS for the column (130 s). Figures, column 0 extracted:

.. list-table::
   :header-rows: 1

   * - bench
     - figures
   * - macro_fast
     - no error at any corner; access 2.98 ns (tt, 1.8 V), 3.14 to 4.58 ns at 1.62 V (ss the
       slowest); idd 0.5806 mA at tt over writes that flip all 16 bits
   * - macro_lv
     - no error; access 5.53 to 10.19 ns (ss the slowest)
   * - seu_fast
     - no bit lost, no sequence bit lost, no read error at any corner; onsets within 0.99 ps;
       core recovery 1.77 to 2.92 ns
   * - seu_lv
     - no bit lost in any case that ran; onsets within 1.07 ps; tt, ff and fs accepted every
       case; ss refused one QP strike (split 0.294 V) and sf three (0.223 to 0.293 V)
       (doc/failures/p_section_split_lv_drawn.rst)
   * - mismatch_lv
     - 40 samples: margin_mv 1274 to 1375 (sigma/mean 0.0188), write_ratio 0.349 to 0.470
   * - reset_fast
     - no error at any corner
   * - standby
     - 114.4 uA at ff, 125 C, 1.98 V
   * - column_read (column configuration)
     - split 1599 mV at ss

Analysis CPU by bench, from the table that ``.ci/run`` prints:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - analysis s
     - worst run s
     - budget s
   * - macro_fast
     - 7
     - 2,002
     - 396
     - 450
   * - macro_lv
     - 5
     - 2,141
     - 511
     - 450
   * - seu_fast
     - 5
     - 2,150
     - 551
     - 250
   * - seu_lv
     - 5
     - 2,601
     - 602
     - 500
   * - mismatch_lv
     - 40
     - 3,270
     - 95
     - 30
   * - reset_fast
     - 5
     - 320
     - 83
     - 90
   * - standby
     - 1
     - 283
     - 283
     - 120

macro_fast and macro_lv now run ten cycles of the pattern where they ran seven, and took 2,002 and
2,141 s against 1,906 and 2,141 s in the CI run of commit cdfdf85. The mismatch samples cost two to
three times their budget, because the offset search runs on the whole slice, and the strike benches
up to twice theirs.

``.ci/run`` on a clean clone of commit c9b2ea7, whose cells and benches are those of 91d420f,
gave the same figures and took 5,513 s (91.9 minutes; signoff 5,438 s wall, 16,036 CPU-s).
Analysis CPU by bench was macro_fast 2,296 s, macro_lv 2,595 s, seu_fast 2,493 s, seu_lv
2,957 s, mismatch_lv 3,546 s, reset_fast 326 s and standby 292 s, 14,505 s in all against
12,766 s, so the same runs cost about 14% more from one run to the next on this machine.

Earlier findings still in force
-------------------------------

These come from runs of circuits that have changed since, and each figure is that of the run
named. Each finding was judged still true by reading the benches and cells as they are now, not
by running them again.

* Trapezoidal rule against Gear. On macro_fast at tt, Gear gave an access time 3 to 5% shorter
  and a supply current 2 to 3% lower, and took 40 to 60% longer (build/time/macro_fast_tt and
  build/time/gear_tt, schematic). The trapezoidal figures are the pessimistic ones and its
  ringing in i(Vddm) averages out in a mean current, so the macro benches keep it. A 1 ns
  maximum step moved idd_ma by up to 5% (build/time/step_tt), so macro_fast keeps 200 ps. The
  strike decks are covered in doc/failures/core_recovery_ringing.rst.
* Device bypass on macro_fast at tt moved access_ns from 2.1685 to 2.1691 ns and idd_ma from
  0.36777 to 0.36769 mA, and cut the analysis from 285 s to 226 s (build/lead/ref_tt and
  build/lead/bypass/tt, schematic). With every column extracted it lets the operating point stop
  on a false solution (doc/failures/extracted_operating_point.rst).
* ngspice expands a vector in an ``alter`` command (``$&start``) with six significant digits,
  1 ps below 1 us and 10 ps above, and a stop on ``time = $&start`` rounds the same way. Above
  1 us a strike step's start and finish (1 ps apart) came out equal and made the step vertical,
  so the strike decks build the step as a vector with ``let`` at full precision.
* When a strike deck changes, its counts (strikes landed, bits lost, sequence bits lost, read
  errors, unrecovered nodes) must stay equal. The worst onset error may move by 1 ps, the width
  of the trigger's own step, and the CK bump by 3 mV, because a parabola through its largest
  sample and the two beside it peaked up to 2.8 mV beyond it (seu_fast and seu_lv at ss,
  /work/runs/solver, schematic). Core recovery is held as doc/failures/core_recovery_ringing.rst
  says.
* Each PWL corner costs the solver about four time points. In reset_fast at sf before commit
  0719732, the combs placed about 2,400 of the run's 3,031 points, so the reset bench keeps its
  fine corners only around the expected crossings.
* With the mismatch slice's 5 ns maximum step, SAE rises between time points about 0.45 ns apart
  and the interpolated split takes in the kickback that follows. On sample 3 of the slice before
  the drawn column entered it, the split at the read of row 15 was -1395 mV against -1438 mV on
  50 ps steps (/work/runs/mismatch/m_s3 and m_s3_50p, plain ngspice, schematic). Finer steps
  cost two to four times the run time, so the slice keeps its steps.
* ngspice's ``rusage totcputime`` prints nothing, so the decks ask for ``rusage all`` to leave
  their run time in the log.
* ``benches/blocks/column.sp`` fires SAE a fixed time after its CK input, set at tt for about
  120 mV of split, so at slow crossings its zero errors are no evidence of read margin. At ss,
  125 C, 1.4 V it fired with no split at all (within 0.34 mV) and still read right, because with
  no mismatch the input pair keeps steering while the slow latch regenerates (build/cross/crossings,
  cells of commit f28b62d). Read margin comes from the replica-timed benches.
* The p-section's high node is dynamic only where its latch PMOS is starved
  (doc/failures/p_section_split_at_sf.rst). In the bit-cell bench at ff, -40 C, 1.98 V the
  section's low node sat at 1.04 to 1.12 V, so the latch PMOS had about 0.9 V of gate drive, and
  the high node was back at 1.986 V one 20 ns period after the access. At 125 C it was at VDD
  within a period (build/cross/rerun, cells of commit f28b62d). No crossing exercises a
  non-flipping write of a cell whose high p-node has drooped.
* A 0.7 pC strike on a set-device diffusion of a row in hold lifted that row's CK by 0.33 V in
  the row decoder bench at ss, 125 C, 1.4 V (build/cross/crossings, cells of commit f28b62d).
  The bench prints this level and judges nothing by it, and no strike bench runs ss at 125 C, so
  the cells of such a row are not checked there.
* The timing block bench (``benches/blocks/timing.sp``) prints 24 lines of ``Error: measure
  cross when(WHEN) : out of interval`` from its address-margin search, which looks for a
  crossing on each of the eight predecoded lines, and half of them do not switch in a given
  access. The bench sets the value to zero before each search, so those lines do not count, but
  they keep ``make march_crossings`` from taking the bench as it stands.
