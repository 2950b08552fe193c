* res_temperature: one threshold_resistor segment read at 0, 27 and 60 C
* The kit's model gives the xhigh_po body tc1 = -2.47e-3 per K, so a working temperature
* coefficient moves the segment by about -6% at 0 C and +8% at 60 C. Run with
* sed "s|{kit}|$PDK_ROOT|" res_temperature.sp > deck.sp && ngspice -b deck.sp
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
XSEGMENT a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.605
VA a 0 1

.control
set num_threads=1
foreach celsius 0 27 60
  option temp = $celsius
  op
  let segment_mohm = 1/(-i(VA))/1e6
  echo "at $celsius C"
  print segment_mohm
end
.endc
.end
