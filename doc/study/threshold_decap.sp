* The threshold's decap, nfet_01v8_lvt W 10 L 10 x 12 with its channel on VSS, read as the
* imaginary part of its current at 100 kHz with the gate at the lowest threshold of each corner
* (1.62 V, 0 C, 0.355 V) and at tt_27 (0.4 V). run_threshold_decap.sh sets {kit}, {corner},
* {temp} and {vth}.
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
V1 vth 0 dc {vth} ac 1
XCT 0 vth 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=12 mult=12
.control
set num_threads=1
ac lin 1 100k 100k
let decap_pf = -imag(i(v1))/(2*pi*1e5)*1e12
print decap_pf
.endc
.end
