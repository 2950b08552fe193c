* pnp: delta VBE of the 1:8 PNP array at equal emitter currents against kT/q ln 8
* The centre emitter and the eight joined emitters each take the plan's 10 nA with base and
* collector at 0 V. The error is taken against kT/q ln 8 at the simulation temperature, which
* the source BTEMP reads in Celsius. A second operating point at 100 nA a branch is printed as
* dvbe_100n_mv and dvbe_100n_error_pct, where the recombination base current counts for less.

XDUT e1 e8 b c pnp_array
VB b 0 0
VC c 0 0
IE1 0 e1 10n
IE8 0 e8 10n
BTEMP temp_c 0 v = temper

.control
set num_threads=1
op
let vt = 1.380649e-23*(v(temp_c) + 273.15)/1.602176634e-19
print v(temp_c) v(e1) v(e8)
let dvbe_mv = 1000*(v(e1) - v(e8))
print dvbe_mv
let dvbe_error_pct = 100*((v(e1) - v(e8))/(vt*ln(8)) - 1)
print dvbe_error_pct
alter IE1 dc = 100n
alter IE8 dc = 100n
op
let vt = 1.380649e-23*(v(temp_c) + 273.15)/1.602176634e-19
let dvbe_100n_mv = 1000*(v(e1) - v(e8))
print dvbe_100n_mv
let dvbe_100n_error_pct = 100*((v(e1) - v(e8))/(vt*ln(8)) - 1)
print dvbe_100n_error_pct
.endc
.end
