batstore standby: four words written in fast mode, then the clock stopped and the supply current of the macro averaged
.param T = 20n
.param tr = 100p
.param t_stop = 400n
.param t_window = 20n

.include $ROOT/cells/column.sp
.include $ROOT/cells/column_load.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/cells/batstore.sp

* supplies, macro apart from the bench's buffers and loads
Vddm VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0

xdut CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS batstore

* writes at edges 1 to 4: word 0 = A5C3, word 15 = 5A3C, word 5 = 5A3C, word 10 = A5C3
* so every bit holds both values, then the clock stays low
VCLK_SRC clk_src 0 PULSE(0 {vdd} {T} {tr} {tr} {T/2-tr} {T} 4)
xbuf_clk clk_src VSS VSS VDDI VDDI CLK sky130_fd_sc_hd__buf_2
VCEN_SRC cen_src 0 0
xbuf_cen cen_src VSS VSS VDDI VDDI CEN sky130_fd_sc_hd__buf_2
VMODE_SRC mode_src 0 0
xbuf_mode mode_src VSS VSS VDDI VDDI MODE sky130_fd_sc_hd__buf_2
VRST_SRC rst_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd})
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2
VWEN_SRC wen_src 0 PWL(0 {vdd} {0.5*T} {vdd} {0.5*T+tr} 0 {4.5*T} 0 {4.5*T+tr} {vdd})
xbuf_wen wen_src VSS VSS VDDI VDDI WEN sky130_fd_sc_hd__buf_2

* address bits 0 and 2, then 1 and 3
VADDR_EVEN_SRC addr_even_src 0 PWL(0 0 {1.5*T} 0 {1.5*T+tr} {vdd} {3.5*T} {vdd} {3.5*T+tr} 0)
VADDR_ODD_SRC addr_odd_src 0 PWL(0 0 {1.5*T} 0 {1.5*T+tr} {vdd} {2.5*T} {vdd} {2.5*T+tr} 0 {3.5*T} 0 {3.5*T+tr} {vdd})
xbuf_a0 addr_even_src VSS VSS VDDI VDDI A0 sky130_fd_sc_hd__buf_2
xbuf_a1 addr_odd_src VSS VSS VDDI VDDI A1 sky130_fd_sc_hd__buf_2
xbuf_a2 addr_even_src VSS VSS VDDI VDDI A2 sky130_fd_sc_hd__buf_2
xbuf_a3 addr_odd_src VSS VSS VDDI VDDI A3 sky130_fd_sc_hd__buf_2

* data, A5C3 on the bits that are 1 in it and its complement on the others
VDATA_SRC data_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd} {1.5*T} {vdd} {1.5*T+tr} 0 {3.5*T} 0 {3.5*T+tr} {vdd})
VDATAB_SRC datab_src 0 PWL(0 {vdd} {0.5*T} {vdd} {0.5*T+tr} 0 {1.5*T} 0 {1.5*T+tr} {vdd} {3.5*T} {vdd} {3.5*T+tr} 0)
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
xload1 Q1 VSS VSS VDDI VDDI qb1 sky130_fd_sc_hd__inv_1
CQ1 Q1 VSS 20f
xload2 Q2 VSS VSS VDDI VDDI qb2 sky130_fd_sc_hd__inv_1
CQ2 Q2 VSS 20f
xload3 Q3 VSS VSS VDDI VDDI qb3 sky130_fd_sc_hd__inv_1
CQ3 Q3 VSS 20f
xload4 Q4 VSS VSS VDDI VDDI qb4 sky130_fd_sc_hd__inv_1
CQ4 Q4 VSS 20f
xload5 Q5 VSS VSS VDDI VDDI qb5 sky130_fd_sc_hd__inv_1
CQ5 Q5 VSS 20f
xload6 Q6 VSS VSS VDDI VDDI qb6 sky130_fd_sc_hd__inv_1
CQ6 Q6 VSS 20f
xload7 Q7 VSS VSS VDDI VDDI qb7 sky130_fd_sc_hd__inv_1
CQ7 Q7 VSS 20f
xload8 Q8 VSS VSS VDDI VDDI qb8 sky130_fd_sc_hd__inv_1
CQ8 Q8 VSS 20f
xload9 Q9 VSS VSS VDDI VDDI qb9 sky130_fd_sc_hd__inv_1
CQ9 Q9 VSS 20f
xload10 Q10 VSS VSS VDDI VDDI qb10 sky130_fd_sc_hd__inv_1
CQ10 Q10 VSS 20f
xload11 Q11 VSS VSS VDDI VDDI qb11 sky130_fd_sc_hd__inv_1
CQ11 Q11 VSS 20f
xload12 Q12 VSS VSS VDDI VDDI qb12 sky130_fd_sc_hd__inv_1
CQ12 Q12 VSS 20f
xload13 Q13 VSS VSS VDDI VDDI qb13 sky130_fd_sc_hd__inv_1
CQ13 Q13 VSS 20f
xload14 Q14 VSS VSS VDDI VDDI qb14 sky130_fd_sc_hd__inv_1
CQ14 Q14 VSS 20f
xload15 Q15 VSS VSS VDDI VDDI qb15 sky130_fd_sc_hd__inv_1
CQ15 Q15 VSS 20f

.option klu
.csparam t_stop = {t_stop}
.csparam t_from = {t_stop - t_window}
.csparam t_early = {t_stop - 5*t_window}
.csparam t_early_end = {t_stop - 4*t_window}

.control
set num_threads=1
save i(Vddm)
tran 50p $&t_stop 0 1n
rusage all
meas tran idd_standby avg i(Vddm) from=$&t_from to=$&t_stop
* the same window 80 ns earlier, to show that the current has settled
meas tran idd_earlier avg i(Vddm) from=$&t_early to=$&t_early_end
let istb_ua = -idd_standby*1e6
print istb_ua
.endc
.end
