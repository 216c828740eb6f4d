pga op: supply current, output common mode and bias pin voltage of every code enabled, and supply current with pd asserted

* The supply current is what Vdd delivers, the 10 uA reference included.
* With pd asserted the reference is off, as the chip's reference would be.
.param vcm = 1.65
.param iref = 10u
.param cload = 150f
.param enabled = 1
.param code0 = 0 code1 = 0 code2 = 0

* plain Newton fails from zero volts on these PSP devices, so the main nets
* start from the hand sizing's estimates at tt, or with enabled = 0 from the
* rails that pd ties them to
.include $ROOT/benches/pga/nodeset_xdut.inc

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 0
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Epd pd 0 vdd 0 {1 - enabled}
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* gain code, each pin at vdd or 0
Eg0 g0 0 vdd 0 {code0}
Eg1 g1 0 vdd 0 {code1}
Eg2 g2 0 vdd 0 {code2}

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

* reset re-reads the netlist, so the nodesets follow enabled
.include $ROOT/benches/pga/control/op.inc

.end
