* Offset probe: a second sense_amp with its own mismatch draw, searched by successive approximation
* (the body of probe.sp, the deck that mismatch_body.sp writes and runs after the pattern)

* The probe is an identical sense_amp on a supply of its own, its outputs loaded by the gate
* capacitance of an output latch. Its inputs come from ideal sources, so the offset that it
* reports includes the mismatch of every device of the amplifier (input pair, tail, latch,
* reset devices and output buffers) and any memory of its last decision, but no kickback onto
* real bitlines and not column 0's own draw. One input is held at VDD and the other is
* lowered, as in a read.
Vddp VDDP 0 {vdd}
xprobe PROBE_BL PROBE_BLB PROBE_SAE PROBE_OUT PROBE_OUTB VDDP VSS sense_amp
Cprobe_out PROBE_OUT VSS 2.5f
Cprobe_outb PROBE_OUTB VSS 2.5f
Vss VSS 0 0

* Start from the reset state. Without it the operating point fell back on gmin stepping for
* some draws.
.nodeset v(xprobe.LATCH)={vdd} v(xprobe.LATCHB)={vdd} v(xprobe.SIDE)={vdd} v(xprobe.SIDEB)={vdd} v(PROBE_OUT)={vdd} v(PROBE_OUTB)={vdd}

* sixteen SAE pulses, high for 3 ns (the slice's read SAE at ss, 1.4 V), every 4.5 ns from 2 ns
*   pulse    0          1 to 7          8          9 to 15
*   lowered  BLB        BLB             BL         BL
*   split    300 mV     search (one)    300 mV     search (zero)
Vprobe_sae PROBE_SAE 0 PULSE(0 {vdd} 2n 100p 100p 3n 4.5n 16)
.csparam probe_check_one_at = 5.05n
.csparam probe_check_zero_at = 41.05n
.csparam probe_done = 74n
.csparam probe_stop = 75n
.csparam probe_range = 0.256

* decision, +1 for a one and -1 for a zero
Bprobe_decision probe_decision 0 V = (v(PROBE_OUT) - v(PROBE_OUTB)) / {vdd}

* Each search pulse moves its split by the step times the decision. A master capacitor follows
* the new split while SAE is high and holds it as SAE falls, and the split follows the master
* while SAE is low, so the inputs never move while the amplifier decides. A decision that has
* not resolved when SAE falls moves the split less. The steps change on SAE's rising edges and
* the inputs on its falling edges, which keeps the probe off new solver breakpoints. Seven
* steps from 128 mV down to 2 mV cover offsets within 256 mV to 2 mV.
Vprobe_step_one probe_step_one 0 PWL(0 0
+ 6.5n 0 6.6n 128m
+ 11n 128m 11.1n 64m
+ 15.5n 64m 15.6n 32m
+ 20n 32m 20.1n 16m
+ 24.5n 16m 24.6n 8m
+ 29n 8m 29.1n 4m
+ 33.5n 4m 33.6n 2m
+ 38n 2m 38.1n 0)
Vprobe_step_zero probe_step_zero 0 PWL(0 0
+ 42.5n 0 42.6n 128m
+ 47n 128m 47.1n 64m
+ 51.5n 64m 51.6n 32m
+ 56n 32m 56.1n 16m
+ 60.5n 16m 60.6n 8m
+ 65n 8m 65.1n 4m
+ 69.5n 4m 69.6n 2m)
Vprobe_phase probe_phase 0 PWL(0 0 36.6n 0 36.7n 1)
Vprobe_check probe_check 0 PWL(0 0.3 5.1n 0.3 5.2n 0 36.6n 0 36.7n 0.3 41.1n 0.3 41.2n 0)

* Searched splits, for a one (BL held) and for a zero (BLB held), each with its master. The
* switches are conductances of 20 mS on 1 pF (50 ps), the master's closed above 60% of SAE and
* the split's below 40%, so the two never conduct together. The resistors only give the nodes
* a DC path.
Cprobe_master_one probe_master_one 0 1p
Rprobe_master_one probe_master_one 0 1g
Bprobe_master_one 0 probe_master_one I = 20m * max(0, min(1, 5 * v(PROBE_SAE) / {vdd} - 3)) * (v(probe_one) - v(probe_step_one) * v(probe_decision) - v(probe_master_one))
Cprobe_one probe_one 0 1p
Rprobe_one probe_one 0 1g
Bprobe_one 0 probe_one I = 20m * max(0, min(1, 2 - 5 * v(PROBE_SAE) / {vdd})) * (v(probe_master_one) - v(probe_one))
Cprobe_master_zero probe_master_zero 0 1p
Rprobe_master_zero probe_master_zero 0 1g
Bprobe_master_zero 0 probe_master_zero I = 20m * max(0, min(1, 5 * v(PROBE_SAE) / {vdd} - 3)) * (v(probe_zero) + v(probe_step_zero) * v(probe_decision) - v(probe_master_zero))
Cprobe_zero probe_zero 0 1p
Rprobe_zero probe_zero 0 1g
Bprobe_zero 0 probe_zero I = 20m * max(0, min(1, 2 - 5 * v(PROBE_SAE) / {vdd})) * (v(probe_master_zero) - v(probe_zero))

* inputs
Bprobe_lower probe_lower 0 V = v(probe_check) + (1 - v(probe_phase)) * v(probe_one) + v(probe_phase) * v(probe_zero)
Bprobe_bl PROBE_BL 0 V = {vdd} - v(probe_phase) * v(probe_lower)
Bprobe_blb PROBE_BLB 0 V = {vdd} - (1 - v(probe_phase)) * v(probe_lower)
