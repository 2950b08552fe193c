* input_pair, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt input_pair INP INN DP DN TAIL BODY
XA DP INP TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XB DN INN TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XDUMMYP DP BODY DP BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
XDUMMYN DN BODY DN BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
.ends input_pair
