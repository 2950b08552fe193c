* res: each segment of the threshold resistor against the mean of the active segments
* The source at T0 drives the string from {vdd}/2 to T10 at ground, so every segment carries
* the same current and its voltage reads its resistance. The taps between are left to the
* string, as a trim switch that is off leaves them.

XDUT t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vss threshold_resistor
VT0 t0 0 {vdd/2}
VT10 t10 0 0
VVSS vss 0 0

.control
set num_threads=1
op
let current = -i(VT0)
let total_mohm = v(t0)/current*1e-6
print total_mohm
let seg = vector(10)
let seg[0] = v(t0) - v(t1)
let seg[1] = v(t1) - v(t2)
let seg[2] = v(t2) - v(t3)
let seg[3] = v(t3) - v(t4)
let seg[4] = v(t4) - v(t5)
let seg[5] = v(t5) - v(t6)
let seg[6] = v(t6) - v(t7)
let seg[7] = v(t7) - v(t8)
let seg[8] = v(t8) - v(t9)
let seg[9] = v(t9) - v(t10)
let mean = mean(seg)
let ratio_error_pct = 100*(seg[0]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[1]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[2]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[3]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[4]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[5]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[6]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[7]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[8]/mean - 1)
print ratio_error_pct
let ratio_error_pct = 100*(seg[9]/mean - 1)
print ratio_error_pct
.endc
.end
