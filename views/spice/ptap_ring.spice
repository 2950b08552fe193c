* ptap_ring, written by forge from the same description as its GDS and SPICE; rebuilt by make views
.subckt ptap_ring VSS
.ends ptap_ring
