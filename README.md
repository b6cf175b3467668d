# batstore

batstore is a 16-word by 16-bit synchronous SRAM macro for SKY130 (sky130A) whose bit cell must keep
its data through a 0.7 pC particle strike on any one storage node. It holds the configuration and
fault-state registers of an automotive motor-control chip. A mode pin selects a fast mode (1.62 to
1.98 V, 50 MHz) or a low-voltage mode (1.4 to 1.6 V, 10 MHz) from the one supply.

The analog blocks are SPICE subcircuits on the kit's 1.8 V devices. The control logic is
SystemVerilog, synthesised onto the kit's standard cells and typed out as a SPICE subcircuit by
scripts/ctrl_spice.tcl. The column is drawn in Magic. Column 0 of every bench is the drawn
column's extraction, and the other 15 columns, the timing block, the row decoder and the control
logic are schematic, with wire loads estimated from the drawn column.

```
  A[3:0] D[15:0] WEN CEN MODE RST_N CLK
     |      |      |   |    |    |   |
  +--v------v------v---v----v----v---v--+
  | batstore_ctrl (kit cells)           |   input flops, clock gate
  +--+---------+-------------+------+---+
     | ADDR    | GCLK WE     | DIN  | RSTB
     |         | MODE_Q      |      |
  +--v------+  +--v-------+  |      |
  | row     |<-| timing   |  |      |   access latch, address-flop copy,
  | decoder |  | WLEN     |  |      |   replica bitline, MODE capacitance
  | CK/CKB  |  | PRE_N SAE|  |      |
  +--+------+  | WEP      |  |      |
     | 16 rows +--+-------+  |      |
  +--v------------v----------v------v---+
  | 16 columns: 16 bit cells, precharge,|
  | write driver, sense amp, out latch  |
  +-----------------+-------------------+
                    | Q[15:0]
```

The inputs are registered behind the clock gate and its buffer, so A, D, WEN, CEN and MODE must
stay stable after the rising CLK edge for longer than that clock path's delay. Setup and hold
times have not been characterised, and inputs that change 0.3 ns after the edge are taken into
that cycle at ss, 1.62 V, -40 C.

## The bit cell

Each cell has 28 transistors: an interlocked four-node core (Q, QB, Q2, QB2) with four access
devices on the wordline CK, a p-only section that holds ones and an n-only section that holds
zeros, and four state-redundant devices from the sections back onto Q and QB. The sections are
set from the core after each access through set stacks whose sources sit on CK and its
complement CKB. Each stack is gated by the two core nodes of one value, so a strike on one core
node cannot open it and invert a section. The core alone survives a strike on any one node, so
the sections only assist.
See doc/design_review.rst for why the published 18-transistor arrangement was not used.

## Results

Figures with column 0 extracted and the rest schematic with wire loads estimated from the drawn
column, worst over the corners named: tt (27 C), ss (-40 C), ff (125 C), sf and fs (-40 C).
Fast-mode access is at 1.62 V and low-voltage access at 1.4 V at every corner. Every figure but the
critical charge comes from `.ci/run` on a clean clone of commit 91d420f (build/signoff/batstore and
build/signoff/column of that clone, 80.6 minutes, SIGNOFF OPEN for batstore and SIGNOFF PASS for
the column); the critical charge comes from a make target outside CI on a single schematic cell.
idd is the mean over two writes that flip all 16 bits of their word and two reads that change all
16 outputs, so every write swings both bitlines of every column. It is judged on the macro_fast run
at tt with column 0 extracted, as the plan names. With all 16 columns extracted it reads 0.640 mA,
over its limit (doc/failures/supply_current_all_columns_drawn.rst). doc/records.rst holds the runs
behind these figures with their commands.

| row | limit | figure | run |
|---|---|---|---|
| function_tt, wrong bits, fast mode, tt | 0 | 0 | macro_fast, column 0 extracted |
| function_fast, wrong bits, every corner | 0 | 0 | macro_fast, column 0 extracted |
| function_lv, wrong bits, 1.4 V, every corner | 0 | 0 | macro_lv, column 0 extracted |
| read_fast, clock to last Q, 50 MHz, 1.62 V | 8 ns | 4.58 ns (ss) | macro_fast, column 0 extracted |
| read_lv, clock to last Q, 10 MHz, 1.4 V | 40 ns | 10.19 ns (ss) | macro_lv, column 0 extracted |
| idd, mean supply current, 50 MHz, tt, 1.8 V, every bit flipping | 0.6 mA | 0.581 mA | macro_fast, column 0 extracted |
| margin_lv, sigma/mean of split minus own amplifier's offset | 0.1666 | 0.0188 (40 samples) | mismatch_lv, column 0 extracted |
| write_lv, flip over write pulse | 0.7 | 0.470 (worst of 40 samples) | mismatch_lv, column 0 extracted |
| seu_fast, bits lost, 1.62 V | 0 | 0 at every corner, onsets within 0.99 ps | seu_fast, column 0 extracted |
| seu_fast read errors, strike during a read | 0 | 0 at every corner | seu_fast, column 0 extracted |
| seu_lv, bits lost, 1.4 V | 0 | 0 in every case that ran; at ss and sf the landing check refuses one and three QP strikes (pending) | seu_lv, column 0 extracted |
| recovery_fast at ss (stretch) | 2 ns | 20 ns (section nodes); core nodes 2.52 ns | seu_fast, column 0 extracted |
| recovery_lv at ss (stretch) | 2 ns | 100 ns (section nodes); core nodes 3.68 ns | seu_lv, column 0 extracted |
| smallest critical charge, ss, -40 C | 0.7 pC | 4.05 pC (QB2 low, 1.4 V) | make critical_charge, single cell, schematic |
| reset_pulse, errors after 0.5 ns RST_N pulses, 1.62 V | 0 | 0 at every corner | reset_fast, column 0 extracted |
| standby at ff, 125 C, 1.98 V (stretch) | 2 uA | 114.4 uA (not met) | standby, column 0 extracted |
| read_split of the drawn column alone, SAE 1.2 ns after CK | 120 mV | 1599 mV (ss) | column_read, extracted |

Every binding strike case hits a cell that a write has flipped, so that both of its sections
are set (at -40 C the p-section cannot raise its high node in hold). The strike benches place
each strike at a pause on its cycle's own CK crossing and move the trigger's step there at full
precision.

The column is drawn (layout/column.tcl, `make layout`) and is clean in DRC and LVS with its own
configuration, signoff/column.toml, whose row and planted layout fault pass. signoff/batstore.toml
lists it with its layout, so every struck and measured cell sits in an extracted column. signoff
still prints the rows as met "on the schematic", because the blocks around the column are not
drawn. The model rows, the logic bench and flow, and two of the planted circuit faults and the logic
fault are not built yet. signoff/pending lists every open item with its reason.

## Set-up

The project needs the EDA tools of its machine on PATH (ngspice, Yosys with read_slang, tclsh,
Magic, Netgen and KLayout)
and `signoff`, the sign-off command that judges every row. Only `SIGNOFF PASS` on the last line of
`signoff run` is signed off; `SIGNOFF OPEN` means that all that fails is listed in signoff/pending.

Run the main bench (macro_fast at tt, about 6 minutes and 7.3 GB):

    make bench

Run the tests (rebuilds the control netlist and the bench stimulus from source first):

    make test

`make layout` draws the column into build/layout, which signoff/column.toml needs. `make signoff`
runs every row of batstore at every corner (up to 7.3 GB a simulation, three at a time).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/batstore.sp is the macro |
| rtl/ | the control logic |
| scripts/ | synthesis and the netlist generator (Tcl) |
| layout/ | the Magic Tcl scripts that draw the column, and the script that plots it |
| benches/ | sign-off decks, their stimulus generators and measurement scripts; benches/blocks/ holds block benches run outside CI |
| signoff/ | the configurations (batstore and the drawn column), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, the generator and the strike stimulus; tests/cases/ holds inputs we wrote |
| doc/ | design review, records and notes on design failures |
