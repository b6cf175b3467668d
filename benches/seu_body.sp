* Shared body of the strike benches

.include $ROOT/benches/slice_frame.sp
.include $ROOT/benches/strike.sp

.param tr = 100p

* chip enable and mode, static
VCEN_SRC cen_src 0 0
xbuf_cen cen_src VSS VSS VDDI VDDI CEN sky130_fd_sc_hd__buf_2
VMODE_SRC mode_src 0 {mode_level}
xbuf_mode mode_src VSS VSS VDDI VDDI MODE sky130_fd_sc_hd__buf_2

* reset for the first half period
VRST_SRC rst_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd})
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2
