* startup: OUT's first full-swing edge after EN rises, in periods of code 7
* The tile starts from its operating point with EN low and VDD on (doc/rosc_characterisation.md).

XDUT vdd 0 en vdd vdd vdd out rosc
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1u {vdd})

.option method=gear klu

.include $ROOT/views/spice/xhigh_guard_rosc.spice

.control
set num_threads=1
set watched = ( xdut.pbias xdut.nbias xdut.vth xdut.xcore.xrail.vg xdut.xcore.xbias.r1t1 xdut.xcore.xbias.r1t2 xdut.xcore.xbias.r1t3 xdut.xcore.xbias.r1t4 xdut.xcore.xbias.r1t5 xdut.xcore.xbias.r1t6 xdut.xcore.xbias.r1t7 xdut.xcore.xbias.r1t8 xdut.xcore.xbias.r1t9 xdut.xcore.xbias.r1t10 xdut.xcore.xbias.r1t11 xdut.xcore.xbias.e8 xdut.xcore.xth.rt1 xdut.xcore.xth.rt2 xdut.xcore.xth.rt3 xdut.xcore.xth.rt4 xdut.xcore.xth.rt5 xdut.xcore.xth.rt6 xdut.xcore.xth.rt7 xdut.xcore.xth.rt8 xdut.xcore.xth.rt9 )
let high = @vdd[dc]
let half = high/2
* two of code 7's nominal periods, past the row's 1.5
let stop = 2/23.8
stop when v(out) > $&half
tran 1m $&stop 0 1m
* the run ends 20 us after OUT's first rising edge, so that the edge is in the data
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
meas tran first_edge when v(out)=$&half rise=1
meas tran early_peak max v(out) from=0 to=10u
let out_early_v = early_peak
let first_edge_ms = first_edge*1e3
let first_edge_periods = first_edge*23.8
print first_edge_periods first_edge_ms out_early_v
.endc
.end
