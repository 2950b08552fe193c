* mirror: each binary-weighted output against its ideal multiple of the unit current
* The reference takes 32 units of 17.2 pA. Every cascode gate is on, at the reference gate
* voltage less 0.2 V, which leaves the units about 0.2 V of drain-source voltage. The outputs
* are held at mid-supply by the sources that read their currents.

.param unit_current = 17.2p
.param reference_units = 32

XDUT vdda ref vcas en32 en16 en8 en4 en2 en1 out32 out16 out8 out4 out2 out1 charge_mirror
VDDA vdda 0 {vdd}
IREF ref 0 {reference_units*unit_current}
BBIAS bias 0 v = v(ref) - 0.2
VVCAS vcas bias 0
VEN32 en32 bias 0
VEN16 en16 bias 0
VEN8 en8 bias 0
VEN4 en4 bias 0
VEN2 en2 bias 0
VEN1 en1 bias 0
VOUT32 out32 0 {vdd/2}
VOUT16 out16 0 {vdd/2}
VOUT8 out8 0 {vdd/2}
VOUT4 out4 0 {vdd/2}
VOUT2 out2 0 {vdd/2}
VOUT1 out1 0 {vdd/2}

.control
set num_threads=1
op
let unit = 17.2e-12
print v(vdda) v(ref) v(bias)
let ratio_error_pct = 100*(i(VOUT32)/(32*unit) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT16)/(16*unit) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT8)/(8*unit) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT4)/(4*unit) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT2)/(2*unit) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT1)/(1*unit) - 1)
print ratio_error_pct
.endc
.end
