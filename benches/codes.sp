* codes: one full period of OUT at each code, after the first reset
* The tile starts from its operating point with EN high, the ramp held at 0 V and the toggle's
* state node at VSS by .ic, so the first ramp runs from an empty timing capacitor and the
* operating point has one solution. The comparator's first edge after the ramp crosses V_th
* is the first reset. OUT toggles within nanoseconds of that edge, so its edges are counted
* from the crossing: its first edge after the crossing and its third span one full period.
* error_pct is against 15.3 Hz times 1.06515 to the power of the code, and step_pct is each
* code's rate over the code below. ramp_left_mv is the ramp 2 us after the first reset ends,
* with the switch's charge released onto it, reset_us that reset's length from the
* comparator's rising edge, timer_us the part of it after the comparator's falling edge,
* delay_us the comparator's delay from the ramp crossing V_th, and tail_headroom_v what the
* comparator's tail device keeps of VDD at that crossing.
* The stop time allows three ramps at 70% of the nominal rate. Gear integration and KLU keep
* the hysteresis and the toggle's held nodes from ringing under the long steps of the ramp
* (doc/rosc_loop.md).

XDUT vdd 0 en code2 code1 code0 out rosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
.ic v(xdut.ramp)=0 v(xdut.xtog.state)=0
.option method=gear klu

.control
set num_threads=1
* figures kept across the runs, where each code's plot can reach them
let high = 0
let rates = vector(8)*0
let const.high = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  * each code starts from the same state, whatever the code before it left
  reset
  let level2 = floor($code/4)*const.high
  let level1 = (floor($code/2) - 2*floor($code/4))*const.high
  let level0 = ($code - 2*floor($code/2))*const.high
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  let nominal = 15.3*((23.8/15.3)^(1/7))^$code
  let stop = 3/(2*nominal*0.7)
  tran 1m $&stop 0 1m
  * a measure that finds nothing leaves its -1
  let crossing = -1
  let first_reset = -1
  let reset_end = -1
  let fire_end = -1
  let edge1 = -1
  let edge3 = -1
  meas tran crossing when v(xdut.ramp)=v(xdut.vth) rise=1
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
  * no full period inside the run reads -100%: the rate is then below 70% of nominal
  let error_pct = -100
  if edge3 > 0
    let rate = 1/(edge3 - edge1)
    let const.rates[$code] = rate
    let error_pct = 100*(rate/nominal - 1)
  end
  print error_pct
  if reset_end > 0
    let released = reset_end + 2e-6
    meas tran ramp_left find v(xdut.ramp) at=$&released
    meas tran tail_v find v(xdut.xcmp.tail) at=$&crossing
    let tail_headroom_v = const.high - tail_v
    let ramp_left_mv = ramp_left*1000
    let reset_us = (reset_end - first_reset)*1e6
    let timer_us = (reset_end - fire_end)*1e6
    let delay_us = (first_reset - crossing)*1e6
    print ramp_left_mv reset_us timer_us delay_us tail_headroom_v
  end
  destroy
end
foreach code 1 2 3 4 5 6 7
  let step_pct = -100
  if const.rates[$code - 1] > 0
    let step_pct = 100*(const.rates[$code]/const.rates[$code - 1] - 1)
  end
  print step_pct
end
.endc
.end
