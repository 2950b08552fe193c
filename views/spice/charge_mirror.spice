* charge_mirror, written by forge from the same description as its GDS and SPICE; rebuilt by make views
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
