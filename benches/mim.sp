* mim: each group of the MiM array against its ideal share of the whole
* Each group's top plate is driven in turn at 100 kHz with every other port at AC ground,
* so the group's capacitance includes its wiring and its coupling to the other group.

XDUT topa bota topb botb timing_capacitor
VTOPA topa 0 DC {vdd} AC 1
VTOPB topb 0 DC {vdd} AC 0
VBOTA bota 0 DC 0
VBOTB botb 0 DC 0

.control
set num_threads=1
ac lin 1 100k 100k
alter @VTOPA[acmag] = 0
alter @VTOPB[acmag] = 1
ac lin 1 100k 100k
* the first run's plot is ac1, the second's ac2
let ca = abs(ac1.vtopa#branch)/(2*pi*100e3)
let cb = abs(ac2.vtopb#branch)/(2*pi*100e3)
let ca_pf = ca*1e12
let cb_pf = cb*1e12
print ca_pf cb_pf
* groups A and B hold equal numbers of units
let ratio_error_pct = 100*(ca/(ca+cb)/0.5 - 1)
print ratio_error_pct
let ratio_error_pct = 100*(cb/(ca+cb)/0.5 - 1)
print ratio_error_pct
.endc
.end
