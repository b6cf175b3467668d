Layout cells took the kit's SRAM cells of the same name
=======================================================

The first column drawn by Magic overlapped itself: the write driver and sense amplifier tiles
came out about twice as tall as drawn and the column showed about 900 DRC errors. The kit's
Magic start-up file puts its SRAM macro library on the cell search path, and that library holds
cells named ``write_driver``, ``sense_amp`` and several ``nfet_wNNN_lNNN`` devices. Loading a
cell of ours by those names read the kit's cell, and our devices were painted on top of it.

The drawing script now clears Magic's search path before it makes any cell, and the device
cells it generates carry a ``batstore_`` prefix. The tiles keep the schematic's subcircuit
names, which LVS needs, because they are only ever made in memory and written to GDS.
