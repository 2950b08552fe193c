* codes: one full period of OUT at each code
* The control section steps the code at OUT's rising edges (doc/rosc_loop.md).

XDUT vdd 0 en code2 code1 code0 out rosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* the code inputs, which the control section alters at OUT's rising edges; the first ramp
* runs at code 7
Vcode2 code2 0 dc {vdd}
Vcode1 code1 0 dc {vdd}
Vcode0 code0 0 dc {vdd}

.ic v(xdut.ramp)=0 v(xdut.xtog.master)=0 v(xdut.xtog.state)=0
* The operating point starts from the core's bias near tt. Started from zero, some runs of one
* operating point per code ended in an ngspice error in the resistor strings' model.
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
* time for the first ramp and every code's period at 70% of nominal, below which the row fails
let stop = 1/(2*0.7*15.3*ratio^7)
foreach code 0 1 2 3 4 5 6 7
  let stop = stop + 1/(0.7*15.3*ratio^$code)
end
* OUT's first rising edge steps the code to 0 and each after it up by one; the run ends 20 us
* after the ninth, which ends code 7's period
let rises = 0
stop when v(out) > $&half
tran 1m $&stop 0 1m
while rises < 9
  let now = time[length(time) - 1]
  if now > stop - 1u
    break
  end
  let rises = rises + 1
  delete all
  if rises = 9
    let end_time = now + 20u
    stop when time > $&end_time
    resume
    break
  end
  let code = rises - 1
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let level2 = bit2*high
  let level1 = bit1*high
  let level0 = bit0*high
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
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
let rates = vector(8)*0
foreach code 0 1 2 3 4 5 6 7
  let nominal = 15.3*ratio^$code
  * a measure that finds nothing leaves its -1
  let edge1 = -1
  let edge2 = -1
  let edge3 = -1
  let crossing = -1
  let first_reset = -1
  let fire_end = -1
  let reset_end = -1
  let first = 2*$code + 1
  let middle = first + 1
  let last = first + 2
  meas tran edge1 when v(out)=$&half cross=$&first
  meas tran edge2 when v(out)=$&half cross=$&middle
  meas tran edge3 when v(out)=$&half cross=$&last
  echo code $code
  * no full period, or a period at another code than the counter's, reads -100%
  let error_pct = -100
  if edge3 > 0
    meas tran held2 find v(code2) at=$&edge2
    meas tran held1 find v(code1) at=$&edge2
    meas tran held0 find v(code0) at=$&edge2
    let held = (4*held2 + 2*held1 + held0)/high
    if abs(held - $code) < 0.1
      let rate = 1/(edge3 - edge1)
      let rates[$code] = rate
      let error_pct = 100*(rate/nominal - 1)
    end
  end
  print error_pct
  if edge2 > 0
    meas tran crossing when v(xdut.ramp)=v(xdut.vth) rise=1 td=$&edge1
  end
  if crossing > 0
    meas tran first_reset when v(xdut.fire)=$&half rise=1 td=$&crossing
  end
  if first_reset > 0
    meas tran fire_end when v(xdut.fire)=$&half fall=1 td=$&first_reset
    meas tran reset_end when v(xdut.done)=$&half rise=1 td=$&first_reset
  end
  if reset_end > 0
    let released = reset_end + 2e-6
    meas tran ramp_left find v(xdut.ramp) at=$&released
    meas tran tail_v find v(xdut.xcmp.tail) at=$&crossing
    let tail_headroom_v = high - tail_v
    let ramp_left_mv = ramp_left*1000
    let reset_us = (reset_end - first_reset)*1e6
    let timer_us = (reset_end - fire_end)*1e6
    let delay_us = (first_reset - crossing)*1e6
    print ramp_left_mv reset_us timer_us delay_us tail_headroom_v
  end
end
foreach code 1 2 3 4 5 6 7
  let step_pct = -100
  if rates[$code - 1] > 0
    let step_pct = 100*(rates[$code]/rates[$code - 1] - 1)
  end
  print step_pct
end
.endc
.end
