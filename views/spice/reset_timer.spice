* reset_timer, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt reset_timer VDD VSS EN FIRE PBIAS STARTUP DONE HOLD READY
XSRC X PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XSET X FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOFF X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XCX VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 m=1 mult=1
XIN DONE XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIP DONE XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSL STARTUP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XWN1 WAITING EN WAITN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XWN2 WAITN STARTUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XWP1 WAITING EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XWP2 WAITING STARTUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XHSRC1 HS1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC2 HS2 PBIAS HS1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC3 HS3 PBIAS HS2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC4 HS4 PBIAS HS3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC5 HS5 PBIAS HS4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC6 HS6 PBIAS HS5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC7 HS7 PBIAS HS6 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC8 HS8 PBIAS HS7 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC9 HS9 PBIAS HS8 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC10 HS10 PBIAS HS9 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC11 HS11 PBIAS HS10 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC12 HS12 PBIAS HS11 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC13 HS13 PBIAS HS12 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC14 HS14 PBIAS HS13 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC15 HS15 PBIAS HS14 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHSRC16 START PBIAS HS15 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHRST START WAITING VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XCH VSS START VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2
XH1N STARTING START VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XH1P STARTING START VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XH2N READY STARTING VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XH2P READY STARTING VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XH3N HOLD READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XH3P HOLD READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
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
