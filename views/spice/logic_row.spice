* logic_row, written by forge from its description, with the subcircuits it instances; rebuilt by make views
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
