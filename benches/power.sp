* power: average supply current over one whole period at code 7, and with EN low
* The first ramp from the operating point is let go by (doc/rosc_characterisation.md).

XDUT vdd 0 en vdd vdd vdd out rosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.ic v(xdut.ramp)=0 v(xdut.xtog.master)=0 v(xdut.xtog.state)=0
.nodeset v(xdut.xcore.xbias.ngate)=0.95 v(xdut.xcore.xbias.e1)=0.49 v(xdut.xcore.xbias.e8)=0.43
+ v(xdut.xcore.xbias.r1top)=0.49 v(xdut.xcore.xbias.r1t1)=0.485 v(xdut.xcore.xbias.r1t2)=0.480 v(xdut.xcore.xbias.r1t3)=0.475 v(xdut.xcore.xbias.r1t4)=0.470 v(xdut.xcore.xbias.r1t5)=0.465 v(xdut.xcore.xbias.r1t6)=0.460 v(xdut.xcore.xbias.r1t7)=0.455 v(xdut.xcore.xbias.r1t8)=0.450 v(xdut.xcore.xbias.r1t9)=0.445 v(xdut.xcore.xbias.r1t10)=0.440 v(xdut.xcore.xbias.r1t11)=0.435
+ v(xdut.pbias)=1.12 v(xdut.nbias)=0.42 v(xdut.xcore.xrail.stack)=1.24 v(xdut.xcore.xrail.vg)=1.24
+ v(xdut.xcore.vdda)=0.93 v(xdut.xcore.xth.pgate)=0.8 v(xdut.vth)=0.43 v(xdut.xcore.idiv)=0.26
+ v(xdut.xcore.ref)=0.42 v(xdut.xcore.vcas)=0.25
+ v(xdut.xcore.xth.rt1)=0.387 v(xdut.xcore.xth.rt2)=0.344 v(xdut.xcore.xth.rt3)=0.301 v(xdut.xcore.xth.rt4)=0.258 v(xdut.xcore.xth.rt5)=0.215 v(xdut.xcore.xth.rt6)=0.172 v(xdut.xcore.xth.rt7)=0.129 v(xdut.xcore.xth.rt8)=0.086 v(xdut.xcore.xth.rt9)=0.043
.option method=gear klu

.include $ROOT/views/spice/xhigh_guard_rosc.spice

.control
set num_threads=1
set watched = ( xdut.pbias xdut.nbias xdut.vth xdut.xcore.xrail.vg xdut.xcore.xbias.r1t1 xdut.xcore.xbias.r1t2 xdut.xcore.xbias.r1t3 xdut.xcore.xbias.r1t4 xdut.xcore.xbias.r1t5 xdut.xcore.xbias.r1t6 xdut.xcore.xbias.r1t7 xdut.xcore.xbias.r1t8 xdut.xcore.xbias.r1t9 xdut.xcore.xbias.r1t10 xdut.xcore.xbias.r1t11 xdut.xcore.xbias.e8 xdut.xcore.xth.rt1 xdut.xcore.xth.rt2 xdut.xcore.xth.rt3 xdut.xcore.xth.rt4 xdut.xcore.xth.rt5 xdut.xcore.xth.rt6 xdut.xcore.xth.rt7 xdut.xcore.xth.rt8 xdut.xcore.xth.rt9 )
let high = @vdd[dc]
let half = high/2
let ratio = (23.8/15.3)^(1/7)
* three ramps at 70% of code 7's nominal rate
let stop = 3/(2*0.7*15.3*ratio^7)
* the run ends 20 us after OUT's second rising edge, so that the edge is in the data
let rises = 0
stop when v(out) > $&half
tran 1m $&stop 0 1m
while rises < 2
  let now = time[length(time) - 1]
  if now > stop - 1u
    break
  end
  let rises = rises + 1
  delete all
  if rises = 2
    let end_time = now + 20u
    stop when time > $&end_time
    resume
    break
  end
  stop when v(out) < $&half
  resume
  delete all
  stop when v(out) > $&half
  resume
end
* no stop condition outlives the transient
delete all
* a run that reached the xhigh_po bodies' spurious solution is void (doc/rosc_characterisation.md)
let largest_v = 0
foreach node $watched
  let node_v = vecmax(abs(v($node)))
  if node_v > largest_v
    let largest_v = node_v
  end
end
print largest_v
if largest_v > 5
  echo Error: the spurious solution of the xhigh_po resistor model was reached, a bias or string node at $&largest_v V
end
meas tran edge1 when v(out)=$&half rise=1
meas tran edge3 when v(out)=$&half rise=2
meas tran current avg i(vdd) from=$&edge1 to=$&edge3
let idd_na = -current*1e9
let period_ms = (edge3 - edge1)*1e3
print idd_na period_ms
alter ven dc = 0
op
* a run that reached the xhigh_po bodies' spurious solution is void (doc/rosc_characterisation.md)
let largest_v = 0
foreach node $watched
  let node_v = vecmax(abs(v($node)))
  if node_v > largest_v
    let largest_v = node_v
  end
end
print largest_v
if largest_v > 5
  echo Error: the spurious solution of the xhigh_po resistor model was reached, a bias or string node at $&largest_v V
end
let disabled_na = -i(vdd)*1e9
print disabled_na
.endc
.end
