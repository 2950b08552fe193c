* startup: OUT's first full-swing edge after EN rises, in periods of code 7
* Every node of the tile starts discharged (uic), with VDD on and the code at 7, and EN rises
* from t = 0 in 1 us. first_edge_periods is the time of OUT's first rising edge times code 7's
* nominal rate, 23.8 Hz, and the transient stops 20 us after that edge. out_early_v is the
* highest OUT reads in the first 10 us, while the discharged logic settles, and must stay far
* below VDD / 2.

XDUT vdd 0 en vdd vdd vdd out rosc
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1u {vdd})

aout [out] [rise] threshold
.model threshold adc_bridge(in_low={0.33*vdd} in_high={0.67*vdd})
* the stop waits 20 us past the edge, so that the edge is in the data
alate rise ended late
.model late d_buffer(rise_delay=2e-5 fall_delay=2e-5)
adone [ended] [done] level
.model level dac_bridge(out_low=0 out_high=1)
.option method=gear klu

.include $ROOT/views/spice/xhigh_guard_rosc.spice

.control
set num_threads=1
set watched = ( xdut.pbias xdut.nbias xdut.vth xdut.xcore.xrail.vg xdut.xcore.xbias.r1t1 xdut.xcore.xbias.r1t2 xdut.xcore.xbias.r1t3 xdut.xcore.xbias.r1t4 xdut.xcore.xbias.r1t5 xdut.xcore.xbias.r1t6 xdut.xcore.xbias.r1t7 xdut.xcore.xbias.r1t8 xdut.xcore.xbias.r1t9 xdut.xcore.xbias.r1t10 xdut.xcore.xbias.r1t11 xdut.xcore.xbias.e8 xdut.xcore.xth.rt1 xdut.xcore.xth.rt2 xdut.xcore.xth.rt3 xdut.xcore.xth.rt4 xdut.xcore.xth.rt5 xdut.xcore.xth.rt6 xdut.xcore.xth.rt7 xdut.xcore.xth.rt8 xdut.xcore.xth.rt9 )
let high = @vdd[dc]
let half = high/2
* two of code 7's nominal periods, past the row's 1.5
let stop = 2/23.8
stop when v(done) > 0.5
tran 1m $&stop 0 1m uic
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
