* reset_timer, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt reset_timer VDD VSS EN FIRE PBIAS DONE
XSRC X PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XSET X FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOFF X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XCX VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 m=1 mult=1
XIN DONE XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIP DONE XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XS VDD VSS X XB schmitt
.ends reset_timer
.subckt schmitt VDD VSS IN OUT
XP1 P1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP2 OUT IN P1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP3 P1 OUT VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN2 OUT IN N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN3 N1 OUT VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
.ends schmitt
