* deep_nwell_ring, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt deep_nwell_ring VDD
.ends deep_nwell_ring
