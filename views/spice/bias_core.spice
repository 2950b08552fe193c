* bias_core, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views
.subckt bias_core VDD VSS EN PBIAS NBIAS STARTUP
XN1 NGATE NGATE E1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2
XN2 PBIAS NGATE R1TOP VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2
XP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XP2 NGATE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XS1 PBIAS PBIAS SU1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 mult=1
XS2 SU1 SU1 SU2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 mult=1
XS4 STARTUP SU1 SU2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 mult=1
XS3 SU2 EN NGATE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XOFF PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XP3 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4
XN3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XCP VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
XCN VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=1 mult=1
XQ E1 E8 VSS VSS pnp_array
XR1 R1TOP R1T1 R1T2 R1T3 R1T4 R1T5 R1T6 R1T7 R1T8 R1T9 R1T10 R1T11 E8 VSS bias_resistor
.ends bias_core
.subckt pnp_array E1 E8 B C
XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.ends pnp_array
.subckt bias_resistor T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 VSS
XR0 T0 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR1 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR2 T2 T3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR3 T3 T4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR4 T4 T5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR5 T5 T6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR6 T6 T7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR7 T7 T8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR8 T8 T9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR9 T9 T10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR10 T10 T11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XR11 T11 T12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=1
XDUMMY VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.17 m=4
.ends bias_resistor
