* floorplan: each group of the timing capacitor as the floorplan places it, against its ideal share
* Each group's top plate is driven in turn at 100 kHz with every other port at AC ground.

XDUT 0 vdd 0 0 0 0 0 topa bota topb botb rosc_floorplan
VDD vdd 0 DC {vdd}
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
let ca = abs(ac1.vtopa#branch)/(2*pi*100e3)
let cb = abs(ac2.vtopb#branch)/(2*pi*100e3)
let ca_pf = ca*1e12
let cb_pf = cb*1e12
print ca_pf cb_pf
let ratio_error_pct = 100*(ca/(ca+cb)/0.5 - 1)
print ratio_error_pct
let ratio_error_pct = 100*(cb/(ca+cb)/0.5 - 1)
print ratio_error_pct
.endc
.end
