* Shared body of the macro benches: the macro, its loads, the reset case and the run

.include $ROOT/cells/column.sp
.include $ROOT/cells/column_load.sp
.include $ROOT/cells/timing.sp
.include $ROOT/cells/batstore_ctrl.sp
.include $ROOT/cells/batstore.sp
.include $ROOT/benches/macro_stim.sp

.param tr = 100p

* supplies, macro apart from the bench's buffers and loads
Vddm VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0

xdut CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 MODE RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS batstore

* chip enable and mode, static
VCEN_SRC cen_src 0 0
xbuf_cen cen_src VSS VSS VDDI VDDI CEN sky130_fd_sc_hd__buf_2
VMODE_SRC mode_src 0 {mode_level}
xbuf_mode mode_src VSS VSS VDDI VDDI MODE sky130_fd_sc_hd__buf_2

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

* Reset: asserted before the first edge, and again from inside the write of the reset case.
* The second one fires as that word's CK crosses half supply, so it lands inside the write at
* every corner, and is released 0.6 periods after that edge.
Barm arm 0 V = {(time > t_reset_edge) && (time < t_reset_edge + 0.5*T) ? 1 : 0}
Bfire fire_d 0 V = {(v(fire) > 0.5) || ((v(arm) > 0.5) && (v(xdut.CK5) > vdd/2)) ? 1 : 0}
Rfire fire_d fire 1k
Cfire fire 0 1f
Brst rst_src 0 V = {((time > 0.5*T) && !((v(fire) > 0.5) && (time < t_reset_edge + 0.6*T))) ? vdd : 0}
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2

* Device bypass skips the model evaluation of transistors whose terminals have not moved, which
* is most of the array in any cycle. At tt it took 21% off the run and moved access_ns and
* idd_ma by 0.03%.
.option klu bypass=1
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}

.control
set num_threads=1
save v(CLK) v(RST_N) v(xdut.CK5) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(Vddm)
tran 50p $&t_stop 0 $&max_step
rusage all
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(CLK) v(RST_N) v(xdut.CK5) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(Vddm)
.endc
