batstore row decoder: decoding, address hold, delay, skew and wordline strikes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/row_decoder.sp

* one row of 16 cells as the wordlines see it
* XCELL0 is the cell of column 0 with both read paths, so the CK line carries a real access.
.subckt bench_ck_line CK VDD VSS
XNGATE VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=39.0 l=0.20 ad=0 as=0 pd=0 ps=0 $ 60 access gates
XNBL1 VDD CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNBL2 VDD CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNBLB1 VDD CK VDD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XNBLB2 VDD CK VDD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.20 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XPDIFF VDD VDD CK VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.80 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CWIRE CK VSS 17.4f
.ends bench_ck_line

.subckt bench_ckb_line CKB VSS
XNDIFF VSS VSS CKB VSS sky130_fd_pr__nfet_01v8 w=13.44 l=1.20 ad=0 as=3.629 pd=0 ps=44.16 $ 32 set-device sources
CWIRE CKB VSS 17.4f
.ends bench_ckb_line

Vsupply VDD 0 {vdd}

* address k is valid from k*5 ns + 2 ns, pulse p samples address p-1 and sees it change halfway
VA0 A0_SRC 0 PULSE(0 {vdd} 7n 100p 100p 4.9n 10n)
VA1 A1_SRC 0 PULSE(0 {vdd} 12n 100p 100p 9.9n 20n)
VA2 A2_SRC 0 PULSE(0 {vdd} 22n 100p 100p 19.9n 40n)
VA3 A3_SRC 0 PULSE(0 {vdd} 42n 100p 100p 39.9n 80n)
VW WLEN_SRC 0 PWL(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0
+ 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 23n {vdd} 23.1n 0
+ 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 31n 0 31.1n {vdd} 33n {vdd} 33.1n 0
+ 36n 0 36.1n {vdd} 38n {vdd} 38.1n 0 41n 0 41.1n {vdd} 43n {vdd} 43.1n 0
+ 46n 0 46.1n {vdd} 48n {vdd} 48.1n 0 51n 0 51.1n {vdd} 53n {vdd} 53.1n 0
+ 56n 0 56.1n {vdd} 58n {vdd} 58.1n 0 61n 0 61.1n {vdd} 63n {vdd} 63.1n 0
+ 66n 0 66.1n {vdd} 68n {vdd} 68.1n 0 71n 0 71.1n {vdd} 73n {vdd} 73.1n 0
+ 76n 0 76.1n {vdd} 78n {vdd} 78.1n 0 81n 0 81.1n {vdd} 83n {vdd} 83.1n 0)
XBA0 A0_SRC 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_2
XBA1 A1_SRC 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_2
XBA2 A2_SRC 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_2
XBA3 A3_SRC 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_2
XBW WLEN_SRC 0 0 VDD VDD WLEN sky130_fd_sc_hd__buf_16
CWLEN WLEN 0 12f

* replica wordline as the timing block makes it, a row on WLEN with one row's load
XREPLICA VDD VDD WLEN RWL RWLB VDD 0 row_decoder_row
XRWLLOAD RWL VDD 0 bench_ck_line
XRWLBLOAD RWLB 0 bench_ckb_line

XDEC A0 A1 A2 A3 WLEN RWL CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CKB0 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 VDD 0 row_decoder

XCK0 CK0 VDD 0 bench_ck_line
XCK1 CK1 VDD 0 bench_ck_line
XCK2 CK2 VDD 0 bench_ck_line
XCK3 CK3 VDD 0 bench_ck_line
XCK4 CK4 VDD 0 bench_ck_line
XCK5 CK5 VDD 0 bench_ck_line
XCK6 CK6 VDD 0 bench_ck_line
XCK7 CK7 VDD 0 bench_ck_line
XCK8 CK8 VDD 0 bench_ck_line
XCK9 CK9 VDD 0 bench_ck_line
XCK10 CK10 VDD 0 bench_ck_line
XCK11 CK11 VDD 0 bench_ck_line
XCK12 CK12 VDD 0 bench_ck_line
XCK13 CK13 VDD 0 bench_ck_line
XCK14 CK14 VDD 0 bench_ck_line
XCK15 CK15 VDD 0 bench_ck_line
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

* 0.7 pC strikes on row 3 in hold, into CK and out of CKB
ISTRIKECK 0 CK3 EXP(0 7m 87n 45p 87n 145p)
ISTRIKECKB CKB3 0 EXP(0 7m 91n 45p 91n 145p)

.control
set num_threads=1
save v(VDD) v(WLEN) v(RWL) v(XDEC.OPEN)
+ v(CK0) v(CK1) v(CK2) v(CK3) v(CK4) v(CK5) v(CK6) v(CK7) v(CK8) v(CK9) v(CK10) v(CK11) v(CK12) v(CK13) v(CK14) v(CK15)
+ v(CKB0) v(CKB1) v(CKB2) v(CKB3) v(CKB4) v(CKB5) v(CKB6) v(CKB7) v(CKB8) v(CKB9) v(CKB10) v(CKB11) v(CKB12) v(CKB13) v(CKB14) v(CKB15)
tran 5p 95n

let supply = v(VDD)[length(v(VDD)) - 1]
let half = supply / 2
let tenth = supply / 10
let errors = 0
let rise_ns = 0
let fall_ns = 0
let skew_ps = 0
let reopen_ps = 1e6

* each pulse: the sampled row goes high, every other row stays low
let p = 1
while p <= 16
  let row = p - 1
  let t1 = p * 5e-9 + 0.5e-9
  let t2 = t1 + 5e-9
  let t3 = p * 5e-9 + 2.5e-9
  let j = 0
  while j < 16
    let ckmax = -1
    let ckbmin = -1
    meas tran ckmax max v(CK$&j) from=$&t1 to=$&t2
    meas tran ckbmin min v(CKB$&j) from=$&t1 to=$&t2
    if j = row
      if ckmax < 0.9 * supply
        let errors = errors + 1
      end
      if ckbmin > 0.1 * supply
        let errors = errors + 1
      end
    else
      if ckmax > 0.1 * supply
        let errors = errors + 1
      end
      if ckbmin < 0.9 * supply
        let errors = errors + 1
      end
    end
    let j = j + 1
  end

* delay and skew of the sampled row
  let ckup = 1
  let ckbdown = 1
  let ckdown = 1
  let ckbup = 1
  meas tran ckup trig v(WLEN) val=$&half rise=1 td=$&t1 targ v(CK$&row) val=$&half rise=1 td=$&t1
  meas tran ckbdown trig v(WLEN) val=$&half rise=1 td=$&t1 targ v(CKB$&row) val=$&half fall=1 td=$&t1
  meas tran ckdown trig v(WLEN) val=$&half fall=1 td=$&t1 targ v(CK$&row) val=$&half fall=1 td=$&t1
  meas tran ckbup trig v(WLEN) val=$&half fall=1 td=$&t1 targ v(CKB$&row) val=$&half rise=1 td=$&t1
  if ckup * 1e9 > rise_ns
    let rise_ns = ckup * 1e9
  end
  if ckdown * 1e9 > fall_ns
    let fall_ns = ckdown * 1e9
  end
  if abs(ckup - ckbdown) * 1e12 > skew_ps
    let skew_ps = abs(ckup - ckbdown) * 1e12
  end
  if abs(ckdown - ckbup) * 1e12 > skew_ps
    let skew_ps = abs(ckdown - ckbup) * 1e12
  end

* latches reopen only after the replica wordline and the sampled row are below 10%
  let replicalow = 1
  let rowlow = 1
  let opened = 0
  meas tran replicalow when v(RWL)=$&tenth fall=1 td=$&t3
  meas tran rowlow when v(CK$&row)=$&tenth fall=1 td=$&t3
  meas tran opened when v(XDEC.OPEN)=$&half rise=1 td=$&t3
  let lastlow = replicalow
  if rowlow > lastlow
    let lastlow = rowlow
  end
  if (opened - lastlow) * 1e12 < reopen_ps
    let reopen_ps = (opened - lastlow) * 1e12
  end
  let p = p + 1
end

* strikes on row 3 in hold
let ckpeak = 10
let ckbdip = -10
meas tran ckpeak max v(CK3) from=86n to=90n
meas tran ckbdip min v(CKB3) from=90n to=95n
let ck_strike_v = ckpeak
let ckb_strike_v = supply - ckbdip

echo "decode_errors = $&errors"
echo "wlen_to_ck_rise_ns = $&rise_ns"
echo "wlen_to_ck_fall_ns = $&fall_ns"
echo "ck_ckb_skew_ps = $&skew_ps"
echo "latch_reopen_margin_ps = $&reopen_ps"
echo "ck_strike_v = $&ck_strike_v"
echo "ckb_strike_v = $&ckb_strike_v"
.endc

.end
