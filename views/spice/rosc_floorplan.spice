* rosc_floorplan, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt rosc_floorplan VSS VDD EN CODE2 CODE1 CODE0 OUT TOPA BOTA TOPB BOTB
XCA TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=30
XCB TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=30
XDUMMY0 BOTA BOTA sky130_fd_pr__cap_mim_m3_1 w=15.7 l=3 m=22
XDUMMY1 BOTB BOTB sky130_fd_pr__cap_mim_m3_1 w=15.7 l=3 m=12
XDUMMY2 BOTA BOTA sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
.ends rosc_floorplan
