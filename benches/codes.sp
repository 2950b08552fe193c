* codes: one full period of OUT at each code, after the first reset
* One transient runs the eight codes in turn, each in a slot of four ramps at 70% of its
* nominal rate: slot k starts at the sum over the codes below it of 4 / (2 x 0.7 x 15.3 Hz
* x 1.06515^code), which the code sources' steps below and the control script both use. The
* tile starts from its operating point with EN high, the ramp held at 0 V and the toggle's
* state node at VSS by .ic, so the operating point has one solution, found once.
* A code's step disturbs the cascode bias, so each slot lets one ramp go by: the comparator's
* first edge after the ramp's second crossing of V_th in the slot is the first reset counted
* at that code. OUT toggles within nanoseconds of that edge, so its edges are counted from the
* crossing: its first edge after the crossing and its third span one full period, which must
* end inside the slot. error_pct is against 15.3 Hz times 1.06515 to the power of the code,
* and step_pct is each code's rate over the code below. ramp_left_mv is the ramp 2 us after
* the first reset ends, with the switch's charge released onto it, reset_us that reset's
* length from the comparator's rising edge, timer_us the part of it after the comparator's
* falling edge, delay_us the comparator's delay from the ramp crossing V_th, and
* tail_headroom_v what the comparator's tail device keeps of VDD at that crossing.
* Gear integration and KLU keep the hysteresis and the toggle's held nodes from ringing under
* the long steps of the ramp (doc/rosc_loop.md).

XDUT vdd 0 en code2 code1 code0 out rosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcode2 code2 0 pwl(0 0 0.186741 0 0.186742 0 0.362060 0 0.362061 0 0.526655 0 0.526656 0 0.681182 0 0.681183 {vdd} 0.826256 {vdd} 0.826257 {vdd} 0.962457 {vdd} 0.962458 {vdd} 1.090327 {vdd} 1.090328 {vdd})
Vcode1 code1 0 pwl(0 0 0.186741 0 0.186742 0 0.362060 0 0.362061 {vdd} 0.526655 {vdd} 0.526656 {vdd} 0.681182 {vdd} 0.681183 0 0.826256 0 0.826257 0 0.962457 0 0.962458 {vdd} 1.090327 {vdd} 1.090328 {vdd})
Vcode0 code0 0 pwl(0 0 0.186741 0 0.186742 {vdd} 0.362060 {vdd} 0.362061 0 0.526655 0 0.526656 {vdd} 0.681182 {vdd} 0.681183 0 0.826256 0 0.826257 {vdd} 0.962457 {vdd} 0.962458 0 1.090327 0 1.090328 {vdd})
.ic v(xdut.ramp)=0 v(xdut.xtog.state)=0
* The operating point starts from the core's bias near tt. Started from zero, some runs of one
* operating point per code ended in an ngspice error in the resistor strings' model.
.nodeset v(xdut.xcore.xbias.ngate)=0.95 v(xdut.xcore.xbias.e1)=0.49 v(xdut.xcore.xbias.e8)=0.43
+ v(xdut.xcore.xbias.r1top)=0.49 v(xdut.xcore.xbias.r1t1)=0.48 v(xdut.xcore.xbias.r1t2)=0.47 v(xdut.xcore.xbias.r1t3)=0.46 v(xdut.xcore.xbias.r1t4)=0.45 v(xdut.xcore.xbias.r1t5)=0.44
+ v(xdut.pbias)=1.12 v(xdut.nbias)=0.42 v(xdut.xcore.xrail.stack)=1.24 v(xdut.xcore.xrail.vg)=1.24
+ v(xdut.xcore.vdda)=0.93 v(xdut.xcore.xth.pgate)=0.8 v(xdut.vth)=0.43 v(xdut.xcore.idiv)=0.26
+ v(xdut.xcore.ref)=0.42 v(xdut.xcore.vcas)=0.25
+ v(xdut.xcore.xth.rt1)=0.387 v(xdut.xcore.xth.rt2)=0.344 v(xdut.xcore.xth.rt3)=0.301 v(xdut.xcore.xth.rt4)=0.258 v(xdut.xcore.xth.rt5)=0.215 v(xdut.xcore.xth.rt6)=0.172 v(xdut.xcore.xth.rt7)=0.129 v(xdut.xcore.xth.rt8)=0.086 v(xdut.xcore.xth.rt9)=0.043
.option method=gear klu

.control
set num_threads=1
let high = @vdd[dc]
let ratio = (23.8/15.3)^(1/7)
let rates = vector(8)*0
let starts = vector(9)*0
foreach code 0 1 2 3 4 5 6 7
  let starts[$code + 1] = starts[$code] + 4/(2*0.7*15.3*ratio^$code)
end
let stop = starts[8]
tran 1m $&stop 0 1m
foreach code 0 1 2 3 4 5 6 7
  let nominal = 15.3*ratio^$code
  let slot = starts[$code]
  let slot_end = starts[$code + 1]
  * a measure that finds nothing leaves its -1
  let crossing = -1
  let first_reset = -1
  let reset_end = -1
  let fire_end = -1
  let edge1 = -1
  let edge3 = -1
  meas tran crossing when v(xdut.ramp)=v(xdut.vth) rise=2 td=$&slot
  if crossing > 0
    meas tran first_reset when v(xdut.fire)=0.9 rise=1 td=$&crossing
  end
  if first_reset > 0
    meas tran fire_end when v(xdut.fire)=0.9 fall=1 td=$&first_reset
    meas tran reset_end when v(xdut.done)=0.9 rise=1 td=$&first_reset
    meas tran edge1 when v(out)=0.9 cross=1 td=$&crossing
    meas tran edge3 when v(out)=0.9 cross=3 td=$&crossing
  end
  echo code $code
  * no full period inside the slot reads -100%: the rate is then below 70% of nominal
  let error_pct = -100
  if edge3 > 0
    if edge3 < slot_end
      let rate = 1/(edge3 - edge1)
      let rates[$code] = rate
      let error_pct = 100*(rate/nominal - 1)
    end
  end
  print error_pct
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
