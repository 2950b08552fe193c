* psrr: charging-current rejection of VDD at 100 kHz, codes 0 and 7
* The core's blocks are instanced one by one, so each laid-out block runs as its extraction.

XBIAS vdd 0 en pbias nbias startup bias_core
* STARTUP's load in the tile is a copy of I_b / 4 from VDD; 1 GOhm to VDD stands in for it.
Rstartup startup vdd 1g
XRAIL vdd 0 pbias nbias vdda quiet_rail
XTH vdd 0 nbias vth idiv threshold
XCB vdda 0 idiv en32 en16 en8 en4 en2 en1 ref vcas cg32 cg16 cg8 cg4 cg2 cg1 charge_bias
XCM vdda 0 ref vcas cg32 cg16 cg8 cg4 cg2 cg1 ichg ichg ichg ichg ichg ichg charge_mirror
Vdd vdd 0 dc {vdd} ac 1
Een en 0 vdd 0 1
Een32 en32 0 vdd 0 1
Een16 en16 0 vdd 0 0
Een8 en8 0 vdd 0 0
Een4 en4 0 vdd 0 0
Een2 en2 0 vdd 0 0
Een1 en1 0 vdd 0 0
Vcharge ichg ramp 0
Vramp ramp 0 0.2

.include $ROOT/views/spice/xhigh_guard_core_blocks.spice

.control
set num_threads=1
set watched = ( pbias nbias vth xrail.vg xbias.r1t1 xbias.r1t2 xbias.r1t3 xbias.r1t4 xbias.r1t5 xbias.r1t6 xbias.r1t7 xbias.r1t8 xbias.r1t9 xbias.r1t10 xbias.r1t11 xbias.e8 xth.rt1 xth.rt2 xth.rt3 xth.rt4 xth.rt5 xth.rt6 xth.rt7 xth.rt8 xth.rt9 )
* figures of the operating point, kept where the ac plot can read them
let supply = 0
let charge = 0
foreach code 0 7
  if $code = 7
    * 50 units: groups 32, 16 and 2
    alter @een16[gain] = 1
    alter @een2[gain] = 1
  end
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
  let const.supply = v(vdd)
  let const.charge = i(vcharge)
  echo code $code
  let charge_current_na = i(vcharge)*1e9
  print charge_current_na
  ac lin 1 100k 100k
  let psrr_db = 20*log10((1/const.supply)/(abs(i(vcharge))/const.charge))
  print psrr_db
  let rail_ripple_db = 20*log10(abs(v(vdda)))
  print rail_ripple_db
end
.endc
.end
