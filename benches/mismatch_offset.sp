* Offset search on column 0's own sense amplifier after the pattern, and the benches' control section

* The search drives the amplifier's inputs (BL0 and BLB0) and SAE through 10 S conductances from
* ideal sources. Each conductance is scaled by a gate that is exactly 0 until offset_start, so
* the bitlines and SAE see nothing of it during the pattern. Once the gate is up, the sources
* outdrive the precharge devices and the timing block's SAE driver by a factor of a thousand or
* more. One input is held at VDD and the other is lowered, as in a read.
.param offset_start = {pattern_end}
.param drive = 10
Voffset_gate offset_gate 0 PWL(0 0 {offset_start} 0 {offset_start + 100p} 1)
Bdrive_bl 0 xdut.BL0 I = {drive} * v(offset_gate) * (v(offset_bl) - v(xdut.BL0))
Bdrive_blb 0 xdut.BLB0 I = {drive} * v(offset_gate) * (v(offset_blb) - v(xdut.BLB0))
Bdrive_sae 0 xdut.SAE I = {drive} * v(offset_gate) * (v(offset_sae) - v(xdut.SAE))

* Sixteen SAE pulses, high for 3 ns (the slice's read SAE at ss, 1.4 V), every offset_period
* from 2 ns. The amplifier's reset takes about 2 ns at ss, -40 C and 1.4 V, so SAE stays low
* for 5.8 ns between pulses. Pulses 0 to 7 search the split for a one (BLB lowered), pulses 8
* to 15 the split for a zero (BL lowered).
.param offset_period = 9n
.param offset_rise = {offset_start + 2n}
Voffset_sae offset_sae 0 PULSE(0 {vdd} {offset_rise} 100p 100p 3n {offset_period} 16)
.csparam offset_done = {offset_rise + 15 * offset_period + 4.2n}
.csparam offset_range = 0.512

* Step control. The slice's 5 ns step limit left the offsets up to 8 mV off on sample 1. A
* 3 GHz sine on a spare capacitor during the first 1.5 ns of each pulse, where the latch
* integrates its input and starts to regenerate, holds the solver to about 30 ps steps there
* and nowhere else. It moved the offsets by less than 2 mV against a 10 GHz sine, which was
* within 0.5 mV of 20 ps steps throughout.
Voffset_pace_window offset_pace_window 0 PULSE(0 1 {offset_rise} 100p 100p 1.5n {offset_period} 16)
Boffset_pace offset_pace 0 V = v(offset_pace_window) * (2 + sin(1.885e10 * time))
Coffset_pace offset_pace 0 1p

* Decision, +1 for a one and -1 for a zero, and the two that the searches act on. An amplifier
* that has not resolved by the end of the SAE pulse leaves OUT and OUTB both high, which leaves
* the output latch at its old value, so each search counts it as a wrong decision and asks for
* a larger split. Near its threshold the latch regenerates slowly at ss, -40 C and 1.4 V, where
* the supply is little more than the two thresholds, and a search that let an undecided pulse
* keep its split stopped there.
Boffset_decision offset_decision 0 V = (v(xdut.xcol0.out) - v(xdut.xcol0.outb)) / {vdd}
Boffset_read_one offset_read_one 0 V = tanh(20 * (v(offset_decision) - 0.5))
Boffset_read_zero offset_read_zero 0 V = tanh(20 * (v(offset_decision) + 0.5))

* Each search pulse moves its split by the step times the decision. A master capacitor follows
* the new split while SAE is high and holds it as SAE falls, and the split follows the master
* while SAE is low, so the inputs never move while the amplifier decides. The steps change on
* SAE's rising edges and the inputs on its falling edges, which adds no solver breakpoints.
* Eight steps from 256 mV down to 2 mV cover offsets within 510 mV to 2 mV, because column 0's
* own amplifier reached 131 mV on six samples. An amplifier that never decides, or decides one
* way only, ends a search at the end of that range, which the post rejects.
Voffset_step_one offset_step_one 0 PWL(0 0
+ {offset_rise} 0 {offset_rise + 0.1n} 256m
+ {offset_rise + 1 * offset_period} 256m {offset_rise + 1 * offset_period + 0.1n} 128m
+ {offset_rise + 2 * offset_period} 128m {offset_rise + 2 * offset_period + 0.1n} 64m
+ {offset_rise + 3 * offset_period} 64m {offset_rise + 3 * offset_period + 0.1n} 32m
+ {offset_rise + 4 * offset_period} 32m {offset_rise + 4 * offset_period + 0.1n} 16m
+ {offset_rise + 5 * offset_period} 16m {offset_rise + 5 * offset_period + 0.1n} 8m
+ {offset_rise + 6 * offset_period} 8m {offset_rise + 6 * offset_period + 0.1n} 4m
+ {offset_rise + 7 * offset_period} 4m {offset_rise + 7 * offset_period + 0.1n} 2m
+ {offset_rise + 8 * offset_period} 2m {offset_rise + 8 * offset_period + 0.1n} 0)
Voffset_step_zero offset_step_zero 0 PWL(0 0
+ {offset_rise + 8 * offset_period} 0 {offset_rise + 8 * offset_period + 0.1n} 256m
+ {offset_rise + 9 * offset_period} 256m {offset_rise + 9 * offset_period + 0.1n} 128m
+ {offset_rise + 10 * offset_period} 128m {offset_rise + 10 * offset_period + 0.1n} 64m
+ {offset_rise + 11 * offset_period} 64m {offset_rise + 11 * offset_period + 0.1n} 32m
+ {offset_rise + 12 * offset_period} 32m {offset_rise + 12 * offset_period + 0.1n} 16m
+ {offset_rise + 13 * offset_period} 16m {offset_rise + 13 * offset_period + 0.1n} 8m
+ {offset_rise + 14 * offset_period} 8m {offset_rise + 14 * offset_period + 0.1n} 4m
+ {offset_rise + 15 * offset_period} 4m {offset_rise + 15 * offset_period + 0.1n} 2m
+ {offset_rise + 16 * offset_period} 2m {offset_rise + 16 * offset_period + 0.1n} 0)
Voffset_phase offset_phase 0 PWL(0 0 {offset_rise + 7 * offset_period + 3.1n} 0 {offset_rise + 7 * offset_period + 3.2n} 1)

* Searched splits, for a one (BL held) and for a zero (BLB held), each with its master. The
* switches are conductances of 20 mS on 1 pF (50 ps), the master's closed above 60% of SAE and
* the split's below 40%, so the two never conduct together. The resistors only give the nodes
* a DC path.
Coffset_master_one offset_master_one 0 1p
Roffset_master_one offset_master_one 0 1g
Boffset_master_one 0 offset_master_one I = 20m * max(0, min(1, 5 * v(offset_sae) / {vdd} - 3)) * (v(offset_split_one) - v(offset_step_one) * v(offset_read_one) - v(offset_master_one))
Coffset_one offset_split_one 0 1p
Roffset_one offset_split_one 0 1g
Boffset_one 0 offset_split_one I = 20m * max(0, min(1, 2 - 5 * v(offset_sae) / {vdd})) * (v(offset_master_one) - v(offset_split_one))
Coffset_master_zero offset_master_zero 0 1p
Roffset_master_zero offset_master_zero 0 1g
Boffset_master_zero 0 offset_master_zero I = 20m * max(0, min(1, 5 * v(offset_sae) / {vdd} - 3)) * (v(offset_split_zero) + v(offset_step_zero) * v(offset_read_zero) - v(offset_master_zero))
Coffset_zero offset_split_zero 0 1p
Roffset_zero offset_split_zero 0 1g
Boffset_zero 0 offset_split_zero I = 20m * max(0, min(1, 2 - 5 * v(offset_sae) / {vdd})) * (v(offset_master_zero) - v(offset_split_zero))

* inputs
Boffset_lower offset_lower 0 V = (1 - v(offset_phase)) * v(offset_split_one) + v(offset_phase) * v(offset_split_zero)
Boffset_bl offset_bl 0 V = {vdd} - v(offset_phase) * v(offset_lower)
Boffset_blb offset_blb 0 V = {vdd} - (1 - v(offset_phase)) * v(offset_lower)

.csparam t_stop = {offset_rise + 15 * offset_period + 5n}

.control
set num_threads=1
save v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0_q) v(xdut.xcol0.xcell0_qb) v(xdut.xcol0.xcell15_q) v(xdut.xcol0.xcell15_qb) v(offset_decision) v(offset_split_one) v(offset_split_zero)
tran 100p $&t_stop 0 5n
rusage all
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(CLK) v(xdut.CK0) v(xdut.CK15) v(xdut.SAE) v(xdut.BL0) v(xdut.BLB0) v(xdut.xcol0.xcell0_q) v(xdut.xcol0.xcell0_qb) v(xdut.xcol0.xcell15_q) v(xdut.xcol0.xcell15_qb)

* Offset results. A failed measure keeps the old value, so each starts from a value that the
* post rejects.
set offset_done = $&offset_done
let offset_one = 9
let offset_zero = 9
meas tran offset_one find v(offset_split_one) at=$offset_done
meas tran offset_zero find v(offset_split_zero) at=$offset_done
echo "sense_amp_offset" > offset.dat
echo "search_range $&offset_range" >> offset.dat
echo "offset_one $&offset_one" >> offset.dat
echo "offset_zero $&offset_zero" >> offset.dat
.endc
