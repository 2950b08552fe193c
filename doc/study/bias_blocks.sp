* bias_blocks: operating point of the core's blocks one by one, codes 0 and 7
XBIAS vdd_bias 0 en pbias nbias startup bias_core
* STARTUP's load in the tile is a copy of I_b / 4 from VDD; 1 GOhm to VDD stands in for it.
Rstartup startup vdd_bias 1g
XRAIL vdd 0 pbias nbias vdda quiet_rail
XTH vdd_th 0 nbias vth idiv threshold
XCB vdda 0 idiv en32 en16 en8 en4 en2 en1 ref vcas cg32 cg16 cg8 cg4 cg2 cg1 charge_bias
XCM vdda 0 ref vcas cg32 cg16 cg8 cg4 cg2 cg1 ichg ichg ichg ichg ichg ichg charge_mirror
Vdd vdd 0 {vdd}
Vbias_supply vdd vdd_bias 0
Vth_supply vdd vdd_th 0
Ven en 0 {vdd}
Ven32 en32 0 {vdd}
Ven16 en16 0 0
Ven8 en8 0 0
Ven4 en4 0 0
Ven2 en2 0 0
Ven1 en1 0 0
Vcharge ichg ramp 0
Vramp ramp 0 0.2

.include $ROOT/views/spice/xhigh_guard_core_blocks.spice

.control
set num_threads=1
set watched = ( pbias nbias vth xrail.vg xbias.r1t1 xbias.r1t2 xbias.r1t3 xbias.r1t4 xbias.r1t5 xbias.r1t6 xbias.r1t7 xbias.r1t8 xbias.r1t9 xbias.r1t10 xbias.r1t11 xbias.e8 xth.rt1 xth.rt2 xth.rt3 xth.rt4 xth.rt5 xth.rt6 xth.rt7 xth.rt8 xth.rt9 )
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
* the core's three copies of I_b are its whole draw from VDD
let bias_current_na = i(vbias_supply)/3*1e9
let threshold_branch_na = i(vth_supply)*1e9
let threshold_v = v(vth)
let rail_v = v(vdda)
let follower_gate_v = v(xrail.vg)
let mirror_gate_v = v(ref)
let cascode_bias_v = v(vcas)
let supply_current_na = -i(vdd)*1e9
let code0_current_na = i(vcharge)*1e9
let code0_na_per_v = code0_current_na/threshold_v
print bias_current_na threshold_branch_na threshold_v rail_v follower_gate_v mirror_gate_v cascode_bias_v supply_current_na code0_current_na code0_na_per_v
* code 7: groups 32, 16 and 2
let high = v(vdd)
alter ven16 dc = $&high
alter ven2 dc = $&high
op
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
.endc
.end
