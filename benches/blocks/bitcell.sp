* bit cell: write, read, hold and 0.7 pC strikes on every storage node

* corner: change the .lib section, .temp, supply and period together
* (tt 27 1.8 20n, ss -40 1.62 20n, ss -40 1.4 100n, ff 125 1.98 20n); width is the CK pulse and
* wait the WEP wait, both as the timing block makes them at that corner (doc/records.rst)
* a pulse of 3.45 ns or more needs slot=10n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 period=20n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp

.param bit=1 tstrike=1u
.param a_q=0 a_qb=0 a_q2=0 a_qb2=0 a_qp=0 a_qpb=0 a_qn=0 a_qnb=0

VDD VDD 0 {supply}
VSS VSS 0 0

* stimulus: write the complement, write the bit, read it, one slot each
.param slot=5n width=1.7n wait=0.6n edge=50p
.param t1={slot} t2={2*slot} t3={3*slot}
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

* strikes, positive amplitude is outgoing
IQ XCELL.Q 0 EXP(0 {a_q} {tstrike} 45p {tstrike} 145p)
IQB XCELL.QB 0 EXP(0 {a_qb} {tstrike} 45p {tstrike} 145p)
IQ2 XCELL.Q2 0 EXP(0 {a_q2} {tstrike} 45p {tstrike} 145p)
IQB2 XCELL.QB2 0 EXP(0 {a_qb2} {tstrike} 45p {tstrike} 145p)
IQP XCELL.QP 0 EXP(0 {a_qp} {tstrike} 45p {tstrike} 145p)
IQPB XCELL.QPB 0 EXP(0 {a_qpb} {tstrike} 45p {tstrike} 145p)
IQN XCELL.QN 0 EXP(0 {a_qn} {tstrike} 45p {tstrike} 145p)
IQNB XCELL.QNB 0 EXP(0 {a_qnb} {tstrike} 45p {tstrike} 145p)

* The EXP sources set no breakpoint at their start, so in a quiet hold the solver stepped over
* the onset. A PWL corner there puts a time point on it.
VMARK MARK 0 PWL(0 0 {tstrike} 0 {tstrike+10p} 1)
RMARK MARK 0 1meg

.save v(CK) v(CKB) v(BL) v(BLB) v(XCELL.Q) v(XCELL.QB) v(XCELL.Q2) v(XCELL.QB2)
+ v(XCELL.QP) v(XCELL.QPB) v(XCELL.QN) v(XCELL.QNB)

.csparam vdd={supply}
.csparam per={period}
.csparam t_read={t3}
.csparam t_first={4*slot}
.csparam din_margin={slot - 1n - (0.2n + width + edge)}

.control
set num_threads=1
let lost = 0
let unlanded = 0
let inverted = 0
let worst_recovery = 0
let tckw = 0
let tckr = 0

* DIN turns 1 ns before the second slot, which must come after the first write's CK pulse
if din_margin < 0.3e-9
  echo Error: DIN margin of $&din_margin s after the first CK pulse is under 0.3 ns
  quit
end

* write flip times and CK edges, no strike
foreach b 1 0
  let const.tckw = 0
  let const.tckr = 0
  alterparam bit = $b
  reset
  tran 5p $&t_first
  meas tran tck50 when v(ck)=vdd/2 rise=2
  meas tran tflip when v(xcell.q)=v(xcell.qb) cross=1 from=$&tck50
  let flip_ps = (tflip - tck50)*1e12
  meas tran tfall_write when v(ck)=vdd/10 fall=2
  meas tran tfall_read when v(ck)=vdd/10 fall=3
  meas tran tck_read when v(ck)=vdd/2 rise=3
  let tsplit = tck_read + 100p
  meas tran vbl find v(bl) at=$&tsplit
  meas tran vblb find v(blb) at=$&tsplit
  let split_mv = abs(vbl - vblb)*1000
  echo write $b flip_ps $&flip_ps read_split_100ps_mv $&split_mv
  let const.tckw = tfall_write
  let const.tckr = tfall_read
  destroy all

* A failed measure leaves an edge at zero, and every strike would then land before the writes.
  if tckw = 0 | tckr = 0
    echo Error: CK edges missing from the strike-free pass of bit $b
    quit
  end
end

* strike cases
foreach b 1 0
  foreach node q qb q2 qb2 qp qpb qn qnb
    foreach when write read period
      alterparam bit = $b
      alterparam a_q = 0
      alterparam a_qb = 0
      alterparam a_q2 = 0
      alterparam a_qb2 = 0
      alterparam a_qp = 0
      alterparam a_qpb = 0
      alterparam a_qn = 0
      alterparam a_qnb = 0

*     core nodes take the strike that drives them away from their level
      let level = -1
      strcmp s $node q
      if $s = 0
        let level = $b
      end
      strcmp s $node q2
      if $s = 0
        let level = $b
      end
      strcmp s $node qb
      if $s = 0
        let level = 1 - $b
      end
      strcmp s $node qb2
      if $s = 0
        let level = 1 - $b
      end
      let amp = 7m
      if level = 0
        let amp = -7m
      end
      strcmp s $node qp
      if $s = 0
        let amp = -7m
      end
      strcmp s $node qpb
      if $s = 0
        let amp = -7m
      end
      alterparam a_{$node} = $&amp

      let ts = tckr + per
      strcmp s $when write
      if $s = 0
        let ts = tckw + 100p
      end
      strcmp s $when read
      if $s = 0
        let ts = tckr + 100p
      end
      alterparam tstrike = $&ts
      reset
*     a write case runs on past the read, so that its end is never taken inside an access
      let tend = ts + 8n
      strcmp s $when write
      if $s = 0
        let tend = tckr + 8n
      end
      tran 5p $&tend 0 20p

      let v0 = v(xcell.{$node})
      let tpre = ts - 10p
      meas tran vstart find v(xcell.{$node}) at=$&tpre
      let tw = ts + 1n
      meas tran vmax max v(xcell.{$node}) from=$&ts to=$&tw
      meas tran vmin min v(xcell.{$node}) from=$&ts to=$&tw
      let landed = (vmax gt vdd + 0.3) | (vmin lt -0.3)

*     section nodes settle to their own hold level, core nodes to a rail
      let n = length(v0) - 1
      let ref = v0[n]
      if level >= 0
        let ref = vdd*level
      end
*     the read that follows a write-case strike is not part of its recovery
      let tlim = tend
      strcmp s $when write
      if $s = 0
        let tlim = t_read
      end
      let outside = (abs(v0 - ref) gt vdd/10) & (time lt tlim)
      let trec_ns = (vecmax(time*outside) - ts)*1e9
      if trec_ns < 0
        let trec_ns = 0
      end

      let q = v(xcell.q)
      let qb = v(xcell.qb)
      let q2 = v(xcell.q2)
      let qb2 = v(xcell.qb2)
      let qp = v(xcell.qp)
      let qnb = v(xcell.qnb)
      let high_q = vdd*$b
      let high_qb = vdd*(1 - $b)
      let kept = (abs(q[n] - high_q) lt vdd/2) & (abs(q2[n] - high_q) lt vdd/2) & (abs(qb[n] - high_qb) lt vdd/2) & (abs(qb2[n] - high_qb) lt vdd/2)
      let qp_end = qp[n]
      let qnb_end = qnb[n]

*     each section must end in the pattern of the stored bit, its nodes 50 mV apart or more
      let qpb = v(xcell.qpb)
      let qn = v(xcell.qn)
      let p_right = (qpb[n] - qp[n] gt 0.05)
      let n_right = (qnb[n] - qn[n] gt 0.05)
      if $b = 0
        let p_right = (qp[n] - qpb[n] gt 0.05)
        let n_right = (qn[n] - qnb[n] gt 0.05)
      end
      let sections_ok = p_right & n_right
      echo bit $b node $node after $when start $&vstart landed $&landed kept $&kept sections_ok $&sections_ok recovery_ns $&trec_ns end_qp $&qp_end end_qnb $&qnb_end
      let const.inverted = const.inverted + 1 - sections_ok

      let const.lost = const.lost + 1 - kept
      let const.unlanded = const.unlanded + 1 - landed
      if trec_ns > worst_recovery
        let const.worst_recovery = trec_ns
      end
      destroy all
    end
  end
end

echo bits_lost $&lost strikes_not_landed $&unlanded sections_inverted $&inverted worst_recovery_ns $&worst_recovery
.endc

.end
