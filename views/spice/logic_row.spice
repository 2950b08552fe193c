* logic_row, written by forge from its description, with the subcircuits it instances; rebuilt by make views
.subckt logic_row VDD VSS EN CODE2 CODE1 CODE0 DONE NEXT GATE SETB CLEAR EN16 EN8 EN4 EN2 EN1
XNAND10 CODE1 CODE0 VSS VSS VDD VDD N10 sky130_fd_sc_hd__nand2_1
XAND16 CODE2 CODE1 CODE0 VSS VSS VDD VDD EN16 sky130_fd_sc_hd__and3_1
XAND8 CODE2 N10 VSS VSS VDD VDD EN8 sky130_fd_sc_hd__and2_1
XXOR10 CODE1 CODE0 VSS VSS VDD VDD X10 sky130_fd_sc_hd__xor2_1
XMUX4 CODE1 X10 CODE2 VSS VSS VDD VDD EN4 sky130_fd_sc_hd__mux2_1
XMUX2 CODE0 CODE1 CODE2 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__mux2_1
XINV10 N10 VSS VSS VDD VDD A10 sky130_fd_sc_hd__inv_1
XINV0 CODE0 VSS VSS VDD VDD C0B sky130_fd_sc_hd__inv_1
XMUX1 A10 C0B CODE2 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__mux2_1
XGATE EN DONE VSS VSS VDD VDD GATE sky130_fd_sc_hd__nand2_1
XNEXTB NEXT VSS VSS VDD VDD NEXTB sky130_fd_sc_hd__inv_1
XSET GATE NEXT EN VSS VSS VDD VDD SETB sky130_fd_sc_hd__nand3_1
XKEEP GATE NEXTB VSS VSS VDD VDD KEEP sky130_fd_sc_hd__nand2_1
XCLEAR EN KEEP VSS VSS VDD VDD CLEAR sky130_fd_sc_hd__nand2_1
.ends logic_row
