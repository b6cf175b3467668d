Records
=======

Runs made once, outside CI, with their commands and what they showed. Every figure here is from
the schematic with estimated wire loads. A later change to a block makes its record stale; the
run named beside each figure is the one that made it.

Product cell beside the published 18-transistor cell
----------------------------------------------------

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
