* reset switch: on resistance and time constant on C_T, and off leakage from the ramp's top
* run_reset_switch.sh sets the section, temperature and gate voltage in the first lines below.
.lib SECTION_LINE
.option gmin=1e-15
.temp TEMPERATURE
.include ../../views/spice/reset_switch.spice
* on: 1 mV across the stack with the gate at the supply
XON ramp gate 0 reset_switch
Vgate gate 0 GATE_VOLTAGE
Vramp ramp 0 1m
* off: the ramp at V_th's top, 0.444 V, with the gate at VSS
XOFF top offgate 0 reset_switch
Voffgate offgate 0 0
Vtop top 0 0.444
.control
op
let r_on = 1m/(-i(vramp))
let tau_us = r_on*30.15e-12*1e6
let leak_pa = -i(vtop)*1e12
print r_on tau_us leak_pa
.endc
.end
