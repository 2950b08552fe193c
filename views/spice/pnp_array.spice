* pnp_array, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt pnp_array E1 E8 B C
XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.ends pnp_array
