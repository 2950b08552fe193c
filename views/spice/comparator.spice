* comparator, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt comparator VDD VSS EN INP INN PBIAS OUT
XTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XLD DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XLO DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XG STAGE2 DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4
XGL STAGE2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XHS HSRC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1
XHW DP STAGE2 HSRC VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOFF STAGE2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XPAIR INP INN DP DN TAIL VDD input_pair
XS VDD VSS STAGE2 OUT schmitt
.ends comparator
.subckt input_pair INP INN DP DN TAIL BODY
XA DP INP TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XB DN INN TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XDUMMYP DP BODY DP BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
XDUMMYN DN BODY DN BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
.ends input_pair
.subckt schmitt VDD VSS IN OUT
XP1 P1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP2 OUT IN P1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP3 P1 OUT VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN2 OUT IN N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN3 N1 OUT VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
.ends schmitt
