batstore slice, low-voltage mode: column 0's own sense amplifier offset after a set last decision and idle time
.param T = 30n
.param mode_level = {vdd}

* last decision before every searched one (1 a one, -1 a zero) and the SAE low time between them
.param history_preset = 1
.param history_idle = 3n

.include $ROOT/benches/mismatch_body.sp

* Each slot holds a preset decision on a 300 mV split of the chosen value, then history_idle of
* SAE low, then one step of a successive-approximation search as in mismatch_offset.sp: seven
* slots for a one (BLB lowered), then seven for a zero (BL lowered). Seven steps cover 254 mV,
* so a figure within 4 mV of that is the end of the range, not an offset. The sources reach
* BL0, BLB0 and SAE through 10 S conductances that are exactly 0 during the pattern.
.param history_start = {pattern_end}
.param history_slot = {8.2n + history_idle}
.param drive = 10
.csparam history_stop = {history_start + 14 * history_slot + 1n}
.csparam history_one_at = {history_start + 7 * history_slot + 0.2n}
.csparam history_zero_at = {history_start + 14 * history_slot + 0.2n}
Vhistory_window history_window 0 PULSE(0 1 {history_start} 100p 100p 3.9n {history_slot} 14)
Vhistory_preset_sae history_preset_sae 0 PULSE(0 {vdd} {history_start + 0.5n} 100p 100p 3n {history_slot} 14)
Vhistory_test_sae history_test_sae 0 PULSE(0 {vdd} {history_start + 3.6n + history_idle} 100p 100p 3n {history_slot} 14)
Bhistory_decision history_decision 0 V = (v(xdut.xcol0.out) - v(xdut.xcol0.outb)) / {vdd}
Bhistory_read_one history_read_one 0 V = tanh(20 * (v(history_decision) - 0.5))
Bhistory_read_zero history_read_zero 0 V = tanh(20 * (v(history_decision) + 0.5))

* Steps and polarity change 0.3 ns into a slot, while the preset holds the inputs and the
* searched SAE is low.
Vhistory_step_one history_step_one 0 PWL(0 0
+ {history_start + 0 * history_slot + 0.3n} 0 {history_start + 0 * history_slot + 0.4n} 128m
+ {history_start + 1 * history_slot + 0.3n} 128m {history_start + 1 * history_slot + 0.4n} 64m
+ {history_start + 2 * history_slot + 0.3n} 64m {history_start + 2 * history_slot + 0.4n} 32m
+ {history_start + 3 * history_slot + 0.3n} 32m {history_start + 3 * history_slot + 0.4n} 16m
+ {history_start + 4 * history_slot + 0.3n} 16m {history_start + 4 * history_slot + 0.4n} 8m
+ {history_start + 5 * history_slot + 0.3n} 8m {history_start + 5 * history_slot + 0.4n} 4m
+ {history_start + 6 * history_slot + 0.3n} 4m {history_start + 6 * history_slot + 0.4n} 2m
+ {history_start + 7 * history_slot + 0.3n} 2m {history_start + 7 * history_slot + 0.4n} 0)
Vhistory_step_zero history_step_zero 0 PWL(0 0
+ {history_start + 7 * history_slot + 0.3n} 0 {history_start + 7 * history_slot + 0.4n} 128m
+ {history_start + 8 * history_slot + 0.3n} 128m {history_start + 8 * history_slot + 0.4n} 64m
+ {history_start + 9 * history_slot + 0.3n} 64m {history_start + 9 * history_slot + 0.4n} 32m
+ {history_start + 10 * history_slot + 0.3n} 32m {history_start + 10 * history_slot + 0.4n} 16m
+ {history_start + 11 * history_slot + 0.3n} 16m {history_start + 11 * history_slot + 0.4n} 8m
+ {history_start + 12 * history_slot + 0.3n} 8m {history_start + 12 * history_slot + 0.4n} 4m
+ {history_start + 13 * history_slot + 0.3n} 4m {history_start + 13 * history_slot + 0.4n} 2m
+ {history_start + 14 * history_slot + 0.3n} 2m {history_start + 14 * history_slot + 0.4n} 0)
Vhistory_phase history_phase 0 PWL(0 0 {history_start + 7 * history_slot + 0.3n} 0 {history_start + 7 * history_slot + 0.4n} 1)

* step control on the searched pulses, as in mismatch_offset.sp
Vhistory_pace_window history_pace_window 0 PULSE(0 1 {history_start + 3.6n + history_idle} 100p 100p 1.5n {history_slot} 14)
Bhistory_pace history_pace 0 V = v(history_pace_window) * (2 + sin(1.885e10 * time))
Chistory_pace history_pace 0 1p

* searched splits and their masters, as in mismatch_offset.sp, an undecided pulse counting as wrong
Chistory_master_one history_master_one 0 1p
Rhistory_master_one history_master_one 0 1g
Bhistory_master_one 0 history_master_one I = 20m * max(0, min(1, 5 * v(history_test_sae) / {vdd} - 3)) * (v(history_split_one) - v(history_step_one) * v(history_read_one) - v(history_master_one))
Chistory_split_one history_split_one 0 1p
Rhistory_split_one history_split_one 0 1g
Bhistory_split_one 0 history_split_one I = 20m * max(0, min(1, 2 - 5 * v(history_test_sae) / {vdd})) * (v(history_master_one) - v(history_split_one))
Chistory_master_zero history_master_zero 0 1p
Rhistory_master_zero history_master_zero 0 1g
Bhistory_master_zero 0 history_master_zero I = 20m * max(0, min(1, 5 * v(history_test_sae) / {vdd} - 3)) * (v(history_split_zero) + v(history_step_zero) * v(history_read_zero) - v(history_master_zero))
Chistory_split_zero history_split_zero 0 1p
Rhistory_split_zero history_split_zero 0 1g
Bhistory_split_zero 0 history_split_zero I = 20m * max(0, min(1, 2 - 5 * v(history_test_sae) / {vdd})) * (v(history_master_zero) - v(history_split_zero))

* inputs: the preset split while the window is up, the searched split otherwise
Bhistory_bl history_bl 0 V = {vdd} - v(history_window) * {0.15 * (1 - history_preset)} - (1 - v(history_window)) * v(history_phase) * v(history_split_zero)
Bhistory_blb history_blb 0 V = {vdd} - v(history_window) * {0.15 * (1 + history_preset)} - (1 - v(history_window)) * (1 - v(history_phase)) * v(history_split_one)
Bhistory_sae history_sae 0 V = v(history_preset_sae) + v(history_test_sae)
Vhistory_gate history_gate 0 PWL(0 0 {history_start - 0.5n} 0 {history_start - 0.4n} 1)
Bhistory_drive_bl 0 xdut.BL0 I = {drive} * v(history_gate) * (v(history_bl) - v(xdut.BL0))
Bhistory_drive_blb 0 xdut.BLB0 I = {drive} * v(history_gate) * (v(history_blb) - v(xdut.BLB0))
Bhistory_drive_sae 0 xdut.SAE I = {drive} * v(history_gate) * (v(history_sae) - v(xdut.SAE))

.control
set num_threads=1
set history_one_at = $&history_one_at
set history_zero_at = $&history_zero_at
save v(history_decision) v(history_split_one) v(history_split_zero) v(history_bl) v(history_blb) v(xdut.SAE)
tran 100p $&history_stop 0 5n
rusage all
let history_one = 9
let history_zero = 9
meas tran history_one find v(history_split_one) at=$history_one_at
meas tran history_zero find v(history_split_zero) at=$history_zero_at
let history_one_mv = 1000 * history_one
let history_zero_mv = 1000 * history_zero
echo "history_one_mv = $&history_one_mv"
echo "history_zero_mv = $&history_zero_mv"
.endc
.end
