batstore column alone: write and read row 0 both ways, bitline split when SAE fires 1.2 ns after CK
* The fast-mode read budget (batstore architecture, Blocks and budgets) gives the bitlines 1.2 ns
* from CK to a 120 mV split, so SAE fires that long after CK0 with no replica, and the split is
* read as SAE rises through 10% of the supply, before the amplifier moves the bitlines. A
* negative split means a failed write or read.

.param tr = 100p
.param read1 = 10n
.param read0 = 26n
.param sense = 1.2n

* supplies: column apart from the bench's buffers and load
Vddc VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0

xdut BL BLB CK0 CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI CKI
+ CKB0 CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI CKBI
+ PRE_N WEP DIN SAE RST_N Q VDD VSS column

* Q into a kit inverter and 20 fF of wire
xload Q VSS VSS VDDI VDDI QB_LOAD sky130_fd_sc_hd__inv_1
CQ Q VSS 20f

* rows 1 to 15 in hold
VCKI_SRC cki_src 0 0
xbuf_cki cki_src VSS VSS VDDI VDDI CKI sky130_fd_sc_hd__buf_4
VCKBI_SRC ckbi_src 0 {vdd}
xbuf_ckbi ckbi_src VSS VSS VDDI VDDI CKBI sky130_fd_sc_hd__buf_4

* reset the output latch, then write 1, read, write 0, read (row 0 each time)
VRST_SRC rst_src 0 PWL(0 0 1n 0 {1n+tr} {vdd})
xbuf_rst rst_src VSS VSS VDDI VDDI RST_N sky130_fd_sc_hd__buf_2

* precharge off 0.2 ns before each CK0 rise, back 0.3 ns after each fall
VPRE_SRC pre_src 0 PWL(0 0 2n 0 {2n+tr} {vdd} 6.5n {vdd} {6.5n+tr} 0
+ {read1-0.2n} 0 {read1-0.2n+tr} {vdd} {read1+4.5n} {vdd} {read1+4.5n+tr} 0
+ 18n 0 {18n+tr} {vdd} 22.5n {vdd} {22.5n+tr} 0
+ {read0-0.2n} 0 {read0-0.2n+tr} {vdd} {read0+4.5n} {vdd} {read0+4.5n+tr} 0)
xbuf_pre pre_src VSS VSS VDDI VDDI PRE_N sky130_fd_sc_hd__buf_2

VCK_SRC ck_src 0 PWL(0 0 2.2n 0 {2.2n+tr} {vdd} 6.2n {vdd} {6.2n+tr} 0
+ {read1} 0 {read1+tr} {vdd} {read1+4.2n} {vdd} {read1+4.2n+tr} 0
+ 18.2n 0 {18.2n+tr} {vdd} 22.2n {vdd} {22.2n+tr} 0
+ {read0} 0 {read0+tr} {vdd} {read0+4.2n} {vdd} {read0+4.2n+tr} 0)
xbuf_ck ck_src VSS VSS VDDI VDDI CK0 sky130_fd_sc_hd__buf_4
VCKB_SRC ckb_src 0 PWL(0 {vdd} 2.2n {vdd} {2.2n+tr} 0 6.2n 0 {6.2n+tr} {vdd}
+ {read1} {vdd} {read1+tr} 0 {read1+4.2n} 0 {read1+4.2n+tr} {vdd}
+ 18.2n {vdd} {18.2n+tr} 0 22.2n 0 {22.2n+tr} {vdd}
+ {read0} {vdd} {read0+tr} 0 {read0+4.2n} 0 {read0+4.2n+tr} {vdd})
xbuf_ckb ckb_src VSS VSS VDDI VDDI CKB0 sky130_fd_sc_hd__buf_4

* write pulses of 3 ns inside each write's CK, data 1 then 0
VWEP_SRC wep_src 0 PWL(0 0 2.6n 0 {2.6n+tr} {vdd} 5.6n {vdd} {5.6n+tr} 0
+ 18.6n 0 {18.6n+tr} {vdd} 21.6n {vdd} {21.6n+tr} 0)
xbuf_wep wep_src VSS VSS VDDI VDDI WEP sky130_fd_sc_hd__buf_2
VDIN_SRC din_src 0 PWL(0 {vdd} 14n {vdd} {14n+tr} 0)
xbuf_din din_src VSS VSS VDDI VDDI DIN sky130_fd_sc_hd__buf_2

* sense enable, the plan's split time after each read's CK
VSAE_SRC sae_src 0 PWL(0 0 {read1+sense} 0 {read1+sense+tr} {vdd} {read1+3.5n} {vdd} {read1+3.5n+tr} 0
+ {read0+sense} 0 {read0+sense+tr} {vdd} {read0+3.5n} {vdd} {read0+3.5n+tr} 0)
xbuf_sae sae_src VSS VSS VDDI VDDI SAE sky130_fd_sc_hd__buf_2

.save v(BL) v(BLB) v(CK0) v(SAE) v(Q)
.tran 10p 34n

.csparam half = {0.5*vdd}
.csparam low = {0.1*vdd}
.csparam q_time1 = {read1+4n}
.csparam q_time0 = {read0+4n}

* Measures run after the transient because ngspice could not print parameter measures here.
.control
set num_threads=1
run

* CK0 rises: write 1, read 1, write 0, read 0
meas tran ck_read1 when v(CK0)=$&half rise=2
meas tran sae_read1 when v(SAE)=$&half rise=1
meas tran bl_read1 find v(BL) when v(SAE)=$&low rise=1
meas tran blb_read1 find v(BLB) when v(SAE)=$&low rise=1
meas tran ck_read0 when v(CK0)=$&half rise=4
meas tran sae_read0 when v(SAE)=$&half rise=2
meas tran bl_read0 find v(BL) when v(SAE)=$&low rise=2
meas tran blb_read0 find v(BLB) when v(SAE)=$&low rise=2
meas tran q_read1 find v(Q) at=$&q_time1
meas tran q_read0 find v(Q) at=$&q_time0

let split_one_mv = 1000*(bl_read1 - blb_read1)
let split_zero_mv = 1000*(blb_read0 - bl_read0)
let split_mv = split_one_mv
if split_zero_mv lt split_mv
  let split_mv = split_zero_mv
end
let sense_delay_ns = 1e9*(sae_read1 - ck_read1)
if (sae_read0 - ck_read0) gt (sae_read1 - ck_read1)
  let sense_delay_ns = 1e9*(sae_read0 - ck_read0)
end
let read_errors = (q_read1 lt $&half) + (q_read0 gt $&half)
print split_one_mv split_zero_mv split_mv sense_delay_ns read_errors
.endc

.end
