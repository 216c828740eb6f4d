resistor strings: tap voltages over the end voltage, normalised to k/N

* t0 at ground and tN at 1 V, with the bodies and the substrate at ground.
* tap_<size> is printed once for each inner tap k as V(tk) / V(tN) / (k/N),
* and mid_<size> once, for the middle tap, for the sigma rows.
.param vtop = 1.0

Vtop top 0 {vtop}

Xsmall 0 small_t1 top 0 rs_small
Xmedium 0 medium_t1 medium_t2 medium_t3 top 0 rs_medium
Xlarge 0 large_t1 large_t2 large_t3 large_t4 large_t5 large_t6 large_t7 top 0 rs_large
Xmedium_pring 0 medium_pring_t1 medium_pring_t2 medium_pring_t3 top 0 rs_medium_pring

.control
op

let tap = v(small_t1) / v(top) / (1/2)
echo "tap_small = $&tap"
let mid = v(small_t1) / v(top) / 0.5
echo "mid_small = $&mid"

let tap = v(medium_t1) / v(top) / (1/4)
echo "tap_medium = $&tap"
let tap = v(medium_t2) / v(top) / (2/4)
echo "tap_medium = $&tap"
let tap = v(medium_t3) / v(top) / (3/4)
echo "tap_medium = $&tap"
let mid = v(medium_t2) / v(top) / 0.5
echo "mid_medium = $&mid"

let tap = v(large_t1) / v(top) / (1/8)
echo "tap_large = $&tap"
let tap = v(large_t2) / v(top) / (2/8)
echo "tap_large = $&tap"
let tap = v(large_t3) / v(top) / (3/8)
echo "tap_large = $&tap"
let tap = v(large_t4) / v(top) / (4/8)
echo "tap_large = $&tap"
let tap = v(large_t5) / v(top) / (5/8)
echo "tap_large = $&tap"
let tap = v(large_t6) / v(top) / (6/8)
echo "tap_large = $&tap"
let tap = v(large_t7) / v(top) / (7/8)
echo "tap_large = $&tap"
let mid = v(large_t4) / v(top) / 0.5
echo "mid_large = $&mid"

let tap = v(medium_pring_t1) / v(top) / (1/4)
echo "tap_medium_pring = $&tap"
let tap = v(medium_pring_t2) / v(top) / (2/4)
echo "tap_medium_pring = $&tap"
let tap = v(medium_pring_t3) / v(top) / (3/4)
echo "tap_medium_pring = $&tap"
let mid = v(medium_pring_t2) / v(top) / 0.5
echo "mid_medium_pring = $&mid"
.endc

.end
