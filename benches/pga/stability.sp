pga stability: loop gain of the p half at the gate of its follower MFP, every code

* The command benches/pga/stability.py moves the gate of MFP to xp_break in a
* copy of the netlist. The probe joins xp_break to xp for the operating point
* and injects in series and in shunt by turns (Tian's method), with the input
* held at its common mode.
.param vcm = 1.7
.param iref = 10u
.param cload = 150f
.param enabled = 1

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
Vdiff drive 0 dc 0
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Epd pd 0 vdd 0 0
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* gain code, each pin at vdd or 0
Eg0 g0 0 vdd 0 0
Eg1 g1 0 vdd 0 0
Eg2 g2 0 vdd 0 0

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.include $ROOT/benches/pga/control/stability.inc

.end
