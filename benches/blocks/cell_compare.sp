* 0.7 pC on Q of the product cell and of the published 18-transistor cell

* corner: change the .lib section, .temp and the supply, period, CK width and WEP wait together
* (tt 27 1.8 20n 1.7n 0.6n, ss -40 1.4 100n 5.9n 1.7n, the macro's write pulse and WEP wait)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 period=20n width=1.7n wait=0.6n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include tests/cases/cell18t.sp

.param bit=1 tstrike=1u amp=0
.param edge=50p t1=5n t2={t1+width+4n}

VDD VDD 0 {supply}
VSS VSS 0 0

* stimulus: write the complement, then the bit; the write drivers wait for the sections as in the macro
VPRE PRE_IN 0 PWL(0 0 {t1} 0 {t1+edge} {supply} {t1+width+0.5n} {supply} {t1+width+0.5n+edge} 0
+ {t2} 0 {t2+edge} {supply} {t2+width+0.5n} {supply} {t2+width+0.5n+edge} 0)
VCK CK_IN 0 PWL(0 0 {t1+0.2n} 0 {t1+0.2n+edge} {supply} {t1+0.2n+width} {supply} {t1+0.2n+width+edge} 0
+ {t2+0.2n} 0 {t2+0.2n+edge} {supply} {t2+0.2n+width} {supply} {t2+0.2n+width+edge} 0)
VCKB CKB_IN 0 PWL(0 {supply} {t1+0.2n} {supply} {t1+0.2n+edge} 0 {t1+0.2n+width} 0 {t1+0.2n+width+edge} {supply}
+ {t2+0.2n} {supply} {t2+0.2n+edge} 0 {t2+0.2n+width} 0 {t2+0.2n+width+edge} {supply})
VWEP WEP_IN 0 PWL(0 0 {t1+0.2n+wait} 0 {t1+0.2n+wait+edge} {supply} {t1+0.2n+width} {supply} {t1+0.2n+width+edge} 0
+ {t2+0.2n+wait} 0 {t2+0.2n+wait+edge} {supply} {t2+0.2n+width} {supply} {t2+0.2n+width+edge} 0)
VDIN DIN_IN 0 PWL(0 {supply*(1-bit)} {t2-1n} {supply*(1-bit)} {t2-1n+edge} {supply*bit})

* product cell with its own drivers and bitlines
XBPRE_NEW PRE_IN VSS VSS VDD VDD PRE_NEW sky130_fd_sc_hd__buf_2
XBCK_NEW CK_IN VSS VSS VDD VDD CK_NEW sky130_fd_sc_hd__buf_16
XBCKB_NEW CKB_IN VSS VSS VDD VDD CKB_NEW sky130_fd_sc_hd__buf_8
XBWEP_NEW WEP_IN VSS VSS VDD VDD WEP_NEW sky130_fd_sc_hd__buf_2
XBDIN_NEW DIN_IN VSS VSS VDD VDD DIN_NEW sky130_fd_sc_hd__buf_2
CCK_NEW CK_NEW 0 92f
CCKB_NEW CKB_NEW 0 26f
CBL_NEW BL_NEW 0 22f
CBLB_NEW BLB_NEW 0 22f
XPRE_NEW BL_NEW BLB_NEW PRE_NEW VDD precharge
XWD_NEW BL_NEW BLB_NEW DIN_NEW WEP_NEW VDD VSS write_driver
XNEW BL_NEW BLB_NEW CK_NEW CKB_NEW VDD VSS bitcell

* published cell, same drivers and loads
XBPRE_OLD PRE_IN VSS VSS VDD VDD PRE_OLD sky130_fd_sc_hd__buf_2
XBCK_OLD CK_IN VSS VSS VDD VDD CK_OLD sky130_fd_sc_hd__buf_16
XBCKB_OLD CKB_IN VSS VSS VDD VDD CKB_OLD sky130_fd_sc_hd__buf_8
XBWEP_OLD WEP_IN VSS VSS VDD VDD WEP_OLD sky130_fd_sc_hd__buf_2
XBDIN_OLD DIN_IN VSS VSS VDD VDD DIN_OLD sky130_fd_sc_hd__buf_2
CCK_OLD CK_OLD 0 92f
CCKB_OLD CKB_OLD 0 26f
CBL_OLD BL_OLD 0 22f
CBLB_OLD BLB_OLD 0 22f
XPRE_OLD BL_OLD BLB_OLD PRE_OLD VDD precharge
XWD_OLD BL_OLD BLB_OLD DIN_OLD WEP_OLD VDD VSS write_driver
XOLD BL_OLD BLB_OLD CK_OLD CKB_OLD VDD VSS cell18t

* strike on Q, positive amplitude is outgoing
IQNEW XNEW.Q 0 EXP(0 {amp} {tstrike} 45p {tstrike} 145p)
IQOLD XOLD.Q 0 EXP(0 {amp} {tstrike} 45p {tstrike} 145p)

* a PWL corner puts a time point on the strike's start, which the EXP sources do not
VMARK MARK 0 PWL(0 0 {tstrike} 0 {tstrike+10p} 1)
RMARK MARK 0 1meg

.save v(CK_NEW) v(XNEW.Q) v(XNEW.QB) v(XNEW.QP) v(XNEW.QPB) v(XNEW.QN) v(XNEW.QNB)
+ v(XOLD.Q) v(XOLD.QB) v(XOLD.QP) v(XOLD.QPB) v(XOLD.QN) v(XOLD.QNB)
+ @m.xnew.xp6.msky130_fd_pr__pfet_01v8[vgs] @m.xnew.xp6.msky130_fd_pr__pfet_01v8[vth]
+ @m.xnew.xn2.msky130_fd_pr__nfet_01v8[vgs] @m.xnew.xn2.msky130_fd_pr__nfet_01v8[vth]
+ @m.xnew.xp2.msky130_fd_pr__pfet_01v8[vgs] @m.xnew.xp2.msky130_fd_pr__pfet_01v8[vth]
+ @m.xnew.xn6.msky130_fd_pr__nfet_01v8[vgs] @m.xnew.xn6.msky130_fd_pr__nfet_01v8[vth]
+ @m.xold.xp6.msky130_fd_pr__pfet_01v8[vgs] @m.xold.xp6.msky130_fd_pr__pfet_01v8[vth]
+ @m.xold.xn2.msky130_fd_pr__nfet_01v8[vgs] @m.xold.xn2.msky130_fd_pr__nfet_01v8[vth]
+ @m.xold.xp2.msky130_fd_pr__pfet_01v8[vgs] @m.xold.xp2.msky130_fd_pr__pfet_01v8[vth]
+ @m.xold.xn6.msky130_fd_pr__nfet_01v8[vgs] @m.xold.xn6.msky130_fd_pr__nfet_01v8[vth]
.csparam vdd={supply}
.csparam per={period}
.csparam t_first={t2+width+3n}

.control
set num_threads=1

let tck = 0

* CK edge of the second write, no strike
alterparam amp = 0
reset
tran 5p $&t_first
meas tran tck_low when v(ck_new)=vdd/10 fall=2
let const.tck = tck_low
destroy all

* a failed measure leaves tck at zero and would strike before either write
if tck = 0
  echo Error: no second CK fall in the strike-free pass
  quit
end

foreach b 1 0
  foreach when soon period
    alterparam bit = $b
    let amp = -7m
    if $b = 1
      let amp = 7m
    end
    alterparam amp = $&amp
    let ts = tck + per
    strcmp s $when soon
    if $s = 0
      let ts = tck + 100p
    end
    alterparam tstrike = $&ts
    reset
    let tend = ts + 6n
    tran 5p $&tend 0 20p
    let tpre = ts - 10p
    let n = length(time) - 1

    foreach cell new old
*     section levels and the overdrive of the state-redundant pair that is on
      let q_end = v(x{$cell}.q)[n]
      let flipped = abs(q_end/vdd - $b) gt 0.5
      if $b = 1
        meas tran p_low find v(x{$cell}.qp) at=$&tpre
        meas tran n_high find v(x{$cell}.qnb) at=$&tpre
        meas tran vgs_p find @m.x{$cell}.xp6.msky130_fd_pr__pfet_01v8[vgs] at=$&tpre
        meas tran vth_p find @m.x{$cell}.xp6.msky130_fd_pr__pfet_01v8[vth] at=$&tpre
        meas tran vgs_n find @m.x{$cell}.xn2.msky130_fd_pr__nfet_01v8[vgs] at=$&tpre
        meas tran vth_n find @m.x{$cell}.xn2.msky130_fd_pr__nfet_01v8[vth] at=$&tpre
      else
        meas tran p_low find v(x{$cell}.qpb) at=$&tpre
        meas tran n_high find v(x{$cell}.qn) at=$&tpre
        meas tran vgs_p find @m.x{$cell}.xp2.msky130_fd_pr__pfet_01v8[vgs] at=$&tpre
        meas tran vth_p find @m.x{$cell}.xp2.msky130_fd_pr__pfet_01v8[vth] at=$&tpre
        meas tran vgs_n find @m.x{$cell}.xn6.msky130_fd_pr__nfet_01v8[vgs] at=$&tpre
        meas tran vth_n find @m.x{$cell}.xn6.msky130_fd_pr__nfet_01v8[vth] at=$&tpre
      end
      let od_p = abs(vgs_p) - abs(vth_p)
      let od_n = vgs_n - vth_n
      echo cell $cell bit $b strike $when flipped $&flipped p_low $&p_low n_high $&n_high overdrive_p $&od_p overdrive_n $&od_n
    end
    destroy all
  end
end
.endc

.end
