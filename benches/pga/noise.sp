pga noise: input-referred noise density at 10 MHz, code 000

* Noise at the differential output is referred to the differential source,
* which drives inp and inn symmetrically about vcm.
.param vcm = 1.65
.param iref = 10u
.param cload = 150f
.param enabled = 1

* plain Newton fails from zero volts on these PSP devices, so the main nets
* start from the hand sizing's estimates at tt
.include $ROOT/benches/pga/nodeset_xdut.inc

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 dc 0 ac 1
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Epd pd 0 vdd 0 0
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* code 000
Eg0 g0 0 vdd 0 0
Eg1 g1 0 vdd 0 0
Eg2 g2 0 vdd 0 0

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.include $ROOT/benches/pga/control/noise.inc

.end
