pga wake: settling from the fall of pd, against the operating point with pd deasserted

* Each code has three runs. An operating point with pd low gives the final
* values, one with pd high gives the powered-down values, and the transient
* starts from the powered-down operating point, because the dc value of Vpd
* is then vdd, and pd falls at time zero with the reference following it. The
* post script checks the first sample against the powered-down values, finds
* the last time outside the bands and fails any code whose last tenth of the
* run is not inside them.
.param vcm = 1.65
.param vin_mv = 10
.param iref = 10u
.param cload = 150f
.param tfall = 1n
.param enabled = 1
.param code0 = 0 code1 = 0 code2 = 0
.csparam tstop = 3u
.csparam tmax = 1n

* plain Newton fails from zero volts on these PSP devices, so the main nets
* start from the hand sizing's estimates at tt, or with enabled = 0 from the
* rails that pd ties them to
.include $ROOT/benches/pga/nodeset_xdut.inc

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 {vin_mv / 1000}
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Vpd pd 0 dc {vdd * (1 - enabled)} pwl(0 {vdd} {tfall} 0)
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* gain code, each pin at vdd or 0
Eg0 g0 0 vdd 0 {code0}
Eg1 g1 0 vdd 0 {code1}
Eg2 g2 0 vdd 0 {code2}

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

* reset re-reads the netlist, so the nodesets and the dc value of Vpd follow enabled
.include $ROOT/benches/pga/control/wake.inc

.end
