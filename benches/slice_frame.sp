* One-column slice with its supplies and output load, shared by the strike and reset benches

.include $ROOT/cells/column.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/benches/slice_loads.sp
.include $ROOT/benches/seu_slice.sp

* supplies, macro apart from the bench's buffers and loads
Vddm VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0

xdut CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 VDD VSS seu_slice

* column 0's output into a kit inverter and 20 fF of wire
xload0 Q0 VSS VSS VDDI VDDI qb0 sky130_fd_sc_hd__inv_1
CQ0 Q0 VSS 20f

.option klu
