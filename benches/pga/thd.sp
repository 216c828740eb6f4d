pga thd: harmonic distortion at 10 MHz for 0.2 Vpp differential output, with and without an input offset

* Each code is run twice, once centred and once with voffset_mv across the
* inputs, the three-sigma offset of the input pair, which blocks/pga/sizing.py
* writes into thd_offset.inc. Before each transient an ac point at fsig gives
* the gain, and the input amplitude is set from it.
* Sampling is coherent: periods_fft whole periods of points samples each,
* after periods_settle periods, written out for the post script's FFT.
.param vcm = 1.65
.include $ROOT/benches/pga/thd_offset.inc
.param iref = 10u
.param cload = 150f
.csparam fsig = 10meg
.csparam vout_peak = 0.1
.csparam offset = {voffset_mv / 1000}
.csparam periods_settle = 4
.csparam periods_fft = 4
.csparam points = 128

* tighter than the default, to keep integration error far below the harmonics
.option reltol = 1e-4
.param enabled = 1

* plain Newton fails from zero volts on these PSP devices, so the main nets
* start from the hand sizing's estimates at tt
.include $ROOT/benches/pga/nodeset_xdut.inc

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 dc 0 ac 1 sin(0 1m 10meg)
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

.include $ROOT/benches/pga/control/thd.inc

.end
