* Series stacks against one device: nfet_01v8 W 4 L 15 at tt and 27 C
* The same gate and drain voltage drive one device, two and three in series, and one device of
* L 20 against two of L 10. In a long-channel model a stack of k carries 1/k of one device; the
* kit's BSIM4 models do not, which is why the ratio stages use parallel units only.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
Vg g 0 0.42
Vd1 d1 0 0.4
X1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
Vd2 d2 0 0.4
X2a d2 g b1 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
X2b b1 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
Vd3 d3 0 0.4
X3a d3 g a1 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
X3b a1 g a2 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
X3c a2 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
Vdl dl 0 0.4
XL dl g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 m=1 mult=1
Vdh dh 0 0.4
XH1 dh g c1 0 sky130_fd_pr__nfet_01v8 w=4 l=10 m=1 mult=1
XH2 c1 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 m=1 mult=1
.control
set num_threads=1
op
let one_over_two = i(vd1)/i(vd2)
let one_over_three = i(vd1)/i(vd3)
let two_l10_over_one_l20 = i(vdh)/i(vdl)
print one_over_two one_over_three two_l10_over_one_l20
.endc
.end
