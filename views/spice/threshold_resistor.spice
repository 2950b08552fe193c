* threshold_resistor, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt threshold_resistor T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 VSS
XR0 T0 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR1 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR2 T2 T3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR3 T3 T4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR4 T4 T5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR5 T5 T6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR6 T6 T7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR7 T7 T8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR8 T8 T9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XR9 T9 T10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=1
XDUMMY VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=135.605 m=4
.ends threshold_resistor
