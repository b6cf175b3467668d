* column: write and read back rows 0 and 15 at tt, 1.8 V

* corner: change the .lib section, .temp and supply together; idle holds the array in hold
* before the last two reads (one clock period at the crossings, 0 here)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 idle=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include cells/sense_amp.sp
.include cells/out_latch.sp
.include cells/column.sp

* SAE is placed after the CK rise where the split has passed about 120 mV
.param edge=50p tsae=55p

VDD VDD 0 {supply}
VSS VSS 0 0

* cycles every 5 ns: write 1 to row 0, write 0 to row 15, read both,
* write 0 to row 0, write 1 to row 15, read row 15 then row 0
VRST RST_IN 0 PWL(0 0 2n 0 {2n+edge} {supply})
VPRE PRE_IN 0 PWL(0 0 5n 0 {5n+edge} {supply} 6.5n {supply} {6.5n+edge} 0 10n 0 {10n+edge} {supply}
+ 11.5n {supply} {11.5n+edge} 0 15n 0 {15n+edge} {supply} 16.5n {supply} {16.5n+edge} 0 20n 0
+ {20n+edge} {supply} 21.5n {supply} {21.5n+edge} 0 25n 0 {25n+edge} {supply} 26.5n {supply}
+ {26.5n+edge} 0 30n 0 {30n+edge} {supply} 31.5n {supply} {31.5n+edge} 0 {35n+idle} 0 {35n+idle+edge} {supply}
+ {36.5n+idle} {supply} {36.5n+idle+edge} 0 {40n+idle} 0 {40n+idle+edge} {supply} {41.5n+idle} {supply} {41.5n+idle+edge} 0)
VCK0 CK0_IN 0 PWL(0 0 5.2n 0 {5.2n+edge} {supply} 6.2n {supply} {6.2n+edge} 0 15.2n 0 {15.2n+edge}
+ {supply} 16.2n {supply} {16.2n+edge} 0 25.2n 0 {25.2n+edge} {supply} 26.2n {supply} {26.2n+edge} 0
+ {40.2n+idle} 0 {40.2n+idle+edge} {supply} {41.2n+idle} {supply} {41.2n+idle+edge} 0)
VCKB0 CKB0_IN 0 PWL(0 {supply} 5.2n {supply} {5.2n+edge} 0 6.2n 0 {6.2n+edge} {supply} 15.2n {supply}
+ {15.2n+edge} 0 16.2n 0 {16.2n+edge} {supply} 25.2n {supply} {25.2n+edge} 0 26.2n 0 {26.2n+edge}
+ {supply} {40.2n+idle} {supply} {40.2n+idle+edge} 0 {41.2n+idle} 0 {41.2n+idle+edge} {supply})
VCK15 CK15_IN 0 PWL(0 0 10.2n 0 {10.2n+edge} {supply} 11.2n {supply} {11.2n+edge} 0 20.2n 0
+ {20.2n+edge} {supply} 21.2n {supply} {21.2n+edge} 0 30.2n 0 {30.2n+edge} {supply} 31.2n {supply}
+ {31.2n+edge} 0 {35.2n+idle} 0 {35.2n+idle+edge} {supply} {36.2n+idle} {supply} {36.2n+idle+edge} 0)
VCKB15 CKB15_IN 0 PWL(0 {supply} 10.2n {supply} {10.2n+edge} 0 11.2n 0 {11.2n+edge} {supply} 20.2n
+ {supply} {20.2n+edge} 0 21.2n 0 {21.2n+edge} {supply} 30.2n {supply} {30.2n+edge} 0 31.2n 0
+ {31.2n+edge} {supply} {35.2n+idle} {supply} {35.2n+idle+edge} 0 {36.2n+idle} 0 {36.2n+idle+edge} {supply})
VWEP WEP_IN 0 PWL(0 0 5.2n 0 {5.2n+edge} {supply} 6.2n {supply} {6.2n+edge} 0 10.2n 0 {10.2n+edge}
+ {supply} 11.2n {supply} {11.2n+edge} 0 25.2n 0 {25.2n+edge} {supply} 26.2n {supply} {26.2n+edge} 0
+ 30.2n 0 {30.2n+edge} {supply} 31.2n {supply} {31.2n+edge} 0)
VDIN DIN_IN 0 PWL(0 0 4n 0 {4n+edge} {supply} 6.4n {supply} {6.4n+edge} 0 29n 0 {29n+edge} {supply}
+ 31.4n {supply} {31.4n+edge} 0)
VSAE SAE_IN 0 PWL(0 0
+ {15.2n+tsae} 0 {15.2n+tsae+edge} {supply} 16.5n {supply} {16.5n+edge} 0
+ {20.2n+tsae} 0 {20.2n+tsae+edge} {supply} 21.5n {supply} {21.5n+edge} 0
+ {35.2n+idle+tsae} 0 {35.2n+idle+tsae+edge} {supply} {36.5n+idle} {supply} {36.5n+idle+edge} 0
+ {40.2n+idle+tsae} 0 {40.2n+idle+tsae+edge} {supply} {41.5n+idle} {supply} {41.5n+idle+edge} 0)

* kit drivers, CK and CKB sized like a row driver
XBRST RST_IN VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2
XBPRE PRE_IN VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4
XBWEP WEP_IN VSS VSS VDD VDD WEP sky130_fd_sc_hd__buf_4
XBSAE SAE_IN VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
XBDIN DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_2
XBCK0 CK0_IN VSS VSS VDD VDD CK0 sky130_fd_sc_hd__buf_16
XBCKB0 CKB0_IN VSS VSS VDD VDD CKB0 sky130_fd_sc_hd__buf_8
XBCK15 CK15_IN VSS VSS VDD VDD CK15 sky130_fd_sc_hd__buf_16
XBCKB15 CKB15_IN VSS VSS VDD VDD CKB15 sky130_fd_sc_hd__buf_8

* the other 15 columns on each active row: 60 access gates, 30 set-device
* sources and 145 um of metal 2
CCK0 CK0 0 92f
CCKB0 CKB0 0 26f
CCK15 CK15 0 92f
CCKB15 CKB15 0 26f

XCOL BL BLB CK0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS CK15
+ CKB0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD CKB15
+ PRE_N WEP DIN SAE RST_N Q VDD VSS column

* read data into a kit input and 20 fF
XLOAD Q VSS VSS VDD VDD Q_LOAD sky130_fd_sc_hd__inv_1
CQ Q 0 20f

.save v(BL) v(BLB) v(SAE) v(Q) v(CK0) v(CK15) v(XCOL.OUT) v(XCOL.OUTB)
.save v(XCOL.xcell0.Q) v(XCOL.xcell15.Q)
.csparam vdd={supply}
.csparam t_end={47n+idle}
.csparam t_last={39.9n+idle}

.control
set num_threads=1
tran 5p $&t_end
let errors = 0

* reads in order: row 0 (1), row 15 (0), row 15 (1), row 0 (0)
let expect = vector(4)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let cycle_end = vector(4)
let cycle_end[0] = 19.9n
let cycle_end[1] = 24.9n
let cycle_end[2] = t_last
let cycle_end[3] = t_last + 5n
let k = 0
while k < 4
  let n = k + 1
  meas tran tsae when v(sae)=vdd/2 rise=$&n
  meas tran vbl find v(bl) at=$&tsae
  meas tran vblb find v(blb) at=$&tsae
  let split_mv = (vbl - vblb)*1000
  let tq = 0
  let rising = expect[k]
  if rising = 1
    meas tran tq when v(q)=vdd/2 rise=1 from=$&tsae
  else
    meas tran tq when v(q)=vdd/2 fall=1 from=$&tsae
  end
  let delay_ps = (tq - tsae)*1e12
  let tend = cycle_end[k]
  meas tran qend find v(q) at=$&tend
  let wrong = abs(qend/vdd - expect[k]) gt 0.5
  let errors = errors + wrong
  echo read $&n expect $&rising split_at_sae_mv $&split_mv sae_to_q_ps $&delay_ps q_end $&qend
  let k = k + 1
end
echo errors $&errors
.endc

.end
