* mirror: each binary-weighted output against its ideal multiple of the unit current
* The reference takes 32 units of 17.2 pA. Every cascode gate is on, at the reference gate
* voltage less 0.2 V, which leaves the units about 0.2 V of drain-source voltage. The outputs
* are held at mid-supply by the sources that read their currents. A second operating point,
* printed as rail_error_pct, runs the mirror as the oscillator does: on a 0.95 V rail with the
* outputs at 0.3 V, the middle of the ramp. A third, printed as off_current_pa, pulls every
* cascode gate up to the rail, as a disabled output is, and reads what each output still passes.

.param unit_current = 17.2p
.param reference_units = 32

XDUT vdda ref vcas en32 en16 en8 en4 en2 en1 out32 out16 out8 out4 out2 out1 charge_mirror
VDDA vdda 0 {vdd}
IREF ref 0 {reference_units*unit_current}
BBIAS bias 0 v = v(ref) - 0.2
VVCAS vcas bias 0
VDISABLE disable 0 0
BEN32 en32 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
BEN16 en16 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
BEN8 en8 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
BEN4 en4 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
BEN2 en2 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
BEN1 en1 0 v = v(disable) > 0.5 ? v(vdda) : v(bias)
VOUT32 out32 0 {vdd/2}
VOUT16 out16 0 {vdd/2}
VOUT8 out8 0 {vdd/2}
VOUT4 out4 0 {vdd/2}
VOUT2 out2 0 {vdd/2}
VOUT1 out1 0 {vdd/2}

.control
set num_threads=1
op
print v(vdda) v(ref) v(bias)
let ratio_error_pct = 100*(i(VOUT32)/(32*17.2e-12) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT16)/(16*17.2e-12) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT8)/(8*17.2e-12) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT4)/(4*17.2e-12) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT2)/(2*17.2e-12) - 1)
print ratio_error_pct
let ratio_error_pct = 100*(i(VOUT1)/(1*17.2e-12) - 1)
print ratio_error_pct
alter VDDA dc = 0.95
alter VOUT32 dc = 0.3
alter VOUT16 dc = 0.3
alter VOUT8 dc = 0.3
alter VOUT4 dc = 0.3
alter VOUT2 dc = 0.3
alter VOUT1 dc = 0.3
op
print v(vdda) v(ref) v(bias)
* the cascode sources of the densest and the sparsest output
let cascode_source_v = v(xdut.d32)
print cascode_source_v
let cascode_source_v = v(xdut.d1)
print cascode_source_v
let rail_error_pct = 100*(i(VOUT32)/(32*17.2e-12) - 1)
print rail_error_pct
let rail_error_pct = 100*(i(VOUT16)/(16*17.2e-12) - 1)
print rail_error_pct
let rail_error_pct = 100*(i(VOUT8)/(8*17.2e-12) - 1)
print rail_error_pct
let rail_error_pct = 100*(i(VOUT4)/(4*17.2e-12) - 1)
print rail_error_pct
let rail_error_pct = 100*(i(VOUT2)/(2*17.2e-12) - 1)
print rail_error_pct
let rail_error_pct = 100*(i(VOUT1)/(1*17.2e-12) - 1)
print rail_error_pct
* disabled: every enable follows the rail
alter VDISABLE dc = 1
op
let off_current_pa = i(VOUT32)*1e12
print off_current_pa
let off_current_pa = i(VOUT16)*1e12
print off_current_pa
let off_current_pa = i(VOUT8)*1e12
print off_current_pa
let off_current_pa = i(VOUT4)*1e12
print off_current_pa
let off_current_pa = i(VOUT2)*1e12
print off_current_pa
let off_current_pa = i(VOUT1)*1e12
print off_current_pa
.endc
.end
