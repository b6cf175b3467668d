Supply current over the limit with every column drawn
=====================================================

The idd row is judged on macro_fast at tt, 1.8 V with column 0 extracted and the other 15
columns schematic with the drawn bitline estimate. On this landing's circuit that read
0.567 mA. The same run with all 16 columns taken from the drawn column's extraction read
0.627 mA, over the 0.6 mA limit (``signoff sim build/probe/probe.toml macro_fast16 --corner
tt``, /work/runs/all16_tt, a scratch macro with every column ``column``, the row and column
wire estimates removed because each extracted column carries its own, and ``rshunt=1e15`` as in
doc/failures/extracted_operating_point.rst). The schematic columns leave out the wiring of the
cells' storage nodes, the amplifier, the output latch and the write driver, about 4 uA a column.
A real macro has all of it, so the row is met only on the circuit that the plan names.

The charge goes mostly to the bitlines. A pair carries about 125 fF with its devices, and a
write swings both of its bitlines. While WEP waits for the sections, the cell reads its old
value onto the bitline that must end high, and the write driver then pulls that bitline back.
The replica's write capacitor takes about 2 pC a write (50 um by 4 um, swung about 1.1 V).

Not fixed yet. The levers, largest first:

* Less bitline wiring. 62 of BL's 83 fF is coupling to the VDD and VSS spines beside it in metal
  3 at minimum spacing. Half a spine slot more on each side of both bitlines needs the tile
  about 1.3 um wider.
* A write pulse set by a weaker replica discharge in place of the write capacitor. The charge of
  a write pulse is the replica current times the pulse length, so a weaker discharge path in
  writes, with a smaller capacitor, would save most of the capacitor's 2 pC.
