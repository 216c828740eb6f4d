switch-resistor segments: resistance and switch share with the switches on

* the ends sit near the common mode of the degeneration bank's sources
.param vcm = 1.0
.param dv = 0.01

Vg g 0 {vdd}
Vring ring 0 {vdd}

Vsmall_p small_p 0 {vcm + dv/2}
Vsmall_n small_n 0 {vcm - dv/2}
Xsmall small_p small_n g 0 sr_small

Vmedium_p medium_p 0 {vcm + dv/2}
Vmedium_n medium_n 0 {vcm - dv/2}
Xmedium medium_p medium_n g 0 sr_medium

Vlarge_p large_p 0 {vcm + dv/2}
Vlarge_n large_n 0 {vcm - dv/2}
Xlarge large_p large_n g 0 sr_large

Vpring_p pring_p 0 {vcm + dv/2}
Vpring_n pring_n 0 {vcm - dv/2}
Xpring pring_p pring_n g 0 sr_medium_pring

* the n-well ring is tied to the supply, as in the bank
Vnring_p nring_p 0 {vcm + dv/2}
Vnring_n nring_n 0 {vcm - dv/2}
Xnring nring_p nring_n g 0 ring sr_medium_nring

.control
op

let r_small_kohm = (v(small_p) - v(small_n)) / -i(Vsmall_p) / 1000
let share_small = (v(small_p) - v(xsmall.lo) + v(xsmall.hi) - v(small_n)) / (v(small_p) - v(small_n))
echo "r_small_kohm = $&r_small_kohm"
echo "share_small = $&share_small"

let r_medium_kohm = (v(medium_p) - v(medium_n)) / -i(Vmedium_p) / 1000
let share_medium = (v(medium_p) - v(xmedium.lo) + v(xmedium.hi) - v(medium_n)) / (v(medium_p) - v(medium_n))
echo "r_medium_kohm = $&r_medium_kohm"
echo "share_medium = $&share_medium"

let r_large_kohm = (v(large_p) - v(large_n)) / -i(Vlarge_p) / 1000
let share_large = (v(large_p) - v(xlarge.lo) + v(xlarge.hi) - v(large_n)) / (v(large_p) - v(large_n))
echo "r_large_kohm = $&r_large_kohm"
echo "share_large = $&share_large"

let r_medium_pring_kohm = (v(pring_p) - v(pring_n)) / -i(Vpring_p) / 1000
let share_medium_pring = (v(pring_p) - v(xpring.lo) + v(xpring.hi) - v(pring_n)) / (v(pring_p) - v(pring_n))
echo "r_medium_pring_kohm = $&r_medium_pring_kohm"
echo "share_medium_pring = $&share_medium_pring"

let r_medium_nring_kohm = (v(nring_p) - v(nring_n)) / -i(Vnring_p) / 1000
let share_medium_nring = (v(nring_p) - v(xnring.lo) + v(xnring.hi) - v(nring_n)) / (v(nring_p) - v(nring_n))
echo "r_medium_nring_kohm = $&r_medium_nring_kohm"
echo "share_medium_nring = $&share_medium_nring"
.endc

.end
