pga stability: loop gain of the p half at the gate of its follower MFP, every code

* The command benches/pga/stability.py moves the gate of MFP to xp_break in a
* copy of the netlist. The probe joins xp_break to xp for the operating point
* and injects in series and in shunt by turns (Tian's method), with the input
* held at its common mode.
.param vcm = 1.65
.param iref = 10u
.param cload = 150f
.param enabled = 1

.include $ROOT/benches/pga/nodeset_xdut.inc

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
