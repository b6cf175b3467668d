* Shared body of the mismatch benches: slice, short pattern, split at SAE and the amplifier's offset

.include $ROOT/cells/column.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/benches/slice_loads.sp
.include $ROOT/benches/mismatch_slice.sp

.param tr = 100p

* supplies, macro apart from the bench's buffers
Vddm VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0

xdut CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 VDD VSS mismatch_slice

* pattern, edge k at (k+1)*T, inputs change half a period before it
*   k     0    1     2    3
*   op    W    W     R    R
*   word  0    15    0    15
*   data  P    N     -    -
* with P = A5C3, so bit 0 writes and reads both values
VCLK_SRC clk_src 0 PULSE(0 {vdd} {T} {tr} {tr} {T/2-tr} {T})
xbuf_clk clk_src VSS VSS VDDI VDDI CLK sky130_fd_sc_hd__buf_2
VCEN_SRC cen_src 0 0
xbuf_cen cen_src VSS VSS VDDI VDDI CEN sky130_fd_sc_hd__buf_2
VMODE_SRC mode_src 0 {mode_level}
xbuf_mode mode_src VSS VSS VDDI VDDI MODE sky130_fd_sc_hd__buf_2
VRST_SRC rst_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd})
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2

* write enable, two writes then two reads
VWEN_SRC wen_src 0 PWL(0 0 {2.5*T} 0 {2.5*T+tr} {vdd})
xbuf_wen wen_src VSS VSS VDDI VDDI WEN sky130_fd_sc_hd__buf_2

* address, word 0 and word 15 in turn, one source for all four bits
VADDR_SRC addr_src 0 PULSE(0 {vdd} {1.5*T} {tr} {tr} {T-tr} {2*T})
xbuf_a0 addr_src VSS VSS VDDI VDDI A0 sky130_fd_sc_hd__buf_2
xbuf_a1 addr_src VSS VSS VDDI VDDI A1 sky130_fd_sc_hd__buf_2
xbuf_a2 addr_src VSS VSS VDDI VDDI A2 sky130_fd_sc_hd__buf_2
xbuf_a3 addr_src VSS VSS VDDI VDDI A3 sky130_fd_sc_hd__buf_2

* data, P on the bits that are 1 in A5C3 and its complement on the others
VDATA_SRC data_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd} {1.5*T} {vdd} {1.5*T+tr} 0)
VDATAB_SRC datab_src 0 PWL(0 {vdd} {0.5*T} {vdd} {0.5*T+tr} 0 {1.5*T} 0 {1.5*T+tr} {vdd})
xbuf_d0 data_src VSS VSS VDDI VDDI D0 sky130_fd_sc_hd__buf_2
xbuf_d1 data_src VSS VSS VDDI VDDI D1 sky130_fd_sc_hd__buf_2
xbuf_d2 datab_src VSS VSS VDDI VDDI D2 sky130_fd_sc_hd__buf_2
xbuf_d3 datab_src VSS VSS VDDI VDDI D3 sky130_fd_sc_hd__buf_2
xbuf_d4 datab_src VSS VSS VDDI VDDI D4 sky130_fd_sc_hd__buf_2
xbuf_d5 datab_src VSS VSS VDDI VDDI D5 sky130_fd_sc_hd__buf_2
xbuf_d6 data_src VSS VSS VDDI VDDI D6 sky130_fd_sc_hd__buf_2
xbuf_d7 data_src VSS VSS VDDI VDDI D7 sky130_fd_sc_hd__buf_2
xbuf_d8 data_src VSS VSS VDDI VDDI D8 sky130_fd_sc_hd__buf_2
xbuf_d9 datab_src VSS VSS VDDI VDDI D9 sky130_fd_sc_hd__buf_2
xbuf_d10 data_src VSS VSS VDDI VDDI D10 sky130_fd_sc_hd__buf_2
xbuf_d11 datab_src VSS VSS VDDI VDDI D11 sky130_fd_sc_hd__buf_2
xbuf_d12 datab_src VSS VSS VDDI VDDI D12 sky130_fd_sc_hd__buf_2
xbuf_d13 data_src VSS VSS VDDI VDDI D13 sky130_fd_sc_hd__buf_2
xbuf_d14 datab_src VSS VSS VDDI VDDI D14 sky130_fd_sc_hd__buf_2
xbuf_d15 data_src VSS VSS VDDI VDDI D15 sky130_fd_sc_hd__buf_2


* outputs, each into a kit inverter and 20 fF of wire
xload0 Q0 VSS VSS VDDI VDDI qb0 sky130_fd_sc_hd__inv_1
CQ0 Q0 VSS 20f

* Column 0's rows start opposite to what the pattern writes, so both writes flip their cell.
.ic v(xdut.xcol0.xcell0.Q)=0 v(xdut.xcol0.xcell0.QB)={vdd} v(xdut.xcol0.xcell0.Q2)=0 v(xdut.xcol0.xcell0.QB2)={vdd}
+ v(xdut.xcol0.xcell0.QP)={vdd} v(xdut.xcol0.xcell0.QPB)=0 v(xdut.xcol0.xcell0.QN)={vdd} v(xdut.xcol0.xcell0.QNB)=0
.ic v(xdut.xcol0.xcell15.Q)={vdd} v(xdut.xcol0.xcell15.QB)=0 v(xdut.xcol0.xcell15.Q2)={vdd} v(xdut.xcol0.xcell15.QB2)=0
+ v(xdut.xcol0.xcell15.QP)=0 v(xdut.xcol0.xcell15.QPB)={vdd} v(xdut.xcol0.xcell15.QN)=0 v(xdut.xcol0.xcell15.QNB)={vdd}

.option klu
.csparam t_stop = {4.5*T}
.csparam t_first_read = {2.5*T}
.csparam supply = {vdd}

.control
set num_threads=1
save v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)
+ @m.xdut.xcol0.xsa.xninp.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xcol0.xsa.xninm.msky130_fd_pr__nfet_01v8[vth]
tran 100p $&t_stop 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)

* Offset of column 0's own amplifier, taken as the threshold difference of its input pair as
* the first read's SAE rises. This is the first-order offset of a latch with a large input pair;
* the latch devices' own mismatch, divided by the pair's gain, is left out.
let half = 0.5*supply
meas tran sense_on when v(xdut.SAE)=$&half rise=1 td=$&t_first_read
meas tran threshold_bl find @m.xdut.xcol0.xsa.xninp.msky130_fd_pr__nfet_01v8[vth] at=$&sense_on
meas tran threshold_blb find @m.xdut.xcol0.xsa.xninm.msky130_fd_pr__nfet_01v8[vth] at=$&sense_on
let difference = threshold_bl - threshold_blb
echo "pair_threshold_difference" > offset.dat
echo "$&difference" >> offset.dat
.endc
