Supply current over the limit with every column drawn
=====================================================

The idd row is judged on macro_fast at tt, 1.8 V with column 0 extracted and the other 15
columns schematic with the drawn bitline estimate, over writes that flip all 16 bits and reads
that change all 16 outputs. That read 0.5806 mA (/work/runs/i20_m2_tt). The same run with all 16
columns taken from the drawn column's extraction read 0.6400 mA, over the 0.6 mA limit
(/work/runs/all16, a scratch copy of that run's deck with every column ``column``, the row and
column wire estimates removed because each extracted column carries its own, and
``rshunt=1e15`` as in doc/failures/extracted_operating_point.rst, run as plain ngspice). The
schematic columns leave out the wiring of the cells' storage nodes, the amplifier, the output
latch and the write driver, about 4 uA a column. A real macro has all of it, so the row is met
only on the circuit that the plan names.

The charge goes mostly to the bitlines. A pair carries about 125 fF with its devices, and a
write swings both of its bitlines. While WEP waits for the sections, the cell reads its old
value onto the bitline that must end high, and the write driver then pulls that bitline back.
The replica's write capacitor takes about 2 pC a write (50 um by 4 um, swung about 1.1 V).

Not fixed yet. The levers, largest first:

* Less bitline wiring. 62 of BL's 83 fF is coupling to the VDD and VSS spines beside it in metal
  3 at minimum spacing. A trial tile with BL and BLB half a spine slot further from each supply
  spine (1.28 um wider, clean in DRC and LVS) brought BL and BLB from 83.6 and 89.7 fF to 68.7
  and 77.0 fF. It has not been simulated in the macro.
* A write pulse set by a weaker replica discharge in place of the write capacitor. The charge of
  a write pulse is the replica current times the pulse length, so a weaker discharge path in
  writes, with a smaller capacitor, would save most of the capacitor's 2 pC. A first try made
  the low-voltage write pulse depend on the access before it
  (doc/failures/supply_current_flipping_data.rst), so the replica detector would need a
  steeper input first.
