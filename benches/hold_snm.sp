* hold static noise margin
.include ../ip/bitcell.sp

.csparam vsupply={vdd}
.csparam vsource={vssh}

* hold the cell between VDD and VSSH
VDDA vdda 0 {vdd}
VSL sl 0 {vssh}
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XC bl blb wl vdda sl 0 bitcell

* drive one storage node at a time along the rotated axes
* The cell's own inverter keeps the other node, so the loop needs no break.
* A 1e12 ohm resistor leaves its node free, 1e-3 ohm forces it.
VU u 0 0
BQB driveqb 0 V = v(xc.q) + sqrt(2) * v(u)
BQ driveq 0 V = v(xc.qb) - sqrt(2) * v(u)
RQB driveqb xc.qb 1e12
RQ driveq xc.q 1e12

.control
let swing = $&vsupply - $&vsource
let high = swing / sqrt(2)
let low = -high
let least = 0.8 * swing
set high = "$&high"
set low = "$&low"
set least = "$&least"
set failed = 0

* trace the inverter that drives Q
alter rqb = 1e-3
dc vu $low $high 1m
let along = sqrt(2) * v(xc.q) + v(u)
set first = $curplot
let swing1 = vecmax(v(xc.q)) - vecmin(v(xc.q))
if swing1 < $least
  echo error: Q swings only $&swing1 V
  set failed = 1
end

* trace the inverter that drives QB
alter rqb = 1e12
alter rq = 1e-3
dc vu $low $high 1m
let across = sqrt(2) * v(xc.qb) - v(u)
let swing2 = vecmax(v(xc.qb)) - vecmin(v(xc.qb))
if swing2 < $least
  echo error: QB swings only $&swing2 V
  set failed = 1
end

* take the smaller lobe
* Both sweeps share one u grid, so the curves subtract point by point.
let gap = {$first}.along - across
let upper = 1000 * vecmax(gap) / sqrt(2)
let lower = -1000 * vecmin(gap) / sqrt(2)
let snm = upper
if lower < upper
  let snm = lower
end
echo lobes in mV: $&upper $&lower
if $failed = 0
  echo snm_mv = $&snm
end
.endc
.end
