pga ac: low-frequency gain and its sign, gain step between adjacent codes, -3 dB bandwidth and output resistance of every code

* The differential source drives inp and inn symmetrically about vcm. The
* low-frequency gain is read at 1 kHz, where the block is flat. Iout drives a
* differential current into the outputs at 1 kHz, with the source's ac off,
* for the output resistance of each side that the behavioural model takes.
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

* gain code, each pin at vdd or 0
Eg0 g0 0 vdd 0 0
Eg1 g1 0 vdd 0 0
Eg2 g2 0 vdd 0 0

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Iout outn outp dc 0 ac 0

* codes 000, 001, 011 and 111 in turn
.include $ROOT/benches/pga/control/ac.inc

.end
