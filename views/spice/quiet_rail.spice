* quiet_rail, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt quiet_rail VDD VSS PBIAS NBIAS VDDA
XPQ STACK PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XD1 STACK STACK STACK1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 m=1 mult=1
XD2 STACK1 STACK1 STACK2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1
XD3 STACK2 STACK2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2
XRF STACK VG VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XCF VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 mult=6
XF VDD VG VDDA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 m=4 mult=4
XCD VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=27 mult=27
XB1 VDDA NBIAS BLEED1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1
XB2 BLEED1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1
.ends quiet_rail
