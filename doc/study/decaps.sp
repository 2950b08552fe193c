* The core's MOS decaps at tt and 27 C, each read as the imaginary part of its current at
* 100 kHz with its gate at its bias in the bias bench at tt_27 and 1.8 V: VDDA 0.991 V, the
* follower's gate 1.342 V, VCAS 0.247 V (0.744 V below VDDA), PBIAS 1.083 V (0.717 V below VDD)
* and NBIAS 0.437 V.
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vrail rail 0 dc 0.991 ac 1
XCD 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=27 mult=27
Vgate gate 0 dc 1.342 ac 1
XCF 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 mult=6
Vcas cas 0 dc -0.744 ac 1
XCC 0 cas 0 0 sky130_fd_pr__pfet_01v8 w=10 l=10 m=3 mult=3
Vpbias pb 0 dc -0.717 ac 1
XCP 0 pb 0 0 sky130_fd_pr__pfet_01v8 w=10 l=10 m=1 mult=1
Vnbias nb 0 dc 0.437 ac 1
XCN 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=1 mult=1
.control
set num_threads=1
ac lin 1 100k 100k
let rail_decap_pf = -imag(i(vrail))/(2*pi*1e5)*1e12
let gate_filter_pf = -imag(i(vgate))/(2*pi*1e5)*1e12
let cascode_decap_pf = -imag(i(vcas))/(2*pi*1e5)*1e12
let pbias_decap_pf = -imag(i(vpbias))/(2*pi*1e5)*1e12
let nbias_decap_pf = -imag(i(vnbias))/(2*pi*1e5)*1e12
print rail_decap_pf gate_filter_pf cascode_decap_pf pbias_decap_pf nbias_decap_pf
.endc
.end
