* charge_bias, written by forge from its description, with the subcircuits it instances; rebuilt by make views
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
