batstore timing block: access timing in both modes, address margin and reset inside a write
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param trst=200n
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/row_decoder.sp
.include cells/timing.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include cells/sense_amp.sp

* one row as its wordlines see it
* The column 0 cell is reduced to its read paths: it discharges BL and leaves BLB high, so the
* split at SAE can be read from column 0.
.subckt bench_ck_line CK BL BLB VDD VSS
XNGATE VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=39.0 l=0.20 ad=0 as=0 pd=0 ps=0 $ 60 access gates
XNBL1 BL CK PATH1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.091 pd=1.84 ps=1.58
XNPULL1 PATH1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XNBL2 BL CK PATH2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.091 pd=1.84 ps=1.58
XNPULL2 PATH2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.27 pd=2.28 ps=2.54
XNBLB1 BLB CK VDD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNBLB2 BLB CK VDD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPDIFF VDD VDD CK VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.80 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CWIRE CK VSS 17.4f
.ends bench_ck_line

.subckt bench_ckb_line CKB VSS
XNDIFF VSS VSS CKB VSS sky130_fd_pr__nfet_01v8 w=13.44 l=1.20 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CWIRE CKB VSS 17.4f
.ends bench_ckb_line

* column periphery on PRE_N, WEP and SAE
.subckt bench_column BL BLB PRE_N WEP SAE VDD VSS
XPRE BL BLB PRE_N VDD precharge
XWRITE BL BLB VSS WEP VDD VSS write_driver
XSENSE BL BLB SAE OUT OUTB VDD VSS sense_amp
.ends bench_column

Vsupply VDD 0 {vdd}

* accesses: 5 read, 10 write (fast), 15 read, 0 write (low-voltage), 6 write, 9 read (fast)
* The low-voltage accesses get 20 ns each, so RBL and its added capacitance recover at 1.4 V.
VCLK CLK_SRC 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0)
VD0 D0_SRC 0 PWL(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0 77n 0 77.1n {vdd})
VD1 D1_SRC 0 PWL(0 0 17n 0 17.1n {vdd} 47n {vdd} 47.1n 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0)
VD2 D2_SRC 0 PWL(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0 67n 0 67.1n {vdd}
+ 77n {vdd} 77.1n 0)
VD3 D3_SRC 0 PWL(0 0 17n 0 17.1n {vdd} 47n {vdd} 47.1n 0 77n 0 77.1n {vdd})
VWE WE_SRC 0 PWL(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)
VMODE MODE_SRC 0 PWL(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
VRST RST_SRC 0 PWL(0 0 4n 0 4.1n {vdd} {trst} {vdd} {trst+0.1n} 0 {trst+4n} 0 {trst+4.1n} {vdd})

XBCLK CLK_SRC 0 0 VDD VDD GCLK sky130_fd_sc_hd__clkbuf_8
XBD0 D0_SRC 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
XBD1 D1_SRC 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
XBD2 D2_SRC 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
XBD3 D3_SRC 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
XBWE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
XBMODE MODE_SRC 0 0 VDD VDD MODE sky130_fd_sc_hd__buf_2
XBRST RST_SRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_4

* clock pins of the other 18 control flops
CGCLKPINS GCLK 0 32f

* address flops and their wires
XFA0 GCLK D0 RST_N 0 0 VDD VDD A0 sky130_fd_sc_hd__dfrtp_1
XFA1 GCLK D1 RST_N 0 0 VDD VDD A1 sky130_fd_sc_hd__dfrtp_1
XFA2 GCLK D2 RST_N 0 0 VDD VDD A2 sky130_fd_sc_hd__dfrtp_1
XFA3 GCLK D3 RST_N 0 0 VDD VDD A3 sky130_fd_sc_hd__dfrtp_1
CA0 A0 0 7.2f
CA1 A1 0 7.2f
CA2 A2 0 7.2f
CA3 A3 0 7.2f

XTIM GCLK WE MODE RST_N WLEN RWL PRE_N SAE WEP VDD 0 timing
CWLEN WLEN 0 12f

XDEC A0 A1 A2 A3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD 0 row_decoder

* wordline loads, with the column 0 cells on BL0 and BLB0
XCK0 CK0 BL0 BLB0 VDD 0 bench_ck_line
XCK1 CK1 BL0 BLB0 VDD 0 bench_ck_line
XCK2 CK2 BL0 BLB0 VDD 0 bench_ck_line
XCK3 CK3 BL0 BLB0 VDD 0 bench_ck_line
XCK4 CK4 BL0 BLB0 VDD 0 bench_ck_line
XCK5 CK5 BL0 BLB0 VDD 0 bench_ck_line
XCK6 CK6 BL0 BLB0 VDD 0 bench_ck_line
XCK7 CK7 BL0 BLB0 VDD 0 bench_ck_line
XCK8 CK8 BL0 BLB0 VDD 0 bench_ck_line
XCK9 CK9 BL0 BLB0 VDD 0 bench_ck_line
XCK10 CK10 BL0 BLB0 VDD 0 bench_ck_line
XCK11 CK11 BL0 BLB0 VDD 0 bench_ck_line
XCK12 CK12 BL0 BLB0 VDD 0 bench_ck_line
XCK13 CK13 BL0 BLB0 VDD 0 bench_ck_line
XCK14 CK14 BL0 BLB0 VDD 0 bench_ck_line
XCK15 CK15 BL0 BLB0 VDD 0 bench_ck_line
XCKB0 CKB0 0 bench_ckb_line
XCKB1 CKB1 0 bench_ckb_line
XCKB2 CKB2 0 bench_ckb_line
XCKB3 CKB3 0 bench_ckb_line
XCKB4 CKB4 0 bench_ckb_line
XCKB5 CKB5 0 bench_ckb_line
XCKB6 CKB6 0 bench_ckb_line
XCKB7 CKB7 0 bench_ckb_line
XCKB8 CKB8 0 bench_ckb_line
XCKB9 CKB9 0 bench_ckb_line
XCKB10 CKB10 0 bench_ckb_line
XCKB11 CKB11 0 bench_ckb_line
XCKB12 CKB12 0 bench_ckb_line
XCKB13 CKB13 0 bench_ckb_line
XCKB14 CKB14 0 bench_ckb_line
XCKB15 CKB15 0 bench_ckb_line

* columns, 12 fF of wire on every bitline and the cells' drains lumped on columns 1 to 15
CBL0 BL0 0 12f
CBLB0 BLB0 0 12f
XCOL0 BL0 BLB0 PRE_N WEP SAE VDD 0 bench_column
XCOL1 BL1 BLB1 PRE_N WEP SAE VDD 0 bench_column
XCOL2 BL2 BLB2 PRE_N WEP SAE VDD 0 bench_column
XCOL3 BL3 BLB3 PRE_N WEP SAE VDD 0 bench_column
XCOL4 BL4 BLB4 PRE_N WEP SAE VDD 0 bench_column
XCOL5 BL5 BLB5 PRE_N WEP SAE VDD 0 bench_column
XCOL6 BL6 BLB6 PRE_N WEP SAE VDD 0 bench_column
XCOL7 BL7 BLB7 PRE_N WEP SAE VDD 0 bench_column
XCOL8 BL8 BLB8 PRE_N WEP SAE VDD 0 bench_column
XCOL9 BL9 BLB9 PRE_N WEP SAE VDD 0 bench_column
XCOL10 BL10 BLB10 PRE_N WEP SAE VDD 0 bench_column
XCOL11 BL11 BLB11 PRE_N WEP SAE VDD 0 bench_column
XCOL12 BL12 BLB12 PRE_N WEP SAE VDD 0 bench_column
XCOL13 BL13 BLB13 PRE_N WEP SAE VDD 0 bench_column
XCOL14 BL14 BLB14 PRE_N WEP SAE VDD 0 bench_column
XCOL15 BL15 BLB15 PRE_N WEP SAE VDD 0 bench_column
CBL1 BL1 0 28f
CBLB1 BLB1 0 28f
CBL2 BL2 0 28f
CBLB2 BLB2 0 28f
CBL3 BL3 0 28f
CBLB3 BLB3 0 28f
CBL4 BL4 0 28f
CBLB4 BLB4 0 28f
CBL5 BL5 0 28f
CBLB5 BLB5 0 28f
CBL6 BL6 0 28f
CBLB6 BLB6 0 28f
CBL7 BL7 0 28f
CBLB7 BLB7 0 28f
CBL8 BL8 0 28f
CBLB8 BLB8 0 28f
CBL9 BL9 0 28f
CBLB9 BLB9 0 28f
CBL10 BL10 0 28f
CBLB10 BLB10 0 28f
CBL11 BL11 0 28f
CBLB11 BLB11 0 28f
CBL12 BL12 0 28f
CBLB12 BLB12 0 28f
CBL13 BL13 0 28f
CBLB13 BLB13 0 28f
CBL14 BL14 0 28f
CBLB14 BLB14 0 28f
CBL15 BL15 0 28f
CBLB15 BLB15 0 28f

.control
set num_threads=1
save v(VDD) v(GCLK) v(RST_N) v(WLEN) v(PRE_N) v(SAE) v(WEP) v(RWL) v(XTIM.RBL) v(BL0) v(BLB0)
+ v(A0) v(A1) v(A2) v(A3) v(XDEC.P0) v(XDEC.P1) v(XDEC.P2) v(XDEC.P3)
+ v(XDEC.Q0) v(XDEC.Q1) v(XDEC.Q2) v(XDEC.Q3)
+ v(CK0) v(CK1) v(CK2) v(CK3) v(CK4) v(CK5) v(CK6) v(CK7) v(CK8) v(CK9) v(CK10) v(CK11) v(CK12) v(CK13) v(CK14) v(CK15)
tran 5p 90n

let supply = v(VDD)[length(v(VDD)) - 1]
let half = supply / 2
let tenth = supply / 10

* reset state before the first access
let startup = 0
meas tran startup max v(WLEN) from=5n to=9.9n
let errors = 0
if startup > 0.1 * supply
  let errors = errors + 1
end

* per access: edge time, address, write, low-voltage mode
let edge = vector(6)
let edge = edge * 10e-9 + 10e-9
let edge[3] = 50e-9
let edge[4] = 70e-9
let edge[5] = 80e-9
let addr = vector(6)
let addr[0] = 5
let addr[1] = 10
let addr[2] = 15
let addr[3] = 0
let addr[4] = 6
let addr[5] = 9
let write = vector(6)
let write = write * 0
let write[1] = 1
let write[3] = 1
let write[4] = 1
let lowv = vector(6)
let lowv = lowv * 0
let lowv[2] = 1
let lowv[3] = 1

let gclk_to_wlen_ns = 0
let rbl_start_v = 10
let gclk_to_pre_n_ns = 0
let pre_after_rwl_ps = 1e6
let address_margin_ps = 1e6
let width = vector(6)
let access_ns = vector(6)
let split_mv = vector(6)
let wlen_rise = vector(6)
let wlen_fall = vector(6)
let sae_rise = vector(6)
let wep_rise = vector(6)
let wep_fall = vector(6)

let k = 0
while k < 6
  let tstart = edge[k] - 0.5e-9
  let te = 1
  meas tran te when v(GCLK)=$&half rise=1 td=$&tstart
  let rblstart = 0
  meas tran rblstart find v(XTIM.RBL) at=$&te
  if rblstart < rbl_start_v
    let rbl_start_v = rblstart
  end
  let tend = te + 9e-9
  let row = addr[k]

* selected row high, every other row below 10%
  let j = 0
  while j < 16
    let ckmax = -1
    meas tran ckmax max v(CK$&j) from=$&tstart to=$&tend
    if j = row
      if ckmax < 0.9 * supply
        let errors = errors + 1
      end
    else
      if ckmax > 0.1 * supply
        let errors = errors + 1
      end
    end
    let j = j + 1
  end

* WLEN, PRE_N and SAE edges
  let up = 1
  let down = 1
  let release = 1
  meas tran up when v(WLEN)=$&half rise=1 td=$&tstart
  meas tran down when v(WLEN)=$&half fall=1 td=$&tstart
  meas tran release when v(PRE_N)=$&half rise=1 td=$&tstart
  let wlen_rise[k] = up
  let wlen_fall[k] = down
  let width[k] = (down - up) * 1e9
  if (up - te) * 1e9 > gclk_to_wlen_ns
    let gclk_to_wlen_ns = (up - te) * 1e9
  end
  if (release - te) * 1e9 > gclk_to_pre_n_ns
    let gclk_to_pre_n_ns = (release - te) * 1e9
  end

* precharge returns after RWL is below 10%
  let rwllow = 1
  let prestart = 0
  meas tran rwllow when v(RWL)=$&tenth fall=1 td=$&tstart
  meas tran prestart when v(PRE_N)=$&half fall=1 td=$&tstart
  if (prestart - rwllow) * 1e12 < pre_after_rwl_ps
    let pre_after_rwl_ps = (prestart - rwllow) * 1e12
  end

* address margin, last predecoded line crossing to WLEN rising
  let twindow = up + 0.5e-9
  let lastline = te
  foreach line P0 P1 P2 P3 Q0 Q1 Q2 Q3
    let cross = 0
    meas tran cross when v(XDEC.$line)=$&half cross=LAST from=$&te to=$&twindow
    if cross > lastline
      let lastline = cross
    end
  end
  if (up - lastline) * 1e12 < address_margin_ps
    let address_margin_ps = (up - lastline) * 1e12
  end

* reads: SAE time and the column 0 split when it rises
  if write[k] = 0
    let fire = 1
    let bl = 0
    let blb = 0
    meas tran fire when v(SAE)=$&half rise=1 td=$&tstart
    meas tran bl find v(BL0) when v(SAE)=$&half rise=1 td=$&tstart
    meas tran blb find v(BLB0) when v(SAE)=$&half rise=1 td=$&tstart
    let access_ns[k] = (fire - te) * 1e9
    let split_mv[k] = (blb - bl) * 1e3
    let sae_rise[k] = fire
  else
    let saepeak = 1
    meas tran saepeak max v(SAE) from=$&tstart to=$&tend
    if saepeak > 0.1 * supply
      let errors = errors + 1
    end
    let wepup = 1
    let wepdown = 1
    meas tran wepup when v(WEP)=$&half rise=1 td=$&tstart
    meas tran wepdown when v(WEP)=$&half fall=1 td=$&tstart
    let wep_rise[k] = wepup
    let wep_fall[k] = wepdown
  end

* edges of this access from its GCLK edge
  let value = (up - te) * 1e9
  echo "wlen_rise_ns_$&k = $&value"
  let value = (down - te) * 1e9
  echo "wlen_fall_ns_$&k = $&value"
  if write[k] = 0
    let value = (sae_rise[k] - te) * 1e9
    echo "sae_rise_ns_$&k = $&value"
  else
    let value = (wep_rise[k] - te) * 1e9
    echo "wep_rise_ns_$&k = $&value"
    let value = (wep_fall[k] - te) * 1e9
    echo "wep_fall_ns_$&k = $&value"
  end
  let k = k + 1
end

echo "access_errors = $&errors"
echo "gclk_to_wlen_ns = $&gclk_to_wlen_ns"
echo "gclk_to_pre_n_ns = $&gclk_to_pre_n_ns"
echo "rbl_start_v = $&rbl_start_v"
let value = access_ns[0]
echo "gclk_to_sae_fast_ns = $&value"
let value = access_ns[2]
echo "gclk_to_sae_lv_ns = $&value"
let value = width[0]
echo "wlen_read_fast_ns = $&value"
let value = width[1]
echo "wlen_write_fast_ns = $&value"
let value = width[2]
echo "wlen_read_lv_ns = $&value"
let value = width[3]
echo "wlen_write_lv_ns = $&value"
let value = width[2] / width[0]
echo "lv_pulse_ratio = $&value"
let value = split_mv[0]
echo "split_fast_mv = $&value"
let value = split_mv[2]
echo "split_lv_mv = $&value"
echo "precharge_after_rwl_ps = $&pre_after_rwl_ps"
echo "address_margin_ps = $&address_margin_ps"

* reset halfway through the write to row 6
let resetat = (wlen_rise[4] + wlen_fall[4]) / 2 - 0.1e-9
alterparam trst = $&resetat
reset
tran 5p 90n

let supply = v(VDD)[length(v(VDD)) - 1]
let half = supply / 2
let tenth = supply / 10
let rsterrors = 0
let rstfall = 1
let wlendown = 1
meas tran rstfall when v(RST_N)=$&half fall=1 td=65n
meas tran wlendown when v(WLEN)=$&half fall=1 td=$&rstfall
let reset_wlen_ns = (wlendown - rstfall) * 1e9
let cleared = rstfall + 1e-9
let bit1 = 10
let bit2 = 10
meas tran bit1 max v(A1) from=$&cleared to=79n
meas tran bit2 max v(A2) from=$&cleared to=79n
let addrhigh = bit1
if bit2 > addrhigh
  let addrhigh = bit2
end
let stray = 0
let j = 0
while j < 16
  if j <> 6
    let ckmax = 10
    meas tran ckmax max v(CK$&j) from=69.5n to=79.9n
    if ckmax > stray
      let stray = ckmax
    end
  end
  let j = j + 1
end
let saemax = 10
let wepmax = 10
meas tran saemax max v(SAE) from=69.5n to=79.9n
let wepwindow = wlendown + 0.5e-9
meas tran wepmax max v(WEP) from=$&wepwindow to=79.9n
let rwllow = 1
let prestart = 0
meas tran rwllow when v(RWL)=$&tenth fall=1 td=$&rstfall
meas tran prestart when v(PRE_N)=$&half fall=1 td=$&rstfall
let reset_pre_after_rwl_ps = (prestart - rwllow) * 1e12

* the read of row 9 after reset
let row9 = 0
let fire = 0
meas tran row9 max v(CK9) from=79.5n to=89.9n
meas tran fire max v(SAE) from=79.5n to=89.9n
if row9 < 0.9 * supply
  let rsterrors = rsterrors + 1
end
if fire < 0.9 * supply
  let rsterrors = rsterrors + 1
end

echo "reset_wlen_ns = $&reset_wlen_ns"
echo "reset_address_v = $&addrhigh"
echo "reset_stray_ck_v = $&stray"
echo "reset_sae_v = $&saemax"
echo "reset_wep_v = $&wepmax"
echo "reset_precharge_after_rwl_ps = $&reset_pre_after_rwl_ps"
echo "reset_recovery_errors = $&rsterrors"
.endc

.end
