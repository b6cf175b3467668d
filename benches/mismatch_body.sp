* Shared body of the mismatch benches: slice, short pattern, split at SAE and the amplifier offset

.include $ROOT/cells/column.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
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
* four clock pulses, so no access starts during the offset search
VCLK_SRC clk_src 0 PULSE(0 {vdd} {T} {tr} {tr} {T/2-tr} {T} 4)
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

* Starting state of column 0. Rows 0 and 15 start opposite to what the pattern writes, so both
* writes flip their cell, and cells 1 to 14 hold alternating values, each with its sections set
* as a write leaves them. Without a start, gmin stepping took about 1,800 iterations on one draw
* and left cell 14 balanced near mid-rail.
* The nodes are held through 10 mS sources that conduct only at time 0, during the operating
* point, in place of .ic and .nodeset. ngspice clears the row of every .ic and .nodeset node
* against every node of the circuit in each operating-point iteration, which cost about 2 ms a
* node and iteration here and 10 to 64 s of a sample. With a 1 S hold the operating point
* never converged without gmin stepping. With the sections of cells 1 to 14 left free, gmin
* stepping took about 2,100 iterations on sample 1 instead of about 390.
.param start_hold = 10m
.subckt cell_start Q QB Q2 QB2 QP QPB QN QNB bit=0
Bq 0 Q I = time > 0 ? 0 : {start_hold} * ({bit*vdd} - v(Q))
Bqb 0 QB I = time > 0 ? 0 : {start_hold} * ({(1-bit)*vdd} - v(QB))
Bq2 0 Q2 I = time > 0 ? 0 : {start_hold} * ({bit*vdd} - v(Q2))
Bqb2 0 QB2 I = time > 0 ? 0 : {start_hold} * ({(1-bit)*vdd} - v(QB2))
Bqp 0 QP I = time > 0 ? 0 : {start_hold} * ({(1-bit)*vdd} - v(QP))
Bqpb 0 QPB I = time > 0 ? 0 : {start_hold} * ({bit*vdd} - v(QPB))
Bqn 0 QN I = time > 0 ? 0 : {start_hold} * ({(1-bit)*vdd} - v(QN))
Bqnb 0 QNB I = time > 0 ? 0 : {start_hold} * ({bit*vdd} - v(QNB))
.ends cell_start

xstart0 xdut.xcol0.xcell0_q xdut.xcol0.xcell0_qb xdut.xcol0.xcell0_q2 xdut.xcol0.xcell0_qb2 xdut.xcol0.xcell0_qp xdut.xcol0.xcell0_qpb xdut.xcol0.xcell0_qn xdut.xcol0.xcell0_qnb cell_start bit=0
xstart15 xdut.xcol0.xcell15_q xdut.xcol0.xcell15_qb xdut.xcol0.xcell15_q2 xdut.xcol0.xcell15_qb2 xdut.xcol0.xcell15_qp xdut.xcol0.xcell15_qpb xdut.xcol0.xcell15_qn xdut.xcol0.xcell15_qnb cell_start bit=1
xstart1 xdut.xcol0.xcell1_q xdut.xcol0.xcell1_qb xdut.xcol0.xcell1_q2 xdut.xcol0.xcell1_qb2 xdut.xcol0.xcell1_qp xdut.xcol0.xcell1_qpb xdut.xcol0.xcell1_qn xdut.xcol0.xcell1_qnb cell_start bit=1
xstart2 xdut.xcol0.xcell2_q xdut.xcol0.xcell2_qb xdut.xcol0.xcell2_q2 xdut.xcol0.xcell2_qb2 xdut.xcol0.xcell2_qp xdut.xcol0.xcell2_qpb xdut.xcol0.xcell2_qn xdut.xcol0.xcell2_qnb cell_start bit=0
xstart3 xdut.xcol0.xcell3_q xdut.xcol0.xcell3_qb xdut.xcol0.xcell3_q2 xdut.xcol0.xcell3_qb2 xdut.xcol0.xcell3_qp xdut.xcol0.xcell3_qpb xdut.xcol0.xcell3_qn xdut.xcol0.xcell3_qnb cell_start bit=1
xstart4 xdut.xcol0.xcell4_q xdut.xcol0.xcell4_qb xdut.xcol0.xcell4_q2 xdut.xcol0.xcell4_qb2 xdut.xcol0.xcell4_qp xdut.xcol0.xcell4_qpb xdut.xcol0.xcell4_qn xdut.xcol0.xcell4_qnb cell_start bit=0
xstart5 xdut.xcol0.xcell5_q xdut.xcol0.xcell5_qb xdut.xcol0.xcell5_q2 xdut.xcol0.xcell5_qb2 xdut.xcol0.xcell5_qp xdut.xcol0.xcell5_qpb xdut.xcol0.xcell5_qn xdut.xcol0.xcell5_qnb cell_start bit=1
xstart6 xdut.xcol0.xcell6_q xdut.xcol0.xcell6_qb xdut.xcol0.xcell6_q2 xdut.xcol0.xcell6_qb2 xdut.xcol0.xcell6_qp xdut.xcol0.xcell6_qpb xdut.xcol0.xcell6_qn xdut.xcol0.xcell6_qnb cell_start bit=0
xstart7 xdut.xcol0.xcell7_q xdut.xcol0.xcell7_qb xdut.xcol0.xcell7_q2 xdut.xcol0.xcell7_qb2 xdut.xcol0.xcell7_qp xdut.xcol0.xcell7_qpb xdut.xcol0.xcell7_qn xdut.xcol0.xcell7_qnb cell_start bit=1
xstart8 xdut.xcol0.xcell8_q xdut.xcol0.xcell8_qb xdut.xcol0.xcell8_q2 xdut.xcol0.xcell8_qb2 xdut.xcol0.xcell8_qp xdut.xcol0.xcell8_qpb xdut.xcol0.xcell8_qn xdut.xcol0.xcell8_qnb cell_start bit=0
xstart9 xdut.xcol0.xcell9_q xdut.xcol0.xcell9_qb xdut.xcol0.xcell9_q2 xdut.xcol0.xcell9_qb2 xdut.xcol0.xcell9_qp xdut.xcol0.xcell9_qpb xdut.xcol0.xcell9_qn xdut.xcol0.xcell9_qnb cell_start bit=1
xstart10 xdut.xcol0.xcell10_q xdut.xcol0.xcell10_qb xdut.xcol0.xcell10_q2 xdut.xcol0.xcell10_qb2 xdut.xcol0.xcell10_qp xdut.xcol0.xcell10_qpb xdut.xcol0.xcell10_qn xdut.xcol0.xcell10_qnb cell_start bit=0
xstart11 xdut.xcol0.xcell11_q xdut.xcol0.xcell11_qb xdut.xcol0.xcell11_q2 xdut.xcol0.xcell11_qb2 xdut.xcol0.xcell11_qp xdut.xcol0.xcell11_qpb xdut.xcol0.xcell11_qn xdut.xcol0.xcell11_qnb cell_start bit=1
xstart12 xdut.xcol0.xcell12_q xdut.xcol0.xcell12_qb xdut.xcol0.xcell12_q2 xdut.xcol0.xcell12_qb2 xdut.xcol0.xcell12_qp xdut.xcol0.xcell12_qpb xdut.xcol0.xcell12_qn xdut.xcol0.xcell12_qnb cell_start bit=0
xstart13 xdut.xcol0.xcell13_q xdut.xcol0.xcell13_qb xdut.xcol0.xcell13_q2 xdut.xcol0.xcell13_qb2 xdut.xcol0.xcell13_qp xdut.xcol0.xcell13_qpb xdut.xcol0.xcell13_qn xdut.xcol0.xcell13_qnb cell_start bit=1
xstart14 xdut.xcol0.xcell14_q xdut.xcol0.xcell14_qb xdut.xcol0.xcell14_q2 xdut.xcol0.xcell14_qb2 xdut.xcol0.xcell14_qp xdut.xcol0.xcell14_qpb xdut.xcol0.xcell14_qn xdut.xcol0.xcell14_qnb cell_start bit=0

* Device bypass skips the model evaluation of transistors whose terminals have not moved. It
* took 45% off the transient and moved write_ratio by 0.4% on a sample at ss, 1.4 V. The shunt
* keeps the operating point off the false solution that true gmin stepping found on 8 of 40
* samples with column 0 extracted.
.option klu bypass=1 rshunt=1e15

* end of the pattern, once the last read has precharged its bitlines
.param pattern_end = {4*T + 14n}
