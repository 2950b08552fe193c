* toggle, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt toggle VDD VSS CLEAR PHASE1 PHASE1B PHASE2 PHASE2B OUT
XMIP MP STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XMWP MASTER PHASE1B MP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XMWN MASTER PHASE1 MN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1
XMIN MN STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XMCL MASTER CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1
XMCN VSS MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=1 mult=1
XMCP VDD MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
XSIP SP MASTERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSWP STATE PHASE2B SP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XSWN STATE PHASE2 SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1
XSIN SN MASTERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSCL STATE CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1
XSCN VSS STATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=1 mult=1
XSCP VDD STATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
XMRN MASTERB MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XMRP MASTERB MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSRN STATEB STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSRP STATEB STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XON OUT STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOP OUT STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
.ends toggle
