batstore short reset pulses inside a read and a write, fast mode at 50 MHz
.param T = 20n
.param tr = 100p
.param pulse_width = 0.5n
.param read_delay = 0.2n
.param write_margin = 0.1n
.param settle = 0.3n
.param comb_step = 25p
.param comb_reach = 0.3n
.param fine_step = 5p
.param calibration_step = 10p
.param edge_reach = 30p

.include $ROOT/benches/slice_frame.sp
.option bypass=1

* static inputs: enabled, fast mode, word 9, data 1 on bit 0
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
xbuf_d0 high_src VSS VSS VDDI VDDI D0 sky130_fd_sc_hd__buf_2
xbuf_cen low_src VSS VSS VDDI VDDI CEN sky130_fd_sc_hd__buf_2
xbuf_mode low_src VSS VSS VDDI VDDI MODE sky130_fd_sc_hd__buf_2
xbuf_a0 high_src VSS VSS VDDI VDDI A0 sky130_fd_sc_hd__buf_2
xbuf_a1 low_src VSS VSS VDDI VDDI A1 sky130_fd_sc_hd__buf_2
xbuf_a2 low_src VSS VSS VDDI VDDI A2 sky130_fd_sc_hd__buf_2
xbuf_a3 high_src VSS VSS VDDI VDDI A3 sky130_fd_sc_hd__buf_2
xbuf_d1 low_src VSS VSS VDDI VDDI D1 sky130_fd_sc_hd__buf_2
xbuf_d2 low_src VSS VSS VDDI VDDI D2 sky130_fd_sc_hd__buf_2
xbuf_d3 low_src VSS VSS VDDI VDDI D3 sky130_fd_sc_hd__buf_2
xbuf_d4 low_src VSS VSS VDDI VDDI D4 sky130_fd_sc_hd__buf_2
xbuf_d5 low_src VSS VSS VDDI VDDI D5 sky130_fd_sc_hd__buf_2
xbuf_d6 low_src VSS VSS VDDI VDDI D6 sky130_fd_sc_hd__buf_2
xbuf_d7 low_src VSS VSS VDDI VDDI D7 sky130_fd_sc_hd__buf_2
xbuf_d8 low_src VSS VSS VDDI VDDI D8 sky130_fd_sc_hd__buf_2
xbuf_d9 low_src VSS VSS VDDI VDDI D9 sky130_fd_sc_hd__buf_2
xbuf_d10 low_src VSS VSS VDDI VDDI D10 sky130_fd_sc_hd__buf_2
xbuf_d11 low_src VSS VSS VDDI VDDI D11 sky130_fd_sc_hd__buf_2
xbuf_d12 low_src VSS VSS VDDI VDDI D12 sky130_fd_sc_hd__buf_2
xbuf_d13 low_src VSS VSS VDDI VDDI D13 sky130_fd_sc_hd__buf_2
xbuf_d14 low_src VSS VSS VDDI VDDI D14 sky130_fd_sc_hd__buf_2
xbuf_d15 low_src VSS VSS VDDI VDDI D15 sky130_fd_sc_hd__buf_2

* clock, rising at T and every period after it
VCLK_SRC clk_src 0 PULSE(0 {vdd} {T} {tr} {tr} {T/2-tr} {T})
xbuf_clk clk_src VSS VSS VDDI VDDI CLK sky130_fd_sc_hd__buf_2

* pattern, one access per edge: write, read, read with reset, write with reset, read
* The cut write stores the value that the word already holds, so a late SAE in it reads a 1
* unless the reset has also cleared DIN and the driver has pulled BL low as well.
VWEN_SRC wen_src 0 PWL(0 {vdd} {0.5*T} {vdd} {0.5*T+tr} 0 {1.5*T} 0 {1.5*T+tr} {vdd}
+ {3.5*T} {vdd} {3.5*T+tr} 0 {4.5*T} 0 {4.5*T+tr} {vdd})
xbuf_wen wen_src VSS VSS VDDI VDDI WEN sky130_fd_sc_hd__buf_2

* reset
* The start-up reset is released, asserted again and released before the first edge, so the
* control script can read the reset buffer's rise and fall delays at this corner. The two short
* pulses come from the series sources, which the control script shapes during the run.
VRST_SRC rst_base 0 PWL(0 0 {0.2*T} 0 {0.2*T+fine_step} {vdd} {0.3*T} {vdd} {0.3*T+fine_step} 0
+ {0.5*T} 0 {0.5*T+fine_step} {vdd})
VPULSE_READ rst_read rst_base PWL(0 0 1 0)
VPULSE_WRITE rst_src rst_read PWL(0 0 1 0)
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2

.csparam period = {T}
.csparam supply = {vdd}
.csparam pulse_width = {pulse_width}
.csparam read_delay = {read_delay}
.csparam write_margin = {write_margin}
.csparam settle = {settle}
.csparam comb_step = {comb_step}
.csparam comb_reach = {comb_reach}
.csparam fine_step = {fine_step}
.csparam calibration_step = {calibration_step}
.csparam edge_reach = {edge_reach}

.control
set num_threads=1
save v(rst_src) v(RST_N) v(Q0) v(xdut.sae) v(xdut.ck9) v(xdut.wep)

let half = supply / 2
let t_stop = 6 * period
let errors = 0

* trigger combs
* A PWL source asks for a breakpoint at its next corner only once the solver has reached the
* previous one, and asks no more once it has passed its last corner, even after an alter. So a
* source that is altered at a pause must still have a corner ahead of the pause, and the new
* corners only start to count from there. Short corner spacings keep the steps short while the
* reset buffer passes an edge on, so that the pin's crossings are placed and measured to about a
* picosecond: every calibration_step on the start-up reset's edges, which calibrate the buffer,
* and every fine_step around each pulse edge. Each breakpoint costs about four time points, so
* the combs are kept short.
let plan_at = 2.5 * period
let keep_alive = plan_at + 2e-9
let fine_span = 0.3e-9
let fine = floor(fine_span / calibration_step) + 1
let index = vector(2 * (2 * fine + 1))
let corner = floor(index / 2)
let odd = index - 2 * corner
let first = corner lt fine
let second = (corner ge fine) * (corner lt 2 * fine)
let times = first * (0.2 * period + corner * calibration_step)
let times = times + second * (0.3 * period + (corner - fine) * calibration_step)
let times = times + (corner ge 2 * fine) * keep_alive
let comb = (1 - odd) * times
alter @vpulse_read[pwl] = comb
let index = vector(4)
let odd = index - 2 * floor(index / 2)
let comb = (1 - odd) * (index ge 2) * keep_alive
alter @vpulse_write[pwl] = comb

* run to the idle half of the read at the second edge
stop when time > $&plan_at
tran 50p $&t_stop 0 1n
delete all
let now = time[length(time) - 1]
if now >= keep_alive - comb_step
  echo "plan pause: at $&now, past the corner that keeps the combs alive"
  let errors = errors + 1
end

* reset buffer delays, from the start-up reset
let source_rise = 0
let source_fall = 0
let pin_rise = 0
let pin_fall = 0
let calibration_end = 0.45 * period
meas tran source_rise when v(rst_src)=$&half rise=1 to=$&calibration_end
meas tran source_fall when v(rst_src)=$&half fall=1 to=$&calibration_end
meas tran pin_rise when v(RST_N)=$&half rise=1 to=$&calibration_end
meas tran pin_fall when v(RST_N)=$&half fall=1 to=$&calibration_end
let rise_delay = pin_rise - source_rise
let fall_delay = pin_fall - source_fall
let source_width = pulse_width + fall_delay - rise_delay

* Each pulse edge gets fine corners where the pin is expected to cross half supply, not all the
* way from the source's edge.
let window = 2 * floor(edge_reach / fine_step) + 1
let fall_lead = fall_delay - floor(edge_reach / fine_step) * fine_step
let rise_lead = rise_delay - floor(edge_reach / fine_step) * fine_step
if (fall_lead < 2 * fine_step) | (rise_lead < 2 * fine_step)
  echo "pulse edges: buffer delays $&fall_delay and $&rise_delay leave no room for the windows"
  let errors = errors + 1
end

* Pulse in the write, from CK9 crossing half supply. It falls write_margin after the point where
* WEP rose in the first write, so that the write driver is already on at every corner.
let ck_first = 0
let wep_first = 0
let from = period
meas tran ck_first when v(xdut.ck9)=$&half rise=1 from=$&from
meas tran wep_first when v(xdut.wep)=$&half rise=1 from=$&from
let write_delay = wep_first - ck_first + write_margin
if wep_first <= ck_first
  echo "write pulse: no WEP after CK9 in the first write"
  let errors = errors + 1
end

* Each pause gets a comb around the crossing of the earlier access of the same kind, one or three
* periods before. That crossing can differ from the one paused at by up to about 0.1 ns (the sf
* read at the second edge has SAE about 70 ps later than the read at the third), hence the reach.
let sae_second = 0
let from = 2 * period
meas tran sae_second when v(xdut.sae)=$&half rise=1 from=$&from
let reach = floor(comb_reach / comb_step)
let index = vector(2 * (2 * reach + 1))
let corner = floor(index / 2)
let odd = index - 2 * corner
let read_comb = sae_second + period - reach * comb_step
let comb = (1 - odd) * (read_comb + corner * comb_step)
alter @vpulse_read[pwl] = comb
let write_comb = ck_first + 3 * period - reach * comb_step
let comb = (1 - odd) * (write_comb + corner * comb_step)
alter @vpulse_write[pwl] = comb
let comb_end = 2 * reach * comb_step

* run to SAE of the read at the third edge
let after = 3 * period
stop when time > $&after when v(xdut.sae) > $&half
resume
delete all
let now = time[length(time) - 1]

* pulse in the read, from SAE crossing half supply
let sae_read = 0
meas tran sae_read when v(xdut.sae)=$&half rise=1 from=$&after
let fall_start = sae_read + read_delay - fall_delay - fine_step / 2
let ahead = read_comb + comb_step * (floor((now - read_comb) / comb_step) + 1)
if now < read_comb
  let ahead = read_comb
end
if (ahead > read_comb + comb_end) | (ahead >= fall_start)
  echo "read pulse: no comb corner between the pause at $&now and the pulse"
  let errors = errors + 1
end
let index = vector(2 * (4 + 2 * window))
let corner = floor(index / 2)
let odd = index - 2 * corner
let rise_start = fall_start + source_width
let times = (corner eq 1) * (fall_start + fine_step)
let times = times + (corner ge 2) * (corner lt 2 + window) * (fall_start + fall_lead + (corner - 2) * fine_step)
let times = times + (corner eq 2 + window) * rise_start + (corner eq 3 + window) * (rise_start + fine_step)
let times = times + (corner ge 4 + window) * (rise_start + rise_lead + (corner - 4 - window) * fine_step)
let times = times + (corner eq 0) * fall_start
let levels = -supply * (corner ge 1) * (corner le 2 + window)
let shape = (1 - odd) * times + odd * levels
alter @vpulse_read[pwl] = shape

* run to CK9 of the write at the fourth edge
let after = 4 * period
stop when time > $&after when v(xdut.ck9) > $&half
resume
delete all
let now = time[length(time) - 1]

* pulse in the write
let ck_write = 0
meas tran ck_write when v(xdut.ck9)=$&half rise=1 from=$&after
let fall_start = ck_write + write_delay - fall_delay - fine_step / 2
let ahead = write_comb + comb_step * (floor((now - write_comb) / comb_step) + 1)
if now < write_comb
  let ahead = write_comb
end
if (ahead > write_comb + comb_end) | (ahead >= fall_start)
  echo "write pulse: no comb corner between the pause at $&now and the pulse"
  let errors = errors + 1
end
let index = vector(2 * (4 + 2 * window))
let corner = floor(index / 2)
let odd = index - 2 * corner
let rise_start = fall_start + source_width
let times = (corner eq 1) * (fall_start + fine_step)
let times = times + (corner ge 2) * (corner lt 2 + window) * (fall_start + fall_lead + (corner - 2) * fine_step)
let times = times + (corner eq 2 + window) * rise_start + (corner eq 3 + window) * (rise_start + fine_step)
let times = times + (corner ge 4 + window) * (rise_start + rise_lead + (corner - 4 - window) * fine_step)
let times = times + (corner eq 0) * fall_start
let levels = -supply * (corner ge 1) * (corner le 2 + window)
let shape = (1 - odd) * times + odd * levels
alter @vpulse_write[pwl] = shape

resume
rusage all
let last = time[length(time) - 1]
if last < t_stop - 1e-12
  echo "run ended at $&last before $&t_stop"
  let errors = errors + 1
end

* pulses as placed at the pin
let read_pulse_fall = 0
let read_pulse_rise = 0
let write_pulse_fall = 0
let write_pulse_rise = 0
let from = 3 * period
meas tran read_pulse_fall when v(RST_N)=$&half fall=1 from=$&from
meas tran read_pulse_rise when v(RST_N)=$&half rise=1 from=$&from
let from = 4 * period
meas tran write_pulse_fall when v(RST_N)=$&half fall=1 from=$&from
meas tran write_pulse_rise when v(RST_N)=$&half rise=1 from=$&from
let read_pulse_delay_ns = (read_pulse_fall - sae_read) * 1e9
let read_pulse_width_ns = (read_pulse_rise - read_pulse_fall) * 1e9
let write_pulse_delay_ns = (write_pulse_fall - ck_write) * 1e9
let write_pulse_width_ns = (write_pulse_rise - write_pulse_fall) * 1e9

* A pulse more than 10 ps off its place counts as an error, because the case would then test
* another moment of the access.
let placement = abs(read_pulse_delay_ns - read_delay * 1e9) + abs(read_pulse_width_ns - pulse_width * 1e9)
if placement > 0.01
  let errors = errors + 1
end
let placement = abs(write_pulse_delay_ns - write_delay * 1e9) + abs(write_pulse_width_ns - pulse_width * 1e9)
if placement > 0.01
  let errors = errors + 1
end

* read at the second edge: Q0 is 1 up to the next edge
let q_read_v = 0
let at = 3 * period
meas tran q_read_v find v(Q0) at=$&at
if q_read_v < 0.9 * supply
  let errors = errors + 1
end

* Q0 is judged from settle after each pulse ends at the pin, because the reset reaches the
* output latch through the control block's buffer.

* read with reset: Q0 is 0 from the end of the pulse to the next edge, and SAE stays low
let q_read_reset_v = 10
let sae_read_reset_v = 10
let from = read_pulse_rise + settle
let to = 4 * period
meas tran q_read_reset_v max v(Q0) from=$&from to=$&to
meas tran sae_read_reset_v max v(xdut.sae) from=$&from to=$&to
if q_read_reset_v > 0.1 * supply
  let errors = errors + 1
end
if sae_read_reset_v > 0.1 * supply
  let errors = errors + 1
end

* Write with reset: Q0 is 0 from the end of the pulse to the next edge, and SAE never rises.
* A late SAE here can read bitlines that the write left both low and keep Q0 at 0 by chance, so
* SAE is judged as well as Q0.
let q_write_reset_v = 10
let sae_write_reset_v = 10
let from = write_pulse_rise + settle
let to = 5 * period
meas tran q_write_reset_v max v(Q0) from=$&from to=$&to
meas tran sae_write_reset_v max v(xdut.sae) from=$&write_pulse_fall to=$&to
if q_write_reset_v > 0.1 * supply
  let errors = errors + 1
end
if sae_write_reset_v > 0.1 * supply
  let errors = errors + 1
end

* Read after the cut write. A word that is being written when RST_N falls is undefined
* afterwards, so its value is printed and not judged. The read itself must work after the
* reset: SAE fires and Q0 ends at a logic level.
let sae_last_read_v = 0
let q_last_read_v = 0.5 * supply
let from = 5 * period
let to = 6 * period
meas tran sae_last_read_v max v(xdut.sae) from=$&from to=$&to
meas tran q_last_read_v find v(Q0) at=$&to
if sae_last_read_v < 0.9 * supply
  let errors = errors + 1
end
if (q_last_read_v > 0.1 * supply) & (q_last_read_v < 0.9 * supply)
  let errors = errors + 1
end
let cut_word_bit = 0
if q_last_read_v > half
  let cut_word_bit = 1
end

echo "reset_errors = $&errors"
echo "read_pulse_delay_ns = $&read_pulse_delay_ns"
echo "read_pulse_width_ns = $&read_pulse_width_ns"
echo "write_pulse_delay_ns = $&write_pulse_delay_ns"
echo "write_pulse_width_ns = $&write_pulse_width_ns"
echo "sae_read_reset_v = $&sae_read_reset_v"
echo "sae_write_reset_v = $&sae_write_reset_v"
echo "cut_word_bit = $&cut_word_bit"
.endc

.end
