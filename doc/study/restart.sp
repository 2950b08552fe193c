* restart: OUT's first full-swing edges from a set starting state at code 0
XDUT vdd 0 en 0 0 0 out rosc
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} {en_low} {vdd} {en_low + 1u} 0 {en_high} 0 {en_high + 1u} {vdd})

* start 1 to 24: the ramp at 0, at V_th or above it, the toggle's state, the timer's node and
* the comparator's output each low or high; 25 and 26: EN low in the first ramp for 1 ms, or
* for 3 us
.param start = 1
.param index = {min(start, 24) - 1}
.param ramp_start = {floor(index/8) == 0 ? 0 : (floor(index/8) == 1 ? 0.43 : 1.0)}
.param state_start = {floor(index/4) % 2 == 0 ? 0 : vdd}
.param timer_start = {floor(index/2) % 2 == 0 ? vdd : 0}
.param fire_start = {index % 2 == 0 ? 0 : vdd}
.param en_low = {start == 25 ? 20m : (start == 26 ? 10m : 1)}
.param en_high = {start == 25 ? 21m : (start == 26 ? 10.003m : 1.1)}
* the time counted from, read back by the control section through this resistor's value
Rbegin from_here 0 {1 + (start > 24 ? en_high : 0)}
.ic v(xdut.ramp)={ramp_start} v(xdut.xtog.state)={state_start} v(xdut.xtim.x)={timer_start} v(xdut.fire)={fire_start}

* OUT's changes, counted; the stop waits 20 us past the third
aout [out] [level_out] threshold
.model threshold adc_bridge(in_low={0.33*vdd} in_high={0.67*vdd})
aechoed level_out echoed echo
.model echo d_buffer(rise_delay=1e-6 fall_delay=1e-6)
achange [level_out echoed] change differ
.model differ d_xor
afirst firstb change null null first firstb flop
asecond secondb firstb null null second secondb flop
athird thirdb secondb null null third thirdb flop
alate third ended late
alevels [ended] [done] level
.model flop d_dff(ic=0)
.model late d_buffer(rise_delay=2e-5 fall_delay=2e-5)
.model level dac_bridge(out_low=0 out_high=1)
.option method=gear klu

.include $ROOT/views/spice/xhigh_guard_rosc.spice

.control
set num_threads=1
let high = @vdd[dc]
let period = 1/15.3
let start_time = @rbegin[resistance] - 1
* two periods of code 0 from the start, and a tenth more
let stop = start_time + 2.2*period
stop when v(done) > 0.5
tran 1m $&stop 0 1m
let low_level = 0.1*high
* OUT lifted by 1 V, so that a window's extreme is never read as an exact zero
let lifted = v(out) + 1
let high_level = 0.9*high
* the first two full swings either way after the start
let edges = vector(2)*0 - 1
let found = 0
let from = start_time
while found < 2
  let up = -1
  let down = -1
  meas tran up when v(out)=$&high_level rise=1 td=$&from
  meas tran down when v(out)=$&low_level fall=1 td=$&from
  let next = -1
  if up > 0
    meas tran before_up min lifted from=$&from to=$&up
    if before_up - 1 < low_level
      let next = up
    end
  end
  if down > 0
    meas tran before_down max lifted from=$&from to=$&down
    if before_down - 1 > high_level
      if next < 0 | down < next
        let next = down
      end
    end
  end
  if next < 0
    break
  end
  let edges[found] = next
  let found = found + 1
  let from = next + 1u
end
let first_edge_periods = -1
let second_edge_periods = -1
if edges[0] > 0
  let first_edge_periods = (edges[0] - start_time)/period
end
if edges[1] > 0
  let second_edge_periods = (edges[1] - start_time)/period
end
print first_edge_periods second_edge_periods
.endc
.end
