False operating point with every column extracted
==================================================

With all 16 columns of macro_fast taken from the drawn column's extraction, the operating point
at tt, 1.8 V fell back on true gmin stepping and stopped at a point with 2 A through VDD. With
only column 0 extracted it ran. The cause is not in the layout. The false point is not a
solution of the circuit at all. In our runs ngspice reached it only with device bypass on and
with the extraction's wiring capacitors in the deck, although they carry no current at DC.

How it was found
----------------

The extracted netlist was read first (``signoff extract signoff/batstore.toml column``, from
the present tile). Every one of its 504 transistors has its bulk on VDD (219 pfet) or VSS (285
nfet), so there is no well or substrate net of its own. It has no resistor, no net that only
capacitors reach, and no net with a single device terminal. Every device carries junction areas
except the two sense amplifier dummies, whose terminals all sit on SIDE or SIDEB and which LVS
drops. LVS matches the schematic, so the extraction's DC equations are the schematic's.

Then the operating points, all at tt, 1.8 V, 27 C. The column runs have ideal supplies and
ideal idle inputs (CK low, CKB high, PRE_N, WEP, SAE and DIN low, RST_N high) on Sparse 1.3.
The macro runs are macro_fast's own body with a scratch copy of the macro in which every column
is ``column``, ending in ``.op`` instead of the transient. Runs marked signoff were made with
``signoff sim build/hb/op.toml BENCH --corner tt --out /work/runs/hB/BENCH``, where
build/hb/op.toml includes signoff/batstore.toml. The others are plain ``ngspice -b run.sp``
on a copy of the macro_op16 run deck, with one change each.

.. list-table::
   :header-rows: 1

   * - run (/work/runs/hB/)
     - circuit
     - operating point
     - supply current
   * - op_ext1 (signoff)
     - one extracted column
     - direct, 59 iterations
     - 1.27 nA
   * - op_ext16 (signoff)
     - 16 extracted columns
     - direct, 59 iterations
     - 20.3 nA
   * - macro_op1 (signoff)
     - macro, column 0 extracted, 15 schematic
     - dynamic gmin stepping, 330 iterations
     - 86.3 nA
   * - macro_op16 (signoff)
     - macro, 16 extracted columns
     - true gmin stepping, 3,583 iterations
     - 2.005 A
   * - nocap (ngspice)
     - as macro_op16, the column's 2,465 capacitors removed
     - dynamic gmin stepping, 239 iterations
     - 86.6 nA
   * - nobypass (ngspice)
     - as macro_op16, ``bypass=0``
     - source stepping, 3,647 iterations
     - 3.92 mA
   * - rshunt (ngspice)
     - as macro_op16, ``rshunt=1e15``
     - dynamic gmin stepping, 262 iterations
     - 86.7 nA
   * - sparse (ngspice)
     - as macro_op16, Sparse 1.3 in place of KLU
     - true gmin stepping, 360 iterations
     - 2.005 A

Sixteen extracted columns alone solve by plain Newton iteration, at 16 times the current of one,
so no column leaks into another and none needs the macro to find its state. In the 2 A point of
macro_op16 the bench's input buffers put out 0.845 V for a 0 V input, every CK is at 1.64 V and
every CKB at 0.34 V, so every cell of the array is open onto bitlines at 0.22 V. A kit buf_2
held at that point on its own (bench buf_kcl, same configuration) needs 72 uA drawn from its
inner node, which has nothing there to take it. The solver declared convergence on a point where
Kirchhoff's current law does not hold.

Removing the capacitors, which changes nothing at DC, gives the true solution. Column 0's nets
in nocap are within 1 uV of the same nets in macro_op1, and the cells of every extracted column
settle alike (cell 0 stores 0 and the others 1 in all 16, where the schematic columns of
macro_op1 settle with every cell at 1, an equally valid idle state). A shunt of 1e-15 S on every
node (rshunt) brings back the same solution, with every cell in the same state as in nocap and
about 25 pA more supply current. The capacitors add 75,596 entries to the 337,345 of the matrix
and nothing else, so what they change is the path that the stepping takes.

The linear solver is not the cause. Sparse 1.3 lands on the same false point as KLU, every node
within 3 pV, though after 615 s of analysis against 125 s. Device bypass is what lets the
stepping stop there: without it the solver found no false point, but source stepping left all
256 cells balanced at 0.73 V, a true but metastable solution that the transient would resolve at
random. How bypass and the capacitors' entries steer ngspice's stepping was not traced further.

Why column 0 is safe
--------------------

Column 0 carries the same capacitors, so the hazard lies in the stepping and not in the column.
With column 0 alone extracted the stepping is not derailed at tt: the operating point completes
dynamic gmin stepping on the true solution, the one that nocap and rshunt find, and the
transient starts from there. The figures of the committed benches
with column 0 extracted therefore stand. Only tt was run here. A macro run whose log shows true
gmin stepping or source stepping has left that path and must be read with care.

Fix
---

No layout change, since the capacitance is real. The macro benches can take every column
extracted once they give the solver a shunt of 1e-15 S on each node (``rshunt=1e15`` beside
``klu bypass=1``). With that shunt, macro_fast at tt, 1.8 V ran through with all 16 columns
extracted: 0 errors, access 2.88 ns, supply current 0.582 mA (``signoff sim build/hb/op.toml
macro_fast16 --corner tt --out /work/runs/hB/macro_fast16``, extracted, 478 s of analysis).
The committed benches still have no shunt.
