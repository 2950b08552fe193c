* toggle: the two phases' non-overlap and each held node's droop over 33 ms
XROW vdd 0 en 0 0 0 fire done hold gate clear phase1 phase1b phase2 phase2b en16 en8 en4 en2 en1 logic_row
XTOG vdd 0 clear phase1 phase1b phase2 phase2b out toggle
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
* four resets, each a firing of 3 us with DONE falling 2 ns after FIRE rises: the first two
* end 10 us after FIRE falls and leave MASTER held high and then low for 33 ms; the last two
* keep DONE low for 33 ms and leave STATE held low and then high
Vfire fire 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0
+ 34m 0 34.001m {vdd} 34.003m {vdd} 34.00301m 0
+ 68m 0 68.001m {vdd} 68.003m {vdd} 68.00301m 0
+ 102m 0 102.001m {vdd} 102.003m {vdd} 102.00301m 0)
Vdone done 0 pwl(0 {vdd} 1.002u {vdd} 1.003u 0 14u 0 14.001u {vdd}
+ 34.001002m {vdd} 34.001003m 0 34.014m 0 34.014001m {vdd}
+ 68.001002m {vdd} 68.001003m 0 101m 0 101.000001m {vdd}
+ 102.001002m {vdd} 102.001003m 0 135m 0 135.000001m {vdd})
.ic v(xtog.master)=0 v(xtog.state)=0
.option method=gear

.control
set num_threads=1
let high = @vdd[dc]
let half = high/2
tran 10n 136m 0 100u
* non-overlap at the first reset: phase 2 closes and phase 1 opens, then phase 1 closes and
* phase 2 opens again
meas tran phase2_closed when v(phase2)=$&half fall=1
meas tran phase1_opens when v(phase1b)=$&half fall=1
meas tran phase1_closed when v(phase1)=$&half fall=1
meas tran phase2_opens when v(phase2b)=$&half fall=1
let gap_2_to_1_ns = (phase1_opens - phase2_closed)*1e9
let gap_1_to_2_ns = (phase2_opens - phase1_closed)*1e9
print gap_2_to_1_ns gap_1_to_2_ns
* the same from the last of a phase's two lines to pass 10% of the swing to the first of the
* other's
let low = 0.1*high
let upper = 0.9*high
meas tran phase2_n_off when v(phase2)=$&low fall=1
meas tran phase2_p_off when v(phase2b)=$&upper rise=1
meas tran phase1_p_on when v(phase1b)=$&upper fall=1
meas tran phase1_n_on when v(phase1)=$&low rise=1
meas tran phase1_n_off when v(phase1)=$&low fall=1
meas tran phase1_p_off when v(phase1b)=$&upper rise=1
meas tran phase2_p_on when v(phase2b)=$&upper fall=1
meas tran phase2_n_on when v(phase2)=$&low rise=1
let edge_gap_2_to_1_ns = (min(phase1_p_on, phase1_n_on) - max(phase2_n_off, phase2_p_off))*1e9
let edge_gap_1_to_2_ns = (min(phase2_p_on, phase2_n_on) - max(phase1_n_off, phase1_p_off))*1e9
print edge_gap_2_to_1_ns edge_gap_1_to_2_ns
* OUT rises at the first reset's end and falls at the second's
meas tran out_high find v(out) at=20m
meas tran out_low find v(out) at=60m
print out_high out_low
* droop: each node's change over the 33 ms that it holds
meas tran master_high_start find v(xtog.master) at=0.5m
meas tran master_high_end find v(xtog.master) at=33.5m
meas tran master_low_start find v(xtog.master) at=34.5m
meas tran master_low_end find v(xtog.master) at=67.5m
meas tran state_low_start find v(xtog.state) at=68.5m
meas tran state_low_end find v(xtog.state) at=100.5m
meas tran state_high_start find v(xtog.state) at=102.5m
meas tran state_high_end find v(xtog.state) at=134.5m
let master_high_droop_mv = 1000*(master_high_start - master_high_end)
let master_low_droop_mv = 1000*(master_low_end - master_low_start)
let state_low_droop_mv = 1000*(state_low_end - state_low_start)
let state_high_droop_mv = 1000*(state_high_start - state_high_end)
print master_high_droop_mv master_low_droop_mv state_low_droop_mv state_high_droop_mv
.endc
.end
