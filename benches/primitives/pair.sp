input pairs: gate-voltage difference that makes the two drain currents equal

* Each pair's sources are joined on an ideal tail of 40 uA, 20 uA a device, and
* both drains are held at one voltage. A dc sweep moves gb against ga, and
* offset_<size>_mv is V(gb) - V(ga) where the two drain currents cross.
.param itail = 40u
.param vcm_n = 1.5
.param vcm_p = 1.2

Vdd vdd 0 {vdd}
Vgn gn 0 {vcm_n}
Vgp gp 0 {vcm_p}
Vtrial trial 0 0
Egbn gbn gn trial 0 1
Egbp gbp gp trial 0 1

* cc_small: drains at the supply, bulk at ground
Itail_small tail_small 0 {itail}
Vda_small vdd da_small 0
Vdb_small vdd db_small 0
Xsmall da_small db_small gn gbn tail_small tail_small 0 cc_small

* cc_medium: drains at ground, n-well at the supply
Itail_medium vdd tail_medium {itail}
Vda_medium da_medium 0 0
Vdb_medium db_medium 0 0
Xmedium da_medium db_medium gp gbp tail_medium tail_medium vdd cc_medium

* cc_large: drains at the supply, bulk at ground
Itail_large tail_large 0 {itail}
Vda_large vdd da_large 0
Vdb_large vdd db_large 0
Xlarge da_large db_large gn gbn tail_large tail_large 0 cc_large

* cc_medium_nring: drains at ground, n-well at the supply
Itail_medium_nring vdd tail_medium_nring {itail}
Vda_medium_nring da_medium_nring 0 0
Vdb_medium_nring db_medium_nring 0 0
Xmedium_nring da_medium_nring db_medium_nring gp gbp tail_medium_nring tail_medium_nring vdd cc_medium_nring

* an offset beyond the sweep leaves no crossing, so the measure fails and the run with it
.control
dc Vtrial -0.1 0.1 0.2m

let equal_small = i(Vda_small) - i(Vdb_small)
meas dc cross_small when equal_small = 0
let offset = cross_small * 1000
echo "offset_small_mv = $&offset"

let equal_medium = i(Vda_medium) - i(Vdb_medium)
meas dc cross_medium when equal_medium = 0
let offset = cross_medium * 1000
echo "offset_medium_mv = $&offset"

let equal_large = i(Vda_large) - i(Vdb_large)
meas dc cross_large when equal_large = 0
let offset = cross_large * 1000
echo "offset_large_mv = $&offset"

let equal_medium_nring = i(Vda_medium_nring) - i(Vdb_medium_nring)
meas dc cross_medium_nring when equal_medium_nring = 0
let offset = cross_medium_nring * 1000
echo "offset_medium_nring_mv = $&offset"
.endc

.end
