* threshold, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views
.subckt threshold VDD VSS NBIAS VTH IDIV
XNS PGATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2
XPDA PD1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=2 mult=2
XPDB PD2 PGATE PD1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=2 mult=2
XPDC PD3 PGATE PD2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=2 mult=2
XPDD PD4 PGATE PD3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=2 mult=2
XPDE PGATE PGATE PD4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=2 mult=2
XPTA PT1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=8 mult=8
XPTB PT2 PGATE PT1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=8 mult=8
XPTC PT3 PGATE PT2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=8 mult=8
XPTD PT4 PGATE PT3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=8 mult=8
XPTE VTH PGATE PT4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=8 mult=8
XPVA PV1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1
XPVB PV2 PGATE PV1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1
XPVC PV3 PGATE PV2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1
XPVD PV4 PGATE PV3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1
XPVE IDIV PGATE PV4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1
XCT VSS VTH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=12 mult=12
XCG VDD PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
XRTH VTH RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 VSS VSS threshold_resistor
.ends threshold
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
