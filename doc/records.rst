Records
=======

Runs made once, outside CI, with their commands and what they showed. Every figure here is from
the schematic with estimated wire loads. A later change to a block makes its record stale; the
run named beside each figure is the one that made it.

Product cell beside the published 18-transistor cell
----------------------------------------------------

This record was made with the 24-transistor cell. The rerun with the 28-transistor cell is
further down, under the same title with "28-transistor cell" added.

``benches/blocks/cell_compare.sp`` writes the complement and then the bit into each cell with its
own drivers and bitlines, with the write drivers waiting for the sections as they do in the macro,
and strikes Q with 0.7 pC (outgoing when Q is high, incoming when low) 0.1 ns and one clock
period after CK falls below 10% of VDD. The tt run is ``ngspice -b benches/blocks/cell_compare.sp``
from the repository root. The ss run is the same deck with the ``.lib`` section set to ss,
``.temp -40`` and ``.param supply=1.4 period=100n width=5.9n wait=1.7n``, as its header says.

.. list-table::
   :header-rows: 1

   * - corner
     - strike
     - product cell (24 T)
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

Section levels and state-redundant overdrive
--------------------------------------------

From the same runs, one period after the access, with Q = 1 stored (the Q = 0 case agrees within
10 mV). The low p-node and the high n-node stop about a threshold from their rails, so the
state-redundant devices barely conduct at the low supply, which is what the first design review
found for the published cell.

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
     - 0.99 V
     - 1.07 V
     - -0.10 V
     - +0.54 V
   * - ss, -40 C, 1.4 V
     - product
     - 0.96 V
     - 0.72 V
     - -0.57 V
     - +0.09 V
   * - ss, -40 C, 1.4 V
     - published
     - 0.92 V
     - 0.73 V
     - -0.53 V
     - +0.08 V

Set stacks against section inversion
------------------------------------

With single set devices, a strike that swung one core node turned its section's set device on at
full drive and could leave the section inverted until the row's next access. Each set path is now
a stack of two devices gated by the two core nodes of one value (28 transistors a cell). The
single-cell bench ``benches/blocks/bitcell.sp`` writes the complement, then the bit, then reads
it, with its write drivers waiting for the sections as the timing block makes them wait, and
strikes each of the eight storage nodes in both states with 0.7 pC, 0.1 ns after the write's CK
fall, 0.1 ns after the read's and one period after the read's (48 strikes a corner). After each
strike it checks that the core kept its bit and that both sections end in the pattern of the
stored bit. The tt run is ``ngspice -b benches/blocks/bitcell.sp`` from the repository root; the
other two change the ``.lib`` section, ``.temp`` and the ``.param`` lines as the deck's header
says.

.. list-table::
   :header-rows: 1

   * - corner
     - CK pulse, WEP wait
     - bits lost
     - strikes landed
     - sections inverted
     - worst core-node recovery
   * - tt, 27 C, 1.8 V, 20 ns
     - 1.7 ns, 0.58 ns
     - 0 of 48
     - 48
     - 0
     - 1.24 ns
   * - ss, -40 C, 1.4 V, 100 ns
     - 5.9 ns, 1.67 ns
     - 0 of 48
     - 48
     - 0
     - 2.23 ns
   * - ff, 125 C, 1.98 V, 20 ns
     - 1.78 ns, 0.45 ns
     - 0 of 48
     - 48
     - 0
     - 1.05 ns

These are schematic runs of one cell with its own drivers. Section nodes took 2.1 to 3.0 ns to
settle after their own strikes. A first run of the same deck without the WEP wait left the
n-section inverted after the writes at ff, 125 C (14 of 48), because the core flipped before the
old-high n-node had discharged; the macro's WEP waits for the replica sections, so only the
bench was wrong there. The cell comparison record above was made with the 24-transistor cell and
has not been rerun with the stacks yet.

March over all 16 words
-----------------------

``make march`` runs the whole macro (schematic, with the stacked cell) through a write of all 16
words with address-dependent data, a read of all, a write of the complements and a read of all
(64 cycles, benches/march_pattern.tcl).

.. list-table::
   :header-rows: 1

   * - corner
     - wrong bits
     - reads
     - worst access
     - run time
   * - tt, 27 C, 1.8 V, fast mode, 20 ns
     - 0
     - 32
     - 2.15 ns
     - 38 min, 7.3 GB
   * - ss, -40 C, 1.62 V, fast mode, 20 ns
     - 0
     - 32
     - 3.30 ns
     - 42 min, 7.3 GB
   * - ss, -40 C, 1.4 V, low-voltage mode, 100 ns
     - 0
     - 32
     - 7.87 ns
     - 47 min, 7.3 GB

Scheduled strike benches over the corners
-----------------------------------------

From ``.ci/run`` on a clean clone of commit 012d2da, run outside the landing (run folders
build/signoff/batstore/spec/seu_fast/CORNER_vdd_1.62, schematic, the 48-cycle pattern on the slice
with column 0 in full). Every binding case hits a freshly written cell; 23 strikes a run.

.. list-table::
   :header-rows: 1

   * - corner, 1.62 V, fast mode
     - strikes landed
     - bits lost
     - sequence bits lost
     - read errors
     - CK bump
     - worst core recovery
     - worst section recovery
   * - tt, 27 C
     - 23 of 23
     - 0
     - 0
     - 0
     - 0.17 V
     - 1.36 ns
     - 6.98 ns
   * - ss, -40 C
     - 23 of 23
     - 0
     - 0
     - 0
     - 0.16 V
     - 1.57 ns
     - not back within 20 ns
   * - ff, 125 C
     - 23 of 23
     - 0
     - 0
     - 0
     - 0.22 V
     - 1.25 ns
     - 3.19 ns
   * - sf, -40 C
     - 23 of 23
     - 0
     - 0
     - 0
     - 0.13 V
     - 1.72 ns
     - not back within 20 ns
   * - fs, -40 C
     - 23 of 23
     - 0
     - 0
     - 0
     - 0.14 V
     - 1.34 ns
     - not back within 20 ns

The post rejected every run, because strikes started 76 to 113 ps from their CK reference: the
schedule came from a prefix pass, and a row's CK delay differs by that much between cycles at the
1 ns maximum step. The bits were kept all the same, where the 24-transistor cell lost one at
-40 C. A section node struck at -40 C stays more than 10% of VDD from its level before the strike
for a whole period, because the set stack holds it only through subthreshold current until the
row's next access; the core is not affected. seu_lv did not finish within its 5 minutes at any
corner.

CPU time of a macro cycle
-------------------------

``signoff sim signoff/batstore.toml macro_fast --corner tt`` (8 periods of 20 ns, the whole macro
of about 7,000 devices, 100 ps maximum step) took 350 s, of which 37 s was netlist expansion and
298 s the transient of 2,140 time points, so about 37 CPU-s for one 20 ns cycle, with 6.4 GB of
memory (ngspice's ``rusage all`` in the run log). With the 200 ps step the benches use now, the
CI run's macro_fast runs took 290 to 400 s each and its macro_lv runs (8 periods of 100 ns,
1 ns step) 285 to 385 s, three at a time on 8 cores. The patterns were cut to 8 periods from
these times. The whole CI still takes well over the 30-minute aim (see signoff/pending),
because memory, not cores, limits how many runs go at once.

Write pulse against the slowest flip
------------------------------------

``benches/blocks/cell_current.sp`` drives the real timing block and one row driver into a metered
cell and a 16-cell column, and prints the WEP wait, the flip time (CK rising through 50% to Q and
QB crossing) and the write pulse (CK high time). Mismatch samples used the kit's ``ss_mm`` library
section with ``set rndseed=1``, 2 and 3. The write pulse must be at least 1/0.7 of the flip time
in both modes.

.. list-table::
   :header-rows: 1

   * - case
     - WEP wait
     - flip
     - pulse
     - flip / pulse
   * - tt, 1.8 V, fast mode
     - 0.58 ns
     - 0.89 ns
     - 1.70 ns
     - 0.52 (cell), 0.54 (column)
   * - ff, 125 C, 1.98 V, fast mode
     - 0.45 ns
     - 0.74 ns
     - 1.78 ns
     - 0.41, 0.43
   * - ss, -40 C, 1.62 V, fast mode, nominal
     - 0.90 ns
     - 1.28 ns
     - 2.24 ns
     - 0.571, 0.590
   * - ss, -40 C, 1.62 V, fast mode, seeds 1 to 3
     -
     -
     - 2.17 to 2.38 ns
     - worst 0.608
   * - ss, -40 C, 1.4 V, low-voltage mode, nominal
     - 1.67 ns
     - 2.23 ns
     - 5.93 ns
     - 0.376, 0.386
   * - ss, -40 C, 1.4 V, low-voltage mode, seed 1
     -
     -
     -
     - 0.397

The flip time here runs from CK rising, so it includes the WEP wait. Three seeds are not a
yield figure; the fast-mode margin (0.608 against 0.7) is thin and is to be checked with the
40-sample mismatch bench in fast mode once it exists.

Strike benches at the slow corner
---------------------------------

From the CI run (``signoff run signoff/batstore.toml`` on a clean clone, schematic, the 24-cycle
pattern on the four-row slice), run folders build/signoff/batstore/spec/seu_fast/ss_vdd_1.62 and
seu_lv/ss_vdd_1.4.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - strikes landed
     - bits lost
     - read errors
     - CK bump
     - worst recovery
     - post
   * - seu_fast, ss, -40 C, 1.62 V
     - 19 of 19
     - 1 (row 3, Q struck one period after a read)
     - 0
     - 0.14 V
     - not back within 20 ns (the lost bit)
     - rejected: 16 checks, onsets 10 to 40 ps early and two start levels
   * - seu_fast, tt, 1.62 V
     - 19 of 19
     - 0
     - 0
     - 0.16 V
     - 1.46 ns
     - rejected: 20 checks
   * - seu_fast, ff, 125 C, 1.62 V
     - 19 of 19
     - 0
     - 0
     - 0.21 V
     - 1.27 ns
     - rejected: 11 checks
   * - seu_lv, ss, -40 C, 1.4 V
     - 
     - 
     - 
     - 
     - 
     - did not finish within its 5-minute limit

sf and fs at -40 C lost the same bit as ss. Each seu_fast run took 505 to 640 s.

Trapezoidal rule against Gear
-----------------------------

The trapezoidal rule rings in the supply current after fast edges, with the sign of i(Vddm)
flipping from one time point to the next. We ran macro_fast at tt both ways
(``signoff sim`` of a copy of the configuration with ``[spice] options = "method=gear"``, run
folders build/time/macro_fast_tt and build/time/gear_tt, schematic):

.. list-table::
   :header-rows: 1

   * - run
     - access_ns
     - idd_ma
     - time points
     - transient
   * - trapezoidal, 1.8 V
     - 2.1653
     - 0.36021
     - 1,297
     - 274 s
   * - Gear, 1.8 V
     - 2.0955
     - 0.34973
     - 1,747
     - 390 s
   * - trapezoidal, 1.62 V
     - 2.6889
     - 0.32122
     - 1,277
     - 276 s
   * - Gear, 1.62 V
     - 2.5671
     - 0.31460
     - 1,713
     - 442 s

Gear gives an access time 3 to 5% shorter and a supply current 2 to 3% lower, and takes 40 to
60% longer. Both trapezoidal figures err on the pessimistic side and sit far from their limits
(8 ns and 0.6 mA), and the ringing averages out in a mean current, so the macro benches keep the
trapezoidal rule. A 1 ns maximum step in place of 200 ps (build/time/step_tt) cut the transient by
20% but moved idd_ma by up to 5%, away from the Gear figure, so the step stays at 200 ps.

The strike benches are different. With the trapezoidal rule, a struck core node held below ground
by its junction swings between -1.0 V and +0.76 V on alternate points for about a nanosecond
after the strike (seu_fast at ss, -40 C, 1.62 V, build/seu/fast_ss), and with Gear the same node
climbs back smoothly (build/seu/gear_ss, a copy of the deck with ``.option method=gear``). Both
runs gave the same figures: 23 of 23 strikes landed, no bit lost, core recovery 1.56 ns, and two
section nodes not back within their window. Gear took 946 s against 622 s. The CI strike benches
keep the trapezoidal rule for their run time, and the judged figures were checked against Gear at
that one corner only.

Critical charge and strike times of one cell
--------------------------------------------

These runs strike one bit cell with its own kit drivers, precharge and write driver, loaded like
a row and a column of the macro (``benches/blocks/qcrit_body.sp``, the same circuit as
``benches/blocks/bitcell.sp``). Each run writes the complement, then the bit, strikes one storage
node a set time after the write's CK falls through 10% of VDD, and then reads the cell one
period after the write's access (two periods when the strike itself comes one period after).
The strike is the double exponential of ``benches/strike.sp``, scaled by the height of its
trigger step, so a scale of 1 is 0.70 pC. Every node is struck at its reverse-biased drain: a
core node takes outgoing charge when it is high and incoming charge when it is low, the
p-section nodes always take incoming and the n-section nodes outgoing charge.

A bit counts as lost when any of Q, Q2, QB and QB2 ends less than VDD/4 on its stored side of
VDD/2, sampled 3 ns after the read's CK falls. The bench has no sense amplifier, so this is the
single-cell rule (the core after the access that follows), not a read through the column.

Both targets run from the repository root, three ngspice runs at a time with one thread each.
All figures are from the schematic with estimated wire loads, at ss and -40 C.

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

Critical charge
~~~~~~~~~~~~~~~

``make critical_charge`` (``scripts/qcrit.tcl qcrit build/qcrit``, deck
``benches/blocks/qcrit.sp``) runs one ngspice process for each node, stored bit, corner and
strike time, in build/qcrit/CORNER/TIME/NODE_BIT/. Each process makes a strike-free pass first,
which must keep the bit and gives the CK fall that the strike is placed from. It then strikes at
the cap (20 pC) and stops there if the bit is kept, strikes at 0.70 pC, and bisects
geometrically for 8 steps between 0.70 pC and 20 pC, which brackets the critical charge within
1.3%. Had 0.70 pC flipped the cell, the bisection would have gone down to 0.07 pC instead. The
script checks that every step ran to its end, sat within 5 ps of its scheduled onset and was
struck at the scale that the schedule calls for. The table gives the smallest charge that
flipped the cell, in pC (the table in build/qcrit/table.txt also gives the largest that did not).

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

These figures are from the write driver with its bitline pull-up stacks (cells/write_driver.sp
as it stood for this run). A first run of the target was made while the write driver was being
changed, and there the high core nodes flipped with less charge 0.1 ns after the write (6.75 pC
for Q2 with Q = 1 at 1.4 V, 8.65 pC for Q with Q = 1), while QB2 with Q = 1 gave the same
4.05 pC and 4.55 pC. The run in build/qcrit/check repeats the Q case at 1.4 V with the committed
write driver, which has no pull-up stacks, and gives 8.65 pC again. The script now compares the
cells and decks that it includes before and after its runs, and fails if any of them changed.
The target took 10.3 minutes (64 processes, 3 at a time).

Each low-voltage case repeated its strike-free pass with 19 ps steps, because ngspice stopped
with "timestep too small" at the read's precharge corner (120 ns or 220 ns) on the 20 ps steps.
All 32 low-voltage strike-free passes then finished, kept the bit and gave the same CK fall.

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
change between a run before and a run after the write driver's last change.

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

Note that 0.1 ns after CK falls the sections have not yet settled: the two p-nodes are then
0.1 V to 0.2 V apart, where hold keeps them 0.5 V to 0.7 V apart.

Not covered
~~~~~~~~~~~

These are single-cell runs at ss and -40 C only. The other process corners, the read and the
column's sense amplifier, and strikes during a read of another row are left to the macro
benches. The bisection's cap is 20 pC, so "> 20" gives no margin beyond it.

Mismatch benches with a measured amplifier offset
-------------------------------------------------

mismatch_lv and the new mismatch_fast run the column slice with the same four accesses as
before: two writes that flip their cells, then a read of each value. margin_mv is now the split
at SAE minus an offset that is measured in the same run. A second sense_amp (the probe, with its
own mismatch draw) gets sixteen SAE pulses during the pattern. Two of them check that it decides
both ways on a 300 mV split. The other fourteen run a successive-approximation search for each
read polarity, holding one input at VDD and lowering the other as a read does, in seven steps
from 128 mV down to 2 mV. The offset therefore includes the mismatch of every device of the
amplifier, but not kickback onto real bitlines and not column 0's own draw. The post subtracts
the offset of the polarity that each read needs.

All figures below are from the schematic with estimated wire loads.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - write_ratio
     - margin_mv
     - offsets (mV, one / zero)
     - s a sample
   * - build/mismatch_helper/s3_before, ss, 1.4 V, 3 samples
     - before
     - 0.4106 to 0.4339
     - 1373.4 to 1379.1 (sigma 2.97)
     - pair threshold difference -1.2, 1.4, 1.9
     - 52 to 57
   * - build/mismatch_helper/s3, ss, 1.4 V, 3 samples
     - after
     - 0.3844 to 0.4408 (sigma 0.029)
     - 1326.0 to 1363.2 (sigma 18.6)
     - -65.7 / 30.1, 50.1 / -50.0, -33.9 / 14.0
     - 40, 42, 56
   * - build/mismatch_helper/fast3, ss and sf, 1.62 V, 3 samples each
     - mismatch_fast
     - ss 0.594 to 0.639, sf 0.752 to 0.823
     - 1575.3 to 1626.5
     - from -50 to 50
     - 64 to 79 (machine loaded)

margin_lv read 0.0138 (sigma over mean, 3 samples) and write_lv 0.4408, both met. The new
write_fast_mismatch row was missed at sf on all three samples (worst 0.8234 against 0.7).

Where a sample's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the change, a sample at ss, 1.4 V spent about 7.5 s setting up the netlist, 25 s on the
operating point (about 1,800 iterations of gmin stepping, which left cell 14 of column 0 balanced
near mid-rail) and 25 s on the transient (about 3,600 iterations). Starting cells 1 to 14 of
column 0 from a state cut that draw's operating point to 70 iterations. Device bypass took 45%
off the transient and moved write_ratio by 0.4%. The lumped loads of the other columns are now
capacitors (27 fewer transistors). The probe roughly doubles the transient's time points (from
about 420 to 910), so a sample takes 40 s when its operating point converges directly and 56 s
when it falls back on gmin stepping (sample 3).

Amplifier offset
~~~~~~~~~~~~~~~~

The probe's offsets are about 15 to 65 mV, well above the 12 mV sigma of the budget and far
above the old pair threshold difference (about 1.5 mV). At ss, -40 C and 1.4 V the latch
regenerates slowly: a 40 mV input takes about 1.3 ns to resolve, and inputs within about 2 mV of
the threshold are not resolved within the 3 ns SAE pulse. The decision near the threshold also
depends on the amplifier's idle time and last decision. In a standalone check of one draw the
search gave 30 to 50 mV for a one as the SAE period went from 4.5 ns to 40 ns, so the offset is
known to about 10 to 20 mV. The read split (about 1.35 V) keeps margin_lv far from its limit.

After the write driver gained its pull-up stacks (doc/failures/write_high_bitline.rst), three
samples of each were run again. mismatch_fast (build/seu/wd_mmfast) gave write_ratio 0.52 to 0.58
at ss and 0.66 to 0.70 at sf, with one sf sample at 0.7038 against 0.7. mismatch_lv at ss, 1.4 V
(build/wd/mm_lv) gave write_ratio 0.36 to 0.43 and margin_lv 0.0069, both met.

Strike benches with the stacked cell and the new write driver
-------------------------------------------------------------

``signoff sim signoff/batstore.toml seu_fast --corner C`` for each corner at 1.62 V (run folders
build/seu/wd_ss and build/wd/seu_C, schematic, 48 cycles on the slice, 23 strikes):

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - bits lost
     - sequence lost
     - read errors
     - worst onset error
     - core recovery
     - worst recovery
     - unrecovered nodes
     - wall time
   * - tt, 27 C
     - 23
     - 0
     - 0
     - 0
     - 0.97 ps
     - 1.40 ns
     - 7.06 ns
     - 0
     - 7.7 min
   * - ss, -40 C
     - 23
     - 0
     - 0
     - 0
     - 1.05 ps
     - 1.70 ns
     - 20 ns (window)
     - 2
     - 9.4 min
   * - ff, 125 C
     - 23
     - 0
     - 0
     - 0
     - 1.12 ps
     - 1.23 ns
     - 3.95 ns
     - 0
     - 7.7 min
   * - fs, -40 C
     - 23
     - 0
     - 0
     - 0
     - 11.37 ps
     - 1.36 ns
     - 20 ns (window)
     - 2
     - 7.6 min

At fs the post rejects the run: the strike on row 2's Q 0.1 ns after its read started 11.4 ps
before its reference, against the 10 ps bound. The trigger's step missed its breakpoint there and
was taken over a 12 ps step. The unrecovered nodes at -40 C are struck section nodes that drain
only through subthreshold current until the row's next access. seu_lv was not run to its end.

Short reset pulses
------------------

``benches/reset_fast.sp`` runs on the one-column slice of the strike benches in fast mode at
50 MHz and 1.62 V. It writes a 1 into word 9, reads it back, reads it again with RST_N low for
0.5 ns from 0.2 ns after SAE crosses half supply, writes a 1 into it with RST_N low for 0.5 ns
from 0.1 ns after the point where WEP rose in the first write (timed from CK9 crossing half
supply), and reads it once more. The control script pauses the run at SAE and at CK9, measures
the crossing and shapes the pulse source. reset_errors counts a Q0 that is wrong (1 after the
first read, 0 from 0.3 ns after each pulse to the next edge), an SAE above 10% of VDD after
either pulse, a final read in which SAE does not fire or Q0 ends between 10% and 90% of VDD, and a
pulse more than 10 ps off its place. The word that the cut write leaves is undefined, so its bit
is printed and not judged.

Each row is ``signoff sim signoff/batstore.toml reset_fast --corner CORNER --out
build/reset/CORNER`` (schematic, run folder build/reset/CORNER/spec/reset_fast/CORNER_vdd_1.62),
with the timing block that has the read-armed latch and the write driver with its bitline
pull-up stacks. Wall time and peak memory are from ``/usr/bin/time -v`` on a machine shared with
other runs.

.. list-table::
   :header-rows: 1

   * - corner, 1.62 V
     - reset_errors
     - read pulse (delay, width)
     - write pulse (delay from CK9, width)
     - Q0 after the read pulse
     - SAE after the write pulse
     - cut word reads
     - wall time
     - peak memory
   * - tt, 27 C
     - 0
     - 0.200 ns, 0.500 ns
     - 0.934 ns, 0.500 ns
     - 0.00002 V
     - 0.0002 V
     - 0
     - 1 min 37 s
     - 1.44 GB
   * - ss, -40 C
     - 0
     - 0.200 ns, 0.500 ns
     - 1.144 ns, 0.500 ns
     - 0.016 V
     - 0.0002 V
     - 0
     - 1 min 58 s
     - 1.44 GB
   * - ff, 125 C
     - 0
     - 0.200 ns, 0.500 ns
     - 0.786 ns, 0.500 ns
     - 0.0003 V
     - 0.0005 V
     - 0
     - 1 min 29 s
     - 1.44 GB
   * - sf, -40 C
     - 0
     - 0.200 ns, 0.500 ns
     - 1.084 ns, 0.500 ns
     - 0.0006 V
     - 0.0002 V
     - 0
     - 2 min 17 s
     - 1.44 GB
   * - fs, -40 C
     - 0
     - 0.200 ns, 0.500 ns
     - 0.908 ns, 0.500 ns
     - 0.0001 V
     - 0.0002 V
     - 0
     - 1 min 33 s
     - 1.44 GB

Run time of the reset bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At sf the deck took 149 CPU-s, and most of it went on forced breakpoints: each PWL corner costs
about four time points, and the combs placed about 2,400 of the run's 3,031 points (the
calibration combs on the start-up reset, a 25 ps comb from 0.5 ns after the third and 0.1 ns
after the fourth edge up to each pause, and 5 ps corners along the whole of each pulse). The
deck now pauses once more at 2.5 periods and puts each 25 ps comb only 0.3 ns either side of the
crossing that the earlier access of the same kind gave, calibrates on 10 ps corners, keeps 5 ps
corners only 30 ps either side of each expected pin crossing, and uses device bypass. Each pulse
still checks that a comb corner lies between its pause and its first corner. Runs of
``signoff sim signoff/batstore.toml reset_fast --corner CORNER`` with four to six other runs on
the machine (CPU time from ``/usr/bin/time``, user plus system):

.. list-table::
   :header-rows: 1

   * - corner
     - deck
     - CPU time
     - iterations / points
     - read pulse
     - write pulse (delay from CK9, width)
   * - sf
     - before
     - 149.5 s
     - 12,743 / 3,031
     - 0.19999 ns, 0.49985 ns
     - 1.08394 ns, 0.49985 ns
   * - sf
     - after
     - 77.7 s
     - 8,209 / 1,378
     - 0.19800 ns, 0.50211 ns
     - 1.01319 ns, 0.50068 ns
   * - tt
     - before
     - 128.9 s
     - 10,392 / 2,861
     - 0.20000 ns, 0.50003 ns
     - 0.93413 ns, 0.50003 ns
   * - tt
     - after
     - 56.7 s
     - 5,895 / 1,303
     - 0.19971 ns, 0.49999 ns
     - 0.93520 ns, 0.50000 ns

ss, ff and fs took 78.1, 76.1 and 68.1 CPU-s after the change, all with reset_errors 0. At sf the
write pulse's delay moved by 71 ps because WEP in the first write did: that access runs on the
solver's own steps, and its WEP moved by 54 ps with device bypass alone and by 34 ps with Sparse
in place of KLU alone, while the other corners' delays stayed within 2 ps of the earlier table.
The absolute SAE and CK9 crossings at the pauses are 25 ps and 58 ps later at sf than with the
long combs, which forced short steps through those accesses.

The same deck with the earlier ``cells/timing.sp`` (no read-armed latch, reset reaching SAE only
through READ_OK) gave reset_errors 1 at tt (SAE rose to 1.66 V after the write pulse) and 3 at ss
(Q0 back at 1.62 V after the read pulse, SAE at 0.36 V after it and at 1.64 V after the write
pulse). doc/failures/sae_after_short_reset.rst explains both. Those two runs and the timing block
bench runs below still had the write driver without its pull-up stacks.

The timing block bench (``benches/blocks/timing.sp``) was run with plain ngspice before and after
the change, at tt, 27 C, 1.8 V and at ss, -40 C, 1.4 V, the latter with the ``.lib`` section,
``.temp`` and ``vdd`` changed in a copy of the deck. Times are from the GCLK edge of each access,
schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.8 V, before
     - tt, 1.8 V, after
     - ss, 1.4 V, before
     - ss, 1.4 V, after
   * - WLEN rises
     - 0.787 ns
     - 0.787 ns
     - 2.217 ns
     - 2.217 ns
   * - SAE rises, fast-mode read
     - 1.417 ns
     - 1.439 ns
     - 3.603 ns
     - 3.687 ns
   * - SAE rises, low-voltage read
     - 2.577 ns
     - 2.608 ns
     - 5.820 ns
     - 5.939 ns
   * - WLEN pulse, fast-mode read
     - 0.856 ns
     - 0.866 ns
     - 1.984 ns
     - 2.001 ns
   * - WLEN pulse, fast-mode write
     - 1.729 ns
     - 1.740 ns
     - 3.573 ns
     - 3.594 ns
   * - WLEN pulse, low-voltage read
     - 2.050 ns
     - 2.055 ns
     - 4.406 ns
     - 4.398 ns
   * - WLEN pulse, low-voltage write
     - 3.409 ns
     - 3.420 ns
     - 5.271 ns
     - 5.270 ns
   * - WEP rises, fast-mode write
     - 1.631 ns
     - 1.631 ns
     - 4.412 ns
     - 4.430 ns
   * - WEP falls, fast-mode write
     - 2.722 ns
     - 2.733 ns
     - 6.261 ns
     - 6.290 ns
   * - WEP rises, low-voltage write
     - 1.632 ns
     - 1.632 ns
     - 4.417 ns
     - 4.436 ns
   * - WEP falls, low-voltage write
     - 4.402 ns
     - 4.413 ns
     - 7.959 ns
     - 7.966 ns
   * - precharge release after RWL below 10%
     - 379 ps
     - 403 ps
     - 1017 ps
     - 1092 ps
   * - address margin
     - 198 ps
     - 198 ps
     - 463 ps
     - 463 ps

Every access kept its row, its SAE and its split (access_errors 0 in all four runs), and the
reset inside the write of the bench's second pass still recovered (reset_recovery_errors 0 after
the change at both corners). At ss, 1.4 V that pass reads WEP at 0.35 V half a nanosecond after
WLEN falls, and 0.36 V with the earlier timing block (that run already had the new write driver),
so the slow WEP fall at 1.4 V is not from this change. The read-armed latch and the reset cut add two gates to the SAE
path, so SAE comes 22 to 31 ps later at tt and 85 to 119 ps later at ss, 1.4 V. WLEN rising and
the address margin do not move. The extra gates on ACC and RWL_LOW delay precharge by 24 ps at tt
and 75 ps at ss.

Strike pattern with complement writes and a marker comb
-------------------------------------------------------

Two changes followed the CI run of commit 6357f30, which rejected seu_fast at sf and fs. The
pattern now writes the complement into rows 0 to 3 before their first data write
(doc/failures/p_section_split_at_sf.rst), and each trigger has a marker source whose comb of
corners sits half a step after its own, so that a pause just before a corner cannot leave the
moved step off a breakpoint. ``signoff sim signoff/batstore.toml seu_fast --corner C`` at
commit 80ece0e, schematic, 53 cycles on the slice, 23 strikes (run folders build/lead/seu_C):

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - bits lost
     - sequence lost
     - read errors
     - worst onset error
     - core recovery
     - unrecovered nodes
     - wall time
   * - tt, 27 C
     - 23
     - 0
     - 0
     - 0
     - 3.10 ps
     - 1.43 ns
     - 0
     - 559 s
   * - sf, -40 C
     - 23
     - 0
     - 0
     - 0
     - 3.07 ps
     - 1.59 ns
     - 2
     - 867 s
   * - fs, -40 C
     - 23
     - 0
     - 0
     - 0
     - 4.89 ps
     - 1.36 ns
     - 0
     - 565 s

The post accepted all three runs. The worst onsets are the sequence strikes on row 3 (edges 49
and 50), which are timed from the CK of another row's read; every other strike started within
1.5 ps of its reference. ss and ff were not rerun after the change and are judged by the next CI
run.

A single cell at sf, -40 C, 1.62 V with CK low, started from QPB at 1.23 V and QP at 1.1 V
(build/lead/psec/hold.sp), still had QPB at 1.23 V after 100 ns and 1.26 V after 2 us, so the
p-section's latch does not raise its high node at that temperature. The same cell written with
the complement and then the bit (build/lead/psec, from the single-cell bench) ended one period
after the write with the p-section split by 0.51 V.

Device bypass
-------------

``.option bypass=1`` skips the evaluation of a device whose terminals have not moved. On
macro_fast at tt, 1.8 V (build/lead/ref_tt without, build/lead/bypass/tt with, a copy of the
configuration pointing at a copy of the deck, schematic):

.. list-table::
   :header-rows: 1

   * - run
     - access_ns
     - idd_ma
     - errors
     - analysis time
   * - without bypass
     - 2.1685
     - 0.36777
     - 0
     - 285 s
   * - with bypass
     - 2.1691
     - 0.36769
     - 0
     - 226 s

The macro benches now use it. On seu_fast at tt (build/lead/seu_tt without, build/lead/byseu/tt
with) bypass saved 11% of the analysis time and moved the core recovery from 1.43 ns to 1.49 ns,
with every other figure the same, so the strike benches stay without it.

Strikes on Q2, QB2, QPB and QN
------------------------------

``make seu_full`` runs the strike slice with benches/seu_full_pattern.tcl: Q2 and QB2 struck
0.1 ns after a write, 0.1 ns after a read and one period after a write, QPB and QN one period
after a write, each in both stored states, on cells flipped by a write first (16 strikes in 40
cycles). Its fast-mode half at ss, -40 C, 1.62 V (build/lead/full_ss, schematic, 632 s): 16 of
16 strikes landed, no bit lost, no read error, worst onset error 1.0 ps, core recovery 1.49 ns,
and one struck section node not back within its window. The low-voltage half was not run,
because seu_lv does not finish yet.

Drawn column
------------

``make layout`` runs layout/column.tcl in Magic (1.3 s). It draws the bit-cell tile from the
kit's nfet and pfet generators, then the precharge, write driver, sense amplifier and output
latch as tiles of the same width, and steps the tile 16 times above them into the column. The
devices of each tile lie in rows with one gate direction, the access devices and core
pull-downs included, and the sense amplifier's input pair is drawn as two chains (A B and B A)
with a shorted dummy at each end. Each bitline runs in metal 3 between a VSS and a VDD spine.
``signoff run -j 2 signoff/column.toml`` (build/lead/column2, 69 s, extracted):

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - devices
     - DRC, LVS
     - wiring (parasitics c)
   * - bitcell
     - 10.31 um by 20.215 um (215.9 um2)
     - 28
     - clean, match
     - 74.7 fF
   * - precharge
     - 10.31 um by 2.57 um
     - 3
     - clean, match
     - 7.6 fF
   * - write_driver
     - 10.31 um by 12.015 um
     - 12
     - clean, match
     - 38.3 fF
   * - sense_amp
     - 10.31 um by 18.075 um
     - 19 and 4 shorted dummies
     - clean, match
     - 65.7 fF
   * - out_latch
     - 10.31 um by 12.745 um
     - 16
     - clean, match
     - 37.9 fF
   * - column
     - 10.31 um by 368.845 um (3939 um2)
     - 498 and 4 dummies
     - clean, match
     - 1339 fF (BL 107.8, BLB 110.3)

The tile is five times the plan's 7 um by 6 um, so the column's bitlines carry 108 to 110 fF of
wiring against the 12 fF estimate of the schematic. The column's row read_split, the bitline
split as SAE rises through 10% of the supply 1.2 ns after CK0 with no replica, read 1574 mV at
ss, 1779 mV at tt and 1960 mV at ff (at least 120 mV). The same bench on the drawn column's
schematic at ss (no wire load, build/lead/colsch) read 1688 mV. The planted layout fault
(tests/cases/fault_layout.patch, XA's drain left out of the tile script's list of access
drains) failed LVS, as it must.

Denser bit-cell tile
--------------------

After the first cut above, the bit-cell tile was redrawn in layout/bitcell.tcl with the same five rows of devices and the
same metal 3 spines, and with fewer routing tracks. Row B now holds the core pull-ups and the
p-section in one diffusion from MP0 to MP3 (the set stacks, P3 and P5 share their contacts,
and CK sits in the middle), and row D holds the n-section in the same way. Row C keeps every
access device and core pull-down in one gate direction and now runs VSS, Q, BL, Q2, VSS,
QB2, BLB, QB, VSS from left to right. A net's gates and drains in a channel share one track,
several nets with disjoint spans share a track, and CK and CKB run across the tile on one
track each, in the channel of the access gates. The drawing script now stops if a riser passes
another net's gate pad, and merges a net's pads that sit closer than metal 1 spacing allows.
The tile went from 42 tracks to 25. The periphery tiles are unchanged.

``signoff run -j 1 signoff/column.toml``, extracted layout, before (build/tile/before, the
scripts of commit 77de51f, 2 min 25 s wall, 0.48 GB peak) and after (build/tile/after,
1 min 44 s wall, 0.48 GB peak). Both passed every check, and the planted layout fault failed
LVS in both.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - bit-cell tile, drawn
     - 10.31 um by 20.215 um
     - 10.31 um by 13.495 um
   * - bitcell.area_um2
     - 215.9
     - 144.13
   * - column, drawn
     - 10.31 um by 368.845 um
     - 10.31 um by 261.325 um
   * - column.area_um2
     - 3939.3
     - 2791
   * - bitcell.wiring_fF
     - 74.7
     - 56.8
   * - BL wiring, whole column
     - 107.8 fF
     - 83.0 fF
   * - BLB wiring, whole column
     - 110.3 fF
     - 89.1 fF
   * - read_split at tt, 1.8 V, 27 C
     - 1779 mV
     - 1791 mV
   * - read_split at ss, 1.62 V, -40 C
     - 1574 mV
     - 1600 mV
   * - read_split at ff, 1.98 V, 125 C
     - 1960 mV
     - 1971 mV

The bitline figures are the sums of every capacitor on BL and on BLB in the extracted column
netlist (build/tile/*/netlists/column.spice). The tile is 67% of its old height and area, not
the half that was aimed at. The bitlines are now 6 fF apart, against 2.5 fF before, because
BLB joins its spine through a 3.3 um metal 2 jog in the tile's second channel and BL through a
1.6 um one. Not run: the macro benches with the new column, and any change to the replica
bitline's wire load. ``signoff run -j 1 signoff/column.toml`` on the committed scripts afterwards
(build/lead/column3, 134 s) passed again with the same figures.

Extracted column in the macro, a trial
--------------------------------------

A copy of the configuration that lists the column with its layout (build/lead/ext/ext.toml)
ran macro_fast at tt, 1.8 V, with the first tile (bitlines of 108 to 110 fF). With all 16 columns extracted, the operating point fell back on
true gmin stepping and ended at a false solution with 2 A through the supply, and the transient
had not finished after 16 CPU-minutes (stopped). With column 0 extracted and the other columns
schematic (cells/column_load.sp, build/lead/ext/tt1): no error, access 2.8495 ns against 2.1685 ns
for the schematic, idd 0.38812 mA against 0.36777 mA, analysis 261 s against 226 s. Column 0 is
now the slowest bit, because its bitlines carry about nine times the wire load that the replica
bitline in the timing block assumes, so its split at SAE is smaller and its amplifier resolves
later. The replica's wire load must follow the drawn bitline, and the tile should shrink first,
before the extracted column enters the CI benches. The denser tile was not tried in the macro.

Block benches at the crossings
------------------------------

``make march_crossings`` (``tclsh benches/march_crossings.tcl OUT_DIR [CASE ...]``) runs each
block's shortest bench once at four crossings of the specification's ranges. The script first
runs ``benches/blocks/cell_current.sp`` and takes the CK pulse and WEP wait that the real timing
block makes there, then gives them to ``benches/blocks/bitcell.sp``. Every figure below is from
the schematic with estimated wire loads, with the block cells as in commit f28b62d. During the
runs ``git diff --stat -- cells/`` showed only a comment changed in ``cells/column.sp``, and the
later commit 77de51f changed no cell that these benches include.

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

The first pass (``tclsh benches/march_crossings.tcl build/cross/crossings``, two cases at a time)
finished every run except the bit-cell bench at ff_hot_1v4, whose flip-time measurement failed.
Both bit-cell failures of the crossings (this one and the earlier ss_hot_1v4 one) were faults of
the bench, described with their fixes in doc/failures/bitcell_bench_slots.rst. The four bit-cell
decks were then written by the fixed script (a dry run that replayed the first pass's
cell_current logs, so the same pulse and wait) and run with ``ngspice -b`` in
build/cross/rerun. The timing block bench (``benches/blocks/timing.sp``) is not part of
``make march_crossings``. It was run by hand at ss_hot_1v4 and ff_cold_1v98 with the same
``.lib``, ``.temp`` and ``vdd`` edits (build/cross/timing), and not at the two ff_hot crossings.

Every check that the benches make passed at every crossing, and no block stopped working. One
design target was missed: the timing block's address margin at ff_cold_1v98 (148 ps against
the 150 ps of the design review, doc/failures/address_margin_ff_cold.rst).

.. list-table:: cell_current: timing block, one row driver, a metered cell and a 16-cell column
   :header-rows: 1

   * - figure
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - CK pulse (write)
     - 1.849 ns
     - 4.162 ns
     - 5.791 ns
     - 1.439 ns
   * - WEP wait
     - 653 ps
     - 882 ps
     - 1196 ps
     - 441 ps
   * - flip from CK rising
     - 870 to 873 ps
     - 1158 to 1163 ps
     - 1588 to 1596 ps
     - 570 ps
   * - worst flip over pulse (cell in the column)
     - 0.481
     - 0.285
     - 0.283
     - 0.402
   * - sections not set 20 ns after a flipping write
     - 0
     - 0
     - 0
     - 0
   * - cell supply current 20 ns after a write
     - 0.088 uA
     - 0.076 uA
     - 0.075 uA
     - 0.054 uA

.. list-table:: bitcell: one cell, 0.7 pC on each of its eight nodes in both states, 48 strikes
   :header-rows: 1

   * - figure
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - slot
     - 5 ns
     - 10 ns
     - 10 ns
     - 5 ns
   * - write flip from CK at 50%
     - 841 ps
     - 1121 ps
     - 1557 ps
     - 548 ps
   * - read split 100 ps after CK rises
     - 690 mV
     - 389 mV
     - 199 mV
     - 1562 mV
   * - bits lost
     - 0 of 48
     - 0 of 48
     - 0 of 48
     - 0 of 48
   * - strikes landed
     - 48
     - 48
     - 48
     - 48
   * - sections inverted
     - 0
     - 0
     - 0
     - 0
   * - worst core-node recovery
     - 1.19 ns
     - 1.36 ns
     - 1.60 ns
     - 1.10 ns
   * - worst section-node recovery
     - 2.66 ns
     - 3.02 ns
     - 3.57 ns
     - 2.14 ns

.. list-table:: column: rows 0 and 15 written and read, one period of hold before the last two reads
   :header-rows: 1

   * - figure
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - wrong reads
     - 0 of 4
     - 0 of 4
     - 0 of 4
     - 0 of 4
   * - split at SAE
     - 68.5 to 70.0 mV
     - 16.4 to 18.2 mV
     - -0.34 to 0.00 mV
     - 234.6 to 241.6 mV
   * - SAE to Q
     - 392 to 396 ps
     - 512 to 520 ps
     - 808 to 859 ps
     - 272 to 284 ps

.. list-table:: row_decoder: 16 decoded pulses, one row of 16 cells, strikes on a row in hold
   :header-rows: 1

   * - figure
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - decode errors
     - 0
     - 0
     - 0
     - 0
   * - WLEN to CK rise, fall
     - 0.276, 0.241 ns
     - 0.352, 0.305 ns
     - 0.480, 0.414 ns
     - 0.182, 0.172 ns
   * - CK to CKB skew
     - 49 ps
     - 61 ps
     - 73 ps
     - 17 ps
   * - latch reopen margin
     - 220 ps
     - 283 ps
     - 506 ps
     - 182 ps
   * - CK lifted by 0.7 pC on a row in hold
     - 0.217 V
     - 0.275 V
     - 0.332 V
     - 0.077 V
   * - CKB pulled down by 0.7 pC
     - 0.106 V
     - 0.132 V
     - 0.162 V
     - 0.081 V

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

.. list-table:: timing: the timing block with the decoder, one row and column 0's read paths, both modes
   :header-rows: 1

   * - figure
     - ss_hot_1v4
     - ff_cold_1v98
   * - access errors, reset recovery errors
     - 0, 0
     - 0, 0
   * - GCLK to WLEN
     - 1.614 ns
     - 0.575 ns
   * - GCLK to SAE, fast and low-voltage read
     - 2.908, 4.862 ns
     - 1.035, 2.118 ns
   * - WLEN pulse, fast read and write
     - 1.720, 3.237 ns
     - 0.622, 1.442 ns
   * - WLEN pulse, low-voltage read and write
     - 3.700, 5.751 ns
     - 1.717, 2.898 ns
   * - split at SAE, fast and low-voltage read
     - 1437, 1443 mV
     - 2039, 2044 mV
   * - precharge release after RWL below 10%
     - 815 ps
     - 276 ps
   * - address margin (design target 150 ps)
     - 377 ps
     - 148 ps (missed)

Each timing run also prints 24 lines of ``Error: measure cross when(WHEN) : out of interval``.
They come from the address-margin search, which looks for a crossing on each of the eight
predecoded lines, and half of them do not switch in a given access. The bench sets the value to
zero before each search, so those lines do not count. The same lines stop
``make march_crossings`` from taking this bench as it stands.


What the passes leave open
~~~~~~~~~~~~~~~~~~~~~~~~~~

The column bench fires SAE at a fixed time after its CK input, chosen at tt for about 120 mV of
split. At the crossings CK reaches the cell later against SAE, and at ss_hot_1v4 SAE fired with
no split at all (within 0.34 mV). The reads were still right, because the amplifier's input pair
keeps steering while the slow latch regenerates (808 to 859 ps to Q), and with no mismatch the
smallest split wins. So at 125 C and 1.4 V this bench shows no read margin, and its zero errors
are not evidence of one. The timing block bench, which fires SAE from the replica bitline, read
a split of 1443 mV at SAE at ss_hot_1v4 in low-voltage mode, so the real read path has margin
there. That bench reduces column 0 to its read paths and has no leaking cells on the bitlines.

A 0.7 pC strike on a set-device diffusion of a row in hold lifted that row's CK by 0.33 V at
ss_hot_1v4, against 0.21 V quoted for the first cut at its corners. The row decoder bench prints
this level and judges nothing by it. The strike benches strike CK at ff, 125 C only at 1.62 V
(0.22 V here), and no bench checks the cells of a row whose CK is struck at 125 C and 1.4 V.

The p-section's high node is dynamic only where the latch PMOS is starved. At ff_cold_1v98 the
low node of the p-section sat at 1.04 to 1.12 V against 1.98 V, so the latch PMOS had about
0.9 V of gate drive and held the high node. That node left each access 0.1 V above VDD (2.08 V
0.1 ns after the write and after the read) and was back to 1.986 V one 20 ns period later. At
the 125 C crossings it was at VDD within a period. No crossing showed a section left unset, and
every strike in the bit-cell bench follows a write that flips the cell, so no crossing exercises
a non-flipping write of a cell whose high p-node has drooped (doc/failures/p_section_split_at_sf.rst).

Run times
~~~~~~~~~

Wall time of each run, one ngspice thread, two runs at a time on a shared machine. Peak memory:
cell_current 0.88 GB, column 0.70 GB, row_decoder 0.60 GB, ctrl 0.83 GB, bitcell 0.15 GB.

.. list-table::
   :header-rows: 1

   * - bench
     - ff_hot_1v62
     - ff_hot_1v4
     - ss_hot_1v4
     - ff_cold_1v98
   * - cell_current
     - 252 s
     - 551 s
     - 570 s
     - 234 s
   * - bitcell (rerun)
     - 98 s
     - 174 s
     - 180 s
     - 105 s
   * - column
     - 89 s
     - 149 s
     - 143 s
     - 75 s
   * - row_decoder
     - 98 s
     - 90 s
     - 93 s
     - 99 s
   * - ctrl
     - 73 s
     - 68 s
     - 59 s
     - 69 s
   * - timing
     - not run
     - not run
     - 731 s, 1.50 GB
     - 802 s, 1.50 GB

Bench guards
~~~~~~~~~~~~

Two copies of the fixed bit-cell deck checked its new guards at tt (build/cross/guards). With
a 4.162 ns pulse in a 5 ns slot it stopped before simulating (``Error: DIN margin of -4.12E-10 s
after the first CK pulse is under 0.3 ns``). With the read's CK fall measured as a fourth
fall that does not exist, it stopped after the first strike-free pass (``Error: CK edges missing
from the strike-free pass of bit 1``).

Product cell beside the published 18-transistor cell, 28-transistor cell
------------------------------------------------------------------------

``benches/blocks/cell_compare.sp`` was run again with the present 28-transistor cell (set
stacks), block cells as in commit f28b62d. tt: ``ngspice -b benches/blocks/cell_compare.sp``
(build/cross/compare2_tt, 27 s, 0.26 GB). ss: the same deck with the ``.lib`` section ss,
``.temp -40`` and ``.param supply=1.4 period=100n width=5.9n wait=1.7n`` (build/cross/compare2_ss,
40 s, 0.26 GB). Schematic, one cell of each kind with its own drivers and bitlines, 0.7 pC on Q.
The deck now puts a solver time point on each strike's start, its node names say NEW and OLD
instead of the transistor counts, and a run whose strike-free pass finds no CK fall stops with
an error. A first pair of runs without the time point (build/cross/compare_tt and compare_ss)
gave the same verdicts and the same levels one period after the access within 10 mV.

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

Against the 24-transistor record the verdicts are the same. With the stacks the product cell's
section levels one period after the access are 20 to 30 mV lower, its P6 overdrive moved from
-0.10 V to -0.07 V at tt and from -0.57 V to -0.54 V at ss, and its N2 overdrive from +0.54 V to
+0.51 V and from +0.09 V to +0.06 V. 0.1 ns after CK falls the product cell's sections still sit
near their access levels (QP 1.62 V, QNB 0.45 V at tt, and 1.36 V, 0.37 V at ss), so both of
its state-redundant devices are off and the core holds the bit alone.

A copy of the deck with the CK fall it measures moved to a third fall, which does not exist,
stopped after its first pass (``Error: no second CK fall in the strike-free pass``,
build/cross/guards).

Mismatch runs outside CI
------------------------

Both runs used the column slice, schematic with estimated wire loads, the kit's mismatch models
with signoff's fixed seeds, two samples at a time. The fast-mode run started at commit f28b62d
and the 200-sample run at commit 77de51f. The cell netlists that signoff wrote for the samples
were the same in both runs and in every sample, and the slice and post files did not change
between the two commits. Figures are from each sample's post log, because neither
run left a figure in spec/values.csv (see below).

Fast-mode write ratio, 40 samples at ss and sf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/mismatch_fast_signoff.toml mismatch_fast -j 2 --out
build/cross/write_fast_mismatch``, -40 C, 1.62 V, 38.5 minutes for 80 samples (ss 36 to 85 s a
sample, mean 49 s; sf 52 to 97 s, mean 66 s), 1.40 GB a run.

.. list-table::
   :header-rows: 1

   * - corner
     - write_ratio worst (sample)
     - mean
     - sigma
     - samples over 0.7
     - margin_mv least, mean
   * - ss
     - 0.599 (23)
     - 0.558
     - 0.022
     - 0 of 40
     - 1553.6, 1609.3 mV
   * - sf
     - 0.754 (15)
     - 0.687
     - 0.036
     - 19 of 40
     - 1534.1, 1602.0 mV

The row write_fast_mismatch (limit 0.7) is missed at sf (doc/failures/write_fast_at_sf.rst).
signoff reported it as not measured, because the posts of ss samples 24, 25 and 26 failed
(``no column 'xdut.xcol0.xcell0_q' in the waveform file``). Those three ran within the same
minute, most likely while the post script in the working tree was being changed for the
extracted column's flat node names. Their waveform files hold the schematic names like every
other sample. The present post, run by hand on them (``SIGNOFF_DIR=... SIGNOFF_VDD=1.62 tclsh
benches/mismatch_post.tcl``), read 0.566, 0.554 and 0.540. The ss figures above include them.

Low-voltage rows on 200 samples, cut short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/mismatch_200_signoff.toml mismatch_lv --corner ss --samples 200 -j 2
--out build/cross/mismatch_200``, ss, -40 C, 1.4 V. The run was stopped after 43 minutes with
samples 1 to 92 finished (27 to 84 s a sample, mean 55 s, 1.40 GB a run), so signoff wrote no
report. 91 samples gave figures.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - 91 samples
   * - write_ratio, worst (sample 92)
     - 0.7
     - 0.486
   * - write_ratio, mean and sigma
     -
     - 0.390, 0.036
   * - samples over 0.7
     -
     - 0
   * - margin_mv, least (sample 39)
     -
     - 1296.4 mV
   * - margin_mv, mean and sigma
     -
     - 1362.9, 24.6 mV
   * - margin_lv, sigma over mean
     - 0.1666
     - 0.0180

Both rows are met on the samples that ran. Sample 46 gave no figure: its operating point fell
back on gmin stepping and started CLK, CK0 and CK15 high, so the post counted a clock edge at
0.02 ns and found no CK0 in what it took for the first write (``no CK0 in the write of cycle
0``). Its waveforms show both writes flipping their cells and SAE firing for both reads. Read
from the saved waveforms at half supply, the first write flipped its cell 2.75 ns into a 5.11 ns pulse
(0.54), and that pulse was 1.27 ns shorter than in sample 45, so the bad start also reached the
timing block. This is the operating-point fault of doc/failures/mismatch_operating_point.rst, and
it stays a listed miss of this run. Samples 93 to 200 were not run.

Strike steps at full precision
------------------------------

The onset errors that remained after the marker comb (3 to 10 ps on the sequence strikes near
1 us, 14.7 ps at ss in low-voltage mode) came from the deck itself. It wrote each moved step
into its alter command as ``$&start``, and ngspice expands a vector there with six significant
digits: 1 ps below 1 us, 10 ps above, where start and finish (start + 1 ps) also came out equal
and made the step vertical. At ff the step sat 2.7 ps early on a solver point, and the post,
interpolating the current from the point before it, read 9.9 ps. The step now goes into the
source as a six-point vector built with ``let`` at full precision. A trial that instead stopped
the run on ``time = $&start`` hit the same rounding. ``signoff sim signoff/batstore.toml seu_fast
--corner C`` at commit 9e0beb6, schematic (run folders build/lead/v_C):

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - bits lost, sequence, read errors
     - worst onset error
     - core recovery
     - worst recovery
     - wall time
   * - tt, 27 C
     - 23
     - 0, 0, 0
     - 0.62 ps
     - 1.43 ns
     - 7.05 ns
     - 434 s
   * - ff, 125 C
     - 23
     - 0, 0, 0
     - 0.86 ps
     - 1.23 ns
     - 3.93 ns
     - 438 s
   * - fs, -40 C
     - 23
     - 0, 0, 0
     - 0.71 ps
     - 1.38 ns
     - 18.6 ns
     - 524 s

The runs also got shorter (434 s against 559 s at tt), because the solver no longer meets a
vertical step at the late strikes.

Low-voltage strikes
-------------------

With the strike steps at full precision and the deck on Sparse 1.3 (doc/failures/seu_lv_klu.rst),
``signoff sim`` of a copy of the configuration with seu_lv's limit at 30 minutes
(build/lead/klu/sparse.toml, run folders build/lead/lvsp_C, schematic, 1.4 V, up to seven runs
at once on the machine):

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - bits lost, sequence, read errors
     - worst onset error
     - CK bump
     - core recovery
     - worst recovery
     - unrecovered nodes
     - wall time
   * - tt, 27 C
     - 23
     - 0, 0, 0
     - 1.03 ps
     - 0.222 V
     - 1.71 ns
     - 26.3 ns
     - 0
     - 1031 s
   * - ss, -40 C
     - 23
     - 0, 0, 0
     - 1.07 ps
     - 0.227 V
     - 2.03 ns
     - 100 ns (window)
     - 2
     - 1193 s

The same deck on KLU (build/lead/klu/klu.toml) gave the tt figures within 0.02 ns in 704 s, but at
ss it had not finished after 25 CPU-minutes and was stopped, as in the cause-finding runs, so the
deck stays on Sparse. ff, sf and fs were started at the same time; their figures are in the CI
run that follows.

Strike meters on KLU
--------------------

The struck side of each strike meter had no diagonal entry in the matrix, and KLU iterated badly
on it (doc/failures/seu_lv_klu.rst). With a 1e30 ohm resistor there in benches/strike.sp both
strike decks run on KLU, and seu_fast also uses device bypass. Every run below is at ss, -40 C
(schematic). The "before" runs are today's decks at commit cedb12f, run with plain ngspice from a
copy of the deck that ``signoff sim`` wrote (``ngspice -b run.sp`` in the folder, then
``tclsh benches/seu_post.tcl PERIOD`` with SIGNOFF_VDD set), because their ``signoff sim`` runs
ran past the bench's minutes on the loaded machine. The others are
``signoff sim signoff/batstore.toml BENCH --corner ss --out FOLDER``. Six to eight simulations
shared the machine's eight cores throughout, so the CPU times are longer than on a quiet machine
and only their ratios carry over. Run folders are under /work/runs/solver.

.. list-table::
   :header-rows: 1

   * - run
     - folder
     - CPU time
     - iterations (all, transient)
     - accepted, rejected points
   * - seu_fast, before (KLU)
     - base_fast_ss_rerun
     - 1124 s
     - 104,643, 101,233
     - 10,304, 2,085
   * - seu_fast, diagonal
     - fast_ss_klu_rdiag
     - 732 s
     - 62,667, 59,349
     - 9,654, 1,824
   * - seu_fast, diagonal and bypass (chosen)
     - fast_ss_klu_rdiag_bypass
     - 482 s
     - 62,899, 59,853
     - 9,681, 1,864
   * - seu_lv, before (Sparse 1.3)
     - base_lv_ss_rerun
     - 1606 s
     - 89,617, 89,207
     - 18,342, 1,841
   * - seu_lv, KLU with the diagonal (chosen)
     - lv_ss_klu_rdiag
     - 1024 s
     - 88,362, 88,164
     - 18,200, 1,836
   * - seu_lv, KLU with the diagonal and bypass
     - lv_ss_klu_rdiag_bypass
     - 670 s
     - 91,878, 91,248
     - 18,834, 1,824

On seu_fast the gain is in the iterations (10.2 a point before, 6.2 after). On seu_lv the
iterations hardly change and the gain is in the factorization (395 s on Sparse 1.3 against 89 s
on KLU). Every run landed 23 of 23 strikes, lost no bit in a single strike or a sequence, made
no read error and left two section nodes out of band at the end of their windows:

.. list-table::
   :header-rows: 1

   * - run
     - worst onset error
     - CK bump
     - recovery
     - core recovery
   * - seu_fast, before
     - 0.94 ps
     - 0.1568 V
     - 20.0 ns (window)
     - 1.5490 ns
   * - seu_fast, diagonal
     - 0.97 ps
     - 0.1568 V
     - 20.0 ns (window)
     - 1.5496 ns
   * - seu_fast, diagonal and bypass
     - 0.81 ps
     - 0.1568 V
     - 20.0 ns (window)
     - 1.5498 ns
   * - seu_lv, before
     - 1.07 ps
     - 0.2269 V
     - 100.0 ns (window)
     - 2.0292 ns
   * - seu_lv, diagonal
     - 0.97 ps
     - 0.2269 V
     - 100.0 ns (window)
     - 2.0773 ns
   * - seu_lv, diagonal and bypass
     - 0.94 ps
     - 0.2269 V
     - 100.0 ns (window)
     - 2.3510 ns

We held each figure to what the solver can resolve. The counts (strikes landed, bits lost,
sequence bits lost, read errors, unrecovered nodes) must be equal. The worst onset error may move
by 1 ps, the width of the trigger's own step, across which the post reads the 20 uA crossing.
The CK bump may move by 3 mV: it is the largest sample of the struck wordline, and a parabola
through that sample and its two neighbours (41 to 56 ps apart) peaks up to 2.8 mV beyond it. That
is 2% of the bump. The post finds a recovery by interpolating linearly between the two samples
around the band edge, so each struck node's recovery may move by the larger of the two runs'
sample gaps at that crossing. For the worst core node that gap is 138 ps on seu_fast and 628 ps
on seu_lv. The recovery figures themselves are set by the section nodes' windows.

We compared every struck node this way, not only the worst. With the diagonal, and on seu_fast
also with bypass, every node moved by less than its gap (at most 190 ps against 449 ps, on row
3's QB struck one period after its write, near 585 ns). With bypass on seu_lv, row 0's Q struck
one period after its write (near 2610 ns) came back in band 0.96 ns later (2.35 ns against
1.39 ns) against a gap of 569 ps and became the worst core node, so seu_lv runs without bypass.
The bypass run of an earlier record (seu_fast at tt, core recovery 1.49 against 1.43 ns) was made
while the meters still lacked their diagonal.

seu_fast at tt, 27 C with the chosen settings (fast_tt_final, 377 CPU-s, 52,025 transient
iterations over 9,125 accepted points) gave 23 landed, no bit lost, no read error, a worst onset
error of 0.75 ps, a CK bump of 0.1744 V, a worst recovery of 7.05 ns, a core recovery of 1.43 ns
and no unrecovered node. The tt run in "Strike steps at full precision" gave the same, with an
onset error of 0.62 ps. Only ss and this tt run were made. reset_fast shares the slice frame but
not the strike subcircuits, and its deck is unchanged.

Strike decks in one pass
------------------------

The strike decks no longer simulate their first 13 periods twice. A quarter period before each
struck cycle's clock edge the run pauses, measures the CK delay of the latest earlier access of
that row by that operation, and lays the trigger combs around the expected start. The combs
went from 25 ps to 50 ps corners, and from 4 ns to 2 ns wide in low-voltage mode (doc/benches.rst
has the scheme). The CK fall or rise of a struck cycle came within 135 ps of that prediction at
sf, 1.62 V and within 370 ps at ss, 1.4 V, against half-spans of 0.5 ns and 1 ns.

The runs below are ``signoff sim build/long.toml BENCH --corner C --out FOLDER``, where
build/long.toml is signoff/batstore.toml with the strike benches' minutes raised to 90, because
six to nine simulations shared the eight cores and the first ss runs ran past their minutes.
The old deck ran from a clone of commit cedb12f at the same time as the new one, so the CPU
times compare with each other but are longer than on a quiet machine. "Meters" is the diagonal
of the section above, and bypass is device bypass. The fast-mode ss row before is
base_fast_ss_rerun of that section. Run folders are under /work/runs (schematic).

.. list-table::
   :header-rows: 1

   * - bench, corner
     - deck
     - folder
     - analysis CPU
     - iterations
     - accepted, rejected points
   * - seu_fast, sf
     - before
     - base_seu_fast_sf
     - 1157 s
     - 100,110
     - 10,233, 1,963
   * - seu_fast, sf
     - one pass
     - me/fast_sf_1
     - 785 s
     - 74,173
     - 7,845, 1,595
   * - seu_fast, sf
     - one pass, meters, bypass
     - me/fast_sf_2
     - 614 s
     - 66,431
     - 7,934, 1,622
   * - seu_fast, ss
     - one pass, meters, bypass
     - me/fast_ss_2
     - 477 s
     - 49,133
     - 7,423, 1,527
   * - seu_lv, ss
     - before
     - base_lv_ss_2
     - 1562 s
     - 89,617
     - 18,342, 1,841
   * - seu_lv, ss
     - one pass
     - me/lv_ss_1
     - 1110 s
     - 60,383
     - 9,827, 1,518
   * - seu_lv, ss
     - one pass, meters
     - me/lv_ss_2
     - 741 s
     - 59,670
     - 9,726, 1,519
   * - seu_lv, ss
     - one pass, meters, bypass
     - me/lv_ss_byp
     - 580 s
     - 60,457
     - 9,866, 1,511

Every run landed 23 of 23 strikes, lost no bit in a single strike or in the sequence, made no
read error and left the same two section nodes out of band at the end of their windows:

.. list-table::
   :header-rows: 1

   * - bench, corner
     - deck
     - worst onset error
     - CK bump
     - recovery
     - core recovery
   * - seu_fast, sf
     - before
     - 0.64 ps
     - 0.1344 V
     - 20 ns (window)
     - 1.5655 ns
   * - seu_fast, sf
     - one pass
     - 0.69 ps
     - 0.1344 V
     - 20 ns (window)
     - 1.5010 ns
   * - seu_fast, sf
     - one pass, meters, bypass
     - 0.63 ps
     - 0.1344 V
     - 20 ns (window)
     - 1.4967 ns
   * - seu_fast, ss
     - before
     - 0.94 ps
     - 0.1568 V
     - 20 ns (window)
     - 1.5490 ns
   * - seu_fast, ss
     - one pass, meters, bypass
     - 0.62 ps
     - 0.1568 V
     - 20 ns (window)
     - 1.5586 ns
   * - seu_lv, ss
     - before
     - 1.07 ps
     - 0.2269 V
     - 100 ns (window)
     - 2.0292 ns
   * - seu_lv, ss
     - one pass
     - 1.02 ps
     - 0.2269 V
     - 100 ns (window)
     - 1.8106 ns
   * - seu_lv, ss
     - one pass, meters
     - 1.02 ps
     - 0.2269 V
     - 100 ns (window)
     - 1.8178 ns
   * - seu_lv, ss
     - one pass, meters, bypass
     - 1.07 ps
     - 0.2269 V
     - 100 ns (window)
     - 1.7048 ns

The counts must be equal, the onset error may move by 1 ps and the CK bump by 3 mV, for the
reasons given in the section above, and all of them held. The core recovery is held to 0.25 ns
in fast mode and 0.5 ns in low-voltage mode, because the trapezoidal rule rings on the struck
node and the band crossing moves with the step sequence (doc/failures/core_recovery_ringing.rst).
Node by node the one-pass decks moved it by up to 0.21 ns at sf (row 0's Q struck after its
write, 1.57 against 1.35 ns) and 0.43 ns at ss, 1.4 V (row 0's Q struck one period after its
write, 1.39 ns before, 1.81 and 1.82 ns without bypass, 1.38 ns with it). The worst figure moved
by 0.07 ns and 0.32 ns. Cut-down runs with reltol 1e-4 (me/conv at sf, me/conv_lv at ss) read
the first fast strike at 1.487 ns on the new deck and 1.495 ns on the old one, and two
low-voltage strikes at 1.80 and 1.81 ns, where the benches read 1.42 to 1.79 ns. So both decks
read core recovery to within the ringing, and in low-voltage mode up to 0.4 ns low.

Cheaper mismatch samples
------------------------

A mismatch_lv sample at ss, 1.4 V spent 53 to 127 s of analysis on the slice
(/work/runs/base_mismatch_ss, ``signoff sim signoff/batstore.toml mismatch_lv --corner ss --samples
6 -j 1``). Three things set that time:

* The operating point cost 10 to 64 s, almost all of it in ngspice's handling of the 62 nodesets
  and 16 initial conditions. In each operating-point iteration ngspice clears the row of every
  such node by looking up every node of the circuit in it (10,564 equations), about 2 ms a node
  and iteration. A direct solve of 75 iterations took 12 s, and the four samples of six that fell
  back on gmin stepping (1,500 to 2,100 iterations) took 35 to 64 s.
* The probe's sixteen SAE pulses and their PWL corners are solver breakpoints of the whole slice.
  After each one ngspice restarts from a tenth of the gap to the next, so the probe doubled the
  slice's time points (about 1,080 against 520).
* The transient needs about 7 Newton iterations a point at 7 to 10 ms each, depending on how
  loaded the machine is.

The deck now holds column 0's starting state through B sources that conduct only at time 0
(10 mS each, on the same nodes as before and on the sections of cells 1 to 14), runs the probe in
a deck of its own after the pattern (benches/mismatch_probe_deck.tcl writes it from the run's
header), and stops at 4T + 9 ns instead of 4.5T. Every device, size and load of the slice is
unchanged, and so are the solver options of the slice.

Both operating points keep the draw. The probe deck's operating point matches the probe nodes of
the old run within 5e-15 V, and the slice's periphery and rows 0 and 15 match within 60 uV and
3 uV (samples 1 and 2). Cells 1 to 14 differ on draws where the old gmin stepping had flipped
some of them against their nodesets. They now always hold the alternating values that the deck
asks for.

Time steps and accuracy
~~~~~~~~~~~~~~~~~~~~~~~

Without the probe's breakpoints the slice takes larger steps, and the figures are sensitive to
that. On sample 3, with the probe idle and the deck otherwise unchanged (folders under
/work/runs/mismatch, plain ngspice on copies of the run deck):

.. list-table::
   :header-rows: 1

   * - run
     - steps
     - CK0 rise
     - write_ratio
     - split at SAE, read of row 15
     - analysis
   * - old deck (probe inside)
     - tmax 5 ns
     - 33.95 ns
     - 0.4036
     - -1381 mV
     - 59 s
   * - m_s3
     - tmax 5 ns
     - 33.92 ns
     - 0.3672
     - -1395 mV
     - 30 s
   * - m_s3_trtol1
     - trtol 1
     - 33.60 ns
     - 0.3687
     - -1437 mV
     - 73 s
   * - m_s3_50p
     - tmax 50 ps
     - 33.62 ns
     - 0.3695
     - -1438 mV
     - 111 s

With 5 ns steps the old deck's write_ratio was 0.034 high on this sample and its split about
57 mV low. The split error comes from sampling: SAE rises between two time points about 0.45 ns
apart, and the linear interpolation takes in the kickback that follows. The finer settings cost
two to four times the old deck, so the slice keeps its settings (reltol 1e-3, trtol 7, 5 ns
maximum step). Tighter steps in the access windows are left for a later change.

The probe is different: it is small enough to run on 20 ps steps for well under a second. With
5 ns steps its search stopped between codes, and its offsets moved by up to 28 mV with the step
(below, probe deck alone, folders conv/sN_STEP):

.. list-table::
   :header-rows: 1

   * - sample
     - old deck
     - probe alone, 5 ns
     - probe alone, 20 ps
     - probe alone, 5 ps
   * - 1
     - -41.97 / 30.07
     - -41.87 / 30.03
     - -44.00 / 39.87
     - -44.00 / 38.14
   * - 2
     - 50.13 / -50.04
     - 50.14 / -45.82
     - 40.00 / -46.00
     - 40.00 / -46.00
   * - 3
     - -26.11 / 14.01
     - -17.94 / 14.01
     - -22.00 / 22.00
     - -22.00 / 22.00
   * - 4
     - 62.80 / -98.32
     - 60.64 / -102.33
     - 62.00 / -74.00
     - 62.00 / -74.00
   * - 5
     - -38.14 / 38.03
     - -66.43 / 50.08
     - -44.00 / 38.00
     - -46.00 / 38.00
   * - 6
     - -45.87 / 45.98
     - -53.86 / 37.74
     - -48.00 / 42.00
     - -48.00 / 42.00

Offsets are offset_one / offset_zero in mV. At 20 ps the offsets are within 2 mV (the search's
last step) of the 5 ps run, and a one and a zero now mirror each other, as an input offset
should. The 10 to 20 mV uncertainty of the offset given above was mostly this step error.

Samples 1 to 6 and the 40-sample run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/batstore.toml mismatch_lv --corner ss --samples 40 -j 2 --out
/work/runs/mismatch/final40b``, schematic, against the old deck (/work/runs/base_mismatch_ss):

.. list-table::
   :header-rows: 1

   * - sample
     - write_ratio, old / new
     - margin_mv, old / new
     - analysis s, old / new
   * - 1
     - 0.3622 / 0.3716
     - 1348.19 / 1338.31
     - 78.4 / 35.8
   * - 2
     - 0.4294 / 0.4060
     - 1359.35 / 1369.38
     - 92.7 / 35.1
   * - 3
     - 0.4036 / 0.3752
     - 1366.94 / 1372.97
     - 58.8 / 33.1
   * - 4
     - 0.3814 / 0.3743
     - 1309.69 / 1313.71
     - 53.4 / 35.1
   * - 5
     - 0.4186 / 0.3975
     - 1344.04 / 1343.34
     - 103.0 / 34.2
   * - 6
     - 0.4443 / 0.4205
     - 1371.30 / 1392.04
     - 127.1 / 33.0

write_ratio moved by -0.028 to +0.009 and margin_mv by -10 to +21 mV, within the old deck's own
step error on sample 3 (+0.034 and -57 mV against the fine-step runs). On 40 samples margin_lv
reads 0.0186 and write_lv 0.448 at worst (sample 21), both met. The samples took 31 to 44 s of
analysis (mean 35.3 s) and 37 to 53 s of ngspice CPU in all (mean 42.9 s). 39 of 40 finished
their operating point on gmin stepping, in 93 to 332 iterations and 1 to 3 s. The machine was
loaded throughout. The old and the new deck of sample 1, started together as plain ngspice runs
(pair_base and pair_new), took 111.5 and 42.4 CPU-s (104.6 and 33.1 s of analysis), so the
old deck's 78.4 s of the first baseline run corresponds to about 25 s of analysis for the new one.
The 30 s aim is met in that comparison but not under the load of the 40-sample run.

Cost of a CI run
----------------

signoff runs every simulation of signoff/batstore.toml in one pool of three slots, because a
whole-macro run holds 7.3 GB, so the CI time is about the sum of the runs' times over three.
``bash .ci/run`` on a clean clone of commit d07d80f, with an empty HOME and nothing else running
on the eight cores, took 4,354 s (72.6 minutes): about 2 minutes for the install, ``make test``
(152 passed, 0 failed) and ``make layout``, then 4,248 s for batstore (SIGNOFF OPEN, 12,440 CPU-s
for signoff and every simulation) and, beside it, 212 s for the drawn column (SIGNOFF PASS).
The earlier figures are those of the CI run of commit cedb12f, which took 5,625 s. Times are per
run: wall time, and ngspice's analysis time, which leaves out about 6 s of netlist expansion on
a slice and about 120 s on the whole macro.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - budget a run
     - cedb12f, a run
     - d07d80f, wall a run
     - d07d80f, analysis a run
     - d07d80f, wall in all
   * - macro_fast, macro_lv
     - 12 (15 before)
     - 450 s
     - 290 to 420 s
     - 407 to 532 s
     - 287 to 417 s
     - 5,432 s
   * - seu_fast
     - 5
     - 250 s
     - 430 to 520 s
     - 361 to 550 s
     - 352 to 543 s
     - 2,110 s
   * - seu_lv
     - 5
     - 500 s
     - 1,030 to 1,200 s
     - 422 to 638 s
     - 417 to 632 s
     - 2,634 s
   * - mismatch_lv
     - 40
     - 30 s
     - 40 to 80 s
     - 34 to 43 s
     - 28 to 36 s
     - 1,484 s
   * - reset_fast
     - 5
     - 90 s
     - 90 to 140 s
     - 55 to 89 s
     - 49 to 83 s
     - 331 s
   * - standby
     - 1
     - 120 s
     - not printed
     - not printed
     - not printed
     - not printed

The standby deck asked ngspice for ``rusage totcputime``, which prints nothing, so its run left
no time in its log. It now asks for ``rusage all``, and ``signoff sim signoff/batstore.toml standby
--corner ff`` after that change (/work/runs/me/standby_ff, schematic) read the same 105.1 uA in
367 s of wall time and 231 s of analysis, with three mismatch samples running beside it. Those
samples (``signoff sim signoff/batstore.toml mismatch_lv --corner ss --samples 3 -j 3``,
/work/runs/me/mm_sub) checked the mismatch body after its start holds were restated as one
subcircuit, also after this CI run: samples 1 to 3 gave the CI run's write ratios, splits and
offsets exactly. The mismatch deck's own times left out its probe deck, which runs after the
pattern. It now prints its times after the probe too, and .ci/run takes the last wall time of a
log: on samples 1 and 2 (/work/runs/me/mm_rusage) the probe deck took 1.0 s of analysis and
1.6 to 1.9 s of wall time, with the same figures. The slowest corner of each slice bench is sf.
The three slots were busy for about 71 minutes. The whole-macro runs alone fill 30 of them, and a
fifth of each macro run is netlist expansion. The reset bench is within its budget. The
mismatch samples are within it on analysis time but not with their netlist expansion, the
low-voltage strike runs are within it at tt only, and the fast strike runs miss it at every
corner, so the CI stays above its 60-minute budget (signoff/pending, ci_time).
