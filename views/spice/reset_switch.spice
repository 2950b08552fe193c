* reset_switch, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt reset_switch RAMP GATE VSS
XS1 RAMP GATE MID1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
XS2 MID1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
.ends reset_switch
