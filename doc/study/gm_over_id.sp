* mgate/Id of the units of the oscillator's ratio stages, tt and 27 C
* Each diode's gate moves by dV for 10% more current, so mgate/Id = ln(1.1) / dV. The hand analysis
* takes the slope factor n and the specific current per square from these figures: weak
* inversion gives n = 1 / (mgate/Id x kT/q), and a moderate-inversion diode its inversion coefficient.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
Vdd vdd 0 1.8
* threshold mirror unit: four pfet W 2 L 15 in series at 10 nA
XT1 t1 tgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=15 m=1 mult=1
XT2 t2 tgate t1 vdd sky130_fd_pr__pfet_01v8 w=2 l=15 m=1 mult=1
XT3 t3 tgate t2 vdd sky130_fd_pr__pfet_01v8 w=2 l=15 m=1 mult=1
XT4 tgate tgate t3 vdd sky130_fd_pr__pfet_01v8 w=2 l=15 m=1 mult=1
IT tgate 0 10n
* divider unit: nfet W 4 L 15 at 0.37 nA
XD dgate dgate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 mult=1
ID vdd dgate 0.37n
* charge mirror unit: pfet W 3 L 4 at 11.5 pA
XM mgate mgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 m=1 mult=1
IM mgate 0 11.5p
* nfet in moderate inversion: W 1 L 15 at 20 nA
XN ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=15 m=1 mult=1
IN vdd ngate 20n

.control
set num_threads=1
let t0 = 0
let d0 = 0
let m0 = 0
let n0 = 0
op
let const.t0 = v(tgate)
let const.d0 = v(dgate)
let const.m0 = v(mgate)
let const.n0 = v(ngate)
alter IT dc = 11n
alter ID dc = 0.407n
alter IM dc = 12.65p
alter IN dc = 22n
op
let threshold_unit_gm_id = ln(1.1)/(const.t0 - v(tgate))
let divider_unit_gm_id = ln(1.1)/(v(dgate) - const.d0)
let mirror_unit_gm_id = ln(1.1)/(const.m0 - v(mgate))
let nfet_moderate_gm_id = ln(1.1)/(v(ngate) - const.n0)
print threshold_unit_gm_id divider_unit_gm_id mirror_unit_gm_id nfet_moderate_gm_id
.endc
.end
