* unit_drain: how much a charge-mirror unit's current moves with its drain voltage
* A diode-connected unit sets the gate for 11.47 pA; a copy of it is read at a source-drain
* voltage of 0.15 V and of 0.3 V. run_unit_drain.sh fills in the kit, corner and temperature.
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
.option gmin=1e-15
.param vdda = 0.95

VDDA vdda 0 {vdda}
IREF gate 0 11.47p
XDIODE gate gate vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 m=1
XCOPY drain gate vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 m=1
VDRAIN drain 0 {vdda - 0.15}

.control
set num_threads=1
op
let near = i(VDRAIN)
alter VDRAIN dc = 0.65
op
let change_pct = 100*(i(VDRAIN)/op1.near - 1)
print change_pct
.endc
.end
