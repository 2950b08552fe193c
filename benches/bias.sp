* bias: operating point of rosc_core at codes 0 and 7
* The core runs whole as its schematic; its method is in doc/rosc_core.md.

XDUT vdd 0 en en32 en16 en8 en4 en2 en1 ichg vth pbias nbias startup rosc_core
* STARTUP's load in the tile is a copy of I_b / 4 from VDD; 1 GOhm to VDD stands in for it.
Rstartup startup vdd 1g
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ven32 en32 0 {vdd}
Ven16 en16 0 0
Ven8 en8 0 0
Ven4 en4 0 0
Ven2 en2 0 0
Ven1 en1 0 0
Vcharge ichg ramp 0
Vramp ramp 0 0.2

.include $ROOT/views/spice/xhigh_guard_rosc_core.spice

.control
set num_threads=1
set watched = ( pbias nbias vth xdut.xrail.vg xdut.xbias.r1t1 xdut.xbias.r1t2 xdut.xbias.r1t3 xdut.xbias.r1t4 xdut.xbias.r1t5 xdut.xbias.r1t6 xdut.xbias.r1t7 xdut.xbias.r1t8 xdut.xbias.r1t9 xdut.xbias.r1t10 xdut.xbias.r1t11 xdut.xbias.e8 xdut.xth.rt1 xdut.xth.rt2 xdut.xth.rt3 xdut.xth.rt4 xdut.xth.rt5 xdut.xth.rt6 xdut.xth.rt7 xdut.xth.rt8 xdut.xth.rt9 )
* V_th of code 0, kept where the second operating point can read it
let threshold = 0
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
let const.threshold = v(vth)
let bias_current_na = @m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8[id]*1e9
let threshold_v = v(vth)
let rail_v = v(xdut.vdda)
let follower_gate_v = v(xdut.xrail.vg)
let gate_headroom_v = v(vdd) - v(xdut.xrail.stack)
let mirror_gate_v = v(xdut.ref)
let cascode_bias_v = v(xdut.vcas)
let unit_drain_v = v(xdut.xcm.d32)
let supply_current_na = -i(vdd)*1e9
let code0_current_na = i(vcharge)*1e9
print bias_current_na threshold_v rail_v follower_gate_v gate_headroom_v
let code0_na_per_v = code0_current_na/threshold_v
let startup_leak_pa = @m.xdut.xbias.xs1.msky130_fd_pr__nfet_01v8_lvt[id]*1e12
print mirror_gate_v cascode_bias_v unit_drain_v supply_current_na code0_current_na code0_na_per_v startup_leak_pa
* code 7: groups 32, 16 and 2
let high = v(vdd)
alter ven16 dc = $&high
alter ven2 dc = $&high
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
let code7_current_na = i(vcharge)*1e9
let code7_supply_current_na = -i(vdd)*1e9
let code7_na_per_v = code7_current_na/const.threshold
print code7_current_na code7_supply_current_na code7_na_per_v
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
let disabled_supply_current_na = -i(vdd)*1e9
print disabled_supply_current_na
.endc
.end
