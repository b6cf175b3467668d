* one bit cell with its own drivers, a scaled strike on one storage node

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include benches/strike.sp

VDD VDD 0 {supply}
VSS VSS 0 0

* write the complement, write the bit, then read it nread periods after the write
.param edge=50p
.param t1={slot} t2={2*slot} t3={2*slot+nread*period}
VPRE PRE_IN 0 PWL(0 0 {t1} 0 {t1+edge} {supply} {t1+width+0.5n} {supply} {t1+width+0.5n+edge} 0
+ {t2} 0 {t2+edge} {supply} {t2+width+0.5n} {supply} {t2+width+0.5n+edge} 0
+ {t3} 0 {t3+edge} {supply} {t3+width+0.5n} {supply} {t3+width+0.5n+edge} 0)
VCK CK_IN 0 PWL(0 0 {t1+0.2n} 0 {t1+0.2n+edge} {supply} {t1+0.2n+width} {supply} {t1+0.2n+width+edge} 0
+ {t2+0.2n} 0 {t2+0.2n+edge} {supply} {t2+0.2n+width} {supply} {t2+0.2n+width+edge} 0
+ {t3+0.2n} 0 {t3+0.2n+edge} {supply} {t3+0.2n+width} {supply} {t3+0.2n+width+edge} 0)
VCKB CKB_IN 0 PWL(0 {supply} {t1+0.2n} {supply} {t1+0.2n+edge} 0 {t1+0.2n+width} 0 {t1+0.2n+width+edge} {supply}
+ {t2+0.2n} {supply} {t2+0.2n+edge} 0 {t2+0.2n+width} 0 {t2+0.2n+width+edge} {supply}
+ {t3+0.2n} {supply} {t3+0.2n+edge} 0 {t3+0.2n+width} 0 {t3+0.2n+width+edge} {supply})
* WEP waits for the sections to reach their access levels, as the timing block's replica makes it
VWEP WEP_IN 0 PWL(0 0 {t1+0.2n+wait} 0 {t1+0.2n+wait+edge} {supply} {t1+0.2n+width} {supply} {t1+0.2n+width+edge} 0
+ {t2+0.2n+wait} 0 {t2+0.2n+wait+edge} {supply} {t2+0.2n+width} {supply} {t2+0.2n+width+edge} 0)
VDIN DIN_IN 0 PWL(0 {supply*(1-bit)} {t2-1n} {supply*(1-bit)} {t2-1n+edge} {supply*bit})

* kit drivers, CK and CKB sized like a row driver
XBPRE PRE_IN VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2
XBCK CK_IN VSS VSS VDD VDD CK sky130_fd_sc_hd__buf_16
XBCKB CKB_IN VSS VSS VDD VDD CKB sky130_fd_sc_hd__buf_8
XBWEP WEP_IN VSS VSS VDD VDD WEP sky130_fd_sc_hd__buf_2
XBDIN DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_2

* the other 15 cells of the row and column, and wire
CCK CK 0 92f
CCKB CKB 0 26f
CBL BL 0 22f
CBLB BLB 0 22f

XPRE BL BLB PRE_N VDD precharge
XWD BL BLB DIN WEP VDD VSS write_driver
XCELL BL BLB CK CKB VDD VSS bitcell

* Strikes: the trigger step's height scales the 0.70 pC strike, and its sign is the direction
* (positive is outgoing). The PULSE puts a solver breakpoint on the onset.
VTQ TQ 0 PULSE(0 {s_q*scale} {tstrike} 1p 1p 1 2)
VTQB TQB 0 PULSE(0 {s_qb*scale} {tstrike} 1p 1p 1 2)
VTQ2 TQ2 0 PULSE(0 {s_q2*scale} {tstrike} 1p 1p 1 2)
VTQB2 TQB2 0 PULSE(0 {s_qb2*scale} {tstrike} 1p 1p 1 2)
VTQP TQP 0 PULSE(0 {s_qp*scale} {tstrike} 1p 1p 1 2)
VTQPB TQPB 0 PULSE(0 {s_qpb*scale} {tstrike} 1p 1p 1 2)
VTQN TQN 0 PULSE(0 {s_qn*scale} {tstrike} 1p 1p 1 2)
VTQNB TQNB 0 PULSE(0 {s_qnb*scale} {tstrike} 1p 1p 1 2)
XSQ XCELL.Q TQ strike_out
XSQB XCELL.QB TQB strike_out
XSQ2 XCELL.Q2 TQ2 strike_out
XSQB2 XCELL.QB2 TQB2 strike_out
XSQP XCELL.QP TQP strike_out
XSQPB XCELL.QPB TQPB strike_out
XSQN XCELL.QN TQN strike_out
XSQNB XCELL.QNB TQNB strike_out

.save v(CK) v(XCELL.Q) v(XCELL.QB) v(XCELL.Q2) v(XCELL.QB2)
+ v(XCELL.QP) v(XCELL.QPB) v(XCELL.QN) v(XCELL.QNB)

.csparam vdd={supply}
.csparam per={period}
.csparam state={bit}
.csparam t_read={t3+0.2n}
.csparam t_strike={tstrike}
.csparam t_end={t3+0.2n+width+3n}
