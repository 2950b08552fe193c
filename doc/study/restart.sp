* restart: OUT's edges at code 0 from a set state of the loop's memories, or after EN low
XDUT vdd 0 en 0 0 0 out rosc
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} {en_low} {vdd} {en_low + 10n} 0 {en_high} 0 {en_high + 10n} {vdd})

* Starts 1 to 96 set every combination of the ramp (0 V, 0.43 V, 1.0 V), MASTER, STATE, the
* timer's node, the start hold's node and the comparator's output, with EN high throughout.
* Starts 97 to 116 pull EN low for 1 us, 3 us, 30 us, 1 ms or 10 ms, in a ramp (at 5 ms,
* from 0.2 V) or in a reset (3 us after a start with the ramp at 1.0 V), with OUT low or high.
.param start = 1
.param set_state = {start <= 96}
.param index = {set_state ? start - 1 : start - 97}
.param case = {floor(index/4)}
.param in_reset = {floor(index/2) % 2}
.param out_high = {index % 2}
.param duration = {case == 0 ? 1u : (case == 1 ? 3u : (case == 2 ? 30u : (case == 3 ? 1m : 10m)))}
.param ramp_start = {set_state ? (floor(index/32) == 0 ? 0 : (floor(index/32) == 1 ? 0.43 : 1.0)) : (in_reset ? 1.0 : 0.2)}
.param master_start = {set_state ? (floor(index/16) % 2)*vdd : out_high*vdd}
.param state_start = {set_state ? (floor(index/8) % 2)*vdd : out_high*vdd}
.param timer_start = {set_state ? (floor(index/4) % 2 == 0 ? vdd : 0) : vdd}
.param hold_start = {set_state ? (floor(index/2) % 2 == 0 ? vdd : 0) : vdd}
.param fire_start = {set_state ? (index % 2)*vdd : 0}
.param en_low = {set_state ? 1 : (in_reset ? 3u : 5m)}
.param en_high = {set_state ? 1.1 : en_low + duration}
* the time counted from, read back by the control section through this resistor's value
Rbegin from_here 0 {1 + (set_state ? 0 : en_high + 10n)}
.ic v(xdut.ramp)={ramp_start} v(xdut.xtog.master)={master_start} v(xdut.xtog.state)={state_start}
+ v(xdut.xtim.x)={timer_start} v(xdut.xtim.start)={hold_start} v(xdut.fire)={fire_start}
.option method=gear klu

.include $ROOT/views/spice/xhigh_guard_rosc.spice

.control
set num_threads=1
let high = @vdd[dc]
let half = high/2
let period = 1/15.3
let start_time = @rbegin[resistance] - 1
* The run ends 20 us after OUT's fourth crossing of half of VDD after the start, or 3.5
* periods of code 0 after the start.
let stop = start_time + 3.5*period
let look = start_time + 1u
stop when time > $&look
tran 1m $&stop 0 1m
let crossings = 0
while crossings < 4
  let now = time[length(time) - 1]
  if now > stop - 1u
    break
  end
  let out_now = v(out)[length(time) - 1]
  delete all
  if out_now > half
    stop when v(out) < $&half
  else
    stop when v(out) > $&half
  end
  resume
  let now = time[length(time) - 1]
  if now < stop - 1u
    let crossings = crossings + 1
  end
end
let now = time[length(time) - 1]
delete all
if now < stop - 1u
  let end_time = now + 20u
  stop when time > $&end_time
  resume
  delete all
end
let stop = time[length(time) - 1]
* a measure that finds nothing leaves its -1
let edge1 = -1
let edge2 = -1
let edge3 = -1
let edge4 = -1
let fire1 = -1
let fire2 = -1
let hold_end = -1
meas tran edge1 when v(out)=$&half cross=1 td=$&start_time
meas tran edge2 when v(out)=$&half cross=2 td=$&start_time
meas tran edge3 when v(out)=$&half cross=3 td=$&start_time
meas tran edge4 when v(out)=$&half cross=4 td=$&start_time
meas tran fire1 when v(xdut.fire)=$&half rise=1 td=$&start_time
* the next firing after the first, a ramp later; a second crossing within the first is one firing
let after_first = start_time + 1m
if fire1 > 0
  let after_first = fire1 + 1m
end
meas tran fire2 when v(xdut.fire)=$&half rise=1 td=$&after_first
meas tran hold_end when v(xdut.hold)=$&half fall=1 td=$&start_time
* V_th where the start hold ends, and settled at the end of the run
let vth_hold_v = -1
if hold_end > 0
  meas tran vth_hold_v find v(xdut.vth) at=$&hold_end
end
let settled = stop - 10u
meas tran vth_end_v find v(xdut.vth) at=$&settled
let first_ms = -1
let second_ms = -1
let third_ms = -1
let fourth_ms = -1
let fire1_ms = -1
let fire2_ms = -1
let hold_end_ms = -1
if edge1 > 0
  let first_ms = 1e3*(edge1 - start_time)
end
if edge2 > 0
  let second_ms = 1e3*(edge2 - start_time)
end
if edge3 > 0
  let third_ms = 1e3*(edge3 - start_time)
end
if edge4 > 0
  let fourth_ms = 1e3*(edge4 - start_time)
end
if fire1 > 0
  let fire1_ms = 1e3*(fire1 - start_time)
end
if fire2 > 0
  let fire2_ms = 1e3*(fire2 - start_time)
end
if hold_end > 0
  let hold_end_ms = 1e3*(hold_end - start_time)
end
print first_ms second_ms third_ms fourth_ms fire1_ms fire2_ms hold_end_ms vth_hold_v vth_end_v
.endc
.end
