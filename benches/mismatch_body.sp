* Shared body of the mismatch benches: slice, short pattern, split at SAE and an amplifier offset probe

.include $ROOT/cells/column.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/benches/mismatch_slice.sp
.include $ROOT/benches/mismatch_probe.sp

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

* The other cells of column 0 get a starting state too. Without it, gmin stepping took about
* 1,800 iterations on one draw and left cell 14 balanced near mid-rail; with it that draw
* needed 70. Some draws still fall back on gmin stepping.
.nodeset v(xdut.xcol0.xcell1.Q)={vdd} v(xdut.xcol0.xcell1.QB)=0 v(xdut.xcol0.xcell1.Q2)={vdd} v(xdut.xcol0.xcell1.QB2)=0
.nodeset v(xdut.xcol0.xcell2.Q)=0 v(xdut.xcol0.xcell2.QB)={vdd} v(xdut.xcol0.xcell2.Q2)=0 v(xdut.xcol0.xcell2.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell3.Q)={vdd} v(xdut.xcol0.xcell3.QB)=0 v(xdut.xcol0.xcell3.Q2)={vdd} v(xdut.xcol0.xcell3.QB2)=0
.nodeset v(xdut.xcol0.xcell4.Q)=0 v(xdut.xcol0.xcell4.QB)={vdd} v(xdut.xcol0.xcell4.Q2)=0 v(xdut.xcol0.xcell4.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell5.Q)={vdd} v(xdut.xcol0.xcell5.QB)=0 v(xdut.xcol0.xcell5.Q2)={vdd} v(xdut.xcol0.xcell5.QB2)=0
.nodeset v(xdut.xcol0.xcell6.Q)=0 v(xdut.xcol0.xcell6.QB)={vdd} v(xdut.xcol0.xcell6.Q2)=0 v(xdut.xcol0.xcell6.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell7.Q)={vdd} v(xdut.xcol0.xcell7.QB)=0 v(xdut.xcol0.xcell7.Q2)={vdd} v(xdut.xcol0.xcell7.QB2)=0
.nodeset v(xdut.xcol0.xcell8.Q)=0 v(xdut.xcol0.xcell8.QB)={vdd} v(xdut.xcol0.xcell8.Q2)=0 v(xdut.xcol0.xcell8.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell9.Q)={vdd} v(xdut.xcol0.xcell9.QB)=0 v(xdut.xcol0.xcell9.Q2)={vdd} v(xdut.xcol0.xcell9.QB2)=0
.nodeset v(xdut.xcol0.xcell10.Q)=0 v(xdut.xcol0.xcell10.QB)={vdd} v(xdut.xcol0.xcell10.Q2)=0 v(xdut.xcol0.xcell10.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell11.Q)={vdd} v(xdut.xcol0.xcell11.QB)=0 v(xdut.xcol0.xcell11.Q2)={vdd} v(xdut.xcol0.xcell11.QB2)=0
.nodeset v(xdut.xcol0.xcell12.Q)=0 v(xdut.xcol0.xcell12.QB)={vdd} v(xdut.xcol0.xcell12.Q2)=0 v(xdut.xcol0.xcell12.QB2)={vdd}
.nodeset v(xdut.xcol0.xcell13.Q)={vdd} v(xdut.xcol0.xcell13.QB)=0 v(xdut.xcol0.xcell13.Q2)={vdd} v(xdut.xcol0.xcell13.QB2)=0
.nodeset v(xdut.xcol0.xcell14.Q)=0 v(xdut.xcol0.xcell14.QB)={vdd} v(xdut.xcol0.xcell14.Q2)=0 v(xdut.xcol0.xcell14.QB2)={vdd}

* Device bypass skips the model evaluation of transistors whose terminals have not moved. It
* took 45% off the transient and moved write_ratio by 0.4% on a sample at ss, 1.4 V.
.option klu bypass=1
.csparam t_stop = {4.5*T}
.csparam supply = {vdd}

.control
set num_threads=1
save v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)
+ v(probe_decision) v(probe_one) v(probe_zero)
tran 100p $&t_stop 0 5n
rusage all
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)

* Probe results. A failed measure keeps the old value, so each starts from a value that the
* post rejects.
let check_one = 9
let check_zero = 9
let offset_one = 9
let offset_zero = 9
meas tran check_one find v(probe_decision) at=$&probe_check_one_at
meas tran check_zero find v(probe_decision) at=$&probe_check_zero_at
meas tran offset_one find v(probe_one) at=$&probe_done
meas tran offset_zero find v(probe_zero) at=$&probe_done
echo "sense_amp_probe" > offset.dat
echo "search_range $&probe_range" >> offset.dat
echo "check_one $&check_one" >> offset.dat
echo "check_zero $&check_zero" >> offset.dat
echo "offset_one $&offset_one" >> offset.dat
echo "offset_zero $&offset_zero" >> offset.dat
.endc
