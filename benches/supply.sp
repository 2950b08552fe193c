* supply: codes 0 and 7 at VDD 1.62, 1.8 and 1.98 V in one transient
* The control section steps six states, one ramp each, at OUT's edges (doc/rosc_characterisation.md).

XDUT vdd 0 vdd code code code out rosc
Vlevel level 0 {vdd}
Bsupply supply 0 V = {vdd}*(1 + 0.1*((1 - v(bit2))*(2*v(bit0)*v(bit1) - v(bit0) - v(bit1)) + v(bit2)*(1 - v(bit1)*v(bit0))))
Rsupply supply smooth 100k
Csupply smooth 0 1n
Evdd vdd 0 smooth 0 1
Bcode code 0 V = v(vdd)*((1 - v(bit2))*v(bit1) + v(bit2)*(1 - v(bit0))*(1 - v(bit1)))

* the state's bits, which the control section alters at OUT's edges; the first ramp runs in
* state 7, at code 0 and 1.8 V
Vbit2 bit2 0 dc 1
Vbit1 bit1 0 dc 1
Vbit0 bit0 0 dc 1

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
let nominal_v = @vlevel[dc]
let half = nominal_v/2
let ratio = (23.8/15.3)^(1/7)
* the first ramp and the six states' ramps at 70% of nominal
let stop = 4/(2*0.7*15.3) + 3/(2*0.7*15.3*ratio^7)
* OUT's edge s + 1 starts state s; the run ends 20 us after its seventh edge, which ends state 5
let edges = 0
stop when v(out) > $&half
tran 1m $&stop 0 1m
while edges < 7
  let now = time[length(time) - 1]
  if now > stop - 1u
    break
  end
  let edges = edges + 1
  delete all
  if edges = 7
    let end_time = now + 20u
    stop when time > $&end_time
    resume
    break
  end
  let state = edges - 1
  let bit2 = floor(state/4)
  let bit1 = floor(state/2) - 2*bit2
  let bit0 = state - 2*floor(state/2)
  alter vbit2 dc = $&bit2
  alter vbit1 dc = $&bit1
  alter vbit0 dc = $&bit0
  if edges % 2 = 1
    stop when v(out) < $&half
  else
    stop when v(out) > $&half
  end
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
* each state's rate, where its ramp ran at the supply and code it should have
let want_supply = vector(6)*0
let want_supply[0] = 1
let want_supply[1] = 0.9
let want_supply[2] = 0.9
let want_supply[3] = 1
let want_supply[4] = 1.1
let want_supply[5] = 1.1
let want_code = vector(6)*0
let want_code[2] = 1
let want_code[3] = 1
let want_code[4] = 1
let rates = vector(6)*0
foreach state 0 1 2 3 4 5
  let edge1 = -1
  let edge2 = -1
  let opening = $state + 1
  let closing = $state + 2
  meas tran edge1 when v(out)=$&half cross=$&opening
  meas tran edge2 when v(out)=$&half cross=$&closing
  if edge2 > 0
    let ramp_middle = (edge1 + edge2)/2
    meas tran supply_v find v(vdd) at=$&ramp_middle
    meas tran code_v find v(code) at=$&ramp_middle
    let code_read = code_v/supply_v
    if abs(supply_v/nominal_v - want_supply[$state]) < 0.005
      if abs(code_read - want_code[$state]) < 0.05
        let rates[$state] = 1/(2*(edge2 - edge1))
        let rate_hz = rates[$state]
        print code_read rate_hz
      end
    end
    if want_supply[$state] < 0.95
      meas tran crossing when v(xdut.ramp)=v(xdut.vth) rise=1 td=$&edge1
      meas tran rail_v find v(xdut.xcore.vdda) at=$&crossing
      meas tran follower_gate_v find v(xdut.xcore.xrail.vg) at=$&crossing
      meas tran tail_v find v(xdut.xcmp.tail) at=$&crossing
      let tail_vds_v = supply_v - tail_v
      print tail_vds_v
    end
  end
end
* code 0 in states 0 (1.8 V), 1 (1.62 V) and 5 (1.98 V), code 7 in states 3, 2 and 4
foreach code 0 7
  let shift_pct = 100
  if $code = 0
    let middle = rates[0]
    let low = rates[1]
    let high = rates[5]
  else
    let middle = rates[3]
    let low = rates[2]
    let high = rates[4]
  end
  if low*middle*high > 0
    let highest = middle
    let lowest = middle
    if low > highest
      let highest = low
    end
    if high > highest
      let highest = high
    end
    if low < lowest
      let lowest = low
    end
    if high < lowest
      let lowest = high
    end
    let shift_pct = 100*(highest - lowest)/middle
  end
  print shift_pct
end
.endc
.end
