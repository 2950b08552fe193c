* pair: input-referred offset of the differential pair with its dummies
* The pair runs as in the comparator: 5 nA a side from the tail, both inputs near the
* threshold of 0.4 V, the body on the supply. The drains are held at 0.4 V, about where the
* comparator's NMOS mirror load holds them, by the sources that read their currents. The
* differential input is swept, and the offset is the value of INP - INN at which the two
* drain currents are equal.

XDUT inp inn dp dn tail body input_pair
VBODY body 0 {vdd}
ITAIL body tail 10n
VDP dp 0 0.4
VDN dn 0 0.4
VCM cm 0 0.4
VDIFF diff 0 0
EINP inp cm diff 0 0.5
EINN inn cm diff 0 -0.5

.control
set num_threads=1
dc VDIFF -0.03 0.03 0.0005
let unbalance = i(VDP) - i(VDN)
meas dc offset find v(diff) when unbalance=0
let offset_mv = offset*1000
print offset_mv
* what the tail keeps at balance, here and at the bottom of the supply range with the
* inputs at the threshold's top (0.444 V at 60 C)
meas dc tail_v find v(tail) when unbalance=0
let tail_headroom_v = v(body)[0] - tail_v
print tail_headroom_v
alter VBODY dc = 1.62
alter VCM dc = 0.444
dc VDIFF -0.03 0.03 0.0005
let unbalance = i(VDP) - i(VDN)
meas dc tail_low_v find v(tail) when unbalance=0
let tail_headroom_low_v = 1.62 - tail_low_v
print tail_headroom_low_v
.endc
.end
