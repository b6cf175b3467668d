* bit cell: supply current after flipping writes, section levels, flip time against the write pulse

* corner: change the .lib section, .temp, supply, mode and period together
* (tt 27 1.8 0 30n, ff 125 1.98 0 30n, ss -40 1.62 0 30n, ss -40 1.4 1 100n)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 mode=0 period=30n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/row_decoder.sp
.include cells/timing.sp
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include cells/sense_amp.sp
.include cells/out_latch.sp
.include cells/column.sp

.param bit=1 edge=100p

VDD VDD 0 {supply}
VSS VSS 0 0

* accesses at 1, 2, 3 and 4 periods: write 1, read, write 0, write 1
* The write and read leave the cell and its sections in a known state before the two
* measured writes. The clock stops after the fourth edge.
VCLK CLK_IN 0 PWL(0 0 {period} 0 {period+edge} {supply} {1.5*period} {supply} {1.5*period+edge} 0
+ {2*period} 0 {2*period+edge} {supply} {2.5*period} {supply} {2.5*period+edge} 0
+ {3*period} 0 {3*period+edge} {supply} {3.5*period} {supply} {3.5*period+edge} 0
+ {4*period} 0 {4*period+edge} {supply} {4.5*period} {supply} {4.5*period+edge} 0)
VWE WE_IN 0 PWL(0 {supply} {1.5*period} {supply} {1.5*period+edge} 0 {2.5*period} 0 {2.5*period+edge} {supply})
VDIN DIN_IN 0 PWL(0 {supply*bit} {2.5*period} {supply*bit} {2.5*period+edge} {supply*(1-bit)}
+ {3.5*period} {supply*(1-bit)} {3.5*period+edge} {supply*bit})
VMODE MODE_IN 0 {supply*mode}
VRST RST_IN 0 PWL(0 0 {0.5*period} 0 {0.5*period+edge} {supply})

XBCLK CLK_IN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__clkbuf_8
XBWE WE_IN VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
XBDIN DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_2
XBMODE MODE_IN VSS VSS VDD VDD MODE sky130_fd_sc_hd__buf_2
XBRST RST_IN VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_2

* timing and one decoder row
XTIM GCLK WE MODE RST_N WLEN RWL PRE_N SAE WEP VDD VSS timing
XROW VDD VDD WLEN CK0 CKB0 VDD VSS row_decoder_row

* the other 15 rows on WLEN, the other 14 cells of the row, the other columns on PRE_N, SAE and WEP
CWLEN WLEN 0 93f
CCK0 CK0 0 86f
CCKB0 CKB0 0 24f
CPRE PRE_N 0 60f
CSAE SAE 0 40f
CWEP WEP 0 97f

* one cell on its own bitlines, metered at VDD, CK and CKB
VCELL VDD VDD_CELL 0
VCELLCK CK0 CK_CELL 0
VCELLCKB CKB0 CKB_CELL 0
CBL BL 0 22f
CBLB BLB 0 22f
XPRE BL BLB PRE_N VDD precharge
XWD BL BLB DIN WEP VDD VSS write_driver
XCELL BL BLB CK_CELL CKB_CELL VDD_CELL VSS bitcell

* one full column, metered at VDD and CKB0, rows 1 to 15 idle
VCOLUMN VDD VDD_COLUMN 0
VCOLUMNCKB CKB0 CKB_COLUMN 0
XCOL BLC BLBC CK_COLUMN VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ CKB_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN
+ VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN VDD_COLUMN
+ PRE_N WEP DIN SAE RST_N QC VDD_COLUMN VSS column
VCOLUMNCK CK0 CK_COLUMN 0
XLOAD QC VSS VSS VDD VDD QC_LOAD sky130_fd_sc_hd__inv_1
CQ QC 0 20f

.save v(CK0) v(WEP) v(XCELL.Q) v(XCELL.QB) v(XCELL.QP) v(XCELL.QPB) v(XCELL.QN) v(XCELL.QNB)
+ v(XCOL.xcell0.Q) v(XCOL.xcell0.QB) v(XCOL.xcell0.QP) v(XCOL.xcell0.QPB) v(XCOL.xcell0.QN) v(XCOL.xcell0.QNB)
+ i(VCELL) i(VCELLCKB) i(VCOLUMN) i(VCOLUMNCKB)
.csparam vdd={supply}
.csparam per={period}

.control
set num_threads=1
let unset = 0
let worst_ratio = 0
let worst_cell_ua = 0
let tstop = 4*per + 30n
tran 5p $&tstop

* writes 3 and 4 flip the cell, to 0 and back to 1
foreach k 3 4
  let newbit = 0
  if $k = 4
    let newbit = 1
  end
  let tck = 0
  let tckf = 0
  let tlow = 0
  let twep = 0
  let tflip = 0
  let tflipc = 0
  meas tran tck when v(ck0)=vdd/2 rise=$k
  meas tran tckf when v(ck0)=vdd/2 fall=$k
  meas tran tlow when v(ck0)=vdd/10 fall=$k
  let tbefore = tck - 1n
  meas tran twep when v(wep)=vdd/2 rise=1 from=$&tbefore
  meas tran tflip when v(xcell.q)=v(xcell.qb) cross=1 from=$&tck
  meas tran tflipc when v(xcol.xcell0.q)=v(xcol.xcell0.qb) cross=1 from=$&tck
  let pulse_ns = (tckf - tck)*1e9
  let wep_delay_ps = (twep - tck)*1e12
  let flip_ps = (tflip - tck)*1e12
  let ratio = (tflip - tck)/(tckf - tck)
  let ratio_column = (tflipc - tck)/(tckf - tck)
  if ratio > worst_ratio
    let worst_ratio = ratio
  end
  if ratio_column > worst_ratio
    let worst_ratio = ratio_column
  end

  let t5 = tlow + 5n
  let t20 = tlow + 20n
  meas tran icell5 find i(vcell) at=$&t5
  meas tran ickb5 find i(vcellckb) at=$&t5
  meas tran icell20 find i(vcell) at=$&t20
  meas tran ickb20 find i(vcellckb) at=$&t20
  meas tran icol5 find i(vcolumn) at=$&t5
  meas tran icolckb5 find i(vcolumnckb) at=$&t5
  meas tran icol20 find i(vcolumn) at=$&t20
  meas tran icolckb20 find i(vcolumnckb) at=$&t20
  let cell5_ua = (icell5 + ickb5)*1e6
  let cell20_ua = (icell20 + ickb20)*1e6
  let column5_ua = (icol5 + icolckb5)*1e6
  let column20_ua = (icol20 + icolckb20)*1e6
  if cell20_ua > worst_cell_ua
    let worst_cell_ua = cell20_ua
  end

*   sections at 20 ns: the high p-node within 0.1 V of VDD, the low n-node under 0.1 V
  foreach cell xcell xcol.xcell0
    meas tran qp find v({$cell}.qp) at=$&t20
    meas tran qpb find v({$cell}.qpb) at=$&t20
    meas tran qn find v({$cell}.qn) at=$&t20
    meas tran qnb find v({$cell}.qnb) at=$&t20
    let phigh = qp
    let nlow = qnb
    if newbit = 1
      let phigh = qpb
      let nlow = qn
    end
    let set_ok = (phigh gt vdd - 0.1) & (nlow lt 0.1)
    let unset = unset + 1 - set_ok
    echo write $k bit $&newbit $cell sections qp $&qp qpb $&qpb qn $&qn qnb $&qnb set $&set_ok
  end
  echo write $k bit $&newbit pulse_ns $&pulse_ns wep_delay_ps $&wep_delay_ps flip_ps $&flip_ps ratio $&ratio ratio_column $&ratio_column
  echo write $k bit $&newbit cell_ua_5ns $&cell5_ua cell_ua_20ns $&cell20_ua column_ua_5ns $&column5_ua column_ua_20ns $&column20_ua
end

echo sections_not_set $&unset worst_cell_ua_20ns $&worst_cell_ua worst_flip_ratio $&worst_ratio
.endc

.end
