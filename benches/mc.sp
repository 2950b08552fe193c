* mc: one ramp of code 0 and one of code 7, for a sample with mismatch on
* The control section steps the code at OUT's edges (doc/rosc_characterisation.md).

XDUT vdd 0 en code code code out rosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* every code input, which the control section alters at OUT's edges; the first ramp runs at
* code 7
Vcode code 0 dc {vdd}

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
* the first ramp and the two counted at 70% of their nominal rates
let stop = 2/(2*0.7*15.3*ratio^7) + 1/(2*0.7*15.3)
* OUT's first edge steps the code to 0 and its second back to 7; the run ends 20 us after the
* third
stop when v(out) > $&half
tran 1m $&stop 0 1m
let now = time[length(time) - 1]
if now < stop - 1u
  alter vcode dc = 0
  delete all
  stop when v(out) < $&half
  resume
end
let now = time[length(time) - 1]
if now < stop - 1u
  alter vcode dc = $&high
  delete all
  stop when v(out) > $&half
  resume
end
let now = time[length(time) - 1]
if now < stop - 1u
  delete all
  let end_time = now + 20u
  stop when time > $&end_time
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
meas tran edge1 when v(out)=$&half cross=1
meas tran edge2 when v(out)=$&half cross=2
meas tran edge3 when v(out)=$&half cross=3
let middle0 = (edge1 + edge2)/2
let middle7 = (edge2 + edge3)/2
meas tran code_at0 find v(code) at=$&middle0
meas tran code_at7 find v(code) at=$&middle7
let freq0_hz = -1
let freq7_hz = -1
if code_at0 < 0.1*high
  let freq0_hz = 1/(2*(edge2 - edge1))
end
if code_at7 > 0.9*high
  let freq7_hz = 1/(2*(edge3 - edge2))
end
print freq0_hz freq7_hz
.endc
.end
