* rosc_core, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt rosc_core VDD VSS EN EN32 EN16 EN8 EN4 EN2 EN1 ICHG VTH PBIAS NBIAS STARTUP
XBIAS VDD VSS EN PBIAS NBIAS STARTUP bias_core
XRAIL VDD VSS PBIAS NBIAS VDDA quiet_rail
XTH VDD VSS NBIAS VTH IDIV threshold
XCB VDDA VSS IDIV EN32 EN16 EN8 EN4 EN2 EN1 REF VCAS CG32 CG16 CG8 CG4 CG2 CG1 charge_bias
XCM VDDA VSS REF VCAS CG32 CG16 CG8 CG4 CG2 CG1 ICHG ICHG ICHG ICHG ICHG ICHG charge_mirror
.ends rosc_core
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
.subckt charge_bias VDDA VSS IDIV EN32 EN16 EN8 EN4 EN2 EN1 REF VCAS CG32 CG16 CG8 CG4 CG2 CG1
XDIN IDIV IDIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 m=27 mult=27
XDOUT REF IDIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 m=2 mult=2
XDCAS VCAS IDIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 m=2 mult=2
XPCAS VCAS VCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=1 mult=1
XCCAS VDDA VCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=10 m=3 mult=3
XIN32 ENB32 EN32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP32 ENB32 EN32 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN32 ENQ32 ENB32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP32 ENQ32 ENB32 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN32 CG32 ENQ32 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP32 CG32 ENQ32 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIN16 ENB16 EN16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP16 ENB16 EN16 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN16 ENQ16 ENB16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP16 ENQ16 ENB16 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN16 CG16 ENQ16 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP16 CG16 ENQ16 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIN8 ENB8 EN8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP8 ENB8 EN8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN8 ENQ8 ENB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP8 ENQ8 ENB8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN8 CG8 ENQ8 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP8 CG8 ENQ8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIN4 ENB4 EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP4 ENB4 EN4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN4 ENQ4 ENB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP4 ENQ4 ENB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN4 CG4 ENQ4 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP4 CG4 ENQ4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIN2 ENB2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP2 ENB2 EN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN2 ENQ2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP2 ENQ2 ENB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN2 CG2 ENQ2 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP2 CG2 ENQ2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XIN1 ENB1 EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XIP1 ENB1 EN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLN1 ENQ1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XLP1 ENQ1 ENB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSN1 CG1 ENQ1 VCAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1
XSP1 CG1 ENQ1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 mult=1
.ends charge_bias
.subckt charge_mirror VDDA VSS REF VCAS EN32 EN16 EN8 EN4 EN2 EN1 OUT32 OUT16 OUT8 OUT4 OUT2 OUT1
XU32 D32 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=32 mult=32
XU16 D16 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=16 mult=16
XU8 D8 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=8 mult=8
XU4 D4 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XU2 D2 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
XU1 D1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=1 mult=1
XUREF DREF REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=32 mult=32
XC32 OUT32 EN32 D32 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=8 mult=8
XC16 OUT16 EN16 D16 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=4 mult=4
XC8 OUT8 EN8 D8 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=2 mult=2
XC4 OUT4 EN4 D4 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XC2 OUT2 EN2 D2 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XC1 OUT1 EN1 D1 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=1 mult=1
XCREF REF VCAS DREF VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=8 mult=8
XOFF1 D1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=1 mult=1
XDUMMY VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=4 m=16 mult=16
.ends charge_mirror
