current mirrors: output current over the nominal ratio times the reference current

* 10 uA into each reference, the PGA's bias current. Each output drain is
* held at its own reference's drain voltage, so the ratio shows the matching
* alone. cm_large has no diode in the cell, so its g is tied to ref here.
.param iref = 10u
.csparam nominal_small = 1
.csparam nominal_medium = 2
.csparam nominal_large = 4
.csparam nominal_medium_pring = 2

Vdd vdd 0 {vdd}

* n mirrors: source and bulk at ground
Ismall 0 fed_small {iref}
Vsmall_ref fed_small ref_small 0
Esmall held_small 0 ref_small 0 1
Vsmall held_small out_small 0
Xsmall ref_small out_small 0 0 cm_small

Ilarge 0 fed_large {iref}
Vlarge_ref fed_large ref_large 0
Elarge held_large 0 ref_large 0 1
Vlarge held_large out_large 0
Xlarge ref_large out_large ref_large 0 0 cm_large

Ipring 0 fed_pring {iref}
Vpring_ref fed_pring ref_pring 0
Epring held_pring 0 ref_pring 0 1
Vpring held_pring out_pring 0
Xpring ref_pring out_pring 0 0 cm_medium_pring

* p mirror: source and n-well at the supply
Imedium fed_medium 0 {iref}
Vmedium_ref ref_medium fed_medium 0
Emedium held_medium 0 ref_medium 0 1
Vmedium out_medium held_medium 0
Xmedium ref_medium out_medium vdd vdd cm_medium

.control
op

let ratio_small = i(Vsmall) / (nominal_small * i(Vsmall_ref))
let ratio_medium = i(Vmedium) / (nominal_medium * i(Vmedium_ref))
let ratio_large = i(Vlarge) / (nominal_large * i(Vlarge_ref))
let ratio_medium_pring = i(Vpring) / (nominal_medium_pring * i(Vpring_ref))
echo "ratio_small = $&ratio_small"
echo "ratio_medium = $&ratio_medium"
echo "ratio_large = $&ratio_large"
echo "ratio_medium_pring = $&ratio_medium_pring"
.endc

.end
