* bitline sense amplifier, clocked latch

.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS

* tail and input pair
XNTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNINP SIDEB BL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.30 ad=0.28 as=0.28 pd=4.28 ps=4.28 $ large pair for 12 mV offset sigma
XNINM SIDE BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.30 ad=0.28 as=0.28 pd=4.28 ps=4.28 $ large pair for 12 mV offset sigma

* cross-coupled latch
XNLB LATCHB LATCH SIDEB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.14 pd=2.28 ps=2.28
XNL LATCH LATCHB SIDE VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.14 pd=2.28 ps=2.28
XPLB LATCHB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XPL LATCH LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* reset while SAE is low
* A reset inside a read cuts SAE, and the output latch sets again from OUT and OUTB if the
* amplifier still holds its decision when RST_N returns, so the latch nodes (12 fF of drawn wire)
* must be back at VDD within about 0.3 ns of SAE falling.
XPROB LATCHB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ lets go of the decision inside a short reset
XPRO LATCH SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ lets go of the decision inside a short reset
XPRSB SIDEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 $ clears the last decision from the pair drains, 9 fF of drawn wire
XPRS SIDE SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 $ clears the last decision from the pair drains, 9 fF of drawn wire

* output buffers
* Equal first stages on both latch nodes, so the output latch's state-dependent load never
* reaches the decision. Loaded unevenly, the amplifier showed 17 mV of hysteresis at ss, 1.4 V.
* The first stages drive 8 fF of drawn wire, which minimum devices took 0.7 ns to swing at ss.
XPBUF1 LATCH_N LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ drawn wire on LATCH_N
XNBUF1 LATCH_N LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ drawn wire on LATCH_N
XPBUF2 OUT LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ drives the output latch
XNBUF2 OUT LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPBUFB1 LATCHB_N LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ drawn wire on LATCHB_N
XNBUFB1 LATCHB_N LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 $ drawn wire on LATCHB_N
XPBUFB2 OUTB LATCHB_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3402 as=0.3402 pd=3.06 ps=3.06 $ drives the output latch
XNBUFB2 OUTB LATCHB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84

.ends sense_amp
