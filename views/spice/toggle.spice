* toggle, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt toggle VDD VSS EN SETB CLEAR PBIAS NBIAS OUT NEXT
XWC STATE CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1
XWS STATE SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XCSN VSS STATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2
XCSP VDD STATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=2 mult=2
XON OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XKP STATE OUTB KEEPP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XKPS KEEPP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 mult=1
XKN STATE OUTB KEEPN0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XKNS1 KEEPN0 NBIAS KEEPN1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1
XKNS2 KEEPN1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1
XDP DELAY OUT DELAYP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XDPS DELAYP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XDN DELAY OUT DELAYN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XDNS DELAYN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XCDN VSS DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=1 mult=1
XCDP VDD DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
XDOFF DELAY EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XNN NEXT NEXTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XNP NEXT NEXTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSS VDD VSS STATE OUTB schmitt
XSD VDD VSS DELAY NEXTB schmitt
.ends toggle
.subckt schmitt VDD VSS IN OUT
XP1 P1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP2 OUT IN P1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP3 P1 OUT VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN2 OUT IN N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XN3 N1 OUT VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
.ends schmitt
