* guarded_input_pair, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt guarded_input_pair INP INN DP DN TAIL VDD VSS
XA DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XB DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4
XDUMMYP DP VDD DP VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
XDUMMYN DN VDD DN VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=2 mult=2
.ends guarded_input_pair
