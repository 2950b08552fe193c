* Start-up of rosc_core's bias: EN rises at 10 us with VDD already on, the core's schematic
* Prints PBIAS at 1, 2, 4, 8 and 16 ms; it settles near VDD - 0.75 V once the core runs.
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.option gmin=1e-15
.temp {temp}
.include {netlist}
XDUT vdd 0 en vdd 0 0 0 0 0 ichg vth pbias nbias startup rosc_core
* STARTUP's load in the tile is a copy of I_b / 4 from VDD; 1 GOhm to VDD stands in for it.
Rstartup startup vdd 1g
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10u 0 11u {vdd})
Vcharge ichg ramp 0
Vramp ramp 0 0.2
.control
set num_threads=1
tran 20u 16.5m
meas tran pbias_1ms find v(pbias) at=1m
meas tran pbias_2ms find v(pbias) at=2m
meas tran pbias_4ms find v(pbias) at=4m
meas tran pbias_8ms find v(pbias) at=8m
meas tran pbias_16ms find v(pbias) at=16m
.endc
.end
