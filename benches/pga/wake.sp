pga wake: settling from the fall of pd, against the operating point with pd deasserted

* Each code has three runs. An operating point with pd low gives the final
* values, one with pd high gives the powered-down values, and the transient
* starts from the powered-down operating point, because the dc value of Vpd
* is then vdd, and pd falls at time zero with the reference following it. The
* post script checks the first sample against the powered-down values, finds
* the last time outside the bands and fails any code whose last tenth of the
* run is not inside them.
.param vcm = 1.7
.param vin_mv = 10
.param iref = 10u
.param cload = 150f
.param tfall = 1n
.param enabled = 1
.param code0 = 0 code1 = 0 code2 = 0
.csparam tstop = 3u
.csparam tmax = 1n

* From zero volts, plain Newton iteration fails on these PSP devices (even on
* a lone diode fed 10 uA) and ngspice falls back to gmin stepping. The main nets
* therefore start from the hand sizing's estimates at tt when enabled, and
* from the rails that pd ties them to when powered down.
.param guess_ibias = 1.251 guess_pb = 1.236 guess_vc = 2.237 guess_vk = 1.251
.param guess_x = 1.811 guess_d = 1.206 guess_s = 0.78 guess_g = 0.93 guess_load = 0.388
.nodeset v(ibias)={enabled * guess_ibias} v(xdut.pb)={vdd - enabled * guess_pb}
.nodeset v(xdut.vc)={enabled * guess_vc} v(xdut.vk)={enabled * guess_vk}
.nodeset v(xdut.xp)={enabled * guess_x} v(xdut.xn)={enabled * guess_x}
.nodeset v(xdut.dp)={enabled * guess_d} v(xdut.dn)={enabled * guess_d}
.nodeset v(xdut.sp)={enabled * guess_s} v(xdut.sn)={enabled * guess_s}
.nodeset v(xdut.gp)={enabled * guess_g} v(xdut.gn)={enabled * guess_g}
.nodeset v(outp)={vdd - enabled * guess_load} v(outn)={vdd - enabled * guess_load}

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
