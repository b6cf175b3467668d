* 0.7 pC on one storage node at five times after the write, with recovery

* corner: scripts/qcrit.tcl rewrites these three lines, the case line and the node names below
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.62 period=20n slot=5n width=2.24n wait=0.9n

* case: stored bit, the struck node's level in hold and kind, and its direction
* (+1 outgoing, -1 incoming, 0 not struck)
.param bit=1 high=1 section=0 s_q=1 s_qb=0 s_q2=0 s_qb2=0 s_qp=0 s_qpb=0 s_qn=0 s_qnb=0

.param nread=2 tstrike=1u scale=0

.include benches/blocks/qcrit_body.sp

.csparam high={high}
.csparam section={section}

.control
set num_threads=1
set rndseed=1

set node = q
set partner = q

let k = 0
let ts = 0
let tfree = 0
let sense = 2*state - 1
compose delays values 100p 300p 1n 3n 0

* Strike-free reference with the read two periods after the write. A section node is judged
* against its partner: its difference from the partner is compared with this run's.
alterparam scale = 0
alterparam nread = 2
reset
* ngspice can stop with "timestep too small" where idle 20 ps steps land one rounding error
* short of a PWL corner (the strike-free pass at 1.4 V does, at the read's precharge corner).
* A run that stops early is repeated once with 19 ps steps.
tran 5p $&t_end 0 20p
let n = length(time) - 1
let retried = time[n] lt t_end - 1p
if retried = 1
  destroy $curplot
  tran 5p $&t_end 0 19p
  let n = length(time) - 1
  let retried = 1
end

let finished = time[n] gt t_end - 1p
let q = v(xcell.q)
let q2 = v(xcell.q2)
let qb = v(xcell.qb)
let qb2 = v(xcell.qb2)
let kept = ((q[n] - vdd/2)*sense gt vdd/4) & ((q2[n] - vdd/2)*sense gt vdd/4) & ((vdd/2 - qb[n])*sense gt vdd/4) & ((vdd/2 - qb2[n])*sense gt vdd/4)
let tfall = -1
meas tran tfall when v(ck)=vdd/10 fall=2
let const.tfree = tfall
let dif = v(xcell.{$node}) - v(xcell.{$partner})
set reference = $curplot
echo sweep free finished $&finished retried $&retried kept $&kept tfall $&tfall

while k < 5
  let const.ts = tfree + delays[k]
  alterparam nread = 1
  if k = 4
    let const.ts = tfree + per
    alterparam nread = 2
  end
  alterparam tstrike = $&ts
  alterparam scale = 1
  reset
  tran 5p $&t_end 0 20p
  let n = length(time) - 1
  let retried = time[n] lt t_end - 1p
  if retried = 1
    destroy $curplot
    tran 5p $&t_end 0 19p
    let n = length(time) - 1
    let retried = 1
  end

* the bit after the read
  let finished = time[n] gt t_end - 1p
  let q = v(xcell.q)
  let q2 = v(xcell.q2)
  let qb = v(xcell.qb)
  let qb2 = v(xcell.qb2)
  let kept = ((q[n] - vdd/2)*sense gt vdd/4) & ((q2[n] - vdd/2)*sense gt vdd/4) & ((vdd/2 - qb[n])*sense gt vdd/4) & ((vdd/2 - qb2[n])*sense gt vdd/4)

* onset and start levels
  let tfall = -1
  meas tran tfall when v(ck)=vdd/10 fall=2
  let delay_ns = (ts - tfree)*1e9
  let onset_ps = (t_strike - tfall - (ts - tfree))*1e12
  let tbefore = t_strike - 1p
  let vstart = -9
  meas tran vstart find v(xcell.{$node}) at=$&tbefore
  let vpartner = -9
  meas tran vpartner find v(xcell.{$partner}) at=$&tbefore

* landed: at least 0.3 V beyond a rail within 1 ns
  let struck = v(xcell.{$node})
  let inside = (time ge ts) & (time le ts + 1n)
  let vtop = vecmax(struck*inside)
  let vbottom = vecmin(struck*inside)
  let landed = (vtop gt vdd + 0.3) | (vbottom lt -0.3)

* Recovery runs to the read's CK. A core node must be within 10% of VDD of its rail, a
* section node's difference from its partner within 10% of VDD of the reference's.
  let dif = struck - v(xcell.{$partner})
  let refdif = interpolate({$reference}.dif)
  let away = abs(struck - vdd*high) gt vdd/10
  if section = 1
    let away = abs(dif - refdif) gt vdd/10
  end
  let window = (time ge ts) & (time lt t_read)
  let tout = vecmax(time*away*window)
  let recovery_ns = (tout - ts)*1e9
  if recovery_ns < 0
    let recovery_ns = 0
  end
  let tail = away & (time ge t_read - 50p) & (time lt t_read)
  let unrecovered = vecmax(tail)
  let window_ns = (t_read - ts)*1e9
  echo sweep strike delay_ns $&delay_ns finished $&finished retried $&retried kept $&kept onset_ps $&onset_ps vstart $&vstart vpartner $&vpartner vtop $&vtop vbottom $&vbottom landed $&landed recovery_ns $&recovery_ns unrecovered $&unrecovered window_ns $&window_ns
  destroy $curplot
  let const.k = k + 1
end
echo sweep done
.endc

.end
