* rosc, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt rosc VDD VSS EN CODE2 CODE1 CODE0 OUT
XCORE VDD VSS EN EN EN16 EN8 EN4 EN2 EN1 RAMP VTH PBIAS NBIAS STARTUP rosc_core
XCT RAMP VSS RAMP VSS timing_capacitor
XCMP VDD VSS READY VTH RAMP PBIAS FIRE comparator
XRST RAMP GATE VSS reset_switch
XTIM VDD VSS EN FIRE PBIAS STARTUP DONE HOLD READY reset_timer
XTOG VDD VSS CLEAR PHASE1 PHASE1B PHASE2 PHASE2B OUT toggle
XLOG VDD VSS EN CODE2 CODE1 CODE0 FIRE DONE HOLD GATE CLEAR PHASE1 PHASE1B PHASE2 PHASE2B EN16 EN8 EN4 EN2 EN1 logic_row
.ends rosc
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
.subckt timing_capacitor TOPA BOTA TOPB BOTB
XCA TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=30
XCB TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=30
XDUMMY0 BOTA BOTA sky130_fd_pr__cap_mim_m3_1 w=15.7 l=3 m=22
XDUMMY1 BOTB BOTB sky130_fd_pr__cap_mim_m3_1 w=15.7 l=3 m=12
XDUMMY2 BOTA BOTA sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
.ends timing_capacitor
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
.subckt reset_switch RAMP GATE VSS
XS1 RAMP GATE MID1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
XS2 MID1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
.ends reset_switch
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
.subckt logic_row VDD VSS EN CODE2 CODE1 CODE0 FIRE DONE HOLD GATE CLEAR PHASE1 PHASE1B PHASE2 PHASE2B EN16 EN8 EN4 EN2 EN1
XNAND10 CODE1 CODE0 VSS VSS VDD VDD N10 sky130_fd_sc_hd__nand2_1
XAND16 CODE2 CODE1 CODE0 VSS VSS VDD VDD EN16 sky130_fd_sc_hd__and3_1
XAND8 CODE2 N10 VSS VSS VDD VDD EN8 sky130_fd_sc_hd__and2_1
XXOR10 CODE1 CODE0 VSS VSS VDD VDD X10 sky130_fd_sc_hd__xor2_1
XMUX4 CODE1 X10 CODE2 VSS VSS VDD VDD EN4 sky130_fd_sc_hd__mux2_1
XMUX2 CODE0 CODE1 CODE2 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__mux2_1
XINV10 N10 VSS VSS VDD VDD A10 sky130_fd_sc_hd__inv_1
XINV0 CODE0 VSS VSS VDD VDD C0B sky130_fd_sc_hd__inv_1
XMUX1 A10 C0B CODE2 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__mux2_1
XGATE HOLD EN DONE VSS VSS VDD VDD GATE sky130_fd_sc_hd__nand3b_1
XCLEAR EN VSS VSS VDD VDD CLEAR sky130_fd_sc_hd__inv_1
XDELAY2 PHASE2 VSS VSS VDD VDD PHASE2_DELAYED sky130_fd_sc_hd__buf_1
XOPEN1 HOLD PHASE2_DELAYED FIRE VSS VSS VDD VDD OPEN1 sky130_fd_sc_hd__nor3b_1
XPHASE1B OPEN1 VSS VSS VDD VDD PHASE1B sky130_fd_sc_hd__inv_1
XPHASE1 PHASE1B VSS VSS VDD VDD PHASE1 sky130_fd_sc_hd__inv_1
XOPEN2 GATE PHASE1 VSS VSS VDD VDD OPEN2 sky130_fd_sc_hd__nor2_1
XPHASE2B OPEN2 VSS VSS VDD VDD PHASE2B sky130_fd_sc_hd__inv_1
XPHASE2 PHASE2B VSS VSS VDD VDD PHASE2 sky130_fd_sc_hd__inv_1
.ends logic_row
