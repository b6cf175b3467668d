* critical charge of one storage node by bisection on the strike's scale

* corner: scripts/qcrit.tcl rewrites these three lines and the case line below
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.62 period=20n slot=5n width=2.24n wait=0.9n

* case: stored bit, strike delay after CK falls through 10% of VDD, read slot, and the struck
* node's direction (+1 outgoing, -1 incoming, 0 not struck)
.param bit=1 delay=100p nread=1 s_q=1 s_qb=0 s_q2=0 s_qb2=0 s_qp=0 s_qpb=0 s_qn=0 s_qnb=0

* scale 1 is 0.70 pC, cap 28.57 is 20 pC, bottom 0.1 is 0.07 pC
.param steps=8 cap=28.5714 bottom=0.1
.param tstrike=1u scale=0

.include benches/blocks/qcrit_body.sp

.csparam delay={delay}
.csparam steps={steps}
.csparam cap={cap}
.csparam bottom={bottom}

.control
set num_threads=1
set rndseed=1

* Step 0 is strike-free, step 1 strikes at the cap, step 2 at 0.70 pC, and the rest bisect
* geometrically. A bit is lost when any core node ends on the wrong side after the read.
let step = 0
let last = steps + 2
let lo = 1
let hi = cap
let ts = 0
let sense = 2*state - 1
let amount = 0
while step <= last
  let const.amount = 0
  if step = 1
    let const.amount = cap
  end
  if step = 2
    let const.amount = 1
  end
  if step > 2
    let const.amount = sqrt(lo*hi)
  end
  alterparam scale = $&amount
  if step > 0
    alterparam tstrike = $&ts
  end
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
  let end_q = q[n]
  let end_qb = qb[n]
  let kept = ((q[n] - vdd/2)*sense gt vdd/4) & ((q2[n] - vdd/2)*sense gt vdd/4) & ((vdd/2 - qb[n])*sense gt vdd/4) & ((vdd/2 - qb2[n])*sense gt vdd/4)

* a failed meas leaves the sentinel in place
  let tfall = -1
  meas tran tfall when v(ck)=vdd/10 fall=2
  let onset_ps = (t_strike - tfall - delay)*1e12
  if step = 0
    let const.ts = tfall + delay
    let onset_ps = 0
  end
  echo qcrit step $&step scale $&amount finished $&finished retried $&retried kept $&kept tfall $&tfall onset_ps $&onset_ps end_q $&end_q end_qb $&end_qb

  if step = 0
    if kept = 0
      break
    end
  end
  if step = 1
    if kept = 1
      break
    end
  end
  if step = 2
    if kept = 0
      let const.hi = 1
      let const.lo = bottom
    end
  end
  if step > 2
    if kept = 1
      let const.lo = amount
    else
      let const.hi = amount
    end
  end
  destroy all
  let const.step = step + 1
end
echo qcrit done
.endc

.end
