* Shared body of the mismatch benches: slice, short pattern, split at SAE and an amplifier offset probe

.include $ROOT/cells/column.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/benches/mismatch_slice.sp

.param tr = 100p

* The offset probe runs in a circuit of its own after the pattern (see the control section),
* so that its sixteen SAE pulses no longer set the slice's time steps. Its amplifier stays here,
* idle and ahead of xdut, because ngspice draws mismatch in netlist order: the probe's circuit
* then gets the same draw, and every device of the slice keeps the draw it had with the probe in
* place. These lines must match benches/mismatch_probe.sp.
Vddp VDDP 0 {vdd}
xprobe PROBE_BL PROBE_BLB PROBE_SAE PROBE_OUT PROBE_OUTB VDDP VSS sense_amp
Cprobe_out PROBE_OUT VSS 2.5f
Cprobe_outb PROBE_OUTB VSS 2.5f
Vprobe_sae PROBE_SAE 0 0
Vprobe_bl PROBE_BL 0 {vdd}
Vprobe_blb PROBE_BLB 0 {vdd}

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

xstart0 xdut.xcol0.xcell0.Q xdut.xcol0.xcell0.QB xdut.xcol0.xcell0.Q2 xdut.xcol0.xcell0.QB2 xdut.xcol0.xcell0.QP xdut.xcol0.xcell0.QPB xdut.xcol0.xcell0.QN xdut.xcol0.xcell0.QNB cell_start bit=0
xstart15 xdut.xcol0.xcell15.Q xdut.xcol0.xcell15.QB xdut.xcol0.xcell15.Q2 xdut.xcol0.xcell15.QB2 xdut.xcol0.xcell15.QP xdut.xcol0.xcell15.QPB xdut.xcol0.xcell15.QN xdut.xcol0.xcell15.QNB cell_start bit=1
xstart1 xdut.xcol0.xcell1.Q xdut.xcol0.xcell1.QB xdut.xcol0.xcell1.Q2 xdut.xcol0.xcell1.QB2 xdut.xcol0.xcell1.QP xdut.xcol0.xcell1.QPB xdut.xcol0.xcell1.QN xdut.xcol0.xcell1.QNB cell_start bit=1
xstart2 xdut.xcol0.xcell2.Q xdut.xcol0.xcell2.QB xdut.xcol0.xcell2.Q2 xdut.xcol0.xcell2.QB2 xdut.xcol0.xcell2.QP xdut.xcol0.xcell2.QPB xdut.xcol0.xcell2.QN xdut.xcol0.xcell2.QNB cell_start bit=0
xstart3 xdut.xcol0.xcell3.Q xdut.xcol0.xcell3.QB xdut.xcol0.xcell3.Q2 xdut.xcol0.xcell3.QB2 xdut.xcol0.xcell3.QP xdut.xcol0.xcell3.QPB xdut.xcol0.xcell3.QN xdut.xcol0.xcell3.QNB cell_start bit=1
xstart4 xdut.xcol0.xcell4.Q xdut.xcol0.xcell4.QB xdut.xcol0.xcell4.Q2 xdut.xcol0.xcell4.QB2 xdut.xcol0.xcell4.QP xdut.xcol0.xcell4.QPB xdut.xcol0.xcell4.QN xdut.xcol0.xcell4.QNB cell_start bit=0
xstart5 xdut.xcol0.xcell5.Q xdut.xcol0.xcell5.QB xdut.xcol0.xcell5.Q2 xdut.xcol0.xcell5.QB2 xdut.xcol0.xcell5.QP xdut.xcol0.xcell5.QPB xdut.xcol0.xcell5.QN xdut.xcol0.xcell5.QNB cell_start bit=1
xstart6 xdut.xcol0.xcell6.Q xdut.xcol0.xcell6.QB xdut.xcol0.xcell6.Q2 xdut.xcol0.xcell6.QB2 xdut.xcol0.xcell6.QP xdut.xcol0.xcell6.QPB xdut.xcol0.xcell6.QN xdut.xcol0.xcell6.QNB cell_start bit=0
xstart7 xdut.xcol0.xcell7.Q xdut.xcol0.xcell7.QB xdut.xcol0.xcell7.Q2 xdut.xcol0.xcell7.QB2 xdut.xcol0.xcell7.QP xdut.xcol0.xcell7.QPB xdut.xcol0.xcell7.QN xdut.xcol0.xcell7.QNB cell_start bit=1
xstart8 xdut.xcol0.xcell8.Q xdut.xcol0.xcell8.QB xdut.xcol0.xcell8.Q2 xdut.xcol0.xcell8.QB2 xdut.xcol0.xcell8.QP xdut.xcol0.xcell8.QPB xdut.xcol0.xcell8.QN xdut.xcol0.xcell8.QNB cell_start bit=0
xstart9 xdut.xcol0.xcell9.Q xdut.xcol0.xcell9.QB xdut.xcol0.xcell9.Q2 xdut.xcol0.xcell9.QB2 xdut.xcol0.xcell9.QP xdut.xcol0.xcell9.QPB xdut.xcol0.xcell9.QN xdut.xcol0.xcell9.QNB cell_start bit=1
xstart10 xdut.xcol0.xcell10.Q xdut.xcol0.xcell10.QB xdut.xcol0.xcell10.Q2 xdut.xcol0.xcell10.QB2 xdut.xcol0.xcell10.QP xdut.xcol0.xcell10.QPB xdut.xcol0.xcell10.QN xdut.xcol0.xcell10.QNB cell_start bit=0
xstart11 xdut.xcol0.xcell11.Q xdut.xcol0.xcell11.QB xdut.xcol0.xcell11.Q2 xdut.xcol0.xcell11.QB2 xdut.xcol0.xcell11.QP xdut.xcol0.xcell11.QPB xdut.xcol0.xcell11.QN xdut.xcol0.xcell11.QNB cell_start bit=1
xstart12 xdut.xcol0.xcell12.Q xdut.xcol0.xcell12.QB xdut.xcol0.xcell12.Q2 xdut.xcol0.xcell12.QB2 xdut.xcol0.xcell12.QP xdut.xcol0.xcell12.QPB xdut.xcol0.xcell12.QN xdut.xcol0.xcell12.QNB cell_start bit=0
xstart13 xdut.xcol0.xcell13.Q xdut.xcol0.xcell13.QB xdut.xcol0.xcell13.Q2 xdut.xcol0.xcell13.QB2 xdut.xcol0.xcell13.QP xdut.xcol0.xcell13.QPB xdut.xcol0.xcell13.QN xdut.xcol0.xcell13.QNB cell_start bit=1
xstart14 xdut.xcol0.xcell14.Q xdut.xcol0.xcell14.QB xdut.xcol0.xcell14.Q2 xdut.xcol0.xcell14.QB2 xdut.xcol0.xcell14.QP xdut.xcol0.xcell14.QPB xdut.xcol0.xcell14.QN xdut.xcol0.xcell14.QNB cell_start bit=0

* Device bypass skips the model evaluation of transistors whose terminals have not moved. It
* took 45% off the transient and moved write_ratio by 0.4% on a sample at ss, 1.4 V.
.option klu bypass=1
.csparam t_stop = {4*T + 9n}
.csparam supply = {vdd}

.control
set num_threads=1
save v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)
tran 100p $&t_stop 0 5n
rusage all
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0.Q) v(xdut.xcol0.xcell0.QB) v(xdut.xcol0.xcell15.Q) v(xdut.xcol0.xcell15.QB)

* Offset probe, in a deck of its own that takes this run's header (models, seed, temperature and
* supply) from run.sp, the name that signoff gives the deck. With 20 ps steps the search settles:
* on one draw, 5 ns steps had left the offsets 4 to 16 mV off.
shell tclsh $ROOT/benches/mismatch_probe_deck.tcl run.sp probe.sp $ROOT/benches/mismatch_probe.sp
source probe.sp
set probe_check_one_at = $&probe_check_one_at
set probe_check_zero_at = $&probe_check_zero_at
set probe_done = $&probe_done
set probe_range = $&probe_range
save v(probe_decision) v(probe_one) v(probe_zero)
tran 10p $&probe_stop 0 20p
rusage all

* Probe results. A failed measure keeps the old value, so each starts from a value that the
* post rejects.
let check_one = 9
let check_zero = 9
let offset_one = 9
let offset_zero = 9
meas tran check_one find v(probe_decision) at=$probe_check_one_at
meas tran check_zero find v(probe_decision) at=$probe_check_zero_at
meas tran offset_one find v(probe_one) at=$probe_done
meas tran offset_zero find v(probe_zero) at=$probe_done
echo "sense_amp_probe" > offset.dat
echo "search_range $probe_range" >> offset.dat
echo "check_one $&check_one" >> offset.dat
echo "check_zero $&check_zero" >> offset.dat
echo "offset_one $&offset_one" >> offset.dat
echo "offset_zero $&offset_zero" >> offset.dat
.endc
