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

.control
set num_threads=1
let high = @vdd[dc]
let half = high/2
* two of code 7's nominal periods, past the row's 1.5
let stop = 2/23.8
stop when v(done) > 0.5
tran 1m $&stop 0 1m uic
meas tran first_edge when v(out)=$&half rise=1
meas tran early_peak max v(out) from=0 to=10u
let out_early_v = early_peak
let first_edge_ms = first_edge*1e3
let first_edge_periods = first_edge*23.8
print first_edge_periods first_edge_ms out_early_v
.endc
.end
